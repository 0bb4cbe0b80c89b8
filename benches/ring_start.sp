* ring start-up from enable, free running
.param ibias=41.5u

* BIAS
vbias vddb 0 {vdd}
ibn vddb vbn {ibias}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
ibp vbp 0 {ibias}
xbp vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* RING
vdd vdd 0 {vdd}
ven enable 0 pwl(0 0 20n 0 20.1n {vdd})
xdut vdd 0 vbp vbn enable p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 ring

.control
set num_threads=1
tran 100p 430n
wrdata ring_start.txt v(enable) v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) v(p5) v(n5) v(p6) v(n6) v(p7) v(n7)
meas tran ring_charge integ i(vdd) from=230n to=430n
let supply_current_ua = -1e6 * ring_charge / 200e-9
echo "supply_current_ua = $&supply_current_ua"
.endc
.end
