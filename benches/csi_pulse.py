#!/usr/bin/env python3
"""Writes benches/csi_pulse.spice: the CsI charge pulse Q/tau*exp(-t/tau) as a PWL current source."""
import math
import pathlib

TAU = 30e-9
EDGE = 0.5e-9
STEP = 2e-9
LENGTH = 10 * TAU


def points():
    """(time, share of Q/tau) with a 0.5 ns leading edge; scaled so the PWL carries exactly Q."""
    times = [0.0, EDGE] + [EDGE + STEP * k for k in range(1, int(LENGTH / STEP) + 1)]
    shares = [0.0] + [math.exp(-(t - EDGE) / TAU) for t in times[1:]] + [0.0]
    times.append(times[-1] + EDGE)
    area = sum((t1 - t0) * (s0 + s1) / 2 for t0, t1, s0, s1 in zip(times, times[1:], shares, shares[1:]))
    return [(t, s * TAU / area) for t, s in zip(times, shares)]


def main():
    lines = ["* CsI charge pulse, written by benches/csi_pulse.py: do not edit",
             "* the current enters node b; it starts at tstart and carries qin",
             ".subckt csi_pulse a b qin=100f tstart=1u"]
    values = " ".join(f"{{tstart+{t:.4g}}} {{qin/{TAU:g}*{s:.6g}}}" for t, s in points())
    lines.append(f"isig a b pwl(0 0 {values})")
    lines.append(".ends")
    path = pathlib.Path(__file__).with_name("csi_pulse.spice")
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
