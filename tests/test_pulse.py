import math

import numpy as np
import pytest

from measure import pulse
from measure.waveform import WaveformError

START = 1e-6
TIME = np.linspace(0, 5e-6, 20001)


def crrc(height, tau=1e-6, baseline=0.4):
    x = np.clip(TIME - START, 0, None) / tau
    return baseline + height * x * np.exp(1 - x)


def step(height, rise_tau=10e-9, fall_tau=4e-6, baseline=0.6, polarity=-1):
    t = np.clip(TIME - START, 0, None)
    return baseline + polarity * height * (1 - np.exp(-t / rise_tau)) * np.exp(-t / fall_tau)


def test_peak_height_and_time():
    height, when = pulse.pulse_peak(TIME, crrc(0.05), START)
    assert height == pytest.approx(0.05, rel=1e-3)
    assert when - START == pytest.approx(1e-6, rel=0.01)


def test_peak_ignores_polarity_of_other_sign():
    height, _ = pulse.pulse_peak(TIME, crrc(-0.05), START)
    assert height == pytest.approx(0, abs=1e-6)
    assert pulse.pulse_peak(TIME, crrc(-0.05), START, polarity=-1)[0] == pytest.approx(0.05, rel=1e-3)


def test_rise_time_of_first_order_step():
    rise_time, overshoot, height, _ = pulse.rise(TIME, step(0.05, rise_tau=10e-9), START)
    assert rise_time == pytest.approx(10e-9 * math.log(9), rel=0.03)
    assert height == pytest.approx(0.05, rel=0.01)
    assert abs(overshoot) < 1


def test_rise_time_doubles_with_time_constant():
    fast = pulse.rise(TIME, step(0.05, rise_tau=10e-9), START)[0]
    slow = pulse.rise(TIME, step(0.05, rise_tau=20e-9), START)[0]
    assert slow / fast == pytest.approx(2, rel=0.05)


def test_rise_of_wrong_polarity_fails():
    with pytest.raises(WaveformError):
        pulse.rise(TIME, step(0.05, polarity=1), START)


def test_overshoot_of_ringing_step():
    t = np.clip(TIME - START, 0, None)
    ring = 1 - np.exp(-t / 20e-9) * (np.cos(t / 20e-9) + np.sin(t / 20e-9))
    value = 0.6 - 0.05 * ring * np.exp(-t / 4e-6)
    _, overshoot, _, _ = pulse.rise(TIME, value, START)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi), abs=0.5)


def test_settling_of_first_order_step():
    settle = pulse.rise(TIME, step(0.05, rise_tau=10e-9), START)[3]
    assert settle == pytest.approx(math.log(100) / (1 / 10e-9 + 1 / 4e-6), rel=0.01)


def test_settling_follows_the_tolerance():
    fine = pulse.rise(TIME, step(0.05, rise_tau=10e-9), START, tolerance=0.001)[3]
    coarse = pulse.rise(TIME, step(0.05, rise_tau=10e-9), START, tolerance=0.01)[3]
    assert fine / coarse == pytest.approx(1.5, rel=0.02)


def test_settling_of_a_slow_tail():
    t = np.clip(TIME - START, 0, None)
    value = 0.6 - 0.05 * (1 - 0.97 * np.exp(-t / 2e-9) - 0.03 * np.exp(-t / 50e-9)) * np.exp(-t / 4e-6)
    settle = pulse.rise(TIME, value, START)[3]
    assert settle == pytest.approx(50e-9 * math.log(3) / (1 + 50e-9 / 4e-6), rel=0.02)


def test_settling_of_a_step_still_moving_at_the_end_fails():
    short = TIME < START + 700e-9
    t = np.clip(TIME[short] - START, 0, None)
    value = 0.6 - 0.05 * (1 - np.exp(-t / 10e-9)) * np.exp(-t / 4e-6) - 0.001 * np.sin(2 * np.pi * t / 30e-9)
    with pytest.raises(WaveformError):
        pulse.rise(TIME[short], value, START)


