#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt, 27 C, from ngspice DC and .noise sweeps."""
import argparse
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
VDS = 0.6
VGS = np.round(np.arange(0.10, 1.001, 0.025), 4)
BOLTZMANN_T = 1.380649e-23 * 300.15

COLUMNS = ["vgs", "id_a", "gm_id", "id_w_ua_um", "gm_gds", "ft_hz", "cgg_ff_um2",
           "white_nv_rthz", "gamma", "flicker_nv_um_10k"]


def sweep_folder(path):
    """The output folder, with a .spiceinit that loads the kit's OSDI models on one thread."""
    folder = pathlib.Path(path)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def simulate(folder, name, text):
    """Run one deck in batch mode and return what it printed; any failure ends the sweep."""
    (folder / f"{name}.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True,
                         timeout=600)
    if run.returncode:
        sys.exit(f"{name}: ngspice failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def deck(kind, length_um):
    device = f"sg13_lv_{kind}"
    sign = 1 if kind == "nmos" else -1
    probe = f"@n.xm.n{device}"
    lines = [
        f"{device} sweep at L = {length_um} um",
        f".lib {KIT}/models/cornerMOSlv.lib mos_tt",
        ".option method=gear reltol=1e-4",
        ".temp 27",
        f"vd dd 0 {sign * VDS}",
        "rload dd d 1 noisy=0",
        "vg g 0 0 ac 1",
        f"xm d g 0 0 {device} w={WIDTH_UM}u l={length_um}u ng=1",
        ".control",
        "optran 1 1 1 0 0 0",
    ]
    for index, vgs in enumerate(VGS):
        lines += [
            f"alter vg dc = {sign * vgs}",
            "op",
            f"echo op {sign * vgs} $&{probe}[ids] $&{probe}[gm] $&{probe}[gds] $&{probe}[cgg]",
            "noise v(d) vg lin 1 10k 10k",
            "let s = inoise_spectrum",
            "echo flicker $&s",
            "noise v(d) vg lin 1 10meg 10meg",
            "let s = inoise_spectrum",
            "echo white $&s",
        ]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(text):
    rows, op = [], None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "op":
            op = [float(word) for word in words[1:]]
        elif words[0] == "flicker":
            op.append(float(words[1]))
        elif words[0] == "white":
            rows.append(op + [float(words[1])])
    if not rows:
        raise SystemExit("gmid: ngspice printed no operating points:\n" + text[-2000:])
    return np.array(rows)


def table(kind, length_um, raw):
    vgs, ids, gm, gds, cgg, s_10k, s_10m = raw.T
    ids, vgs = np.abs(ids), np.abs(vgs)
    area = WIDTH_UM * length_um
    white = np.sqrt(np.maximum(s_10m**2 - s_10k**2 * 1e-3, 1e-40))
    return np.column_stack([
        vgs, ids, gm / ids, ids / WIDTH_UM * 1e6, gm / gds, gm / (2 * math.pi * cgg),
        cgg / area * 1e15, white * 1e9, white**2 * gm / (4 * BOLTZMANN_T),
        s_10k * math.sqrt(area) * 1e9,
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()
    folder = sweep_folder(args.out)
    for kind in ("nmos", "pmos"):
        for length_um in LENGTHS_UM:
            name = f"{kind}_L{length_um:g}"
            rows = table(kind, length_um, parse(simulate(folder, name, deck(kind, length_um))))
            np.savetxt(folder / f"{name}.csv", rows, delimiter=",", header=",".join(COLUMNS),
                       comments="", fmt="%.5g")
            print(f"{name}.csv: {len(rows)} points")


if __name__ == "__main__":
    main()
