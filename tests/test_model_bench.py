import numpy as np
import pytest

from measure import enc as noise_enc
from measure.waveform import WaveformError
from model import bench

ELECTRON = 1.602176634e-19


def write_pulse(path, height, baseline=0.6, tau=1e-6):
    time = np.linspace(0, 4e-6, 4001)
    x = np.clip(time - bench.START, 0, None) / tau
    value = baseline + height * x * np.exp(1 - x)
    np.savetxt(path, np.column_stack([time, value]))


def test_peak_ratio_of_known_pulses(tmp_path):
    write_pulse(tmp_path / "cd.txt", 0.060)
    write_pulse(tmp_path / "cd0.txt", 0.064)
    assert bench.peak_ratio(tmp_path, "cd.txt", "cd0.txt") == pytest.approx(0.9375, abs=1e-4)
    assert bench.peak_ratio(tmp_path, "cd0.txt", "cd.txt") == pytest.approx(1 / 0.9375, abs=1e-4)


def test_peak_ratio_of_missing_waveform_fails(tmp_path):
    write_pulse(tmp_path / "cd0.txt", 0.064)
    with pytest.raises(WaveformError, match="does not exist"):
        bench.peak_ratio(tmp_path, "cd.txt", "cd0.txt")


def test_peak_ratio_of_garbled_waveform_fails(tmp_path):
    write_pulse(tmp_path / "cd.txt", 0.060)
    (tmp_path / "cd0.txt").write_text("time value\n1e-9 not\n")
    with pytest.raises(WaveformError):
        bench.peak_ratio(tmp_path, "cd.txt", "cd0.txt")


def test_peak_ratio_over_a_flat_waveform_fails(tmp_path):
    write_pulse(tmp_path / "cd.txt", 0.060)
    write_pulse(tmp_path / "cd0.txt", 0.0)
    with pytest.raises(WaveformError, match="no positive pulse"):
        bench.peak_ratio(tmp_path, "cd.txt", "cd0.txt")


def write_spectrum(path, density):
    frequency = np.logspace(1, 8, 2001)
    np.savetxt(path, np.column_stack([frequency, np.full_like(frequency, density)]))


def test_enc_of_white_noise_and_known_gain(tmp_path):
    # 10 nV/rtHz over 100 MHz is 100 uV rms, and 100 fC giving 62.42 mV is 0.1 uV per electron
    write_spectrum(tmp_path / "spectrum.txt", 10e-9)
    write_pulse(tmp_path / "pulse.txt", 0.1e-6 * bench.TEST_CHARGE / ELECTRON)
    assert bench.enc(tmp_path, "spectrum.txt", "pulse.txt") == pytest.approx(1000, rel=2e-3)


def test_enc_of_missing_or_garbled_spectrum_fails(tmp_path):
    write_pulse(tmp_path / "pulse.txt", 0.06)
    with pytest.raises(noise_enc.EncError, match="does not exist"):
        bench.enc(tmp_path, "spectrum.txt", "pulse.txt")
    (tmp_path / "spectrum.txt").write_text("frequency density\n")
    with pytest.raises(noise_enc.EncError):
        bench.enc(tmp_path, "spectrum.txt", "pulse.txt")
