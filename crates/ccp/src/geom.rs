//! Plain geometry on the 5 nm manufacturing grid. All coordinates are integer nanometres.

/// Manufacturing grid of sky130 (nm): KLayout flags anything off it, Magic silently snaps it.
pub const GRID: i32 = 5;

/// An axis-aligned rectangle, `x0 < x1`, `y0 < y1`, in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    /// Build from two corners in any order.
    pub fn new(xa: i32, ya: i32, xb: i32, yb: i32) -> Self {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }
    /// A rectangle of size `w` x `h` centred on (`cx`, `cy`); with the centre on grid, `w/2` and `h/2` must be
    /// multiples of the grid too (every size in `rules` is), which `Cell::off_grid` checks.
    pub fn centered(cx: i32, cy: i32, w: i32, h: i32) -> Self {
        Rect::new(cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)
    }
    pub fn width(&self) -> i32 {
        self.x1 - self.x0
    }
    pub fn height(&self) -> i32 {
        self.y1 - self.y0
    }
    pub fn grow(&self, d: i32) -> Self {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % GRID == 0)
    }
    pub fn transformed(&self, t: &Transform) -> Self {
        let (ax, ay) = t.apply(self.x0, self.y0);
        let (bx, by) = t.apply(self.x1, self.y1);
        Rect::new(ax, ay, bx, by)
    }
}

/// Placement of a child cell: optional mirror about the y axis (x -> -x), then a shift.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Default)]
pub struct Transform {
    pub dx: i32,
    pub dy: i32,
    pub mirror_x: bool,
}

impl Transform {
    pub fn shift(dx: i32, dy: i32) -> Self {
        Transform { dx, dy, mirror_x: false }
    }
    pub fn mirrored(dx: i32, dy: i32) -> Self {
        Transform { dx, dy, mirror_x: true }
    }
    pub fn apply(&self, x: i32, y: i32) -> (i32, i32) {
        let x = if self.mirror_x { -x } else { x };
        (x + self.dx, y + self.dy)
    }
}

/// Round a length in micrometres to the nearest grid point, in nm.
pub fn um_to_nm(um: f64) -> i32 {
    ((um * 1000.0 / GRID as f64).round() as i32) * GRID
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn mirror_keeps_rect_ordered() {
        let r = Rect::new(10, 20, 30, 40).transformed(&Transform::mirrored(100, 0));
        assert_eq!(r, Rect::new(70, 20, 90, 40));
    }
    #[test]
    fn rounding_is_on_grid() {
        assert_eq!(um_to_nm(0.4213), 420);
        assert_eq!(um_to_nm(1.8), 1800);
    }
}
