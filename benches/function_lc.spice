function_lc: shaper peak at Cd and at 0 pF with the leakage compensator on
.param cdet=270p qin=100f lcen=1 lcpol=0 idc=0
.include channel_bench.spice
.param lcdelay=20u
vdd vdd 0 {vdd}

* The operating point is solved with lc_en low, as in leakage_dc, and the current ramps in while the fast
* path runs. The charge arrives at 5 ms.
idark 0 near dc 0 pwl(0 0 0.1m 0 2.1m {idc})
xq far near csi_pulse qin={qin} tstart=5m

* fine steps across the lc_en edge and over the pulse
vfine fine 0 pulse(0 1 {lcdelay - 1.3u} 25n 25n 25n 100n 24)
rfine fine 0 1k noisy=0
vpulse pulsesteps 0 pulse(0 1 5m 2n 2n 2n 10n 400)
rpulse pulsesteps 0 1k noisy=0

.control
optran 1 1 1 0 0 0
op
tran 1u 5.004m 4.99m 1u
wrdata function_lc_cd.txt v(out)
alterparam cdet=0
reset
tran 1u 5.004m 4.99m 1u
wrdata function_lc_cd0.txt v(out)
.endc
.end
