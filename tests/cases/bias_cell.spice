** a delay cell netlist cut down to what the bias branches copy
.subckt delay_cell vdd vss vbp vbn inp inn auxp auxn en enb outp outn
XMmainp_ps mainp_vp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1.75 W=1.68 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
XMmainp_pw outp inp mainp_vp vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 nf=1
XMmainp_ns mainp_vn vbn vss vss sky130_fd_pr__nfet_01v8
+ L=2.5 W=0.6 nf=1
.ends
