# Multiplier: bias, coarse trim, injection and tracking loop

The multiplier at this step holds the eight-cell ring, the bias generator that starves it with a 3-bit coarse trim, the reference stage with its replica cell, the injection crossbar, nine squaring stages and the tracking loop. The combiner and the output buffer come in the next step, so `out` is not connected inside yet, and the lock figures are read on the ring's 16 phases (xschem/multiplier.sch says so on the sheet).

| port | direction | at this step |
|---|---|---|
| vdd, vss | supply | every part |
| ref | input | its rise times the injection, its fall reaches nothing that the ring sees |
| enable | input | high runs the bias and releases the clamps of every delay cell, low holds the ring in its reset state with every bias current off |
| inject | input | high injects the reference and, after the bias's hold, runs the tracking loop; low stops the replica, gives cell 0 the ring's own inputs and holds the loop capacitor at the middle of the fine range |
| trim[2:0] | input | coarse starving current, code 0 slowest, steps of equal ratio |
| out | output | not connected inside |

The schematics of this step (xschem/multiplier.sch, loop.sch and squarer.sch) are placed by xschem/draw.py from the device lists in xschem/lists, so a change is made in the list and the sheet is placed again. xschem/bias.sch is edited as a sheet and sized by Sendel.

The bias (xschem/bias.sch) has four parts: a core that makes a reference current, the trim, which scales that current by the code, two diode branches that turn it into the starving gate voltages `vbn` and `vbp`, and a boost that charges `vbp` quickly after `enable` rises.

## Core

The core holds the VGS of an NMOS (Mref, 1/2 um) across a resistor (Rtop and Rbottom in series, high_po 0.35 um wide), so its current is I = VGS(I/2) / R. An NMOS follower (Mfollow) drives the resistor from the drain of Mref, and an lvt PMOS mirror (Mdiode, with Mload at half of it) returns half the resistor current to Mref. With Mref at about 0.5 uA/um in moderate inversion, VGS falls with temperature, so the current does too, which partly cancels the ring, whose frequency at a fixed current rises with temperature.

Two choices are forced by the kit:

- Every branch holds one VGS and one saturation voltage only. The standard pfet_01v8 needs 1.09 to 1.12 V of VSG at 0.05 uA/um at ss and sf, -40 C, and the NMOS 0.56 to 0.61 V, so a PMOS diode over an NMOS gate does not fit in 1.71 V. The core's mirror is therefore pfet_01v8_lvt (0.5 to 0.8 V at 1 uA), and the follower nfet_01v8_lvt, which keeps its source follower's gate (d1) low enough for Mload. In simulation d1 reaches 1.42 V at fs, -40 C, 1.71 V, which leaves Mload 0.29 V.
- The resistor is high_po (325 ohm/sq) and not xhigh_po (2000 ohm/sq). The xhigh_po model writes its body as a resistor whose value depends on its own voltage, and ngspice then drops the model's temperature coefficient: 100 um of it read 737.4 kohm at -40, 27 and 125 C alike, although its model gives -2.47e-3 /K. A bias set by it would look temperature-flat in every run while the silicon moves by about 1.5:1 over the range. high_po keeps its +0.51e-3 /K in ngspice (100 um read 97.6, 100.5 and 106.6 kohm at -40, 27 and 125 C). It costs area, because 630 um of resistor are needed.

### Hand calculation of the core

The operating point at tt, 27 C, 1.8 V with trim2 low:

