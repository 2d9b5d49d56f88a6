import math
import pathlib

import numpy as np
import pytest

from measure import enc

CASES = pathlib.Path(__file__).parent / "cases"
TAU = 1e-6
FEEDBACK = 2e-12
SHAPER_GAIN = 2.0


def crrc(frequency):
    """|H| of an ideal CR-RC with equal time constants and gain SHAPER_GAIN."""
    x = 2 * math.pi * frequency * TAU
    return SHAPER_GAIN * x / (1 + x**2)


def volts_per_electron():
    return enc.ELECTRON / FEEDBACK * SHAPER_GAIN / math.e


def write(path, frequency, density):
    np.savetxt(path, np.column_stack([frequency, density]))
    return path


FREQUENCY = np.logspace(0, 10, 1001)


def series_case(tmp_path, en, capacitance):
    density = en * capacitance / FEEDBACK * crrc(FREQUENCY)
    return write(tmp_path / "series.txt", FREQUENCY, density)


def parallel_case(tmp_path, current):
    density = current / (2 * math.pi * FREQUENCY * FEEDBACK) * crrc(FREQUENCY)
    return write(tmp_path / "parallel.txt", FREQUENCY, density)


def closed_form(en=0.0, capacitance=0.0, current=0.0):
    """ENC of CR-RC: (e/sqrt 8) * sqrt(en^2 C^2 / tau + in^2 tau) / q."""
    return math.e / math.sqrt(8) * math.sqrt(en**2 * capacitance**2 / TAU + current**2 * TAU) / enc.ELECTRON


def integrate(path):
    return enc.enc_electrons(*enc.read_spectrum(path), volts_per_electron())


def test_white_series_matches_closed_form(tmp_path):
    path = series_case(tmp_path, 1e-9, 270e-12)
    assert integrate(path) == pytest.approx(closed_form(en=1e-9, capacitance=270e-12), rel=0.01)
    assert integrate(path) == pytest.approx(1620, rel=0.01)


def test_white_parallel_matches_closed_form(tmp_path):
    path = parallel_case(tmp_path, 1e-13)
    assert integrate(path) == pytest.approx(closed_form(current=1e-13), rel=0.01)


def test_series_and_parallel_are_not_swapped(tmp_path):
    # Equal closed-form ENC for both would hide a swap, so the two terms are made unequal on purpose.
    series = integrate(series_case(tmp_path, 1e-9, 270e-12))
    parallel = integrate(parallel_case(tmp_path, 1e-13))
    assert series / parallel == pytest.approx(closed_form(en=1e-9, capacitance=270e-12) / closed_form(current=1e-13), rel=0.02)
    assert abs(series / parallel - 1) > 0.5


def test_series_and_parallel_add_in_quadrature(tmp_path):
    density_series = 1e-9 * 270e-12 / FEEDBACK * crrc(FREQUENCY)
    density_parallel = 1e-13 / (2 * math.pi * FREQUENCY * FEEDBACK) * crrc(FREQUENCY)
    path = write(tmp_path / "both.txt", FREQUENCY, np.hypot(density_series, density_parallel))
    assert integrate(path) == pytest.approx(closed_form(1e-9, 270e-12, 1e-13), rel=0.01)


def shaper_pulse(tmp_path, charge=1e-13, start=1e-6):
    """The ideal channel's answer to a test charge: a CR-RC pulse of height Q/Cf * gain / e at tau."""
    time = np.linspace(0, 5e-6, 5001)
    x = np.clip(time - start, 0, None) / TAU
    value = 0.5 + charge / FEEDBACK * SHAPER_GAIN / math.e * x * np.exp(1 - x)
    return write(tmp_path / "pulse.txt", time, value)


def test_gain_from_pulse(tmp_path):
    from measure.waveform import read
    volts, peaking = enc.volts_per_electron(*read(shaper_pulse(tmp_path)), 1e-13, 1e-6)
    assert volts == pytest.approx(volts_per_electron(), rel=1e-3)
    assert peaking == pytest.approx(TAU, rel=0.01)


def run(path, waveform, charge="1e-13"):
    return enc.main([str(path), str(waveform), "--charge", charge, "--start", "1e-6"])


def test_command_prints_enc(tmp_path, capsys):
    assert run(series_case(tmp_path, 1e-9, 270e-12), shaper_pulse(tmp_path)) == 0
    out = capsys.readouterr().out
    assert float(out.split("enc_e = ")[1].split()[0]) == pytest.approx(1620, rel=0.01)
    assert float(out.split("peaking_us = ")[1].split()[0]) == pytest.approx(1.0, rel=0.01)


def test_wrong_charge_scales_enc(tmp_path, capsys):
    # Telling the integrator half the real test charge must double the ENC, never pass unnoticed.
    assert run(series_case(tmp_path, 1e-9, 270e-12), shaper_pulse(tmp_path), "0.5e-13") == 0
    out = capsys.readouterr().out
    assert float(out.split("enc_e = ")[1].split()[0]) == pytest.approx(810, rel=0.01)


@pytest.mark.parametrize("name", ["missing_spectrum.txt", "garbled_spectrum.txt", "short_spectrum.txt"])
def test_bad_spectrum_fails(tmp_path, name, capsys):
    assert run(CASES / name, shaper_pulse(tmp_path)) == 1
    assert "enc:" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["missing_pulse.txt", "garbled_spectrum.txt"])
def test_bad_pulse_fails(tmp_path, name, capsys):
    assert run(series_case(tmp_path, 1e-9, 270e-12), CASES / name) == 1
    assert "enc:" in capsys.readouterr().err


def test_inverted_pulse_fails(tmp_path, capsys):
    time = np.linspace(0, 5e-6, 5001)
    value = 0.5 - 1e-3 * np.clip(time - 1e-6, 0, None) / 1e-6 * np.exp(-np.clip(time - 1e-6, 0, None) / 1e-6)
    assert run(series_case(tmp_path, 1e-9, 270e-12), write(tmp_path / "neg.txt", time, value)) == 1
    assert "no positive pulse" in capsys.readouterr().err


def test_falling_frequency_fails(tmp_path):
    path = write(tmp_path / "reversed.txt", FREQUENCY[::-1], np.ones_like(FREQUENCY) * 1e-7)
    with pytest.raises(enc.EncError):
        enc.read_spectrum(path)
