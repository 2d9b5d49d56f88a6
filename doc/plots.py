#!/usr/bin/env python3
"""Plots for the channel's datasheet, from `signoff sim` runs and the channel model's table."""
import argparse
import csv
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# run as doc/plots.py, which leaves the project's root off the path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.waveform import WaveformError, read  # noqa: E402

CHARGE_AT = 1e-6
SWEEP_PF = (30, 100, 270, 330, 1000)
MODEL_PF = (0, 30, 100, 270, 330, 1000)
MODEL_HEADER = ["cd_pf", "bootstrap", "retention", "rise_ns", "enc_e"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SHARES = {"follower": "follower_share_pct", "CSA": "csa_share_pct", "shaper": "shaper_share_pct",
          "bias": "bias_share_pct"}
PLOTS = ("shaper_pulse", "csa_step", "noise_shares", "retention_enc")
SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


# run readers

def read_values(run):
    """Figures of a `signoff sim` run from its spec/values.csv, as {(row, where): value}."""
    path = pathlib.Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} does not exist: the run is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise PlotError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise PlotError(f"{path}:{number}: expected {len(VALUES_HEADER)} columns, found {len(line)}")
        values[line[0], line[1]] = number_of(line[2], f"{path}:{number}")
    if not values:
        raise PlotError(f"{path}: holds no figures")
    return values


def row_values(run, row):
    """{where: value} of one row of a run."""
    found = {where: value for (name, where), value in read_values(run).items() if name == row}
    if not found:
        raise PlotError(f"{pathlib.Path(run) / 'spec' / 'values.csv'}: no figure of row {row}")
    return found


def number_of(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def point_folder(run, bench, where):
    """The folder of one run point ("tt" or "tt cdet=3e-11"), checked to have simulated the extracted core."""
    folder = pathlib.Path(run) / "spec" / bench / re.sub(r"[ =]", "_", where)
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells} does not exist: no {bench} run at {where}")
    if not re.search(r"^\* core, extracted", cells.read_text(errors="replace"), re.M):
        raise PlotError(f"{cells}: the core was simulated from its schematic, not from its layout")
    return folder


def read_printed(folder, names):
    """Figures that the bench's post script printed as `name = value` in post.log."""
    path = pathlib.Path(folder) / "post.log"
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    printed = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        if equals:
            printed[name.strip()] = value.strip()
    missing = [name for name in names if name not in printed]
    if missing:
        raise PlotError(f"{path}: does not print {', '.join(missing)}")
    return {name: number_of(printed[name], f"{path}: {name}") for name in names}


def read_wave(folder, name, until):
    """Time and value of a wrdata file, which must cover the charge and `until` seconds after it."""
    path = pathlib.Path(folder) / name
    try:
        time, value = read(path)
    except WaveformError as error:
        raise PlotError(str(error)) from None
    if time[0] > CHARGE_AT - 50e-9 or time[-1] < CHARGE_AT + until:
        raise PlotError(f"{path}: covers {time[0]:.3g} to {time[-1]:.3g} s, not the pulse")
    return time, value


def cd_of(where):
    """Detector capacitance in pF of a point such as "tt cdet=2.7e-10"."""
    match = re.fullmatch(r"tt cdet=(\S+)", where)
    if not match:
        raise PlotError(f"point {where!r} is not the typical corner at a set cdet")
    return number_of(match[1], f"point {where!r}") * 1e12


def sweep(run, bench, row):
    """Values of a row over the Cd sweep at tt, every point present and from the extracted core."""
    found = {}
    for where, value in row_values(run, row).items():
        point_folder(run, bench, where)
        found[round(cd_of(where), 6)] = value
    missing = [cd for cd in SWEEP_PF if cd not in found]
    if missing:
        raise PlotError(f"{run}: row {row} lacks Cd = {', '.join(f'{cd:g}' for cd in missing)} pF")
    return np.array(SWEEP_PF, float), np.array([found[cd] for cd in SWEEP_PF])


# the model's table

