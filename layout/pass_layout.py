import argparse
import sys

from kit_shapes import Canvas, contact_column, ring, tap_strip, via1, via2
from straps import cuts_mohm, limit_ma, strap_mohm

# SIZES
BLOCK = 50              # fingers in a 1 mm block
ROWS = 6                # two blocks to a row
SENSE_ROW = 3
W = 20.0
L = 0.5
SD = 0.5
PITCH = L + SD
CHANNEL = 6.0           # between the diffusions of two rows, with a tap strip in the middle
ROW_PITCH = W + CHANNEL
SD_MET1 = 0.46          # source and drain met1, wider than the contact column for current

# STRAP RULES
# Current density is held to DCCURRENTDENSITY AVERAGE of the kit's technology LEF (Iavg_max at
# Tj = 90 C): 2.8 mA/um on met1 and met2, 6.8 mA/um on met3 and met4, and 0.36, 0.29 and 0.48 mA
# for each mcon, via1 and via2 or via3 cut. The kit gives no figure at 125 C, so every strap and
# via array is drawn for MARGIN times LIMIT_MA at those figures.
LIMIT_MA = 150.0
MARGIN = 4.0
STRAP_MAX_MOHM = 50.0

# The VIN stripe lies over the lower half of each row and the VOUT stripe over the upper half,
# and a VOUT met3 strip over the VOUT stripe reaches the met4 plate through a hole in the VIN plate.
VIN_STRIPE = (0.1, 9.7)
VOUT_STRIPE = (10.3, 19.9)
VOUT_STRIP = (13.9, 16.3)
VOUT_VIA2 = (14.0, 14.8)
VOUT_VIA3 = (15.4, 16.2)
WIDE_SPACE = 0.4        # met3 next to metal 3 um wide or more


def gate_x(index):
    return SD + index * PITCH + L / 2


def column_x(index):
    return index * PITCH + SD / 2


