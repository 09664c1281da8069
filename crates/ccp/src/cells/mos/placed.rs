//! A chain placed in a block's cell and the helpers that wire it: where its pads, straps and gate tracks land
//! (`Placed`), lifting a terminal to met3, diodes and rail ties, and the cell list a block's compiler fills. Every
//! block that draws from `mos::Chain`s uses them (the VCO and the pump).

use super::route;
use super::{Chain, MAX_M, PAD, PAD_Y, RAIL_Y, TRACK_PITCH, Y_DSTRAP, Y_SSTRAP};
use crate::CompiledCell;
use crate::cells::stack::Polarity;
use layout::{Cell, Rect, Transform};
use sky130::contacts;

/// A chain of one device (`l`), m copies.
pub fn chain(pol: Polarity, w: i32, l: i32, m: u32) -> Chain {
    Chain { pol, w, l: vec![l], m }
}

/// m split into parts of at most `mos::MAX_M` copies, as even as they go (the first ones the larger).
pub fn split_m(m: u32) -> Vec<u32> {
    let max = MAX_M;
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
}