def read_model(path):
    """{bootstrap: (cd_pf, retention, rise_ns, enc_e)} from the model's table, `#` lines skipped."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist: the model's table is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines or [word.strip() for word in lines[0].split(",")] != MODEL_HEADER:
        raise PlotError(f"{path}: the header is not {','.join(MODEL_HEADER)}")
    rows = {}
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        if len(words) != len(MODEL_HEADER):
            raise PlotError(f"{path}: data line {number}: expected {len(MODEL_HEADER)} columns, found {len(words)}")
        # the rise time is nan where the model finds no settled step, and it is not plotted
        where = f"{path}: data line {number}"
        cd, bootstrap, retention, enc = (number_of(words[k], where) for k in (0, 1, 2, 4))
        rise_ns = float("nan") if words[3].strip() == "nan" else number_of(words[3], where)
        if bootstrap not in (0, 1):
            raise PlotError(f"{path}: data line {number}: bootstrap must be 0 or 1")
        if retention <= 0 or not rise_ns > 0 and not math.isnan(rise_ns) or enc <= 0:
            raise PlotError(f"{path}: data line {number}: retention, rise time and ENC must be positive")
        key = (int(bootstrap), round(cd, 6))
        if key in rows:
            raise PlotError(f"{path}: Cd = {cd:g} pF with bootstrap {int(bootstrap)} appears twice")
        rows[key] = (retention, rise_ns, enc)
    model = {}
    for bootstrap in (1, 0):
        missing = [cd for cd in MODEL_PF if (bootstrap, cd) not in rows]
        if missing:
            raise PlotError(f"{path}: bootstrap {bootstrap} lacks Cd = {', '.join(f'{cd:g}' for cd in missing)} pF")
        columns = np.array([rows[bootstrap, cd] for cd in MODEL_PF]).T
        model[bootstrap] = (np.array(MODEL_PF, float), *columns)
    extra = sorted({cd for _, cd in rows} - set(MODEL_PF))
    if extra:
        raise PlotError(f"{path}: unexpected Cd = {', '.join(f'{cd:g}' for cd in extra)} pF")
    return model


# plots

def figure(source):
    fig = plt.figure(figsize=SIZE, dpi=DPI)
    fig.text(0.99, 0.01, f"doc/plots.py, {source}", ha="right", va="bottom", fontsize=6, color="0.5")
    return fig


def save(fig, path, source):
    fig.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py (matplotlib)", "Source": source})
    plt.close(fig)


def shaper_pulse(runs, out):
    run = runs / "function"
    retention = row_values(run, "gain_retention").get("tt")
    if retention is None:
        raise PlotError(f"{run}: no retention at tt")
    folder = point_folder(run, "function", "tt")
    curves = [("Cd = 0 pF", read_wave(folder, "function_cd0.txt", 3e-6), "-"),
              ("Cd = 270 pF", read_wave(folder, "function_cd.txt", 3e-6), "--")]

    waveforms(curves, (0.2e-6, 3e-6), 1e6, "Time after the charge (µs)", "Shaper output over baseline (mV)",
              f"Shaper output, 100 fC CsI pulse, tt (retention {retention:.4f})", out / "shaper_pulse.png",
              "signoff sim function --corner tt, extracted core")


def waveforms(curves, span, time_scale, xlabel, ylabel, title, path, source):
    """Each curve over its baseline at the charge's arrival, from span[0] before it to span[1] after it."""
    fig = figure(source)
    axes = fig.add_subplot()
    for label, (time, value), style in curves:
        window = (time >= CHARGE_AT - span[0]) & (time <= CHARGE_AT + span[1])
        baseline = np.interp(CHARGE_AT, time, value)
        axes.plot((time[window] - CHARGE_AT) * time_scale, (value[window] - baseline) * 1e3, style, label=label)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend()
    fig.tight_layout()
    save(fig, path, source)


