//! Cell `ccp_cap`: the node capacitor, one sky130_fd_pr__cap_mim_m3_1.
//! The capm top plate is VSS (reached by via3 from the met4 sheet); the met3 bottom plate is the node, so every
//! node has its own plate and the plates sit capm + 1.48 um apart (capm.3 + capm.11).
//! Local frame: capm from (0, 0) to (side, side); the plate reaches `PLATE_TAIL` below it to take the node's via2.

use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Use};
use sky130::layers;
use sky130::rules::*;

/// How far the met3 plate runs below the capm to land the node's via2 (capm.8 spacing kept).
pub const PLATE_TAIL: i32 = 600;
/// Centre of the node's via2, below the capm.
pub const VIA2_Y: i32 = -400;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Cap {
    pub side: i32,
}

impl Cap {
    pub fn square(side: i32) -> Cap {
        Cap { side }
    }
    pub fn name(&self) -> String {
        format!("ccp_cap_s{}", self.side)
    }
    pub fn plate(&self) -> Rect {
        Rect::new(-CAPM_MET3_ENC, -PLATE_TAIL, self.side + CAPM_MET3_ENC, self.side + CAPM_MET3_ENC)
    }
    /// C = 2.0 fF/um2 x (W + 0.15)(L + 0.15), the combined models' nominal value (KIT-NOTES.md).
    pub fn nominal_farad(&self) -> f64 {
        let s = self.side as f64 / 1000.0 + 0.15;
        2.0e-15 * s * s
    }
    /// Ports TOP (capm, VSS) and BOT (met3 plate, the node), in the subcircuit's order.
    pub fn io(&self) -> Vec<Port> {
        vec![Port::new("TOP", Direction::Inout, Use::Ground), Port::new("BOT", Direction::Inout, Use::Analog)]
    }
    /// x (local) of the two via3 columns that tie the top plate to its met4 straps, `inset` from either side.
    pub fn via_columns(&self, inset: i32) -> [i32; 2] {
        [inset, self.side - inset]
    }
    /// Draws the capm, the plate and two columns of via3 on the top plate at `inset` from the sides, each under a
    /// met4 strap. Straps, not a sheet: met4 over the plate adds node capacitance (Magic counts met3-met4 overlap
    /// through the capm as parasitic, about 15 fF for a 10 um sheet).
    pub fn draw(&self, inset: i32) -> Result<Cell, String> {
        let mut c = Cell::with_ports(self.name(), self.io())?;
        let s = self.side;
        c.rect(layers::CAPM, Rect::new(0, 0, s, s));
        c.rect(layers::MET3, self.plate());
        let n = ((s - 2 * CAPM_VIA3_MARGIN) / CAPM_VIA3_PITCH + 1).max(1);
        let used = (n - 1) * CAPM_VIA3_PITCH;
        let start = (s - used) / 2;
        let start = start - start % GRID;
        for x in self.via_columns(inset) {
            for j in 0..n {
                c.rect(layers::VIA3, Rect::centered(x, start + j * CAPM_VIA3_PITCH, VIA3, VIA3));
            }
            c.rect(layers::MET4, Rect::new(x - MET4_STRAP / 2, 0, x + MET4_STRAP / 2, s));
        }
        c.outline = Some(self.plate());
        Ok(c)
    }
    /// SPICE subcircuit on the ports of `io`.
    pub fn spice(&self) -> String {
        let um = self.side as f64 / 1000.0;
        let n = self.name();
        format!(
            "* {n}: node capacitor, capm top plate = TOP, met3 bottom plate = BOT\n{}\
             XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w={um} l={um}\n.ends {n}\n",
            netlist::subckt_line(&n, &self.io())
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
}
