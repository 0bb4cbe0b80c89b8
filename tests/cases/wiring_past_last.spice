* The cells of bench wiring
* largest phase net n7 at 8.01 fF, last in the file, the others at 6.25 fF
.subckt ring vdd vss vbp vbn enable p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7
Cw0 p0 vss 4e-15
Cw1 vdd p0 2.25e-15
Cw2 n0 vss 4e-15
Cw3 vdd n0 2.25e-15
Cw4 p1 vss 4e-15
Cw5 vdd p1 2.25e-15
Cw6 n1 vss 4e-15
Cw7 vdd n1 2.25e-15
Cw8 p2 vss 4e-15
Cw9 vdd p2 2.25e-15
Cw10 n2 vss 4e-15
Cw11 vdd n2 2.25e-15
Cw12 p3 vss 4e-15
Cw13 vdd p3 2.25e-15
Cw14 n3 vss 4e-15
Cw15 vdd n3 2.25e-15
Cw16 p4 vss 4e-15
Cw17 vdd p4 2.25e-15
Cw18 n4 vss 4e-15
Cw19 vdd n4 2.25e-15
Cw20 p5 vss 4e-15
Cw21 vdd p5 2.25e-15
Cw22 n5 vss 4e-15
Cw23 vdd n5 2.25e-15
Cw24 p6 vss 4e-15
Cw25 vdd p6 2.25e-15
Cw26 n6 vss 4e-15
Cw27 vdd n6 2.25e-15
Cw28 p7 vss 4e-15
Cw29 vdd p7 2.25e-15
Cw30 n7 vdd 4.01e-15
Cw31 n7 vbp 2e-15
Cw32 n7 n7 5e-15
Cw33 enable n7 2e-15
.ends ring
