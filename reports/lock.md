# Lock of the multiplier across corners

The lock bench (benches/lock.sp, post script benches/lock.tcl) on the multiplier's schematic: a free-running calibration at code 3 picks the coarse code, then the block locks from enable low with the bias off, and the figures are read on the ring's 16 phases over reference cycles 41 to 56. The section below is written by benches/lock_study.tcl. Its values come from `make lock-study` (the lock bench through `signoff sim` at every place of the lock rows, 48 runs, 32 min 14 s of wall time and 249 CPU minutes on 8 cores, with only a bias start-up run of a few seconds beside it) on the tree of fe5ce3e with the lock deck of commit 3602500: the calibration measured from 0.6 us to 0.85 us, the lock run ended by the enable phase, the code chosen for 39.375 MHz. Against the values file of the signoff run in the CI run of fe5ce3e, every lock figure (lock cycles, frequency error, drift, edge DNL and supply current at every place) is the same to the last digit and every code is the same; the trim errors moved by up to 0.34 of a percent (ff, 125 C, 1.89 V), and the open-loop run's measured code error from -2.08% to -2.10%. Signoff sim exits with 1 while the spur rows give no value, so the reduction ran on its own with the command below, which the Makefile now runs after such an exit. The multiplier notes, section Results, discuss it.

<!-- lock study: from here -->
## Lock across corners

Made by `tclsh benches/lock_study.tcl build/lock/spec/values.csv reports/lock.md` at commit fe5ce3e with uncommitted changes. The values come from the lock bench on the schematic netlist, and every limit is the max of its row in signoff/multiplier.limits.toml. A value past its limit is marked (miss), and a place where the values file holds no value is written no value. The table gives the 35 corners of the limits file in its order.

| corner | trim code | trim error (%) | lock cycles (limit 40) | frequency error (ppm, limit 1000) | phase drift (ps, limit 10) | edge DNL (steps, limit 0.15) |
|---|---|---|---|---|---|---|
| tt | 4 | -2.06 | 21 | 0.5 | 0.0 | 0.025 |
| tt_cold_low | 4 | -1.44 | 24 | 0.6 | 0.1 | 0.018 |
| tt_cold_high | 4 | +2.26 | 25 | 0.6 | 0.1 | 0.028 |
| tt_room_low | 4 | -2.55 | 24 | 0.4 | 0.2 | 0.021 |
| tt_room_high | 4 | -2.58 | 18 | 0.2 | 0.0 | 0.029 |
| tt_hot_low | 5 | +3.77 | 18 | 5.0 | 1.1 | 0.025 |
| tt_hot_high | 5 | -1.15 | 23 | 2.1 | 0.4 | 0.032 |
| ss_cold_low | 4 | -2.43 | 25 | 0.8 | 0.0 | 0.017 |
| ss_cold_high | 4 | +3.91 | 29 | 4.4 | 0.0 | 0.024 |
| ss_room_low | 4 | -2.35 | 26 | 0.4 | 0.4 | 0.015 |
| ss_room_high | 4 | +0.59 | 19 | 1.2 | 0.1 | 0.025 |
| ss_hot_low | 5 | +6.34 | 22 | 2.4 | 0.3 | 0.020 |
| ss_hot_high | 5 | +4.42 | 27 | 2.9 | 0.2 | 0.027 |
| ff_cold_low | 4 | -2.30 | 20 | 0.1 | 0.1 | 0.031 |
| ff_cold_high | 4 | -1.64 | 21 | 1.0 | 0.2 | 0.031 |
| ff_room_low | 4 | -5.02 | 24 | 0.1 | 0.0 | 0.030 |
| ff_room_high | 5 | +5.72 | 28 | 1.7 | 1.1 | 0.033 |
| ff_hot_low | 5 | -0.05 | 21 | 1.7 | 0.1 | 0.031 |
| ff_hot_high | 6 | +6.64 | 32 | 2.7 | 0.8 | 0.036 |
| sf_cold_low | 5 | +5.09 | 26 | 1.4 | 0.4 | 0.016 |
| sf_cold_high | 4 | -3.21 | 22 | 0.3 | 0.0 | 0.026 |
| sf_room_low | 5 | +4.41 | 24 | 0.3 | 0.2 | 0.027 |
| sf_room_high | 5 | +5.85 | 24 | 1.8 | 0.2 | 0.028 |
| sf_hot_low | 5 | -2.82 | 26 | 2.7 | 0.4 | 0.023 |
| sf_hot_high | 6 | +6.84 | 30 | 0.9 | 1.1 | 0.031 |
| fs_cold_low | 4 | +5.64 | 22 | 1.1 | 0.1 | 0.023 |
| fs_cold_high | 4 | +6.67 | 25 | 2.1 | 0.1 | 0.030 |
| fs_room_low | 4 | +3.42 | 26 | 2.7 | 0.5 | 0.024 |
| fs_room_high | 4 | +1.94 | 27 | 4.4 | 0.5 | 0.030 |
| fs_hot_low | 4 | +1.92 | 24 | 5.7 | 1.1 | 0.026 |
| fs_hot_high | 4 | -2.62 | 19 | 1.5 | 0.1 | 0.032 |
| ss_cold_low_rc_high | 5 | -0.31 | 24 | 0.2 | 0.0 | 0.017 |
| ss_cold_low_rc_low | 3 | -3.13 | 25 | 1.4 | 0.6 | 0.018 |
| ff_hot_low_rc_high | 6 | -0.58 | 26 | 1.3 | 0.4 | 0.031 |
| ff_hot_low_rc_low | 4 | +3.07 | 26 | 3.3 | 0.3 | 0.031 |

