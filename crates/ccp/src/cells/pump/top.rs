//! Cell `ccp_pump_n{N}`: the block. The bias generator at the left end, then N node tiles (module note of mod.rs
//! for the sizes): tile k holds slice k (even, odd, even, ... as in the array: slice k sees node k-1 on LEFT and
//! node k+1 on RIGHT), node k's zero resistor R_k right of it and, over both, node k's C1 MiM; right of C1, in a
//! column of its own, node k's C2 MiM. Why so: C1 (29.725 um square) is far wider than a slice and its resistor
//! (10.11 + 1.5 + 6.23 um), so the tile's pitch is set by the MiMs alone (C1, 1.48 um, C2, 1.48 um: capm.3 and
//! capm.11, a plate 1.34 um from another node's capm; KLayout's capm.2b is the same distance), and everything
//! below met3 fits under C1; C2 is a strip 1 um wide (capm.1) beside C1, where it costs the least width.
//! - the slices' full-width lines (UP, UPB, DN, DNB, PBIAS, NBIAS, met2) run on across the gaps between the slices,
//!   from the first slice's left edge, where the join below brings them in, to the last slice's right edge; the
//!   rails (VDD, VSS, met1) run to both edges of the block;
//! - node k's track (met2, on level A for even k and B for odd k, `SliceFrame::track_y`) runs from slice k-1's
//!   RIGHT riser over slice k's NODE riser to slice k+1's LEFT riser, with a via1 on each, and at least as far as
//!   its resistor's A end and its C2's via2; two node tracks of one level never overlap, as every slice's LEFT
//!   riser stands left of its RIGHT riser and a track ends before the next tile's slice;
//! - the end ties: the missing neighbour left of slice 0 (position -1, logical 1 of an odd node) is VSS, the one
//!   right of slice N-1 (position N, logical 0) is VSS for even N and VDD for odd N: each a track from the end
//!   slice's riser 1 um past the slice (in the bias's gap, or between slice N-1 and its resistor) and a met1 riser
//!   to the rail;
//! - CTRLk is pinned on node k's track over slice k's NODE riser;
//! - R_k (`xres.rs`, 8 legs of 21.73 um) stands 1.5 um right of slice k on the block's bottom edge: its SUB strip
//!   (met1, the cell's height) meets the VSS rail, its top (27.49 um) stays 0.33 um under the VDD rail; both ends
//!   are at its top: A (the node) drops in met1 to the node's track, B (FLT<k>) goes along met2 to a via2 in a
//!   met3 tail of C1's plate, right of C1's capm (0.29 um from it: capm.8) near C1's top, where C2 is not
//!   (capm.11); FLT<k> is labelled on that tail;
//! - C1_k (`cap.rs`, drawn without a tail) has its capm from 0.2 um above the block's bottom edge; its top plate
//!   goes to VSS by two via3 columns under met4 straps, 1 um in from its sides, joined by a met4 strap along the
//!   VSS rail to every tile's stack;
//! - C2_k (`cap.rs`, its plate's tail below the capm) stands in the column with its capm 0.4 um above node k's
//!   track, its tail's via2 on the track; its top plate's via3 column is under a met4 strap that runs down to a
//!   via stack (via1, via2, via3) on the VSS rail, 1.34 um or more from every capm;
//! - the bias generator `ccp_pump_bias` (bias.rs) stands at the left end, in its own frame (its lower-left corner at
//!   the block's origin, its VSS rail on the slices' VSS rail line), joined in the gap between it and the slices
//!   (`join_bias`): its VDD rail on into the gap and up a met1 column to the slices' VDD rail; its PBIAS and NBIAS
//!   pins (met2, its right edge) each along met2 to a met1 column and down or up to the slices' line; the slices'
//!   VDD rail runs on over the bias to the block's left edge (above the bias's drawing, which ends 3.2 um under
//!   the slices' top). UP, UPB, DN and DNB come in on met2 lines above the bias (its met2 ends at 25.04 um), from
//!   pins on the left edge to a met1 column each in the gap and down to their slice lines. The bias's TRIM pins
//!   (met2, its left edge) are the block's TRIM pins. PBIAS and NBIAS are internal and labelled on their met2 in
//!   the gap. Pins: VDD, VSS, UP..DNB and TRIM0..3 on the left edge. No MiM over the bias (it uses met3 and met4
//!   over its own outline): node 0's C1 starts 1.34 um right of it, over the gap's columns.
//!
//! Layers: li to met2 under the MiMs and in the gap, met3 to met4 for the MiMs, their tails and VSS stacks, and over
//! the bias's own outline (the LEF obstructs li to met4 over the whole block).

