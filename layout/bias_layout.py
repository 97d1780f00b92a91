import argparse

from kit_shapes import ITEM_GAP, Canvas, Column, Mos, chain, group, mim, resistor_array, snap, via2

UNIT = 119.5
PORTS = ["VIN", "VSS", "VDDL", "VREF", "IB_EA", "IB_BUF", "IB_CMP", "BIAS_OK", "FB", "S"]
RAILS = ["VSS", "S", "Y", "VC", "VDET", "D", "G"]   # nets that join the two columns, on met2 above them
WIDE = {"VIN": 2.0, "VSS": 2.0}                     # supply rails across the whole cell
OUTPUTS = ["IB_EA", "IB_BUF", "IB_CMP", "BIAS_OK"]  # rightmost trunks, pinned together on the top edge


def flipped(units):
    return [(top, bottom, length) for bottom, top, length in units]


def via3(c, x, y):
    c.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    c.box("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    c.box("met4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


# RESISTORS, CAPACITOR AND LEVEL SHIFT

def passives(c, x, y):
    col = Column(c, x, y)

    # set resistor beside the detector string, whose ratio to it sets the bias-good point
    dummy = ("VSS", "VSS", None)
    pull_down = flipped(chain(["D"] + [f"rp{n}" for n in range(1, 12)] + ["VSS"]))
    cascode = chain(["Y", "rc1", "rc2", "VC"])
    master = flipped(chain(["S", "rs1", "VSS"]))
    detector = chain(["VDET"] + [f"rd{n}" for n in range(1, 12)] + ["VSS"])
    units = [dummy] + pull_down + cascode + master + detector + [dummy]
    body, _tracks = resistor_array(col, units, UNIT, {"D", "Y", "VC", "S", "VDET", "VSS"})

    # compensation capacitor over the resistor bodies, bottom plate on VSS
    left = x + 1.0
    bottom = snap(body + (UNIT - 22.0) / 2)
    plate = mim(c, left, bottom, left + 22.0, bottom + 22.0)
    col.exits.append(("VSS", bottom + 5.0, plate[2] - 0.1, "met3"))
    col.plate = (plate[2], snap(bottom + 16.0))

    # level shift, thick stage then thin stage
    group(col, [[Mos("nhv", 1, 0.5, ["D"], ["DN", "VSS"])]], "VSS", "p")
    group(col, [[Mos("phv", 2, 0.5, ["D"], ["DN", "VDDL"])]], "VDDL", "n")
    group(col, [[Mos("nlv", 0.5, 0.15, ["DN"], ["BIAS_OK", "VSS"])]], "VSS", "p")
    group(col, [[Mos("plv", 1, 0.15, ["DN"], ["BIAS_OK", "VDDL"])]], "VDDL", "n")
    return col


# TRANSISTORS

def unit_pair(first, second, gates=("X", "X")):
    """Two 16/8 mirror units on one diffusion, sharing their VIN source."""
    return Mos("phv", 16, 8, list(gates), [first, "VIN", second])


def cascode(drain, source, fingers):
    diffs = [drain] + [source, drain] * (fingers // 2) if fingers > 1 else [drain, source]
    return Mos("phv", 16, 1, ["VC"] * fingers, diffs)


def actives(c, x, y):
    col = Column(c, x, y)

    # mirror units, master, amplifier and buffer outputs about the centre, single units in the middle row
    # The two outer rows must be separate lists, since group() starts a tap strip at every row
    # that is not its first one by identity.
    def outer():
        return [unit_pair("XM", "EAM"), unit_pair("BUFM", "BUFM"), unit_pair("EAM", "XM")]

    group(col, [
        outer(),
        [unit_pair("T", "CMPM"), unit_pair("Y", "NB", ("Y", "X")), unit_pair("DETM", "TD")],
        outer(),
        [cascode("X", "XM", 4), cascode("IB_EA", "EAM", 4), cascode("IB_BUF", "BUFM", 4),
         cascode("IB_CMP", "CMPM", 1), cascode("VDET", "DETM", 1)],
    ], "VIN", "n")

    # amplifier and detector pairs, each in a well on its tail
    group(col, [[Mos("phv", 8, 2, ["VREF", "FB"], ["NA", "T", "G"])]], "T", "n")
    group(col, [[Mos("phv", 4, 2, ["VREF", "VDET"], ["D", "TD", "VSS"])]], "TD", "n")

    # amplifier load, cascode bias sinks, start-up, native follower
    group(col, [
        [Mos("nhv", 2, 8, ["NA", "NA"], ["NA", "VSS", "G"]), Mos("nhv", 2, 8, ["NB", "NB"], ["NB", "VSS", "VC"]),
         Mos("nhv", 1, 2, ["VREF"], ["X", "S"])],
        [Mos("nnat", 20, 1, ["G"], ["X", "S"])],
    ], "VSS", "p")
    return col


# CELL

def bias(name="dh_bias"):
    c = Canvas(name)
    left = passives(c, 0.0, 0.0)
    nets = {exit[0] for exit in left.exits} | {"G"}
    left.trunks = left.channel(["VSS", "G"], extend=[net for net in nets if net in RAILS or net in PORTS],
                               last=[net for net in OUTPUTS if net in nets])
    right = actives(c, left.x + left.width + ITEM_GAP, 0.0)
    nets = {exit[0] for exit in right.exits}
    right.trunks = right.channel(["VSS"], extend=[net for net in nets if net in RAILS or net in PORTS],
                                 last=[net for net in OUTPUTS if net in nets])
    columns = [left, right]
    top = max(col.y for col in columns)

    # top plate down to its trunk on met4
    # The plate's trunk has no exit of its own, so it is drawn down from the column's top.
    x_trunk, _low, _high = left.trunks["G"]
    plate_x, plate_y = left.plate
    c.box("met4", plate_x - 1.0, plate_y - 0.3, x_trunk + 0.3, plate_y + 0.3)
    c.box("met3", x_trunk - 0.2, plate_y - 0.3, x_trunk + 0.2, top)
    via3(c, x_trunk, plate_y)

    # rails and pins
    right_edge = right.x + right.width + 1.0
    rail_y, level = {}, top + 1.0
    for net in RAILS + [net for net in WIDE if net not in RAILS]:
        half = WIDE.get(net, 0.5) / 2
        rail_y[net] = snap(level + half)
        level += 2 * half + 0.7
    pin_y = snap(level + 1.0)
    labelled = set()
    for col in columns:
        for net, (x, _low, high) in col.trunks.items():
            pinned = net in PORTS and net not in WIDE and net not in labelled
            if net not in rail_y and not pinned:
                continue
            end = pin_y if pinned else rail_y[net]
            c.box("met3", x - 0.2, high, x + 0.2, end + 0.2)
            if net in rail_y:
                via2(c, x, rail_y[net])
            if pinned:
                c.label("met3", net, x, pin_y)
                labelled.add(net)
    for net, y in rail_y.items():
        half = WIDE.get(net, 0.5) / 2
        xs = [col.trunks[net][0] for col in columns if net in col.trunks]
        low, high = (-1.0, right_edge) if net in WIDE else (min(xs) - 0.2, max(xs) + 0.2)
        c.box("met2", low, y - half, high, y + half)
        if net in WIDE:
            c.label("met2", net, low + 1.0, y)
    c.box("boundary", -1.0, -1.0, right_edge, pin_y + 1.0)
    return c


def main():
    parser = argparse.ArgumentParser(description="Draw the dh_bias layout.")
    parser.add_argument("--out", default="build/layout/dh_bias.gds")
    arguments = parser.parse_args()
    bias().save(arguments.out)


if __name__ == "__main__":
    main()
