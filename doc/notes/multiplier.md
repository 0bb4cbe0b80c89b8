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

Cell 7 and the replica therefore always drive the inputs of exactly one delay cell through one closed transmission gate, with an open one beside it. The window is the squared phase of cell 3 (from a quarter period before cell 7's rise to a quarter period after it) gated by `inject`, so with `inject` low cell 0 runs from cell 7 all the time, which is the free-running ring that the calibration measures.

The replica is a delay cell driven from a NAND of `ref` and `inject` (`xn`) through two inverters: `xrb` drives its complement input and `xr`, one inverter later, its true input. Its two halves then switch in the order of a ring cell's, whose falling half leads its rising half (by 130 ps at cell 7 at tt). With both inputs on the NAND and its inverter, as before, the replica's halves were 48 ps apart against cell 7's 129 ps, and its differential crossing came out 50 ps later than the detector's balance point. Its fall follows the fall of `ref`, half a period later, where the crossbar has already handed cell 0 back to cell 7, so the second half period is timed by the ring alone and the duty cycle of `ref` does not reach it. With `inject` low the replica stops.

Inside the window cell 0 follows the replica whatever cell 7 does, so the injection pulls either way, unlike an injector on the auxiliary stage alone. A first prototype that injected only through cell 0's auxiliary stage could hold a ring that ran fast but not one that ran slow, because the main stage, still driven by cell 7, overrode the weaker auxiliary stage. With the crossbar on the whole cell, cell 7's rise comes 16 e steps after the replica's for a free-running error e (cell 0 and the fifteen stages after it), and the loop nulls that time.

### Links

The crossbar's gates cost more than their size suggests. They add the junctions of two transmission gates to cell 7's and the replica's outputs, and the RC of a gate in series with cell 0's inputs. In the landing before this one no other link carried them, and cell 7's interval came out 0.10 of a step long in lock at tt, the floor of the DNL. Free-running at tt, code 3, with `inject` low (a scratch deck of the lock deck at 100 ps, one period from 0.75 us), cell 7's interval was 0.108 of a step longer than the ring's mean and cell 0's 0.052, and the other six 0.026 short. These runs on copies of that netlist (not committed) show where it came from:

| change to the other seven links | cell 7 | cell 0 | others | ring frequency |
|---|---|---|---|---|
| none (the landing before) | +0.108 | +0.052 | -0.026 | 36.99 MHz |
| an open transmission gate on each phase node (28 devices) | +0.079 | +0.050 | -0.021 | 35.87 MHz |
| a closed transmission gate in series with each cell's inputs (28 devices) | +0.046 | +0.006 | -0.008 | 33.17 MHz |
| both (56 devices) | +0.020 | +0.005 | -0.004 | 32.21 MHz |

Three ways out were weighed:

| option | DNL it leaves | devices | frequency and current |
|---|---|---|---|
| every link with the crossbar's series gate and junctions | cell 7 -0.007, cell 0 +0.004 and -0.024 in lock at tt (below) | +56 | the ring runs about 13% slower at a code, so the calibration picks one code higher, and the block draws 70.1 uA at tt against 64.5 uA |
| a wider crossbar with balanced junctions | the series gate's RC falls, but its junctions rise and still need the same dummies on every link | +56 or more | more capacitance on every node than the first |
| an injector with no series switch: cell 0 with two full input stages, selected by series devices in their stacks | cell 0's output then carries a second stage's drains (about 1.4 fF, 7% of the node), and its stacks a further series device, both worth 0.02 to 0.07 of a step on cell 0 unless every cell carried them too | -36 (cell 0, dummy and crossbar replaced) | none, but a second delay cell to size and lay out, and its balance rests on sizing |

The first is the only one whose balance holds by construction at every corner, since every link is then the same circuit, so it is the one drawn: xschem/link.sch holds one link, a closed transmission gate from the cell before (gates at the rails) with an open one in parallel, for the true and the complement phase, and the seven ring links 1 to 7 each have one. Every phase node then drives one closed and one open gate, as cell 7 and the replica do into the crossbar, and every cell's inputs sit behind one closed and one open gate, as cell 0's do. An open gate beside a closed one, rather than on the driving node only, gives the receiving node the crossbar's second set of junctions too; the landing before's "both" row (open gates on the driving nodes) left cell 7 at +0.020.

In lock at tt, code 5, no mismatch (signoff run of this landing, reports/lock.md), the mean interval pattern over cycles 41 to 56 is cell 7 -0.007 on both edges, cell 0 +0.004 on its injected edge and -0.024 on its ring-timed edge, cell 1 -0.003, and the others +0.004. Cell 0's ring-timed interval is not set by the links: the replica and the mirror dummy switch at the fall of `ref`, together with cell 7's fall, and their switching reaches the ring through `vbn` and `vbp`. At 45% and 55% duty the short interval moves to cell 7's fall and to cell 1's rise (-0.022 each) and cell 0's ring-timed one returns to -0.010 (scratch runs), and 2 pF more on `vbp` took 0.005 off it.

## Tracking loop

The detector compares the rise of cell 7 with the rise of the replica, both squared at the crossing of their two outputs by a squaring stage of the kind that every cell carries (six devices: a cross-coupled PMOS pair on two NMOS inputs and an output inverter). In each stage one internal node falls first, pulled down by an input device (the fast node), and the other rises after it through the weak cross-coupled PMOS (the slow node). Cell 7's stage now takes its inputs the same way round as the replica's, so in both the fast node is `outb` (qb7, qbr), which also carries the stage's output inverter, and the slow node is `early` (e7, er). The detector is two NOR3 gates, each also gated by a window:

- up (NOR3 of detb, qbr and e7) from the replica's fast node until cell 7's slow node
- down (NOR3 of detb, qb7 and er) from cell 7's fast node until the replica's slow node

so each pulse is the time error plus the delay from a loaded fast node to an unloaded slow node, the same for both, and the difference of the two widths is twice the time error. The landing before took cell 7's stage the other way round, so its up pulse ran from a loaded node to a loaded one and its down pulse between two unloaded ones; the two delays differ, which was part of the replica's 85 ps offset. The detector window runs from the squared phase of cell 5 to that of cell 1, two steps either side of cell 7's rise, which limits a pump pulse to two steps when the ring is far off.

The pump's sources run all the time and switches steer each one either to `vctl` or to a dump node, which a follower (a five-device amplifier with its tail on `vbn`) holds at `vctl`, so the sources' drains hardly move when a switch changes over. Three things of the landing before unbalanced it:

- The down switches were NMOS between `vctl` and the sink. `vctl` sits near `vbn`, 1.0 to 1.15 V, so with its gate at the supply an NMOS switch had little overdrive left. Standard PMOS switches in their place starved the sink at sf, -40 C and 1.8 V (its drain sat at 0.07 V), though not at 1.71 V, where `vctl` sat higher (1.26 V, the drain at 1.09 V). All four switches are now lvt PMOS of 0.42/0.35.
- The up source was a PMOS on `vbp`, which sits in triode with its drain at `vctl`, while the down source, an NMOS on `vbn`, is saturated, so the two differed by corner. The up source is now a copy of the NMOS current: an NMOS of a third of the down source (0.42/18) on `vbn` feeds an lvt PMOS diode (1/4), copied three times into the up branch.
- The follower's PMOS mirror and NMOS pair are now lvt, since at sf, -40 C, 1.8 V its standard devices ran out of headroom and the dump node sat 67 mV from `vctl` (16 to 18 mV at 1.71 V with either).

The loop capacitor is a MIM capacitor of 8 by 8 um (0.128 pF) between `vctl` and `vbn`. The steering pair (below) sees the voltage across it, which the pump integrates, and a pump pulse moves `vbn` at once by its charge over the 0.65 pF or so of `vbn` instead of waiting for the vbn diode to follow `vctl`. That cancels most of the lag of `vbn`, about 1.5 reference cycles, which otherwise sets how high the loop gain can go.

The loop moves the NMOS starving current only. A fine segment of 14 lvt units on `pg` (Mfine) feeds a PMOS pair: Msteer_b, whose gate is `vbn`, sends its share into the vbn diode, and Msteer_a, whose gate is `vctl`, sends the rest into a diode (Msink_d) whose copy (Msink_c) sinks it from the vbp branch. The vbp branch copies the vbn branch too (Mcopy), so it carries the output and the whole segment whatever `vctl` does, and `vbp` stays put. Both copies are 0.794 of the vbn diode (0.47/5.04 against 0.47/4), so that the vbp branch carries the vbn branch's middle current. The output keeps 20 units, so the middle of the fine range holds every code's current.

The pair's common source `ftail` sits a VSG above `vbn`, and at ss, -40 C, 1.71 V the pair of the landing before (lvt, 2/1) put it at 1.70 V, leaving the segment no headroom. The pair is now lvt 16/0.35: short enough for the short-channel drop of its threshold and wide enough for weak inversion, it needs 0.43 V of VSG at 1 uA at ss, -40 C against 0.74 V (DC runs of the device alone). A pair of 40/0.35 (0.39 V) left more headroom but steered its whole current within about 0.1 V, and the loop then slowed wherever it needed much of its range (at fs, -40 C, 1.71 V `vctl` - `vbn` crept from -0.096 to -0.107 V over cycles 30 to 57, 5.6 ps of drift, where the pair of 16/0.35 settled at +0.016 V by cycle 30); 4/0.35 (0.48 V) ran out of headroom at ss, -40 C, 1.71 V with passives high.

With `inject` low, or while the bias's `hold` is high, a switch ties `vctl` to `vbn`, so the capacitor holds no voltage and the loop sits at the middle of its fine range. The switch is now an lvt PMOS (0.84/0.35, on while `run` is low): the NMOS of the landing before had too little overdrive at the level of `vbn`, and its `vctl` wandered by up to 79 mV from `vbn` during the hold at fs, -40 C, 1.71 V, which also moved the free-running calibration. `hold` is the boost signal of the bias (an inverter, Mhold_p and Mhold_n, on the boost's complement), so the loop starts when the boost ends, about 0.54 us after `enable` at tt (in reference cycle 21), with `vctl` at `vbn`, where the boost's copies match the branch they boost.

