* ring stopped mid-flight by enable and started again
.param phase={stop_phase}
.param toff={20n + (4 + phase) * 25.4n}
.param ton={toff + 40n}

* BIAS
vbias vddb 0 {vdd}
ibn vddb vbn {ibias}
ibp vbp 0 {ibias}
xbias vddb 0 vbp vbn bench_bias

* BIAS OFF
* while enable is low the bias is pulled off, as the block's bias
* generator will do, so the cells freeze wherever the edge was
venb enable_b 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 {toff} 0 {toff + 0.1n} {vdd} {ton} {vdd} {ton + 0.1n} 0)
xoffn vbn enable_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffp vbp enable vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RING
* enable falls stop_phase of a 25.4 ns period after the fourth period and
* stays low for 40 ns
vdd vdd 0 {vdd}
ven enable 0 pwl(0 0 20n 0 20.1n {vdd} {toff} {vdd} {toff + 0.1n} 0 {ton} 0 {ton + 0.1n} {vdd})
xdut vdd 0 vbp vbn enable p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 ring

.control
set num_threads=1
tran 100p 600n
wrdata ring_start.txt v(enable) v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) v(p5) v(n5) v(p6) v(n6) v(p7) v(n7) i(vdd)
.endc
.end
