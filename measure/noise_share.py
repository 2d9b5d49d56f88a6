#!/usr/bin/env python3
"""Share of the channel's output noise power that a group of devices makes, from ngspice's integrated noise.

Reads `print all` of the noise2 plot (`onoise_total_<device>[_<part>] = value`, rms volts) and adds the
devices' powers; a part such as `_flicker` is never counted beside its device's total. A selector PATH>CELL.NET
takes the devices under PATH whose gate is NET in subcircuit CELL of the simulated netlist, which is how the
fingers of an extracted layout are told apart.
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


def read_gates(path):
    """Gate net of each MOS instance, by subcircuit and lower-case instance name, from a SPICE netlist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ShareError(f"{path} does not exist")
    gates, cell = {}, None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            cell = words[1].lower()
        elif keyword == ".ends":
            cell = None
        elif cell and keyword.startswith("x") and len(words) > 5 and "mos" in words[5].lower():
            gates[cell, keyword] = words[2].lower()
    return gates


def select(devices, selector, gates):
    """Device names under a prefix, or under PATH>CELL.NET with their gate on NET."""
    if ">" not in selector:
        return [name for name in devices if name.startswith(selector)]
    path, _, target = selector.partition(">")
    cell, _, net = target.partition(".")
    if not path or not cell or not net:
        raise ShareError(f"{selector!r} is not PATH>CELL.NET")
    if gates is None:
        raise ShareError(f"{selector!r} needs the simulated netlist (--netlist)")
    return [name for name in devices if name.startswith(path)
            and gates.get((cell.lower(), name[len(path):].split(".")[0].lower())) == net.lower()]


def share(total, devices, selectors, gates=None):
    chosen = set()
    for selector in selectors:
        found = select(devices, selector, gates)
        if not found:
            raise ShareError(f"no device matches {selector}")
        chosen.update(found)
    return 100 * sum(devices[name] ** 2 for name in chosen) / total**2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("totals", help="the noise deck's print of onoise_total and its devices")
    parser.add_argument("--group", action="append", required=True, metavar="FIGURE=PREFIX[,PREFIX]",
                        help="print FIGURE, the share (%%) of the devices whose names start so")
    parser.add_argument("--netlist", help="the simulated netlist, for PATH>CELL.NET selectors")
    args = parser.parse_args(argv)
    try:
        total, devices = read_totals(args.totals)
        gates = read_gates(args.netlist) if args.netlist else None
        for group in args.group:
            figure, _, prefixes = group.partition("=")
            if not figure or not prefixes:
                raise ShareError(f"--group {group!r} is not FIGURE=PREFIX")
            print(f"{figure} = {share(total, devices, prefixes.split(','), gates):.4g}")
    except ShareError as error:
        print(f"noise_share: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