### Runs behind the choices

The changes above were chosen on scratch copies of the lock deck (the calibration and the lock transient at 50 ps as in benches/lock.sp, with more nodes written out) and of the netlist, changed by a script (neither is committed); benches/lock.tcl gave the figures, and a second script the mean interval of each edge over cycles 41 to 56 and the time from cell 7's differential crossing to the replica's. At tt, enable phase 0:

| netlist | code | lock cycles | drift (ps) | edge DNL | replica after cell 7 (ps) |
|---|---|---|---|---|---|
| the landing before | 3 | 30 | 1.6 | 0.100 | 87 |
| links | 5 | 27 | 0.05 | 0.044 | 107 |
| links, detector the same way round | 5 | 28 | 0.06 | 0.036 | 93 |
| and PMOS down switches | 5 | 26 | 0.37 | 0.026 | 57 |
| and the replica's true input one inverter later | 5 | 27 | 0.24 | 0.025 | 47 |
| and the up source mirrored from the NMOS, lvt switches, lvt follower, lvt preset, lvt pair 16/0.35 (this landing) | 5 | 29 | 0.83 | 0.024 | 37 |

Before the lvt switches and follower, sf, -40 C at 1.8 V read 528 ppm, 110 ps of drift and a DNL of 0.16 with the replica 175 ps late; with them 4 ppm, 0.6 ps, 0.018 and 14 ps. At 1.71 V the same two netlists both locked (DNL 0.032 and 0.039).

