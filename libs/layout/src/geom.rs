//! Plain geometry in integer nanometres. The kernel knows no kit, so the manufacturing grid is a parameter: the
//! kit crate names its own and the design checks against it.

use crate::transform::Transform;

/// An axis-aligned rectangle, `x0 < x1`, `y0 < y1`, in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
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
    /// A rectangle of size `w` x `h` centred on (`cx`, `cy`). Odd halves are truncated, so with the centre on the
    /// grid, `w/2` and `h/2` must be multiples of the grid too for the result to be (`Cell::off_grid` tells).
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
    pub fn center(&self) -> (i32, i32) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }
    /// Every corner on a grid of `grid` nm.
    pub fn on_grid(&self, grid: i32) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % grid == 0)
    }
    /// The rectangle as placed by `t`; corners are re-ordered, so any of the eight orientations keeps it valid.
    pub fn transformed(&self, t: &Transform) -> Self {
        let (ax, ay) = t.apply(self.x0, self.y0);
        let (bx, by) = t.apply(self.x1, self.y1);
        Rect::new(ax, ay, bx, by)
    }
}

/// A length in micrometres rounded to the nearest point of a grid of `grid` nm, in nm.
pub fn snap_um(um: f64, grid: i32) -> i32 {
    ((um * 1000.0 / grid as f64).round() as i32) * grid
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn rounding_is_on_grid() {
        assert_eq!(snap_um(0.4213, 5), 420);
        assert_eq!(snap_um(1.8, 5), 1800);
        assert_eq!(snap_um(0.4213, 1), 421);
    }
    #[test]
    fn grid_check() {
        assert!(Rect::new(0, 5, 10, 15).on_grid(5));
        assert!(!Rect::new(0, 5, 12, 15).on_grid(5));
        assert_eq!(Rect::centered(100, 100, 170, 170), Rect::new(15, 15, 185, 185));
    }
}
