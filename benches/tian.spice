* Tian's two AC runs at the probe, written as {$loop}_v.txt (voltage injected) and {$loop}_i.txt (current injected)
.control
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1 10g
wrdata {$loop}_v.txt v(probe_x) v(probe_y) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 10g
wrdata {$loop}_i.txt v(probe_x) v(probe_y) i(vprobe)
.endc
