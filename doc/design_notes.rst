Design notes
============

Each failure met while building the channel, with its cause and what was done. Items marked open are not fixed
yet. The figures under the first three block headings come from each block's own first bench, which drove the block
from bench parts and is not kept in the project. Those under the whole channel come from ``signoff sim`` or
``signoff run`` of ``signoff/channel.toml``. All of these are from the schematic. The later sections say where
their figures come from.

CSA and core input device
-------------------------

``rep`` sat 17 mV under ``in``
   The replica's sink ran at 0.79 V of Vds while the folding sink ran at 0.21 V. The replica sink is now cascoded
   from ``vcn``, with one finger more than the current ratio, and ``rep`` sits within 2.4 mV of ``in``.

Input current 918 uA instead of 1 mA
   The unit NMOS carries about 8% less at 0.2 V of Vds than in its diode. The sink went from 115 to 125 units.

Crossover at Cd = 0 only 2.2 times under the folding pole
   A 1 pF cap_cmim on ``csa_out`` brings the ratio to 3.0 and the margin from 66 to 72 degrees.

Open-loop gain 53.5 dB against the 55 dB budget
   The L = 1 um sink has an Early voltage of about 1.5 V at 0.2 V of Vds. A stacked sink would give about 2 dB more
   for twice the area. The NMOS cascode is now gain boosted (see the booster below), which gives 73 to 81 dB.

``vgrf`` near ground at the slow corners (open)
   There is too little room under ``rep`` at 1.08 V. Rf is 3 MOhm there and has 24 to 34 nA of range instead of
   the planned 50 nA. A wider Rf would give the range at the cost of its noise.

PMOS cascode in triode at fast_hot
   The CSA level is only 0.31 V under vdd there, so the loop gain at 160 kHz fell to about 50 dB. The wide PMOS
   output branch with its replica bias (see below) keeps both PMOS devices in saturation.

Follower and bias
-----------------

Follower ENC of 49,000 e- in the first cut
   The noise of ``vbp`` reached ``bsout`` about 100 times over through the 112-unit source. Every PMOS of the
   follower now takes its gate from a filtered copy (``pgate``).

The current source as noisy as the follower
   To absorb its noise current ``fd`` had to swing, and the swing came back to ``fg`` through the follower's 1.5 pF
   of Cgd. The shunt is now driven from a folding node above ``fd``, which keeps ``fd`` quiet.

Local loop gain of only 6
   The unit-density sink has about 9 kOhm of output resistance. The folded loop raised the gain to 26 to 55.

``bsout`` over its window at slow_cold
   The drop of the ``fg`` path follows the gate current and moved 0.07 to 0.24 V over corners. The ``vbg`` replica
   now has a diode at 100 times the density of the ``fg`` diode, run at about 100 times the gate current.

Follower loop at 42.6 degrees at fast_hot with 330 pF
   The compensation capacitor went from 3.75 to 5.4 pF, which gives 50.9 degrees.

Filters that dropped too much
   A pseudo-resistor on the folding gate dropped 0.3 V at slow_cold, and 3 nA of sink-gate leakage through 40 MOhm
   cut the follower current to 0.78 mA. Both now use chains of triode PMOS of about 13 MOhm.

Shaper and OTA
--------------

Shaper noise of 2090 e-
   The OTA's thermal noise reached the output up to its 30 MHz crossover, and more OTA current did not help. R2/R1
   went to 4, a resistor from vdd into the virtual ground lowers the baseline to make room for that gain, and 8 pF
   on ``out`` limits the bandwidth. The shaper alone now gives about 1000 e- at tt.

OTA tail out of saturation at slow_cold
   The pair had only 70 mV less |Vgs| than the CSA input device. Its current density went down four times.

400 fC compressed at fast_hot
   The PMOS mirror's Vdsat was too high. It is now 64/2 um.

Peak depending on the time step
   A 10 ns maximum step read the shaper peak 0.3% high at tt (64.46 against 64.25 mV), and the shaper's own bench
   showed 3% at 20 ns. The benches that measure peaks use a 2 ns maximum step.

Whole channel
-------------

The OTA inside the shaper
   The shaper's first cut instanced the OTA, so the shaper was no leaf block and the OTA output could not be probed
   between two blocks. The OTA is now instanced in ``channel.spice``.

ENC of 6709 e- at fast_hot
   The first whole channel met the ENC row at tt (5232 e-) but not at fast_hot. The per-device totals of ``noise``
   showed the unit NMOS diode of the bias block at 18% of the output noise power, through the 125-unit CSA sink.
   Bias noise also came in through the CSA's PMOS load, both cascode gates (through the replica cascode and
   ``rep``) and ``vbg``. Each of these gates now has an rhigh of 4.7 MOhm and a cap_cmim (30 pF on the sink gate,
   10 pF on the others), and the follower's sink-gate filter went from 10 to 20 pF. Three steps gave 6246, 5961
   and 5691 e- at fast_hot. Only gate leakage flows in these resistors. The sink's gate leaks about 0.8 nA at
   fast_hot, which drops under 4 mV.

CSA overshoot of 18 to 26% (open, now 11 to 22%)
   The step at ``csa_out`` for a 5 ns charge overshoots by 22% at tt and 26% at fast_hot, and more with larger Cd
   (37% at 1 nF). The charge source draws its current out of the far node, and the follower settles that node in
   about 100 ns, so Cd couples the follower's response back into ``in``. A copy of the ``rise`` bench at tt with the
   same charge injected from ground into the near node (run once, not kept) gave 8.2 ns with 0.5% overshoot. The
   overshoot is over the plan's 10% budget but inside the rise-time row, and at slow_cold 400 fC still leaves the
   cascodes in saturation (INL 0.56%). A faster or better damped follower loop is the lever. With Cc at 45 pF and
   the booster the overshoot is 11% (slow_cold) to 22% (fast_hot).

Noise shares add to more than 100%
   The follower, CSA, shaper and bias shares that ``noise`` prints add to 108 to 117% over corners, while the
   integrated spectrum equals ngspice's own total. So some of the parts that ngspice lists are not independent, and
   each share is its group's own power over the total, not a partition of it.

Bench faults
   ngspice leaves the integrated plot current after ``.noise``, so the spectrum has to be read from ``noise1``. A
   shell variable followed by ``.txt`` is read as one name (``{$charge}`` is needed). With a 1 us step the start-up
   waveform has no samples in the 100 ns before the pulse, so the baseline is now taken at the pulse start. The
   rise measurement first took the wrong sign for its peak, and its own test caught it.

Booster and replica bias
------------------------

These come from ``signoff sim`` of the channel's benches at the five corners, on the schematic, while the
booster was sized.

Booster near 100 MHz without compensation
   The booster's own loop kept only 17 to 22 degrees and pulled the CSA loop at Cd = 0 down to 30 degrees, with
   its crossover pushed to 93 MHz. The 5 uA folding nodes and the mirror added about 60 degrees of lag there, and
   the booster's phase near the CSA's crossover adds straight into the CSA loop. A 1.5 pF cap_cmim on ``boost``
   puts the booster's crossover at 16 to 18 MHz, with 72 to 74 degrees in its loop and 63 to 65 degrees in the
   CSA loop at Cd = 0.

Too much compensation
   With 0.2 pF on ``boost`` the booster had 42 to 48 degrees and the CSA 41. With 3 to 10 pF the CSA reached 68 to
   71 degrees, but the in-band loop gain fell by up to 1.6 dB and the 1% settling of the step at Cd = 0 grew from
   55 to 62 ns. We kept 1.5 pF.

Booster noise on ``fold``
   The first booster raised ENC at fast_hot by 61 e-, because ``fold`` follows the reference and ``repc`` carried
   the noise of the replica sink and of ``vbn``. The reference is now filtered (4.7 MOhm, 10 pF), the pair is
   64/0.5 um and the mirror 6/1 um. The booster alone is about 0.75% of the output noise power.

Booster sinks at 12/2 um
   Tried for lower 1/f noise, they sat 2 to 21 mV under their saturation voltage, with the folding nodes at
   0.13 V at slow_cold. They went back to 6/1 um. A pair at L = 1 um gave no noise gain either, because the
   booster's noise is mostly white.

PMOS output branch with no room at fast_hot
   Only 0.305 V lies between ``csa_out`` and vdd at fast_hot. The output branch now runs at 80 to 91 uA through
   480 um devices at 0.18 uA/um, and the load takes its Vsd from a self-cascode replica. Each PMOS device keeps at
   least 10 mV over its saturation voltage at the DC level, also in six mismatch samples at fast_hot (11.6 mV).

INL at slow_cold from 0.56% to 0.66%
   The CSA step itself is linear within 0.9% from 10 to 400 fC. The shaper's gain grows by about 5% over that
   range (also at Cd = 0), and it shows more now that the CSA keeps more of the larger step. The row is still met.

Latch of an ideal booster (scratch what-if, not a project bench)
   An unbounded behavioural booster on the cascode gate, used only to size the gain needed, let the operating
   point settle with ``fold`` at 1.02 V, the cascode off and ``csa_out`` at 17 mV. The transistor booster has no
   such state: started from it or forced into it (3 mA into ``fold`` and 1 mA out of ``csa_out`` for 2 us) it
   recovered at every corner within 9 to 55 us, because with the cascode off ``csa_out`` rises and turns the input
   device off. ``startup`` covers the supply ramp at every corner.

Follower noise and bias
-----------------------

These come from ``signoff sim`` of the channel's benches at the five corners, on the schematic, while the follower
was re-sized, and from ``make sizing``.

``bsout`` outside its window in the first circuit
   ``bsout`` sat 0.14 to 0.23 V under Vgs(shunt) + 0.1 V at fast_hot, ``slow_hot_low_rc`` and ``fast_hot_low_vdd``.
   The shunt current is the small difference of two currents near 1 mA, and it ran from 73 to 190 uA, because the
   drain sink ran 4 to 11% under 21 times its reference at a different Vds. The reference is now cascoded from
   ``casgate``, so it sees the sink's own Vds, and the shunt holds 42 to 92 uA.

Sink gate filter that dropped 19 mV
   3 nA of gate leakage at fast_hot across the 13 MOhm triode filter cut the sink by 9%. A 1 MOhm and 20 pF
   filter then gave 6160 e- at fast_hot, because that resistor's own noise was 12% of the output. It is now
   3 MOhm and 40 pF.

