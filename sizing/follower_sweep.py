#!/usr/bin/env python3
"""Operating points of one 10 um sg13_lv_pmos finger as the follower sees it: body at source, |Vds| = 0.25 V."""
import argparse
import sys

from gmid import KIT, simulate, sweep_folder

CORNERS = {"tt": ("mos_tt", 27), "fast_hot": ("mos_ff", 85), "slow_cold": ("mos_ss", -20)}
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 0.75, 1.0, 1.5, 2.0]
VGS = [round(0.15 + 0.025 * k, 3) for k in range(27)]
VDS = 0.25
KEYS = ["ids", "gm", "gds", "cgg", "cgs", "cgb", "cgd", "cgsol", "cgdol", "sid", "sfl", "ige", "sigs", "sigd",
        "vth", "vdss"]


def deck(corner):
    section, temperature = CORNERS[corner]
    lines = [f"follower PMOS sweep at {corner}", f".lib {KIT}/models/cornerMOSlv.lib {section}",
             ".option method=gear reltol=1e-4", f".temp {temperature}", "vs s 0 1.2"]
    for index, length in enumerate(LENGTHS_UM):
        lines += [f"vg{index} g{index} s 0", f"vd{index} d{index} s 0",
                  f"xm{index} d{index} g{index} s s sg13_lv_pmos w=10u l={length}u ng=1"]
    lines += [".control", "optran 1 1 1 0 0 0"]
    for index, length in enumerate(LENGTHS_UM):
        for vgs in VGS:
            values = " ".join(f"$&@n.xm{index}.nsg13_lv_pmos[{key}]" for key in KEYS)
            lines += [f"alter vg{index} dc = {-vgs}", f"alter vd{index} dc = {-VDS}", "op",
                      f"echo row {length} {vgs} {values}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()
    folder = sweep_folder(args.out)
    for corner in CORNERS:
        printed = simulate(folder, f"follower_{corner}", deck(corner))
        rows = [line.split()[1:] for line in printed.splitlines() if line.startswith("row ")]
        if len(rows) != len(LENGTHS_UM) * len(VGS):
            sys.exit(f"follower_sweep: {len(rows)} operating points at {corner}, not {len(LENGTHS_UM) * len(VGS)}")
        text = ",".join(["l", "vgs", *KEYS]) + "\n" + "\n".join(",".join(row) for row in rows) + "\n"
        (folder / f"pmos_{corner}.csv").write_text(text)
        print(f"pmos_{corner}.csv: {len(rows)} points")


if __name__ == "__main__":
    main()
