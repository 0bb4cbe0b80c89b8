* The cells of bench wiring
* a ring drawn without its wiring
.subckt ring vdd vss p0 n0
X0 vdd p0 n0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends ring
