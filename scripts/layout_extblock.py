# Adds EXTBlock (111/0) over every rppd body of a GDS written by Magic, which leaves it out.
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
extblock = layout.layer(111, 0)
psd = layout.layer(14, 0)
poly_resistor = layout.layer(128, 0)
added = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(psd)).interacting(db.Region(cell.shapes(poly_resistor)))
    cell.shapes(extblock).insert(bodies)
    added += bodies.count()
if added == 0:
    sys.exit(f"{path}: no rppd body found, so no EXTBlock was added")
layout.write(path)
