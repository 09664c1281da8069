# study/rc/drc/cells.py: test cells for stacking a MiM (sky130_fd_pr__cap_mim_m3_1) over the CCP node's series
# resistor (sky130_fd_pr__res_xhigh_po_0p35 legs), over its pump, and over met1/met2 routing. Drawn here, in KLayout
# Python, from the kit's layer stack (GDS layer/datatype as in KIT-NOTES; POLYRES 66/13 and URPM 79/20 as the kit's
# Magic tech writes a res_xhigh_po). One GDS a top cell, all on the 5 nm grid (1 dbu = 1 nm).
# usage: $PYTHON_EXE cells.py OUTDIR [SLICE_GDS]
#   SLICE_GDS: the project's compiled array (ccpc --nodes 4 writes ccp_array_n4.gds); its even slice, flattened,
#   with its own MiM and everything on met3 and above taken away, is the pump under test (b). Without it the (b)
#   cells are not written and the script says so.
# Cells (each written as OUTDIR/<name>.gds):
#   a0_res        the series resistor: NSEG legs of 0.35 um xhrpoly, LSEG between the contact slots, joined by li
#                 at alternate ends (one leg a device), both ends brought up li-mcon-met1-via-met2
#   a1_res_mim    a0 under a 29.725 um MiM; the resistor's far end goes up to the MiM's bottom plate (met2-via2-met3)
#                 beside the capm, its near end leaves on met2 under the plate
#   b0_pump       the compiler's pump slice (nfet/pfet lvt stacks, taps, li, met1, via, met2), no met3 and above
#   b1_pump_mim   b0 under a 29.725 um MiM
#   c0_route      met1 and met2 routing (min-width lines and 0.32 um lines with vias), no devices
#   c1_route_mim  c0 under a 29.725 um MiM
#   e1_node_mim   resistor and pump side by side under one 29.725 um MiM: the node as planned
#   l1_node_rc    a1 with ports and a p-tap for the resistors' substrate: the LVS cell of study/rc/lvs
#   l2_node_rc_w500  l1 with legs 0.5 um wide (a width the kit has no fixed device for): what Magic extracts then
#   x1_via2_under_capm   a1 with a via2 (and its met2 landing) under the capm: capm.8 (via2 to capm 0.1 um) must fire
#   x2_m3_encl_130       a1 with the met3 plate 0.13 um around the capm on one side: capm.3 (0.14 um) must fire
#   x3_leg_pitch_555     a1 with the legs 0.205 um apart: poly.2 (0.21 um between precision resistors) must fire
#   c2_m3_route_1200     c1 with an unrelated met3 line 1.2 um beside the MiM's plate (passes both decks)
#   x4_m3_route_1195     the same at 1.195 um: capm.11 (Magic) and capm.2b_a (KLayout) must fire
import os
import sys

import klayout.db as db

LSEG = int(os.environ.get("LSEG_NM", "21730"))  # resistor body a leg (between the slots), nm
NSEG = int(os.environ.get("NSEG", "8"))
PITCH = int(os.environ.get("LEG_ptNM", "560"))  # leg pitch: 0.35 poly + 0.21 (poly.2, precision resistors)
CAPM = int(os.environ.get("CAPM_NM", "29725"))  # MiM side

L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "urpm": (79, 20), "lvtn": (125, 44), "boundary": (235, 4),
    "li.pin": (67, 16), "met2.pin": (69, 16), "met4.pin": (71, 16),
}


def grid(*v):
    for x in v:
        if x % 5:
            raise SystemExit(f"cells.py: coordinate {x} nm is off the 5 nm grid")


