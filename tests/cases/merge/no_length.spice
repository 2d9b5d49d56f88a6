* a MOS line without its length
.subckt core vdd vss in fold rep fg bsout fd
X0 fold in vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=10u
.ends core