use super::super::cap::Cap;
use super::super::xres::XRes;
use super::PumpSizes;
use super::bias::{self, BiasCell};
use super::slice::{self, Slices};
use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Transform, Use};
use sky130::contacts;
use sky130::layers;
use sky130::rules::{CAPM_MET3_ENC, CAPM_OTHER_MET3_SP, MET1_PAD, MET2_PAD, MET3_PAD, MET4_STRAP, RAIL_W, TRACK_W};

/// The margin right of the slices (the end tie), and the tie's room left of them.
pub const MARGIN: i32 = 2000;
/// Width of the edge pins.
const PIN_W: i32 = 600;
/// Width of the end ties' met1 risers.
const TIE_W: i32 = 320;

pub fn name(n: usize) -> String {
    format!("ccp_pump_n{n}")
}

/// The block's ports in .subckt order.
pub fn io(n: usize) -> Vec<Port> {
    let mut v = vec![Port::new("VDD", Direction::Inout, Use::Power), Port::new("VSS", Direction::Inout, Use::Ground)];
    for p in ["UP", "UPB", "DN", "DNB"] {
        v.push(Port::new(p, Direction::Input, Use::Signal));
    }
    v.extend((0..4).map(|i| Port::new(format!("TRIM{i}"), Direction::Input, Use::Signal)));
    v.extend((0..n).map(|k| Port::new(format!("CTRL{k}"), Direction::Output, Use::Analog)));
    v
}

/// The bias generator as the top places it (at the origin, unturned): its cell name, outline and pins in its frame.
pub struct BiasJoin {
    pub cell: String,
    pub outline: Rect,
    pub vdd: Rect,
    pub vss: Rect,
    pub pbias: Rect,
    pub nbias: Rect,
    pub trim: [Rect; 4],
}

impl BiasJoin {
    /// From the compiled bias: each of its pins, found by name; a pin missing or doubled is a compiler bug.
    pub fn of(b: &BiasCell) -> Result<BiasJoin, String> {
        let one = |net: &str| -> Result<Rect, String> {
            let v: Vec<&Rect> = b.pins.iter().filter(|p| p.0 == net).map(|p| &p.2).collect();
            match v.as_slice() {
                [r] => Ok(**r),
                _ => Err(format!("{}: {} pins named {net}, not one (a compiler bug)", bias::NAME, v.len())),
            }
        };
        Ok(BiasJoin {
            cell: b.top().layout.name.clone(),
            outline: b.outline,
            vdd: one("VDD")?,
            vss: one("VSS")?,
            pbias: one("PBIAS")?,
            nbias: one("NBIAS")?,
            trim: [one("TRIM0")?, one("TRIM1")?, one("TRIM2")?, one("TRIM3")?],
        })
    }
}

/// The gap between the bias's right edge and the first slice: the VDD column, then one met1 column a net (PBIAS,
/// NBIAS, UP, UPB, DN, DNB) at this pitch, then the left end tie and the slices' margin.
const GAP_VDD: (i32, i32) = (300, 780);
const COL0: i32 = 1300;
const COL_PITCH: i32 = 700;
/// The control lines above the bias: the first this far over the bias's outline, then at the slices' level pitch.
const OVER_BIAS: i32 = 100;
/// The nets that come through the gap, in column order.
const GAP_NETS: [&str; 6] = ["PBIAS", "NBIAS", "UP", "UPB", "DN", "DNB"];

