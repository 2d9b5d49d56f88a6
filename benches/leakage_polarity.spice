leakage_polarity: lc_pol toggled high at 20 ms and low again at 45 ms, lc_en high from a supply ramp, no current
.param cdet=270p idc=0 lcen=1 lcpol=0 flip=20m back=45m
.csparam flip_set={flip} back_set={back} tstop={back + 25m}
.include channel_bench.spice
vdd vdd 0 pwl(0 0 10u {vdd})
idark 0 near dc {idc}

* lc_pol from its own source
* The bench's driver holds 0 V behind its 1 kOhm with lcpol=0, so this source on the pin wins. Both edges take
* 1 us, as lc_en does.
bpol lc_pol 0 v = v(vdd) * min(max((time - {flip}) / 1u + 1, 0), 1) * min(max(({back} - time) / 1u, 0), 1)

* fine steps across both edges
* With 1 us steps ngspice loses the transient on either edge at some corners, so 16 short pulses put
* breakpoints 25 ns apart over each edge.
vfinerise finerise 0 pulse(0 1 {flip - 1.3u} 25n 25n 25n 100n 16)
vfinefall finefall 0 pulse(0 1 {back - 1.3u} 25n 25n 25n 100n 16)
rfinerise finerise 0 1k noisy=0
rfinefall finefall 0 1k noisy=0

.control
optran 1 1 1 0 0 0
tran 1u $&tstop 0 1u
let err = v(xdut.csa_out) - v(xdut.rep)
let over = abs(err) gt 5m

* lc_pol rising
meas tran high_rise max err from=$&flip_set to=$&back_set
meas tran low_rise min err from=$&flip_set to=$&back_set
meas tran end_rise find err at=$&back_set
let window = (time ge flip_set) * (time lt back_set)
let peak_rise_mv = 500 * (abs(high_rise) + abs(low_rise) + abs(abs(high_rise) - abs(low_rise)))
let settle_rise_ms = 1000 * (vecmax(window * (time * over + flip_set * (1 - over))) - flip_set)
let final_rise_mv = 1000 * end_rise

* lc_pol falling
meas tran high_fall max err from=$&back_set to=$&tstop
meas tran low_fall min err from=$&back_set to=$&tstop
let window = time ge back_set
let peak_fall_mv = 500 * (abs(high_fall) + abs(low_fall) + abs(abs(high_fall) - abs(low_fall)))
let settle_fall_ms = 1000 * (vecmax(window * (time * over + back_set * (1 - over))) - back_set)
let final_fall_mv = 1000 * err[length(err) - 1]

meas tran start find err at=$&flip_set
let error_before_mv = 1000 * start
print error_before_mv peak_rise_mv settle_rise_ms final_rise_mv peak_fall_mv settle_fall_ms final_fall_mv
.endc
.end
