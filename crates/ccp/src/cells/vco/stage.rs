//! Cell `vco_stage`: one current-starved inverter of the ring, VDD - MPS (gate PB) - MPI - OUT - MNI - MNS (gate
//! NB) - VSS, with IN on MPI's and MNI's gates, and OUT's two MOS capacitors (MCP: S/D/B on VDD, MCN: on VSS).
//!
//! Lower-row frame (`Lower`): MPS, MPI, MCP in the flipped P row, MNS, MNI, MCN under them, so each pair shares
//! its x. The inverters and capacitors stand against the channel on raised rails of their own, strapped to the
//! row's in met1; the starve chains face the inverter with their drains (sp, sn: met1 up their last column). IN is one met1
//! line from gate pad to gate pad across the channel. OUT leaves each inverter's end column (a drain for odd m,
//! clear of its gate track) in met2 along the pad row to its capacitor's gate pad; the two capacitor gates are
//! one met1 line across the channel. So both ring nets cross the channel as met1 verticals, where the top's met2
//! hops land with a via1 at any track. PB and NB are met4 lines across the whole cell over the rails, away from
//! the channel (abutting stages share them).

use super::{Chain, Lower, VcoSizes};
use crate::CompiledCell;
use crate::cells::mos::placed::{self, Placed, chain, inst, width};
use crate::cells::mos::route::{self, Metal, Routes, path};
use crate::cells::stack::Polarity;
use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Transform, Use};
use sky130::contacts;
use sky130::layers;
use sky130::rules::RAIL_W;

pub const NAME: &str = "vco_stage";
/// Where the rail straps stand, right of the starve chains' edge (clear of their last column's met1).
const STRAP_X: i32 = 300;
/// Width of the ring's own lines (IN, OUT): narrow, for less capacitance; their pads stay full size.
const RING_W: i32 = 200;
/// How far the filler nwell reaches into the lowered chains' own.
const NWELL_OVERLAP: i32 = 500;

