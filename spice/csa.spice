* Folded cascode CSA around the core input device
.subckt csa vdd vss in fold csa_out rep vgrf vbn vbp vcn vcp

* folding sink, 125 units (1.15 mA at 0.2 V)
* gm 15.7 mS, gds 0.77 mS at tt. VA is only 1.5 V at Vds = 0.2 V, and this sets the open-loop gain.
XMsink fold sinkgate vss vss sg13_lv_nmos w=500u l=1u ng=125

* sink gate filter, 4.7 MOhm and 30 pF (1.1 kHz)
* Unfiltered, the unit diode's noise reaches fold 125 times over and is the largest term after the
* follower. The gate leaks 0.2 nA (tt) to 0.8 nA (fast_hot), so R is kept to a few mV of drop.
XRsink vbn sinkgate vss rhigh w=0.5u l=50u b=31
XCsink1 sinkgate vss cap_cmim w=70.7u l=70.7u
XCsink2 sinkgate vss cap_cmim w=70.7u l=70.7u
XCsink3 sinkgate vss cap_cmim w=70.7u l=70.7u
XCsink4 sinkgate vss cap_cmim w=70.7u l=70.7u

* output branch, 15 units (140 uA)
* cascode gm 2.3 mS, gm/gds 24 at tt; with 1.8 pF on fold the folding pole is near 230 MHz
XMcn csa_out vcn fold vss sg13_lv_nmos w=60u l=0.5u ng=15
XMcp csa_out vcp load vdd sg13_lv_pmos w=120u l=0.5u ng=15
XMload load loadgate vdd vdd sg13_lv_pmos w=120u l=1u ng=15

* load gate filter, 4.7 MOhm and 10 pF (3.4 kHz)
XRload vbp loadgate vss rhigh w=0.5u l=50u b=31
XCload loadgate vdd cap_cmim w=81.6u l=81.6u

* output load, 1 pF
* Holds the Cd = 0 crossover near 75 MHz, a third of the folding pole.
XCl csa_out vss cap_cmim w=25.8u l=25.8u

* wire loads
XCwout csa_out vss cparasitic c=150f
XCwsink sinkgate vss cparasitic c=50f

* feedback, Cf 2.0 pF
XCf in csa_out cap_cmim w=36.5u l=36.5u

* Rf, 1.7 MOhm at tt with 75 nA before it saturates
* The shaper's pole-zero element copies this line, n-well on rep included. The well sits on rep
* rather than vdd to drop the body effect, because vgrf has little room above vss on a slow supply.
XMrf csa_out vgrf in rep sg13_lv_pmos w=0.15u l=10u ng=1

* Rf gate replica, 75 nA at tt
XMrfrep vgrf vgrf rep rep sg13_lv_pmos w=0.15u l=10u ng=1
XMrfsink vgrf vbn vss vss sg13_lv_nmos w=0.15u l=10u ng=1

* core replica sink, 4 units
* Cascoded so that it sees the same 0.2 V as the folding sink and keeps the 1:27 ratio.
XMrepsink repc vbn vss vss sg13_lv_nmos w=16u l=1u ng=4
XMrepcas rep vcn repc vss sg13_lv_nmos w=16u l=0.5u ng=4
.ends csa
