#!/usr/bin/env python3
"""The model's ENC at 270 pF with the bootstrap against the dark current that the leakage compensator returns, at
every corner of a run of the model_leakage bench."""
import argparse
import math
import pathlib
import sys

import numpy as np

from measure.waveform import WaveformError
from model import parameters
from model.channel import Channel

DETECTOR = 270e-12
BAND_FREQUENCY = 160e3
CURRENTS = (0.0, 10e-9, 50e-9, 100e-9, 200e-9, 500e-9, 1e-6)
BENCH = "model_leakage"


def label(current):
    return "0" if current == 0 else f"{current * 1e9:g} nA" if current < 1e-6 else f"{current * 1e6:g} uA"


def corner_rows(values):
    """ENC with the compensator off, then against current without and with the dark current's own shot noise,
    and the compensator's figures at 0 and 1 uA."""
    off = Channel(values).enc(DETECTOR, True)[0]
    enc = [Channel(values, current).enc(DETECTOR, True)[0] for current in CURRENTS]
    shot = [Channel(values, current, True).enc(DETECTOR, True)[0] for current in CURRENTS]
    frequency = np.array([BAND_FREQUENCY])
    ends = [Channel(values, current) for current in (CURRENTS[0], CURRENTS[-1])]
    leakage = values["leakage"]
    figures = {
        "park": 1e9 * leakage["park_current"],
        "offset": 1e3 * leakage["csa_out_error"][-1],
        "noise": [1e15 * channel.compensator_noise(frequency)[0] for channel in ends],
        "crossover": [channel.compensator_crossover(DETECTOR) for channel in ends],
    }
    return off, enc, shot, figures


def number(value, digits=0):
    return "n/a" if not math.isfinite(value) else f"{value:.{digits}f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="--out folder of signoff sim for the model_leakage bench")
    parser.add_argument("--corners", required=True, help="corners, comma-separated")
    parser.add_argument("--command", action="append", default=[], help="command that made the run, for the record")
    parser.add_argument("--out", required=True, help="markdown file")
    args = parser.parse_args(argv)

    results, failures = {}, []
    for corner in args.corners.split(","):
        path = pathlib.Path(args.run) / "spec" / BENCH / corner / "parameters.json"
        try:
            values = parameters.load(path)
            if "leakage" not in values:
                raise parameters.ParameterError(f"{path}: no compensator runs")
            results[corner] = corner_rows(values)
        except (parameters.ParameterError, WaveformError, ValueError) as error:
            failures.append(f"{corner}: {error}")

    currents = [label(current) for current in CURRENTS]
    lines = ["# ENC against leakage current", "",
             "The channel model's ENC in electrons at Cd = 270 pF with the bootstrap, with the leakage compensator "
             "returning the given dark current through its sink (lc_pol low). The compensator enters the model "
             "through its noise current into in and its transconductance from csa_out, which closes its loop, both "
             "from benches/model_leakage.spice at each corner. The dark current itself is noiseless, as in the "
             "noise bench, and Off is the model with the compensator off and no current.", ""]
    lines += table(["Corner", "Off"] + currents,
                   [[corner, number(off)] + [number(value) for value in enc]
                    for corner, (off, enc, _, _) in results.items()])
    lines += ["", "## With the dark current's shot noise", "",
              "The same with the full shot noise of the dark current (2qI) at in.", ""]
    lines += table(["Corner"] + currents,
                   [[corner] + [number(value) for value in shot] for corner, (_, _, shot, _) in results.items()])
    lines += ["", "## Compensator", "",
              "The park current is the sink's current with no dark current. The offset is v(csa_out) - v(rep) "
              "with 1 uA returned, which Rf carries as a residual current. The noise is the compensator's "
              "current density into in at 160 kHz with its loop open, and the crossover is the frequency where "
              "its loop gain through the CSA falls to 1.", ""]
    lines += table(["Corner", "Park current (nA)", "Offset at 1 uA (mV)", "Noise at 0 (fA/rtHz)",
                    "Noise at 1 uA (fA/rtHz)", "Crossover at 0 (Hz)", "Crossover at 1 uA (Hz)"],
                   [[corner, number(figures["park"], 2), number(figures["offset"], 2),
                     *(number(value, 1) for value in figures["noise"]),
                     *(number(value, 1) for value in figures["crossover"])]
                    for corner, (_, _, _, figures) in results.items()])
    if args.command:
        lines += ["", "## Commands", ""] + [f"    {command}" for command in args.command]
    if failures:
        lines += ["", "## Failed corners", ""] + [f"- {failure}" for failure in failures]

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
