//! Placement of a child cell: one of the eight orientations of the square, then a shift.
//!
//! An orientation is written as GDS does: an optional reflection about the x axis (y -> -y) first, then a
//! counter-clockwise rotation by a multiple of 90 degrees. Names as OpenAccess and LEF/DEF give them:
//!
//! | here  | LEF/DEF | maps (x, y) to | GDS STRANS             |
//! |-------|---------|----------------|------------------------|
//! | R0    | N       | ( x,  y)       | none                   |
//! | R90   | W       | (-y,  x)       | angle 90               |
//! | R180  | S       | (-x, -y)       | angle 180              |
//! | R270  | E       | ( y, -x)       | angle 270              |
//! | MX    | FS      | ( x, -y)       | reflected              |
//! | MY    | FN      | (-x,  y)       | reflected, angle 180   |
//! | MXR90 | FW      | ( y,  x)       | reflected, angle 90    |
//! | MYR90 | FE      | (-y, -x)       | reflected, angle 270   |

/// One of the eight orientations (the dihedral group of the square).
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Default)]
pub enum Orientation {
    #[default]
    R0,
    R90,
    R180,
    R270,
    /// mirrored about the x axis (y -> -y)
    MX,
    /// mirrored about the y axis (x -> -x)
    MY,
    /// mirrored about the x axis, then turned 90 degrees: mirrored about y = x
    MXR90,
    /// mirrored about the y axis, then turned 90 degrees: mirrored about y = -x
    MYR90,
}

impl Orientation {
    pub const ALL: [Orientation; 8] = [
        Orientation::R0,
        Orientation::R90,
        Orientation::R180,
        Orientation::R270,
        Orientation::MX,
        Orientation::MY,
        Orientation::MXR90,
        Orientation::MYR90,
    ];

    /// (reflected about x first, then quarter turns counter-clockwise), GDS's own terms.
    pub fn parts(self) -> (bool, u8) {
        use Orientation::*;
        match self {
            R0 => (false, 0),
            R90 => (false, 1),
            R180 => (false, 2),
            R270 => (false, 3),
            MX => (true, 0),
            MXR90 => (true, 1),
            MY => (true, 2),
            MYR90 => (true, 3),
        }
    }

    /// The orientation made of a reflection about x (first) and `quarters` counter-clockwise quarter turns.
    pub fn from_parts(reflected: bool, quarters: u8) -> Orientation {
        use Orientation::*;
        match (reflected, quarters % 4) {
            (false, 0) => R0,
            (false, 1) => R90,
            (false, 2) => R180,
            (false, _) => R270,
            (true, 0) => MX,
            (true, 1) => MXR90,
            (true, 2) => MY,
            (true, _) => MYR90,
        }
    }

    /// The name a LEF or DEF file gives this orientation.
    pub fn lef_name(self) -> &'static str {
        use Orientation::*;
        match self {
            R0 => "N",
            R90 => "W",
            R180 => "S",
            R270 => "E",
            MX => "FS",
            MY => "FN",
            MXR90 => "FW",
            MYR90 => "FE",
        }
    }

    /// Image of the point (x, y) about the origin.
    pub fn apply(self, x: i32, y: i32) -> (i32, i32) {
        let (refl, q) = self.parts();
        let y = if refl { -y } else { y };
        match q {
            0 => (x, y),
            1 => (-y, x),
            2 => (-x, -y),
            _ => (y, -x),
        }
    }

    /// `self` after `inner`: the orientation of a cell placed with `inner` inside a parent placed with `self`.
    pub fn compose(self, inner: Orientation) -> Orientation {
        // a reflection about x turns a later-applied rotation the other way: F R(k) = R(-k) F
        let (ro, qo) = self.parts();
        let (ri, qi) = inner.parts();
        let qi = if ro { (4 - qi) % 4 } else { qi };
        Orientation::from_parts(ro != ri, (qo + qi) % 4)
    }

    /// The orientation that undoes this one.
    pub fn inverse(self) -> Orientation {
        let (r, q) = self.parts();
        // a reflection is its own inverse together with its rotation
        if r { self } else { Orientation::from_parts(false, (4 - q) % 4) }
    }

    /// GDS STRANS fields (reflected, angle in degrees); `None` for R0, which GDS writes without a STRANS record.
    pub fn gds_strans(self) -> Option<(bool, Option<f64>)> {
        let (r, q) = self.parts();
        let angle = (q != 0).then_some(90.0 * q as f64);
        (r || q != 0).then_some((r, angle))
    }

    /// The orientation a GDS STRANS stands for, or `None` for an angle that is not a multiple of 90 degrees.
    pub fn from_gds(reflected: bool, angle: Option<f64>) -> Option<Orientation> {
        let a = angle.unwrap_or(0.0).rem_euclid(360.0);
        let q = (a / 90.0).round();
        ((a - 90.0 * q).abs() < 1e-9).then(|| Orientation::from_parts(reflected, q as u8))
    }
}

