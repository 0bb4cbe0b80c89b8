# Coarse trim coverage

The ring of the multiplier must reach the 39.375 MHz reference at every corner with some code of its 3-bit coarse trim, and the best code must leave an error that the tracking loop's fine range takes up. The section below is written by `make trim-study`, which runs the trim sweep (benches/trim_sweep.sp) on the multiplier's schematic at each of the 35 corners of the limits file and reduces the figures with benches/trim_study.tcl. The schematic carries no wiring, so the bench puts 8 fF on every phase node, the figure the ring's layout is held to.

<!-- trim study: from here -->
## Coarse trim across corners

Made by `tclsh benches/trim_study.tcl build/trim/values.csv build/sizes/ring.sizes reports/trim.md` at commit 96f33a8 with uncommitted changes. The ring runs free at every code of the coarse trim at 35 corners on the schematic netlist. The best code of a corner is the one whose frequency comes nearest the reference of 39.375 MHz in ratio, and its error is the free-running error that the tracking loop must take up within its planned fine range of +/-10%.

| corner | code 0 (MHz) | code 7 (MHz) | span (Sendel 2.6000) | best code | error | largest step | codes | current at best code (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 28.05 | 65.46 | 2.3336 | 2 | -5.762% | 1.1553 | 0 to 1 | 34.3 |
| tt_cold_low | 29.67 | 64.10 | 2.1604 | 2 | -2.489% | 1.1449 | 0 to 1 | 31.82 |
| tt_cold_high | 29.01 | 69.31 | 2.3890 | 2 | -2.719% | 1.1568 | 0 to 1 | 36.35 |
| tt_room_low | 28.76 | 63.30 | 2.2011 | 2 | -4.660% | 1.1473 | 0 to 1 | 32.13 |
| tt_room_high | 27.03 | 66.58 | 2.4636 | 3 | +5.813% | 1.1638 | 0 to 1 | 41.12 |
| tt_hot_low | 24.78 | 60.85 | 2.4552 | 3 | -1.144% | 1.1854 | 1 to 2 | 38.77 |
| tt_hot_high | 22.14 | 61.41 | 2.7745 | 4 | +6.193% | 1.1990 | 1 to 2 | 47.84 |
| ss_cold_low | 31.19 | 62.27 | 1.9964 | 2 | +0.598% | 1.1341 | 0 to 1 | 32.4 |
| ss_cold_high | 31.09 | 69.64 | 2.2399 | 2 | +2.655% | 1.1471 | 0 to 1 | 37.56 |
| ss_room_low | 30.56 | 61.84 | 2.0237 | 2 | -0.846% | 1.1348 | 0 to 1 | 32.71 |
| ss_room_high | 29.52 | 67.17 | 2.2752 | 2 | -1.502% | 1.1497 | 0 to 1 | 37.28 |
| ss_hot_low | 27.31 | 59.85 | 2.1919 | 3 | +3.901% | 1.1658 | 1 to 2 | 36.97 |
| ss_hot_high | 24.79 | 62.69 | 2.5283 | 3 | -0.380% | 1.1855 | 1 to 2 | 43.43 |
| ff_cold_low | 27.93 | 64.87 | 2.3228 | 3 | +6.607% | 1.1555 | 0 to 1 | 34.84 |
| ff_cold_high | 26.61 | 68.02 | 2.5560 | 3 | +5.109% | 1.1679 | 0 to 1 | 39.76 |
| ff_room_low | 26.55 | 63.57 | 2.3945 | 3 | +3.244% | 1.1610 | 0 to 1 | 35.57 |
| ff_room_high | 24.12 | 64.81 | 2.6869 | 3 | -1.887% | 1.1754 | 1 to 2 | 41.77 |
| ff_hot_low | 22.23 | 60.50 | 2.7215 | 4 | +6.940% | 1.2041 | 1 to 2 | 43.19 |
| ff_hot_high | 19.23 | 58.63 | 3.0492 | 4 | -2.902% | 1.2353 | 1 to 2 | 50.84 |
| sf_cold_low | 27.34 | 56.99 | 2.0845 | 3 | -0.475% | 1.1380 | 0 to 1 | 31.97 |
| sf_cold_high | 27.47 | 63.05 | 2.2955 | 3 | +3.346% | 1.1473 | 0 to 1 | 37.72 |
| sf_room_low | 26.88 | 57.40 | 2.1354 | 3 | -1.263% | 1.1386 | 0 to 1 | 32.57 |
| sf_room_high | 25.77 | 61.13 | 2.3721 | 3 | -1.019% | 1.1559 | 0 to 1 | 37.64 |
| sf_hot_low | 23.58 | 56.00 | 2.3749 | 4 | +3.941% | 1.1683 | 1 to 2 | 37.1 |
| sf_hot_high | 20.93 | 56.84 | 2.7156 | 4 | -0.682% | 1.1969 | 1 to 2 | 42.99 |
| fs_cold_low | 31.68 | 70.29 | 2.2186 | 2 | +5.088% | 1.1521 | 0 to 1 | 34.45 |
| fs_cold_high | 30.34 | 74.96 | 2.4707 | 2 | +2.585% | 1.1627 | 0 to 1 | 38.87 |
| fs_room_low | 30.42 | 68.45 | 2.2505 | 2 | +1.970% | 1.1538 | 0 to 1 | 34.82 |
| fs_room_high | 28.25 | 71.61 | 2.5353 | 2 | -3.165% | 1.1622 | 0 to 1 | 39.7 |
| fs_hot_low | 29.37 | 66.39 | 2.2606 | 2 | -1.941% | 1.1503 | 0 to 1 | 40.26 |
| fs_hot_high | 26.35 | 67.57 | 2.5648 | 3 | +3.389% | 1.1607 | 0 to 1 | 52.45 |
| ss_cold_low_rc_high | 27.22 | 57.61 | 2.1163 | 3 | +0.187% | 1.1417 | 0 to 1 | 32.04 |
| ss_cold_low_rc_low | 36.58 | 67.63 | 1.8489 | 1 | +4.313% | 1.1228 | 0 to 1 | 33.62 |
| ff_hot_low_rc_high | 19.12 | 53.78 | 2.8134 | 5 | +5.552% | 1.1888 | 3 to 4 | 45.12 |
| ff_hot_low_rc_low | 27.87 | 68.63 | 2.4625 | 2 | -3.517% | 1.1763 | 1 to 2 | 40.79 |

The worst error over corners is 6.940% at ff_hot_low. The largest step is 1.2353 at ff_hot_high between codes 1 and 2, against Sendel's 1.1463.

Every corner has a code within the planned fine range of +/-10%.

At tt the measured frequency of every code against Sendel's prediction (27 C, 1.8 V):

| code | measured (MHz) | Sendel (MHz) | difference |
|---|---|---|---|
| 0 | 28.05 | 25.01 | +12.188% |
| 1 | 32.41 | 28.52 | +13.630% |
| 2 | 37.11 | 32.56 | +13.974% |
| 3 | 42.34 | 37.11 | +14.096% |
| 4 | 47.65 | 41.87 | +13.807% |
| 5 | 53.49 | 47.68 | +12.188% |
| 6 | 59.45 | 54.46 | +9.159% |
| 7 | 65.46 | 61.96 | +5.661% |
<!-- trim study: to here -->
