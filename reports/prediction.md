# Sendel's prediction against ngspice

Sendel's figures for the ring come from `bin/sendel size plans/ring.tcl` (build/sizes/ring.md) and are compared with ngspice in two ways. The section between the check's marks is written by `make check-prediction` on every run, in CI too, and names the commit it ran on. The Monte Carlo comparison below it was run once.

<!-- sendel check: from here -->
## Ring schematic against the prediction

Made by `make check-prediction` at commit ca32e4f. The ring's schematic netlist runs in ngspice at each corner at 27 C and 1.8 V, with vbn at 0.9964 V and vbp at 0.5322 V as the sizes give them, and 8 fF from every phase node to vss for the wiring. The frequency is taken over 8 periods of p0 after the first 8, the current is the mean supply current over the same time. The limit is 15.0%.

| corner | frequency predicted (MHz) | simulated (MHz) | error | current predicted (uA) | simulated (uA) | error |
|---|---|---|---|---|---|---|
| tt | 39.462 | 40.467 | -2.5% | 29.18 | 29.94 | -2.5% |
| ss | 34.470 | 34.796 | -0.9% | 25.10 | 25.38 | -1.1% |
| ff | 45.048 | 46.674 | -3.5% | 33.70 | 35.07 | -3.9% |

The check passes.
<!-- sendel check: to here -->

## Edge spread against a Monte Carlo

The Monte Carlo is signoff's ring bench on the extracted ring at tt, with the kit's mismatch and fixed seeds, biased at the main starving current of the sizes (9.35 uA) through copies of the main starving devices:

```
signoff sim signoff/multiplier.toml ring --corner tt --samples 40
tclsh benches/interval_study.tcl build/signoff/multiplier.sim.ring/spec/ring
```

It ran on the sources of the commit that adds this section, with the tables and sizes that its `make` builds.

| figure at tt | Sendel | Monte Carlo, 40 samples |
|---|---|---|
| sigma of one interval, free running | 1.196% a step | 1.289% (0.99% to 1.49% over the 16 intervals) |
| largest interval deviation of a sample (`interval_dnl`) | 0.042 at 3.5 sigma | 0.017 to 0.047, 2 samples above 0.042 |
| worst and median sideband of the plan's 16-interval spur model | | -23.2 dBc and -31.3 dBc |

The Monte Carlo sigma is 7.8% above Sendel's. The pooled sigma of 640 intervals carries a sampling error near 3%, so the model is optimistic by about 5 to 11%, and the sized ring misses the plan's 1.2% target by about 7%. The extracted ring runs at 44.2 MHz at this bias against 40.5 MHz for the schematic with 8 fF of wiring in the check above, so its ramps are faster, but the switch terms depend on the trip points and not on the ramp's speed, and the starving terms on gm/ID alone. The spur model still leaves 3.2 dB to the -20 dBc row at the worst of the 40 samples.

