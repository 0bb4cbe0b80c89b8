# Lock of the multiplier across corners

The lock bench (benches/lock.sp, post script benches/lock.tcl) on the multiplier's schematic: a free-running calibration at code 3 picks the coarse code, then the block locks from enable low with the bias off, and the figures are read on the ring's 16 phases over reference cycles 41 to 56. The section below is written by benches/lock_study.tcl. Its values come from `make lock-study` (the lock bench through `signoff sim` at every place of the lock rows, 48 runs, 15 min 39 s of wall time and 118 CPU minutes on 8 cores) on the working tree that became commit ce73f73, whose netlists and benches are those of that commit; the reduction ran at that commit. The multiplier notes, section Results, discuss it.

<!-- lock study: from here -->
## Lock across corners

Made by `tclsh benches/lock_study.tcl build/lock/spec/values.csv reports/lock.md` at commit ce73f73. The values come from the lock bench on the schematic netlist, and every limit is the max of its row in signoff/multiplier.limits.toml. A value past its limit is marked (miss), and a place where the values file holds no value is written no value. The table gives the 35 corners of the limits file in its order.

| corner | trim code | trim error (%) | lock cycles (limit 40) | frequency error (ppm, limit 1000) | phase drift (ps, limit 10) | edge DNL (steps, limit 0.15) |
|---|---|---|---|---|---|---|
| tt | 5 | +3.56 | 29 | 3.1 | 0.4 | 0.024 |
| tt_cold_low | 5 | +6.15 | 23 | 0.9 | 0.2 | 0.016 |
| tt_cold_high | 4 | -5.73 | 30 | 17.0 | 4.8 | 0.024 |
| tt_room_low | 5 | +4.17 | 30 | 10.2 | 1.1 | 0.019 |
| tt_room_high | 5 | +1.81 | 29 | 4.6 | 1.4 | 0.027 |
| tt_hot_low | 6 | +6.27 | 31 | 20.1 | 2.2 | 0.024 |
| tt_hot_high | 6 | -0.77 | 32 | 49.9 | 11.0 (miss) | 0.030 |
| ss_cold_low | 5 | +4.76 | 21 | 87.7 | 16.4 (miss) | 0.084 |
| ss_cold_high | 4 | -3.65 | 29 | 19.8 | 2.0 | 0.025 |
| ss_room_low | 5 | +5.06 | 30 | 12.2 | 2.1 | 0.018 |
| ss_room_high | 5 | +6.42 | 27 | 26.2 | 4.4 | 0.023 |
| ss_hot_low | 5 | -2.81 | 37 | 197.9 | 42.1 (miss) | 0.037 |
| ss_hot_high | 6 | +6.88 | 29 | 0.8 | 1.6 | 0.025 |
| ff_cold_low | 5 | +4.91 | 24 | 4.6 | 1.0 | 0.022 |
| ff_cold_high | 5 | +3.02 | 24 | 13.2 | 2.5 | 0.029 |
| ff_room_low | 5 | +0.33 | 31 | 45.6 | 9.8 | 0.025 |
| ff_room_high | 5 | -5.10 | 33 | 34.9 | 5.7 | 0.030 |
| ff_hot_low | 6 | -2.00 | 32 | 25.0 | 2.6 | 0.029 |
| ff_hot_high | 7 | +3.30 | 29 | 21.9 | 3.9 | 0.033 |
| sf_cold_low | 5 | -1.41 | 22 | 16.6 | 3.7 | 0.071 |
| sf_cold_high | 5 | +2.30 | 24 | 0.7 | 0.3 | 0.023 |
| sf_room_low | 5 | -2.03 | 24 | 8.7 | 1.2 | 0.015 |
| sf_room_high | 5 | -2.79 | 29 | 36.0 | 7.0 | 0.024 |
| sf_hot_low | 6 | +2.31 | 31 | 22.3 | 1.3 | 0.028 |
| sf_hot_high | 6 | -4.48 | 32 | 8.3 | 0.9 | 0.028 |
| fs_cold_low | 4 | -0.59 | 28 | 1.7 | 0.3 | 0.031 |
| fs_cold_high | 4 | -1.74 | 30 | 9.7 | 1.6 | 0.027 |
| fs_room_low | 4 | -4.52 | 37 | 0.5 | 1.1 | 0.035 |
| fs_room_high | 5 | +5.23 | 30 | 1.2 | 0.7 | 0.029 |
| fs_hot_low | 5 | -3.18 | 43 (miss) | 64.3 | 10.9 (miss) | 0.052 |
| fs_hot_high | 6 | +5.88 | 32 | 8.9 | 0.9 | 0.030 |
| ss_cold_low_rc_high | 6 | +6.96 | 21 | 118.0 | 23.6 (miss) | 0.145 |
| ss_cold_low_rc_low | 4 | +3.75 | 22 | 5.0 | 1.2 | 0.016 |
| ff_hot_low_rc_high | 7 | -4.60 | 34 | 11.6 | 3.1 | 0.028 |
| ff_hot_low_rc_low | 5 | +3.40 | 32 | 30.6 | 5.8 | 0.029 |

The runs with a parameter:

| run | row | value | unit | limit |
|---|---|---|---|---|
| tt enable_phase=0.0 | lock_cycles_enable_phase | 29 | cycles | 40 |
| tt enable_phase=0.125 | lock_cycles_enable_phase | 28 | cycles | 40 |
| tt enable_phase=0.25 | lock_cycles_enable_phase | 29 | cycles | 40 |
| tt enable_phase=0.375 | lock_cycles_enable_phase | 29 | cycles | 40 |
| tt enable_phase=0.5 | lock_cycles_enable_phase | 29 | cycles | 40 |
| tt enable_phase=0.625 | lock_cycles_enable_phase | 29 | cycles | 40 |
| tt enable_phase=0.75 | lock_cycles_enable_phase | 29 | cycles | 40 |
| tt enable_phase=0.875 | lock_cycles_enable_phase | 29 | cycles | 40 |
| tt fref=38.98e6 | lock_range | 3.5 | ppm | 1000 |
| tt fref=38.98e6 | lock_range_cycles | 28 | cycles | 40 |
| tt fref=38.98e6 | lock_range_drift | 0.3 | ps | 10 |
| tt fref=39.77e6 | lock_range | 6.2 | ppm | 1000 |
| tt fref=39.77e6 | lock_range_cycles | 30 | cycles | 40 |
| tt fref=39.77e6 | lock_range_drift | 0.6 | ps | 10 |
| tt duty=0.45 | edge_dnl_duty | 0.021 | steps | 0.15 |
| tt duty=0.55 | edge_dnl_duty | 0.021 | steps | 0.15 |
| tt loop_open=1 | lock_open_dnl | 0.115 | steps | no limit |
| tt loop_open=1 | lock_open_trim_error | +3.58 | % | no limit |

The places that miss a figure, where a missing value counts as a miss:

- tt_hot_high: phase_drift 11.0 ps (limit 10 ps)
- ss_cold_low: phase_drift 16.4 ps (limit 10 ps)
- ss_hot_low: phase_drift 42.1 ps (limit 10 ps)
- fs_hot_low: lock_cycles 43 cycles (limit 40 cycles), phase_drift 10.9 ps (limit 10 ps)
- ss_cold_low_rc_high: phase_drift 23.6 ps (limit 10 ps)

At tt the supply current is 70.1 uA, and the row supply_current has a limit of 150 uA.

The reference spur is not measured, since the values file holds no value of the rows reference_spur, reference_spur_mismatch, reference_spur_duty, reference_spur_stretch.
<!-- lock study: to here -->
