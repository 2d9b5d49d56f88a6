leakage_overrange: dark current from 1 uA to 1.5 uA for 2 ms and back
.param ihold=1u istep=1.5u thold=2m
.include leakage_step.spice
