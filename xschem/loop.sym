v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -70 -180 70 -180 {}
L 4 -70 180 70 180 {}
L 4 -70 -180 -70 180 {}
L 4 70 -180 70 180 {}
B 5 -92.5 -162.5 -87.5 -157.5 {name=vdd dir=inout}
L 4 -90 -160 -70 -160 {}
T {vdd} -65 -166 0 0 0.2 0.2 {}
B 5 -92.5 -142.5 -87.5 -137.5 {name=vss dir=inout}
L 4 -90 -140 -70 -140 {}
T {vss} -65 -146 0 0 0.2 0.2 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=ref dir=in}
L 4 -90 -120 -70 -120 {}
T {ref} -65 -126 0 0 0.2 0.2 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=inject dir=in}
L 4 -90 -100 -70 -100 {}
T {inject} -65 -106 0 0 0.2 0.2 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=hold dir=in}
L 4 -90 -80 -70 -80 {}
T {hold} -65 -86 0 0 0.2 0.2 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=q1 dir=in}
L 4 -90 -60 -70 -60 {}
T {q1} -65 -66 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=q3 dir=in}
L 4 -90 -40 -70 -40 {}
T {q3} -65 -46 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=q5 dir=in}
L 4 -90 -20 -70 -20 {}
T {q5} -65 -26 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=e7 dir=in}
L 4 -90 0 -70 0 {}
T {e7} -65 -6 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=er dir=in}
L 4 -90 20 -70 20 {}
T {er} -65 14 0 0 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=qb7 dir=in}
L 4 -90 40 -70 40 {}
T {qb7} -65 34 0 0 0.2 0.2 {}
B 5 -92.5 57.5 -87.5 62.5 {name=qbr dir=in}
L 4 -90 60 -70 60 {}
T {qbr} -65 54 0 0 0.2 0.2 {}
B 5 -92.5 77.5 -87.5 82.5 {name=p7 dir=in}
L 4 -90 80 -70 80 {}
T {p7} -65 74 0 0 0.2 0.2 {}
B 5 -92.5 97.5 -87.5 102.5 {name=n7 dir=in}
L 4 -90 100 -70 100 {}
T {n7} -65 94 0 0 0.2 0.2 {}
B 5 -92.5 117.5 -87.5 122.5 {name=rp dir=in}
L 4 -90 120 -70 120 {}
T {rp} -65 114 0 0 0.2 0.2 {}
B 5 -92.5 137.5 -87.5 142.5 {name=rn dir=in}
L 4 -90 140 -70 140 {}
T {rn} -65 134 0 0 0.2 0.2 {}
B 5 -92.5 157.5 -87.5 162.5 {name=vbn dir=in}
L 4 -90 160 -70 160 {}
T {vbn} -65 154 0 0 0.2 0.2 {}
B 5 87.5 -162.5 92.5 -157.5 {name=xr dir=out}
L 4 70 -160 90 -160 {}
T {xr} 65 -166 0 1 0.2 0.2 {}
B 5 87.5 -142.5 92.5 -137.5 {name=xrb dir=out}
L 4 70 -140 90 -140 {}
T {xrb} 65 -146 0 1 0.2 0.2 {}
B 5 87.5 -122.5 92.5 -117.5 {name=m0p dir=out}
L 4 70 -120 90 -120 {}
T {m0p} 65 -126 0 1 0.2 0.2 {}
B 5 87.5 -102.5 92.5 -97.5 {name=m0n dir=out}
L 4 70 -100 90 -100 {}
T {m0n} 65 -106 0 1 0.2 0.2 {}
B 5 87.5 -82.5 92.5 -77.5 {name=dmp dir=out}
L 4 70 -80 90 -80 {}
T {dmp} 65 -86 0 1 0.2 0.2 {}
B 5 87.5 -62.5 92.5 -57.5 {name=dmn dir=out}
L 4 70 -60 90 -60 {}
T {dmn} 65 -66 0 1 0.2 0.2 {}
B 5 87.5 -42.5 92.5 -37.5 {name=vctl dir=out}
L 4 70 -40 90 -40 {}
T {vctl} 65 -46 0 1 0.2 0.2 {}
T {@symname} -70 -200 0 0 0.25 0.25 {}
T {@name} -70 185 0 0 0.25 0.25 {}
