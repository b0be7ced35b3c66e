# Resistor marker for Magic's GDS

import os
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)

# Merge the cells that Magic wrote apart
# A generated cell of the same name is the same cell, so the first copy is kept.
extra = os.path.splitext(path)[0] + "_extra.gds"
if os.path.exists(extra):
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.SkipNewCell
    layout.read(extra, options)
    print(f"extblock: merged {extra}")

# Add EXTBlock over every poly resistor, because Magic leaves it out of its GDS
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    strips = db.Region(cell.shapes(poly)).interacting(bodies) + bodies
    cell.shapes(extblock).insert(strips.merged().sized(180))
    count += 1
layout.write(path)
print(f"extblock: {count} resistor cells marked in {path}")
