//! The VCO (`vco_n{N}`): a thermometer-tuned, current-starved 5-stage ring for the N-node CCP array, one cell a
//! file: `tune.rs` (the N tuning pairs and the base pair as one dense array of vertical long-L columns, CTRL pins
//! on its top edge), `mirror.rs` (the PO/PA summing mirrors in three P rows), `bias.rs` (PA into NA, PB with the
//! band trim, NB), `stage.rs` (one starved inverter with its output's two MOS capacitors), `buf.rs` (the
//! 2-inverter output buffer), `top.rs` (the block and its floorplan: the ring in one interleaved row). All but the
//! tuning array are drawn from `mos::Chain`s. Schematic: the designer's reworked VCO (node and base units L 12 um,
//! three binary band legs, wide starvers, m 3 ring inverters, MOS capacitors on every ring node); every size
//! lives in `VcoSizes`, so a change is one edit there.
//!
//! Routing: chains only use li to met2, so met3 (vertical) and met4 (horizontal) are free over the whole block;
//! the ring's hops alone run in met2, in the ring row's channel, where no chain reaches.
//! A terminal is lifted to met3 by a via stack on its pad, strap or gate track (`Placed`), and nets run as met4
//! trunks with met3 drops (`route::Routes`), which checks its own met3/met4 spacing net against net; both live in
//! `cells/mos/`, shared with the pump.

pub mod bias;
pub mod buf;
pub mod mirror;
pub mod stage;
pub mod top;
pub mod tune;

use super::mos::placed::{Placed, chain};
use super::mos::route;
use super::mos::{Chain, RAIL_Y, Y_DSTRAP};
use super::stack::Polarity;
use crate::CompiledCell;
use layout::{Rect, Transform};
use sky130::rules::{GRID, MIN_W_NM};

/// Every size of the VCO (nm, and m), as in the designer's schematic; `node_m` is a node pair's m at N = 8.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct VcoSizes {
    pub node_m: u32,
    pub nu_w: i32,
    pub nt_l: i32,
    pub nd_l: i32,
    pub base_m: u32,
    pub pu_w: i32,
    pub pu_l: i32,
    pub po_m: u32,
    pub pa_m: u32,
    pub px_m: u32,
    pub nsu_w: i32,
    pub nsu_l: i32,
    pub na_m: u32,
    pub nx_m: u32,
    pub pb_w: i32,
    pub pb_l: i32,
    pub pb_m: u32,
    pub leg0_m: u32,
    pub leg1_m: u32,
    pub leg2_m: u32,
    pub sw_w: i32,
    pub sw_l: i32,
    pub pl_m: u32,
    pub nbd_m: u32,
    pub stages: usize,
    /// the stages' starve devices (P gate PB, N gate NB)
    pub ps_w: i32,
    pub ps_l: i32,
    pub ps_m: u32,
    pub ns_w: i32,
    pub ns_l: i32,
    pub nsm: u32,
    /// the ring inverters (one m for both)
    pub pi_w: i32,
    pub ni_w: i32,
    pub inv_m: u32,
    pub inv_l: i32,
    /// the MOS capacitors on each ring node (gate on the node, S/D/B on VSS or VDD)
    pub mcn_w: i32,
    pub mcn_l: i32,
    pub mcp_w: i32,
    pub mcp_l: i32,
    pub q1p_w: i32,
    pub q1n_w: i32,
    pub q2p_w: i32,
    pub q2n_w: i32,
}

