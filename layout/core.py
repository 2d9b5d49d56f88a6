#!/usr/bin/env python3
"""Layout of the channel's core (input PMOS and replica, bootstrap follower, Cc) for IHP SG13G2."""

import argparse
from pathlib import Path

import gdstk

# device sizes
IN_FINGERS = 250
REP_FINGERS = 10
IN_L = 0.5
IN_ROWS = 5
FOL_FINGERS = 400
FOL_L = 0.3
FOL_ROWS = 5
FINGER_W = 10.0
CC_COLUMNS = 5
CC_ROWS = 2
CC_SIDE = 70.7

# layers (sg13g2.lyp)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
MIM = (36, 0)
VMIM = (129, 0)
BOUNDARY = (189, 0)
TEXT_TYPE = 25

# rules (main_rules.md and the deck), in um
GRID = 0.005
CONT_SIZE = 0.16  # Cnt.a
CONT_PITCH = 0.36  # Cnt.b1
TIE_CONT_PITCH = 0.5
CONT_IN_ACTIV = 0.07  # Cnt.c
CONT_TO_GATE = 0.11  # Cnt.f
GATE_CONT_TO_ACTIV = 0.14  # Cnt.e
ENDCAP = 0.44  # Gat.c, Cnt.e and Cnt.d together
CONT_PAD = CONT_SIZE / 2 + 0.05  # M1.c1
VIA_SIZE = 0.19  # V1.a to V4.a
VIA_PITCH = 0.5  # V1.b1
VIA_MARGIN = 0.06  # V1.c1, M2.c1
TOPVIA_SIZE = 0.42  # TV1.a
TOPVIA_PITCH = 0.84  # TV1.b
TOPVIA_MARGIN = 0.42  # TV1.d
PSD_OVER_ACTIV = 0.18  # pSD.c
PSD_OVER_TIE = 0.03  # pSD.c1
NWELL_OVER_TIE = 0.24  # NW.e
NWELL_TO_PTAP = 0.24  # NW.f
MIM_IN_METAL5 = 0.6  # MIM.c
MIM_SPACE = 1.0  # MIM.b asks 0.6
VMIM_SIZE = 0.42
VMIM_PITCH = 1.26
VMIM_MARGIN = 0.49
TM1_IN_MIM = 0.07

# drawn geometry
STRIP = CONT_SIZE + 2 * CONT_TO_GATE
END_STRIP = CONT_TO_GATE + CONT_SIZE + CONT_IN_ACTIV
STRIP_M1 = 0.26
HEAD = (0.09, 0.39)
PSD_OVER_ROW = 0.5
ROW_GAP = 1.6
TAP = (0.55, 1.05)
TAP_GAP = 0.4
TAP_W = 0.5
BUS_SPACE = 0.4
RING_W = 0.6
RING_GAP = 1.0
STRAP_W = 2.0
STRAP_SPACE = 0.6
FEED_H = 12.0


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def array(self, layer, size, pitch, x0, y0, x1, y1):
        """As many square cuts as fit in the box at the pitch, centred."""
        count_x = int((x1 - x0 - size) / pitch + 1e-9) + 1
        count_y = int((y1 - y0 - size) / pitch + 1e-9) + 1
        assert count_x > 0 and count_y > 0, f"no cut fits in {x0, y0, x1, y1}"
        start_x = (x0 + x1 - (count_x - 1) * pitch - size) / 2
        start_y = (y0 + y1 - (count_y - 1) * pitch - size) / 2
        for i in range(count_x):
            for j in range(count_y):
                x, y = snap(start_x + i * pitch), snap(start_y + j * pitch)
                self.box(layer, x, y, x + size, y + size)

    def vias(self, low, high, x0, y0, x1, y1):
        """Metal levels low to high over the box (0 is Metal1), with every cut between them."""
        for level in range(low, high + 1):
            self.box(METALS[level], x0, y0, x1, y1)
        for level in range(low, high):
            size, pitch, margin = (TOPVIA_SIZE, TOPVIA_PITCH, TOPVIA_MARGIN) if level == 4 else (VIA_SIZE, VIA_PITCH, VIA_MARGIN)
            self.array(CUTS[level], size, pitch, x0 + margin, y0 + margin, x1 - margin, y1 - margin)

    def label(self, level, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METALS[level][0], texttype=TEXT_TYPE))


# Row plans

