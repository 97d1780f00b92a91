import argparse
import sys
from collections import namedtuple
from pathlib import Path

from kit_shapes import SD, Canvas, Mos, buses, mim, mosfet, ring, snap, via1, via2

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import tapmux_netlist  # noqa: E402

# SIZES
W = tapmux_netlist.WIDTH_UM
L = tapmux_netlist.LENGTH_UM
STEP = L + SD                 # diffusion column to the next one
LEAF_PITCH = 4.0              # leaf switches, two taps each, so taps lie on a 2 um pitch
INNER = 1.2                   # ring to diffusion
ROW_GAP = 4.0                 # ring to ring, N row to P row and level to level
BUS_RISE = 1.1                # diffusion top to the first select bus
BUS_PITCH = 0.6
ROW_HEIGHT = 0.5 + INNER + W + BUS_RISE + BUS_PITCH + 1.2 + 0.5
VIA1_RISE = 4.7               # via stack on each diffusion column
VIA2_RISE = 5.4
EDGE = 2.0
TRACK_PITCH = 0.8             # met2 jog tracks in a channel
MET3_SPACE = 0.3
MIM_SIDE = 15.8
MIM_MET3_SPACE = 1.4          # bottom plate to other met3, and capm to unrelated met3 at 1.34

Mux = namedtuple("Mux", "select low high out x")


# PLACEMENT

def place(tree):
    """Centre of every two-input switch pair, level by level. The leaves lie on LEAF_PITCH in
    code order. A level above sits midway between its inputs, except that a tap reaching it
    directly keeps its leaf column, so the tap runs up as one straight met3 line."""
    tap_x, placed = {}, {}
    levels = [[] for _ in range(tapmux_netlist.LEVELS)]
    for select, low, high, out in tree.muxes:
        levels[select].append((low, high, out))
    rows = []
    for select, muxes in enumerate(levels):
        row = []
        for index, (low, high, out) in enumerate(muxes):
            if select == 0:
                x = index * LEAF_PITCH
                tap_x[low], tap_x[high] = x - STEP, x + STEP
            elif high in tap_x:
                x = tap_x[high] - STEP
            elif low in tap_x:
                x = tap_x[low] + STEP
            else:
                x = snap((placed[low] + placed[high]) / 2)
            placed[out] = x
            row.append(Mux(select, low, high, out, x))
        rows.append(row)
    return rows, tap_x, placed


# ROWS

def switch_row(c, y, kind, row, box):
    """One level's NMOS or PMOS switches in their tap ring, from the ring's outer bottom edge y.
    Returns the row's outer top, the via2 on each diffusion column as (net, x, y), the select
    buses as (net, y, left end) and the ring tie."""
    x1, x2 = box
    inner = y + 0.5
    bottom = inner + INNER
    select = row[0].select
    pins, stacks = [], []
    for mux in row:
        gates = [f"SB{select}", f"S{select}"] if kind == "nhv" else [f"S{select}", f"SB{select}"]
        found, _length = mosfet(c, mux.x - STEP - SD / 2, bottom, Mos(kind, W, L, gates, [mux.low, mux.out, mux.high]))
        pins += [pin for pin in found if pin[3] == "up"]
        for net, x, _y, side in found:
            if side == "down":
                via1(c, x, bottom + VIA1_RISE)
                via2(c, x, bottom + VIA2_RISE)
                c.box("met2", x - 0.19, bottom + VIA1_RISE - 0.15, x + 0.19, bottom + VIA2_RISE + 0.15)
                stacks.append((net, x, bottom + VIA2_RISE))
    levels = {f"S{select}": snap(bottom + W + BUS_RISE), f"SB{select}": snap(bottom + W + BUS_RISE + BUS_PITCH)}
    selects = buses(c, pins, levels)
    top = y + ROW_HEIGHT
    tap = "p" if kind == "nhv" else "n"
    tie_x, _tie_y = ring(c, x1, inner, x2, top - 0.5, tap)
    if tap == "n":
        c.box("nwell", x1 - 1.0, y - 0.5, x2 + 1.0, top + 0.5)
    tie = ("VSS" if tap == "p" else "VOUT", tie_x, snap(bottom + 2.0))
    return top, stacks, selects, tie


# WIRING CHECK

def check_met3(spans):
    """Spans are (net, x, low, high) of 0.4 um met3 lines; any two nets that come too close fail."""
    for index, (net, x, low, high) in enumerate(spans):
        for other, ox, olow, ohigh in spans[index + 1:]:
            if other == net:
                continue
            apart_x = abs(x - ox) - 0.4
            apart_y = max(olow - high, low - ohigh)
            if apart_x < MET3_SPACE and apart_y < MET3_SPACE:
                raise ValueError(f"met3 of {net} at x {x} meets {other} at x {ox}")


def assign_tracks(jogs):
    """Jogs are (net, x_from, x_to); returns each jog's track number in its channel."""
    ends, numbers = [], []
    for _net, start, end in jogs:
        low, high = min(start, end), max(start, end)
        track = next((n for n, taken in enumerate(ends)
                      if all(high + TRACK_PITCH < a or low - TRACK_PITCH > b for a, b in taken)), len(ends))
        if track == len(ends):
            ends.append([])
        ends[track].append((low, high))
        numbers.append(track)
    return numbers


# TREE

