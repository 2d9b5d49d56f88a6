* the swapped finger carries the larger drain area, so a merge that ignores the swap gives other means
.subckt core vdd vss in fold rep fg bsout fd
X0 fold in vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u
X1 vdd in fold vdd sg13_lv_pmos ad=5p pd=12u as=1p ps=4u w=10u l=0.5u
.ends core