def spread(count, slots):
    """count slots out of slots, mirrored about the middle one."""
    half = [int((j + 0.5) * slots / count) for j in range(count // 2)]
    middle = [(slots - 1) // 2] if count % 2 else []
    return sorted(half + middle + [slots - 1 - p for p in half])


def interleaved_rows(main_pairs, replica_pairs, rows):
    """Each row as a list of pair owners, 'a' for the main device and 'b' for the replica.

    Every row mirrors about its own middle, and the replica's share of each row mirrors about the middle row. A row
    that holds an odd number of replica pairs needs one in its middle, so the middle row takes the odd ones and the
    other rows take theirs in twos.
    """
    total = main_pairs + replica_pairs
    middle = rows // 2
    share = [0] * rows
    if rows % 2:
        share[middle] = replica_pairs % 4 if rows > 1 else replica_pairs
    assert rows % 2 or replica_pairs % 2 == 0, "an odd replica needs an odd number of rows"
    outward = [i for k in range(rows // 2) for i in (k, rows - 1 - k)]
    left = replica_pairs - sum(share)
    while left:
        for i in range(0, len(outward), 2):
            step = 2 if left >= 4 else left // 2
            if step:
                share[outward[i]] += step
                share[outward[i + 1]] += step
                left -= 2 * step
    sizes = [total // rows] * rows
    for i in (outward + [middle])[:total - sum(sizes)]:
        sizes[i] += 1
    for i in range(rows):
        if share[i] % 2 and not sizes[i] % 2:
            other = next(j for j in outward if j != i and not share[j] % 2)
            sizes[i] += 1
            sizes[other] -= 1
    plans = []
    for size, replicas in zip(sizes, share):
        places = set(spread(replicas, size)) if replicas else set()
        plans.append(["b" if k in places else "a" for k in range(size)])
    return plans


def centroid_offset(plans, length):
    """Distance in um between the main device's and the replica's centroids."""
    pitch, sums = 2 * (length + STRIP), {}
    for row, plan in enumerate(plans):
        for k, owner in enumerate(plan):
            x, y, n = sums.get(owner, (0.0, 0.0, 0))
            sums[owner] = (x + (k - (len(plan) - 1) / 2) * pitch, y + row * (FINGER_W + ROW_GAP), n + 1)
    (xa, ya, na), (xb, yb, nb) = sums["a"], sums["b"]
    return ((xa / na - xb / nb) ** 2 + (ya / na - yb / nb) ** 2) ** 0.5


def row_nets(plan, nets):
    """(gate nets, strip nets) of a row, with a dummy at each end whose every terminal is on the source."""
    source = nets["source"]
    gates, strips = [source], [source, source]
    for owner in plan:
        gates += [nets["gate"][owner]] * 2
        strips += [nets["drain"][owner], source]
    return gates + [source], strips + [source]


# Finger rows

def row_length(gate_count, length):
    return 2 * END_STRIP + gate_count * length + (gate_count - 1) * STRIP


def finger_row(draw, x0, y0, gates, strips, length, buses, head_net):
    """One row of fingers on shared diffusion, each gate contacted at both ends.

    buses gives each strip net the y range of its Metal2 bus. A strip whose only neighbouring gates are on its
    own net (the replica's diode, the end dummies) runs on into both heads and joins their contact strips.
    """
    pitch = length + STRIP
    top = y0 + FINGER_W
    x1 = x0 + row_length(len(gates), length)
    draw.box(ACTIV, x0, y0, x1, top)
    draw.box(PSD, x0 - PSD_OVER_ACTIV, y0 - PSD_OVER_ROW, x1 + PSD_OVER_ACTIV, top + PSD_OVER_ROW)

    centres = [x0 + END_STRIP + k * pitch + length / 2 for k in range(len(gates))]
    strip_x = [x0 + END_STRIP - CONT_TO_GATE - CONT_SIZE / 2 + k * pitch for k in range(len(strips))]
    heads = [(top + HEAD[0], top + HEAD[1]), (y0 - HEAD[1], y0 - HEAD[0])]

    for x in centres:
        draw.box(GATPOLY, x - length / 2, y0 - ENDCAP, x + length / 2, top + ENDCAP)
        for low in (top + GATE_CONT_TO_ACTIV, y0 - GATE_CONT_TO_ACTIV - CONT_SIZE):
            draw.box(CONT, x - CONT_SIZE / 2, low, x + CONT_SIZE / 2, low + CONT_SIZE)

    tied = {k for k, net in enumerate(strips) if all(gates[g] == net for g in (k - 1, k) if 0 <= g < len(gates))}
    for k, (x, net) in enumerate(zip(strip_x, strips)):
        draw.array(CONT, CONT_SIZE, CONT_PITCH, x - CONT_SIZE / 2, y0 + GATE_CONT_TO_ACTIV, x + CONT_SIZE / 2,
                   top - GATE_CONT_TO_ACTIV)
        low, high = (y0 - HEAD[1], top + HEAD[1]) if k in tied else (y0 + HEAD[0], top - HEAD[0])
        draw.box(METALS[0], x - STRIP_M1 / 2, low, x + STRIP_M1 / 2, high)
        bus_low, bus_high = buses[net]
        draw.array(CUTS[0], VIA_SIZE, VIA_PITCH, x - VIA_SIZE / 2, bus_low + VIA_MARGIN, x + VIA_SIZE / 2,
                   bus_high - VIA_MARGIN)

    # gate contact strips, one for each run of gates on one net
    runs, start = [], 0
    for k in range(1, len(gates) + 1):
        if k == len(gates) or gates[k] != gates[start]:
            runs.append((start, k - 1))
            start = k
    for first, last in runs:
        left = strip_x[first] - STRIP_M1 / 2 if first in tied else centres[first] - CONT_PAD
        right = strip_x[last + 1] + STRIP_M1 / 2 if last + 1 in tied else centres[last] + CONT_PAD
        for low, high in heads:
            draw.box(METALS[0], left, low, right, high)
            if gates[first] != head_net:
                continue
            middle = (low + high) / 2
            for x in strip_x[first + 1:last + 1]:
                draw.box(CUTS[0], x - VIA_SIZE / 2, middle - VIA_SIZE / 2, x + VIA_SIZE / 2, middle + VIA_SIZE / 2)


def tap_bar(draw, x0, y0, x1, y1):
    draw.box(ACTIV, x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        middle = (y0 + y1) / 2
        draw.array(CONT, CONT_SIZE, TIE_CONT_PITCH, x0 + 0.1, middle - CONT_SIZE / 2, x1 - 0.1, middle + CONT_SIZE / 2)
        draw.box(METALS[0], x0, middle - CONT_PAD, x1, middle + CONT_PAD)
    else:
        middle = (x0 + x1) / 2
        draw.array(CONT, CONT_SIZE, TIE_CONT_PITCH, middle - CONT_SIZE / 2, y0 + 0.1, middle + CONT_SIZE / 2, y1 - 0.1)


def finger_array(draw, x_mid, y0, plans, nets, length, bus_shares):
    """Rows of fingers centred on x_mid above y0, in an n-well with a tap ring and a tap bar between rows.

    Returns the tap ring's outline, the y ranges of each strip net's Metal2 buses, the bands for the gate net's
    Metal2 (each head with the tap next to it, merged between rows) and the tap bars' y.
    """
    widest = max(row_length(2 * len(plan) + 2, length) for plan in plans)
    ring_left = x_mid - widest / 2 - TAP_GAP - TAP_W
    ring_right = x_mid + widest / 2 + TAP_GAP + TAP_W
    row_pitch = FINGER_W + ROW_GAP
    first_row = y0 + ROW_GAP - TAP[0]
    bus_rows = {net: [] for net in bus_shares}
    heads = []
    usable = FINGER_W - 2 * HEAD[0] - 2 * BUS_SPACE - BUS_SPACE * (len(bus_shares) - 1)
    for index, plan in enumerate(plans):
        gates, strips = row_nets(plan, nets)
        row_y = first_row + index * row_pitch
        buses, y = {}, row_y + HEAD[0] + BUS_SPACE
        for net, share in bus_shares.items():
            buses[net] = (y, y + usable * share)
            bus_rows[net].append(buses[net])
            y += usable * share + BUS_SPACE
        finger_row(draw, x_mid - row_length(len(gates), length) / 2, row_y, gates, strips, length, buses,
                   nets["gate"]["a"])
        heads += [(row_y - HEAD[1], row_y - HEAD[0]), (row_y + FINGER_W + HEAD[0], row_y + FINGER_W + HEAD[1])]

    # n-well ties
    taps = [y0 + k * row_pitch for k in range(len(plans) + 1)]
    ring_top = taps[-1] + TAP_W
    for y in taps:
        tap_bar(draw, ring_left, y, ring_right, y + TAP_W)
    for x in (ring_left, ring_right - TAP_W):
        for low, high in zip(taps, taps[1:]):
            tap_bar(draw, x, low + TAP_W, x + TAP_W, high)
        draw.box(METALS[0], x + TAP_W / 2 - CONT_PAD, y0 + TAP_W / 2, x + TAP_W / 2 + CONT_PAD, ring_top - TAP_W / 2)
    draw.box(NWELL, ring_left - NWELL_OVER_TIE, y0 - NWELL_OVER_TIE, ring_right + NWELL_OVER_TIE,
             ring_top + NWELL_OVER_TIE)

    bands = [heads[0]] + [(heads[k][0], heads[k + 1][1]) for k in range(1, len(heads) - 1, 2)] + [heads[-1]]
    return (ring_left, y0, ring_right, ring_top), bus_rows, bands, taps


def substrate_ring(draw, x0, y0, x1, y1):
    """A ptap ring just outside the box: its outline."""
    outer = (x0 - RING_W, y0 - RING_W, x1 + RING_W, y1 + RING_W)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    for left, bottom, right, top in sides:
        draw.box(ACTIV, left, bottom, right, top)
        draw.box(METALS[0], left, bottom, right, top)
        draw.box(PSD, left - PSD_OVER_TIE, bottom - PSD_OVER_TIE, right + PSD_OVER_TIE, top + PSD_OVER_TIE)
    for left, bottom, right, top in sides[:2]:
        middle = (bottom + top) / 2
        draw.array(CONT, CONT_SIZE, TIE_CONT_PITCH, left + 0.1, middle - CONT_SIZE / 2, right - 0.1,
                   middle + CONT_SIZE / 2)
    for left, bottom, right, top in sides[2:]:
        middle = (left + right) / 2
        draw.array(CONT, CONT_SIZE, TIE_CONT_PITCH, middle - CONT_SIZE / 2, bottom + 0.1, middle + CONT_SIZE / 2,
                   top - 0.1)
    return outer


def tap_feed(draw, strap_left, ring_left, y):
    """A tap bar's Metal1 up to Metal2, and over the substrate ring to a strap."""
    middle = y + TAP_W / 2
    draw.box(METALS[1], strap_left, middle - 0.2, ring_left + TAP_W, middle + 0.2)
    draw.box(CUTS[0], ring_left + TAP_W / 2 - VIA_SIZE / 2, middle - VIA_SIZE / 2, ring_left + TAP_W / 2 + VIA_SIZE / 2,
             middle + VIA_SIZE / 2)
    draw.array(CUTS[1], VIA_SIZE, VIA_PITCH, strap_left + VIA_MARGIN, middle - VIA_SIZE / 2,
               strap_left + STRAP_W - VIA_MARGIN, middle + VIA_SIZE / 2)


def mim_block(draw, x0, y0):
    """cap_cmim units in columns and rows, on one Metal5 plate and under one TopMetal1 plate: width and height."""
    width = CC_COLUMNS * CC_SIDE + (CC_COLUMNS - 1) * MIM_SPACE
    height = CC_ROWS * CC_SIDE + (CC_ROWS - 1) * MIM_SPACE
    for i in range(CC_COLUMNS):
        for j in range(CC_ROWS):
            left, bottom = x0 + i * (CC_SIDE + MIM_SPACE), y0 + j * (CC_SIDE + MIM_SPACE)
            draw.box(MIM, left, bottom, left + CC_SIDE, bottom + CC_SIDE)
            draw.array(VMIM, VMIM_SIZE, VMIM_PITCH, left + VMIM_MARGIN, bottom + VMIM_MARGIN,
                       left + CC_SIDE - VMIM_MARGIN, bottom + CC_SIDE - VMIM_MARGIN)
    draw.box(METALS[4], x0 - MIM_IN_METAL5, y0 - MIM_IN_METAL5, x0 + width + MIM_IN_METAL5, y0 + height + MIM_IN_METAL5)
    draw.box(METALS[5], x0 + TM1_IN_MIM, y0 + TM1_IN_MIM, x0 + width - TM1_IN_MIM, y0 + height - TM1_IN_MIM)
    return width, height


# The core

def build():
    draw = Drawing("core")
    in_nets = {"source": "vdd", "gate": {"a": "in", "b": "rep"}, "drain": {"a": "fold", "b": "rep"}}
    fol_nets = {"source": "bsout", "gate": {"a": "fg"}, "drain": {"a": "fd"}}
    in_plans = interleaved_rows(IN_FINGERS // 2, REP_FINGERS // 2, IN_ROWS)
    fol_pairs = FOL_FINGERS // 2
    fol_plans = [["a"] * (fol_pairs // FOL_ROWS + (k < fol_pairs % FOL_ROWS)) for k in range(FOL_ROWS)]

    # both wells share one centre line, with the source and drain straps to their left
    strap_x = [k * (STRAP_W + STRAP_SPACE) for k in range(3)][::-1]
    widest = max(row_length(2 * len(plan) + 2, length)
                 for plans, length in ((in_plans, IN_L), (fol_plans, FOL_L)) for plan in plans)
    ring_half = widest / 2 + TAP_GAP + TAP_W + NWELL_OVER_TIE + NWELL_TO_PTAP
    x_mid = strap_x[0] + STRAP_W + STRAP_SPACE + RING_W + ring_half
    margin = NWELL_OVER_TIE + NWELL_TO_PTAP

    fol_well, fol_buses, fol_bands, fol_taps = finger_array(
        draw, x_mid, 0.0, fol_plans, fol_nets, FOL_L, {"bsout": 0.5, "fd": 0.5})
    fol_ring = substrate_ring(draw, x_mid - ring_half, fol_well[1] - margin, x_mid + ring_half, fol_well[3] + margin)
    in_well, in_buses, in_bands, in_taps = finger_array(
        draw, x_mid, fol_ring[3] + RING_GAP + RING_W + margin, in_plans, in_nets, IN_L,
        {"vdd": 0.4, "fold": 0.4, "rep": 0.2})
    in_ring = substrate_ring(draw, x_mid - ring_half, in_well[1] - margin, x_mid + ring_half, in_well[3] + margin)
    # Each well has its own ring, because one shared ring would leave less than the 1.8 um of p-well that NW.b1
    # asks between wells on different nets. The rings are joined on Metal1 at both ends.
    for x in (in_ring[0], in_ring[2] - RING_W):
        draw.box(METALS[0], x, fol_ring[3] - RING_W, x + RING_W, in_ring[1] + RING_W)
    gate_strap = in_ring[2] + STRAP_SPACE

    def wire(ring, well, buses, bands, taps, left_nets, gate_net):
        low, high = ring[1], ring[3]
        for x, net in zip(strap_x, left_nets):
            draw.box(METALS[2], x, low, x + STRAP_W, high)
            draw.label(2, net, x + STRAP_W / 2, (low + high) / 2)
            for bottom, top in buses[net]:
                draw.box(METALS[1], x, bottom, well[2], top)
                draw.array(CUTS[1], VIA_SIZE, VIA_PITCH, x + VIA_MARGIN, bottom + VIA_MARGIN,
                           x + STRAP_W - VIA_MARGIN, top - VIA_MARGIN)
        for y in taps:
            tap_feed(draw, strap_x[0], well[0], y)
        draw.box(METALS[2], gate_strap, low, gate_strap + STRAP_W, high)
        draw.label(2, gate_net, gate_strap + STRAP_W / 2, (low + high) / 2)
        for bottom, top in bands:
            draw.box(METALS[1], well[0] + TAP_W + 0.3, bottom, gate_strap + STRAP_W, top)
            draw.array(CUTS[1], VIA_SIZE, VIA_PITCH, gate_strap + VIA_MARGIN, bottom + VIA_MARGIN,
                       gate_strap + STRAP_W - VIA_MARGIN, top - VIA_MARGIN)

    wire(in_ring, in_well, in_buses, in_bands, in_taps, ["vdd", "rep", "fold"], "in")
    wire(fol_ring, fol_well, fol_buses, fol_bands, fol_taps, ["bsout", "fd"], "fg")
    draw.label(0, "vss", fol_ring[0] + RING_W / 2, (fol_ring[1] + fol_ring[3]) / 2)

    # Cc: in reaches its Metal5 plate, fg its TopMetal1 plate
    mim_x = gate_strap + STRAP_W + RING_GAP + MIM_IN_METAL5
    mim_y = fol_ring[1] + MIM_IN_METAL5
    mim_width, mim_height = mim_block(draw, mim_x, mim_y)
    draw.vias(2, 4, gate_strap, in_ring[1], mim_x, in_ring[3])
    # The fg feed on TopMetal1 crosses the MIM's edge onto the top plate, which the kit's deck accepts.
    feed = (mim_y + 1.0, mim_y + 1.0 + FEED_H)
    draw.vias(2, 5, gate_strap, feed[0], gate_strap + STRAP_W, feed[1])
    draw.box(METALS[5], gate_strap, feed[0], mim_x + 4.0, feed[1])

    right = mim_x + mim_width + MIM_IN_METAL5
    top = max(in_ring[3], mim_y + mim_height + MIM_IN_METAL5)
    draw.box(BOUNDARY, 0, fol_ring[1], right, top)
    return draw.cell, (right, top - fol_ring[1]), centroid_offset(in_plans, IN_L)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/core.gds")
    args = parser.parse_args()
    cell, (width, height), offset = build()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"core: {width:.1f} x {height:.1f} um, {width * height:.0f} um2")
    print(f"input device and replica centroids {offset:.2f} um apart")


if __name__ == "__main__":
    main()
