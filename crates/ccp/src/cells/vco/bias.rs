//! Cell `vco_bias`: PA (the summing node the mirrors in `vco_mirror` hold) turned into the starve gates' bias.
//! MPX copies PA's current into NA's diode (MNA), MNX into PB's diode (MPB, with the binary band legs MPB0..MPB2
//! switched in by MSW0..MSW2 while their BAND bit is low), MPL into NB's diode (MNBD).
//!
//! Lower-row frame (`Lower`): the P devices in one flipped row, left to right MPX, MPB, then each leg's switch and
//! leg (MSWi | MPBi), MPL; the N devices MNA, MNX under MPX and MNBD under MPB. Nets run on met4 trunks: PA at MPX's D-strap level, to
//! the right edge (the top brings it from the mirrors), NA and NB at the N gate tracks (apart in x), PB at the
//! starve gate tracks (the stages continue it), with met3 drops. MPL is drawn with NB on its S columns and VDD on
//! its D column, so its NB landing and its gate landing stand a copy apart. The BAND bits leave on met3 at the
//! bottom edge, each straight down from its switch's gate (no N device stands under the switches).

use super::{Lower, VcoSizes};
use crate::CompiledCell;
use crate::cells::mos::placed::{self, Placed, chain, inst, link_last_d, rail, width};
use crate::cells::mos::route::{self, Routes};
use crate::cells::stack::Polarity;
use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Use};
use sky130::contacts;
use sky130::layers;

pub const NAME: &str = "vco_bias";

pub struct BiasCell {
    pub layout: Cell,
    pub spice: String,
    pub routes: Routes,
    pub width: i32,
    /// y of the PA trunk, which runs to the right edge
    pub pa_y: i32,
}

pub fn io() -> Vec<Port> {
    vec![
        Port::new("VDD", Direction::Inout, Use::Power),
        Port::new("VSS", Direction::Inout, Use::Ground),
        Port::new("PA", Direction::Inout, Use::Analog),
        Port::new("PB", Direction::Inout, Use::Analog),
        Port::new("NB", Direction::Inout, Use::Analog),
    ]
    .into_iter()
    .chain((0..BITS).map(|i| Port::new(format!("BAND{i}"), Direction::Input, Use::Signal)))
    .collect()
}

