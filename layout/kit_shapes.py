from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "boundary": (235, 4),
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
