* Step of the dark current with the compensator on, for leakage_sign and leakage_overrange
.param cdet=270p lcen=1 lcpol=0 step=10m
.csparam step_set={step} back_set={step + thold} tstop={step + thold + 25m} ihold_set={ihold} istep_set={istep}
.include channel_bench.spice
vdd vdd 0 pwl(0 0 10u {vdd})
idark 0 near dc 0 pwl(0 {ihold} {step} {ihold} {step + 1u} {istep} {step + thold} {istep} {step + thold + 1u} {ihold})

.control
optran 1 1 1 0 0 0
tran 1u $&tstop 0 1u
let ihold_na = 1e9 * ihold_set
let istep_na = 1e9 * istep_set
let err = v(xdut.csa_out) - v(xdut.rep)
let over = abs(err) gt 5m

* step out
meas tran high_out max err from=$&step_set to=$&back_set
meas tran low_out min err from=$&step_set to=$&back_set
meas tran end_out find err at=$&back_set
let window = (time ge step_set) * (time lt back_set)
let peak_out_mv = 500 * (abs(high_out) + abs(low_out) + abs(abs(high_out) - abs(low_out)))
let settle_out_ms = 1000 * (vecmax(window * (time * over + step_set * (1 - over))) - step_set)
let final_out_mv = 1000 * end_out

* step back
meas tran high_back max err from=$&back_set to=$&tstop
meas tran low_back min err from=$&back_set to=$&tstop
let window = time ge back_set
let peak_back_mv = 500 * (abs(high_back) + abs(low_back) + abs(abs(high_back) - abs(low_back)))
let settle_back_ms = 1000 * (vecmax(window * (time * over + back_set * (1 - over))) - back_set)
let final_back_mv = 1000 * err[length(err) - 1]

meas tran start find err at=$&step_set
let error_before_mv = 1000 * start
print ihold_na istep_na error_before_mv peak_out_mv settle_out_ms final_out_mv peak_back_mv settle_back_ms final_back_mv
.endc
.end