/// x of the first slice (the bias's right edge, the gap's columns, the tie's margin).
pub fn slices_x(b: &BiasJoin) -> i32 {
    b.outline.x1 + COL0 + GAP_NETS.len() as i32 * COL_PITCH + MARGIN / 2
}

/// y of a control line's run above the bias (UP, UPB, DN, DNB bottom up).
pub fn over_y(b: &BiasJoin, net: &str) -> Option<i32> {
    let k = ["UP", "UPB", "DN", "DNB"].iter().position(|n| *n == net)? as i32;
    Some(b.outline.y1 + OVER_BIAS + TRACK_W / 2 + k * slice::LEVEL_PITCH)
}

/// Places the bias generator and joins it (module note): its VDD rail up to the slices' VDD rail, PBIAS and NBIAS
/// to the slices' lines at x0, UP..DNB from their runs above the bias down to their lines; labels PBIAS and NBIAS.
pub fn join_bias(c: &mut Cell, f: &slice::SliceFrame, x0: i32, b: &BiasJoin) -> Result<(), String> {
    let bw = b.outline.x1;
    if b.outline.x0 != 0 || b.outline.y0 != 0 {
        return Err(format!("{}: its outline {:?} does not start at the origin (a compiler bug)", b.cell, b.outline));
    }
    if b.vss.center().1 != f.y_vss {
        return Err(format!("{}: its VSS rail at y {} is off the slices' at {}", b.cell, b.vss.center().1, f.y_vss));
    }
    let top = over_y(b, "DNB").unwrap_or(0) + TRACK_W / 2;
    if top > f.height {
        return Err(format!(
            "{}: {} nm tall leaves no room for the control lines above it",
            b.cell,
            b.outline.height()
        ));
    }
    c.place(&b.cell, Transform::shift(0, 0));
    // VDD: the bias's rail on into the gap, a column up to the slices' rail
    c.rect(layers::MET1, Rect::new(b.vdd.x1 - 100, b.vdd.y0, bw + GAP_VDD.1, b.vdd.y1));
    c.rect(layers::MET1, Rect::new(bw + GAP_VDD.0, b.vdd.y0, bw + GAP_VDD.1, f.y_vdd + RAIL_W / 2));
    let line = |y: i32, a: i32, z: i32| Rect::new(a, y - TRACK_W / 2, z, y + TRACK_W / 2);
    let h = MET1_PAD / 2;
    for (i, net) in GAP_NETS.iter().enumerate() {
        let x = bw + COL0 + i as i32 * COL_PITCH;
        let to = f.line_y(net).ok_or_else(|| format!("no slice line {net} (a compiler bug)"))?;
        // where the net comes from: the bias's pin (at its right edge) or the run above the bias (from the left edge)
        let (from, a) = match *net {
            "PBIAS" => (b.pbias.center().1, b.pbias.x1 - 100),
            "NBIAS" => (b.nbias.center().1, b.nbias.x1 - 100),
            n => (over_y(b, n).unwrap_or(0), 0),
        };
        c.rect(layers::MET2, line(from, a, x + TRACK_W / 2));
        contacts::via1(c, x, from);
        c.rect(layers::MET1, Rect::new(x - h, from.min(to) - h, x + h, from.max(to) + h));
        contacts::via1(c, x, to);
        c.rect(layers::MET2, line(to, x - TRACK_W / 2, x0));
    }
    for net in ["PBIAS", "NBIAS"] {
        c.label(net, layers::MET2, (x0 - 300, f.line_y(net).unwrap_or(0))).map_err(|e| e.to_string())?;
    }
    Ok(())
}

fn slice_name(k: usize) -> &'static str {
    if k % 2 == 1 { slice::ODD } else { slice::EVEN }
}

