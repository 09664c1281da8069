//! Cell `vco_bias`: the current the node pairs sink, turned into the starve gates' bias.
//! PO's diode (MPO) mirrors the odd nodes' current into PA (MPOM), which the summing diode MPSUM carries with the
//! even nodes' and the base pair's; MPX copies it into NA's diode (MNA), MNX into PB's diode (MPB, with the band
//! legs MPB0/MPB1 switched in by MSW0/MSW1 while their BAND bit is low), MPL into NB's diode (MNBD).
//!
//! Lower-row frame (`Lower`): the P devices in one flipped row, left to right MPO, MPOM, MPSUM (split where m > 16),
//! MPX, MPB, MSW0 | MPB0, MSW1 | MPB1, MPL; the N devices MNA, MNX under MPX and MNBD under MPB. Nets run on met4
//! trunks: PO at the P mirrors' gate tracks, PA at their D straps, NA and NB at the N gate tracks (apart in x), PB
//! at the starve gate tracks (the stages continue it), with met3 drops. MPL is drawn with NB on its S columns and
//! VDD on its D column, so its NB landing and its gate landing stand a copy apart. BAND0/BAND1 leave on met3 at
//! the bottom edge.

use super::route::{self, Routes};
use super::{Lower, Placed, VcoSizes, chain, inst, link_last_d, rail, split_m, width};
use crate::CompiledCell;
use crate::cells::stack::Polarity;
use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Use};
use sky130::layers;

pub const NAME: &str = "vco_bias";

pub struct BiasCell {
    pub layout: Cell,
    pub spice: String,
    pub routes: Routes,
    pub width: i32,
    /// where the top lands PA and PO (on the trunks), in the cell's frame
    pub pa: (i32, i32),
    pub po: (i32, i32),
}

pub fn io() -> Vec<Port> {
    vec![
        Port::new("VDD", Direction::Inout, Use::Power),
        Port::new("VSS", Direction::Inout, Use::Ground),
        Port::new("PA", Direction::Inout, Use::Analog),
        Port::new("PO", Direction::Inout, Use::Analog),
        Port::new("PB", Direction::Inout, Use::Analog),
        Port::new("NB", Direction::Inout, Use::Analog),
        Port::new("BAND0", Direction::Input, Use::Signal),
        Port::new("BAND1", Direction::Input, Use::Signal),
    ]
}

/// The x at which the top drops PA and PO onto the trunks (in the first mirror chain, clear of its landing).
pub const PA_X: i32 = 545;
pub const PO_X: i32 = PA_X + 2000;

