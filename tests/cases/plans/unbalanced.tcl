reference_mhz {39.375
