#!/usr/bin/env python3
"""Pulse-train figures: the last pulse of an evenly spaced train against the first, which arrives from rest."""
import argparse
import os
import pathlib
import sys

import numpy as np

from measure.waveform import WaveformError, read_table


def arrivals(time, current, share=0.5):
    """Times at which the input current rises through `share` of its largest value (linear interpolation)."""
    level = share * np.max(current)
    if level <= 0:
        raise WaveformError("the input current has no pulse of the signal's sign")
    above = current >= level
    edges = np.nonzero(above[1:] & ~above[:-1])[0]
    return np.array([time[k] + (level - current[k]) * (time[k + 1] - time[k]) / (current[k + 1] - current[k])
                     for k in edges])


def height(time, value, start, stop):
    """Rise of `value` from its level at `start` to its largest value before `stop`, which must be a turning point."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise WaveformError(f"too few points between {start:.4g} and {stop:.4g} s")
    swing = value[inside] - np.interp(start, time, value)
    index = int(np.argmax(swing))
    if index == len(swing) - 1:
        raise WaveformError(f"the pulse at {start:.4g} s still rises at {stop:.4g} s")
    return swing[index]


def resolution(time, times, window=100e-9):
    """Fails when a pulse has under half the time points of the first over its leading `window`."""
    counts = [int(np.sum((time >= start) & (time < start + window))) for start in times]
    for start, count in zip(times[1:], counts[1:]):
        if count < counts[0] / 2:
            raise WaveformError(f"the pulse at {start:.4g} s has {count} time points in its first "
                                f"{window * 1e9:g} ns against {counts[0]} for the first, so its breakpoints were lost")


def train(time, out, csa_out, current, tolerance=0.01):
    """Heights of the first, next to last and last pulses at the shaper output, the measured rate, the mean input
    current, and the CSA output level before the first and the last pulse."""
    times = arrivals(time, current)
    if len(times) < 2:
        raise WaveformError(f"a train needs two pulses or more, found {len(times)}")
    gaps = np.diff(times)
    period = float(np.mean(gaps))
    if np.max(np.abs(gaps - period)) > tolerance * period:
        raise WaveformError("the pulses are not evenly spaced")
    resolution(time, times)
    ends = list(times[1:]) + [time[-1]]
    heights = [height(time, out, start, stop) for start, stop in zip(times, ends)]
    charge = np.trapezoid(current, time) / len(times)
    return {
        "pulses": len(times),
        "rate_khz": 1e-3 / period,
        "mean_current_na": 1e9 * charge / period,
        "single_peak_mv": 1e3 * heights[0],
        "last_peak_mv": 1e3 * heights[-1],
        "last_over_single": heights[-1] / heights[0],
        "previous_over_single": heights[-2] / heights[0],
        "csa_out_rest_v": float(np.interp(times[0], time, csa_out)),
        "csa_out_before_last_v": float(np.interp(times[-1], time, csa_out)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata table of the shaper output, the CSA output and the input current")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        data = read_table(pathlib.Path(args.dir) / args.file, 6)
        figures = train(data[:, 0], data[:, 1], data[:, 3], data[:, 5])
    except WaveformError as error:
        print(f"train: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
