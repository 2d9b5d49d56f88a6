#!/usr/bin/env python3
"""Settling and pulse-train tables of the leakage compensator, from the printed runs of the leakage_* benches."""
import argparse
import dataclasses
import math
import pathlib
import sys

from measure.input_range import RangeError, Run, parse_figures, spice_number, write_table

SETTLED_MV = 5.0


class LeakageError(RangeError):
    pass


@dataclasses.dataclass(frozen=True)
class Edge:
    """One disturbance and the figures a bench prints for it."""
    label: str
    bench: str
    at: tuple
    peak: str
    settle: str
    final: str
    before: str = ""


EDGES = (
    Edge("Power-up, 1 uA", "leakage_powerup", (), "", "settle_ms", "final_error_mv"),
    Edge("lc_en rising, 0 A", "leakage_enable", (("idc", 0.0),), "peak_error_mv", "settle_ms", "final_error_mv",
         "error_before_mv"),
    Edge("lc_en rising, 1 uA", "leakage_enable", (("idc", 1e-6),), "peak_error_mv", "settle_ms", "final_error_mv",
         "error_before_mv"),
    Edge("lc_pol rising, 0 A", "leakage_polarity", (), "peak_rise_mv", "settle_rise_ms", "final_rise_mv",
         "error_before_mv"),
    Edge("lc_pol falling, 0 A", "leakage_polarity", (), "peak_fall_mv", "settle_fall_ms", "final_fall_mv",
         "final_rise_mv"),
    Edge("1 uA to -20 nA", "leakage_sign", (), "peak_out_mv", "settle_out_ms", "final_out_mv", "error_before_mv"),
    Edge("-20 nA to 1 uA", "leakage_sign", (), "peak_back_mv", "settle_back_ms", "final_back_mv", "final_out_mv"),
    Edge("1 uA to 1.5 uA", "leakage_overrange", (), "peak_out_mv", "settle_out_ms", "final_out_mv",
         "error_before_mv"),
    Edge("1.5 uA to 1 uA", "leakage_overrange", (), "peak_back_mv", "settle_back_ms", "final_back_mv",
         "final_out_mv"),
)
POWERUP_FIGURES = ("peak_first_mv", "peak_second_mv")
TAIL_FIGURES = ("peak_400fc_mv", "tail_mv", "quiet_span_mv")
TRAIN_FIGURES = ("rate_khz", "pulses", "mean_current_na", "first_peak_mv", "last_peak_mv", "baseline_shift_mv",
                 "quiet_drift_mv")
TRAINS = tuple((("lcen", lcen), ("rate", rate)) for rate in (10e3, 100e3) for lcen in (1.0, 0.0))


def read_logs(paths, benches):
    """Runs by (bench, corner, swept values), and the lines that name the netlists."""
    runs, sources = {}, set()
    for path in map(pathlib.Path, paths):
        if not path.is_file():
            raise LeakageError(f"{path} does not exist")
        for line in path.read_text().splitlines():
            if line.startswith("Not a sign-off."):
                sources.add(line)
            words = line.split(" ", 1)
            if words[0] not in benches:
                continue
            head, colon, rest = line.partition(": ")
            names = head.split()
            if not colon or len(names) < 2:
                raise LeakageError(f"{path}: unexpected run line {line!r}")
            swept = []
            for word in names[2:]:
                name, equals, value = word.partition("=")
                if not equals:
                    raise LeakageError(f"{path}: unexpected run line {line!r}")
                swept.append((name, spice_number(value)))
            key = (names[0], names[1], tuple(sorted(swept)))
            if key in runs:
                raise LeakageError(f"{path}: {head} printed twice")
            runs[key] = parse_figures(rest)
    if not sources:
        raise LeakageError("no log names the netlists")
    return runs, sorted(sources)


def find(runs, bench, corner, at, label):
    for (name, where, swept), run in runs.items():
        if name != bench or where != corner or len(swept) != len(at):
            continue
        if all(a == b and math.isclose(x, y, rel_tol=1e-9, abs_tol=1e-21) for (a, x), (b, y) in zip(swept, at)):
            return run
    raise LeakageError(f"{label} at {corner}: not run")


def require(run, names, label):
    if run.error:
        return
    missing = [name for name in names if name and name not in run.figures]
    if missing:
        raise LeakageError(f"{label}: the run prints no {', '.join(missing)}")


def failure(run, label, corner, failures):
    """Cell text of a failed run; its message goes to the list below the tables."""
    entry = (corner, label, run.error.split(", see ")[0])
    if entry not in failures:
        failures.append(entry)
    return "failed"


