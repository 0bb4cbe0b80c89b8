reference_mhz 39.375
phases 16
current_ua 42
sigma_pct 1.2
stretch_sigma_pct 0.5
bias_spread 1.35
corners {tt ss ff}
