# Sendel tables

The tables are the characterisation layer of Sendel. They hold the two core devices of the kit, nfet_01v8 and pfet_01v8, at every process corner and temperature, so that the sizing step can read current density, gm/ID and capacitances instead of simulating. A separate Monte Carlo of single devices gives the kit's mismatch.

## Sweeps

`sendel tables` (or `make tables`) writes one table per device, corner and temperature under build/tables, 30 in all. Each comes from one ngspice run of the kit's combined library (`sky130.lib.spice`, sections tt, ss, ff, sf and fs) at -40, 27 and 125 C, with one thread, in its own run folder under build/tables/run. The runs go side by side on the machine's cores (`-jobs` sets the count).

Each run holds six devices of 1 um width and one finger, at lengths of 0.15, 0.3, 0.5, 1, 2 and 4 um, on one gate and one drain. VGS is swept from 0 to 1.8 V in 10 mV steps at VDS = 0.9 V, with source and body at ground. The pfet is swept with negative gate and drain voltages, so every voltage, current and threshold of the pfet is written as a magnitude. Drain and source are 0.29 um long, as the kit's xschem symbols draw them, with their perimeters given, so the junctions of the tables match a contacted device.

| column | unit | taken from the operating point as |
|---|---|---|
| l_um | um | drawn length |
| vgs_v | V | gate-source voltage |
| id_w | uA/um | drain current over width |
| gm_id | 1/V | gm over drain current |
| gds_id | 1/V | gds over drain current |
| cgg_w | fF/um | intrinsic cgg plus the gate overlaps cgso, cgdo and cgbo, over width |
| cdd_w | fF/um | intrinsic cdd plus the drain overlap cgdo and the drain junction capbd, over width |
| vth_v | V | the model's threshold at the bias |

The model reports its overlap capacitances apart from the intrinsic ones, and at L = 0.15 um the overlaps are nearly 40% of the gate's capacitance, so they are added. The first line of every table says what generated it (device, library, section, temperature, width and VDS).

Look-ups are linear in VGS along a sweep and linear in 1/L between two tabulated lengths, since current density goes nearly as 1/L. A length or VGS outside the table is an error, never an extrapolation.

## Corners

The corner reduction reads one quantity at one bias from the tables of every corner and temperature and names the slowest and fastest. For a current the lowest value is the slow corner, and for a threshold or a capacitance the highest. gds_id has no slow end of its own, so the caller must give one.