class Cell:
    def __init__(self, layout, name):
        self.ly = layout
        self.c = layout.create_cell(name)

    def pin(self, layer, name, x0, y0, x1, y1):
        """a pin shape and its text on the pin purpose (x/16), as the compiler writes its ports"""
        self.rect(layer, x0, y0, x1, y1)
        grid((x0 + x1) // 2, (y0 + y1) // 2)
        self.c.shapes(self.ly.layer(*L[layer])).insert(db.Text(name, db.Trans((x0 + x1) // 2, (y0 + y1) // 2)))

    def rect(self, layer, x0, y0, x1, y1):
        grid(x0, y0, x1, y1)
        if x1 <= x0 or y1 <= y0:
            raise SystemExit(f"cells.py: empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        li = self.ly.layer(*L[layer])
        self.c.shapes(li).insert(db.Box(x0, y0, x1, y1))


def resistor(c, x0, y0, pitch=None, w=350):
    """NSEG legs from (x0, y0); returns (near_end_xy, far_end_xy): the met2 pads' centres of both ends (top side).
    A leg: poly 0.35 wide, 2.08 um head each end (licon slot 0.19 x 2.0, 0.08 poly around it), POLYRES over the
    body between the slots (the model's and Magic's L), NPC 0.095 and URPM 0.2 around the poly, PSDM 0.125 around it
    as Magic writes it. li 0.08 past the slot at each end; the li of two legs' heads is one shape at the ends they
    share (legs 0-1 at the bottom, 1-2 at the top, ...), so the free ends are the top of leg 0 and of the last leg
    (NSEG even)."""
    if NSEG % 2:
        raise SystemExit("cells.py: NSEG must be even (both ends at the top)")
    pt = PITCH if pitch is None else pitch
    head = 2080
    ltot = head + LSEG + head
    for i in range(NSEG):
        x = x0 + i * pt
        c.rect("poly", x, y0, x + w, y0 + ltot)
        c.rect("polyres", x, y0 + head, x + w, y0 + head + LSEG)
        for ys in (y0 + 80, y0 + head + LSEG):
            c.rect("licon", x + (w - 190) // 2, ys, x + (w + 190) // 2, ys + 2000)
    xl = x0 + (NSEG - 1) * pt + w
    c.rect("npc", x0 - 95, y0 - 95, xl + 95, y0 + ltot + 95)
    c.rect("urpm", x0 - 200, y0 - 200, xl + 200, y0 + ltot + 200)
    c.rect("psdm", x0 - 125, y0 - 125, xl + 125, y0 + ltot + 125)
    bot = (y0, y0 + head + 80)
    top = (y0 + ltot - head - 80, y0 + ltot)
    for i in range(0, NSEG, 2):  # bottom: legs i, i+1 joined
        xa = x0 + i * pt
        c.rect("li", xa, bot[0], xa + pt + w, bot[1])
    for i in range(1, NSEG - 1, 2):  # top: legs i, i+1 joined
        xa = x0 + i * pt
        c.rect("li", xa, top[0], xa + pt + w, top[1])
    ends = []
    for i in (0, NSEG - 1):
        x = x0 + i * pt
        c.rect("li", x, top[0], x + w, top[1])
        # six mcons on the head's li, met1 0.32 wide over them, carried 0.6 um past the poly to a via and met2
        for k in range(6):
            ym = top[0] + 120 + k * 360
            c.rect("mcon", x + (w - 170) // 2, ym, x + (w + 170) // 2, ym + 170)
        xc = x + w // 2
        c.rect("met1", xc - 160, top[0] + 60, xc + 160, y0 + ltot + 600)
        yv = y0 + ltot + 300
        c.rect("via", xc - 75, yv, xc + 75, yv + 150)
        ends.append((xc, yv + 75))
    return ends


def mim(c, x0, y0, ext_top=2000, encl=(140, 140, 140, 140)):
    """A cap_mim_m3_1 of side CAPM with its lower-left corner at (x0, y0): capm, a met3 bottom plate around it by
    encl (left, bottom, right, top) and ext_top more on the top side (where the plate is reached by via2, outside
    the capm), a via3 grid at 1 um pitch 0.4 um or more inside the capm, met4 over the grid 0.2 um inside the capm.
    Returns the centre line of the plate's extension (y) for via2 landings."""
    c.rect("capm", x0, y0, x0 + CAPM, y0 + CAPM)
    el, eb, er, et = encl
    c.rect("met3", x0 - el, y0 - eb, x0 + CAPM + er, y0 + CAPM + et + ext_top)
    n = (CAPM - 800 - 200) // 1000 + 1
    for i in range(n):
        for j in range(n):
            vx, vy = x0 + 400 + i * 1000, y0 + 400 + j * 1000
            c.rect("via3", vx, vy, vx + 200, vy + 200)
    c.rect("met4", x0 + 200, y0 + 200, x0 + CAPM - 200, y0 + CAPM - 200)
    return y0 + CAPM + et + ext_top // 2


def met2_to_plate(c, xy, y_plate):
    """met2 from a via's pad at xy straight up to a via2 on the plate's extension at y_plate."""
    x, y = xy
    c.rect("met2", x - 160, y - 160, x + 160, y_plate + 185)
    c.rect("via2", x - 100, y_plate - 100, x + 100, y_plate + 100)


def met2_out(c, xy, y_to):
    x, y = xy
    c.rect("met2", x - 160, y - 160, x + 160, y_to)


def routing(c, x0, y0, size):
    """met1 lines along x and met2 lines along y over a size x size square: five at minimum width and space
    (0.14/0.14), five at 0.32 um (a via at each crossing of a wide met1 with a wide met2)."""
    ys = []
    y = y0
    for k in range(5):
        c.rect("met1", x0, y, x0 + size, y + 140)
        y += 280
    y += 400
    for k in range(5):
        c.rect("met1", x0, y, x0 + size, y + 320)
        ys.append(y)
        y += 1000
    xs = []
    x = x0 + 200
    for k in range(5):
        c.rect("met2", x, y0 - 500, x + 140, y0 + size)
        x += 280
    x += 400
    for k in range(5):
        c.rect("met2", x, y0 - 500, x + 320, y0 + size)
        xs.append(x)
        x += 1000
    for xv, yv in zip(xs, ys):
        c.rect("via", xv + 85, yv + 85, xv + 235, yv + 235)


def pump(layout, c, slice_gds, x0, y0):
    """The compiler's even slice, flattened into c at (x0, y0), without its MiM: its shapes on met3, via2, via3, met4
    and capm are dropped (met2 that ran up to the old MiM stays), texts too."""
    src = db.Layout()
    src.read(slice_gds)
    sc = src.cell("ccp_slice_e")
    if sc is None:
        raise SystemExit(f"cells.py: {slice_gds} holds no ccp_slice_e")
    drop = {L[k] for k in ("met3", "via2", "via3", "met4", "capm")}
    t = db.Trans(x0, y0)
    for li in src.layer_indexes():
        info = src.get_info(li)
        if (info.layer, info.datatype) in drop:
            continue
        dst = layout.layer(info.layer, info.datatype)
        for it in sc.begin_shapes_rec(li).each():
            s = it.shape()
            if s.is_text():
                continue
            poly = s.polygon.transformed(it.trans()).transformed(t)
            for p in poly.each_point_hull():
                grid(p.x, p.y)
            c.c.shapes(dst).insert(poly)
    return sc.bbox()


def write(layout, cell, outdir):
    path = os.path.join(outdir, cell.c.name + ".gds")
    one = db.Layout()
    one.dbu = layout.dbu
    tgt = one.create_cell(cell.c.name)
    tgt.copy_tree(cell.c)
    one.write(path)
    print(f"cells.py: {path}")


def node_cell(layout, outdir, c, nx, rx, ry):
    """ports on a resistor-under-MiM cell: `node` on the near end's met2 (centre x nx), `vss` on the MiM's top plate
    (met4), `sub` on a p-tap beside the resistor (the resistors' substrate terminal); then written"""
    c.pin("met2.pin", "node", nx - 160, CAPM + 3500, nx + 160, CAPM + 4000)
    c.pin("met4.pin", "vss", 10000, 10000, 11000, 11000)
    tx, ty = rx - 1800, ry + 4000  # tap: 0.41 x 2.0 um, licons 0.12 um inside it, li over them
    c.rect("tap", tx, ty, tx + 410, ty + 2000)
    c.rect("psdm", tx - 125, ty - 125, tx + 535, ty + 2125)
    for k in range(5):
        yl = ty + 120 + k * 340
        c.rect("licon", tx + 120, yl, tx + 290, yl + 170)
    c.rect("li", tx + 120, ty + 40, tx + 290, ty + 1960)
    c.pin("li.pin", "sub", tx + 120, ty + 900, tx + 290, ty + 1100)
    write(layout, c, outdir)


def main():
    outdir = sys.argv[1]
    slice_gds = sys.argv[2] if len(sys.argv) > 2 else None
    os.makedirs(outdir, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    ltot = 2080 + LSEG + 2080
    rx, ry = 2000, 1500  # the resistor's lower-left inside the MiM
    if ry + ltot + 600 + 300 > CAPM:
        raise SystemExit("cells.py: the resistor does not fit under the MiM")

    a0 = Cell(ly, "a0_res")
    near, far = resistor(a0, rx, ry)
    met2_out(a0, near, CAPM + 4000)
    met2_out(a0, far, CAPM + 4000)
    write(ly, a0, outdir)

    def res_mim(name, pitch=None, w=350, **kw):
        c = Cell(ly, name)
        n, f = resistor(c, rx, ry, pitch, w)
        yp = mim(c, 0, 0, **kw)
        met2_out(c, n, CAPM + 4000)
        met2_to_plate(c, f, yp)
        return c, f

    a1, _ = res_mim("a1_res_mim")
    write(ly, a1, outdir)

    # the LVS cell (study/rc/lvs): a1 with ports: `node` on the near end's met2, `vss` on the MiM's top plate
    # (met4), `sub` on a p-tap beside the resistor (the resistors' substrate terminal)
    for name, w in (("l1_node_rc", 350), ("l2_node_rc_w500", 500)):
        node_cell(ly, outdir, res_mim(name, w=w, pitch=w + 210)[0], rx + w // 2, rx, ry)

    c0 = Cell(ly, "c0_route")
    routing(c0, 1000, 1000, CAPM - 2000)
    write(ly, c0, outdir)
    c1 = Cell(ly, "c1_route_mim")
    routing(c1, 1000, 1000, CAPM - 2000)
    mim(c1, 0, 0)
    write(ly, c1, outdir)

    # controls: each must fail on the deck that has the rule
    x1, far = res_mim("x1_via2_under_capm")
    # via2 1 um inside the capm's edge, landed on a met2 pad from the resistor's far end
    vx, vy = far[0] + 1500, 20000
    x1.rect("met2", vx - 160, vy - 185, vx + 160, vy + 185)
    x1.rect("via2", vx - 100, vy - 100, vx + 100, vy + 100)
    write(ly, x1, outdir)
    x2, _ = res_mim("x2_m3_encl_130", encl=(130, 140, 140, 140))
    write(ly, x2, outdir)
    x3, _ = res_mim("x3_leg_pitch_555", pitch=555)
    write(ly, x3, outdir)
    # unrelated met3 beside a MiM's plate: 1.2 um from the plate passes (KLayout capm.2b_a: 1.2 um from the bottom
    # plate; Magic capm.11: 1.34 um from the capm, the plate being 0.14 um around it), 1.195 um fails both
    for name, gap in (("c2_m3_route_1200", 1200), ("x4_m3_route_1195", 1195)):
        c = Cell(ly, name)
        routing(c, 1000, 1000, CAPM - 2000)
        mim(c, 0, 0)
        xr = CAPM + 140 + gap
        c.rect("met3", xr, -140, xr + 300, CAPM + 140 + 2000)
        write(ly, c, outdir)

    if slice_gds is None:
        print("cells.py: no SLICE_GDS given: b0_pump, b1_pump_mim and e1_node_mim are not written")
        return
    px, py = 1500, 1500
    b0 = Cell(ly, "b0_pump")
    pump(ly, b0, slice_gds, px, py)
    write(ly, b0, outdir)
    b1 = Cell(ly, "b1_pump_mim")
    bb = pump(ly, b1, slice_gds, px, py)
    if px + bb.right > CAPM or py + bb.top > CAPM:
        raise SystemExit("cells.py: the pump slice does not fit under the MiM")
    mim(b1, 0, 0)
    write(ly, b1, outdir)
    # the node: pump at the left, resistor to its right, one MiM over both
    e1 = Cell(ly, "e1_node_mim")
    pump(ly, e1, slice_gds, 1000, 1500)
    ex = 1000 + bb.right + 1500
    e1x = ex - (ex % 5)
    global_rx = e1x
    n, f = resistor(e1, global_rx, ry)
    yp = mim(e1, 0, 0)
    met2_out(e1, n, CAPM + 4000)
    met2_to_plate(e1, f, yp)
    write(ly, e1, outdir)


main()
