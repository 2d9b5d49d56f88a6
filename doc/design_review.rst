Design review
=============

The plan was reviewed before any circuit existed, and a second set of cases was worked through later, still on the
plan alone. The first complete channel then gave a third set, and the bias and booster change a fourth, each
reviewed before it was built. The signed-off channel gave a fifth set (X1 to X9), and the change of the
follower's reference that answers two of them a sixth (Y1 to Y3), reviewed before it was built. The range work
gave a seventh (Z1 to Z7), and the shunt's sense loop that answers Z3 an eighth (S1 to S8), reviewed before it
was built. Each finding below is a concrete failing case, and the last column names the test or
run that covers it. In the first two tables the figures come from ``signoff run signoff/channel.toml`` on the
first complete channel (schematic, four corners). In the last two they come from ``signoff sim`` of every bench of
``signoff/channel.toml`` at the five corners, with the core extracted from its layout and the other blocks on the
schematic.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The follower's own noise sits on Cd plus about 14 times its gate capacitance, because its source moves with
       its noise and Cg couples that back to ``fg``. With the kit's PMOS thermal factor the plan came to about
       5600 e- at tt and 7900 e- at fast_hot.
     - serious
     - The follower and Cc are chosen by a joint white, 1/f and gate-current search over the kit's own operating
       points (``sizing/follower_noise.py``): 4000/0.3 um at 1 mA, Cg 6.4 pF, Cc 30 pF. The larger Cc lowers the
       gain from noise current on ``fg`` from 12.8 to 8.7 and keeps Cg under Cc/4.
     - ``noise`` prints ``enc_e`` and the follower's share of the output noise power at every corner (85% at tt,
       90% at fast_hot). ``make sizing`` prints the search. The ``model`` bench prints the model's breakdown at every
       corner, with the follower's series noise and the ``fg`` path apart (67% and 9% of the power at tt).
   * - R2
     - The untrimmed rhigh and cap_cmim spread the peaking time from about 0.6 us to 1.5 us, and series noise grows
       at the short end, so a budget made at 1 us misses fast_hot.
     - serious
     - The noise budget is held at fast_hot. The bias, cascode and sink gates were filtered until fast_hot met the
       row (see the design notes).
     - ``noise`` prints ``peaking_us`` beside ``enc_e``: 0.67 us and 5691 e- at fast_hot, 1.46 us and 3569 e- at
       slow_cold.
   * - R3
     - The shaper baseline follows the CSA level, which is only 0.31 V under vdd at fast_hot, and an OTA whose
       output is a drain of its input pair compresses 300 and 400 fC.
     - serious
     - Current-mirror OTA whose output reaches vdd - Vdsat, and a resistive baseline shift from vdd into the
       virtual ground that puts the baseline 0.27 V (slow_cold) to 0.78 V (fast_hot) above ground, R2/R1 = 4.
     - ``inl`` at every corner and with mismatch at slow_cold. The run at fast_hot gives 0.05%, the worst corner
       is slow_cold with 0.56%.
   * - R4
     - With 6 mS of input gm the CSA loop crosses over between the pole and the zero that the bootstrap puts into
       its feedback factor: about 45 degrees at 330 pF and 25% overshoot.
     - serious
     - Input gm 20 mS at 1 mA and a follower whose local-loop boost stays below about 5 MHz with 330 pF, so the CSA
       crosses over near 50 MHz, far above the pair.
     - ``csa_loop`` prints the margin at Cd 0, 30, 100, 330 pF and 1 nF: 72.8, 76.4, 84.1, 88.8 and 90.3 degrees at
       tt, never under 72 degrees at any corner. ``rise`` at slow_hot gives 32.9 ns with 20% overshoot, which is
       over the plan's 10% budget (see the design notes).
   * - R5
     - At power-up Cc lifts ``fg`` 0.2 to 0.46 V above ``vbg``, and a symmetric pseudo-resistor of several GOhm
       leaves it there for far longer than 20 ms, with the bootstrap off.
     - serious
     - ``fg`` is biased by a diode-connected PMOS that carries the follower's gate current to ``vbg``. It conducts
       hard whenever ``fg`` is high. The bench holds the far node at the DC level of ``bsout``.
     - ``startup`` ramps vdd from 0 V in 10 us and compares the peak 20 ms later with the settled one: 0.99995 to
       1.0002 over the four corners.
   * - R6
     - A failed operating point silently becomes a 10 us transient, and AC and noise runs can pass on a wrong bias.
     - minor
     - Every deck turns that fallback off (``optran 1 1 1 0 0 0``) and prints the DC levels of ``in``,
       ``csa_out``, ``fg``, ``bsout`` and ``out``.
     - every bench
   * - R7
     - A 10 MOhm weak-inversion Rf saturates near 2.6 nA, and an INL run with its charges close together fails
       falsely.
     - minor
     - Rf is 0.15/10 um in moderate inversion, 1.7 MOhm at tt. Each INL charge has its own transient.
     - ``inl``. Rf's range is 75 nA at tt but only about 25 nA at slow_cold, which is under the plan's 50 nA (see
       the design notes).
   * - R8
     - The line for the ``fg`` path was under its own estimate (244 e- against 200 e-).
     - minor
     - Raised in the plan to 300 to 400 e-. The path is now a diode that carries the follower's gate current, so its
       noise is the shot noise of that current. It gives about 1260 e- at tt and 2000 e- at fast_hot (1 and 3 nA),
       well over the line. A stack of diodes would lower it and is not used yet.
     - ``noise``, per-device totals in its run folder (``noise_totals.txt``)
   * - R9
     - The follower's overlap Cgd is 0.8 to 1.5 pF on ``fg``, so Ab may land near 0.90.
     - minor
     - Cc went to 30 pF, which gives Ab 0.925 from the sizing script.
     - ``function``: retention 0.935 to 0.960 over corners.
   * - R10
     - A 20 ms start-up run with a 1 ns step takes hours.
     - minor
     - A 1 us maximum step, with the charge pulse's PWL points as breakpoints.
     - ``startup``: the four corners take under a minute.

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The gain, ENC and rise-time rows run in a configuration of kind models on the schematic core. Capacitance
       added on ``fg`` or resistance in the follower's source by the layout would not show in them.
     - serious
     - The core is drawn (``layout/core.py``). It lost its estimated wire loads, and ``signoff/channel.toml`` gives
       it its layout key, so every row of the channel simulates the extracted core at every corner. The core's own
       configuration of kind analog holds DRC, LVS and the retention row on the extracted core.
     - ``signoff run signoff/core.toml``: DRC and LVS clean, ``core_gain_retention`` met at the five corners.
   * - S2
     - With 12 mS of input gm and 24 mS in the follower the CSA crosses over between the bootstrap's pole and zero
       at 330 pF (about 45 degrees), and a super source follower's boost moves the zero further up.
     - serious
     - Input gm is 20 mS against 23 mS in the follower, and the follower's shunt is kept small (0.52 mS) so the local
       loop crosses over at 5 MHz with 330 pF.
     - ``csa_loop`` at 330 pF: 88.4 to 95.2 degrees over corners. ``follower_loop`` at 330 pF: 50.9 degrees at
       fast_hot.

