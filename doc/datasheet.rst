Bootstrapped APD readout channel
================================

The channel reads one avalanche photodiode on a CsI crystal (270 pF) in an electromagnetic calorimeter front end,
built in IHP SG13G2 with 1.2 V sg13_lv devices. A folded-cascode charge-sensitive amplifier (CSA) integrates the
charge on a 2 pF feedback capacitor Cf, with a long PMOS as its feedback resistor Rf. A PMOS source follower, whose
gate is AC-coupled from the CSA input through Cc, drives the far side of the detector, so the CSA sees only
(1 - Ab) of Cd. A CR-RC shaper with pole-zero cancellation turns the CSA step into a positive pulse that peaks
after about 1 us. The figure that matters most is the charge gain kept at 270 pF.

.. code-block:: text

         board and bench                              |  channel
                                                      |
     far --+-- Cbs 10 nF -- bond wire -- bsout <------+-- follower <------- fg
           |                                          |                      |
     Cd  ==+== Rd   charge                            |        Cc 75 pF      |
           |                                          |     +-----||---------+
     near -+-- bond wire ---------------- in ---------+-----+-- CSA -- csa_out -- shaper -- out --> 2 pF
                                                      |          Cf, Rf
                                                      |     bias <-- iref (10 uA)

Positive charge enters ``in``. The CSA output steps down, and the inverting shaper gives a positive pulse at
``out``. The follower sits in its own n-well tied to its source (``bsout``), and a drain-current loop with an NMOS
shunt holds its current, so its gain from ``fg`` to ``bsout`` is 0.987 to 0.990 over corners. A slow loop senses
the shunt with a seventh finger and trims the drain sink's reference, so the shunt carries 57 to 61 uA at every
corner and not the difference of two 1 mA mirrors. A diode from ``vbg`` biases ``fg``. Its drop tracks a replica
in the bias block, which places ``bsout`` inside its window.

Ports
-----

.. include:: tables/ports.rst

The DC levels are those that the ``csa_loop`` bench prints at tt, and the supply current is the ``supply``
bench's, each from the run named beside it (runs in the Results section).

Results
-------

Every table of figures in this datasheet is written by ``make datasheet`` (``doc/tables.py``) from the folders of
signoff runs: the rows that ``signoff run`` or ``signoff sim`` judged, from the run's ``spec/values.csv``, and the
figures that the same run's benches printed beside them. Each line names its run and its source. Extraction means
the whole channel with the core extracted from its layout (Magic, capacitance only), its parallel fingers merged
into one instance per device (``make extracted``), and the other blocks on the schematic with estimated wire loads. Schematic means every block on its schematic. Model means the model of the
next section, with its parameters from the block runs of the same run. "not run" marks a corner that the run did
not reach, and an empty cell a corner that the row does not name.

.. include:: tables/results.rst

The runs behind the tables:

.. include:: tables/runs.rst

The stretch rows are ENC at most 4000 e- (missed at fast_hot, slow_hot_low_rc and fast_hot_low_vdd) and retention
at least 0.97 (met). The core configuration, ``signoff run signoff/core.toml``, has DRC and LVS clean and an
area of 61,778 um2 (430 x 144 um).

The shaper is untrimmed, so its peaking time follows rppd and cap_cmim from 0.83 us (fast_hot) to 1.19 us
(slow_cold). ENC is the integrated output noise of ``.noise`` from 10 Hz to 100 MHz over the shaper's peak for
100 fC in a 5 ns rectangle, so it is the channel's own noise without the photodiode's shot noise.

Main curves
-----------

.. figure:: shaper_pulse.png

   Shaper output for a 100 fC CsI pulse at Cd = 0 and 270 pF, at tt (``function`` bench, extracted core).

.. figure:: csa_step.png

   CSA output for 100 fC in a 5 ns rectangle at Cd = 0 and 270 pF, at tt (``rise`` bench, extracted core).

.. figure:: retention_enc.png

   Retention and ENC against Cd at tt. The lines are the model with and without the bootstrap (``make model``),
   the points the ``function`` and ``noise`` benches at each Cd (``make plots``, extracted core).

