* CR-RC shaper with pole-zero cancellation, 1 us peaking
.subckt shaper vdd vss csa_out rep vgrf inn out

* C1, five copies of Cf
xc1_1 mid csa_out cap_cmim w=36.5u l=36.5u
xc1_2 mid csa_out cap_cmim w=36.5u l=36.5u
xc1_3 mid csa_out cap_cmim w=36.5u l=36.5u
xc1_4 mid csa_out cap_cmim w=36.5u l=36.5u
xc1_5 mid csa_out cap_cmim w=36.5u l=36.5u

* pole-zero element, five copies of Rf
* Same device, gate and body as Rf, drain on csa_out as in the CSA, so Rpz*C1 follows Rf*Cf over
* corners and the nonlinearity of Rf is largely copied (Rpz 0.39 MOhm at tt). No DC flows, because
* csa_out and inn both sit at the CSA level.
xpz_1 csa_out vgrf mid rep sg13_lv_pmos w=0.15u l=10u ng=1
xpz_2 csa_out vgrf mid rep sg13_lv_pmos w=0.15u l=10u ng=1
xpz_3 csa_out vgrf mid rep sg13_lv_pmos w=0.15u l=10u ng=1
xpz_4 csa_out vgrf mid rep sg13_lv_pmos w=0.15u l=10u ng=1
xpz_5 csa_out vgrf mid rep sg13_lv_pmos w=0.15u l=10u ng=1

* R1, four units of 26 kOhm
* C1*(R1||Rpz) = 0.83 us at tt, matched to R2*C2
* Every resistor of the shaper is rppd. It spreads 10% and moves +170 ppm/K, where rhigh spreads 25% and
* moves -2300 ppm/K, so the peaking time stays 0.83 to 1.19 us over corners instead of 0.66 to 1.45 us.
xr1_1 mid r1_1 vss rppd w=0.5u l=51.3u
xr1_2 r1_1 r1_2 vss rppd w=0.5u l=51.3u
xr1_3 r1_2 r1_3 vss rppd w=0.5u l=51.3u
xr1_4 r1_3 inn vss rppd w=0.5u l=51.3u

* R2 and C2
* R2/R1 = 4 puts 400 fC 0.30 V above the baseline at fast_hot, 0.24 V under vdd and about 0.1 V under
* the knee of the OTA output
xr2_1 out r2_1 vss rppd w=0.5u l=51.3u
xr2_2 r2_1 r2_2 vss rppd w=0.5u l=51.3u
xr2_3 r2_2 r2_3 vss rppd w=0.5u l=51.3u
xr2_4 r2_3 r2_4 vss rppd w=0.5u l=51.3u
xr2_5 r2_4 r2_5 vss rppd w=0.5u l=51.3u
xr2_6 r2_5 r2_6 vss rppd w=0.5u l=51.3u
xr2_7 r2_6 r2_7 vss rppd w=0.5u l=51.3u
xr2_8 r2_7 r2_8 vss rppd w=0.5u l=51.3u
xr2_9 r2_8 r2_9 vss rppd w=0.5u l=51.3u
xr2_10 r2_9 r2_10 vss rppd w=0.5u l=51.3u
xr2_11 r2_10 r2_11 vss rppd w=0.5u l=51.3u
xr2_12 r2_11 r2_12 vss rppd w=0.5u l=51.3u
xr2_13 r2_12 r2_13 vss rppd w=0.5u l=51.3u
xr2_14 r2_13 r2_14 vss rppd w=0.5u l=51.3u
xr2_15 r2_14 r2_15 vss rppd w=0.5u l=51.3u
xr2_16 r2_15 inn vss rppd w=0.5u l=51.3u
xc2 inn out cap_cmim w=36.5u l=36.5u

* baseline shift
* 22 units from vdd put 16/22 of the CSA's |Vgs| across R2, so the baseline sits that far below rep
* (0.51 V at tt, 0.27 V at slow_cold, 0.78 V at fast_hot). Both ends are referred to vdd and the ratio is
* rppd to rppd, so the shift tracks the CSA level and the resistor corner.
xshift_1 vdd shift_1 vss rppd w=0.5u l=51.3u
xshift_2 shift_1 shift_2 vss rppd w=0.5u l=51.3u
xshift_3 shift_2 shift_3 vss rppd w=0.5u l=51.3u
xshift_4 shift_3 shift_4 vss rppd w=0.5u l=51.3u
xshift_5 shift_4 shift_5 vss rppd w=0.5u l=51.3u
xshift_6 shift_5 shift_6 vss rppd w=0.5u l=51.3u
xshift_7 shift_6 shift_7 vss rppd w=0.5u l=51.3u
xshift_8 shift_7 shift_8 vss rppd w=0.5u l=51.3u
xshift_9 shift_8 shift_9 vss rppd w=0.5u l=51.3u
xshift_10 shift_9 shift_10 vss rppd w=0.5u l=51.3u
xshift_11 shift_10 shift_11 vss rppd w=0.5u l=51.3u
xshift_12 shift_11 shift_12 vss rppd w=0.5u l=51.3u
xshift_13 shift_12 shift_13 vss rppd w=0.5u l=51.3u
xshift_14 shift_13 shift_14 vss rppd w=0.5u l=51.3u
xshift_15 shift_14 shift_15 vss rppd w=0.5u l=51.3u
xshift_16 shift_15 shift_16 vss rppd w=0.5u l=51.3u
xshift_17 shift_16 shift_17 vss rppd w=0.5u l=51.3u
xshift_18 shift_17 shift_18 vss rppd w=0.5u l=51.3u
xshift_19 shift_18 shift_19 vss rppd w=0.5u l=51.3u
xshift_20 shift_19 shift_20 vss rppd w=0.5u l=51.3u
xshift_21 shift_20 shift_21 vss rppd w=0.5u l=51.3u
xshift_22 shift_21 inn vss rppd w=0.5u l=51.3u

* output capacitor
* 8 pF sets the loop crossover near 2.7 MHz and bounds the OTA's wideband noise at the output.
* It goes to vdd because the baseline follows vdd.
xcl_1 out vdd cap_cmim w=36.5u l=36.5u
xcl_2 out vdd cap_cmim w=36.5u l=36.5u
xcl_3 out vdd cap_cmim w=36.5u l=36.5u
xcl_4 out vdd cap_cmim w=36.5u l=36.5u

* wire loads
xw_mid mid vss cparasitic c=30f
xw_inn inn vss cparasitic c=30f
xw_out out vss cparasitic c=50f
.ends shaper
