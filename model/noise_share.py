#!/usr/bin/env python3
"""Share of the channel's output noise power that a group of devices makes, from ngspice's integrated noise.

Reads `print all` of the noise2 plot (`onoise_total_<device>[_<part>] = value`, rms volts) and adds the
devices' powers; a part such as `_flicker` is never counted beside its device's total.
"""
import argparse
import pathlib
import re
import sys


class ShareError(Exception):
    pass


LINE = re.compile(r"^onoise_total(?:_(?P<name>\S.*?))?\s*=\s*(?P<value>\S+)\s*$")


def read_totals(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ShareError(f"{path} does not exist")
    total, parts = None, {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.startswith("onoise_total"):
            continue
        match = LINE.match(line)
        try:
            value = float(match["value"]) if match else None
        except ValueError:
            value = None
        if value is None or value < 0:
            raise ShareError(f"{path}:{number}: not `onoise_total_NAME = value`: {line[:80]!r}")
        if match["name"] is None:
            total = value
        else:
            parts[match["name"]] = value
    if not total or not parts:
        raise ShareError(f"{path}: needs onoise_total and the devices' totals")
    devices = {name: value for name, value in parts.items()
               if not any(name.startswith(other + "_") for other in parts if other != name)}
    return total, devices


def share(total, devices, prefixes):
    chosen = [name for name in devices if any(name.startswith(prefix) for prefix in prefixes)]
    if not chosen:
        raise ShareError(f"no device starts with {', '.join(prefixes)}")
    return 100 * sum(devices[name] ** 2 for name in chosen) / total**2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("totals", help="the noise deck's print of onoise_total and its devices")
    parser.add_argument("--group", action="append", required=True, metavar="FIGURE=PREFIX[,PREFIX]",
                        help="print FIGURE, the share (%%) of the devices whose names start so")
    args = parser.parse_args(argv)
    try:
        total, devices = read_totals(args.totals)
        for group in args.group:
            figure, _, prefixes = group.partition("=")
            if not figure or not prefixes:
                raise ShareError(f"--group {group!r} is not FIGURE=PREFIX")
            print(f"{figure} = {share(total, devices, prefixes.split(',')):.4g}")
    except ShareError as error:
        print(f"noise_share: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
