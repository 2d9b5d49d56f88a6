leakage_loopstep: the compensator's loop answering a small step of dark current
.param cdet=270p idc=1u lcen=1 lcpol=0
.include channel_bench.spice
.param lcdelay=20u
vdd vdd 0 {vdd}

* The operating point is solved with lc_en low and no current, as in leakage_dc. The current ramps in while
* the fast path runs, and a 5 nA step follows at 20 ms. A step at 10 ms still met the slow recovery from the
* ramp at the fast corners and read it as overshoot. 5 nA moves csa_out by 8 to 17 mV, inside the error pair's
* range.
idark 0 near dc 0 pwl(0 0 0.1m 0 2.1m {idc} 20m {idc} 20.001m {idc + 5n})

* fine steps across the lc_en edge
vfine fine 0 pulse(0 1 {lcdelay - 1.3u} 25n 25n 25n 100n 24)
rfine fine 0 1k noisy=0

.control
optran 1 1 1 0 0 0
op
tran 2u 50m 0 2u
let err = v(xdut.csa_out) - v(xdut.rep)
meas tran before find err at=20m
let rel = err - before
meas tran dip min rel from=20m to=50m
meas tran dip_at min_at rel from=20m to=50m
meas tran rebound max rel from=$&dip_at to=50m
meas tran settled find rel at=50m
let later = dip_at + 0.4m
meas tran remaining find rel at=$&later
* The loop at no current is still settling from lc_en's edge, so the rebound is taken over the last value.
let step_overshoot_pct = 100 * (rebound - settled) / abs(dip)
* what is left of the dip 0.4 ms after it, 36.8% for a closed-loop time constant of exactly 0.4 ms
let step_left_pct = 100 * remaining / dip
let step_dip_mv = 1000 * dip
print step_dip_mv step_overshoot_pct step_left_pct
.endc
.end
