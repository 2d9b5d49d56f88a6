#!/usr/bin/env python3
"""Search of the bootstrap follower PMOS, its current and Cc for the lowest ENC at the worst corner.

The follower's white, 1/f and gate-current terms and the fg diode come from the tables of follower_sweep.py.
Each term is scaled by its ratio to the noise bench at the reference design below, so the search only has to
get the trends right. The rest of the follower block only follows Ceff: its devices scale with the follower,
but the loop gain that suppresses them falls as the folding current rises. The rest of the channel is held at
its measured value.
"""
import argparse
import math
import pathlib

import numpy as np

CHARGE = 1.602177e-19
CDET = 270e-12
CFG_WIRING = 0.15e-12      # top plate, wire load and the diode on fg
FINGER_UM = 10.0

# noise bench on the schematic at the reference design: follower 4000/0.3 um (400 fingers) at 0.97 mA,
# folding device at 45 uA, Cc 45 pF. Parts in e- rms: follower white (idid and igig), 1/f, gate shot noise
# (igs and igd), the fg diode, the rest of the follower block, and the rest of the channel.
REFERENCE = {"fingers": 400, "length": 0.3, "current": 0.97e-3, "coupling": 45e-12}
FIRST_BOOTSTRAP = 0.924            # Ab of the first circuit (Cc 30 pF), which retention must not fall under
CORNERS = {
    # name: table, temperature (C), cap factor, peaking (us), enc, white, flicker, gate, diode, side, rest
    "tt": ("tt", 27, 1.0, 0.985, 3732, 1718, 2343, 668, 852, 1275, 1639),
    "slow_cold": ("slow_cold", -20, 1.1, 1.460, 3158, 1172, 2134, 404, 557, 1204, 1455),
    "fast_hot": ("fast_hot", 85, 0.9, 0.672, 4767, 2532, 2540, 1254, 1280, 1872, 1772),
    "slow_hot_low_rc": ("slow_hot", 85, 0.9, 0.720, 4431, 2429, 2736, 367, 530, 1851, 1553),
    "fast_hot_low_vdd": ("fast_hot", 85, 0.9, 0.688, 4774, 2521, 2536, 1251, 1304, 1887, 1781),
}
PARTS = ["white", "flicker", "gate", "diode", "side", "rest"]

# follower loop at fast_hot with Cd 330 pF, measured at the reference
LOOP_CROSSOVER = 6.47e6
LOOP_MARGIN = 63.8
LOAD_CAP = 341e-12                 # Cd, far node and pads
FOLD_CURRENT = 45e-6               # folding device at the reference, scaled with the follower current
FOLD_CONDUCTANCE = FOLD_CURRENT * 24
FD_CAP_PER_UM = 0.75e-15           # follower overlap and drain junction on fd
FD_CAP_SINK = 1.0e-12              # sink and folding device at the reference, scaled with the current

# slow_cold levels: bsout from the replica, vbg at least 0.1 V above vss
BSOUT_SLOW_COLD = 0.833
VBG_MIN = 0.1

# limits of the search
SUPPLY_GROWTH = 1.0e-3             # tt, follower and its folding current together
AREA_MAX_UM2 = 45000.0             # core, near the planned 200 x 200 um
INPUT_DEVICE_UM2 = 4000.0          # CSA input device, replica and dummies
AREA_OVERHEAD = 1.15               # wells, rings and spacing
CAP_DENSITY = 1.5e-3               # pF/um2
LENGTHS = [0.13, 0.2, 0.3, 0.4, 0.5, 0.75, 1.0]
FINGERS = range(200, 1201, 40)
CURRENTS = np.arange(0.97e-3, 2.001e-3, 0.05e-3)   # never under the present follower
COUPLING = np.arange(15e-12, 60.1e-12, 1.5e-12)
ENC_TOLERANCE = 0.03               # about the model's own error against the noise bench


def load(folder, name):
    return np.genfromtxt(pathlib.Path(folder) / f"{name}.csv", delimiter=",", names=True)


def device(table, length, current, fingers):
    """Follower figures for `fingers` 10 um fingers carrying `current`, interpolated over |Vgs|."""
    rows = table[np.isclose(table["l"], length)]
    vgs = np.interp(np.log(current / fingers), np.log(np.abs(rows["ids"])), rows["vgs"])
    pick = lambda key: np.interp(vgs, rows["vgs"], rows[key]) * fingers
    return {
        "vgs": vgs,
        "gm": pick("gm"),
        "gds": pick("gds"),
        "white": pick("sid"),
        "flicker": pick("sfl"),
        "gate_noise": pick("sigs") + pick("sigd"),
        "ig": abs(pick("ige")),
        "cg": pick("cgs") + pick("cgb") + pick("cgsol"),
        "cgd": pick("cgd") + pick("cgdol"),
    }


def diode(table, current):
    """Drop and noise density of the fg diode at the follower's gate current."""
    log_current = np.log(np.maximum(current, 1e-12) * 1e9)
    drop = np.interp(log_current, np.log(table["current_na"]), table["drop"])
    density = np.exp(np.interp(log_current, np.log(table["current_na"]), np.log(table["density"])))
    return drop, density


