# Lock of the multiplier across corners

The lock bench (benches/lock.sp, post script benches/lock.tcl) on the multiplier's schematic: a free-running calibration at code 3 picks the coarse code, then the block locks from enable low with the bias off, and the figures are read on the ring's 16 phases over reference cycles 41 to 56. The section below is written by benches/lock_study.tcl from the values of a signoff run (`make lock-study` makes the same runs alone). The multiplier notes, section Results, discuss it.

<!-- lock study: from here -->
## Lock across corners

Made by `tclsh benches/lock_study.tcl VALUES reports/lock.md` at commit 901056c, where VALUES is build/signoff/multiplier/spec/values.csv of `signoff run signoff/multiplier.toml` on the tree of that commit. The values come from the lock bench on the schematic netlist, and every limit is the max of its row in signoff/multiplier.limits.toml. A value past its limit is marked (miss), and a place where the values file holds no value is written no value. The table gives the 35 corners of the limits file in its order.

| corner | trim code | trim error (%) | lock cycles (limit 40) | frequency error (ppm, limit 1000) | phase drift (ps, limit 10) | edge DNL (steps, limit 0.15) |
|---|---|---|---|---|---|---|
| tt | 3 | -6.22 | 46 (miss) | 224.9 | 52.1 (miss) | 0.102 |
| tt_cold_low | 4 | +4.99 | 47 (miss) | 50.1 | 11.3 (miss) | 0.203 (miss) |
| tt_cold_high | 3 | -3.14 | 36 | 122.2 | 24.0 (miss) | 0.096 |
| tt_room_low | 3 | -6.58 | 39 | 78.7 | 14.6 (miss) | 0.128 |
| tt_room_high | 4 | +5.52 | 57 (miss) | 471.3 | 120.2 (miss) | 0.169 (miss) |
| tt_hot_low | 4 | -1.27 | 56 (miss) | 547.7 | 73.8 (miss) | 0.169 (miss) |
| tt_hot_high | 5 | +4.47 | 54 (miss) | 689.3 | 174.3 (miss) | 0.156 (miss) |
| ss_cold_low | 4 | -0.30 | 42 (miss) | 487.2 | 113.2 (miss) | 0.739 (miss) |
| ss_cold_high | 3 | -2.25 | 33 | 54.1 | 11.1 (miss) | 0.153 (miss) |
| ss_room_low | 4 | +3.09 | 29 | 45.5 | 9.5 | 0.186 (miss) |
| ss_room_high | 3 | -3.24 | 42 (miss) | 184.1 | 64.9 (miss) | 0.147 |
| ss_hot_low | 4 | +1.13 | 57 (miss) | 748.1 | 128.1 (miss) | 0.253 (miss) |
| ss_hot_high | 4 | -1.15 | 46 (miss) | 185.5 | 62.0 (miss) | 0.174 (miss) |
| ff_cold_low | 4 | +6.88 | 54 (miss) | 62.7 | 2.0 | 0.169 (miss) |
| ff_cold_high | 4 | +4.79 | 57 (miss) | 25.3 | 49.4 (miss) | 0.136 |
| ff_room_low | 4 | +3.58 | 57 (miss) | 385.0 | 72.1 (miss) | 0.177 (miss) |
| ff_room_high | 4 | -2.38 | 48 (miss) | 164.3 | 61.1 (miss) | 0.115 |
| ff_hot_low | 5 | +5.90 | 57 (miss) | 395.4 | 77.4 (miss) | 0.139 |
| ff_hot_high | 5 | -4.24 | 55 (miss) | 485.8 | 103.3 (miss) | 0.118 |
| sf_cold_low | 5 | +6.02 | 19 | 111.9 | 24.0 (miss) | 0.948 (miss) |
| sf_cold_high | 4 | +2.20 | 39 | 63.3 | 9.6 | 0.113 |
| sf_room_low | 4 | -1.72 | 27 | 116.7 | 26.4 (miss) | 0.394 (miss) |
| sf_room_high | 4 | -1.51 | 50 (miss) | 361.9 | 92.5 (miss) | 0.109 |
| sf_hot_low | 5 | +5.14 | 51 (miss) | 573.4 | 119.1 (miss) | 0.181 (miss) |
| sf_hot_high | 5 | -1.97 | 52 (miss) | 91.5 | 1.3 | 0.131 |
| fs_cold_low | 3 | -6.38 | 57 (miss) | 278.1 | 85.0 (miss) | 0.214 (miss) |
| fs_cold_high | 3 | -0.59 | 55 (miss) | 57.8 | 55.1 (miss) | 0.158 (miss) |
| fs_room_low | 4 | +6.60 | 39 | 408.8 | 93.1 (miss) | 0.171 (miss) |
| fs_room_high | 3 | -3.52 | 57 (miss) | 334.9 | 50.6 (miss) | 0.128 |
| fs_hot_low | 3 | -6.55 | 53 (miss) | 110.0 | 0.7 | 0.134 |
| fs_hot_high | 4 | +4.50 | 55 (miss) | 35.4 | 61.4 (miss) | 0.155 (miss) |
| ss_cold_low_rc_high | 5 | +2.27 | 43 (miss) | 577.1 | 136.6 (miss) | 0.699 (miss) |
| ss_cold_low_rc_low | 3 | -1.02 | 44 (miss) | 706.0 | 154.2 (miss) | 0.934 (miss) |
| ff_hot_low_rc_high | 6 | +3.60 | 48 (miss) | 511.1 | 54.2 (miss) | 0.153 (miss) |
| ff_hot_low_rc_low | 3 | -2.91 | 57 (miss) | 285.5 | 38.0 (miss) | 0.114 |

