* Tian's two AC runs at one loop probe, written as {$loop}_v.txt (voltage injected) and {$loop}_i.txt (current injected)
* The deck sets loop, probe (the 0 V source from node_x to node_y), injector (the current source into node_x),
* node_x (driving side) and node_y (driven side) before the include.
.control
* An unset variable turns the alters into silent no-ops, so we stop the run instead.
if not ($?loop & $?probe & $?injector & $?node_x & $?node_y)
  echo Error: tian.spice needs the variables loop probe injector node_x node_y
  quit 1
end

if not $?fstart
  set fstart = 1
end

alter @{$probe}[acmag] = 1
alter @{$injector}[acmag] = 0
ac dec 20 $fstart 10g
wrdata {$loop}_v.txt v({$node_x}) v({$node_y}) i({$probe})

alter @{$probe}[acmag] = 0
alter @{$injector}[acmag] = 1
ac dec 20 $fstart 10g
wrdata {$loop}_i.txt v({$node_x}) v({$node_y}) i({$probe})
.endc
