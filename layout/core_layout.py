import argparse

from kit_shapes import (ITEM_GAP, Canvas, Column, Mos, buses, chain, contact_column, group, mim, mosfet, resistor,
                        resistor_array, ring, series, snap, stack_levels, tap_strip, via1, via2, via2_via3)


# COMPARATOR

def comparator(c, x, y):
    col = Column(c, x, y)

    # filter capacitors, NMOS gates in inversion
    group(col, [[Mos("nhv", 22.1, 20, ["B"], ["VSS", "VSS"]) for _ in range(4)] for _ in range(2)], "VSS", "p")
    group(col, [[Mos("nhv", 17.6, 20, ["A"], ["VSS", "VSS"]) for _ in range(4)] for _ in range(2)], "VSS", "p")

    # level shift resistors, mirrored about the threshold units
    string_a = chain(["VIN"] + [f"rt{n}" for n in range(1, 5)] + ["P"] + [f"ra{n}" for n in range(1, 20)] + ["A"])
    threshold, shift_a = string_a[:5], string_a[5:]
    shift_b = chain(["VOUT"] + [f"rb{n}" for n in range(1, 21)] + ["B"])
    dummy = ("VSS", "VSS", None)
    order = [dummy]
    for n in range(10):
        order += [shift_a[n], shift_b[n]]
    order += threshold
    for n in range(10, 20):
        order += [shift_b[n], shift_a[n]]
    order += [shift_b[20], dummy]
    resistor_array(col, order, 119.5, {"VIN", "A", "VOUT", "B", "VSS", "rb2", "rb3"})

    # matched sinks, each stack of eight as two rows of four mirrored about the middle
    halves = {
        "a": [series("nhv", 2, 20, 4, "A", "sa4", "IB"), series("nhv", 2, 20, 4, "sa4", "VSS", "IB")],
        "b": [series("nhv", 2, 20, 4, "B", "sb4", "IB"), series("nhv", 2, 20, 4, "sb4", "VSS", "IB")],
    }
    for n in (1, 2, 3):
        halves[f"d{n}"] = [series("nhv", 2, 20, 4, "IB", f"nd{n}d", "IB"),
                           series("nhv", 2, 20, 4, f"nd{n}d", "VSS", "IB")]
    sequence = ["a", "b", "d1", "d2", "d3"]
    rows = [[halves[key][0]] for key in sequence] + [[halves[key][1]] for key in reversed(sequence)]
    rows.append([series("nhv", 1.5, 20, 2, "TL", "VSS", "IB"), series("nhv", 1.5, 20, 2, "O2", "VSS", "IB")])
    group(col, rows, "VSS", "p")

    # setting switches over the top units of the VOUT string
    group(col, [[
        Mos("phv", 20, 0.5, ["SELB1"], ["VOUT", "rb2"]),
        Mos("phv", 20, 0.5, ["SELB1", "SELB0"], ["rb2", "swh", "rb3"]),
        Mos("phv", 20, 0.5, ["SEL1", "SEL0"], ["rb2", "swl", "rb3"]),
    ]], "VOUT", "n")

    # input pair, cross-coupled quads
    group(col, [
        [Mos("nhv", 5, 5, ["A", "B", "B", "A"], ["N1", "TL", "O1", "TL", "N1"])],
        [Mos("nhv", 5, 5, ["B", "A", "A", "B"], ["O1", "TL", "N1", "TL", "O1"])],
        [Mos("nhv", 1, 0.5, ["O2", "BN"], ["VSS", "DROP_HI", "VSS"])],
    ], "VSS", "p")

    # loads and second stage
    group(col, [[
        Mos("phv", 6, 20, ["N1", "N1"], ["N1", "VIN", "O1"]),
        Mos("phv", 12, 20, ["O1"], ["VIN", "O2"]),
    ]], "VIN", "n")

    # bias-good gate on the logic supply
    group(col, [[Mos("nlv", 0.5, 0.15, ["BIAS_OK"], ["BN", "VSS"])]], "VSS", "p")
    group(col, [[
        Mos("plv", 1, 0.15, ["BIAS_OK"], ["BN", "VDDL"]),
        Mos("plv", 0.42, 10, ["VSS"], ["DROP_HI", "VDDL"]),
    ]], "VDDL", "n")

    return col


