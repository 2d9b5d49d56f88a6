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
  Cd  ==+== Rd   charge                             |     Cc 30 pF   |
        |                                           |   +----||------+
  near -+-- bond wire ----------------- in ---------+---+-- CSA -- csa_out -- shaper -- out --> 2 pF
                                                    |       Cf, Rf
                                                    |   bias <-- iref (10 uA)
```

Positive charge enters `in`, the CSA output steps down and the inverting shaper gives a positive pulse at `out`.

## Blocks

| File | Contents |
|---|---|
| `spice/core.spice` | CSA input PMOS and its 1:27 replica, follower PMOS in its own n-well, Cc (30 pF cap_cmim), dummies |
| `spice/csa.spice` | folding sink, NMOS and PMOS cascodes, Cf, the PMOS feedback resistor Rf and its gate replica |
| `spice/follower.spice` | current source, folded drain-current loop with its NMOS shunt, drain sink, the `fg` bias path |
| `spice/bias.spice` | unit gates `vbn`, `vbp`, filtered cascode gates, `vbg` from a follower replica |
| `spice/ota.spice` | single-stage current-mirror OTA with a PMOS input pair in its own n-well |
| `spice/shaper.spice` | C1 with the pole-zero element, R1, R2 and C2, the baseline shift and the output capacitor |
| `spice/channel.spice` | the top, which wires the blocks |

## Results

All figures below come from `signoff run signoff/channel.toml` on the schematic, with estimated wire loads and
junction areas. No block is drawn yet, so no figure comes from an extracted layout. The model column of the
specification is not built yet.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Gain retention at 270 pF | at least 0.92 (stretch 0.97) | 0.958 | 0.960 | 0.954 | 0.935 |
| ENC at 270 pF (e- rms) | at most 6000 (stretch 4000) | 4337 | 3569 | 4463 | 5691 |
| Peaking time (us) | | 0.98 | 1.46 | 1.25 | 0.67 |
| CSA rise time, 10 to 90% (ns) | at most 80 | 27.8 | 26.3 | 32.9 | 29.1 |
| CSA phase margin, Cd 0 / 330 pF (deg) | at least 45 | 72.8 / 88.8 | 72.5 / 88.4 | 73.4 / 89.6 | 75.6 / 95.2 |
| Follower loop phase margin, Cd 0 / 330 pF (deg) | at least 45 | 111.8 / 58.8 | 119.7 / 67.0 | 111.5 / 63.2 | 99.6 / 50.9 |
| Shaper loop phase margin (deg) | at least 45 | 82.9 | 80.0 | 86.0 | 90.5 |
| Shaper INL, 10 to 400 fC (% of full scale) | at most 1 | 0.27 | 0.56 | 0.24 | 0.05 |
| INL with mismatch, 6 samples (%) | at most 1 | | 0.50 to 0.56 | | |
| Supply current (mA) | at most 4.2 | 2.41 | | | |
| Start-up, peak 20 ms after the ramp over settled | 0.97 to 1.03 | 0.99999 | 1.0002 | 0.99995 | 1.0000 |

ENC is the integrated output noise of `.noise` over the shaper peak for 100 fC in a 5 ns rectangle, both taken in
the `noise` bench. Gain at `out` is 0.62 mV/fC at tt (250 mV for 400 fC). The stretch rows for retention and ENC are missed, and the
model agreement row is open until the model exists. `signoff/pending` lists every open item.

## Tools and commands

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest,
and the sign-off command `signoff`. `signoff` is the project's sign-off. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | runs every bench of the whole channel at the typical corner and prints its figures (`CORNER=fast_hot make` for another corner) |
| `make test` | the unit tests, then `signoff run` on each configuration in `signoff/` |
| `make sizing` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, the follower's operating points, and the follower and Cc choice, in `build/sizing` |

CI runs `.ci/run`, which installs the Python packages, prints `signoff/pending` and calls `make test`.

## Documents

- `doc/design_review.rst` keeps the faults found in the plan, with the test or run that covers each.
- `doc/design_notes.rst` keeps each design failure met on the way, with its cause and fix.