/// capm to the capm of another node's plate: capm.3 (the plate 0.14 um round its capm) and capm.11 (1.34 um from a
/// capm to unrelated met3); KLayout's capm.2b (1.2 um between bottom plates) is the same distance.
pub const MIM_GAP: i32 = CAPM_MET3_ENC + CAPM_OTHER_MET3_SP;
/// C1's capm from the block's bottom edge, and the block's top and right edges from the topmost and rightmost capm.
pub const CAP_Y0: i32 = 200;
pub const EDGE: i32 = 200;
/// From a slice's right edge to its resistor's outline (the right end tie's riser stands between them).
pub const RES_GAP: i32 = 1500;
/// C1's two via3 columns, in from its sides.
const C1_COLUMN_IN: i32 = 1000;
/// The FLT via2 in C1's tail, right of C1's capm: its cut 0.29 um off the capm (capm.8: 0.1).
const FLT_VIA_X: i32 = 390;
/// C2's capm stands this far above its node's track, where the via2 into its tail lands (cap.rs: `VIA2_Y`).
const C2_OVER_TRACK: i32 = -super::super::cap::VIA2_Y;

/// The node tiles (module note): where each node's slice, resistor and MiMs stand (nm, block frame).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Tiles {
    pub n: usize,
    /// from one node's C1 to the next's: C1, the gap, C2, the gap
    pub pitch: i32,
    /// slice 0's left edge (the bias, the gap's columns and the left end tie before it)
    pub x0: i32,
    /// a slice's left edge from its C1's capm left edge
    pub c1_in: i32,
    pub slice_w: i32,
    pub r: XRes,
    pub c1: Cap,
    pub c2: Cap,
    pub c2_first: Cap,
    pub c2_last: Cap,
    pub width: i32,
    pub height: i32,
}

