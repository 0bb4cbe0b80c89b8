v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -70 -80 70 -80 {}
L 4 -70 80 70 80 {}
L 4 -70 -80 -70 80 {}
L 4 70 -80 70 80 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=vdd dir=inout}
L 4 -90 -60 -70 -60 {}
T {vdd} -65 -66 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=vss dir=inout}
L 4 -90 -40 -70 -40 {}
T {vss} -65 -46 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=enable dir=in}
L 4 -90 -20 -70 -20 {}
T {enable} -65 -26 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=trim0 dir=in}
L 4 -90 0 -70 0 {}
T {trim0} -65 -6 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=trim1 dir=in}
L 4 -90 20 -70 20 {}
T {trim1} -65 14 0 0 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=trim2 dir=in}
L 4 -90 40 -70 40 {}
T {trim2} -65 34 0 0 0.2 0.2 {}
B 5 -92.5 57.5 -87.5 62.5 {name=vctl dir=in}
L 4 -90 60 -70 60 {}
T {vctl} -65 54 0 0 0.2 0.2 {}
B 5 87.5 -62.5 92.5 -57.5 {name=vbp dir=out}
L 4 70 -60 90 -60 {}
T {vbp} 65 -66 0 1 0.2 0.2 {}
B 5 87.5 -42.5 92.5 -37.5 {name=vbn dir=out}
L 4 70 -40 90 -40 {}
T {vbn} 65 -46 0 1 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=hold dir=out}
L 4 70 -20 90 -20 {}
T {hold} 65 -26 0 1 0.2 0.2 {}
T {@symname} -70 -100 0 0 0.25 0.25 {}
T {@name} -70 85 0 0 0.25 0.25 {}
