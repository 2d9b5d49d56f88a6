#!/usr/bin/env python3
"""The datasheet's tables of figures, written from the folders of signoff runs (make datasheet)."""
import argparse
import csv
import datetime
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import parameters  # noqa: E402
from model.channel import Channel  # noqa: E402
from model.table import rows as model_rows  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot_low_rc", "fast_hot_low_vdd")
HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)
LOGS = ("run.log", "post.log", "command.log")
VERDICTS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MODEL_BENCHES = ("model_blocks", "model")
DETECTORS = {0.0: "0", 330e-12: "330 pF"}


class TableError(Exception):
    pass


class Run:
    """One signoff run: its rows from spec/values.csv, and what its benches printed at each corner."""

    def __init__(self, name, folder):
        self.name, self.folder = name, pathlib.Path(folder)
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.core = core_netlist(self.folder / "netlists")
        self.printed = {}
        self.verdicts = None

    def row(self, name, corner):
        """(conditions, value) of a row at a corner, one for each point and sample."""
        found = []
        for row, where, value in self.values:
            words = where.split()
            if row == name and words and words[0] == corner:
                found.append((" ".join(words[1:]), value))
        return found

    def figure(self, benches, corner, name):
        for bench in benches:
            key = (bench, corner)
            if key not in self.printed:
                # a bench whose rows set Cd runs in folders such as tt_cdet_0.0, and the first one serves
                base = self.folder / "spec" / bench
                folders = [base / corner, *sorted(base.glob(f"{corner}_cdet_*"))]
                folder = next((folder for folder in folders if folder.is_dir()), folders[0])
                text = "\n".join(path.read_text(errors="replace") for path in (folder / log for log in LOGS)
                                 if path.is_file())
                self.printed[key] = {match[1]: float(match[2]) for match in FIGURE.finditer(text)}
            if name in self.printed[key]:
                return self.printed[key][name]
        return None

    def holds(self, name):
        return any(row == name for row, _, _ in self.values)

    def verdict(self, about):
        """Whether signoff found a row met or missed, from the spec/table.md that it wrote beside values.csv."""
        path = self.folder / "spec" / "table.md"
        if self.verdicts is None:
            self.verdicts = read_verdicts(path)
        found = [status for row, status in self.verdicts if row == about]
        if len(found) != 1:
            raise TableError(f"{path}: {len(found)} lines for the row {about!r}")
        word = found[0].split()[0] if found[0] else ""
        if word not in ("met", "missed"):
            raise TableError(f"{path}: the row {about!r} is {found[0]!r}, neither met nor missed")
        return word

    def parameter_file(self, corner):
        for bench in MODEL_BENCHES:
            path = self.folder / "spec" / bench / corner / "parameters.json"
            if path.is_file():
                return path
        return None

    def made(self):
        return "signoff run" if (self.folder / "report.json").is_file() else "signoff sim"

    def written(self):
        written = datetime.datetime.fromtimestamp((self.folder / "spec" / "values.csv").stat().st_mtime,
                                                  datetime.timezone.utc)
        return written.strftime("%Y-%m-%d %H:%M UTC")

    def describe(self):
        core = "extracted from its layout" if self.core == "extraction" else "schematic"
        return [self.name, f"``{self.folder}``", self.made(), core, self.written()]


def read_values(path):
    """Rows of a values.csv as (row, where, value); a missing, empty or garbled file is an error."""
    if not path.is_file():
        raise TableError(f"{path} does not exist: not the folder of a signoff run")
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != HEADER:
        raise TableError(f"{path}: the header is not {','.join(HEADER)}")
    values = []
    for number, line in enumerate(table[1:], 2):
        if len(line) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(line)} columns")
        try:
            value = float(line[2])
        except ValueError:
            raise TableError(f"{path}:{number}: {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: {line[2]} is not finite")
        values.append((line[0], line[1], value))
    if not values:
        raise TableError(f"{path} holds no figure")
    return values