No rhigh margin for ``bsout`` held at both ends
   A resistor that moves 25% and -2300 ppm/K could not keep the window at ``slow_hot_low_rc`` and slow_cold at
   once, and the replica NMOS had neither the shunt's length nor its density. The margin is now a 28 kOhm rppd and
   the replica is at the shunt's L and density. On the schematic the window kept 32 mV at ``slow_hot_low_rc``
   and 47 mV at slow_cold. With the extracted core and the booster the lower side keeps only 15 mV at
   ``slow_hot_low_rc`` (``bsout_low_mv`` in every bench), which is met but thin.

Load and folding device at 8% of the noise
   The follower's output conductance loads ``fd``, so a current injected at ``shuntgate`` reached the output four
   times as strongly as the follower's own noise. Three times the folding current (45 uA) brings that to 1.9.
   The source lost three units to keep the shunt current.

A follower twice as wide
   At 1.92 mA the shunt starved to 18 uA at slow_cold, the local loop gain fell to about 1 and ENC there rose to
   10,200 e-. A wider shunt put the folding device in triode. The search shows under 3% to gain from the extra
   current, so the follower stays 4000/0.3 um at 0.97 mA.

Shunt under mismatch at slow_cold
   Two of six mismatch samples of ``inl`` lost their operating point, because the 1/2 um rhigh of the sink's
   degeneration mismatch by 3.5% each and gave the shunt a sigma of 40 uA. Drawn 4/8.6 um at the same 3 kOhm,
   they give 14 uA and every sample converges.

Cc of 45 pF
   A larger Cc lowers the gain from noise current on ``fg`` into the input from 8.7 to 6.4, makes the follower's
   gate capacitance count 6.7 times in the noise instead of 9.3, and raises Ab from 0.924 to 0.945. The worst ENC
   of the search fell from 5430 to 4820 e-. The ``fg`` path keeps one 2/0.5 um diode, whose noise in this kit is
   1.9 to 2.3 times 2qIg, so that path is at its one-diode floor.

Core layout
-----------

Contacts merged where the tap rings cross
   Where a tap bar crossed a ring column, their contacts overlapped and the deck read them as contact bars
   (CntB.a, CntB.a1, CntB.b2, M1.c1, Cnt.b). The columns are drawn as segments between the bars.

Metal1 gap on the tap columns
   Each column's Metal1 stopped 0.12 um short of the bar's Metal1 (M1.b). One Metal1 line now runs from bar to bar.

Replica off the common centroid
   Five replica pairs among 130 pairs cannot be placed point-symmetric. The middle row takes the odd pair and the
   other rows take theirs in twos, which leaves the two centroids 0.19 um apart.

Two substrate rings
   One ring around both n-wells left less than the 1.8 um of p-well that NW.b1 asks between wells on different
   nets. Each well has its own ring, and the rings are joined on Metal1.

Crossings and mismatch
----------------------

``make crossings`` runs every bench of the channel once, outside CI, at the crossings of the supply, temperature and
passive ranges that the five locked corners do not hold, with the core extracted from its layout and merged
(``signoff sim benches/crossings.toml``, run folder ``build/crossings``). A second run repeats the start-up with a
1 ms supply ramp, and a third powers up ss, 1.08 V, 85 C with high passives from 0 V with both ramps. The table is
from ``make crossings JOBS=4`` on the channel with the shunt's sense loop (5.7 minutes on four cores). Every row
is met at every crossing, and the operating point converges at each of them. The booster loop keeps at least
69.8 degrees, the shaper loop 81.2, the supply current is at most 2.61 mA, and the power-up ratio of the third
run is 0.99996 and 0.99997. The reference loop peaks by at most 0.08 dB, and the sense loop keeps -11.9 to
-12.5 dB at 10 Hz without peaking (``refloop`` and ``senseloop``, run on their own with the same command before
they joined the make target).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Retention
     - ENC (e-)
     - Rise (ns)
     - CSA PM 0 / 330 pF (deg)
     - Loop gain 270 pF, 200 kHz (dB)
     - Follower PM 330 pF (deg)
     - INL (%)
     - Start-up 10 us / 1 ms ramp
     - Supply (mA)
   * - ss, 1.08 V, 85 C, high passives
     - 0.9727
     - 3744
     - 18.2
     - 63.3 / 76.6
     - 43.7
     - 76.9
     - 0.33
     - 1.0000 / 1.0000
     - 2.53
   * - ss, 1.32 V, -20 C
     - 0.9727
     - 3046
     - 12.5
     - 60.2 / 72.6
     - 45.0
     - 77.3
     - 0.42
     - 1.0002 / 1.0002
     - 2.48
   * - ff, 1.08 V, -20 C
     - 0.9728
     - 3154
     - 13.2
     - 61.2 / 73.4
     - 44.8
     - 76.4
     - 0.45
     - 0.9998 / 1.0000
     - 2.41
   * - ff, 1.32 V, 85 C, high passives
     - 0.9729
     - 3969
     - 18.4
     - 63.0 / 73.8
     - 44.0
     - 81.0
     - 0.20
     - 1.0000 / 1.0000
     - 2.54
   * - tt, 1.08 V, -20 C
     - 0.9726
     - 3036
     - 13.0
     - 61.2 / 73.9
     - 44.6
     - 76.4
     - 0.53
     - 1.0000 / 1.0000
     - 2.43
   * - tt, 1.32 V, -20 C
     - 0.9728
     - 3073
     - 12.6
     - 60.4 / 72.6
     - 45.1
     - 77.2
     - 0.37
     - 1.0000 / 1.0000
     - 2.49
   * - tt, 1.08 V, 85 C
     - 0.9724
     - 3917
     - 18.6
     - 63.1 / 75.7
     - 42.7
     - 71.9
     - 0.29
     - 1.0000 / 1.0000
     - 2.56
   * - tt, 1.32 V, 85 C
     - 0.9726
     - 3938
     - 17.9
     - 62.2 / 74.0
     - 43.2
     - 72.3
     - 0.19
     - 1.0000 / 1.0000
     - 2.61

The stretch row of ENC is met at every crossing (at most 3969 e- at ff, 1.32 V, 85 C with high passives). The
follower's sink is out of saturation at ff, 1.32 V, 85 C with high passives (see The sink at the fast crossings).

No operating point at ss, 1.08 V, 85 C with high passives (closed by the merged netlist)
   With the extracted core, ngspice's operating point fails at this crossing in every bench (gmin and source
   stepping both fail). With the schematic core the same crossing converges at sane levels (``in`` 0.671 V,
   ``fold`` 0.245 V, ``bsout`` 0.794 V, the sink 65 mV and the load 20 mV over their saturation voltages) and the
   supply row is met (2.40 mA). Two attempts in a scratch copy did not converge either: a thousand iterations for
   the operating point and for source stepping, and a ``.nodeset`` of ``in``, ``csa_out``, ``fg``, ``bsout``,
   ``out`` and ``fold`` at the schematic's levels. A third attempt replaced the operating point by ngspice's
   pseudo-transient one alone (``optran 0 0 0 100n 100u 0``) in a scratch copy of ``supply``. It converged, but to
   a dead state: the booster's output at 11 mV, ``fold`` at 1.08 V, ``csa_out`` at 1.07 V, ``out`` at 64 mV and
   0.53 mA from the supply. So at this crossing the extracted channel has a state in which the booster holds the
   NMOS cascode off, and the start-up bench has not been run there. The crossing stays in ``signoff/pending`` with
   the three attempts.

Mismatch of ``inl`` at every corner
   Six fixed-seed samples at each locked corner (``signoff sim signoff/channel.toml`` of every bench at the five
   corners, core extracted) gave 0.32 to 0.38% at tt, 0.63 to 0.71% at slow_cold, 0.024 to 0.059% at fast_hot and
   0.083 to 0.135% at ``fast_hot_low_vdd``. slow_cold is the worst corner, which the locked row already holds, so no
   row of our own is added. At ``slow_hot_low_rc`` three samples gave 0.18 to 0.22%. The other three took about
   6.5 minutes for each transient instead of 30 s, ran past the 30 minute limit of a run, and were still on
   100 fC after 50 minutes with a 90 minute limit, when they were stopped. Their waveforms up to 50 fC look normal,
   so this is a slow transient rather than an oscillation, but their INL was not measured.

Whole operating range
---------------------

These come from ``signoff sim`` of scratch copies of the channel's decks (operating point, device levels, a
continued transient) with the core extracted from its layout, except where a line says schematic. The product
netlists are unchanged.

The state found by the pseudo-transient at ss, 1.08 V, 85 C with high passives is not stable
   ngspice's pseudo-transient operating point (``optran 0 0 0 100n 100u 0``) hands over the circuit as it stands
   after 100 us of a transient that starts with every node at 0 V and the supply at full value. At that moment
   the slow bias nodes are far from their DC values. The CSA sink gate sits at 0.152 V against 0.372 V on
   ``vbn`` (30 pF behind 4.7 MOhm of rhigh, about 190 us at high passives), so the 117-unit sink carries 34 uA,
   the follower's ``casgate`` is at 9 mV behind its chain of triode PMOS, and the booster's reference is at 61 mV
   against 139 mV on ``repc``. The input device, with ``in`` at 0.449 V, is in triode and holds ``fold`` at
   1.080 V. Its gate sees 0.63 V, so it could carry far more than the starved sink. The booster's input pair is
   then fully steered: ``xin_ref`` carries the whole 19 uA tail, ``ref_side`` rises to 0.786 V and cuts off
   ``xcas_ref``, the mirror carries nothing (``mirror`` 1.080 V), and ``xsink_fold`` pulls ``fold_side`` and
   ``boost`` to ground through ``xcas_fold``. XMcn sees -1.07 V of Vgs and is off, so the PMOS load (1.2 uA in
   triode) holds ``csa_out`` at 1.069 V and Rf, with 1.0 V of Vsg, carries 294 nA into ``in``. In the follower,
   ``xmfold`` and ``xmrefcas`` are off, ``shuntgate`` is at vdd, the shunt takes 260 uA and ``bsout`` sits at
   0.386 V. The supply gives 0.45 mA at that point.

   Around this point the CSA loop is open, because the steered pair and the off cascode have no incremental
   gain, and nothing holds it there. The only current that acts is Rf's, and it raises ``in`` at about
   13 mV/us, which turns the input device down until ``fold`` falls under the reference and the booster takes
   the cascode back. Continued in time from that point (``tran 1u 5m``), ``fold`` leaves 1.08 V between 5 and
   20 us, and by 0.5 ms the channel sits at its working levels (``in`` 0.671 V, ``fold`` 0.245 V, ``boost``
   0.595 V, ``csa_out`` 0.68 V). The earlier run of 20 us after that operating point ended inside the recovery,
   which is where its 0.53 mA came from. A pseudo-transient of 20 ms (``optran 0 0 0 1u 20m 0``) lands on the
   same working state, with the sink 65 mV and the PMOS load 20 mV over their saturation voltages and ``bsout``
   116 mV above its lower limit. So at this crossing we found one state only, and the operating point fails
   for a numerical reason.

   The schematic core converges because ngspice's dynamic gmin stepping completes after its first Newton
   iterations hit a singular matrix. With the extracted core the same DC equations are written with 680
   single-finger transistors in place of four multi-finger ones and the dummies, dynamic and true gmin stepping both fail, and
   source stepping stalls at 0.030 V of supply. Both cores reach the same solution (``in`` 0.6712 V and
   ``fold`` 0.2452 V on each), so the extracted wiring does not move the DC point. The operating point still
   does not converge at this crossing with the extracted core, so the item stays open. The merged netlist
   later removed the failure (Merged extracted netlist).

