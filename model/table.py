#!/usr/bin/env python3
"""Gain retention, CSA rise time and ENC over Cd, with and without the bootstrap, from a parameter file."""
import argparse
import pathlib
import sys

from measure.waveform import WaveformError
from model import parameters
from model.channel import Channel

DETECTORS_PF = (0, 30, 100, 270, 330, 1000)
HEADER = "cd_pf,bootstrap,retention,rise_ns,enc_e"


def rise_ns(channel, cd, bootstrap):
    """The rise time, or nan where the CSA output has not settled to a step before Rf takes it back (1 nF
    without the bootstrap), so that 10-90% of a step has no meaning."""
    try:
        return 1e9 * channel.rise_time(cd, bootstrap)
    except WaveformError:
        return float("nan")


def rows(channel):
    for bootstrap in (1, 0):
        for cd_pf in DETECTORS_PF:
            cd = cd_pf * 1e-12
            yield (cd_pf, bootstrap, channel.retention(cd, bool(bootstrap)), rise_ns(channel, cd, bool(bootstrap)),
                   channel.enc(cd, bool(bootstrap))[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters.json written by the model bench")
    parser.add_argument("--out", required=True, help="folder for table.csv")
    args = parser.parse_args(argv)
    try:
        channel = Channel(parameters.load(args.parameters))
        table = list(rows(channel))
    except (parameters.ParameterError, WaveformError) as error:
        print(f"model table: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    lines = [HEADER] + [f"{cd:g},{boot},{ret:.5f},{rise:.4g},{enc:.5g}" for cd, boot, ret, rise, enc in table]
    (out / "table.csv").write_text("\n".join(lines) + "\n")

    print(f"{'Cd (pF)':>8} | {'retention':>9} {'rise (ns)':>9} {'ENC (e-)':>8} | without bootstrap: "
          f"{'retention':>9} {'rise (ns)':>9} {'ENC (e-)':>8}")
    half = len(DETECTORS_PF)
    for with_boot, without in zip(table[:half], table[half:]):
        print(f"{with_boot[0]:8g} | {with_boot[2]:9.4f} {with_boot[3]:9.3g} {with_boot[4]:8.0f} | "
              f"{'':18} {without[2]:9.4f} {without[3]:9.3g} {without[4]:8.0f}")
    print("Rise time nan: no settled step before the feedback resistor discharges Cf.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
