# plan with every bounded key at its limit
reference_mhz 0.001
phases 4
current_ua 0.001
wiring_ff 0
sigma_pct 0.001
stretch_sigma_pct 0.001
bias_spread 1
reference_ua 0.001
resistor_um 0.001
branch_ratio 1
fine_pct 0.001
corners tt
