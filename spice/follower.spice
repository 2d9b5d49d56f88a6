* Bootstrap follower: source, drain-current loop, drain sink and the fg bias path
.subckt follower vdd vss fg bsout fd vbp vbg

* Every PMOS here runs from a filtered copy of vbp. Unfiltered, the 106-unit source and the
* 105-unit sink carry about a hundred times the noise of the bias diode straight into bsout.
* The NMOS side is referenced locally so that it can be degenerated.

* filtered vbp
xrpgate vbp pgate vss rhigh w=0.5u l=50u b=13      ; 2.3 MOhm, 1.2 nA of gate leakage drops 2.4 mV
xcpgate1 pgate vdd cap_cmim w=81.6u l=81.6u        ; 2 x 10 pF, corner 3.5 kHz
xcpgate2 pgate vdd cap_cmim w=81.6u l=81.6u

* source into bsout
xmsource bsout pgate vdd vdd sg13_lv_pmos w=848u l=1u ng=106   ; 106 units, 1.02 mA = follower + shunt, gm/ID 10 (pmos_L1)

* shunt
xmshunt bsout shuntgate vss vss sg13_lv_nmos w=7.2u l=2u ng=6    ; six units (57 to 61 uA) held by the sense loop, gm 0.4 mS for a 6 MHz crossover at 330 pF

* folding device and its load
* The follower drain fd goes into the source of a common-gate NMOS, so fd stays quiet and
* the swing that drives the shunt appears at shuntgate instead. With the shunt gate on fd,
* the swing coupled through the follower's 1.5 pF Cgd into fg and doubled the follower noise.
* The follower's own gds loads fd beside the folding device, so only part of a change in the
* follower current reaches shuntgate. At 15 uA a current injected at shuntgate reached the output
* four times as strongly as the follower's own channel noise, and the load and folding device
* gave 8% of the noise at fast_hot. At 45 uA the factor is 1.9.
xmfold shuntgate casgate fd vss sg13_lv_nmos w=72u l=0.5u ng=12   ; 45 uA, gm/ID 24, 1/gm = 0.9 kOhm at fd
xrload vdd loadsource vss rhigh w=3u l=3.3u                       ; 1.7 kOhm, 75 mV, damps the load's noise
xmloadtop shuntgate pgate loadsource vdd sg13_lv_pmos w=120u l=1u ng=15   ; 15 units degenerated to 45 uA

* drain sink
* The degeneration sets the sink's ratio to the reference, which has three of these resistors. At
* 1/2 um their 3.5% mismatch gave the shunt current a sigma of 40 uA at slow_cold, enough to cut it
* off, so each is drawn 4/8.6 um for the same 3 kOhm.
xmsink fd sinkgate sinksource vss sg13_lv_nmos w=420u l=1u ng=105       ; 105 units, 1.02 mA = follower + folding device, gm/ID 13.6 (nmos_L1 13.3)
xrsink0 sinksource vss vss rhigh w=4u l=8.6u  ; 21 x 3.0 kOhm = 143 Ohm, 0.15 V
xrsink1 sinksource vss vss rhigh w=4u l=8.6u
xrsink2 sinksource vss vss rhigh w=4u l=8.6u
xrsink3 sinksource vss vss rhigh w=4u l=8.6u
xrsink4 sinksource vss vss rhigh w=4u l=8.6u
xrsink5 sinksource vss vss rhigh w=4u l=8.6u
xrsink6 sinksource vss vss rhigh w=4u l=8.6u
xrsink7 sinksource vss vss rhigh w=4u l=8.6u
xrsink8 sinksource vss vss rhigh w=4u l=8.6u
xrsink9 sinksource vss vss rhigh w=4u l=8.6u
xrsink10 sinksource vss vss rhigh w=4u l=8.6u
xrsink11 sinksource vss vss rhigh w=4u l=8.6u
xrsink12 sinksource vss vss rhigh w=4u l=8.6u
xrsink13 sinksource vss vss rhigh w=4u l=8.6u
xrsink14 sinksource vss vss rhigh w=4u l=8.6u
xrsink15 sinksource vss vss rhigh w=4u l=8.6u
xrsink16 sinksource vss vss rhigh w=4u l=8.6u
xrsink17 sinksource vss vss rhigh w=4u l=8.6u
xrsink18 sinksource vss vss rhigh w=4u l=8.6u
xrsink19 sinksource vss vss rhigh w=4u l=8.6u
xrsink20 sinksource vss vss rhigh w=4u l=8.6u

* sink reference
* The reference is cascoded from casgate at the folding device's density, so it sees the sink's own Vds.
* Without the cascode the sink ran 4 to 11% under its ratio over corners. At 1:21 the reference's own
* mismatch moved the shunt by 30 uA over six samples at slow_hot_low_rc, so the branch runs at 1:7.
* The cascode's drain sits on refhead, lifted above the reference's gate by xrshift. With its drain on
* refgate it kept only the degeneration drop and was 42 to 60 mV under vdss at the hot corners.
xmrefsource refhead pgate vdd vdd sg13_lv_pmos w=104u l=1u ng=13     ; 12 units for the reference and one for the bleed, xmctl adds three
xmrefcas refhead casgate refdrain vss sg13_lv_nmos w=234u l=0.5u ng=39 ; 0.63 uA/um, the folding device's density
xmref refdrain refgate refsource vss sg13_lv_nmos w=60u l=1u ng=15   ; 1:7 to the sink
xrref0 refsource vss vss rhigh w=4u l=8.6u                           ; three of the sink's resistors
xrref1 refsource vss vss rhigh w=4u l=8.6u
xrref2 refsource vss vss rhigh w=4u l=8.6u
xrshift refhead refgate vss rppd w=1u l=75u b=0                      ; 19 kOhm, 0.18 V at the bleed current
xmbleed refgate caslevel vss vss sg13_lv_nmos w=1.2u l=2u ng=1       ; mirrors xmcaslevel, one unit current

