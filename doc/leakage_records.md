# Leakage compensator records

The leakage compensator (`spice/leakage.spice`, instance `xdut.xleakage`) integrates the error
v(csa_out) - v(rep) on its slow node and returns the detector's DC dark current from the CSA input through
a sink (lc_pol low) or a source (lc_pol high), so that the CSA feedback resistor carries almost none of it.
Its loop settles over milliseconds, so the transients below are too long for CI and are kept as records.
Every figure comes from the schematic of each block with the extracted core
(`build/extracted/core_merged.spice`), at the corners of `signoff/channel.limits.toml`.

## Testbenches

The decks are in `benches/` and are listed in `benches/leakage_range.toml`. Each includes
`benches/channel_bench.spice`, and the dark current enters `near` from ground, the way the signal does for a
positive value.

| Testbench | Case |
| --- | --- |
| `leakage_powerup` | supply ramp from 0 V in 10 us with 1 uA and lc_en high, 100 fC at 20 ms and 40 ms |
| `leakage_enable` | lc_en rising 5 ms after the ramp with 0 A or 1 uA (`idc`), 30 ms window |
| `leakage_polarity` | lc_en high, no current, lc_pol high at 20 ms and low at 45 ms, 25 ms windows |
| `leakage_sign` | 1 uA, then -20 nA for 10 ms from 10 ms, then 1 uA again, lc_pol low |
| `leakage_overrange` | 1 uA, then 1.5 uA for 2 ms from 10 ms, then 1 uA again |
| `leakage_tail` | 1 uA held, 400 fC at 10 ms, baseline at out over the next 20 ms |
| `leakage_train` | 400 fC at 10 kHz or 100 kHz for 5 ms from 20 ms, lc_en high or low (`lcen`), no current |

Every deck starts its transient from the zero state of a 0 V supply, as `benches/powerup.spice` does, and
solves no operating point at full supply. With the compensator in place the transient's operating point
of the channel does not converge at tt even with lc_en low, while the `op` before it does (see Findings).
lc_en is held low until `lcdelay` where the deck sets it, and follows the supply from the start otherwise.

ngspice loses the transient on the 1 us pin edges at some corners with 1 us steps. Each deck with a pin edge
therefore has a pulse source of 16 short pulses that places breakpoints 25 ns apart across the edge. lc_pol
is switched by a source on the pin, since the bench's own driver is static.

The settling time is the time after a change from which |v(csa_out) - v(rep)| stays under 5 mV. A case still
over 5 mV at the end of its window is reported as not settled, with its error at the end. A train's peaks are
taken from the level of out just before each pulse, and its baseline shift is the level before the last pulse
against that before the first.

## Results

The runs were made by `make lc-settle -o extracted` and `make lc-train -o extracted` on 2026-12-24, with
`-o extracted` because the extracted core was already built, and the tables are the targets' measurement step
(`measure/leakage.py`) on their logs. The settling cases
ran at tt, slow_cold and fast_hot, and the trains at tt and slow_cold, with three ngspice processes at a
time. No run failed. A failed run would be printed as failed, with its message under the tables.

### Largest error after each change

Largest |v(csa_out) - v(rep)| in mV from the change to the end of its window, with the error just before the change in parentheses. An error near -v(rep) means that csa_out is at ground, and one near vdd - v(rep) that it is at the supply.

