"""Add the EXTBlock marker (111/0) that Magic leaves out of its GDS over every rppd body (PolyRes, 128/0)."""

import sys

import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    cell.shapes(extblock).insert(cell.shapes(polyres))
layout.write(target)
