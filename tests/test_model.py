import json
import math

import numpy as np
import pytest

from model import channel, decks, parameters
from model.channel import Channel

ELECTRON = 1.602176634e-19
CRRC = math.e / math.sqrt(8)            # ENC factor of CR-RC for white noise, equal time constants
GRID = np.logspace(0, 10, 201)
FG_NOISE = 30e-15                       # A/rtHz into fg and bsout, of similar weight at the output
BS_NOISE = 200e-12
NOISE_GRID = np.logspace(1, 8, 141)


def response(values):
    values = np.broadcast_to(np.asarray(values, complex), GRID.shape)
    return {"frequency": GRID.tolist(), "real": values.real.tolist(), "imag": values.imag.tolist()}


def build(gain=1e6, cin=100e-12, cf=1e-12, rf=1e9, cc=1e-18, gm=0.1, cg=1e-12, tau=1e-6, noise=None):
    """Parameters of a textbook channel: flat open-loop gain, ideal follower, CR-RC with exact cancellation."""
    s = 2j * math.pi * GRID
    densities = {"csa_series": 0.0, "shaper_series": 0.0, "input_current": 0.0, "fg_current": 0.0,
                 "fg_path_current": 0.0, "follower_current": 0.0, "follower_cross_real": 0.0, "follower_cross_imag": 0.0} | (noise or {})
    shaper = {"gain": 1.0, "tau_zero": rf * cf, "tau_1": tau, "tau_2": tau, "tau_ota": 1e-11}
    return {
        "version": parameters.VERSION,
        "csa": {"gain": response(gain), "input_admittance": response(s * cin), "feedback_capacitance": cf,
                "feedback_resistance": rf},
        "coupling_capacitance": cc,
        "follower": {"y_gg": response(1e-9 + s * (cg + 2e-12)), "y_gb": response(-s * cg), "y_bg": response(-gm - s * cg),
                     "y_bb": response(gm + s * cg)},
        "shaper": shaper | {"response": response(parameters.shaper_response(s, **shaper))},
        "noise": {"frequency": NOISE_GRID.tolist()}
        | {name: [value] * len(NOISE_GRID) for name, value in densities.items()},
    }


def csa_transfer(model, frequency, cd, bootstrap):
    return model.signal(np.array([frequency]), cd, bootstrap)[0][0]


def test_ideal_csa_keeps_its_gain_at_any_detector():
    model = Channel(build(gain=1e9))
    for cd in (30e-12, 270e-12, 1e-9):
        assert model.retention(cd, False) == pytest.approx(1, abs=1e-4)


def test_ideal_csa_with_bootstrap_loses_only_the_board_coupling_share():
    # the charge returns through the far node, which reaches the follower only through the board's capacitor
    model = Channel(build(gain=1e9))
    for cd in (30e-12, 270e-12, 1e-9):
        expected = channel.BOARD_C / (channel.BOARD_C + cd)
        assert model.retention(cd, True) == pytest.approx(expected, abs=1e-3)


def test_finite_gain_loses_input_over_gain_times_cf():
    gain, cin, cf = 1000, 100e-12, 2e-12
    model = Channel(build(gain=gain, cin=cin, cf=cf))
    frequency = 1e5
    kept = abs(csa_transfer(model, frequency, 0.0, False)) * 2 * math.pi * frequency * cf
    total = cin + channel.PAD + cf
    assert kept == pytest.approx(1 / (1 + total / (gain * cf)), rel=3e-3)
    assert kept < 0.96


def test_no_bootstrap_is_the_plain_csa_with_cd_at_its_input():
    gain, cin, cf, cd = 3000, 10e-12, 2e-12, 270e-12
    model = Channel(build(gain=gain, cin=cin, cf=cf))
    frequency = 1e5
    kept = abs(csa_transfer(model, frequency, cd, False)) * 2 * math.pi * frequency * cf
    total = cin + channel.PAD + cd + cf
    assert kept == pytest.approx(1 / (1 + total / (gain * cf)), rel=3e-3)


@pytest.mark.parametrize("gain, cd", [(1000, 270e-12), (1000, 1e-9), (300, 270e-12)])
def test_no_bootstrap_retention_is_the_charge_shared_with_cd(gain, cd):
    # the charge splits between (1 + A) Cf and everything else on in, Cd included
    cin, cf = 10e-12, 2e-12
    model = Channel(build(gain=gain, cin=cin, cf=cf))
    held = cin + channel.PAD + (1 + gain) * cf
    assert model.retention(cd, False) == pytest.approx(held / (held + cd), abs=2e-4)


def test_bootstrap_takes_cd_off_the_input():
    model = Channel(build(gain=3000, cin=10e-12, cf=2e-12, cc=45e-12, gm=0.3))
    assert model.bootstrap_gain(270e-12, 160e3) > 0.9
    assert model.retention(270e-12, True) > model.retention(270e-12, False)


def test_white_series_noise_against_closed_form():
    en, cin, cf, tau = 1e-9, 100e-12, 1e-12, 1e-6
    model = Channel(build(cin=cin, cf=cf, tau=tau, noise={"csa_series": en}))
    total = cin + channel.PAD + cf
    expected = CRRC * en * total / (ELECTRON * math.sqrt(tau))
    assert model.enc(0.0, False)[0] == pytest.approx(expected, rel=0.03)


def test_white_parallel_noise_against_closed_form():
    current, tau = 100e-15, 1e-6
    model = Channel(build(tau=tau, noise={"input_current": current}))
    expected = CRRC * current * math.sqrt(tau) / ELECTRON
    assert model.enc(0.0, False)[0] == pytest.approx(expected, rel=0.03)


