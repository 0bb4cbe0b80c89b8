# Delay cell and eight-cell ring

The delay cell is the one building block that the multiplier and the sensor share. Eight of them form a pseudo-differential ring whose 16 phases are spaced by one step of T_ref / 16 = 1.587 ns at the 39.375 MHz reference. The sizes are Sendel's, from `bin/sendel size plans/ring.tcl` (Sendel sizing notes). The hand calculation below was made for the first, hand-drawn sizes and is kept as the check of the matching arithmetic at that point.

## Circuit

Each output of the cell (outp and outn) is driven by three current-starved inverters, and every inverter has its own PMOS and NMOS starving device biased from `vbp` and `vbn`:

- the main stage, driven from the ring input of the same half (inp or inn)
- the auxiliary stage, driven from auxp or auxn, which is the room the injection scheme needs
- the cross-coupled stage, driven from the opposite output, which keeps the two halves complementary

Because the cross-coupled stage has its own starving devices on the same bias, its strength is a fixed fraction of the drive at every bias and corner. That fraction is the `coupling` parameter, 0.3 of the main and auxiliary stages together. In the ring the auxiliary inputs are tied to the ring inputs, so every cell carries the same load and the same drive. In the multiplier, cell 0's auxiliary inputs will come from the injector, so the injector takes its share of cell 0's drive instead of adding to it.

Each output also has one clamp device and one dummy of the opposite type, so that both outputs see one n-drain and one p-drain. With `en` low and `enb` high, outp is pulled to vss and outn to vdd.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| vbp, vbn | input | starving bias of every stage |
| inp, inn | input | ring input of the true and complement half |
| auxp, auxn | input | auxiliary input, tied to inp and inn in the ring |
| en, enb | input | clamp control, active low and active high |
| outp, outn | output | true and complement output |

| device (per half) | PMOS W/L (um) | NMOS W/L (um) | role | first sizes, PMOS and NMOS |
|---|---|---|---|---|
| main starving | 5.63 / 2 | 0.93 / 2 | drive current, equal to the bias current | 1.68 / 1.75, 0.84 / 1.75 |
| main switch | 0.63 / 0.3 | 0.63 / 0.3 | | 0.84 / 0.3, 0.84 / 0.3 |
| auxiliary starving | 2.82 / 2 | 0.47 / 2 | half the main stage | 0.84 / 1.75, 0.42 / 1.75 |
| auxiliary switch | 0.42 / 0.3 | 0.42 / 0.3 | | 0.42 / 0.3, 0.42 / 0.3 |
| cross-coupled starving | 2.54 / 2 | 0.42 / 2 | 0.3 of main and auxiliary together | 0.75 / 1.75, 0.42 / 1.95 |
| cross-coupled switch | 0.42 / 0.3 | 0.63 / 0.3 | | 0.42 / 0.3, 0.84 / 0.3 |
| clamp and dummy | 0.42 / 0.15 | 0.42 / 0.15 | not sized by Sendel | the same |

The switch gates of a phase node and the wiring of its link are most of its capacitance, while the starving devices only set the current and its matching. So the switches are as small as the 1.2% target allows, and the starving devices are long for matching. Sendel makes the PMOS starving devices wide, because they must carry the top operating current at the slow PMOS corner within the bias headroom. Each switch pair shares one length so that its gate runs straight across both rows of the layout.

## Hand calculation of the first sizes

The assumptions are the square law with k' of 250 uA/V2 for the NMOS and 60 uA/V2 for the PMOS, Cox = 8.3 fF/um2 from the kit's 4.148 nm oxide, the kit's overlap and junction coefficients (cgdo 0.245 fF/um for the NMOS and 0.052 fF/um for the PMOS, cj 0.79 and 1.24 fF/um2, the PMOS sidewall 0.37 fF/um), and the kit's threshold mismatch model. That model gives sigma(Vt) = A / sqrt(W L) with A = 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8, and multiplies the NMOS figure by a factor for small sizes (1.5 for 0.84/0.3, 2.7 for 0.42/0.3).

**Phase node.** One output (p1 in the ring, counted on the extracted ring) carries these capacitances:

| part | devices | fF |
|---|---|---|
| gates of the next cell's main and auxiliary switches | PMOS and NMOS, 0.378 um2 each, Cox W L | 6.3 |
| gates of the own cell's cross-coupled switches of the other half | 0.126 um2 PMOS, 0.252 um2 NMOS | 3.1 |
| overlap of those gates and of the own switches' drains | 2 cgdo W | 1.9 |
| drain junctions | 0.38 um2 PMOS, 0.48 um2 NMOS, at a mean reverse bias | 1.8 |
| wiring, extracted | | 7.7 |
| total | | 20.8 |

