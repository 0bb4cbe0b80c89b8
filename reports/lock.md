# Lock of the multiplier across corners

The lock bench (benches/lock.sp, post script benches/lock.tcl) on the multiplier's schematic: a free-running calibration at code 3 picks the coarse code, then the block locks from enable low with the bias off, and the figures are read on the ring's 16 phases over reference cycles 41 to 56. The section below is written by benches/lock_study.tcl from the values of a signoff run (`make lock-study` makes the same runs alone). The multiplier notes, section Results, discuss it.

<!-- lock study: from here -->
## Lock across corners

Made by `tclsh benches/lock_study.tcl VALUES reports/lock.md` at commit 3ffea5a, where VALUES is build/signoff/multiplier/spec/values.csv of `signoff run signoff/multiplier.toml` on the working tree that became that commit (56 min 24 s on 8 cores). The values come from the lock bench on the schematic netlist, and every limit is the max of its row in signoff/multiplier.limits.toml. A value past its limit is marked (miss), and a place where the values file holds no value is written no value. The table gives the 35 corners of the limits file in its order.

| corner | trim code | trim error (%) | lock cycles (limit 40) | frequency error (ppm, limit 1000) | phase drift (ps, limit 10) | edge DNL (steps, limit 0.15) |
|---|---|---|---|---|---|---|
| tt | 3 | -5.90 | 30 | 12.2 | 1.8 | 0.100 |
| tt_cold_low | 3 | -6.48 | 23 | 334.4 | 77.0 (miss) | 0.415 (miss) |
| tt_cold_high | 3 | -3.06 | 26 | 0.1 | 0.0 | 0.097 |
| tt_room_low | 3 | -5.48 | 30 | 11.0 | 1.8 | 0.097 |
| tt_room_high | 4 | +5.76 | 27 | 2.8 | 0.2 | 0.100 |
| tt_hot_low | 4 | -0.81 | 35 | 22.7 | 6.5 | 0.110 |
| tt_hot_high | 5 | +4.93 | 34 | 59.1 | 10.7 (miss) | 0.108 |
| ss_cold_low | 4 | -1.04 | 54 (miss) | 1570.6 (miss) | 383.6 (miss) | 0.693 (miss) |
| ss_cold_high | 3 | -0.80 | 26 | 5.5 | 0.3 | 0.133 |
| ss_room_low | 3 | -6.52 | 28 | 771.8 | 177.7 (miss) | 0.612 (miss) |
| ss_room_high | 3 | -2.53 | 32 | 1.1 | 0.2 | 0.113 |
| ss_hot_low | 4 | +3.77 | 35 | 20.2 | 5.2 | 0.166 (miss) |
| ss_hot_high | 4 | -0.70 | 36 | 27.6 | 6.4 | 0.115 |
| ff_cold_low | 3 | -6.52 | 25 | 6.5 | 0.9 | 0.087 |
| ff_cold_high | 4 | +4.91 | 23 | 1.6 | 0.1 | 0.099 |
| ff_room_low | 4 | +3.88 | 27 | 4.5 | 2.1 | 0.100 |
| ff_room_high | 4 | -2.21 | 30 | 0.1 | 1.1 | 0.113 |
| ff_hot_low | 5 | +6.19 | 34 | 9.8 | 1.9 | 0.104 |
| ff_hot_high | 5 | -4.18 | 34 | 8.2 | 1.8 | 0.117 |
| sf_cold_low | 5 | +6.15 | 22 | 636.3 | 150.0 (miss) | 0.757 (miss) |
| sf_cold_high | 4 | +2.29 | 22 | 4.2 | 0.2 | 0.098 |
| sf_room_low | 4 | -1.51 | 23 | 179.3 | 41.8 (miss) | 0.244 (miss) |
| sf_room_high | 4 | -1.35 | 27 | 2.7 | 1.5 | 0.107 |
| sf_hot_low | 5 | +5.65 | 30 | 1.0 | 0.8 | 0.101 |
| sf_hot_high | 5 | -1.53 | 34 | 31.6 | 7.1 | 0.114 |
| fs_cold_low | 3 | +2.60 | 29 | 0.8 | 0.5 | 0.163 (miss) |
| fs_cold_high | 3 | +2.20 | 31 | 0.4 | 0.4 | 0.107 |
| fs_room_low | 3 | +0.30 | 35 | 37.9 | 9.1 | 0.150 |
| fs_room_high | 3 | -2.46 | 31 | 50.2 | 9.1 | 0.107 |
| fs_hot_low | 3 | -2.97 | 38 | 256.4 | 52.4 (miss) | 0.162 (miss) |
| fs_hot_high | 4 | +4.15 | 35 | 76.6 | 15.9 (miss) | 0.112 |
| ss_cold_low_rc_high | 5 | +3.53 | 57 (miss) | 1353.5 (miss) | 315.1 (miss) | 0.990 (miss) |
| ss_cold_low_rc_low | 3 | -3.83 | 56 (miss) | 949.9 | 222.1 (miss) | 0.733 (miss) |
| ff_hot_low_rc_high | 6 | +3.62 | 30 | 22.7 | 4.3 | 0.107 |
| ff_hot_low_rc_low | 3 | -2.71 | 31 | 27.9 | 4.1 | 0.113 |

