* ring start-up from enable, free running

* BIAS
vbias vddb 0 {vdd}
ibn vddb vbn {ibias}
ibp vbp 0 {ibias}
xbias vddb 0 vbp vbn bench_bias

* RING
vdd vdd 0 {vdd}
ven enable 0 pwl(0 0 20n 0 20.1n {vdd})
xdut vdd 0 vbp vbn enable p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 ring

.control
set num_threads=1
tran 100p 430n
wrdata ring_start.txt v(enable) v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) v(p5) v(n5) v(p6) v(n6) v(p7) v(n7) i(vdd)
.endc
.end
