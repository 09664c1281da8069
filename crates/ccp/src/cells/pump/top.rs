//! Cell `ccp_pump_n{N}`: the block. The bias generator at the left end, then N slices side by side (even, odd,
//! even, ... as in the array: slice k sees node k-1 on LEFT and node k+1 on RIGHT), then a right margin:
//! - the slices' full-width lines (UP, UPB, DN, DNB, PBIAS, NBIAS, met2) and rails (VDD, VSS, met1) join by
//!   abutment; the lines end at the first slice's left edge, where the join below brings them in; the rails run on
//!   to both edges of the block;
//! - node k's track (met2, on level A for even k and B for odd k, `SliceFrame::track_y`) runs from slice k-1's
//!   RIGHT riser over slice k's NODE riser to slice k+1's LEFT riser, with a via1 on each; two node tracks of one
//!   level never overlap, as every slice's LEFT riser stands left of its RIGHT riser;
//! - the end ties: the missing neighbour left of slice 0 (position -1, logical 1 of an odd node) is VSS, the one
//!   right of slice N-1 (position N, logical 0) is VSS for even N and VDD for odd N: each a track from the end
//!   slice's riser into the margin (1 um from the slices) and a met1 riser to the rail;
//! - CTRLk is pinned on node k's track over slice k's NODE riser;
//! - the bias generator `ccp_pump_bias` (bias.rs) stands at the left end, in its own frame (its lower-left corner at
//!   the block's origin, its VSS rail on the slices' VSS rail line), joined in the gap between it and the slices
//!   (`join_bias`): its VDD rail on into the gap and up a met1 column to the slices' VDD rail; its PBIAS and NBIAS
//!   pins (met2, its right edge) each along met2 to a met1 column and down or up to the slices' line; the slices'
//!   VDD rail runs on over the bias to the block's left edge (above the bias's drawing, which ends 3.2 um under
//!   the slices' top). UP, UPB, DN and DNB come in on met2 lines above the bias (its met2 ends at 25.04 um), from
//!   pins on the left edge to a met1 column each in the gap and down to their slice lines. The bias's TRIM pins
//!   (met2, its left edge) are the block's TRIM pins. PBIAS and NBIAS are internal and labelled on their met2 in
//!   the gap. Pins: VDD, VSS, UP..DNB and TRIM0..3 on the left edge.
//!
//! Layers: li, met1 and met2 over the slices and in the gap; the bias uses met3 and met4 over its own outline too
//! (the LEF obstructs li to met2 over the whole block and met3, met4 over the bias).

use super::bias::{self, BiasCell};
use super::slice::{self, Slices};
use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Transform, Use};
use sky130::contacts;
use sky130::layers;
use sky130::rules::{MET1_PAD, MET2_PAD, RAIL_W, TRACK_W};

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

/// Draws the block's top cell (the slices are drawn by `Slices::draw`).
pub fn draw(n: usize, sl: &Slices, b: &BiasJoin) -> Result<Cell, String> {
    let f = sl.f;
    let top = name(n);
    let mut c = Cell::with_ports(&top, io(n))?;
    let x0 = slices_x(b);
    let sx = |k: usize| x0 + k as i32 * f.width;
    let x_end = sx(n);
    let total = x_end + MARGIN;
    for k in 0..n {
        c.place(slice_name(k), Transform::shift(sx(k), 0));
    }
    join_bias(&mut c, &f, x0, b)?;
    // the rails to both edges (over the bias: VSS on its rail, VDD above its drawing)
    let rail = |y: i32, a: i32, b: i32| Rect::new(a, y - RAIL_W / 2, b, y + RAIL_W / 2);
    let line = |y: i32, a: i32, b: i32| Rect::new(a, y - TRACK_W / 2, b, y + TRACK_W / 2);
    c.rect(layers::MET1, rail(f.y_vss, 0, total));
    c.rect(layers::MET1, rail(f.y_vdd, 0, total));
    // node tracks: node k from slice k-1's RIGHT over slice k's NODE to slice k+1's LEFT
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
        let (a, b) = (xs.iter().min().copied().unwrap_or(0), xs.iter().max().copied().unwrap_or(0));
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
    let outline = Rect::new(0, 0, total, f.height);
    c.rect(layers::BOUNDARY, outline);
    c.outline = Some(outline);
    Ok(c)
}

/// The top subcircuit on the cell's declared ports: slice k sees node k-1 on LEFT and node k+1 on RIGHT, the
/// missing neighbours tied (position -1 to VSS, position N to VSS for even N, VDD for odd N).
pub fn spice(n: usize, c: &Cell, b: &BiasJoin) -> String {
    let top = name(n);
    let mut s = format!(
        "* {top}: current-source pump slices of the {n}-node CCP array (study/pump) and their bias generator\n{}",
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
    s += &format!(".ends {top}\n");
    s
}
