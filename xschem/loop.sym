v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -70 -190 70 -190 {}
L 4 -70 190 70 190 {}
L 4 -70 -190 -70 190 {}
L 4 70 -190 70 190 {}
B 5 -92.5 -172.5 -87.5 -167.5 {name=vdd dir=inout}
L 4 -90 -170 -70 -170 {}
T {vdd} -65 -176 0 0 0.2 0.2 {}
B 5 -92.5 -152.5 -87.5 -147.5 {name=vss dir=inout}
L 4 -90 -150 -70 -150 {}
T {vss} -65 -156 0 0 0.2 0.2 {}
B 5 -92.5 -132.5 -87.5 -127.5 {name=ref dir=in}
L 4 -90 -130 -70 -130 {}
T {ref} -65 -136 0 0 0.2 0.2 {}
B 5 -92.5 -112.5 -87.5 -107.5 {name=inject dir=in}
L 4 -90 -110 -70 -110 {}
T {inject} -65 -116 0 0 0.2 0.2 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=hold dir=in}
L 4 -90 -90 -70 -90 {}
T {hold} -65 -96 0 0 0.2 0.2 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=q1 dir=in}
L 4 -90 -70 -70 -70 {}
T {q1} -65 -76 0 0 0.2 0.2 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=q3 dir=in}
L 4 -90 -50 -70 -50 {}
T {q3} -65 -56 0 0 0.2 0.2 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=q5 dir=in}
L 4 -90 -30 -70 -30 {}
T {q5} -65 -36 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=e7 dir=in}
L 4 -90 -10 -70 -10 {}
T {e7} -65 -16 0 0 0.2 0.2 {}
B 5 -92.5 7.5 -87.5 12.5 {name=er dir=in}
L 4 -90 10 -70 10 {}
T {er} -65 4 0 0 0.2 0.2 {}
B 5 -92.5 27.5 -87.5 32.5 {name=qb7 dir=in}
L 4 -90 30 -70 30 {}
T {qb7} -65 24 0 0 0.2 0.2 {}
B 5 -92.5 47.5 -87.5 52.5 {name=qbr dir=in}
L 4 -90 50 -70 50 {}
T {qbr} -65 44 0 0 0.2 0.2 {}
B 5 -92.5 67.5 -87.5 72.5 {name=p7 dir=in}
L 4 -90 70 -70 70 {}
T {p7} -65 64 0 0 0.2 0.2 {}
B 5 -92.5 87.5 -87.5 92.5 {name=n7 dir=in}
L 4 -90 90 -70 90 {}
T {n7} -65 84 0 0 0.2 0.2 {}
B 5 -92.5 107.5 -87.5 112.5 {name=rp dir=in}
L 4 -90 110 -70 110 {}
T {rp} -65 104 0 0 0.2 0.2 {}
B 5 -92.5 127.5 -87.5 132.5 {name=rn dir=in}
L 4 -90 130 -70 130 {}
T {rn} -65 124 0 0 0.2 0.2 {}
B 5 -92.5 147.5 -87.5 152.5 {name=vbp dir=in}
L 4 -90 150 -70 150 {}
T {vbp} -65 144 0 0 0.2 0.2 {}
B 5 -92.5 167.5 -87.5 172.5 {name=vbn dir=in}
L 4 -90 170 -70 170 {}
T {vbn} -65 164 0 0 0.2 0.2 {}
B 5 87.5 -172.5 92.5 -167.5 {name=xr dir=out}
L 4 70 -170 90 -170 {}
T {xr} 65 -176 0 1 0.2 0.2 {}
B 5 87.5 -152.5 92.5 -147.5 {name=xrb dir=out}
L 4 70 -150 90 -150 {}
T {xrb} 65 -156 0 1 0.2 0.2 {}
B 5 87.5 -132.5 92.5 -127.5 {name=m0p dir=out}
L 4 70 -130 90 -130 {}
T {m0p} 65 -136 0 1 0.2 0.2 {}
B 5 87.5 -112.5 92.5 -107.5 {name=m0n dir=out}
L 4 70 -110 90 -110 {}
T {m0n} 65 -116 0 1 0.2 0.2 {}
B 5 87.5 -92.5 92.5 -87.5 {name=dmp dir=out}
L 4 70 -90 90 -90 {}
T {dmp} 65 -96 0 1 0.2 0.2 {}
B 5 87.5 -72.5 92.5 -67.5 {name=dmn dir=out}
L 4 70 -70 90 -70 {}
T {dmn} 65 -76 0 1 0.2 0.2 {}
B 5 87.5 -52.5 92.5 -47.5 {name=vctl dir=out}
L 4 70 -50 90 -50 {}
T {vctl} 65 -56 0 1 0.2 0.2 {}
T {@symname} -70 -210 0 0 0.25 0.25 {}
T {@name} -70 195 0 0 0.25 0.25 {}