impl Default for VcoSizes {
    fn default() -> Self {
        VcoSizes {
            node_m: 2,
            nu_w: 420,
            nt_l: 12_000,
            nd_l: 12_000,
            base_m: 14,
            pu_w: 840,
            pu_l: 1000,
            po_m: 27,
            pa_m: 22,
            px_m: 2,
            nsu_w: 420,
            nsu_l: 1000,
            na_m: 2,
            nx_m: 4,
            pb_w: 420,
            pb_l: 1000,
            // PB's diode is MPB plus the legs whose BAND bit is low: 3 + {0, 1, 2, 3, 5, 6, 7, 8} copies, so the
            // starvers' current steps by x1.33 to x1.1 over a x3.7 span. The span must reach from the fast
            // schematic at sf -40 C (code 0 at 65 MHz in a x3.3 span, legs 1 2 4) to the slow extraction at fs
            // 125 C (code N at 117 MHz in the fastest band but one); the 5 leaves out 3 + 4 = 7, where no corner
            // of the long form has its only covering band
            pb_m: 3,
            leg0_m: 1,
            leg1_m: 2,
            leg2_m: 5,
            sw_w: 1680,
            sw_l: 1000,
            pl_m: 8,
            nbd_m: 8,
            stages: 5,
            ps_w: 3670,
            ps_l: 1000,
            ps_m: 7,
            ns_w: 3670,
            ns_l: 1000,
            nsm: 7,
            pi_w: 840,
            ni_w: 630,
            inv_m: 5,
            inv_l: 350,
            mcn_w: 1200,
            mcn_l: 600,
            mcp_w: 1200,
            mcp_l: 600,
            q1p_w: 840,
            q1n_w: 1260,
            q2p_w: 1260,
            q2n_w: 630,
        }
    }
}

/// Node counts the VCO is drawn for: each node pair's m is `node_m` x 8 / N, so the array's span stays the same.
pub const NODES: [usize; 3] = [4, 8, 16];

impl VcoSizes {
    /// A node pair's m at N nodes; other N are refused, naming the value and the fix.
    pub fn node_m_at(&self, n: usize) -> Result<u32, String> {
        let m = self.node_m as usize * 8;
        if !NODES.contains(&n) || !m.is_multiple_of(n) {
            return Err(format!(
                "vco_n{n}: nodes N = {n} is not drawn: the VCO scales each node pair's m as {} x 8 / N, so give \
                 --nodes 4, 8 or 16",
                self.node_m
            ));
        }
        Ok((m / n) as u32)
    }
    /// The band legs' m, bit 0 first (one leg a band bit).
    pub fn legs(&self) -> [u32; bias::BITS] {
        [self.leg0_m, self.leg1_m, self.leg2_m]
    }
    /// Refuses an odd ring of less than 3 stages and sizes a chain cannot take, naming the table and the fix.
    pub fn check(&self) -> Result<(), String> {
        if self.stages < 3 || self.stages.is_multiple_of(2) {
            return Err(format!("VcoSizes: stages = {}; a ring needs an odd count of 3 or more", self.stages));
        }
        let ws = [("nu_w", self.nu_w), ("pu_w", self.pu_w), ("pb_w", self.pb_w), ("ni_w", self.ni_w)];
        let ws2 = [("ps_w", self.ps_w), ("ns_w", self.ns_w), ("mcn_w", self.mcn_w), ("mcp_w", self.mcp_w)];
        for (what, w) in ws.into_iter().chain(ws2) {
            if w < MIN_W_NM || w % GRID != 0 {
                return Err(format!("VcoSizes: {what} = {w} nm; give at least {MIN_W_NM} nm on the {GRID} nm grid"));
            }
        }
        if self.inv_m.is_multiple_of(2) {
            return Err(format!(
                "VcoSizes: inv_m = {}; a stage takes its output from the inverters' end column, a drain only for \
                 odd m: give an odd m",
                self.inv_m
            ));
        }
        Ok(())
    }
}

/// A compiled VCO: its cells (leaves first, the top last) and the point it was drawn at.
pub struct VcoDesign {
    pub n: usize,
    pub node_m: u32,
    pub sizes: VcoSizes,
    pub cells: Vec<CompiledCell>,
    /// the top's outline (nm)
    pub outline: Rect,
    /// where its parts stand, for the report
    pub parts: top::Parts,
}