.. figure:: noise_shares.png

   Shares of the output noise power at tt and at fast_hot, the worst ENC corner (``noise`` bench, extracted core).
   ngspice's per-device totals add to 102 to 104% of its own total, because some of them are correlated, so each
   share is its group's power over the total rather than a partition.

.. figure:: core_layout.png

   The drawn core: the input device with its replica in common centroid, the follower in its own n-well on
   ``bsout``, and Cc as ten plates (``make layout-png``).

The CSA step at 270 pF overshoots by 11 to 22% over corners. The charge returns through the far node, which the
follower settles in about 100 ns, and Cd couples that settling back into ``in``. The same charge injected from
ground into ``in`` gives no overshoot.

The model
---------

The model (package ``model``) holds the channel as node equations at ``in``, ``fg``, ``bsout`` and the detector's
near, board and far nodes. The CSA is its open-loop gain A(f) closing through Cf and Rf onto an input admittance,
the follower a two-port at ``fg`` and ``bsout`` whose output admittance drives Cd, Cc joins ``in`` and ``fg``, and
the shaper is its measured response from ``csa_out`` to ``out``, taken like A(f) with its 2 pF load. Noise enters
as the CSA's series density, the parallel current into ``in`` (Rf and gate current), the follower's noise as a
pair of correlated currents into ``fg`` and ``bsout``, the rest of the ``fg`` current, and the shaper's series
density, each with its white and 1/f parts as measured. Without the bootstrap the far node is held at its DC
level, so Ab = 0.