/// Band bits: one switched leg each.
pub const BITS: usize = 3;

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
    let mpx = put(pch(pu.0, pu.1, s.px_m), ["VDD", "PA", "NA", "VDD"], "MPX".into(), &mut c, &mut placed);
    let mpb = put(pch(pb.0, pb.1, s.pb_m), ["VDD", "PB", "PB", "VDD"], "MPB".into(), &mut c, &mut placed);
    let sw = (s.sw_w, s.sw_l);
    // each leg behind its switch: (switch, leg)
    let mut legs = Vec::new();
    for (i, m) in s.legs().into_iter().enumerate() {
        let (band, node) = (format!("BAND{i}"), format!("pb{i}"));
        let msw = put(pch(sw.0, sw.1, 1), ["VDD", &band, &node, "VDD"], format!("MSW{i}"), &mut c, &mut placed);
        let mpb = put(pch(pb.0, pb.1, m), [&node, "PB", "PB", "VDD"], format!("MPB{i}"), &mut c, &mut placed);
        legs.push((msw, mpb));
    }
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
        placed::add_chain(cells, &p.chain)?;
    }
    // sources on their rails
    for p in [&mpx, &mpb, &mna, &mnx, &mnbd].into_iter().chain(legs.iter().map(|l| &l.0)) {
        p.tie_rail(&mut c, 0)?;
    }
    mpl.tie_rail(&mut c, 1)?;
    c.rect(layers::MET1, rail(mna.rail_y(), 0, width));
    // diodes
    for p in [&mpb, &mna, &mnbd].into_iter().chain(legs.iter().map(|l| &l.1)) {
        p.diode(&mut c)?;
    }
    // the band legs' switches into their legs' sources
    for (msw, mpb) in &legs {
        link_last_d(&mut c, msw, mpb.col(0))?;
    }
    // PA: MPX's gate carried left in met1 a pitch (a small MPX's drain, where NA lands, is closer than that to it),
    // lifted there; a trunk at the D-strap level to the right edge (the top brings PA from the mirrors there)
    let g0 = mpx.gate(0);
    let mpx_g = (g0.0 - route::PITCH, g0.1);
    route::m1(&mut c, &[g0, mpx_g])?;
    contacts::via1(&mut c, mpx_g.0, mpx_g.1);
    contacts::via2(&mut c, mpx_g.0, mpx_g.1);
    let last_d = |p: &Placed| if p.chain.m % 2 == 1 { p.chain.m } else { p.chain.m - 1 };
    let mpx_d = mpx.lift_col(&mut c, last_d(&mpx), true);
    // at the D-strap level: the gate-track level is too close to PB's
    let y_pa = mpx.at.apply(0, super::mos_y_dstrap()).1;
    r.to_trunk(&mut c, "PA", mpx_g, y_pa);
    // NA: MPX's drain down to the N gate-track level, MNA's and MNX's gates there
    let y_na = mna.track(0).unwrap_or(mna.gate(0)).1;
    let na = [mna.lift_gate(&mut c, 0), mnx.lift_gate(&mut c, 0)];
    for p in na {
        r.to_trunk(&mut c, "NA", p, y_na);
    }
    r.to_trunk(&mut c, "NA", mpx_d, y_na);
    let xs = [na[0].0, na[1].0, mpx_d.0];
    r.trunk(&mut c, "NA", y_na, xs.into_iter().min().unwrap_or(0), xs.into_iter().max().unwrap_or(0));
    // PB: MNX's drain up to the starve level; the P diodes' and MPL's gates there; on to the right edge
    let mnx_d = mnx.lift_col(&mut c, last_d(&mnx), true);
    r.to_trunk(&mut c, "PB", mnx_d, lo.y_pb);
    // a leg's gate landing on its last copy, away from its switch's BAND drop
    let leg_gates = legs.iter().map(|(_, p)| (p, p.chain.m - 1));
    let mut x_pb = mnx_d.0;
    for (p, j) in [(&mpb, s.pb_m / 2), (&mpl, s.pl_m - 1)].into_iter().chain(leg_gates) {
        let g = p.lift_gate(&mut c, j);
        r.to_trunk(&mut c, "PB", g, lo.y_pb);
        x_pb = x_pb.min(g.0);
    }
    r.trunk_span(&mut c, "PB", lo.y_pb, x_pb - route::W / 2, width);
    // NB: MPL's source (column 0) down to the N level, MNBD's gate there; on to the right edge
    let mpl_s = mpl.lift_col(&mut c, 0, false);
    r.to_trunk(&mut c, "NB", mpl_s, lo.y_nb);
    // on the copy farthest from every band switch's BAND drop (a short MPB puts the switches over MNBD)
    let drops: Vec<i32> = legs.iter().map(|(msw, _)| msw.gate(0).0).collect();
    let clear = |j: u32| drops.iter().map(|x| (mnbd.gate(j).0 - x).abs()).min().unwrap_or(i32::MAX);
    let j_nb = (0..s.nbd_m).max_by_key(|&j| (clear(j), j)).unwrap_or(0);
    let nbd = mnbd.lift_gate(&mut c, j_nb);
    r.to_trunk(&mut c, "NB", nbd, lo.y_nb);
    r.trunk_span(&mut c, "NB", lo.y_nb, nbd.0.min(mpl_s.0) - route::W / 2, width);
    // BAND bits: each switch's gate down to the bottom edge, pinned there
    let h = route::W / 2;
    for (i, (msw, _)) in legs.iter().enumerate() {
        let net = format!("BAND{i}");
        let g = msw.lift_gate(&mut c, 0);
        r.pad3(&net, g);
        r.drop3(&mut c, &net, g.0, g.1, h);
        c.pin(&net, layers::MET3, Rect::new(g.0 - h, 0, g.0 + h, route::W))?;
    }
    r.trunk_span(&mut c, "PA", y_pa, mpx_g.0 - route::W / 2, width);
    r.bridge(&mut c);
    r.check(NAME)?;
    let pin4 = |y: i32, x: i32| Rect::new(x - h, y - h, x + h, y + h);
    c.pin("PA", layers::MET4, pin4(y_pa, width - h))?;
    c.pin("PB", layers::MET4, pin4(lo.y_pb, width - h))?;
    c.pin("NB", layers::MET4, pin4(lo.y_nb, width - h))?;
    c.pin("VDD", layers::MET1, rail(mpx.rail_y(), 0, width_p))?;
    c.pin("VSS", layers::MET1, rail(mna.rail_y(), 0, width))?;
    c.outline = Some(Rect::new(0, 0, width, lo.y_top));
    let spice = format!(
        "* {NAME}: PA copied into NA, PB with {BITS} band legs, NB\n{}{body}.ends {NAME}\n",
        netlist::subckt_line(NAME, &io())
    );
    Ok(BiasCell { layout: c, spice, routes: r, width, pa_y: y_pa })
}
