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
//! trunks with met3 drops (`route::Routes`), which checks its own met3/met4 spacing net against net.

pub mod bias;
pub mod buf;
pub mod mirror;
pub mod route;
pub mod stage;
pub mod top;
pub mod tune;

use super::mos::{Chain, PAD, PAD_Y, RAIL_Y, TRACK_PITCH, Y_DSTRAP, Y_SSTRAP};
use super::stack::Polarity;
use crate::CompiledCell;
use layout::{Cell, Rect, Transform};
use sky130::contacts;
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

/// A chain of one device (`l`), m copies.
pub fn chain(pol: Polarity, w: i32, l: i32, m: u32) -> Chain {
    Chain { pol, w, l: vec![l], m }
}

/// m split into parts of at most `mos::MAX_M` copies, as even as they go (the first ones the larger).
pub fn split_m(m: u32) -> Vec<u32> {
    let max = super::mos::MAX_M;
    let parts = m.div_ceil(max).max(1);
    (0..parts).map(|i| m / parts + u32::from(i < m % parts)).collect()
}

/// A one-device chain placed in a cell, with the points a router lands on, in the cell's frame.
#[derive(Clone, Debug)]
pub struct Placed {
    pub chain: Chain,
    pub at: Transform,
}

impl Placed {
    pub fn new(chain: Chain, at: Transform) -> Placed {
        Placed { chain, at }
    }
    fn pitch(&self) -> i32 {
        let p = self.chain.ports();
        p.d.0 - p.s.0
    }
    fn local_col(&self, c: u32) -> i32 {
        self.chain.ports().s.0 + c as i32 * self.pitch()
    }
    /// The met1 pad of contact column `c` (even: S, odd: D).
    pub fn col(&self, c: u32) -> (i32, i32) {
        self.at.apply(self.local_col(c), PAD_Y)
    }
    /// Copy j's gate pad (met1).
    pub fn gate(&self, j: u32) -> (i32, i32) {
        let p = self.chain.ports();
        self.at.apply(p.g[0].0 + j as i32 * self.pitch(), p.g[0].1)
    }
    /// Where the gate net has met2: copy j's spot on the gate track (m > 1), else none.
    pub fn track(&self, j: u32) -> Option<(i32, i32)> {
        let p = self.chain.ports();
        (self.chain.m > 1).then(|| self.at.apply(p.g[0].0 + j as i32 * self.pitch(), p.g[0].1 + TRACK_PITCH))
    }
    /// Column c's spot on its met2 strap (S strap for even c, D strap for odd c), when that strap is drawn.
    pub fn strap(&self, c: u32) -> Option<(i32, i32)> {
        let m = self.chain.m;
        let count = if c.is_multiple_of(2) { m / 2 + 1 } else { m.div_ceil(2) };
        let y = if c.is_multiple_of(2) { Y_SSTRAP } else { Y_DSTRAP };
        (count >= 2 && c <= m).then(|| self.at.apply(self.local_col(c), y))
    }
    pub fn rail_y(&self) -> i32 {
        self.at.apply(0, RAIL_Y).1
    }
    pub fn outline(&self) -> Rect {
        self.chain.ports().outline.transformed(&self.at)
    }
    pub fn place(&self, c: &mut Cell) {
        c.place(&self.chain.name(), self.at);
    }
    /// Column c tied to the tap rail in met1 (a source on its rail).
    pub fn tie_rail(&self, c: &mut Cell, col: u32) -> Result<(), String> {
        let p = self.col(col);
        route::m1(c, &[p, (p.0, self.rail_y())])
    }
    /// Diode: D (column 1) up its column to the gate row, then across to copy 0's gate, in met1 (L >= 1 um keeps
    /// the column clear of the other gate pads).
    pub fn diode(&self, c: &mut Cell) -> Result<(), String> {
        let (d, g) = (self.col(1), self.gate(0));
        route::m1(c, &[d, (d.0, g.1), g])
    }
    /// Lifts copy j's gate to met3 (via2 on the track, or via1 + via2 on the pad): the met3 point.
    pub fn lift_gate(&self, c: &mut Cell, j: u32) -> (i32, i32) {
        match self.track(j) {
            Some(p) => {
                contacts::via2(c, p.0, p.1);
                p
            }
            None => {
                let p = self.gate(j);
                contacts::via1(c, p.0, p.1);
                contacts::via2(c, p.0, p.1);
                p
            }
        }
    }
    /// Lifts column c to met3: on its strap if it has one, else on its pad.
    pub fn lift_col(&self, c: &mut Cell, col: u32, on_strap: bool) -> (i32, i32) {
        match self.strap(col).filter(|_| on_strap) {
            Some(p) => {
                contacts::via2(c, p.0, p.1);
                p
            }
            None => {
                let p = self.col(col);
                contacts::via1(c, p.0, p.1);
                contacts::via2(c, p.0, p.1);
                p
            }
        }
    }
}

/// The met1 pad rectangle at a point.
pub fn pad(p: (i32, i32)) -> Rect {
    Rect::centered(p.0, p.1, PAD, PAD)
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

/// Adds a cell once (chains are shared between cells).
pub fn add(cells: &mut Vec<CompiledCell>, layout: Cell, spice: String) {
    if !cells.iter().any(|c| c.layout.name == layout.name) {
        cells.push(CompiledCell { layout, spice });
    }
}

/// Adds a chain's cell once.
pub fn add_chain(cells: &mut Vec<CompiledCell>, ch: &Chain) -> Result<(), String> {
    if !cells.iter().any(|c| c.layout.name == ch.name()) {
        cells.push(CompiledCell { layout: ch.draw()?, spice: ch.spice() });
    }
    Ok(())
}

/// One instance line: `X<name> <nets> <cell>`.
pub fn inst(name: &str, nets: &[&str], cell: &str) -> String {
    format!("X{name} {} {cell}\n", nets.join(" "))
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn m_splits_into_legal_parts() {
        assert_eq!(split_m(27), vec![14, 13]);
        assert_eq!(split_m(24), vec![12, 12]);
        assert_eq!(split_m(16), vec![16]);
        assert_eq!(split_m(33), vec![11, 11, 11]);
        assert_eq!(split_m(1), vec![1]);
    }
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

/// A chain's width.
pub fn width(ch: &Chain) -> i32 {
    ch.ports().outline.x1
}

/// The met1 rail rectangle across [x0, x1] at y (joins the rails of chains that do not abut).
pub fn rail(y: i32, x0: i32, x1: i32) -> Rect {
    use sky130::rules::RAIL_W;
    Rect::new(x0, y - RAIL_W / 2, x1, y + RAIL_W / 2)
}

/// Joins `src`'s last D column to the pad `to` (a neighbour's column at the same PAD_Y): straight in met1 when that
/// column is the chain's end (odd m); for even m the end column is a source, so the D strap is carried past it in
/// met2 and dropped onto `to` with a via1.
pub fn link_last_d(c: &mut Cell, src: &Placed, to: (i32, i32)) -> Result<(), String> {
    let m = src.chain.m;
    if m % 2 == 1 {
        return route::m1(c, &[src.col(m), to]);
    }
    let from = src.strap(m - 1).unwrap_or(src.col(m - 1));
    if src.strap(m - 1).is_none() {
        contacts::via1(c, from.0, from.1);
    }
    contacts::via1(c, to.0, to.1);
    route::m2(c, &[from, (to.0, from.1), to])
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