Every parameter comes from ``benches/model_blocks.spice`` at the corner, where ``in``, ``fg``, ``bsout``,
``csa_out`` and ``fd`` can each be held at AC ground or driven through 1 F. Driving each node in turn gives the
admittances, A(f) and the shaper. The noise runs give the current that each held node carries. The follower
drives ``fg`` (through its Cgd and the Miller effect of ``fd``) and ``bsout`` from the same devices, so the deck
also takes the noise of the difference of the two holder currents and of the ``fg`` current against ``bsout``
itself, which is the ``bsout`` current over s times 1 F. These give the real and imaginary parts of their
cross-spectrum. The ``fg`` path alone, with ``fd`` held as well, is printed as a parameter. The CR-RC fit of the
shaper (a double pole for the OTA's loop) is kept only to report its time constants.

Two benches run the model. ``model_blocks`` runs the block deck and the model at every corner and holds the
bootstrap row. ``model`` adds the channel's own ``noise``, ``function`` and ``rise`` decks and prints the model's
ENC error against them, which the specification holds at tt. It also runs ``no_bootstrap``, the channel with the
detector's far node on board ground, and prints the transistors' retention (270 pF and 1 nF) and ENC without the
bootstrap beside the model's. ``make model-agreement`` runs it at every locked corner.

Parameters at the five corners, from the block runs of the ``model_blocks`` bench:

.. include:: tables/parameters.rst

The follower's transconductance is its own gm raised by its drain-current loop, so its output admittance into
Cd keeps Ab above 0.95 up to several megahertz. The model's table at tt, from the parameters of the same runs:

.. include:: tables/model_cd.rst

Without the bootstrap a 1 nF detector has not settled to a step before Rf starts to discharge Cf, so no 10 to 90%
rise is given. The transistor points at tt (``make plots``) are 0.9970, 0.9897, 0.9724, 0.9664 and 0.9041 for
retention and 1543, 1970, 3659, 4329 and 12249 e- at 30, 100, 270, 330 pF and 1 nF.

Note that most of the retention lost at 270 pF is not in the channel. The charge leaves the far node, which
reaches the follower only through the board's 10 nF, so Cd/(Cd + Cbs) = 2.6% of it flows back through Cd. With an
ideal CSA the model keeps 0.9737 with the bootstrap and 1.0000 without it. Without the bootstrap the whole Cd
loads the CSA input. With the detector's far node on board ground the transistors keep 0.9638 at 270 pF and
0.8712 at 1 nF at tt, so the whole Cd costs 3.6% of the gain at tt, 3.0% at slow_cold and 5.1 to 5.2% at the hot
corners (``no_bootstrap`` deck of the ``model`` bench, ``signoff sim signoff/channel.toml model --corner
tt,slow_cold,fast_hot,slow_hot_low_rc,fast_hot_low_vdd -j 2 --out build/model/agreement``, extracted core). The
model lies within 0.0021 of these at 270 pF. The CSA's series noise on Cd raises ENC at tt by 43%, to 4907 e- in
the same run.

The model's ENC lies 0.8 to 1.7% over the transistors' at the five corners (the same five-corner run of the
``model`` bench). Until the follower's
two noise currents were taken with their correlation the model read 12 to 15% low, and the shaper's measured
response in place of its fit moved it by under 1%.

The move to 1.2 V
-----------------

The published circuit ran from a higher supply in an older process. At 1.2 V, and 1.08 V at the low corners, three
things changed.

Headroom
   The CSA input device needs about 0.4 V of Vsg (``in`` at 0.802 V at tt), the folding node sits at 0.19 to
   0.25 V, and only 0.31 V lies between ``csa_out`` and vdd at fast_hot. Fixed cascode gates from resistors left
   the folding sink and the PMOS load at their saturation edge at the hot corners, so the cascode gates now come
   from self-cascode replicas that track Vdsat. At tt the sink keeps 62 mV and the PMOS load 23 mV over their
   saturation voltage (``csa_loop`` bench), and the load's margin is about 15 mV at fast_hot. The DC loop gain of
   a plain cascode fell to 45 dB at the hot corners, so the NMOS cascode is gain-boosted, which lifts the
   open-loop gain to 1470 to 2270 at 160 kHz. The shaper baseline follows the CSA level, and its swing sets
   full scale at 400 fC.

The follower's body effect
   With its body on vdd, a PMOS follower loses gmb/gm of its gain and adds a body-to-source voltage that depends
   on the signal, and at 1.2 V the follower's Vsg also eats into the ``bsout`` window. The follower sits in its
   own n-well tied to ``bsout``, so its gain from ``fg`` to ``bsout`` is 0.987 to 0.990 over corners (model
   parameters). Ab at 270 pF and 160 kHz is 0.964 to 0.968 (``model_blocks`` in the clean-clone CI run of the
   channel), set mostly by the Cc divider. ``bsout`` keeps 39 mV over its lower limit at ``slow_hot_low_rc``
   nominally and 14 mV at three sigma of 30 mismatch samples, and 54 and 11 mV under its upper limit at slow_cold
   (the ``bsout_window_low`` and ``bsout_window_high`` rows of the clean-clone CI run, and the ``supply`` bench).

The bootstrap buffer's noise
   The follower's noise is the known weakness of the circuit, and at 1.2 V there is no room to degenerate it. Its
   noise reaches the input on more than the whole Cd, because its gate capacitance (75 pF from ``fg`` to ``bsout``
   at 100 kHz in the block run at tt, Miller effect of its drain included) is bootstrapped for signal but not for its own
   noise. It is 71 to 85% of the output noise power in the model and, with the ``fg`` path, 79% (tt) and 82%
   (fast_hot) in the transistors' shares. We sized the follower and Cc together against white and 1/f noise and
   raised Cc to 75 pF (below). The rest of the ``fg`` current adds 4 to 13% in the model, highest at the hot
   corners where the follower's gate current is largest.

DC input current and signal rate
--------------------------------

The Rf pseudo-resistor carries any DC current into the input, the APD's dark current as well as the mean
signal current, so its range sets both limits. A current is held when the 100 fC and 400 fC peaks stay within 2%
of their values without it and every saturation margin that the benches print stays positive. A rate is held
when the last of a train of evenly spaced 400 fC pulses stays within 2% of the first and, in a train of three
pulses or more, the last two differ by no more than 0.5% of the first. The trains last 20 us, which is three
pulses at 100 kHz and too short for the baseline to settle, so a rate whose mean current passes the current column
is not held, whatever its train shows. The figures come from
``make input-range`` (benches ``input_current`` and ``input_rate`` of ``benches/input_range.toml``, extracted
core), over the currents 0, 10, 20, 30 and 50 nA of each sign and the rates 50, 100, 150 and 200 kHz. They were
taken with Cc at 45 pF and the shaper in rhigh, and ``make input-range`` has not been run since Cc went to 75 pF
and the shaper to rppd.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current, signal's sign (nA)
     - Current, other sign (nA)
     - 400 fC rate (kHz)
   * - tt
     - 50 or more
     - 50 or more
     - 150
   * - slow_cold
     - 20
     - 20
     - under 100
   * - fast_hot
     - 50 or more
     - 10
     - 200 or more
   * - slow_hot_low_rc
     - 30
     - 30
     - under 100
   * - fast_hot_low_vdd
     - 50 or more
     - 10
     - 200 or more

So at every corner the channel holds 20 nA in the signal's direction and 10 nA in the other. A steady train adds
its mean current (rate times 400 fC, 40 nA at 100 kHz) to the signal's direction, so 100 kHz of full-scale pulses
fails at slow_cold, slow_hot_low_rc and slow_hot_high_rc, where a steady 100 kHz train saturates the CSA (at
slow_cold its last peak is 92% low, section Leakage compensator, Settling and pulse trains). In the signal's
direction the cold and slow corners end where Rf leaves its range (at 30 nA the CSA output falls to 0.06 V at
slow_cold). In the other direction the fast corners end on the PMOS cascode's margin, which goes 12 to 13 mV
negative at 20 nA while the peaks move by no more than 0.6% out to 50 nA. The plan asked for 50 nA of range,
which slow_cold and slow_hot_low_rc miss.

Leakage compensator
-------------------

The compensator returns a DC input current, the APD's dark current, to ``in`` so that Rf and the shaper's
pole-zero copy of Rf carry almost none of it. It nulls ``csa_out`` - ``rep`` with a slow loop, and its output on
``in`` is a sink for current of the signal's sign (``lc_pol`` low) or a source for the other sign (``lc_pol``
high). The side that is not selected stands 6 to 11 nA, which lets a current of the other sign reach 20 nA with
Rf holding the rest. ``lc_en`` low, the default in which the specification's rows are judged, leaves the channel
as it was without the block, apart from 1.3 to 2.3 nA of leakage out of ``in`` at fast_hot. With the compensator
on, the chain is AC-coupled: a pulse train lowers the baseline by its mean current. Use it when the dark current
passes what Rf holds (20 nA at slow_cold, 10 nA of the other sign at the fast corners).