| quantity | how | value |
|---|---|---|
| current density of Mref | I/2 over 1 um, for I near 1 uA | 0.5 uA/um |
| VGS of Mref | Sendel's nfet_01v8 table at L = 2 um | 0.642 V |
| resistor | 325 ohm/sq over the kit's effective width of 0.326 um (996.5 ohm/um) on 630.5 um of body, less 0.15% for 27 C against the model's 30 C, and two heads of 717 ohm | 628.7 kohm |
| core current I | VGS / R | 1.021 uA |
| simulated (Mdiode's drain current, DC operating point of the bias) | | 1.021 uA, with v(vr) = 0.6421 V |

The current's spread follows from VGS of Mref and the resistor. From the tables at the same density, VGS is 0.6875 V at -40 C and 0.5808 V at 125 C (tt), and 0.7088 V at ss, -40 C against 0.5579 V at ff, 125 C. The resistor is 3.6% lower at -40 C and 4.9% higher at 125 C than at 30 C, and 14% off its value at the passive crossings. So the core current spreads about 1.29:1 over temperature at tt and about 1.38:1 from ss, -40 C to ff, 125 C, falling with temperature, before the resistor corners. The ring at a fixed current runs slower when cold and slow (at the bench bias of 9.35 uA the schematic ring with 8 fF a node ran from 40.9 MHz at ss, -40 C to 50.4 MHz at ff, 125 C, 1.23:1), so the two spreads partly cancel. The trim sweep gives the product at every corner (reports/trim.md).

### Start-up and enable

A core of this kind also rests with no current. Node `s` is pulled up by two long PMOS devices (0.42/8 each) whenever `enable` is high, and pulled down by Msense, whose gate is d1. With no current in the core, d1 is low, `s` rises and Mkick pulls the mirror's gate `pg` down, which starts current into Mref's drain and through the follower into the resistor. Once d1 rises, Msense holds `s` near ground and Mkick is off. Its pull-up draws 0.69 uA at tt, the largest share of the bias that does not reach the ring.

With `enable` low, `pg` is pulled to vdd, d1, `s` and `vbn` to vss and `vbp` to vdd, so every branch is off and the ring's starving devices are too. Without Mkick the core stays off at tt and when cold, which tests/bias_start.test shows on a patched copy of the netlist. At 125 C junction leakage starts it within 0.4 to 1.4 us even without Mkick, which is harmless.

## Coarse trim

Each bit multiplies the starving current, so the eight codes have equal ratios by construction and the trim needs no decoder:

| bit | does | ideal factor |
|---|---|---|
| 0 | adds a segment of lvt units to the output mirror (Mout_seg beside Mout) | r |
| 1 | takes a segment off the core's diode (Mdiode_seg, on while trim1 is low), so every copy of `pg` rises | r^2 |
| 2 | shorts the bottom part of the resistor (Rbottom), so the core current rises | r^4 |

Every mirror device on `pg` is built from one lvt unit (0.84/2 um), so the ratios hold over the corners; a first version with segments of other widths than their base stepped by 1.17 to 1.18 where 1.146 was meant. Bits 1 and 2 change the current of Mref, whose VGS then moves by a few millivolts, so Sendel sizes the diode segment and the resistor split with that shift taken from its tables (Sendel sizing notes, Sizing procedure). Only bit 0 needs an inverter.

The coarse range is 2.6:1 in steps of 1.146, the floor that the plan sets for a resistor-set bias. The numbers that Sendel gives for the ring's plan are in its report (build/sizes/ring.md) and in the committed schematic:

| part | size |
|---|---|
| output, bit 0 | 27 + 4 units |
| core's diode, bit 1 | 14 + 4 units, Mload 7 units |
| resistor, bit 2 | Rtop 385.5 um, Rbottom 244.5 um |
| NMOS diode (vbn) and its copy | 0.47/4 um, 1/3.96 of the main NMOS starving device |
| PMOS diode (vbp) | 1.41/2 um, 1/3.99 of the main PMOS starving device |

## Boost

The diode branches run at a quarter of the starving current, so `vbp`, which carries about 2.9 pF of PMOS starving gate, would take about 1.6 us to fall from vdd to its operating point on the branch's 2.3 uA, and its small-signal time constant is about 0.19 us. While a window after `enable` lasts, seven more copies of both halves of the `vbp` branch (Mboost_copy and Mboost_diode, 7 units each) are switched in, so the branch charges `vbp` eight times faster towards the same voltage. The switches sit at the drains, where their resistance does not move the copies' VGS; with them at the sources the boosted `vbp` settled about 35 mV below its operating point.

The window is a capacitor (Mwin_cap, 3.5/3.5 um) charged from `pg` by one lvt unit, followed by three inverters, so that both switches open on sharp complementary edges. At tt it lasts about 0.5 us, and 0.4 to 0.67 us at ss, -40 C and ff, 125 C. Once the first inverter has switched, Mwin_hold pulls the capacitor to the supply. Without it the capacitor crept towards the supply on the unit's tail current, against the leakage of its reset device at hot corners, and the first inverter drew up to 0.6 uA of crowbar current for microseconds after the window. A coverage run made before Mwin_hold was added found the lowest codes up to 7% slow at the hot corners (reports/trim.md holds the run with it). A first window of 0.2 us ended before `vbp` had settled and left it 20 mV below its operating point. When the boost ends, `vbp` steps up by about 4.5 mV and then returns with the branch's own time constant, so at tt the ring's frequency is within 0.3% of its final value 0.9 us after `enable`, where the trim sweep starts measuring. The tracking loop takes up what remains.

## Start-up from enable and from the supply

benches/bias_start.sp starts the bias at trim code 3, loaded with the ring's starving gates (2.9 pF on `vbp`, 0.48 pF on `vbn`), once from `enable` with the supply on and once from a supply ramp of 1 us with `enable` tied to the supply. tests/bias_start.test runs it at the 35 corners of the limits file through `signoff sim`:

| start | bias on | time until vbn and vsg of vbp stay within 1% |
|---|---|---|
| from enable | at every corner | 380 ns (sf, -40 C, 1.89 V) to 1110 ns (sf, -40 C, 1.71 V), 540 ns at tt |
| from the supply ramp, after its end | at every corner | 240 ns (tt, -40 C, 1.89 V) to 1080 ns (sf, -40 C, 1.71 V), 330 ns at tt |

These figures are from the signoff run of the rebuilt tracking loop (commit 3ffea5a). The first version of this table (910 and 880 ns at sf, -40 C, 1.71 V) was made before the loop's hold inverter was added; the landing before read up to 1020 ns with it on the boost's window node, and moving it to the boost's complement, where it no longer loads that node, moved the settling by -50 to +180 ns at some corners. The settling time is set by the end of the boost and the step it leaves on `vbn` and `vbp`, not by the core, which carries its current within about 80 ns of `enable`. Nine tenths of a microsecond is most of the 40 reference cycles of the lock row, so the injection and tracking loop step must lock while the bias still settles, or the boost must end more cleanly. The same test removes Mkick from a copy of the netlist (tests/faults/bias_no_startup.patch), and the bias then stays off at tt.

## Injection

Cell 0 is an ordinary delay cell of the ring, and the injection adds no stage to it. A crossbar of eight transmission gates (loop.sch) chooses what drives it:

- Inside a window of a quarter period either side of cell 7's rise, the inputs of cell 0 (main and auxiliary stage together) take the outputs of the replica, and the inputs of the mirror dummy take cell 7's outputs.
- Outside the window the two swap back, so cell 0 takes cell 7's outputs and the dummy takes the replica's.

Cell 7 and the replica therefore always drive the inputs of exactly one delay cell, which is the load of every other phase node, and cell 0 switches like every other cell once the replica and cell 7 switch together. The window is the squared phase of cell 3 (from a quarter period before cell 7's rise to a quarter period after it) gated by `inject`, so with `inject` low cell 0 runs from cell 7 all the time, which is the free-running ring that the calibration measures.

The replica is a delay cell whose inputs come from a NAND of `ref` and `inject` and an inverter, so it gives a ring-like ramp a stage after the rise of `ref`. Its fall follows the fall of `ref`, half a period later, where the crossbar has already handed cell 0 back to cell 7, so the second half period is timed by the ring alone and the duty cycle of `ref` does not reach it. With `inject` low the replica stops.

Inside the window cell 0 follows the replica whatever cell 7 does, so the injection pulls either way, unlike an injector on the auxiliary stage alone. A first prototype that injected only through cell 0's auxiliary stage could hold a ring that ran fast but not one that ran slow, because the main stage, still driven by cell 7, overrode the weaker auxiliary stage. With the crossbar on the whole cell, cell 7's rise comes 16 e steps after the replica's for a free-running error e (cell 0 and the fifteen stages after it), and the loop nulls that time.

The crossbar's gates cost more than their size suggests. They add the junctions of two transmission gates to cell 7's and the replica's outputs, and the RC of a gate in series with cell 0's inputs. Free-running at tt, code 3, with `inject` low (a scratch deck of the lock deck at 100 ps, one period from 0.75 us), cell 7's interval is 0.108 of a step longer than the ring's mean and cell 0's 0.052, and the other six are 0.026 short. The same runs on copies of the netlist changed as below (not committed) show where it comes from:

| change to the other seven links | cell 7 | cell 0 | others | ring frequency |
|---|---|---|---|---|
| none (the design) | +0.108 | +0.052 | -0.026 | 36.99 MHz |
| an open transmission gate on each phase node (28 devices) | +0.079 | +0.050 | -0.021 | 35.87 MHz |
| a closed transmission gate in series with each cell's inputs (28 devices) | +0.046 | +0.006 | -0.008 | 33.17 MHz |
| both (56 devices) | +0.020 | +0.005 | -0.004 | 32.21 MHz |

So most of it is the series gate's RC on a slow starved ramp, and balancing every link would cost 56 devices and 13% of frequency, which the coarse trim would then have to take back. In lock the loop cannot remove it, and it is the floor of the closed-loop DNL (cell 7's interval at +0.100 at tt, see Results). The plan's DNL budget has no share for it; it is the next thing to mend in the injection.

## Tracking loop

The detector compares the rise of cell 7 with the rise of the replica, both squared at the crossing of their two outputs by a squaring stage of the kind that every cell carries (six devices: a cross-coupled PMOS pair on two NMOS inputs and an output inverter). Cell 7's stage takes its inputs the other way round. In each stage one internal node falls first, pulled down by an input device (the fast node), and the other rises after it through the weak cross-coupled PMOS (the slow node): in the replica's stage the fast node is `outb` (qbr) and the slow one `early` (er); in cell 7's stage, with its inputs swapped, the fast node is `early` (e7) and the slow one `outb` (qb7). The detector is two NOR3 gates, each also gated by a window:

- up (NOR3 of detb, qbr and qb7) from the replica's fast node until cell 7's slow node
- down (NOR3 of detb, e7 and er) from cell 7's fast node until the replica's slow node

so each pulse is the time error plus the delay from a stage's fast node to its slow node, the same for both, and the difference of the two widths is twice the time error, with no dead zone. In lock at tt both pulses are full swing, 218 ps (up) and 332 ps (down) wide. The detector window runs from the squared phase of cell 5 to that of cell 1, two steps either side of cell 7's rise, which limits a pump pulse to two steps when the ring is far off.

The pump's sources run all the time, 0.84/2 PMOS on `vbp` and 0.42/6 NMOS on `vbn` (each 0.15 of a main starving device), and switches steer each one either to `vctl` or to a dump node. A follower (a five-device amplifier with its tail on `vbn`) holds the dump node at `vctl` (8 mV below it at tt), so the sources' drains hardly move when a switch changes over. Inverters give each pair of switches its complementary gates.

The loop capacitor is a MIM capacitor of 8 by 8 um (0.128 pF) between `vctl` and `vbn`. The steering pair (below) sees the voltage across it, which the pump integrates, and a pump pulse moves `vbn` at once by its charge over the 0.65 pF or so of `vbn` instead of waiting for the vbn diode to follow `vctl`. That cancels most of the lag of `vbn`, about 1.5 reference cycles, which otherwise sets how high the loop gain can go.

The loop moves the NMOS starving current only. A fine segment of 14 lvt units on `pg` (Mfine) feeds a PMOS pair: Msteer_b, whose gate is `vbn`, sends its share into the vbn diode, and Msteer_a, whose gate is `vctl`, sends the rest into a diode (Msink_d) whose copy (Msink_c) sinks it from the vbp branch. The vbp branch copies the vbn branch too (Mcopy), so it carries the output and the whole segment whatever `vctl` does, and `vbp` stays put. Both copies are 0.794 of the vbn diode (0.47/5.04 against 0.47/4), so that the vbp branch carries the vbn branch's middle current. The output keeps 20 units, so the middle of the fine range holds every code's current. A first version that steered the segment between the vbn diode and ground moved `vbp` through Mcopy as well, and `vbp`, with 2.9 pF on a 2 uA diode (0.19 us), then lagged the loop by about seven cycles and the loop rang for the whole run.

With `inject` low, or while the bias's `hold` is high, a switch ties `vctl` to `vbn`, so the capacitor holds no voltage and the loop sits at the middle of its fine range. `hold` is the boost signal of the bias (an inverter, Mhold_p and Mhold_n, on the boost's complement), so the loop starts when the boost ends, about 0.54 us after `enable` at tt (in reference cycle 21), with `vctl` at `vbn`, where the boost's copies match the branch they boost. An earlier preset to the core's node `vr` loaded the core with the loop capacitor and delayed its start.

