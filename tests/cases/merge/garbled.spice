* a MOS line cut short
.subckt core vdd vss in fold rep fg bsout fd
X0 fold in sg13_lv_pmos w=10u l=0.5u
.ends core
