* multiplier ring running free at one coarse trim code
.param code=3 wiring=8f
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4)}

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
ven enable 0 pwl(0 0 20n 0 20.1n {vdd})
vtrim2 trim2 0 {bit2 * vdd}
vtrim1 trim1 0 {bit1 * vdd}
vtrim0 trim0 0 {bit0 * vdd}
vref ref 0 0
vinject inject 0 0
xdut vdd 0 ref enable inject trim2 trim1 trim0 out multiplier

* WIRING
* the schematic carries no wiring, so each phase node gets the 8 fF that the
* ring's layout holds it to; on an extracted netlist wiring is set to 0
cp0 xdut.p0 0 {wiring}
cn0 xdut.n0 0 {wiring}
cp1 xdut.p1 0 {wiring}
cn1 xdut.n1 0 {wiring}
cp2 xdut.p2 0 {wiring}
cn2 xdut.n2 0 {wiring}
cp3 xdut.p3 0 {wiring}
cn3 xdut.n3 0 {wiring}
cp4 xdut.p4 0 {wiring}
cn4 xdut.n4 0 {wiring}
cp5 xdut.p5 0 {wiring}
cn5 xdut.n5 0 {wiring}
cp6 xdut.p6 0 {wiring}
cn6 xdut.n6 0 {wiring}
cp7 xdut.p7 0 {wiring}
cn7 xdut.n7 0 {wiring}

.control
set num_threads=1
* the bias settles within 0.9 us of enable; six whole periods after that
* are read at differential crossings of p0 and n0
tran 200p 1.3u
meas tran t_first when v(xdut.p0)=v(xdut.n0) rise=1 from=0.9u
meas tran t_last when v(xdut.p0)=v(xdut.n0) rise=7 from=0.9u
meas tran charge integ i(vdd) from=t_first to=t_last
let freq_mhz = 6 / (t_last - t_first) / 1e6
let supply_current_ua = -charge / (t_last - t_first) * 1e6
print freq_mhz supply_current_ua
.endc
.end
