* APD on a CsI crystal, bond wires and board
* The charge source goes across near and far in each bench. Bench resistors are noiseless, since ENC is the
* channel's own.
.subckt detector in bsout near far cdet=270p

* pads and bond wires
cpad_in in 0 1p
lbond_in in bond_in 2n
rbond_in bond_in near 0.2 noisy=0
cpad_bs bsout 0 1p
lbond_bs bsout bond_bs 2n
rbond_bs bond_bs board_bs 0.2 noisy=0

* crystal and APD
cd near far {cdet}
rd near far 1g noisy=0

* far node, held at the DC level of bsout so no drift crosses Cd at power-up
cbs board_bs far 10n
cfar far 0 10p
rfar far far_bias 10meg noisy=0
efar far_bias 0 board_bs 0 1
.ends
