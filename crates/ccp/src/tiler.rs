//! The tiler: places N slices side by side and draws what spans them: the node tracks (met2) that carry node k
//! to the switch gates of slices k-1 and k+1, the tie-offs of the two missing neighbours at the ends, and the pins.

use crate::cells::slice::Frame;
use layout::{Cell, Direction, Port, Rect, Transform, Use};
use sky130::contacts;
use sky130::layers;
use sky130::rules::*;

pub struct Tiling<'a> {
    pub name: String,
    pub n: usize,
    pub frame: Frame,
    /// slice cell name for each position
    pub slices: &'a [String],
}

/// The array's ports in the top subcircuit's order (docs/INTERFACES.md): VDD VSS UP UPB DN DNB CTRL0..CTRL{N-1};
/// the nodes are analog outputs to the VCO.
pub fn io(n: usize) -> Vec<Port> {
    let mut v = vec![Port::new("VDD", Direction::Inout, Use::Power), Port::new("VSS", Direction::Inout, Use::Ground)];
    for p in ["UP", "UPB", "DN", "DNB"] {
        v.push(Port::new(p, Direction::Input, Use::Signal));
    }
    v.extend((0..n).map(|k| Port::new(format!("CTRL{k}"), Direction::Output, Use::Analog)));
    v
}

impl Tiling<'_> {
    pub fn draw(&self) -> Result<Cell, String> {
        let f = self.frame;
        let n = self.n as i32;
        let mut c = Cell::with_ports(&self.name, io(self.n))?;
        for (k, s) in self.slices.iter().enumerate() {
            c.place(s, Transform::shift(k as i32 * f.pitch, 0));
        }
        // node tracks: node k runs from slice k-1's right switch to slice k+1's left switch
        let half = TRACK_W / 2;
        for k in 0..n {
            let base = k * f.pitch;
            let x0 = if k > 0 { base - f.pitch + f.x_r } else { base + f.x_drain[0] };
            let x1 = if k < n - 1 { base + f.pitch + f.x_l } else { base + f.x_drain[1] };
            let y = f.track_y(k as i64);
            c.rect(layers::MET2, Rect::new(x0 - half, y - half, x1 + half, y + half));
        }
        // end tie-offs: position -1 is logical 1 of an odd node = VSS; position N is logical 0 = VSS (N even)
        // or VDD (N odd)
        let tie_l = 300;
        let y = f.track_y(-1);
        c.rect(layers::MET2, Rect::new(tie_l - half, y - half, f.x_l + half, y + half));
        c.rect(layers::MET2, Rect::new(tie_l - MET2_PAD / 2, y, tie_l + MET2_PAD / 2, f.y_vss));
        contacts::via1(&mut c, tie_l, f.y_vss);
        let tie_r = n * f.pitch - 300;
        let y = f.track_y(n as i64);
        let rail = if n % 2 == 0 { f.y_vss } else { f.y_vdd };
        c.rect(layers::MET2, Rect::new((n - 1) * f.pitch + f.x_r - half, y - half, tie_r + half, y + half));
        c.rect(layers::MET2, Rect::new(tie_r - MET2_PAD / 2, y, tie_r + MET2_PAD / 2, rail));
        contacts::via1(&mut c, tie_r, rail);
        // pins: supplies and controls on met1 at the left edge, nodes on their met2 risers
        let w = n * f.pitch;
        let edge = |y: i32, h: i32| Rect::new(0, y - h / 2, 1000, y + h / 2);
        // in the subcircuit's port order (docs/INTERFACES.md): extraction numbers ports as it reads them; each pin
        // lands on its metal's pin purpose (x/16)
        c.pin("VDD", layers::MET1, edge(f.y_vdd, RAIL_W))?;
        c.pin("VSS", layers::MET1, edge(f.y_vss, RAIL_W))?;
        c.pin("UP", layers::MET1, edge(f.y_up, TRACK_W))?;
        c.pin("UPB", layers::MET1, edge(f.y_upb, TRACK_W))?;
        c.pin("DN", layers::MET1, edge(f.y_dn, TRACK_W))?;
        c.pin("DNB", layers::MET1, edge(f.y_dnb, TRACK_W))?;
        for k in 0..n {
            let x = k * f.pitch + f.x_riser;
            let y0 = f.y_vss + RAIL_W / 2 + 300;
            c.pin(format!("CTRL{k}"), layers::MET2, Rect::new(x - MET2_PAD / 2, y0, x + MET2_PAD / 2, y0 + 600))?;
        }
        let outline = Rect::new(0, f.bottom, w, f.top);
        c.rect(layers::BOUNDARY, outline);
        c.outline = Some(outline);
        Ok(c)
    }
}