impl Tiles {
    /// The tiles for N nodes: C1 of node 0 1.34 um right of the bias (whose met3 may reach its outline: capm.11),
    /// slice 0 where the gap's columns end; refuses sizes that do not fit the plan, naming what and the fix.
    pub fn new(n: usize, s: &PumpSizes, f: &slice::SliceFrame, b: &BiasJoin) -> Result<Tiles, String> {
        let (r, c1, c2) = (s.r, s.c1, s.c2);
        r.check()?;
        c1.check()?;
        for e in [c2, s.c2_first, s.c2_last] {
            e.check()?;
            if e.w != c2.w {
                return Err(format!(
                    "{}: C2 {} is not as wide as {}: the column's pitch takes one W; give the end nodes' C2 W {} nm",
                    name(n),
                    e.name(),
                    c2.name(),
                    c2.w
                ));
            }
        }
        let x0 = slices_x(b);
        let c1x0 = b.outline.x1 + CAPM_OTHER_MET3_SP;
        let t = Tiles {
            n,
            pitch: c1.w + MIM_GAP + c2.w + MIM_GAP,
            x0,
            c1_in: x0 - c1x0,
            slice_w: f.width,
            r,
            c1,
            c2,
            c2_first: s.c2_first,
            c2_last: s.c2_last,
            width: c1x0 + (n as i32 - 1) * (c1.w + 2 * MIM_GAP + c2.w) + c1.w + MIM_GAP + c2.w + EDGE,
            height: CAP_Y0 + c1.l + EDGE,
        };
        let rp = r.ports();
        let fits =
            |what: &str, ok: bool, fix: &str| if ok { Ok(()) } else { Err(format!("{}: {what}: {fix}", name(n))) };
        fits("a slice stands left of its C1", t.c1_in >= 0, "move the slices right (a compiler bug)")?;
        fits(
            &format!(
                "slice and resistor ({} um) do not fit under C1 ({} um)",
                (t.rx(0) + rp.outline.x1 - t.sx(0)) as f64 / 1e3,
                c1.w as f64 / 1e3
            ),
            t.rx(0) + rp.outline.x1 <= t.c1x(0) + c1.w,
            "give a wider C1 or a resistor of fewer, longer legs",
        )?;
        fits(
            &format!("the block ({} nm) is lower than a slice ({} nm)", t.height, f.height),
            t.height >= f.height,
            "give a taller C1",
        )?;
        fits(
            &format!("{} reaches the VDD rail", r.name()),
            rp.outline.y1 + 140 <= f.y_vdd - RAIL_W / 2,
            "give it shorter legs",
        )?;
        fits(
            &format!("{}'s B end is at its bottom, on the VSS rail", r.name()),
            rp.b.1 > rp.a.1 / 2,
            "give it an even number of legs",
        )?;
        // C2 between its node's track and 1.34 um under C1's FLT tail (capm.11), for either level
        for e in [c2, s.c2_first, s.c2_last] {
            let top = f.y_a.max(f.y_b) + C2_OVER_TRACK + e.l;
            fits(
                &format!(
                    "C2 {} reaches {top} nm, within 1.34 um of the FLT tail at {} nm",
                    e.name(),
                    t.flt_y() - MET3_PAD / 2
                ),
                top + CAPM_OTHER_MET3_SP <= t.flt_y() - MET3_PAD / 2,
                "give C2 a shorter L and a wider W",
            )?;
        }
        Ok(t)
    }
    /// Slice k's left edge.
    pub fn sx(&self, k: usize) -> i32 {
        self.x0 + k as i32 * self.pitch
    }
    /// C1's capm left edge of node k.
    pub fn c1x(&self, k: usize) -> i32 {
        self.sx(k) - self.c1_in
    }
    /// Resistor k's outline left edge.
    pub fn rx(&self, k: usize) -> i32 {
        self.sx(k) + self.slice_w + RES_GAP
    }
    /// Node k's C2: the end nodes' own, the inner nodes' one.
    pub fn c2_of(&self, k: usize) -> Cap {
        match k {
            0 => self.c2_first,
            k if k + 1 == self.n => self.c2_last,
            _ => self.c2,
        }
    }
    /// C2's capm left edge of node k.
    pub fn c2x(&self, k: usize) -> i32 {
        self.c1x(k) + self.c1.w + MIM_GAP
    }
    /// x of C2's via3 column, its tail's via2 and the VSS stack below it.
    pub fn col_x(&self, k: usize) -> i32 {
        let h = self.c2.w / 2;
        self.c2x(k) + h - h % sky130::GRID
    }
    /// x of the FLT via2 in C1's tail.
    pub fn flt_x(&self, k: usize) -> i32 {
        self.c1x(k) + self.c1.w + FLT_VIA_X
    }
    /// y of the FLT route: the resistor's B pad.
    pub fn flt_y(&self) -> i32 {
        self.r.ports().b.1
    }
    /// The area split (um2): the bias's strip (the bias, its keep-out), the tiles (C1, C2 and their gaps over
    /// the slices, the resistors and the gap's columns), the right edge.
    pub fn split_um2(&self) -> (f64, f64, f64) {
        let h = self.height as f64 / 1e6;
        let bias = self.c1x(0) as f64 * h;
        let tiles = (self.n as i32 * self.pitch - MIM_GAP) as f64 * h;
        (bias, tiles, self.width as f64 * h - bias - tiles)
    }
}

