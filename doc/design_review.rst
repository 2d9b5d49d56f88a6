Design review
=============

The plan was reviewed before any circuit existed, and a second set of cases was worked through later, still on the
plan alone. Each finding below is a concrete failing case. The last column names the test or run that covers it,
and the figures there come from the schematic, in ``signoff run signoff/channel.toml`` unless another run is named.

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
       90% at fast_hot). ``make sizing`` prints the search.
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
     - Not built yet. When the core is drawn it drops its estimated wire loads and gets its layout key in
       ``signoff/channel.toml``, so ``function``, ``noise`` and ``rise`` simulate the extracted core at every corner
       to the same limits, beside the core's own configuration of kind analog.
     - ``core-layout`` and ``core-analog`` in ``signoff/pending``
   * - S2
     - With 12 mS of input gm and 24 mS in the follower the CSA crosses over between the bootstrap's pole and zero
       at 330 pF (about 45 degrees), and a super source follower's boost moves the zero further up.
     - serious
     - Input gm is 20 mS against 23 mS in the follower, and the follower's shunt is kept small (0.52 mS) so the local
       loop crosses over at 5 MHz with 330 pF.
     - ``csa_loop`` at 330 pF: 88.4 to 95.2 degrees over corners. ``follower_loop`` at 330 pF: 50.9 degrees at
       fast_hot.
