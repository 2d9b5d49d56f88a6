inl: shaper peaks from 10 to 400 fC at Cd, each charge in its own transient
.param cdet=270p qin=10f lcen=0 lcpol=0
.include channel_bench.spice
vdd vdd 0 {vdd}
xq far near csi_pulse qin={qin} tstart=1u

.control
optran 1 1 1 0 0 0
op
.endc
.include dc_levels.spice
.control
foreach charge 10f 20f 50f 100f 200f 300f 400f
  alterparam qin = $charge
  reset
  tran 1n 4u 0 2n
  wrdata inl_{$charge}.txt v(out)
end
.endc
.end
