//! Cell `vco_stage`: one current-starved inverter of the ring, VDD - MPS (gate PB) - MPI - OUT - MNI - MNS (gate
//! NB) - VSS, with IN on MPI's and MNI's gates.
//!
//! Lower-row frame (`Lower`): MPS then MPI in the flipped P row, MNS then MNI under them, so the inverter's two
//! chains share their x: IN is one met1 line from gate to gate across the channel, OUT one met2 line from drain
//! to drain beside it. The starve chains face the inverter with their drains (sp, sn: met1 at the pad row).
//! PB and NB are met4 lines across the whole cell at the starve gate tracks (abutting stages share them). IN is
//! lifted to met3 a micrometre left of its line, on the channel's hop level, where the ring lands.

use super::route::{self, Routes};
use super::{Lower, VcoSizes, chain, inst, link_last_d, width};
use crate::CompiledCell;
use crate::cells::stack::Polarity;
use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Use};
use sky130::contacts;
use sky130::layers;
use sky130::rules::TRACK_W;

pub const NAME: &str = "vco_stage";
/// How far left of the IN line its met3 landing sits (clear of the OUT line, a column to the right).
pub const IN_JOG: i32 = 1000;

pub struct StageCell {
    pub layout: Cell,
    pub spice: String,
    pub routes: Routes,
    pub width: i32,
    /// IN's met3 landing (on the hop level) and the x of the OUT met2 line
    pub in3: (i32, i32),
    pub out_x: i32,
}

pub fn io() -> Vec<Port> {
    vec![
        Port::new("VDD", Direction::Inout, Use::Power),
        Port::new("VSS", Direction::Inout, Use::Ground),
        Port::new("PB", Direction::Input, Use::Analog),
        Port::new("NB", Direction::Input, Use::Analog),
        Port::new("IN", Direction::Input, Use::Signal),
        Port::new("OUT", Direction::Output, Use::Signal),
    ]
}

pub fn draw(s: &VcoSizes, lo: &Lower, cells: &mut Vec<CompiledCell>) -> Result<StageCell, String> {
    let mut c = Cell::with_ports(NAME, io())?;
    let mut r = Routes::default();
    let mps = lo.p(chain(Polarity::P, s.pb_w, s.pb_l, s.ps_m), 0);
    let mns = lo.n(chain(Polarity::N, s.nsu_w, s.nsu_l, s.nsm), 0);
    let xi = mps.outline().x1.max(mns.outline().x1);
    let mpi = lo.p(chain(Polarity::P, s.pi_w, s.inv_l, 1), xi);
    let mni = lo.n(chain(Polarity::N, s.ni_w, s.inv_l, 1), xi);
    let width = xi + width(&mpi.chain).max(width(&mni.chain));
    let mut body = String::new();
    for (p, nets, name) in [
        (&mps, ["VDD", "PB", "sp", "VDD"], "MPS"),
        (&mpi, ["sp", "IN", "OUT", "VDD"], "MPI"),
        (&mni, ["sn", "IN", "OUT", "VSS"], "MNI"),
        (&mns, ["VSS", "NB", "sn", "VSS"], "MNS"),
    ] {
        super::add_chain(cells, &p.chain)?;
        p.place(&mut c);
        body += &inst(name, &nets, &p.chain.name());
    }
    mps.tie_rail(&mut c, 0)?;
    mns.tie_rail(&mut c, 0)?;
    link_last_d(&mut c, &mps, mpi.col(0))?;
    link_last_d(&mut c, &mns, mni.col(0))?;
    // PB and NB: a starve gate up to met4, a line across the cell
    for (p, net, y) in [(&mps, "PB", lo.y_pb), (&mns, "NB", lo.y_nb)] {
        let g = p.lift_gate(&mut c, p.chain.m / 2);
        r.to_trunk(&mut c, net, g, y);
        r.trunk_span(&mut c, net, y, 0, width);
    }
    // IN: gate to gate in met1, a jog left on the hop level, lifted to met3
    let (gp, gn) = (mpi.gate(0), mni.gate(0));
    route::m1(&mut c, &[gp, gn])?;
    let in3 = (gp.0 - IN_JOG, lo.y_hop);
    route::m1(&mut c, &[(gp.0, in3.1), in3])?;
    contacts::via1(&mut c, in3.0, in3.1);
    contacts::via2(&mut c, in3.0, in3.1);
    r.pad3("IN", in3);
    // OUT: drain to drain in met2
    let (dp, dn) = (mpi.col(1), mni.col(1));
    contacts::via1(&mut c, dp.0, dp.1);
    contacts::via1(&mut c, dn.0, dn.1);
    route::m2(&mut c, &[dp, dn])?;
    r.check(NAME)?;
    let h = route::W / 2;
    c.pin("IN", layers::MET1, Rect::new(gp.0 - 160, gn.1, gp.0 + 160, gp.1))?;
    c.pin("OUT", layers::MET2, Rect::new(dp.0 - TRACK_W / 2, dn.1, dp.0 + TRACK_W / 2, dp.1))?;
    c.pin("PB", layers::MET4, Rect::new(0, lo.y_pb - h, route::W, lo.y_pb + h))?;
    c.pin("NB", layers::MET4, Rect::new(0, lo.y_nb - h, route::W, lo.y_nb + h))?;
    c.pin("VDD", layers::MET1, super::rail(mps.rail_y(), 0, width))?;
    c.pin("VSS", layers::MET1, super::rail(mns.rail_y(), 0, width))?;
    c.outline = Some(Rect::new(0, 0, width, lo.y_top));
    let spice = format!(
        "* {NAME}: current-starved inverter, P starve gate PB, N starve gate NB\n{}{body}.ends {NAME}\n",
        netlist::subckt_line(NAME, &io())
    );
    Ok(StageCell { layout: c, spice, routes: r, width, in3, out_x: dp.0 })
}