### Hand calculation

| quantity | how | value at tt |
|---|---|---|
| time error per free-running error | 16 e steps of 1.587 ns | 25.4 ns x e |
| net pump charge per cycle | 2 I_p t | |
| pump current I_p | the down source, 0.15 of the main starving current of code 3 (about 9.3 uA), and the up source its mirrored copy | 1.4 uA |
| loop capacitor | MIM, 64 um2 at 2 fF/um2, between `vctl` and `vbn` | 0.128 pF |
| loop gain per cycle | 2 I_p x 25.4 ns x K / C, with K the fine range's slope below | 0.38 for K = 0.69 per volt (the landing before); the new pair steers more steeply near the middle |
| fine range | NMOS current +/-7 units of 27: the pair in weak inversion sends all but 1.2% of the segment one way at 0.15 V (over four times n kT/q), so +/-25.3% of NMOS current, and about half of it in frequency | +/-12.7% at 0.15 V either side |
| headroom of the fine segment at ss, -40 C, 1.71 V | `vbn` in lock 1.10 to 1.15 V at codes 4 and 5 (scratch lock runs), plus the pair's VSG at 1 uA (0.43 V) | `ftail` 1.53 to 1.58 V by hand, 1.636 and 1.639 V in the scratch lock runs of that corner and of its crossing with passives high, so 70 to 75 mV for Mfine, just under the 4 kT/q = 80 mV that it needs in weak inversion at -40 C; the pair of the landing before left it 10 mV |