def test_series_noise_grows_with_the_detector_and_the_bootstrap_removes_it():
    model = Channel(build(gain=1e5, cf=2e-12, cc=45e-12, gm=0.3, noise={"csa_series": 1e-9}))
    assert model.enc(270e-12, False)[0] > 2 * model.enc(30e-12, False)[0]
    assert model.enc(270e-12, True)[0] < 0.5 * model.enc(270e-12, False)[0]


def test_shaper_is_its_measured_response():
    values = build()
    doubled = build()
    doubled["shaper"]["response"] = response(2 * np.asarray(values["shaper"]["response"]["real"])
                                             + 2j * np.asarray(values["shaper"]["response"]["imag"]))
    peak = Channel(values).peak(270e-12, True)[0]
    assert peak > 0
    assert Channel(doubled).peak(270e-12, True)[0] == pytest.approx(2 * peak, rel=1e-6)


def follower_noise_enc(fg=0.0, bs=0.0, cross=0j):
    noise = {"fg_current": fg, "follower_current": bs, "follower_cross_real": cross.real,
             "follower_cross_imag": cross.imag}
    return Channel(build(gain=1e5, cf=2e-12, cc=45e-12, gm=0.3, noise=noise)).enc(270e-12, True)[0]


def test_follower_noise_adds_with_its_correlation():
    fg, bs = FG_NOISE, BS_NOISE
    apart = follower_noise_enc(fg, bs)
    assert apart == pytest.approx(math.hypot(follower_noise_enc(fg=fg), follower_noise_enc(bs=bs)), rel=1e-6)
    # fully correlated with either sign: the powers average to the uncorrelated sum
    for phase in (1, 1j):
        plus, minus = follower_noise_enc(fg, bs, phase * fg * bs), follower_noise_enc(fg, bs, -phase * fg * bs)
        assert plus ** 2 + minus ** 2 == pytest.approx(2 * apart ** 2, rel=1e-6)
    # the two paths reach the output in quadrature
    assert plus > 1.2 * apart > 1.4 * minus


def test_cross_spectrum_from_the_sums():
    frequency = np.logspace(1, 8, 30)
    fg = 3e-14 * (1 + 0.5j)
    bs = 2e-12 * np.sqrt(frequency) * np.exp(1j * np.log(frequency))
    omega = 2 * math.pi * frequency
    real, imag = parameters.cross_spectrum(frequency, np.abs(fg) * np.ones_like(frequency), np.abs(bs),
                                           np.abs(fg - bs), np.abs(fg - bs / (1j * omega)))
    expected = fg * np.conj(bs)
    assert real == pytest.approx(expected.real, rel=1e-6, abs=1e-34)
    assert imag == pytest.approx(expected.imag, rel=1e-6, abs=1e-34)


def test_shaper_fit_finds_its_time_constants():
    truth = {"gain": 0.9, "tau_zero": 3.5e-6, "tau_1": 0.9e-6, "tau_2": 0.8e-6, "tau_ota": 30e-9}
    shaper = parameters.shaper_response(2j * math.pi * GRID, **truth)
    fitted, worst = parameters.fit_shaper(GRID, shaper)
    assert worst < 1e-3
    assert fitted["tau_zero"] == pytest.approx(3.5e-6, rel=1e-3)
    assert sorted([fitted["tau_1"], fitted["tau_2"]]) == pytest.approx([0.8e-6, 0.9e-6], rel=1e-3)


def test_saved_parameters_load(tmp_path):
    path = tmp_path / "parameters.json"
    parameters.save(build(), path)
    assert parameters.load(path)["csa"]["feedback_capacitance"] == 1e-12


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError, match="does not exist"):
        parameters.load(tmp_path / "none.json")


@pytest.mark.parametrize("garble", ["text", "missing", "negative", "ragged", "nan"])
def test_garbled_parameter_file_fails(tmp_path, garble):
    path = tmp_path / "parameters.json"
    values = build()
    if garble == "text":
        path.write_text("csa = 1\n")
    else:
        if garble == "missing":
            del values["follower"]["y_bb"]
        elif garble == "negative":
            values["csa"]["feedback_capacitance"] = -1e-12
        elif garble == "ragged":
            values["csa"]["gain"]["real"].pop()
        else:
            values["noise"]["fg_current"][3] = float("nan")
        path.write_text(json.dumps(values))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


def test_extract_without_runs_fails(tmp_path):
    with pytest.raises(parameters.ParameterError, match="does not exist"):
        parameters.extract(tmp_path)


def test_garbled_run_fails(tmp_path):
    (tmp_path / "model_drive_in.txt").write_text("1 2 3\nnot numbers\n")
    with pytest.raises(parameters.ParameterError):
        parameters.extract(tmp_path)


def test_assembled_deck_drops_the_blocks_and_keeps_the_rest(tmp_path):
    deck = decks.assemble(decks.ROOT / "benches" / "noise.spice", ["core", "csa", "booster", "follower", "bias",
                                                                   "ota", "shaper"], "head.spice", "cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("noise:")
    assert lines[1:3] == [".include head.spice", ".include cells.spice"]
    assert ".subckt channel vdd vss iref in bsout out lc_en lc_pol" in lines
    assert ".subckt detector in bsout near far cdet=270p" in lines
    assert not any(line.lower().startswith(".subckt core") for line in lines)


def test_deck_with_missing_include_fails(tmp_path):
    deck = tmp_path / "bench.spice"
    deck.write_text("bench: title\n.include nowhere.spice\n.end\n")
    with pytest.raises(decks.DeckError, match="does not exist"):
        decks.assemble(deck, [], "head.spice", "cells.spice")