Note that in this kit the section named fs holds the slow NMOS and the fast PMOS, and sf the fast NMOS and the slow PMOS (the fs parameters raise the nfet's threshold by 27 mV and cut its mobility by 5%). The tables show it plainly. At L = 1.75 um, 27 C, the nfet carries 2.54 uA/um at fs and 4.55 uA/um at sf for VGS = 0.8 V, and the pfet 1.74 uA/um at fs and 0.84 uA/um at sf for VGS = 1.2 V. Over all 15 tables the nfet current at that bias runs from 1.81 uA/um (fs, -40 C) to 5.36 uA/um (sf, 125 C), and the pfet current at 1.2 V from 0.28 uA/um (sf, -40 C) to 3.04 uA/um (fs, 125 C). These come from `bin/sendel corners nfet_01v8 id_w 1.75 0.8` and `bin/sendel corners pfet_01v8 id_w 1.75 1.2` on the tables of commit 0b81928.

## Second simulation

tests/sendel_tables.test runs each device at L = 1 um, tt, 27 C once more, apart from the tables, and compares. ID/W is the drain source's current at an operating point, gm/ID a central difference of it over +/-5 mV, Cgg/W the gate's AC current at 1 MHz and Cdd/W the drain's. On the tables that `make tables` built from commit 0b81928:

| device, VGS | quantity | direct run | table |
|---|---|---|---|
| nfet_01v8, 0.8 V | id_w | 5.283 | 5.283 |
| | gm_id | 8.857 | 8.896 |
| | cgg_w | 5.778 | 5.795 |
| | cdd_w | 0.7216 | 0.7215 |
| pfet_01v8, 1.2 V | id_w | 2.412 | 2.412 |
| | gm_id | 7.178 | 7.218 |
| | cgg_w | 5.366 | 5.388 |
| | cdd_w | 0.5125 | 0.5124 |

The test allows 2% on the current, 3% on gm/ID, 5% on Cgg and 10% on Cdd. A table read for the wrong device, a factor of two or a missing overlap term fails it. The tables' gm/ID is 0.5% above the difference quotient of the terminal current. The cause of that small offset was not looked into.

## Mismatch

The kit draws a random threshold shift for every device instance in its tt_mm section, so one operating point of many instances is a Monte Carlo. Each device type runs at three sizes (0.84/0.3, the switch, 0.84/1.75, the starving device, and 4/4), 300 instances a size, with the seed fixed as an option of the deck (`.options seed=20`). A seed given by `set rndseed` in a .spiceinit file did not fix the draws, since two runs with it gave different devices. Every device sits at |VGS| = 1.2 V and |VDS| = 0.9 V.

The threshold is the model's own. The current factor of a sample follows from its current and threshold against the mean device, dbeta/beta = dI/I + gm/ID dVth. build/tables/mismatch.tsv holds the sigma of one device at each size, and build/tables/pelgrom.tsv the least-squares Pelgrom fit through the origin, with the ratio of sigmas between each pair of sizes against the ratio that 1/sqrt(W L) predicts.

The figures below are those of mismatch.tsv as `make tables` wrote it from commit 0b81928 (the same seed gives the same figures on every run).

| device | W/L (um) | sigma Vth, Monte Carlo | sigma Vth, kit formula | sigma beta |
|---|---|---|---|---|
| nfet_01v8 | 0.84/0.3 | 12.04 mV | 12.37 mV | 0.14% |
| | 0.84/1.75 | 3.66 mV | 3.71 mV | 0.08% |
| | 4/4 | 0.90 mV | 0.87 mV | 0.03% |
| pfet_01v8 | 0.84/0.3 | 11.38 mV | 11.67 mV | 0.22% |
| | 0.84/1.75 | 4.77 mV | 4.83 mV | 0.07% |
| | 4/4 | 1.51 mV | 1.46 mV | 0.03% |

The kit formula is the hand calculation. The pfet's threshold sigma is 5.856 mV um over sqrt(W L). The nfet's is 3.356 mV um over sqrt(W L), multiplied by (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999), which is 1.85 at 0.84/0.3. Every size lands within 4% of it, about the sampling error of 300 samples, and tests/sendel_tables.test holds every row within 10%.

The pfet follows Pelgrom's law (fitted 5.73 mV um, measured ratios 2.39, 3.15 and 7.53 against 2.41, 3.30 and 7.97). The nfet does not, because of the size factors. Its fit of 5.78 mV um is pulled up by the small switch, and the switch's sigma is 13.4 times the 4/4 device's, where 1/sqrt(W L) predicts 8.0. Sizing must therefore use the kit formula for the nfet, not the fitted coefficient.

The kit varies the threshold only (its mobility term is commented out), so the current factor's sigma is a residual of the decomposition, at most 0.22%, and its fitted coefficients (0.07 and 0.11 % um) carry no size law. The current mismatch of a starving device is then gm/ID times its threshold sigma.

## Run time

On two cores (`taskset -c 0,1 bash -c 'time make tables'`, sources of commit 0b81928) the 32 runs took 122 s of wall time and 3 min 49 s of CPU (3 min 41 s user). A table run costs about 6 s, nearly all of it loading the library, and the two Monte Carlo runs 26 s (nfet) and 37 s (pfet), so they start first. The plan's line for the tables is 5 CPU minutes.
