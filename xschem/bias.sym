v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 -70 70 70 70 {}
L 4 -70 -70 -70 70 {}
L 4 70 -70 70 70 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=vdd dir=inout}
L 4 -90 -50 -70 -50 {}
T {vdd} -65 -56 0 0 0.2 0.2 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=vss dir=inout}
L 4 -90 -30 -70 -30 {}
T {vss} -65 -36 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=enable dir=in}
L 4 -90 -10 -70 -10 {}
T {enable} -65 -16 0 0 0.2 0.2 {}
B 5 -92.5 7.5 -87.5 12.5 {name=trim0 dir=in}
L 4 -90 10 -70 10 {}
T {trim0} -65 4 0 0 0.2 0.2 {}
B 5 -92.5 27.5 -87.5 32.5 {name=trim1 dir=in}
L 4 -90 30 -70 30 {}
T {trim1} -65 24 0 0 0.2 0.2 {}
B 5 -92.5 47.5 -87.5 52.5 {name=trim2 dir=in}
L 4 -90 50 -70 50 {}
T {trim2} -65 44 0 0 0.2 0.2 {}
B 5 87.5 -52.5 92.5 -47.5 {name=vbp dir=out}
L 4 70 -50 90 -50 {}
T {vbp} 65 -56 0 1 0.2 0.2 {}
B 5 87.5 -32.5 92.5 -27.5 {name=vbn dir=out}
L 4 70 -30 90 -30 {}
T {vbn} 65 -36 0 1 0.2 0.2 {}
T {@symname} -70 -90 0 0 0.25 0.25 {}
T {@name} -70 75 0 0 0.25 0.25 {}
