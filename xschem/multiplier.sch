v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref, inject and out are not connected inside until the injection, tracking loop and output stages are drawn} -300 -260 0 0 0.3 0.3 {}
C {bias.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} -90 -50 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 -30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -90 -10 0 0 {name=l3 sig_type=std_logic lab=enable}
C {lab_pin.sym} -90 10 0 0 {name=l4 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} -90 30 0 0 {name=l5 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} -90 50 0 0 {name=l6 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 90 -50 0 1 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 90 -30 0 1 {name=l8 sig_type=std_logic lab=vbn}
C {ring.sym} 400 0 0 0 {name=xring}
C {lab_pin.sym} 310 -150 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 310 -130 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 -110 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 310 -90 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 310 -70 0 0 {name=l13 sig_type=std_logic lab=enable}
C {lab_pin.sym} 490 -150 0 1 {name=l14 sig_type=std_logic lab=p0}
C {lab_pin.sym} 490 -130 0 1 {name=l15 sig_type=std_logic lab=n0}
C {lab_pin.sym} 490 -110 0 1 {name=l16 sig_type=std_logic lab=p1}
C {lab_pin.sym} 490 -90 0 1 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 490 -70 0 1 {name=l18 sig_type=std_logic lab=p2}
C {lab_pin.sym} 490 -50 0 1 {name=l19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 490 -30 0 1 {name=l20 sig_type=std_logic lab=p3}
C {lab_pin.sym} 490 -10 0 1 {name=l21 sig_type=std_logic lab=n3}
C {lab_pin.sym} 490 10 0 1 {name=l22 sig_type=std_logic lab=p4}
C {lab_pin.sym} 490 30 0 1 {name=l23 sig_type=std_logic lab=n4}
C {lab_pin.sym} 490 50 0 1 {name=l24 sig_type=std_logic lab=p5}
C {lab_pin.sym} 490 70 0 1 {name=l25 sig_type=std_logic lab=n5}
C {lab_pin.sym} 490 90 0 1 {name=l26 sig_type=std_logic lab=p6}
C {lab_pin.sym} 490 110 0 1 {name=l27 sig_type=std_logic lab=n6}
C {lab_pin.sym} 490 130 0 1 {name=l28 sig_type=std_logic lab=p7}
C {lab_pin.sym} 490 150 0 1 {name=l29 sig_type=std_logic lab=n7}
C {iopin.sym} -300 120 0 0 {name=p30 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p31 lab=vss}
C {ipin.sym} -300 180 0 0 {name=p32 lab=ref}
C {ipin.sym} -300 210 0 0 {name=p33 lab=enable}
C {ipin.sym} -300 240 0 0 {name=p34 lab=inject}
C {ipin.sym} -300 270 0 0 {name=p35 lab=trim[2:0]}
C {opin.sym} -300 300 0 0 {name=p36 lab=out}
