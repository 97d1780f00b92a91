from collections import namedtuple
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20), "urpm": (79, 20), "polyres": (66, 13), "boundary": (235, 4),
}
LABEL_TYPE = 5
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def label(self, layer, text, x, y):
        index = self.layout.layer(LAYERS[layer][0], LABEL_TYPE)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Fill a rectangle with square cuts, centred, at least one."""
        def places(low, high):
            count = max(1, int((high - low + space) // (size + space)))
            start = (low + high) / 2 - (count * size + (count - 1) * space) / 2
            return [snap(start + n * (size + space)) for n in range(count)]
        for x in places(x1, x2):
            for y in places(y1, y2):
                self.box(layer, x, y, x + size, y + size)

    def save(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# CONTACTS AND VIAS

def via1(c, x, y):
    c.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    c.box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    c.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(c, x, y):
    c.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    c.box("met2", x - 0.19, y - 0.15, x + 0.19, y + 0.15)
    c.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via2_via3(c, x, y):
    """met2 to met4 at (x, y), with the via3 beside the via2 rather than stacked on it."""
    via2(c, x, y)
    c.box("met3", x - 0.3, y - 0.3, x + 1.0, y + 0.3)
    c.box("via3", x + 0.5, y - 0.1, x + 0.7, y + 0.1)
    c.box("met4", x + 0.3, y - 0.3, x + 0.9, y + 0.3)


def contact_column(c, x, y1, y2):
    """Diffusion to met1 along a vertical strip centred on x."""
    c.cuts("licon", x - 0.085, y1, x + 0.085, y2, 0.17, 0.17)
    c.box("li", x - 0.085, y1 - 0.08, x + 0.085, y2 + 0.08)
    c.cuts("mcon", x - 0.085, y1, x + 0.085, y2, 0.17, 0.19)
    c.box("met1", x - 0.145, y1 - 0.06, x + 0.145, y2 + 0.06)


# TAPS

def ring(c, x1, y1, x2, y2, tap_type):
    """Tap ring just outside the box, with met1 over its whole length."""
    implant = "psdm" if tap_type == "p" else "nsdm"
    sides = [(x1 - 0.5, y1 - 0.5, x2 + 0.5, y1), (x1 - 0.5, y2, x2 + 0.5, y2 + 0.5),
             (x1 - 0.5, y1, x1, y2), (x2, y1, x2 + 0.5, y2)]
    for index, (a, b, d, e) in enumerate(sides):
        c.box("tap", a, b, d, e)
        c.box(implant, a - 0.125, b - 0.125, d + 0.125, e + 0.125)
        if index < 2:
            middle = (b + e) / 2
            c.cuts("licon", a + 0.2, middle - 0.085, d - 0.2, middle + 0.085, 0.17, 0.51)
            c.cuts("mcon", a + 0.2, middle - 0.085, d - 0.2, middle + 0.085, 0.17, 0.55)
            c.box("li", a + 0.085, middle - 0.165, d - 0.085, middle + 0.165)
            c.box("met1", a + 0.085, middle - 0.165, d - 0.085, middle + 0.165)
        else:
            middle = (a + d) / 2
            c.cuts("licon", middle - 0.085, b + 0.5, middle + 0.085, e - 0.5, 0.17, 0.51)
            c.cuts("mcon", middle - 0.085, b + 0.5, middle + 0.085, e - 0.5, 0.17, 0.55)
            c.box("li", middle - 0.165, b - 0.25, middle + 0.165, e + 0.25)
            c.box("met1", middle - 0.165, b - 0.25, middle + 0.165, e + 0.25)
    return x2 + 0.25, y1 - 0.25


def tap_strip(c, x1, x2, y, tap_type):
    """A tap across a ring at y, joined to it on li, so that no diffusion is far from a tap."""
    implant = "psdm" if tap_type == "p" else "nsdm"
    c.box("tap", x1 - 0.5, y - 0.25, x2 + 0.5, y + 0.25)
    c.box(implant, x1 - 0.625, y - 0.375, x2 + 0.625, y + 0.375)
    c.cuts("licon", x1 + 0.2, y - 0.085, x2 - 0.2, y + 0.085, 0.17, 0.51)
    c.box("li", x1 - 0.415, y - 0.165, x2 + 0.415, y + 0.165)


SD = 0.5            # source and drain width, one contact column
BUS_PITCH = 0.6     # met2 buses and tracks
TRUNK_PITCH = 0.9   # met3 trunks in a channel
DEVICE_GAP = 1.5
ITEM_GAP = 3.0

Mos = namedtuple("Mos", "kind w l gates diffs")
MOS_KINDS = {  # kind: (implant, thick oxide, native)
    "nhv": ("nsdm", True, False), "phv": ("psdm", True, False), "nnat": ("nsdm", True, True),
    "nlv": ("nsdm", False, False), "plv": ("psdm", False, False),
}


# DEVICES

def mosfet(c, x, y, device):
    """Vertical gates over one diffusion from (x, y); every gate is contacted above it.

    Returns the pins as (net, x, y, side): a gate pin's met1 ends at y and runs up from
    there, a source or drain pin's met1 starts at y and runs down."""
    implant, thick, native = MOS_KINDS[device.kind]
    w, l = device.w, device.l
    length = len(device.gates) * (l + SD) + SD
    top = y + w
    c.box("diff", x, y, x + length, top)
    c.box(implant, x - 0.125, y - 0.125, x + length + 0.125, top + 0.125)
    if thick and implant == "nsdm":
        c.box("hvntm", x - 0.185, y - 0.185, x + length + 0.185, top + 0.185)
    if native:
        c.box("lvtn", x + SD - 0.18, y - 0.18, x + length - SD + 0.18, top + 0.18)
    c.box("npc", x, top + 0.26, x + length, top + 0.63)

    pins = []
    for index, net in enumerate(device.diffs):
        center = x + index * (l + SD) + SD / 2
        if net:
            contact_column(c, center, y + 0.12, top - 0.12)
            pins.append((net, center, y + 0.06, "down"))
    for index, net in enumerate(device.gates):
        left = x + SD + index * (l + SD)
        center = left + l / 2
        c.box("poly", left, y - 0.25, left + l, top + 0.61)
        if l < 0.37:
            c.box("poly", center - 0.185, top + 0.2, center + 0.185, top + 0.61)
        c.box("licon", center - 0.085, top + 0.36, center + 0.085, top + 0.53)
        c.box("li", center - 0.165, top + 0.34, center + 0.165, top + 0.55)
        c.box("mcon", center - 0.085, top + 0.36, center + 0.085, top + 0.53)
        c.box("met1", center - 0.145, top + 0.33, center + 0.145, top + 0.59)
        pins.append((net, center, top + 0.33, "up"))
    return pins, length


