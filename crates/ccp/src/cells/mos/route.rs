//! A small router for wiring chains together: Manhattan paths on met1 or met2, and a met2 link between two met1
//! pads with a via1 at each end. It checks the grid and the turns, not spacing: the caller picks a clear way.

use layout::{Cell, Rect};
use sky130::contacts;
use sky130::layers;
use sky130::rules::{GRID, TRACK_W};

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
}
