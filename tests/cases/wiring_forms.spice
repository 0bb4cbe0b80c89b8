* The cells of bench wiring
* suffixes, continuation lines, pieces of a net and upper case; every
* phase net has 6 fF to vss, then p0 8.5, n0 8.5, p1 7.5, p2 7, p3 6.5, n4 7
.subckt ring vdd vss vbp vbn enable p0 n0 p1 n1 p2 n2 p3 n3
+ p4 n4 p5 n5 p6 n6 p7 n7
Cw0 p0 vss 6e-15
Cw1 n0 vss 6e-15
Cw2 p1 vss 6e-15
Cw3 n1 vss 6e-15
Cw4 p2 vss 6e-15
Cw5 n2 vss 6e-15
Cw6 p3 vss 6e-15
Cw7 n3 vss 6e-15
Cw8 p4 vss 6e-15
Cw9 n4 vss 6e-15
Cw10 p5 vss 6e-15
Cw11 n5 vss 6e-15
Cw12 p6 vss 6e-15
Cw13 n6 vss 6e-15
Cw14 p7 vss 6e-15
Cw15 n7 vss 6e-15
Cw16 p0 n0 2.5f
Cw17 p1
+ vss
* a comment inside the card
+ 1.5fF
Cw18 p2__1 vss 1e-15
Cw19 p2 p2__1 4e-15
CW20 P3 VSS .5e-15
Cw21 n4 vss 0.001p
.ends ring
