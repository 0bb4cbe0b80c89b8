* multiplier lock from enable, after a free-running calibration of the coarse code
.param fref=39.375e6 duty=0.5 enable_phase=0 wiring=8f
.param trim_step=1.1463
.param lock=0 code=3 loop_open=0
.param reference={fref} high={duty} phase={enable_phase}
.param tref={1 / reference}
.param tfirst=10n
.param tenable={lock ? tfirst + (1 + phase) * tref - 100p : 20n}
* the lock run ends half a period after the reference edge that closes
* cycle 57, the last edge that benches/lock.tcl reads; cycle 1 begins at
* the edge that follows enable, tfirst + tref at phase 0 and a period
* later at any other phase
.param tstop={tfirst + (58.5 + ceil(phase)) * tref}
* the code is chosen for the nominal reference whatever fref is, so that
* the lock-range runs hold the code of 39.375 MHz, as that row asks
.param fcal=39.375e6
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4)}

* SUPPLY AND INPUTS
* ref runs from tfirst; in the lock run enable rises enable_phase of a
* period after the reference edge that follows tfirst, 100 ps ahead of
* it, so that at phase 0 that edge counts as the first cycle
vdd vdd 0 {vdd}
ven enable 0 pwl(0 0 {tenable} 0 {tenable + 100p} {vdd})
vinject inject 0 {lock * vdd}
vref ref 0 pulse(0 {vdd} {tfirst} 100p 100p {high * tref - 100p} {tref})
vtrim2 trim2 0 {bit2 * vdd}
vtrim1 trim1 0 {bit1 * vdd}
vtrim0 trim0 0 {bit0 * vdd}
* out is not driven until the combiner and the output buffer are drawn, so
* it carries no load yet
xdut vdd 0 ref enable inject trim2 trim1 trim0 out multiplier

* OPEN LOOP
* with loop_open = 1 a 1 kohm conductance of the bench holds the loop
* capacitor at vbn, the middle of the fine range, which the pump's few
* microamperes cannot move
bopen xdut.vctl 0 i={loop_open} * (v(xdut.vctl) - v(xdut.vbn)) / 1k

* the parameters as voltages, read back in .control
vfref fref_value 0 {reference}
vfcal fcal_value 0 {fcal}
vstop stop_value 0 {tstop}
vstep step_value 0 {trim_step}
vopen open_value 0 {loop_open}

* WIRING
* the schematic carries no wiring, so each phase node of the ring and of
* the replica gets the 8 fF that the ring's layout holds it to; on an
* extracted netlist wiring is set to 0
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
cpr xdut.rp 0 {wiring}
cnr xdut.rn 0 {wiring}

* SAVED VECTORS
* only what the control script reads, which keeps each run's memory small
* when eight runs share the machine
.save v(enable) v(ref) i(vdd) v(fref_value) v(fcal_value) v(stop_value) v(step_value) v(open_value)
.save v(xdut.p0) v(xdut.n0) v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2)
.save v(xdut.p3) v(xdut.n3) v(xdut.p4) v(xdut.n4) v(xdut.p5) v(xdut.n5)
.save v(xdut.p6) v(xdut.n6) v(xdut.p7) v(xdut.n7)

.control
set num_threads=1

* CALIBRATION
* inject low and the middle code; three periods from 0.6 us, after the
* bias has settled (it settles within 0.4 us of enable at every corner),
* give the free-running frequency, and the code ratios give the code
* nearest the reference. The run ends at 0.85 us so that three periods
* fit down to 12 MHz, below the slowest middle code (26 MHz)
tran 200p 0.85u
meas tran t_first when v(xdut.p0)=v(xdut.n0) rise=1 from=0.6u
meas tran t_last when v(xdut.p0)=v(xdut.n0) rise=4 from=0.6u
let f_middle = 3 / (t_last - t_first)
let fcal = v(fcal_value)[0]
let ratio = v(step_value)[0]
let lock_stop = v(stop_value)[0]
let trim_code = 3 + floor(ln(fcal / f_middle) / ln(ratio) + 0.5)
if trim_code lt 0
  let trim_code = 0
end
if trim_code gt 7
  let trim_code = 7
end
let trim_error_pct = 100 * (f_middle * exp(ln(ratio) * (trim_code - 3)) / fcal - 1)
print trim_code trim_error_pct

* LOCK
* from enable low, with the bias off, at the chosen code; 57 reference
* cycles follow the first reference edge after enable, at the 50 ps step
* that the drift and interval rows need (multiplier notes, Lock bench)
alterparam code = $&trim_code
alterparam lock = 1
reset
tran 50p $&lock_stop
let isup = -i(vdd)
let d0 = v(xdut.p0) - v(xdut.n0)
let d1 = v(xdut.p1) - v(xdut.n1)
let d2 = v(xdut.p2) - v(xdut.n2)
let d3 = v(xdut.p3) - v(xdut.n3)
let d4 = v(xdut.p4) - v(xdut.n4)
let d5 = v(xdut.p5) - v(xdut.n5)
let d6 = v(xdut.p6) - v(xdut.n6)
let d7 = v(xdut.p7) - v(xdut.n7)
wrdata lock_wave.txt v(enable) v(ref) d0 d1 d2 d3 d4 d5 d6 d7 isup

* OPEN-LOOP CODE ERROR
* the printed trim error comes from the middle code and the plan's ratio,
* and the real steps differ from it by a few percent, so the open-loop
* run, whose DNL follows the chosen code's own error, also runs that code
* free and prints its measured error
let open = v(open_value)[0]
if open > 0.5
  alterparam lock = 0
  reset
  tran 200p 0.85u
  meas tran t_first when v(xdut.p0)=v(xdut.n0) rise=1 from=0.6u
  meas tran t_last when v(xdut.p0)=v(xdut.n0) rise=4 from=0.6u
  let code_error_pct = 100 * (3 / (t_last - t_first) / v(fref_value)[0] - 1)
  print code_error_pct
end
.endc
.end