pub struct StageCell {
    pub layout: Cell,
    pub spice: String,
    pub routes: Routes,
    pub width: i32,
    /// x of the IN and OUT met1 lines across the channel
    pub in_x: i32,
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
    let mps = lo.p(chain(Polarity::P, s.ps_w, s.ps_l, s.ps_m), 0);
    let mns = lo.n(chain(Polarity::N, s.ns_w, s.ns_l, s.nsm), 0);
    let xi = mps.outline().x1.max(mns.outline().x1);
    let (pi, ni) = (chain(Polarity::P, s.pi_w, s.inv_l, s.inv_m), chain(Polarity::N, s.ni_w, s.inv_l, s.inv_m));
    let (cp, cn) = (chain(Polarity::P, s.mcp_w, s.mcp_l, 1), chain(Polarity::N, s.mcn_w, s.mcn_l, 1));
    // the inverters and capacitors (shorter than the starve chains) stand against the channel, on rails of their
    // own strapped to the row's: the ring's lines across the channel stay short
    let h = |a: &Chain, b: &Chain| a.ports().outline.y1.max(b.ports().outline.y1);
    let dn = (lo.y_lo - h(&ni, &cn)).max(0);
    let dp = (lo.y_top - lo.y_hi - h(&pi, &cp)).max(0);
    let at_p = |x: i32| Lower::p_at(lo.y_top - dp, x);
    let mpi = Placed::new(pi, at_p(xi));
    let mni = Placed::new(ni, Transform::shift(xi, dn));
    let xc = xi + width(&mpi.chain).max(width(&mni.chain));
    let mcp = Placed::new(cp, at_p(xc));
    let mcn = Placed::new(cn, Transform::shift(xc, dn));
    let width = xc + width(&mcp.chain).max(width(&mcn.chain));
    let mut body = String::new();
    for (p, nets, name) in [
        (&mps, ["VDD", "PB", "sp", "VDD"], "MPS"),
        (&mpi, ["sp", "IN", "OUT", "VDD"], "MPI"),
        (&mni, ["sn", "IN", "OUT", "VSS"], "MNI"),
        (&mns, ["VSS", "NB", "sn", "VSS"], "MNS"),
        (&mcp, ["VDD", "OUT", "VDD", "VDD"], "MCP"),
        (&mcn, ["VSS", "OUT", "VSS", "VSS"], "MCN"),
    ] {
        placed::add_chain(cells, &p.chain)?;
        p.place(&mut c);
        body += &inst(name, &nets, &p.chain.name());
    }
    mps.tie_rail(&mut c, 0)?;
    mns.tie_rail(&mut c, 0)?;
    for cap in [&mcp, &mcn] {
        cap.tie_rail(&mut c, 0)?;
        cap.tie_rail(&mut c, 1)?;
    }
    // sp, sn: the starve chain's last drain column up (down) in met1 to the inverter's source pad
    for (st, inv) in [(&mps, &mpi), (&mns, &mni)] {
        let m = st.chain.m;
        let d = st.col(if m % 2 == 1 { m } else { m - 1 });
        let to = inv.col(0);
        route::m1(&mut c, &[d, (d.0, to.1), to])?;
    }
    // the raised rails strapped to the row's, in met1 under the raised chains
    let strap = |y0: i32, y1: i32| {
        Rect::new(xi + STRAP_X, y0.min(y1) - RAIL_W / 2, xi + STRAP_X + RAIL_W, y0.max(y1) + RAIL_W / 2)
    };
    c.rect(layers::MET1, strap(mns.rail_y(), mni.rail_y()));
    c.rect(layers::MET1, strap(mps.rail_y(), mpi.rail_y()));
    // the nwell over the lowered P chains up to the row's top edge: a neighbour whose P chains stand at the top
    // (the buffer) meets it in one piece, not by a sliver (nwell.1)
    if dp > 0 {
        c.rect(layers::NWELL, Rect::new(xi, lo.y_top - dp - NWELL_OVERLAP, width, lo.y_top));
    }
    c.rect(layers::MET1, placed::rail(mps.rail_y(), 0, width));
    c.rect(layers::MET1, placed::rail(mns.rail_y(), 0, width));
    // PB and NB: a starve gate up to met4, a line across the cell
    for (p, net, y) in [(&mps, "PB", lo.y_pb), (&mns, "NB", lo.y_nb)] {
        let g = p.lift_gate(&mut c, p.chain.m / 2);
        r.to_trunk(&mut c, net, g, y);
        r.trunk_span(&mut c, net, y, 0, width);
    }
    // IN: gate pad to gate pad in met1
    let (gp, gn) = (mpi.gate(0), mni.gate(0));
    path(&mut c, Metal::M1, RING_W, &[gp, gn])?;
    // OUT: each inverter's end drain along the pad row in met2 to its capacitor's gate pad
    let m = s.inv_m;
    let (cp, cn) = (mcp.gate(0), mcn.gate(0));
    for (d, g) in [(mpi.col(m), cp), (mni.col(m), cn)] {
        contacts::via1(&mut c, d.0, d.1);
        contacts::via1(&mut c, g.0, g.1);
        path(&mut c, Metal::M2, RING_W, &[d, (g.0, d.1), g])?;
    }
    // the capacitor gates across the channel (a jog by the P row if their L differ)
    if cp.0 == cn.0 {
        path(&mut c, Metal::M1, RING_W, &[cp, cn])?;
    } else {
        let yj = lo.y_hi - route::PITCH / 2;
        path(&mut c, Metal::M1, RING_W, &[cp, (cp.0, yj), (cn.0, yj), cn])?;
    }
    r.check(NAME)?;
    let h = route::W / 2;
    c.pin("IN", layers::MET1, Rect::new(gp.0 - RING_W / 2, gn.1, gp.0 + RING_W / 2, gp.1))?;
    c.pin("OUT", layers::MET1, Rect::new(cn.0 - RING_W / 2, cn.1, cn.0 + RING_W / 2, lo.y_lo))?;
    c.pin("PB", layers::MET4, Rect::new(0, lo.y_pb - h, route::W, lo.y_pb + h))?;
    c.pin("NB", layers::MET4, Rect::new(0, lo.y_nb - h, route::W, lo.y_nb + h))?;
    c.pin("VDD", layers::MET1, placed::rail(mps.rail_y(), 0, width))?;
    c.pin("VSS", layers::MET1, placed::rail(mns.rail_y(), 0, width))?;
    c.outline = Some(Rect::new(0, 0, width, lo.y_top));
    let spice = format!(
        "* {NAME}: current-starved inverter, P starve gate PB, N starve gate NB, MOS capacitors on OUT\n{}{body}.ends \
         {NAME}\n",
        netlist::subckt_line(NAME, &io())
    );
    Ok(StageCell { layout: c, spice, routes: r, width, in_x: gp.0, out_x: cn.0 })
}