impl VcoDesign {
    pub fn top(&self) -> &CompiledCell {
        self.cells.last().expect("a design has a top cell")
    }
    pub fn netlist(&self) -> String {
        let mut s = format!(
            "* {} written by ccpc {} (OverLockCheck). N={} node_m={} (the designer's VCO, three band bits)\n",
            self.top().layout.name,
            env!("CARGO_PKG_VERSION"),
            self.n,
            self.node_m
        );
        for c in &self.cells {
            s += "\n";
            s += &c.spice;
        }
        s
    }
    pub fn area_um2(&self) -> f64 {
        self.outline.width() as f64 * self.outline.height() as f64 / 1e6
    }
}

/// Compiles the VCO for N nodes.
pub fn compile(n: usize, sizes: &VcoSizes) -> Result<VcoDesign, String> {
    sizes.check()?;
    let node_m = sizes.node_m_at(n)?;
    let mut cells: Vec<CompiledCell> = Vec::new();
    let parts = top::build(n, node_m, sizes, &mut cells)?;
    let outline = parts.outline;
    for c in &cells {
        let off = c.layout.off_grid(GRID);
        if !off.is_empty() {
            return Err(format!("cell {} draws off the 5 nm grid: {:?} (a compiler bug)", c.layout.name, off[0]));
        }
    }
    Ok(VcoDesign { n, node_m, sizes: sizes.clone(), cells, outline, parts })
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn node_m_scales_with_n() {
        let s = VcoSizes::default();
        assert_eq!(s.node_m_at(4), Ok(4));
        assert_eq!(s.node_m_at(8), Ok(2));
        assert_eq!(s.node_m_at(16), Ok(1));
        let e = s.node_m_at(5).unwrap_err();
        assert!(e.contains("vco_n5: nodes N = 5 is not drawn") && e.contains("give --nodes 4, 8 or 16"), "{e}");
    }
}

/// Least height of the routing channel between a lower row's P and N chains; a frame grows it until the PB trunk
/// clears the hop level.
pub const CHANNEL: i32 = 1300;
/// The ring row's channel holds `RING_TRACKS` met2 hop tracks, `HOP_STEP` apart, the outer ones `HOP_CLEAR` from
/// the chains' outlines (their top margin keeps every chain shape 0.2 um further in).
pub const RING_TRACKS: usize = 3;
pub const HOP_STEP: i32 = 800;
pub const HOP_CLEAR: i32 = 700;

/// A lower row's frame (`new`: the ring row's `stage` and `buf`, which abut, its channel sized for the met2 hop
/// tracks, PB and NB over its rails; `bias`: the bias row's own, taller for the band switches, PB and NB at its
/// starve gate tracks with two met3 levels above them, `hop` and `wrap`): N chains R0 on y = 0, P chains flipped
/// (MX) under `y_top`, gate rows facing across the channel.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Lower {
    pub y_top: i32,
    /// the channel's bottom (the N chains' top) and top (the P chains' bottom)
    pub y_lo: i32,
    pub y_hi: i32,
    pub y_pb: i32,
    pub y_nb: i32,
    pub y_hop: i32,
    pub y_wrap: i32,
}

