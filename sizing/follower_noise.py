#!/usr/bin/env python3
"""Joint white, 1/f and gate-current noise sizing of the bootstrap follower PMOS and Cc."""
import argparse
import pathlib

import numpy as np

CHARGE = 1.602177e-19
BOLTZMANN = 1.380649e-23
CDET = 270e-12
CFG_WIRING = 0.15e-12      # pseudo-resistor, top-plate and wire load on fg
FOLLOWER_GAIN = 0.99
FINGER_UM = 10.0
DEFAULT_TABLES = "build/sizing"

# allowed design space
CURRENTS = [0.9e-3, 1.0e-3, 1.1e-3, 1.2e-3]
COUPLING = [20e-12, 25e-12, 30e-12]
GM_RANGE = (18e-3, 24e-3)
MAX_FINGERS = 400


def load(folder, corner):
    """Operating points of one 10 um PMOS finger, body at source, |Vds| = 0.25 V (sizing/follower_sweep.py)."""
    path = pathlib.Path(folder) / f"pmos_{corner}.csv"
    return np.genfromtxt(path, delimiter=",", names=True)


def device(table, length, vgs, scale):
    """Interpolated follower figures for `scale` fingers at one |Vgs|."""
    rows = table[np.isclose(table["l"], length)]
    pick = lambda key: np.interp(vgs, rows["vgs"], rows[key]) * scale
    current = np.exp(np.interp(vgs, rows["vgs"], np.log(rows["ids"]))) * scale
    return {
        "id": current,
        "gm": pick("gm"),
        "white": pick("sid"),            # drain current PSD, A^2/Hz
        "flicker": pick("sfl"),          # drain current PSD at 1 Hz, A^2
        "cg": pick("cgs") + pick("cgb") + pick("cgsol"),
        "cgd": pick("cgd") + pick("cgdol"),
        "ig": np.abs(pick("ige")),
    }


def vgs_for_current(table, length, current, scale):
    rows = table[np.isclose(table["l"], length)]
    return np.interp(np.log(current / scale), np.log(rows["ids"]), rows["vgs"])


def enc(op, coupling, peaking, temperature):
    """ENC in electrons for CR-RC with the follower noise on Cd and the bootstrapped Cg."""
    cfg = op["cgd"] + CFG_WIRING
    gain = coupling / (coupling + cfg) * FOLLOWER_GAIN
    ceff = CDET * (coupling + cfg + op["cg"]) / (coupling + cfg) + coupling * op["cg"] / (coupling + cfg)
    current_gain = (coupling + gain * CDET) / (coupling + cfg)
    white = op["white"] / op["gm"] ** 2
    flicker = op["flicker"] / op["gm"] ** 2
    # gate shot noise plus the same current through the diode path to vbg
    parallel = 2 * 2 * CHARGE * op["ig"]
    parts = {
        "white": 0.961 * np.sqrt(white) * ceff / np.sqrt(peaking) / CHARGE,
        "flicker": np.e * ceff * np.sqrt(flicker / 2) / CHARGE,
        "gate": np.sqrt(0.924 * peaking * parallel) * current_gain / CHARGE,
    }
    parts["total"] = np.sqrt(sum(value ** 2 for value in parts.values()))
    parts["ceff"] = ceff
    parts["ab"] = gain
    parts["current_gain"] = current_gain
    parts["thermal_factor"] = op["white"] / (4 * BOLTZMANN * temperature * op["gm"])
    return parts


def search(table):
    best = None
    for length in np.unique(table["l"]):
        for current in CURRENTS:
            for fingers in range(40, MAX_FINGERS + 1, 8):
                vgs = vgs_for_current(table, length, current, fingers)
                op = device(table, length, vgs, fingers)
                if not GM_RANGE[0] <= op["gm"] <= GM_RANGE[1]:
                    continue
                for coupling in COUPLING:
                    if op["cg"] > coupling / 4:
                        continue
                    result = enc(op, coupling, 1e-6, 300.15)
                    if best is None or result["total"] < best[0]:
                        best = (result["total"], length, current, fingers, coupling)
    return best


def report(label, table, length, current, fingers, coupling, peaking, temperature):
    vgs = vgs_for_current(table, length, current, fingers)
    op = device(table, length, vgs, fingers)
    parts = enc(op, coupling, peaking, temperature)
    print(f"{label}: |Vgs| {vgs:.3f} V, gm {op['gm'] * 1e3:.1f} mS, gm/ID {op['gm'] / op['id']:.1f}, "
          f"thermal factor {parts['thermal_factor']:.2f}, Cg {op['cg'] * 1e12:.2f} pF, "
          f"Cgd {op['cgd'] * 1e12:.2f} pF, Ig {op['ig'] * 1e9:.2f} nA")
    print(f"  Ceff {parts['ceff'] * 1e12:.0f} pF, Ab(DC) {parts['ab']:.3f}, fg current gain {parts['current_gain']:.1f}")
    print(f"  ENC at {peaking * 1e6:.1f} us: white {parts['white']:.0f}, 1/f {parts['flicker']:.0f}, "
          f"gate current {parts['gate']:.0f}, follower total {parts['total']:.0f} e-")
    return parts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=DEFAULT_TABLES, help="folder with pmos_<corner>.csv")
    args = parser.parse_args()
    typical = load(args.tables, "tt")
    hot = load(args.tables, "fast_hot")

    total, length, current, fingers, coupling = search(typical)
    # round to the drawn device: 10 um fingers, an even finger count
    width = fingers * FINGER_UM
    print(f"chosen follower: sg13_lv_pmos w={width:g}u l={length:g}u ng={fingers}, ID {current * 1e3:.2f} mA, "
          f"Cc {coupling * 1e12:.0f} pF")
    report("tt, 27 C", typical, length, current, fingers, coupling, 1e-6, 300.15)
    report("fast_hot, 85 C", hot, length, current, fingers, coupling, 0.6e-6, 358.15)

    print("Cc comparison at the chosen device (tt, 1 us):")
    vgs = vgs_for_current(typical, length, current, fingers)
    op = device(typical, length, vgs, fingers)
    for value in COUPLING:
        parts = enc(op, value, 1e-6, 300.15)
        print(f"  Cc {value * 1e12:.0f} pF: total {parts['total']:.0f} e-, gate current {parts['gate']:.0f} e-, "
              f"Ab(DC) {parts['ab']:.3f}")


if __name__ == "__main__":
    main()
