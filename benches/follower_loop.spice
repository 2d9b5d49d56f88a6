follower_loop: local loop gain of the bootstrap follower at its drain
.param cdet=330p lcen=0 lcpol=0
.include loop_bench.spice
vdd vdd 0 {vdd}
vfold fold_y fold_x 0
vout out_y out_x 0

* probe: fd_x is the follower's drain in the core, fd_y the follower block's side
* Keep the 0 V links vprobe_x and vprobe_y. Without them the operating point still converges, but fg lands
* up to 0.12 mV elsewhere and the printed DC levels move.
vprobe_x probe_x fd_x 0
vprobe probe_y probe_x dc 0 ac 1
iprobe 0 probe_x dc 0 ac 0
vprobe_y fd_y probe_y 0
.include loop_dc.spice

.control
set loop = follower probe = vprobe injector = iprobe node_x = probe_x node_y = probe_y
.endc
.include tian.spice
.end
