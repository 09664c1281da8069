//! Cell `ccp_pump_n{N}`: the block. N slices side by side (even, odd, even, ... as in the array: slice k sees node
//! k-1 on LEFT and node k+1 on RIGHT), between a left and a right margin:
//! - the slices' full-width lines (UP, UPB, DN, DNB, PBIAS, NBIAS, met2) and rails (VDD, VSS, met1) join by
//!   abutment and run on through the left margin to the block's left edge, where they are pinned;
//! - node k's track (met2, on level A for even k and B for odd k, `SliceFrame::track_y`) runs from slice k-1's
//!   RIGHT riser over slice k's NODE riser to slice k+1's LEFT riser, with a via1 on each; two node tracks of one
//!   level never overlap, as every slice's LEFT riser stands left of its RIGHT riser;
//! - the end ties: the missing neighbour left of slice 0 (position -1, logical 1 of an odd node) is VSS, the one
//!   right of slice N-1 (position N, logical 0) is VSS for even N and VDD for odd N: each a track from the end
//!   slice's riser into the margin and a met1 riser to the rail;
//! - CTRLk is pinned on node k's track over slice k's NODE riser.
//!
//! The bias generator (`ccp_pump_bias`, ports VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 PBIAS NBIAS) belongs at the left end:
//! until it is merged, the block is drawn without it and PBIAS and NBIAS are TEMPORARY top ports (after the CTRL
//! ports); `BiasJoin` and `join_bias` are where it will be placed and joined, and the final port order is then
//! VDD VSS UP UPB DN DNB TRIM0 TRIM1 TRIM2 TRIM3 CTRL0 .. CTRL{N-1} with PBIAS and NBIAS internal (labelled).
//!
//! Layers: li, met1 and met2 only, as the slices.

use super::slice::{self, LINES, Slices};
use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Transform, Use};
use sky130::contacts;
use sky130::layers;
use sky130::rules::{MET2_PAD, RAIL_W, TRACK_W};

/// The margins left and right of the slices (end ties, pins).
pub const MARGIN: i32 = 2000;
/// Width of the edge pins.
const PIN_W: i32 = 600;
/// Width of the end ties' met1 risers.
const TIE_W: i32 = 320;

pub fn name(n: usize) -> String {
    format!("ccp_pump_n{n}")
}

/// The block's ports in .subckt order. `bias`: with the bias generator joined (the final order); without it, the
/// TEMPORARY form: no TRIM ports, and PBIAS and NBIAS as ports after the CTRL ports.
pub fn io(n: usize, bias: bool) -> Vec<Port> {
    let mut v = vec![Port::new("VDD", Direction::Inout, Use::Power), Port::new("VSS", Direction::Inout, Use::Ground)];
    for p in ["UP", "UPB", "DN", "DNB"] {
        v.push(Port::new(p, Direction::Input, Use::Signal));
    }
    if bias {
        v.extend((0..4).map(|i| Port::new(format!("TRIM{i}"), Direction::Input, Use::Signal)));
    }
    v.extend((0..n).map(|k| Port::new(format!("CTRL{k}"), Direction::Output, Use::Analog)));
    if !bias {
        // TEMPORARY: until the bias generator is joined (module note)
        v.push(Port::new("PBIAS", Direction::Inout, Use::Analog));
        v.push(Port::new("NBIAS", Direction::Inout, Use::Analog));
    }
    v
}

/// The bias generator as the top will place it: its cell, where it stands (left of the slices, its right edge at
/// the array's left margin), and its pins' landing points in its own frame (met1 or met2 pads the join lands on).
pub struct BiasJoin {
    pub cell: String,
    pub outline: Rect,
    pub vdd: (i32, i32),
    pub vss: (i32, i32),
    pub pbias: (i32, i32),
    pub nbias: (i32, i32),
    pub trim: [(i32, i32); 4],
}

/// Where the bias generator is placed and joined: its PBIAS and NBIAS to the slices' lines at the array's left
/// end (`x0`), its rails to the slices' rails, its TRIM pins to the block's edge. Not drawn yet: the cell is drawn
/// in its own worktree and merged later; until then this refuses, and the block is drawn without it.
pub fn join_bias(_c: &mut Cell, _f: &slice::SliceFrame, _x0: i32, b: &BiasJoin) -> Result<(), String> {
    Err(format!(
        "the bias generator {} ({} x {} nm) is not joined yet: the pump block is drawn without it (PBIAS and NBIAS \
         are temporary top ports)",
        b.cell,
        b.outline.width(),
        b.outline.height()
    ))
}

fn slice_name(k: usize) -> &'static str {
    if k % 2 == 1 { slice::ODD } else { slice::EVEN }
}

/// Draws the block's top cell (the slices are drawn by `Slices::draw`).
pub fn draw(n: usize, sl: &Slices, bias: Option<&BiasJoin>) -> Result<Cell, String> {
    let f = sl.f;
    let top = name(n);
    let mut c = Cell::with_ports(&top, io(n, bias.is_some()))?;
    let x0 = MARGIN;
    let sx = |k: usize| x0 + k as i32 * f.width;
    let x_end = sx(n);
    let total = x_end + MARGIN;
    for k in 0..n {
        c.place(slice_name(k), Transform::shift(sx(k), 0));
    }
    if let Some(b) = bias {
        join_bias(&mut c, &f, x0, b)?;
    }
    // rails and lines through the margins (rails to both edges, lines to the left edge)
    let rail = |y: i32, a: i32, b: i32| Rect::new(a, y - RAIL_W / 2, b, y + RAIL_W / 2);
    let line = |y: i32, a: i32, b: i32| Rect::new(a, y - TRACK_W / 2, b, y + TRACK_W / 2);
    c.rect(layers::MET1, rail(f.y_vss, 0, total));
    c.rect(layers::MET1, rail(f.y_vdd, 0, total));
    for net in LINES {
        c.rect(layers::MET2, line(f.line_y(net).unwrap_or(0), 0, x0));
    }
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
        (f.track_y(-1), sx(0) + f.left_x(false), x0 / 2, f.y_vss),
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
        c.pin(net, layers::MET2, line(f.line_y(net).unwrap_or(0), 0, PIN_W))?;
    }
    for (k, &(x, y)) in node_at.iter().enumerate() {
        c.pin(format!("CTRL{k}"), layers::MET2, Rect::centered(x, y, MET2_PAD, MET2_PAD))?;
    }
    if bias.is_none() {
        for net in ["PBIAS", "NBIAS"] {
            c.pin(net, layers::MET2, line(f.line_y(net).unwrap_or(0), 0, PIN_W))?;
        }
    }
    let outline = Rect::new(0, 0, total, f.height);
    c.rect(layers::BOUNDARY, outline);
    c.outline = Some(outline);
    Ok(c)
}

/// The top subcircuit on the cell's declared ports: slice k sees node k-1 on LEFT and node k+1 on RIGHT, the
/// missing neighbours tied (position -1 to VSS, position N to VSS for even N, VDD for odd N).
pub fn spice(n: usize, c: &Cell, bias: Option<&BiasJoin>) -> String {
    let top = name(n);
    let mut s = format!(
        "* {top}: current-source pump slices of the {n}-node CCP array (study/pump){}\n{}",
        if bias.is_some() { "" } else { "; TEMPORARY form without the bias generator: PBIAS and NBIAS are ports" },
        netlist::subckt_line(&top, c.ports())
    );
    if let Some(b) = bias {
        s += &format!("XBIAS VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 PBIAS NBIAS {}\n", b.cell);
    }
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
