#!/usr/bin/env python3
"""Equivalent noise charge from an ngspice output-noise spectrum and the channel's gain for one electron."""
import argparse
import math
import sys

import numpy as np

from measure.pulse import pulse_peak
from measure.waveform import WaveformError, read, read_table

ELECTRON = 1.602176634e-19


class EncError(Exception):
    pass


def read_spectrum(path):
    """Frequency (Hz) and output noise density (V/sqrt(Hz)) from ngspice's wrdata: frequency, value pairs."""
    frequency, density = read_table(path, 2, EncError)[:, :2].T
    if np.any(density < 0) or frequency[0] <= 0:
        raise EncError(f"{path}: negative density or frequency")
    return frequency, density


def rms(frequency, density):
    """Square root of the integral of density^2 over frequency, taken on log(f) since ngspice sweeps by decade."""
    power = density**2 * frequency
    return math.sqrt(np.trapezoid(power, np.log(frequency)))


def volts_per_electron(time, value, charge, start):
    """Shaper peak for the test charge of the deck's transient, per electron, and the peaking time."""
    if not charge > 0:
        raise EncError("the test charge must be positive")
    try:
        peak, when = pulse_peak(time, value, start)
    except WaveformError as error:
        raise EncError(str(error)) from None
    if not peak > 0:
        raise EncError("the shaper gives no positive pulse for the test charge")
    return peak / (charge / ELECTRON), when - start


def enc_electrons(frequency, density, volts_per_electron):
    return rms(frequency, density) / volts_per_electron


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectrum", help="wrdata file of onoise_spectrum")
    parser.add_argument("waveform", help="wrdata file of the shaper output in the deck's transient")
    parser.add_argument("--charge", type=float, required=True, help="test charge of the transient (C)")
    parser.add_argument("--start", type=float, required=True, help="time the test charge arrives (s)")
    args = parser.parse_args(argv)
    try:
        frequency, density = read_spectrum(args.spectrum)
        volts, peaking = volts_per_electron(*read(args.waveform), args.charge, args.start)
    except (EncError, WaveformError) as error:
        print(f"enc: {error}", file=sys.stderr)
        return 1
    print(f"peaking_us = {peaking * 1e6:.4g}")
    print(f"gain_uv_per_e = {volts * 1e6:.5g}")
    print(f"noise_rms_uv = {rms(frequency, density) * 1e6:.5g}")
    print(f"enc_e = {enc_electrons(frequency, density, volts):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
