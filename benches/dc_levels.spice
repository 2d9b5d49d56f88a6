* DC levels printed by every channel bench
.control
let dc_in = v(in)
let dc_csa_out = v(xdut.csa_out)
let dc_fg = v(xdut.fg)
let dc_bsout = v(bsout)
let dc_out = v(out)
print dc_in dc_csa_out dc_fg dc_bsout dc_out
set top = xdut.
.endc
.include margins.spice
