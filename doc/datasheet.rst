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
shunt holds its current, so its gain from ``fg`` to ``bsout`` is 0.987 to 0.990 over corners. A diode from
``vbg`` biases ``fg``. Its drop tracks a replica in the bias block, which places ``bsout`` inside its window.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - DC level at tt
     - Note
   * - ``vdd``
     - supply
     - 1.2 V (1.08 to 1.32 V)
     - 2.39 mA at tt
   * - ``vss``
     - supply
     - 0 V
     - also the substrate
   * - ``iref``
     - input
     - about 0.6 V
     - 10 uA into the pin from the board
   * - ``in``
     - input
     - 0.802 V
     - CSA input, to the APD through the bond wire
   * - ``bsout``
     - output
     - 0.778 V
     - follower output, to the far node through Cbs
   * - ``out``
     - output
     - 0.522 V (baseline)
     - positive pulses, 400 fC full scale, 2 pF load

The DC levels come from ``signoff sim signoff/channel.toml csa_loop --corner tt`` on the extracted core.

Results
-------

The transistor figures come from ``signoff run signoff/channel.toml`` in ``bash .ci/run`` on a clean clone of
commit 2e8d097, with the core extracted from its layout (Magic, capacitance only) and the other blocks on the
schematic with estimated wire loads. No circuit or bench deck that these rows use has changed since. The model
figures come from ``signoff sim signoff/channel.toml model`` at the five corners on the same netlists, which also
repeated the transistors' ENC, retention and rise time to the last printed digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - slow_hot_low_rc
     - fast_hot_low_vdd
   * - Gain retention at 270 pF
     - extracted
     - >= 0.92
     - 0.9724
     - 0.9722
     - 0.9714
     - 0.9713
     - 0.9714
   * - Gain retention at 270 pF
     - model
     -
     - 0.9725
     - 0.9728
     - 0.9713
     - 0.9713
     - 0.9713
   * - Gain retention, no bootstrap
     - model
     -
     - 0.9637
     - 0.9754
     - 0.9312
     - 0.9327
     - 0.9309
   * - ENC at 270 pF (e- rms)
     - extracted
     - <= 6000
     - 3659
     - 3090
     - 4661
     - 4385
     - 4655
   * - ENC at 270 pF (e- rms)
     - model
     -
     - 3201
     - 2686
     - 4003
     - 3701
     - 4001
   * - ENC, no bootstrap (e- rms)
     - model
     -
     - 4893
     - 4252
     - 5741
     - 5950
     - 5831
   * - Model ENC against extracted (%)
     - model
     - <= 15 (tt)
     - 12.5
     - 13.1
     - 14.1
     - 15.6
     - 14.1
   * - CSA rise at 270 pF (ns)
     - extracted
     - <= 80
     - 16.6
     - 17.0
     - 18.6
     - 20.0
     - 19.6
   * - CSA rise at 270 pF (ns)
     - model
     -
     - 16.5
     - 16.6
     - 18.6
     - 19.9
     - 19.5
   * - Ab at 270 pF and 160 kHz
     - model
     - >= 0.90
     - 0.954
     - 0.954
     - 0.952
     - 0.950
     - 0.951
   * - CSA phase margin, Cd 0 / 330 pF (deg)
     - extracted
     - >= 45
     - 62.0/75.9 61.6/76.5
     - 62.6/75.9 63.4/78.0
     - 63.5/77.1
     -
     -
   * - Booster margin, Cd 0 / 330 pF (deg)
     - extracted
     - >= 45
     - 72.8/71.9 73.7/72.7
     - 71.9/71.4 73.1/72.9
     - 72.5/72.3
     -
     -
   * - Follower margin, Cd 0 / 330 pF (deg)
     - extracted
     - >= 45
     - 124/71.7
     - 130/84.1
     - 110/62.3
     - 109/64.2
     - 109/63.1
   * - Shaper loop phase margin (deg)
     - extracted
     - >= 45
     - 83.0
     - 80.0
     - 90.8
     - 95.0
     - 93.2
   * - Shaper INL, 10 to 400 fC (%)
     - extracted
     - <= 1
     - 0.35
     - 0.66
     - 0.04
     - 0.19
     - 0.11
   * - Shaper peaking time (us)
     - extracted
     - 0.98
     - 1.45
     - 0.66
     - 0.71
     - 0.68
     -
   * - Supply current (mA)
     - extracted
     - <= 4.2
     - 2.39
     -
     -
     -
     -
   * - Start-up, peak after ramp over settled
     - extracted
     - 0.97-1.03
     - 0.9997
     - 0.9999
     - 0.9999
     - 1.0003
     - 0.9996

