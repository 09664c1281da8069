//! Cell `pfd_div8`, drawn from the block's one description (`super::describe`): its sc_hd cells placed by
//! reference in one row, routed on li/met1/met2 by the small channel router here, with pins on the block's edges.
//!
//! Floorplan, bottom up: the row (VGND rail on the outline's bottom edge, VPWR on top), the instances in the
//! description's order with a tap cell at each end and wherever the run since the last tap would pass
//! `TAP_RUN_NM`; above it the routing channel. Left to right the row holds the divider, the tie cell, the PFD's
//! flip-flops, the reset gate and the drivers, so the inputs (REF, CKV) sit on the left edge and the outputs (FB,
//! UP, UPB, DN, DNB) on the right edge, facing the array (whose UP/UPB/DN/DNB pins are on its left edge).
//!
//! Routing: every signal pin is reached at an access point on its li1 shape (mcon) or its met1 shape (the
//! flip-flops' RESET_B), chosen clear of the cell's met1 obstructions, under a met1 pad with a via1 on it; a met2
//! column rises from there over the row into the channel, where each net has one horizontal met1 trunk on a track
//! of its own span (left-edge track assignment). Columns of different pins stand a pad and a space apart, so met2
//! never meets met2 of another net, and trunks sit only in the channel, so met1 never meets a cell's met1. The
//! rails are the cells' own, abutted, carried to both edges as the VDD and VSS pins. `Routed::check` then holds
//! the drawing to the description: every net's pins and edge pin in one piece of metal, no piece holding two nets
//! or a cell's obstruction, no met1/met2 of ours nearer than met1.2/met2.2 to anything but its own touching net.

use super::Block;
use layout::{Cell, Direction, Layer, Rect, Transform};
use sky130::hd_abstract::{self, RAIL_HALF_NM};
use sky130::layers;
use sky130::rules::GRID;
use sky130::stdcells::{self, HD_ROW_NM, HD_SITE_NM, HdCell, hd_cell};
use std::collections::BTreeMap;

/// The tap cell (well ties): one at each end of the row and one wherever the run of cells since the last would
/// pass `TAP_RUN_NM`.
pub const TAP: &str = "tapvpwrvgnd_1";
/// The longest run of cells between two taps: every diffusion then lies within 7 um of a tap (Magic's LU.2/LU.3
/// ask under 15 um).
pub const TAP_RUN_NM: i32 = 14_000;
/// The row's distance from the left and right edges: the cells' nwell reaches 0.19 um past their ends.
pub const ROW_X: i32 = HD_SITE_NM;
/// The row's origin above the outline's bottom edge: the VGND rail's lower half.
pub const ROW_Y: i32 = RAIL_HALF_NM;
/// ct.1 and via.1a.
const MCON: i32 = 170;
const VIA1: i32 = 150;
/// met1 pad of an access point: 0.075 um round its mcon (m1.4/m1.5 ask 0.03/0.06), 0.085 round its via1 (via.4a,
/// via.5a); the met2 pad over the via1 the same (m2.4/m2.5).
pub const PAD: i32 = 320;
/// met1.2 and met2.2 (0.14 um).
pub const SPACE: i32 = 140;
/// Column and track pitch: a pad and a space, so two pads of different nets side by side keep met1.2/met2.2.
pub const PITCH: i32 = PAD + SPACE;
/// A met2 column's width (m2.1 asks 0.14 um; its pads stay full size).
const COL_W: i32 = 200;
/// A met1 trunk is as wide as a via1's pad.
const TRUNK_W: i32 = PAD;
/// The length of an edge pin along its trunk or rail (the rails' ends beyond the row are this long).
pub const PIN_LEN: i32 = ROW_X;
/// Space above the top track to the outline.
const TOP_MARGIN: i32 = 200;

/// What a shape of the drawing belongs to, for the checks.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Owner {
    /// metal this block draws (pads, columns, trunks, rail ends, pins), on a net
    Net(String),
    /// a cell's supply rail (met1), on VDD or VSS
    Rail(String),
    /// a cell's pin shape (li1 or met1), on the net the description gives it
    Pin { inst: String, pin: String, net: String },
    /// a cell's met1 obstruction (its internal wiring, on no net of ours)
    Obs(String),
}