def csa_step(runs, out):
    run = runs / "rise"
    rise_ns = row_values(run, "rise_time").get("tt")
    if rise_ns is None:
        raise PlotError(f"{run}: no rise time at tt")
    folder = point_folder(run, "rise", "tt")
    rise_cd0 = read_printed(folder, ["rise_cd0_ns"])["rise_cd0_ns"]
    curves = [(f"Cd = 0 pF, rise {rise_cd0:.3g} ns", read_wave(folder, "rise_csa_cd0.txt", 300e-9), "-"),
              (f"Cd = 270 pF, rise {rise_ns:.3g} ns", read_wave(folder, "rise_csa.txt", 300e-9), "--")]

    waveforms(curves, (20e-9, 300e-9), 1e9, "Time after the charge starts (ns)", "CSA output change (mV)",
              "CSA output, 100 fC in 5 ns, tt", out / "csa_step.png", "signoff sim rise --corner tt, extracted core")


def noise_shares(runs, out):
    run = runs / "noise"
    enc = row_values(run, "enc")
    if "tt" not in enc or len(enc) < 2:
        raise PlotError(f"{run}: needs ENC at tt and at the other corners, found {', '.join(enc)}")
    worst = max(enc, key=enc.get)
    corners = ["tt"] + [worst] * (worst != "tt")
    names = ["peaking_us", *SHARES.values()]
    printed = {corner: read_printed(point_folder(run, "noise", corner), names) for corner in corners}

    source = f"signoff sim noise at every corner, worst ENC at {worst}, extracted core"
    fig = figure(source)
    axes = fig.add_subplot()
    place = np.arange(len(SHARES))
    width = 0.8 / len(corners)
    for index, corner in enumerate(corners):
        shares = [printed[corner][name] for name in SHARES.values()]
        label = f"{corner}: ENC {enc[corner]:.0f} e-, peaking {printed[corner]['peaking_us']:.2f} µs"
        bars = axes.bar(place + (index - (len(corners) - 1) / 2) * width, shares, width, label=label)
        axes.bar_label(bars, fmt="%.1f", fontsize=8)
    axes.set_xticks(place, list(SHARES))
    axes.set_ylabel("Share of output noise power (%)")
    axes.set_ylim(0, 100)
    axes.set_title("Noise shares at 270 pF")
    axes.legend()
    fig.tight_layout()
    save(fig, out / "noise_shares.png", source)


def retention_enc(runs, out, model_path):
    model = read_model(model_path)
    cd_retention, retention = sweep(runs / "function_cd", "function", "gain_retention")
    cd_enc, enc = sweep(runs / "noise_cd", "noise", "enc")

    source = f"model {model_path}; signoff sim function and noise --corner tt --at cdet, extracted core"
    fig = figure(source)
    left, right = fig.subplots(1, 2)
    for bootstrap, style, label in ((1, "-", "model, bootstrap"), (0, "--", "model, no bootstrap")):
        cd, model_retention, _, model_enc = model[bootstrap]
        left.plot(cd, model_retention, style, color="C0", label=label)
        right.plot(cd, model_enc, style, color="C0", label=label)
    left.plot(cd_retention, retention, "o", color="C1", label="transistors, bootstrap")
    right.plot(cd_enc, enc, "o", color="C1", label="transistors, bootstrap")
    left.set_ylabel("Gain retention (peak at Cd / at 0 pF)")
    right.set_ylabel("ENC (e- rms)")
    for axes in (left, right):
        axes.set_xlabel("Detector capacitance Cd (pF)")
        axes.grid(alpha=0.3)
    left.legend(fontsize=8)
    fig.suptitle("Retention and ENC against Cd, tt", fontsize=11)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out / "retention_enc.png", source)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--runs", default="build/plots", help="folder of the signoff sim runs")
    parser.add_argument("--model", default="build/model/tt/table.csv", help="the model's table at tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}")
    runs, out = pathlib.Path(args.runs), pathlib.Path(args.out)
    makers = {"shaper_pulse": lambda: shaper_pulse(runs, out), "csa_step": lambda: csa_step(runs, out),
              "noise_shares": lambda: noise_shares(runs, out),
              "retention_enc": lambda: retention_enc(runs, out, args.model)}
    failed = 0
    for name in args.plots or PLOTS:
        try:
            makers[name]()
        except PlotError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
        else:
            print(f"plots: wrote {out / name}.png")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