With six fixed-seed mismatch samples the INL at slow_cold is 0.63 to 0.71%. The stretch rows are ENC at most
4000 e- (missed at fast_hot, slow_hot_low_rc and fast_hot_low_vdd) and retention at least 0.97 (met). The core
configuration, ``signoff run signoff/core.toml``, has DRC and LVS clean and an area of 61,778 um2 (430 x 144 um).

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
the shaper is CR-RC with pole-zero cancellation and the OTA's loop as a double pole. Noise enters as the CSA's
series density, the parallel current into ``in`` (Rf and gate current), the follower's density in series with its
gate, the current of the ``fg`` path and the shaper's series density, each with its white and 1/f parts as
measured. Without the bootstrap the far node is held at its DC level, so Ab = 0.

Every parameter comes from ``benches/model_blocks.spice`` at the corner, where ``in``, ``fg``, ``bsout``,
``csa_out`` and ``fd`` can each be held at AC ground or driven through 1 F. Driving each node in turn gives the
admittances, A(f) and the shaper. The noise runs give the current that each held node carries. The ``fg`` path is
taken with ``fd`` held as well, because with ``fd`` free the follower's own noise reaches ``fg`` through its Cgd
and would be counted twice. The model bench (``signoff sim signoff/channel.toml model``) runs those block runs,
the model, and the channel's own ``noise``, ``function`` and ``rise`` decks in one command.

Parameters at the five corners (same runs as the results):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - slow_hot_low_rc
     - fast_hot_low_vdd
   * - Cf (pF)
     - 2.00
     - 2.20
     - 1.80
     - 1.80
     - 1.80
   * - Rf (MOhm)
     - 1.75
     - 2.99
     - 1.67
     - 3.13
     - 1.79
   * - Cc (pF)
     - 45.1
     - 49.6
     - 40.6
     - 40.6
     - 40.6
   * - CSA open-loop gain at 160 kHz
     - 1891
     - 2271
     - 1486
     - 1500
     - 1467
   * - Follower gain, fg to bsout
     - 0.989
     - 0.987
     - 0.990
     - 0.988
     - 0.989
   * - Follower transconductance (mS)
     - 321
     - 213
     - 262
     - 213
     - 233
   * - Follower noise at 160 kHz (nV/rtHz)
     - 1.97
     - 1.75
     - 2.29
     - 2.39
     - 2.30
   * - CSA series noise at 160 kHz (nV/rtHz)
     - 3.11
     - 2.75
     - 3.63
     - 3.82
     - 3.69
   * - Shaper zero, poles (us)
     - 3.63, 0.82, 0.95
     - 6.74, 1.52, 1.19
     - 3.18, 0.57, 0.57
     - 5.90, 0.60, 0.60
     - 3.40, 0.58, 0.58

The follower's transconductance is its own gm raised by its drain-current loop, so its output admittance into
Cd keeps Ab above 0.95 up to several megahertz. The model's table at tt (``make model``, from the tt run above):