/// Draws the block's top cell (the slices are drawn by `Slices::draw`, the resistor and the MiMs by xres.rs and
/// cap.rs).
pub fn draw(n: usize, sl: &Slices, b: &BiasJoin, t: &Tiles) -> Result<Cell, String> {
    let f = sl.f;
    let top = name(n);
    let mut c = Cell::with_ports(&top, io(n))?;
    let x0 = t.x0;
    let sx = |k: usize| t.sx(k);
    let x_end = sx(n - 1) + f.width;
    let total = t.width;
    for k in 0..n {
        c.place(slice_name(k), Transform::shift(sx(k), 0));
    }
    join_bias(&mut c, &f, x0, b)?;
    // the rails to both edges (over the bias: VSS on its rail, VDD above its drawing)
    let rail = |y: i32, a: i32, b: i32| Rect::new(a, y - RAIL_W / 2, b, y + RAIL_W / 2);
    let line = |y: i32, a: i32, b: i32| Rect::new(a, y - TRACK_W / 2, b, y + TRACK_W / 2);
    c.rect(layers::MET1, rail(f.y_vss, 0, total));
    c.rect(layers::MET1, rail(f.y_vdd, 0, total));
    // the full-width lines across the gaps between the slices
    for net in slice::LINES {
        c.rect(layers::MET2, line(f.line_y(net).unwrap_or(0), x0, x_end));
    }
    let rp = t.r.ports();
    // node tracks: node k from slice k-1's RIGHT over slice k's NODE to slice k+1's LEFT, and on over its
    // resistor's A end and its C2's via2
    let odd = |k: usize| k % 2 == 1;
    let mut node_at = Vec::new();
    for k in 0..n {
        let y = f.track_y(k as i64);
        let mut xs = vec![sx(k) + f.node_x(odd(k))];
        if k > 0 {
            xs.push(sx(k - 1) + f.right_x(odd(k - 1)));
        }
        if k + 1 < n {
            xs.push(sx(k + 1) + f.left_x(odd(k + 1)));
        }
        for &x in &xs {
            contacts::via1(&mut c, x, y);
        }
        let ends = [t.rx(k) + rp.a.0, t.col_x(k)];
        let (a, b) =
            (xs.iter().chain(&ends).min().copied().unwrap_or(0), xs.iter().chain(&ends).max().copied().unwrap_or(0));
        c.rect(layers::MET2, line(y, a - TRACK_W / 2, b + TRACK_W / 2));
        node_at.push((xs[0], y));
    }
    // end ties: position -1 to VSS, position N to VSS (N even) or VDD (N odd)
    let rail_n = if n.is_multiple_of(2) { f.y_vss } else { f.y_vdd };
    for (y, land, tie, to) in [
        (f.track_y(-1), sx(0) + f.left_x(false), x0 - MARGIN / 2, f.y_vss),
        (f.track_y(n as i64), sx(n - 1) + f.right_x(odd(n - 1)), x_end + MARGIN / 2, rail_n),
    ] {
        contacts::via1(&mut c, land, y);
        contacts::via1(&mut c, tie, y);
        c.rect(layers::MET2, line(y, land.min(tie) - TRACK_W / 2, land.max(tie) + TRACK_W / 2));
        let h = TIE_W / 2;
        c.rect(layers::MET1, Rect::new(tie - h, y.min(to) - h, tie + h, y.max(to) + h));
    }
    // each node's filter (module note)
    for k in 0..n {
        let y = f.track_y(k as i64);
        // R: on the VSS rail (its SUB strip meets it), A down to the node's track, B along met2 to C1's tail
        let rx = t.rx(k);
        c.place(&t.r.name(), Transform::shift(rx, 0));
        let (ax, ay) = (rx + rp.a.0, rp.a.1);
        c.rect(layers::MET1, Rect::new(ax - TRACK_W / 2, y, ax + TRACK_W / 2, ay));
        contacts::via1(&mut c, ax, y);
        let (bx, fy, fx) = (rx + rp.b.0, t.flt_y(), t.flt_x(k));
        contacts::via1(&mut c, bx, fy);
        c.rect(layers::MET2, line(fy, bx, fx));
        contacts::via2(&mut c, fx, fy);
        c.rect(layers::MET3, Rect::new(t.c1x(k) + t.c1.w, fy - MET3_PAD / 2, fx + MET3_PAD / 2, fy + MET3_PAD / 2));
        c.label(format!("FLT{k}"), layers::MET3, (fx, fy)).map_err(|e| e.to_string())?;
        // C1 over the slice and the resistor; C2 in the column right of it, its tail's via2 on the node's track
        c.place(&t.c1.name(), Transform::shift(t.c1x(k), CAP_Y0));
        let cx = t.col_x(k);
        c.place(&t.c2_of(k).name(), Transform::shift(t.c2x(k), y + C2_OVER_TRACK));
        contacts::via2(&mut c, cx, y);
        // VSS: a via stack from the rail to met4 below C2, C2's strap down to it
        contacts::via1(&mut c, cx, f.y_vss);
        contacts::via2(&mut c, cx, f.y_vss);
        contacts::via3(&mut c, cx, f.y_vss);
        c.rect(
            layers::MET4,
            Rect::new(cx - MET4_STRAP / 2, f.y_vss, cx + MET4_STRAP / 2, y + C2_OVER_TRACK + MET4_STRAP),
        );
    }
    // VSS on met4 along the bottom: every C1's straps to every stack
    c.rect(
        layers::MET4,
        Rect::new(
            t.c1x(0) + C1_COLUMN_IN - MET4_STRAP / 2,
            f.y_vss - MET4_STRAP / 2,
            t.col_x(n - 1) + MET3_PAD / 2,
            f.y_vss + MET4_STRAP / 2,
        ),
    );
    // pins, in port order
    c.pin("VDD", layers::MET1, rail(f.y_vdd, 0, PIN_W))?;
    c.pin("VSS", layers::MET1, rail(f.y_vss, 0, PIN_W))?;
    for net in ["UP", "UPB", "DN", "DNB"] {
        c.pin(net, layers::MET2, line(over_y(b, net).unwrap_or(0), 0, PIN_W))?;
    }
    for (k, r) in b.trim.iter().enumerate() {
        c.pin(format!("TRIM{k}"), layers::MET2, *r)?;
    }
    for (k, &(x, y)) in node_at.iter().enumerate() {
        c.pin(format!("CTRL{k}"), layers::MET2, Rect::centered(x, y, MET2_PAD, MET2_PAD))?;
    }
    let outline = Rect::new(0, 0, total, t.height);
    c.rect(layers::BOUNDARY, outline);
    c.outline = Some(outline);
    Ok(c)
}

