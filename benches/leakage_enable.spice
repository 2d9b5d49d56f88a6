leakage_enable: lc_en rising 5 ms after a supply ramp from 0 V, with {idc} of dark current
.param cdet=270p idc=0 lcen=1 lcpol=0
.csparam idc_set={idc}
.include channel_bench.spice
.param lcdelay=5m
.csparam edge={lcdelay} tstop={lcdelay + 30m}
vdd vdd 0 pwl(0 0 10u {vdd})
idark 0 near dc {idc}

* fine steps across the edge
* With 1 us steps ngspice loses the transient as lc_en crosses its threshold at slow_cold and fast_hot, so
* 16 short pulses put breakpoints 25 ns apart over the edge.
vfine fine 0 pulse(0 1 {lcdelay - 1.3u} 25n 25n 25n 100n 16)
rfine fine 0 1k noisy=0

* The transient starts from the zero state of the 0 V supply, because the channel's transient operating point
* does not converge with the compensator in place.
.control
optran 1 1 1 0 0 0
tran 1u $&tstop 0 1u
let idc_na = 1e9 * idc_set
let err = v(xdut.csa_out) - v(xdut.rep)
meas tran error_before find err at=$&edge
meas tran error_high max err from=$&edge to=$&tstop
meas tran error_low min err from=$&edge to=$&tstop
let window = time ge edge
let over = abs(err) gt 5m
let error_before_mv = 1000 * error_before
let peak_error_mv = 500 * (abs(error_high) + abs(error_low) + abs(abs(error_high) - abs(error_low)))
let settle_ms = 1000 * (vecmax(window * (time * over + edge * (1 - over))) - edge)
let final_error_mv = 1000 * err[length(err) - 1]
print idc_na error_before_mv peak_error_mv settle_ms final_error_mv
.endc
.end