# AMPLIFIER

def amplifier(c, x, y):
    col = Column(c, x, y)

    # bias, folding sinks interleaved, cascodes on top
    group(col, [
        [Mos("nhv", 4, 4, ["NB"], ["NB", "VSS"]), Mos("nhv", 2, 4, ["NB"], ["BP", "VSS"]),
         Mos("nhv", 2, 4, ["NB"], ["REST", "VSS"])],
        [Mos("nhv", 4, 4, ["NB"] * 4, ["F1", "VSS", "F2", "VSS", "F1"])],
        [Mos("nhv", 4, 4, ["NB"] * 4, ["F2", "VSS", "F1", "VSS", "F2"])],
        [Mos("nhv", 10, 0.5, ["IB"], ["OUT", "F1"]), Mos("nhv", 10, 0.5, ["IB"], ["X1", "F2"])],
    ], "VSS", "p")

    # mirror load, tail, replica rest
    # The tail's fingers are as wide as its diode's, since the kit's models are binned by
    # finger width. With 8 um fingers the rejection at ff_hot fell by 1 dB.
    group(col, [
        [Mos("phv", 16, 2, ["X1"] * 8, ["X1", "VIN", "OUT", "VIN", "X1", "VIN", "OUT", "VIN", "X1"])],
        [Mos("phv", 4, 2, ["BP"], ["BP", "VIN"]), Mos("phv", 4, 2, ["BP"] * 8, ["TAIL", "VIN"] * 4 + ["TAIL"]),
         Mos("phv", 0.5, 0.5, ["REST"], ["REST", "VIN"])],
    ], "VIN", "n")

    # bias resistor, then the lag doublet with OUT rightmost, nearest the channel
    dummy = ("VSS", "VSS", None)
    doublet = chain(["REST"] + [f"rm{n}" for n in range(14, 0, -1)] + ["M"] + [f"rl{n}" for n in range(4, 0, -1)] + ["OUT"])
    units = [("VSS", "VSS", 80), ("NB", "IB", 80), dummy] + doublet + [dummy]
    body, tracks = resistor_array(col, units, 100, {"NB", "IB", "REST", "OUT", "VSS"})

    # doublet capacitor over the resistor bodies, one plate of 2601 um2
    # Its bottom plate joins the VIN trunk on met3, and M rises to met4 at its joint.
    left = x + 1.0
    height = snap(2601 / 32.0)
    bottom = snap(body + (100 - height) / 2)
    plate = mim(c, left, bottom, left + 32.0, bottom + height)
    col.exits.append(("VIN", (plate[1] + plate[3]) / 2, plate[2] - 0.1, "met3"))
    level, low, high = tracks["top", "M"]
    joint = snap((low + high) / 2)
    via2_via3(c, joint, level)
    c.box("met4", joint + 0.3, bottom + height - 1.0, joint + 0.9, level)

    # input pair in its own well on TAIL, cross-coupled
    quad_a = ["VREF", "FB", "FB", "VREF"] * 2
    quad_b = ["FB", "VREF", "VREF", "FB"] * 2
    group(col, [
        [Mos("phv", 10, 0.5, quad_a, ["F1", "TAIL", "F2", "TAIL"] * 2 + ["F1"])],
        [Mos("phv", 10, 0.5, quad_b, ["F2", "TAIL", "F1", "TAIL"] * 2 + ["F2"])],
    ], "TAIL", "n")
    return col


# BUFFER