impl Lower {
    /// The ring row's frame (stages and buffer): a channel for `RING_TRACKS` met2 hop tracks.
    pub fn new(s: &VcoSizes) -> Result<Lower, String> {
        let p = |w, l, m| chain(Polarity::P, w, l, m);
        let n = |w, l, m| chain(Polarity::N, w, l, m);
        let (mps, mns) = (p(s.ps_w, s.ps_l, s.ps_m), n(s.ns_w, s.ns_l, s.nsm));
        let pch = [mps.clone(), p(s.pi_w, s.inv_l, s.inv_m), p(s.mcp_w, s.mcp_l, 1), p(s.q1p_w, s.inv_l, 1)];
        let pch = [&pch[..], &[p(s.q2p_w, s.inv_l, 1)]].concat();
        let nch = [mns.clone(), n(s.ni_w, s.inv_l, s.inv_m), n(s.mcn_w, s.mcn_l, 1), n(s.q1n_w, s.inv_l, 1)];
        let nch = [&nch[..], &[n(s.q2n_w, s.inv_l, 1)]].concat();
        let channel = 2 * HOP_CLEAR + (RING_TRACKS as i32 - 1) * HOP_STEP;
        let mut f = Lower::frame(&pch, &nch, &mps, &mns, channel)?;
        // PB and NB over the rails, away from the channel: at the starve gate tracks they would couple to the
        // ring's hops
        f.y_pb = f.y_top - RAIL_Y;
        f.y_nb = RAIL_Y;
        Ok(f)
    }
    /// The y of hop track k in the ring row's channel.
    pub fn hop_track(&self, k: usize) -> i32 {
        self.y_lo + HOP_CLEAR + k as i32 * HOP_STEP
    }
    /// The bias row's frame: its own height, so that the wide band switches do not make the ring rows taller.
    pub fn bias(s: &VcoSizes) -> Result<Lower, String> {
        let p = |w, l, m| chain(Polarity::P, w, l, m);
        let n = |w, l, m| chain(Polarity::N, w, l, m);
        let mut pch = vec![p(s.pb_w, s.pb_l, s.ps_m), p(s.pu_w, s.pu_l, s.px_m), p(s.pb_w, s.pb_l, s.pb_m)];
        pch.extend([p(s.sw_w, s.sw_l, 1), p(s.pb_w, s.pb_l, s.pl_m)]);
        pch.extend(s.legs().map(|m| p(s.pb_w, s.pb_l, m)));
        let nch = [s.nsm, s.na_m, s.nx_m, s.nbd_m].map(|m| n(s.nsu_w, s.nsu_l, m));
        // its PB and NB levels are those of a unit-width starve chain (the bias cell's own devices)
        let (mps, mns) = (p(s.pb_w, s.pb_l, s.ps_m), n(s.nsu_w, s.nsu_l, s.nsm));
        Lower::frame(&pch, &nch, &mps, &mns, CHANNEL)
    }
    /// The frame that holds these P and N chains (the starve chains' tracks set the PB and NB levels).
    fn frame(pch: &[Chain], nch: &[Chain], ps: &Chain, ns: &Chain, channel: i32) -> Result<Lower, String> {
        let h = |v: &[Chain]| v.iter().map(|c| c.ports().outline.y1).max().unwrap_or(0);
        let mns = Placed::new(ns.clone(), Transform::shift(0, 0));
        let y_nb = mns.track(0).unwrap_or(mns.gate(0)).1;
        let y_wrap = y_nb + route::PITCH;
        let y_hop = y_wrap + route::PITCH;
        // the channel grows until the PB trunk clears the hop level by a pitch (short P chains sit low)
        let y_pb_at = |y_top: i32| {
            let mps = Placed::new(ps.clone(), Lower::p_at(y_top, 0));
            mps.track(0).unwrap_or(mps.gate(0)).1
        };
        let mut y_top = h(nch) + channel + h(pch);
        y_top += (route::PITCH - (y_pb_at(y_top) - y_hop)).max(0);
        let y_pb = y_pb_at(y_top);
        Ok(Lower { y_top, y_lo: h(nch), y_hi: y_top - h(pch), y_pb, y_nb, y_hop, y_wrap })
    }
    /// A P chain's placement at x: flipped under the row's top.
    pub fn p_at(y_top: i32, x: i32) -> Transform {
        Transform::new(layout::Orientation::MX, x, y_top)
    }
    pub fn p(&self, ch: Chain, x: i32) -> Placed {
        Placed::new(ch, Lower::p_at(self.y_top, x))
    }
    pub fn n(&self, ch: Chain, x: i32) -> Placed {
        Placed::new(ch, Transform::shift(x, 0))
    }
}

/// The y a met2 line carried under an N chain's pads lands a via on: its D-strap level, free in a chain of m = 1.
pub fn mos_y_dstrap() -> i32 {
    Y_DSTRAP
}

/// A chain's tap-rail centre above its outline's bottom.
pub fn mos_rail_y() -> i32 {
    RAIL_Y
}

/// Least gap between the ends of two ring hops on one met2 track (two via1 pads and m2.2, with room).
pub const HOP_GAP: i32 = 1000;