impl Owner {
    fn net(&self) -> Option<&str> {
        match self {
            Owner::Net(n) | Owner::Rail(n) | Owner::Pin { net: n, .. } => Some(n),
            Owner::Obs(_) => None,
        }
    }
    /// Drawn here (the kit's own shapes are the kit's business, checked by its DRC).
    fn ours(&self) -> bool {
        matches!(self, Owner::Net(_))
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub owner: Owner,
    pub layer: Layer,
    pub rect: Rect,
}

/// One instance in the row: its name (`None` for a tap), its cell and where it stands.
#[derive(Clone, Debug)]
pub struct Placed {
    pub inst: Option<String>,
    pub cell: &'static HdCell,
    pub at: Transform,
}

/// One pin reached: the instance, the pin, its net and the access point (mcon/via1 centre).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Access {
    pub inst: String,
    pub pin: String,
    pub net: String,
    pub at: (i32, i32),
    /// the mcon (li1 pins) is drawn; false for a met1 pin
    pub mcon: bool,
    pub li: bool,
}

/// The drawn block and what the checks and the tests read back.
#[derive(Clone, Debug)]
pub struct Routed {
    pub cell: Cell,
    pub row: Vec<Placed>,
    pub access: Vec<Access>,
    /// each net's trunk: its track and its span
    pub trunks: BTreeMap<String, (usize, Rect)>,
    /// every shape the checks see: ours, and the cells' pins, obstructions and rails
    pub shapes: Vec<Shape>,
}

/// The track's centre y.
fn track_y(t: usize) -> i32 {
    ROW_Y + HD_ROW_NM + RAIL_HALF_NM + SPACE + TRUNK_W / 2 + t as i32 * PITCH
}

/// Separation of two rectangles along x and along y (negative: they overlap along that axis).
fn gaps(a: &Rect, b: &Rect) -> (i32, i32) {
    ((a.x0 - b.x1).max(b.x0 - a.x1), (a.y0 - b.y1).max(b.y0 - a.y1))
}

/// Closer than `s` along both axes (conservative: a diagonal pair may pass DRC and still be refused here).
fn too_close(a: &Rect, b: &Rect, s: i32) -> bool {
    let (dx, dy) = gaps(a, b);
    dx < s && dy < s
}

fn touching(a: &Rect, b: &Rect) -> bool {
    let (dx, dy) = gaps(a, b);
    dx <= 0 && dy <= 0
}

fn inside(inner: &Rect, outer: &Rect) -> bool {
    inner.x0 >= outer.x0 && inner.y0 >= outer.y0 && inner.x1 <= outer.x1 && inner.y1 <= outer.y1
}

/// The row: taps and the description's instances, left to right, abutting on the site grid.
pub fn place(b: &Block) -> Result<Vec<Placed>, String> {
    let tap = hd_cell(TAP)?;
    let mut row = Vec::new();
    let mut x = ROW_X;
    let mut put = |row: &mut Vec<Placed>, inst: Option<String>, cell: &'static HdCell| {
        row.push(Placed { inst, cell, at: Transform::shift(x, ROW_Y) });
        x += cell.width_nm();
    };
    put(&mut row, None, tap);
    let mut run = 0;
    for i in &b.insts {
        let w = i.cell.width_nm();
        if w > TAP_RUN_NM {
            return Err(format!(
                "{}: {} ({}) is {} nm wide, more than the {TAP_RUN_NM} nm a run between taps may be; raise TAP_RUN_NM \
                 (LU.2/LU.3 allow 15 um to a tap)",
                b.name,
                i.name,
                i.cell.name(),
                w
            ));
        }
        if run + w > TAP_RUN_NM {
            put(&mut row, None, tap);
            run = 0;
        }
        put(&mut row, Some(i.name.clone()), i.cell);
        run += w;
    }
    put(&mut row, None, tap);
    Ok(row)
}