def buffer(c, x, y):
    col = Column(c, x, y)

    # sink and follower pair
    group(col, [
        [Mos("nhv", 10, 2, ["IB"] * 12, ["PB"] + ["VSS", "SENSE"] * 5 + ["VSS", "IB"])],  # reference, sink, bias
        [Mos("nnat", 15, 1, ["IN", "GATE", "GATE", "IN"], ["VIN", "SENSE", "GATE", "SENSE", "VIN"])],
    ], "VSS", "p")

    # pull-up with its reference in the middle
    pull_up = ["VIN", "GATE", "VIN", "GATE"]
    group(col, [[Mos("phv", 5, 1, ["PB"] * 10, pull_up + ["VIN", "PB"] + pull_up + ["VIN"])]], "VIN", "n")

    # turn-off resistor
    dummy = ("VSS", "VSS", None)
    units = [dummy] + chain(["VIN"] + [f"ru{n}" for n in range(1, 20)] + ["GATE"]) + [dummy]
    resistor_array(col, units, 100, {"VIN", "GATE", "VSS"})
    return col


# LIMITER

def limiter(c, x, y):
    col = Column(c, x, y)

    # sense mirror, dummies at the ends
    # The hold sink lies over the middle of the mirror row, near the centroid of the 26 units.
    half = ["VSS"] + ["VSS", "sensed"] * 7
    group(col, [
        [Mos("nhv", 4, 1, ["VSS"] + ["sensed"] * 13, half), Mos("nhv", 4, 1, ["sensed"], ["excess", "VSS"]),
         Mos("nhv", 4, 1, ["sensed"] * 13 + ["VSS"], half[::-1])],
        [Mos("nhv", 0.5, 8, ["IB"], ["hold", "VSS"]), Mos("nhv", 6, 2, ["IB"], ["refp", "VSS"]),
         Mos("nhv", 5, 2, ["IB"], ["flag", "VSS"]),
         Mos("nhv", 4, 1, ["sensed"] * 6, ["hold", "VSS"] * 3 + ["hold"]),
         Mos("nhv", 1, 0.5, ["flag"], ["flagb", "VSS"])],
    ], "VSS", "p")

    # clamp, reference pair, flag source
    group(col, [[
        Mos("phv", 10, 1, ["excess"], ["GATE", "VIN"]),
        Mos("phv", 4, 4, ["refp", "refp"], ["refp", "VIN", "excess"]),
        Mos("phv", 1, 1, ["excess", "excess"], ["excess", "VIN", "flag"]),
    ]], "VIN", "n")

    # hold diode and cascode
    # Each has its own well at its source, since ISENSE rises over 1 V above VOUT in a short.
    group(col, [[Mos("phv", 16, 1, ["hold"], ["hold", "VOUT"])]], "VOUT", "n")
    group(col, [[Mos("phv", 16, 1, ["hold"] * 4, ["ISENSE", "sensed", "ISENSE", "sensed", "ISENSE"])]], "ISENSE", "n")

    # flag inverter on the logic supply
    group(col, [[Mos("nlv", 0.5, 0.15, ["flagb"], ["ILIM", "VSS"])]], "VSS", "p")
    group(col, [[
        Mos("plv", 1, 0.15, ["flagb"], ["ILIM", "VDDL"]),
        Mos("plv", 0.42, 10, ["VSS"], ["flagb", "VDDL"]),
    ]], "VDDL", "n")
    return col


# CORE

BLOCKS = [  # drawing, {block port: core net}
    (comparator, {"VIN": "VIN", "VOUT": "VOUT", "VSS": "VSS", "VDDL": "VDDL", "IB": "IB_CMP",
                  "BIAS_OK": "BIAS_OK", "DROP_HI": "DROP_HI", "SEL0": "SEL0", "SELB0": "SELB0",
                  "SEL1": "SEL1", "SELB1": "SELB1"}),
    (amplifier, {"VIN": "VIN", "VSS": "VSS", "VREF": "VREF", "FB": "FB", "OUT": "drive", "IB": "IB_EA"}),
    (buffer, {"VIN": "VIN", "VSS": "VSS", "IN": "drive", "GATE": "GATE", "IB": "IB_BUF"}),
    (limiter, {"VIN": "VIN", "VOUT": "VOUT", "VSS": "VSS", "VDDL": "VDDL", "IB": "IB_BUF", "ILIM": "ILIM",
               "ISENSE": "ISENSE", "GATE": "GATE"}),
]
RAILS = ["VIN", "VSS", "VOUT", "VDDL", "IB_BUF"]  # nets that join blocks, on met2 above them
LINK = ("drive", 1, 2)        # the amplifier's output, kept short, since its capacitance adds a pole in the loop
GATE_LINK = ("GATE", 2, 3)    # the buffer's gate trunk to the clamp's drain
EDGE = ["GATE", "ISENSE"]     # to the pass device, pinned on the right edge by their last block, not over the top