The fine range bench (below) reads +10.9% and -11.0% at tt in the signoff run, on the extracted ring, against 12.7% by hand (tests/signoff_lock.test holds it within 35%); on the schematic ring, which carries no wiring and runs near 78 MHz, the first version of the bench (1.3 us a setting, `signoff sim ... --schematic`) read +16.3% and -14.4%.

## Lock bench

benches/lock.sp is a signoff deck that reads `fref`, `duty` and `enable_phase` (and `loop_open`, for the open-loop run). Its control script runs two transients:

1. Calibration: `inject` low at the middle code 3, `enable` at 20 ns, 0.95 us at a 200 ps step (the trim sweep's step). The free-running frequency over three periods from 0.8 us, after the bias has settled, and the code ratio of the plan (1.1463) give the code nearest the reference, `trim_code`, and the chosen code's free-running error, `trim_error_pct`. The error is computed from the middle code's frequency and the ratio, so away from code 3 it carries the ratio's own error (reports/trim.md gives the measured steps).
2. Lock: from `enable` low with the bias off, at the chosen code with `inject` high, `enable` rising `enable_phase` of a period after a reference edge, 100 ps ahead of it, then 57 reference cycles at a 50 ps step.

In the open-loop run (`loop_open` = 1) a third transient runs the chosen code free, as the calibration does, and prints its measured error, `code_error_pct`. At tt the printed trim error of code 5 is +3.58% while the code runs at +0.43%, since the real step from code 3 to code 5 is smaller than the plan's ratio squared; the open-loop DNL is compared with the measured error (tests/signoff_lock.test).

benches/lock.tcl reads the second transient's waveforms and prints the figures of the limits file on the ring's 16 phases (the zero crossings of true minus complement of the eight cells): `lock_cycles`, `frequency_error_ppm`, `phase_drift_ps` (taken on the same 16 edges of cycles 41 and 56), `edge_dnl` over the 256 intervals of cycles 41 to 56, and `supply_current_ua` from cycle 41 to 56. Its arithmetic is tested on synthetic edge lists in tests/lock_measure.test, each figure against a hand calculation. With `loop_open` = 1 a 1 kohm conductance of the bench holds `vctl` at `vbn`, which the pump's 1.4 uA cannot move, so the loop is open at the middle of its fine range.

The deck saves only the vectors that its control script reads, since eight runs that kept every node shared the machine's memory bandwidth badly (reports/ci_budget.md). The lock transient runs at 50 ps, the step that the plan gives the drift and interval rows. The landing before ran it at 100 ps to save time, but the loop of this landing reads 12 ps of drift at 100 ps against 1.6 ps at 50 ps (Tracking loop, table of runs), so 100 ps would fail the drift row on the step alone. The cost of a run and of the CI run is in reports/ci_budget.md. The check of 50 ps against a run four times finer is not made on this landing's deck (design review R15), so the figures below carry the step's own error; the review's run of the landing before's tt deck at 12.5 ps moved the frequency by 9.9 ppm and the intervals by under 0.001 of a step.

## Fine range bench

benches/fine_range.sp starves the ring cell (in the signoff run the extracted ring, 39 MHz at tt, without the block's links and squaring stages) from the bias at the middle code and forces `vctl` 0.15 V below `vbn` for 1.3 us from enable, then at `vbn` and 0.15 V above for 0.6 us each, by a bench source that takes the place of the loop capacitor. Six periods from 0.9 us, and from 0.4 us after each later step, give the frequency, and the deck prints the change each way against the middle, `down_pct` and `up_pct`. A first version held each setting for 1.3 us and read the same figures within 0.06 of a percent at tt and at ss, -40 C, 1.71 V (-11.02 and +10.94 against -10.83 and +10.86, and -10.50 and +8.66 against -10.45 and +8.71), at two thirds of the cost. The stretch rows `fine_range_down` and `fine_range_up` run it at the fifteen 1.71 V corners, the four passive crossings and tt. In the block the fine range is what the loop can add to a code's frequency, and it must exceed half the largest coarse step of reports/trim.md (9.3%) both ways.

## Results

The lock study of this landing (`make lock-study`, the lock bench on the schematic at every place of the lock rows) is in reports/lock.md. In short:

- At tt the calibration picks code 5 (the links slow the ring, so it is one or two codes higher than before), and the block locks from enable in 28 or 29 cycles at each of the eight enable phases, with 0.3 to 0.7 ps of drift, 3 ppm and an edge DNL of 0.024 (0.100 before). Both ends of the lock range lock in 28 and 30 cycles with under 1 ps of drift and a DNL of 0.024, and at 45% and 55% duty the DNL is 0.021. The replica crosses 37 ps after cell 7 (85 ps before), a scratch run's figure.
- 30 of the 35 corners meet every lock row of the limits file (23 before), and the worst DNL is 0.145 (0.99 before). The DNL is within 0.05 at 31 corners and within 0.03 at 25.
- Five places miss. At ss, -40 C, 1.71 V and its crossing with passives high (drift 16.4 and 23.6 ps, DNL 0.084 and 0.145) and, less, at sf, -40 C, 1.71 V (DNL 0.071) the loop runs out of fine range upward. The steering pair has headroom now, but the vbp branch's copy devices (Mcopy on `vbn`, Msink_c on the sink's gate) sit in triode with their drains at `vbp`, 0.30 V there, so their sum no longer stays fixed while the segment is steered, and `vbp` moves against the fine segment. A forced-`vctl` run of the block with the preset removed (scratch, ss, -40 C, 1.71 V, code 5) read `vbp` 0.295, 0.303 and 0.316 V and a frequency change of -7.5% and +3.0% at 0.15 V either side, against -10.5% and +11.9% at tt. At ss, 125 C, 1.71 V (drift 42.1 ps), fs, 125 C, 1.71 V (43 cycles, 10.9 ps) and tt, 125 C, 1.89 V (11.0 ps) the loop starts when the boost ends in cycle 21, overshoots and settles slowly. In scratch lock runs of the first two, `vctl` - `vbn` reached 0.19 and 0.11 V in cycle 30 to 33 and was still moving in cycle 57, while `vbp` drifted by 5 and 22 mV over cycles 21 to 57: there too the copy devices sit near triode (`vbp` 0.51 to 0.57 V against `vbn` 1.09 to 1.17 V), so the steering reaches `vbp`, which follows with its own 0.19 us.

The fine range bench of the signoff run (CI run of commit f0b7eaf, the first version of the bench) shows the same corners. It moves the frequency by at least 9.7% down at every one of its corners, and up by 10.1 to 13.1% at every corner but two: ss, -40 C, 1.71 V (+8.7%) and its crossing with passives low (+6.5%), below the 9.3% that half the largest coarse step asks. With passives high it reads +9.6%.

| corner | up (%) | down (%) |
|---|---|---|
| tt | +10.9 | -11.0 |
| tt, -40 C / 27 C / 125 C, 1.71 V | +10.7 / +11.0 / +10.8 | -11.2 / -11.0 / -11.5 |
| ss, -40 C / 27 C / 125 C, 1.71 V | +8.7 / +10.1 / +10.1 | -10.5 / -10.8 / -11.2 |
| ff, -40 C / 27 C / 125 C, 1.71 V | +11.1 / +11.0 / +11.9 | -11.1 / -10.8 / -11.9 |
| sf, -40 C / 27 C / 125 C, 1.71 V | +10.7 / +11.4 / +11.3 | -11.8 / -11.9 / -11.8 |
| fs, -40 C / 27 C / 125 C, 1.71 V | +10.5 / +10.4 / +13.1 | -10.2 / -10.1 / -12.9 |
| ss, -40 C, 1.71 V, passives high / low | +9.6 / +6.5 | -10.8 / -9.7 |
| ff, 125 C, 1.71 V, passives high / low | +11.8 / +12.2 | -13.5 / -10.9 |

Attempts on these that are not in this landing, all scratch runs of the lock deck on changed copies of the netlist:

- The vbp branch sinking a copy of a diode of its own, fed by 7 + 1 lvt units from `pg` at low density, so that it stays saturated and the steering no longer reaches `vbp` (4 devices, about 0.5 uA): `vbp` then held within 1 mV over the forced range, and ss, -40 C, 1.71 V read -7.3% and +11.7%. But `vbp` fell (0.22 V there, 0.42 V at tt), the PMOS starving current rose to what the branch ratio asks, and the replica's waveform no longer matched cell 7's: at tt the replica crossed 69 ps after cell 7 and the DNL was 0.045. A pre-replica delay cell with a link in front of the replica (36 devices) made the replica's input ring-like again (7 ps), but its own switching took 0.018 off cell 7's interval, and the DNL at tt was 0.035 to 0.039.
- The loop started in cycle 12 instead of 21 (its hold driven by a bench source): ss, 125 C, 1.71 V went from 37 cycles and 42 ps to 26 cycles and 10.1 ps, and fs, 125 C, 1.71 V from 43 cycles and 10.9 ps to 37 cycles and 6.5 ps. This needs a hold that ends before the boost, and the boost's copies then no longer match the branch while the loop moves `vctl`.
- A larger (0.288 pF) or smaller (0.064 pF) loop capacitor did not help at fs, 125 C, 1.71 V: 43 cycles, 370 ppm and 65 ps, and 46 cycles, 538 ppm and 100 ps, against 43 cycles, 64 ppm and 10.9 ps with 0.128 pF.

So the next step on the bias is a vbp branch whose sink stays saturated without strengthening the PMOS side, for example a copy at the vbn branch's own density with a cascode, and on the loop a hold that ends earlier than the boost.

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

With the fine segment, a DC operating point of the bias at code 3 with `vctl` at `vbn` draws 7.22 uA (Mfine 0.98 uA, of which 0.50 uA reaches the sink, vbn diode 2.30 uA, vbp diode 2.19 uA), inside the 8 uA line. With this landing's bias (the same DC operating point, run beside the old bias at tt) it draws 7.30 uA at code 3, but 9.60 uA at code 5, which the calibration now picks at tt, past the 8 uA line by 1.6 uA, because the links slow the ring. The lock bench's `supply_current_ua` is the whole block locked, over cycles 41 to 56: 70.1 uA at tt, 5.6 uA more than the landing before, because the links slow the ring and the calibration picks code 5 instead of 3, and because the up source's mirror adds a third of the pump current. The parts of the block share one supply in the schematic, so the split of that current between the replica and mirror dummy (9 uA line with the detector's squaring stage), the reference stage, detector and pump (6 uA line) and the squaring stages (12 uA line) is not measured at this step; by hand the pump's two sources, its mirror and the follower draw about 4 to 5 uA all the time.