Summed from the capacitors that `signoff extract signoff/multiplier.toml ring` writes, 1.2 fF of the 7.7 fF of wiring couples to the complement of the same cell, 4.9 fF to static nets (substrate, supplies, bias and enable lines), 0.6 fF to the inputs and outputs of the two cells the net joins, and 0.9 fF to the wires of the two other links that it meets at cell edges.

**Current.** C V f on 16 such nodes at 39.375 MHz and 1.8 V is 16 x 20.8 fF x 1.8 V x 39.375 MHz = 23.6 uA. The extracted ring of the first sizes drew 32.1 uA at tt scaled to 39.375 MHz (CI run of commit 179fae6), 1.36 times C V f. The rest is the fight with the cross-coupled stage, the charge of the internal nodes between starving devices and switches, and crowbar current on the slow ramps, as the plan's 30% fight allows. The ring's line in the current budget is 42 uA.

**Matching.** Each crossing of true and complement is the mean of one falling half and one rising half, so the sigma of an interval is half the root sum of squares of the two halves. In a half, the starving current sets the ramp of the own node, which we take as half of each step; the other half is the input's ramp up to the switch threshold, which the switches' threshold mismatch moves by sigma(Vt) over a ramp of 0.9 V a step. A starving device's current mismatch is gm/ID times its sigma(Vt), weighted by its share of the net drive, and the net drive is the main and auxiliary current less the opposing cross-coupled current, 0.7 of the first. At the bench bias of 11.2 uA used for the first sizes, the main NMOS starving device has an overdrive of 0.43 V (gm/ID 4.6 /V) and the main PMOS one of 0.62 V (gm/ID 3.2 /V).

| term | sigma(Vt) | falling half | rising half |
|---|---|---|---|
| main NMOS starving, 0.84/1.75 | 3.7 mV | 0.82% | |
| auxiliary NMOS starving, 0.42/1.75 | 6.7 mV | 0.74% | |
| cross-coupled PMOS starving, opposing | 5.1 mV | 0.35% | |
| main and auxiliary NMOS switches, weighted 2/3 and 1/3 | 12.4 and 25.5 mV | 1.31% | |
| main PMOS starving, 1.68/1.75 | 3.4 mV | | 0.52% |
| auxiliary PMOS starving, 0.84/1.75 | 4.8 mV | | 0.37% |
| cross-coupled NMOS starving, opposing | 6.3 mV | | 0.62% |
| main and auxiliary PMOS switches | 11.7 and 16.5 mV | | 1.05% |
| half | | 1.75% | 1.38% |

The sigma per interval is then 1.12%, under the 1.2% target. The 40-sample Monte Carlo of the extracted ring gives 1.06% (see Measured), so the calculation is close for these sizes. The NMOS switches are the largest terms because the kit's small-size factor nearly doubles their mismatch, so the main and cross-coupled NMOS switches are 0.84 wide. The auxiliary ones stay at 0.42 because they carry a third of the drive, so their threshold weighs a third in the trip point.

**The -30 dBc stretch row.** It needs 0.5% per interval. Switch terms fall as one over the square root of gate area and starving terms, at a fixed W/L and current, as one over L, so every device scaled by 2.1 in both dimensions brings 1.12% to about 0.5%. That puts about 41 fF of gate, 3 fF of overlap and 4 fF of drain on a node, and the longer starving devices widen the cell and its links to about 13 fF of wiring, 61 fF in all. At the same ratio to C V f the ring would then draw about 95 uA, more than twice its 42 uA line, so the stretch row is not pursued in the ring's sizes.

**Coupling.** A coupling of 0.3 slows each edge by the fight with the cross-coupled stage, but holds the halves complementary. tests/coupling.test runs the schematic ring on patched copies. With every cross-coupled device ten times wider the ring stays frozen. With the cross-coupled pair starved to under 5% of the drive the ring still starts and runs, because the clamped start has a single edge whose two single-ended halves stay eight stages apart without any coupling. The lower limit therefore has to come from the injection runs, and that test is listed as a known miss.

## Ring and enable

Cells 1 to 7 take the complement output of the cell before on their true inputs, and cell 0 takes cell 7 straight. The seven twisted links and one straight link form the single twist of the ring. They also make the clamped state, outp low and outn high in every cell, consistent everywhere except at cell 0, so when `enable` rises exactly one edge leaves cell 0. Every cell is clamped, not only cell 0, so the ring restarts from the same single-edge state however long it was off and wherever the edge was when `enable` fell.