/// An orientation about the child's origin, then a shift of (dx, dy) nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Default)]
pub struct Transform {
    pub orient: Orientation,
    pub dx: i32,
    pub dy: i32,
}

impl Transform {
    pub fn new(orient: Orientation, dx: i32, dy: i32) -> Self {
        Transform { orient, dx, dy }
    }
    /// A shift only (R0).
    pub fn shift(dx: i32, dy: i32) -> Self {
        Transform { orient: Orientation::R0, dx, dy }
    }
    pub fn apply(&self, x: i32, y: i32) -> (i32, i32) {
        let (x, y) = self.orient.apply(x, y);
        (x + self.dx, y + self.dy)
    }
    /// `self` after `inner`: where a grandchild placed with `inner` in a child placed with `self` lands.
    pub fn compose(&self, inner: &Transform) -> Transform {
        let (dx, dy) = self.apply(inner.dx, inner.dy);
        Transform { orient: self.orient.compose(inner.orient), dx, dy }
    }
    /// The transform that undoes this one.
    pub fn inverse(&self) -> Transform {
        let o = self.orient.inverse();
        let (x, y) = o.apply(self.dx, self.dy);
        Transform { orient: o, dx: -x, dy: -y }
    }
}

#[cfg(test)]
mod tests {
    use super::Orientation::*;
    use super::*;
    use crate::geom::Rect;

    #[test]
    fn each_orientation_maps_the_test_rect() {
        let r = Rect::new(10, 20, 30, 40);
        for (o, want) in [
            (R0, Rect::new(10, 20, 30, 40)),
            (R90, Rect::new(-40, 10, -20, 30)),
            (R180, Rect::new(-30, -40, -10, -20)),
            (R270, Rect::new(20, -30, 40, -10)),
            (MX, Rect::new(10, -40, 30, -20)),
            (MY, Rect::new(-30, 20, -10, 40)),
            (MXR90, Rect::new(20, 10, 40, 30)),
            (MYR90, Rect::new(-40, -30, -20, -10)),
        ] {
            assert_eq!(r.transformed(&Transform::new(o, 0, 0)), want, "{o:?}");
            // and the shift comes after the orientation
            assert_eq!(
                r.transformed(&Transform::new(o, 100, -7)),
                Rect::new(want.x0 + 100, want.y0 - 7, want.x1 + 100, want.y1 - 7)
            );
        }
    }

    #[test]
    fn parts_lef_names_and_strans_are_one_to_one() {
        let mut seen = std::collections::HashSet::new();
        for o in Orientation::ALL {
            let (r, q) = o.parts();
            assert_eq!(Orientation::from_parts(r, q), o);
            assert!(seen.insert(o.lef_name()));
            let (refl, angle) = o.gds_strans().unwrap_or((false, None));
            assert_eq!(Orientation::from_gds(refl, angle), Some(o));
        }
        assert_eq!(MY.gds_strans(), Some((true, Some(180.0))));
        assert_eq!(R0.gds_strans(), None);
        assert_eq!(Orientation::from_gds(false, Some(45.0)), None);
        assert_eq!(Orientation::from_gds(false, Some(-90.0)), Some(R270));
    }

    #[test]
    fn composition_is_application_in_turn() {
        let pts = [(3, 7), (-11, 5), (0, -2)];
        for a in Orientation::ALL {
            assert_eq!(a.compose(a.inverse()), R0, "{a:?}");
            for b in Orientation::ALL {
                let ab = a.compose(b);
                for (x, y) in pts {
                    let (bx, by) = b.apply(x, y);
                    assert_eq!(ab.apply(x, y), a.apply(bx, by), "{a:?} after {b:?}");
                }
                let (ta, tb) = (Transform::new(a, 13, -4), Transform::new(b, -6, 21));
                let t = ta.compose(&tb);
                for (x, y) in pts {
                    let (bx, by) = tb.apply(x, y);
                    assert_eq!(t.apply(x, y), ta.apply(bx, by));
                    let (px, py) = t.apply(x, y);
                    assert_eq!(t.inverse().apply(px, py), (x, y));
                }
            }
        }
    }
}
