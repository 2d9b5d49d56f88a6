# Bootstrapped APD readout channel

This is one readout channel of an electromagnetic calorimeter front end for a high-intensity electron-positron
collider, built in IHP SG13G2 with 1.2 V sg13_lv devices. It reads an avalanche photodiode on a CsI crystal with
270 pF of capacitance. A folded-cascode charge-sensitive amplifier (CSA) integrates the charge on a 2 pF feedback
capacitor. A PMOS source follower copies the CSA input onto the far node of the detector, so the CSA sees only
(1 - Ab) of the detector capacitance and keeps its charge gain. A CR-RC shaper with pole-zero cancellation forms a
pulse that peaks after about 1 us.

```
      board and bench                               |  channel (spice/channel.spice)
                                                    |
  far --+-- Cbs 10 nF -- bond wire -- bsout <-------+-- follower <-- fg
        |                                           |                |
  Cd  ==+== Rd   charge                             |     Cc 75 pF   |
        |                                           |   +----||------+
  near -+-- bond wire ----------------- in ---------+---+-- CSA -- csa_out -- shaper -- out --> 2 pF
                                                    |       Cf, Rf
                                                    |   bias <-- iref (10 uA)
```

Positive charge enters `in`, the CSA output steps down and the inverting shaper gives a positive pulse at `out`.

## Blocks

| File | Contents |
|---|---|
| `spice/core.spice` | CSA input PMOS and its 1:27 replica, follower PMOS in its own n-well, Cc (75 pF cap_cmim), dummies. Drawn by `layout/core.py` |
| `spice/csa.spice` | folding sink, gain-boosted NMOS cascode, PMOS cascode and load with their replica, Cf, the PMOS feedback resistor Rf and its gate replica |
| `spice/booster.spice` | the NMOS cascode's gain booster: PMOS input pair, NMOS folded cascode, PMOS mirror |
| `spice/follower.spice` | current source, folded drain-current loop with its NMOS shunt, drain sink, the `fg` bias path |
| `spice/bias.spice` | unit gates `vbn`, `vbp`, cascode gates from self-cascode replicas, `vbg` from a follower replica |
| `spice/ota.spice` | single-stage current-mirror OTA with a PMOS input pair in its own n-well |
| `spice/shaper.spice` | C1 with the pole-zero element, R1, R2 and C2, the baseline shift and the output capacitor |
| `spice/channel.spice` | the top, which wires the blocks |

The core (input device and replica interdigitated with end dummies, the follower in its own n-well on `bsout`,
each inside a substrate ring, and Cc as ten 7.5 pF plates with their bottom plates on `in`) measures
430 x 144 um (61,778 um2 in `signoff run signoff/core.toml`). Its picture is `doc/core_layout.png`.

## Results

Every figure below comes from a simulation of the whole channel with the core extracted from its layout (Magic,
capacitance only) and the other blocks on the schematic, with estimated wire loads and junction areas. The channel
rows come from `signoff run signoff/channel.toml` and the core's own retention from `signoff run signoff/core.toml`, both in
`bash .ci/run` on a clean clone. The model rows come from the `model` bench of the same configuration, which runs
the block benches at each corner, fits the model and compares it with the channel's own decks. Supply current,
the mismatch run and the model's agreement are judged at the corners that their rows name.

