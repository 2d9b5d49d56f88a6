* a diode is no element the merge knows
.subckt core vdd vss in fold rep fg bsout fd
X0 fold in vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u
D0 vss vdd dantenna
.ends core
