//! Cell `ccp_cap_s<side nm>` (a square) or `ccp_cap_w<W nm>_l<L nm>` (a rectangle, W along x and L along y, as
//! Magic extracts them): a node capacitor, one sky130_fd_pr__cap_mim_m3_1; the name carries every value.
//! The capm top plate is VSS (reached by via3 from met4 straps); the met3 bottom plate is the node, so every
//! node has its own plate and the plates sit capm + 1.48 um apart (capm.3 + capm.11).
//! Local frame: capm from (0, 0) to (W, L); the plate reaches `PLATE_TAIL` below it to take the node's via2
//! (`draw`, the array's and the pump's C2), or stops at capm.3's 0.14 um round it (`draw_bare`: the pump's C1,
//! whose node reaches it through a tail the block draws beside it).

use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Use};
use sky130::layers;
use sky130::rules::*;

/// How far the met3 plate runs below the capm to land the node's via2 (capm.8 spacing kept).
pub const PLATE_TAIL: i32 = 600;
/// Centre of the node's via2, below the capm.
pub const VIA2_Y: i32 = -400;

/// A MiM of W x L (nm): W along x, L along y.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Cap {
    pub w: i32,
    pub l: i32,
}

/// capm.1: the least side (nm).
pub const MIN_SIDE: i32 = 1000;