def series(kind, w, l, count, first, last, gate):
    """count gates in series on one diffusion; only its two ends are contacted."""
    return Mos(kind, w, l, [gate] * count, [first] + [None] * (count - 1) + [last])

def resistor(c, x, y, l):
    """res_high_po 0.35 um wide, body from y to y + l; returns the outer ends of its met1 heads."""
    c.box("poly", x - 0.175, y - 2.08, x + 0.175, y + l + 2.08)
    c.box("polyres", x - 0.175, y, x + 0.175, y + l)
    c.box("psdm", x - 0.285, y - 2.19, x + 0.285, y + l + 2.19)
    c.box("npc", x - 0.27, y - 2.175, x + 0.27, y + l + 2.175)
    c.box("rpm", x - 0.635, y - 2.28, x + 0.635, y + l + 2.28)
    for low, high in ((y - 2.0, y), (y + l, y + l + 2.0)):
        c.box("licon", x - 0.095, low, x + 0.095, high)
        c.box("li", x - 0.175, low - 0.08, x + 0.175, high + 0.08)
        c.cuts("mcon", x - 0.085, low, x + 0.085, high, 0.17, 0.19)
        c.box("met1", x - 0.145, low - 0.06, x + 0.145, high + 0.06)
    return y - 2.06, y + l + 2.06


# WIRING

