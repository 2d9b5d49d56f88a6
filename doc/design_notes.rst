Design notes
============

Each failure met while building the first complete channel, with its cause and what was done. All figures are from
the schematic. Those under the three block headings come from each block's own first bench, which drove the block
from bench parts and is not kept in the project. Those under the whole channel come from ``signoff sim`` or
``signoff run`` of ``signoff/channel.toml``. Items marked open are not fixed yet.

CSA and core input device
-------------------------

``rep`` sat 17 mV under ``in``
   The replica's sink ran at 0.79 V of Vds while the folding sink ran at 0.21 V. The replica sink is now cascoded
   from ``vcn``, with one finger more than the current ratio, and ``rep`` sits within 2.4 mV of ``in``.

Input current 918 uA instead of 1 mA
   The unit NMOS carries about 8% less at 0.2 V of Vds than in its diode. The sink went from 115 to 125 units.

Crossover at Cd = 0 only 2.2 times under the folding pole
   A 1 pF cap_cmim on ``csa_out`` brings the ratio to 3.0 and the margin from 66 to 72 degrees.

Open-loop gain 53.5 dB against the 55 dB budget (open)
   The L = 1 um sink has an Early voltage of about 1.5 V at 0.2 V of Vds. A stacked sink would give about 2 dB more
   for twice the area. Retention still meets its row.

``vgrf`` near ground at the slow corners (open)
   There is too little room under ``rep`` at 1.08 V. Rf is 3 MOhm there and has 24 to 34 nA of range instead of
   the planned 50 nA. A wider Rf would give the range at the cost of its noise.

PMOS cascode in triode at fast_hot (open)
   The CSA level is only 0.31 V under vdd there, so the loop gain at 160 kHz falls to about 50 dB.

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

CSA overshoot of 18 to 26% (open)
   The step at ``csa_out`` for a 5 ns charge overshoots by 22% at tt and 26% at fast_hot, and more with larger Cd
   (37% at 1 nF). The charge source draws its current out of the far node, and the follower settles that node in
   about 100 ns, so Cd couples the follower's response back into ``in``. A copy of the ``rise`` bench at tt with the
   same charge injected from ground into the near node (run once, not kept) gave 8.2 ns with 0.5% overshoot. The
   overshoot is over the plan's 10% budget but inside the rise-time row, and at slow_cold 400 fC still leaves the
   cascodes in saturation (INL 0.56%). A faster or better damped follower loop is the lever.

Noise shares add to more than 100%
   The follower, CSA, shaper and bias shares that ``noise`` prints add to 108 to 117% over corners, while the
   integrated spectrum equals ngspice's own total. So some of the parts that ngspice lists are not independent, and
   each share is its group's own power over the total, not a partition of it.

Bench faults
   ngspice leaves the integrated plot current after ``.noise``, so the spectrum has to be read from ``noise1``. A
   shell variable followed by ``.txt`` is read as one name (``{$charge}`` is needed). With a 1 us step the start-up
   waveform has no samples in the 100 ns before the pulse, so the baseline is now taken at the pulse start. The
   rise measurement first took the wrong sign for its peak, and its own test caught it.