def terms(op, diode_table, coupling, peaking):
    """Uncalibrated ENC terms in e- and the capacitances they came from."""
    cfg = op["cgd"] + CFG_WIRING
    divider = coupling / (coupling + cfg)
    bootstrap = divider * op["gm"] / (op["gm"] + op["gds"])
    ceff = CDET * (coupling + cfg + op["cg"]) / (coupling + cfg) + coupling * op["cg"] / (coupling + cfg)
    current_gain = (coupling + bootstrap * CDET) / (coupling + cfg)
    _, diode_density = diode(diode_table, op["ig"])
    return {
        "white": math.sqrt(op["white"]) / op["gm"] * ceff / math.sqrt(peaking) / CHARGE,
        "flicker": math.sqrt(op["flicker"]) / op["gm"] * ceff / CHARGE,
        "gate": math.sqrt(op["gate_noise"] * peaking) * current_gain / CHARGE,
        "diode": math.sqrt(diode_density * peaking) * current_gain / CHARGE,
        "ceff": ceff,
        "bootstrap": bootstrap,
    }


class Model:
    def __init__(self, folder):
        self.tables = {name: load(folder, f"pmos_{name}") for name in ("tt", "fast_hot", "slow_cold", "slow_hot")}
        self.diodes = {name: load(folder, f"diode_{name}") for name in self.tables}
        self.scale = {}
        for corner in CORNERS:
            raw = self.raw(corner, REFERENCE["length"], REFERENCE["current"], REFERENCE["fingers"],
                           REFERENCE["coupling"])
            measured = dict(zip(PARTS, CORNERS[corner][5:]))
            self.scale[corner] = {part: measured[part] / raw[part] for part in ("white", "flicker", "gate", "diode")}
            self.scale[corner]["ceff"] = raw["ceff"]

    def raw(self, corner, length, current, fingers, coupling):
        table, _, cap, peaking = CORNERS[corner][:4]
        op = device(self.tables[table], length, current, fingers)
        parts = terms(op, self.diodes[table], coupling * cap, peaking * 1e-6)
        parts["op"] = op
        return parts

    def enc(self, corner, length, current, fingers, coupling):
        raw = self.raw(corner, length, current, fingers, coupling)
        scale = self.scale[corner]
        measured = dict(zip(PARTS, CORNERS[corner][5:]))
        parts = {part: raw[part] * scale[part] for part in ("white", "flicker", "gate", "diode")}
        parts["side"] = measured["side"] * raw["ceff"] / scale["ceff"]
        parts["rest"] = measured["rest"]
        parts["total"] = math.sqrt(sum(parts[part] ** 2 for part in PARTS))
        return parts, raw

    def loop_margin(self, length, current, fingers):
        """Follower loop margin at fast_hot and 330 pF, moved from the measured one by the bsout and fd poles."""
        def poles(length, current, fingers):
            op = device(self.tables["fast_hot"], length, current, fingers)
            bsout = op["gm"] / (2 * math.pi * LOAD_CAP)
            ratio = current / REFERENCE["current"]
            fd = FOLD_CONDUCTANCE * ratio / (2 * math.pi * (FD_CAP_PER_UM * fingers * FINGER_UM + FD_CAP_SINK * ratio))
            return bsout, fd
        bsout, fd = poles(length, current, fingers)
        bsout0, fd0 = poles(REFERENCE["length"], REFERENCE["current"], REFERENCE["fingers"])
        shift = sum(math.degrees(math.atan(LOOP_CROSSOVER / new) - math.atan(LOOP_CROSSOVER / old))
                    for new, old in ((bsout, bsout0), (fd, fd0)))
        return LOOP_MARGIN - shift, fd / LOOP_CROSSOVER

    def vbg_slow_cold(self, length, current, fingers):
        op = device(self.tables["slow_cold"], length, current, fingers)
        drop, _ = diode(self.diodes["slow_cold"], op["ig"])
        return BSOUT_SLOW_COLD - op["vgs"] - drop


def area_um2(length, fingers, coupling):
    follower = fingers * (length + 0.6) * (FINGER_UM + 3.0)
    return AREA_OVERHEAD * (coupling * 1e12 / CAP_DENSITY + follower + INPUT_DEVICE_UM2)


def search(model):
    """Every design that meets the limits, with its worst-corner ENC and Ab at tt."""
    designs = []
    for length in LENGTHS:
        for fingers in FINGERS:
            for current in CURRENTS:
                if (current - REFERENCE["current"]) * (1 + FOLD_CURRENT / REFERENCE["current"]) > SUPPLY_GROWTH:
                    continue
                margin, fd_ratio = model.loop_margin(length, current, fingers)
                if margin < 45 or fd_ratio < 4 or model.vbg_slow_cold(length, current, fingers) < VBG_MIN:
                    continue
                for coupling in COUPLING:
                    if area_um2(length, fingers, coupling) > AREA_MAX_UM2:
                        break
                    _, typical = model.enc("tt", length, current, fingers, coupling)
                    if typical["bootstrap"] < FIRST_BOOTSTRAP or typical["op"]["cg"] > coupling / 4:
                        continue
                    worst = max(model.enc(corner, length, current, fingers, coupling)[0]["total"] for corner in CORNERS)
                    designs.append((worst, typical["bootstrap"], length, fingers, current, coupling))
    return designs


