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
A leakage compensator between `csa_out` and `in` (`spice/leakage.spice`) returns up to 1 uA of APD dark current
when the pin `lc_en` is high, through a sink or, with `lc_pol` high, a source. It is off by default, and the
specification's rows are judged with it off. The datasheet's section on it gives its range, loop and records.

## Results

<!-- results: written by make datasheet (doc/tables.py) -->
| Figure | Limit | Worst | Where | Status | Run | Source |
|---|---|---|---|---|---|---|
| Gain retention at 270 pF | at least 0.92 | 0.9719 | slow_hot_low_rc | met | channel | extracted core |
| ENC at 270 pF (e- rms) | at most 6000 | 4257 | fast_hot | met | channel | extracted core |
| CSA rise time at 270 pF (ns) | at most 80 | 19.0 | slow_hot_low_rc | met | channel | extracted core |
| CSA phase margin (deg) | at least 45 | 61.5 | slow_cold, Cd 0 | met | channel | extracted core |
| Booster phase margin (deg) | at least 45 | 70.5 | fast_hot, Cd 330 pF | met | channel | extracted core |
| Follower phase margin (deg) | at least 45 | 66.9 | fast_hot_low_vdd, Cd 330 pF | met | channel | extracted core |
| Shaper phase margin (deg) | at least 45 | 83.0 | slow_cold | met | channel | extracted core |
| INL, 10 to 400 fC (%) | at most 1 | 0.53 | slow_cold | met | channel | extracted core |
| Supply current (mA) | at most 4.2 at tt | 2.53 | tt | met | channel | extracted core |
| Start-up, peak after ramp over settled | 0.97 to 1.03 | 0.9999 | slow_hot_low_rc | met | channel | extracted core |
| ENC at 270 pF, stretch (e- rms) | at most 4000 (stretch) | 4257 | fast_hot | missed | channel | extracted core |
| Gain retention at 270 pF, stretch | at least 0.97 (stretch) | 0.9719 | slow_hot_low_rc | met | channel | extracted core |
| Gain retention, core configuration | at least 0.92 | 0.9719 | slow_hot_low_rc | met | core | extracted core |
| Model ENC against the transistors' (%) | at most 15 at tt | 1.3 | tt | met | channel | model and extracted core |

The runs are channel (`build/signoff/channel`, signoff run, values.csv written 2026-12-24 09:34 UTC) and core (`build/signoff/core`, signoff run, values.csv written 2026-12-24 09:37 UTC).
<!-- end of results -->

The table above comes from the clean-clone CI run of commit e8fc12d, and the model's agreement at every corner from `make model-agreement` on a scratch copy with the same devices. It is written between its two marker lines by `make datasheet` (`doc/tables.py`) from the folders of signoff
runs, and edits to it are overwritten. Each row takes its figures from the first run that holds it. The worst value
is taken over the corners at which the row is judged, and is the smallest for a lower limit, the largest for an
upper one and the one nearest a bound for a range. The status is signoff's own verdict from the same run. The
channel rows come from `signoff run signoff/channel.toml` and the core's own retention from
`signoff run signoff/core.toml`, both in `bash .ci/run`. Extracted core means the whole channel with the core
extracted from its layout (Magic, capacitance only) and the other blocks on the schematic, with estimated wire loads
and junction areas. The channel's configurations simulate that extraction with its parallel fingers merged into one
instance per device (`make extracted`), and so does the core's own configuration, whose DRC and LVS run on the
layout. The model's agreement compares the model's ENC, whose parameters come from block runs on the
same netlists, with that of the transistors. The crossing of ss, 1.08 V, 85 C with high passives is judged apart by
`signoff run signoff/slow_hot_high_rc.toml`, and `signoff/pending` lists every open item.

The datasheet gives every figure at every corner, the model's table over Cd, the main curves, what the move to
1.2 V changed, the largest DC input current and signal rate, and the departures from the specification's
description.

## Blocks

