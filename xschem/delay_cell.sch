v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {main p} -30 -430 0 0 0.3 0.3 {}
T {main n} 190 -430 0 0 0.3 0.3 {}
T {aux p} 410 -430 0 0 0.3 0.3 {}
T {aux n} 630 -430 0 0 0.3 0.3 {}
T {latch p} 850 -430 0 0 0.3 0.3 {}
T {latch n} 1070 -430 0 0 0.3 0.3 {}
T {clamps and dummies} 1290 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=Mmainp_ps
W=5.63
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
C {lab_pin.sym} 20 -390 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=mainp_vp}
C {lab_pin.sym} -20 -360 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -360 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=Mmainp_pw
W=0.63
L=0.3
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
C {lab_pin.sym} 20 -270 0 1 {name=l5 sig_type=std_logic lab=mainp_vp}
C {lab_pin.sym} 20 -210 0 1 {name=l6 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 -240 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -240 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=Mmainp_nw
W=0.63
L=0.3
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
C {lab_pin.sym} 20 -150 0 1 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 -90 0 1 {name=l10 sig_type=std_logic lab=mainp_vn}
C {lab_pin.sym} -20 -120 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -120 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mmainp_ns
W=0.93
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
C {lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=mainp_vn}
C {lab_pin.sym} 20 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 -360 0 0 {name=Mmainn_ps
W=5.63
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
C {lab_pin.sym} 240 -390 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -330 0 1 {name=l18 sig_type=std_logic lab=mainn_vp}
C {lab_pin.sym} 200 -360 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 -360 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 -240 0 0 {name=Mmainn_pw
W=0.63
L=0.3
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
C {lab_pin.sym} 240 -270 0 1 {name=l21 sig_type=std_logic lab=mainn_vp}
C {lab_pin.sym} 240 -210 0 1 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 -240 0 0 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 240 -240 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 -120 0 0 {name=Mmainn_nw
W=0.63
L=0.3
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
C {lab_pin.sym} 240 -150 0 1 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 240 -90 0 1 {name=l26 sig_type=std_logic lab=mainn_vn}
C {lab_pin.sym} 200 -120 0 0 {name=l27 sig_type=std_logic lab=inn}
C {lab_pin.sym} 240 -120 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=Mmainn_ns
W=0.93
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
C {lab_pin.sym} 240 -30 0 1 {name=l29 sig_type=std_logic lab=mainn_vn}
C {lab_pin.sym} 240 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 0 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 240 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 -360 0 0 {name=Mauxp_ps
W=2.82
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
C {lab_pin.sym} 460 -390 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -330 0 1 {name=l34 sig_type=std_logic lab=auxp_vp}
C {lab_pin.sym} 420 -360 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 -360 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 -240 0 0 {name=Mauxp_pw
W=0.42
L=0.3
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
C {lab_pin.sym} 460 -270 0 1 {name=l37 sig_type=std_logic lab=auxp_vp}
C {lab_pin.sym} 460 -210 0 1 {name=l38 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 -240 0 0 {name=l39 sig_type=std_logic lab=auxp}
C {lab_pin.sym} 460 -240 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 -120 0 0 {name=Mauxp_nw
W=0.42
L=0.3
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
C {lab_pin.sym} 460 -150 0 1 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 460 -90 0 1 {name=l42 sig_type=std_logic lab=auxp_vn}
C {lab_pin.sym} 420 -120 0 0 {name=l43 sig_type=std_logic lab=auxp}
C {lab_pin.sym} 460 -120 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=Mauxp_ns
W=0.47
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
C {lab_pin.sym} 460 -30 0 1 {name=l45 sig_type=std_logic lab=auxp_vn}
C {lab_pin.sym} 460 30 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 460 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 -360 0 0 {name=Mauxn_ps
W=2.82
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
C {lab_pin.sym} 680 -390 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -330 0 1 {name=l50 sig_type=std_logic lab=auxn_vp}
C {lab_pin.sym} 640 -360 0 0 {name=l51 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 -360 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 -240 0 0 {name=Mauxn_pw
W=0.42
L=0.3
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
C {lab_pin.sym} 680 -270 0 1 {name=l53 sig_type=std_logic lab=auxn_vp}
C {lab_pin.sym} 680 -210 0 1 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 640 -240 0 0 {name=l55 sig_type=std_logic lab=auxn}
C {lab_pin.sym} 680 -240 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 -120 0 0 {name=Mauxn_nw
W=0.42
L=0.3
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
C {lab_pin.sym} 680 -150 0 1 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 680 -90 0 1 {name=l58 sig_type=std_logic lab=auxn_vn}
C {lab_pin.sym} 640 -120 0 0 {name=l59 sig_type=std_logic lab=auxn}
C {lab_pin.sym} 680 -120 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=Mauxn_ns
W=0.47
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
C {lab_pin.sym} 680 -30 0 1 {name=l61 sig_type=std_logic lab=auxn_vn}
C {lab_pin.sym} 680 30 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l63 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 0 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 -360 0 0 {name=Mlatchp_ps
W=2.54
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
C {lab_pin.sym} 900 -390 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -330 0 1 {name=l66 sig_type=std_logic lab=latchp_vp}
C {lab_pin.sym} 860 -360 0 0 {name=l67 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 900 -360 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 -240 0 0 {name=Mlatchp_pw
W=0.42
L=0.3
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
C {lab_pin.sym} 900 -270 0 1 {name=l69 sig_type=std_logic lab=latchp_vp}
C {lab_pin.sym} 900 -210 0 1 {name=l70 sig_type=std_logic lab=outp}
C {lab_pin.sym} 860 -240 0 0 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 -240 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 -120 0 0 {name=Mlatchp_nw
W=0.63
L=0.3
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
C {lab_pin.sym} 900 -150 0 1 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 -90 0 1 {name=l74 sig_type=std_logic lab=latchp_vn}
C {lab_pin.sym} 860 -120 0 0 {name=l75 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 -120 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=Mlatchp_ns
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
C {lab_pin.sym} 900 -30 0 1 {name=l77 sig_type=std_logic lab=latchp_vn}
C {lab_pin.sym} 900 30 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l79 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 0 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -360 0 0 {name=Mlatchn_ps
W=2.54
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
C {lab_pin.sym} 1120 -390 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -330 0 1 {name=l82 sig_type=std_logic lab=latchn_vp}
C {lab_pin.sym} 1080 -360 0 0 {name=l83 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1120 -360 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -240 0 0 {name=Mlatchn_pw
W=0.42
L=0.3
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
C {lab_pin.sym} 1120 -270 0 1 {name=l85 sig_type=std_logic lab=latchn_vp}
C {lab_pin.sym} 1120 -210 0 1 {name=l86 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1080 -240 0 0 {name=l87 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1120 -240 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -120 0 0 {name=Mlatchn_nw
W=0.63
L=0.3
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
C {lab_pin.sym} 1120 -150 0 1 {name=l89 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 -90 0 1 {name=l90 sig_type=std_logic lab=latchn_vn}
C {lab_pin.sym} 1080 -120 0 0 {name=l91 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1120 -120 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=Mlatchn_ns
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
C {lab_pin.sym} 1120 -30 0 1 {name=l93 sig_type=std_logic lab=latchn_vn}
C {lab_pin.sym} 1120 30 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l95 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 0 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -240 0 0 {name=Mclamp_p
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
C {lab_pin.sym} 1340 -270 0 1 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1340 -210 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -240 0 0 {name=l99 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1340 -240 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -360 0 0 {name=Mdummy_p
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
C {lab_pin.sym} 1340 -390 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -330 0 1 {name=l102 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1300 -360 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -360 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -360 0 0 {name=Mclamp_n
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
C {lab_pin.sym} 1560 -390 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 -330 0 1 {name=l106 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1520 -360 0 0 {name=l107 sig_type=std_logic lab=en}
C {lab_pin.sym} 1560 -360 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -240 0 0 {name=Mdummy_n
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
C {lab_pin.sym} 1560 -270 0 1 {name=l109 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1560 -210 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -240 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 -240 0 1 {name=l112 sig_type=std_logic lab=vss}
C {iopin.sym} -200 60 0 0 {name=p113 lab=vdd}
C {iopin.sym} -200 90 0 0 {name=p114 lab=vss}
C {ipin.sym} -200 120 0 0 {name=p115 lab=vbp}
C {ipin.sym} -200 150 0 0 {name=p116 lab=vbn}
C {ipin.sym} -200 180 0 0 {name=p117 lab=inp}
C {ipin.sym} -200 210 0 0 {name=p118 lab=inn}
C {ipin.sym} -200 240 0 0 {name=p119 lab=auxp}
C {ipin.sym} -200 270 0 0 {name=p120 lab=auxn}
C {ipin.sym} -200 300 0 0 {name=p121 lab=en}
C {ipin.sym} -200 330 0 0 {name=p122 lab=enb}
C {opin.sym} -200 360 0 0 {name=p123 lab=outp}
C {opin.sym} -200 390 0 0 {name=p124 lab=outn}