/// Every metal shape of the placed cells the router must respect, in the block's frame: pins on their nets,
/// met1 obstructions, and the rails (VDD, VSS).
fn cell_shapes(b: &Block, row: &[Placed]) -> Result<Vec<Shape>, String> {
    let mut v = Vec::new();
    for p in row {
        let a = hd_abstract::hd_abstract(p.cell)?;
        for (pin, r) in hd_abstract::HdAbstract::rails(p.cell.width_nm()) {
            let net = if pin == "VPWR" { "VDD" } else { "VSS" };
            v.push(Shape { owner: Owner::Rail(net.into()), layer: layers::MET1, rect: r.transformed(&p.at) });
        }
        let Some(name) = &p.inst else { continue };
        let inst = b.insts.iter().find(|i| &i.name == name).expect("placed from the description");
        for o in a.met1_obs {
            let rect = hd_abstract::rect(o).transformed(&p.at);
            v.push(Shape { owner: Owner::Obs(name.clone()), layer: layers::MET1, rect });
        }
        for s in a.pins {
            // an output left open is a pin on a net of its own, as the netlist names it
            let net = inst.net(s.pin).unwrap_or_else(|| format!("{name}_{}", s.pin));
            for r in s.rects {
                let owner = Owner::Pin { inst: name.clone(), pin: s.pin.into(), net: net.clone() };
                v.push(Shape { owner, layer: s.layer, rect: hd_abstract::rect(r).transformed(&p.at) });
            }
        }
    }
    Ok(v)
}

/// Whether metal `a` of ours may stand where it does beside `b`: overlapping it (one polygon), abutting it along
/// an edge, or at least `SPACE` away. A mere corner touch or a gap under `SPACE` is refused, of one net or two (DRC
/// counts a notch of one net too).
fn may_stand(a: &Rect, b: &Rect) -> bool {
    let (dx, dy) = gaps(a, b);
    (dx <= 0 && dy < 0) || (dx < 0 && dy <= 0) || dx >= SPACE || dy >= SPACE
}

/// The access points a pin allows, as x -> the highest y (the shortest column). On li1: an mcon fully on one of
/// the pin's shapes. On met1 (the flip-flops' RESET_B): a pad overlapping one of its shapes by a via's size
/// (the via itself sits on the pad). Either way the met1 pad keeps `may_stand` with every met1 shape around,
/// of its own net too (no notch against the pin's other shapes), and with the others' at `SPACE`.
fn candidates(pin: &[&Shape], net: &str, met1: &[&Shape]) -> BTreeMap<i32, i32> {
    let mut out: BTreeMap<i32, i32> = BTreeMap::new();
    for s in pin {
        let r = &s.rect;
        let hp = PAD / 2;
        // the range of centres: an mcon on the li1 shape, or a pad over the met1 shape by a via's size
        let (lo_x, hi_x, lo_y, hi_y) = if s.layer == layers::LI {
            let h = MCON / 2;
            (r.x0 + h, r.x1 - h, r.y0 + h, r.y1 - h)
        } else {
            let e = hp - VIA1;
            (r.x0 - e, r.x1 + e, r.y0 - e, r.y1 + e)
        };
        let near: Vec<&Shape> = met1.iter().copied().filter(|o| too_close(&o.rect, &r.grow(PAD + SPACE), 1)).collect();
        let mut x = lo_x;
        while x <= hi_x {
            let mut y = hi_y;
            while y >= lo_y {
                let pad = Rect::centered(x, y, PAD, PAD);
                let clear = near.iter().all(|o| {
                    if o.owner.net() == Some(net) { may_stand(&pad, &o.rect) } else { !too_close(&o.rect, &pad, SPACE) }
                });
                if clear {
                    let e = out.entry(x).or_insert(y);
                    *e = (*e).max(y);
                    break;
                }
                y -= GRID;
            }
            x += GRID;
        }
    }
    out
}

/// One x a pin, from each pin's allowed x, every two at least `PITCH` apart: a depth-first search over the pins
/// taken by their first allowed x, each at the first x clear of those placed (a narrow cell's pins may need
/// another order than their first x's: the search backs up until they fit). `None` if no assignment exists within
/// a bounded number of steps.
fn columns(allowed: &[&BTreeMap<i32, i32>]) -> Option<Vec<i32>> {
    let mut order: Vec<usize> = (0..allowed.len()).collect();
    order.sort_by_key(|&k| (allowed[k].keys().next().copied(), k));
    fn go(k: usize, order: &[usize], allowed: &[&BTreeMap<i32, i32>], xs: &mut Vec<i32>, steps: &mut u32) -> bool {
        let Some(&pin) = order.get(k) else { return true };
        for &x in allowed[pin].keys() {
            if xs.iter().any(|p| (p - x).abs() < PITCH) {
                continue;
            }
            *steps += 1;
            if *steps > 1_000_000 {
                return false;
            }
            xs.push(x);
            if go(k + 1, order, allowed, xs, steps) {
                return true;
            }
            xs.pop();
        }
        false
    }
    let mut xs = Vec::new();
    let mut steps = 0;
    if !go(0, &order, allowed, &mut xs, &mut steps) {
        return None;
    }
    let mut out = vec![0; allowed.len()];
    for (k, x) in order.iter().zip(xs) {
        out[*k] = x;
    }
    Some(out)
}

