inl_lc: shaper peaks from 10 to 400 fC at Cd with the leakage compensator on, each in its own transient
.param cdet=270p qin=10f lcen=1 lcpol=0 idc=0
.include channel_bench.spice
.param lcdelay=20u
vdd vdd 0 {vdd}

* as in function_lc
idark 0 near dc 0 pwl(0 0 0.1m 0 2.1m {idc})
xq far near csi_pulse qin={qin} tstart=5m
vfine fine 0 pulse(0 1 {lcdelay - 1.3u} 25n 25n 25n 100n 24)
rfine fine 0 1k noisy=0
vpulse pulsesteps 0 pulse(0 1 5m 2n 2n 2n 10n 400)
rpulse pulsesteps 0 1k noisy=0

.control
optran 1 1 1 0 0 0
op
foreach charge 10f 20f 50f 100f 200f 300f 400f
  alterparam qin = $charge
  reset
  tran 1u 5.004m 4.99m 1u
  wrdata inl_lc_{$charge}.txt v(out)
end
.endc
.end
