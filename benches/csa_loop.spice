csa_loop: CSA loop gain at the folding node with the bootstrap active
.param cdet=330p
.include loop_bench.spice
vdd vdd 0 {vdd}
vprobe fold_y fold_x dc 0 ac 1
iprobe 0 fold_x dc 0 ac 0
vfd fd_y fd_x 0
vout out_y out_x 0
.include loop_dc.spice

* the row's Cd first, then the other detector sizes
.control
set first = 1
foreach case cd 30p 100p 270p 1n
  if $first = 0
    alterparam cdet = $case
    reset
  end
  set first = 0
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 1 10g
  wrdata csa_{$case}_v.txt v(fold_x) v(fold_y) i(vprobe)
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1 10g
  wrdata csa_{$case}_i.txt v(fold_x) v(fold_y) i(vprobe)
end
.endc
.end