.. list-table::
   :header-rows: 1

   * - Pin
     - Low (0 V)
     - High (vdd)
   * - ``lc_en``
     - off (default)
     - on, with a fast path for 0.5 to 2.5 ms after the pin or the supply rises
   * - ``lc_pol``
     - sink: current into ``in``, the signal's sign (default)
     - source: current out of ``in``

Range
   With the current ramped in over 2 ms after ``lc_en`` rises, the 100 fC and 400 fC peaks stay within 0.12 to
   0.33% of their values without current and with the compensator off, for 1 uA of the selected sign at every
   corner and both settings of ``lc_pol``, and within 0.89% for 20 nA of the other sign. These figures come from
   the ``leakage_dc`` runs of the CI runs of e5bb42d and e8fc12d, which agree (rows ``leakage_peak_shift_sink``,
   ``_source`` and ``_other``). The saturation margins that the channel benches print stay positive except in
   four cases, which are open: the CSA's PMOS cascode at -9.7 and -10.9 mV at fast_hot_low_vdd and fast_hot with
   20 nA against the sink, and ``bsout``'s window at slow_hot_low_rc (-41 mV) and fast_hot_low_vdd (-5.4 mV)
   with 1 uA in the sink (design notes, Leakage compensator). The error left at ``csa_out`` is -8 to +17 mV at
   1 uA. The compensator adds 2 to 25 uA of supply current. Note that the fast path does not follow a ramp this
   fast: the CSA output reaches its rail during the ramp at every corner, and settles before the charges arrive.