def tap_tree(name="dh_tapmux"):
    tree = tapmux_netlist.Tree()
    tree.build(tapmux_netlist.LEVELS, 0, "FB")
    rows, tap_x, placed = place(tree)
    c = Canvas(name)

    columns = [x for row in rows for mux in row for x in (mux.x - STEP, mux.x + STEP)]
    x1 = min(columns) - SD / 2 - INNER
    x2 = max(columns) + SD / 2 + INNER
    select_x = {"S": snap(x1 - 4.0), "SB": snap(x1 - 5.0)}
    points = {}                 # (net, x): [y] joined by one met3 line
    ties, select_ys = [], {}

    # levels from the taps up to FB, each an NMOS row under a PMOS row
    y = EDGE
    bands = []
    for select, row in enumerate(rows):
        if select:
            channel = y + ROW_GAP / 2
            jogs = []
            for mux in row:
                for net, column in ((mux.low, mux.x - STEP), (mux.high, mux.x + STEP)):
                    if net in placed:
                        jogs.append((net, placed[net], column))
            numbers = assign_tracks(jogs)
            for (net, start, end), number in zip(jogs, numbers):
                track = snap(channel + number * TRACK_PITCH)
                points.setdefault((net, start), []).append(track)
                points.setdefault((net, end), []).append(track)
                if start != end:
                    via2(c, start, track)
                    via2(c, end, track)
                    c.box("met2", min(start, end), track - 0.15, max(start, end), track + 0.15)
            y = snap(channel + ROW_GAP / 2 + max(numbers, default=0) * TRACK_PITCH)
        start = y
        for kind in ("nhv", "phv"):
            top, stacks, selects, tie = switch_row(c, y, kind, row, (x1, x2))
            for net, x, stack_y in stacks:
                points.setdefault((net, x), []).append(stack_y)
            for net, bus_y, left in selects:
                side = "SB" if net.startswith("SB") else "S"
                c.box("met2", select_x[side] - 0.2, bus_y - 0.15, left + 0.3, bus_y + 0.15)
                via2(c, select_x[side], bus_y)
                select_ys.setdefault(net, []).append(bus_y)
            ties.append(tie)
            y = top + ROW_GAP
        bands.append((start, y - ROW_GAP))
    top_edge = y - ROW_GAP + EDGE

    # taps at the bottom edge, FB at the top
    for tap, x in tap_x.items():
        points[tap, x].append(0.2)
    points["FB", placed["FB"]].append(top_edge - 0.2)

    # met3 lines
    spans = []
    for (net, x), ys in points.items():
        low, high = min(ys) - 0.2, max(ys) + 0.2
        c.box("met3", x - 0.2, low, x + 0.2, high)
        spans.append((net, x, low, high))
    for net, ys in select_ys.items():
        x = select_x["SB" if net.startswith("SB") else "S"]
        c.box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        spans.append((net, x, min(ys) - 0.2, max(ys) + 0.2))

    # feed-forward MIM beside the top level, clear of every other met3
    top_band = bands[-1]
    nearest = max(x for _net, x, _low, high in spans if high > top_band[0])
    left = snap(nearest + 0.2 + MIM_MET3_SPACE + 0.3)
    right = left + MIM_SIDE
    middle = snap((top_band[0] + top_band[1]) / 2)
    plate = mim(c, left, middle - MIM_SIDE / 2, right, middle + MIM_SIDE / 2)
    fb_x = placed["FB"]
    c.box("via3", fb_x - 0.1, middle - 0.1, fb_x + 0.1, middle + 0.1)
    c.box("met4", fb_x - 0.2, middle - 0.3, left + 0.5, middle + 0.3)

    # ring ties to the VOUT and VSS rails on the east side, the bottom plate strapped to VOUT
    rail_x = {"VOUT": snap(max(x2 + 3.0, plate[2] + MIM_MET3_SPACE + 0.2))}
    rail_x["VSS"] = snap(rail_x["VOUT"] + 1.2)
    c.box("met3", plate[2] - 0.1, middle - 0.5, rail_x["VOUT"], middle + 0.5)
    for net, x, tie_y in ties:
        via1(c, x, tie_y)
        c.box("met2", x - 0.16, tie_y - 0.15, rail_x[net] + 0.2, tie_y + 0.15)
        via2(c, rail_x[net], tie_y)
    for net, x in rail_x.items():
        low = min(tie_y for tie_net, _x, tie_y in ties if tie_net == net) - 0.2
        c.box("met3", x - 0.2, low, x + 0.2, top_edge)
        spans.append((net, x, low, top_edge))

    check_met3(spans)

    # thick oxide over every row
    c.box("hvi", x1 - 2.0, EDGE - 1.0, x2 + 2.0, top_edge - EDGE + 1.0)

    # pins
    for tap, x in tap_x.items():
        c.label("met3", tap, x, 0.3)
    c.label("met3", "FB", fb_x, top_edge - 0.3)
    for net, ys in select_ys.items():
        c.label("met3", net, select_x["SB" if net.startswith("SB") else "S"], (min(ys) + max(ys)) / 2)
    for net, x in rail_x.items():
        c.label("met3", net, x, top_edge - 0.3)
    west, east = select_x["SB"] - 1.0, rail_x["VSS"] + 1.0
    c.box("boundary", west, 0, east, top_edge)
    return c, (east - west, top_edge)


def main():
    parser = argparse.ArgumentParser(description="Draw the dh_tapmux layout.")
    parser.add_argument("--out", default="build/layout/dh_tapmux.gds")
    arguments = parser.parse_args()
    canvas, (width, height) = tap_tree()
    print(f"dh_tapmux: {width:.2f} by {height:.2f} um")
    canvas.save(arguments.out)


if __name__ == "__main__":
    main()
