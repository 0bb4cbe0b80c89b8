# CI budget

The plan's budget line is 45 minutes of CI on 8 cores, with the 2-core figure given beside it; CI itself stops a run at 120 minutes and must end within 60. This report holds the measured times of the latest landing, the restructuring of the CI run that design review R14 asks for above 45 minutes, and keeps the figures of the landings before it.

## The CI run restructured (design review R14)

### Where the time went

The CI run of commit fe5ce3e, on a clean clone with an empty HOME on all 8 cores of the machine that this landing was made on (`git clone <main> ci && cd ci && HOME=$(mktemp -d) bash -c 'time bash .ci/run'`, nothing else running), ended with `345 passed, 0 failed` and `SIGNOFF OPEN` in 46 min 33 s of wall time and 304 min 55 s of user CPU, past the plan's 45-minute line. Commit eacde2d, with the same benches, had taken 23 min 42 s on the machine of the landing before (below). Its stages, from the file times of the run and the signoff output:

| stage | wall time |
|---|---|
| build (tables, netlists, sizes, layouts) | about 1 min |
| test files before tests/signoff.test, one after another | 2 min 19 s |
| signoff drc, lvs and pex | 14 s |
| signoff spec | 2433 s (40 min 33 s) |
| signoff faults (the prediction check on a clean and on a faulted copy, one after the other) | 158 s |

