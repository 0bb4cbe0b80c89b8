# CI budget

The plan's budget allows at most 35 s of CPU for a 57-reference-cycle lock run, 60 s at the very most in CI, and a whole CI run of 60 minutes on 2 cores. This report holds the measured times of the latest landing, with the Sendel tables and the sizing step.

## CI run of this landing

Measured on a clean clone of commit 2b534bc (the Sendel sizing landing) with an empty HOME and the run held to two cores:

```
git clone <main> ci && cd ci && HOME=$(mktemp -d) taskset -c 0,1 bash -c 'time bash .ci/run'
```

It ended with `203 passed, 0 failed` and `SIGNOFF OPEN`, in 13 min 50 s of wall time and 22 min 45 s of user CPU. The stage times come from the file times of the run and from the signoff output.

| stage | wall time on 2 cores |
|---|---|
| Sendel tables (`make tables`), 32 ngspice runs | 115 s |
| sizes, netlists and layouts | 3 s |
| tests before the prediction check (coupling runs, Sendel's second simulation, measurement, sizing and write-back tests) | about 40 s |
| prediction check (`make check-prediction`), three schematic runs | 43 s |
| remaining tests | about 30 s |
| signoff drc, lvs and pex of both cells | 10 s (6, 2 and 2 s) |
| signoff spec: ring bench at 35 corners and 40 mismatch samples, restart bench at 4 stop phases, wiring sum | 454 s |
| signoff faults: the prediction check on a clean and on a faulted copy | 142 s |
| total | 13 min 50 s |

The landing before this one (commit 53cc4fe, the Sendel tables) took 9 min 28 s. The prediction check and its planted fault add about three minutes. The check runs three transients where the plan counted 15, within its line of 5 CPU minutes, and the fault runs the check twice more inside signoff. `sendel size` itself takes about 2 s. The ring bench took as long as before (452 s), though the sized ring runs at 44 MHz instead of 39 MHz.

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