pub fn draw(s: &VcoSizes, lo: &Lower, cells: &mut Vec<CompiledCell>) -> Result<BiasCell, String> {
    let mut c = Cell::with_ports(NAME, io())?;
    let mut r = Routes::default();
    let mut body = String::new();
    let mut x = 0;
    let mut placed: Vec<Placed> = Vec::new();
    let mut put = |ch: super::Chain, nets: [&str; 4], name: String, c: &mut Cell, placed: &mut Vec<Placed>| {
        let p = lo.p(ch.clone(), x);
        x += width(&ch);
        p.place(c);
        body += &inst(&name, &nets, &ch.name());
        placed.push(p.clone());
        p
    };
    let pch = |w, l, m| chain(Polarity::P, w, l, m);
    let (pu, pb) = ((s.pu_w, s.pu_l), (s.pb_w, s.pb_l));
    let mut mpo = Vec::new();
    for (i, m) in split_m(s.po_m).into_iter().enumerate() {
        mpo.push(put(pch(pu.0, pu.1, m), ["VDD", "PO", "PO", "VDD"], format!("MPO{i}"), &mut c, &mut placed));
    }
    let mut mpom = Vec::new();
    for (i, m) in split_m(s.po_m).into_iter().enumerate() {
        mpom.push(put(pch(pu.0, pu.1, m), ["VDD", "PO", "PA", "VDD"], format!("MPOM{i}"), &mut c, &mut placed));
    }
    let mut msum = Vec::new();
    for (i, m) in split_m(s.pa_m).into_iter().enumerate() {
        msum.push(put(pch(pu.0, pu.1, m), ["VDD", "PA", "PA", "VDD"], format!("MPSUM{i}"), &mut c, &mut placed));
    }
    let mpx = put(pch(pu.0, pu.1, s.px_m), ["VDD", "PA", "NA", "VDD"], "MPX".into(), &mut c, &mut placed);
    let mpb = put(pch(pb.0, pb.1, s.pb_m), ["VDD", "PB", "PB", "VDD"], "MPB".into(), &mut c, &mut placed);
    let sw = (s.sw_w, s.sw_l);
    let msw0 = put(pch(sw.0, sw.1, 1), ["VDD", "BAND0", "pb0", "VDD"], "MSW0".into(), &mut c, &mut placed);
    let mpb0 = put(pch(pb.0, pb.1, s.leg0_m), ["pb0", "PB", "PB", "VDD"], "MPB0".into(), &mut c, &mut placed);
    let msw1 = put(pch(sw.0, sw.1, 1), ["VDD", "BAND1", "pb1", "VDD"], "MSW1".into(), &mut c, &mut placed);
    let mpb1 = put(pch(pb.0, pb.1, s.leg1_m), ["pb1", "PB", "PB", "VDD"], "MPB1".into(), &mut c, &mut placed);
    // MPL: NB on the S columns, VDD on the D column (see the module note)
    let mpl = put(pch(pb.0, pb.1, s.pl_m), ["NB", "PB", "VDD", "VDD"], "MPL".into(), &mut c, &mut placed);
    let width_p = x;
    // N devices: MNA and MNX under MPX, MNBD under MPB
    let nch = |m| chain(Polarity::N, s.nsu_w, s.nsu_l, m);
    let mna = lo.n(nch(s.na_m), mpx.outline().x0);
    let mnx = lo.n(nch(s.nx_m), mna.outline().x1);
    let mnbd = lo.n(nch(s.nbd_m), mpb.outline().x0.max(mnx.outline().x1));
    for (p, nets, name) in [
        (&mna, ["VSS", "NA", "NA", "VSS"], "MNA"),
        (&mnx, ["VSS", "NA", "PB", "VSS"], "MNX"),
        (&mnbd, ["VSS", "NB", "NB", "VSS"], "MNBD"),
    ] {
        p.place(&mut c);
        body += &inst(name, &nets, &p.chain.name());
        placed.push(p.clone());
    }
    let width = width_p.max(mnbd.outline().x1);
    for p in &placed {
        super::add_chain(cells, &p.chain)?;
    }
    // sources on their rails
    for p in mpo.iter().chain(&mpom).chain(&msum).chain([&mpx, &mpb, &msw0, &msw1, &mna, &mnx, &mnbd]) {
        p.tie_rail(&mut c, 0)?;
    }
    mpl.tie_rail(&mut c, 1)?;
    c.rect(layers::MET1, rail(mna.rail_y(), 0, width));
    // diodes
    for p in mpo.iter().chain(&msum).chain([&mpb, &mpb0, &mpb1, &mna, &mnbd]) {
        p.diode(&mut c)?;
    }
    // the band legs' switches into their legs' sources
    link_last_d(&mut c, &msw0, mpb0.col(0))?;
    link_last_d(&mut c, &msw1, mpb1.col(0))?;
    // PO trunk at the mirrors' gate tracks
    let mut po_pts = Vec::new();
    for p in mpo.iter().chain(&mpom) {
        let j = (p.chain.m - 1).min(3);
        po_pts.push(p.lift_gate(&mut c, j));
    }
    let y_po = po_pts[0].1;
    // PA trunk at the mirrors' D straps
    let mut pa_pts = Vec::new();
    for p in mpom.iter().chain(&msum) {
        pa_pts.push(p.lift_col(&mut c, 1, true));
    }
    let y_pa = pa_pts[0].1;
    let mpx_g = mpx.lift_gate(&mut c, 0);
    let last_d = |p: &Placed| if p.chain.m % 2 == 1 { p.chain.m } else { p.chain.m - 1 };
    let mpx_d = mpx.lift_col(&mut c, last_d(&mpx), true);
    for p in &po_pts {
        r.to_trunk(&mut c, "PO", *p, y_po);
    }
    for p in &pa_pts {
        r.to_trunk(&mut c, "PA", *p, y_pa);
    }
    r.to_trunk(&mut c, "PA", mpx_g, y_pa);
    r.trunk(&mut c, "PO", y_po, PO_X, po_pts.iter().map(|p| p.0).max().unwrap_or(PO_X));
    r.trunk(&mut c, "PA", y_pa, PA_X, mpx_g.0.max(pa_pts.iter().map(|p| p.0).max().unwrap_or(PA_X)));
    // NA: MPX's drain down to the N gate-track level, MNA's and MNX's gates there
    let y_na = mna.track(0).unwrap_or(mna.gate(0)).1;
    let na = [mna.lift_gate(&mut c, 0), mnx.lift_gate(&mut c, 0)];
    for p in na {
        r.to_trunk(&mut c, "NA", p, y_na);
    }
    r.to_trunk(&mut c, "NA", mpx_d, y_na);
    r.trunk(&mut c, "NA", y_na, na[0].0, mpx_d.0);
    // PB: MNX's drain up to the starve level; the P diodes' and MPL's gates there; on to the right edge
    let mnx_d = mnx.lift_col(&mut c, last_d(&mnx), true);
    r.to_trunk(&mut c, "PB", mnx_d, lo.y_pb);
    for (p, j) in [(&mpb, s.pb_m / 2), (&mpb0, s.leg0_m - 1), (&mpb1, 0), (&mpl, s.pl_m - 1)] {
        let g = p.lift_gate(&mut c, j);
        r.to_trunk(&mut c, "PB", g, lo.y_pb);
    }
    r.trunk_span(&mut c, "PB", lo.y_pb, mnx_d.0 - route::W / 2, width);
    // NB: MPL's source (column 0) down to the N level, MNBD's gate there; on to the right edge
    let mpl_s = mpl.lift_col(&mut c, 0, false);
    r.to_trunk(&mut c, "NB", mpl_s, lo.y_nb);
    let nbd = mnbd.lift_gate(&mut c, 0);
    r.to_trunk(&mut c, "NB", nbd, lo.y_nb);
    r.trunk_span(&mut c, "NB", lo.y_nb, nbd.0.min(mpl_s.0) - route::W / 2, width);
    // BAND bits: each switch's gate down to the bottom edge, pinned there
    let h = route::W / 2;
    for (p, net) in [(&msw0, "BAND0"), (&msw1, "BAND1")] {
        let g = p.lift_gate(&mut c, 0);
        r.pad3(net, g);
        r.drop3(&mut c, net, g.0, g.1, h);
        c.pin(net, layers::MET3, Rect::new(g.0 - h, 0, g.0 + h, route::W))?;
    }
    r.check(NAME)?;
    let pin4 = |y: i32, x: i32| Rect::new(x - h, y - h, x + h, y + h);
    c.pin("PA", layers::MET4, pin4(y_pa, PA_X))?;
    c.pin("PO", layers::MET4, pin4(y_po, PO_X))?;
    c.pin("PB", layers::MET4, pin4(lo.y_pb, width - h))?;
    c.pin("NB", layers::MET4, pin4(lo.y_nb, width - h))?;
    c.pin("VDD", layers::MET1, rail(mpx.rail_y(), 0, width_p))?;
    c.pin("VSS", layers::MET1, rail(mna.rail_y(), 0, width))?;
    c.outline = Some(Rect::new(0, 0, width, lo.y_top));
    let spice = format!(
        "* {NAME}: PO/PA summing diodes and mirrors, NA, PB with two band legs, NB\n{}{body}.ends {NAME}\n",
        netlist::subckt_line(NAME, &io())
    );
    Ok(BiasCell { layout: c, spice, routes: r, width, pa: (PA_X, y_pa), po: (PO_X, y_po) })
}
