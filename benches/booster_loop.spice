booster_loop: loop gain of the cascode booster at its output
.param cdet=330p lcen=0 lcpol=0
.include loop_bench.spice
vdd vdd 0 {vdd}
vfold fold_y fold_x 0
vfd fd_y fd_x 0
vout out_y out_x 0

* probe: vboost joins the booster output (boost_x) to the cascode gate (boost_y)
iboost 0 boost_x dc 0 ac 0
.include loop_dc.spice

.control
set loop = booster probe = vboost injector = iboost node_x = boost_x node_y = boost_y
.endc
.include tian.spice
.end