| Corner | lc_en rising, 0 A | lc_en rising, 1 uA | lc_pol rising, 0 A | lc_pol falling, 0 A | 1 uA to -20 nA | -20 nA to 1 uA | 1 uA to 1.5 uA | 1.5 uA to 1 uA |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 11.3 (from +3.4) | 793.7 (from -793.7) | 793.7 (from -489.3) | 397.4 (from +396.3) | 397.4 (from -3.1) | 793.7 (from +31.8) | 793.7 (from -3.1) | 397.4 (from -3.4) |
| slow_cold | 19.2 (from +2.5) | 607.2 (from -607.2) | 607.2 (from -216.2) | 465.2 (from +242.2) | 465.2 (from -1.0) | 607.2 (from +51.5) | 607.2 (from -1.0) | 465.2 (from +11.6) |
| fast_hot | 7.7 (from +7.7) | 995.5 (from -995.5) | 995.4 (from -674.2) | 314.1 (from +313.2) | 314.1 (from +4.5) | 995.5 (from +33.9) | 994.8 (from +4.5) | 314.1 (from +4.8) |
| Worst | 19.2 (from +2.5) (slow_cold) | 995.5 (from -995.5) (fast_hot) | 995.4 (from -674.2) (fast_hot) | 465.2 (from +242.2) (slow_cold) | 465.2 (from -1.0) (slow_cold) | 995.5 (from +33.9) (fast_hot) | 994.8 (from +4.5) (fast_hot) | 465.2 (from +11.6) (slow_cold) |

### Settling time

Time in ms from the change (from the start of the supply ramp for power-up) after which |v(csa_out) - v(rep)| stays under 5 mV. A case that is still over 5 mV at the end of its window is not settled, and its error at the end is given.

| Corner | Power-up, 1 uA | lc_en rising, 0 A | lc_en rising, 1 uA | lc_pol rising, 0 A | lc_pol falling, 0 A | 1 uA to -20 nA | -20 nA to 1 uA | 1 uA to 1.5 uA | 1.5 uA to 1 uA |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.47 | not within 30.0 (-10.8 mV at end) | 4.94 | not within 25.0 (+396.3 mV at end) | 17.50 | not within 10.0 (+31.8 mV at end) | 3.11 | 1.32 | 2.22 |
| slow_cold | 4.29 | not within 30.0 (-19.2 mV at end) | 11.29 | not within 25.0 (+242.2 mV at end) | 19.82 | not within 10.0 (+51.5 mV at end) | 7.32 | not within 2.0 (+11.6 mV at end) | 2.62 |
| fast_hot | 7.60 | not within 30.0 (+5.5 mV at end) | 10.78 | not within 25.0 (+313.2 mV at end) | not within 25.0 (+7.9 mV at end) | not within 10.0 (+33.9 mV at end) | 9.88 | 0.50 | 2.34 |
| Worst | 7.60 (fast_hot) | not within 30.0 (-19.2 mV at end) (slow_cold) | 11.29 (slow_cold) | not within 25.0 (+396.3 mV at end) (tt) | not within 25.0 (+7.9 mV at end) (fast_hot) | not within 10.0 (+51.5 mV at end) (slow_cold) | 9.88 (fast_hot) | not within 2.0 (+11.6 mV at end) (slow_cold) | 2.62 (slow_cold) |

### Power-up peak and pulse tail

The power-up peaks are 100 fC at 20 ms and 40 ms after the ramp. The tail is the largest baseline shift at out from 10 us to 20 ms after 400 fC, relative to the level before the charge, with 1 uA held. The quiet span is the peak-to-peak of out over the 5 ms before the charge.

