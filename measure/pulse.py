#!/usr/bin/env python3
"""Pulse figures from the transient waveforms that the benches write: shaper peak, CSA rise and settling, INL."""
import argparse
import math
import os
import pathlib
import sys

import numpy as np

from measure.waveform import WaveformError, read


def pulse_peak(time, value, start, polarity=1):
    """Height of the pulse after `start` over the baseline at `start`, and the time of its extreme."""
    after = time >= start
    if time[0] >= start or after.sum() < 2:
        raise WaveformError("the waveform does not cover the baseline and the pulse")
    swing = polarity * (value[after] - np.interp(start, time, value))
    index = int(np.argmax(swing))
    return swing[index], time[after][index]


def crossing(time, value, level, start):
    """First time after `start` at which `value` rises through `level` (linear interpolation)."""
    mask = time >= start
    t, v = time[mask], value[mask]
    above = np.nonzero(v >= level)[0]
    if not len(above) or above[0] == 0:
        raise WaveformError(f"no rising crossing of {level:.4g}")
    k = above[0]
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


def rise(time, value, start, polarity=-1, tau_window=(300e-9, 600e-9), tolerance=0.01):
    """10-90% rise of a step of the given polarity, its overshoot over the settled level, its height, and the time
    after `start` from which it stays within `tolerance` of the step around the settled level.

    The settled level decays with the feedback time constant, so it is fitted on two later points and extrapolated
    back over the step."""
    if time[0] >= start:
        raise WaveformError("the waveform does not cover the baseline")
    swing = polarity * (value - np.interp(start, time, value))
    late = [np.interp(start + offset, time, swing) for offset in tau_window]
    if min(late) <= 0 or late[1] >= late[0] or time[-1] < start + tau_window[1]:
        raise WaveformError("no settled step of that polarity after the pulse")
    tau = (tau_window[1] - tau_window[0]) / math.log(late[0] / late[1])
    peak, t_peak = pulse_peak(time, swing, start)
    settled = late[0] * math.exp((tau_window[0] - (t_peak - start)) / tau)
    step = late[0] * math.exp(tau_window[0] / tau)
    t10 = crossing(time, swing, 0.1 * step, start)
    t90 = crossing(time, swing, 0.9 * step, start)
    return t90 - t10, 100 * (peak / settled - 1), step, settling(time, swing, start, step, tau, tolerance)


def settling(time, swing, start, step, tau, tolerance):
    """Time after `start` of the last exit from the band of +-tolerance*step around step*exp(-(t - start)/tau)."""
    inside = (time >= start) & (time <= start + 10 * tau)
    t = time[inside]
    error = np.abs(swing[inside] - step * np.exp(-(t - start) / tau)) - tolerance * step
    outside = np.nonzero(error > 0)[0]
    if not len(outside) or outside[-1] == len(t) - 1:
        raise WaveformError("the step does not settle inside the waveform")
    k = outside[-1]
    return t[k] + error[k] * (t[k + 1] - t[k]) / (error[k] - error[k + 1]) - start


def inl(charges, peaks):
    """Largest deviation from the least-squares line, as a share of the full-scale peak (%)."""
    charges, peaks = np.asarray(charges, float), np.asarray(peaks, float)
    if len(charges) < 3 or len(charges) != len(peaks):
        raise WaveformError("INL needs at least three charges, each with one peak")
    slope, offset = np.polyfit(charges, peaks, 1)
    deviation = peaks - (slope * charges + offset)
    return 100 * np.max(np.abs(deviation)) / np.max(peaks), slope


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["peak", "rise", "inl"])
    parser.add_argument("files", nargs="+", help="FIGURE=FILE[@START], or for inl CHARGE=FILE with the charge in fC")
    parser.add_argument("--start", type=float, required=True, help="time the charge arrives (s), unless @START says")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--ratio", metavar="FIGURE=NUM/DEN", help="peak: also print NUM's peak over DEN's")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir)
    try:
        pairs = [pair.split("=", 1) for pair in args.files]
        if any(len(pair) != 2 or not all(pair) for pair in pairs):
            raise WaveformError("arguments must be FIGURE=FILE")
        starts = {name: float(name.split("@")[1]) if "@" in name else args.start for _, name in pairs}
        if args.what == "peak":
            peaks = {}
            for figure, name in pairs:
                start = starts[name]
                peaks[figure], t_peak = pulse_peak(*read(folder / name.split("@")[0]), start)
                print(f"{figure} = {peaks[figure] * 1e3:.6g}")
                print(f"{figure}_peaking_us = {(t_peak - start) * 1e6:.4g}")
            if args.ratio:
                figure, _, fraction = args.ratio.partition("=")
                numerator, _, denominator = fraction.partition("/")
                if peaks.get(denominator, 0) <= 0 or numerator not in peaks:
                    raise WaveformError(f"--ratio {args.ratio}: needs two measured, positive peaks")
                print(f"{figure} = {peaks[numerator] / peaks[denominator]:.5g}")
        elif args.what == "rise":
            for figure, name in pairs:
                rise_time, overshoot, step, settle = rise(*read(folder / name), args.start)
                print(f"{figure} = {rise_time * 1e9:.4g}")
                print(f"{figure}_overshoot_pct = {overshoot:.3g}")
                print(f"{figure}_step_mv = {step * 1e3:.4g}")
                print(f"{figure}_settle_ns = {settle * 1e9:.4g}")
        else:
            charges = [float(charge) for charge, _ in pairs]
            peaks = [pulse_peak(*read(folder / name), args.start)[0] for _, name in pairs]
            for charge, peak in zip(charges, peaks):
                print(f"peak_mv_{charge:g}fc = {peak * 1e3:.6g}")
            error, slope = inl(charges, peaks)
            print(f"inl_pct = {error:.4g}")
            print(f"gain_mv_per_fc = {slope * 1e3:.5g}")
    except (WaveformError, ValueError) as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