Loop
   The loop has one dominant pole. A 5 nA step of current is answered with at most 0.4% of overshoot at 0, 50 nA
   and 1 uA, and 0.4 ms after the step 42.6 to 70.1% of its dip is left at 1 uA, so the closed-loop time
   constant is at least 0.47 ms (rows ``leakage_loop_overshoot`` and ``leakage_time_constant``, the CI run of
   e8fc12d). Tian's loop gain, where ngspice finds an
   operating point with the compensator on (fast_hot, slow_hot_low_rc and fast_hot_low_vdd), gives 87 to 101 deg
   of phase margin and a crossover of 10 to 13 Hz with no current and 210 to 315 Hz at 1 uA (``make lc-loop``).

Noise
   ngspice finds an operating point for the channel with the compensator on only at fast_hot with 1 uA, where
   ``.noise`` gives 5522 e- (row ``enc_leakage``, the CI run of e5bb42d). At the other corners it cannot be run.
   The model's ENC at 270 pF, with the compensator's noise from a block run and without the photodiode's shot
   noise, is below (``make lc-enc``, whose block run converges at slow_hot_low_rc only).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Off
        - 0
        - 50 nA
        - 200 nA
        - 1 uA
      * - slow_hot_low_rc
        - 4140
        - 4159
        - 4295
        - 4595
        - 5417

Settling and pulse trains
   The records are in ``doc/leakage_records.md`` (``make lc-settle``, ``make lc-train`` and ``make lc-loop`` on the
   netlist of commit e5bb42d, tt, slow_cold and fast_hot for settling, tt and slow_cold for trains). After a
   power-up with 1 uA present, the 100 fC peak at 20 ms is within 0.07% of the one at 40 ms. A 400 fC pulse with
   1 uA held leaves a tail of -0.23 to -0.37% of its peak at ``out``. When ``lc_en`` rises with no current, the
   error at ``csa_out`` peaks at 18 to 43 mV at tt and slow_cold and 247 mV at fast_hot, and when it rises with
   1 uA present the CSA sits at its rail until the loop takes the current. An ``lc_pol`` edge, a change of sign
   and an over-range are not met by the fast path: after ``lc_pol`` rises with no current, the error is still
   +288 mV at tt 25 ms later (open). A 400 fC train at 10 kHz keeps its last peak within 0.01% of the first in
   both modes. At 100 kHz (40 nA of mean current) the compensator lowers the baseline by 1.2 mV at tt and
   62 mV at slow_cold over the 5 ms train, and keeps the last peak within 1%. With the compensator off, the same
   train at slow_cold saturates the CSA, whose Rf cannot carry 40 nA there, and the last peak is 92% low.

Capacitance
   The block holds 12 pF of cap_cmim, 7,990 um2: the integrator's 10 pF and the timer's 2 pF. With it the
   channel holds about 179,000 um2 of MIM, over the 174,800 um2 that the kit's rule MIM.gR recommends for a
   whole chip.

Departures from the specification's description
-----------------------------------------------

Cc is 75 pF rather than about 20 pF
   A larger Cc lowers the gain from noise current on ``fg`` into the input and the number of times the follower's
   gate capacitance counts in its own noise, and raises Ab. Going from 30 to 45 pF took the worst-corner ENC from
   5430 to 4820 e- on the schematic, and going from 45 to 75 pF took fast_hot from 4786 to 4375 e- on the
   schematic core. 90 pF would add only 2% more for another 10,000 um2 of core.

The NMOS cascode has a gain booster
   The plain folded cascode had 45 dB of DC loop gain at the hot corners and 20 to 28 dB in the shaper's band at
   270 pF. The booster is its own block with its own loop row.

The follower's gate is biased by a diode, not a pseudo-resistor pair
   A single 2/0.5 um PMOS diode carries the follower's gate current to ``vbg``. It conducts hard while ``fg`` is
   high after power-up, which settled ``fg`` within 5 ms at every corner with Cc at 45 pF (not measured again at
   75 pF), and at balance its resistance is nUT/Ig (about 35 MOhm at tt).

The peaking time is 1 us only at tt
   Nothing is trimmed, so the shaper's time constants follow rppd and cap_cmim over corners (0.83 to 1.19 us).
   With rhigh they spread from 0.66 to 1.45 us.
