v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {delay_cell.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -90 -90 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 -70 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -90 -50 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -90 -30 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -90 -10 0 0 {name=l5 sig_type=std_logic lab=p7}
C {lab_pin.sym} -90 10 0 0 {name=l6 sig_type=std_logic lab=n7}
C {lab_pin.sym} -90 30 0 0 {name=l7 sig_type=std_logic lab=p7}
C {lab_pin.sym} -90 50 0 0 {name=l8 sig_type=std_logic lab=n7}
C {lab_pin.sym} -90 70 0 0 {name=l9 sig_type=std_logic lab=enable}
C {lab_pin.sym} -90 90 0 0 {name=l10 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 90 -90 0 1 {name=l11 sig_type=std_logic lab=p0}
C {lab_pin.sym} 90 -70 0 1 {name=l12 sig_type=std_logic lab=n0}
C {delay_cell.sym} 320 0 0 0 {name=x1}
C {lab_pin.sym} 230 -90 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 -70 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 -50 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 230 -30 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 230 -10 0 0 {name=l17 sig_type=std_logic lab=n0}
C {lab_pin.sym} 230 10 0 0 {name=l18 sig_type=std_logic lab=p0}
C {lab_pin.sym} 230 30 0 0 {name=l19 sig_type=std_logic lab=n0}
C {lab_pin.sym} 230 50 0 0 {name=l20 sig_type=std_logic lab=p0}
C {lab_pin.sym} 230 70 0 0 {name=l21 sig_type=std_logic lab=enable}
C {lab_pin.sym} 230 90 0 0 {name=l22 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 410 -90 0 1 {name=l23 sig_type=std_logic lab=p1}
C {lab_pin.sym} 410 -70 0 1 {name=l24 sig_type=std_logic lab=n1}
C {delay_cell.sym} 640 0 0 0 {name=x2}
C {lab_pin.sym} 550 -90 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 550 -70 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 550 -50 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 550 -30 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 550 -10 0 0 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 550 10 0 0 {name=l30 sig_type=std_logic lab=p1}
C {lab_pin.sym} 550 30 0 0 {name=l31 sig_type=std_logic lab=n1}
C {lab_pin.sym} 550 50 0 0 {name=l32 sig_type=std_logic lab=p1}
C {lab_pin.sym} 550 70 0 0 {name=l33 sig_type=std_logic lab=enable}
C {lab_pin.sym} 550 90 0 0 {name=l34 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 730 -90 0 1 {name=l35 sig_type=std_logic lab=p2}
C {lab_pin.sym} 730 -70 0 1 {name=l36 sig_type=std_logic lab=n2}
C {delay_cell.sym} 960 0 0 0 {name=x3}
C {lab_pin.sym} 870 -90 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 870 -70 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 -50 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 870 -30 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 870 -10 0 0 {name=l41 sig_type=std_logic lab=n2}
C {lab_pin.sym} 870 10 0 0 {name=l42 sig_type=std_logic lab=p2}
C {lab_pin.sym} 870 30 0 0 {name=l43 sig_type=std_logic lab=n2}
C {lab_pin.sym} 870 50 0 0 {name=l44 sig_type=std_logic lab=p2}
C {lab_pin.sym} 870 70 0 0 {name=l45 sig_type=std_logic lab=enable}
C {lab_pin.sym} 870 90 0 0 {name=l46 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1050 -90 0 1 {name=l47 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1050 -70 0 1 {name=l48 sig_type=std_logic lab=n3}
C {delay_cell.sym} 1280 0 0 0 {name=x4}
C {lab_pin.sym} 1190 -90 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1190 -70 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1190 -50 0 0 {name=l51 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1190 -30 0 0 {name=l52 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1190 -10 0 0 {name=l53 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1190 10 0 0 {name=l54 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1190 30 0 0 {name=l55 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1190 50 0 0 {name=l56 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1190 70 0 0 {name=l57 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1190 90 0 0 {name=l58 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1370 -90 0 1 {name=l59 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1370 -70 0 1 {name=l60 sig_type=std_logic lab=n4}
C {delay_cell.sym} 1600 0 0 0 {name=x5}
C {lab_pin.sym} 1510 -90 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1510 -70 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1510 -50 0 0 {name=l63 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1510 -30 0 0 {name=l64 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1510 -10 0 0 {name=l65 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1510 10 0 0 {name=l66 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1510 30 0 0 {name=l67 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1510 50 0 0 {name=l68 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1510 70 0 0 {name=l69 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1510 90 0 0 {name=l70 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1690 -90 0 1 {name=l71 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1690 -70 0 1 {name=l72 sig_type=std_logic lab=n5}
C {delay_cell.sym} 1920 0 0 0 {name=x6}
C {lab_pin.sym} 1830 -90 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1830 -70 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1830 -50 0 0 {name=l75 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1830 -30 0 0 {name=l76 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1830 -10 0 0 {name=l77 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1830 10 0 0 {name=l78 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1830 30 0 0 {name=l79 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1830 50 0 0 {name=l80 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1830 70 0 0 {name=l81 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1830 90 0 0 {name=l82 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 2010 -90 0 1 {name=l83 sig_type=std_logic lab=p6}
C {lab_pin.sym} 2010 -70 0 1 {name=l84 sig_type=std_logic lab=n6}
C {delay_cell.sym} 2240 0 0 0 {name=x7}
C {lab_pin.sym} 2150 -90 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2150 -70 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2150 -50 0 0 {name=l87 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2150 -30 0 0 {name=l88 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2150 -10 0 0 {name=l89 sig_type=std_logic lab=n6}
C {lab_pin.sym} 2150 10 0 0 {name=l90 sig_type=std_logic lab=p6}
C {lab_pin.sym} 2150 30 0 0 {name=l91 sig_type=std_logic lab=n6}
C {lab_pin.sym} 2150 50 0 0 {name=l92 sig_type=std_logic lab=p6}
C {lab_pin.sym} 2150 70 0 0 {name=l93 sig_type=std_logic lab=enable}
C {lab_pin.sym} 2150 90 0 0 {name=l94 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 2330 -90 0 1 {name=l95 sig_type=std_logic lab=p7}
C {lab_pin.sym} 2330 -70 0 1 {name=l96 sig_type=std_logic lab=n7}
T {cells 1 to 7 take their inputs twisted, cell 0 straight, so the clamped state holds one edge at cell 0} -100 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Menable_p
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
C {lab_pin.sym} 20 270 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l98 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -20 300 0 0 {name=l99 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 300 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=Menable_n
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
C {lab_pin.sym} 20 390 0 1 {name=l101 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 20 450 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 420 0 0 {name=l103 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 420 0 1 {name=l104 sig_type=std_logic lab=vss}
C {iopin.sym} -300 300 0 0 {name=p105 lab=vdd}
C {iopin.sym} -300 330 0 0 {name=p106 lab=vss}
C {ipin.sym} -300 360 0 0 {name=p107 lab=vbp}
C {ipin.sym} -300 390 0 0 {name=p108 lab=vbn}
C {ipin.sym} -300 420 0 0 {name=p109 lab=enable}
C {opin.sym} -300 450 0 0 {name=p110 lab=p0}
C {opin.sym} -300 480 0 0 {name=p111 lab=n0}
C {opin.sym} -300 510 0 0 {name=p112 lab=p1}
C {opin.sym} -300 540 0 0 {name=p113 lab=n1}
C {opin.sym} -300 570 0 0 {name=p114 lab=p2}
C {opin.sym} -300 600 0 0 {name=p115 lab=n2}
C {opin.sym} -300 630 0 0 {name=p116 lab=p3}
C {opin.sym} -300 660 0 0 {name=p117 lab=n3}
C {opin.sym} -300 690 0 0 {name=p118 lab=p4}
C {opin.sym} -300 720 0 0 {name=p119 lab=n4}
C {opin.sym} -300 750 0 0 {name=p120 lab=p5}
C {opin.sym} -300 780 0 0 {name=p121 lab=n5}
C {opin.sym} -300 810 0 0 {name=p122 lab=p6}
C {opin.sym} -300 840 0 0 {name=p123 lab=n6}
C {opin.sym} -300 870 0 0 {name=p124 lab=p7}
C {opin.sym} -300 900 0 0 {name=p125 lab=n7}
