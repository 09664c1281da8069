//! Cell `vco_mirror`: the PO/PA summing mirrors, P only, in three rows so that they stand beside the tuning array
//! rather than along one 100 um row: row A (R0, rail at the bottom) MPO, the PO diodes; row B (flipped, its gate
//! tracks facing A's) MPOM, PO's mirror into PA; row C (R0 on B's rail) MPSUM, the PA diodes.
//! PO runs as met4 trunks at A's and B's gate-track level, PA at B's and C's D-strap level; the rows' trunks meet
//! on met3 at x = `JOIN_X` in the left margin. The top lands PO on A's trunk and PA on C's (both from x = 0), and
//! C's PA trunk runs on to the right edge for the bias.

use super::VcoSizes;
use crate::CompiledCell;
use crate::cells::mos::placed::{self, Placed, chain, inst, split_m, width};
use crate::cells::mos::route::{self, Routes};
use crate::cells::stack::Polarity;
use crate::netlist;
use layout::{Cell, Direction, Orientation, Port, Rect, Transform, Use};
use sky130::layers;

pub const NAME: &str = "vco_mirror";
/// Left margin holding the met3 joins of the rows' trunks.
pub const MARGIN: i32 = 1000;
pub const JOIN_X: i32 = 400;

pub struct MirrorCell {
    pub layout: Cell,
    pub spice: String,
    pub routes: Routes,
    pub width: i32,
    pub height: i32,
    /// the y of the PO trunk the top lands on (row A) and of the PA trunk (row C), in the cell's frame
    pub po_y: i32,
    pub pa_y: i32,
    /// the VDD rails' ys (met1, each the width of its row)
    pub rails: Vec<i32>,
}

pub fn io() -> Vec<Port> {
    vec![
        Port::new("VDD", Direction::Inout, Use::Power),
        Port::new("PA", Direction::Inout, Use::Analog),
        Port::new("PO", Direction::Inout, Use::Analog),
    ]
}

pub fn draw(s: &VcoSizes, cells: &mut Vec<CompiledCell>) -> Result<MirrorCell, String> {
    let mut c = Cell::with_ports(NAME, io())?;
    let mut r = Routes::default();
    let mut body = String::new();
    let pch = |m| chain(Polarity::P, s.pu_w, s.pu_l, m);
    let rows: [(&str, u32, [&str; 4]); 3] = [
        ("MPO", s.po_m, ["VDD", "PO", "PO", "VDD"]),
        ("MPOM", s.po_m, ["VDD", "PO", "PA", "VDD"]),
        ("MPSUM", s.pa_m, ["VDD", "PA", "PA", "VDD"]),
    ];
    let h = rows.iter().flat_map(|(_, m, _)| split_m(*m)).map(|m| pch(m).ports().outline.y1).max().unwrap_or(0);
    let mut placed: Vec<Vec<Placed>> = Vec::new();
    let mut w_max = 0;
    for (i, (name, m, nets)) in rows.iter().enumerate() {
        let mut x = MARGIN;
        let mut row = Vec::new();
        for (j, mm) in split_m(*m).into_iter().enumerate() {
            let ch = pch(mm);
            let at = match i {
                0 => Transform::shift(x, 0),
                1 => Transform::new(Orientation::MX, x, 2 * h),
                _ => Transform::shift(x, 2 * h),
            };
            x += width(&ch);
            let p = Placed::new(ch, at);
            p.place(&mut c);
            placed::add_chain(cells, &p.chain)?;
            body += &inst(&format!("{name}{j}"), nets, &p.chain.name());
            p.tie_rail(&mut c, 0)?;
            row.push(p);
        }
        w_max = w_max.max(x);
        placed.push(row);
    }
    let width = w_max;
    // diodes: MPO (PO) and MPSUM (PA)
    for p in placed[0].iter().chain(&placed[2]) {
        p.diode(&mut c)?;
    }
    // PO: A's and B's gates on their track level; PA: B's and C's D straps
    let mut trunks = Vec::new();
    // A and B lift their gates copies apart, so that their met3 pads (one track pitch apart in y) stand clear
    for (row, net, gate) in [(0, "PO", true), (1, "PO", true), (1, "PA", false), (2, "PA", false)] {
        let pts: Vec<(i32, i32)> = placed[row]
            .iter()
            .map(|p| {
                let j = if row == 0 { (p.chain.m - 1).min(3) } else { 0 };
                if gate { p.lift_gate(&mut c, j) } else { p.lift_col(&mut c, 1, true) }
            })
            .collect();
        let y = pts[0].1;
        for p in &pts {
            r.to_trunk(&mut c, net, *p, y);
        }
        let x1 = if row == 2 { width } else { pts.iter().map(|p| p.0).max().unwrap_or(JOIN_X) };
        r.via3(&mut c, net, (JOIN_X, y));
        r.trunk(&mut c, net, y, JOIN_X, x1);
        trunks.push((net, y));
    }
    // A's and B's PO trunks are closer than met4.2: one met4 plate over both
    let x1 = r.shapes.iter().filter(|(n, l, _)| n == "PO" && *l == layers::MET4).map(|s| s.2.x1).max().unwrap_or(0);
    let hw = route::W / 2;
    let plate = Rect::new(JOIN_X - hw, trunks[0].1, x1, trunks[1].1);
    c.rect(layers::MET4, plate);
    r.shapes.push(("PO".into(), layers::MET4, plate));
    // the rows' trunks joined on met3 in the margin
    r.drop3(&mut c, "PO", JOIN_X, trunks[0].1, trunks[1].1);
    r.drop3(&mut c, "PA", JOIN_X, trunks[2].1, trunks[3].1);
    r.check(NAME)?;
    let (po_y, pa_y) = (trunks[0].1, trunks[3].1);
    let rails: Vec<i32> = placed.iter().map(|row| row[0].rail_y()).collect();
    c.pin("PO", layers::MET4, Rect::new(JOIN_X - hw, po_y - hw, JOIN_X + hw, po_y + hw))?;
    c.pin("PA", layers::MET4, Rect::new(JOIN_X - hw, pa_y - hw, JOIN_X + hw, pa_y + hw))?;
    c.pin("VDD", layers::MET1, placed::rail(rails[0], MARGIN, placed[0].last().map_or(MARGIN, |p| p.outline().x1)))?;
    let height = 3 * h;
    c.outline = Some(Rect::new(0, 0, width, height));
    let spice = format!(
        "* {NAME}: PO diodes (MPO), PO into PA (MPOM), PA diodes (MPSUM)\n{}{body}.ends {NAME}\n",
        netlist::subckt_line(NAME, &io())
    );
    Ok(MirrorCell { layout: c, spice, routes: r, width, height, po_y, pa_y, rails })
}