/// C1's via3 columns (local x), for cap.rs's `draw_bare`.
pub fn c1_columns(c1: &Cap) -> [i32; 2] {
    [C1_COLUMN_IN, c1.w - C1_COLUMN_IN]
}

/// The top subcircuit on the cell's declared ports: slice k sees node k-1 on LEFT and node k+1 on RIGHT, the
/// missing neighbours tied (position -1 to VSS, position N to VSS for even N, VDD for odd N).
pub fn spice(n: usize, c: &Cell, b: &BiasJoin, t: &Tiles) -> String {
    let top = name(n);
    let mut s = format!(
        "* {top}: current-source pump slices of the {n}-node CCP array (study/pump), their bias generator and each \
         node's zero resistor, C1 and C2\n{}",
        netlist::subckt_line(&top, c.ports())
    );
    s += &format!("XB VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 PBIAS NBIAS {}\n", b.cell);
    let ctrl = |k: usize| format!("CTRL{k}");
    let right_tie = if n.is_multiple_of(2) { "VSS" } else { "VDD" };
    for k in 0..n {
        let left = if k == 0 { "VSS".to_string() } else { ctrl(k - 1) };
        let right = if k + 1 == n { right_tie.to_string() } else { ctrl(k + 1) };
        s += &format!("X{k} VDD VSS UP UPB DN DNB {left} {right} {} PBIAS NBIAS {}\n", ctrl(k), slice_name(k));
    }
    // each node's filter: the zero resistor from the node to FLT<k>, C1 on FLT<k>, C2 on the node
    for k in 0..n {
        s += &format!("XR{k} CTRL{k} FLT{k} VSS {}\n", t.r.name());
        s += &format!("XC1{k} VSS FLT{k} {}\n", t.c1.name());
        s += &format!("XC2{k} VSS CTRL{k} {}\n", t.c2_of(k).name());
    }
    s += &format!(".ends {top}\n");
    s
}