The trim sweep bench at tt, code 5, run on a copy of the netlist whose squaring stages, loop, bias, and replica and dummy each have their own zero-volt supply source (inject low, free-running at 39.60 MHz), splits the block's 57.76 uA into: squaring stages 9.53 uA (line 12 uA), loop 4.05 uA, all of it static with the replica stopped (line 6 uA with the reference stage and detector), bias 9.59 uA (line 8 uA), replica and dummy 0.003 uA (stopped), and the rest, the ring with its links and the enable inverter, 34.6 uA, 34.4 uA scaled to 39.375 MHz (line 34 uA). So the links push the ring just past its line on the schematic, before any wiring.

## Devices and area

| part | MOS devices | line |
|---|---|---|
| ring, 8 delay cells and the enable inverter | 226 | |
| links of cells 1 to 7 | 56 | |
| replica and mirror dummy | 56 | |
| squaring stages, 8 of the ring and 1 of the replica | 54 | at most 6 a stage |
| reference stage (NAND and two inverters) | 8 | |
| run logic and `inject` inverter | 6 | |
| crossbar window and crossbar | 22 | |
| detector window | 8 | |
| phase detector (two NOR3) | 12 | at most 12 |
| pump: switch inverters 4, up mirror 3, down source 1, switches 4, dump follower 5 | 17 | |
| loop capacitor and preset | 1 and a MIM capacitor | |
| bias, trim, fine segment and hold | 48 and 2 resistors | |
| multiplier | 514, 2 resistors and a MIM capacitor | |