Findings on the first circuit
-----------------------------

These were measured on the first complete channel with its own benches, at the locked corners and at crossings run
in a scratch copy, or worked by hand from its netlists and operating points.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With ss devices at 1.08 V and 85 C and low passives the retention was 0.909 (limit 0.92), and 0.923 with ff
       devices there. The CSA's DC loop gain was 44.6 dB against 53.5 dB at tt.
     - serious
     - Both crossings are locked corners (``slow_hot_low_rc``, ``fast_hot_low_vdd``). The NMOS cascode is gain
       boosted and the PMOS side kept in saturation, so the loop gain at 270 pF and 200 kHz is at least 35 dB at
       every corner, and the schematic keeps a retention of at least 0.94.
     - ``gain_retention`` at five corners: 0.9713 (``slow_hot_low_rc``) to 0.9724 (tt). ``csa_loop`` prints
       ``csa_270p_200khz_db``: 39.0 dB (``slow_hot_low_rc``) to 44.9 dB (slow_cold), with 73 to 81 dB at DC.
   * - V2
     - ENC 5691 e- at fast_hot and 5704 e- at ``fast_hot_low_vdd``, 5% under the limit before the layout adds
       capacitance on ``fg`` and ``in``. The follower and Cc search had stopped on its own boundary.
     - serious
     - Cc went from 30 to 45 pF, the follower's folding current from 15 to 45 uA, and the drain sink got a cascoded
       reference with a new gate filter. The search (``make sizing``) now spans 0.13 to 1 um, 200 to 1200 fingers,
       0.97 to 1.92 mA and 15 to 60 pF. It shows under 3% to gain from twice the current, so the follower stays
       4000/0.3 um at 0.97 mA.
     - ``enc`` at five corners: 3091 e- (slow_cold) to 4661 e- (fast_hot), 4655 e- at ``fast_hot_low_vdd``. ``make
       sizing`` prints the search.
   * - V3
     - Retention 0.935 at fast_hot, 1.5% above the limit before extraction.
     - serious
     - As V1.
     - ``gain_retention`` at fast_hot: 0.9714.
   * - V4
     - ``fold`` followed the 19 kOhm rhigh of the cascode bias (0.26 V slow_cold, 0.17 V fast_hot, 0.14 V at
       ``slow_hot_low_rc``, where the folding sink sat under its saturation voltage), and the PMOS load had 0.13 V
       at fast_hot.
     - serious
     - Both cascode gates come from self-cascode replicas (a diode-connected replica of the cascode over a triode
       device at the sink's length, at 10 uA), which track the saturation voltage rather than a resistor. The booster
       holds ``fold`` at the replica sink's drain, and the PMOS load takes its Vsd from a replica of the same kind.
     - Every channel and loop bench prints ``dc_fold`` and the margins of the sink, both cascodes and the load:
       ``fold`` 0.186 V (slow_cold) to 0.254 V (fast_hot), the sink 54 to 74 mV over its saturation voltage, the PMOS
       cascode and load at least 17.8 and 14.6 mV over theirs.
   * - V5
     - A larger |Vgs| of the input device lowers the shaper baseline 1.7 times as much, into the triode region of
       the OTA's output NMOS at slow_cold.
     - serious
     - The input device is unchanged. The PMOS side gets its room from wide devices at 0.18 uA/um and a load
       reference that tracks the sink.
     - ``inl`` and ``inl_mismatch`` at slow_cold: 0.66%, and 0.63 to 0.71% in six mismatch samples.
   * - V6
     - A stack of two ``fg`` diodes needs 0.48 V at slow_cold, where ``fg`` sits near 0.38 V, and saves the noise
       power over n, not the rms current.
     - serious
     - No stack (see W2 below).
     - ``noise`` per-device totals.
   * - V7
     - A wider follower adds capacitance on ``fd``, a pole of its local loop: at 600 fingers the margin at fast_hot
       with 330 pF would fall to about 45 degrees.
     - serious
     - The follower keeps its 400 fingers. Its folding device runs at three times the current, which keeps the ``fd``
       pole far above the crossover, and the loop at fast_hot with 330 pF is a constraint of the search.
     - ``follower_phase_margin`` at five corners: at least 62.3 degrees (fast_hot, 330 pF).
   * - V8
     - At DC the CSA drives Rpz + R1, in band R1 alone, so the DC figure overstates the in-band loop gain by about
       30 dB.
     - minor
     - The budget is the loop gain at 270 pF and 200 kHz.
     - ``csa_loop``
   * - V9
     - A booster inside the CSA closes a loop that no bench would see.
     - minor
     - The booster is its own leaf block with its own Tian bench at its output, and its doublet is read on the
       CSA step at Cd = 0.
     - ``booster_phase_margin`` (a row of the project's own configuration) at Cd 0 and 330 pF: 71.4 to 73.7 degrees.
       ``rise``
       prints the settling of the step at Cd = 0: 5.2 to 5.7 ns of rise with 11 to 13% overshoot, within 1% after 30
       to 35 ns.
   * - V10
     - The worst ENC case (ff, 1.08 V, 85 C, low passives) was no corner of CI.
     - minor
     - Locked as ``fast_hot_low_vdd``.
     - ``enc``

Findings on the bias and booster change
---------------------------------------

The change (replica cascode bias, a gain booster on the NMOS cascode, the follower's noise) was worked through by
hand and with single-device and small-stack runs of the kit before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At fast_hot only 0.305 V lies between ``csa_out`` and vdd. At 140 uA and 85 C the PMOS saturation voltage
       stays near 0.14 to 0.15 V even at 480 um, so 50 to 60 mV of margin on both the load and the cascode cannot
       be had. With the load at its margin the cascode would sit 30 to 40 mV in triode.
     - minor
     - The output branch runs at 80 to 91 uA through 480 um PMOS devices at 0.18 uA/um. The load takes its Vsd from a
       self-cascode replica and the cascode keeps the rest. The rule is that each PMOS device keeps at least 10 mV
       over its saturation voltage at the DC level, because a positive charge moves ``csa_out`` down and only adds
       room.
     - ``margin_pcas_mv`` and ``margin_load_mv`` in every bench: at least 14.6 mV on the load and 17.8 mV on the
       cascode at the nominal corners. In six mismatch samples at each corner the load falls to 9.7 mV at
       ``fast_hot_low_vdd``, just under the rule.
   * - W2
     - A diode 100 times wider on ``fg`` drops only 2 mV at 3 nA at fast_hot, because it sits near Vgs = 0 where
       its own leakage is far above 3 nA. Its noise at 100 kHz is 5.3e-26 A2/Hz, 25 times that of the 2 um
       diode, so a stack of two would raise that path's noise power about twelve times.
     - serious
     - The ``fg`` path keeps one diode at the present density. The path's share is lowered by a larger Cc instead.
     - ``enc`` and the per-device totals of ``noise``.

Findings on the signed-off channel
----------------------------------

These were worked through on the channel once every row was met at the five corners with the core extracted.
The figures come from ``signoff sim`` of the channel's benches at the locked corners and at crossings, and from
six fixed-seed mismatch samples, with the core extracted from its layout and the other blocks on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At ss, 1.08 V, 85 C with high passives the operating point does not converge with the extracted core, and
       ngspice's pseudo-transient hands over a state with the booster output at 11 mV, the NMOS cascode off and
       ``fold`` at the rail.
     - serious
     - That state is the pseudo-transient's hand-over point 100 us into a transient from 0 V, while the slow bias
       filters are still charging. Continued in time it reaches the working state, and a 20 ms pseudo-transient
       lands there. No second state was found, and a clamp that turns the cascode on made one at fast_hot, so
       none is built. The operating point converges 1 C and 10 mV away and with ``reltol=1e-3``, so the failure
       is the solver's tolerance over 680 extracted instances. No solver setting was changed. Open.
     - ``signoff/slow_hot_high_rc.toml``: the ``powerup`` row (no operating point at full supply) is met; its
       ``function`` and ``startup`` rows stay open on the operating point. ``make crossings`` runs the other seven
       crossings and the power-up there with a 10 us and a 1 ms ramp.
   * - X2
     - The ENC stretch row (4000 e-) was missed at fast_hot (4661), fast_hot_low_vdd (4655) and
       ``slow_hot_low_rc`` (4385).
     - serious
     - Three measured attempts: the shaper's resistors in rppd (peaking 0.83 to 1.19 us instead of 0.66 to
       1.45 us), Cc from 45 to 75 pF, and 1.5 times the follower current (not kept: the shunt starved at
       slow_cold). The first two are built and give 4219, 4212 and 4026 e- at those corners. The follower's
       device is at its area optimum, so the rest is out of reach with this follower.
     - ``enc_stretch`` at five corners (printed), the ENC stretch section of the design notes
   * - X3
     - Six samples at ``slow_hot_low_rc`` put ``bsout`` from -8.9 to 64.2 mV over its lower limit, three sigma at
       -52.4 mV.
     - serious
     - A sink reference at 1:7 instead of 1:21 and a source of 106 units put three sigma at -2.1 mV. That change
       failed its clean-clone CI run on the solver (see the design notes), so it is not in the product. Open.
     - ``bsout_window_low`` (six samples, 3sigma, ``slow_hot_low_rc``) and ``bsout_window_high`` (slow_cold)
   * - X4
     - The follower's reference cascode sat 42 to 60 mV under its saturation voltage at both fast corners and
       ``slow_hot_low_rc``, and the OTA tail kept 0 to 17 mV.
     - serious
     - With the reference cascode's drain on a head 0.11 V above the reference's gate (rppd with a one-unit
       bleed, bypassed by 1.9 pF) it kept 24 to 316 mV, and an OTA pair and tail twice as wide gave the tail
       25.7 to 60.1 mV. Together they broke the shaper loop's operating point at tt and fast_hot, and the
       follower change alone failed CI on the solver, so neither is in the product. Open.
     - ``margin_refcas_mv`` and ``margin_tail_mv`` in every channel bench; ``reference_cascode_margin`` and
       ``ota_tail_margin`` rows (six samples, 3sigma)
   * - X5
     - The CSA step at 270 pF overshoots 12 to 24% (11 to 22% before Cc went to 75 pF).
     - minor
     - Left as it is, because no fix here touches the follower's loop dynamics beyond its bias.
     - ``rise`` prints ``rise_ns_overshoot_pct``
   * - X6
     - Three of six mismatch samples at ``slow_hot_low_rc`` ran thirteen times longer from the sparse solver's
       fill-in.
     - minor
     - No pivot threshold cures it (1e-5 to 1e-2 each fill another sample's matrix, 1e-2 one of slow_cold's that
       CI runs), and KLU fails operating points, so the solver stays as it is. Samples that still run slow are
       listed open.
     - ``make inl-mismatch``; the Solver section of the design notes
   * - X7
     - The datasheet's results table held two corners in a cell and a shifted row.
     - minor
     - ``doc/tables.py`` writes every table of figures from a run's ``spec/values.csv`` and logs.
     - ``tests/test_tables.py``; ``make datasheet``
   * - X8
     - The model's ENC was 12 to 16% under the transistors' at every corner.
     - minor
     - The shaper's measured response changed it by under 1%. The follower's noise now enters as the correlated
       pair of currents into ``fg`` and ``bsout`` that its block runs measure, which gave 0.5 to 2.1% over at the
       five corners with Cc at 45 pF, and 1.2% at tt with Cc at 75 pF (clean-clone CI run).
     - ``model_enc_agreement`` at tt; ``make model-agreement`` at every corner
   * - X9
     - CI took 29.5 minutes, and the fault on Cc reran the whole model bench with the channel decks at five
       corners.
     - minor
     - ``model_blocks`` (block runs and model) carries the bootstrap row and the Cc faults, and ``model`` runs the
       channel decks at tt for the agreement row.
     - CI time of the clean-clone run (README)

Findings on the follower reference change
-----------------------------------------

The change for X3 and X4 was worked through before it was built, by hand and with ``signoff sim`` runs of a
scratch copy on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The rppd in series with the reference's gate adds a pole near the reference loop's 120 MHz crossover. By
       Tian's method with a probe at the gate of ``xmref``, 30.9 deg at fast_hot, 35.3 at tt and 45.0 at
       slow_cold, against 75.1 deg without the rppd.
     - serious
     - A 1.9 pF cap_cmim across the rppd (``xcshift``). With the core extracted the loop kept 71.4 to 79.9 deg at
       the five corners (scratch copy with the probe). Built with the sense loop (S1 to S7), with the rppd at
       75 um.
     - ``reference_loop_peaking`` (``refloop``, 6.05 dB at fast_hot without the capacitor, at most 0.094 dB with
       it, clean-clone CI run of c01b52f)
   * - Y2
     - The follower's folding device sat 17 to 27 mV under its saturation voltage at slow_cold, and a uniform
       shift of ``fd`` cannot help because the sink has only 35 mV at both fast corners.
     - serious
     - ``casgate`` from a diode at the shunt's L and density less 0.24 V across an rppd gave the folding device
       14.4 to 42.2 mV and the sink 39 to 142 mV nominally, and -36.7 mV at three sigma at ``slow_hot_low_rc``.
       Built with the sense loop, which holds the shunt current, so the folding device keeps 5.9 mV at three sigma
       of 30 samples at ``fast_hot_low_vdd``.
     - ``margin_fold_mv`` and ``margin_fsink_mv`` in every channel bench; ``folding_device_margin`` row
   * - Y3
     - Comments beside the changed devices gave the old units and ratios.
     - minor
     - Rewritten with the change, which is now built.
     - none

Findings on the range work
--------------------------

The landing of the range work was worked through with clean-clone CI runs and ``signoff sim`` of scratch copies,
with the core as signoff extracts it and as one instance per device.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - CI was not reliably green. ``shaper_phase_margin`` at slow_cold ran past signoff's 30-minute limit in one
       clean-clone run, because the sparse solver filled in among the 680 single-finger instances of the
       extracted core.
     - serious
     - ``make extracted`` merges signoff's extraction into one instance per device (``layout/merge.py``, with
       its tests), and ``signoff/channel.toml`` and ``signoff/slow_hot_high_rc.toml`` name that netlist as the
       core's ``extracted``. The layout faults rebuild it. ``function``, ``noise`` and ``supply`` agree at the
       five corners on both netlists (design notes, Merged extracted netlist).
     - ``tests/test_merge.py``; the equivalence table; ``signoff run signoff/channel.toml`` in 2.4 minutes on
       six cores
   * - Z2
     - The operating point at ss, 1.08 V, 85 C with high passives failed, so ``crossing_gain_retention`` and
       ``crossing_startup`` stayed open.
     - serious
     - As Z1. On the merged netlist the crossing meets retention 0.97285, start-up 0.99994 and power-up 0.99996
       at ``reltol=1e-4``, with no solver option.
     - ``signoff run signoff/slow_hot_high_rc.toml`` (45 s)
   * - Z3
     - The ``bsout`` window and the folding device miss three sigma, and crossings thin the reference cascode
       and OTA tail further. The shunt carries the difference of two currents near 1 mA.
     - serious
     - A seventh shunt finger senses the shunt current and trims the sink's reference, so the shunt holds 57 to
       61 uA at every corner (sigma 1.7 to 1.9 uA instead of 6 to 8). Built with the shifted reference head, the
       folding gate from a shunt replica, a five-unit ``bgtop`` feed and a wider OTA pair and tail. Three
       attempts before it are recorded in the design notes (Shunt current held by a sense loop). The rows give
       +14.3 mV (``bsout`` low), +11.0 mV (high), +41.4 mV (reference cascode), +13.8 mV (OTA tail), +5.9 mV
       (folding device) and +14.8 mV (follower sink) at three sigma of 30 samples.
     - ``bsout_window_low``, ``bsout_window_high``, ``folding_device_margin``, ``reference_cascode_margin``,
       ``ota_tail_margin``, ``follower_sink_margin``; ``sense_loop_gain`` and ``sense_loop_peaking``
   * - Z4
     - CI took 32.6 to 35.2 minutes, and a failed run 57.
     - minor
     - As Z1.
     - CI time of two clean-clone runs (README)
   * - Z5
     - The model's retention without the bootstrap read 0.9641 at tt and 270 pF against 0.9394 quoted for the
       transistors.
     - minor
     - A transistor deck with the detector's far node on board ground (``benches/no_bootstrap.spice``, run by
       the ``model`` bench) gives 0.9638 at 270 pF and 0.8712 at 1 nF at tt, within 0.0003 and 0.0010 of the
       model, so no term was missing. The quoted pair was not reproduced by any tie-off of the far node or
       ``bsout`` or by either netlist. The CSA output's own peak ratio (0.9389 and 0.7926) comes closest. The
       datasheet's sentence on what the whole Cd costs now follows the transistors.
     - ``model`` bench at tt (``retention_no_bootstrap_difference``); ``tests/test_model.py``
   * - Z6
     - The README had no table of results.
     - minor
     - ``make datasheet`` writes the README's table of results from the runs it names, with each row's worst
       corner, verdict and run.
     - ``tests/test_tables.py``; README
   * - Z7
     - ``input_rate``'s 20 us train (three pulses at 100 kHz) read 100 kHz as held at the slow corners, where
       its 40 nA mean passes Rf's range.
     - minor
     - The datasheet's rates follow the current column.
     - 24-pulse runs (design notes)