impl Cap {
    pub fn square(side: i32) -> Cap {
        Cap { w: side, l: side }
    }
    pub fn rect(w: i32, l: i32) -> Cap {
        Cap { w, l }
    }
    pub fn name(&self) -> String {
        if self.w == self.l { format!("ccp_cap_s{}", self.w) } else { format!("ccp_cap_w{}_l{}", self.w, self.l) }
    }
    /// Refuses a side under capm.1 or off the grid, naming the cell, the value and the fix.
    pub fn check(&self) -> Result<(), String> {
        for (what, v) in [("W", self.w), ("L", self.l)] {
            if v < MIN_SIDE || v % GRID != 0 {
                return Err(format!(
                    "cell {}: MiM {what} = {} um; give {} um or more on the {GRID} nm grid (capm.1)",
                    self.name(),
                    v as f64 / 1000.0,
                    MIN_SIDE / 1000
                ));
            }
        }
        Ok(())
    }
    /// The met3 plate with its tail below the capm (`draw`).
    pub fn plate(&self) -> Rect {
        Rect::new(-CAPM_MET3_ENC, -PLATE_TAIL, self.w + CAPM_MET3_ENC, self.l + CAPM_MET3_ENC)
    }
    /// The met3 plate without a tail (`draw_bare`).
    pub fn bare_plate(&self) -> Rect {
        Rect::new(0, 0, self.w, self.l).grow(CAPM_MET3_ENC)
    }
    /// C = 2.0 fF/um2 x (W + 0.15)(L + 0.15), the combined models' nominal value (KIT-NOTES.md).
    pub fn nominal_farad(&self) -> f64 {
        let um = |v: i32| v as f64 / 1000.0 + 0.15;
        2.0e-15 * um(self.w) * um(self.l)
    }
    /// Ports TOP (capm, VSS) and BOT (met3 plate, the node), in the subcircuit's order.
    pub fn io(&self) -> Vec<Port> {
        vec![Port::new("TOP", Direction::Inout, Use::Ground), Port::new("BOT", Direction::Inout, Use::Analog)]
    }
    /// x (local) of the two via3 columns that tie the top plate to its met4 straps, `inset` from either side.
    pub fn via_columns(&self, inset: i32) -> [i32; 2] {
        [inset, self.w - inset]
    }
    /// y (local) of the via3s of a column: `CAPM_VIA3_PITCH` apart, centred, at least `CAPM_VIA3_MARGIN` in from
    /// the ends (one in the middle when L leaves no room for two).
    pub fn via_rows(&self) -> Vec<i32> {
        let n = ((self.l - 2 * CAPM_VIA3_MARGIN) / CAPM_VIA3_PITCH + 1).max(1);
        let used = (n - 1) * CAPM_VIA3_PITCH;
        let start = (self.l - used) / 2;
        let start = start - start % GRID;
        (0..n).map(|j| start + j * CAPM_VIA3_PITCH).collect()
    }
    /// Draws the capm, the plate with its tail and two columns of via3 on the top plate at `inset` from the sides,
    /// each under a met4 strap. Straps, not a sheet: met4 over the plate adds node capacitance (Magic counts
    /// met3-met4 overlap through the capm as parasitic, about 15 fF for a 10 um sheet).
    pub fn draw(&self, inset: i32) -> Result<Cell, String> {
        self.draw_columns(&self.via_columns(inset), true)
    }
    /// Draws the capm, the plate without a tail (the block reaches it by a tail of its own) and a column of via3
    /// under a met4 strap at each local x of `columns`.
    pub fn draw_bare(&self, columns: &[i32]) -> Result<Cell, String> {
        self.draw_columns(columns, false)
    }
    /// Draws the capm, the plate (with its tail below when `tail`) and a column of via3 under a met4 strap at each
    /// local x of `columns`.
    pub fn draw_columns(&self, columns: &[i32], tail: bool) -> Result<Cell, String> {
        self.check()?;
        let plate = if tail { self.plate() } else { self.bare_plate() };
        let mut c = Cell::with_ports(self.name(), self.io())?;
        // capm.4: each via3 0.14 um inside the capm (an x outside it would be a via3 on the bottom plate)
        let keep = CAPM_VIA3_ENC + VIA3 / 2;
        if let Some(x) = columns.iter().find(|&&x| x < keep || x > self.w - keep) {
            return Err(format!(
                "cell {}: a via3 column at x {x} nm is not inside the capm (a compiler bug)",
                self.name()
            ));
        }
        c.rect(layers::CAPM, Rect::new(0, 0, self.w, self.l));
        c.rect(layers::MET3, plate);
        for &x in columns {
            for y in self.via_rows() {
                c.rect(layers::VIA3, Rect::centered(x, y, VIA3, VIA3));
            }
            c.rect(layers::MET4, Rect::new(x - MET4_STRAP / 2, 0, x + MET4_STRAP / 2, self.l));
        }
        c.outline = Some(plate);
        Ok(c)
    }
    /// SPICE subcircuit on the ports of `io`.
    pub fn spice(&self) -> String {
        let um = |v: i32| v as f64 / 1000.0;
        let n = self.name();
        format!(
            "* {n}: node capacitor, capm top plate = TOP, met3 bottom plate = BOT\n{}\
             XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w={} l={}\n.ends {n}\n",
            netlist::subckt_line(&n, &self.io()),
            um(self.w),
            um(self.l)
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn ten_micron_cap_is_206_ff() {
        let c = Cap::square(10000);
        assert!((c.nominal_farad() - 206.045e-15).abs() < 1e-17);
        assert!(c.draw(1180).unwrap().off_grid(GRID).is_empty());
    }

    #[test]
    fn a_rectangle_is_named_by_w_and_l_and_written_as_magic_extracts_it() {
        let c = Cap::rect(1750, 10000);
        assert_eq!(c.name(), "ccp_cap_w1750_l10000");
        assert_eq!(Cap::square(29725).name(), "ccp_cap_s29725");
        assert!(c.spice().contains("XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.75 l=10\n"), "{}", c.spice());
        assert!((c.nominal_farad() - 2.0e-15 * 1.9 * 10.15).abs() < 1e-20);
        // W along x, L along y, whichever way it is drawn
        let d = c.draw_bare(&[875]).unwrap();
        let capm: Vec<_> = d.shapes.iter().filter(|s| s.0 == layers::CAPM).map(|s| s.1).collect();
        assert_eq!(capm, [Rect::new(0, 0, 1750, 10000)]);
        assert!(d.off_grid(GRID).is_empty());
        assert_eq!(d.outline, Some(Rect::new(-140, -140, 1890, 10140)));
        // the via3s: one column, at least 1 um in from the ends
        let v: Vec<_> = d.shapes.iter().filter(|s| s.0 == layers::VIA3).map(|s| s.1).collect();
        assert_eq!(v.len(), 5);
        assert!(v.iter().all(|r| r.y0 >= 900 && r.y1 <= 9100 && r.x0 == 775), "{v:?}");
    }

    #[test]
    fn refusals_name_the_cell_and_the_fix() {
        let e = Cap::rect(995, 5000).draw_bare(&[500]).unwrap_err();
        assert!(e.contains("cell ccp_cap_w995_l5000: MiM W = 0.995 um; give 1 um or more on the 5 nm grid"), "{e}");
        let e = Cap::rect(1000, 5002).draw(300).unwrap_err();
        assert!(e.contains("MiM L = 5.002 um"), "{e}");
        assert!(Cap::rect(1000, 1000).draw_bare(&[500]).is_ok());
        // a via3 column closer than capm.4's 0.14 um to either side is refused, one just inside passes
        assert!(Cap::rect(1000, 5000).draw_bare(&[235]).is_err());
        assert!(Cap::rect(1000, 5000).draw_bare(&[765]).is_err());
        assert!(Cap::rect(1000, 5000).draw_bare(&[240, 765]).is_err());
        assert!(Cap::rect(1000, 5000).draw_bare(&[235, 760]).is_err());
        assert!(Cap::rect(1000, 5000).draw_bare(&[240, 760]).is_ok());
    }
}
