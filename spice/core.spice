* Core: CSA input device with its replica, bootstrap follower and Cc
.subckt core vdd vss in fold rep fg bsout fd

* input device
* 1.0 mA, 0.4 uA/um, gm/ID 19.7 (pmos_L0.5), gm 20 mS, Cgg 6.3 pF, Ig 0.26 nA at tt
* white 1.0 nV/rtHz (gamma 1.28), flicker 6.4 nV/rtHz at 10 kHz over 1250 um2
XMin fold in vdd vdd sg13_lv_pmos w=2500u l=0.5u ng=250

* replica at rep, about 37 uA
* One finger more than the 1:27 current ratio, because the replica sits at Vds = Vgs and the input
* device at 1 V, and DIBL would otherwise put rep 4 mV below in.
XMrep rep rep vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10
* end dummies, one at each end of the five finger rows
XMdin1 vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMdin2 vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMdin3 vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMdin4 vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMdin5 vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMdin6 vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMdin7 vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMdin8 vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMdin9 vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMdin10 vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1

* bootstrap follower, own n-well
* 0.97 mA, 0.24 uA/um, gm/ID 23.8, gm 23.2 mS, Cg 5.9 pF, Cgd 1.5 pF, Ig 0.94 nA at tt
XMfol fd fg bsout bsout sg13_lv_pmos w=4000u l=0.3u ng=400
* end dummies, one at each end of the five finger rows
XMdfol1 bsout bsout bsout bsout sg13_lv_pmos w=10u l=0.3u ng=1
XMdfol2 bsout bsout bsout bsout sg13_lv_pmos w=10u l=0.3u ng=1
XMdfol3 bsout bsout bsout bsout sg13_lv_pmos w=10u l=0.3u ng=1
XMdfol4 bsout bsout bsout bsout sg13_lv_pmos w=10u l=0.3u ng=1
XMdfol5 bsout bsout bsout bsout sg13_lv_pmos w=10u l=0.3u ng=1
XMdfol6 bsout bsout bsout bsout sg13_lv_pmos w=10u l=0.3u ng=1
XMdfol7 bsout bsout bsout bsout sg13_lv_pmos w=10u l=0.3u ng=1
XMdfol8 bsout bsout bsout bsout sg13_lv_pmos w=10u l=0.3u ng=1
XMdfol9 bsout bsout bsout bsout sg13_lv_pmos w=10u l=0.3u ng=1
XMdfol10 bsout bsout bsout bsout sg13_lv_pmos w=10u l=0.3u ng=1

* coupling capacitor, 75 pF as ten 7.5 pF plates
* Each plate lowers the gain from noise current on fg into the input and the count of the follower's Cg
* in the noise. From 45 to 75 pF the ENC at fast_hot fell 8.6% on the schematic core, 90 pF would add
* only 2.1% more for another 10,000 um2 (ENC stretch in the design notes).
XCc1 fg in cap_cmim w=70.7u l=70.7u
XCc2 fg in cap_cmim w=70.7u l=70.7u
XCc3 fg in cap_cmim w=70.7u l=70.7u
XCc4 fg in cap_cmim w=70.7u l=70.7u
XCc5 fg in cap_cmim w=70.7u l=70.7u
XCc6 fg in cap_cmim w=70.7u l=70.7u
XCc7 fg in cap_cmim w=70.7u l=70.7u
XCc8 fg in cap_cmim w=70.7u l=70.7u
XCc9 fg in cap_cmim w=70.7u l=70.7u
XCc10 fg in cap_cmim w=70.7u l=70.7u

* vss is the substrate ring around both devices, so it has no device here
.ends core