.. list-table::
   :header-rows: 1

   * - Cd
     - Retention
     - Rise (ns)
     - ENC (e-)
     - Retention, no boot.
     - Rise, no boot. (ns)
     - ENC, no boot. (e-)
   * - 0
     - 1.0000
     - 5.24
     - 1483
     - 1.0000
     - 8.31
     - 1494
   * - 30 pF
     - 0.9969
     - 6.16
     - 1527
     - 0.9959
     - 13.4
     - 1653
   * - 100 pF
     - 0.9896
     - 9.12
     - 1839
     - 0.9865
     - 27.1
     - 2402
   * - 270 pF
     - 0.9725
     - 16.5
     - 3201
     - 0.9636
     - 67.3
     - 4893
   * - 330 pF
     - 0.9666
     - 19.0
     - 3760
     - 0.9557
     - 82.0
     - 5826
   * - 1 nF
     - 0.9050
     - 40.4
     - 10493
     - 0.8706
     - no step
     - 16405

Without the bootstrap a 1 nF detector has not settled to a step before Rf starts to discharge Cf, so no 10 to 90%
rise is given. The transistor points at tt (``make plots``) are 0.9970, 0.9897, 0.9724, 0.9664 and 0.9041 for
retention and 1543, 1970, 3659, 4329 and 12249 e- at 30, 100, 270, 330 pF and 1 nF.

Note that most of the retention lost at 270 pF is not in the channel. The charge leaves the far node, which
reaches the follower only through the board's 10 nF, so Cd/(Cd + Cbs) = 2.6% of it flows back through Cd. With an
ideal CSA the model keeps 0.9737 with the bootstrap and 1.0000 without it. Without the bootstrap the whole Cd
loads the CSA input, which costs 3.6% of the gain at tt and 7% at the hot corners, and the CSA's series noise on
Cd raises ENC by half.

The model's ENC is 12 to 16% under the transistors' at every corner. Two simplifications account for most of it.
The CR-RC fit of the shaper holds to 2 MHz and falls faster above it, where the transistors' output still has
10 to 40 nV/rtHz, and the block noise sources are taken as uncorrelated.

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
   parameters). Ab at 270 pF and 160 kHz is 0.950 to 0.954, set mostly by the Cc divider. ``bsout`` stays at
   least 88 mV inside its window at every corner and crossing run.

The bootstrap buffer's noise
   The follower's noise is the known weakness of the circuit, and at 1.2 V there is no room to degenerate it. Its
   noise reaches the input on more than the whole Cd, because its gate capacitance (75 pF from ``fg`` to ``bsout``
   at 100 kHz in the block run at tt, Miller effect of its drain included) is bootstrapped for signal but not for its own noise. It is 67 to 83% of the output noise
   power in the model and, with the ``fg`` path, 81% (tt) and 87% (fast_hot) in the transistors' shares. We sized the follower and
   Cc together against white and 1/f noise and raised Cc to 75 pF (below). The ``fg`` path adds 2 to 16% in the
   model, highest at the hot corners where the follower's gate current is largest.

DC input current and signal rate
--------------------------------

The Rf pseudo-resistor carries any DC current into the input, the APD's dark current as well as the mean
signal current, so its range sets both limits. A current is held when the 100 fC and 400 fC peaks stay within 2%
of their values without it and every saturation margin that the benches print stays positive. A rate is held
when the last of a train of evenly spaced 400 fC pulses stays within 2% of the first. The figures come from
``make input-range`` (benches ``input_current`` and ``input_rate`` of ``benches/input_range.toml``, extracted
core), over the currents 0, 10, 20, 30 and 50 nA of each sign and the rates 50, 100, 150 and 200 kHz.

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
     - 100
   * - fast_hot
     - 50 or more
     - 10
     - 200 or more
   * - slow_hot_low_rc
     - 30
     - 30
     - 100
   * - fast_hot_low_vdd
     - 50 or more
     - 10
     - 200 or more

So at every corner the channel holds 20 nA in the signal's direction, 10 nA in the other and 100 kHz of full-scale pulses,
at every corner. In the signal's direction the cold and slow corners end where Rf leaves its range (at 30 nA the
CSA output falls to 0.06 V at slow_cold). In the other direction the fast corners end on the PMOS cascode's
margin, which goes 12 to 13 mV negative at 20 nA while the peaks move by no more than 0.6% out to 50 nA. The plan
asked for 50 nA of range, which slow_cold and slow_hot_low_rc miss.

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
