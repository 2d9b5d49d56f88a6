* The channel's own wiring, block by block, with fold, fd and the OTA output each split into a driving side
* (node_x) and a driven side (node_y). A loop bench joins two of them with 0 V and probes the third.
* The booster output is split the same way and joined here by vboost, which booster_loop uses as its probe.
.include ../spice/core.spice
.include ../spice/csa.spice
.include ../spice/booster.spice
.include ../spice/follower.spice
.include ../spice/bias.spice
.include ../spice/ota.spice
.include ../spice/shaper.spice
.include ../spice/leakage.spice
.include detector.spice

xcore vdd 0 in fold_x rep fg bsout fd_x core
xcsa vdd 0 in fold_y csa_out rep vgrf vbn vcn vcp repc boost_y csa
xbooster vdd 0 fold_y repc boost_x vbn vbp vcn booster
vboost boost_y boost_x dc 0 ac 0
xfollower vdd 0 fg bsout fd_y vbp vbg follower
xbias vdd 0 iref vbn vbp vcn vcp vbg bias
xota vdd 0 rep inn out_x vbn ota
xshaper vdd 0 csa_out rep vgrf inn out_y shaper
xleakage vdd 0 leak_x csa_out rep vbn vbp lc_en lc_pol leakage
vleak in leak_x dc 0 ac 0
xdet in bsout near far detector cdet={cdet}
cload out_y 0 2p

blcen lc_en_drive 0 v = {lcen} * v(vdd)
rlcen lc_en_drive lc_en 1k noisy=0
blcpol lc_pol_drive 0 v = {lcpol} * v(vdd)
rlcpol lc_pol_drive lc_pol 1k noisy=0

ibias 0 iref 10u
rbias iref 0 10meg noisy=0
