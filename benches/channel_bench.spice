* Channel on its detector, as on the board
.include ../spice/channel.spice
.include detector.spice
.include csi_pulse.spice

xdut vdd 0 iref in bsout out channel
xdet in bsout near far detector cdet={cdet}
cload out 0 2p

* reference current from the bench
ibias 0 iref 10u
rbias iref 0 10meg noisy=0
