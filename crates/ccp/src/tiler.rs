//! The tiler: places N slices side by side and draws what spans them: the node tracks (met2) that carry node k
//! to the switch gates of slices k-1 and k+1, the tie-offs of the two missing neighbours at the ends, and the pins.

use crate::cell::Cell;
use crate::cells::slice::Frame;
use crate::draw;
use crate::geom::{Rect, Transform};
use crate::layers::Layer;
use crate::rules::*;

/// Extra met2 drawn by a planted fault.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct TopFaults {
    /// a met2 bridge between the risers of node k and node k+1
    pub short_nodes: Option<usize>,
    /// a met1 tab left 0.10 um from the VDD rail (m1.2 asks 0.14)
    pub spacing_cut: bool,
    /// the UP/UPB and DN/DNB pin labels swapped (the netlister swaps them too)
    pub swap_updn: bool,
}

pub struct Tiling<'a> {
    pub name: String,
    pub n: usize,
    pub frame: Frame,
    /// slice cell name for each position
    pub slices: &'a [String],
    pub faults: TopFaults,
}

impl Tiling<'_> {
    pub fn draw(&self) -> Cell {
        let f = self.frame;
        let n = self.n as i32;
        let mut c = Cell::new(&self.name);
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
            c.rect(Layer::Met2, Rect::new(x0 - half, y - half, x1 + half, y + half));
        }
        // end tie-offs: position -1 is logical 1 of an odd node = VSS; position N is logical 0 = VSS (N even)
        // or VDD (N odd)
        let tie_l = 300;
        let y = f.track_y(-1);
        c.rect(Layer::Met2, Rect::new(tie_l - half, y - half, f.x_l + half, y + half));
        c.rect(Layer::Met2, Rect::new(tie_l - MET2_PAD / 2, y, tie_l + MET2_PAD / 2, f.y_vss));
        draw::via1(&mut c, tie_l, f.y_vss);
        let tie_r = n * f.pitch - 300;
        let y = f.track_y(n as i64);
        let rail = if n % 2 == 0 { f.y_vss } else { f.y_vdd };
        c.rect(Layer::Met2, Rect::new((n - 1) * f.pitch + f.x_r - half, y - half, tie_r + half, y + half));
        c.rect(Layer::Met2, Rect::new(tie_r - MET2_PAD / 2, y, tie_r + MET2_PAD / 2, rail));
        draw::via1(&mut c, tie_r, rail);
        // pins: supplies and controls on met1 at the left edge, nodes on their met2 risers
        let w = n * f.pitch;
        let edge = |y: i32, h: i32| Rect::new(0, y - h / 2, 1000, y + h / 2);
        // in the subcircuit's port order (docs/INTERFACES.md): extraction numbers ports as it reads them
        c.pin("VDD", Layer::Met1Pin, edge(f.y_vdd, RAIL_W));
        c.pin("VSS", Layer::Met1Pin, edge(f.y_vss, RAIL_W));
        let (up, dn) = if self.faults.swap_updn { (f.y_dn, f.y_up) } else { (f.y_up, f.y_dn) };
        let (upb, dnb) = if self.faults.swap_updn { (f.y_dnb, f.y_upb) } else { (f.y_upb, f.y_dnb) };
        c.pin("UP", Layer::Met1Pin, edge(up, TRACK_W));
        c.pin("UPB", Layer::Met1Pin, edge(upb, TRACK_W));
        c.pin("DN", Layer::Met1Pin, edge(dn, TRACK_W));
        c.pin("DNB", Layer::Met1Pin, edge(dnb, TRACK_W));
        for k in 0..n {
            let x = k * f.pitch + f.x_riser;
            let y0 = f.y_vss + RAIL_W / 2 + 300;
            c.pin(format!("CTRL{k}"), Layer::Met2Pin, Rect::new(x - MET2_PAD / 2, y0, x + MET2_PAD / 2, y0 + 600));
        }
        if let Some(k) = self.faults.short_nodes {
            let k = k as i32;
            let y = f.y_vss + 1100;
            c.rect(Layer::Met2, Rect::new(k * f.pitch + f.x_riser, y, (k + 1) * f.pitch + f.x_riser, y + TRACK_W));
        }
        if self.faults.spacing_cut {
            // a tab from the DNB track towards the VDD rail, 0.10 um short of it
            let x = f.pitch / 2;
            let top_of_rail = f.y_vdd + RAIL_W / 2;
            c.rect(Layer::Met1, Rect::new(x, top_of_rail + 100, x + 1000, f.y_dnb));
        }
        let outline = Rect::new(0, f.bottom, w, f.top);
        c.rect(Layer::Boundary, outline);
        c.outline = Some(outline);
        c
    }
}
