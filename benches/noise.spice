noise: output noise of the channel and its gain for a 5 ns test charge
.param cdet=270p qin=100f lcen=0 lcpol=0 idc=0
.include channel_bench.spice
vdd vdd 0 {vdd}

* dark current, held by the compensator when lc_en is high
idark 0 near dc {idc}
iq far near dc 0 ac 1 pulse(0 {qin/5n} 1u 0.5n 0.5n 4.5n 1)

.control
optran 1 1 1 0 0 0
op
.endc
.include dc_levels.spice
.control
noise v(out) iq dec 20 10 100meg 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all > noise_totals.txt
tran 1n 4u 0 2n
wrdata noise_pulse.txt v(out)
.endc
.end
