"""EXTBlock over the rppd bodies"""
import sys

import klayout.db as db

# Magic writes rppd without EXTBlock, which both Magic's GDS reader and the
# kit's decks need to see a resistor. Cover the poly, heads included, with
# 0.18 um to spare (Rppd.d).
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
polyres = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0))) + polyres
extblock = layout.layer(111, 0)
margin = int(round(0.18 / layout.dbu))

count = 0
for body in poly.merged().interacting(polyres).each():
    top.shapes(extblock).insert(body.bbox().enlarged(margin, margin))
    count += 1

layout.write(path)
print(f"{path}: EXTBlock over {count} rppd")
