reference_mhz 39.375
phases 16
phases 16