/// Draws the block from its description.
pub fn draw(b: &Block) -> Result<Routed, String> {
    let row = place(b)?;
    let row_end = row.last().map(|p| p.at.dx + p.cell.width_nm()).unwrap_or(ROW_X);
    let width = row_end + ROW_X;
    let mut shapes = cell_shapes(b, &row)?;
    // the pins to reach: every signal pin on a net (an open output is left alone)
    let met1: Vec<Shape> = shapes.iter().filter(|s| s.layer == layers::MET1).cloned().collect();
    let met1: Vec<&Shape> = met1.iter().collect();
    // (instance, pin, net, on li1, the access points it allows)
    type Want = (String, String, String, bool, BTreeMap<i32, i32>);
    let mut wants: Vec<Want> = Vec::new();
    for i in &b.insts {
        for (pin, _) in i.cell.pins.iter().filter(|(p, _)| !HdCell::is_supply(p)) {
            let Some(net) = i.net(pin) else { continue };
            let own: Vec<&Shape> = shapes
                .iter()
                .filter(|s| matches!(&s.owner, Owner::Pin { inst, pin: p, .. } if *inst == i.name && p == pin))
                .collect();
            let li = own.first().is_some_and(|s| s.layer == layers::LI);
            let c = candidates(&own, &net, &met1);
            if c.is_empty() {
                return Err(format!(
                    "{}: no access point on {}.{pin} ({}) clears the cell's met1 by {SPACE} nm; check the cell's \
                     abstract in pdks/sky130 HD_ABSTRACTS",
                    b.name,
                    i.name,
                    i.cell.name()
                ));
            }
            wants.push((i.name.clone(), pin.to_string(), net, li, c));
        }
    }
    // columns: one a pin, a pitch apart from every other (met2 of two nets never meet, nor two pads)
    let xs = columns(&wants.iter().map(|w| &w.4).collect::<Vec<_>>()).ok_or_else(|| {
        format!(
            "{}: the pins cannot all be given met2 columns {PITCH} nm apart (the row is too crowded somewhere): put \
             a tap or space between its narrow cells",
            b.name
        )
    })?;
    let mut access: Vec<Access> = Vec::new();
    for ((inst, pin, net, li, c), x) in wants.iter().zip(xs) {
        access.push(Access {
            inst: inst.clone(),
            pin: pin.clone(),
            net: net.clone(),
            at: (x, c[&x]),
            mcon: *li,
            li: *li,
        });
    }
    access.sort_by_key(|a| a.at.0);
    // trunks: each net's span over its columns and out to its edge pin; inputs on the left edge, outputs on the
    // right (the supplies are the rails)
    let mut span: BTreeMap<String, (i32, i32)> = BTreeMap::new();
    for a in &access {
        let e = span.entry(a.net.clone()).or_insert((a.at.0 - TRUNK_W / 2, a.at.0 + TRUNK_W / 2));
        e.0 = e.0.min(a.at.0 - TRUNK_W / 2);
        e.1 = e.1.max(a.at.0 + TRUNK_W / 2);
    }
    for p in &b.ports {
        let edge = match p.direction {
            Direction::Input => 0,
            Direction::Output => width,
            Direction::Inout => continue,
        };
        let Some(e) = span.get_mut(&p.name) else {
            return Err(format!("{}: port {} reaches no pin of the block's cells", b.name, p.name));
        };
        e.0 = e.0.min(edge);
        e.1 = e.1.max(edge);
    }
    let mut by_left: Vec<(&String, &(i32, i32))> = span.iter().collect();
    by_left.sort_by_key(|(n, s)| (s.0, s.1, n.to_string()));
    let mut ends: Vec<i32> = Vec::new();
    let mut trunks: BTreeMap<String, (usize, Rect)> = BTreeMap::new();
    for (net, &(x0, x1)) in by_left {
        let t = match ends.iter().position(|&e| e + SPACE <= x0) {
            Some(t) => t,
            None => {
                ends.push(i32::MIN);
                ends.len() - 1
            }
        };
        ends[t] = x1;
        let y = track_y(t);
        trunks.insert(net.clone(), (t, Rect::new(x0, y - TRUNK_W / 2, x1, y + TRUNK_W / 2)));
    }
    let height = track_y(ends.len().saturating_sub(1)) + TRUNK_W / 2 + TOP_MARGIN;
    // drawing
    let mut c = Cell::with_ports(&b.name, b.ports.clone()).map_err(|e| e.to_string())?;
    for p in &row {
        stdcells::place_hd(&mut c, p.cell.short, p.at);
    }
    let mut ours: Vec<Shape> = Vec::new();
    let mut put = |c: &mut Cell, net: &str, layer: Layer, rect: Rect| {
        c.rect(layer, rect);
        ours.push(Shape { owner: Owner::Net(net.into()), layer, rect });
    };
    for a in &access {
        let (x, y) = a.at;
        let (_, trunk) = trunks[&a.net];
        let ty = trunk.center().1;
        if a.mcon {
            put(&mut c, &a.net, layers::MCON, Rect::centered(x, y, MCON, MCON));
        }
        put(&mut c, &a.net, layers::MET1, Rect::centered(x, y, PAD, PAD));
        for v in [y, ty] {
            put(&mut c, &a.net, layers::VIA1, Rect::centered(x, v, VIA1, VIA1));
            put(&mut c, &a.net, layers::MET2, Rect::centered(x, v, PAD, PAD));
        }
        put(&mut c, &a.net, layers::MET2, Rect::new(x - COL_W / 2, y, x + COL_W / 2, ty));
    }
    for (net, (_, r)) in &trunks {
        put(&mut c, net, layers::MET1, *r);
        // internal nets keep their names through extraction (a bench may probe them)
        if !b.ports.iter().any(|p| &p.name == net) {
            c.label(net, layers::MET1, (r.x0 + TRUNK_W / 2, r.center().1)).map_err(|e| e.to_string())?;
        }
    }
    // the rails carried from the row's ends to the edges
    let rails = [("VSS", ROW_Y), ("VDD", ROW_Y + HD_ROW_NM)];
    for (net, y) in rails {
        put(&mut c, net, layers::MET1, Rect::new(0, y - RAIL_HALF_NM, ROW_X, y + RAIL_HALF_NM));
        put(&mut c, net, layers::MET1, Rect::new(row_end, y - RAIL_HALF_NM, width, y + RAIL_HALF_NM));
    }
    // pins, each over metal drawn here
    for p in &b.ports {
        let rects: Vec<Rect> = match p.direction {
            Direction::Inout => {
                let y = rails.iter().find(|(n, _)| *n == p.name).map(|r| r.1).ok_or_else(|| {
                    format!("{}: supply port {} is neither VDD nor VSS (the rails' nets)", b.name, p.name)
                })?;
                let (y0, y1) = (y - RAIL_HALF_NM, y + RAIL_HALF_NM);
                vec![Rect::new(0, y0, PIN_LEN, y1), Rect::new(width - PIN_LEN, y0, width, y1)]
            }
            Direction::Input => {
                let r = trunks[&p.name].1;
                vec![Rect::new(0, r.y0, PIN_LEN, r.y1)]
            }
            Direction::Output => {
                let r = trunks[&p.name].1;
                vec![Rect::new(width - PIN_LEN, r.y0, width, r.y1)]
            }
        };
        for r in rects {
            c.pin(&p.name, layers::MET1, r).map_err(|e| e.to_string())?;
        }
    }
    let outline = Rect::new(0, 0, width, height);
    c.rect(layers::BOUNDARY, outline);
    c.outline = Some(outline);
    shapes.extend(ours);
    let routed = Routed { cell: c, row, access, trunks, shapes };
    routed.check(b)?;
    Ok(routed)
}

