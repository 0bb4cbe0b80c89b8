# Sendel sizing

The sizing step turns a plan into the W and L of every device of the delay cell's three stages, the starving bias, the coarse trim range and a prediction of delay, frequency, supply current and edge spread. It reads only the plan and the tables, so it runs in about two seconds and can be rerun after any change of either. The sizes then go into the schematic through xschem, and the prediction is checked against ngspice on the ring schematic.

| step | command | reads | writes |
|---|---|---|---|
| size | `bin/sendel size plans/ring.tcl` (`make sizes`) | the plan, build/tables | build/sizes/ring.sizes and build/sizes/ring.md |
| apply | `bin/sendel apply build/sizes/ring.sizes` | the sizes, xschem/delay_cell.sch | the schematic, then its netlist under build/netlists |
| check | `bin/sendel check build/sizes/ring.sizes` (`make check-prediction`) | the sizes, the plan, the tables, build/netlists/ring.spice | the section of reports/prediction.md between the check's marks |

## Plan

A plan is a Tcl file of one key and one value a line. It is read as data and never evaluated, so that every line can be checked and named in a message. Every key is required, and an unknown key, a key given twice, a value that is not a number or a line with more than one value is refused.

| key | unit | limit | plans/ring.tcl |
|---|---|---|---|
| reference_mhz | MHz | above 0 | 39.375 |
| phases | | whole, even, 4 or more | 16 |
| current_ua | uA | above 0 | 42, the ring's line of the current budget |
| wiring_ff | fF | 0 or more | 8, the wiring held on each phase node |
| sigma_pct | % of a step | above 0 | 1.2, the binding target per interval |
| stretch_sigma_pct | % of a step | above 0 | 0.5, for the -30 dBc stretch row |
| bias_spread | ratio | 1 or more | 1.35, a current set by a poly resistor over its corners |
| reference_ua | uA | above 0 | 1.0, the bias core's current at tt with trim2 low (multiplier notes) |
| resistor_um | um | above 0 | 630, the core's resistor, Rtop and Rbottom together |
| branch_ratio | | 1 or more | 4, the main starving current over the current of each diode branch |
| fine_pct | % | above 0 | 12, the tracking loop's planned fine range upward (the segment lowers the frequency by more); 10 before the fine range had to cover the calibration's error at the cold corners (multiplier notes, Tracking loop) |
| corners | | kit corners, tt among them | tt ss ff |

## Cell equations

The node capacitance C of one phase node is the wiring estimate plus the gates of the next cell's main and auxiliary switches and of the own cell's cross-coupled switches, and the drains of the own switches, the clamp and its dummy. Each width is multiplied by the table's Cgg/W or Cdd/W averaged over a gate swing from 0 to 1.8 V, so that the product is the charge of one edge over one volt.

A node ramps at its net drive, the main and auxiliary starving currents less the opposing cross-coupled one. Its output starts to move only once its input has passed a trip point. For a rising input that is the first of two events: the NMOS switches can carry the main NMOS current (the VGS at which the table gives that current density at L = 0.3 um), or the PMOS switches turn off at their threshold below the supply. A falling input is the same with the roles swapped. So a stage delays by the time its input takes to cover the trip,

    t_d = (C V_trip,n / I_rise + C V_trip,p / I_fall) / 2,   f = 1 / (phases t_d)

and not by C times half the supply over the current. For the sized ring at tt the trips are 0.85 V and 1.12 V, which sum to 1.97 V against the 1.8 V of the simpler form, so that form reads the frequency about 9% high. The nominal current is the one that gives the stage delay at tt with both trips taken at that current, found in a few rounds.

The supply current counts, for every node and period, the swing C VDD, the fight of the cross-coupled stage (its current from the start of each edge to the crossing at half the supply) and the crowbar current of the main and auxiliary stages. The crowbar flows while an input lies between the NMOS threshold and the PMOS threshold below the supply, where both switches conduct. It is taken as half the smaller drive over that window.

The edge spread follows the delay cell notes. A crossing of true and complement is the mean of a falling and a rising half, so the sigma of an interval is half the root sum of squares of the halves. In a half:

- each starving device adds 0.5 gm/ID sigma(Vt) times its current over the net drive, for the main and auxiliary devices of the own type and the cross-coupled device of the other type
- the main and auxiliary switches add sigma(Vt) over the input's ramp in volts a step, weighted by their share of the drive
- the opposing cross-coupled switch adds sigma(Vt) over the same ramp, weighted by the fight's share of the net drive, because its threshold sets when the fight ends

The input ramp a step follows from the trips and the two net drives, 0.98 V for the rising and 0.99 V for the falling input at tt for the sized ring. The sigma(Vt) of a device is A / sqrt(W L) times the kit's own size factor, which for nfet_01v8 is (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999) and for pfet_01v8 is 1, as the kit's model files write them. A is fitted to the Monte Carlo of `sendel tables` by least squares of the relative error. It comes out at 3.343 mV um for nfet_01v8 and 5.840 mV um for pfet_01v8, against 3.356 and 5.856 in the kit's parameter file. The fitted model gives back the six Monte Carlo sigmas within 3.5%, and the test holds it to 8%, twice the sampling error of a 300-sample sigma.

