senseloop: closed-loop peaking of the follower's shunt sense loop
.param cdet=270p lcen=0 lcpol=0
.include channel_bench.spice
vdd vdd 0 {vdd}

* The loop xmsense, senseout, xmctl, the reference, the sink gate filter, the sink and the follower's fast
* loop closes inside the follower block. A current into senseout, the diode node where the shunt's copy
* is summed, sees 1/(1 + T) of the diode's resistance. That rises from 1/4 at DC to 1 far above the loop's
* crossover and peaks over 1 when the loop's phase margin falls under about 60 deg.
iinject 0 xdut.xfollower.senseout dc 0 ac 1

.control
optran 1 1 1 0 0 0
op
.endc
.include dc_levels.spice
.control
ac dec 40 10 1meg
let response = mag(v(xdut.xfollower.senseout))
let top = response[length(response) - 1]
let senseloop_peak_db = 20 * log10(vecmax(response) / top)
let senseloop_dc_db = 20 * log10(response[0] / top)
print senseloop_peak_db senseloop_dc_db
.endc
.end
