# Multiplier: bias, coarse trim, injection and tracking loop

The multiplier at this step holds the eight-cell ring, the bias generator that starves it with a 3-bit coarse trim, the reference stage with its replica cell, the injection crossbar, nine squaring stages and the tracking loop. The combiner and the output buffer come in the next step, so `out` is not connected inside yet, and the lock figures are read on the ring's 16 phases (xschem/multiplier.sch says so on the sheet).

| port | direction | at this step |
|---|---|---|
| vdd, vss | supply | every part |
| ref | input | its rise times the injection, its fall reaches nothing that the ring sees |
| enable | input | high runs the bias and releases the clamps of every delay cell, low holds the ring in its reset state with every bias current off |
| inject | input | high injects the reference and, after the bias's hold, runs the tracking loop; low stops the replica, gives cell 0 the ring's own inputs and holds the loop capacitor at the middle of the fine range |
| trim[2:0] | input | coarse starving current, code 0 slowest, steps of equal ratio; chosen with `inject` low at the temperature and supply of use, because a code chosen at 27 C fails to lock at 125 C and 1.89 V on the fast corner |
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

## Starving bias branches

The vbn branch is an NMOS diode (Mvbn) fed by the output mirror; the `vbn` node also carries the fine segment (Tracking loop, below). The vbp branch is a PMOS diode (Mvbp) whose current is sunk by an NMOS copy (Mcopy) of a diode of its own (Mvr_d, on node `vrd`), fed from `pg` by 7 lvt units and a bit-0 segment of one unit (Mvr_p, Mvr_seg, switched by Mvr_sw). Sendel sizes it (Sendel sizing notes, Sizing procedure): two NMOS units of 1/1 um in the diode and eight in the copy, so with bit 0 clear the branch carries 7 x 8 / 2 = 28 units against the vbn branch's middle current of 27 (+3.7%), and bit 0 multiplies it by 8 / 7 = 1.143 against 1.148.

The landing before sank the vbp branch's current with two copies of `vbn`-side diodes (0.47/5.04 um, on `vbn` and on the fine segment's sink), whose drains sit at `vbp`: 0.30 V at ss, -40 C, 1.71 V and up to 0.75 V at 125 C, 1.89 V, against saturation voltages of 0.35 to 0.52 V in DC operating points of the bias (code 3 and 5, `vctl` at `vbn`). Both sat in triode at most corners, so they carried less than the ratio asked (2.23 uA at tt, code 3, against 2.49 uA by the ratio) and their sum moved with the steering: `vbp` moved by 6 to 12 mV over the forced fine range at ss, -40 C, 1.71 V, against the fine segment. The new copy sits at 0.07 to 0.12 V of saturation voltage at every corner, and `vbp` holds within 0.1 mV over the forced range. The PMOS starving current is now what Sendel's ratio asks (2.50 uA at tt, code 3), 12% more than before, so the ring runs faster at a code and the calibration picks one code lower at most corners (code 4 at tt).

Geometry matters: a diode of 1/1 um with a copy of 2.78/1 um, the same ratio in width, gave copy ratios of 2.34 to 3.69 over the corners (DC operating points), because the model's bins change with width and the copy runs in weak inversion, where a few millivolts of threshold move the current by tens of percent; 2/2 with 5.56/2 gave 2.97 to 3.29. Identical units with `mult` give 3.69 to 4.10 against 4.

## Boost

The diode branches run at a quarter of the starving current, so `vbp`, which carries about 2.9 pF of PMOS starving gate, would take about 1.6 us to fall from vdd to its operating point on the branch's 2.5 uA, and its small-signal time constant is 0.15 to 0.4 us (longest at the cold and the slow-PMOS corners). While a window after `enable` lasts, a boost branch of seven times the vbp branch (Mboost_diode, seven PMOS diodes, and Mboost_copy, 56 NMOS units on a gate node `bg` that a switch, Mboost_gs, joins to `vrd`) runs on a node `bb` of its own, which one switch (Mboost_sw, an NMOS on the window's inverted node `wb`) joins to `vbp`. So `vbp` charges eight times faster towards the same voltage.

When the window ends, Mboost_sw opens first. The boost branch and the vbp branch are each a diode with its own copy at the same density, so `bb` and `vbp` sit at the same voltage when they part, and the switch carries no current then. Only after that is the boost branch turned off: Mboost_gs opens on `boost`, and Mboost_gr pulls `bg` to ground on `bz`, one inverter (Mbz_p, Mbz_n) after `boost`, so the two never conduct together and `vrd` is never drained. The order does not matter to `vbp` any more, since `bb` is already apart.

