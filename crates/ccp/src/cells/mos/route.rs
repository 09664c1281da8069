//! A small router for wiring chains together: Manhattan paths on met1 or met2, and a met2 link between two met1
//! pads with a via1 at each end. It checks the grid and the turns, not spacing: the caller picks a clear way.
//!
//! A block's routing on met3 (drops) and met4 (trunks) goes through `Routes`, which keeps each shape with its net
//! so that a cell, and the top with its children's shapes, can check met3/met4 spacing net against net before any
//! tool runs. Lower metal is local (pads, straps, short met1/met2 links) and left to the drawers and the DRC decks.

use super::PAD;
use layout::{Cell, Layer, Rect, Transform};
use sky130::contacts;
use sky130::layers;
use sky130::rules::{GRID, MET3_PAD, TRACK_W};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Metal {
    M1,
    M2,
}

/// A Manhattan path through `pts` on `metal`, `w` wide. Each segment runs `w/2` past its ends, so a corner is
/// filled and an end covers the pad it lands on.
pub fn path(c: &mut Cell, metal: Metal, w: i32, pts: &[(i32, i32)]) -> Result<(), String> {
    let layer = match metal {
        Metal::M1 => layers::MET1,
        Metal::M2 => layers::MET2,
    };
    let h = w / 2;
    if w <= 0 || w % (2 * GRID) != 0 {
        return Err(format!(
            "cell {}: a wire {w} nm wide has a half-width off the {GRID} nm grid; give a width that is a multiple \
             of {}",
            c.name,
            2 * GRID
        ));
    }
    if pts.len() < 2 {
        return Err(format!("cell {}: a wire needs two points or more, got {}", c.name, pts.len()));
    }
    for p in pts {
        if p.0 % GRID != 0 || p.1 % GRID != 0 {
            return Err(format!("cell {}: wire point {p:?} is off the {GRID} nm grid; snap it", c.name));
        }
    }
    for s in pts.windows(2) {
        let (a, b) = (s[0], s[1]);
        if a.0 != b.0 && a.1 != b.1 {
            return Err(format!(
                "cell {}: wire segment {a:?} -> {b:?} is diagonal; add a corner point ({}, {}) between them",
                c.name, b.0, a.1
            ));
        }
        c.rect(layer, Rect::new(a.0, a.1, b.0, b.1).grow(h));
    }
    Ok(())
}

/// A met2 link from the met1 pad at `from` to the one at `to`: via1 on both, and an L of met2 between them,
/// horizontal first when `horizontal_first` (then the corner is at (to.x, from.y)), else vertical first.
pub fn met2_link(c: &mut Cell, from: (i32, i32), to: (i32, i32), horizontal_first: bool) -> Result<(), String> {
    let corner = if horizontal_first { (to.0, from.1) } else { (from.0, to.1) };
    let pts: Vec<(i32, i32)> = if corner == from || corner == to { vec![from, to] } else { vec![from, corner, to] };
    path(c, Metal::M2, TRACK_W, &pts)?;
    contacts::via1(c, from.0, from.1);
    contacts::via1(c, to.0, to.1);
    Ok(())
}

/// Width of met3 drops and met4 trunks: a via pad wide, so a via lands anywhere on them.
pub const W: i32 = MET3_PAD;
/// met3.2 / met4.2 (0.3 um).
pub const SPACE: i32 = 300;
/// Centre-to-centre pitch of two trunks or drops of different nets.
pub const PITCH: i32 = W + SPACE;

/// A met1 path of pad width (local links: rail ties, diodes, abutting columns).
pub fn m1(c: &mut Cell, pts: &[(i32, i32)]) -> Result<(), String> {
    path(c, Metal::M1, PAD, pts)
}

/// A met2 path of track width.
pub fn m2(c: &mut Cell, pts: &[(i32, i32)]) -> Result<(), String> {
    path(c, Metal::M2, TRACK_W, pts)
}

/// met3/met4 shapes with their nets.
#[derive(Clone, Debug, Default)]
pub struct Routes {
    pub shapes: Vec<(String, Layer, Rect)>,
}

