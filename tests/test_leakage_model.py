import json
import math

import numpy as np
import pytest

from model import decks, leakage, parameters
from model.channel import Channel
from test_model import CRRC, ELECTRON, build

NOISE_GRID = np.logspace(1, 8, 141)
GAIN_GRID = np.logspace(-1, 8, 181)


def compensator(noise=lambda current: 0.0, gain=lambda current, s: 1e-30 + 0 * s):
    """A compensator entry with a flat noise density and a given transconductance at each current."""
    currents = list(parameters.LEAKAGE_CASES.values())
    s = 2j * math.pi * GAIN_GRID
    return {
        "current": currents,
        "returned": currents,
        "park_current": 8e-9,
        "sink_current": [current + 8e-9 for current in currents],
        "sink_gate": [0.5] * len(currents),
        "csa_out_error": [-7e-3] * len(currents),
        "frequency": NOISE_GRID.tolist(),
        "noise": [[noise(current)] * len(NOISE_GRID) for current in currents],
        "gain": [parameters.table(GAIN_GRID, np.broadcast_to(gain(current, s), s.shape).astype(complex))
                 for current in currents],
    }


def shot(current):
    return math.sqrt(2 * ELECTRON * current)


def test_shot_noise_raises_enc_by_the_crrc_amount():
    en, tau = 1e-9, 1e-6
    values = build(tau=tau, noise={"csa_series": en}) | {"leakage": compensator(noise=shot)}
    off = Channel(values).enc(0.0, False)[0]
    for current in (50e-9, 200e-9, 1e-6):
        expected = CRRC * shot(current) * math.sqrt(tau) / ELECTRON
        raised = math.sqrt(Channel(values, current).enc(0.0, False)[0] ** 2 - off ** 2)
        assert raised == pytest.approx(expected, rel=0.03)


def test_noise_power_is_linear_in_current_between_runs():
    values = build() | {"leakage": compensator(noise=shot)}
    f = np.array([1e5])
    for current in (10e-9, 30e-9, 700e-9):
        assert Channel(values, current).compensator_noise(f)[0] == pytest.approx(shot(current), rel=1e-9)


def test_dark_shot_noise_adds_to_the_compensator():
    values = build() | {"leakage": compensator(noise=shot)}
    f = np.array([1e5])
    assert Channel(values, 1e-6, True).compensator_noise(f)[0] == pytest.approx(math.sqrt(2) * shot(1e-6))


def test_loop_crossover_of_an_integrator_on_rf():
    # G = k / s on Rf gives a loop gain of k Rf / w, so it crosses 1 at k Rf / 2 pi
    k, rf = 1e-4, 1e6
    values = build(gain=1e6, rf=rf) | {"leakage": compensator(gain=lambda current, s: k / s)}
    assert Channel(values, 0.0).compensator_crossover(0.0, False) == pytest.approx(k * rf / (2 * math.pi), rel=0.03)


def test_compensator_off_leaves_the_model_unchanged():
    values = build(noise={"csa_series": 1e-9, "input_current": 100e-15})
    with_runs = values | {"leakage": compensator(noise=shot, gain=lambda current, s: 1e-4 / s)}
    assert Channel(with_runs).enc(270e-12, True)[0] == Channel(values).enc(270e-12, True)[0]


def test_current_outside_the_runs_fails():
    values = build() | {"leakage": compensator()}
    with pytest.raises(ValueError, match="outside"):
        Channel(values, 2e-6)
    with pytest.raises(ValueError, match="no compensator"):
        Channel(build(), 1e-6)


def write_runs(folder, returned=None):
    for case, current in parameters.LEAKAGE_CASES.items():
        value = current if returned is None else returned
        (folder / f"model_leakage_dc_{case}.txt").write_text(
            f"returned = {value:.10e}\nsink = {current + 8e-9:.10e}\nsinkgate = 5e-01\nerror = -7e-03\n")
        np.savetxt(folder / f"model_leakage_noise_{case}.txt",
                   np.column_stack([NOISE_GRID, np.full_like(NOISE_GRID, shot(current + 8e-9))]))
        gain = 1e-4 / (2j * math.pi * GAIN_GRID)
        np.savetxt(folder / f"model_leakage_gain_{case}.txt",
                   np.column_stack([GAIN_GRID, gain.real, gain.imag]))


def test_extract_reads_the_runs(tmp_path):
    write_runs(tmp_path)
    entry = parameters.extract_leakage(tmp_path)
    assert entry["park_current"] == pytest.approx(8e-9)
    parameters.check(build() | {"leakage": entry})


def test_missing_block_file_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "model_leakage_noise_200n.txt").unlink()
    with pytest.raises(parameters.ParameterError, match="does not exist"):
        parameters.extract_leakage(tmp_path)


@pytest.mark.parametrize("name", ["model_leakage_noise_50n.txt", "model_leakage_gain_1u.txt",
                                  "model_leakage_dc_0.txt"])
def test_garbled_block_file_fails(tmp_path, name):
    write_runs(tmp_path)
    (tmp_path / name).write_text("frequency density\n1e3 = nothing\n")
    with pytest.raises(parameters.ParameterError):
        parameters.extract_leakage(tmp_path)


def test_current_not_reached_fails(tmp_path):
    write_runs(tmp_path, returned=0.0)
    with pytest.raises(parameters.ParameterError, match="returns"):
        parameters.extract_leakage(tmp_path)


@pytest.mark.parametrize("garble", ["missing", "negative", "ragged"])
def test_garbled_compensator_entry_fails(tmp_path, garble):
    entry = compensator(noise=shot)
    if garble == "missing":
        del entry["gain"]
    elif garble == "negative":
        entry["noise"][2][5] = -1e-15
    else:
        entry["gain"][1]["imag"].pop()
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(build() | {"leakage": entry}))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


def test_deck_parameters_follow_the_deck_own(tmp_path):
    deck = decks.assemble(decks.ROOT / "benches" / "model_leakage.spice", ["bias", "leakage"], "head.spice",
                          "cells.spice", {"vin": 0.8123})
    lines = deck.splitlines()
    assert lines.index(".param vin=0.8123") > lines.index(".param vin=0.8 iheld=0")
    assert lines[-2:] == [".param vin=0.8123", ".end"]


def test_table_over_corners(tmp_path):
    values = build(noise={"csa_series": 1e-9}) | {"leakage": compensator(noise=shot)}
    for corner in ("tt", "slow_cold"):
        folder = tmp_path / "spec" / leakage.BENCH / corner
        folder.mkdir(parents=True)
        parameters.save(values, folder / "parameters.json")
    out = tmp_path / "table.md"
    assert leakage.main([str(tmp_path), "--corners", "tt,slow_cold", "--out", str(out)]) == 0
    rows = [line for line in out.read_text().splitlines() if line.startswith("| tt |")]
    enc = [float(cell) for cell in rows[0].split("|")[2:-1]]
    assert enc == sorted(enc) and enc[-1] > enc[1]


def test_table_with_a_missing_corner_fails(tmp_path):
    assert leakage.main([str(tmp_path), "--corners", "tt", "--out", str(tmp_path / "table.md")]) == 1
    assert "Failed corners" in (tmp_path / "table.md").read_text()
