* Shaper OTA, one stage with current-mirror output
.subckt ota vdd vss inp inn out vbn

* tail bias
* unit NMOS, 12 uA at 0.81 V of Vds (tt op)
xbias_n pgate vbn vss vss sg13_lv_nmos w=4u l=1u ng=1
* 8 fingers at 1.5 uA keep the tail near weak inversion, gm/ID 20, Vdsat 0.12 V (sizing table pmos_L1)
xbias_p pgate pgate vdd vdd sg13_lv_pmos w=64u l=1u ng=8
* 23 uA (tt); still saturated with 0.11 V of Vds at slow_cold
xtail tail pgate vdd vdd sg13_lv_pmos w=128u l=1u ng=16

* input pair, own n-well
* Each side runs 80 fingers at 0.14 uA: gm/ID 29, gm 0.34 mS, Cgg 0.35 pF, white 7.8 nV/rtHz
* (sizing table pmos_L0.25 at 0.014 uA/um, and tt op).
* |Vgs| is 0.27 V at tt, 0.15 V at fast_hot and 0.36 V at slow_cold, at least 110 mV under the CSA input
* device, so the tail keeps its Vds with the inputs at the CSA level.
xin_p left inp tail tail sg13_lv_pmos w=800u l=0.25u ng=80
xin_n right inn tail tail sg13_lv_pmos w=800u l=0.25u ng=80

* NMOS mirrors
* Long devices at gm/ID 7.5 (gm 85 uS, a quarter of the pair's) with 64 um2 of gate each, for low 1/f
* noise (tt op, the sizing tables stop at L = 4 um)
xload_l left left vss vss sg13_lv_nmos w=8u l=8u ng=2
xload_r right right vss vss sg13_lv_nmos w=8u l=8u ng=2
xsink out left vss vss sg13_lv_nmos w=8u l=8u ng=2
xturn mirror right vss vss sg13_lv_nmos w=8u l=8u ng=2

* PMOS mirror
* 1.4 uA a finger, gm/ID 17, Vdsat 0.13 V (sizing table pmos_L2): the output swings to vdd - 0.13 V
xmirror_d mirror mirror vdd vdd sg13_lv_pmos w=64u l=2u ng=8
xsource out mirror vdd vdd sg13_lv_pmos w=64u l=2u ng=8

* wire loads
xw_tail tail vss cparasitic c=20f
xw_left left vss cparasitic c=20f
xw_right right vss cparasitic c=20f
xw_mirror mirror vss cparasitic c=20f
.ends ota
