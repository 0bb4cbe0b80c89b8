* fine range of the multiplier's bias, the ring running free at the middle code with vctl forced either side of vbn
.param code=3
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4)}

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
ven enable 0 pwl(0 0 20n 0 20.1n {vdd})
vtrim2 trim2 0 {bit2 * vdd}
vtrim1 trim1 0 {bit1 * vdd}
vtrim0 trim0 0 {bit0 * vdd}

* BIAS AND RING
xbias vdd 0 enable trim0 trim1 trim2 vctl vbp vbn hold bias
xring vdd 0 vbp vbn enable p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 ring

* FORCED FINE CONTROL
* in the block the loop capacitor holds vctl against vbn; here a bench
* source holds it 0.15 V below vbn for 1.3 us from the start, then at vbn
* and 0.15 V above for 0.6 us each
evctl vctl forced vbn 0 1
vforced forced 0 pwl(0 -0.15 1.3u -0.15 1.3001u 0 1.9u 0 1.9001u 0.15)

.save v(p0) v(n0)

.control
set num_threads=1
* six whole periods from 0.9 us, when the bias has settled from enable, and
* from 0.4 us after each later step, about eight time constants of vbn and
* two of vbp, which the steering should not move
tran 200p 2.5u
meas tran down_first when v(p0)=v(n0) rise=1 from=0.9u
meas tran down_last when v(p0)=v(n0) rise=7 from=0.9u
meas tran middle_first when v(p0)=v(n0) rise=1 from=1.7u
meas tran middle_last when v(p0)=v(n0) rise=7 from=1.7u
meas tran up_first when v(p0)=v(n0) rise=1 from=2.3u
meas tran up_last when v(p0)=v(n0) rise=7 from=2.3u
let f_down = 6 / (down_last - down_first)
let f_middle = 6 / (middle_last - middle_first)
let f_up = 6 / (up_last - up_first)
let freq_mhz = f_middle / 1e6
let down_pct = 100 * (f_down / f_middle - 1)
let up_pct = 100 * (f_up / f_middle - 1)
print freq_mhz down_pct up_pct
.endc
.end
