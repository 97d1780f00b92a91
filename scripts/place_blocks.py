"""Places drawn blocks side by side in one GDS, in the order given, for the datasheet's plot."""
import argparse

import klayout.db as db

GAP = 20.0

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("out")
parser.add_argument("blocks", nargs="+")
arguments = parser.parse_args()

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("dh_blocks")
x = 0.0
for path in arguments.blocks:
    part = db.Layout()
    part.read(path)
    source = part.top_cell()
    box = source.dbbox()
    target = layout.create_cell(source.name)
    target.copy_tree(source)
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
    x += box.width() + GAP
layout.write(arguments.out)
