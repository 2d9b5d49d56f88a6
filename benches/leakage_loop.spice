leakage_loop: loop gain of the leakage compensator at its output into in
.param cdet=270p lcen=1 lcpol=0 idc=0
.include loop_bench.spice
vdd vdd 0 {vdd}
vfold fold_y fold_x 0
vfd fd_y fd_x 0
vout out_y out_x 0

* dark current from far into near, the signal's way for idc > 0
idark 0 near dc {idc}

* probe: vleak joins the compensator's output (leak_x) to the CSA input
ileak 0 leak_x dc 0 ac 0
.include loop_dc.spice

.control
set loop = leakage probe = vleak injector = ileak node_x = leak_x node_y = in fstart = 0.01
.endc
.include tian.spice
.end
