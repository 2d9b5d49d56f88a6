no_bootstrap: whole channel with the detector's far node on board ground, shaper peak and output noise
.param cdet=270p qin=100f qtest=0 lcen=0 lcpol=0
.include channel_bench.spice
vdd vdd 0 {vdd}
xq far near csi_pulse qin={qin} tstart=1u
iq far near dc 0 ac 1 pulse(0 {qtest/5n} 1u 0.5n 0.5n 4.5n 1)

* far node on board ground
* The follower still drives bsout, now into Cbs alone, and the whole Cd loads in.
vfar far 0 dc 0

.control
optran 1 1 1 0 0 0
op
.endc
.include dc_levels.spice
.control
noise v(out) iq dec 20 10 100meg 1
setplot previous
wrdata no_bootstrap_spectrum.txt onoise_spectrum

* CsI pulse at Cd
tran 1n 4u 0 2n
wrdata no_bootstrap_cd.txt v(out)

* 5 ns test charge at Cd, as the noise bench takes it
alterparam qin=0
alterparam qtest=100f
reset
tran 1n 4u 0 2n
wrdata no_bootstrap_pulse.txt v(out)

* CsI pulse at 0 pF and 1 nF
alterparam qin=100f
alterparam qtest=0
alterparam cdet=0
reset
tran 1n 4u 0 2n
wrdata no_bootstrap_cd0.txt v(out)
alterparam cdet=1n
reset
tran 1n 4u 0 2n
wrdata no_bootstrap_1n.txt v(out)
.endc
.end