* The rppd and the reference's gate add a pole near the crossover of the reference's own loop, which
* left it 31 deg at fast_hot. The capacitor bypasses the rppd above a few MHz.
xcshift refhead refgate cap_cmim w=36u l=36u                         ; 1.9 pF

* shunt sense loop
* The shunt carries the source's current less the follower's, two currents near 1 mA, so a 0.5% mirror
* error moved it by 5 uA and bsout's window by 15 mV. A seventh shunt finger copies the shunt current
* into the reference, which closes a slow loop through the sink with a gain of 3 and its pole at the
* sink gate filter. The shunt settles where the sense finger carries one unit.
xmsense senseout shuntgate vss vss sg13_lv_nmos w=1.2u l=2u ng=1   ; one shunt finger
xmsensep senseout senseout vdd vdd sg13_lv_pmos w=8u l=1u ng=1     ; one unit
xmctl refhead senseout vdd vdd sg13_lv_pmos w=24u l=1u ng=3        ; three units, loop gain 3

* sink gate filter
* The sink gate leaks up to 3 nA at fast_hot. Through the 13 MOhm of triode PMOS used before, that
* cost 19 mV and put the sink 9% under its ratio. A 1 MOhm rhigh with 20 pF fixed the ratio but
* gave 12% of the output noise at fast_hot, so the resistor is 3 MOhm and the capacitor 40 pF.
xrfilter refgate sinkgate vss rhigh w=0.5u l=50u b=19   ; 3.0 MOhm, 2 MOhm and 6 mV at fast_hot
xcfilter1 sinkgate vss cap_cmim w=81.6u l=81.6u         ; 4 x 10 pF, corner 1.3 kHz
xcfilter2 sinkgate vss cap_cmim w=81.6u l=81.6u
xcfilter3 sinkgate vss cap_cmim w=81.6u l=81.6u
xcfilter4 sinkgate vss cap_cmim w=81.6u l=81.6u

* folding gate
* fd sits one shunt Vgs less a fixed drop above vss, so the folding device's Vds, the shunt's Vgs less
* fd, stays near that drop at every corner. With fd at one unit NMOS Vgs it was 17 mV under vdss at
* slow_cold while the sink under fd had only 35 mV at the fast corners. The drop is taken below the
* level diode, not below casraw, because the feed had no room above two stacked Vgs at 1.08 V and cold.
xmcaslevelfeed caslevel pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=2   ; two units, one for the diode and one for the drop
xmcaslevel caslevel caslevel vss vss sg13_lv_nmos w=1.2u l=2u ng=1   ; one shunt finger at one unit, as the sense finger
xrcasdrop caslevel casshift vss rppd w=1u l=46u b=1                   ; 24 kOhm, 0.24 V at one unit current
xmcasdrop casshift caslevel vss vss sg13_lv_nmos w=2.4u l=2u ng=2    ; twice the diode, takes the drop and xmcasbias
xmcasfeed casraw pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=1           ; one unit
xmcasbias casraw casraw casshift vss sg13_lv_nmos w=6u l=0.5u ng=1   ; folding device's L, sets casgate one Vgs above fd

* folding gate filter
* fd follows casgate and reaches fg through Cgd, so casgate is filtered like the sink gate.
xmcasfilter1 casraw vss casfilter1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xmcasfilter2 casfilter1 vss casfilter2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xmcasfilter3 casfilter2 vss casfilter3 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xmcasfilter4 casfilter3 vss casgate vdd sg13_lv_pmos w=0.15u l=10u ng=1
xccasgate casgate vss cap_cmim w=81.6u l=81.6u    ; 10 pF

* loop compensation
xrzero shuntgate shuntzero vss rhigh w=1u l=1.5u  ; 2.4 kOhm, zero near 12 MHz
xczero shuntzero vss cap_cmim w=60u l=60u         ; 5.4 pF, PM 64 deg at fast_hot with Cd 330 pF

* fg bias path
* The follower gate leaks about 1 nA out of fg (0.3 nA slow_cold, 3 nA fast_hot). This diode
* carries it to vbg 0.07 to 0.24 V below fg, so its small-signal resistance is nUT/Ig, about
* 35 MOhm at tt. It conducts hard whenever fg sits above that, which settles fg within 5 ms
* of power-up at every corner. Its noise density is 1.9 to 2.3 times 2qIg in the kit's model.
* We keep one diode at this density on purpose. A wider diode, alone or in a stack, sits near
* Vsd = 0 at fast_hot, where its own leakage makes far more noise than Ig does (25 times this
* diode's density for 200/0.5 um), and a stack of narrow ones does not fit under fg at slow_cold.
xmbias bgfilt bgfilt fg fg sg13_lv_pmos w=2u l=0.5u ng=1   ; 73 mV at 3 nA and 85 C, 0.24 V at 0.3 nA and -20 C

* vbg filter, 4.7 MOhm and 10 pF (3.4 kHz)
* It carries only the follower's gate current, so the drop is 1 to 14 mV over corners.
xrbg vbg bgfilt vss rhigh w=0.5u l=50u b=31
xcbg bgfilt vss cap_cmim w=81.6u l=81.6u
.ends