Findings on the shunt's sense loop
----------------------------------

The sense loop for Z3 was worked through before it was built, with ``signoff sim`` runs of scratch copies of the
channel (merged extracted core), including copies with the loop opened, with a series break at the control
mirror's gate, and with the mismatch of one group of devices switched off. The figures in the failing cases are
from that prototype. It had the OTA pair twice as wide and the old ``bgtop`` feed. S8 came later, from the first
clean-clone CI run of the built change.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``follower_phase_margin`` could no longer be measured. The sense loop takes the shunt current over below
       a few kHz, so the return ratio at ``fd`` is 0.297 at 1 Hz at tt, and the loop-gain script stopped on a
       gain under 1 at its lowest frequency. The loop itself crosses upward at 2.1 to 6.3 kHz with 109 to
       110 deg and downward with 67.0 to 121.6 deg.
     - serious
     - ``measure/loopgain.py`` judges every unity crossing and reports the smallest margin, with tests of nested
       loops, the worse crossing at either end, and a crossing past -180 deg.
     - ``tests/test_loopgain.py``; ``follower_phase_margin`` (66.9 deg at worst, clean-clone CI run of c01b52f)
   * - S2
     - ``bsout_window_low`` was met on six samples only. With 30 samples at ``slow_hot_low_rc`` sigma was
       13.5 mV instead of 7.9 and three sigma -11.4 mV, with ``bsout_window_high`` at 5.3 mV and the reference
       cascode at 3.3 mV. With the bias block's mismatch off sigma fell to 5.4 mV.
     - serious
     - ``bgtop``'s margin branch carries four units from a five-unit feed, so its current is no longer the
       difference of two single units, and the margin is centred between the two corners. The reference shift
       went to 0.18 V. The six window and margin rows take 30 samples. With 30 samples they give 14.3, 11.0,
       41.4, 13.8, 5.9 and 14.8 mV. The unit references behind ``vbp`` and ``vbn`` are the next lever.
     - the six rows with 30 samples
   * - S3
     - The scratch clone's ``supply`` deck included a diagnostic file outside the clone, which stops the whole
       configuration in a clean clone.
     - serious
     - The product's ``supply`` deck never had that include. Diagnostics stay in scratch copies.
     - clean-clone CI run (README)
   * - S4
     - ENC rises by 20 to 63 e- (4219 to 4265 at fast_hot, 4027 to 4090 at ``slow_hot_low_rc``). Below the sense
       loop's crossing the low-frequency noise of ``pgate`` and the source reaches ``bsout``. With the loop open
       the prototype gave 4202 and 4015 e-.
     - minor
     - Not fixed. 40 pF more on the sink gate gave 4147 e- at fast_hot but would take the channel's MIM over the
       kit's recommended total for a chip, and a triode-PMOS filter at the control gate moved the crossing only
       to 0.4 to 3.8 kHz. The enc row keeps its margin, and the stretch row's pending reason has the new figures.
     - ``enc`` and ``enc_stretch``; ``signoff/pending``
   * - S5
     - At the fast crossings the sink and its reference leave saturation. At ff, 1.08 V, -20 C the sink keeps
       16 mV nominal and -10 mV at three sigma of 30 samples (56 and +38 mV before). At ff, 1.32 V, 85 C with
       high passives the sink sits at -22 mV nominal (-16 mV before). ``xmcasdrop`` sits 10 to 13 mV under its
       saturation voltage at fast_hot and ``fast_hot_low_vdd``. No row fails there.
     - minor
     - Open. On the built circuit the sink keeps 17.0 and -9.4 mV at the cold crossing and -21.2 mV nominal at
       the hot one. A 0.1 V degeneration drop raised ENC to 4323 e- at fast_hot, and rppd degeneration left one
       of 30 samples at slow_cold without an operating point (design notes, The sink at the fast crossings).
     - ``signoff/pending`` (``fast-crossing-sink``)
   * - S6
     - The sense loop had no stability bench or row. Broken at the control mirror's gate in a scratch copy it
       keeps 107.4 to 109.7 deg and at least 58 dB of gain margin at the locked corners.
     - minor
     - The product has no series break point in that loop, so ``senseloop`` pushes a current into ``senseout``
       and reads 1/(1 + T): the DC value shows the loop gain and its peaking the phase margin. A second pole near
       12 kHz gave 2.6 dB of peaking in a scratch copy, and the open loop 0 dB at DC.
     - ``sense_loop_peaking`` (at most 1 dB), ``sense_loop_gain`` (at most -6 dB), fault
       ``sense_mirror_on_bias.patch``
   * - S7
     - ``refloop`` printed its peak frequency as none at five of eight corners.
     - minor
     - The frequency measure is dropped. No row used it.
     - ``reference_loop_peaking``
   * - S8
     - Found in the first clean-clone CI run with the change (eb9733c): the core's retention row, still on
       signoff's unmerged netlist, filled in at ``fast_hot_low_vdd``, and one ``function`` run took
       16 minutes where the other corners took about one. That run passed in 20.2 minutes.
     - serious
     - ``core.toml`` names the merged netlist too. Its retention is the channel's (0.97185 to 0.97276), and DRC,
       LVS and the layout fault still run on the layout. The next clean-clone run stopped in ``make extracted``,
       because ``signoff extract signoff/core.toml`` now asked for the netlist it was about to produce, so the
       extraction has its own configuration, ``layout/extract.toml``, which names none.
     - ``signoff run signoff/core.toml`` (34 s on three cores); CI time (README)

