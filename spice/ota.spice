* Shaper OTA, one stage with current-mirror output
.subckt ota vdd vss inp inn out vbn

* tail bias
* unit NMOS, 12 uA at 0.81 V of Vds (tt op)
xbias_n pgate vbn vss vss sg13_lv_nmos w=4u l=1u ng=1
* 16 fingers at 0.75 uA keep the tail in weak inversion, vdss 0.10 to 0.13 V over corners
xbias_p pgate pgate vdd vdd sg13_lv_pmos w=128u l=1u ng=16
* 23 uA (tt), twice the diode
xtail tail pgate vdd vdd sg13_lv_pmos w=256u l=1u ng=32

* input pair, own n-well
* Each side runs 120 fingers at 0.1 uA, in weak inversion (sizing table pmos_L0.25).
* The pair sits on rep, so the tail's Vds is the CSA input device's Vsg less the pair's. At 80 fingers
* and the old tail it kept -4.6 mV at three sigma at slow_cold. Twice as wide, the pair left the settled
* operating point at ff, 1.32 V, 85 C with high passives without convergence.
xin_p left inp tail tail sg13_lv_pmos w=1200u l=0.25u ng=120
xin_n right inn tail tail sg13_lv_pmos w=1200u l=0.25u ng=120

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