The operating point at ss, 1.08 V, 85 C with high passives fails on tolerance, not on a state (open)
   With one state found, the failure is the solver's. From decks taken from ``signoff sim`` run folders of
   ``supply`` (core extracted), the same operating point converges at 84 C, at 1.07 V and at 1.09 V, and
   at 80 C only by source stepping, while 85 C and 86 C fail. The schematic core's first Newton iterations
   hit a singular matrix at an internal node of one of the shaper's rhigh segments before gmin stepping
   completes. With ``reltol=1e-3`` in place of the channel's ``1e-4`` the failing case converges by dynamic
   gmin stepping, and so the failure is the tight tolerance applied to each of the 680 single-finger
   instances of the extracted core. No pivot threshold helped (1e-5 to 1e-2), and neither did more iterations,
   a tighter gmin or the shaper in rppd. The channel keeps ``reltol=1e-4``, which the kit's devices need in
   transients, and no solver setting is changed for this case, so the crossing stays open.

A booster clamp that turns the cascode on made a second state (scratch what-if)
   An NMOS from ``mirror`` to ``fold_side`` with its gate on ``ref_side`` (0.5/0.5 um) turns on only when the pair
   is fully steered, and then pulls the mirror down so that ``boost`` rises. It did not help the crossing, and
   at fast_hot it created a stable state with ``fold`` at 0.928 V, ``boost`` at 1.300 V, ``csa_out`` at 0.983 V and
   the NMOS cascode 108 mV into triode, where the operating point converged. At tt and slow_cold the operating
   point failed. The state is consistent because with the cascode conducting ``fold`` follows ``csa_out``, and the
   CSA loop closes through Rf and the input device with ``fold``, ``csa_out`` and ``in`` all near the replica
   level. Any path that forces the cascode on while ``fold`` is high has this state, so it is not used.

Follower reference cascode and OTA tail under their saturation voltage
   The reference cascode ``xmrefcas`` has its drain on the sink's gate node and its source on ``fd``, so its Vds
   is the reference's Vgs plus its resistor drop less ``fd``, about the resistor drop alone. At low passives and
   at the fast corners that is under its saturation voltage. The operating point with the landed netlists gives
   these margins (Vds - vdss, mV):

   .. list-table::
      :header-rows: 1

      * - Device
        - tt
        - slow_cold
        - fast_hot
        - slow_hot_low_rc
        - fast_hot_low_vdd
      * - ``xfollower.xmrefcas``
        - 23.9
        - 108.5
        - -58.6
        - -50.0
        - -60.2
      * - ``xfollower.xmfold``
        - 30.0
        - -26.6
        - 107.3
        - 87.2
        - 87.8
      * - ``xota.xtail``
        - 10.3
        - 0.0
        - 22.8
        - 14.0
        - 24.2

   Six mismatch samples at ``slow_hot_low_rc`` give -51.3 to -42.2 mV for the reference cascode and 11.9 to
   17.0 mV for the OTA tail. The OTA tail's Vds is the input device's Vsg less the OTA pair's Vsg, because the pair
   sits on ``rep``.

``bsout`` window under mismatch at ``slow_hot_low_rc``
   The same six samples give ``bsout_low_mv`` of 7.9, 30.2, 17.7, -8.9, 64.2 and 43.3 mV (sigma 26 mV), so three
   sigma below the mean is -52 mV. Most of the spread is the shunt's Vgs against its replica: the shunt carries
   the difference between the 1.05 mA source and 21 times the sink's reference, 65.7 to 95.6 uA over the samples,
   and at 2.5 mV/uA the sample at 95.6 uA loses 57 mV. The replica's margin current, itself the difference of two
   PMOS units and one NMOS unit, runs 8.37 to 9.13 uA and moves ``bgtop`` by about 8 mV rms.

Scratch changes for the window and the two margins (built later with the sense loop)
   Three changes were tried together in a scratch copy. The reference's gate is taken through a 55 um rppd
   below the cascode's drain, with one NMOS unit mirrored from ``xmcasunit`` as the bleed. The sink's reference
   runs at 1:7 instead of 1:21 (three times the reference branch), and the source has 106 units instead of 109,
   because the level shift raised the shunt by 20 to 28 uA. The OTA pair and its tail are twice as wide at the
   same currents. The reference cascode then keeps 57.7 to 251.9 mV and the OTA tail 25.7 to 60.1 mV over the
   five corners. At ``slow_hot_low_rc`` six samples give ``bsout_low_mv`` of 38.6 to 81.1 mV (sigma 15.6 mV, three
   sigma at +12.5 mV). The 1:7 reference alone, with 107 units, left three sigma at -9.3 mV. At tt the loops move
   by at most 2.1 degrees (follower 122.1 and 72.7, shaper 84.3, CSA 62.0 and 75.6, booster 72.8 and 72.0).
   ENC, INL and the other corners' samples were not run.

Follower folding device out of saturation at slow_cold (closed by the sense loop)
   ``xmfold`` has -26.6 mV at slow_cold in the landed channel and -17.4 mV with the scratch changes above. Its
   Vds is the shunt's Vgs less ``fd``, so lowering the shunt current for the window takes room from it. A lower
   ``fd`` at the cold corner is the likely lever, since the follower sink keeps 105 mV there but only 35 mV at
   the fast corners.

The reference branch's own loop lost its phase margin to the rppd
   With the reference cascode's drain on ``refhead`` and the rppd between ``refhead`` and ``refgate``, the loop
   through ``xmref``, ``xmrefcas`` and the rppd gained a pole from the rppd against the reference's gate, near its
   120 MHz crossover. Measured by Tian's method in a scratch copy with a probe at the gate of ``xmref``, it kept
   30.9 deg at fast_hot (35.3 at tt, 45.0 at slow_cold, schematic), against 75.1 deg without the rppd. A
   cap_cmim of 36 x 36 um (about 1.9 pF) across the rppd gave 71.7 deg at fast_hot and was built
   (``xcshift``). The loop closes inside the follower block, so it cannot be split like ``fd``. The ``refloop``
   testbench instead pushes an AC current into ``refhead`` and prints the peaking of ``refgate`` above 100 kHz,
   which is 6.05 dB at fast_hot without the capacitor and 0 dB with it (core extracted,
   ``signoff sim signoff/channel.toml refloop --corner fast_hot``, and the same with a scratch copy that drops
   ``xcshift``). A row held it under 1 dB at every corner while the change was built.

   The margin itself was measured with the core extracted in a scratch copy that moves the gate of ``xmref`` to
   its own node behind a 0 V probe, with the project's Tian runs and loop-gain script
   (``signoff sim CONFIG tian --corner CORNER``). With the capacitor it is 74.6 deg at tt, 79.9 at slow_cold,
   71.4 at fast_hot, 72.6 at slow_hot_low_rc and 71.9 at fast_hot_low_vdd (crossover 154 to 196 MHz). Without
   it, 30.1 deg at fast_hot, crossover 121 MHz.

The folding device's Vds now comes from a shunt replica less an rppd drop
   ``fd`` sat one unit NMOS Vgs above ground, so the folding device's Vds, the shunt's Vgs less ``fd``, moved
   with the gap between two unlike devices. ``casgate`` is now one folding-density Vgs above a node that sits
   one diode Vgs at the shunt's L and density (``xmcaslevel``) less 0.24 V across a 1 x 46 um rppd
   (``xrcasdrop``, one unit current). Two failures on the way, both from ``signoff sim`` of a scratch copy with
   the core extracted:

   - Taking the drop below ``casraw``, with the folding-density diode stacked on the level diode, put
     ``casraw`` near 0.92 V. At slow_cold on 1.08 V the one-unit feed then had 0.16 V and lost a quarter of
     its current, the bleed that mirrors it fell from 10.3 to 7.8 uA, and the shunt, which carries seven times
     any change of the bleed, fell from 47 to 25 uA. The drop was moved under the level diode, where the
     stack is one Vgs shorter.
   - A 1 x 48 um rppd gave 22.8 to 47.1 mV on the folding device, but the extracted operating point at
     slow_cold did not converge (dynamic gmin, true gmin and source stepping failed; the schematic core
     converged). 1 x 46 um converges at every corner.

   Nominal margins with 1 x 46 um (mV): folding device 42.2 at slow_cold, sink 39.0 at slow_cold (the sink
   had 105 mV there). With 1 x 44 um the folding device kept 6.0 at slow_hot_low_rc and 9.0 at
   fast_hot_low_vdd and the sink 67.5 and 68.8 at the two fast corners, so 1 x 46 um lies between. 

