* The cells of bench wiring
* the capacitor of p3 carries a multiplier that is not read
.subckt ring vdd vss vbp vbn enable p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7
Cw0 p0 vss 6e-15
Cw1 n0 vss 6e-15
Cw2 p1 vss 6e-15
Cw3 n1 vss 6e-15
Cw4 p2 vss 6e-15
Cw5 n2 vss 6e-15
Cw6 p3 vss 6e-15 m=2
Cw7 n3 vss 6e-15
Cw8 p4 vss 6e-15
Cw9 n4 vss 6e-15
Cw10 p5 vss 6e-15
Cw11 n5 vss 6e-15
Cw12 p6 vss 6e-15
Cw13 n6 vss 6e-15
Cw14 p7 vss 6e-15
Cw15 n7 vss 6e-15
.ends ring
