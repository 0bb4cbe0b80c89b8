v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference stage, injection crossbar, phase detector and charge pump of the multiplier.} -240 -530 0 0 0.3 0.3 {}
T {Only the rise of ref reaches the ring. Inside a window of a quarter period either side of cell 7's rise,} -240 -500 0 0 0.3 0.3 {}
T {cell 0's inputs take the replica's outputs and the mirror dummy's take cell 7's; outside it they swap back,} -240 -470 0 0 0.3 0.3 {}
T {so cell 7 and the replica always carry the inputs of one delay cell.} -240 -440 0 0 0.3 0.3 {}
T {Placed by xschem/draw.py from xschem/lists/loop.cir; edit the list and place it again.} -240 -410 0 0 0.3 0.3 {}
T {REFERENCE STAGE} -30 -430 0 0 0.3 0.3 {}
T {the replica's true input follows its complement through one more} 230 -430 0 0 0.3 0.3 {}
T {inverter, so that its two halves switch in the order of a ring cell's} 490 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -360 0 0 {name=Mref_pa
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
C {lab_pin.sym} 540 -390 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -330 0 1 {name=l2 sig_type=std_logic lab=xn}
C {lab_pin.sym} 500 -360 0 0 {name=l3 sig_type=std_logic lab=ref}
C {lab_pin.sym} 540 -360 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 -240 0 0 {name=Mref_pb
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
C {lab_pin.sym} 540 -270 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -210 0 1 {name=l6 sig_type=std_logic lab=xn}
C {lab_pin.sym} 500 -240 0 0 {name=l7 sig_type=std_logic lab=inject}
C {lab_pin.sym} 540 -240 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 -120 0 0 {name=Mref_na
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -150 0 1 {name=l9 sig_type=std_logic lab=xn}
C {lab_pin.sym} 540 -90 0 1 {name=l10 sig_type=std_logic lab=ref_m}
C {lab_pin.sym} 500 -120 0 0 {name=l11 sig_type=std_logic lab=ref}
C {lab_pin.sym} 540 -120 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=Mref_nb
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -30 0 1 {name=l13 sig_type=std_logic lab=ref_m}
C {lab_pin.sym} 540 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l15 sig_type=std_logic lab=inject}
C {lab_pin.sym} 540 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 120 0 0 {name=Mrefb_p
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
C {lab_pin.sym} 540 90 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 150 0 1 {name=l18 sig_type=std_logic lab=xrb}
C {lab_pin.sym} 500 120 0 0 {name=l19 sig_type=std_logic lab=xn}
C {lab_pin.sym} 540 120 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=Mrefb_n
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
C {lab_pin.sym} 540 210 0 1 {name=l21 sig_type=std_logic lab=xrb}
C {lab_pin.sym} 540 270 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 240 0 0 {name=l23 sig_type=std_logic lab=xn}
C {lab_pin.sym} 540 240 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 360 0 0 {name=Mrefc_p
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
C {lab_pin.sym} 540 330 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 390 0 1 {name=l26 sig_type=std_logic lab=xr}
C {lab_pin.sym} 500 360 0 0 {name=l27 sig_type=std_logic lab=xrb}
C {lab_pin.sym} 540 360 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=Mrefc_n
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
C {lab_pin.sym} 540 450 0 1 {name=l29 sig_type=std_logic lab=xr}
C {lab_pin.sym} 540 510 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 480 0 0 {name=l31 sig_type=std_logic lab=xrb}
C {lab_pin.sym} 540 480 0 1 {name=l32 sig_type=std_logic lab=vss}
T {RUN} 750 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -360 0 0 {name=Minj_p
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
C {lab_pin.sym} 800 -390 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -330 0 1 {name=l34 sig_type=std_logic lab=injb}
C {lab_pin.sym} 760 -360 0 0 {name=l35 sig_type=std_logic lab=inject}
C {lab_pin.sym} 800 -360 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 -240 0 0 {name=Minj_n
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
C {lab_pin.sym} 800 -270 0 1 {name=l37 sig_type=std_logic lab=injb}
C {lab_pin.sym} 800 -210 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -240 0 0 {name=l39 sig_type=std_logic lab=inject}
C {lab_pin.sym} 800 -240 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 -120 0 0 {name=Mrun_pa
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -150 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -90 0 1 {name=l42 sig_type=std_logic lab=run_m}
C {lab_pin.sym} 760 -120 0 0 {name=l43 sig_type=std_logic lab=injb}
C {lab_pin.sym} 800 -120 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=Mrun_pb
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 1 {name=l45 sig_type=std_logic lab=run_m}
C {lab_pin.sym} 800 30 0 1 {name=l46 sig_type=std_logic lab=run}
C {lab_pin.sym} 760 0 0 0 {name=l47 sig_type=std_logic lab=hold}
C {lab_pin.sym} 800 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 120 0 0 {name=Mrun_na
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
C {lab_pin.sym} 800 90 0 1 {name=l49 sig_type=std_logic lab=run}
C {lab_pin.sym} 800 150 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 120 0 0 {name=l51 sig_type=std_logic lab=injb}
C {lab_pin.sym} 800 120 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 240 0 0 {name=Mrun_nb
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
C {lab_pin.sym} 800 210 0 1 {name=l53 sig_type=std_logic lab=run}
C {lab_pin.sym} 800 270 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 240 0 0 {name=l55 sig_type=std_logic lab=hold}
C {lab_pin.sym} 800 240 0 1 {name=l56 sig_type=std_logic lab=vss}
T {CROSSBAR WINDOW} 1010 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -360 0 0 {name=Mwin_pa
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
C {lab_pin.sym} 1060 -390 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -330 0 1 {name=l58 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1020 -360 0 0 {name=l59 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1060 -360 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -240 0 0 {name=Mwin_pb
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
C {lab_pin.sym} 1060 -270 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -210 0 1 {name=l62 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1020 -240 0 0 {name=l63 sig_type=std_logic lab=inject}
C {lab_pin.sym} 1060 -240 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -120 0 0 {name=Mwin_na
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -150 0 1 {name=l65 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1060 -90 0 1 {name=l66 sig_type=std_logic lab=win_m}
C {lab_pin.sym} 1020 -120 0 0 {name=l67 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1060 -120 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=Mwin_nb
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -30 0 1 {name=l69 sig_type=std_logic lab=win_m}
C {lab_pin.sym} 1060 30 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l71 sig_type=std_logic lab=inject}
C {lab_pin.sym} 1060 0 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 120 0 0 {name=Mwinv_p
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
C {lab_pin.sym} 1060 90 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 150 0 1 {name=l74 sig_type=std_logic lab=win}
C {lab_pin.sym} 1020 120 0 0 {name=l75 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1060 120 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=Mwinv_n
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
C {lab_pin.sym} 1060 210 0 1 {name=l77 sig_type=std_logic lab=win}
C {lab_pin.sym} 1060 270 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 240 0 0 {name=l79 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1060 240 0 1 {name=l80 sig_type=std_logic lab=vss}
T {CROSSBAR} 1270 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -360 0 0 {name=Mx0p_rn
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
C {lab_pin.sym} 1320 -390 0 1 {name=l81 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1320 -330 0 1 {name=l82 sig_type=std_logic lab=m0p}
C {lab_pin.sym} 1280 -360 0 0 {name=l83 sig_type=std_logic lab=win}
C {lab_pin.sym} 1320 -360 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -240 0 0 {name=Mx0p_rp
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
C {lab_pin.sym} 1320 -270 0 1 {name=l85 sig_type=std_logic lab=m0p}
C {lab_pin.sym} 1320 -210 0 1 {name=l86 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1280 -240 0 0 {name=l87 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1320 -240 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -120 0 0 {name=Mx0p_an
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
C {lab_pin.sym} 1320 -150 0 1 {name=l89 sig_type=std_logic lab=p7}
C {lab_pin.sym} 1320 -90 0 1 {name=l90 sig_type=std_logic lab=m0p}
C {lab_pin.sym} 1280 -120 0 0 {name=l91 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1320 -120 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=Mx0p_ap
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
C {lab_pin.sym} 1320 -30 0 1 {name=l93 sig_type=std_logic lab=m0p}
C {lab_pin.sym} 1320 30 0 1 {name=l94 sig_type=std_logic lab=p7}
C {lab_pin.sym} 1280 0 0 0 {name=l95 sig_type=std_logic lab=win}
C {lab_pin.sym} 1320 0 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 120 0 0 {name=Mx0n_rn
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
C {lab_pin.sym} 1320 90 0 1 {name=l97 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1320 150 0 1 {name=l98 sig_type=std_logic lab=m0n}
C {lab_pin.sym} 1280 120 0 0 {name=l99 sig_type=std_logic lab=win}
C {lab_pin.sym} 1320 120 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 240 0 0 {name=Mx0n_rp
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
C {lab_pin.sym} 1320 210 0 1 {name=l101 sig_type=std_logic lab=m0n}
C {lab_pin.sym} 1320 270 0 1 {name=l102 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1280 240 0 0 {name=l103 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1320 240 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 360 0 0 {name=Mx0n_an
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
C {lab_pin.sym} 1320 330 0 1 {name=l105 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1320 390 0 1 {name=l106 sig_type=std_logic lab=m0n}
C {lab_pin.sym} 1280 360 0 0 {name=l107 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1320 360 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 480 0 0 {name=Mx0n_ap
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
C {lab_pin.sym} 1320 450 0 1 {name=l109 sig_type=std_logic lab=m0n}
C {lab_pin.sym} 1320 510 0 1 {name=l110 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1280 480 0 0 {name=l111 sig_type=std_logic lab=win}
C {lab_pin.sym} 1320 480 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=Mxdp_an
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
C {lab_pin.sym} 1320 570 0 1 {name=l113 sig_type=std_logic lab=p7}
C {lab_pin.sym} 1320 630 0 1 {name=l114 sig_type=std_logic lab=dmp}
C {lab_pin.sym} 1280 600 0 0 {name=l115 sig_type=std_logic lab=win}
C {lab_pin.sym} 1320 600 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 720 0 0 {name=Mxdp_ap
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
C {lab_pin.sym} 1320 690 0 1 {name=l117 sig_type=std_logic lab=dmp}
C {lab_pin.sym} 1320 750 0 1 {name=l118 sig_type=std_logic lab=p7}
C {lab_pin.sym} 1280 720 0 0 {name=l119 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1320 720 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 840 0 0 {name=Mxdp_rn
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
C {lab_pin.sym} 1320 810 0 1 {name=l121 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1320 870 0 1 {name=l122 sig_type=std_logic lab=dmp}
C {lab_pin.sym} 1280 840 0 0 {name=l123 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1320 840 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 960 0 0 {name=Mxdp_rp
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
C {lab_pin.sym} 1320 930 0 1 {name=l125 sig_type=std_logic lab=dmp}
C {lab_pin.sym} 1320 990 0 1 {name=l126 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1280 960 0 0 {name=l127 sig_type=std_logic lab=win}
C {lab_pin.sym} 1320 960 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1080 0 0 {name=Mxdn_an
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
C {lab_pin.sym} 1320 1050 0 1 {name=l129 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1320 1110 0 1 {name=l130 sig_type=std_logic lab=dmn}
C {lab_pin.sym} 1280 1080 0 0 {name=l131 sig_type=std_logic lab=win}
C {lab_pin.sym} 1320 1080 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=Mxdn_ap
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
C {lab_pin.sym} 1320 1170 0 1 {name=l133 sig_type=std_logic lab=dmn}
C {lab_pin.sym} 1320 1230 0 1 {name=l134 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1280 1200 0 0 {name=l135 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1320 1200 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1320 0 0 {name=Mxdn_rn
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
C {lab_pin.sym} 1320 1290 0 1 {name=l137 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1320 1350 0 1 {name=l138 sig_type=std_logic lab=dmn}
C {lab_pin.sym} 1280 1320 0 0 {name=l139 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1320 1320 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1440 0 0 {name=Mxdn_rp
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
C {lab_pin.sym} 1320 1410 0 1 {name=l141 sig_type=std_logic lab=dmn}
C {lab_pin.sym} 1320 1470 0 1 {name=l142 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1280 1440 0 0 {name=l143 sig_type=std_logic lab=win}
C {lab_pin.sym} 1320 1440 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {DETECTOR WINDOW} 1530 -430 0 0 0.3 0.3 {}
T {two steps either side of cell 7's rise} 1790 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -360 0 0 {name=Mdet_pa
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
C {lab_pin.sym} 1840 -390 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 -330 0 1 {name=l146 sig_type=std_logic lab=detb}
C {lab_pin.sym} 1800 -360 0 0 {name=l147 sig_type=std_logic lab=q5}
C {lab_pin.sym} 1840 -360 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -240 0 0 {name=Mdet_pb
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
C {lab_pin.sym} 1840 -270 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 -210 0 1 {name=l150 sig_type=std_logic lab=detb}
C {lab_pin.sym} 1800 -240 0 0 {name=l151 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1840 -240 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -120 0 0 {name=Mdet_pc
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
C {lab_pin.sym} 1840 -150 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 -90 0 1 {name=l154 sig_type=std_logic lab=detb}
C {lab_pin.sym} 1800 -120 0 0 {name=l155 sig_type=std_logic lab=run}
C {lab_pin.sym} 1840 -120 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=Mdet_na
W=1.26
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
C {lab_pin.sym} 1840 -30 0 1 {name=l157 sig_type=std_logic lab=detb}
C {lab_pin.sym} 1840 30 0 1 {name=l158 sig_type=std_logic lab=det_m1}
C {lab_pin.sym} 1800 0 0 0 {name=l159 sig_type=std_logic lab=q5}
C {lab_pin.sym} 1840 0 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 120 0 0 {name=Mdet_nb
W=1.26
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
C {lab_pin.sym} 1840 90 0 1 {name=l161 sig_type=std_logic lab=det_m1}
C {lab_pin.sym} 1840 150 0 1 {name=l162 sig_type=std_logic lab=det_m2}
C {lab_pin.sym} 1800 120 0 0 {name=l163 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1840 120 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 240 0 0 {name=Mdet_nc
W=1.26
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
C {lab_pin.sym} 1840 210 0 1 {name=l165 sig_type=std_logic lab=det_m2}
C {lab_pin.sym} 1840 270 0 1 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 240 0 0 {name=l167 sig_type=std_logic lab=run}
C {lab_pin.sym} 1840 240 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 360 0 0 {name=Mdetv_p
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
C {lab_pin.sym} 1840 330 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 390 0 1 {name=l170 sig_type=std_logic lab=det}
C {lab_pin.sym} 1800 360 0 0 {name=l171 sig_type=std_logic lab=detb}
C {lab_pin.sym} 1840 360 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 480 0 0 {name=Mdetv_n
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
C {lab_pin.sym} 1840 450 0 1 {name=l173 sig_type=std_logic lab=det}
C {lab_pin.sym} 1840 510 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 480 0 0 {name=l175 sig_type=std_logic lab=detb}
C {lab_pin.sym} 1840 480 0 1 {name=l176 sig_type=std_logic lab=vss}
T {PHASE DETECTOR} 2050 -430 0 0 0.3 0.3 {}
T {up from the replica's fast node (qbr falls) until cell 7's slow node (e7 rises);} 2310 -430 0 0 0.3 0.3 {}
T {down from cell 7's fast node (qb7 falls) until the replica's slow node (er rises)} 2570 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -360 0 0 {name=Mup_pa
W=2.52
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
C {lab_pin.sym} 2620 -390 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -330 0 1 {name=l178 sig_type=std_logic lab=up_m1}
C {lab_pin.sym} 2580 -360 0 0 {name=l179 sig_type=std_logic lab=detb}
C {lab_pin.sym} 2620 -360 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -240 0 0 {name=Mup_pb
W=2.52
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
C {lab_pin.sym} 2620 -270 0 1 {name=l181 sig_type=std_logic lab=up_m1}
C {lab_pin.sym} 2620 -210 0 1 {name=l182 sig_type=std_logic lab=up_m2}
C {lab_pin.sym} 2580 -240 0 0 {name=l183 sig_type=std_logic lab=qbr}
C {lab_pin.sym} 2620 -240 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -120 0 0 {name=Mup_pc
W=2.52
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
C {lab_pin.sym} 2620 -150 0 1 {name=l185 sig_type=std_logic lab=up_m2}
C {lab_pin.sym} 2620 -90 0 1 {name=l186 sig_type=std_logic lab=up}
C {lab_pin.sym} 2580 -120 0 0 {name=l187 sig_type=std_logic lab=e7}
C {lab_pin.sym} 2620 -120 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=Mup_na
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
C {lab_pin.sym} 2620 -30 0 1 {name=l189 sig_type=std_logic lab=up}
C {lab_pin.sym} 2620 30 0 1 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 0 0 0 {name=l191 sig_type=std_logic lab=detb}
C {lab_pin.sym} 2620 0 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 120 0 0 {name=Mup_nb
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
C {lab_pin.sym} 2620 90 0 1 {name=l193 sig_type=std_logic lab=up}
C {lab_pin.sym} 2620 150 0 1 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 120 0 0 {name=l195 sig_type=std_logic lab=qbr}
C {lab_pin.sym} 2620 120 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 240 0 0 {name=Mup_nc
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
C {lab_pin.sym} 2620 210 0 1 {name=l197 sig_type=std_logic lab=up}
C {lab_pin.sym} 2620 270 0 1 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 240 0 0 {name=l199 sig_type=std_logic lab=e7}
C {lab_pin.sym} 2620 240 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 360 0 0 {name=Mdn_pa
W=2.52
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
C {lab_pin.sym} 2620 330 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 390 0 1 {name=l202 sig_type=std_logic lab=dn_m1}
C {lab_pin.sym} 2580 360 0 0 {name=l203 sig_type=std_logic lab=detb}
C {lab_pin.sym} 2620 360 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 480 0 0 {name=Mdn_pb
W=2.52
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
C {lab_pin.sym} 2620 450 0 1 {name=l205 sig_type=std_logic lab=dn_m1}
C {lab_pin.sym} 2620 510 0 1 {name=l206 sig_type=std_logic lab=dn_m2}
C {lab_pin.sym} 2580 480 0 0 {name=l207 sig_type=std_logic lab=qb7}
C {lab_pin.sym} 2620 480 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 600 0 0 {name=Mdn_pc
W=2.52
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
C {lab_pin.sym} 2620 570 0 1 {name=l209 sig_type=std_logic lab=dn_m2}
C {lab_pin.sym} 2620 630 0 1 {name=l210 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2580 600 0 0 {name=l211 sig_type=std_logic lab=er}
C {lab_pin.sym} 2620 600 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 720 0 0 {name=Mdn_na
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
C {lab_pin.sym} 2620 690 0 1 {name=l213 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2620 750 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 720 0 0 {name=l215 sig_type=std_logic lab=detb}
C {lab_pin.sym} 2620 720 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 840 0 0 {name=Mdn_nb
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
C {lab_pin.sym} 2620 810 0 1 {name=l217 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2620 870 0 1 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 840 0 0 {name=l219 sig_type=std_logic lab=qb7}
C {lab_pin.sym} 2620 840 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 960 0 0 {name=Mdn_nc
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
C {lab_pin.sym} 2620 930 0 1 {name=l221 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2620 990 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 960 0 0 {name=l223 sig_type=std_logic lab=er}
C {lab_pin.sym} 2620 960 0 1 {name=l224 sig_type=std_logic lab=vss}
T {CHARGE PUMP} 2830 -430 0 0 0.3 0.3 {}
T {each source runs all the time and is steered to vctl or to the dump node,} 3090 -430 0 0 0.3 0.3 {}
T {which a follower holds at vctl, so the sources' drains never swing. Both} 3350 -430 0 0 0.3 0.3 {}
T {sources are copies of the NMOS starving current, the up source through} 3610 -430 0 0 0.3 0.3 {}
T {an lvt mirror, since a PMOS on vbp would sit in triode with its drain at} 3870 -430 0 0 0.3 0.3 {}
T {vctl. vctl sits near vbn, where only lvt PMOS switches conduct at 1.71 V} 4130 -430 0 0 0.3 0.3 {}
T {and -40 C, so all four switches are lvt PMOS.} 4390 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4420 -360 0 0 {name=Mupi_p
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
C {lab_pin.sym} 4440 -390 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 -330 0 1 {name=l226 sig_type=std_logic lab=upb}
C {lab_pin.sym} 4400 -360 0 0 {name=l227 sig_type=std_logic lab=up}
C {lab_pin.sym} 4440 -360 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4420 -240 0 0 {name=Mupi_n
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
C {lab_pin.sym} 4440 -270 0 1 {name=l229 sig_type=std_logic lab=upb}
C {lab_pin.sym} 4440 -210 0 1 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4400 -240 0 0 {name=l231 sig_type=std_logic lab=up}
C {lab_pin.sym} 4440 -240 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4420 -120 0 0 {name=Mdni_p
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
C {lab_pin.sym} 4440 -150 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 -90 0 1 {name=l234 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 4400 -120 0 0 {name=l235 sig_type=std_logic lab=dn}
C {lab_pin.sym} 4440 -120 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4420 0 0 0 {name=Mdni_n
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
C {lab_pin.sym} 4440 -30 0 1 {name=l237 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 4440 30 0 1 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4400 0 0 0 {name=l239 sig_type=std_logic lab=dn}
C {lab_pin.sym} 4440 0 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4420 120 0 0 {name=Mpu_ref
W=0.42
L=18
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
C {lab_pin.sym} 4440 90 0 1 {name=l241 sig_type=std_logic lab=pur}
C {lab_pin.sym} 4440 150 0 1 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4400 120 0 0 {name=l243 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4440 120 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4420 240 0 0 {name=Mpu_d
W=1
L=4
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
C {lab_pin.sym} 4440 210 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 270 0 1 {name=l246 sig_type=std_logic lab=pur}
C {lab_pin.sym} 4400 240 0 0 {name=l247 sig_type=std_logic lab=pur}
C {lab_pin.sym} 4440 240 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4420 360 0 0 {name=Mpu_c
W=1
L=4
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4440 330 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 390 0 1 {name=l250 sig_type=std_logic lab=pu}
C {lab_pin.sym} 4400 360 0 0 {name=l251 sig_type=std_logic lab=pur}
C {lab_pin.sym} 4440 360 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4420 480 0 0 {name=Mpu_on
W=0.42
L=0.35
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
C {lab_pin.sym} 4440 450 0 1 {name=l253 sig_type=std_logic lab=pu}
C {lab_pin.sym} 4440 510 0 1 {name=l254 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 4400 480 0 0 {name=l255 sig_type=std_logic lab=upb}
C {lab_pin.sym} 4440 480 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4420 600 0 0 {name=Mpu_off
W=0.42
L=0.35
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
C {lab_pin.sym} 4440 570 0 1 {name=l257 sig_type=std_logic lab=pu}
C {lab_pin.sym} 4440 630 0 1 {name=l258 sig_type=std_logic lab=dump}
C {lab_pin.sym} 4400 600 0 0 {name=l259 sig_type=std_logic lab=up}
C {lab_pin.sym} 4440 600 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4420 720 0 0 {name=Mpd_c
W=0.42
L=6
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
C {lab_pin.sym} 4440 690 0 1 {name=l261 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4440 750 0 1 {name=l262 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4400 720 0 0 {name=l263 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4440 720 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4420 840 0 0 {name=Mpd_on
W=0.42
L=0.35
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
C {lab_pin.sym} 4440 810 0 1 {name=l265 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 4440 870 0 1 {name=l266 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4400 840 0 0 {name=l267 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 4440 840 0 1 {name=l268 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4420 960 0 0 {name=Mpd_off
W=0.42
L=0.35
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
C {lab_pin.sym} 4440 930 0 1 {name=l269 sig_type=std_logic lab=dump}
C {lab_pin.sym} 4440 990 0 1 {name=l270 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4400 960 0 0 {name=l271 sig_type=std_logic lab=dn}
C {lab_pin.sym} 4440 960 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {DUMP FOLLOWER} 4650 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4680 -360 0 0 {name=Mf_t
W=0.42
L=6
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
C {lab_pin.sym} 4700 -390 0 1 {name=l273 sig_type=std_logic lab=ft}
C {lab_pin.sym} 4700 -330 0 1 {name=l274 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4660 -360 0 0 {name=l275 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4700 -360 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4680 -240 0 0 {name=Mf_a
W=2
L=0.5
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
C {lab_pin.sym} 4700 -270 0 1 {name=l277 sig_type=std_logic lab=fa}
C {lab_pin.sym} 4700 -210 0 1 {name=l278 sig_type=std_logic lab=ft}
C {lab_pin.sym} 4660 -240 0 0 {name=l279 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 4700 -240 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4680 -120 0 0 {name=Mf_b
W=2
L=0.5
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
C {lab_pin.sym} 4700 -150 0 1 {name=l281 sig_type=std_logic lab=dump}
C {lab_pin.sym} 4700 -90 0 1 {name=l282 sig_type=std_logic lab=ft}
C {lab_pin.sym} 4660 -120 0 0 {name=l283 sig_type=std_logic lab=dump}
C {lab_pin.sym} 4700 -120 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4680 0 0 0 {name=Mf_ma
W=1
L=1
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
C {lab_pin.sym} 4700 -30 0 1 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4700 30 0 1 {name=l286 sig_type=std_logic lab=fa}
C {lab_pin.sym} 4660 0 0 0 {name=l287 sig_type=std_logic lab=fa}
C {lab_pin.sym} 4700 0 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4680 120 0 0 {name=Mf_mb
W=1
L=1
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
C {lab_pin.sym} 4700 90 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4700 150 0 1 {name=l290 sig_type=std_logic lab=dump}
C {lab_pin.sym} 4660 120 0 0 {name=l291 sig_type=std_logic lab=fa}
C {lab_pin.sym} 4700 120 0 1 {name=l292 sig_type=std_logic lab=vdd}
T {LOOP CAPACITOR AND PRESET} 4910 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4940 -360 0 0 {name=Cloop
W=8
L=8
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 4940 -390 0 1 {name=l293 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 4940 -330 0 1 {name=l294 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4940 -240 0 0 {name=Mpreset
W=0.84
L=0.35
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
C {lab_pin.sym} 4960 -270 0 1 {name=l295 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4960 -210 0 1 {name=l296 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 4920 -240 0 0 {name=l297 sig_type=std_logic lab=run}
C {lab_pin.sym} 4960 -240 0 1 {name=l298 sig_type=std_logic lab=vdd}
C {iopin.sym} -240 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -240 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -240 -300 0 0 {name=p3 lab=ref}
C {ipin.sym} -240 -270 0 0 {name=p4 lab=inject}
C {ipin.sym} -240 -240 0 0 {name=p5 lab=hold}
C {ipin.sym} -240 -210 0 0 {name=p6 lab=q1}
C {ipin.sym} -240 -180 0 0 {name=p7 lab=q3}
C {ipin.sym} -240 -150 0 0 {name=p8 lab=q5}
C {ipin.sym} -240 -120 0 0 {name=p9 lab=e7}
C {ipin.sym} -240 -90 0 0 {name=p10 lab=er}
C {ipin.sym} -240 -60 0 0 {name=p11 lab=qb7}
C {ipin.sym} -240 -30 0 0 {name=p12 lab=qbr}
C {ipin.sym} -240 0 0 0 {name=p13 lab=p7}
C {ipin.sym} -240 30 0 0 {name=p14 lab=n7}
C {ipin.sym} -240 60 0 0 {name=p15 lab=rp}
C {ipin.sym} -240 90 0 0 {name=p16 lab=rn}
C {ipin.sym} -240 120 0 0 {name=p17 lab=vbn}
C {opin.sym} -240 150 0 0 {name=p18 lab=xr}
C {opin.sym} -240 180 0 0 {name=p19 lab=xrb}
C {opin.sym} -240 210 0 0 {name=p20 lab=m0p}
C {opin.sym} -240 240 0 0 {name=p21 lab=m0n}
C {opin.sym} -240 270 0 0 {name=p22 lab=dmp}
C {opin.sym} -240 300 0 0 {name=p23 lab=dmn}
C {opin.sym} -240 330 0 0 {name=p24 lab=vctl}
