# eight-cell ring of the multiplier, at the reference frequency
reference_mhz 39.375
phases 16
current_ua 42
wiring_ff 8
sigma_pct 1.2
stretch_sigma_pct 0.5
bias_spread 1.35
reference_ua 1.0
resistor_um 630
branch_ratio 4
fine_pct 12
corners {tt ss ff}