The runs with a parameter:

| run | row | value | unit | limit |
|---|---|---|---|---|
| tt enable_phase=0.0 | lock_cycles_enable_phase | 30 | cycles | 40 |
| tt enable_phase=0.125 | lock_cycles_enable_phase | 29 | cycles | 40 |
| tt enable_phase=0.25 | lock_cycles_enable_phase | 29 | cycles | 40 |
| tt enable_phase=0.375 | lock_cycles_enable_phase | 30 | cycles | 40 |
| tt enable_phase=0.5 | lock_cycles_enable_phase | 30 | cycles | 40 |
| tt enable_phase=0.625 | lock_cycles_enable_phase | 30 | cycles | 40 |
| tt enable_phase=0.75 | lock_cycles_enable_phase | 30 | cycles | 40 |
| tt enable_phase=0.875 | lock_cycles_enable_phase | 30 | cycles | 40 |
| tt fref=38.98e6 | lock_range | 13.1 | ppm | 1000 |
| tt fref=38.98e6 | lock_range_cycles | 30 | cycles | 40 |
| tt fref=38.98e6 | lock_range_drift | 1.8 | ps | 10 |
| tt fref=39.77e6 | lock_range | 4.5 | ppm | 1000 |
| tt fref=39.77e6 | lock_range_cycles | 28 | cycles | 40 |
| tt fref=39.77e6 | lock_range_drift | 1.6 | ps | 10 |
| tt duty=0.45 | edge_dnl_duty | 0.100 | steps | 0.15 |
| tt duty=0.55 | edge_dnl_duty | 0.118 | steps | 0.15 |
| tt loop_open=1 | lock_open_dnl | 0.842 | steps | no limit |
| tt loop_open=1 | lock_open_trim_error | -5.89 | % | no limit |

The places that miss a figure, where a missing value counts as a miss:

- tt_cold_low: phase_drift 77.0 ps (limit 10 ps), edge_dnl 0.415 steps (limit 0.15 steps)
- tt_hot_high: phase_drift 10.7 ps (limit 10 ps)
- ss_cold_low: lock_cycles 54 cycles (limit 40 cycles), frequency_error 1570.6 ppm (limit 1000 ppm), phase_drift 383.6 ps (limit 10 ps), edge_dnl 0.693 steps (limit 0.15 steps)
- ss_room_low: phase_drift 177.7 ps (limit 10 ps), edge_dnl 0.612 steps (limit 0.15 steps)
- ss_hot_low: edge_dnl 0.166 steps (limit 0.15 steps)
- sf_cold_low: phase_drift 150.0 ps (limit 10 ps), edge_dnl 0.757 steps (limit 0.15 steps)
- sf_room_low: phase_drift 41.8 ps (limit 10 ps), edge_dnl 0.244 steps (limit 0.15 steps)
- fs_cold_low: edge_dnl 0.163 steps (limit 0.15 steps)
- fs_hot_low: phase_drift 52.4 ps (limit 10 ps), edge_dnl 0.162 steps (limit 0.15 steps)
- fs_hot_high: phase_drift 15.9 ps (limit 10 ps)
- ss_cold_low_rc_high: lock_cycles 57 cycles (limit 40 cycles), frequency_error 1353.5 ppm (limit 1000 ppm), phase_drift 315.1 ps (limit 10 ps), edge_dnl 0.990 steps (limit 0.15 steps)
- ss_cold_low_rc_low: lock_cycles 56 cycles (limit 40 cycles), phase_drift 222.1 ps (limit 10 ps), edge_dnl 0.733 steps (limit 0.15 steps)

At tt the supply current is 64.5 uA, and the row supply_current has a limit of 150 uA.

The reference spur is not measured, since the values file holds no value of the rows reference_spur, reference_spur_mismatch, reference_spur_duty, reference_spur_stretch.
<!-- lock study: to here -->
