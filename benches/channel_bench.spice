* Channel on its detector, as on the board
.include ../spice/channel.spice
.include detector.spice
.include csi_pulse.spice

xdut vdd 0 iref in bsout out lc_en lc_pol channel
xdet in bsout near far detector cdet={cdet}
cload out 0 2p

* compensator pins, static CMOS levels that follow the supply
* A deck that sets lcdelay after this include holds lc_en low through its operating point and raises it then.
.param lcdelay=0
blcen lc_en_drive 0 v = {lcen} * v(vdd) * min(max((time - {lcdelay}) / 1u + 1, 0), 1)
rlcen lc_en_drive lc_en 1k noisy=0
blcpol lc_pol_drive 0 v = {lcpol} * v(vdd)
rlcpol lc_pol_drive lc_pol 1k noisy=0

* reference current from the bench
ibias 0 iref 10u
rbias iref 0 10meg noisy=0
