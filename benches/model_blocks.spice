model_blocks: admittances, gains and noise of the blocks at in, fg, bsout and csa_out, for the channel model
.param hold_out=1e-18 hold_fd=1e-18
.include ../spice/core.spice
.include ../spice/csa.spice
.include ../spice/booster.spice
.include ../spice/follower.spice
.include ../spice/bias.spice
.include ../spice/ota.spice
.include ../spice/shaper.spice

* blocks as in the channel, without the detector
* vsense_csa carries the current into the CSA's own input pin, that is through Cf and Rf.
vdd vdd 0 {vdd}
xcore vdd 0 in fold rep fg bsout fd core
xcsa vdd 0 in_csa fold csa_out rep vgrf vbn vcn vcp repc boost csa
vsense_csa in in_csa dc 0
xbooster vdd 0 fold repc boost vbn vbp vcn booster
xfollower vdd 0 fg bsout fd vbp vbg follower
xbias vdd 0 iref vbn vbp vcn vcp vbg bias
xota vdd 0 rep inn out vbn ota
xshaper vdd 0 csa_out rep vgrf inn out shaper
cload out 0 2p
ibias 0 iref 10u
rbias iref 0 10meg noisy=0

* node holders
* A 1 F capacitor to a 0 V source holds a node at AC ground, or drives it, from 1 Hz up, and leaves its DC
* level to the circuit. csa_out and fd are held only when hold_out and hold_fd are 1.
chold_in in hold_in 1
vhold_in hold_in 0 dc 0 ac 0
chold_fg fg hold_fg 1
vhold_fg hold_fg 0 dc 0 ac 0
chold_bs bsout hold_bs 1
vhold_bs hold_bs 0 dc 0 ac 0
chold_out csa_out hold_out {hold_out}
vhold_out hold_out 0 dc 0 ac 0
chold_fd fd hold_fd {hold_fd}
vhold_fd hold_fd 0 dc 0 ac 0

* currents of the holders as voltages, 1 V per A, for .noise
hsense_in sense_in 0 vhold_in 1
hsense_fg sense_fg 0 vhold_fg 1
hsense_bs sense_bs 0 vhold_bs 1

.control
optran 1 1 1 0 0 0
op
let dc_in = v(in)
let dc_csa_out = v(csa_out)
let dc_fg = v(fg)
let dc_bsout = v(bsout)
let dc_out = v(out)
print dc_in dc_csa_out dc_fg dc_bsout dc_out

* each held node driven in turn
alter @vhold_in[acmag] = 1
ac dec 20 1 10g
wrdata model_drive_in.txt v(csa_out) i(vhold_in) i(vsense_csa) i(vhold_fg) i(vhold_bs)
alter @vhold_in[acmag] = 0
alter @vhold_fg[acmag] = 1
ac dec 20 1 10g
wrdata model_drive_fg.txt v(csa_out) i(vhold_in) i(vsense_csa) i(vhold_fg) i(vhold_bs)
alter @vhold_fg[acmag] = 0
alter @vhold_bs[acmag] = 1
ac dec 20 1 10g
wrdata model_drive_bs.txt v(csa_out) i(vhold_in) i(vsense_csa) i(vhold_fg) i(vhold_bs)
alter @vhold_bs[acmag] = 0

* CSA noise at its output, input held
noise v(csa_out) vhold_in dec 20 10 100meg 1
setplot previous
wrdata model_noise_csa.txt onoise_spectrum

* csa_out held: the shaper alone, then the noise currents into in, bsout and fg
alterparam hold_out = 1
reset
alter @vhold_out[acmag] = 1
ac dec 20 1 10g
wrdata model_drive_out.txt v(out) i(vhold_out)
alter @vhold_out[acmag] = 0
noise v(out) vhold_out dec 20 10 100meg 1
setplot previous
wrdata model_noise_shaper.txt onoise_spectrum
noise v(sense_in) vhold_in dec 20 10 100meg 1
setplot previous
wrdata model_noise_in.txt onoise_spectrum
noise v(sense_bs) vhold_bs dec 20 10 100meg 1
setplot previous
wrdata model_noise_bs.txt onoise_spectrum
noise v(sense_fg) vhold_fg dec 20 10 100meg 1
setplot previous
wrdata model_noise_fg.txt onoise_spectrum

* fg and bsout carry the follower's noise together. Their difference gives the real part of the correlation,
* and with bsout itself, which is i(vhold_bs)/(s 1F) across its holder, the imaginary part.
noise v(sense_fg, sense_bs) vhold_fg dec 20 10 100meg 1
setplot previous
wrdata model_noise_fg_difference.txt onoise_spectrum
noise v(sense_fg, bsout) vhold_fg dec 20 10 100meg 1
setplot previous
wrdata model_noise_fg_quadrature.txt onoise_spectrum

* the fg path alone
* With fd held as well, the follower's channel noise runs between the fd and bsout holders and no longer
* reaches fg through its Cgd, so the fg holder carries only the bias path and the gate currents.
alterparam hold_fd = 1
reset
noise v(sense_fg) vhold_fg dec 20 10 100meg 1
setplot previous
wrdata model_noise_fg_path.txt onoise_spectrum
.endc
.end