### What the first loop did

The loop of the landing before this one had the same window and fine segment, and it did not settle (reports/lock.md of that landing: 46 cycles and 52 ps of drift at tt). Scratch runs of its netlist at tt, code 3, with the calibration left out and the loop's nodes written out, showed three causes, each mended above:

- Its detector took up from the replica's slow node to cell 7's output and down from cell 7's fast node to the replica's output, so each pulse was about one inverter delay wide in lock. Neither reached full swing (upb fell to 1.65 V, dn rose to 0.29 V), so the loop had a dead zone, and its balance point moved with the simulator's step.
- Its pump switched the sources at the rails. Each time a switch closed, the node between switch and source charged or emptied, and that charge reached the 0.21 pF capacitor whatever the pulse's width, and went on reaching it for nanoseconds after the pulse as the node recovered through the long source. `vctl` rose by 18 mV over cycles 42 to 44, whose up pulses as written at the step added to 400 ps (about 3 mV of the pump's current), and fell by 52 mV over cycles 29 to 38, whose down pulses added to 300 ps. The step changed the figures: the same deck read 46 cycles and 59 ps of drift at 100 ps, 51 cycles and 15 ps at 50 ps, and 50 cycles and 8 ps at 25 ps.
- Its `hold` ended at cycle 16, while the boost still ran until cycle 21. The loop pushed `vctl` up during the boost, which then ended with `vbp` about 10 mV from its final value, and `vbp` returned with its own 0.19 us, into the measured cycles. With `vctl` held at 1.12 V by a bench source from cycle 17 (the loop open, `inject` high), cell 7's phase against the reference still moved 20 ps a cycle at cycle 30 and 1.4 ps a cycle at cycle 60, while `vbp` rose by 7 mV.

