import pathlib

import pytest

from measure import leakage

CASES = pathlib.Path(__file__).parent / "cases" / "leakage"


def settle(tmp_path, settle_lines=None, enable_lines=None, corners="tt,slow_cold"):
    logs = []
    for name, lines in (("settle.log", settle_lines), ("enable.log", enable_lines)):
        text = (CASES / name).read_text()
        if lines is not None:
            text = "\n".join(lines(text.splitlines())) + "\n"
        (tmp_path / name).write_text(text)
        logs.append(str(tmp_path / name))
    return leakage.main(["settle", *logs, "--corners", corners, "--out", str(tmp_path / "table.md")])


def train(tmp_path, lines=None):
    text = (CASES / "train.log").read_text()
    if lines is not None:
        text = "\n".join(lines(text.splitlines())) + "\n"
    (tmp_path / "train.log").write_text(text)
    return leakage.main(["train", str(tmp_path / "train.log"), "--corners", "tt,slow_cold",
                         "--out", str(tmp_path / "table.md")])


def section(tmp_path, title):
    lines = (tmp_path / "table.md").read_text().split(f"## {title}\n", 1)[1].split("\n## ", 1)[0].splitlines()
    rows = [[cell.strip() for cell in line.split("|")[1:-1]] for line in lines if line.startswith("| ")]
    header = rows[0]
    return [dict(zip(header, row)) for row in rows[2:]]


def row(rows, **match):
    return next(entry for entry in rows if all(entry[key] == value for key, value in match.items()))


def test_settling_figures(tmp_path):
    assert settle(tmp_path) == 0
    times = section(tmp_path, "Settling time")
    assert row(times, Corner="tt")["lc_en rising, 1 uA"] == "4.94"
    assert row(times, Corner="tt")["lc_en rising, 0 A"] == "not within 30.0 (-10.8 mV at end)"
    assert row(times, Corner="slow_cold")["1 uA to 1.5 uA"] == "not within 1.9 (-6.0 mV at end)"
    assert row(section(tmp_path, "Largest error after each change"), Corner="tt")["-20 nA to 1 uA"] == "650.0 (from -120.0)"


def test_tail_and_power_up_are_computed_from_the_peaks(tmp_path):
    assert settle(tmp_path) == 0
    tt = row(section(tmp_path, "Power-up peak and pulse tail"), Corner="tt")
    assert tt["Tail (%)"] == "-2.00"
    assert tt["Change (%)"] == "-1.41"
    assert row(section(tmp_path, "Power-up peak and pulse tail"), Corner="slow_cold")["Tail (%)"] == "+2.50"


def test_train_figures(tmp_path):
    assert train(tmp_path) == 0
    trains = section(tmp_path, "Pulse trains")
    low = row(trains, Corner="tt", Case="lc_en low, 100 kHz")
    assert low["Last against first (%)"] == "-10.00"
    assert low["Baseline shift (mV)"] == "-25.00"
    assert low["Mean current (nA)"] == "40.0"
    assert low["Shift per current (mV/nA)"] == "-0.625"


@pytest.mark.parametrize("order", [lambda lines: lines, lambda lines: lines[::-1],
                                   lambda lines: lines[1::2] + lines[::2]])
def test_worst_whatever_the_order(tmp_path, order):
    assert settle(tmp_path, order, order) == 0
    worst = row(section(tmp_path, "Settling time"), Corner="Worst")
    assert worst["lc_en rising, 0 A"] == "not within 30.0 (-10.8 mV at end) (tt)"
    assert worst["lc_pol rising, 0 A"] == "9.00 (slow_cold)"
    assert worst["1.5 uA to 1 uA"] == "2.50 (slow_cold)"
    peaks = row(section(tmp_path, "Largest error after each change"), Corner="Worst")
    assert peaks["lc_pol rising, 0 A"] == "-55.0 (from +1.2) (slow_cold)"
    assert peaks["1 uA to 1.5 uA"] == "795.0 (from -3.1) (slow_cold)"

    assert train(tmp_path, order) == 0
    worst = row(section(tmp_path, "Worst over the corners"), Case="lc_en low, 100 kHz")
    assert worst == {"Case": "lc_en low, 100 kHz", "Last against first (%)": "-15.00 (slow_cold)",
                     "Baseline shift (mV)": "-30.00 (slow_cold)"}


def test_failed_runs_print_as_failures(tmp_path):
    assert settle(tmp_path) == 0
    slow_cold = row(section(tmp_path, "Settling time"), Corner="slow_cold")
    assert slow_cold["1 uA to -20 nA"] == slow_cold["-20 nA to 1 uA"] == "failed"
    assert row(section(tmp_path, "Settling time"), Corner="Worst")["1 uA to -20 nA"] == "failed at slow_cold"
    assert "Timestep too small" in row(section(tmp_path, "Failed runs"), Corner="slow_cold")["Message"]

    assert train(tmp_path) == 0
    failed = row(section(tmp_path, "Pulse trains"), Corner="slow_cold", Case="lc_en high, 100 kHz")
    assert set(failed.values()) == {"slow_cold", "lc_en high, 100 kHz", "failed"}


def drop(bench):
    return lambda lines: [line for line in lines if not line.startswith(bench)]


def garble(bench, old, new):
    return lambda lines: [line.replace(old, new) if line.startswith(bench) else line for line in lines]


@pytest.mark.parametrize("settle_lines, enable_lines, corners", [
    (drop("leakage_tail tt"), None, "tt,slow_cold"),
    (None, drop("leakage_enable tt idc=1u"), "tt,slow_cold"),
    (None, garble("leakage_enable tt idc=1u", "idc=1u", "idc=1x"), "tt,slow_cold"),
    (None, garble("leakage_enable tt idc=1u", "settle_ms", "settled_ms"), "tt,slow_cold"),
    (garble("leakage_powerup tt", ": ", " "), None, "tt,slow_cold"),
    (lambda lines: lines + lines[:1], None, "tt,slow_cold"),
    (drop("Not a sign-off"), drop("Not a sign-off"), "tt,slow_cold"),
    (None, None, "tt,fast_hot"),
])
def test_missing_or_garbled_input_fails(tmp_path, capsys, settle_lines, enable_lines, corners):
    assert settle(tmp_path, settle_lines, enable_lines, corners) == 1
    assert "leakage:" in capsys.readouterr().err
    assert not (tmp_path / "table.md").exists()


def test_train_at_another_rate_fails(tmp_path, capsys):
    assert train(tmp_path, garble("leakage_train tt lcen=1 rate=10k", "rate_khz=10,", "rate_khz=20,")) == 1
    assert "20 kHz" in capsys.readouterr().err


def test_missing_log_fails(tmp_path, capsys):
    assert leakage.main(["train", str(tmp_path / "none.log"), "--corners", "tt", "--out",
                         str(tmp_path / "table.md")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_command_line_exit_status(tmp_path):
    import subprocess
    import sys

    result = subprocess.run([sys.executable, "-m", "measure.leakage", "train", str(tmp_path / "none.log"),
                             "--corners", "tt", "--out", str(tmp_path / "table.md")],
                            cwd=pathlib.Path(__file__).parent.parent, capture_output=True, text=True)
    assert result.returncode == 1
