* Saturation margins at the last point of the transient before, and the smallest of them
.control
set top = xdut.
.endc
.include margins.spice
.control
* bsout's window from the last sample, since node voltages are vectors after a transient
let bsout_last = v(bsout)[length(v(bsout)) - 1]
let vdd_last = v(vdd)[length(v(vdd)) - 1]
let bsout_low_mv = 1000 * (bsout_last - @n.xdut.xfollower.xmshunt.nsg13_lv_nmos[vgs] - 0.1)
let bsout_high_mv = 1000 * (vdd_last - 0.2 - bsout_last)
* smallest, by min(a, b) = (a + b - |a - b|) / 2
let margin_min_mv = margin_sink_mv
let margin_min_mv = (margin_min_mv + margin_ncas_mv - abs(margin_min_mv - margin_ncas_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_pcas_mv - abs(margin_min_mv - margin_pcas_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_load_mv - abs(margin_min_mv - margin_load_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_refcas_mv - abs(margin_min_mv - margin_refcas_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_fold_mv - abs(margin_min_mv - margin_fold_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_fsink_mv - abs(margin_min_mv - margin_fsink_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_tail_mv - abs(margin_min_mv - margin_tail_mv)) / 2
let margin_min_mv = (margin_min_mv + bsout_low_mv - abs(margin_min_mv - bsout_low_mv)) / 2
let margin_min_mv = (margin_min_mv + bsout_high_mv - abs(margin_min_mv - bsout_high_mv)) / 2
print bsout_low_mv bsout_high_mv margin_min_mv
.endc