| Corner | Peak at 20 ms (mV) | Peak at 40 ms (mV) | Change (%) | 400 fC peak (mV) | Tail (mV) | Tail (%) | Quiet span (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 65.53 | 65.53 | -0.01 | 263.9 | -1.85 | -0.70 | 0.01 |
| slow_cold | 63.17 | 63.33 | -0.25 | 253.8 | -3.23 | -1.27 | 0.42 |
| fast_hot | 71.61 | 71.61 | -0.00 | 287.6 | -2.16 | -0.75 | 0.91 |

### Pulse trains

Evenly spaced 400 fC pulses from 20 ms after the supply ramp, with no dark current. Each peak is taken from the level of out just before its pulse. The baseline shift is the level of out before the last pulse against that before the first, and the drift is the same level over the 5 ms before the train.

| Corner | Case | Pulses | Mean current (nA) | First peak (mV) | Last peak (mV) | Last against first (%) | Baseline shift (mV) | Shift per current (mV/nA) | Drift before (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | lc_en high, 10 kHz | 50 | 4.0 | 263.8 | 263.7 | -0.05 | -1.82 | -0.454 | +2.33 |
| tt | lc_en low, 10 kHz | 50 | 4.0 | 263.9 | 263.8 | -0.01 | +0.05 | +0.013 | +0.15 |
| tt | lc_en high, 100 kHz | 500 | 40.0 | 263.8 | 262.8 | -0.41 | -46.71 | -1.168 | +2.33 |
| tt | lc_en low, 100 kHz | 500 | 40.0 | 263.9 | 264.1 | +0.09 | -0.09 | -0.002 | +0.15 |
| slow_cold | lc_en high, 10 kHz | 50 | 4.0 | 257.1 | 256.9 | -0.07 | -4.05 | -1.013 | +2.78 |
| slow_cold | lc_en low, 10 kHz | 50 | 4.0 | 257.1 | 257.1 | +0.00 | +0.14 | +0.035 | +0.25 |
| slow_cold | lc_en high, 100 kHz | 500 | 40.0 | 257.1 | 253.3 | -1.45 | -70.89 | -1.772 | +2.78 |
| slow_cold | lc_en low, 100 kHz | 500 | 40.0 | 257.1 | 20.9 | -91.89 | +37.56 | +0.939 | +0.25 |

### Worst over the corners

| Case | Last against first (%) | Baseline shift (mV) |
| --- | --- | --- |
| lc_en high, 10 kHz | -0.07 (slow_cold) | -4.05 (slow_cold) |
| lc_en low, 10 kHz | -0.01 (tt) | +0.14 (slow_cold) |
| lc_en high, 100 kHz | -1.45 (slow_cold) | -70.89 (slow_cold) |
| lc_en low, 100 kHz | -91.89 (slow_cold) | +37.56 (slow_cold) |

## Findings

1. The channel's transient operating point does not converge at tt with the compensator in place, even
   with lc_en low. The `op` converges by source stepping, but the operating point of the `tran` that follows
   fails, so `function`, `input_current` and `leakage_dc` give no figures at tt. Without `xleakage` the same
   deck converges by gmin stepping.
2. `leakage_dc` fails at slow_cold and fast_hot with a time step too small on `xdut.fg` as lc_en rises
   (119.2 us to 119.5 us). The same deck passes with steps of 0.1 us or less across the edge.
3. With no dark current the loop does not reach 5 mV within 30 ms of lc_en rising at tt and slow_cold
   (-10.8 mV and -19.2 mV at the end), and the level of out still drifts by 2.3 mV to 2.8 mV over the 5 ms
   before the trains, 15 ms after power-up.
4. With no current and lc_en high, switching lc_pol high drives csa_out to ground and leaves about +240 mV
   to +400 mV of error after 25 ms at every corner. The error at tt was already -489 mV at 20 ms after
   power-up in `leakage_polarity`, while `leakage_train` with the same pin levels had settled, so the loop's
   recovery at zero current depends on small differences in the start.
5. At -20 nA with lc_pol low the error stays at +32 mV to +52 mV, since the sink cannot return a current of
   the other sign and the CSA resistor carries it. On the way back to 1 uA, csa_out reaches ground before the
   loop takes the current again (3.1 ms to 9.9 ms).
6. A step from 1 uA to 1.5 uA drives csa_out to ground at every corner, and at slow_cold the loop has not
   settled within the 2 ms (+11.6 mV). The step back takes csa_out to the supply.
7. The loop nulls the mean of csa_out including the signal, so with lc_en high a pulse train moves the
   baseline at out by -1.2 mV/nA at tt and -1.8 mV/nA at slow_cold (-47 mV and -71 mV at 100 kHz). With
   lc_en low the baseline stays within 0.1 mV at tt, but at slow_cold the CSA saturates under the 40 nA of
   the 100 kHz train and the last peak is 92% low.
8. After 400 fC with 1 uA held the baseline at out undershoots by 1.8 mV to 3.2 mV (0.7% to 1.3% of the
   peak).
