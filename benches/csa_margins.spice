* CSA fold level and saturation margins (Vds - vdss), after the operating point; top is the path to the CSA
.control
let dc_fold = @n.{$top}xcsa.xmsink.nsg13_lv_nmos[vds]
let margin_sink_mv = 1000 * (dc_fold - @n.{$top}xcsa.xmsink.nsg13_lv_nmos[vdss])
let margin_ncas_mv = 1000 * (@n.{$top}xcsa.xmcn.nsg13_lv_nmos[vds] - @n.{$top}xcsa.xmcn.nsg13_lv_nmos[vdss])
let margin_pcas_mv = 1000 * (@n.{$top}xcsa.xmcp.nsg13_lv_pmos[vds] - @n.{$top}xcsa.xmcp.nsg13_lv_pmos[vdss])
let margin_load_mv = 1000 * (@n.{$top}xcsa.xmload.nsg13_lv_pmos[vds] - @n.{$top}xcsa.xmload.nsg13_lv_pmos[vdss])
let dc_boost = dc_fold + @n.{$top}xcsa.xmcn.nsg13_lv_nmos[vgs]
print dc_fold dc_boost margin_sink_mv margin_ncas_mv margin_pcas_mv margin_load_mv
.endc
