# Leakage compensator records

These are the long transients and the loop gain of the leakage compensator, which are too long for CI or need an
operating point that ngspice does not find at every corner. They were run on the netlist of commit e5bb42d,
every block on its schematic with the extracted core, by `make lc-settle`, `make lc-train` and `make lc-loop`
on 2026-12-24. The two tables below them are written by `measure/leakage.py` and copied here unchanged. The
decks are listed in `benches/leakage_range.toml`. Every deck but `leakage_loop` starts its transient from the
zero state of a 0 V supply and solves no operating point at full supply.

Note that the settling criterion is 5 mV from zero, while the loop leaves -8 to +17 mV of error at the fast
corners and tt with 1 uA, so a case can be settled and still read as not settled. The errors at the end of
each window are given beside it.

## Loop gain (make lc-loop)

Phase margin and crossover of the compensator's loop by Tian's injection at the compensator's output into `in`
(`benches/leakage_loop.spice`, loop bench arrangement of the channel).

| Corner | Current | Phase margin (deg) | Crossover (Hz) |
| --- | --- | --- | --- |
| tt | 0.0 | failed | Error: The operating point could not be simulated successfully. |
| tt | 50n | failed | Error: The operating point could not be simulated successfully. |
| tt | 1u | failed | Error: The operating point could not be simulated successfully. |
| slow_cold | 0.0 | failed | Error: The operating point could not be simulated successfully. |
| slow_cold | 50n | failed | Error: The operating point could not be simulated successfully. |
| slow_cold | 1u | failed | Error: The operating point could not be simulated successfully. |
| fast_hot | 0.0 | 100.8 | 10.0 |
| fast_hot | 50n | 90.1 | 49.4 |
| fast_hot | 1u | 88.9 | 210.4 |
| slow_hot_low_rc | 0.0 | 90.4 | 12.7 |
| slow_hot_low_rc | 50n | 89.3 | 76.7 |
| slow_hot_low_rc | 1u | 87.3 | 315.0 |
| fast_hot_low_vdd | 0.0 | 97.6 | 12.1 |
| fast_hot_low_vdd | 50n | 90.0 | 53.3 |
| fast_hot_low_vdd | 1u | 88.8 | 218.2 |

## Leakage compensator settling

Written by measure/leakage.py from the runs below.

Runs: `signoff sim benches/leakage_range.toml leakage_powerup leakage_polarity leakage_sign leakage_overrange leakage_tail -j 3 --corner tt,slow_cold,fast_hot --out build/leakage/settle`
Runs: `signoff sim benches/leakage_range.toml leakage_enable -j 3 --corner tt,slow_cold,fast_hot --at idc=0,1u --out build/leakage/enable`
Netlists: Not a sign-off. Schematic of csa, booster, follower, bias, ota and 2 more; runs in build/leakage/enable/spec
Netlists: Not a sign-off. Schematic of csa, booster, follower, bias, ota and 2 more; runs in build/leakage/settle/spec

### Largest error after each change

Largest |v(csa_out) - v(rep)| in mV from the change to the end of its window, with the error just before the change in parentheses. An error near -v(rep) means that csa_out is at ground, and one near vdd - v(rep) that it is at the supply.

| Corner | lc_en rising, 0 A | lc_en rising, 1 uA | lc_pol rising, 0 A | lc_pol falling, 0 A | 1 uA to -20 nA | -20 nA to 1 uA | 1 uA to 1.5 uA | 1.5 uA to 1 uA |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 42.8 (from +1.7) | 841.3 (from -793.8) | 793.9 (from -548.8) | 397.4 (from +287.7) | 397.4 (from -7.7) | 793.9 (from +114.7) | 793.9 (from -7.7) | 397.4 (from -93.2) |
| slow_cold | 18.3 (from +1.2) | 607.3 (from -607.2) | 607.3 (from -324.5) | 465.2 (from +114.5) | 465.2 (from -6.1) | 607.3 (from +247.8) | 607.3 (from -6.1) | 607.3 (from -607.3) |
| fast_hot | 246.6 (from +8.6) | 1060.1 (from -995.8) | failed | failed | 313.9 (from +14.6) | 995.8 (from +80.8) | 995.6 (from +14.6) | 313.9 (from -10.8) |
| Worst | 246.6 (from +8.6) (fast_hot) | 1060.1 (from -995.8) (fast_hot) | failed at fast_hot | failed at fast_hot | 465.2 (from -6.1) (slow_cold) | 995.8 (from +80.8) (fast_hot) | 995.6 (from +14.6) (fast_hot) | 607.3 (from -607.3) (slow_cold) |

### Settling time

Time in ms from the change (from the start of the supply ramp for power-up) after which |v(csa_out) - v(rep)| stays under 5 mV. A case that is still over 5 mV at the end of its window is not settled, and its error at the end is given.

