reference_mhz 39.375
phase_count 16
