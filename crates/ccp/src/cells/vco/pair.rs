//! Cell `vco_pair_m{m}`: one tuning pair, a long-L NMOS (gate G, the node's CTRL) in series with its degeneration
//! device (gate VG, tied to VDD) from the summing node DRN to VSS; the base pair is the same cell at its own m.
//!
//! Two one-device chains of m copies, the degeneration chain (D) at the bottom, the tuning chain (T) on top, both
//! R0 (gates up), so T's gate track is the cell's top row and its CTRL can leave straight up in met2. T is drawn
//! with DRN on its S columns and the mid node `ns` on its D columns, so `ns` is column 1 in both chains and one
//! met3 drop joins them (a MOSFET's source and drain are the same diffusion; netgen permutes them).
//! - DRN: T's column 0 lifted to met3 (`drn`); the row above the pair routes it.
//! - G: T's gate track (m > 1) or gate pad with a via1 (m = 1): met2 at `g`, for a stub up to the edge.
//! - VG: D's gate lifted to met4, and a met4 line across the whole cell at `vg_y`, so abutting pairs share it.
//! - VSS: D's sources tied to its rail; both rails joined by a met3 drop between gate 0 and column 1.

use super::route::Routes;
use super::{Placed, chain, pad};
use crate::cells::stack::Polarity;
use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Transform, Use};
use sky130::contacts;
use sky130::layers;
use sky130::rules::GRID;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pair {
    pub w: i32,
    pub l_t: i32,
    pub l_d: i32,
    pub m: u32,
}

/// Where the pair's terminals land, in its frame.
#[derive(Clone, Debug)]
pub struct PairGeo {
    /// DRN on met3
    pub drn: (i32, i32),
    /// G on met2 (for a stub up to the top edge)
    pub g: (i32, i32),
    /// G on met3 (a via2 on `g`)
    pub g3: (i32, i32),
    /// y of the VG met4 line
    pub vg_y: i32,
    /// (D's rail y, T's rail y)
    pub rails: (i32, i32),
    pub width: i32,
    pub height: i32,
}

pub struct PairCell {
    pub layout: Cell,
    pub spice: String,
    pub routes: Routes,
    pub geo: PairGeo,
    pub t: Placed,
    pub d: Placed,
}

impl Pair {
    pub fn name(&self) -> String {
        format!("vco_pair_m{}", self.m)
    }
    pub fn io() -> Vec<Port> {
        vec![
            Port::new("DRN", Direction::Inout, Use::Analog),
            Port::new("G", Direction::Input, Use::Analog),
            Port::new("VG", Direction::Input, Use::Analog),
            Port::new("VSS", Direction::Inout, Use::Ground),
        ]
    }
    pub fn chains(&self) -> (super::Chain, super::Chain) {
        (chain(Polarity::N, self.w, self.l_t, self.m), chain(Polarity::N, self.w, self.l_d, self.m))
    }

    pub fn draw(&self) -> Result<PairCell, String> {
        let (tc, dc) = self.chains();
        let dh = dc.ports().outline.y1;
        let d = Placed::new(dc, Transform::shift(0, 0));
        let t = Placed::new(tc, Transform::shift(0, dh));
        let width = t.outline().x1.max(d.outline().x1);
        let height = t.outline().y1;
        let mut c = Cell::with_ports(self.name(), Self::io())?;
        let mut r = Routes::default();
        d.place(&mut c);
        t.place(&mut c);
        d.tie_rail(&mut c, 0)?;
        // ns: column 1 of both, one met3 drop
        let (a, b) = (d.lift_col(&mut c, 1, false), t.lift_col(&mut c, 1, false));
        r.pad3("ns", a);
        r.pad3("ns", b);
        r.drop3(&mut c, "ns", a.0, a.1, b.1);
        // DRN on met3 at T's column 0
        let drn = t.lift_col(&mut c, 0, false);
        r.pad3("DRN", drn);
        // VG: D's gate 0 up to met4, a line across the cell
        let vg = d.lift_gate(&mut c, 0);
        r.via3(&mut c, "VG", vg);
        r.trunk_span(&mut c, "VG", vg.1, 0, width);
        // G: met2 on the track, or a via1 on the pad; and a via2 for callers that tie it on met3
        let g = match t.track(0) {
            Some(p) => p,
            None => {
                let p = t.gate(0);
                contacts::via1(&mut c, p.0, p.1);
                p
            }
        };
        contacts::via2(&mut c, g.0, g.1);
        r.pad3("G", g);
        // VSS: the two rails joined between gate 0 and column 1, where no other drop runs
        let x = (d.gate(0).0 + d.col(1).0) / 2 / GRID * GRID;
        let rails = (d.rail_y(), t.rail_y());
        for y in [rails.0, rails.1] {
            contacts::via1(&mut c, x, y);
            contacts::via2(&mut c, x, y);
        }
        r.drop3(&mut c, "VSS", x, rails.0, rails.1);
        r.check(&c.name)?;
        c.pin("DRN", layers::MET1, pad(t.col(0)))?;
        c.pin("G", layers::MET1, pad(t.gate(0)))?;
        c.pin("VG", layers::MET4, Rect::centered(vg.0, vg.1, super::route::W, super::route::W))?;
        let rail = d.chain.ports().rail.transformed(&d.at);
        c.pin("VSS", layers::MET1, rail)?;
        let outline = Rect::new(0, 0, width, height);
        c.outline = Some(outline);
        let geo = PairGeo { drn, g, g3: g, vg_y: vg.1, rails, width, height };
        Ok(PairCell { spice: self.spice(), layout: c, routes: r, geo, t, d })
    }

    /// T from DRN (its S) to ns (its D), D from VSS to ns.
    pub fn spice(&self) -> String {
        let (tc, dc) = self.chains();
        let name = self.name();
        format!(
            "* {name}: tuning device (gate G) in series with its degeneration device (gate VG), DRN to VSS\n{}\
             XT DRN G ns VSS {}\nXD VSS VG ns VSS {}\n.ends {name}\n",
            netlist::subckt_line(&name, &Self::io()),
            tc.name(),
            dc.name()
        )
    }
}
