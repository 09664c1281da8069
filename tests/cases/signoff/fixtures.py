# Small GDS files for tests/drc_guards.sh, written at run time (GDS is never committed).
# usage: klayout -b -r tests/cases/signoff/fixtures.py -rd out=DIR
# Each file's top cell is `guard`; 1 DBU = 1 nm, as the kit writes. In OUT:
#   capm_on.gds    met3 12 x 12 um under capm 10 x 10 um, every vertex on the 5 nm grid
#   capm_off.gds   the same with capm's right edge 1 nm off the grid (capm: a layer the KLayout deck's off-grid
#                  section does not name; Magic snaps it)
#   m1_narrow.gds  a met1 bar 0.10 um wide (m1.1 asks 0.14): one item in KLayout's report
#   kitref.gds     sky130_fd_sc_hd__inv_2 placed by reference alone (Magic reads it from the kit)
#   ghost.gds      the same, and a reference to sky130_fd_sc_hd__absent_1, a struct in neither the file nor sc_hd
#   empty.gds      an empty top beside a cell with a shape
import os
import pya


def layout():
    ly = pya.Layout()
    ly.dbu = 0.001
    return ly, ly.create_cell("guard")


def by_reference(ly, top, name, x):
    # a ghost cell is written as an SREF with no struct of its own, as the kit places sc_hd cells
    c = ly.create_cell(name)
    c.ghost_cell = True
    top.insert(pya.CellInstArray(c.cell_index(), pya.Trans(x, 0)))


def write(ly, name):
    ly.write(os.path.join(out, name))


for name, x1 in (("capm_on.gds", 11000), ("capm_off.gds", 11001)):
    ly, top = layout()
    top.shapes(ly.layer(70, 20)).insert(pya.Box(0, 0, 12000, 12000))
    top.shapes(ly.layer(89, 44)).insert(pya.Box(1000, 1000, x1, 11000))
    write(ly, name)

ly, top = layout()
top.shapes(ly.layer(68, 20)).insert(pya.Box(0, 0, 100, 2000))
write(ly, "m1_narrow.gds")

ly, top = layout()
by_reference(ly, top, "sky130_fd_sc_hd__inv_2", 5000)
write(ly, "kitref.gds")

ly, top = layout()
by_reference(ly, top, "sky130_fd_sc_hd__inv_2", 5000)
by_reference(ly, top, "sky130_fd_sc_hd__absent_1", 0)
write(ly, "ghost.gds")

ly, top = layout()
other = ly.create_cell("other")
other.shapes(ly.layer(70, 20)).insert(pya.Box(0, 0, 1000, 1000))
write(ly, "empty.gds")
print("fixtures 6")
