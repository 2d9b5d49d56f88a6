leakage_train: 400 fC CsI-shaped pulses at {rate} for 5 ms, with the compensator on or off
.param cdet=270p idc=0 qin=400f rate=10k first=20m span=5m lcen=1 lcpol=0
.param pulses={floor(span * rate + 1e-3)}
.csparam first_set={first} last_set={first + (pulses - 1) / rate} tstop={first + (pulses - 1) / rate + 5u}
.csparam rate_set={rate} pulses_set={pulses} qin_set={qin}
.include channel_bench.spice
vdd vdd 0 pwl(0 0 10u {vdd})
idark 0 near dc {idc}

* train
* The pulse is the CsI shape of csi_pulse (30 ns decay) on 21 points, scaled to carry exactly qin, and repeats
* every 1/rate from first on. It is a voltage in amperes copied by gtrain, because ngspice repeats the PWL of a
* voltage source but not of a current source. Its corners are breakpoints, so no pulse is stepped over.
* The loop is given 20 ms from the supply ramp to the first pulse, since it settles slowest with no current.
vshape shape 0 pwl(0 0 {first+0n} 0 {first+0.5n} {qin*3.28135e+07} {first+2.5n} {qin*3.06972e+07} {first+5n}
+ {qin*2.82428e+07} {first+10n} {qin*2.3907e+07} {first+15n} {qin*2.02369e+07} {first+20n} {qin*1.71301e+07}
+ {first+25n} {qin*1.45003e+07} {first+30n} {qin*1.22743e+07} {first+40n} {qin*8.79491e+06} {first+50n}
+ {qin*6.30183e+06} {first+60n} {qin*4.51546e+06} {first+70n} {qin*3.23547e+06} {first+80n} {qin*2.31831e+06}
+ {first+100n} {qin*1.19026e+06} {first+120n} {qin*611100} {first+150n} {qin*224811} {first+180n} {qin*82703.4}
+ {first+220n} {qin*21800.4} {first+260n} {qin*5746.52} {first+300n} 0 {first+1/rate} 0) r={first}
rshape shape 0 1k noisy=0
gtrain far near shape 0 1

.control
optran 1 1 1 0 0 0
tran 1u $&tstop 0 1u
let rate_khz = 1e-3 * rate_set
let pulses = pulses_set
let mean_current_na = 1e9 * qin_set * rate_set
let first_top = first_set + 4u
let last_top = last_set + 4u
let settle_from = first_set - 5m
meas tran base_first find v(out) at=$&first_set
meas tran top_first max v(out) from=$&first_set to=$&first_top
meas tran base_last find v(out) at=$&last_set
meas tran top_last max v(out) from=$&last_set to=$&last_top
meas tran base_quiet find v(out) at=$&settle_from
let first_peak_mv = 1000 * (top_first - base_first)
let last_peak_mv = 1000 * (top_last - base_last)
let last_change_pct = 100 * (last_peak_mv / first_peak_mv - 1)
let baseline_shift_mv = 1000 * (base_last - base_first)
let quiet_drift_mv = 1000 * (base_first - base_quiet)
print rate_khz pulses mean_current_na first_peak_mv last_peak_mv last_change_pct baseline_shift_mv quiet_drift_mv
.endc
.end