With the new detector and the steering pump but the capacitor still from `vctl` to ground, the loop settled, but a loop gain above about 0.2 a cycle rang with a period of about 20 cycles, because `vbn` lags the steering pair: the loop capacitor between `vctl` and `vbn` removed that. The runs behind these choices, all at tt, code 3, enable phase 0, used scratch decks made from the lock deck of the landing before with the calibration left out, on copies of its netlist changed as listed (neither is committed), and benches/lock.tcl for the figures:

| loop | step | lock cycles | drift (ps) | frequency error (ppm) | edge DNL |
|---|---|---|---|---|---|
| first loop, as landed before | 100 ps | 46 | 59.3 | 251 | 0.102 |
| first loop | 50 ps | 51 | 15.1 | 128 | 0.104 |
| first loop | 25 ps | 50 | 8.2 | 97 | 0.100 |
| new detector and steering pump, 0.21 pF to ground, hold as before | 100 ps | 34 | 8.9 | 40 | 0.099 |
| the same | 50 ps | 34 | 13.3 | 60 | 0.100 |
| the same with 0.105 pF (twice the gain) | 50 ps | 35 | 18.8 | 101 | 0.100 |
| 0.21 pF to ground, hold at the end of the boost | 50 ps | 39 | 8.5 | 18 | 0.119 |
| 0.21 pF MIM between `vctl` and `vbn`, hold at the end of the boost | 50 ps | 33 | 8.0 | 41 | 0.100 |
| 0.128 pF MIM between `vctl` and `vbn` (this landing) | 50 ps | 30 | 1.6 | 12 | 0.100 |
| the same | 100 ps | 30 | 12.0 | 64 | 0.099 |
| 0.098 pF MIM between `vctl` and `vbn` | 50 ps | 30 | 2.1 | 15 | 0.100 |

