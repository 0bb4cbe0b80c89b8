# Delay cell and eight-cell ring

The delay cell is the one building block that the multiplier and the sensor share. Eight of them form a pseudo-differential ring whose 16 phases are spaced by one step of T_ref / 16 = 1.587 ns at the 39.375 MHz reference. The sizes below come from a short hand calculation. Sendel replaces them once its sizing step exists.

## Circuit

Each output of the cell (outp and outn) is driven by three current-starved inverters, and every inverter has its own PMOS and NMOS starving device biased from `vbp` and `vbn`:

- the main stage, driven from the ring input of the same half (inp or inn)
- the auxiliary stage, driven from auxp or auxn, which is the room the injection scheme needs
- the cross-coupled stage, driven from the opposite output, which keeps the two halves complementary

Because the cross-coupled stage has its own starving devices on the same bias, its strength is a fixed fraction of the drive at every bias and corner. That fraction is the `coupling` parameter. In the ring the auxiliary inputs are tied to the ring inputs, so every cell carries the same load and the same drive. In the multiplier, cell 0's auxiliary inputs will come from the injector, so the injector takes its share of cell 0's drive instead of adding to it (the second option in the architecture's section on the reference input stage).

Each output also has one clamp device and one dummy of the opposite type, so that both outputs see one n-drain and one p-drain. With `en` low and `enb` high, outp is pulled to vss and outn to vdd.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| vbp, vbn | input | starving bias of every stage |
| inp, inn | input | ring input of the true and complement half |
| auxp, auxn | input | auxiliary input, tied to inp and inn in the ring |
| en, enb | input | clamp control, active low and active high |
| outp, outn | output | true and complement output |

| device (per half) | W/L (um) | role |
|---|---|---|
| main PMOS / NMOS starving | 6 / 2, 1.5 / 2 | drive current |
| main PMOS / NMOS switch | 3 / 0.6, 1.5 / 0.5 | sized for matching |
| auxiliary starving | 3 / 2, 0.75 / 2 | half the main stage |
| auxiliary switch | 1.5 / 0.6, 0.75 / 0.5 | half the main stage |
| cross-coupled starving | 2.7 / 2, 0.675 / 2 | 0.3 of main and auxiliary together |
| cross-coupled switch | 0.84 / 0.6, 0.6 / 0.5 | |
| clamp and dummy | 0.42 / 0.15 | |

## Hand calculation

The assumptions are the square law with uCox of 270 uA/V2 for the NMOS and 60 uA/V2 for the PMOS, Cox = 8.3 fF/um2 from the kit's 4.148 nm oxide, two thirds of Cox W L as the switching gate load, and the kit's threshold mismatch coefficients (`sw_mm_vth0`, 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8, for one device).

**Load.** One output drives the main and auxiliary switches of the next cell (2.7 um2 of PMOS and 1.125 um2 of NMOS gate) and the cross-coupled switches of its own cell (0.8 um2). Two thirds of Cox on 4.6 um2 is 26 fF. With about 5 fF of drains the node is near 31 fF.

**Current.** The step is set mainly by the falling ramp. It has to travel from 1.8 V down to about 0.75 V, where the next PMOS switch turns on, so the swing is about 1.05 V. The ramp current is the main and auxiliary NMOS starving current (1.5 I), less the share that the cross-coupled PMOS pushes against it (a coupling of 0.3). Then

I = C dV / (1.5 (1 - 0.3) t_step) = 31 fF x 1.05 V / (1.05 x 1.587 ns) = 19.5 uA

per main starving device. The schematic needs 17.5 uA for 38.8 MHz (see Measured below), within 10% of this figure.

**Starving devices.** At 17.5 uA the main NMOS (W/L 0.75) has an overdrive of 0.42 V and the main PMOS (W/L 3) of 0.44 V, so both have a gm/ID near 4.7 /V. That is low enough for good current matching and leaves about 0.45 V of headroom at 1.71 V for the PMOS, whose threshold is close to 1 V. A length of 2 um keeps the drain capacitance on the virtual rails small. A first prototype with 4 um starving devices was slower and matched worse, because its larger drains shared charge with the output.

**Matching.** The plan's target is 0.7% delay sigma per interval. Each crossing of true and complement is the mean of one falling half and one rising half, so the interval sigma is half the root sum of squares of the two halves.

| term | sigma of Vt | effect on the step |
|---|---|---|
| NMOS starving, main and auxiliary (4.5 um2) | 1.58 mV | 0.76% (x gm/ID) |
| PMOS starving, main and auxiliary (18 um2) | 1.38 mV | 0.63% |
| PMOS switches on the 0.66 V/ns falling ramp (2.7 um2) | 3.56 mV | 5.4 ps, 0.34% |
| NMOS switches (1.125 um2) | 3.16 mV | 4.8 ps, 0.30% |
| cross-coupled starving, weighted by 0.3 | 2.5 to 2.9 mV | 0.34 to 0.42% |

The falling half comes to 0.93% and the rising half to 0.77%, which gives 0.60% per interval. The same arithmetic puts minimum 0.42/0.15 switches at 2.2% for the PMOS alone. The plan saw 5 to 6% for minimum switches in a tt_mm run, so this simple trip-point model is optimistic by a factor of two or more, and the margin to 0.7% is thinner than the table suggests. The Monte Carlo comparison of the cell is a step of Sendel's prediction check and has not been run in this repository.

**Coupling.** A coupling of 0.3 slows each edge by the fight with the cross-coupled stage, but holds the halves complementary. The working range was probed at schematic level with tests/coupling.test. With every cross-coupled device ten times wider (coupling 3, switches near three times the main ones) the ring stays frozen. With the cross-coupled pair starved to under 5% of the drive the ring still starts and runs, because the clamped start has a single edge whose two single-ended halves stay eight stages apart without any coupling. The lower limit therefore has to come from the injection runs, and the test is listed as a known miss.

## Ring and enable

Cells 1 to 7 take the complement output of the cell before on their true inputs, and cell 0 takes cell 7 straight. The seven twisted links and one straight link form the single twist of the ring. They also make the clamped state, outp low and outn high in every cell, consistent everywhere except at cell 0, so when `enable` rises exactly one edge leaves cell 0. Every cell is clamped, not only cell 0, so the ring restarts from the same single-edge state however long it was off and wherever the edge was when `enable` fell. This is the fix for case 1 of the second plan review.

`enable` drives the PMOS clamps directly, and an inverter in the ring (0.84/0.15 and 0.42/0.15) makes `enable_b` for the NMOS clamps.

Two benches judge the start on the extracted ring, both with `benches/ring_start.tcl`, which finds the last rise of `enable` and then asks for a tail of at least three periods in which the 16 differential crossings come in ring order, with every interval within 0.5 to 1.5 times their mean and every differential swing above half the supply. The ring must reach that tail within ten of its own periods.

- `ring_starts` (benches/ring_start.sp) starts the ring once from the clamped state, at all 35 corners.
- `ring_restarts` (benches/ring_restart.sp) stops the running ring at four phases of its period, holds `enable` low for 40 ns with the bias pulled off as the block's bias generator will do, and starts it again, at tt. This is the short-off-time case of the second plan review.

The bias comes from diode-connected devices fed by bench current sources, sized as the main starving devices, so the main stage carries the bench current.

## Layout

`layout/columns.tcl` places the kit's Magic device generators in columns, each with one PMOS over one NMOS and their gates on one vertical line, every device in its own guard ring. The PMOS row hangs from a vdd rail and the NMOS row stands on a vss rail. Terminals rise on metal2 to metal1 tracks in three channels (sources and drains above the PMOS row and below the NMOS row, gates between the rows), and nets that reach more than one channel get a metal2 riser. Tracks of nets whose spans do not overlap share one line. The starving devices sit at the outer ends of the cell and the switches near the middle, next to the pins of inp, inn, auxp, auxn, outp and outn. The generators read every W and L from the xschem netlist, so new sizes need no edit of the layout scripts.

The ring folds into two rows (cells 0 to 3 on top, 7 to 4 below), so every cell drives a neighbour and the wrap from 7 to 0 is as short as the other links. Each phase node is one metal3 wire over the PMOS row from the output pin of one cell to the input pins of the next.

## Measured

Figures at commit 7c308a0, except the restart row, which came with the next commit. The schematic figure is from `signoff sim signoff/multiplier.toml ring --schematic --corner tt --at ibias=17.5e-6`, the others from `signoff run signoff/multiplier.toml` on the extracted ring at the bench bias of 41.5 uA. The restart takes about two periods in every case because the bias has to come back from its off state, and the equal times show that the ring starts from the same clamped state whatever the phase at which it was stopped.

| figure | value |
|---|---|
| schematic ring at tt, 17.5 uA bias | 38.8 MHz, 51.2 uA |
| extracted ring at tt, 41.5 uA bias | 36.7 MHz, 84.8 uA |
| extracted ring over the 35 corners, 41.5 uA bias | 32.7 to 40.0 MHz, 69 to 102 uA |
| ring_starts over the 35 corners | 1 at every corner |
| ring_restarts at tt, stop phases 0, 0.25, 0.5 and 0.75 | 1 at every phase, in 1.92 to 1.93 periods |
| delay cell area (signoff lvs) | 1268 um2 (58.8 x 21.6 um) |
| ring area (signoff lvs) | 13487 um2 |

The current is close to what C V f predicts. With about 61 fF on each of the 16 phase nodes (31 fF of devices from the hand calculation and 30 fF of wiring), 16 x 61 fF x 1.8 V x 36.7 MHz gives 64 uA, and the rest of the 84.8 uA is the fight with the cross-coupled stages. The measured figure is therefore within the factor of two that this check can resolve.

The layout adds about 30 fF to every phase node (summed from the capacitors that `signoff extract signoff/multiplier.toml ring` writes), which is about as much as the devices present. The extracted ring therefore needs 41.5 uA where the schematic needed 17.5 uA, and draws 85 uA at tt where the plan budgeted 28 uA for the ring. The ring alone also takes two thirds of the block's 20000 um2 area row. Both figures have to come down before the multiplier can meet its current and area rows. Shorter wiring and shared guard rings in the generator, and sizes from Sendel that count the wiring, are the next steps. The bench bias sits at 41.5 uA so that the extracted ring runs near 39.375 MHz at tt.
