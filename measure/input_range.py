#!/usr/bin/env python3
"""Largest DC input current that the channel holds, and largest pulse rate held over the bench's short train, from
the printed runs of input_current and input_rate, as a Markdown table."""
import argparse
import dataclasses
import math
import pathlib
import re
import sys

TOLERANCE = 0.02
SETTLED = 0.005
MARGINS = ("margin_sink_mv", "margin_ncas_mv", "margin_pcas_mv", "margin_load_mv", "bsout_low_mv", "bsout_high_mv")
CURRENT_FIGURES = ("idc_na", "input_current_na", "dc_csa_out", "peak_100fc_mv", "peak_400fc_mv") + MARGINS
RATE_FIGURES = ("rate_khz", "pulses", "mean_current_na", "single_peak_mv", "last_peak_mv", "last_over_single",
                "previous_over_single", "csa_out_rest_v", "csa_out_before_last_v")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class RangeError(Exception):
    pass


@dataclasses.dataclass
class Run:
    figures: dict
    error: str = ""


@dataclasses.dataclass
class Verdict:
    value: float
    held: bool
    reason: str
    run: Run


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise RangeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1)


def read_log(path, bench, parameter):
    """Runs of `bench` printed by signoff sim, by corner and swept value, and the line that names the netlists."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RangeError(f"{path} does not exist")
    runs, source = {}, ""
    for line in path.read_text().splitlines():
        if line.startswith("Not a sign-off."):
            source = line
        if not line.startswith(bench + " "):
            continue
        head, _, rest = line.partition(": ")
        words = head.split()
        if len(words) != 3 or not words[2].startswith(parameter + "="):
            raise RangeError(f"{path}: unexpected run line {line!r}")
        key = (words[1], spice_number(words[2].partition("=")[2]))
        if key in runs:
            raise RangeError(f"{path}: {bench} {words[1]} {words[2]} printed twice")
        runs[key] = parse_figures(rest)
    if not source:
        raise RangeError(f"{path}: no line names the netlists")
    return runs, source


def parse_figures(text):
    """name=value pairs; anything else is the message of a failed run."""
    figures = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        try:
            if not equals or not re.fullmatch(r"\w+", name):
                raise RangeError(item)
            figures[name] = spice_number(value)
        except RangeError:
            return Run({}, text.strip())
    return Run(figures)


def find(runs, corner, value):
    for (name, swept), run in runs.items():
        if name == corner and math.isclose(swept, value, rel_tol=1e-9, abs_tol=1e-21):
            return run
    return None


def require(run, names, label):
    missing = [name for name in names if name not in run.figures]
    if missing:
        raise RangeError(f"{label}: the run prints no {', '.join(missing)}")


def change(value, reference):
    return value / reference - 1


def current_verdicts(runs, corner, currents):
    """Each current against the run at zero current: both peaks within TOLERANCE and every margin at least 0."""
    reference = find(runs, corner, 0.0)
    if reference is None or reference.error:
        raise RangeError(f"{corner}: no run at zero current" + (f" ({reference.error})" if reference else ""))
    require(reference, CURRENT_FIGURES, f"{corner} at 0 nA")
    verdicts = []
    for current in currents:
        label = f"{corner} at {current * 1e9:g} nA"
        run = find(runs, corner, current)
        if run is None:
            raise RangeError(f"{label}: not run")
        if run.error:
            verdicts.append(Verdict(current, False, "run failed: " + run.error.split(";")[0], run))
            continue
        require(run, CURRENT_FIGURES, label)
        if not math.isclose(run.figures["idc_na"], current * 1e9, rel_tol=1e-3, abs_tol=1e-3):
            raise RangeError(f"{label}: the deck ran {run.figures['idc_na']} nA")
        reasons = []
        for size in ("100fc", "400fc"):
            moved = change(run.figures[f"peak_{size}_mv"], reference.figures[f"peak_{size}_mv"])
            if abs(moved) > TOLERANCE:
                reasons.append(f"{size[:-2]} fC peak {100 * moved:+.1f}%")
        reasons += [f"{name} {run.figures[name]:.0f}" for name in MARGINS if run.figures[name] < 0]
        verdicts.append(Verdict(current, not reasons, ", ".join(reasons), run))
    return reference, verdicts


def rate_verdicts(runs, corner, rates):
    """Each rate: the last pulse within TOLERANCE of the first, and within SETTLED of the one before it."""
    verdicts = []
    for rate in rates:
        label = f"{corner} at {rate * 1e-3:g} kHz"
        run = find(runs, corner, rate)
        if run is None:
            raise RangeError(f"{label}: not run")
        if run.error:
            verdicts.append(Verdict(rate, False, "run failed: " + run.error.split(";")[0], run))
            continue
        require(run, RATE_FIGURES, label)
        if not math.isclose(run.figures["rate_khz"], rate * 1e-3, rel_tol=1e-2):
            raise RangeError(f"{label}: the train ran at {run.figures['rate_khz']} kHz")
        reasons = []
        moved = run.figures["last_over_single"] - 1
        if abs(moved) > TOLERANCE:
            reasons.append(f"last peak {100 * moved:+.1f}%")
        drift = run.figures["last_over_single"] - run.figures["previous_over_single"]
        if run.figures["pulses"] >= 3 and abs(drift) > SETTLED:
            reasons.append(f"not settled, last two peaks {100 * drift:+.1f}% apart")
        verdicts.append(Verdict(rate, not reasons, ", ".join(reasons), run))
    return verdicts


def largest(verdicts, unit, scale):
    """Largest value held with every smaller one, and the first value that is not, in words."""
    held, failed = None, None
    for verdict in sorted(verdicts, key=lambda verdict: abs(verdict.value)):
        if not verdict.held:
            failed = verdict
            break
        held = verdict
    reach = f"{abs(held.value) * scale:g}" if held else f"below {abs(verdicts[0].value) * scale:g}"
    if failed is None:
        return reach, f"every listed {unit} held"
    return reach, f"{abs(failed.value) * scale:g} {unit}: {failed.reason}"


def cells(values):
    return "| " + " | ".join(values) + " |"


def table(corners, currents, rates, current_runs, rate_runs, sources, commands):
    signal = sorted((value for value in currents if value > 0), key=abs)
    opposite = sorted((value for value in currents if value < 0), key=abs)
    if not signal or not opposite or not rates:
        raise RangeError("the lists need currents of both signs and one rate or more")
    summary, current_rows, rate_rows = [], [], []
    for corner in corners:
        reference, verdicts = current_verdicts(current_runs, corner, sorted(signal + opposite, key=abs))
        train = rate_verdicts(rate_runs, corner, sorted(rates))
        summary.append(cells([corner,
                              *largest([v for v in verdicts if v.value > 0], "nA", 1e9),
                              *largest([v for v in verdicts if v.value < 0], "nA", 1e9),
                              *largest(train, "kHz", 1e-3)]))
        for verdict in sorted([Verdict(0.0, True, "", reference)] + verdicts, key=lambda v: v.value):
            figures = verdict.run.figures
            if verdict.run.error:
                current_rows.append(cells([corner, f"{verdict.value * 1e9:g}"] + ["failed"] * 7
                                          + [verdict.reason]))
                continue
            margin = min(MARGINS, key=lambda name: figures[name])
            current_rows.append(cells([
                corner, f"{verdict.value * 1e9:g}", f"{figures['input_current_na']:.2f}",
                f"{figures['dc_csa_out']:.3f}",
                f"{figures['peak_100fc_mv']:.2f}",
                f"{100 * change(figures['peak_100fc_mv'], reference.figures['peak_100fc_mv']):+.2f}",
                f"{figures['peak_400fc_mv']:.1f}",
                f"{100 * change(figures['peak_400fc_mv'], reference.figures['peak_400fc_mv']):+.2f}",
                f"{figures[margin]:.0f} ({margin})",
                "yes" if verdict.held else "no: " + verdict.reason]))
        for verdict in train:
            figures = verdict.run.figures
            if verdict.run.error:
                rate_rows.append(cells([corner, f"{verdict.value * 1e-3:g}"] + ["failed"] * 6 + [verdict.reason]))
                continue
            rate_rows.append(cells([
                corner, f"{verdict.value * 1e-3:g}", f"{figures['pulses']:g}", f"{figures['mean_current_na']:.0f}",
                f"{figures['single_peak_mv']:.1f}", f"{figures['last_peak_mv']:.1f}",
                f"{figures['last_over_single']:.4f}", f"{figures['csa_out_before_last_v']:.3f}",
                "yes" if verdict.held else "no: " + verdict.reason]))

    lines = ["# Input current and rate range", "",
             "Written by measure/input_range.py from the runs below. A DC input current is held when the 100 fC "
             f"and 400 fC shaper peaks stay within {100 * TOLERANCE:g}% of their values at zero current and every "
             "operating margin of the CSA and of bsout stays at 0 mV or above. A rate of evenly spaced 400 fC "
             f"pulses is held when the last pulse's height over its pre-pulse level stays within {100 * TOLERANCE:g}% "
             f"of the first pulse's, which arrives from rest, and the last two heights agree within "
             f"{100 * SETTLED:g}%. Positive currents flow the way the signal does, into the input. "
             "The largest value is held together with every smaller listed value.", ""]
    lines += [f"Runs: `{command}`" for command in commands]
    lines += [f"Netlists, as signoff names the blocks that ran as schematics (the rest ran extracted): {source}"
              for source in sorted(set(sources))]
    lines += ["", "## Largest held values", "",
              cells(["Corner", "Current, signal sign (nA)", "Next current", "Current, opposite sign (nA)",
                     "Next current", "Rate (kHz)", "Next rate"]),
              cells(["---"] * 7), *summary, "",
              "## Input current", "",
              cells(["Corner", "idc (nA)", "Into input (nA)", "CSA output (V)", "100 fC peak (mV)", "Change (%)",
                     "400 fC peak (mV)", "Change (%)", "Least margin (mV)", "Held"]),
              cells(["---"] * 10), *current_rows, "",
              "## Rate", "",
              cells(["Corner", "Rate (kHz)", "Pulses", "Mean current (nA)", "First peak (mV)", "Last peak (mV)",
                     "Last over first", "CSA output before last (V)", "Held"]),
              cells(["---"] * 9), *rate_rows]
    return "\n".join(lines) + "\n"


def write_table(path, text):
    """Writes a table to its file and prints it."""
    out = pathlib.Path(path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--current-log", required=True, help="printout of signoff sim ... input_current --at idc=...")
    parser.add_argument("--rate-log", required=True, help="printout of signoff sim ... input_rate --at rate=...")
    parser.add_argument("--corners", required=True, help="comma-separated corner names")
    parser.add_argument("--currents", required=True, help="comma-separated currents, SPICE units, with 0")
    parser.add_argument("--rates", required=True, help="comma-separated rates, SPICE units")
    parser.add_argument("--command", action="append", default=[], help="command that made a log, for the table")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        corners = [name for name in args.corners.split(",") if name]
        currents = [spice_number(value) for value in args.currents.split(",")]
        rates = [spice_number(value) for value in args.rates.split(",")]
        if not corners or 0.0 not in currents:
            raise RangeError("the lists need a corner and a zero current")
        current_runs, current_source = read_log(args.current_log, "input_current", "idc")
        rate_runs, rate_source = read_log(args.rate_log, "input_rate", "rate")
        text = table(corners, [value for value in currents if value != 0], rates, current_runs, rate_runs,
                     [current_source, rate_source], args.command)
    except RangeError as error:
        print(f"input_range: {error}", file=sys.stderr)
        return 1
    write_table(args.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
