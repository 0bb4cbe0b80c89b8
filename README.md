# Sendel

Sendel sizes current-starved delay lines on the SKY130 1.8 V devices (nfet_01v8 and pfet_01v8). It is proved on two blocks that share one delay cell: an edge-combining injection-locked frequency multiplier that turns a 39.375 MHz reference into the 315 MHz carrier of an OOK transmitter, and, for the next release, a ring-oscillator temperature and process sensor.

This release holds the shared delay cell and the eight-cell ring, each drawn in xschem and laid out by Magic Tcl generators, with a start-up bench judged after extraction, and the Sendel program. Sendel builds per-corner device tables and the kit's mismatch from ngspice, sizes the delay cell and the coarse trim of the ring's bias for a plan (`plans/ring.tcl`), writes the sizes into the schematics through xschem and checks its prediction against ngspice on the ring. The multiplier's schematic holds the ring, its bias generator with the 3-bit coarse trim, the reference stage, the injection crossbar with its replica cell, a link on every other ring link that carries the crossbar's gates, nine squaring stages and the tracking loop (doc/notes/multiplier.md); its combiner and output buffer are not drawn yet, nor is its layout, and the sensor is not built yet. Every row they owe stands in signoff/pending.

## On a fresh machine

```
make        # every netlist, layout, Sendel table and the sizes, built from source under build/
make test   # unit tests, design tests, the prediction check and the whole sign-off run; the last line is "N passed, N failed"
```

The project needs these tools on the PATH: `signoff`, ngspice, xschem, magic, netgen, klayout and tclsh with tcllib (csv, cmdline and tcltest). `PDK_ROOT` must point at an open_pdks tree with sky130A. `.ci/run` installs the Debian packages that are missing and stops with a clear message when a tool is still absent. It also stops at once on a machine that gives it fewer than 6 cores (`.ci/cores`), since the sign-off run's 48 lock runs would then run into CI's 120-minute stop (reports/ci_budget.md).

To resize the delay cell and the trim after a change of the plan or the tables: `make sizes`, then `bin/sendel apply build/sizes/ring.sizes`, which writes the schematics (xschem/delay_cell.sch and xschem/bias.sch) and their netlists; `make` rebuilds the layouts from the netlists. A test fails while a committed schematic differs from what `sendel size` gives.

## Sign-off

`signoff run signoff/multiplier.toml` judges what make has built: DRC and LVS of both cells, extraction, the specification rows over the 35 corners, the lock files and the planted faults. The multiplier is not laid out, so its lock rows run on its schematic with the lock bench at every corner and stay open, its trim sweep, bias start-up and fine-range bench run there as stretch rows, and tests/bias_start.test holds the bias start-up to every corner. `make test` starts the sign-off run (tests/signoff.test) first and runs the test files before it in name order beside it, and those after it, among them tests/signoff_lock.test, which reads its results, once it has ended. Only a last line of SIGNOFF PASS means signed off. While rows of the specification are not met, the run ends in SIGNOFF OPEN and every open item is listed, with its reason, in signoff/pending. CI accepts OPEN or PASS and fails on FAIL or ERROR.

`signoff/multiplier.limits.toml` and `signoff/sensor.limits.toml` are the locked specification and are never edited.

## Layout of the repository

| folder | holds |
|---|---|
| `sendel/` | the Sendel Tcl package (tables, table reader, corner reduction, plan reader, sizing, xschem write-back, prediction check) |
| `plans/` | the plans Sendel sizes for |
| `bin/` | the `sendel` command |
| `xschem/` | schematics and symbols of the delay cell, the ring, the bias with its coarse trim, and the multiplier |
| `layout/` | Magic Tcl generators that read the sizes from the netlists |
| `benches/` | signoff decks and their measurement scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/notes/` | engineering notes, among them the delay cell's hand calculation |
| `reports/` | measured figures with the command that made them; `make check-prediction` rewrites its section of reports/prediction.md, `make trim-study` its section of reports/trim.md and `make lock-study` its section of reports/lock.md |
| `tests/` | tcltest files, `faults/` patches applied to copies, `misses` for known misses |

## Other targets

| target | does |
|---|---|
| `make netlists` | xschem netlists under build/netlists |
| `make layouts` | GDS of both cells under build/layout |
| `make tables` | Sendel's 30 device tables and the mismatch tables under build/tables |
| `make sizes` | `sendel size plans/ring.tcl`: build/sizes/ring.sizes and the report build/sizes/ring.md |
| `make check-prediction` | the ring schematic at tt, ss and ff against Sendel's prediction, within 15% |
| `make trim-study` | the trim sweep on the multiplier's schematic at the 35 corners, reduced into reports/trim.md (about 35 minutes on 8 cores, not run in CI) |
| `make lock-study` | the lock bench on the multiplier's schematic at every place of the lock rows, reduced into reports/lock.md (the same runs as the lock rows of the signoff run) |
| `make signoff` | the sign-off run alone |
| `make unit` | the measurement, table reader, sizing, trim study, lock measurement, lock study and write-back tests alone, in seconds |
| `make time-ring` | one 57-reference-cycle transient of the extracted ring, for the CI budget |
| `make clean` | removes build/ |
