* DC levels printed by every loop bench
.control
optran 1 1 1 0 0 0
op
let dc_in = v(in)
let dc_csa_out = v(csa_out)
let dc_fg = v(fg)
let dc_bsout = v(bsout)
let dc_out = v(out_y)
print dc_in dc_csa_out dc_fg dc_bsout dc_out
set top = ""
.endc
.include margins.spice
