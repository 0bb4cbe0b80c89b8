** the main PMOS starving device has a width that is not a number
.subckt delay_cell vdd vss vbp vbn inp inn auxp auxn en enb outp outn
XMmainp_ps mainp_vp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1.75 W=1.6x nf=1
XMmainp_ns mainp_vn vbn vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=0.6 nf=1
.ends
