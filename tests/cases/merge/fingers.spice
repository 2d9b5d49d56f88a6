* three fingers, a fourth with drain and source swapped, and fingers that stay apart
.subckt core vdd vss in fold rep fg bsout fd
X0 fold in vdd vdd sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=10u l=0.5u pre_layout=0
X1 fold in vdd vdd sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=10u l=0.5u pre_layout=0
X2 fold in vdd vdd sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=10u l=0.5u pre_layout=0
X3 vdd in fold vdd sg13_lv_pmos ad=3p pd=8u as=1p ps=4u w=10u l=0.5u pre_layout=0
X4 fold in vdd vdd sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=10u l=0.3u pre_layout=0
X5 fold rep vdd vdd sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=10u l=0.5u pre_layout=0
X6 fg in cap_cmim l=70.7u w=70.7u
X7 fg in cap_cmim l=70.7u w=70.7u
Cw0 bsout fd 4.4193e-13
Cw1 fg in 6.40364e-14
.ends core