The runs with a parameter:

| run | row | value | unit | limit |
|---|---|---|---|---|
| tt enable_phase=0.0 | lock_cycles_enable_phase | 46 (miss) | cycles | 40 |
| tt enable_phase=0.125 | lock_cycles_enable_phase | 45 (miss) | cycles | 40 |
| tt enable_phase=0.25 | lock_cycles_enable_phase | 43 (miss) | cycles | 40 |
| tt enable_phase=0.375 | lock_cycles_enable_phase | 44 (miss) | cycles | 40 |
| tt enable_phase=0.5 | lock_cycles_enable_phase | 44 (miss) | cycles | 40 |
| tt enable_phase=0.625 | lock_cycles_enable_phase | 43 (miss) | cycles | 40 |
| tt enable_phase=0.75 | lock_cycles_enable_phase | 43 (miss) | cycles | 40 |
| tt enable_phase=0.875 | lock_cycles_enable_phase | 45 (miss) | cycles | 40 |
| tt fref=38.98e6 | lock_range | 95.0 | ppm | 1000 |
| tt fref=38.98e6 | lock_range_cycles | 47 (miss) | cycles | 40 |
| tt fref=38.98e6 | lock_range_drift | 27.0 (miss) | ps | 10 |
| tt fref=39.77e6 | lock_range | 277.6 | ppm | 1000 |
| tt fref=39.77e6 | lock_range_cycles | 57 (miss) | cycles | 40 |
| tt fref=39.77e6 | lock_range_drift | 50.1 (miss) | ps | 10 |
| tt duty=0.45 | edge_dnl_duty | 0.100 | steps | 0.15 |
| tt duty=0.55 | edge_dnl_duty | 0.123 | steps | 0.15 |
| tt loop_open=1 | lock_open_dnl | 0.838 | steps | no limit |
| tt loop_open=1 | lock_open_trim_error | -5.98 | % | no limit |

The places that miss a figure, where a missing value counts as a miss:

