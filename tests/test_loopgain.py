import math

import numpy as np
import pytest

from measure import loopgain

FREQUENCY = np.logspace(2, 10, 801)


def two_pole(a0, pole1, pole2):
    s = 2j * math.pi * FREQUENCY
    return a0 / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def probe_runs(a, source_impedance, load_impedance):
    """The two Tian runs of a loop whose block A (gain -a, output impedance Za) drives block B's input (Zb)."""
    # voltage injection: v(y) = v(x) + 1, i(vprobe) = -v(y)/Zb
    vy = 1 / (1 + a + source_impedance / load_impedance)
    vx = vy - 1
    voltage_run = (FREQUENCY, vx, vy, -vy / load_impedance)
    # current injection of 1 into x: v(x) = v(y) = v
    v = 1 / (1 / load_impedance + (1 + a) / source_impedance)
    current_run = (FREQUENCY, v, v, -v / load_impedance)
    return voltage_run, current_run


def margin_of(a, source_impedance, load_impedance):
    return loopgain.phase_margin(*loopgain.loop_gain(*probe_runs(a, source_impedance, load_impedance)))


def test_return_ratio_with_loading():
    a = two_pole(1000, 1e4, 1e9)
    za = 5e3 * np.ones_like(FREQUENCY)
    zb = 15e3 * np.ones_like(FREQUENCY)
    frequency, gain = loopgain.loop_gain(*probe_runs(a, za, zb))
    assert np.allclose(gain, a * zb / (za + zb))


def test_known_phase_margin():
    # T = 750 / ((1 + s/p1)(1 + s/p2)); with p2 at the crossover of the first pole alone, PM is about 52 deg.
    a = two_pole(1000, 1e4, 7.5e6)
    crossover, margin = margin_of(a, 5e3 * np.ones_like(FREQUENCY), 15e3 * np.ones_like(FREQUENCY))
    omega = np.logspace(5, 8, 200001)
    exact = 750 / np.abs((1 + 1j * omega / 1e4) * (1 + 1j * omega / 7.5e6))
    f_c = omega[np.argmin(np.abs(exact - 1))]
    expected = 180 - math.degrees(math.atan(f_c / 1e4) + math.atan(f_c / 7.5e6))
    assert crossover == pytest.approx(f_c, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 45 < margin < 60


def test_margin_falls_with_a_lower_second_pole():
    good = margin_of(two_pole(1000, 1e4, 3e7), 1e3, 1e6)[1]
    poor = margin_of(two_pole(1000, 1e4, 2e6), 1e3, 1e6)[1]
    assert good > 70 and poor < 35


def test_swapped_probe_sides_are_not_a_pass():
    # Reading x and y the wrong way round gives a different loop, never the same margin.
    voltage_run, current_run = probe_runs(two_pole(1000, 1e4, 7.5e6), 5e3, 15e3)
    f, vx, vy, i = voltage_run
    swapped = (f, vy, vx, i)
    right = loopgain.phase_margin(*loopgain.loop_gain(voltage_run, current_run))[1]
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(*loopgain.loop_gain(swapped, current_run))
    assert right > 45


def write_run(path, run):
    frequency, vx, vy, current = run
    columns = []
    for value in (vx, vy, current):
        columns += [frequency, value.real, value.imag]
    np.savetxt(path, np.column_stack(columns))


def test_command_prints_margin(tmp_path, capsys):
    voltage_run, current_run = probe_runs(two_pole(1000, 1e4, 7.5e6), 5e3, 15e3)
    write_run(tmp_path / "csa_v.txt", voltage_run)
    write_run(tmp_path / "csa_i.txt", current_run)
    assert loopgain.main(["pm_deg=csa", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert float(out.split("pm_deg = ")[1].split()[0]) == pytest.approx(51.9, abs=1)


def test_missing_run_fails(tmp_path, capsys):
    assert loopgain.main(["pm_deg=csa", "--dir", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_garbled_run_fails(tmp_path, capsys):
    (tmp_path / "csa_v.txt").write_text("1 2 3\nfour five six\n")
    (tmp_path / "csa_i.txt").write_text("1 2 3\n")
    assert loopgain.main(["pm_deg=csa", "--dir", str(tmp_path)]) == 1
    assert "loopgain:" in capsys.readouterr().err


def test_gain_at_a_frequency():
    # 750 with a pole at 10 kHz: 750/sqrt(1 + 20^2) at 200 kHz, 31.5 dB, and 57.5 dB at 100 Hz.
    frequency, gain = loopgain.loop_gain(*probe_runs(two_pole(1000, 1e4, 1e9), 5e3, 15e3))
    assert loopgain.gain_at(frequency, gain, 2e5) == pytest.approx(20 * math.log10(750 / math.sqrt(401)), abs=0.05)
    assert loopgain.gain_at(frequency, gain, 100) == pytest.approx(20 * math.log10(750), abs=0.05)
    with pytest.raises(loopgain.LoopError):
        loopgain.gain_at(frequency, gain, 1e11)


def test_command_prints_gain_in_band(tmp_path, capsys):
    voltage_run, current_run = probe_runs(two_pole(1000, 1e4, 7.5e6), 5e3, 15e3)
    write_run(tmp_path / "csa_v.txt", voltage_run)
    write_run(tmp_path / "csa_i.txt", current_run)
    assert loopgain.main(["pm_deg=csa", "--at", "2e5", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert float(out.split("csa_200khz_db = ")[1].split()[0]) == pytest.approx(31.5, abs=0.2)
