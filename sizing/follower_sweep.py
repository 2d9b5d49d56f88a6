#!/usr/bin/env python3
"""Operating points of the follower PMOS finger and of the fg bias diode at the four transistor corners."""
import argparse
import sys

from gmid import KIT, simulate, sweep_folder

# slow_hot covers slow_hot_low_rc, fast_hot covers fast_hot_low_vdd: same transistors and temperature
CORNERS = {"tt": ("mos_tt", 27), "fast_hot": ("mos_ff", 85), "slow_cold": ("mos_ss", -20),
           "slow_hot": ("mos_ss", 85)}
LENGTHS_UM = [0.13, 0.2, 0.3, 0.4, 0.5, 0.75, 1.0, 1.5, 2.0]
VGS = [round(0.15 + 0.025 * k, 3) for k in range(27)]
VDS = 0.35
KEYS = ["ids", "gm", "gds", "cgg", "cgs", "cgb", "cgd", "cgsol", "cgdol", "sid", "sfl", "ige", "sigs", "sigd",
        "vth", "vdss"]

# fg diode, body on fg, with the follower's gate current through it
DIODE = "w=2u l=0.5u ng=1"
DIODE_FG = 0.4
DIODE_CURRENTS = [round(0.1 * 1.25 ** k, 4) for k in range(26)]   # nA, 0.1 to 26


def follower_deck(corner):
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


def diode_deck(corner):
    section, temperature = CORNERS[corner]
    lines = [f"fg diode sweep at {corner}", f".lib {KIT}/models/cornerMOSlv.lib {section}",
             ".option method=gear reltol=1e-4", f".temp {temperature}",
             f"vfg fg 0 {DIODE_FG}", f"xd bg bg fg fg sg13_lv_pmos {DIODE}", "ib bg 0 dc 1n ac 1",
             ".control", "optran 1 1 1 0 0 0"]
    for current in DIODE_CURRENTS:
        lines += [f"alter ib dc = {current}n", "op", f"let drop = {DIODE_FG} - v(bg)", f"echo drop {current} $&drop",
                  "noise v(bg) ib lin 1 100k 100k", "setplot noise1", "let density = inoise_spectrum^2",
                  f"echo density {current} $&density", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()
    folder = sweep_folder(args.out)
    for corner in CORNERS:
        printed = simulate(folder, f"follower_{corner}", follower_deck(corner))
        rows = [line.split()[1:] for line in printed.splitlines() if line.startswith("row ")]
        if len(rows) != len(LENGTHS_UM) * len(VGS):
            sys.exit(f"follower_sweep: {len(rows)} operating points at {corner}, not {len(LENGTHS_UM) * len(VGS)}")
        text = ",".join(["l", "vgs", *KEYS]) + "\n" + "\n".join(",".join(row) for row in rows) + "\n"
        (folder / f"pmos_{corner}.csv").write_text(text)

        printed = simulate(folder, f"diode_{corner}", diode_deck(corner))
        drops = [line.split()[1:] for line in printed.splitlines() if line.startswith("drop ")]
        densities = [line.split()[2] for line in printed.splitlines() if line.startswith("density ")]
        if not len(drops) == len(densities) == len(DIODE_CURRENTS):
            sys.exit(f"follower_sweep: {len(densities)} diode points at {corner}, not {len(DIODE_CURRENTS)}")
        rows = [[*drop, density] for drop, density in zip(drops, densities)]
        text = "current_na,drop,density\n" + "\n".join(",".join(row) for row in rows) + "\n"
        (folder / f"diode_{corner}.csv").write_text(text)
        print(f"pmos_{corner}.csv, diode_{corner}.csv: {len(LENGTHS_UM) * len(VGS)} and {len(rows)} points")


if __name__ == "__main__":
    main()
