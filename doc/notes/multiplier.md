# Multiplier: bias generator and coarse trim

The multiplier at this step holds the eight-cell ring and the bias generator that starves it, with a 3-bit coarse trim of the starving current. The ring is the one of the delay cell notes, every cell with its auxiliary stage tied to its ring inputs, which is how cell 0 runs while `inject` is low. The reference input stage, the tracking loop, the squaring stages, the combiner and the output buffer come in later steps, so `ref`, `inject` and `out` are not connected inside yet (xschem/multiplier.sch says so on the sheet).

| port | direction | at this step |
|---|---|---|
| vdd, vss | supply | ring and bias |
| ref | input | not connected inside |
| enable | input | high runs the bias and releases the ring's clamps, low holds the ring in its reset state with every bias current off |
| inject | input | not connected inside |
| trim[2:0] | input | coarse starving current, code 0 slowest, steps of equal ratio |
| out | output | not connected inside |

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
| from enable | at every corner | 380 ns (sf, -40 C, 1.89 V) to 910 ns (sf, -40 C, 1.71 V), 550 ns at tt |
| from the supply ramp, after its end | at every corner | 240 ns (tt, -40 C, 1.89 V) to 880 ns (sf, -40 C, 1.71 V), 340 ns at tt |

The settling time is set by the end of the boost and the step it leaves on `vbn` and `vbp`, not by the core, which carries its current within about 80 ns of `enable`. Nine tenths of a microsecond is most of the 40 reference cycles of the lock row, so the injection and tracking loop step must lock while the bias still settles, or the boost must end more cleanly. The same test removes Mkick from a copy of the netlist (tests/faults/bias_no_startup.patch), and the bias then stays off at tt.

## Supply current at tt, 27 C, 1.8 V

Measured on the schematic. The bias figures are from a DC operating point of the bias at the code the study picks at tt; the ring is the trim sweep's supply current less the bias.

| part | current | budget line |
|---|---|---|
| core (resistor branch and Mref) | 1.54 uA | |
| start-up pull-up | 0.69 uA | |
| NMOS diode branch (vbn) | 2.06 uA | |
| PMOS diode branch (vbp) | 2.02 uA | |
| bias and trim in all | 6.30 uA | 8 uA |
| ring at code 2 (37.1 MHz) | 28.0 uA | 34 uA |
| ring scaled to 39.375 MHz | 29.7 uA | |

## Devices and area

The bias has 41 MOS instances and 2 resistors (172 um2 of gate area counting every unit), against the ring's 226 devices. Its area is not drawn yet. The resistor alone takes 630 um by 0.35 um of poly, about 700 um2 as a folded strip, and the devices perhaps as much again, against the line of 2500 um2 for the bias and trim mirror.
