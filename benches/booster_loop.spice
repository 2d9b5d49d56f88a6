booster_loop: loop gain of the cascode booster at its output
.param cdet=330p
.include loop_bench.spice
vdd vdd 0 {vdd}
vfold fold_y fold_x 0
vfd fd_y fd_x 0
vout out_y out_x 0

* probe: vboost joins the booster output (boost_x) to the cascode gate (boost_y)
iboost 0 boost_x dc 0 ac 0
.include loop_dc.spice

.control
alter @vboost[acmag] = 1
alter @iboost[acmag] = 0
ac dec 20 1 10g
wrdata booster_v.txt v(boost_x) v(boost_y) i(vboost)
alter @vboost[acmag] = 0
alter @iboost[acmag] = 1
ac dec 20 1 10g
wrdata booster_i.txt v(boost_x) v(boost_y) i(vboost)
.endc
.end
