* Bootstrapped APD readout channel
.include core.spice
.include csa.spice
.include booster.spice
.include follower.spice
.include bias.spice
.include ota.spice
.include shaper.spice
.include leakage.spice

.subckt channel vdd vss iref in bsout out lc_en lc_pol
xcore vdd vss in fold rep fg bsout fd core
xcsa vdd vss in fold csa_out rep vgrf vbn vcn vcp repc boost csa
xbooster vdd vss fold repc boost vbn vbp vcn booster
xfollower vdd vss fg bsout fd vbp vbg follower
xbias vdd vss iref vbn vbp vcn vcp vbg bias
xota vdd vss rep inn out vbn ota
xshaper vdd vss csa_out rep vgrf inn out shaper
xleakage vdd vss in csa_out rep vbn vbp lc_en lc_pol leakage
.ends
