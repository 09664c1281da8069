//! Cell `vco_buf`: the output buffer, two plain inverters (r4 -> ob1 -> OUT).
//! Lower-row frame (`Lower`): MQP1, MQP2 in the flipped P row, MQN1, MQN2 under them. Each inverter's gates are
//! one met1 line across the channel and its drains one met2 line; ob1 crosses from the first drain line to the
//! second gate line in the channel, at a hop track the ring's last net does not use (that net lands on the IN
//! line there with a via1); OUT leaves on met3 at the bottom edge.

use super::mos_y_dstrap;
use super::{Lower, VcoSizes};
use crate::CompiledCell;
use crate::cells::mos::placed::{self, chain, inst, width};
use crate::cells::mos::route::{self, Routes};
use crate::cells::stack::Polarity;
use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Use};
use sky130::contacts;
use sky130::layers;

pub const NAME: &str = "vco_buf";

pub struct BufCell {
    pub layout: Cell,
    pub spice: String,
    pub routes: Routes,
    pub width: i32,
    /// x of the IN met1 line across the channel
    pub in_x: i32,
}

pub fn io() -> Vec<Port> {
    vec![
        Port::new("VDD", Direction::Inout, Use::Power),
        Port::new("VSS", Direction::Inout, Use::Ground),
        Port::new("IN", Direction::Input, Use::Signal),
        Port::new("OUT", Direction::Output, Use::Clock),
    ]
}

/// `ob1_y`: the channel track ob1 crosses on.
pub fn draw(s: &VcoSizes, lo: &Lower, ob1_y: i32, cells: &mut Vec<CompiledCell>) -> Result<BufCell, String> {
    let mut c = Cell::with_ports(NAME, io())?;
    let mut r = Routes::default();
    let p1 = lo.p(chain(Polarity::P, s.q1p_w, s.inv_l, 1), 0);
    let n1 = lo.n(chain(Polarity::N, s.q1n_w, s.inv_l, 1), 0);
    let x2 = p1.outline().x1.max(n1.outline().x1);
    let p2 = lo.p(chain(Polarity::P, s.q2p_w, s.inv_l, 1), x2);
    let n2 = lo.n(chain(Polarity::N, s.q2n_w, s.inv_l, 1), x2);
    let width = x2 + width(&p2.chain).max(width(&n2.chain));
    let mut body = String::new();
    for (p, nets, name) in [
        (&p1, ["VDD", "IN", "ob1", "VDD"], "MQP1"),
        (&n1, ["VSS", "IN", "ob1", "VSS"], "MQN1"),
        (&p2, ["VDD", "ob1", "OUT", "VDD"], "MQP2"),
        (&n2, ["VSS", "ob1", "OUT", "VSS"], "MQN2"),
    ] {
        placed::add_chain(cells, &p.chain)?;
        p.place(&mut c);
        body += &inst(name, &nets, &p.chain.name());
        p.tie_rail(&mut c, 0)?;
    }
    // IN: gate line
    let (g1p, g1n) = (p1.gate(0), n1.gate(0));
    route::m1(&mut c, &[g1p, g1n])?;
    // ob1: drain line (met2), down to met1 above the jog, across to the second gate line
    let (d1p, d1n) = (p1.col(1), n1.col(1));
    contacts::via1(&mut c, d1p.0, d1p.1);
    contacts::via1(&mut c, d1n.0, d1n.1);
    route::m2(&mut c, &[d1p, d1n])?;
    let (g2p, g2n) = (p2.gate(0), n2.gate(0));
    route::m1(&mut c, &[g2p, g2n])?;
    // in met2 from the drain line (its met1 pad would crowd the IN line a column left), down to met1 halfway
    // to the second gate line (clear of the OUT line a column right of it)
    let yc = ob1_y;
    let xv = (d1p.0 + g2p.0) / 2 / 5 * 5;
    route::m2(&mut c, &[(d1p.0, yc), (xv, yc)])?;
    contacts::via1(&mut c, xv, yc);
    route::m1(&mut c, &[(xv, yc), (g2p.0, yc)])?;
    // OUT: drain line carried below the N pad, lifted to met3 and dropped to the bottom edge
    let (d2p, d2n) = (p2.col(1), n2.col(1));
    let y_out = mos_y_dstrap();
    contacts::via1(&mut c, d2p.0, d2p.1);
    contacts::via1(&mut c, d2n.0, d2n.1);
    route::m2(&mut c, &[d2p, (d2n.0, y_out)])?;
    contacts::via2(&mut c, d2n.0, y_out);
    let h = route::W / 2;
    r.pad3("OUT", (d2n.0, y_out));
    r.drop3(&mut c, "OUT", d2n.0, y_out, h);
    r.check(NAME)?;
    c.pin("IN", layers::MET1, Rect::new(g1p.0 - 160, g1n.1, g1p.0 + 160, g1p.1))?;
    c.pin("OUT", layers::MET3, Rect::new(d2n.0 - h, 0, d2n.0 + h, route::W))?;
    c.pin("VDD", layers::MET1, placed::rail(p1.rail_y(), 0, width))?;
    c.pin("VSS", layers::MET1, placed::rail(n1.rail_y(), 0, width))?;
    c.outline = Some(Rect::new(0, 0, width, lo.y_top));
    let spice =
        format!("* {NAME}: two inverters, IN -> ob1 -> OUT\n{}{body}.ends {NAME}\n", netlist::subckt_line(NAME, &io()));
    Ok(BufCell { layout: c, spice, routes: r, width, in_x: g1p.0 })
}