/// Union-find over shape indices.
struct Sets(Vec<usize>);
impl Sets {
    fn find(&mut self, mut i: usize) -> usize {
        while self.0[i] != i {
            self.0[i] = self.0[self.0[i]];
            i = self.0[i];
        }
        i
    }
    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.0[a.max(b)] = a.min(b);
        }
    }
}

impl Routed {
    /// The pieces of connected metal: shapes of one layer that touch are one piece; an mcon joins the li1 and met1
    /// it stands on, a via1 the met1 and met2. Returns each shape's piece.
    pub fn pieces(&self) -> Vec<usize> {
        let s = &self.shapes;
        let mut sets = Sets((0..s.len()).collect());
        let conducting = [layers::LI, layers::MET1, layers::MET2];
        for i in 0..s.len() {
            for j in i + 1..s.len() {
                let (a, b) = (&s[i], &s[j]);
                let joined = if a.layer == b.layer {
                    conducting.contains(&a.layer) && touching(&a.rect, &b.rect)
                } else {
                    let (cut, other) = if a.layer == layers::MCON || a.layer == layers::VIA1 { (a, b) } else { (b, a) };
                    let below_above = match cut.layer {
                        l if l == layers::MCON => [layers::LI, layers::MET1],
                        l if l == layers::VIA1 => [layers::MET1, layers::MET2],
                        _ => continue,
                    };
                    below_above.contains(&other.layer) && inside(&cut.rect, &other.rect)
                };
                if joined {
                    sets.join(i, j);
                }
            }
        }
        (0..s.len()).map(|i| sets.find(i)).collect()
    }

