import argparse

from kit_shapes import Canvas, Column, Mos, group, snap

PORTS = ["A", "Y", "YB", "VHIGH", "VDDL", "VSS"]


def level_shifter(name="dh_lvlshift"):
    c = Canvas(name)
    col = Column(c, 0.0, 0.0)

    # input inverter, 1.8 V
    group(col, [[Mos("nlv", 0.5, 0.15, ["A"], ["ab", "VSS"])]], "VSS", "p")
    group(col, [[Mos("plv", 1, 0.15, ["A"], ["ab", "VDDL"])]], "VDDL", "n")

    # latch, pull-downs sharing their source
    group(col, [[Mos("nhv", 8, 0.5, ["A", "ab"], ["YB", "VSS", "Y"])]], "VSS", "p")
    group(col, [[Mos("phv", 1, 2, ["Y", "YB"], ["YB", "VHIGH", "Y"])]], "VHIGH", "n")

    # power-up keeper, native
    group(col, [[Mos("nnat", 1, 4, ["Y"], ["YB", "VSS"])]], "VSS", "p")

    # pins at the top of the trunks
    trunks = col.channel(PORTS, extend=PORTS)
    top = col.y
    for net in PORTS:
        x, _low, _high = trunks[net]
        c.box("met3", x - 0.2, top - 0.2, x + 0.2, top + 1.0)
        c.label("met3", net, x, top + 0.8)
    c.box("boundary", -1.0, -1.0, snap(col.x + col.width + 1.0), top + 2.0)
    return c


def main():
    parser = argparse.ArgumentParser(description="Draw the dh_lvlshift layout.")
    parser.add_argument("--out", default="build/layout/dh_lvlshift.gds")
    arguments = parser.parse_args()
    level_shifter().save(arguments.out)


if __name__ == "__main__":
    main()
