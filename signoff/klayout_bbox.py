# The drawn extent of a layout's top cell, read from its GDS: its bounding box over every layer and every cell it
# places (a cell placed by reference to a library it does not hold counts as empty: KLayout has no shape of it).
# usage: klayout -b -r signoff/klayout_bbox.py -rd input=FILE.gds -rd top_cell=TOP
# Prints `gds_bbox_um X0 Y0 X1 Y1` (um) and exits 0; or one line naming the file and what is wrong, and exits 1: a
# GDS missing or unreadable, no cell of that name, a top cell with no shape.
import sys

import klayout.db as db


def fail(why):
    print(f"klayout_bbox: {input}: {why}", file=sys.stderr)
    sys.exit(1)


layout = db.Layout()
try:
    layout.read(input)
except Exception as e:  # KLayout raises its own error types for a missing or broken file
    fail(f"cannot read it ({str(e).splitlines()[0] if str(e) else type(e).__name__})")
cell = layout.cell(top_cell)
if cell is None:
    fail(f"holds no cell {top_cell}")
box = cell.dbbox()
if box.empty():
    fail(f"its cell {top_cell} holds no shape")
print(f"gds_bbox_um {box.left:.4f} {box.bottom:.4f} {box.right:.4f} {box.top:.4f}")
