leakage_dc: shaper peaks with a DC input current held by the leakage compensator
.param cdet=270p idc=1u lcen=1 lcpol=0
.include channel_bench.spice
.param lcdelay=20u
vdd vdd 0 {vdd}

* charges without current and with the compensator off, then with the current held
xq1 far near csi_pulse qin=100f tstart=1u
xq2 far near csi_pulse qin=400f tstart=8u
xq3 far near csi_pulse qin=100f tstart=8m
xq4 far near csi_pulse qin=400f tstart=8.05m

* The operating point is solved with lc_en low and no current: with the compensator on and under about
* 1 uA, ngspice finds none at slow_cold for some currents. lc_en rises at 20 us and starts the fast path, and
* the current ramps in from 0.1 to 2.1 ms while it runs. A positive idc flows the signal's way with lc_pol
* low and the other way with lc_pol high.
idark 0 near dc 0 pwl(0 0 0.1m 0 2.1m {idc * (1 - 2 * lcpol)})

* fine steps across the lc_en edge
* With 1 us steps the transient is lost at fg as lc_en crosses its threshold, so short pulses put
* breakpoints 25 ns apart over the edge.
vfine fine 0 pulse(0 1 {lcdelay - 1.3u} 25n 25n 25n 100n 24)
rfine fine 0 1k noisy=0

.control
optran 1 1 1 0 0 0
op
tran 1u 8.1m 0 1u
meas tran base1 find v(out) at=1u
meas tran top1 max v(out) from=1u to=5u
meas tran base2 find v(out) at=8u
meas tran top2 max v(out) from=8u to=12u
meas tran base3 find v(out) at=8m
meas tran top3 max v(out) from=8m to=8.004m
meas tran base4 find v(out) at=8.05m
meas tran top4 max v(out) from=8.05m to=8.054m
meas tran idd_off avg i(vdd) from=15u to=19u
meas tran idd_on avg i(vdd) from=7.9m to=7.95m
meas tran csa_held find v(xdut.csa_out) at=8m
meas tran rep_held find v(xdut.rep) at=8m
let peak_100fc_mv = 1000 * (top1 - base1)
let peak_400fc_mv = 1000 * (top2 - base2)
let held_100fc_mv = 1000 * (top3 - base3)
let held_400fc_mv = 1000 * (top4 - base4)
let shift_100fc_pct = 100 * (held_100fc_mv / peak_100fc_mv - 1)
let shift_400fc_pct = 100 * (held_400fc_mv / peak_400fc_mv - 1)
let peak_shift_pct = max(abs(shift_100fc_pct), abs(shift_400fc_pct))
let csa_offset_mv = 1000 * (csa_held - rep_held)

* The dark current returns to vss, so the supply's change is the compensator's own current.
let lc_supply_ua = 1e6 * (idd_off - idd_on)
print peak_100fc_mv peak_400fc_mv held_100fc_mv held_400fc_mv shift_100fc_pct shift_400fc_pct peak_shift_pct csa_offset_mv lc_supply_ua
.endc
.include margins_held.spice
.end
