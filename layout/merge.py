#!/usr/bin/env python3
"""Parallel fingers of an extracted netlist merged into one instance per device."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PASSIVE_MODELS = {"cap_cmim", "cap_rfcmim", "rhigh", "rppd", "rsil"}
AREAS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class MergeError(Exception):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def cards(text):
    """Logical lines: continuations joined, comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split(line):
    words, params = [], {}
    for word in line.split():
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise MergeError(f"cannot read {word!r} in {line!r}")
            params[key.lower()] = value
        elif params:
            raise MergeError(f"a node after the parameters in {line!r}")
        else:
            words.append(word)
    return words, params


def merge(text):
    """One instance per group of fingers with the same model, gate, bulk, drain and source pair, w, l and other
    parameters. The junction areas are averaged per node, so a finger with drain and source swapped adds its
    drain area to the group's source."""
    lines = cards(text)
    if not lines:
        raise MergeError("the netlist is empty")
    out, groups, order = [], {}, []
    inside = False
    for line in lines:
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            inside = True
            out.append(("line", line))
            continue
        if keyword == ".ends":
            out.extend(("group", key) for key in order)
            order.clear()
            out.append(("line", line))
            inside = False
            continue
        if keyword.startswith("."):
            out.append(("line", line))
            continue
        if not inside:
            raise MergeError(f"an element outside a .subckt: {line!r}")

        letter = keyword[0]
        if letter in "cr":
            words, _ = split(line)
            if len(words) < 3 and "=" not in line:
                raise MergeError(f"cannot read {line!r}")
            out.append(("line", line))
            continue
        if letter != "x":
            raise MergeError(f"unknown element {line!r}")

        words, params = split(line)
        model = words[-1].lower() if len(words) > 1 else ""
        if model in PASSIVE_MODELS:
            out.append(("line", line))
            continue
        if model not in MOS_MODELS:
            raise MergeError(f"unknown element {line!r}")
        if len(words) != 6:
            raise MergeError(f"a MOS needs drain, gate, source and bulk: {line!r}")
        if "w" not in params or "l" not in params:
            raise MergeError(f"a MOS without w or l: {line!r}")

        name, drain, gate, source, bulk = words[:5]
        count = number(params.pop("m", "1"))
        areas = {key: number(params.pop(key, "0")) for key in AREAS}
        width, length = number(params.pop("w")), number(params.pop("l"))
        rest = tuple(sorted(params.items()))
        first, second = sorted((drain, source))
        key = (model, gate, bulk, first, second, width, length, rest)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "model": words[-1], "count": 0,
                           "sums": {}}
            order.append(key)
        group = groups[key]
        group["count"] += count
        sums = group["sums"]
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            held = sums.setdefault(node, [0.0, 0.0])
            held[0] += count * areas[area]
            held[1] += count * areas[perimeter]

    if inside:
        raise MergeError("a .subckt without its .ends")
    return "\n".join(text_of(entry, groups) for entry in out) + "\n"


def text_of(entry, groups):
    kind, value = entry
    if kind == "line":
        return value
    group = groups[value]
    _, gate, bulk, _, _, width, length, rest = value
    drain, source, count = group["drain"], group["source"], group["count"]
    area_d, perimeter_d = (total / count for total in group["sums"][drain])
    if drain == source:
        area_s, perimeter_s = area_d, perimeter_d
        area_d = area_s = area_d / 2
        perimeter_d = perimeter_s = perimeter_d / 2
    else:
        area_s, perimeter_s = (total / count for total in group["sums"][source])
    extra = "".join(f" {key}={val}" for key, val in rest)
    return (f"{group['name']} {drain} {gate} {source} {bulk} {group['model']} w={width:.6g} l={length:.6g} m={count:g}"
            f" ad={area_d:.6g} as={area_s:.6g} pd={perimeter_d:.6g} ps={perimeter_s:.6g}{extra}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise MergeError(f"there is no file {args.netlist}")
        text = merge(args.netlist.read_text())
    except MergeError as error:
        print(f"merge: {args.netlist}: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(f"* written by layout/merge.py from {args.netlist}\n{text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
