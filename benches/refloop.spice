refloop: closed-loop peaking of the follower's sink reference loop
.param cdet=270p lcen=0 lcpol=0
.include channel_bench.spice
vdd vdd 0 {vdd}

* The loop refgate, xmref, refdrain, xmrefcas, refhead, xrshift closes inside the follower block, so it
* cannot be split like fd. A current into refhead, its high-impedance node, reaches refgate through the
* closed loop as a second-order low-pass, and its peaking grows as the loop's phase margin falls.
iinject 0 xdut.xfollower.refhead dc 0 ac 1

.control
optran 1 1 1 0 0 0
op
.endc
.include dc_levels.spice
.control
ac dec 40 100k 10g
let response = mag(v(xdut.xfollower.refgate))
let refloop_peak_db = 20 * log10(vecmax(response) / response[0])
print refloop_peak_db
.endc
.end