The spec group's runs, from the times of each run's folder (a run's wall time with up to eight side by side):

| bench | runs | wall time a run, mean | sum |
|---|---|---|---|
| lock (47 runs of the limits file's rows and the open-loop run) | 48 | 304 s | 14605 s |
| ring (ring_starts at 35 corners, 40 mismatch samples) | 75 | 17 s | 1290 s |
| fine range | 20 | 55 s | 1110 s |
| trim sweep | 8 | 78 s | 627 s |
| bias start-up | 70 | 2 s | 136 s |
| ring restart | 4 | 21 s | 84 s |

signoff starts the runs in the order of the rows, the limits file's first. The open-loop run belongs to a row of the project's own at the end of signoff/multiplier.toml, so it started 36 minutes into the group, after every other run had started, and ran alone for its last 3 min 42 s while the other seven cores stood idle.

### What this landing changes

- Rows in the order of their runs' length (signoff/multiplier.toml, ORDER OF THE ROWS): the lock bench's open-loop run right after the limits file's lock rows, then the trim sweep, the fine range bench, the ring's rows and the bias start-up, so that the short runs fill the cores at the end.
- The lock deck's calibration measures three periods from 0.6 us and ends at 0.85 us instead of 0.8 and 1.05 us, since this bias settles within 0.4 us of `enable` (multiplier notes, Lock bench, with the check at the 35 corners that every code stays the same).
- The lock run ends half a period after the reference edge that closes cycle 57, at 1.496 us at phase 0 and 1.521 us at the other phases, instead of 1.56 us.
- tests/all.tcl starts the sign-off run first and runs the test files before it in name order beside it (2 min 19 s that ran alone before), and those after it, which read its results, once it has ended.

No row, corner, run or step is dropped: every lock run still counts lock from enable over 57 reference cycles at 50 ps, and the lock figures of the lock study are the same as before to the last digit (reports/lock.md).

The lock deck's saving, from the tt run folders of the CI run of fe5ce3e and of the lock study of this deck, run side by side with `ngspice -b` and `rusage all` after the lock transient, beside the tt run of commit 0be492a and nothing else:

| run | CPU in all | lock analysis | time points of the lock analysis |
|---|---|---|---|
| tt, the deck of fe5ce3e | 333.7 s | 257.2 s | 31953 |
| tt, this landing's deck | 321.8 s | 259.3 s | 30631 |

A run costs 3.6% less: the calibration 18% less (76.5 s against 62.5 s), the lock analysis 4% fewer time points, within the spread of two runs side by side.

### The CI run of this landing

The CI run of commit 3602500 (same command, all 8 cores, nothing else running) ended with `345 passed, 0 failed` and `SIGNOFF OPEN` in 50 min 42 s of wall time and 370 min 6 s of user CPU, with 2743 s in the spec group and 235 s in the faults. That is still past the plan's 45-minute line, so the restructuring of design review R14 is not finished.

The machine ran slower during this run than during the CI run of fe5ce3e. The benches that this landing leaves as they were took 34% more in all (4354 s of run time against 3247 s: ring 24 s a run against 17 s, trim sweep 106 s against 78 s, fine range 70 s against 55 s, bias start-up 3 s against 2 s, ring restart 30 s against 21 s), and the faults, which run the same prediction check, 235 s against 158 s. The lock runs took 21% more (368 s a run against 304 s, 17682 s in all). Scaled down by 1.34, the run would have taken about 38 minutes at the speed of the fe5ce3e run, against 46 min 33 s; the scaling rests on the unchanged benches only and is an estimate, not a run. In the spec group the open-loop run now ran among the lock runs (it ended 1 s before the last of them), and the other benches' runs followed in the 7 min 5 s after it. The test files before tests/signoff.test ran beside the sign-off run: their last scratch folder was made 3 min 42 s after it started. On 2 cores the 370 CPU minutes would take about 3 hours, past CI's 120-minute stop, where .ci/cores stops the run at once.

What R14 still leaves: the device levers of the plan (the multiplier holds 522 MOS devices without its combiner and output buffer, against about 410 for the whole block in the plan), and short runs from a pre-charged loop capacitor for the mismatch and fixed-trim rows once their benches exist. Neither is done in this landing.

### How fast this machine is

This machine's speed moved within the landing. The tt lock run of fe5ce3e took 221 s of CPU (173.7 s of lock analysis) early in the landing, beside only the last step of the CI run of fe5ce3e (its faults, on one core), 333.7 s beside two other runs about 95 minutes later, and 330.7 s alone right after the CI run of 3602500, 1.50 times its first figure. The tt run of commit 0be492a, the deck whose times on the two earlier machines are known, took 284.9 s beside the same two runs, against 244 s alone on the slower machine of the landings before and 113 s on the faster one (below). So at that hour this machine was the slowest measured so far, about 1.17 times the slower machine, and the plan's line applies to its own CI run.

## The landing before: rebuilt bias branches

That landing (eacde2d) rebuilt the bias's vbp branch, fine segment and boost (multiplier notes, Starving bias branches, Boost and Tracking loop). The bias grew from 48 to 56 MOS devices, so the multiplier's schematic holds 522 MOS devices, 2 resistors and a MIM capacitor, 8 more than the landing before it. Its lock deck's calibration transient ran to 1.05 us instead of 0.95 us, so that three periods of the slowest middle code fit (ff, 125 C, 1.71 V with passives high gave no value before).

| run | CPU | how measured |
|---|---|---|
| lock bench at tt, that landing | 282.8 s, of which 59.9 s of calibration and 218.4 s of lock analysis (31953 time points, 110714 iterations) | `ngspice -b` on a copy of the tt run folder of `make lock-study` on that landing's working tree, with `rusage all` after each transient, run beside the folder of the landing before it while the lock study and the fine range bench shared the machine |
| lock bench at tt, the landing before it | 275.9 s, of which 55.2 s of calibration and 217.8 s of lock analysis (31953 time points, 110201 iterations) | the same, beside it |
| fine range bench, 20 places | 15 min 9 s of user CPU, 4 min 36 s of wall time | `time signoff sim signoff/multiplier.toml fine_range --out build/fine`, beside the lock study |

Both lock runs were made on a loaded machine, so their absolute times are about twice those of an idle one (the run of the landing before it took 127.7 s alone, below); their ratio is what that landing changed. A lock run costs 2.5% more, nearly all of it in the longer calibration; the eight added bias devices cost 0.3% of the lock analysis. On the figures of the landing before it (about 57 minutes on 8 cores of the slower machine, projected from the CI run of commit 2a7d7d7 below) the CI run therefore projects to about 58 minutes on 8 cores of the slower machine by that count and about 3 hours on 2 cores, past the plan's 45-minute line and past CI's 120-minute stop on 2 cores.

The CI run of commit eacde2d on that landing's machine (`git clone <main> ci && cd ci && HOME=$(mktemp -d) bash -c 'time bash .ci/run'`, all 8 cores, nothing else running) ended with `345 passed, 0 failed` and `SIGNOFF OPEN` in 23 min 42 s of wall time and 149 min 43 s of user CPU. Scaled by the factor of 2.16 between the two machines' tt lock runs (113 s on it against 244 s on the slower one, below), that is about 51 minutes on 8 cores of the slower machine, past the 45-minute line.

The restructuring that design review R14 asks for above 45 minutes was only partly done in that landing. .ci/run stops with the figure when the machine has fewer than 6 cores (.ci/cores, tested in tests/ci_cores.test), so a 2-core machine fails at once with a plain reason instead of at CI's time limit. The lock runs were not shortened: of the 48 runs of the lock rows, 45 count lock cycles from enable (35 corners, eight enable phases and two lock-range references), so only the two duty runs and the open-loop run could start from a charged loop capacitor, about 6% of the lock study. The device count is the other lever, and that landing added to it.

### The landing before: links that balance the ring

That landing gave every link of the ring the injection crossbar's gates and rebuilt the pump (multiplier notes, Injection and Tracking loop). The multiplier's schematic now holds 514 MOS devices, 2 resistors and a MIM capacitor, 58 devices more than the landing before: 56 in the seven links, 2 in the reference stage, 2 in the pump's up mirror, and 2 fewer in the run logic. The signoff run gains the fine range bench (benches/fine_range.sp, 20 runs of the bias and the extracted ring, 2.5 us at 200 ps) and a third transient in the open-loop lock run.

| run | CPU (user) | how measured |
|---|---|---|
| lock bench at tt, that landing | 127.7 s, of which 102.2 s of lock analysis (31953 time points, 110201 iterations) | `ngspice -b` on a copy of the tt run folder of the CI run below, with `rusage all` after the lock transient; the landing before's tt folder ran beside it |
| lock bench at tt, the landing before it | 112.8 s, of which 90.2 s of lock analysis (31953 time points, 109466 iterations) | the same, beside it |
| fine range bench at tt | 34 s | `time signoff sim signoff/multiplier.toml fine_range --corner tt`, alone |

So a lock run costs 13% more, as its device count does. Eight lock runs side by side cost more than one alone: in the CI run below each took about 2.5 minutes of wall time, eight at a time.

The CI run of commit f0b7eaf on this machine (`git clone <main> ci && cd ci && HOME=$(mktemp -d) bash -c 'time bash .ci/run'`, all 8 cores, nothing else running) ended with `334 passed, 0 failed` and `SIGNOFF OPEN` (drc, lvs, pex and faults pass; spec open only on pending rows) in 26 min 59 s of wall time and 168 min 28 s of user CPU, with 1334 s in the spec group and 110 s in the faults. Its fine range bench held each setting for 1.3 us (3.9 us a run, about 48 s of wall time eight at a time); the bench now holds the later two for 0.6 us. This machine is not the one of the landings before: the landing before's tt lock run took 113 s of CPU here against 244 s there (4 min 4 s alone). Scaled by that ratio, the CI run would take about 363 CPU minutes there, and at the landing before's 6.4 CPU minutes a minute of wall time, about 57 minutes on 8 cores, past the plan's 45-minute line and close to CI's 60, and about 3 hours on 2 cores, past the 120-minute stop. The CI run of commit 2a7d7d7, with the shorter fine range bench (same command, all 8 cores, nothing else running), ended the same way, `334 passed, 0 failed` and `SIGNOFF OPEN`, in 28 min 12 s of wall time and 177 min 6 s of user CPU, with 1424 s in the spec group and 120 s in the faults. The restructuring that the plan asks for above 45 minutes (short runs from a charged loop capacitor for the rows that do not count lock from enable, the step each row needs, the core check in .ci/run) is the work of design review R14 and is not done here.

### Two landings before: rebuilt tracking loop

That landing rebuilt the tracking loop and moved the lock transient from 100 ps to 50 ps, because its loop read 12 ps of drift at 100 ps against 1.6 ps at 50 ps at tt (multiplier notes, Tracking loop). Its lock bench ran on the multiplier's schematic, then 456 MOS devices, 2 resistors and a MIM capacitor, with 18 wiring capacitors of the bench: a calibration transient of 0.95 us at 200 ps and a lock transient of 1.56 us at 50 ps. In the signoff run below, with eight runs side by side, a run took 7 min 14 s of wall time (1 min 35 s of calibration and 5 min 39 s of lock), against about 6 minutes at 100 ps for the landing before. The signoff run holds 48 of them (35 corners, eight enable phases at tt, two lock-range references, two duty cycles and the open-loop run), six rounds of eight on 8 cores.

The signoff run itself (`time signoff run signoff/multiplier.toml`, on the working tree that became commit 3ffea5a) took 56 min 24 s of wall time and 364 min 33 s of user CPU and ended SIGNOFF OPEN, with 3083 s in the spec group and 299 s in the faults; a scratch simulation of about 5 CPU minutes shared the machine during it. Against the landing before (49 min 11 s and 301 min 27 s for the same command) that is 21% more CPU. The CI run of commit 6c60ce2 (`git clone <main> ci && cd ci && HOME=$(mktemp -d) bash -c 'time bash .ci/run'`, all 8 cores, nothing else running) ended with `329 passed, 0 failed` and `SIGNOFF OPEN` but took 63 min 23 s of wall time and 412 min 39 s of user CPU, past CI's 60 minutes. A lock run alone took 4 min 4 s, but eight side by side took 7 min 14 s each: ngspice kept every node of the block at every time point, and eight runs shared the memory bandwidth. The deck now saves only the vectors its control script reads (benches/lock.sp, SAVED VECTORS). Eight copies of the tt run side by side then took 4 min 54 s to 5 min 17 s each, and one alone 3 min 51 s, with the same figures to the last digit (`ngspice -b` on a copy of the tt run folder of the signoff run, with and without the `.save` lines). The CI run of commit 0be492a, which carries that change (same command, all 8 cores, nothing else running), ended with `329 passed, 0 failed` and `SIGNOFF OPEN` in 45 min 19 s of wall time and 289 min 3 s of user CPU, 19 s past the plan's 45-minute line and 18 minutes less than the run before it. Projected on 2 cores from the user CPU it would take about 2 hours 25 minutes, past CI's 120-minute stop; no run was held to 2 cores. The restructuring that the plan asks for above 45 minutes (short runs from a charged loop capacitor for the rows that do not count lock from enable, the step each row needs, the core check) is the work of design review R14 and R15 and is not done here.

### Three landings before: injection and first tracking loop

The lock bench (benches/lock.sp) runs on the multiplier's schematic, 446 MOS devices and 2 resistors with 18 wiring capacitors of the bench: a calibration transient of 0.95 us at 200 ps and a lock transient of 1.56 us at 100 ps. In the signoff run of the working tree of that landing (`signoff run signoff/multiplier.toml`, all 8 cores, with other simulations sharing the machine for part of it) a run took about 6 minutes of wall time with eight runs side by side, so about 6 CPU minutes. The signoff run holds 49 of them: 35 corners, eight enable phases at tt, two lock-range references, two duty cycles, the open-loop run and the tt run again under each of its rows' names where signoff keeps them apart. That is about 290 CPU minutes, 37 minutes on 8 cores and about 2 hours 25 minutes on 2, on top of the landing before (57 CPU minutes).

The signoff run itself (`time signoff run signoff/multiplier.toml`, on the working tree that became that landing) took 49 min 11 s of wall time and 301 min 27 s of user CPU and ended SIGNOFF OPEN, with 2688 s in the spec group and 261 s in the faults. Other simulations of ours shared the cores during about its first quarter. With the 4 to 5 minutes of build and tests before it, a CI run comes to about 50 to 55 minutes on 8 cores, past the plan's line of 45 minutes and inside CI's 60, and to about 3 hours on 2 cores, past the 120-minute stop. The CI run of that landing, on a clean clone of commit 14300a6 with an empty HOME on all 8 cores (`git clone <main> ci && cd ci && HOME=$(mktemp -d) bash -c 'time bash .ci/run'`), ended with `329 passed, 0 failed` and `SIGNOFF OPEN` in 47 min 27 s of wall time and 284 min 40 s of user CPU, 2 min 27 s past the plan's 45-minute line. In it the signoff run took about 43 minutes (faults 241 s). Projected on 2 cores from the user CPU it would take about 2 hours 25 minutes, past CI's 120-minute stop; no run was held to 2 cores for that landing.

The lock transient runs at 100 ps, not at the 50 ps that the plan gives the drift and interval rows, because a run at 50 ps took 7.3 minutes of wall time at tt and the 49 runs would have taken the CI run to about an hour on 8 cores. No step check against a run four times finer is made yet.

## CI run of the bias and coarse trim landing

Measured on a clean clone of commit bcc0121 (the bias and coarse trim landing) with an empty HOME, on all 8 cores of the machine:

```
git clone <main> ci && cd ci && HOME=$(mktemp -d) bash -c 'time bash .ci/run'
```

It ended with `253 passed, 0 failed` and `SIGNOFF OPEN`, in 13 min 45 s of wall time and 57 min 26 s of user CPU. The stage times come from the file times of the run and from the signoff output.

| stage | wall time on 8 cores |
|---|---|
| Sendel tables, sizes, netlists and layouts | 1 min 32 s |
| tests before the signoff run (among them the prediction check and tests/bias_start.test) | about 2 min 30 s |
| signoff drc, lvs and pex of the delay cell and the ring | 8 s |
| signoff spec: the ring's rows as before, the trim sweep at tt (8 runs) and the bias start-up at 35 corners from enable and from the supply (70 runs) | 322 s |
| signoff faults: the prediction check on a clean and on a faulted copy | 252 s |
| total | 13 min 45 s |

Projected on 2 cores from the user CPU, the run takes about 30 minutes, inside the 60 minutes. A run of commit 60b358e held to two cores (`taskset -c 0,1`) also ended with `253 passed, 0 failed` and `SIGNOFF OPEN`, with 52 min 46 s of user CPU, but another CI run shared its two cores for its first 36 minutes, so its wall time of 48 min 26 s is not used here. The landing adds these runs to CI:

| bench | runs in CI | netlist and devices | CPU a run |
|---|---|---|---|
| trim sweep (benches/trim_sweep.sp), 1.3 us at 200 ps | 8, at tt | multiplier schematic: ring 226, bias 41 MOS and 2 resistors, 16 wiring capacitors of the bench | about 54 s |
| bias start-up (benches/bias_start.sp), 3 us at 1 ns | 70 in signoff and 70 more in tests/bias_start.test, and 1 on the patched copy | bias schematic alone with the ring's gate load as two capacitors | about 2 s |

So the trim sweep adds about 7 CPU minutes and the bias start-up about 5. The coverage study (`make trim-study`, 280 trim sweep runs) is not part of CI. It took 29 min 26 s on 8 cores and 202 CPU minutes (reports/trim.md).

The landing before this one (commit 2b534bc, the Sendel sizing) took 13 min 50 s held to two cores, with 22 min 45 s of user CPU.

## Timing of one run

`make time-ring` extracts the ring (`signoff extract`), runs benches/ring_timing.sp with `.option acct` and `rusage all`, and times one ring bench run with `signoff sim ... --samples 0`. Both figures below were taken this way at commit 179fae6 with the KLU solver and one ngspice thread, held to one core (`taskset -c 5 make time-ring`) of a machine that other jobs shared.

| run | simulated time | time points | CPU time |
|---|---|---|---|
| extracted ring, 57 reference cycles (1468 ns at a 100 ps step) | 1468 ns | 14694 | 33.8 s of analysis, 42.1 s in all |
| one ring bench run (430 ns), extracted, tt | 430 ns | 4314 | 16.5 s in all, with the model load and the measurement |

The extracted ring has 226 transistors and about 600 capacitors. The first extracted ring needed 54 s of analysis for the same 57 cycles (62 s in all), with 907 capacitors and the default solver. KLU alone saved 10 to 20% of the analysis on the new ring, with the same edges (delay cell notes, Benches); the same 1468 ns run took 43.0 s of analysis with the default solver and 38.0 s with KLU when both ran side by side.

## Sendel tables

`make tables` runs 32 ngspice processes, one thread each and side by side on the available cores: 30 DC sweeps and two single-device Monte Carlo runs. On a clean build held to two cores (`rm -rf build/tables && taskset -c 0,1 bash -c 'time make tables'`, on the sources of commit 0b81928), it took 122 s of wall time and 3 min 49 s of CPU (3 min 41 s user, 9 s system), against the plan's line of 5 CPU minutes for the tables. In the CI run above the same target took 120 s. A sweep costs about 6 s, nearly all of it loading the library. The Monte Carlo runs cost 26 s (nfet) and 37 s (pfet) of CPU, each with 900 device instances, and start first so that they do not finish last.

## What this means for the lock bench

A 57-cycle run of the ring alone now costs 42 s, against 35 s for the whole lock run in the plan. The block adds the reference stage, the tracking loop, eight squaring stages, the combiner and the output buffer, about twice the ring's devices again, and its fast edges will need smaller steps than the ring's slow ramps. At the ring's cost per device a lock run would take about 90 to 120 s, so the lock bench must still be restructured before it enters CI, as the plan requires above 60 s a run. The levers left are a shorter run that starts from a settled state, and a larger step where the four-times-finer check allows it. At a 200 ps step the ring's frequency moves by 760 ppm against a 25 ps run, which leaves little room under the 1000 ppm row, so the step is the weaker lever for the frequency rows.
