csa_loop: CSA loop gain at the folding node with the bootstrap active
.param cdet=330p lcen=0 lcpol=0
.include loop_bench.spice
vdd vdd 0 {vdd}
vprobe fold_y fold_x dc 0 ac 1
iprobe 0 fold_x dc 0 ac 0
vfd fd_y fd_x 0
vout out_y out_x 0
.include loop_dc.spice

* the row's Cd first, then the other detector sizes
.control
set probe = vprobe injector = iprobe node_x = fold_x node_y = fold_y
set loop = csa_cd
.endc
.include tian.spice

.control
alterparam cdet = 30p
reset
set loop = csa_30p
.endc
.include tian.spice

.control
alterparam cdet = 100p
reset
set loop = csa_100p
.endc
.include tian.spice

.control
alterparam cdet = 270p
reset
set loop = csa_270p
.endc
.include tian.spice

.control
alterparam cdet = 1n
reset
set loop = csa_1n
.endc
.include tian.spice
.end
