rise: CSA output for 100 fC in a 5 ns rectangle, at Cd and at 0 pF
.param cdet=270p qin=100f lcen=0 lcpol=0
.include channel_bench.spice
vdd vdd 0 {vdd}
iq far near pulse(0 {qin/5n} 1u 0.5n 0.5n 4.5n 1)

.control
optran 1 1 1 0 0 0
op
.endc
.include dc_levels.spice
.control
tran 0.2n 2u 0 1n
wrdata rise_csa.txt v(xdut.csa_out)

* the booster's doublet shows in the settling without the detector
alterparam cdet=0
reset
tran 0.2n 2u 0 1n
wrdata rise_csa_cd0.txt v(xdut.csa_out)
.endc
.end
