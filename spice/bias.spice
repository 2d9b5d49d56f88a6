* Bias: unit gates, cascode gates and the follower gate bias
.subckt bias vdd vss iref vbn vbp vcn vcp vbg

* unit NMOS reference
* The stacked device puts the pin at about 0.63 V and doubles as a cascode gate, so the NMOS
* feeds below work at the reference's own Vds.
xmnref vbn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1       ; unit, 10 uA, Vgs 0.35 V, gm/ID 13.3 (nmos_L1)
xmnstack iref iref vbn vss sg13_lv_nmos w=20u l=0.5u ng=2 ; gm/ID 25, Vgs 0.28 V

* unit PMOS reference
xmpref vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1       ; unit, 10 uA, Vsg 0.52 V, gm/ID 10 (pmos_L1)
xmpfeed pfeed vbn vss vss sg13_lv_nmos w=4u l=1u ng=1
xmpfeedc vbp iref pfeed vss sg13_lv_nmos w=20u l=0.5u ng=2

* NMOS cascode gate, self-cascode replica
* The triode device's Vds is the fold level. It tracks the sink's Vdsat over process and temperature
* and keeps the sink 54 to 74 mV above its vdss, with fold at 0.19 to 0.25 V.
xmcnfeed cnref vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1
xmcn cnref cnref cnsource vss sg13_lv_nmos w=4.3u l=0.5u ng=1   ; 2.3 uA/um, the density of the replica cascode on rep
xmcntriode cnsource cnref vss vss sg13_lv_nmos w=0.75u l=1u ng=1 ; the sink's L, W sets fold

* PMOS cascode gate, self-cascode replica
* The triode device's Vsd is the load's Vsd: 0.13 V at slow_cold to 0.16 V at the hot corners,
* 15 to 29 mV over the load's vdss, which leaves the PMOS cascode at least 16 mV at fast_hot.
xmcptriode cpsource cpref vdd vdd sg13_lv_pmos w=7.5u l=1u ng=1   ; the load's L, W sets its Vsd
xmcp cpref cpref cpsource vdd sg13_lv_pmos w=48u l=0.5u ng=6      ; 0.21 uA/um, 1:10 of the cascode
xmcpfeed cpfeed vbn vss vss sg13_lv_nmos w=4u l=1u ng=1
xmcpfeedc cpref iref cpfeed vss sg13_lv_nmos w=20u l=0.5u ng=2

* cascode gate filters, 4.7 MOhm and 10 pF each (3.4 kHz)
* The CSA's cascodes and its replica cascode pass noise on these gates to the input and to rep.
* Only gate leakage flows, so the drop is under a millivolt.
xrcnfilter cnref vcn vss rhigh w=0.5u l=50u b=31
xccnfilter vcn vss cap_cmim w=81.6u l=81.6u
xrcpfilter cpref vcp vss rhigh w=0.5u l=50u b=31
xccpfilter vcp vdd cap_cmim w=81.6u l=81.6u

* follower replica
* bgtop is where bsout should sit: the shunt's Vgs plus about 0.26 V. bsout has to clear the shunt
* by 0.1 V at the hot corners and stay under vdd - 0.2 V at slow_cold, where vbg also needs 0.1 V.
* A follower replica at the follower's density takes off its Vsg, and a diode at the fg diode's
* density takes off that path's drop.
* The margin current is the feed less the replica's sink. With a 2-unit feed it spread by 6% over six
* samples and moved bgtop by 16 mV, so the feed is five units and the margin branch carries four.
xmbgfeed bgtop vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=5          ; 5 units, 4 to the margin and 1 to the replica
xrbgmargin bgtop bglevel vss rppd w=1u l=12.5u b=1                ; 0.23 to 0.27 V at 4 units over corners
xmbglevel bglevel bglevel vss vss sg13_lv_nmos w=4.8u l=2u ng=4   ; four shunt fingers at one unit each
xmbgfollower bgtarget bgtarget bgtop bgtop sg13_lv_pmos w=40u l=0.3u ng=4   ; 1/100 of the follower, gm/ID 24
xmbgsink bgtarget vbn vss vss sg13_lv_nmos w=4u l=1u ng=1
xmbgdiode vbg vbg bgtarget bgtarget sg13_lv_pmos w=200u l=0.5u ng=20       ; 100 x the fg diode
xrbgdiode vbg vss vss rhigh w=0.5u l=50u b=15                               ; 2.6 MOhm, about 80 nA, 100 x Ig at tt
.ends
