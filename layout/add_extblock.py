"""Add the EXTBlock (111/0) that Magic leaves out of its GDS over every rppd."""

import sys

import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(extblock).insert(cell.bbox_per_layer(psd))
layout.write(target)
