import argparse
import sys
from pathlib import Path

from kit_shapes import Canvas, ring, snap, via1

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from ladder_netlist import CODES, WIDTH_UM, length_for, segments  # noqa: E402

# SIZES
GAP = 1.0               # poly to poly between strips, room for one tap wire
PITCH = WIDTH_UM + GAP
HEAD = 2.08             # poly beyond the body at each end
SLOT = (0.19, 2.0)      # poly resistor licon
SLOT_SPACE = 0.52
WIRE = 0.4              # met1 tap wire down a gap
VIA_DROP = 1.0          # from the bottom heads to the via row
RING_CLEAR = 1.5        # from the array's poly to the inside of the tap ring
PIN_DROP = 1.5          # met2 pin stubs below the ring

# res_xhigh_po is read by Magic where URPM, POLYRES, POLY and NPC meet. PSDM is what Magic
# itself writes over it, so it is drawn too. Magic gives the first 0.08 um of POLYRES at each end
# to the head and adds 0.16 um back, so the POLYRES length is the schematic's l.


def strip(c, x, length):
    """One 5.73 um strip centred on x, body from 0 to length; returns the met1 boxes of its heads."""
    half = WIDTH_UM / 2
    c.box("poly", x - half, -HEAD, x + half, length + HEAD)
    c.box("polyres", x - half, 0, x + half, length)
    heads = {}
    for side, inner, outer in (("bottom", 0.0, -SLOT[1]), ("top", length, length + SLOT[1])):
        c.cuts("licon", x - half + 0.08, min(inner, outer), x + half - 0.08, max(inner, outer),
               SLOT[0], SLOT_SPACE)
        c.box("li", x - half, min(inner, outer) - 0.08, x + half, max(inner, outer) + 0.08)
        c.cuts("mcon", x - half + 0.17, min(inner, outer), x + half - 0.17, max(inner, outer), 0.17, 0.19)
        box = (x - half + 0.08, min(inner, outer) - 0.06, x + half - 0.08, max(inner, outer) + 0.06)
        c.box("met1", *box)
        heads[side] = box
    return heads


def column_x(index):
    return index * PITCH


def plan():
    """Strips west to east: (bottom net, top net, length). Current turns at every joint, so
    joints alternate between the two ends, and each lies in the gap between its two strips."""
    units = []
    for number, (upper, lower, ohm) in enumerate(segments()):
        ends = (upper, lower) if number % 2 == 0 else (lower, upper)
        units.append((*ends, length_for(ohm)))
    dummies = [("VSS", "VSS", units[0][2]), ("VSS", "VSS", units[-1][2])]
    return [dummies[0]] + units + [dummies[1]]


def ladder(name="dh_ladder"):
    c = Canvas(name)
    units = plan()
    half = WIDTH_UM / 2

    # strips
    heads = [strip(c, column_x(index), length) for index, (_b, _t, length) in enumerate(units)]
    west, east = column_x(0) - half, column_x(len(units) - 1) + half
    tallest = max(length for _b, _t, length in units) + HEAD

    # implants over the whole array
    c.box("urpm", west - 0.2, -HEAD - 0.2, east + 0.2, tallest + 0.2)
    c.box("npc", west - 0.095, -HEAD - 0.095, east + 0.095, tallest + 0.095)
    c.box("psdm", west - 0.11, -HEAD - 0.11, east + 0.11, tallest + 0.11)

    # substrate ring at VSS
    via_y = snap(-HEAD - VIA_DROP)
    ring_box = (west - RING_CLEAR, snap(via_y - 0.8), east + RING_CLEAR, snap(tallest + RING_CLEAR))
    ring(c, *ring_box, "p")
    ring_bottom = ring_box[1] - 0.25
    ring_top = ring_box[3] + 0.25
    pin_y = ring_box[1] - 0.5 - PIN_DROP

    # joints, in the gap between the two strips that they join
    taps = {f"T{code}" for code in range(CODES)}
    pins = []
    for index in range(len(units) - 1):
        for side, position in (("bottom", 0), ("top", 1)):
            net = units[index][position]
            if net != units[index + 1][position]:
                continue
            left, right = heads[index][side], heads[index + 1][side]
            middle = column_x(index) + PITCH / 2
            low, high = min(left[1], right[1]), max(left[3], right[3])
            c.box("met1", left[2], left[1], middle + WIRE / 2, left[3])
            c.box("met1", middle - WIRE / 2, right[1], right[0], right[3])
            c.box("met1", middle - WIRE / 2, low, middle + WIRE / 2, high)
            if net in taps:
                c.box("met1", middle - WIRE / 2, via_y, middle + WIRE / 2, low)
                pins.append((net, middle))
            else:
                # the joints of the top and bottom strings keep the schematic's names when
                # extracted, so that a bench can set their operating point by name
                c.label("met1", net, middle, (low + high) / 2)

    # VOUT from the first strip's foot
    assert units[1][0] == "VOUT"
    c.box("met1", column_x(1) - WIRE / 2, via_y, column_x(1) + WIRE / 2, heads[1]["bottom"][1])
    pins.append(("VOUT", column_x(1)))

    # dummies and the VSS end onto the ring
    for index in (0, len(units) - 1):
        x = column_x(index)
        c.box("met1", x - WIRE / 2, ring_bottom, x + WIRE / 2, heads[index]["bottom"][1])
        c.box("met1", x - WIRE / 2, heads[index]["top"][3], x + WIRE / 2, ring_top)

    # pins on the south edge
    for net, x in pins:
        via1(c, x, via_y)
        c.box("met2", x - 0.15, pin_y, x + 0.15, via_y)
        c.label("met2", net, x, pin_y + 0.2)
    via1(c, column_x(0), ring_bottom)
    c.box("met2", column_x(0) - 0.15, pin_y, column_x(0) + 0.15, ring_bottom)
    c.label("met2", "VSS", column_x(0), pin_y + 0.2)

    c.box("boundary", ring_box[0] - 1.0, pin_y, ring_box[2] + 1.0, ring_box[3] + 1.5)
    return c, units


def main():
    parser = argparse.ArgumentParser(description="Draw the dh_ladder layout.")
    parser.add_argument("--out", default="build/layout/dh_ladder.gds")
    arguments = parser.parse_args()
    c, units = ladder()
    c.save(arguments.out)
    box = c.cell.dbbox()
    print(f"dh_ladder: {box.width():.2f} by {box.height():.2f} um, {len(units) - 2} segments and 2 dummies")


if __name__ == "__main__":
    main()
