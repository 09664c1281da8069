# A copy of a layout with the cells it places by reference filled in from a kit's GDS, for KLayout DRC (KLayout
# sees a reference to a struct the file does not hold as an empty "ghost" cell; Magic loads it from the kit).
# usage: klayout -b -r signoff/klayout_merge.py -rd input=IN.gds -rd top_cell=TOP -rd kit=KIT.gds -rd output=OUT.gds
# Prints `merged N`, the cells filled in; with N = 0 (nothing placed by reference) it writes nothing: check the input.
# Exits 1 with one line when the input cannot be read, lacks the top cell, or the top is empty.
import sys
import pya

ly = pya.Layout()
try:
    ly.read(input)
except RuntimeError as e:
    print(f"klayout_merge: cannot read {input}: {e}", file=sys.stderr)
    sys.exit(1)
top = ly.cell(top_cell)
if top is None:
    print(f"klayout_merge: {input} holds no cell {top_cell}", file=sys.stderr)
    sys.exit(1)
# an empty top checks clean: there is nothing to check (a cell placed by reference counts as content: it is filled
# in below, or the merge fails)
if top.bbox().empty() and not any(True for _ in top.each_inst()):
    print(f"klayout_merge: cell {top_cell} in {input} is empty (no shape, no cell placed); nothing to check", file=sys.stderr)
    sys.exit(1)
ghosts = sorted(c.name for c in ly.each_cell() if c.is_ghost_cell())
if not ghosts:
    print("merged 0")
    sys.exit(0)
# cells of the same name are merged: the kit's content fills the ghosts
ly.read(kit)
empty = [n for n in ghosts if ly.cell(n).is_ghost_cell() or ly.cell(n).is_empty()]
if empty:
    print(f"klayout_merge: {kit} does not define {', '.join(empty)} (placed by {top_cell})", file=sys.stderr)
    sys.exit(1)
opt = pya.SaveLayoutOptions()
# the top and what it places, not the rest of the kit's library
opt.select_cell(top.cell_index())
ly.write(output, opt)
print(f"merged {len(ghosts)}")