Budget lines of the parts this landing touches, by hand where nothing is drawn:

| part | line | figure |
|---|---|---|
| links, devices | none of their own; the block's device count is its CPU budget | 56 (reports/ci_budget.md: a lock run costs 13% more) |
| links, area | inside the ring's 5000 um2 (the laid-out ring is 1866 um2) | eight minimum devices a link, about 3 um2 each with their contacts and shared diffusion, and a row's guard ring: about 40 um2 a link, 280 um2 for seven, not drawn |
| links, wiring | 8 fF a phase node (the ring's row) | the link splits each phase net in two; with the gates placed at the receiving cell's inputs, the net keeps its wire on the driving side and the new node gets about 2 fF, so 14 nodes switching at f_ref add about 14 x 2 fF x 1.8 V x 39.375 MHz = 2 uA to the ring's share |
| steering pair, area | 2500 um2 for bias and trim | two lvt devices of 16/0.35, 11 um2 of gate together |
| pump and follower, devices and current | 6 uA for reference stage, detector and pump | 22 devices; 4.05 uA measured for the whole loop with the replica stopped (above) |

The bias has 172 um2 of gate area counting every unit before the fine segment and its sink (about 30 um2 more). Nothing of this step is laid out, so the area is not measured. The resistor alone takes 630 um by 0.35 um of poly, about 700 um2 as a folded strip, and the bias devices perhaps as much again, against the line of 2500 um2 for the bias and trim mirror. The loop capacitor is a MIM capacitor of 64 um2 (8 by 8 um), well inside the plan's 1000 um2 for a 1 pF capacitor, because the loop needs only 0.128 pF; on metal 3 and 4 it can sit over the loop's devices. The landing before used a 5/5 um NMOS gate to ground, which cannot sit between `vctl` and `vbn`: with 0.1 V or so across it, it would be below threshold.
