input_rate: whole channel at 270 pF, evenly spaced 400 fC CsI pulses at {rate}
.param cdet=270p rate=100k span=20u first=0.3u lcen=0 lcpol=0
.include channel_bench.spice
vdd vdd 0 {vdd}

* train of at most 24 pulses over at least span
* Pulses past the last one are parked at 1 s, beyond the end of the run, so they add no breakpoints.
.param last_pulse={min(floor(span*rate + 1e-3), 23)}
.csparam tstop={first + last_pulse/rate + 2u}
vtrain far train 0
xp0 train near csi_pulse qin=400f tstart={first}
xp1 train near csi_pulse qin=400f tstart={1 <= last_pulse ? first + 1/rate : 1}
xp2 train near csi_pulse qin=400f tstart={2 <= last_pulse ? first + 2/rate : 1}
xp3 train near csi_pulse qin=400f tstart={3 <= last_pulse ? first + 3/rate : 1}
xp4 train near csi_pulse qin=400f tstart={4 <= last_pulse ? first + 4/rate : 1}
xp5 train near csi_pulse qin=400f tstart={5 <= last_pulse ? first + 5/rate : 1}
xp6 train near csi_pulse qin=400f tstart={6 <= last_pulse ? first + 6/rate : 1}
xp7 train near csi_pulse qin=400f tstart={7 <= last_pulse ? first + 7/rate : 1}
xp8 train near csi_pulse qin=400f tstart={8 <= last_pulse ? first + 8/rate : 1}
xp9 train near csi_pulse qin=400f tstart={9 <= last_pulse ? first + 9/rate : 1}
xp10 train near csi_pulse qin=400f tstart={10 <= last_pulse ? first + 10/rate : 1}
xp11 train near csi_pulse qin=400f tstart={11 <= last_pulse ? first + 11/rate : 1}
xp12 train near csi_pulse qin=400f tstart={12 <= last_pulse ? first + 12/rate : 1}
xp13 train near csi_pulse qin=400f tstart={13 <= last_pulse ? first + 13/rate : 1}
xp14 train near csi_pulse qin=400f tstart={14 <= last_pulse ? first + 14/rate : 1}
xp15 train near csi_pulse qin=400f tstart={15 <= last_pulse ? first + 15/rate : 1}
xp16 train near csi_pulse qin=400f tstart={16 <= last_pulse ? first + 16/rate : 1}
xp17 train near csi_pulse qin=400f tstart={17 <= last_pulse ? first + 17/rate : 1}
xp18 train near csi_pulse qin=400f tstart={18 <= last_pulse ? first + 18/rate : 1}
xp19 train near csi_pulse qin=400f tstart={19 <= last_pulse ? first + 19/rate : 1}
xp20 train near csi_pulse qin=400f tstart={20 <= last_pulse ? first + 20/rate : 1}
xp21 train near csi_pulse qin=400f tstart={21 <= last_pulse ? first + 21/rate : 1}
xp22 train near csi_pulse qin=400f tstart={22 <= last_pulse ? first + 22/rate : 1}
xp23 train near csi_pulse qin=400f tstart={23 <= last_pulse ? first + 23/rate : 1}

.control
optran 1 1 1 0 0 0
op
.endc
.include dc_levels.spice
.control

* the breakpoints of each pulse set its steps, and the cap holds between pulses
* The cap is 19.7 ns, not 20 ns, so that the quiet steps never fill a round period exactly. A pulse that
* starts right on a quiet step loses the breakpoints of its PWL, and its peak comes out about 1% high.
tran 10n $&tstop 0 19.7n
wrdata input_rate.txt v(out) v(xdut.csa_out) i(vtrain)
.endc
.end
