* Shaper OTA, one stage with current-mirror output
.subckt ota vdd vss inp inn out vbn

* tail bias
* unit NMOS, 12 uA at 0.81 V of Vds (tt op)
xbias_n pgate vbn vss vss sg13_lv_nmos w=4u l=1u ng=1
* 16 fingers at 0.75 uA keep the tail in weak inversion, vdss 0.10 to 0.13 V over corners
xbias_p pgate pgate vdd vdd sg13_lv_pmos w=128u l=1u ng=16
* 23 uA (tt), twice the diode; 26 mV over vdss at slow_cold
xtail tail pgate vdd vdd sg13_lv_pmos w=256u l=1u ng=32

* input pair, own n-well
* Each side runs 160 fingers at 0.07 uA, deep in weak inversion, with Cgg about 0.7 pF.
* The tail's Vds is the CSA input device's Vsg less the pair's, because the pair sits on rep. At 80
* fingers the tail had 0 to 24 mV over vdss, so the pair is twice as wide at the same current, which
* lowers |Vgs| to 0.24 V at tt, 0.12 V at fast_hot and 0.34 V at slow_cold.
xin_p left inp tail tail sg13_lv_pmos w=1600u l=0.25u ng=160
xin_n right inn tail tail sg13_lv_pmos w=1600u l=0.25u ng=160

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