The two rows of 0.128 pF are why the lock transient now runs at 50 ps: at 100 ps the same circuit reads 12 ps of drift, and `vctl` keeps falling by about 0.4 mV a cycle to the end of the run, where at 50 ps it stays within 0.1 mV. The check of 50 ps against a run four times finer (the plan's rule) is not made yet.

### Hand calculation

| quantity | how | value at tt |
|---|---|---|
| time error per free-running error | 16 e steps of 1.587 ns | 25.4 ns x e |
| net pump charge per cycle | 2 I_p t | |
| pump current I_p | 0.15 of the main starving current of code 3 (about 9.3 uA) | 1.4 uA |
| loop capacitor | MIM, 64 um2 at 2 fF/um2, between `vctl` and `vbn` | 0.128 pF |
| fine-range slope K | free-running at code 3, `vctl` forced 0.15 V either side of `vbn` (see below) | 0.69 per volt of `vctl` - `vbn` |
| loop gain per cycle | 2 I_p x 25.4 ns x K / C | 0.38, a time constant of 2.6 cycles |
| settling | 20 cycles from the end of the boost in cycle 21 to cycle 41 | (1 - 0.38)^20, 7e-5 of the starting error |
| largest correction per cycle | a pulse of two steps, 1.4 uA x 3.2 ns / 0.128 pF | 35 mV across the capacitor |
| ripple | up and down pulses of 218 and 332 ps in lock, about 0.4 fC each, which cancel within the cycle | 3 mV across the capacitor and 0.6 mV on `vbn` for about 0.3 ns a cycle |
| fine range | NMOS current +/-7 units of 27 (+/-26%, +/-23% with bit 0 set) | -13.7% to +11.6% of frequency at 0.3 V either side |

The runs agree with the gain: at tt from enable phase 0 (50 ps step, the scratch deck of the table above) the time error at the detector fell by a factor of about 0.65 a cycle from cycle 24 to 30, a gain of about 0.35. The pump currents differ: up and down pulses balance at 218 and 332 ps, so the up source carries about 1.5 times the down source, and the replica then crosses 85 ps after cell 7 in lock, which adds about 0.05 of a step to cell 0's injected interval. A down source of 0.42/4 would balance them; it is not tried yet.

Sendel sizes the segment (Sendel sizing notes, Sizing procedure) on the rule that the NMOS current alone moves the frequency by about half its own change, since a stage's delay is the mean of its rising and falling ramps. For the plan's fine range of 10% it asks for +/-20% of NMOS current with bit 0 set, which gives 14 units. The schematic moved more than the rule predicts: -13.7% and +11.6% at code 3, against the 9.3% that half the largest coarse step needs (reports/trim.md).

The fine range was measured at tt on the schematic of this step with the preset switch (Mpreset) deleted from a copy of the netlist, free-running at code 3 with `inject` low, and `vctl` forced 0, 0.15 and 0.3 V either side of `vbn` by a bench source; three periods from 0.8 us gave 31.95, 32.91, 37.03, 40.58 and 41.32 MHz. That deck is not committed. With the preset in place a forced `vctl` pulls `vbn` through the switch, which stops the ring below the middle.

## Lock bench

benches/lock.sp is a signoff deck that reads `fref`, `duty` and `enable_phase` (and `loop_open`, for the open-loop run). Its control script runs two transients:

1. Calibration: `inject` low at the middle code 3, `enable` at 20 ns, 0.95 us at a 200 ps step (the trim sweep's step). The free-running frequency over three periods from 0.8 us, after the bias has settled, and the code ratio of the plan (1.1463) give the code nearest the reference, `trim_code`, and the chosen code's free-running error, `trim_error_pct`. The error is computed from the middle code's frequency and the ratio, so away from code 3 it carries the ratio's own error (reports/trim.md gives the measured steps).
2. Lock: from `enable` low with the bias off, at the chosen code with `inject` high, `enable` rising `enable_phase` of a period after a reference edge, 100 ps ahead of it, then 57 reference cycles at a 50 ps step.

benches/lock.tcl reads the second transient's waveforms and prints the figures of the limits file on the ring's 16 phases (the zero crossings of true minus complement of the eight cells): `lock_cycles`, `frequency_error_ppm`, `phase_drift_ps` (taken on the same 16 edges of cycles 41 and 56), `edge_dnl` over the 256 intervals of cycles 41 to 56, and `supply_current_ua` from cycle 41 to 56. Its arithmetic is tested on synthetic edge lists in tests/lock_measure.test, each figure against a hand calculation. With `loop_open` = 1 a 1 kohm conductance of the bench holds `vctl` at `vbn`, which the pump's 1.4 uA cannot move, so the loop is open at the middle of its fine range.

The deck saves only the vectors that its control script reads, since eight runs that kept every node shared the machine's memory bandwidth badly (reports/ci_budget.md). The lock transient runs at 50 ps, the step that the plan gives the drift and interval rows. The landing before ran it at 100 ps to save time, but the loop of this landing reads 12 ps of drift at 100 ps against 1.6 ps at 50 ps (Tracking loop, table of runs), so 100 ps would fail the drift row on the step alone. The cost of a run and of the CI run is in reports/ci_budget.md. The check of 50 ps against a run four times finer is not made yet (design review R15), so the figures below carry the step's own error.

## Results

The signoff run of this landing ran the lock bench at every place of the lock rows on the schematic; reports/lock.md holds the table (`make lock-study` makes the same runs and section). In short:

- At tt the block locks from enable in 29 or 30 cycles at each of the eight enable phases, with 1.3 to 1.8 ps of drift over cycles 41 to 56, a frequency error of 12 ppm and an edge DNL of 0.100. At both ends of the lock range it locks in 30 and 28 cycles with 1.8 and 1.6 ps of drift, and at 45% and 55% duty the DNL is 0.100 and 0.118. The landing before read 43 to 46 cycles and 52 ps at tt.
- 23 of the 35 corners meet every lock row. The other twelve fall in two groups. At 1.71 V and -40 C (tt, ss and sf, and both ss crossings) and at ss and sf, 27 C, 1.71 V the loop has no fine range left: at ss, -40 C, 1.71 V the common source of the steering pair (`ftail`) sits at 1.70 V, so the fine segment's source has no headroom, `vctl` runs to 1.67 V without moving `vbn`, and the frequency error reaches 1571 ppm, the drift 384 ps and the DNL 0.69 (a scratch run of that corner's deck with the nodes written out; the other corners of the group were not looked at node by node). At fs, 125 C and at tt, 125 C, 1.89 V the loop settles later (34 to 38 cycles) and the drift is 10.7 to 52 ps; at ss, 125 C, 1.71 V and fs, -40 C, 1.71 V the DNL is 0.166 and 0.163, with the crossbar's share (Injection) at about 0.10 of it.
- Cell 7's interval sets the DNL wherever the loop settles: +0.100 of a step at tt, the crossbar's load (Injection), which the loop cannot see. The detector's offset (the replica 85 ps after cell 7) adds about 0.05 to cell 0's injected interval, below cell 7's.
- With the loop held open at tt the calibration picked code 3 at -5.89% and the DNL was 0.842, about 15 times the error (15e = 0.883, 7e = 0.412), as cell 0 takes the error of the fifteen other stages; closed, it was 0.100 (tests/signoff_lock.test).
- The mean supply current at tt over cycles 41 to 56 is 64.5 uA for everything built so far, 4.4 uA more than the landing before, most of it the pump's sources and its follower, which now run all the time.

So at tt the core meets the lock, drift and DNL rows from every enable phase. What misses is the fine segment's headroom at 1.71 V and low temperature, which the bias must mend (its steering pair took 0.66 V of VSG above `vbn` at ss, -40 C, 1.71 V), the slower settling at the hot fs corners, and the crossbar's load on cell 7, which holds the DNL near 0.10 everywhere and leaves little of the 0.15 for mismatch.

## Supply current at tt, 27 C, 1.8 V

Measured on the schematic. The bias figures of the first table are from a DC operating point of the bias at code 2, before the fine segment was added, and the ring is the trim sweep's supply current less the bias.

| part | current | budget line |
|---|---|---|
| core (resistor branch and Mref) | 1.54 uA | |
| start-up pull-up | 0.69 uA | |
| NMOS diode branch (vbn) | 2.06 uA | |
| PMOS diode branch (vbp) | 2.02 uA | |
| bias and trim in all | 6.30 uA | 8 uA |
| ring at code 2 (37.1 MHz) | 28.0 uA | 34 uA |
| ring scaled to 39.375 MHz | 29.7 uA | |

With the fine segment, a DC operating point of the bias at code 3 with `vctl` at `vbn` draws 7.22 uA (Mfine 0.98 uA, of which 0.50 uA reaches the sink, vbn diode 2.30 uA, vbp diode 2.19 uA), inside the 8 uA line. The lock bench's `supply_current_ua` is the whole block locked, over cycles 41 to 56 (see Results): 64.5 uA at tt. The parts of the block share one supply in the schematic, so the split of that current between the replica and mirror dummy (9 uA line with the detector's squaring stage), the reference stage, detector and pump (6 uA line) and the squaring stages (12 uA line) is not measured at this step. By hand, the pump's up source (about 2.1 uA, from the balance of its pulses) and the follower's tail (about 1.4 uA) draw about 3.5 uA from the supply all the time, which leaves about 2.5 uA of the 6 uA line for the reference stage and the detector, against the 3.1 uA that the plan gives the reference stage alone; the line is likely missed, and the split is to be measured.

