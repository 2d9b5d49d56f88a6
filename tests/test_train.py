import numpy as np
import pytest

from measure import train
from measure.waveform import WaveformError

TIME = np.linspace(0, 42e-6, 42001)
TAU = 30e-9
PEAKING = 1e-6


def current(arrivals, charge=400e-15):
    total = np.zeros_like(TIME)
    for start in arrivals:
        t = np.clip(TIME - start, 0, None)
        total += np.where(TIME >= start, charge / TAU * np.exp(-t / TAU), 0)
    return total


def shaper(arrivals, heights, baseline=0.5):
    total = np.full_like(TIME, baseline)
    for start, height in zip(arrivals, heights):
        x = np.clip(TIME - start, 0, None) / PEAKING
        total += height * x * np.exp(1 - x)
    return total


def arrivals(rate, count, first=0.3e-6):
    return first + np.arange(count) / rate


def test_rate_charge_and_heights_of_separate_pulses():
    times = arrivals(100e3, 4)
    figures = train.train(TIME, shaper(times, [0.26, 0.26, 0.26, 0.234]), np.full_like(TIME, 0.8), current(times))
    assert figures["pulses"] == 4
    assert figures["rate_khz"] == pytest.approx(100, rel=1e-3)
    assert figures["mean_current_na"] == pytest.approx(40, rel=0.02)
    assert figures["single_peak_mv"] == pytest.approx(260, rel=0.002)
    assert figures["last_over_single"] == pytest.approx(0.9, rel=0.002)
    assert figures["previous_over_single"] == pytest.approx(1, rel=0.002)


def test_last_higher_than_first():
    times = arrivals(100e3, 3)
    figures = train.train(TIME, shaper(times, [0.2, 0.2, 0.22]), np.full_like(TIME, 0.8), current(times))
    assert figures["last_over_single"] == pytest.approx(1.1, rel=0.002)


def test_pile_up_lowers_the_last_height_over_its_pre_pulse_level():
    times = arrivals(250e3, 8)
    figures = train.train(TIME, shaper(times, [0.26] * 8), np.full_like(TIME, 0.8), current(times))
    x = 4.0
    tail_drop = x * np.exp(1 - x) - (x + 1) * np.exp(-x)
    assert figures["last_over_single"] == pytest.approx(1 - tail_drop, abs=0.01)
    assert figures["last_over_single"] < 0.95


def test_csa_levels_at_first_and_last_arrival():
    times = arrivals(200e3, 5)
    csa = 0.8 - 0.01 * (TIME > times[-1] - 1e-6)
    figures = train.train(TIME, shaper(times, [0.2] * 5), csa, current(times))
    assert figures["csa_out_rest_v"] == pytest.approx(0.8)
    assert figures["csa_out_before_last_v"] == pytest.approx(0.79)


def test_current_of_the_other_sign_fails():
    times = arrivals(100e3, 3)
    with pytest.raises(WaveformError):
        train.train(TIME, shaper(times, [0.2] * 3), np.full_like(TIME, 0.8), -current(times))


def test_uneven_arrivals_fail():
    times = np.array([0.3e-6, 10.3e-6, 25.3e-6])
    with pytest.raises(WaveformError):
        train.train(TIME, shaper(times, [0.2] * 3), np.full_like(TIME, 0.8), current(times))


def test_single_pulse_fails():
    times = arrivals(100e3, 1)
    with pytest.raises(WaveformError):
        train.train(TIME, shaper(times, [0.2]), np.full_like(TIME, 0.8), current(times))


def test_pulse_cut_before_its_peak_fails():
    times = arrivals(100e3, 3)
    short = TIME < times[-1] + 0.5e-6
    with pytest.raises(WaveformError):
        train.train(TIME[short], shaper(times, [0.2] * 3)[short], np.full(short.sum(), 0.8), current(times)[short])


def test_coarsely_stepped_pulse_fails():
    times = arrivals(100e3, 3)
    coarse = (TIME < times[-1]) | (np.arange(len(TIME)) % 8 == 0)
    with pytest.raises(WaveformError, match="breakpoints"):
        train.train(TIME[coarse], shaper(times, [0.2] * 3)[coarse], np.full(coarse.sum(), 0.8), current(times)[coarse])


def test_command_prints_figures(tmp_path, capsys):
    times = arrivals(100e3, 4)
    data = np.column_stack([TIME, shaper(times, [0.26, 0.26, 0.26, 0.234]), TIME, np.full_like(TIME, 0.8),
                            TIME, current(times)])
    np.savetxt(tmp_path / "train.txt", data)
    assert train.main(["train.txt", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["last_over_single"]) == pytest.approx(0.9, rel=0.002)
    assert float(figures["rate_khz"]) == pytest.approx(100, rel=1e-3)


def test_command_of_missing_or_garbled_table_fails(tmp_path, capsys):
    assert train.main(["none.txt", "--dir", str(tmp_path)]) == 1
    (tmp_path / "bad.txt").write_text("0 0.5 0 0.8 0 0\n1e-9 0.5 1e-9 oops 1e-9 0\n" * 6)
    assert train.main(["bad.txt", "--dir", str(tmp_path)]) == 1
    (tmp_path / "narrow.txt").write_text("0 0.5\n1e-9 0.5\n" * 6)
    assert train.main(["narrow.txt", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().err.count("train:") == 3
