v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -70 -110 70 -110 {}
L 4 -70 110 70 110 {}
L 4 -70 -110 -70 110 {}
L 4 70 -110 70 110 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=vdd dir=inout}
L 4 -90 -90 -70 -90 {}
T {vdd} -65 -96 0 0 0.2 0.2 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=vss dir=inout}
L 4 -90 -70 -70 -70 {}
T {vss} -65 -76 0 0 0.2 0.2 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=vbp dir=in}
L 4 -90 -50 -70 -50 {}
T {vbp} -65 -56 0 0 0.2 0.2 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=vbn dir=in}
L 4 -90 -30 -70 -30 {}
T {vbn} -65 -36 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=inp dir=in}
L 4 -90 -10 -70 -10 {}
T {inp} -65 -16 0 0 0.2 0.2 {}
B 5 -92.5 7.5 -87.5 12.5 {name=inn dir=in}
L 4 -90 10 -70 10 {}
T {inn} -65 4 0 0 0.2 0.2 {}
B 5 -92.5 27.5 -87.5 32.5 {name=auxp dir=in}
L 4 -90 30 -70 30 {}
T {auxp} -65 24 0 0 0.2 0.2 {}
B 5 -92.5 47.5 -87.5 52.5 {name=auxn dir=in}
L 4 -90 50 -70 50 {}
T {auxn} -65 44 0 0 0.2 0.2 {}
B 5 -92.5 67.5 -87.5 72.5 {name=en dir=in}
L 4 -90 70 -70 70 {}
T {en} -65 64 0 0 0.2 0.2 {}
B 5 -92.5 87.5 -87.5 92.5 {name=enb dir=in}
L 4 -90 90 -70 90 {}
T {enb} -65 84 0 0 0.2 0.2 {}
B 5 87.5 -92.5 92.5 -87.5 {name=outp dir=out}
L 4 70 -90 90 -90 {}
T {outp} 65 -96 0 1 0.2 0.2 {}
B 5 87.5 -72.5 92.5 -67.5 {name=outn dir=out}
L 4 70 -70 90 -70 {}
T {outn} 65 -76 0 1 0.2 0.2 {}
T {@symname} -70 -130 0 0 0.25 0.25 {}
T {@name} -70 115 0 0 0.25 0.25 {}