def test_command_rise_prints_settling(tmp_path, capsys):
    write(tmp_path / "step.txt", TIME, step(0.05, rise_tau=10e-9))
    assert pulse.main(["rise", "rise_ns=step.txt", "--start", "1e-6", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "rise_ns_step_mv = 50\n" in out
    assert "rise_ns_settle_ns = 45.9" in out


def test_command_rise_of_missing_or_garbled_waveform_fails(tmp_path, capsys):
    assert pulse.main(["rise", "rise_ns=none.txt", "--start", "1e-6", "--dir", str(tmp_path)]) == 1
    (tmp_path / "bad.txt").write_text("0 0.6\n1e-9 0.6\n2e-9 nan\n" * 5)
    assert pulse.main(["rise", "rise_ns=bad.txt", "--start", "1e-6", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().err.count("pulse:") == 2


def test_inl_of_straight_line_is_zero():
    charges = [10, 20, 50, 100, 200, 300, 400]
    error, slope = pulse.inl(charges, [0.5e-3 * q + 0.001 for q in charges])
    assert error == pytest.approx(0, abs=1e-9)
    assert slope == pytest.approx(0.5e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_finds_the_worst_point_either_way(sign):
    charges = np.array([10, 20, 50, 100, 200, 300, 400])
    peaks = 0.5e-3 * charges
    peaks[-1] *= 1 + sign * 0.02
    error, _ = pulse.inl(charges, peaks)
    fit = np.polyval(np.polyfit(charges, peaks, 1), charges)
    assert error == pytest.approx(100 * np.max(np.abs(peaks - fit)) / np.max(peaks), rel=1e-6)
    assert 0.5 < error < 2


def write(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))
    return path.name


def test_command_ratio(tmp_path, capsys):
    write(tmp_path / "cd0.txt", TIME, crrc(0.05))
    write(tmp_path / "cd.txt", TIME, crrc(0.046))
    assert pulse.main(["peak", "peak0=cd0.txt", "peak=cd.txt", "--start", "1e-6", "--ratio",
                         "retention=peak/peak0", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "retention = 0.92" in out


def test_command_ratio_order_matters(tmp_path, capsys):
    write(tmp_path / "cd0.txt", TIME, crrc(0.05))
    write(tmp_path / "cd.txt", TIME, crrc(0.046))
    pulse.main(["peak", "peak0=cd0.txt", "peak=cd.txt", "--start", "1e-6", "--ratio",
                  "retention=peak0/peak", "--dir", str(tmp_path)])
    assert "retention = 1.08" in capsys.readouterr().out


def test_missing_waveform_fails(tmp_path, capsys):
    assert pulse.main(["peak", "peak=none.txt", "--start", "1e-6", "--dir", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_garbled_waveform_fails(tmp_path, capsys):
    (tmp_path / "bad.txt").write_text("0 0.1\n1e-9 oops\n")
    assert pulse.main(["peak", "peak=bad.txt", "--start", "1e-6", "--dir", str(tmp_path)]) == 1
    assert "pulse:" in capsys.readouterr().err


def test_waveform_before_the_pulse_only_fails(tmp_path):
    with pytest.raises(WaveformError):
        pulse.pulse_peak(TIME[:100], crrc(0.05)[:100], START)


def test_command_start_per_file(tmp_path, capsys):
    late = TIME + 19e-6
    write(tmp_path / "ramp.txt", late, np.interp(late - 19e-6, TIME, crrc(0.049)))
    write(tmp_path / "settled.txt", TIME, crrc(0.05))
    assert pulse.main(["peak", "ramp=ramp.txt@20e-6", "settled=settled.txt", "--start", "1e-6",
                         "--ratio", "peak_ratio=ramp/settled", "--dir", str(tmp_path)]) == 0
    assert "peak_ratio = 0.98" in capsys.readouterr().out
