//! Cell `vco_nodes_n{N}`: the N node pairs side by side, node k's pair at k x the pair's width, so the CTRL pins
//! (met2, on the top edge, over each tuning gate) come in node order left to right, facing the array's nodes.
//! Even nodes sink from PA, odd ones from PO: two met4 trunks across the row under the tuning chains, each pair's
//! DRN dropping in met3 onto its own. The pairs' VG lines abut into one VDD line; their rails into VSS.
//! Faults: `vco_node_open` leaves node k's DRN on a net of its own (schematic and layout); `vco_ctrl_open` leaves
//! node k's CTRL pin on met2 of its own beside the gate track, no stub (layout only).

use super::inst;
use super::pair::{Pair, PairCell};
use super::route::Routes;
use crate::faults::Faults;
use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Transform, Use};
use sky130::layers;
use sky130::rules::TRACK_W;

/// Height of the trunks above the tuning chain's bottom: PO over its rail, PA a pitch above (both clear of the
/// DRN landings higher up in the chain).
const PO_DY: i32 = 500;
const PA_DY: i32 = PO_DY + super::route::PITCH;
/// How far left of its gate track a `vco_ctrl_open` fault puts the CTRL pin's metal (the track's end pad stands
/// 0.2 um under the top edge, so a cut stub would still touch it; met2 spacing is 0.14 um).
const CTRL_CUT: i32 = 1000;

pub struct Nodes<'a> {
    pub n: usize,
    pub pair: &'a Pair,
    pub faults: &'a Faults,
}

pub struct NodesCell {
    pub layout: Cell,
    pub spice: String,
    pub routes: Routes,
    /// y of the PA and PO trunks, and of the VDD (VG) line
    pub pa_y: i32,
    pub po_y: i32,
    pub vdd_y: i32,
    /// rail ys (VSS)
    pub rails: (i32, i32),
    pub width: i32,
    pub height: i32,
}

impl Nodes<'_> {
    /// `vco_nodes_n{N}`; a faulted row is a variant cell of its own (`_fo{k}` node open, `_fc{k}` CTRL open).
    pub fn name(&self) -> String {
        let mut s = format!("vco_nodes_n{}", self.n);
        if let Some(k) = self.faults.vco_node_open {
            s += &format!("_fo{k}");
        }
        if let Some(k) = self.faults.vco_ctrl_open {
            s += &format!("_fc{k}");
        }
        s
    }
    pub fn io(&self) -> Vec<Port> {
        let mut v =
            vec![Port::new("VDD", Direction::Inout, Use::Power), Port::new("VSS", Direction::Inout, Use::Ground)];
        v.extend((0..self.n).map(|k| Port::new(format!("CTRL{k}"), Direction::Input, Use::Analog)));
        v.push(Port::new("PA", Direction::Inout, Use::Analog));
        v.push(Port::new("PO", Direction::Inout, Use::Analog));
        v
    }
    /// The summing node node k's tuning device drains into (a net of its own when the fault opens it).
    pub fn drain(&self, k: usize) -> String {
        if self.faults.vco_node_open == Some(k) {
            format!("open{k}")
        } else if k.is_multiple_of(2) {
            "PA".into()
        } else {
            "PO".into()
        }
    }

    pub fn draw(&self, pc: &PairCell) -> Result<NodesCell, String> {
        let g = &pc.geo;
        let (pw, height) = (g.width, g.height);
        let width = self.n as i32 * pw;
        let mut c = Cell::with_ports(self.name(), self.io())?;
        let mut r = Routes::default();
        let base_t = pc.t.outline().y0;
        let (po_y, pa_y) = (base_t + PO_DY, base_t + PA_DY);
        let mut body = String::new();
        for k in 0..self.n {
            let at = Transform::shift(k as i32 * pw, 0);
            c.place(&pc.layout.name, at);
            let drain = self.drain(k);
            r.extend(&pc.routes, &at, &|net| match net {
                "DRN" => drain.clone(),
                "G" => format!("CTRL{k}"),
                "VG" => "VDD".into(),
                "ns" => format!("ns{k}"),
                other => other.to_string(),
            });
            let drn = at.apply(g.drn.0, g.drn.1);
            if !drain.starts_with("open") {
                let y = if k % 2 == 0 { pa_y } else { po_y };
                r.to_trunk(&mut c, &drain, drn, y);
            }
            // CTRL: met2 stub from the gate track up to the top edge, the pin at its end
            let gp = at.apply(g.g.0, g.g.1);
            let net = format!("CTRL{k}");
            // the fault: no stub, and the pin's metal a micrometre left of the track's end, touching nothing
            let x = if self.faults.vco_ctrl_open == Some(k) {
                gp.0 - CTRL_CUT
            } else {
                super::route::m2(&mut c, &[gp, (gp.0, height - TRACK_W / 2)])?;
                gp.0
            };
            let pin = Rect::new(x - TRACK_W / 2, height - TRACK_W, x + TRACK_W / 2, height);
            c.rect(layers::MET2, pin);
            c.pin(&net, layers::MET2, pin)?;
            body += &inst(&k.to_string(), &[&drain, &net, "VDD", "VSS"], &self.pair.name());
        }
        r.trunk_span(&mut c, "PA", pa_y, 0, width);
        r.trunk_span(&mut c, "PO", po_y, 0, width);
        r.check(&c.name)?;
        let w3 = super::route::W;
        c.pin("PA", layers::MET4, Rect::new(0, pa_y - w3 / 2, w3, pa_y + w3 / 2))?;
        c.pin("PO", layers::MET4, Rect::new(0, po_y - w3 / 2, w3, po_y + w3 / 2))?;
        c.pin("VDD", layers::MET4, Rect::new(0, g.vg_y - w3 / 2, w3, g.vg_y + w3 / 2))?;
        let rail = pc.d.chain.ports().rail.transformed(&pc.d.at);
        c.pin("VSS", layers::MET1, rail)?;
        c.outline = Some(Rect::new(0, 0, width, height));
        let name = self.name();
        let spice = format!(
            "* {name}: {} tuning pairs, node k's CTRLk gate, even nodes into PA, odd into PO\n{}{body}.ends {name}\n",
            self.n,
            netlist::subckt_line(&name, &self.io())
        );
        Ok(NodesCell { layout: c, spice, routes: r, pa_y, po_y, vdd_y: g.vg_y, rails: g.rails, width, height })
    }
}