`enable` drives the PMOS clamps directly, and an inverter in the ring (0.84/0.15 and 0.42/0.15) makes `enable_b` for the NMOS clamps.

## Layout

`layout/rules.tcl` holds the rules in one dictionary and the drawers that the generators share: contact columns, the stacked pads of a contact or via, tap rows, wires. `layout/delay_cell.tcl` and `layout/ring.tcl` read every W and L from the xschem netlists.

**Cell.** The cell is two halves mirrored about the vss rail, outp's above and outn's below. Each half is one row of PMOS over one row of NMOS, and each stage is one strip of diffusion in each row: the starving device and the switch in series with no contact between them, and a contact column shared by two devices on each output and source. The switch gates run straight from the NMOS row to the PMOS row as in a standard cell. Where two devices on one strip differ in width the strip steps down one diffusion extension from the wider gate. The rows share tap rows under the vdd and vss rails, which run across the cell and, in the ring, across all cells. Between the rows of a half lie five metal1 tracks: the two inputs, the output, the cross-coupled input and the clamp enable. Each output has a metal2 vertical near the output edge that joins its own output track to the cross-coupled gate in the other half; both verticals run the same length. The inputs are metal2 pins near the input edge. The cell is 9.63 um wide and 21.56 um high with Sendel's sizes (9.08 by 13.48 um with the first sizes); the wide PMOS starving devices set most of its height.

**Ring.** The cells stand in one row in the order 0, 7, 1, 6, 2, 5, 3, 4, and every other cell is mirrored, so every link spans exactly one cell: the outputs of two cells meet at every odd cell edge and the inputs of two cells at every even one. A link's wire to the true inputs runs in the upper half and its wire to the complement inputs in the lower half, so a wire and its complement are 3 um apart. Links run on a metal3 track below the input pins' vias. Where two links meet at a cell edge, one rises to a second track above the pins: a link running right leaves its source there and a link running left lands there. So every link is drawn from the same pieces, one step between the tracks among them, and no link passes over the pins of the other cell at its destination. The pins of a destination are taken down or up to the landing track by the ring, and both come out equally long. A vss strap of metal2 stands on every cell edge between the two cells' pins or verticals.

At the two ends of the row a link lands alone. Metal tied to the end straps stands in for the other cell's pins and the other link's wire there, which gives back part of the capacitance that the end links lack.

**Residual pattern.** With no mismatch the extracted ring of the first sizes at tt repeated a pattern of about -0.6% on the intervals that end at cells 3 and 4, +0.3 to +0.6% on those ending at cells 5 and 6, and less elsewhere (`interval_dnl` 0.0065). Two causes remain. The links 3 to 4 and 7 to 0 land at the ends of the row and carry 0.08 to 0.16 fF less than the others, and the cells at the two ends of the fold (3 and 4, 7 and 0) meet at a cell edge with phases only one step apart, so their coupling there acts while both nodes move. The share of each in the pattern was not separated. With Sendel's sizes the cell is taller and the pattern larger: `interval_dnl` is 0.0084 at tt and 0.0078 to 0.0094 over the 35 corners, inside the 0.01 share of the edge DNL but with little to spare. The intervals of the new pattern were not read apart.

The ring with its joins, end stand-ins and the enable inverter takes 1866 um2 (1104 um2 with the first sizes).

## Benches

The bench bias comes from diode-connected devices fed by bench current sources. `benches/bench_bias.tcl` writes them into build/netlists/bench_bias.spice from the delay cell's netlist, as copies of the main starving devices, so the main stage carries the bench current and a new size needs no edit of a bench. signoff takes the file through `[spice] include`. It also writes the bench current, the main starving current of Sendel's sizes (`.param ibias`, 9.35 uA), which runs the extracted ring at 44.2 MHz at tt. The first sizes ran at 11.2 uA.

- `ring_starts` (benches/ring_start.sp) starts the ring once from the clamped state, at all 35 corners.
- `ring_restarts` (benches/ring_restart.sp) stops the running ring at four phases of its period, holds `enable` low for 40 ns with the bias pulled off as the block's bias generator will do, and starts it again, at tt.