| File | Contents |
|---|---|
| `spice/core.spice` | CSA input PMOS and its 1:27 replica, follower PMOS in its own n-well, Cc (75 pF cap_cmim), dummies. Drawn by `layout/core.py` |
| `spice/csa.spice` | folding sink, gain-boosted NMOS cascode, PMOS cascode and load with their replica, Cf, the PMOS feedback resistor Rf and its gate replica |
| `spice/booster.spice` | the NMOS cascode's gain booster: PMOS input pair, NMOS folded cascode, PMOS mirror |
| `spice/follower.spice` | current source, folded drain-current loop with its NMOS shunt, the shunt's sense loop, drain sink, the `fg` bias path |
| `spice/bias.spice` | unit gates `vbn`, `vbp`, cascode gates from self-cascode replicas, `vbg` from a follower replica |
| `spice/ota.spice` | single-stage current-mirror OTA with a PMOS input pair in its own n-well |
| `spice/shaper.spice` | C1 with the pole-zero element, R1, R2 and C2, the baseline shift and the output capacitor |
| `spice/channel.spice` | the top, which wires the blocks |

The core (input device and replica interdigitated with end dummies, the follower in its own n-well on `bsout`,
each inside a substrate ring, and Cc as ten 7.5 pF plates with their bottom plates on `in`) measures
430 x 144 um (61,778 um2 in `signoff run signoff/core.toml`). Its picture is `doc/core_layout.png`.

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
| `make extracted` | extracts the core (`signoff extract`) and merges its fingers into one instance per device, `build/extracted/core_merged.spice`, which the channel's configurations simulate |
| `make crossings` | every bench at the crossings of the supply, temperature and passive ranges that no locked corner holds, in `build/crossings`, the start-up there again with a 1 ms ramp, and the power-up of `slow_hot_high_rc` with both ramps (outside CI) |
| `make inl-mismatch` | six mismatch samples of `inl` at every locked corner, in `build/inl_mismatch` (outside CI, which holds slow_cold) |
| `make model` | the model's block runs and the transistors' figures at tt, then the model's table of retention, rise time and ENC over Cd (0, 30, 100, 270, 330 pF and 1 nF) with and without the bootstrap, in `build/model/tt` (`make model CORNER=fast_hot` for another corner) |
| `make model-agreement` | the model's ENC against the transistors' at every locked corner, in `build/model/agreement` (outside CI, which holds the row at tt) |
| `make datasheet` | the datasheet's tables in `doc/tables/` and the README's table of results from the run in `RUN` (default `build/signoff/channel`), with `build/model/agreement` and `build/signoff/core` when they exist (the README's table needs the core run); `RUNS="name=folder ..."` names the runs by hand |
| `make plots` | the runs behind the datasheet's plots and the plots themselves, in `doc/` (after `make model`) |
| `make input-range` | the largest DC input current of each sign that the channel holds at every locked corner, and the largest 400 fC pulse rate held over a 20 us train there (not the largest rate that the channel holds), in `build/input_range` (outside CI) |
| `make lc-settle` | the leakage compensator's power-up, pin edges, current steps and pulse tail, with the largest error and the settling time of each, in `build/leakage/settle.md` (outside CI; `LC_SETTLE_CORNERS` names the corners) |
| `make lc-loop` | the compensator's loop gain and phase margin at 0, 50 nA and 1 uA at every locked corner where ngspice finds an operating point with the compensator on, in `build/leakage/loop.log` (outside CI) |
| `make lc-train` | 400 fC trains at 10 kHz and 100 kHz with the compensator on and off, in `build/leakage/train.md` (outside CI; `LC_TRAIN_CORNERS` names the corners) |
| `make lc-enc` | the channel model's ENC at 270 pF against the dark current that the compensator returns (0 to 1 uA), with its noise and loop from `benches/model_leakage.spice`, in `build/model/leakage/table.md` (outside CI, locked corners) |
| `make sizing` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, the follower's operating points, and the follower and Cc choice, in `build/sizing` |

CI runs `.ci/run`, which installs the Python packages, prints `signoff/pending` and calls `make test`.
On a clean clone with an empty HOME, `bash .ci/run` took 21.4 minutes on 8 cores (commit e8fc12d). The channel
ended SIGNOFF OPEN with only pending rows and the pending fault failing, and the core and the crossing ended
SIGNOFF PASS. The compensator's rows and its fault add about 16 minutes to the channel's run, most of it the
50 ms loop-step runs and the 20 runs of `leakage_dc`.

## Documents

- `doc/datasheet.rst` is the channel's datasheet.
- `doc/design_review.rst` keeps the faults found in the plan and in each change of the architecture, with the test
  or run that covers each.
- `doc/design_notes.rst` keeps each design failure met on the way, with its cause and fix.
