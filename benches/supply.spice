supply: idle supply current
.param cdet=270p lcen=0 lcpol=0
.include channel_bench.spice
vdd vdd 0 {vdd}

.control
optran 1 1 1 0 0 0
op
.endc
.include dc_levels.spice
.control
tran 100n 20u
meas tran idd_avg avg i(vdd) from=10u to=20u
let idd_ma = -idd_avg * 1000
print idd_ma
.endc
.end
