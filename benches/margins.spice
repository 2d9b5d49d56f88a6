* Operating margins after the operating point: CSA fold level and saturation margins (Vds - vdss), the booster
* output, the follower's reference cascode, folding device and sink, the OTA tail, and the window of bsout (Vgs(shunt) + 0.1 V to
* vdd - 0.2 V); top is the path to the blocks
.control
let dc_fold = @n.{$top}xcsa.xmsink.nsg13_lv_nmos[vds]
let margin_sink_mv = 1000 * (dc_fold - @n.{$top}xcsa.xmsink.nsg13_lv_nmos[vdss])
let margin_ncas_mv = 1000 * (@n.{$top}xcsa.xmcn.nsg13_lv_nmos[vds] - @n.{$top}xcsa.xmcn.nsg13_lv_nmos[vdss])
let margin_pcas_mv = 1000 * (@n.{$top}xcsa.xmcp.nsg13_lv_pmos[vds] - @n.{$top}xcsa.xmcp.nsg13_lv_pmos[vdss])
let margin_load_mv = 1000 * (@n.{$top}xcsa.xmload.nsg13_lv_pmos[vds] - @n.{$top}xcsa.xmload.nsg13_lv_pmos[vdss])
let margin_refcas_mv = 1000 * (@n.{$top}xfollower.xmrefcas.nsg13_lv_nmos[vds] - @n.{$top}xfollower.xmrefcas.nsg13_lv_nmos[vdss])
let margin_fold_mv = 1000 * (@n.{$top}xfollower.xmfold.nsg13_lv_nmos[vds] - @n.{$top}xfollower.xmfold.nsg13_lv_nmos[vdss])
let margin_fsink_mv = 1000 * (@n.{$top}xfollower.xmsink.nsg13_lv_nmos[vds] - @n.{$top}xfollower.xmsink.nsg13_lv_nmos[vdss])
let margin_tail_mv = 1000 * (@n.{$top}xota.xtail.nsg13_lv_pmos[vds] - @n.{$top}xota.xtail.nsg13_lv_pmos[vdss])
let dc_boost = dc_fold + @n.{$top}xcsa.xmcn.nsg13_lv_nmos[vgs]
let bsout_low_mv = 1000 * (v(bsout) - @n.{$top}xfollower.xmshunt.nsg13_lv_nmos[vgs] - 0.1)
let bsout_high_mv = 1000 * (v(vdd) - 0.2 - v(bsout))
print dc_fold dc_boost margin_sink_mv margin_ncas_mv margin_pcas_mv margin_load_mv margin_refcas_mv margin_fold_mv margin_fsink_mv margin_tail_mv bsout_low_mv bsout_high_mv
.endc