- tt: lock_cycles 46 cycles (limit 40 cycles), phase_drift 52.1 ps (limit 10 ps)
- tt_cold_low: lock_cycles 47 cycles (limit 40 cycles), phase_drift 11.3 ps (limit 10 ps), edge_dnl 0.203 steps (limit 0.15 steps)
- tt_cold_high: phase_drift 24.0 ps (limit 10 ps)
- tt_room_low: phase_drift 14.6 ps (limit 10 ps)
- tt_room_high: lock_cycles 57 cycles (limit 40 cycles), phase_drift 120.2 ps (limit 10 ps), edge_dnl 0.169 steps (limit 0.15 steps)
- tt_hot_low: lock_cycles 56 cycles (limit 40 cycles), phase_drift 73.8 ps (limit 10 ps), edge_dnl 0.169 steps (limit 0.15 steps)
- tt_hot_high: lock_cycles 54 cycles (limit 40 cycles), phase_drift 174.3 ps (limit 10 ps), edge_dnl 0.156 steps (limit 0.15 steps)
- ss_cold_low: lock_cycles 42 cycles (limit 40 cycles), phase_drift 113.2 ps (limit 10 ps), edge_dnl 0.739 steps (limit 0.15 steps)
- ss_cold_high: phase_drift 11.1 ps (limit 10 ps), edge_dnl 0.153 steps (limit 0.15 steps)
- ss_room_low: edge_dnl 0.186 steps (limit 0.15 steps)
- ss_room_high: lock_cycles 42 cycles (limit 40 cycles), phase_drift 64.9 ps (limit 10 ps)
- ss_hot_low: lock_cycles 57 cycles (limit 40 cycles), phase_drift 128.1 ps (limit 10 ps), edge_dnl 0.253 steps (limit 0.15 steps)
- ss_hot_high: lock_cycles 46 cycles (limit 40 cycles), phase_drift 62.0 ps (limit 10 ps), edge_dnl 0.174 steps (limit 0.15 steps)
- ff_cold_low: lock_cycles 54 cycles (limit 40 cycles), edge_dnl 0.169 steps (limit 0.15 steps)
- ff_cold_high: lock_cycles 57 cycles (limit 40 cycles), phase_drift 49.4 ps (limit 10 ps)
- ff_room_low: lock_cycles 57 cycles (limit 40 cycles), phase_drift 72.1 ps (limit 10 ps), edge_dnl 0.177 steps (limit 0.15 steps)
- ff_room_high: lock_cycles 48 cycles (limit 40 cycles), phase_drift 61.1 ps (limit 10 ps)
- ff_hot_low: lock_cycles 57 cycles (limit 40 cycles), phase_drift 77.4 ps (limit 10 ps)
- ff_hot_high: lock_cycles 55 cycles (limit 40 cycles), phase_drift 103.3 ps (limit 10 ps)
- sf_cold_low: phase_drift 24.0 ps (limit 10 ps), edge_dnl 0.948 steps (limit 0.15 steps)
- sf_room_low: phase_drift 26.4 ps (limit 10 ps), edge_dnl 0.394 steps (limit 0.15 steps)
- sf_room_high: lock_cycles 50 cycles (limit 40 cycles), phase_drift 92.5 ps (limit 10 ps)
- sf_hot_low: lock_cycles 51 cycles (limit 40 cycles), phase_drift 119.1 ps (limit 10 ps), edge_dnl 0.181 steps (limit 0.15 steps)
- sf_hot_high: lock_cycles 52 cycles (limit 40 cycles)
- fs_cold_low: lock_cycles 57 cycles (limit 40 cycles), phase_drift 85.0 ps (limit 10 ps), edge_dnl 0.214 steps (limit 0.15 steps)
- fs_cold_high: lock_cycles 55 cycles (limit 40 cycles), phase_drift 55.1 ps (limit 10 ps), edge_dnl 0.158 steps (limit 0.15 steps)
- fs_room_low: phase_drift 93.1 ps (limit 10 ps), edge_dnl 0.171 steps (limit 0.15 steps)
- fs_room_high: lock_cycles 57 cycles (limit 40 cycles), phase_drift 50.6 ps (limit 10 ps)
- fs_hot_low: lock_cycles 53 cycles (limit 40 cycles)
- fs_hot_high: lock_cycles 55 cycles (limit 40 cycles), phase_drift 61.4 ps (limit 10 ps), edge_dnl 0.155 steps (limit 0.15 steps)
- ss_cold_low_rc_high: lock_cycles 43 cycles (limit 40 cycles), phase_drift 136.6 ps (limit 10 ps), edge_dnl 0.699 steps (limit 0.15 steps)
- ss_cold_low_rc_low: lock_cycles 44 cycles (limit 40 cycles), phase_drift 154.2 ps (limit 10 ps), edge_dnl 0.934 steps (limit 0.15 steps)
- ff_hot_low_rc_high: lock_cycles 48 cycles (limit 40 cycles), phase_drift 54.2 ps (limit 10 ps), edge_dnl 0.153 steps (limit 0.15 steps)
- ff_hot_low_rc_low: lock_cycles 57 cycles (limit 40 cycles), phase_drift 38.0 ps (limit 10 ps)
- tt enable_phase=0.0: lock_cycles_enable_phase 46 cycles (limit 40 cycles)
- tt enable_phase=0.125: lock_cycles_enable_phase 45 cycles (limit 40 cycles)
- tt enable_phase=0.25: lock_cycles_enable_phase 43 cycles (limit 40 cycles)
- tt enable_phase=0.375: lock_cycles_enable_phase 44 cycles (limit 40 cycles)
- tt enable_phase=0.5: lock_cycles_enable_phase 44 cycles (limit 40 cycles)
- tt enable_phase=0.625: lock_cycles_enable_phase 43 cycles (limit 40 cycles)
- tt enable_phase=0.75: lock_cycles_enable_phase 43 cycles (limit 40 cycles)
- tt enable_phase=0.875: lock_cycles_enable_phase 45 cycles (limit 40 cycles)
- tt fref=38.98e6: lock_range_cycles 47 cycles (limit 40 cycles), lock_range_drift 27.0 ps (limit 10 ps)
- tt fref=39.77e6: lock_range_cycles 57 cycles (limit 40 cycles), lock_range_drift 50.1 ps (limit 10 ps)

At tt the supply current is 60.1 uA, and the row supply_current has a limit of 150 uA.

The reference spur is not measured, since the values file holds no value of the rows reference_spur, reference_spur_mismatch, reference_spur_duty, reference_spur_stretch.
<!-- lock study: to here -->