For a locked ring the report gives the sigma with the tracking loop, where each interval keeps its own error less the mean of the 16 (sigma times sqrt(15/16)), and without it, where cell 0 takes the errors of the other seven cells (sigma times sqrt(7)).

## Sizing procedure

Every stage's switch has L = 0.3 um, and the auxiliary switch is half the main one, no narrower than 0.42 um. The search runs over the main and the cross-coupled switch widths of both types (0.42 to 2.1 um in 0.21 um steps, 6561 sets), in order of rising node capacitance. For each set, the starving devices are first made as long as allowed (2 um, to keep their gate area on vbp and vbn small for the cold start) and the first set whose interval sigma at tt meets the plan wins. The starving length is then cut to the shortest, in 0.05 um steps, that still meets it. If the widest switches miss the target, every set does, and Sendel says so at once (as for the 0.5% stretch target).

The starving devices of a type share one length, so that each stage's strip of the layout stays as short as its switch allows, and take their shares by width: the auxiliary device half of the main one and the cross-coupled device 0.45 of it (the coupling of 0.3 of the main and auxiliary stages together). The main device is as narrow as lets it carry the top operating current at the worst corner and temperature of the tables with a VGS of 1.41 V (the 1.71 V low supply less 0.3 V for the bias branch), and no narrower than 0.93 um, so that the cross-coupled device keeps 0.42 um. The top operating current is the nominal current scaled by the ring's largest node capacitance over the corners and raised by one coarse step for the fine range. The codes above it only serve the calibration, where a short bias slows the ring and so cannot make it pick a wrong code.

The coarse range is the ring's spread of frequency at the nominal current over the 15 tables, times the plan's bias spread, with one step of overlap, and never less than 2.6:1. The frequency at a fixed current comes from the stage equations above with every starving device at the bias that gives the main ones that current. For the sized ring it spreads 1.133:1 (slowest at ss, 125 C, fastest at sf, -40 C), so the floor of 2.6:1 sets the range. Its eight codes have equal ratios of 1.146. The top operating current still scales with the spread of the node capacitance (1.044:1), which is how the starving devices were sized.

The trim mirror of the bias (multiplier notes, Coarse trim) is sized for that step. Bit 0 adds a segment to the output mirror, bit 1 takes a segment off the core's diode and bit 2 shorts part of the core's resistor, so each bit multiplies the current by r, r^2 and r^4. The mirrors are counted in lvt units of 0.84/2 um. The core's current is I = VGS(share of I) / R, with VGS of its reference device (1/2 um) from the tt table and R taken so that the core carries the plan's reference current; bits 1 and 2 change the share or R, and so VGS, which the sizing takes into account:

- bit 1: the fewest even diode units, from 4, whose best segment count gives a factor within 0.5% of r^2
- bit 2: the resistor split, found by bisection, whose factor is r^4
- bit 0: among output counts of 4 to 60 units whose segment (the nearest count to r - 1 of the output) gives a factor within 0.5% of r, the one whose middle code (3.5) lands nearest the nominal current

- vbp branch: its sink (Mcopy) copies an NMOS diode of its own (Mvr_d), fed from `pg` by lvt units and a bit-0 segment of one unit, so the steering of the fine segment cannot reach `vbp` and the sink, with its gate at a low-density diode, stays saturated with its drain at `vbp` (0.25 to 0.8 V over the corners). The feed takes the units nearest output / segment (27 / 4, so 7), which keeps bit 0's factor (8 / 7 = 1.143 against 1.148); the diode is two NMOS units of 1/1 um and the copy the whole number of them nearest 2 x output / feed (8), so with bit 0 clear the branch carries the output's units, the vbn branch's middle current, within the 4% that the sizing allows (+3.7%). Diode, copy and the boost's copies (seven times the copy) are the same NMOS unit, so their ratios hold where the model's bins change with width: copies of 2.78/1 um on a diode of 1/1 um read 2.34 to 3.69 over the corners against 2.78, while unit copies read 3.69 to 4.10 against 4.
- fine segment: a pair of lvt NMOS subtracts part of it from the `vbn` node (Msteer_b from `vbn`, Msteer_a to the supply, steered by `vctl` against `vbn`), on a tail of NMOS units (Mftail) that copies a diode fed like the vbp branch's (Mtr_p, Mtr_seg, Mtr_d), and the output carries half of it on top of its own units, so the middle of the fine range keeps every code's current and only the NMOS starving current moves. The pair's common source sits a VGS below `vbn`, so the segment needs no headroom above `vbn`. A stage's delay is the mean of its rising and falling ramps, so a share x more NMOS current raises the frequency by 2 / (1 + 1 / (1 + x)) - 1, and the same share less lowers it by more; the tail is the fewest units (each 3.5 pg units) whose share x with bit 0 set, where it is least, raises the frequency by the plan's fine_pct: for 12%, x must reach 2 x 0.12 / 0.88 = 0.273, which 5 units (17.5 pg units, x = 0.282) do and 4 (x = 0.226) do not. The output then carries round(27 + 17.5 / 2) = 36 units.

