v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 70 -50 70 50 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=vdd dir=inout}
L 4 -90 -30 -70 -30 {}
T {vdd} -65 -36 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=vss dir=inout}
L 4 -90 -10 -70 -10 {}
T {vss} -65 -16 0 0 0.2 0.2 {}
B 5 -92.5 7.5 -87.5 12.5 {name=inp dir=in}
L 4 -90 10 -70 10 {}
T {inp} -65 4 0 0 0.2 0.2 {}
B 5 -92.5 27.5 -87.5 32.5 {name=inn dir=in}
L 4 -90 30 -70 30 {}
T {inn} -65 24 0 0 0.2 0.2 {}
B 5 87.5 -32.5 92.5 -27.5 {name=outp dir=out}
L 4 70 -30 90 -30 {}
T {outp} 65 -36 0 1 0.2 0.2 {}
B 5 87.5 -12.5 92.5 -7.5 {name=outn dir=out}
L 4 70 -10 90 -10 {}
T {outn} 65 -16 0 1 0.2 0.2 {}
T {@symname} -70 -70 0 0 0.25 0.25 {}
T {@name} -70 55 0 0 0.25 0.25 {}
