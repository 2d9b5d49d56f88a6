startup: shaper peak 20 ms after a supply ramp from 0 V, and in the settled channel
.param cdet=270p qin=100f ramp=1 tramp=10u tq=20m lcen=0 lcpol=0
.include channel_bench.spice
vdd vdd 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
xq far near csi_pulse qin={qin} tstart={tq}

.control
optran 1 1 1 0 0 0
tran 1u 20.005m 0 1u
wrdata startup_ramp.txt v(out)
alterparam ramp = 0
alterparam tq = 100u
reset
op
.endc
.include dc_levels.spice
.control
tran 1u 105u 0 1u
wrdata startup_settled.txt v(out)
.endc
.end
