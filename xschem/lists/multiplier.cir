.note The multiplier: bias and coarse trim, the ring with its links, the replica and mirror dummy, the squaring stages and the loop.
.note out is not connected inside until the combiner and the output buffer are drawn.
.pins vdd:inout vss:inout ref:in enable:in inject:in trim[2:0]:in out:out
* BIAS
Xbias bias.sym vdd vss enable trim[0] trim[1] trim[2] vctl vbp vbn hold
* ENABLE
Menable_p enable_b enable vdd vdd pfet_01v8 W=0.84 L=0.15
Menable_n enable_b enable vss vss nfet_01v8 W=0.42 L=0.15
* RING
X0 delay_cell.sym vdd vss vbp vbn m0p m0n m0p m0n enable enable_b p0 n0
X1 delay_cell.sym vdd vss vbp vbn l1p l1n l1p l1n enable enable_b p1 n1
X2 delay_cell.sym vdd vss vbp vbn l2p l2n l2p l2n enable enable_b p2 n2
X3 delay_cell.sym vdd vss vbp vbn l3p l3n l3p l3n enable enable_b p3 n3
X4 delay_cell.sym vdd vss vbp vbn l4p l4n l4p l4n enable enable_b p4 n4
X5 delay_cell.sym vdd vss vbp vbn l5p l5n l5p l5n enable enable_b p5 n5
X6 delay_cell.sym vdd vss vbp vbn l6p l6n l6p l6n enable enable_b p6 n6
X7 delay_cell.sym vdd vss vbp vbn l7p l7n l7p l7n enable enable_b p7 n7
* LINKS
Xlink1 link.sym vdd vss n0 p0 l1p l1n
Xlink2 link.sym vdd vss n1 p1 l2p l2n
Xlink3 link.sym vdd vss n2 p2 l3p l3n
Xlink4 link.sym vdd vss n3 p3 l4p l4n
Xlink5 link.sym vdd vss n4 p4 l5p l5n
Xlink6 link.sym vdd vss n5 p5 l6p l6n
Xlink7 link.sym vdd vss n6 p6 l7p l7n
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
Xsquare7 squarer.sym vdd vss p7 n7 q7 e7 qb7
Xsquare_r squarer.sym vdd vss rp rn qr er qbr
* LOOP
Xloop loop.sym vdd vss ref inject hold q1 q3 q5 e7 er qb7 qbr p7 n7 rp rn vbn xr xrb m0p m0n dmp dmn vctl
