v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The multiplier: bias and coarse trim, the ring with its links, the replica and mirror dummy, the squaring stages and the loop.} -240 -530 0 0 0.3 0.3 {}
T {out is not connected inside until the combiner and the output buffer are drawn.} -240 -500 0 0 0.3 0.3 {}
T {Placed by xschem/draw.py from xschem/lists/multiplier.cir; edit the list and place it again.} -240 -470 0 0 0.3 0.3 {}
T {BIAS} -30 -430 0 0 0.3 0.3 {}
C {bias.sym} 0 -260 0 0 {name=xbias}
C {lab_pin.sym} -90 -320 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 -300 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -90 -280 0 0 {name=l3 sig_type=std_logic lab=enable}
C {lab_pin.sym} -90 -260 0 0 {name=l4 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} -90 -240 0 0 {name=l5 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} -90 -220 0 0 {name=l6 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} -90 -200 0 0 {name=l7 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 90 -320 0 1 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 90 -300 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 90 -280 0 1 {name=l10 sig_type=std_logic lab=hold}
T {ENABLE} 230 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -360 0 0 {name=Menable_p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -390 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -330 0 1 {name=l12 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 240 -360 0 0 {name=l13 sig_type=std_logic lab=enable}
C {lab_pin.sym} 280 -360 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 -240 0 0 {name=Menable_n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -270 0 1 {name=l15 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 280 -210 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -240 0 0 {name=l17 sig_type=std_logic lab=enable}
C {lab_pin.sym} 280 -240 0 1 {name=l18 sig_type=std_logic lab=vss}
T {RING} 490 -430 0 0 0.3 0.3 {}
C {delay_cell.sym} 520 -230 0 0 {name=x0}
C {lab_pin.sym} 430 -320 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 -300 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 -280 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 430 -260 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 430 -240 0 0 {name=l23 sig_type=std_logic lab=m0p}
C {lab_pin.sym} 430 -220 0 0 {name=l24 sig_type=std_logic lab=m0n}
C {lab_pin.sym} 430 -200 0 0 {name=l25 sig_type=std_logic lab=m0p}
C {lab_pin.sym} 430 -180 0 0 {name=l26 sig_type=std_logic lab=m0n}
C {lab_pin.sym} 430 -160 0 0 {name=l27 sig_type=std_logic lab=enable}
C {lab_pin.sym} 430 -140 0 0 {name=l28 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 610 -320 0 1 {name=l29 sig_type=std_logic lab=p0}
C {lab_pin.sym} 610 -300 0 1 {name=l30 sig_type=std_logic lab=n0}
C {delay_cell.sym} 520 50 0 0 {name=x1}
C {lab_pin.sym} 430 -40 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 -20 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 0 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 430 20 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 430 40 0 0 {name=l35 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 430 60 0 0 {name=l36 sig_type=std_logic lab=l1n}
C {lab_pin.sym} 430 80 0 0 {name=l37 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 430 100 0 0 {name=l38 sig_type=std_logic lab=l1n}
C {lab_pin.sym} 430 120 0 0 {name=l39 sig_type=std_logic lab=enable}
C {lab_pin.sym} 430 140 0 0 {name=l40 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 610 -40 0 1 {name=l41 sig_type=std_logic lab=p1}
C {lab_pin.sym} 610 -20 0 1 {name=l42 sig_type=std_logic lab=n1}
C {delay_cell.sym} 520 330 0 0 {name=x2}
C {lab_pin.sym} 430 240 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 260 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 280 0 0 {name=l45 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 430 300 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 430 320 0 0 {name=l47 sig_type=std_logic lab=l2p}
C {lab_pin.sym} 430 340 0 0 {name=l48 sig_type=std_logic lab=l2n}
C {lab_pin.sym} 430 360 0 0 {name=l49 sig_type=std_logic lab=l2p}
C {lab_pin.sym} 430 380 0 0 {name=l50 sig_type=std_logic lab=l2n}
C {lab_pin.sym} 430 400 0 0 {name=l51 sig_type=std_logic lab=enable}
C {lab_pin.sym} 430 420 0 0 {name=l52 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 610 240 0 1 {name=l53 sig_type=std_logic lab=p2}
C {lab_pin.sym} 610 260 0 1 {name=l54 sig_type=std_logic lab=n2}
C {delay_cell.sym} 520 610 0 0 {name=x3}
C {lab_pin.sym} 430 520 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 540 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 560 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 430 580 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 430 600 0 0 {name=l59 sig_type=std_logic lab=l3p}
C {lab_pin.sym} 430 620 0 0 {name=l60 sig_type=std_logic lab=l3n}
C {lab_pin.sym} 430 640 0 0 {name=l61 sig_type=std_logic lab=l3p}
C {lab_pin.sym} 430 660 0 0 {name=l62 sig_type=std_logic lab=l3n}
C {lab_pin.sym} 430 680 0 0 {name=l63 sig_type=std_logic lab=enable}
C {lab_pin.sym} 430 700 0 0 {name=l64 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 610 520 0 1 {name=l65 sig_type=std_logic lab=p3}
C {lab_pin.sym} 610 540 0 1 {name=l66 sig_type=std_logic lab=n3}
C {delay_cell.sym} 520 890 0 0 {name=x4}
C {lab_pin.sym} 430 800 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 820 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 840 0 0 {name=l69 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 430 860 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 430 880 0 0 {name=l71 sig_type=std_logic lab=l4p}
C {lab_pin.sym} 430 900 0 0 {name=l72 sig_type=std_logic lab=l4n}
C {lab_pin.sym} 430 920 0 0 {name=l73 sig_type=std_logic lab=l4p}
C {lab_pin.sym} 430 940 0 0 {name=l74 sig_type=std_logic lab=l4n}
C {lab_pin.sym} 430 960 0 0 {name=l75 sig_type=std_logic lab=enable}
C {lab_pin.sym} 430 980 0 0 {name=l76 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 610 800 0 1 {name=l77 sig_type=std_logic lab=p4}
C {lab_pin.sym} 610 820 0 1 {name=l78 sig_type=std_logic lab=n4}
C {delay_cell.sym} 520 1170 0 0 {name=x5}
C {lab_pin.sym} 430 1080 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 1100 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 1120 0 0 {name=l81 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 430 1140 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 430 1160 0 0 {name=l83 sig_type=std_logic lab=l5p}
C {lab_pin.sym} 430 1180 0 0 {name=l84 sig_type=std_logic lab=l5n}
C {lab_pin.sym} 430 1200 0 0 {name=l85 sig_type=std_logic lab=l5p}
C {lab_pin.sym} 430 1220 0 0 {name=l86 sig_type=std_logic lab=l5n}
C {lab_pin.sym} 430 1240 0 0 {name=l87 sig_type=std_logic lab=enable}
C {lab_pin.sym} 430 1260 0 0 {name=l88 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 610 1080 0 1 {name=l89 sig_type=std_logic lab=p5}
C {lab_pin.sym} 610 1100 0 1 {name=l90 sig_type=std_logic lab=n5}
C {delay_cell.sym} 520 1450 0 0 {name=x6}
C {lab_pin.sym} 430 1360 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 1380 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 1400 0 0 {name=l93 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 430 1420 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 430 1440 0 0 {name=l95 sig_type=std_logic lab=l6p}
C {lab_pin.sym} 430 1460 0 0 {name=l96 sig_type=std_logic lab=l6n}
C {lab_pin.sym} 430 1480 0 0 {name=l97 sig_type=std_logic lab=l6p}
C {lab_pin.sym} 430 1500 0 0 {name=l98 sig_type=std_logic lab=l6n}
C {lab_pin.sym} 430 1520 0 0 {name=l99 sig_type=std_logic lab=enable}
C {lab_pin.sym} 430 1540 0 0 {name=l100 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 610 1360 0 1 {name=l101 sig_type=std_logic lab=p6}
C {lab_pin.sym} 610 1380 0 1 {name=l102 sig_type=std_logic lab=n6}
C {delay_cell.sym} 520 1730 0 0 {name=x7}
C {lab_pin.sym} 430 1640 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 1660 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 1680 0 0 {name=l105 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 430 1700 0 0 {name=l106 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 430 1720 0 0 {name=l107 sig_type=std_logic lab=l7p}
C {lab_pin.sym} 430 1740 0 0 {name=l108 sig_type=std_logic lab=l7n}
C {lab_pin.sym} 430 1760 0 0 {name=l109 sig_type=std_logic lab=l7p}
C {lab_pin.sym} 430 1780 0 0 {name=l110 sig_type=std_logic lab=l7n}
C {lab_pin.sym} 430 1800 0 0 {name=l111 sig_type=std_logic lab=enable}
C {lab_pin.sym} 430 1820 0 0 {name=l112 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 610 1640 0 1 {name=l113 sig_type=std_logic lab=p7}
C {lab_pin.sym} 610 1660 0 1 {name=l114 sig_type=std_logic lab=n7}
T {LINKS} 750 -430 0 0 0.3 0.3 {}
C {link.sym} 780 -290 0 0 {name=xlink1}
C {lab_pin.sym} 690 -320 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 690 -300 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 690 -280 0 0 {name=l117 sig_type=std_logic lab=n0}
C {lab_pin.sym} 690 -260 0 0 {name=l118 sig_type=std_logic lab=p0}
C {lab_pin.sym} 870 -320 0 1 {name=l119 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 870 -300 0 1 {name=l120 sig_type=std_logic lab=l1n}
C {link.sym} 780 -130 0 0 {name=xlink2}
C {lab_pin.sym} 690 -160 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 690 -140 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 690 -120 0 0 {name=l123 sig_type=std_logic lab=n1}
C {lab_pin.sym} 690 -100 0 0 {name=l124 sig_type=std_logic lab=p1}
C {lab_pin.sym} 870 -160 0 1 {name=l125 sig_type=std_logic lab=l2p}
C {lab_pin.sym} 870 -140 0 1 {name=l126 sig_type=std_logic lab=l2n}
C {link.sym} 780 30 0 0 {name=xlink3}
C {lab_pin.sym} 690 0 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 690 20 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 690 40 0 0 {name=l129 sig_type=std_logic lab=n2}
C {lab_pin.sym} 690 60 0 0 {name=l130 sig_type=std_logic lab=p2}
C {lab_pin.sym} 870 0 0 1 {name=l131 sig_type=std_logic lab=l3p}
C {lab_pin.sym} 870 20 0 1 {name=l132 sig_type=std_logic lab=l3n}
C {link.sym} 780 190 0 0 {name=xlink4}
C {lab_pin.sym} 690 160 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 690 180 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 690 200 0 0 {name=l135 sig_type=std_logic lab=n3}
C {lab_pin.sym} 690 220 0 0 {name=l136 sig_type=std_logic lab=p3}
C {lab_pin.sym} 870 160 0 1 {name=l137 sig_type=std_logic lab=l4p}
C {lab_pin.sym} 870 180 0 1 {name=l138 sig_type=std_logic lab=l4n}
C {link.sym} 780 350 0 0 {name=xlink5}
C {lab_pin.sym} 690 320 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 690 340 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 690 360 0 0 {name=l141 sig_type=std_logic lab=n4}
C {lab_pin.sym} 690 380 0 0 {name=l142 sig_type=std_logic lab=p4}
C {lab_pin.sym} 870 320 0 1 {name=l143 sig_type=std_logic lab=l5p}
C {lab_pin.sym} 870 340 0 1 {name=l144 sig_type=std_logic lab=l5n}
C {link.sym} 780 510 0 0 {name=xlink6}
C {lab_pin.sym} 690 480 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 690 500 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 690 520 0 0 {name=l147 sig_type=std_logic lab=n5}
C {lab_pin.sym} 690 540 0 0 {name=l148 sig_type=std_logic lab=p5}
C {lab_pin.sym} 870 480 0 1 {name=l149 sig_type=std_logic lab=l6p}
C {lab_pin.sym} 870 500 0 1 {name=l150 sig_type=std_logic lab=l6n}
C {link.sym} 780 670 0 0 {name=xlink7}
C {lab_pin.sym} 690 640 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 690 660 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 690 680 0 0 {name=l153 sig_type=std_logic lab=n6}
C {lab_pin.sym} 690 700 0 0 {name=l154 sig_type=std_logic lab=p6}
C {lab_pin.sym} 870 640 0 1 {name=l155 sig_type=std_logic lab=l7p}
C {lab_pin.sym} 870 660 0 1 {name=l156 sig_type=std_logic lab=l7n}
T {REPLICA AND MIRROR DUMMY} 1010 -430 0 0 0.3 0.3 {}
C {delay_cell.sym} 1040 -230 0 0 {name=xreplica}
C {lab_pin.sym} 950 -320 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 950 -300 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 950 -280 0 0 {name=l159 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 950 -260 0 0 {name=l160 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 950 -240 0 0 {name=l161 sig_type=std_logic lab=xr}
C {lab_pin.sym} 950 -220 0 0 {name=l162 sig_type=std_logic lab=xrb}
C {lab_pin.sym} 950 -200 0 0 {name=l163 sig_type=std_logic lab=xr}
C {lab_pin.sym} 950 -180 0 0 {name=l164 sig_type=std_logic lab=xrb}
C {lab_pin.sym} 950 -160 0 0 {name=l165 sig_type=std_logic lab=enable}
C {lab_pin.sym} 950 -140 0 0 {name=l166 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1130 -320 0 1 {name=l167 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1130 -300 0 1 {name=l168 sig_type=std_logic lab=rn}
C {delay_cell.sym} 1040 50 0 0 {name=xdummy}
C {lab_pin.sym} 950 -40 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 950 -20 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 950 0 0 0 {name=l171 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 950 20 0 0 {name=l172 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 950 40 0 0 {name=l173 sig_type=std_logic lab=dmp}
C {lab_pin.sym} 950 60 0 0 {name=l174 sig_type=std_logic lab=dmn}
C {lab_pin.sym} 950 80 0 0 {name=l175 sig_type=std_logic lab=dmp}
C {lab_pin.sym} 950 100 0 0 {name=l176 sig_type=std_logic lab=dmn}
C {lab_pin.sym} 950 120 0 0 {name=l177 sig_type=std_logic lab=enable}
C {lab_pin.sym} 950 140 0 0 {name=l178 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1130 -40 0 1 {name=l179 sig_type=std_logic lab=dummy_p}
C {lab_pin.sym} 1130 -20 0 1 {name=l180 sig_type=std_logic lab=dummy_n}
T {SQUARING STAGES} 1270 -430 0 0 0.3 0.3 {}
C {squarer.sym} 1300 -290 0 0 {name=xsquare0}
C {lab_pin.sym} 1210 -320 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1210 -300 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1210 -280 0 0 {name=l183 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1210 -260 0 0 {name=l184 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1390 -320 0 1 {name=l185 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1390 -300 0 1 {name=l186 sig_type=std_logic lab=e0}
C {lab_pin.sym} 1390 -280 0 1 {name=l187 sig_type=std_logic lab=qb0}
C {squarer.sym} 1300 -130 0 0 {name=xsquare1}
C {lab_pin.sym} 1210 -160 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1210 -140 0 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1210 -120 0 0 {name=l190 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1210 -100 0 0 {name=l191 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1390 -160 0 1 {name=l192 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1390 -140 0 1 {name=l193 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1390 -120 0 1 {name=l194 sig_type=std_logic lab=qb1}
C {squarer.sym} 1300 30 0 0 {name=xsquare2}
C {lab_pin.sym} 1210 0 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1210 20 0 0 {name=l196 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1210 40 0 0 {name=l197 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1210 60 0 0 {name=l198 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1390 0 0 1 {name=l199 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1390 20 0 1 {name=l200 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1390 40 0 1 {name=l201 sig_type=std_logic lab=qb2}
C {squarer.sym} 1300 190 0 0 {name=xsquare3}
C {lab_pin.sym} 1210 160 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1210 180 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1210 200 0 0 {name=l204 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1210 220 0 0 {name=l205 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1390 160 0 1 {name=l206 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1390 180 0 1 {name=l207 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1390 200 0 1 {name=l208 sig_type=std_logic lab=qb3}
C {squarer.sym} 1300 350 0 0 {name=xsquare4}
C {lab_pin.sym} 1210 320 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1210 340 0 0 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1210 360 0 0 {name=l211 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1210 380 0 0 {name=l212 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1390 320 0 1 {name=l213 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1390 340 0 1 {name=l214 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1390 360 0 1 {name=l215 sig_type=std_logic lab=qb4}
C {squarer.sym} 1300 510 0 0 {name=xsquare5}
C {lab_pin.sym} 1210 480 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1210 500 0 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1210 520 0 0 {name=l218 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1210 540 0 0 {name=l219 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1390 480 0 1 {name=l220 sig_type=std_logic lab=q5}
C {lab_pin.sym} 1390 500 0 1 {name=l221 sig_type=std_logic lab=e5}
C {lab_pin.sym} 1390 520 0 1 {name=l222 sig_type=std_logic lab=qb5}
C {squarer.sym} 1300 670 0 0 {name=xsquare6}
C {lab_pin.sym} 1210 640 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1210 660 0 0 {name=l224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1210 680 0 0 {name=l225 sig_type=std_logic lab=p6}
C {lab_pin.sym} 1210 700 0 0 {name=l226 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1390 640 0 1 {name=l227 sig_type=std_logic lab=q6}
C {lab_pin.sym} 1390 660 0 1 {name=l228 sig_type=std_logic lab=e6}
C {lab_pin.sym} 1390 680 0 1 {name=l229 sig_type=std_logic lab=qb6}
C {squarer.sym} 1300 830 0 0 {name=xsquare7}
C {lab_pin.sym} 1210 800 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1210 820 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1210 840 0 0 {name=l232 sig_type=std_logic lab=p7}
C {lab_pin.sym} 1210 860 0 0 {name=l233 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1390 800 0 1 {name=l234 sig_type=std_logic lab=q7}
C {lab_pin.sym} 1390 820 0 1 {name=l235 sig_type=std_logic lab=e7}
C {lab_pin.sym} 1390 840 0 1 {name=l236 sig_type=std_logic lab=qb7}
C {squarer.sym} 1300 990 0 0 {name=xsquare_r}
C {lab_pin.sym} 1210 960 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1210 980 0 0 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1210 1000 0 0 {name=l239 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1210 1020 0 0 {name=l240 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1390 960 0 1 {name=l241 sig_type=std_logic lab=qr}
C {lab_pin.sym} 1390 980 0 1 {name=l242 sig_type=std_logic lab=er}
C {lab_pin.sym} 1390 1000 0 1 {name=l243 sig_type=std_logic lab=qbr}
T {LOOP} 1530 -430 0 0 0.3 0.3 {}
C {loop.sym} 1560 -160 0 0 {name=xloop}
C {lab_pin.sym} 1470 -320 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1470 -300 0 0 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1470 -280 0 0 {name=l246 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1470 -260 0 0 {name=l247 sig_type=std_logic lab=inject}
C {lab_pin.sym} 1470 -240 0 0 {name=l248 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1470 -220 0 0 {name=l249 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1470 -200 0 0 {name=l250 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1470 -180 0 0 {name=l251 sig_type=std_logic lab=q5}
C {lab_pin.sym} 1470 -160 0 0 {name=l252 sig_type=std_logic lab=e7}
C {lab_pin.sym} 1470 -140 0 0 {name=l253 sig_type=std_logic lab=er}
C {lab_pin.sym} 1470 -120 0 0 {name=l254 sig_type=std_logic lab=qb7}
C {lab_pin.sym} 1470 -100 0 0 {name=l255 sig_type=std_logic lab=qbr}
C {lab_pin.sym} 1470 -80 0 0 {name=l256 sig_type=std_logic lab=p7}
C {lab_pin.sym} 1470 -60 0 0 {name=l257 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1470 -40 0 0 {name=l258 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1470 -20 0 0 {name=l259 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1470 0 0 0 {name=l260 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1650 -320 0 1 {name=l261 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1650 -300 0 1 {name=l262 sig_type=std_logic lab=xrb}
C {lab_pin.sym} 1650 -280 0 1 {name=l263 sig_type=std_logic lab=m0p}
C {lab_pin.sym} 1650 -260 0 1 {name=l264 sig_type=std_logic lab=m0n}
C {lab_pin.sym} 1650 -240 0 1 {name=l265 sig_type=std_logic lab=dmp}
C {lab_pin.sym} 1650 -220 0 1 {name=l266 sig_type=std_logic lab=dmn}
C {lab_pin.sym} 1650 -200 0 1 {name=l267 sig_type=std_logic lab=vctl}
C {iopin.sym} -240 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -240 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -240 -300 0 0 {name=p3 lab=ref}
C {ipin.sym} -240 -270 0 0 {name=p4 lab=enable}
C {ipin.sym} -240 -240 0 0 {name=p5 lab=inject}
C {ipin.sym} -240 -210 0 0 {name=p6 lab=trim[2:0]}
C {opin.sym} -240 -180 0 0 {name=p7 lab=out}
