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


def rational(frequency, t0, zeros, poles):
    """t0 * prod(1 + s/z) / prod(1 + s/p) on a frequency grid, zeros and poles in Hz."""
    s = 2j * math.pi * frequency
    gain = t0 * np.ones_like(s)
    for zero in zeros:
        gain = gain * (1 + s / (2 * math.pi * zero))
    for pole in poles:
        gain = gain / (1 + s / (2 * math.pi * pole))
    return gain


def nested(t0, zeros, poles):
    """A loop gain under 1 at DC, as where a slower loop takes over, on the probe runs' grid."""
    return rational(FREQUENCY, t0, zeros, poles)


def exact_margins(t0, zeros, poles):
    gain = rational(np.logspace(2, 10, 400001), t0, zeros, poles)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = np.abs(gain) > 1
    edges = np.nonzero(above[:-1] != above[1:])[0]
    return [180 - abs(phase[k]) for k in edges]


def test_nested_loop_is_judged_at_both_crossings():
    # 0.3 at DC, a zero at 1 kHz, poles at 200 kHz, 1 MHz and 30 MHz: up through 1 near 3.2 kHz with about
    # +72 deg, down near 37 MHz.
    shape = (0.3, [1e3], [2e5, 1e6, 3e7])
    crossover, margin = margin_of(nested(*shape), 1e3, 1e6)
    expected = exact_margins(*shape)
    assert len(expected) == 2
    assert expected[0] == pytest.approx(180 - 72.5, abs=2)
    assert margin == pytest.approx(min(expected), abs=0.5)
    assert 3e7 < crossover < 4.5e7


def test_worst_crossing_is_taken_in_either_order():
    # A double zero puts the upward crossing near +130 deg, the worse one. Four poles close together put the
    # downward crossing further round instead.
    worse_low = (0.05, [1e3, 1e3], [2e4, 2e4, 1e6, 1e9])
    worse_high = (0.3, [1e3], [1e5, 1e6, 2e6])
    low = margin_of(nested(*worse_low), 1e3, 1e6)[1]
    high = margin_of(nested(*worse_high), 1e3, 1e6)[1]
    low_expected = exact_margins(*worse_low)
    high_expected = exact_margins(*worse_high)
    assert low_expected[0] < low_expected[-1] and high_expected[-1] < high_expected[0]
    assert low == pytest.approx(low_expected[0], abs=0.5)
    assert high == pytest.approx(high_expected[-1], abs=0.5)


def test_loop_under_one_everywhere_fails():
    with pytest.raises(loopgain.LoopError, match="under 1"):
        margin_of(nested(0.3, [], [1e5]), 1e3, 1e6)


def test_loop_above_one_at_the_top_fails():
    with pytest.raises(loopgain.LoopError, match="top of the sweep"):
        margin_of(nested(0.3, [1e3], [1e5, 1e12]), 1e3, 1e6)


def test_crossing_past_180_is_negative_not_wrapped():
    # Four poles take the downward crossing to about -196 deg: an unstable loop, not a 16 deg margin.
    margin = margin_of(nested(0.3, [1e3], [1e5, 3e5, 1e6, 2e6]), 1e3, 1e6)[1]
    assert margin == pytest.approx(-15.9, abs=0.5)
