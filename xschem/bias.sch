v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE AND TRIM INVERTERS} -30 -430 0 0 0.3 0.3 {}
T {CORE} 230 -430 0 0 0.3 0.3 {}
T {START-UP} 490 -430 0 0 0.3 0.3 {}
T {OFF} 750 -430 0 0 0.3 0.3 {}
T {OUTPUT} 1010 -430 0 0 0.3 0.3 {}
T {STARVING BIAS BRANCHES} 1270 -430 0 0 0.3 0.3 {}
T {BOOST WINDOW} 1530 -430 0 0 0.3 0.3 {}
T {BOOST} 1790 -430 0 0 0.3 0.3 {}
T {FINE SEGMENT AND STEERING} 2020 -430 0 0 0.3 0.3 {}
T {LOOP HOLD} 2280 -430 0 0 0.3 0.3 {}
T {VBP REFERENCE} 2540 -430 0 0 0.3 0.3 {}
T {FINE TAIL REFERENCE} 2800 -430 0 0 0.3 0.3 {}
T {BOOST END} 3040 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=Menb_p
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -390 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -360 0 0 {name=l3 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 -360 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=Menb_n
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
C {lab_pin.sym} 20 -270 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -210 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -240 0 0 {name=l7 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 -240 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=Mtrim0_p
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -90 0 1 {name=l10 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} -20 -120 0 0 {name=l11 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 -120 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtrim0_n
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
C {lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 20 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -360 0 0 {name=Mdiode
W=0.84
L=2
nf=1
mult=14
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 -390 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -330 0 1 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 240 -360 0 0 {name=l19 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 -360 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -240 0 0 {name=Mdiode_seg
W=0.84
L=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 -270 0 1 {name=l21 sig_type=std_logic lab=dseg}
C {lab_pin.sym} 280 -210 0 1 {name=l22 sig_type=std_logic lab=pg}
C {lab_pin.sym} 240 -240 0 0 {name=l23 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 -240 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 -120 0 0 {name=Mdiode_sw
W=1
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
C {lab_pin.sym} 280 -150 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -90 0 1 {name=l26 sig_type=std_logic lab=dseg}
C {lab_pin.sym} 240 -120 0 0 {name=l27 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 280 -120 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=Mload
W=0.84
L=2
nf=1
mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 30 0 1 {name=l30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 240 0 0 0 {name=l31 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 120 0 0 {name=Mref
W=1
L=2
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
C {lab_pin.sym} 280 90 0 1 {name=l33 sig_type=std_logic lab=d1}
C {lab_pin.sym} 280 150 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 120 0 0 {name=l35 sig_type=std_logic lab=vr}
C {lab_pin.sym} 280 120 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 240 0 0 {name=Mfollow
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 210 0 1 {name=l37 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 270 0 1 {name=l38 sig_type=std_logic lab=vr}
C {lab_pin.sym} 240 240 0 0 {name=l39 sig_type=std_logic lab=d1}
C {lab_pin.sym} 280 240 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 360 2 1 {name=Rtop
W=0.35
L=385.5
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 260 330 0 1 {name=l41 sig_type=std_logic lab=vr}
C {lab_pin.sym} 260 390 0 1 {name=l42 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 240 360 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 480 2 1 {name=Rbottom
W=0.35
L=244.5
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 260 450 0 1 {name=l44 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 260 510 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 480 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=Mr_sw
W=1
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
C {lab_pin.sym} 280 570 0 1 {name=l47 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 280 630 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 600 0 0 {name=l49 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 280 600 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 720 0 0 {name=Mcomp
W=3
L=3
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
C {lab_pin.sym} 280 690 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 750 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 720 0 0 {name=l53 sig_type=std_logic lab=d1}
C {lab_pin.sym} 280 720 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 -360 0 0 {name=Msu_a
W=0.42
L=8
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
C {lab_pin.sym} 540 -390 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -330 0 1 {name=l56 sig_type=std_logic lab=sua}
C {lab_pin.sym} 500 -360 0 0 {name=l57 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 -360 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 -240 0 0 {name=Msu_b
W=0.42
L=8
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
C {lab_pin.sym} 540 -270 0 1 {name=l59 sig_type=std_logic lab=sua}
C {lab_pin.sym} 540 -210 0 1 {name=l60 sig_type=std_logic lab=s}
C {lab_pin.sym} 500 -240 0 0 {name=l61 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 -240 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 -120 0 0 {name=Msense
W=0.42
L=2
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
C {lab_pin.sym} 540 -150 0 1 {name=l63 sig_type=std_logic lab=s}
C {lab_pin.sym} 540 -90 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -120 0 0 {name=l65 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 -120 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=Mkick
W=0.42
L=4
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
C {lab_pin.sym} 540 -30 0 1 {name=l67 sig_type=std_logic lab=pg}
C {lab_pin.sym} 540 30 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l69 sig_type=std_logic lab=s}
C {lab_pin.sym} 540 0 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 -360 0 0 {name=Moff_pg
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -390 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -330 0 1 {name=l72 sig_type=std_logic lab=pg}
C {lab_pin.sym} 760 -360 0 0 {name=l73 sig_type=std_logic lab=enable}
C {lab_pin.sym} 800 -360 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 -240 0 0 {name=Moff_d1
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
C {lab_pin.sym} 800 -270 0 1 {name=l75 sig_type=std_logic lab=d1}
C {lab_pin.sym} 800 -210 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -240 0 0 {name=l77 sig_type=std_logic lab=enb}
C {lab_pin.sym} 800 -240 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 -120 0 0 {name=Moff_s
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
C {lab_pin.sym} 800 -150 0 1 {name=l79 sig_type=std_logic lab=s}
C {lab_pin.sym} 800 -90 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -120 0 0 {name=l81 sig_type=std_logic lab=enb}
C {lab_pin.sym} 800 -120 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=Moff_vbn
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
C {lab_pin.sym} 800 -30 0 1 {name=l83 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 30 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l85 sig_type=std_logic lab=enb}
C {lab_pin.sym} 800 0 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 120 0 0 {name=Moff_vbp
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 90 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 150 0 1 {name=l88 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 760 120 0 0 {name=l89 sig_type=std_logic lab=enable}
C {lab_pin.sym} 800 120 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -360 0 0 {name=Mout
W=0.84
L=2
nf=1
mult=36
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 -390 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -330 0 1 {name=l92 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 -360 0 0 {name=l93 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1060 -360 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -240 0 0 {name=Mout_seg
W=0.84
L=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 -270 0 1 {name=l95 sig_type=std_logic lab=oseg}
C {lab_pin.sym} 1060 -210 0 1 {name=l96 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 -240 0 0 {name=l97 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1060 -240 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -120 0 0 {name=Mout_sw
W=1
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
C {lab_pin.sym} 1060 -150 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -90 0 1 {name=l100 sig_type=std_logic lab=oseg}
C {lab_pin.sym} 1020 -120 0 0 {name=l101 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 1060 -120 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -360 0 0 {name=Mvbn
W=0.47
L=4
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
C {lab_pin.sym} 1320 -390 0 1 {name=l103 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 -330 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -360 0 0 {name=l105 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 -360 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -240 0 0 {name=Mcopy
W=1
L=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -270 0 1 {name=l107 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 -210 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -240 0 0 {name=l109 sig_type=std_logic lab=vrd}
C {lab_pin.sym} 1320 -240 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -120 0 0 {name=Mvbp
W=1.41
L=2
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
C {lab_pin.sym} 1320 -150 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -90 0 1 {name=l112 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 -120 0 0 {name=l113 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 -120 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -360 0 0 {name=Mwin
W=0.84
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 -390 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -330 0 1 {name=l116 sig_type=std_logic lab=w}
C {lab_pin.sym} 1540 -360 0 0 {name=l117 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1580 -360 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -240 0 0 {name=Mwin_cap
W=3.5
L=3.5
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
C {lab_pin.sym} 1580 -270 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -210 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -240 0 0 {name=l121 sig_type=std_logic lab=w}
C {lab_pin.sym} 1580 -240 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -120 0 0 {name=Mwin_rst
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
C {lab_pin.sym} 1580 -150 0 1 {name=l123 sig_type=std_logic lab=w}
C {lab_pin.sym} 1580 -90 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -120 0 0 {name=l125 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1580 -120 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=Mwin1_p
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 -30 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 30 0 1 {name=l128 sig_type=std_logic lab=wb}
C {lab_pin.sym} 1540 0 0 0 {name=l129 sig_type=std_logic lab=w}
C {lab_pin.sym} 1580 0 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 120 0 0 {name=Mwin1_n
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
C {lab_pin.sym} 1580 90 0 1 {name=l131 sig_type=std_logic lab=wb}
C {lab_pin.sym} 1580 150 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 120 0 0 {name=l133 sig_type=std_logic lab=w}
C {lab_pin.sym} 1580 120 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 240 0 0 {name=Mwin2_p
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 210 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 270 0 1 {name=l136 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 1540 240 0 0 {name=l137 sig_type=std_logic lab=wb}
C {lab_pin.sym} 1580 240 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 360 0 0 {name=Mwin2_n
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
C {lab_pin.sym} 1580 330 0 1 {name=l139 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 1580 390 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 360 0 0 {name=l141 sig_type=std_logic lab=wb}
C {lab_pin.sym} 1580 360 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 480 0 0 {name=Mwin3_p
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 450 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 510 0 1 {name=l144 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1540 480 0 0 {name=l145 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 1580 480 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=Mwin3_n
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
C {lab_pin.sym} 1580 570 0 1 {name=l147 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1580 630 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 600 0 0 {name=l149 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 1580 600 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 720 0 0 {name=Mwin_hold
W=0.42
L=2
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
C {lab_pin.sym} 1580 690 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 750 0 1 {name=l168 sig_type=std_logic lab=w}
C {lab_pin.sym} 1540 720 0 0 {name=l169 sig_type=std_logic lab=wb}
C {lab_pin.sym} 1580 720 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -360 0 0 {name=Mboost_copy
W=1
L=1
nf=1
mult=56
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 -390 0 1 {name=l151 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1840 -330 0 1 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 -360 0 0 {name=l153 sig_type=std_logic lab=bg}
C {lab_pin.sym} 1840 -360 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -120 0 0 {name=Mboost_diode
W=1.41
L=2
nf=1
mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 -150 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 -90 0 1 {name=l160 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1800 -120 0 0 {name=l161 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1840 -120 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2310 -360 0 0 {name=Mhold_p
W=0.42
L=1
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
C {lab_pin.sym} 2330 -390 0 1 {name=l521 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2330 -330 0 1 {name=l522 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2290 -360 0 0 {name=l523 sig_type=std_logic lab=w}
C {lab_pin.sym} 2330 -360 0 1 {name=l524 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2310 -240 0 0 {name=Mhold_n
W=1.68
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
C {lab_pin.sym} 2330 -270 0 1 {name=l525 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2330 -210 0 1 {name=l526 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2290 -240 0 0 {name=l527 sig_type=std_logic lab=w}
C {lab_pin.sym} 2330 -240 0 1 {name=l528 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2570 -360 0 0 {name=Mvr_p
W=0.84
L=2
nf=1
mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2590 -390 0 1 {name=l600 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2590 -330 0 1 {name=l601 sig_type=std_logic lab=vrd}
C {lab_pin.sym} 2550 -360 0 0 {name=l602 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2590 -360 0 1 {name=l603 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2570 -240 0 0 {name=Mvr_seg
W=0.84
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2590 -270 0 1 {name=l604 sig_type=std_logic lab=vrs}
C {lab_pin.sym} 2590 -210 0 1 {name=l605 sig_type=std_logic lab=vrd}
C {lab_pin.sym} 2550 -240 0 0 {name=l606 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2590 -240 0 1 {name=l607 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2570 -120 0 0 {name=Mvr_sw
W=1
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
C {lab_pin.sym} 2590 -150 0 1 {name=l608 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2590 -90 0 1 {name=l609 sig_type=std_logic lab=vrs}
C {lab_pin.sym} 2550 -120 0 0 {name=l610 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 2590 -120 0 1 {name=l611 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2570 0 0 0 {name=Mvr_d
W=1
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2590 -30 0 1 {name=l612 sig_type=std_logic lab=vrd}
C {lab_pin.sym} 2590 30 0 1 {name=l613 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2550 0 0 0 {name=l614 sig_type=std_logic lab=vrd}
C {lab_pin.sym} 2590 0 0 1 {name=l615 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2570 120 0 0 {name=Mboost_gs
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
C {lab_pin.sym} 2590 90 0 1 {name=l616 sig_type=std_logic lab=bg}
C {lab_pin.sym} 2590 150 0 1 {name=l617 sig_type=std_logic lab=vrd}
C {lab_pin.sym} 2550 120 0 0 {name=l618 sig_type=std_logic lab=boost}
C {lab_pin.sym} 2590 120 0 1 {name=l619 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2570 240 0 0 {name=Mboost_gr
W=4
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
C {lab_pin.sym} 2590 210 0 1 {name=l620 sig_type=std_logic lab=bg}
C {lab_pin.sym} 2590 270 0 1 {name=l621 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2550 240 0 0 {name=l622 sig_type=std_logic lab=bz}
C {lab_pin.sym} 2590 240 0 1 {name=l623 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2050 -240 0 0 {name=Msteer_a
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2070 -270 0 1 {name=l700 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2070 -210 0 1 {name=l701 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 2030 -240 0 0 {name=l702 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 2070 -240 0 1 {name=l703 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2050 -120 0 0 {name=Msteer_b
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2070 -150 0 1 {name=l704 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2070 -90 0 1 {name=l705 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 2030 -120 0 0 {name=l706 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2070 -120 0 1 {name=l707 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2570 360 0 0 {name=Mftail
W=1
L=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2590 330 0 1 {name=l708 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 2590 390 0 1 {name=l709 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2550 360 0 0 {name=l710 sig_type=std_logic lab=vtd}
C {lab_pin.sym} 2590 360 0 1 {name=l711 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2830 -360 0 0 {name=Mtr_p
W=0.84
L=2
nf=1
mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2850 -390 0 1 {name=l804 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2850 -330 0 1 {name=l805 sig_type=std_logic lab=vtd}
C {lab_pin.sym} 2810 -360 0 0 {name=l806 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2850 -360 0 1 {name=l807 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2830 -240 0 0 {name=Mtr_seg
W=0.84
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2850 -270 0 1 {name=l808 sig_type=std_logic lab=vrs}
C {lab_pin.sym} 2850 -210 0 1 {name=l809 sig_type=std_logic lab=vtd}
C {lab_pin.sym} 2810 -240 0 0 {name=l810 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2850 -240 0 1 {name=l811 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2830 -120 0 0 {name=Mtr_d
W=1
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2850 -150 0 1 {name=l812 sig_type=std_logic lab=vtd}
C {lab_pin.sym} 2850 -90 0 1 {name=l813 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2810 -120 0 0 {name=l814 sig_type=std_logic lab=vtd}
C {lab_pin.sym} 2850 -120 0 1 {name=l815 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=Mboost_sw
W=2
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
C {lab_pin.sym} 1840 -30 0 1 {name=l900 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1840 30 0 1 {name=l901 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1800 0 0 0 {name=l902 sig_type=std_logic lab=wb}
C {lab_pin.sym} 1840 0 0 1 {name=l903 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3070 -360 0 0 {name=Mbz_p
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
C {lab_pin.sym} 3090 -390 0 1 {name=l904 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3090 -330 0 1 {name=l905 sig_type=std_logic lab=bz}
C {lab_pin.sym} 3050 -360 0 0 {name=l906 sig_type=std_logic lab=boost}
C {lab_pin.sym} 3090 -360 0 1 {name=l907 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3070 -240 0 0 {name=Mbz_n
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
C {lab_pin.sym} 3090 -270 0 1 {name=l908 sig_type=std_logic lab=bz}
C {lab_pin.sym} 3090 -210 0 1 {name=l909 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3050 -240 0 0 {name=l910 sig_type=std_logic lab=boost}
C {lab_pin.sym} 3090 -240 0 1 {name=l911 sig_type=std_logic lab=vss}
C {iopin.sym} -240 -360 0 0 {name=p167 lab=vdd}
C {iopin.sym} -240 -330 0 0 {name=p168 lab=vss}
C {ipin.sym} -240 -300 0 0 {name=p169 lab=enable}
C {ipin.sym} -240 -270 0 0 {name=p170 lab=trim0}
C {ipin.sym} -240 -240 0 0 {name=p171 lab=trim1}
C {ipin.sym} -240 -210 0 0 {name=p172 lab=trim2}
C {opin.sym} -240 -180 0 0 {name=p173 lab=vbp}
C {opin.sym} -240 -150 0 0 {name=p174 lab=vbn}
C {ipin.sym} -240 -120 0 0 {name=p175 lab=vctl}
C {opin.sym} -240 -90 0 0 {name=p176 lab=hold}
