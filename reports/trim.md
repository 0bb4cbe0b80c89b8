# Coarse trim coverage

The ring of the multiplier must reach the 39.375 MHz reference at every corner with some code of its 3-bit coarse trim, and the best code must leave an error that the tracking loop's fine range takes up. The section below is written by `make trim-study`, which runs the trim sweep (benches/trim_sweep.sp) on the multiplier's schematic at each of the 35 corners of the limits file and reduces the figures with benches/trim_study.tcl. The schematic carries no wiring, so the bench puts 8 fF on every phase node, the figure the ring's layout is held to.

<!-- trim study: from here -->
## Coarse trim across corners

Made by `tclsh benches/trim_study.tcl build/trim/values.csv build/sizes/ring.sizes reports/trim.md` at commit 237f909. The ring runs free at every code of the coarse trim at 35 corners on the schematic netlist. The best code of a corner is the one whose frequency comes nearest the reference of 39.375 MHz in ratio, and its error is the free-running error that the tracking loop must take up within its planned fine range of +/-10%.

| corner | code 0 (MHz) | code 7 (MHz) | span (Sendel 2.6000) | best code | error | largest step | codes | current at best code (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 28.07 | 65.47 | 2.3326 | 2 | -5.762% | 1.1551 | 0 to 1 | 34.01 |
| tt_cold_low | 29.67 | 64.11 | 2.1604 | 2 | -2.485% | 1.1450 | 0 to 1 | 31.73 |
| tt_cold_high | 29.01 | 69.31 | 2.3890 | 2 | -2.723% | 1.1565 | 0 to 1 | 36.26 |
| tt_room_low | 28.76 | 63.30 | 2.2014 | 2 | -4.666% | 1.1472 | 0 to 1 | 31.96 |
| tt_room_high | 27.08 | 66.58 | 2.4583 | 3 | +5.843% | 1.1627 | 0 to 1 | 40.45 |
| tt_hot_low | 25.03 | 60.85 | 2.4309 | 3 | -0.993% | 1.1768 | 1 to 2 | 35.07 |
| tt_hot_high | 22.58 | 61.43 | 2.7208 | 4 | +6.460% | 1.1863 | 1 to 2 | 44.19 |
| ss_cold_low | 31.19 | 62.28 | 1.9967 | 2 | +0.604% | 1.1340 | 0 to 1 | 32.32 |
| ss_cold_high | 31.09 | 69.65 | 2.2403 | 2 | +2.651% | 1.1471 | 0 to 1 | 37.47 |
| ss_room_low | 30.56 | 61.85 | 2.0239 | 2 | -0.866% | 1.1345 | 0 to 1 | 32.61 |
| ss_room_high | 29.51 | 67.17 | 2.2760 | 2 | -1.515% | 1.1495 | 0 to 1 | 37.1 |
| ss_hot_low | 27.32 | 59.85 | 2.1908 | 3 | +3.874% | 1.1653 | 1 to 2 | 35.58 |
| ss_hot_high | 24.98 | 62.69 | 2.5096 | 3 | -0.208% | 1.1808 | 1 to 2 | 39.78 |
| ff_cold_low | 27.93 | 64.88 | 2.3232 | 3 | +6.608% | 1.1555 | 0 to 1 | 34.76 |
| ff_cold_high | 26.64 | 68.02 | 2.5532 | 3 | +5.124% | 1.1676 | 0 to 1 | 39.56 |
| ff_room_low | 26.59 | 63.57 | 2.3907 | 3 | +3.266% | 1.1609 | 0 to 1 | 34.92 |
| ff_room_high | 24.41 | 64.82 | 2.6552 | 3 | -1.673% | 1.1715 | 0 to 1 | 39.07 |
| ff_hot_low | 23.24 | 60.53 | 2.6049 | 3 | -7.325% | 1.1681 | 1 to 2 | 34.52 |
| ff_hot_high | 20.65 | 58.76 | 2.8453 | 4 | -1.836% | 1.1751 | 1 to 2 | 43.2 |
| sf_cold_low | 27.34 | 56.99 | 2.0846 | 3 | -0.477% | 1.1381 | 0 to 1 | 31.89 |
| sf_cold_high | 27.47 | 63.05 | 2.2953 | 3 | +3.346% | 1.1474 | 0 to 1 | 37.64 |
| sf_room_low | 26.88 | 57.41 | 2.1355 | 3 | -1.261% | 1.1386 | 0 to 1 | 32.47 |
| sf_room_high | 25.81 | 61.13 | 2.3682 | 3 | -0.995% | 1.1556 | 0 to 1 | 37.39 |
| sf_hot_low | 23.74 | 56.01 | 2.3590 | 4 | +3.981% | 1.1627 | 1 to 2 | 36.45 |
| sf_hot_high | 21.37 | 56.85 | 2.6603 | 4 | -0.497% | 1.1801 | 1 to 2 | 40.79 |
| fs_cold_low | 31.69 | 70.28 | 2.2179 | 2 | +5.095% | 1.1520 | 0 to 1 | 34.36 |
| fs_cold_high | 30.33 | 74.96 | 2.4713 | 2 | +2.581% | 1.1626 | 0 to 1 | 38.75 |
| fs_room_low | 30.40 | 68.45 | 2.2518 | 2 | +1.962% | 1.1537 | 0 to 1 | 34.5 |
| fs_room_high | 28.28 | 71.61 | 2.5321 | 2 | -3.153% | 1.1620 | 0 to 1 | 38.35 |
| fs_hot_low | 29.57 | 66.39 | 2.2452 | 2 | -1.805% | 1.1498 | 0 to 1 | 35.92 |
| fs_hot_high | 26.87 | 67.59 | 2.5151 | 3 | +4.154% | 1.1593 | 0 to 1 | 44.04 |
| ss_cold_low_rc_high | 27.23 | 57.61 | 2.1159 | 3 | +0.195% | 1.1416 | 0 to 1 | 31.97 |
| ss_cold_low_rc_low | 36.58 | 67.64 | 1.8490 | 1 | +4.320% | 1.1229 | 0 to 1 | 33.54 |
| ff_hot_low_rc_high | 19.91 | 53.85 | 2.7042 | 5 | +6.299% | 1.1677 | 3 to 4 | 39.02 |
| ff_hot_low_rc_low | 28.51 | 68.64 | 2.4075 | 2 | -2.861% | 1.1585 | 1 to 2 | 36.08 |

The worst error over corners is 7.325% at ff_hot_low. The largest step is 1.1863 at tt_hot_high between codes 1 and 2, against Sendel's 1.1463.

Every corner has a code within the planned fine range of +/-10%.

At tt the measured frequency of every code against Sendel's prediction (27 C, 1.8 V):

| code | measured (MHz) | Sendel (MHz) | difference |
|---|---|---|---|
| 0 | 28.07 | 25.01 | +12.239% |
| 1 | 32.42 | 28.52 | +13.656% |
| 2 | 37.11 | 32.56 | +13.975% |
| 3 | 42.34 | 37.11 | +14.098% |
| 4 | 47.65 | 41.87 | +13.806% |
| 5 | 53.49 | 47.68 | +12.187% |
| 6 | 59.45 | 54.46 | +9.161% |
| 7 | 65.47 | 61.96 | +5.662% |
<!-- trim study: to here -->

## Reading the study

The sweep ran with `make trim-study` on commit b07576c, whose netlists and benches are those of the section above (commit 237f909 only changed the README). It took 29 min 26 s on 8 cores and 202 CPU minutes, about 43 s of CPU for each of the 280 runs.

- Every corner has a code within the planned fine range of +/-10%, the four passive crossings among them. The worst free-running error is 7.3% (ff_hot_low, code 3).
- Half the largest step is 9.3% (tt_hot_high, codes 1 to 2), so the planned fine range also exceeds half of every step at every corner, as the tracking loop needs, but with little to spare. The steps from the lower codes grow with temperature. Bit 1 corrects for the shift of the core's VGS as sized at tt, 27 C, where that shift is smaller than when hot, and the ring's frequency rises faster than its current at low currents.
- The best codes run from 1 (ss_cold_low_rc_low) to 5 (ff_hot_low_rc_high), so the 2.6:1 range keeps about one code of margin at the bottom and two at the top. The span from code 0 to code 7 is 1.85 to 2.85 against the 2.6 of the currents, because the ring's frequency is not proportional to its current.
- Sendel predicts the frequencies at tt 5.7 to 14.1% below the schematic. Its spread of the ring at a fixed current (1.133:1, slowest at ss, 125 C) also disagrees with the schematic ring at 9.35 uA and 8 fF a node, which spreads 1.23:1 from ss, -40 C to ff, 125 C, both at 1.71 V. So Sendel's predicted range does not yet describe the coverage, and the coverage rests on this sweep.
- The schematic carries 8 fF on each phase node to ground, and the extracted ring runs about 9% faster at the same bias (delay cell notes). On the layout the best codes should therefore move down by about half a code, inside the margin above.

The bench steps at 200 ps. At tt, code 2, it read 37.107 MHz against 37.197 MHz at 50 ps and 37.164 MHz at 25 ps, 0.15% below the finest run, with the supply current within 0.06%. That is small against steps of 14%.