def buses(c, pins, levels):
    """Join the pins of each net with a met2 bus at levels[net]; returns (net, y, left end)."""
    found = {}
    for net, x, y, side in pins:
        level = levels[net]
        if side == "up":
            c.box("met1", x - 0.145, y, x + 0.145, level + 0.16)
        else:
            c.box("met1", x - 0.145, level - 0.16, x + 0.145, y)
        via1(c, x, level)
        low, high = found.get(net, (x, x))
        found[net] = (min(low, x), max(high, x))
    for net, (low, high) in found.items():
        c.box("met2", low - 0.16, levels[net] - 0.15, high + 0.16, levels[net] + 0.15)
    return [(net, levels[net], low - 0.16) for net, (low, _high) in found.items()]


def stack_levels(nets, start, step):
    return {net: snap(start + index * step) for index, net in enumerate(dict.fromkeys(nets))}


class Column:
    """Items stacked upwards from (x, y), whose buses and straps run right to one channel of met3 trunks."""

    def __init__(self, canvas, x, y):
        self.c, self.x, self.y = canvas, x, y
        self.right = x
        self.exits = []    # (net, y, left end, layer)

    def add(self, width, top, exits):
        self.right = max(self.right, self.x + width)
        self.y = top + ITEM_GAP
        self.exits += exits

    def channel(self, order, extend=(), last=(), skip=()):
        """Draw the trunks; nets in extend reach up to the column's top, nets in last lie
        rightmost, where nothing crosses them, and nets in skip get no trunk. Returns
        {net: (x, bottom, top)}."""
        c = self.c
        start = self.right + 2.0
        exits = [exit for exit in self.exits if exit[0] not in skip]
        nets = list(dict.fromkeys(list(order) + [exit[0] for exit in exits]))
        nets = [net for net in nets if net not in last] + list(last)
        places = {net: snap(start + index * TRUNK_PITCH) for index, net in enumerate(nets)}
        spans = {}
        for net, y, left, layer in exits:
            x = places[net]
            if layer == "met3":
                c.box("met3", left, y - 0.5, x + 0.2, y + 0.5)
            else:
                c.box("met2", left, y - 0.15, x + 0.2, y + 0.15)
                via2(c, x, y)
            spans.setdefault(net, []).append(y)
        top = self.y
        trunks = {}
        for net in nets:
            ys = spans.get(net, [top])
            high = top if net in extend else max(ys)
            c.box("met3", places[net] - 0.2, min(ys) - 0.2, places[net] + 0.2, max(high, min(ys) + 0.4) + 0.2)
            trunks[net] = (places[net], min(ys), high)
        self.width = start + len(nets) * TRUNK_PITCH - self.x
        return trunks


# GROUPS

def group(col, rows, ring_net, tap_type):
    """Rows of transistors in one guard ring. Each row has its source and drain buses below it
    and its gate buses above it, all running out of the ring to the channel."""
    c = col.c
    thick = MOS_KINDS[rows[0][0].kind][1]
    outer = 1.0 if thick else 0.4            # room for hvi and nwell around the ring
    inner = 1.2
    x0 = col.x + outer + 0.5 + inner
    y = col.y + outer + 0.5 + inner
    exits, width, strips = [], 0.0, []
    for row in rows:
        if row is not rows[0]:
            strips.append(y + 0.6)
            y += 1.8
        below = [net for device in row for net in device.diffs if net]
        levels = stack_levels(below, y, BUS_PITCH)
        y = y + len(levels) * BUS_PITCH + 0.5
        pins, x = [], x0
        for device in row:
            found, length = mosfet(c, x, y, device)
            pins += found
            x += length + DEVICE_GAP
        width = max(width, x - DEVICE_GAP - x0)
        tallest = max(device.w for device in row)
        above = [net for device in row for net in device.gates]
        gate_levels = stack_levels(above, y + tallest + 1.1, BUS_PITCH)
        exits += buses(c, [pin for pin in pins if pin[3] == "down"], levels)
        exits += buses(c, [pin for pin in pins if pin[3] == "up"], gate_levels)
        y = y + tallest + 1.1 + len(gate_levels) * BUS_PITCH + 0.6
    x1, y1 = col.x + outer + 0.5, col.y + outer + 0.5
    x2, y2 = x0 + width + inner, y - 0.6 + inner
    tie_x, tie_y = ring(c, x1, y1, x2, y2, tap_type)
    for strip in strips:
        tap_strip(c, x1, x2, strip, tap_type)
    via1(c, tie_x, tie_y)
    exits.append((ring_net, tie_y, tie_x - 0.16))
    if tap_type == "n":
        c.box("nwell", x1 - 0.5 - outer / 2, y1 - 0.5 - outer / 2, x2 + 0.5 + outer / 2, y2 + 0.5 + outer / 2)
    if thick:
        c.box("hvi", x1 - 0.5 - outer, y1 - 0.5 - outer, x2 + 0.5 + outer, y2 + 0.5 + outer)
    col.add(x2 + 0.5 + outer - col.x, y2 + 0.5 + outer,
            [(net, level, left, "met2") for net, level, left in exits])