    /// The drawing against the description: connectivity (every net's pins and edge pins in one piece, no piece on
    /// two nets or on a cell's obstruction), then met1/met2 spacing of what this block draws.
    pub fn check(&self, b: &Block) -> Result<(), String> {
        let piece = self.pieces();
        let s = &self.shapes;
        // no piece on two nets, none of ours on a cell's obstruction
        let mut nets_of: BTreeMap<usize, Vec<&Owner>> = BTreeMap::new();
        for (i, sh) in s.iter().enumerate() {
            nets_of.entry(piece[i]).or_default().push(&sh.owner);
        }
        for owners in nets_of.values() {
            let mut nets: Vec<&str> = owners.iter().filter_map(|o| o.net()).collect();
            nets.sort();
            nets.dedup();
            if nets.len() > 1 {
                return Err(format!("{}: nets {} are shorted in the layout (a router bug)", b.name, nets.join(", ")));
            }
            if let (Some(n), Some(Owner::Obs(i))) = (nets.first(), owners.iter().find(|o| matches!(o, Owner::Obs(_)))) {
                return Err(format!("{}: net {n} touches the met1 inside {i} (a router bug)", b.name));
            }
        }
        // every net's pins (and its edge pin) in one piece
        let mut pieces_of: BTreeMap<String, Vec<(String, usize)>> = BTreeMap::new();
        for (i, sh) in s.iter().enumerate() {
            if let Owner::Pin { inst, pin, net } = &sh.owner
                && b.insts.iter().any(|x| &x.name == inst && x.net(pin).is_some())
            {
                pieces_of.entry(net.clone()).or_default().push((format!("{inst}.{pin}"), piece[i]));
            }
        }
        for p in self.cell.pins() {
            let k = s.iter().position(|sh| sh.owner == Owner::Net(p.port.clone()) && inside(&p.rect, &sh.rect));
            let Some(k) = k else {
                return Err(format!("{}: pin {} is not drawn over metal of its net", b.name, p.port));
            };
            pieces_of.entry(p.port.clone()).or_default().push((format!("pin {}", p.port), piece[k]));
        }
        for (net, ends) in &pieces_of {
            if let Some((what, _)) = ends.iter().find(|(_, k)| *k != ends[0].1) {
                return Err(format!(
                    "{}: net {net} is open: {} and {what} are not joined (a router bug)",
                    b.name, ends[0].0
                ));
            }
        }
        // spacing: ours against everything on met1/met2
        for layer in [layers::MET1, layers::MET2] {
            let v: Vec<(usize, &Shape)> = s.iter().enumerate().filter(|(_, sh)| sh.layer == layer).collect();
            for (x, (i, a)) in v.iter().enumerate() {
                for (j, bb) in &v[x + 1..] {
                    if !(a.owner.ours() || bb.owner.ours()) {
                        continue;
                    }
                    let joined = piece[*i] == piece[*j];
                    if !may_stand(&a.rect, &bb.rect) || (!joined && too_close(&a.rect, &bb.rect, SPACE)) {
                        return Err(format!(
                            "{}: {layer} of {:?} at {:?} and of {:?} at {:?} are closer than {SPACE} nm (a router bug)",
                            b.name, a.owner, a.rect, bb.owner, bb.rect
                        ));
                    }
                }
            }
        }
        Ok(())
    }
}