def failure_section(failures):
    if not failures:
        return []
    return ["", "## Failed runs", "", cells(["Corner", "Case", "Message"]), cells(["---"] * 3),
            *[cells([corner, label, message.replace("|", "/")]) for corner, label, message in failures]]


def cells(values):
    return "| " + " | ".join(values) + " |"


def settling(run, edge):
    """Settling time in words, with the sort key that puts the slowest last (unsettled after every settled)."""
    settle, final = run.figures[edge.settle], run.figures[edge.final]
    if abs(final) >= SETTLED_MV:
        return f"not within {settle:.1f} ({final:+.1f} mV at end)", (1, abs(final))
    return f"{settle:.2f}", (0, settle)


def worst_of(entries):
    """Worst entry by key, or the first failure; entries are (corner, run, text, key or None)."""
    failed = [entry for entry in entries if entry[3] is None]
    if failed:
        return f"failed at {', '.join(entry[0] for entry in failed)}"
    corner, _, text, _ = max(entries, key=lambda entry: entry[3])
    return f"{text} ({corner})"


def settle_table(runs, corners):
    failures = []
    peak_rows, settle_rows, other_rows = [], [], []
    peaks = {edge: [] for edge in EDGES}
    settles = {edge: [] for edge in EDGES}
    for corner in corners:
        peak_cells, settle_cells = [corner], [corner]
        for edge in EDGES:
            run = find(runs, edge.bench, corner, edge.at, edge.label)
            require(run, (edge.peak, edge.settle, edge.final, edge.before), f"{edge.label} at {corner}")
            if not edge.peak:
                peak_text, peak_key = "", 0.0
            elif run.error:
                peak_text, peak_key = failure(run, edge.bench, corner, failures), None
            else:
                peak = run.figures[edge.peak]
                peak_text, peak_key = f"{peak:.1f} (from {run.figures[edge.before]:+.1f})", abs(peak)
            if run.error:
                settle_text, settle_key = failure(run, edge.bench, corner, failures), None
            else:
                settle_text, settle_key = settling(run, edge)
            if edge.peak:
                peak_cells.append(peak_text)
                peaks[edge].append((corner, run, peak_text, peak_key))
            settle_cells.append(settle_text)
            settles[edge].append((corner, run, settle_text, settle_key))
        peak_rows.append(cells(peak_cells))
        settle_rows.append(cells(settle_cells))

        powerup = find(runs, "leakage_powerup", corner, (), "power-up")
        require(powerup, POWERUP_FIGURES, f"power-up at {corner}")
        tail = find(runs, "leakage_tail", corner, (), "tail")
        require(tail, TAIL_FIGURES, f"tail at {corner}")
        row = [corner]
        if powerup.error:
            row += [failure(powerup, "leakage_powerup", corner, failures)] * 3
        else:
            first, second = powerup.figures["peak_first_mv"], powerup.figures["peak_second_mv"]
            row += [f"{first:.2f}", f"{second:.2f}", f"{100 * (first / second - 1):+.2f}"]
        if tail.error:
            row += [failure(tail, "leakage_tail", corner, failures)] * 4
        else:
            peak, shift = tail.figures["peak_400fc_mv"], tail.figures["tail_mv"]
            row += [f"{peak:.1f}", f"{shift:+.2f}", f"{100 * shift / peak:+.2f}", f"{tail.figures['quiet_span_mv']:.2f}"]
        other_rows.append(cells(row))

    peak_edges = [edge for edge in EDGES if edge.peak]
    peak_rows.append(cells(["Worst"] + [worst_of(peaks[edge]) for edge in peak_edges]))
    settle_rows.append(cells(["Worst"] + [worst_of(settles[edge]) for edge in EDGES]))
    return [
        "## Largest error after each change", "",
        "Largest |v(csa_out) - v(rep)| in mV from the change to the end of its window, with the error just "
        "before the change in parentheses. An error near -v(rep) means that csa_out is at ground, and one near "
        "vdd - v(rep) that it is at the supply.", "",
        cells(["Corner"] + [edge.label for edge in peak_edges]), cells(["---"] * (len(peak_edges) + 1)),
        *peak_rows, "",
        "## Settling time", "",
        f"Time in ms from the change (from the start of the supply ramp for power-up) after which "
        f"|v(csa_out) - v(rep)| stays under {SETTLED_MV:g} mV. A case that is still over {SETTLED_MV:g} mV at the "
        "end of its window is not settled, and its error at the end is given.", "",
        cells(["Corner"] + [edge.label for edge in EDGES]), cells(["---"] * (len(EDGES) + 1)),
        *settle_rows, "",
        "## Power-up peak and pulse tail", "",
        "The power-up peaks are 100 fC at 20 ms and 40 ms after the ramp. The tail is the largest baseline shift at "
        "out from 10 us to 20 ms after 400 fC, relative to the level before the charge, with 1 uA held. The quiet "
        "span is the peak-to-peak of out over the 5 ms before the charge.", "",
        cells(["Corner", "Peak at 20 ms (mV)", "Peak at 40 ms (mV)", "Change (%)", "400 fC peak (mV)",
               "Tail (mV)", "Tail (%)", "Quiet span (mV)"]),
        cells(["---"] * 8), *other_rows, *failure_section(failures)]


