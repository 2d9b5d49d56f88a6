powerup: shaper peak 20 ms after a supply ramp from 0 V over the peak 20 ms later, with no operating point
.param cdet=270p qin=100f tramp=10u lcen=0 lcpol=0
.include channel_bench.spice
vdd vdd 0 pwl(0 0 {tramp} {vdd})
xq1 far near csi_pulse qin={qin} tstart=20m
xq2 far near csi_pulse qin={qin} tstart=40m

* The transient starts from the zero state of the 0 V supply, so no operating point at full supply is solved.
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
print peak_first_mv peak_second_mv peak_ratio
.endc
.end