Window and margins under mismatch with the changes built (closed by the sense loop)
   Six samples of ``supply`` with the core extracted
   (``signoff sim signoff/channel.toml supply --corner slow_hot_low_rc --samples 6``) give these bounds, mean
   less three sigma, in mV: ``bsout_low_mv`` -2.1 (sigma 25), ``margin_refcas_mv`` -12.4 (sigma 15.6),
   ``margin_fold_mv`` -36.7 (sigma 13.5) and ``margin_tail_mv`` +43.3. At slow_cold (same command with
   ``--corner slow_cold``) ``bsout_high_mv`` keeps +2.3, the OTA tail +20.1 and the folding device -21.0. The
   window's low side had sigma 15.6 mV in the scratch copy, where the reference's bleed mirrored a 4/1 um unit
   diode. Here it mirrors the 1.2/2 um level diode, and the shunt carries seven times the bleed's error. A
   scratch copy with the bleed on its own unit diode and feed brought sigma to 19.6 mV, the window to -8.8 mV
   and the reference cascode to +19.2 mV, so the window still misses. The folding device's Vds carries the
   whole spread of the shunt's Vgs, so a three-sigma row on it needs about 45 mV of nominal margin at every
   corner, against 60 to 70 mV that the fast corners leave for it and the sink together.

OTA resize and follower change kept out (closed on the merged netlist)
   With the follower change and the wider OTA pair together, ``shaper_loop`` (core extracted) did not converge to
   an operating point at tt and fast_hot (``signoff sim signoff/channel.toml shaper_loop --corner tt``), while it
   gave 81.6 to 93.2 deg at the other three corners. Each change alone converges there: the OTA resize gave 84.5
   and 86.2 deg at tt and fast_hot, the follower change 83.3 and 85.2 deg (``signoff sim signoff/channel.toml
   shaper_loop supply --corner tt,fast_hot`` on copies with one block file each).

   The follower change alone then went through ``bash .ci/run`` on a clean clone. Three runs failed there, each
   on the solver rather than on a figure: the operating point of ``supply`` at ``slow_hot_low_rc`` sample 3, the
   block runs of ``model_blocks`` at ``fast_hot_low_vdd`` (past their 10 minute limit), and ``inl`` at slow_cold
   sample 6, whose sparse matrix filled to 160,000 entries, so that one transient took 5.5 minutes and the
   sample ran past its limit. The same samples of ``inl`` and ``model_blocks`` at ``fast_hot_low_vdd`` on the
   netlist without the change run normally (probes of the six slow_cold samples, 900 to 1,320 fill-in entries;
   ``model_blocks`` at ``fast_hot_low_vdd`` 0.9655). So neither change is in the product. The follower keeps its
   1:21 reference, and the reference cascode, the folding device, the OTA tail and the ``bsout`` window stay as
   the table above gives them, each held open by its row of our own.

