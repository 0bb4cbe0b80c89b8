* bias generator of the multiplier started by enable or by the supply ramp
.param supply_ramp=0
.param tstart={100n + supply_ramp * 900n}

* SUPPLY AND ENABLE
* With supply_ramp = 0 the supply is on from t=0 and enable rises at 100 ns.
* With supply_ramp = 1 the supply ramps from 0 in 1 us and enable follows it.
vdd vdd 0 pwl(0 {(1 - supply_ramp) * vdd} 1u {vdd})
ven enable tie pwl(0 0 100n 0 100.1n {(1 - supply_ramp) * vdd})
etie tie 0 vdd 0 {supply_ramp}

* the start event's time as a voltage, read back in .control
vstart start_time 0 {tstart}

* BIAS AT TRIM CODE 3
* vctl tied to vbn holds the fine segment at the middle of its range, as
* the loop's preset does while inject is low
xdut vdd 0 enable vdd vdd 0 vbn vbp vbn hold bias

* RING LOADS
* the ring's starving gates at about 8.3 fF/um2: 352 um2 of PMOS gate on
* vbp and 58 um2 of NMOS gate on vbn
cvbp vbp vdd 2.9p
cvbn vbn 0 0.48p

.control
set num_threads=1
* a 0.25 ns step prints the same bias_on, settle_ns and bias_current_ua at tt
tran 1n 3u 0 1n

* VALUES AT THE STOP
let last = length(time) - 1
let t0 = v(start_time)[0]
let vbn_stop = v(vbn)[last]
let vsg = v(vdd) - v(vbp)
let vsg_stop = vsg[last]
let s_stop = v(xdut.s)[last]
let bias_on = (vbn_stop gt 0.5) and (vsg_stop gt 0.5) and (s_stop lt 0.3)

* SETTLING
* Each gate voltage settles at the last sample outside its 1% band, moved
* on to where a straight line to the next sample enters the band. Nothing
* here can fail or divide by zero, so a bias that never starts still prints.
let index = vector(length(time))
let band = 0.01 * abs(vbn_stop)
let deviation = abs(v(vbn) - vbn_stop)
let k = vecmax((deviation gt band) * index)
let fall = deviation[k] - deviation[k + 1]
let vbn_settled = time[k] + (time[k + 1] - time[k]) * (deviation[k] - band) / (fall + (fall eq 0))
let band = 0.01 * abs(vsg_stop)
let deviation = abs(vsg - vsg_stop)
let k = vecmax((deviation gt band) * index)
let fall = deviation[k] - deviation[k + 1]
let vsg_settled = time[k] + (time[k + 1] - time[k]) * (deviation[k] - band) / (fall + (fall eq 0))
let settled = (vbn_settled gt vsg_settled) * vbn_settled + (vbn_settled le vsg_settled) * vsg_settled
let settle_ns = (settled gt t0) * (settled - t0) * 1e9

* a bias that never starts counts as unsettled to the stop
let settle_ns = bias_on * settle_ns + (1 - bias_on) * (time[last] - t0) * 1e9

* The end of the boost window, and with it the settling time, moves by up
* to 1 ns with the step, so the settling time is rounded to 10 ns.
let settle_ns = 10 * floor(settle_ns / 10 + 0.5)

* SUPPLY CURRENT
meas tran supply_mean avg i(vdd) from=2.5u to=3u
let bias_current_ua = -supply_mean * 1e6

set numdgt=3
print bias_on settle_ns bias_current_ua
.endc
.end
