leakage_powerup: supply ramp from 0 V with 1 uA of dark current and lc_en high, 100 fC at 20 ms and 40 ms
.param cdet=270p idc=1u tramp=10u lcen=1 lcpol=0
.csparam tramp_set={tramp}
.include channel_bench.spice
vdd vdd 0 pwl(0 0 {tramp} {vdd})
idark 0 near dc {idc}
xq1 far near csi_pulse qin=100f tstart=20m
xq2 far near csi_pulse qin=100f tstart=40m

* lc_en follows the supply, since lcdelay is 0, and no operating point at full supply is solved
.control
optran 1 1 1 0 0 0
tran 1u 40.005m 0 1u
meas tran base_first find v(out) at=20m
meas tran top_first max v(out) from=20m to=20.004m
meas tran base_second find v(out) at=40m
meas tran top_second max v(out) from=40m to=40.004m
let peak_first_mv = 1000 * (top_first - base_first)
let peak_second_mv = 1000 * (top_second - base_second)
let peak_ratio = peak_first_mv / peak_second_mv

* settling before the first charge
let err = v(xdut.csa_out) - v(xdut.rep)
let window = (time ge tramp_set) * (time lt 20m)
let over = abs(err) gt 5m
let settle_ms = 1000 * vecmax(window * (time * over + tramp_set * (1 - over)))
meas tran error_at_charge find err at=20m
let final_error_mv = 1000 * error_at_charge
print peak_first_mv peak_second_mv peak_ratio settle_ms final_error_mv
.endc
.end
