v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -70 -170 70 -170 {}
L 4 -70 170 70 170 {}
L 4 -70 -170 -70 170 {}
L 4 70 -170 70 170 {}
B 5 -92.5 -152.5 -87.5 -147.5 {name=vdd dir=inout}
L 4 -90 -150 -70 -150 {}
T {vdd} -65 -156 0 0 0.2 0.2 {}
B 5 -92.5 -132.5 -87.5 -127.5 {name=vss dir=inout}
L 4 -90 -130 -70 -130 {}
T {vss} -65 -136 0 0 0.2 0.2 {}
B 5 -92.5 -112.5 -87.5 -107.5 {name=vbp dir=in}
L 4 -90 -110 -70 -110 {}
T {vbp} -65 -116 0 0 0.2 0.2 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=vbn dir=in}
L 4 -90 -90 -70 -90 {}
T {vbn} -65 -96 0 0 0.2 0.2 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=enable dir=in}
L 4 -90 -70 -70 -70 {}
T {enable} -65 -76 0 0 0.2 0.2 {}
B 5 87.5 -152.5 92.5 -147.5 {name=p0 dir=out}
L 4 70 -150 90 -150 {}
T {p0} 65 -156 0 1 0.2 0.2 {}
B 5 87.5 -132.5 92.5 -127.5 {name=n0 dir=out}
L 4 70 -130 90 -130 {}
T {n0} 65 -136 0 1 0.2 0.2 {}
B 5 87.5 -112.5 92.5 -107.5 {name=p1 dir=out}
L 4 70 -110 90 -110 {}
T {p1} 65 -116 0 1 0.2 0.2 {}
B 5 87.5 -92.5 92.5 -87.5 {name=n1 dir=out}
L 4 70 -90 90 -90 {}
T {n1} 65 -96 0 1 0.2 0.2 {}
B 5 87.5 -72.5 92.5 -67.5 {name=p2 dir=out}
L 4 70 -70 90 -70 {}
T {p2} 65 -76 0 1 0.2 0.2 {}
B 5 87.5 -52.5 92.5 -47.5 {name=n2 dir=out}
L 4 70 -50 90 -50 {}
T {n2} 65 -56 0 1 0.2 0.2 {}
B 5 87.5 -32.5 92.5 -27.5 {name=p3 dir=out}
L 4 70 -30 90 -30 {}
T {p3} 65 -36 0 1 0.2 0.2 {}
B 5 87.5 -12.5 92.5 -7.5 {name=n3 dir=out}
L 4 70 -10 90 -10 {}
T {n3} 65 -16 0 1 0.2 0.2 {}
B 5 87.5 7.5 92.5 12.5 {name=p4 dir=out}
L 4 70 10 90 10 {}
T {p4} 65 4 0 1 0.2 0.2 {}
B 5 87.5 27.5 92.5 32.5 {name=n4 dir=out}
L 4 70 30 90 30 {}
T {n4} 65 24 0 1 0.2 0.2 {}
B 5 87.5 47.5 92.5 52.5 {name=p5 dir=out}
L 4 70 50 90 50 {}
T {p5} 65 44 0 1 0.2 0.2 {}
B 5 87.5 67.5 92.5 72.5 {name=n5 dir=out}
L 4 70 70 90 70 {}
T {n5} 65 64 0 1 0.2 0.2 {}
B 5 87.5 87.5 92.5 92.5 {name=p6 dir=out}
L 4 70 90 90 90 {}
T {p6} 65 84 0 1 0.2 0.2 {}
B 5 87.5 107.5 92.5 112.5 {name=n6 dir=out}
L 4 70 110 90 110 {}
T {n6} 65 104 0 1 0.2 0.2 {}
B 5 87.5 127.5 92.5 132.5 {name=p7 dir=out}
L 4 70 130 90 130 {}
T {p7} 65 124 0 1 0.2 0.2 {}
B 5 87.5 147.5 92.5 152.5 {name=n7 dir=out}
L 4 70 150 90 150 {}
T {n7} 65 144 0 1 0.2 0.2 {}
T {@symname} -70 -190 0 0 0.25 0.25 {}
T {@name} -70 175 0 0 0.25 0.25 {}
