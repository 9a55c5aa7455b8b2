"""Add the EXTBlock marker (111/0) over every rppd body (PolyRes, 128/0) of a GDS written by Magic."""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    cell.shapes(extblock).insert(cell.shapes(polyres))
layout.write(path)
