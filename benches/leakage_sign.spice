leakage_sign: dark current from +1 uA to -20 nA for 10 ms and back, lc_pol low
.param ihold=1u istep=-20n thold=10m
.include leakage_step.spice