The diode branches are 1/branch_ratio of the main starving devices: the PMOS one at the same length, the NMOS one twice as long, because a quarter of its width would be under the least width. Sendel then predicts the free-running frequency of every code at tt, and refuses a plan whose fine range is not more than half the largest step of those frequencies. The sizes file carries the bias schematic's properties and `trim` records (ratio, step, fine range, target and the predicted frequency of each code), which the coverage study reads.

Sizes are rounded to 0.01 um, and every figure of the report is computed again from the rounded sizes.

## Sizes of the ring

From `bin/sendel size plans/ring.tcl` on the tables of this landing (W / L in um, the same in both halves):

| stage | PMOS starving | PMOS switch | NMOS switch | NMOS starving |
|---|---|---|---|---|
| main | 5.63 / 2 | 0.63 / 0.3 | 0.63 / 0.3 | 0.93 / 2 |
| auxiliary | 2.82 / 2 | 0.42 / 0.3 | 0.42 / 0.3 | 0.47 / 2 |
| cross-coupled | 2.54 / 2 | 0.42 / 0.3 | 0.63 / 0.3 | 0.42 / 2 |

| figure at tt, 27 C | value |
|---|---|
| main starving current | 9.350 uA |
| vbn, vbp | 0.9964 V, 0.5322 V |
| node capacitance with 8 fF of wiring | 15.82 fF |
| stage delay, frequency | 1.5842 ns, 39.453 MHz |
| supply current | 29.17 uA, against the plan's 42 uA |
| sigma of an interval | 1.196% a step (falling half 1.83%, rising half 1.54%) |
| locked, with and without the loop | 1.158% and 3.164% |

The largest terms are the main and auxiliary NMOS switches (1.40% of the falling half) and the PMOS ones (1.06% of the rising half). The PMOS starving devices are wide because the PMOS threshold is near 1 V and the headroom rule leaves them 0.29 V of overdrive at the slow PMOS corner (sf, -40 C, threshold 1.12 V at L = 2 um). They put 44.0 um2 of gate on vbp for each cell and 352 um2 for the ring, against 374 um2 in the first ring that the plan's Trim and bias section describes, so the start-up boost of the bias generator stays necessary.

The 0.5% stretch target cannot be met within switches of 2.1 um and starving devices of 2 um.

## Checks

`make check-prediction` runs the ring's schematic netlist at tt, ss and ff, 27 C, with vbn and vbp held at the sizes' values and the plan's 8 fF from every phase node to vss, and compares frequency and supply current with the prediction at the same bias. It fails above 15% and writes reports/prediction.md. The trip points and the crowbar term were added after comparing the plain form (half the supply as the swing, no crowbar) with runs of this check on earlier sizes of the same search. With the plain form the frequency error grew from 6% to 12% as the search moved between sizes, and the current came out 11 to 17% low once the trips had set the frequency right. So the three corners of the check are not independent of the model, and the check guards the equations against a change of the tables, sizes or code rather than proving them. The extracted ring is a second reference. At the same main starving current it runs at 44.2 MHz at tt in signoff's ring row, 12% above the prediction, because the layout shares diffusion between series devices and its wiring partly couples to nodes that move the same way.

The planted fault tests/faults/ss_table_read_as_ff.patch makes the prediction read the ss table for ff. Signoff's faults check applies it to a copy and runs `make check-prediction`, which then fails at ff on frequency and current (34.5 MHz and 25.1 uA predicted against 46.7 MHz and 35.1 uA simulated).

`tests/sendel_size.test` holds the stage equations against a hand calculation, the nominal current against the delay it is found for, the trip points against the table, every limit of the plan just past and at it, a current budget just under and just over what the sized ring draws, a sigma target that no size within the search meets, and the test that the committed schematic holds exactly the sizes that `sendel size plans/ring.tcl` gives. `tests/sendel_apply.test` applies sizes to a copy of the schematic through xschem and checks that exactly the named properties change and that a missing instance fails.

## xschem write-back

`sendel apply` starts xschem once a schematic without X (`xschem -x`), feeds it a script through a pipe, checks that every named instance exists before the first change, then runs `xschem setprop -fast instance NAME PROP VALUE` for each property, `xschem set_modify 1` and `xschem save`. It reads the saved file back and compares every property of every instance with the original and the changes, and then writes the netlist. xschem's save puts the schematic's text records ahead of the instances, so the first write moved the seven stage labels of xschem/delay_cell.sch; later writes change only the sizes. xschem hangs when its standard input is a plain file or ends without `exit`, so the script goes through a pipe, ends with `exit`, and a watchdog stops that xschem after 60 s.