def link(c, placed, net, source, target):
    """Join the source block's trunk to the target block's bus of that net, at the bus's
    height, on met2 across the rest of the channel and the gap between the blocks."""
    col, ports = placed[source]
    local = next(name for name, core_net in ports.items() if core_net == net)
    x, low, high = col.trunks[local]
    target_col, target_ports = placed[target]
    target_local = next(name for name, core_net in target_ports.items() if core_net == net)
    y, left = next((y, left) for name, y, left, _layer in target_col.exits if name == target_local)
    for name, exit_y, _left, layer in col.exits:
        if name != local and name in col.trunks and layer == "met2" and abs(exit_y - y) < 0.6 \
                and col.trunks[name][0] > x:
            raise ValueError(f"the {net} link at {y} would cross the exit of {name}")
    c.box("met3", x - 0.2, min(low, y) - 0.2, x + 0.2, max(high, y) + 0.2)
    via2(c, x, y)
    c.box("met2", x, y - 0.15, left + 0.3, y + 0.15)


def core(name="dh_core"):
    c = Canvas(name)
    x, placed = 0.0, []
    for index, (draw, ports) in enumerate(BLOCKS):
        col = draw(c, x, 0.0)
        linked = [local for local, net in ports.items() if net == LINK[0]]
        outside = [local for local in ports if local not in linked]
        extend = [local for local in outside if ports[local] not in EDGE]
        last = [local for local in ports if ports[local] in EDGE]
        # The amplifier's output trunk lies first, so its exits stay short and only the link
        # crosses the channel. The follower's gate bus is reached by the link alone.
        if index == LINK[1]:
            col.trunks = col.channel(linked + outside, extend=extend, last=last)
        else:
            col.trunks = col.channel(outside, extend=extend, last=last, skip=linked)
        placed.append((col, ports))
        x = col.x + col.width + ITEM_GAP
    link(c, placed, *LINK)
    link(c, placed, *GATE_LINK)
    edge_owner = {net: index for index, (_col, ports) in enumerate(placed) for net in ports.values() if net in EDGE}
    top = max(col.y for col, _ports in placed)
    rail_y = {net: snap(top + 1.0 + index * 1.2) for index, net in enumerate(RAILS)}
    pin_y = top + 1.0 + len(RAILS) * 1.2 + 1.0
    right = x - ITEM_GAP + 2.0
    labelled = set()
    for index, (col, ports) in enumerate(placed):
        for local, net in ports.items():
            if net == LINK[0] or (net in EDGE and index != edge_owner[net]):
                continue
            tx, _low, ty = col.trunks[local]
            if net in EDGE:
                c.box("met3", tx - 0.2, ty - 0.2, right, ty + 0.2)
                c.label("met3", net, right - 0.2, ty)
                continue
            end = rail_y.get(net, pin_y)
            c.box("met3", tx - 0.2, ty, tx + 0.2, end + 0.2)
            if net in rail_y:
                via2(c, tx, end)
            if net not in labelled:
                c.label("met3", net, tx, end)
                labelled.add(net)
    for net, y in rail_y.items():
        xs = [col.trunks[local][0] for col, ports in placed for local, core_net in ports.items() if core_net == net]
        c.box("met2", min(xs) - 0.2, y - 0.25, max(xs) + 0.2, y + 0.25)
    c.box("boundary", -2.0, -2.0, right, pin_y + 2.0)
    return c


def main():
    parser = argparse.ArgumentParser(description="Draw the dh_core layout.")
    parser.add_argument("--out", default="build/layout/dh_core.gds")
    arguments = parser.parse_args()
    core().save(arguments.out)


if __name__ == "__main__":
    main()