The earlier boosts all left a step on `vbp` when they ended. Scratch copies of benches/bias_start.sp (the bias alone from `enable` at code 3, with the ring's gate load) on changed copies of the netlist give the change of the PMOS source-gate voltage from 10 ns before to 10 ns after `boost` falls, and what is left of it 0.95 us after `enable`, where the lock bench's cycle 41 begins (mV):

| boost | tt | tt, 125 C, 1.89 V | fs, 125 C, 1.71 V | ss, -40 C, 1.71 V |
|---|---|---|---|---|
| landing before: copies of `vbn` and diodes, both switched at their drains into `vbp` | -2.5, left -1.1; `vbn` -17.6 | -4.2, left -4.1; `vbn` -20.6 | -1.6, left -8.6; `vbn` -20.2 | +12.0, left -0.2; `vbn` -14.2 |
| copies on `bg`, switched at their gates (Mboost_gs on `wb`, Mboost_gr on `boost_b`), diodes by a 1 um NMOS on `boost` | +1.3, left -0.3 | -1.5, left -2.3 | -0.9, left -3.9 | +6.3, left +0.2 |
| the same, diodes by a 4 um PMOS on `boost_b` | +1.2, left 0.0 | -1.0, left -0.9 | -3.8, left -2.0 | +15.5, left +0.7 |
| copies' gate switch on `boost`, pull-down on `bz`, diodes by a 1 um NMOS on `boost` | +2.9, left +0.4 | +7.4, left +2.9 | +2.8, left +1.5 | +8.8, left +0.4 |
| boost branch on `bb`, one switch (this landing) | -0.2, left 0.0 | -0.2, left -0.1 | -0.2, left +0.2 | -0.1, left 0.0 |

In the first row the boost copies sat on `vbn` itself, so `vbn` took a step as well. Where the diodes' switch was a PMOS with its gate at ground, it had no overdrive at the slow-PMOS corners (its source is the diodes' drain, a VSG above `vbp`, 0.3 V at ss, -40 C), the boosted diodes carried less, and `vbp` sat off during the boost. Where the switches opened on different edges, the copies and the diodes parted one inverter apart, and for that time seven copies pulled `vbp` against one diode or seven diodes against one copy. The copies' gate switch on `wb` with its pull-down on `boost_b` also conducted together for a moment, since `wb` falls slowly: with the fine tail on `vrd` (a step of this landing's work) that drained `vrd` and stepped `vbn` by +12 mV at fs, 125 C, 1.71 V, which is why the tail now has a diode of its own. With a PMOS time constant of 0.3 to 0.4 us, a step of a few millivolts at the end of the boost (reference cycle 21 to 29) still moves `vbp` over cycles 41 to 56, and the loop follows it with a lag: 6 to 13 ps of drift at fs, 125 C, 1.71 V in the lock runs of Runs behind the choices.

The window is a capacitor (Mwin_cap, 3.5/3.5 um) charged from `pg` by one lvt unit, followed by three inverters, so that the switches open on sharp complementary edges. It lasts from about 0.33 us after `enable` at sf, -40 C, 1.71 V to 0.53 us at tt and 0.72 to 0.74 us at 125 C (scratch runs of the bias start bench, `boost` falling), 2.2:1, while the unit's current falls by about 1.3:1: the NMOS gate capacitor holds more charge where its threshold is lower. A MIM capacitor in its place (scratch, 6 by 6 um) spread the window 1.56:1 over the same corners. The window is kept, since with the boost branch of this landing its end no longer disturbs `vbp` and the loop no longer waits for it (Tracking loop). Once the first inverter has switched, Mwin_hold pulls the capacitor to the supply. Without it the capacitor crept towards the supply on the unit's tail current, against the leakage of its reset device at hot corners, and the first inverter drew up to 0.6 uA of crowbar current for microseconds after the window. A coverage run made before Mwin_hold was added found the lowest codes up to 7% slow at the hot corners (reports/trim.md holds the run with it).

## Start-up from enable and from the supply

benches/bias_start.sp starts the bias at trim code 3, loaded with the ring's starving gates (2.9 pF on `vbp`, 0.48 pF on `vbn`), once from `enable` with the supply on and once from a supply ramp of 1 us with `enable` tied to the supply. tests/bias_start.test runs it at the 35 corners of the limits file through `signoff sim`:

| start | bias on | time until vbn and vsg of vbp stay within 1% |
|---|---|---|
| from enable | at every corner | 220 ns (ff, -40 C, 1.89 V) to 390 ns (ff, 125 C, 1.71 V, passives high), 280 ns at tt |
| from the supply ramp, after its end | at every corner | 0 ns, settled before the ramp ended (fs, 125 C, 1.89 V), to 650 ns (sf, -40 C, 1.71 V), 100 ns at tt |

These figures are the `bias_settle` stretch rows of the signoff run in the CI run of commit fe5ce3e (the bias with the vbp branch on a diode of its own, the fine tail and the boost branch on `bb`). The signoff run of the rebuilt tracking loop (commit 3ffea5a) read 380 to 1110 ns from enable and 240 to 1080 ns from the supply ramp, with the boost's end leaving a step on `vbp`; the first version of this table (910 and 880 ns at sf, -40 C, 1.71 V) was made before the loop's hold inverter was added. With the boost branch on its own node, whose end leaves no step on `vbp` (Boost), the bias now settles within 390 ns of `enable` at every corner, well inside the first 40 reference cycles. The core carries its current within about 80 ns of `enable`. The lock bench's calibration measures from 0.6 us (Lock bench). The same test removes Mkick from a copy of the netlist (tests/faults/bias_no_startup.patch), and the bias then stays off at tt.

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

In lock at tt, code 5, no mismatch (signoff run of the landing before, reports/lock.md at ce73f73), the mean interval pattern over cycles 41 to 56 is cell 7 -0.007 on both edges, cell 0 +0.004 on its injected edge and -0.024 on its ring-timed edge, cell 1 -0.003, and the others +0.004. Cell 0's ring-timed interval is not set by the links: the replica and the mirror dummy switch at the fall of `ref`, together with cell 7's fall, and their switching reaches the ring through `vbn` and `vbp`. At 45% and 55% duty the short interval moves to cell 7's fall and to cell 1's rise (-0.022 each) and cell 0's ring-timed one returns to -0.010 (scratch runs), and 2 pF more on `vbp` took 0.005 off it.

## Tracking loop

