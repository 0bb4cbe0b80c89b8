# CI budget

The plan's budget assumed a 57-reference-cycle lock run near 35 s and a CI run of 47 minutes on 2 cores. This report holds the measured times of the first landing, which has the delay cell and the ring only.

## CI run of this landing

Measured on a clean clone of commit f5b65cd with an empty HOME and the run held to two cores:

```
git clone <main> ci && cd ci && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run
```

It ended with `29 passed, 0 failed` and `SIGNOFF OPEN`, in 7 min 42 s of wall time and 838 s of user CPU. The stage times come from the file times of the run and from the signoff output.

| stage | wall time on 2 cores |
|---|---|
| netlists and layouts (`make all`) | 3 s |
| measurement tests (tests/ring_start.test) | a few seconds |
| coupling tests, three schematic ring runs in a row | about 40 s |
| signoff drc, lvs and pex of both cells | 21 s (12, 5 and 4 s) |
| signoff spec: ring bench at 35 corners, restart bench at 4 stop phases | 406 s |
| total | 7 min 42 s |

An earlier run of commit 7c308a0, without the restart bench and while other jobs shared the machine, took 10 min 22 s for 21 tests.

## Timing of one run

`make time-ring` extracts the ring (`signoff extract`), runs benches/ring_timing.sp with `.option acct` and `rusage all`, and times one ring bench run with `signoff sim`. Both figures below were taken this way at commit 7c308a0 with one ngspice thread, each run held to one otherwise idle core of this machine (`taskset -c N`). A first pass of the same transient, while other runs shared the machine, took 129 s.

| run | simulated time | time points | CPU time |
|---|---|---|---|
| extracted ring, 57 reference cycles (1468 ns at a 100 ps step) | 1468 ns | 14698 | 54 s of analysis, 62 s in all |
| one ring bench run (430 ns), extracted, tt | 430 ns | about 4300 | 26 s in all, with the model load and the measurement |

The extracted ring has 226 transistors and 907 capacitors.

## What this means for the lock bench

A 57-cycle run of the ring alone takes 62 s, four times the 15 s that the plan left for it. The block will hold about three times as many devices, so a 57-cycle lock run of the extracted multiplier will cost about 3 minutes of CPU, five times the plan's 35 s. The plan's lock rows (35 corners, 8 enable phases, 2 lock-range and 2 duty references, 47 runs) would then take about 2.4 CPU-hours, or 70 minutes on 2 cores, more than the whole 60-minute CI. The fixed-trim stretch row and the 40 mismatch samples come on top.

So the benches must be restructured before the lock bench is written, as the plan requires above 45 s a run. The levers we see are a shorter run that reaches the measured window from a settled state, a larger step where the measures allow it (checked once against a finer run), and fewer devices in the delay cell. None of these is decided here, and the corner set of the specification stays as it is.