def resistor_array(col, units, l, outside):
    """Resistors side by side, each unit (bottom net, top net, length or None for l). Heads of
    one net are joined on met2 tracks above and below; nets in outside also run to the channel.
    Returns the bottom of the bodies and {(side, net): (track y, left x, right x)}."""
    c = col.c
    pitch = 1.2
    tracks = max(5, len(units) // 6)
    x0 = col.x + 1.0 + 1.2
    body = col.y + 1.0 + 1.2 + tracks * BUS_PITCH + 2.5
    heads = {"bottom": [], "top": []}
    top_end = body
    for index, (bottom_net, top_net, length) in enumerate(units):
        x = x0 + index * pitch
        low, high = resistor(c, x, body, length or l)
        heads["bottom"].append((bottom_net, x, low, "down"))
        heads["top"].append((top_net, x, high, "up"))
        top_end = max(top_end, high)
    right = x0 + (len(units) - 1) * pitch
    exits, tracks_found = [], {}
    for side, first, step in (("bottom", body - 2.06 - 1.0, -BUS_PITCH), ("top", top_end + 1.0, BUS_PITCH)):
        spans = {}
        for net, x, _y, _side in heads[side]:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, right + 2.0 if net in outside else x))
        levels, ends = {}, []
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
            if low == high and net not in outside:
                raise ValueError(f"resistor net {net} has one head only on the {side}")
            track = next((n for n, end in enumerate(ends) if end + 0.8 < low), len(ends))
            ends[track:track + 1] = [high]
            levels[net] = snap(first + track * step)
            tracks_found[side, net] = (levels[net], low, high)
        if len(ends) > tracks:
            raise ValueError(f"{len(ends)} tracks needed on the {side}")
        for net, level, left in buses(c, heads[side], levels):
            low, high = spans[net]
            c.box("met2", left, level - 0.15, high + 0.16, level + 0.15)
            if net in outside:
                exits.append((net, level, high, "met2"))
    y2 = top_end + 1.0 + tracks * BUS_PITCH + 1.2
    x1, y1, x2 = col.x + 1.0, col.y + 1.0, right + 2.0 + 0.5 + 1.2
    tie_x, tie_y = ring(c, x1, y1, x2, y2, "p")
    via1(c, tie_x, tie_y)
    exits.append(("VSS", tie_y, tie_x - 0.16, "met2"))
    col.add(x2 + 1.0 - col.x, y2 + 1.0, exits)
    return body, tracks_found


def mim(c, x1, y1, x2, y2):
    """MIM capacitor with capm over (x1, y1, x2, y2): met3 bottom plate, met4 top plate on a
    sparse grid of via3. Returns the bottom plate's box."""
    c.box("capm", x1, y1, x2, y2)
    c.cuts("via3", x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5, 0.2, 1.8)
    c.box("met4", x1, y1, x2, y2)
    plate = (x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)
    c.box("met3", *plate)
    return plate


def chain(nets, length=None):
    """Units of a resistor string through nets. Every other unit is turned over, so that each
    joint lies on one side of the array."""
    return [(nets[n], nets[n + 1], length) if n % 2 == 0 else (nets[n + 1], nets[n], length)
            for n in range(len(nets) - 1)]