| Corner | Power-up, 1 uA | lc_en rising, 0 A | lc_en rising, 1 uA | lc_pol rising, 0 A | lc_pol falling, 0 A | 1 uA to -20 nA | -20 nA to 1 uA | 1 uA to 1.5 uA | 1.5 uA to 1 uA |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | not within 20.0 (-7.6 mV at end) | not within 30.0 (-11.2 mV at end) | not within 30.0 (-7.7 mV at end) | not within 25.0 (+287.7 mV at end) | not within 25.0 (+11.8 mV at end) | not within 10.0 (+114.7 mV at end) | not within 25.0 (-7.7 mV at end) | not within 2.0 (-93.2 mV at end) | not within 25.0 (-7.5 mV at end) |
| slow_cold | not within 20.0 (-6.1 mV at end) | not within 30.0 (-5.4 mV at end) | not within 30.0 (-6.2 mV at end) | not within 25.0 (+114.5 mV at end) | not within 25.0 (+15.1 mV at end) | not within 10.0 (+247.8 mV at end) | not within 25.0 (-6.2 mV at end) | not within 2.0 (-607.3 mV at end) | not within 25.0 (-6.1 mV at end) |
| fast_hot | not within 20.0 (+14.4 mV at end) | not within 30.0 (+13.7 mV at end) | not within 30.0 (+14.4 mV at end) | failed | failed | not within 10.0 (+80.8 mV at end) | not within 25.0 (+14.4 mV at end) | not within 2.0 (-10.8 mV at end) | not within 25.0 (+14.4 mV at end) |
| Worst | not within 20.0 (+14.4 mV at end) (fast_hot) | not within 30.0 (+13.7 mV at end) (fast_hot) | not within 30.0 (+14.4 mV at end) (fast_hot) | failed at fast_hot | failed at fast_hot | not within 10.0 (+247.8 mV at end) (slow_cold) | not within 25.0 (+14.4 mV at end) (fast_hot) | not within 2.0 (-607.3 mV at end) (slow_cold) | not within 25.0 (+14.4 mV at end) (fast_hot) |

### Power-up peak and pulse tail

The power-up peaks are 100 fC at 20 ms and 40 ms after the ramp. The tail is the largest baseline shift at out from 10 us to 20 ms after 400 fC, relative to the level before the charge, with 1 uA held. The quiet span is the peak-to-peak of out over the 5 ms before the charge.

| Corner | Peak at 20 ms (mV) | Peak at 40 ms (mV) | Change (%) | 400 fC peak (mV) | Tail (mV) | Tail (%) | Quiet span (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 65.57 | 65.58 | -0.01 | 264.2 | -0.61 | -0.23 | 0.96 |
| slow_cold | 62.76 | 62.80 | -0.07 | 256.8 | -0.95 | -0.37 | 2.32 |
| fast_hot | 71.40 | 71.40 | -0.00 | 287.1 | -0.77 | -0.27 | 2.10 |

### Failed runs

| Corner | Case | Message |
| --- | --- | --- |
| fast_hot | leakage_polarity | ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0449995, timestep = 1.25e-18: trouble with node "xdut.xcore.x66.1", tran simulation(s) aborted and 1 more; see build/leakage/settle/spec/leakage_polarity/fast_hot/run.log |

## Leakage compensator pulse trains

Written by measure/leakage.py from the runs below.

Runs: `signoff sim benches/leakage_range.toml leakage_train -j 3 --corner tt,slow_cold --at rate=10k,100k --at lcen=0,1 --out build/leakage/train`
Netlists: Not a sign-off. Schematic of csa, booster, follower, bias, ota and 2 more; runs in build/leakage/train/spec

### Pulse trains

Evenly spaced 400 fC pulses from 20 ms after the supply ramp, with no dark current. Each peak is taken from the level of out just before its pulse. The baseline shift is the level of out before the last pulse against that before the first, and the drift is the same level over the 5 ms before the train.

| Corner | Case | Pulses | Mean current (nA) | First peak (mV) | Last peak (mV) | Last against first (%) | Baseline shift (mV) | Shift per current (mV/nA) | Drift before (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | lc_en high, 10 kHz | 50 | 4.0 | 264.1 | 264.1 | +0.00 | -0.02 | -0.006 | +0.13 |
| tt | lc_en low, 10 kHz | 50 | 4.0 | 263.9 | 263.9 | -0.01 | +0.05 | +0.013 | +0.16 |
| tt | lc_en high, 100 kHz | 500 | 40.0 | 264.1 | 264.5 | +0.15 | -1.15 | -0.029 | +0.13 |
| tt | lc_en low, 100 kHz | 500 | 40.0 | 263.9 | 264.2 | +0.09 | -0.09 | -0.002 | +0.16 |
| slow_cold | lc_en high, 10 kHz | 50 | 4.0 | 257.2 | 257.2 | -0.00 | -0.09 | -0.023 | +0.28 |
| slow_cold | lc_en low, 10 kHz | 50 | 4.0 | 257.1 | 257.1 | +0.00 | +0.15 | +0.036 | +0.27 |
| slow_cold | lc_en high, 100 kHz | 500 | 40.0 | 257.2 | 254.6 | -1.00 | -61.72 | -1.543 | +0.28 |
| slow_cold | lc_en low, 100 kHz | 500 | 40.0 | 257.1 | 20.8 | -91.91 | +37.57 | +0.939 | +0.27 |

### Worst over the corners

| Case | Last against first (%) | Baseline shift (mV) |
| --- | --- | --- |
| lc_en high, 10 kHz | -0.00 (slow_cold) | -0.09 (slow_cold) |
| lc_en low, 10 kHz | -0.01 (tt) | +0.15 (slow_cold) |
| lc_en high, 100 kHz | -1.00 (slow_cold) | -61.72 (slow_cold) |
| lc_en low, 100 kHz | -91.91 (slow_cold) | +37.57 (slow_cold) |
