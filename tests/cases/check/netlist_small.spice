* two devices of the delay cell, for the size comparison
.subckt delay_cell vdd vss vbp vbn inp inn auxp auxn en enb outp outn
XMmainp_ps mainp_vp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1.85 W=4.55 nf=1
XMmainp_pw outp inp mainp_vp vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.63 nf=1
.ends