`benches/ring_start.tcl` finds the last rise of `enable` and then asks for a tail of at least three periods in which the 16 differential crossings come in ring order, with every interval within 0.5 to 1.5 times their mean and every differential swing above half the supply. The ring must reach that tail within ten of its own periods. Over the last 8 whole periods of the tail it also prints the mean supply current, that current scaled to 39.375 MHz by the measured frequency, and `interval_dnl`, the largest deviation of the 16 intervals, each averaged over the 8 periods, from their mean. `benches/phase_wiring.tcl` sums the extracted capacitors on each phase net.

Each of these figures was compared once with a second computation. On a schematic run at tt the post script's current agreed with ngspice's own `meas tran ... integ i(vdd)` over the same window within 0.02%. The wiring sums of the extracted ring agreed with a plain sum of the same capacitor lines to the last digit. The interval arithmetic and the spur model of `benches/interval_study.tcl` are checked against synthetic waveforms in their tests, the spur against the sideband pi f0 A of a sinusoidal edge displacement.

**Solver and time step.** The benches run with ngspice's KLU solver (`[spice] options = "klu"`). At tt on the extracted ring, runs with and without it have the same 4314 time points, and the 129 crossings of the last 8 periods agree to 1e-8 ps. KLU took 7.2 to 11.1 s of analysis against 8.5 to 10.5 s for the default solver, over six pairs of runs on a shared machine.

The ring bench steps at 100 ps. Against a run at 25 ps at tt, 100 ps reads the frequency 153 ppm low, the current 0.025% high and `interval_dnl` 3.4e-5 low, and moves the last edge at 429 ns by 61 ps; no interval label changes by more than 0.004% of the mean interval. At 200 ps the frequency error is 761 ppm and the last edge moves by 303 ps. A step finer than 25 ps does not converge with ngspice's default tolerances (6.25 ps reads 590 ppm high); with reltol 1e-5 and tighter absolute tolerances a 6.25 ps run lies within 9 ppm of the 25 ps one. The figure `freq_mhz` averages the whole tail, whose first period runs about 0.5% fast, so it reads about 400 ppm above the frequency of the last 8 periods that the current scaling uses.

## Measured

Figures are from `signoff run signoff/multiplier.toml` on the sources of the landing that brings Sendel's sizes (reports/ci_budget.md), on the extracted ring at the bench current of 9.35 uA. The first sizes' figures, from the CI run of commit 179fae6 at 11.2 uA, stand beside them.

| figure | Sendel's sizes | first sizes |
|---|---|---|
| delay cell area (signoff lvs) | 215.4 um2 | 127.3 um2 |
| ring area, row `ring_area` (at most 5000 um2) | 1865.7 um2 | 1103.8 um2 |
| largest phase net wiring, row `phase_node_wiring` (at most 8 fF) | 7.84 fF | 7.68 fF |
| ring current at tt scaled to 39.375 MHz, row `ring_current_budget` (at most 42 uA) | 29.9 uA | 32.1 uA |
| interval evenness over the 35 corners, row `ring_interval_dnl` (at most 0.01) | 0.0084 at tt, 0.0078 to 0.0094 | 0.0065 at tt, 0.0063 to 0.0074 |
| free-running frequency over the 35 corners (`freq_mhz`) | 40.0 to 48.8 MHz, 44.2 MHz at tt | 36.5 to 42.0 MHz, 39.1 MHz at tt |
| ring current over the 35 corners, not scaled | 26.8 to 41.6 uA | 26.0 to 38.9 uA |
| ring_starts over the 35 corners | 1 at every corner | 1 at every corner |
| ring_restarts at tt, stop phases 0, 0.25, 0.5 and 0.75 | 1 at every phase | 1 at every phase |

**Monte Carlo.** `signoff sim signoff/multiplier.toml ring --corner tt --samples 40` followed by `tclsh benches/interval_study.tcl build/signoff/multiplier.sim.ring/spec/ring` (fixed seeds) gives a sigma per interval of 1.29% with Sendel's sizes, between 0.99% and 1.49% for the 16 intervals, against Sendel's 1.20% and the 1.2% target (reports/prediction.md). The plan's 16-interval spur model on the sampled intervals gives a median sideband of -31.3 dBc and a worst of -23.2 dBc, against the -20 dBc row. The largest interval deviation of a sample lies between 0.017 and 0.047, and two samples of the 40 miss the 0.042 of the stretch row `ring_interval_dnl_mismatch`. With the first sizes (at 179fae6) the same run gave 1.06% per interval against 1.12% from the hand calculation, -34.8 and -26.8 dBc, and one sample above 0.042.

**Cell alone.** The delay cell has 28 devices and 12 ports, and the ring 226 devices and 21 ports, clean in signoff's drc and lvs.