The detector compares the rise of cell 7 with the rise of the replica, both squared at the crossing of their two outputs by a squaring stage of the kind that every cell carries (six devices: a cross-coupled PMOS pair on two NMOS inputs and an output inverter). In each stage one internal node falls first, pulled down by an input device (the fast node), and the other rises after it through the weak cross-coupled PMOS (the slow node). Cell 7's stage now takes its inputs the same way round as the replica's, so in both the fast node is `outb` (qb7, qbr), which also carries the stage's output inverter, and the slow node is `early` (e7, er). The detector is two NOR3 gates, each also gated by a window:

- up (NOR3 of detb, qbr and e7) from the replica's fast node until cell 7's slow node
- down (NOR3 of detb, qb7 and er) from cell 7's fast node until the replica's slow node

so each pulse is the time error plus the delay from a loaded fast node to an unloaded slow node, the same for both, and the difference of the two widths is twice the time error. The landing before took cell 7's stage the other way round, so its up pulse ran from a loaded node to a loaded one and its down pulse between two unloaded ones; the two delays differ, which was part of the replica's 85 ps offset. The detector window runs from the squared phase of cell 5 to that of cell 1, two steps either side of cell 7's rise, which limits a pump pulse to two steps when the ring is far off.

The pump's sources run all the time and switches steer each one either to `vctl` or to a dump node, which a follower (a five-device amplifier with its tail on `vbn`) holds at `vctl`, so the sources' drains hardly move when a switch changes over. The landing before changed three things that had unbalanced it:

- The down switches were NMOS between `vctl` and the sink. `vctl` sits near `vbn`, 1.0 to 1.15 V, so with its gate at the supply an NMOS switch had little overdrive left. Standard PMOS switches in their place starved the sink at sf, -40 C and 1.8 V (its drain sat at 0.07 V), though not at 1.71 V, where `vctl` sat higher (1.26 V, the drain at 1.09 V). All four switches are now lvt PMOS of 0.42/0.35.
- The up source was a PMOS on `vbp`, which sits in triode with its drain at `vctl`, while the down source, an NMOS on `vbn`, is saturated, so the two differed by corner. The up source is now a copy of the NMOS current: an NMOS of a third of the down source (0.42/18) on `vbn` feeds an lvt PMOS diode (1/4), copied three times into the up branch.
- The follower's PMOS mirror and NMOS pair are now lvt, since at sf, -40 C, 1.8 V its standard devices ran out of headroom and the dump node sat 67 mV from `vctl` (16 to 18 mV at 1.71 V with either).

The down source stays one NMOS of 0.42/6 um on `vbn`, which in DC operating points of the pump's sources at code 5 with `vctl` at `vbn` carries 2.6 to 5.2% less than the up source at six corners. Three devices of the up source's reference (0.42/18 um each) would match the two by construction, and in those operating points the up source then carried -1.0 to +1.7% more. In lock that helped when cold and hurt when hot, so the single device is kept. Scratch runs of the lock study's decks on the two netlists (the calibration run to 1.05 us, as benches/lock.sp was at eacde2d) gave lock cycles, drift in ps and edge DNL:

| corner | one 0.42/6 (this landing) | three 0.42/18 | two 0.42/12 |
|---|---|---|---|
| tt | 20, 0.25, 0.025 | 27, 1.18, 0.026 (study) | 22, 0.72, 0.025 |
| fs, -40 C, 1.89 V | 20, 0.01, 0.051 | 20, 0.03, 0.026 | 20, 0.08, 0.027 |
| ss, -40 C, 1.89 V | 33, 1.65, 0.024 | 38, 3.81, 0.023 (study) | 57, 18.1, 0.041 |
| ss, 125 C, 1.71 V | 25, 0.27, 0.020 | 32, 3.24, 0.056 (study) | 27, 1.55, 0.032 |
| ff, 125 C, 1.89 V | 26, 0.20, 0.036 | 32, 4.16, 0.056 (study) | 30, 1.11, 0.036 |
| ff, 27 C, 1.89 V | 29, 0.59, 0.033 | 33, 16.1, 0.040 (study) | 29, 2.46, 0.033 |
| ss, -40 C, 1.71 V, passives low | 34, 3.89, 0.019 | 40, 11.1, 0.013 (study) | 35, 2.58, 0.016 |

