* extracted ring over 57 reference cycles, for the CI budget
.lib @LIB@ tt
.include ../netlists/bench_bias.spice
.include ../extracted/ring.spice
.option acct klu
.temp 27

* BIAS
vbias vddb 0 1.8
ibn vddb vbn {ibias}
ibp vbp 0 {ibias}
xbias vddb 0 vbp vbn bench_bias

* RING
vdd vdd 0 1.8
ven enable 0 pwl(0 0 20n 0 20.1n 1.8)
xdut vdd 0 vbp vbn enable p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 ring

* 57 periods of 39.375 MHz after enable, at the ring bench's step
.control
set num_threads=1
tran 100p 1468n
rusage all
.endc
.end
