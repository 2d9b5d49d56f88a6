leakage_tail: baseline at out after 400 fC with 1 uA of dark current held, lc_en high from a supply ramp
.param cdet=270p idc=1u lcen=1 lcpol=0 tq=10m
.csparam tq_set={tq} tstop={tq + 20m}
.include channel_bench.spice
vdd vdd 0 pwl(0 0 10u {vdd})
idark 0 near dc {idc}
xq far near csi_pulse qin=400f tstart={tq}

* The tail is taken from 10 us after the charge, when the shaper's own pulse is over.
.control
optran 1 1 1 0 0 0
tran 1u $&tstop 0 1u
let tail_from = tq_set + 10u
meas tran base find v(out) at=$&tq_set
meas tran top max v(out) from=$&tq_set to=$&tail_from
meas tran tail_high max v(out) from=$&tail_from to=$&tstop
meas tran tail_low min v(out) from=$&tail_from to=$&tstop
let peak_400fc_mv = 1000 * (top - base)
let high_mv = 1000 * (tail_high - base)
let low_mv = 1000 * (tail_low - base)
let tail_mv = high_mv * (abs(high_mv) ge abs(low_mv)) + low_mv * (abs(high_mv) lt abs(low_mv))
let tail_pct = 100 * tail_mv / peak_400fc_mv
meas tran before_high max v(out) from=5m to=$&tq_set
meas tran before_low min v(out) from=5m to=$&tq_set
let quiet_span_mv = 1000 * (before_high - before_low)
print peak_400fc_mv tail_mv tail_pct quiet_span_mv
.endc
.end