Findings on the leakage compensator
-----------------------------------

The plan's paragraph on the compensator was reviewed before anything was built (C1 to C8). The first cut of the
block (a resistive error transconductor with 50:1 mirrors, a Miller integrator and series switches at the output
devices) was then reviewed on its netlist with scratch runs, before it was joined to the product (L1 to L10). The
block that was built is the one in ``spice/leakage.spice``. Its figures are in the design notes, section
"Leakage compensator", and come from ``signoff sim`` of the named benches on the schematic with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A loop that removes the DC current also removes a train's mean current, so with the compensator on the chain
       is AC-coupled: 400 fC at 100 kHz (40 nA mean) lowers the baseline by 60 to 90 mV.
     - serious
     - Stated and measured in both modes. A gated hold of the slow node is left for later.
     - ``make lc-train`` (trains at 10 and 100 kHz, both modes), table in the design notes
   * - C2
     - A complementary half that holds 50 nA of the other sign stands 100 nA, whose shot noise costs 8 to 17% of
       the noise power.
     - serious
     - The side that is not selected stands a fixed 6 to 11 nA, and the other sign reaches 20 nA with Rf.
     - ``leakage_dc`` at -20 nA (rows ``leakage_peak_shift_other``, ``leakage_margins``). The noise share could not be
       run with the compensator on (L3)
   * - C3
     - An output pair with its gate on ``csa_out`` is a second feedback resistor that the pole-zero copy does not
       hold.
     - serious
     - Only output devices touch ``in``, their gates from the slow node. The conductance target of 1% of 1/Rf above
       1 kHz cannot be met by any single-integrator loop that settles in milliseconds (L9), so peaks and tails are
       judged instead.
     - ``inl_lc`` and ``function_lc`` (rows ``inl_leakage``, ``retention_leakage``), the tail after 400 fC in
       ``make lc-train``
   * - C4
     - The loop's gain grows with its current: 25 deg at 1 uA for a loop sized at 10 nA, and a 1% tail after
       400 fC needs a closed-loop time constant of at least 0.4 ms.
     - serious
     - Sized at 1 uA: degenerated sink, 10 pF Miller integrator, 2 nS error transconductance.
     - ``leakage_loopstep`` at 0, 50 nA and 1 uA (rows ``leakage_loop_overshoot``, ``leakage_time_constant``),
       ``make lc-loop`` for the phase margin where the operating point converges
   * - C5
     - At that time constant the slow node slews a few mV/ms, so power-up with current, pin edges, a change of sign
       and an over-range each take 50 to 260 ms.
     - serious
     - A degenerated error pair (0.3 V of range) and a fast path for 1 to 4 ms after ``lc_en`` or the supply rises.
       Pin edges of ``lc_pol``, sign changes and over-range get no fast path, and settle slowly (pending).
     - ``make lc-settle``, table in the design notes
   * - C6
     - ``in`` spans about 0.6 V (slow_cold) to 1.0 V over corners, not 0.67 to 0.85 V.
     - minor
     - The error pair is NMOS, its gates on ``csa_out`` and ``rep``, with 0.25 V left for its tails at slow_cold.
     - operating levels printed by every bench
   * - C7
     - At 1 uA the output device adds at least 2q x 1 uA, and an unfiltered mirror would take slow_cold to about
       6560 e-.
     - minor
     - A degenerated, strongly inverted sink driven from the integrator.
     - row ``enc_leakage``, which cannot run (L3); the model's ENC against current, ``make lc-enc``
   * - C8
     - CI has half a minute left of its 30, and these rows need millisecond transients.
     - minor
     - The CI rows are two short transient benches at every corner and two single-corner ones; the long records
       are make targets.
     - CI time in the README
   * - L1
     - ENC with the first cut on: 7623 e- at tt with 1 uA, and 20.7% of the noise power at no current. The error
       transconductor's input noise (attenuated mirrors, sense diodes) appears at ``csa_out`` inside the loop's
       bandwidth and passes the shaper's DC gain.
     - serious
     - An NMOS error pair with large devices in place of the resistors and diodes, a 3 uA Miller stage and a
       degenerated sink. Scratch runs of that circuit gave 4241 to 5102 e- at 1 uA and a 1.0 to 1.5% share at no
       current (design notes). The final circuit's noise could not be run (L3).
     - row ``enc_leakage`` (pending), ``make lc-enc``
   * - L2
     - After ``lc_en`` rose at no current, ``csa_out`` jumped 132 mV and took 20 ms to settle at slow_cold.
     - serious
     - The integrator is preset while off, from a replica of its driver, and the fast path runs after each rising
       ``lc_en``.
     - ``make lc-settle``
   * - L3
     - No operating point at slow_cold with ``lc_en`` high and little current.
     - serious
     - Not cured. With the final block, ngspice finds no operating point for the channel benches with ``lc_en``
       high at any corner, and a nodeset taken from a settled transient did not help at slow_cold. The loop
       bench's own arrangement converges at the three hot corners (``make lc-loop``). Every CI bench with the
       compensator on solves its
       operating point with ``lc_en`` low and raises it in the transient. ``.noise`` and the AC loop cannot be run
       that way, so ``enc_leakage`` and ``enc_leakage_off_current`` are pending.
     - rows named, pending list
   * - L4
     - After 3 uA stepped back to 1 uA the integrator had wound to a rail, and ``csa_out`` sat at +465 mV for
       4.5 ms.
     - serious
     - Not fixed (no clamp on the slow node).
     - ``make lc-settle`` (over-range case), pending
   * - L5
     - +1 uA to -1 uA with ``lc_pol`` toggled took 3.9 ms, with the CSA at its rail.
     - minor
     - As L4.
     - ``make lc-settle``
   * - L6
     - At -20 nA with the sink selected at fast_hot the CSA's PMOS cascode margin goes to -4.9 mV.
     - minor
     - Park current raised to 9.5 nA at fast_hot, as far as the 10 nA limit allows. Still -9.8 mV after the
       later changes (pending).
     - row ``leakage_margins``
   * - L7
     - With the source selected, the sink's gate sat on the shared slow node at vdd and only two switches stopped a
       fully-on sink: 14.2 nA stood on the unselected side at fast_hot_low_vdd.
     - minor
     - Each output device gets its own gate, from the slow node through a transmission gate while selected and held
       at its off rail otherwise. No switch sits in series at ``in``.
     - ``leakage_dc`` at -20 nA, both ``lc_pol`` settings
   * - L8
     - At slow_hot_low_rc with 1 uA the slow node sat at 0.992 V on a 1.08 V supply.
     - minor
     - Wider sink (0.3/10 um) with a 100 kOhm degeneration and no series switch: 0.83 V there.
     - ``leakage_dc``
   * - L9
     - The conductance target (1% of 1/Rf above 1 kHz) cannot be met: with one integrator it equals f_u/f.
     - minor
     - Replaced by peak, INL and tail rows (C3).
     - as C3
   * - L10
     - At no current at fast_hot the loop's DC gain was 16.8 dB, the driver in triode.
     - minor
     - The Miller driver and the output gates changed (L7, L8).
     - ``leakage_loopstep`` at no current
