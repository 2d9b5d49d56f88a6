* Folded cascode CSA around the core input device
.subckt csa vdd vss in fold csa_out rep vgrf vbn vcn vcp repc boost

* folding sink, 117 units (1.06 mA at tt)
* The booster holds fold at repc, so the sink and the replica sink see the same Vds.
XMsink fold sinkgate vss vss sg13_lv_nmos w=468u l=1u ng=117   ; 117 units less the load's 10 leave the input 0.97 mA

* sink gate filter, 4.7 MOhm and 30 pF (1.1 kHz)
* Unfiltered, the unit diode's noise reaches fold 117 times over and is the largest term after the
* follower. The gate leaks 0.2 nA (tt) to 0.8 nA (fast_hot), so R is kept to a few mV of drop.
XRsink vbn sinkgate vss rhigh w=0.5u l=50u b=31
XCsink1 sinkgate vss cap_cmim w=70.7u l=70.7u
XCsink2 sinkgate vss cap_cmim w=70.7u l=70.7u
XCsink3 sinkgate vss cap_cmim w=70.7u l=70.7u
XCsink4 sinkgate vss cap_cmim w=70.7u l=70.7u

* output branch, 85 uA (80 to 91 uA over corners)
* Only 0.305 V lies between csa_out and vdd at fast_hot, so the PMOS devices are wide and run at
* 0.18 uA/um, where their vdss is about 0.14 V. The booster drives the NMOS cascode's gate.
XMcn csa_out boost fold vss sg13_lv_nmos w=60u l=0.5u ng=15    ; gm 1.65 mS, 0.13 V over vdss at the bottom of 400 fC at slow_cold
XMcp csa_out vcp load vdd sg13_lv_pmos w=480u l=0.5u ng=60     ; vdss 0.137 V at fast_hot, 16 mV of margin there
XMload load loadgate vdd vdd sg13_lv_pmos w=480u l=1u ng=60    ; vdss 0.143 V at fast_hot, 15 mV of margin there

* load reference, 1:10
* The feed is cascoded from vcn, so it runs at the sink's Vds and the load tracks the sink's units.
XMloadref loadref loadref vdd vdd sg13_lv_pmos w=48u l=1u ng=6       ; the load's fingers and L
XMloadcas loadref vcn loadfeed vss sg13_lv_nmos w=4.3u l=0.5u ng=1    ; the replica cascode's density
XMloadfeed loadfeed vbn vss vss sg13_lv_nmos w=4u l=1u ng=1           ; one sink unit

* load gate filter, 4.7 MOhm and 10 pF (3.4 kHz)
XRload loadref loadgate vss rhigh w=0.5u l=50u b=31
XCload loadgate vdd cap_cmim w=81.6u l=81.6u

* output load, 1 pF
* Holds the Cd = 0 crossover near 50 MHz, three times the booster's and well under the folding pole.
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
