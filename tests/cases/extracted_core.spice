* core as an extraction names it: one input finger, two follower fingers, a dummy
.subckt core vdd vss in fold rep fg bsout fd
X0 fold in vdd vdd sg13_lv_pmos w=10u l=0.5u
X1 bsout fg fd bsout sg13_lv_pmos w=10u l=0.3u
X2 fd fg bsout bsout sg13_lv_pmos w=10u l=0.3u
X3 bsout bsout bsout bsout sg13_lv_pmos w=10u l=0.3u
C0 fg vss 32f
.ends
.subckt follower vdd vss fg bsout fd vbp vbg
X0 bsout pgate vdd vdd sg13_lv_pmos w=8u l=1u
.ends
