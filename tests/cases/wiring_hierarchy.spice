* The cells of bench wiring
* the ring instantiates a cell of the same file
.subckt delay_cell vdd vss inp inn outp outn
Cw0 outp vss 2e-15
.ends delay_cell
.subckt ring vdd vss vbp vbn enable p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7
Cw1 p0 vss 6e-15
Cw2 n0 vss 6e-15
Cw3 p1 vss 6e-15
Cw4 n1 vss 6e-15
Cw5 p2 vss 6e-15
Cw6 n2 vss 6e-15
Cw7 p3 vss 6e-15
Cw8 n3 vss 6e-15
Cw9 p4 vss 6e-15
Cw10 n4 vss 6e-15
Cw11 p5 vss 6e-15
Cw12 n5 vss 6e-15
Cw13 p6 vss 6e-15
Cw14 n6 vss 6e-15
Cw15 p7 vss 6e-15
Cw16 n7 vss 6e-15
x0 vdd vss p7 n7 p0 n0 delay_cell
.ends ring