def train_table(runs, corners):
    rows, worst_rows, worst_change, worst_shift, failures = [], [], {}, {}, []
    for corner in corners:
        for at in TRAINS:
            label = f"lc_en {'high' if at[0][1] else 'low'}, {at[1][1] * 1e-3:g} kHz"
            run = find(runs, "leakage_train", corner, at, label)
            require(run, TRAIN_FIGURES, f"{label} at {corner}")
            if run.error:
                rows.append(cells([corner, label] + [failure(run, label, corner, failures)] * 8))
                worst_change.setdefault(label, []).append((corner, run, "", None))
                worst_shift.setdefault(label, []).append((corner, run, "", None))
                continue
            figures = run.figures
            if not math.isclose(figures["rate_khz"], at[1][1] * 1e-3, rel_tol=1e-6):
                raise LeakageError(f"{label} at {corner}: the train ran at {figures['rate_khz']:g} kHz")
            change = 100 * (figures["last_peak_mv"] / figures["first_peak_mv"] - 1)
            shift = figures["baseline_shift_mv"]
            rows.append(cells([
                corner, label, f"{figures['pulses']:g}", f"{figures['mean_current_na']:.1f}",
                f"{figures['first_peak_mv']:.1f}", f"{figures['last_peak_mv']:.1f}", f"{change:+.2f}",
                f"{shift:+.2f}", f"{shift / figures['mean_current_na']:+.3f}", f"{figures['quiet_drift_mv']:+.2f}"]))
            worst_change.setdefault(label, []).append((corner, run, f"{change:+.2f}", abs(change)))
            worst_shift.setdefault(label, []).append((corner, run, f"{shift:+.2f}", abs(shift)))
    for label in worst_change:
        worst_rows.append(cells([label, worst_of(worst_change[label]), worst_of(worst_shift[label])]))
    return [
        "## Pulse trains", "",
        "Evenly spaced 400 fC pulses from 20 ms after the supply ramp, with no dark current. Each peak is taken "
        "from the level of out just before its pulse. The baseline shift is the level of out before the last "
        "pulse against that before the first, and the drift is the same level over the 5 ms before the train.", "",
        cells(["Corner", "Case", "Pulses", "Mean current (nA)", "First peak (mV)", "Last peak (mV)",
               "Last against first (%)", "Baseline shift (mV)", "Shift per current (mV/nA)", "Drift before (mV)"]),
        cells(["---"] * 10), *rows, "",
        "## Worst over the corners", "",
        cells(["Case", "Last against first (%)", "Baseline shift (mV)"]), cells(["---"] * 3), *worst_rows,
        *failure_section(failures)]


def document(title, body, commands, sources):
    lines = [f"# {title}", "", "Written by measure/leakage.py from the runs below.", ""]
    lines += [f"Runs: `{command}`" for command in commands]
    lines += [f"Netlists: {source}" for source in sources]
    return "\n".join(lines + [""] + body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", choices=("settle", "train"))
    parser.add_argument("logs", nargs="+", help="printouts of signoff sim on benches/leakage_range.toml")
    parser.add_argument("--corners", required=True, help="comma-separated corner names")
    parser.add_argument("--command", action="append", default=[], help="command that made a log, for the table")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        corners = [name for name in args.corners.split(",") if name]
        if not corners:
            raise LeakageError("no corner given")
        if args.table == "settle":
            benches = {edge.bench for edge in EDGES} | {"leakage_tail"}
            runs, sources = read_logs(args.logs, benches)
            text = document("Leakage compensator settling", settle_table(runs, corners), args.command, sources)
        else:
            runs, sources = read_logs(args.logs, {"leakage_train"})
            text = document("Leakage compensator pulse trains", train_table(runs, corners), args.command, sources)
    except RangeError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    write_table(args.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
