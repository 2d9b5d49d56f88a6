function: whole channel, CsI pulse, shaper peak at Cd and at 0 pF
.param cdet=270p qin=100f lcen=0 lcpol=0
.include channel_bench.spice
vdd vdd 0 {vdd}
xq far near csi_pulse qin={qin} tstart=1u

.control
optran 1 1 1 0 0 0
op
.endc
.include dc_levels.spice
.control
tran 1n 4u 0 2n
wrdata function_cd.txt v(out)
alterparam cdet=0
reset
tran 1n 4u 0 2n
wrdata function_cd0.txt v(out)
.endc
.end
