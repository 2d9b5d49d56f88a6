* Gain booster of the CSA's NMOS cascode
.subckt booster vdd vss fold repc boost vbn vbp vcn

* tail
xtail tail vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2           ; 2 units, 20 uA

* reference filter, 4.7 MOhm and 10 pF (3.4 kHz)
* fold follows the reference, so unfiltered the noise of the replica sink and of vbn on repc would
* reach the CSA input.
xrref repc reference vss rhigh w=0.5u l=50u b=31
xcref reference vss cap_cmim w=81.6u l=81.6u

* input pair, own n-well
* The inputs sit near 0.2 V, so the pair is PMOS and folds into NMOS.
xin_fold fold_side fold tail tail sg13_lv_pmos w=64u l=0.5u ng=8      ; 10 uA, gm/ID 21 to 28, wide for its noise
xin_ref ref_side reference tail tail sg13_lv_pmos w=64u l=0.5u ng=8

* folding sinks and cascodes
xsink_fold fold_side vbn vss vss sg13_lv_nmos w=6u l=1u ng=1          ; 1.5 units, 15 uA, 33 to 43 mV over vdss
xsink_ref ref_side vbn vss vss sg13_lv_nmos w=6u l=1u ng=1
xcas_fold boost vcn fold_side vss sg13_lv_nmos w=2.2u l=0.5u ng=1     ; 5 uA at the replica cascode's density, so fold_side sits near fold
xcas_ref mirror vcn ref_side vss sg13_lv_nmos w=2.2u l=0.5u ng=1

* mirror
xmirror_ref mirror mirror vdd vdd sg13_lv_pmos w=6u l=1u ng=1         ; 5 uA, 6 um2 for its flicker noise
xmirror_out boost mirror vdd vdd sg13_lv_pmos w=6u l=1u ng=1

* compensation, 1.5 pF
* Puts the booster's crossover at 15 to 17 MHz, a third of the CSA's at Cd = 0. Crossing near
* 100 MHz, the booster kept only 17 degrees against the folding pole, and near the CSA's own
* crossover it took 20 to 30 degrees from the CSA loop.
xccomp boost vss cap_cmim w=31.6u l=31.6u

* wire loads
xw_tail tail vss cparasitic c=20f
xw_boost boost vss cparasitic c=30f
.ends booster
