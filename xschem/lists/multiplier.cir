.note The multiplier: bias and coarse trim, the ring with its replica and mirror dummy, the squaring stages and the loop.
.note out is not connected inside until the combiner and the output buffer are drawn.
.pins vdd:inout vss:inout ref:in enable:in inject:in trim[2:0]:in out:out
* BIAS
Xbias bias.sym vdd vss enable trim[0] trim[1] trim[2] vctl vbp vbn hold
* ENABLE
Menable_p enable_b enable vdd vdd pfet_01v8 W=0.84 L=0.15
Menable_n enable_b enable vss vss nfet_01v8 W=0.42 L=0.15
* RING
X0 delay_cell.sym vdd vss vbp vbn m0p m0n m0p m0n enable enable_b p0 n0
X1 delay_cell.sym vdd vss vbp vbn n0 p0 n0 p0 enable enable_b p1 n1
X2 delay_cell.sym vdd vss vbp vbn n1 p1 n1 p1 enable enable_b p2 n2
X3 delay_cell.sym vdd vss vbp vbn n2 p2 n2 p2 enable enable_b p3 n3
X4 delay_cell.sym vdd vss vbp vbn n3 p3 n3 p3 enable enable_b p4 n4
X5 delay_cell.sym vdd vss vbp vbn n4 p4 n4 p4 enable enable_b p5 n5
X6 delay_cell.sym vdd vss vbp vbn n5 p5 n5 p5 enable enable_b p6 n6
X7 delay_cell.sym vdd vss vbp vbn n6 p6 n6 p6 enable enable_b p7 n7
* REPLICA AND MIRROR DUMMY
Xreplica delay_cell.sym vdd vss vbp vbn xr xrb xr xrb enable enable_b rp rn
Xdummy delay_cell.sym vdd vss vbp vbn dmp dmn dmp dmn enable enable_b dummy_p dummy_n
* SQUARING STAGES
Xsquare0 squarer.sym vdd vss p0 n0 q0 e0 qb0
Xsquare1 squarer.sym vdd vss p1 n1 q1 e1 qb1
Xsquare2 squarer.sym vdd vss p2 n2 q2 e2 qb2
Xsquare3 squarer.sym vdd vss p3 n3 q3 e3 qb3
Xsquare4 squarer.sym vdd vss p4 n4 q4 e4 qb4
Xsquare5 squarer.sym vdd vss p5 n5 q5 e5 qb5
Xsquare6 squarer.sym vdd vss p6 n6 q6 e6 qb6
Xsquare7 squarer.sym vdd vss n7 p7 q7 e7 qb7
Xsquare_r squarer.sym vdd vss rp rn qr er qbr
* LOOP
Xloop loop.sym vdd vss ref inject hold q1 q3 q5 e7 er qb7 qbr p7 n7 rp rn vbp vbn xr xrb m0p m0n dmp dmn vctl