The rows marked study are from a lock study of the netlist with three sources. With matched sources the replica's offset moves to the other side at 125 C, where cell 0's injected interval came out 0.05 of a step long at five corners. At ss, -40 C, 1.89 V the loop is close to a limit cycle of four reference cycles whatever the source: the same netlist with its devices in another order locked in 29 cycles with three sources and in 51 cycles with one (scratch runs of the landing's earlier netlists), so that corner's figure moves with the simulator's order of evaluation. The three devices would also add about 0.13 pF of gate to `vbn`, and a further 0.2 pF on `vbn` (a 5/5 um NMOS gate, scratch) slowed the loop's settling at every corner tried (tt 36 cycles and 5.6 ps). The single source leaves fs, -40 C, 1.89 V at 0.051, where the replica crosses 49 ps before cell 7.

The loop capacitor is a MIM capacitor of 8 by 8 um (0.128 pF) between `vctl` and `vbn`. The steering pair (below) sees the voltage across it, which the pump integrates, and a pump pulse moves `vbn` at once by its charge over the 0.65 pF or so of `vbn` instead of waiting for the vbn diode to follow `vctl`. That cancels most of the lag of `vbn`, about 1.5 reference cycles, which otherwise sets how high the loop gain can go.

The loop moves the NMOS starving current only. The output mirror carries 36 units into the `vbn` node, and a pair of lvt NMOS (1/0.35 um each) subtracts part of a fine segment from it: Msteer_b, whose gate and drain are `vbn`, takes its share out of the node, and Msteer_a, whose gate is `vctl`, takes the rest from the supply. Their common source `ntail` sits on a tail of five NMOS units (Mftail) that copies a diode of its own (Mtr_d, fed like the vbp branch's diode by 7 + 1 lvt units, Mtr_p and Mtr_seg), so the tail carries 17.5 units with bit 0 clear and 20 with it set. With `vctl` at `vbn` the pair splits the tail in half, and the vbn diode carries 36 - 8.75 = 27.25 units, the middle current of the code (27, and 31 with bit 0 set); `vctl` above `vbn` sends more of the tail to the supply and so raises the NMOS starving current. The vbp branch has its own diode (Starving bias branches), so nothing of the steering reaches `vbp`.

The landing before steered a PMOS pair on a segment of `pg` units into the vbn diode. Its common source sat a VSG above `vbn`: 1.64 V at ss, -40 C, 1.71 V in lock, leaving the segment's source 70 to 75 mV, under the 80 mV it needs in weak inversion, so the range upward ran out there (+8.7% in the fine range bench at that corner, +6.5% with passives low). The NMOS pair's common source sits a VGS below the higher of its two gates instead: 0.26 to 0.31 V with `vctl` 0.15 V below `vbn`, 0.35 to 0.42 V at `vbn` and 0.50 to 0.57 V 0.15 V above it (DC operating points of the bias at code 3 at seven corners, sf, -40 C, 1.71 V lowest), and the tail, a unit copy in weak inversion, needs about 0.1 V. The tail takes its gate from a diode of its own and not from `vrd`, because the boost's switches on `vrd` stepped `vbn` through it (Boost). The tail is 17.5 units, not 14, because the fine range must cover half the largest coarse step (9.3%) and the calibration's own error on top: the calibration computes the code from code 3's frequency and the plan's ratio, and at ss, -40 C, 1.71 V the real step from code 3 to code 4 is 1.103 against 1.146, so code 4 ran 8.6% slow where the calibration predicted 4.7% (scratch forced-`vctl` runs of the block at codes 3 and 4). With 14 units (Sendel's fine_pct of 10) the range upward at code 4 there was +8.8%; with 17.5 it is +10.3% (the same runs), and Sendel now sizes the tail from fine_pct 12 (Sendel sizing notes).

The pair is 1/0.35 um and not 4/0.35 um, to lower the loop gain. Each device carries about 0.75 uA at balance, so the 4 um pair sat deep in weak inversion, where the steering is steepest, and with it the loop was close to a limit cycle at ss, -40 C, 1.89 V (Hand calculation): the lock study of the 4 um pair read 51 cycles and 10.7 ps there, and a netlist with the same devices in another order 33 cycles and 1.7 ps. The 1 um pair is four times denser, so its steering near the middle is about a fifth less steep, and it still steers the whole tail at 0.15 V: at ss, -40 C, 1.71 V, code 4, with `vctl` forced (scratch runs of the block without its preset) the frequency moved by -17.7% and +10.5% with it against -19.2% and +10.2% with the 4 um pair. Scratch runs of the lock study's decks on the two netlists (lock cycles, drift in ps, edge DNL):

| corner | 4/0.35 um pair | 1/0.35 um pair (this landing) |
|---|---|---|
| tt | 21, 0.01, 0.025 (study) | 22, 0.08, 0.025 |
| ss, -40 C, 1.89 V | 51, 10.7, 0.036 (study) | 29, 0.69, 0.024 |
| fs, -40 C, 1.89 V | 20, 0.01, 0.051 (study) | 24, 0.01, 0.030 |
| ss, 125 C, 1.71 V | 25, 0.3, 0.020 (study) | 22, 0.42, 0.020 |
| ff, 125 C, 1.89 V | 31, 1.1, 0.036 (study) | 28, 1.11, 0.036 |
| ff, 27 C, 1.89 V | 29, 0.3, 0.033 (study) | 30, 0.29, 0.033 |
| fs, 125 C, 1.71 V | 29, 1.9, 0.026 (study) | 27, 1.68, 0.026 |
| tt, 125 C, 1.89 V | 23, 0.7, 0.032 (study) | 23, 0.46, 0.032 |

At fs, -40 C, 1.89 V the calibration picks code 4 with the 1 um pair and code 3 with the 4 um pair, since the pair's split at `vctl` = `vbn` moves the middle code's frequency slightly. Whether the lower DNL there comes from the code or from the pair was not separated.

With `inject` low, or while the bias's `hold` is high, a switch ties `vctl` to `vbn`, so the capacitor holds no voltage and the loop sits at the middle of its fine range. The switch is an lvt PMOS (0.84/0.35, on while `run` is low); the NMOS of two landings before had too little overdrive at the level of `vbn`. `hold` is now a skewed inverter (Mhold_p 0.42/1, Mhold_n 1.68/0.15) on the boost window's capacitor `w`, so it falls when `w` passes about 0.5 V, part way through the window: 0.20 to 0.35 us after `enable` over the corners (0.27 us at tt, reference cycle 11 of the lock bench), against 0.33 to 0.74 us for the end of the boost. The landing before took `hold` from the boost itself, because its boost copies sat on `vbn` and matched the vbn branch only with `vctl` at `vbn`; the boost branch now has its own diodes and copies, so the loop can run while it lasts. The loop then starts while `vbp` still settles, 1 to 17 mV from its final value at 0.3 us after `enable` (scratch bias start runs at six corners), and follows it. The inverter draws crowbar current while `w` rises through its threshold, for the rest of the window only, since Mwin_hold pulls `w` to the supply when the window ends.

### Runs behind the choices

The changes of the landing before were chosen on scratch copies of the lock deck (the calibration and the lock transient at 50 ps as in benches/lock.sp, with more nodes written out) and of the netlist, changed by a script (neither is committed); benches/lock.tcl gave the figures, and a second script the mean interval of each edge over cycles 41 to 56 and the time from cell 7's differential crossing to the replica's. At tt, enable phase 0:

| netlist | code | lock cycles | drift (ps) | edge DNL | replica after cell 7 (ps) |
|---|---|---|---|---|---|
| the landing before | 3 | 30 | 1.6 | 0.100 | 87 |
| links | 5 | 27 | 0.05 | 0.044 | 107 |
| links, detector the same way round | 5 | 28 | 0.06 | 0.036 | 93 |
| and PMOS down switches | 5 | 26 | 0.37 | 0.026 | 57 |
| and the replica's true input one inverter later | 5 | 27 | 0.24 | 0.025 | 47 |
| and the up source mirrored from the NMOS, lvt switches, lvt follower, lvt preset, lvt pair 16/0.35 (this landing) | 5 | 29 | 0.83 | 0.024 | 37 |

Before the lvt switches and follower, sf, -40 C at 1.8 V read 528 ppm, 110 ps of drift and a DNL of 0.16 with the replica 175 ps late; with them 4 ppm, 0.6 ps, 0.018 and 14 ps. At 1.71 V the same two netlists both locked (DNL 0.032 and 0.039).

This landing's bias was chosen the same way, at the corners where the landing before missed a row, each netlist built on the one above it. Each cell gives lock cycles and drift in ps, and the edge DNL where it passes 0.03; the first row is the landing before's lock study (reports/lock.md at ce73f73):

| netlist | tt | tt, 125 C, 1.89 V | fs, 125 C, 1.71 V | ss, 125 C, 1.71 V | ss, -40 C, 1.71 V | same, passives high |
|---|---|---|---|---|---|---|
| the landing before | 29, 0.4 | 32, 11.0 | 43, 10.9, DNL 0.052 | 37, 42.1, DNL 0.037 | 21, 16.4, DNL 0.084 | 21, 23.6, DNL 0.145 |
| vbp branch on a diode of its own at Sendel's ratio, unit copies; boost copies on `bg`, switched at their gates on `wb` and `boost_b` | 29, 0.01 | 37, 14.8, DNL 0.031 | 37, 18.8, DNL 0.040 | 33, 1.1 | 21, 8.7, DNL 0.037 | 24, 2.9, DNL 0.052 |
| and `hold` from the window's capacitor | 25, 0.01 | 27, 1.2, DNL 0.031 | 31, 1.7 | 29, 2.4 | 23, 8.8, DNL 0.038 | 24, 0.3, DNL 0.052 |
| and the boost diodes' switch an NMOS on `boost`; the fine segment subtracted by an NMOS pair on a tail of 14 units on `vrd` | 26, 0.14 | | | | 24, 0.14 | 23, 0.6 |
| and the tail 17.5 units | 29, 1.1 | 34, 0.6, DNL 0.031 | 39, 10.5 | 32, 2.2 | 26, 0.3 | |
| and the tail on a diode of its own; the diodes' switch a 4 um PMOS on `boost_b` | 25, 0.17 | 31, 1.3, DNL 0.031 | 37, 12.7, DNL 0.032 | 29, 1.8 | 31, 0.8 | 31, 0.7 |
| instead the copies' gate switch on `boost`, their pull-down on `bz`, the diodes' switch an NMOS on `boost` | 32, 1.0 | 33, 2.1, DNL 0.031 | 34, 6.2 | 32, 1.1 | 28, 0.6 | |
| instead the boost branch on `bb` with one switch (this landing) | 20, 0.25 | 20, 0.9, DNL 0.032 | 28, 2.4 | 25, 0.3 | 31, 1.3 | |

An empty cell was not run. The first row's misses at the cold corners came from the fine range and the vbp branch, and its misses at 125 C from the end of the boost, whose step on `vbp` the loop follows slowly (Boost). At fs, 125 C, 1.71 V the drift ranged from 1.7 to 18.8 ps over these netlists, with the step that each boost left and the cycle where the loop met it; the boost branch of this landing, which leaves none, reads 2.4 ps there and at most 1.3 ps at the other four where it ran. With the PMOS starving current at Sendel's ratio the replica crosses 6 to 8 ps after cell 7 at tt (37 ps in the landing before), inside the 20 ps that item 3 of the issue asks. Halving the pump's current (longer sources, on the netlist of the seventh row) damped the loop at 125 C, but at fs, 125 C, 1.71 V the replica then crossed 59 ps before cell 7 and the DNL rose to 0.055, since the pump's small imbalances weigh twice as much against half the current; 0.6 of it left 6.7 and 6.9 ps of drift at tt, 125 C, 1.89 and 1.71 V. The pump keeps its current.

### Hand calculation

| quantity | how | value at tt |
|---|---|---|
| time error per free-running error | 16 e steps of 1.587 ns | 25.4 ns x e |
| net pump charge per cycle | 2 I_p t | |
| pump current I_p | the down source, a copy of the NMOS starving current on `vbn`, and the up source its mirrored copy (DC operating point of the pump at code 5, `vctl` at `vbn`) | 1.87 uA |
| loop capacitor | MIM, 64 um2 at 2 fF/um2, between `vctl` and `vbn` | 0.128 pF |
| steering slope K near the middle | a pair moves its split by g / (4 n kT/q) a volt at balance, 6.9 g /V for n = 1.4, where g = 2 / (1 + sqrt(1 + 4 IC)) is gm/I against its weak-inversion value; each device carries about 0.75 uA (17.5 units of the vbn diode's 2.3 uA for 27), so on 1/0.35 um, with a specific current of about 0.56 uA a square, IC is about 0.47 and g 0.74 (4/0.35 um: 0.12 and 0.91); the tail is 17.5 units against 27.25 in the diode, and the frequency moves by about half of the NMOS current | 1.6 per volt (2.0 for the 4 um pair) |
| loop gain per cycle | 2 I_p x 25.4 ns x K / C, which leaves out the share of the pump's charge that moves `vbn` (about 0.65 pF against 0.128 pF) | about 1.2 at tt (1.5 for the 4 um pair), and 1.29 times that at -40 C, where kT/q is smaller: 1.6 against 1.9. A sampled integrator rings above 1 and stops settling at 2, so the 4 um pair left the loop near its edge when cold, which fits the limit cycle at ss, -40 C, 1.89 V |
| fine range | at the middle code (bit 0 set) the output carries 31 units and the tail 20; at 0.15 V, about four times n kT/q, the pair steers all but 1.5% of the tail one way, so the NMOS current moves by 10 x 0.97 of 31 units, x = 0.313, and the frequency by 2 / (1 + 1 / (1 + x)) - 1 | +13.5% above `vbn`, -18.6% below |
| headroom of the fine tail at the worst corner | `ntail` sits a VGS below the higher gate of the pair: 0.26 V at sf, -40 C, 1.71 V with `vctl` 0.15 V below `vbn` (DC operating points of the bias at code 3 at seven corners), against about 4 kT/q = 80 mV that the tail needs in weak inversion at -40 C | 0.18 V to spare |

The fine range bench (below) reads +14.1% and -22.9% at tt (`signoff sim signoff/multiplier.toml fine_range` on the working tree committed as eacde2d), against +13.5% and -18.6% by hand (tests/signoff_lock.test holds each within 35%). The landing before's bench, with a PMOS pair on 14 units, read +10.9% and -11.0% at tt against 12.7% by hand.

## Lock bench

benches/lock.sp is a signoff deck that reads `fref`, `duty` and `enable_phase` (and `loop_open`, for the open-loop run). Its control script runs two transients:

1. Calibration: `inject` low at the middle code 3, `enable` at 20 ns, 0.85 us at a 200 ps step (the trim sweep's step). The free-running frequency over three periods from 0.6 us, after the bias has settled, and the code ratio of the plan (1.1463) give the code nearest the nominal reference of 39.375 MHz, `trim_code`, and the chosen code's free-running error against it, `trim_error_pct`. The code is chosen with `inject` low at the temperature and supply of use, because a code chosen at 27 C fails to lock at 125 C and 1.89 V on the fast corner, and the bench chooses it at the corner of each run. The code is chosen for 39.375 MHz whatever `fref` is, so that the lock-range runs hold the code of the nominal reference, as the lock-range row asks. The error is computed from the middle code's frequency and the ratio, so away from code 3 it carries the ratio's own error (reports/trim.md gives the measured steps).
2. Lock: from `enable` low with the bias off, at the chosen code with `inject` high, `enable` rising `enable_phase` of a period after a reference edge, 100 ps ahead of it, then 57 reference cycles at a 50 ps step. The run ends half a period after the reference edge that closes cycle 57, the last edge that benches/lock.tcl reads: 1.496 us at tt and enable phase 0, and 1.521 us at the other phases, whose cycle 1 begins a period later.

Up to commit fe5ce3e the calibration ran to 1.05 us and measured from 0.8 us, which was chosen while the bias took up to 1.1 us to settle (the figures of 3ffea5a in Start-up from enable and from the supply), and the lock run ended at 1.56 us whatever the phase and the reference. Both were cut for the CI budget (reports/ci_budget.md) once the bias of eacde2d was seen to settle within 0.4 us. Scratch copies of the calibration at the 35 corners (the run folders of the CI run of fe5ce3e, the calibration transient to 1.05 us with the frequency over three periods from 0.4, 0.5, 0.6 and 0.8 us) gave the same code from 0.6 us as from 0.8 us at every corner, with the code's error within 0.30 of a percent of it. The frequency still moves at 125 C: from 0.6 us it reads 0.13 to 0.30% above the reading from 0.8 us at the twelve 125 C corners, and within 0.06% at the others. From 0.5 us two corners chose another code (ff and sf, 125 C, 1.89 V, both near the middle between two codes), so 0.6 us is kept.

In the open-loop run (`loop_open` = 1) a third transient runs the chosen code free, as the calibration does, and prints its measured error, `code_error_pct`. The two differ where the real step from code 3 differs from the plan's ratio (in an earlier landing, code 5 at tt printed +3.58% and ran at +0.43%); in the study of eacde2d code 4 at tt printed -2.04% and ran at -2.08%, and with the calibration from 0.6 us it prints -2.06% and runs at -2.10%. The open-loop DNL is compared with the measured error (tests/signoff_lock.test).

benches/lock.tcl reads the second transient's waveforms and prints the figures of the limits file on the ring's 16 phases (the zero crossings of true minus complement of the eight cells): `lock_cycles`, `frequency_error_ppm`, `phase_drift_ps` (taken on the same 16 edges of cycles 41 and 56), `edge_dnl` over the 256 intervals of cycles 41 to 56, and `supply_current_ua` from cycle 41 to 56. Its arithmetic is tested on synthetic edge lists in tests/lock_measure.test, each figure against a hand calculation. With `loop_open` = 1 a 1 kohm conductance of the bench holds `vctl` at `vbn`, which the pump's 1.87 uA cannot move, so the loop is open at the middle of its fine range.

The deck saves only the vectors that its control script reads, since eight runs that kept every node shared the machine's memory bandwidth badly (reports/ci_budget.md). The lock transient runs at 50 ps, the step that the plan gives the drift and interval rows. The landing before ran it at 100 ps to save time, but the loop of this landing reads 12 ps of drift at 100 ps against 1.6 ps at 50 ps (Tracking loop, table of runs), so 100 ps would fail the drift row on the step alone. The cost of a run and of the CI run is in reports/ci_budget.md. The step check of design review R15 was run on this landing's tt deck (the run folder of `make lock-study`, once as written and once with the lock transient at 12.5 ps, then benches/lock.tcl on each):

| lock step | lock cycles | frequency error (ppm) | drift (ps) | edge DNL |
|---|---|---|---|---|
| 50 ps | 21 | 0.52 | 0.03 | 0.0252 |
| 12.5 ps | 19 | 1.26 | 0.23 | 0.0259 |

The mean intervals over cycles 41 to 56 agree within 0.001 of a step except cell 0's falling edge (-0.017 against -0.007, a second script's reading of the two waveforms), and the frequency error moves by 0.7 ppm, so 50 ps holds the drift and frequency rows. The two lock counts differ by two cycles, a reminder that the count sits on a threshold and moves with the step.

## Fine range bench

benches/fine_range.sp starves the ring cell (in the signoff run the extracted ring, 39 MHz at tt, without the block's links and squaring stages) from the bias at the middle code and forces `vctl` 0.15 V below `vbn` for 1.3 us from enable, then at `vbn` and 0.15 V above for 0.6 us each, by a bench source that takes the place of the loop capacitor. Six periods from 0.9 us, and from 0.4 us after each later step, give the frequency, and the deck prints the change each way against the middle, `down_pct` and `up_pct`. A first version held each setting for 1.3 us and read the same figures within 0.06 of a percent at tt and at ss, -40 C, 1.71 V (-11.02 and +10.94 against -10.83 and +10.86, and -10.50 and +8.66 against -10.45 and +8.71), at two thirds of the cost. The stretch rows `fine_range_down` and `fine_range_up` run it at the fifteen 1.71 V corners, the four passive crossings and tt. In the block the fine range is what the loop can add to a code's frequency, and it must exceed half the largest coarse step of reports/trim.md (9.3%) both ways.

## Results

The lock study (`make lock-study`, the lock bench on the schematic at every place of the lock rows, on the tree of fe5ce3e with the lock deck of commit 3602500, which measures the calibration from 0.6 us and ends the lock run by the enable phase) is in reports/lock.md. Its lock figures are those of eacde2d's bias to the last digit. In short:

- Every one of the 35 corners locks from enable within 32 cycles (ff, 125 C, 1.89 V), with at most 5.7 ppm of frequency error, 1.1 ps of drift and an edge DNL of 0.036 (ff, 125 C, 1.89 V), inside the margins that the block keeps for extraction (36 cycles, 500 ppm, 5 ps and 0.05). The landing before missed a lock row at five places, with a worst DNL of 0.145.
- At tt the calibration picks code 4, and the block locks in 20 to 22 cycles from each of the eight enable phases. The tt run reads 21 cycles, 0.5 ppm, 0.01 ps and a DNL of 0.025. Both ends of the lock range lock in 20 and 23 cycles with 0.01 ps of drift, and at 45% and 55% duty the DNL is 0.022.
- With the loop held open at tt the DNL is 0.309 against 15 times the chosen code's measured error of -2.10% (0.314), so the injection's own share follows the plan's model, and the closed loop takes it down to 0.025.
- The replica crosses 7.1 ps after cell 7 at tt (7.0 to 7.3 ps over cycles 41 to 56), inside the 20 ps that the detector's offset is held to: a scratch copy of the tt run folder of the CI run of fe5ce3e that also saved the replica's nodes, read at the differential crossings by a second script. With the 4 um pair it read 6 to 8 ps (Runs behind the choices).

The fine range bench (`signoff sim signoff/multiplier.toml fine_range` on the working tree committed as eacde2d) moves the frequency by 12.3% to 15.5% up and 19.0% to 24.3% down at its 20 places, so every place keeps more than half the largest coarse step (9.3%) both ways. The landing before read +6.5% at ss, -40 C, 1.71 V with passives low.

| corner | up (%) | down (%) |
|---|---|---|
| tt | +14.1 | -22.9 |
| tt, -40 C / 27 C / 125 C, 1.71 V | +14.0 / +14.4 / +13.9 | -22.2 / -22.5 / -21.2 |
| ss, -40 C / 27 C / 125 C, 1.71 V | +13.9 / +14.3 / +13.8 | -21.5 / -21.7 / -20.7 |
| ff, -40 C / 27 C / 125 C, 1.71 V | +13.5 / +13.8 / +13.7 | -22.5 / -22.8 / -21.4 |
| sf, -40 C / 27 C / 125 C, 1.71 V | +14.8 / +15.5 / +15.4 | -23.8 / -24.3 / -23.3 |
| fs, -40 C / 27 C / 125 C, 1.71 V | +12.8 / +12.9 / +12.3 | -20.2 / -20.3 / -19.0 |
| ss, -40 C, 1.71 V, passives high / low | +13.8 / +13.5 | -21.6 / -20.9 |
| ff, 125 C, 1.71 V, passives high / low | +13.3 / +14.1 | -21.3 / -21.5 |

The lock figures carry no mismatch, and under mismatch at tt the edge DNL and spur rows fail, because the tracking loop can run past the end of its range. What is not shown yet: the lock figures carry no wiring of the block beyond the bench's 8 fF a phase node, and are read on the ring's phases, since the combiner is not built. The bias draws 11.9 uA at tt against its 8 uA line (Supply current).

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

With the first fine segment, a DC operating point of the bias at code 3 with `vctl` at `vbn` drew 7.22 uA, inside the 8 uA line, and with the bias of the landing before 9.60 uA at code 5, which the calibration then picked at tt. The lock bench's `supply_current_ua`, the whole block locked over cycles 41 to 56, reads 72.5 uA at tt in this landing's lock study (code 4), against 70.1 uA in the landing before's (code 5). The split of that current between the parts is measured free-running below.

The trim sweep bench at tt, code 5, run on a copy of the landing before's netlist whose squaring stages, loop, bias, and replica and dummy each have their own zero-volt supply source (inject low, free-running at 39.60 MHz), split the block's 57.76 uA into: squaring stages 9.53 uA (line 12 uA), loop 4.05 uA, all of it static with the replica stopped (line 6 uA with the reference stage and detector), bias 9.59 uA (line 8 uA), replica and dummy 0.003 uA (stopped), and the rest, the ring with its links and the enable inverter, 34.6 uA, 34.4 uA scaled to 39.375 MHz (line 34 uA).

The same split on this landing's netlist, at code 4, which the calibration now picks at tt (scratch copy of the trim sweep bench, 1.3 us at 200 ps, currents averaged over three periods from 0.90 us, free-running at 38.74 MHz):

| part | current | budget line |
|---|---|---|
| squaring stages | 9.41 uA | 12 uA |
| loop, static with the replica stopped | 3.86 uA | 6 uA with the reference stage and detector |
| bias, trim and fine segment | 11.88 uA | 8 uA (miss) |
| replica and dummy (stopped) | 0.00 uA | 9 uA with the detector's squaring stage |
| ring, links and enable inverter | 33.92 uA, 34.47 uA scaled to 39.375 MHz | 34 uA (miss by 0.47 uA) |
| block | 59.07 uA | |

The bias misses its line by 3.9 uA. The vbp branch's feed (8 lvt units), the fine tail's feed (8 units), the tail itself (17.5 units at the middle code) and the 16 output units added for the fine segment all run from `pg`, and the boost's crowbar is gone by then. The ring with its links is 0.47 uA past its line before any wiring, as in the landing before. Neither is mended in this landing; the ways out are a feed of fewer units at a lower density for the two diodes, and a tail sized to the fine range that the lock runs use (Tracking loop).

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
| bias, trim, fine segment and hold | 56 and 2 resistors (48 in the landing before: this landing adds the vbp branch's diode and its feed, 4, the fine tail's diode and feed, 3, the tail, the boost branch's switch and the two gate switches of its copies, 4, and the inverter `bz`, 2, and drops the two old copies, the sink's diode, the PMOS segment and the two drain switches of the boost, 5) | |
| multiplier | 522, 2 resistors and a MIM capacitor | |

Budget lines of the parts that commits ce73f73 and eacde2d touch, by hand where nothing is drawn:

| part | line | figure |
|---|---|---|
| links, devices | none of their own; the block's device count is its CPU budget | 56 (reports/ci_budget.md: a lock run costs 13% more) |
| links, area | inside the ring's 5000 um2 (the laid-out ring is 1866 um2) | eight minimum devices a link, about 3 um2 each with their contacts and shared diffusion, and a row's guard ring: about 40 um2 a link, 280 um2 for seven, not drawn |
| links, wiring | 8 fF a phase node (the ring's row) | the link splits each phase net in two; with the gates placed at the receiving cell's inputs, the net keeps its wire on the driving side and the new node gets about 2 fF, so 14 nodes switching at f_ref add about 14 x 2 fF x 1.8 V x 39.375 MHz = 2 uA to the ring's share |
| bias, area | 2500 um2 for bias and trim | 275 um2 of gate area (W x L x mult summed over the bias netlist), 200 um2 in the landing before: the output's 16 more units for the fine segment, the two diode feeds of 8 units and the boost's 56 NMOS units add it |
| bias, devices | none of its own | 56 MOS, 8 more |
| pump and follower, devices and current | 6 uA for reference stage, detector and pump | 22 devices; 4.05 uA measured for the whole loop with the replica stopped (above) |

Nothing of this step is laid out, so the area is not measured. The resistor alone takes 630 um by 0.35 um of poly, about 700 um2 as a folded strip, and the bias devices perhaps as much again, against the line of 2500 um2 for the bias and trim mirror. The loop capacitor is a MIM capacitor of 64 um2 (8 by 8 um), well inside the plan's 1000 um2 for a 1 pF capacitor, because the loop needs only 0.128 pF; on metal 3 and 4 it can sit over the loop's devices. The landing before used a 5/5 um NMOS gate to ground, which cannot sit between `vctl` and `vbn`: with 0.1 V or so across it, it would be below threshold.