## Devices and area

| part | MOS devices | line |
|---|---|---|
| ring, 8 delay cells and the enable inverter | 226 | |
| replica and mirror dummy | 56 | |
| squaring stages, 8 of the ring and 1 of the replica | 54 | at most 6 a stage |
| reference stage (NAND and inverter) | 6 | |
| run logic and `inject` inverter | 8 | |
| crossbar window and crossbar | 22 | |
| detector window | 8 | |
| phase detector (two NOR3) | 12 | at most 12 |
| pump: switch inverters 4, sources and switches 6, dump follower 5 | 15 | |
| loop capacitor and preset | 1 and a MIM capacitor | |
| bias, trim, fine segment and hold | 48 and 2 resistors | |
| multiplier | 456, 2 resistors and a MIM capacitor | |

The bias has 172 um2 of gate area counting every unit before the fine segment and its sink (about 30 um2 more). Nothing of this step is laid out, so the area is not measured. The resistor alone takes 630 um by 0.35 um of poly, about 700 um2 as a folded strip, and the bias devices perhaps as much again, against the line of 2500 um2 for the bias and trim mirror. The loop capacitor is a MIM capacitor of 64 um2 (8 by 8 um), well inside the plan's 1000 um2 for a 1 pF capacitor, because the loop needs only 0.128 pF; on metal 3 and 4 it can sit over the loop's devices. The landing before used a 5/5 um NMOS gate to ground, which cannot sit between `vctl` and `vbn`: with 0.1 V or so across it, it would be below threshold.
