input_current: whole channel at 270 pF with a DC input current, shaper peaks for 100 and 400 fC
.param cdet=270p idc=0 qin=100f lcen=0 lcpol=0
.csparam idc_set={idc}
.include channel_bench.spice
vdd vdd 0 {vdd}

* dark current and charge, both from far into near
* Positive idc flows the way the signal does. Its return through rfar moves far by idc * 10 MOhm, and rd then
* takes back about 1% of it, so the net current into the input is printed beside idc.
idark far near dc {idc}
xq far near csi_pulse qin={qin} tstart=0.3u

.control
optran 1 1 1 0 0 0
op
.endc
.include dc_levels.spice
.control
let idc_na = 1e9 * idc_set
let input_current_na = 1e9 * (idc_set - @r.xdet.rd[i])
let dc_far = v(far)
print idc_na input_current_na dc_far

* each charge from the settled operating point
* The pulse's own 2 ns breakpoints set the steps over its 300 ns, so a 20 ns cap is enough for the
* 1 us shaper peak.
tran 10n 2.3u 0 20n
wrdata input_current_100f.txt v(out) v(xdut.csa_out)
alterparam qin=400f
reset
tran 10n 2.3u 0 20n
wrdata input_current_400f.txt v(out) v(xdut.csa_out)
.endc
.end