def choose(designs):
    """The least current within ENC_TOLERANCE of the lowest ENC, and the lowest ENC at that current."""
    lowest = min(design[0] for design in designs)
    near = [design for design in designs if design[0] <= lowest * (1 + ENC_TOLERANCE)]
    return lowest, min(near, key=lambda design: (round(design[4], 6), design[0]))


def edges(design):
    """Limits of the search that a design sits on; the current's lower end is the present follower."""
    _, _, length, fingers, current, coupling = design
    ends = lambda value, grid: any(math.isclose(value, end, rel_tol=1e-6) for end in (grid[0], grid[-1]))
    found = [name for name, value, grid in (("length", length, LENGTHS), ("fingers", fingers, list(FINGERS)),
                                            ("coupling", coupling, list(COUPLING))) if ends(value, grid)]
    if math.isclose(current, CURRENTS[-1], rel_tol=1e-6):
        found.append("current")
    if area_um2(length, fingers, coupling + COUPLING[1] - COUPLING[0]) > AREA_MAX_UM2:
        found.append("core area")
    return found


def report(model, length, fingers, current, coupling):
    print(f"follower sg13_lv_pmos w={fingers * FINGER_UM:g}u l={length:g}u ng={fingers}, {current * 1e3:.2f} mA, "
          f"Cc {coupling * 1e12:.1f} pF, core about {area_um2(length, fingers, coupling):.0f} um2")
    margin, fd_ratio = model.loop_margin(length, current, fingers)
    print(f"  follower loop at fast_hot, 330 pF: about {margin:.0f} deg, fd pole {fd_ratio:.1f} x the crossover; "
          f"vbg at slow_cold {model.vbg_slow_cold(length, current, fingers):.3f} V")
    for corner in CORNERS:
        parts, raw = model.enc(corner, length, current, fingers, coupling)
        op = raw["op"]
        print(f"  {corner:17s} |Vgs| {op['vgs']:.3f} V, gm {op['gm'] * 1e3:4.1f} mS, Cg {op['cg'] * 1e12:5.2f} pF, "
              f"Cgd {op['cgd'] * 1e12:4.2f} pF, Ig {op['ig'] * 1e9:5.2f} nA, Ceff {raw['ceff'] * 1e12:3.0f} pF, "
              f"Ab {raw['bootstrap']:.3f}")
        print(" " * 20 + ", ".join(f"{part} {parts[part]:.0f}" for part in PARTS) + f", ENC {parts['total']:.0f} e-")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/sizing", help="folder with pmos_<corner>.csv and diode_<corner>.csv")
    args = parser.parse_args()
    model = Model(args.tables)

    print("reference, as measured:")
    report(model, REFERENCE["length"], REFERENCE["fingers"], REFERENCE["current"], REFERENCE["coupling"])

    designs = search(model)
    lowest, design = choose(designs)
    _, _, length, fingers, current, coupling = design
    print(f"\n{len(designs)} designs with Ab at least {FIRST_BOOTSTRAP:.3f}, Cg at most Cc/4, loop at least 45 deg and "
          f"core at most {AREA_MAX_UM2:.0f} um2; lowest worst-corner ENC {lowest:.0f} e-. Chosen, the least current "
          f"within {ENC_TOLERANCE:.0%} of it:")
    report(model, length, fingers, current, coupling)
    best = min(designs)
    print(f"  lowest-ENC design: {best[3] * FINGER_UM:g}/{best[2]:g} um at {best[4] * 1e3:.2f} mA, "
          f"Cc {best[5] * 1e12:.1f} pF, on the edge of the search in {', '.join(edges(best)) or 'nothing'}")

    print("\nlowest worst-corner ENC at each follower current:")
    for step in CURRENTS:
        at = [design for design in designs if math.isclose(design[4], step, rel_tol=1e-6)]
        if at:
            worst, bootstrap, best_length, best_fingers, _, value = min(at)
            print(f"  {step * 1e3:.2f} mA: {worst:.0f} e-, {best_fingers * FINGER_UM:g}/{best_length:g} um, "
                  f"Cc {value * 1e12:.1f} pF, Ab {bootstrap:.3f}")

    print("\nCc at the chosen follower, worst corner:")
    for value in COUPLING[::2]:
        worst = max(model.enc(corner, length, current, fingers, value)[0]["total"] for corner in CORNERS)
        print(f"  Cc {value * 1e12:4.1f} pF: {worst:.0f} e-, core about {area_um2(length, fingers, value):.0f} um2")


if __name__ == "__main__":
    main()