impl Routes {
    fn put(&mut self, c: &mut Cell, net: &str, layer: Layer, r: Rect) {
        c.rect(layer, r);
        self.shapes.push((net.to_string(), layer, r));
    }
    /// Records a met3 pad the caller's via2 drew at `p`.
    pub fn pad3(&mut self, net: &str, p: (i32, i32)) {
        self.shapes.push((net.to_string(), layers::MET3, Rect::centered(p.0, p.1, W, W)));
    }
    /// A met3 drop at x from y0 to y1 (pads at both ends included).
    pub fn drop3(&mut self, c: &mut Cell, net: &str, x: i32, y0: i32, y1: i32) {
        let h = W / 2;
        self.put(c, net, layers::MET3, Rect::new(x - h, y0.min(y1) - h, x + h, y0.max(y1) + h));
    }
    /// A met3 run along y from x0 to x1.
    pub fn run3(&mut self, c: &mut Cell, net: &str, y: i32, x0: i32, x1: i32) {
        let h = W / 2;
        self.put(c, net, layers::MET3, Rect::new(x0.min(x1) - h, y - h, x0.max(x1) + h, y + h));
    }
    /// A met4 trunk along y from x0 to x1.
    pub fn trunk(&mut self, c: &mut Cell, net: &str, y: i32, x0: i32, x1: i32) {
        let h = W / 2;
        self.put(c, net, layers::MET4, Rect::new(x0.min(x1) - h, y - h, x0.max(x1) + h, y + h));
    }
    /// A met4 trunk between exact x bounds (a row-wide line that abuts its neighbours').
    pub fn trunk_span(&mut self, c: &mut Cell, net: &str, y: i32, x0: i32, x1: i32) {
        let h = W / 2;
        self.put(c, net, layers::MET4, Rect::new(x0, y - h, x1, y + h));
    }
    /// via3 at p (met3 and met4 pads).
    pub fn via3(&mut self, c: &mut Cell, net: &str, p: (i32, i32)) {
        contacts::via3(c, p.0, p.1);
        self.pad3(net, p);
        self.shapes.push((net.to_string(), layers::MET4, Rect::centered(p.0, p.1, W, W)));
    }
    /// From a met3 point `from` down/up to a trunk at `y` (met3 drop, via3 on the trunk).
    pub fn to_trunk(&mut self, c: &mut Cell, net: &str, from: (i32, i32), y: i32) {
        self.pad3(net, from);
        self.drop3(c, net, from.0, from.1, y);
        self.via3(c, net, (from.0, y));
    }
    /// A child's shapes, placed.
    pub fn extend(&mut self, other: &Routes, at: &Transform, rename: &dyn Fn(&str) -> String) {
        for (n, l, r) in &other.shapes {
            self.shapes.push((rename(n), *l, r.transformed(at)));
        }
    }
    /// Fills the gap between two shapes of one net closer than met3.2/met4.2 that face each other (DRC counts a
    /// same-net gap too): a rectangle across it, as wide as their common span.
    pub fn bridge(&mut self, c: &mut Cell) {
        let mut add = Vec::new();
        for layer in [layers::MET3, layers::MET4] {
            let v: Vec<&(String, Layer, Rect)> = self.shapes.iter().filter(|s| s.1 == layer).collect();
            for (i, a) in v.iter().enumerate() {
                for b in &v[i + 1..] {
                    if a.0 != b.0 {
                        continue;
                    }
                    let (p, q) = (a.2, b.2);
                    let dx = (p.x0 - q.x1).max(q.x0 - p.x1);
                    let dy = (p.y0 - q.y1).max(q.y0 - p.y1);
                    let (y0, y1) = (p.y0.max(q.y0), p.y1.min(q.y1));
                    let (x0, x1) = (p.x0.max(q.x0), p.x1.min(q.x1));
                    if dx > 0 && dx < SPACE && y1 > y0 {
                        add.push((a.0.clone(), layer, Rect::new(p.x1.min(q.x1), y0, p.x0.max(q.x0), y1)));
                    } else if dy > 0 && dy < SPACE && x1 > x0 {
                        add.push((a.0.clone(), layer, Rect::new(x0, p.y1.min(q.y1), x1, p.y0.max(q.y0))));
                    }
                }
            }
        }
        for (net, layer, r) in add {
            self.put(c, &net, layer, r);
        }
    }
    /// Every pair of met3 (or met4) shapes of different nets closer than met3.2/met4.2: an error naming the cell,
    /// the nets and where (a floorplan bug: move a landing or a trunk).
    pub fn check(&self, cell: &str) -> Result<(), String> {
        for layer in [layers::MET3, layers::MET4] {
            let v: Vec<&(String, Layer, Rect)> = self.shapes.iter().filter(|s| s.1 == layer).collect();
            for (i, a) in v.iter().enumerate() {
                for b in &v[i + 1..] {
                    if a.0 == b.0 {
                        continue;
                    }
                    let dx = (a.2.x0 - b.2.x1).max(b.2.x0 - a.2.x1);
                    let dy = (a.2.y0 - b.2.y1).max(b.2.y0 - a.2.y1);
                    if dx < SPACE && dy < SPACE {
                        return Err(format!(
                            "cell {cell}: {layer} of net {} at {:?} and of net {} at {:?} are closer than {SPACE} \
                             nm (a routing plan bug: move one of them)",
                            a.0, a.2, b.0, b.2
                        ));
                    }
                }
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn paths_are_manhattan_and_on_grid() {
        let mut c = Cell::new("t");
        path(&mut c, Metal::M1, 320, &[(0, 0), (1000, 0), (1000, 2000)]).unwrap();
        assert_eq!(c.shapes.len(), 2);
        assert_eq!(c.shapes[0], (layers::MET1, Rect::new(-160, -160, 1160, 160)));
        met2_link(&mut c, (0, 0), (3000, 500), true).unwrap();
        assert!(c.off_grid(GRID).is_empty());
        let e = path(&mut c, Metal::M2, 320, &[(0, 0), (10, 10)]).unwrap_err();
        assert!(e.contains("cell t: wire segment (0, 0) -> (10, 10) is diagonal; add a corner point (10, 0)"), "{e}");
        assert!(path(&mut c, Metal::M2, 325, &[(0, 0), (10, 0)]).unwrap_err().contains("multiple of 10"));
        assert!(path(&mut c, Metal::M2, 320, &[(0, 3), (10, 3)]).unwrap_err().contains("off the 5 nm grid"));
    }
    #[test]
    fn the_check_sees_two_nets_too_close() {
        let mut c = Cell::new("t");
        let mut r = Routes::default();
        r.drop3(&mut c, "a", 0, 0, 5000);
        r.drop3(&mut c, "a", 600, 0, 5000);
        assert!(r.check("t").is_ok());
        r.drop3(&mut c, "b", 1200, 0, 5000);
        let e = r.check("t").unwrap_err();
        assert!(e.contains("cell t: met3 (70/20) of net a") && e.contains("of net b"), "{e}");
        let mut r = Routes::default();
        r.trunk(&mut c, "a", 0, 0, 1000);
        r.trunk(&mut c, "b", 800, 0, 1000);
        assert!(r.check("t").is_ok());
    }
}
