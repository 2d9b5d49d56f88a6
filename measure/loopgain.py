#!/usr/bin/env python3
"""Loop gain and phase margin by Tian's double injection, from the two AC runs a loop deck writes.

Each deck places `vprobe y x` (V(y) = V(x) + vz) and `iprobe 0 x` in the loop, x on the driving side and y on the
driven side, and writes `wrdata NAME_v.txt v(x) v(y) i(vprobe)` with the voltage injected, then NAME_i.txt with the
current injected.
"""
import argparse
import math
import os
import pathlib
import sys

import numpy as np

from measure.waveform import read_table


class LoopError(Exception):
    pass


def read_run(path):
    data = read_table(path, 9, LoopError)
    if data.shape[1] != 9 or data[0, 0] <= 0:
        raise LoopError(f"{path}: needs frequency with v(x), v(y), i(vprobe) (9 columns), from a positive frequency")
    vx, vy, current = (data[:, column] + 1j * data[:, column + 1] for column in (1, 4, 7))
    return data[:, 0], vx, vy, current


def loop_gain(voltage_run, current_run):
    """Return ratio T = (Tv*Ti - 1) / (Tv + Ti + 2), positive at DC for negative feedback."""
    frequency, vx, vy, _ = voltage_run
    frequency_i, _, _, current = current_run
    if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i):
        raise LoopError("the two AC runs have different frequencies")
    tv = -vx / vy
    into_y = -current
    ti = (1 - into_y) / into_y
    return frequency, (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Return the last unity crossover and the smallest margin over every unity crossing.

    A loop with a slower loop nested inside it can start under 1, cross 1 upward, and cross back down in band. Each
    crossing is judged by how far its phase, taken from the phase at the lowest frequency, stays from 180 degrees.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase = phase - 360 * round(phase[0] / 360)
    above = magnitude > 1
    edges = np.nonzero(above[:-1] != above[1:])[0]
    if not len(edges):
        if above[0]:
            raise LoopError("loop gain stays above 1 over the whole sweep")
        raise LoopError(f"loop gain stays under 1 over the whole sweep ({magnitude[0]:.3g} at the lowest frequency)")
    if above[-1]:
        raise LoopError("loop gain is above 1 at the top of the sweep: the last crossover lies outside it")
    margins = []
    for k in edges:
        position = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        crossover = math.exp(np.log(frequency[k]) + position * (np.log(frequency[k + 1]) - np.log(frequency[k])))
        phase_at = phase[k] + position * (phase[k + 1] - phase[k])
        margins.append(180 - abs(phase_at))
    return crossover, min(margins)


def gain_at(frequency, gain, at):
    """Loop gain magnitude in dB at one frequency inside the sweep, interpolated on log axes."""
    if not frequency[0] <= at <= frequency[-1]:
        raise LoopError(f"{at:.4g} Hz lies outside the sweep")
    return 20 * float(np.interp(math.log(at), np.log(frequency), np.log10(np.abs(gain))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="+", help="FIGURE=NAME: print FIGURE from NAME_v.txt and NAME_i.txt")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--at", type=float, action="append", default=[], metavar="HZ",
                        help="also print the loop gain at this frequency, as NAME_KHZkhz_db")
    args = parser.parse_args(argv)
    for pair in args.pairs:
        figure, _, name = pair.partition("=")
        if not figure or not name:
            print(f"loopgain: {pair!r} is not FIGURE=NAME", file=sys.stderr)
            return 1
        try:
            folder = pathlib.Path(args.dir)
            frequency, gain = loop_gain(read_run(folder / f"{name}_v.txt"), read_run(folder / f"{name}_i.txt"))
            crossover, margin = phase_margin(frequency, gain)
            in_band = {at: gain_at(frequency, gain, at) for at in args.at}
        except LoopError as error:
            print(f"loopgain: {name}: {error}", file=sys.stderr)
            return 1
        print(f"{figure} = {margin:.4g}")
        print(f"{name}_dc_db = {20 * math.log10(abs(gain[0])):.4g}")
        print(f"{name}_ugf_mhz = {crossover / 1e6:.4g}")
        for at, value in in_band.items():
            print(f"{name}_{at / 1e3:g}khz_db = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