| Row | Limit | tt | slow_cold | fast_hot | slow_hot_low_rc | fast_hot_low_vdd |
|---|---|---|---|---|---|---|
| Gain retention at 270 pF | at least 0.92 (stretch 0.97) | 0.9724 | 0.9722 | 0.9714 | 0.9713 | 0.9714 |
| ENC at 270 pF (e- rms) | at most 6000 (stretch 4000) | 3659 | 3090 | 4661 | 4385 | 4655 |
| CSA rise time, 10 to 90% (ns) | at most 80 | 16.6 | 17.0 | 18.6 | 20.0 | 19.6 |
| CSA phase margin, Cd 0 / 330 pF (deg) | at least 45 | 62.0 / 75.9 | 61.6 / 76.5 | 62.6 / 75.9 | 63.4 / 78.0 | 63.5 / 77.1 |
| Booster loop phase margin, Cd 0 / 330 pF (deg) | at least 45 | 72.8 / 71.9 | 73.7 / 72.7 | 71.9 / 71.4 | 73.1 / 72.9 | 72.5 / 72.3 |
| Follower loop phase margin, Cd 0 / 330 pF (deg) | at least 45 | 124.2 / 71.7 | 130.2 / 84.1 | 109.8 / 62.3 | 108.8 / 64.2 | 109.0 / 63.1 |
| Shaper loop phase margin (deg) | at least 45 | 83.0 | 80.0 | 90.8 | 95.0 | 93.2 |
| Shaper INL, 10 to 400 fC (% of full scale) | at most 1 | 0.35 | 0.66 | 0.04 | 0.19 | 0.11 |
| INL with mismatch, 6 samples (%) | at most 1 |  | 0.63 to 0.71 |  |  |  |
| Supply current (mA) | at most 4.2 | 2.39 |  |  |  |  |
| Start-up, peak 20 ms after the ramp over settled | 0.97 to 1.03 | 0.9997 | 0.9999 | 0.9999 | 1.0003 | 0.9996 |
| Retention in the core's own configuration | at least 0.92 | 0.9724 | 0.9722 | 0.9714 | 0.9713 | 0.9714 |
| Model ENC against the transistors' (%) | at most 15 at tt | 12.5 | 13.1 | 14.1 | 15.6 | 14.1 |
| Model Ab at 270 pF and 160 kHz | at least 0.90 | 0.954 | 0.954 | 0.952 | 0.950 | 0.951 |

ENC is the integrated output noise of `.noise` over the shaper peak for 100 fC in a 5 ns rectangle, both taken in
the `noise` bench. The shaper peaks at 0.66 us (fast_hot) to 1.45 us (slow_cold), 0.98 us at tt. The CSA's loop
gain at 270 pF and 200 kHz is 39.0 dB (slow_hot_low_rc) to 44.9 dB (slow_cold), and its step at 270 pF overshoots
by 11% (slow_cold) to 22% (fast_hot). The stretch row for ENC is missed. `signoff/pending` lists every open item.
The datasheet, `doc/datasheet.rst`, gives every figure with its source, the model's table over Cd, the main
curves, what the move to 1.2 V changed, the largest DC input current and signal rate, and the departures from the
specification's description.

## Tools and commands

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, Magic, Netgen and KLayout for the
core's extraction, DRC and LVS, Python 3 with numpy, scipy, matplotlib, pytest and gdstk, and the sign-off
command `signoff`.
`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | runs every bench of the whole channel at the typical corner and prints its figures (`CORNER=fast_hot make` for another corner) |
| `make test` | the unit tests, then `signoff run` on each configuration in `signoff/` |
| `make layout` | writes the core's layout, `build/gds/core.gds`, and prints its area (`make layout-png` redraws `doc/core_layout.png`) |
| `make crossings` | every bench at the crossings of the supply, temperature and passive ranges that no locked corner holds, in `build/crossings` (outside CI) |
| `make model` | the model's block runs and the transistors' figures at tt, then the model's table of retention, rise time and ENC over Cd (0, 30, 100, 270, 330 pF and 1 nF) with and without the bootstrap, in `build/model/tt` (`make model CORNER=fast_hot` for another corner) |
| `make plots` | the runs behind the datasheet's plots and the plots themselves, in `doc/` (after `make model`) |
| `make input-range` | the largest DC input current of each sign and the largest 400 fC pulse rate that the channel holds at every locked corner, in `build/input_range` (outside CI) |
| `make sizing` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, the follower's operating points, and the follower and Cc choice, in `build/sizing` |

CI runs `.ci/run`, which installs the Python packages, prints `signoff/pending` and calls `make test`.

## Documents

- `doc/datasheet.rst` is the channel's datasheet.
- `doc/design_review.rst` keeps the faults found in the plan and in each change of the architecture, with the test
  or run that covers each.
- `doc/design_notes.rst` keeps each design failure met on the way, with its cause and fix.