Shunt current held by a sense loop
   The follower and OTA changes above were landed again on the merged netlist, and three attempts followed,
   each judged by the rows at three sigma of six samples (``signoff sim signoff/channel.toml supply --corner
   tt,slow_cold,fast_hot,slow_hot_low_rc,fast_hot_low_vdd --samples 6`` on scratch copies, core extracted and
   merged, other blocks on the schematic). Figures in mV, each at its row's corner.

   .. list-table::
      :header-rows: 1

      * - Circuit
        - ``bsout`` low
        - ``bsout`` high
        - Reference cascode
        - OTA tail
        - Folding device
      * - Product before (6a89b23)
        - -45.1
        - +20.0
        - -69.5
        - -4.6
        - -99.0
      * - 1: shifted reference head, 1:7 reference, folding gate from a shunt replica, OTA pair and tail twice
          as wide
        - -25.7
        - -9.2
        - -7.9
        - +21.5
        - -43.3
      * - 2a: 1 and the shunt as seven 1.2 um fingers, the width of its replicas
        - -32.9
        - -9.3
        - -7.9
        - +21.5
        - -33.4
      * - 2b: 1 and the shunt as twenty 1.2 um fingers, replicas at its density
        - +7.9
        - +66.3
        - +142.7
        - +21.5
        - +32.2
      * - 3: 1 and the sense loop
        - +2.9
        - +18.9
        - +2.4
        - +23.0
        - +10.7
      * - Built: 3, a 0.18 V reference shift, a five-unit ``bgtop`` feed, OTA pair 1.5 and tail 2 times as
          wide
        - +19.8
        - +17.5
        - +40.4
        - +15.2
        - +11.4
      * - Built, 30 samples
        - +14.3
        - +11.0
        - +41.4
        - +13.8
        - +5.9

   Attempt 1 left the shunt at 50.7 to 67.0 uA over the six samples at ``slow_hot_low_rc``. The source's
   ratio to the reference feed spread by 0.4% and the sink's ratio to its reference by 0.25%, each a few uA
   of a 1 mA difference, and the unit current itself moved by about 5% between samples. The window's low side
   then carried two spreads of about equal size, the shunt's Vgs (sigma 19 mV) and ``bgtop`` (sigma 18 mV).
   In attempt 2a the replicas and the shunt had the same finger width, which removed only 14 mV of the 46 mV
   by which the shunt's Vgs sat under its replica at slow_cold. The shunt's current, which spread from 45 uA
   (slow_cold) to 72 uA (fast_hot), was the real cause. Attempt 2b lowered the shunt's Vgs and its sensitivity,
   and met the five rows, but the folding device and the sink are stacked under the shunt's Vgs, and the sink
   went 14 to 87 mV into triode at every corner. It was not kept.

   Attempt 3 stops taking the shunt current as a difference. A seventh shunt finger (``xmsense``) carries a
   sixth of the shunt current into a one-unit PMOS diode, and three units copy it into the reference, whose
   fixed feed falls from 16 to 13 units. The loop runs through the sink (1:7) and back through the follower's
   fast loop, with a DC gain of 3 and its pole at the sink gate filter. The shunt then settles where the sense
   finger carries one unit, 57 to 61 uA at the five corners, and its sigma over six samples falls from 6 to
   8 uA to 1.7 to 1.9 uA. What is left of the window's spread is ``bgtop``.

   Three smaller changes were then built on attempt 3. The reference shift (``xrshift``) went from 55 to 75 um,
   which raised the reference cascode from +2.4 to +40.4 mV and left the reference feed at least 28 mV over
   its saturation voltage at slow_cold. ``bgtop``'s margin current is the feed less the replica's sink, and
   with a two-unit feed it spread by 6% between samples, so the feed is five units, the margin branch carries
   four, and its rppd and level diode are scaled to match (the high side's sigma 13 mV instead of 15 at slow_cold).
   A plain 3% longer margin rppd on the old feed had moved the low side by only 0.7 mV. The OTA change is in
   a paragraph below. Six samples are too few to pin sigma down. With 30 samples the sense-loop prototype's
   low side fell from +2.9 to -11.4 mV, and the row values move by up to 13 mV when a netlist change reorders
   the draws, so the six window and margin rows take 30 samples. On the built circuit they give, in mV,
   ``bsout`` low 14.3, high 11.0, reference cascode 41.4, OTA tail 13.8, folding device 5.9 and follower sink
   14.8 (``signoff sim signoff/channel.toml supply --corner tt,slow_cold,fast_hot,slow_hot_low_rc,fast_hot_low_vdd
   --samples 30``). The folding device at the fast corners is the thinnest.

The sink at the fast crossings
   fd now follows the shunt's Vgs less a fixed drop, which moved about 40 mV of Vds from the sink to the folding
   device at ff, 1.08 V, -20 C. There the sink keeps 17.0 mV nominally and -9.4 mV at three sigma of 30 samples,
   and at ff, 1.32 V, 85 C with high passives it sits at -21.2 mV nominally (-16 mV before the change), with
   the folding device at 70.5 and 45.1 mV (``signoff sim benches/crossings.toml supply --corner
   fast_cold_low_vdd,fast_hot_high_rc --samples 30``). No row misses at either crossing. Two attempts in
   scratch copies were not built:

   - A degeneration drop of 0.1 V instead of 0.15 V (rhigh 4/5.7 um) gave the sink 68 and 32 mV at the two
     crossings, but ENC at fast_hot rose to 4323 e-, and two of 150 mismatch samples of ``supply`` found no
     operating point.
   - The degeneration in rppd (4/46 um, 0.15 V), whose 10% spread and +170 ppm/K replace rhigh's 25% and
     -2300 ppm/K, gave the sink 34.7 and 11.1 mV at ff, 1.08 V, -20 C and lowered ENC to 4203 e- at fast_hot,
     but left the sink 8.7 mV at three sigma at fast_hot, -23.1 mV at the hot crossing, and one of 30 samples at
     slow_cold without an operating point (sample 16: dynamic gmin, true gmin and source stepping failed).

   The crossing is in ``signoff/pending``.

The follower's loop with the sense loop nested in it
   ``follower_loop`` breaks the fast loop at ``fd``, but the sense loop closes inside the follower block on the
   same side of that break, so it takes over the shunt current below a few kHz. The measured return ratio at
   tt with 330 pF starts at -10.5 dB, crosses 1 upward near 3.5 kHz with +69 deg, peaks at 27 dB near
   180 kHz and crosses down near 6.5 MHz with 77 deg. The loop-gain script used to stop on a gain under 1 at
   its lowest frequency. It now judges every unity crossing by how far its phase, taken from the phase at the
   lowest frequency, stays from 180 deg, and reports the smallest margin (66.9 to 109.0 deg over the locked
   corners in the clean-clone CI run of c01b52f). ``tests/test_loopgain.py`` holds nested loops with the worse
   crossing at either end and a crossing past -180 deg, which must give a negative margin.

   The sense loop itself is held by ``senseloop``, which pushes an AC current into ``senseout`` and reads
   1/(1 + T) there. It gives -11.5 to -12.5 dB at 10 Hz (a loop gain of 3) and no peaking at any corner. In a
   scratch copy with 20 nF on ``refgate``, a second pole near 12 kHz, it peaked by 2.6 dB, so the 1 dB row
   would catch a loop left with too little margin, and the -6 dB row catches the loop left open. The planted
   fault ``sense_mirror_on_bias.patch`` wires the control mirror to ``pgate`` and reads 0 dB.

The sense loop costs 1 to 2% of ENC
   Below the sense loop's crossover the shunt current is held, so the source's noise there, with the noise of
   ``pgate`` and of the bias reference behind it, flows into the follower instead of the shunt. ENC rose from
   4219 to 4253 e- at fast_hot and from 4026 to 4097 e- at ``slow_hot_low_rc`` (``signoff run
   signoff/channel.toml``). The per-device totals of ``noise`` show the rise in ``xrpgate``, ``xmsource``,
   ``xmpref``, ``xmpfeed`` and ``xmnref``. In a scratch copy, 40 pF more on the sink gate gave 4147 and
   3986 e-, because it also filters the 3 MOhm resistor's noise. It was not built, because the channel already
   holds 171,000 um2 of MIM against the 174,800 um2 that the kit's rule MIM.gR recommends for a whole chip.

The OTA pair twice as wide failed an operating point with the sense loop
   With the follower change and the OTA pair and tail twice as wide, ``make crossings`` ran every bench at
   every crossing but the settled operating point of ``startup`` at ff, 1.32 V, 85 C with high passives, where
   dynamic gmin, true gmin and source stepping all failed. Each change alone converges there. With the tail
   alone twice as wide the tail kept 4.3 mV at three sigma at slow_cold, with the tail four times as wide
   8.0 mV, and with the tail twice and the pair 1.5 times as wide 15.2 mV, which converges and was built. The
   solver's margin here is not understood. The same crossing run with the built circuit is in the crossings
   table.

Model
-----

Noise plots named by a shared counter
   ngspice numbers ``.noise`` plots with the same counter as the AC plots before them, so after three AC runs the
   first spectrum was ``noise3``, not ``noise1``, and the block deck wrote no CSA noise. Every spectrum is now
   read with ``setplot previous`` right after its ``.noise``.

Shaper fit above 2 MHz
   CR-RC with a single OTA pole fitted the shaper's AC response with a worst log error of 1.7, because the OTA's
   loop adds about 20 degrees more lag at 1 MHz than one pole gives. A double pole fits within 0.05 up to 2 MHz
   (time constants 3.63, 0.82 and 0.95 us and 29 ns at tt). Above 3 MHz the fit falls faster than the circuit,
   which still passes 10 to 40 nV/rtHz to the output there. That tail is most of the model's 12 to 16% shortfall
   in ENC. A feedthrough zero did not fit better.

Follower noise counted twice
   The first model took the follower's noise from the current into a held ``bsout`` and the ``fg`` path's noise
   from the current into a held ``fg``, as independent sources, and gave 8672 e- at tt against 3659 e- from the
   ``noise`` bench. Above 3 kHz the current into the held ``fg`` is the follower's own noise coming back through
   its gate admittance, so the follower's noise now enters in series with its gate, which carries it to both
   ports. Subtracting the follower's part from the held ``fg`` left nothing of the ``fg`` path in band (3042 e-).
   The ``fg`` path is now taken with ``fd`` held too, so the follower's channel noise runs between the ``fd`` and
   ``bsout`` holders. That gave 3185 e-, and referring the shaper's noise through its fitted response gave
   3201 e-, 12.5% under the transistors.

Ab taken with the charge at the far node
   Ab read 0.80 at 160 kHz and did not change with Cd, because the charge source also pushes current into the far
   node. Ab is v(far)/v(in) for a current into ``in`` alone, which gives 0.954 at 270 pF.

Retention held by the board's capacitor
   The known-answer case of an ideal CSA kept only 0.974 at 270 pF with the bootstrap. The charge leaves through
   the far node, which reaches the follower only through Cbs, so Cd/(Cd + Cbs) of it flows back through Cd. The
   transistors' 0.9724 at tt is that share and little else. The test now checks that share, and the case without
   the bootstrap checks full retention.

No rise time at 1 nF without the bootstrap
   The 10 to 90% measure extrapolates the settled step from 0.3 and 0.6 us after the charge. At 1 nF without the
   bootstrap the CSA output is still rising there, the extrapolated step lies above the peak and no 90% crossing
   exists. The model's table gives nan for that point rather than a figure from a different definition.

Model ENC 12 to 15% low from the follower's noise, not the shaper
   The model's ENC was 12.5% under the transistors' at tt (3201 against 3659 e-) and 12.9 to 14.5% under at the
   other corners (``signoff sim signoff/channel.toml model`` at the five corners, extracted core). The shaper's
   measured response in place of its CR-RC fit moved it by under 1% (3224 e- at tt), so the fit's tail above
   2 MHz was not the cause, as the note on the shaper fit above had assumed. The output spectra agreed within 1%
   below 1 kHz and above 30 MHz but the model was 13% low in amplitude from 30 kHz to 3 MHz, where the follower
   dominates: its device and block carried 81% of 0.376 mV rms at the transistors' output against 76% of
   0.329 mV in the model. The model took the follower's noise as a source in series with its gate, which fixes
   the current it puts into ``fg`` at y_gg/y_bg of the current into ``bsout``. The follower reaches ``fg``
   through its Cgd and the Miller effect of ``fd`` instead, and the two currents reach the CSA input in
   quadrature, so their correlation sets the sum. The block deck now also takes the noise of
   v(sense_fg, sense_bs) and v(sense_fg, bsout), which give the real and imaginary parts of the cross-spectrum of
   the ``fg`` and ``bsout`` currents, and the model injects the follower's noise as that correlated pair with the
   rest of the ``fg`` current on its own. This gave 3702 e- at tt (1.2% over), 3155 e- at slow_cold (2.1% over)
   and 4686 e- at fast_hot (0.5% over) from scratch runs of the new block deck beside the transistors' figures of
   the same netlists. The committed benches give 0.5 to 2.1% over at the five corners (``signoff sim
   signoff/channel.toml model_blocks model --corner tt,slow_cold,fast_hot,slow_hot_low_rc,fast_hot_low_vdd
   --samples 0 -j 2``, extracted core, in the datasheet's results table).

Block deck's operating point at slow_cold moved with its netlist
   Taking the ``fg`` path out of the block deck also dropped the ``fd`` holder (a 1e-18 F capacitor to a 0 V
   source while unused). At slow_cold the deck's operating point then took another gmin-stepping path. The kit's
   resistor model warned of vmax in the follower's sink resistors, ``fg`` settled at 0.37725 V against 0.37801 V,
   and the block runs took over three times as long, because every AC and noise run redoes the operating point. A
   first version with current-controlled sources for the correlation sums did the same. The holder stays, the
   ``fg`` path alone is still taken with ``fd`` held and printed as a parameter, and the correlation comes from
   the holder currents and ``bsout`` itself with no new element. The block runs then took 69 s as before (scratch
   runs of ``benches/model_blocks.spice`` on the netlists of the slow_cold run above, extracted core).

Model bench at every corner twice in CI
   CI took 29.5 minutes on 8 cores against its aim of 30. The bootstrap row ran the whole ``model`` bench at every
   corner (block runs and the channel's ``noise``, ``function`` and ``rise`` decks, 3.3 to 5.9 minutes a corner),
   and the planted fault on Cc reran it at every corner, although only the agreement row needs the channel decks
   and it holds tt alone. The block runs and the model are now their own bench, ``model_blocks``, which carries
   the bootstrap row and the fault (0.8 to 1.2 minutes a corner), and ``model`` runs at tt for the agreement row.
   That takes about 31 of the 47 CPU minutes that the two used, and the fault's rerun falls from about 6 to about
   1.2 minutes of wall time. With the fault's patch in a scratch copy, ``model_blocks`` at tt gives Ab = 0.866
   against the row's 0.90, so the fault is still caught. ``make model-agreement`` runs ``model`` at every locked
   corner outside CI.

   Minutes of each bench a corner, each run on one core (``signoff sim signoff/channel.toml BENCH --corner
   tt,slow_cold,fast_hot,slow_hot_low_rc,fast_hot_low_vdd --samples 0 -j 2`` in three groups, extracted core,
   from the times of each run's files). The last column is what ``signoff run`` spends on the bench, faults
   included, without the six mismatch samples of ``inl`` at slow_cold.

   .. list-table::
      :header-rows: 1

      * - Bench
        - tt
        - slow_cold
        - fast_hot
        - slow_hot_low_rc
        - fast_hot_low_vdd
        - In signoff run
      * - model
        - 5.2
        - 4.5
        - 5.9
        - 3.3
        - 4.4
        - 5.2 (tt)
      * - model_blocks
        - 1.2
        - 1.2
        - 1.0
        - 0.8
        - 1.0
        - 10.6 (with the Cc fault)
      * - booster_loop
        - 0.6
        - 0.5
        - 0.4
        - 2.7
        - 0.5
        - 4.7
      * - csa_loop
        - 2.0
        - 1.7
        - 1.5
        - 11.3
        - 2.2
        - 18.7
      * - follower_loop
        - 0.5
        - 0.5
        - 0.6
        - 0.5
        - 0.4
        - 2.5
      * - shaper_loop
        - 0.3
        - 0.2
        - 0.2
        - 0.5
        - 0.3
        - 1.5
      * - function
        - 1.5
        - 1.3
        - 2.5
        - 1.1
        - 1.6
        - 8.0
      * - inl
        - 4.8
        - 3.7
        - 6.2
        - 3.8
        - 4.9
        - 23.5
      * - noise
        - 1.0
        - 0.9
        - 0.9
        - 0.8
        - 0.8
        - 8.9 (with its fault)
      * - rise
        - 1.7
        - 1.0
        - 1.9
        - 1.0
        - 1.4
        - 7.2
      * - startup
        - 5.3
        - 5.1
        - 6.4
        - 5.3
        - 4.4
        - 26.5
      * - supply
        - 0.2
        - 0.2
        - 0.3
        - 0.2
        - 0.2
        - 0.2 (tt)

   The loop benches at slow_hot_low_rc take four to five times as long as at the other corners, and the
   channel's benches come to about 118 CPU minutes before the mismatch samples, the core configuration and
   kit loading. The whole CI run was not repeated on 8 cores here, so its new time is an estimate.

Retention without the bootstrap against the transistors
   Without the bootstrap the model kept 0.9641 at 270 pF and 0.8722 at 1 nF at tt, while a transistor deck kept
   outside the project gave 0.9394 and 0.8017 with the detector's far node on board ground. That pointed to a
   load on ``in`` that the model lacks. The project now holds a deck for that case, ``benches/no_bootstrap.spice``.
   It is the ``function`` deck with a 0 V source from the far node to ground, and it also takes the ``noise``
   deck's ``.noise`` and 5 ns test charge. The ``model`` bench runs it at tt and prints the transistors'
   retention and ENC without the bootstrap beside the model's. The transistors keep 0.9638 and 0.8712 against the
   model's 0.9641 and 0.8722, and give 4907 e- against the model's 4917 e- (``signoff sim signoff/channel.toml
   model_blocks model --corner tt -j 2``, model and extracted core), so the model lacks no term here and was not
   changed. The deck's ENC lies within 1 e- of the 4906 e- that came with the low figures, so it holds the same
   circuit, and the low retention must come from another measure. We have not found which. The peak ratio of the
   CSA output for the CsI pulse comes closest (0.9389 and 0.7926 in the transistors, 0.9380 and 0.7898 in the
   model, scratch runs), while retention is the ratio of shaper peaks.

   A scratch AC run of the channel with the far node grounded and the charge as a 1 A source agrees with the
   model's node voltages at ``in``, ``fg``, ``bsout`` and ``csa_out`` within 0.6% from 1 kHz to 10 MHz. The
   follower and Cc path does not move the figure, because it loads ``in`` equally at 0 pF and at Cd and the
   retention is a ratio of the two. The loss is the CSA's finite gain against the whole Cd. Scratch variants of
   the deck at tt (CsI pulse, shaper peaks, extracted core unless named):

   .. list-table::
      :header-rows: 1

      * - Far node and bsout
        - 270 pF
        - 1 nF
      * - far node grounded, Cbs from bsout to ground
        - 0.96388
        - 0.87114
      * - the same, schematic core
        - 0.96386
        - 0.87115
      * - the same, core as signoff extracts it (680 instances)
        - 0.96389
        - 0.87115
      * - far node grounded, bsout open at the board
        - 0.96386
        - 0.87125
      * - far node grounded, bsout shorted to ground at the board
        - 0.96392
        - 0.87126

   At the five corners the model lies within 0.0021 of the transistors at 270 pF and 0.0048 at 1 nF, and
   its ENC without the bootstrap within 0.6% (``signoff sim signoff/channel.toml model --corner
   tt,slow_cold,fast_hot,slow_hot_low_rc,fast_hot_low_vdd -j 2 --out build/model/agreement``, model and
   extracted core):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Retention, model
        - Retention, transistors
        - At 1 nF, model
        - At 1 nF, transistors
        - ENC, model (e-)
        - ENC, transistors (e-)
      * - tt
        - 0.9641
        - 0.9638
        - 0.8722
        - 0.8712
        - 4917
        - 4907
      * - slow_cold
        - 0.9705
        - 0.9699
        - 0.8947
        - 0.8926
        - 4258
        - 4234
      * - fast_hot
        - 0.9467
        - 0.9487
        - 0.8184
        - 0.8232
        - 5744
        - 5734
      * - slow_hot_low_rc
        - 0.9483
        - 0.9480
        - 0.8229
        - 0.8219
        - 5940
        - 5926
      * - fast_hot_low_vdd
        - 0.9463
        - 0.9480
        - 0.8169
        - 0.8209
        - 5832
        - 5818

   The unit tests now check the retention without the bootstrap of a flat open-loop gain A against the charge
   shared between (1 + A) Cf and Cd.

ENC stretch
-----------

These come from ``signoff sim signoff/channel.toml noise --corner CORNER`` with the core extracted from its layout
and the other blocks on the schematic, unless a line says schematic core. Every what-if ran in a scratch copy
under ``build/``.

The stretch row asks for 4000 e-. The channel gave 4661 e- at fast_hot, 4655 at fast_hot_low_vdd and 4385 at
``slow_hot_low_rc``, against 3659 at tt and 3090 at slow_cold. At fast_hot the follower device made 64.5% of the
output noise power (1/f 29.7%, channel noise 22.2%, gate current 12.6%). The rest of the follower block made 22%,
of which the ``fg`` diode was 6.1% and the drain sink with its gate filter 9%. The CSA, shaper and bias made 3.0,
7.5 and 2.9%. Meeting 4000 e- there takes 26% off the noise power. We tried three levers, each measured at
fast_hot and fast_hot_low_vdd before it was built.

.. list-table:: ENC (e- rms) and peaking time
   :header-rows: 1

   * - Netlist
     - tt
     - slow_cold
     - fast_hot
     - slow_hot_low_rc
     - fast_hot_low_vdd
   * - Before (rhigh shaper, Cc 45 pF)
     - 3659
     - 3090
     - 4661
     - 4385
     - 4655
   * - 1: rppd shaper, Cc 45 pF
     - 3658
     - 3094
     - 4621
     - 4246
     - 4614
   * - 2: rhigh shaper, Cc 75 pF
     - 3442
     - 2910
     - 4310
     - 4167
     - 4302
   * - 1 and 2 (kept)
     - 3441
     - 2924
     - 4219
     - 4026
     - 4212
   * - 3: 1 and 2 with 1.5 times the follower current
     - 3361
     - 3526
     - 4082
     - 3888
     - 4077
   * - Peaking time with rppd (us)
     - 0.98
     - 1.19
     - 0.83
     - 0.90
     - 0.85

Attempt 1, rppd for the shaper's resistors
   rppd moves 10% over its corners and +170 ppm/K, where rhigh moves 25% and -2300 ppm/K (the kit's resistor models
   and corner library). One 26 kOhm unit is 0.91 of its tt value in rppd and 0.66 in rhigh at fast_hot, and 1.09
   against 1.39 at slow_cold (operating point of one unit). As a first measure we made the rhigh units 1.24 times
   longer: the peaking time at fast_hot went from 0.663 to 0.769 us and ENC only from 4661 to 4623 e-. Built with
   0.5/51.3 um rppd units for R1, R2 and the baseline shift (26 kOhm at tt, every ratio kept), it buys 0.9% at
   fast_hot and fast_hot_low_vdd and 3.2% at ``slow_hot_low_rc``, and the peaking time stays within 0.83 to 1.19 us.
   The gain is small because at 85 C the parallel noise (the follower's gate current, the ``fg`` diode and Rf) is
   already large, so 0.66 us sits near the noise optimum there: a longer peaking time lowers the white series part,
   raises the parallel part and leaves the 1/f part. It costs about 340 um2 of poly. We kept it for the narrower
   spread and for ``slow_hot_low_rc``.

Attempt 2, Cc from 45 to 75 pF
   A larger Cc lowers the gain from noise current on ``fg`` into the input, (Cc + Ab Cd)/(Cc + Cfg), from about 6.4
   to 4.3, and the number of times the follower's gate capacitance counts in its own noise. Measured first at
   fast_hot on the schematic core: 4786 e- at 45 pF, 4523 at 60 pF, 4375 at 75 pF and 4281 at 90 pF. 75 pF buys 8.6%
   and 90 pF would add 2.1% for another 10,000 um2, so the core now has ten plates. It measures 430 x 144 um (61,778
   um2 against 41,182), and ``signoff run signoff/core.toml`` passes with DRC and LVS clean and a retention of
   0.9722 to 0.9727. The fault on Cc used to draw the plates at half their side, which at 75 pF would leave about 19
   pF and an estimated Ab near 0.91, over its row, so it now draws one plate instead of ten. That gives Ab 0.816 at
   tt in the ``model`` bench, under its limit of 0.90.

Attempt 3, 1.5 times the follower current
   The follower's channel noise and the drain sink's noise, referred to ``bsout``, both fall as 1/I at a fixed
   gm/ID. As a first measure, with Cc at 45 pF, the source went to 166 units and the sink to 160 units with 32
   degeneration resistors. That gave 4470 e- at fast_hot (4.1% less) for 0.55 mA more, but the ``bsout`` window got
   thinner (49.9 to 43.8 mV on the low side, 405.5 to 377.8 mV on the high side), because the shunt current and the
   follower's Vsg both rose. On top of attempts 1 and 2 the source then had 159 units, the sink 155 units with 31
   resistors (1:31 to its reference), and the follower replica in the bias block 20/0.3 um, so that ``bsout`` stays
   where it was. That gave 4082 e- at fast_hot and 3888 at ``slow_hot_low_rc``, but slow_cold rose from 2924 to 3526
   e-, and the high side of the window lost 0.7 to 1.4 mV at every corner. At slow_cold the shunt fell to 31 uA, the
   local loop no longer absorbed the source's noise, and the source with its gate filter made 37% of the output
   noise power. Not kept. It needs the source, sink and shunt ratios, the ``pgate`` filter and the follower replica
   redone together, and even then fast_hot would stay about 2% over the row.

What is left
   With attempts 1 and 2 the row is missed by 5.5% at fast_hot (4219 e-), 5.3% at fast_hot_low_vdd (4212 e-) and
   0.7% at ``slow_hot_low_rc`` (4026 e-). At fast_hot the follower device makes 62.7% of the noise power (1/f 33.1%,
   channel noise 19.3%, gate current 10.3%), its drain sink and sink gate filter 10.6%, the ``fg`` diode 4.3%, the
   shaper 10.4%, the CSA 5.8% and the bias 3.6%. 4000 e- needs 10% of that power removed. The ``fg`` diode is at its
   one-diode floor, and without any noise from it fast_hot would still give 4126 e-. The follower's 1/f noise falls
   with its gate area, but its gate current, the diode's noise (which follows that current) and the gate capacitance
   counted through Cc all grow with it. Twice the area would take 13% off the power in 1/f and add about 4% in
   channel noise, 10% in gate current and 4% in the diode, and half the area would add 28% in 1/f, so 4000/0.3 um
   stays. The current of attempt 3 comes closest, but only with the follower's DC balance redone. The row stays
   printed as unmet, with 4219 e- as its best figure.

Every bench with attempts 1 and 2
   ``signoff sim signoff/channel.toml function noise rise csa_loop booster_loop follower_loop shaper_loop inl supply
   startup`` at the five corners, without mismatch samples, meets every locked row. Retention is 0.9724 to 0.9727,
   rise 14.4 to 17.5 ns, the CSA margins at least 61.4 degrees (0 pF) and 73.8 degrees (330 pF), the booster 70.6,
   the follower 62.9 and the shaper 82.6 degrees, INL at most 0.54% (slow_cold), supply 2.39 mA at tt and start-up
   0.9958 to 0.9999. The CSA's loop gain at 270 pF and 200 kHz is 41.4 to 45.1 dB. Against the same bench before,
   the ``bsout`` window in ``noise`` is wider by up to 0.05 mV on its low side and thinner by 4 to 37 uV on its high
   side, at the level of the solver's tolerance. The cost is the CSA step's overshoot, which went from 11 to 22% to
   12 to 24% over corners, and the start-up ratio at tt, which went from 0.9997 to 0.9958. There the ramp run read
   its peak at 1.12 us and the settled run at 1.04 us, so part of it may be the 1 us step of the ramp run. Whether
   ``fg`` still settles within 5 ms with 75 pF was not measured.

   The ``model`` bench at tt (``signoff sim signoff/channel.toml model --corner tt``) reads Cc as 75.2 pF and
   Ab as 0.968, and its ENC of 3141 e- is 8.7% under the transistors' 3441 e-.

Solver
------

These come from ngspice runs of decks taken from ``signoff sim`` run folders of ``inl`` (core extracted from its
layout), cut to one 10 fC transient, with ``rusage`` after it. A probe runs the transient to 1.2 us, which covers
the operating point and the pulse's first step. Each run prints the fill-in of the sparse matrix.

Mismatch samples thirteen times slower
   At ``slow_hot_low_rc`` samples 1, 3 and 4 reach 160,000 fill-in entries against 650 to 1,400 for every other
   run, with the same time points and iterations. The factorization then takes nearly all of the run (one
   transient 82 s normally, 7 to 15 minutes so). The extracted core writes the input device, the follower and
   their dummies as 680 single-finger instances on a few nets, and the sparse solver's reordering, which picks
   pivots by value, sometimes takes one of those nets early and fills the matrix among all its devices (400
   squared is 160,000).

No pivot threshold cures it
   The solver's relative pivot threshold (``pivrel``, 1e-3 by default) moves the problem to other samples
   rather than removing it. Probes of the six samples at ``slow_hot_low_rc`` and of sample 1 at slow_cold gave:

   .. list-table::
      :header-rows: 1

      * - ``pivrel``
        - samples with about 160,000 fill-in entries
      * - 1e-3 (default)
        - ``slow_hot_low_rc`` 1, 3 and 4
      * - 1e-2
        - slow_cold 1 (whole ``inl`` run of that sample 7 minutes a transient instead of 1.5)
      * - 1e-4
        - none of these seven, but in probes of the six samples at every other corner fast_hot 5 and
          ``fast_hot_low_vdd`` 3 (84,000)
      * - 1e-5
        - ``slow_hot_low_rc`` 1

   So 1e-2, which cured the first three, would have put the ``inl_mismatch`` row of CI (slow_cold, six samples)
   into a run of about 50 minutes. Where the run is normal the threshold does not move the figures: the six
   slow_cold samples of ``inl`` gave 0.6316 to 0.7067% with 1e-4 and 0.6316 to 0.7064% with the default, each
   sample within 0.0003%.

KLU fails operating points
   KLU orders the matrix from its structure alone, and none of the four samples above filled its matrix with it.
   But its operating point failed at nominal slow_cold ("Too many iterations without convergence") and took
   gmin stepping in sample 2, so it is not used.

Merged extracted netlist
------------------------

The channel's configurations simulate the extracted core as one instance per device. ``make extracted`` draws the
core, runs ``signoff extract layout/extract.toml core`` and passes Magic's netlist through ``layout/merge.py``,
which writes ``build/extracted/core_merged.spice``. Fingers with the same model, gate, bulk, drain and source
pair (in either order), w, l and other parameters become one instance with ``m`` equal to their count. Each
junction area and perimeter is averaged per node, so a finger drawn with drain and source swapped adds its drain
area to the device's source. Every capacitor and cap_cmim plate is kept as Magic wrote it. This is the
parallel-device reduction that extraction flows make before simulation (Magic's ``ext2spice merge`` is one). The
680 fingers of the input device, the follower, the replica and their dummies become five instances, and the
sparse solver no longer fills in among them (Solver, above). ``signoff/core.toml`` first kept signoff's own
netlist, so that every CI run simulated the unmerged extraction once, in the core's retention row. With the
shunt's sense loop in the follower, that row's ``function`` run at ``fast_hot_low_vdd`` filled in again: its
first transient took 8 minutes where the other corners took about one (clean-clone CI run of eb9733c). So
``core.toml`` names the merged netlist too, and gives 0.97185 to 0.97276 in 34 s on three cores, the same as the
channel's retention row. DRC and LVS still run on the layout, and signoff holds the merged netlist to the
schematic and to Magic's capacitance. ``make extracted`` then extracts with ``layout/extract.toml``, which names
no merged netlist, because ``signoff extract`` reads the whole configuration and stopped on the netlist it was
about to produce (clean-clone CI run of cf5a611).

One mismatch draw now serves a whole device where each finger took its own. The kit's MOS subcircuit scales its
mismatch with 1/sqrt(m w l), so the draw has the whole device's sigma, and the six samples of a row are another
six draws of the same spread. The three-sigma rows moved accordingly (``bsout_window_low`` -45.1 mV where the
unmerged netlist gave -26.4 mV, ``folding_device_margin`` -99.0 against -77.0 mV in an earlier run), which is why
those rows need margin and not a lucky draw.

Equivalence at the five corners
   ``function``, ``noise`` and ``supply`` were run once on each netlist with
   ``signoff sim signoff/channel.toml function noise supply --corner tt,slow_cold,fast_hot,slow_hot_low_rc,fast_hot_low_vdd --samples 0``,
   in a copy without the ``extracted`` key (signoff's netlist, four runs at a time) and in the project
   (merged, two runs at a time). The other blocks are on the schematic in both. Times are from each run's deck
   to the end of its log.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Retention (signoff's / merged)
        - ENC, e-
        - Supply, mA
        - Largest DC level change
        - Largest margin change
        - Seconds a run (function, noise, supply)
      * - tt
        - 0.97273 / 0.97281
        - 3440.9 / 3440.2
        - 2.3862 / 2.3862
        - 0.34 mV (``fg``)
        - 0.43 mV
        - 84, 37, 12 / 6, 3, 1
      * - slow_cold
        - 0.97268 / 0.97283
        - 2924.4 / 2922.3
        - 2.2677 / 2.2680
        - 0.97 mV (``fg``)
        - 1.62 mV (``bsout`` low side)
        - 65, 32, 10 / 6, 3, 1
      * - fast_hot
        - 0.97252 / 0.97241
        - 4219.1 / 4219.2
        - 2.4859 / 2.4859
        - 0.05 mV (``fg``)
        - 0.05 mV
        - 134, 38, 11 / 6, 3, 1
      * - slow_hot_low_rc
        - 0.97235 / 0.97227
        - 4026.0 / 4026.5
        - 2.4320 / 2.4320
        - 0.15 mV (``fg``)
        - 0.21 mV
        - 64, 33, 10 / 7, 3, 1
      * - fast_hot_low_vdd
        - 0.97248 / 0.97240
        - 4212.0 / 4212.5
        - 2.4377 / 2.4377
        - 0.01 mV (``out``)
        - 0.01 mV
        - 68, 32, 10 / 5, 3, 1

   Every other printed level and margin (``in``, ``csa_out``, ``fold``, ``boost``, the sink, cascode, load,
   reference cascode and tail margins) is the same to the printed digit. Retention moves by at most 0.00015 and
   ENC by 2.1 e- (0.07%), both with ``fg`` at slow_cold, which the next paragraph explains.

``fg`` moves by 1 mV when cold
   ``fg`` is held by its bias diode, about 135 MOhm at slow_cold (1 pA injected into it moves it by 0.135 mV in
   the merged ``function`` deck), so its level is the most sensitive one in the channel. The move is not the
   solver's tolerance. With ``abstol=1e-15`` or with ``reltol=1e-6`` each netlist's operating point puts ``fg``
   within 0.01 mV of its value under the channel's options (merged 0.37700 V, signoff's 0.37799 V). It follows
   how the follower's 400 fingers are written, with the rest of the merged netlist unchanged:

   .. list-table::
      :header-rows: 1

      * - Follower written as
        - ``fg`` at slow_cold, V
      * - one instance, m=400 (either orientation)
        - 0.37702
      * - 200 fingers in each orientation (signoff's netlist)
        - 0.37799
      * - 400 single instances, one orientation
        - 0.37894

   All three describe the same device, so the spread comes from how ngspice evaluates and sums many identical
   PSP instances, not from the circuit. We did not find the mechanism. An operating point of the follower alone
   at its slow_cold levels gives 281.26 pA of gate current as one instance and 280.90 pA as 400, which accounts
   for only 0.05 mV at ``fg``. ``bsout`` and the shunt gate follow ``fg`` (1.9 and 1.3 mV between the first and
   last rows), and every node not tied to them stays within 0.14 mV. At the other corners the move is at most 0.34 mV.
   The move is small against the ``bsout`` window's nominal margin (15.6 mV at ``slow_hot_low_rc``) and is
   inside the spread that the mismatch rows judge, so the merged netlist is used.

The crossing converges
   On the merged netlist the operating point at ss, 1.08 V, 85 C with high passives converges at the channel's
   ``reltol=1e-4`` through ngspice's own dynamic gmin stepping, with no solver option of ours. ``signoff run signoff/slow_hot_high_rc.toml`` meets all three of its
   rows in 45 s on two cores: retention 0.97285, start-up 0.99994 and power-up 0.99996.

Six mismatch samples of ``inl`` at every corner
   ``make inl-mismatch JOBS=2`` (merged netlist, fixed seeds) finished the 30 samples in 6 minutes, where three
   samples at ``slow_hot_low_rc`` alone had run past the limit on the unmerged netlist. INL in percent of full
   scale:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Nominal
        - Samples 1 to 6
      * - tt
        - 0.349
        - 0.377, 0.321, 0.366, 0.302, 0.368, 0.361
      * - slow_cold
        - 0.538
        - 0.550, 0.497, 0.545, 0.484, 0.543, 0.552
      * - fast_hot
        - 0.139
        - 0.162, 0.117, 0.162, 0.096, 0.154, 0.152
      * - slow_hot_low_rc
        - 0.313
        - 0.336, 0.282, 0.326, 0.265, 0.326, 0.324
      * - fast_hot_low_vdd
        - 0.227
        - 0.257, 0.200, 0.245, 0.179, 0.244, 0.239

   The worst sample is 0.552% at slow_cold, against the specification's 1%. The mismatch figures taken under
   the unmerged netlist (0.63 to 0.71% at slow_cold, Solver) predate the shaper in rppd and Cc at 75 pF, so
   they are not compared with these.

Leakage compensator
-------------------

The compensator (``spice/leakage.spice``) nulls ``csa_out`` - ``rep`` with a slow loop and returns the DC input
current to ``in`` through a sink (``lc_pol`` low) or a source (``lc_pol`` high), so that Rf carries almost none
of it. An NMOS pair, degenerated by 7.6 MOhm, senses the error. Its loads are 50-unit PMOS diodes whose
half-unit copies push and pull about 0.3 to 0.6 nA into a Miller integrator of 10 pF around a 3 uA NMOS stage.
The stage drives the slow node, and the slow node drives the gate of the selected output device through a
transmission gate. The other device is held at its off rail, and the side that is not selected stands a park
current of 6 to 11 nA. A timer of 2 pF, restarted whenever ``lc_en`` is low, runs a fast path for 0.5 ms (fast corners)
to 2.5 ms (slow_cold) after ``lc_en`` or the supply rises: it shorts the degeneration and adds ten times the tail. While off, the
integrator is preset from a replica of its driver, so the sink starts off. The figures below come from
``signoff sim`` of the named benches of ``signoff/channel.toml`` on the schematic with the extracted core.

Figures of the built circuit
   From the clean-clone CI run of commit e5bb42d (``signoff run signoff/channel.toml``, schematic with the
   extracted core). With 1 uA held the 100 fC and 400 fC peaks move by 0.10 to 0.33% at every corner and for
   both settings of ``lc_pol``, and by 0.14 to 0.88% with 20 nA against the selected side. Retention at
   slow_hot_low_rc is 0.97183 with no current and 0.97164 with 1 uA, and INL at slow_cold 0.533% and 0.534%,
   against 0.97186 and 0.5335% with the compensator off. With 1 uA, ENC is 5522 e- at fast_hot, the only corner
   where the operating point converged. In that run the loop's step came at 10 ms and read 14.8% and 23.6% of
   overshoot at fast_hot and fast_hot_low_vdd, which was the slow recovery from the ramp before it. The bench
   now steps at 20 ms, and the CI run of e8fc12d gives at most 0.38% of overshoot at 0, 50 nA and 1 uA, and 42.6
   to 70.1% of the dip left 0.4 ms after a 5 nA step at 1 uA, so the closed-loop time constant is at least
   0.47 ms. Tian's loop gain (``make lc-loop`` on the same netlist) gives 87.3 to 100.8 deg of phase margin at
   fast_hot, slow_hot_low_rc and fast_hot_low_vdd for 0, 50 nA and 1 uA, and fails at tt and slow_cold on the
   operating point. The supply current with the compensator off went from 2.52 to 2.527 mA at tt.

No operating point with ``lc_en`` high (open)
   With the final block, ngspice finds no operating point for the channel with ``lc_en`` high at any corner.
   Earlier cuts converged at some corners and currents and not at others, and small changes moved the pattern,
   so no row could rest on it. Neither gmin or source stepping, a pseudo-transient operating point, a nodeset on
   the two integrator nodes, nor (at slow_cold) a nodeset of every node taken from a settled transient cured it.
   The last iterations show node voltages of hundreds of volts on the integrator nodes and then NaN in the kit's
   resistor models. Every bench with the compensator on therefore solves its operating point with ``lc_en`` low
   and no current, raises ``lc_en`` at 20 us and ramps the current in over 2 ms while the fast path runs. This
   works for transients. ``.noise`` and the AC loop gain need an operating point, so the rows ``enc_leakage``
   and ``enc_leakage_off_current`` cannot run and are pending, and ``make lc-loop`` records where Tian's loop
   gain fails.

A chain of off devices on ``in`` stopped the channel's operating point with the compensator off
   The first cut parked each side with a stack of long devices on ``in`` and a switch at the rail end. With the
   switch open, the stack's middle nodes floated on ``in``, and the operating point of nearly every channel bench
   failed at tt. The switch now sits at ``in``, the stacks hang from their rails, and the output devices have no
   series switch: their gates are held at the off rail instead.

Stacked timer feeds stopped the operating point in mismatch samples
   The timer's first feeds were two stacks of eight 0.15/10 um PMOS in deep subthreshold. With them, 24 of 30
   mismatch samples of ``supply`` at slow_cold and 5 of 6 of ``inl_mismatch`` had no operating point, with the
   compensator off. Single devices with a 2 pF capacitor in place of 0.5 pF converge in all 30.

The lv NMOS at ff and 85 C conducts at zero Vgs
   A 0.15/10 um lv NMOS carries 1.6 nA at zero Vgs at fast_hot (25 pA at tt, 0.14 pA at slow_cold). The
   integrator's pull mirror therefore runs sixteen 10 um segments, and the sink (0.3/10 um) is the longest device
   that still carries 1 uA at 0.68 V of gate at slow_cold. It keeps 1.3 nA at zero Vgs at fast_hot.

Gate leakage on a high-impedance integrator
   In the first cut the slow node itself was the integrating node, fed by nA. The output devices' gates (up to
   0.3 nA at fast_hot) and a pull-up switch's leakage left the error at +40 to +70 mV at the fast corners. The
   Miller stage moved integration to a node that carries only the copies' currents, and slow is now driven.

Noise of the first cut: 7623 e- at tt with 1 uA
   The first error transconductor was a pair of 5 MOhm rhigh resistors into NMOS diodes, attenuated 50:1. Its
   input noise appears at ``csa_out`` inside the loop's bandwidth and passes the shaper's DC gain (Rpz path). With
   1 uA at tt the channel gave 7623 e-, and at no current 20.7% of the noise power was the compensator's.
   Three attempts, each run with ``noise`` on scratch copies where the operating point converged:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - At no current
        - At 1 uA
      * - larger sense and mirror devices
        - 3847 e- at tt, 19.3% of the power
        - 8049 e- at tt
      * - NMOS pair in weak inversion, no resistors in the sense path
        - 4271 e- at fast_hot, 0.75%
        - 5496 e- at slow_hot_low_rc (Miller stage 33% of the power)
      * - degenerated pair, 3 uA Miller stage, 100 kOhm at the sink
        - 4117 to 4281 e-, 1.0 to 1.5%
        - 4241 (slow_cold) to 5102 e- (fast_hot_low_vdd)

   The last is the built circuit before the fast path and timer were added. Its operating point converged at
   three corners at no current and at three at 1 uA. The final circuit's noise could not be run (above). The
   model (``make lc-enc``, block bench with the loop replaced by a servo) gives 5417 e- at slow_hot_low_rc at
   1 uA on the final circuit, the only corner where its block bench converges. On the circuit before the timer
   change it also converged at tt and gave 5348 e- there.

The fast path
   Without it, the loop at 1 uA slews its slow node at about 0.1 V/ms, so a power-up with 1 uA present leaves
   the CSA at its rail for 5 to 8 ms. Two attempts of a hold timer before the loop starts stopped the transient
   at ``fg`` or held off too long. The built fast path is timed by the pair's own current, which it raises, so
   it runs 0.5 ms (fast_hot, fast_hot_low_vdd) to 2.5 ms (slow_cold) after ``lc_en`` or the supply rises. It is
   not strong enough to follow 1 uA ramped in over 2 ms: ``csa_out`` - ``rep`` still reaches -0.6 to -1.0 V during
   the ramp at every corner (scratch run of the final circuit, ``lcwin``, not kept). It does not act after an
   ``lc_pol`` edge, a sign change or an over-range (open, ``make lc-settle``).

``fg`` has no path back up (open)
   The follower gate's bias diode only conducts when ``fg`` sits above ``vbg``. When a fast rise of dark current
   saturates the CSA, ``in`` and then ``fg`` are pulled, ``fg`` can come back below its working level and stay
   there for tens of milliseconds. With 1 uA ramped in over 2 ms at slow_hot_low_rc, ``bsout`` ends 41 mV under
   its window (``leakage_margins``). With 0.4 ms the margins went to -96 mV at tt and -277 mV at
   slow_hot_low_rc, and the peak moved by 3.3%. An operating point at fast_hot with the compensator on also
   found ``fg`` at 0.305 V instead of 0.458 V, so the channel's DC state is not unique there. A second diode
   from ``vbg`` to ``fg`` would restore it. It was not tried, because it changes the follower's noise and every
   locked row.

The other sign at the fast corners (open)
   At -20 nA with the sink selected, the sink is off (1.3 to 2 nA at its lowest gate) and the park source gives
   9.5 nA, so Rf carries about 12 nA and the CSA's PMOS cascode margin goes to -9.7 and -10.9 mV at
   fast_hot_low_vdd and fast_hot. Attempts: park at 8.4 nA (-4.9 mV in the first cut's review), at 9.5 nA
   (-5.2 mV before the later changes, -9.7 to -10.9 mV after). A park current large enough would break the
   10 nA that the unselected side may stand.

DC input current and signal rate
--------------------------------

These come from ``signoff sim benches/input_range.toml input_rate --at rate=100k --at span=240u`` (24 pulses of
400 fC, compensator off) with the core extracted from its layout and merged, at the corners named.

Rates read from a 20 us train
   ``input_rate`` ends its train after 20 us, three pulses at 100 kHz. Where Rf carries less than a train's mean
   current (40 nA at 100 kHz, against the datasheet's 20 nA at slow_cold and 30 nA at slow_hot_low_rc), ``csa_out``
   walks down with each pulse, but three pulses are too few to show it, so the datasheet gave 100 kHz at those
   corners and said that every corner holds it. With 24 pulses the last peak over the first is 0.095 at slow_cold,
   0.296 at slow_hot_low_rc, 0.394 at slow_hot_high_rc (a scratch configuration of the crossings with this bench,
   not kept) and 1.0005 at tt, with ``csa_out`` at 0.045, 0.170, 0.185 and 0.781 V before the last pulse. The
   datasheet now gives under 100 kHz at the slow corners, says that a rate whose mean current passes the current
   column is not held, and the README says that ``make input-range`` gives the largest rate held over a 20 us
   train. The bench is unchanged.