def read_verdicts(path):
    """(row, status) of each line of signoff's table.md; a missing or garbled table is an error."""
    if not path.is_file():
        raise TableError(f"{path} does not exist, and the README's table takes signoff's verdicts from it")
    lines = [cells_of_markdown(line) for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or lines[0] != VERDICTS:
        raise TableError(f"{path}: the header is not {' | '.join(VERDICTS)}")
    verdicts = []
    for number, cells in enumerate(lines[2:], 3):
        if len(cells) != len(VERDICTS):
            raise TableError(f"{path}:{number}: {len(cells)} columns")
        verdicts.append((cells[0], cells[-1]))
    return verdicts


def cells_of_markdown(line):
    cells = re.split(r"(?<!\\)\|", line.strip())[1:-1]
    return [cell.strip().replace("\\|", "|") for cell in cells]


def core_netlist(folder):
    """Whether the run simulated the core from its layout or its schematic, from the netlists signoff wrote."""
    if (folder / "core.spice").is_file():
        return "extraction"
    if (folder / "core.schematic.spice").is_file():
        return "schematic"
    raise TableError(f"{folder} holds no netlist of the core")


def read_limits(paths):
    """Every [[spec]] row of the configurations and their includes, by name."""
    limits = {}
    for path in paths:
        pending = [pathlib.Path(path)]
        while pending:
            path = pending.pop()
            if not path.is_file():
                raise TableError(f"{path} does not exist")
            config = tomllib.loads(path.read_text())
            included = config.get("include", [])
            pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
            for row in config.get("spec", []):
                limits[row["name"]] = row
    return limits


# figures

class Row:
    """A row of the specification at one corner, with its Cd points joined or its samples as a range."""

    def __init__(self, name, points=False, samples=False, stretch=None, source=None):
        self.name, self.points, self.samples, self.stretch, self.source = name, points, samples, stretch, source
        # mismatch rows are left out of runs made with --samples 0, so the line then says so
        self.optional = samples

    def value(self, run, corner, digits):
        found = run.row(self.name, corner)
        if not found:
            return None
        if self.samples:
            numbers = [value for _, value in found]
            return f"{min(numbers):.{digits}f} to {max(numbers):.{digits}f}"
        if self.points:
            by_detector = {}
            for conditions, value in found:
                match = re.fullmatch(r"cdet=(\S+)", conditions)
                if not match:
                    raise TableError(f"{run.name}: row {self.name} at {corner} {conditions!r} is not a Cd point")
                by_detector[float(match[1])] = value
            if len(by_detector) != len(DETECTORS) or not all(
                    any(math.isclose(cd, point, abs_tol=1e-15) for cd in by_detector) for point in DETECTORS):
                raise TableError(f"{run.name}: row {self.name} at {corner} lacks a Cd point")
            return " / ".join(f"{by_detector[cd]:.{digits}f}" for cd in sorted(by_detector))
        plain = [value for conditions, value in found if not conditions]
        if len(plain) != 1:
            raise TableError(f"{run.name}: row {self.name} at {corner} has {len(found)} values")
        return f"{plain[0]:.{digits}f}"

    def corners(self, limits):
        return limits[self.name].get("corners", CORNERS)

    def limit(self, limits):
        if self.name not in limits:
            raise TableError(f"no configuration holds the row {self.name}")
        row = limits[self.name]
        text = bound(row)
        if self.stretch:
            text += f" (stretch {bound(limits[self.stretch], short=True)})"
        if "corners" in row:
            text += " at " + ", ".join(row["corners"])
        return text


class Printed:
    """A figure that a bench prints beside its rows."""

    def __init__(self, benches, name, source=None):
        self.benches = (benches,) if isinstance(benches, str) else benches
        self.name, self.source = name, source
        self.optional = False

    def value(self, run, corner, digits):
        value = run.figure(self.benches, corner, self.name)
        return None if value is None else f"{value:.{digits}f}"

    def corners(self, limits):
        return CORNERS

    def limit(self, limits):
        return ""


def bound(row, short=False):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if short:
        return f"{low if high is None else high:g}"
    return f"at least {low:g}" if high is None else f"at most {high:g}"


RESULTS = [
    ("Gain retention at 270 pF", Row("gain_retention", stretch="gain_retention_stretch"), 4),
    ("Gain retention at 270 pF", Printed(MODEL_BENCHES, "model_retention", "model"), 4),
    ("Gain retention, no bootstrap", Printed(MODEL_BENCHES, "model_retention_no_bootstrap", "model"), 4),
    ("Retention, core configuration", Row("core_gain_retention"), 4),
    ("ENC at 270 pF (e- rms)", Row("enc", stretch="enc_stretch"), 0),
    ("ENC at 270 pF (e- rms)", Printed(MODEL_BENCHES, "model_enc_e", "model"), 0),
    ("ENC, no bootstrap (e- rms)", Printed(MODEL_BENCHES, "model_enc_no_bootstrap_e", "model"), 0),
    ("Model ENC against the transistors' (%)", Row("model_enc_agreement", source="model"), 1),
    ("CSA rise at 270 pF (ns)", Row("rise_time"), 1),
    ("CSA rise at 270 pF (ns)", Printed(MODEL_BENCHES, "model_rise_ns", "model"), 1),
    ("Ab at 270 pF and 160 kHz", Row("bootstrap_gain", source="model"), 3),
    ("CSA phase margin, Cd 0 / 330 pF (deg)", Row("csa_phase_margin", points=True), 1),
    ("Booster margin, Cd 0 / 330 pF (deg)", Row("booster_phase_margin", points=True), 1),
    ("Follower margin, Cd 0 / 330 pF (deg)", Row("follower_phase_margin", points=True), 1),
    ("Shaper loop phase margin (deg)", Row("shaper_phase_margin"), 1),
    ("Shaper INL, 10 to 400 fC (%)", Row("inl"), 2),
    ("INL with mismatch, 6 samples (%)", Row("inl_mismatch", samples=True), 2),
    ("Shaper peaking time (us)", Printed("noise", "peaking_us"), 2),
    ("Supply current (mA)", Row("supply_current"), 2),
    ("Start-up, peak after ramp over settled", Row("startup"), 4),
]

PARAMETERS = [
    ("Cf (pF)", ["cf_pf"], 2),
    ("Rf (MOhm)", ["rf_mohm"], 2),
    ("Cc (pF)", ["cc_pf"], 1),
    ("CSA open-loop gain at 160 kHz", ["csa_gain_160k"], 0),
    ("Follower gain, fg to bsout", ["follower_gain"], 3),
    ("Follower transconductance (mS)", ["follower_gm_ms"], 0),
    ("Follower noise at 160 kHz (nV/rtHz)", ["follower_noise_160k_nv"], 2),
    ("CSA series noise at 160 kHz (nV/rtHz)", ["csa_noise_160k_nv"], 2),
    ("Shaper zero, poles from its fit (us)", ["shaper_tau_zero_us", "shaper_tau_1_us", "shaper_tau_2_us"], 2),
]

README_ROWS = [
    ("Gain retention at 270 pF", "gain_retention", 4),
    ("ENC at 270 pF (e- rms)", "enc", 0),
    ("CSA rise time at 270 pF (ns)", "rise_time", 1),
    ("CSA phase margin (deg)", "csa_phase_margin", 1),
    ("Booster phase margin (deg)", "booster_phase_margin", 1),
    ("Follower phase margin (deg)", "follower_phase_margin", 1),
    ("Shaper phase margin (deg)", "shaper_phase_margin", 1),
    ("INL, 10 to 400 fC (%)", "inl", 2),
    ("Supply current (mA)", "supply_current", 2),
    ("Start-up, peak after ramp over settled", "startup", 4),
    ("ENC at 270 pF, stretch (e- rms)", "enc_stretch", 0),
    ("Gain retention at 270 pF, stretch", "gain_retention_stretch", 4),
    ("Gain retention, core configuration", "core_gain_retention", 4),
    ("Model ENC against the transistors' (%)", "model_enc_agreement", 1),
]
README_BEGIN = "<!-- results: written by make datasheet (doc/tables.py) -->"
README_END = "<!-- end of results -->"
SOURCES = {"extraction": "extracted core", "schematic": "schematic"}


# tables

def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text += [f"   * - {line[0]}".rstrip()] + [f"     - {cell}".rstrip() for cell in line[1:]]
    return text


def first(runs, pick):
    """The first run, in the order given, for which `pick` gives a value, and that value."""
    for run in runs:
        value = pick(run)
        if value is not None:
            return run, value
    return None, None


def source(figure, run):
    if figure.source == "model":
        return "model"
    return run.core


def results(runs, limits):
    lines = []
    for label, figure, digits in RESULTS:
        if figure.name == "core_gain_retention" and not any(run.row(figure.name, corner) for run in runs
                                                             for corner in CORNERS):
            continue
        cells, used, sources = [], [], []
        for corner in CORNERS:
            run, value = first(runs, lambda run: figure.value(run, corner, digits))
            if run is None:
                cells.append("not run" if corner in figure.corners(limits) else "")
                continue
            cells.append(value)
            used.append(run.name)
            sources.append(source(figure, run))
        if not used and not figure.optional:
            raise TableError(f"no run holds {label} ({figure.name})")
        lines.append([label, join(sources), figure.limit(limits), join(used) or "none", *cells])
    return list_table(["Figure", "Source", "Limit", "Run", *CORNERS], lines)


def join(words):
    return ", ".join(dict.fromkeys(words))


def model_parameters(runs):
    lines = []
    for label, names, digits in PARAMETERS:
        cells, used, sources = [], [], []
        for corner in CORNERS:
            run, values = first(runs, lambda run: all_figures(run, corner, names))
            if run is None:
                cells.append("not run")
                continue
            cells.append(", ".join(f"{value:.{digits}f}" for value in values))
            used.append(run.name)
            sources.append(run.core)
        if not used:
            raise TableError(f"no run holds the model parameter {label}")
        lines.append([label, join(sources), join(used), *cells])
    return list_table(["Parameter", "Source", "Run", *CORNERS], lines)


def all_figures(run, corner, names):
    values = [run.figure(MODEL_BENCHES, corner, name) for name in names]
    return None if None in values else values


def model_over_detector(runs, corner="tt"):
    run, path = first(runs, lambda run: run.parameter_file(corner))
    if run is None:
        raise TableError(f"no run holds the model's parameters at {corner}")
    try:
        table = list(model_rows(Channel(parameters.load(path))))
    except parameters.ParameterError as error:
        raise TableError(str(error)) from None
    half = len(table) // 2
    lines = []
    for with_boot, without in zip(table[:half], table[half:]):
        cd = with_boot[0]
        name = "1 nF" if cd >= 1000 else "0" if cd == 0 else f"{cd:g} pF"
        lines.append([name, *cells_of(with_boot), *cells_of(without)])
    header = ["Cd", "Retention", "Rise (ns)", "ENC (e-)", "Retention, no boot.", "Rise, no boot. (ns)",
              "ENC, no boot. (e-)"]
    return list_table(header, lines), run


def cells_of(line):
    _, _, retention, rise, enc = line
    return [f"{retention:.4f}", "no step" if math.isnan(rise) else f"{rise:.3g}", f"{enc:.0f}"]


def ports(runs, corners):
    levels = {}
    for node in ("in", "bsout", "out"):
        run, value = first(runs, lambda run: run.figure(("csa_loop",), "tt", f"dc_{node}"))
        if run is None:
            raise TableError(f"no run printed dc_{node} of csa_loop at tt")
        levels[node] = (value, run.name)
    run, supply = first(runs, lambda run: Row("supply_current").value(run, "tt", 2))
    if run is None:
        raise TableError("no run holds the supply current at tt")
    supplies = [corner["vdd"] for corner in corners]
    typical = next(corner["vdd"] for corner in corners if corner["name"] == "tt")
    lines = [
        ["``vdd``", "supply", f"{typical:g} V ({min(supplies):g} to {max(supplies):g} V)",
         f"{supply} mA at tt ({run.name})"],
        ["``vss``", "supply", "0 V", "also the substrate"],
        ["``iref``", "input", "set by the bias block", "10 uA into the pin from the board"],
        ["``in``", "input", f"{levels['in'][0]:.3f} V ({levels['in'][1]})",
         "CSA input, to the APD through the bond wire"],
        ["``bsout``", "output", f"{levels['bsout'][0]:.3f} V ({levels['bsout'][1]})",
         "follower output, to the far node through Cbs"],
        ["``out``", "output", f"{levels['out'][0]:.3f} V, baseline ({levels['out'][1]})",
         "positive pulses, 400 fC full scale, 2 pF load"],
        ["``lc_en``", "input", "0 V or vdd", "leakage compensator on when high; low, the default, leaves it off"],
        ["``lc_pol``", "input", "0 V or vdd",
         "low (the default): a sink takes the current of the signal's sign; high: a source takes the other sign"],
    ]
    return list_table(["Port", "Kind", "DC level at tt", "Note"], lines)


def worst(found, limit):
    """The (where, value) with the least margin: the smallest for a min row, the largest for a max row."""
    bars = [(sign, limit[key]) for sign, key in ((1, "min"), (-1, "max")) if key in limit]
    if not bars:
        raise TableError(f"the row {limit['name']} has no limit")
    return min(found, key=lambda pair: min(sign * (pair[1] - bar) for sign, bar in bars))


def place(where):
    """tt cdet=3.3e-10 as tt, Cd 330 pF."""
    corner, *conditions = where.split()
    words = [corner]
    for condition in conditions:
        match = re.fullmatch(r"cdet=(\S+)", condition)
        label = match and next((label for cd, label in DETECTORS.items()
                                if math.isclose(float(match[1]), cd, abs_tol=1e-15)), None)
        words.append(f"Cd {label}" if label else condition)
    return ", ".join(words)


def readme_results(runs, limits):
    """The README's table: each row's worst value over its corners, from the first run that holds the row."""
    lines = ["| Figure | Limit | Worst | Where | Status | Run | Source |", "|---" * 7 + "|"]
    used = {}
    for label, name, digits in README_ROWS:
        if name not in limits:
            raise TableError(f"no configuration holds the row {name}")
        limit = limits[name]
        run = next((run for run in runs if run.holds(name)), None)
        if run is None:
            raise TableError(f"no run holds {label} ({name}), which the README's table needs")

        # every corner of the row, and both Cd points where it has them
        figure = Row(name, points="at" in limit)
        for corner in figure.corners(limits):
            if figure.value(run, corner, digits) is None:
                raise TableError(f"{run.name}: row {name} lacks {corner}")

        where, value = worst([(where, value) for row, where, value in run.values if row == name], limit)
        text = bound(limit) + " (stretch)" * bool(limit.get("stretch"))
        if "corners" in limit:
            text += " at " + ", ".join(limit["corners"])
        source = SOURCES[run.core]
        if name == "model_enc_agreement":
            source = f"model and {source}"
        lines.append(f"| {label} | {text} | {value:.{digits}f} | {place(where)} | "
                     f"{run.verdict(limit.get('about') or name)} | {run.name} | {source} |")
        used[run.name] = run

    described = [f"{run.name} (`{run.folder}`, {run.made()}, values.csv written {run.written()})"
                 for run in used.values()]
    if len(described) == 1:
        return [*lines, "", f"The run is {described[0]}."]
    return [*lines, "", f"The runs are {', '.join(described[:-1])} and {described[-1]}."]


def replace_block(path, lines):
    """README text with the lines between the two marker lines replaced."""
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    text = path.read_text().splitlines()
    begins = [number for number, line in enumerate(text) if line.strip() == README_BEGIN]
    ends = [number for number, line in enumerate(text) if line.strip() == README_END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise TableError(f"{path} needs exactly one line {README_BEGIN} and one line {README_END} after it")
    return "\n".join([*text[:begins[0] + 1], *lines, *text[ends[0]:]]) + "\n"


def read_corners(paths):
    for path in paths:
        pending = [pathlib.Path(path)]
        while pending:
            config = tomllib.loads(pending.pop().read_text())
            if config.get("corner"):
                return config["corner"]
            included = config.get("include", [])
            pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
    raise TableError("no configuration holds the corners")


def write(out, name, runs, lines):
    banner = (f".. Generated by doc/tables.py (make datasheet) from the runs "
              f"{', '.join(f'{run.name}={run.folder}' for run in runs)}. Edits are overwritten.")
    (out / name).write_text("\n".join([banner, "", *lines, ""]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="append", required=True, metavar="NAME=FOLDER",
                        help="a signoff run's folder; a figure comes from the first run that holds it")
    parser.add_argument("--config", action="append", required=True, help="configuration whose rows the runs hold")
    parser.add_argument("--out", required=True, help="folder for the generated tables")
    parser.add_argument("--readme", help="README whose block between the results markers takes the results table")
    args = parser.parse_args(argv)
    try:
        runs = []
        for entry in args.run:
            name, _, folder = entry.partition("=")
            if not name or not folder:
                raise TableError(f"--run {entry}: give NAME=FOLDER")
            runs.append(Run(name, folder))
        limits = read_limits(args.config)
        if args.readme:
            readme = pathlib.Path(args.readme)
            readme_text = replace_block(readme, readme_results(runs, limits))
        tables = {
            "results.rst": results(runs, limits),
            "parameters.rst": model_parameters(runs),
            "ports.rst": ports(runs, read_corners(args.config)),
        }
        tables["model_cd.rst"], _ = model_over_detector(runs)
        tables["runs.rst"] = list_table(["Run", "Folder", "Made by", "Core", "values.csv written"],
                                        [run.describe() for run in runs])
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, lines in tables.items():
        write(out, name, runs, lines)
    print(f"tables: {', '.join(tables)} in {out}")
    if args.readme:
        readme.write_text(readme_text)
        print(f"tables: the results table in {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
