v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One link of the ring: a closed transmission gate from the cell before and an open one beside it,} -240 -530 0 0 0.3 0.3 {}
T {so that every link carries the series gate and the junctions that the injection crossbar puts on cell 0's link.} -240 -500 0 0 0.3 0.3 {}
T {Placed by xschem/draw.py from xschem/lists/link.cir; edit the list and place it again.} -240 -470 0 0 0.3 0.3 {}
T {TRUE} -30 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=Mp_on_n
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
C {lab_pin.sym} 20 -390 0 1 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 -360 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -360 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=Mp_on_p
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
C {lab_pin.sym} 20 -270 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 -210 0 1 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 -240 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -240 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=Mp_off_n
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
C {lab_pin.sym} 20 -150 0 1 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -90 0 1 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 -120 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mp_off_p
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
C {lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 30 0 1 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {COMPLEMENT} 230 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -360 0 0 {name=Mn_on_n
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
C {lab_pin.sym} 280 -390 0 1 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 -330 0 1 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 240 -360 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -360 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -240 0 0 {name=Mn_on_p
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
C {lab_pin.sym} 280 -270 0 1 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 -210 0 1 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 240 -240 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -240 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 -120 0 0 {name=Mn_off_n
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
C {lab_pin.sym} 280 -150 0 1 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 -90 0 1 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} 240 -120 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -120 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=Mn_off_p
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
C {lab_pin.sym} 280 -30 0 1 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 30 0 1 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 240 0 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {iopin.sym} -240 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -240 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -240 -300 0 0 {name=p3 lab=inp}
C {ipin.sym} -240 -270 0 0 {name=p4 lab=inn}
C {opin.sym} -240 -240 0 0 {name=p5 lab=outp}
C {opin.sym} -240 -210 0 0 {name=p6 lab=outn}