The runs with a parameter:

| run | row | value | unit | limit |
|---|---|---|---|---|
| tt enable_phase=0.0 | lock_cycles_enable_phase | 21 | cycles | 40 |
| tt enable_phase=0.125 | lock_cycles_enable_phase | 21 | cycles | 40 |
| tt enable_phase=0.25 | lock_cycles_enable_phase | 21 | cycles | 40 |
| tt enable_phase=0.375 | lock_cycles_enable_phase | 20 | cycles | 40 |
| tt enable_phase=0.5 | lock_cycles_enable_phase | 22 | cycles | 40 |
| tt enable_phase=0.625 | lock_cycles_enable_phase | 22 | cycles | 40 |
| tt enable_phase=0.75 | lock_cycles_enable_phase | 21 | cycles | 40 |
| tt enable_phase=0.875 | lock_cycles_enable_phase | 21 | cycles | 40 |
| tt fref=38.98e6 | lock_range | 0.0 | ppm | 1000 |
| tt fref=38.98e6 | lock_range_cycles | 20 | cycles | 40 |
| tt fref=38.98e6 | lock_range_drift | 0.0 | ps | 10 |
| tt fref=39.77e6 | lock_range | 0.6 | ppm | 1000 |
| tt fref=39.77e6 | lock_range_cycles | 23 | cycles | 40 |
| tt fref=39.77e6 | lock_range_drift | 0.0 | ps | 10 |
| tt duty=0.45 | edge_dnl_duty | 0.023 | steps | 0.15 |
| tt duty=0.55 | edge_dnl_duty | 0.022 | steps | 0.15 |
| tt loop_open=1 | lock_open_dnl | 0.309 | steps | no limit |
| tt loop_open=1 | lock_open_trim_error | -2.06 | % | no limit |

The places that miss a figure, where a missing value counts as a miss:

- none

At tt the supply current is 72.5 uA, and the row supply_current has a limit of 150 uA.

The reference spur is not measured, since the values file holds no value of the rows reference_spur, reference_spur_mismatch, reference_spur_duty, reference_spur_stretch.
<!-- lock study: to here -->