def row_plan(sense):
    """Gate and diffusion nets of a row, west to east. The sense finger sits between the blocks
    with a dummy on its drain side, so that it has a pass finger's neighbours."""
    diffs = ["VIN", "VOUT"] * (BLOCK // 2) + ["VIN"]
    if sense:
        return ["GATE"] * (BLOCK + 1) + ["VIN"] + ["GATE"] * BLOCK, diffs + ["ISENSE", "VIN"] + diffs[1:]
    return ["GATE"] * (2 * BLOCK), diffs + diffs[1:]


class Counts:
    def __init__(self):
        self.cuts = {}              # (net, layer): cuts
        self.columns = {"VIN": 0, "VOUT": 0}
        self.fingers = 0

    def add(self, net, layer, count):
        self.cuts[net, layer] = self.cuts.get((net, layer), 0) + count


def cuts(c, counts, net, layer, x1, y1, x2, y2, size, space):
    c.cuts(layer, x1, y1, x2, y2, size, space)
    per_axis = [max(1, int((high - low + space) // (size + space))) for low, high in ((x1, x2), (y1, y2))]
    counts.add(net, layer, per_axis[0] * per_axis[1])


# ROW

def gate_head(c, x, y, top):
    """Poly contact at the diffusion's edge y, above it when top; returns the y span of its li."""
    low, high = (y + 0.36, y + 0.53) if top else (y - 0.53, y - 0.36)
    c.box("licon", x - 0.085, low, x + 0.085, high)
    return low - 0.02, high + 0.02


def row(c, counts, y, gates, diffs, bus_x):
    """One row of fingers from x = 0 at height y. Returns its length and the via1 that takes
    ISENSE up to met2, if the row has one."""
    length = len(gates) * PITCH + SD
    top = y + W
    c.box("diff", 0, y, length, top)
    c.box("psdm", -0.125, y - 0.125, length + 0.125, top + 0.125)
    for edge in (top, y):
        low, high = (edge + 0.26, edge + 0.63) if edge == top else (edge - 0.63, edge - 0.26)
        c.box("npc", 0, low, length, high)

    # fingers with contacts at both ends
    runs, sense_tap = [], None
    for index, net in enumerate(gates):
        x = gate_x(index)
        c.box("poly", x - L / 2, y - 0.61, x + L / 2, top + 0.61)
        for edge, is_top in ((top, True), (y, False)):
            li_low, li_high = gate_head(c, x, edge, is_top)
            if net == "GATE":
                c.box("mcon", x - 0.085, li_low + 0.02, x + 0.085, li_high - 0.02)
            else:
                # dummy, joined on li to its VIN neighbour
                neighbour = column_x(index + 1)
                c.box("li", x - 0.165, li_low, neighbour + 0.085, li_high)
                low, high = (top - 0.04, li_high) if is_top else (li_low, y + 0.04)
                c.box("li", neighbour - 0.085, low, neighbour + 0.085, high)
        if net == "GATE":
            if runs and runs[-1][1] == index - 1:
                runs[-1][1] = index
            else:
                runs.append([index, index])
            counts.fingers += 1

    # gate bars, the first run to the bus, the others bridged on met2
    for number, (first, last) in enumerate(runs):
        west = bus_x if number == 0 else gate_x(first) - 0.145
        for edge, sign in ((top, 1), (y, -1)):
            c.box("li", gate_x(first) - 0.165, edge + sign * 0.34, gate_x(last) + 0.165, edge + sign * 0.55)
            c.box("met1", west, edge + sign * 0.33, gate_x(last) + 0.145, edge + sign * 0.59)
            if number > 0:
                start, end = gate_x(runs[number - 1][1]), gate_x(first)
                via1(c, start, edge + sign * 0.46)
                via1(c, end, edge + sign * 0.46)
                c.box("met2", start - 0.16, edge + sign * 0.31, end + 0.16, edge + sign * 0.61)

    # source and drain columns, stripes and their vias
    for index, net in enumerate(diffs):
        x = column_x(index)
        contact_column(c, x, y + 0.12, top - 0.12)
        if net == "ISENSE":
            c.box("met1", x - 0.145, top - 0.1, x + 0.145, top + 2.06)
            via1(c, x, top + 1.9)
            sense_tap = (x, top + 1.9)
            continue
        c.box("met1", x - SD_MET1 / 2, y + 0.06, x + SD_MET1 / 2, top - 0.06)
        counts.columns[net] += 1
        counts.add(net, "mcon", max(1, int((W - 0.24 + 0.19) // 0.36)))  # as contact_column places them
        low, high = VIN_STRIPE if net == "VIN" else VOUT_STRIPE
        cuts(c, counts, net, "via1", x - 0.075, y + low + 0.1, x + 0.075, y + high - 0.1, 0.15, 0.17)

    for low, high in (VIN_STRIPE, VOUT_STRIPE):
        c.box("met2", -0.05, y + low, length + 0.05, y + high)

    # VIN stripe to the met3 plate between the via1 columns
    for index in range(len(gates)):
        x = gate_x(index)
        cuts(c, counts, "VIN", "via2", x - 0.1, y + VIN_STRIPE[0] + 0.15, x + 0.1, y + VIN_STRIPE[1] - 0.15, 0.2, 0.2)

    # VOUT stripe to its met3 strip, and on to the met4 plate
    c.box("met3", -0.1, y + VOUT_STRIP[0], length + 0.1, y + VOUT_STRIP[1])
    places = [gate_x(index) for index in range(len(gates))]
    places += [column_x(index) for index, net in enumerate(diffs) if net != "VOUT"]
    for x in places:
        cuts(c, counts, "VOUT", "via2", x - 0.1, y + VOUT_VIA2[0], x + 0.1, y + VOUT_VIA2[1], 0.2, 0.2)
    cuts(c, counts, "VOUT", "via3", 0.3, y + VOUT_VIA3[0], length - 0.3, y + VOUT_VIA3[1], 0.2, 0.2)
    return length, sense_tap


# PASS DEVICE

def pass_device(name="dh_pass"):
    c = Canvas(name)
    counts = Counts()
    bus = (-2.6, -1.6)          # gate bus, on the west side, toward the core's buffer
    lengths, sense_tap = [], None
    for number in range(ROWS):
        gates, diffs = row_plan(number == SENSE_ROW)
        length, tap = row(c, counts, number * ROW_PITCH, gates, diffs, bus[1])
        lengths.append(length)
        sense_tap = tap or sense_tap
    length = max(lengths)
    top = (ROWS - 1) * ROW_PITCH + W

    # gate bus
    c.box("met1", bus[0], -0.59, bus[1], top + 0.59)

    # n-well at VIN in its tap ring, with a tap strip between rows
    x1, y1, x2, y2 = -3.0, -1.5, length + 1.5, top + 1.5
    ring(c, x1, y1, x2, y2, "n")
    for number in range(ROWS - 1):
        tap_strip(c, x1, x2, number * ROW_PITCH + W + CHANNEL / 2, "n")
    c.box("nwell", x1 - 1.0, y1 - 1.0, x2 + 1.0, y2 + 1.0)
    c.box("hvi", x1 - 1.5, y1 - 1.5, x2 + 1.5, y2 + 1.5)
    west, east = x1 - 1.5, x2 + 1.5

    # ring to the VIN plate along its east side
    tie = x2 + 0.25
    c.box("met2", tie - 0.2, y1, tie + 0.2, y2)
    step = 2.0
    for n in range(int((y2 - y1 - 1.0) // step)):
        via1(c, tie, y1 + 0.5 + n * step)
        via2(c, tie, y1 + 1.5 + n * step)

    # VIN plate on met3 with a hole for each row's VOUT strip, VOUT plate on met4
    plate_west, plate_low, plate_high = -1.0, y1 - 0.5, y2 + 0.5
    holes = [(-0.1 - WIDE_SPACE, number * ROW_PITCH + VOUT_STRIP[0] - WIDE_SPACE,
              lengths[number] + 0.1 + WIDE_SPACE, number * ROW_PITCH + VOUT_STRIP[1] + WIDE_SPACE)
             for number in range(ROWS)]
    bottom = plate_low
    for hx1, hy1, hx2, hy2 in holes:
        c.box("met3", plate_west, bottom, east, hy1)
        c.box("met3", plate_west, hy1, hx1, hy2)
        c.box("met3", hx2, hy1, east, hy2)
        bottom = hy2
    c.box("met3", plate_west, bottom, east, plate_high)
    c.box("met4", plate_west, plate_low, east, plate_high)

    # pins: VIN and VOUT on the east edge, GATE and ISENSE on the west edge
    middle = (plate_low + plate_high) / 2
    c.label("met3", "VIN", east - 0.5, middle)
    c.label("met4", "VOUT", east - 0.5, middle)
    gate_y = 2 * ROW_PITCH + W + CHANNEL / 2
    for n in range(3):
        via1(c, (bus[0] + bus[1]) / 2, gate_y - 0.4 + n * 0.4)
    c.box("met2", west, gate_y - 0.6, bus[1], gate_y + 0.6)
    c.label("met2", "GATE", west + 0.3, gate_y)
    sense_x, sense_y = sense_tap
    c.box("met2", west, sense_y - 0.15, sense_x + 0.16, sense_y + 0.15)
    c.label("met2", "ISENSE", west + 0.3, sense_y)
    c.box("boundary", west, y1 - 1.5, east, y2 + 1.5)

    plate = {"length": east, "height": plate_high - plate_low,
             "holes": sum(hy2 - hy1 for _hx1, hy1, _hx2, hy2 in holes)}
    return c, counts, plate


# STRAP ESTIMATES

def estimates(counts, plate):
    """Pieces of each strap from pin to fingers, as (net, piece, milliohm, allowed mA, carried mA).
    Each piece is taken to carry the whole current end to end, which overstates the plates
    and stripes, since they hand the current on along their whole length."""
    share = LIMIT_MA / counts.fingers
    pieces = []
    for net in ("VIN", "VOUT"):
        columns = counts.columns[net]
        if net == "VIN":
            width = plate["height"] - plate["holes"]
            pieces.append((net, "met3 plate", strap_mohm("met3", plate["length"], width), limit_ma("met3", width), LIMIT_MA))
            # met2 from a via2 to the via1 column one finger away
            stripe = VIN_STRIPE[1] - VIN_STRIPE[0]
            pieces.append((net, "met2 stripes", strap_mohm("met2", PITCH, stripe, columns),
                           limit_ma("met2", stripe), 2 * share))
        else:
            width = plate["height"]
            pieces.append((net, "met4 plate", strap_mohm("met4", plate["length"], width), limit_ma("met4", width), LIMIT_MA))
            pieces.append((net, "via3", cuts_mohm("via3", counts.cuts[net, "via3"]),
                           limit_ma("via3", counts.cuts[net, "via3"]), LIMIT_MA))
            # met2 from the far end of a via1 column to the via2 rows, across two columns' width
            reach = VOUT_STRIPE[1] - VOUT_VIA2[0]
            pieces.append((net, "met2 stripes", strap_mohm("met2", reach, 2 * PITCH, columns),
                           limit_ma("met2", 2 * PITCH), 2 * share))
        pieces.append((net, "via2", cuts_mohm("via2", counts.cuts[net, "via2"]),
                       limit_ma("via2", counts.cuts[net, "via2"]), LIMIT_MA))
        pieces.append((net, "via1", cuts_mohm("via1", counts.cuts[net, "via1"]),
                       limit_ma("via1", counts.cuts[net, "via1"]), LIMIT_MA))
        # half of each finger's current runs along its column from under the other net's stripe
        pieces.append((net, "met1 columns", strap_mohm("met1", W / 2, SD_MET1, columns),
                       limit_ma("met1", SD_MET1), share))
        pieces.append((net, "mcon", cuts_mohm("mcon", counts.cuts[net, "mcon"]),
                       limit_ma("mcon", counts.cuts[net, "mcon"]), LIMIT_MA))
    return pieces


def report(pieces):
    """Print the estimates; returns the faults found."""
    faults = []
    print(f"{'net':5} {'piece':13} {'mOhm':>7} {'margin':>7}")
    for net in ("VIN", "VOUT"):
        total = 0.0
        for piece_net, piece, mohm, allowed, carried in pieces:
            if piece_net != net:
                continue
            total += mohm
            print(f"{net:5} {piece:13} {mohm:7.2f} {allowed / carried:7.1f}")
            if allowed < MARGIN * carried:
                faults.append(f"{net} {piece} carries {carried:.3g} mA against {allowed:.3g} mA at 90 C")
        print(f"{net:5} {'strap':13} {total:7.2f}")
        if total > STRAP_MAX_MOHM:
            faults.append(f"{net} strap is {total:.1f} mOhm, over {STRAP_MAX_MOHM:g}")
    return faults


def main():
    parser = argparse.ArgumentParser(description="Draw the dh_pass layout and estimate its straps.")
    parser.add_argument("--out", default="build/layout/dh_pass.gds")
    arguments = parser.parse_args()
    canvas, counts, plate = pass_device()
    box = canvas.cell.dbbox()
    print(f"dh_pass: {box.width():.2f} by {box.height():.2f} um, {counts.fingers} gate fingers")
    faults = report(estimates(counts, plate))
    canvas.save(arguments.out)
    if faults:
        sys.exit("\n".join(faults))


if __name__ == "__main__":
    main()
