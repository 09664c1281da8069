//! GDS output through gds21: one struct a cell, boundaries for shapes, a text on the pin layer at each pin's
//! centre, an SREF a child (with the STRANS of its orientation). A foreign child is an SREF to a struct the library
//! does not hold: the tool that reads it loads the cell from its kit. 1 DBU = 1 nm, user unit 1 um. Dates are
//! fixed, so the same cells give the same bytes.

use crate::cell::Cell;
use crate::error::LayoutError;
use crate::transform::Transform;
use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};

/// The date every struct and library is stamped with (gds21 would stamp the current one).
pub fn fixed_dates() -> GdsDateTimes {
    let t = NaiveDate::from_ymd_opt(2026, 1, 1).and_then(|d| d.and_hms_opt(0, 0, 0)).expect("a valid date");
    GdsDateTimes { modified: t, accessed: t }
}

/// The STRANS of a placement: GDS reflects about x first, then turns; none for R0.
pub fn strans(t: &Transform) -> Option<GdsStrans> {
    t.orient.gds_strans().map(|(reflected, angle)| GdsStrans { reflected, angle, ..Default::default() })
}

/// A pin's text point: its rectangle's centre, taken down onto the layout's grid (`grid` nm, the kit's), so that a
/// pin of an odd number of grid steps keeps its text on the grid (Magic rescales a whole file to take in a text half
/// a step off it).
pub fn label_point(r: &crate::geom::Rect, grid: i32) -> (i32, i32) {
    let g = grid.max(1);
    let snap = |lo: i32, hi: i32| {
        let c = lo + (hi - lo) / 2;
        let down = c.div_euclid(g) * g;
        // the grid point below the centre, or the one above when that one falls outside (a pin under one step)
        if down >= lo { down } else { (down + g).min(hi) }
    };
    (snap(r.x0, r.x1), snap(r.y0, r.y1))
}

pub fn to_struct(c: &Cell, grid: i32) -> GdsStruct {
    let mut s = GdsStruct::new(&c.name);
    s.dates = fixed_dates();
    for (layer, r) in &c.shapes {
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: layer.gds.layer,
            datatype: layer.gds.datatype,
            xy: GdsPoint::vec(&[(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]),
            ..Default::default()
        }));
    }
    for p in c.pins() {
        let (x, y) = label_point(&p.rect, grid);
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: p.port.clone(),
            layer: p.layer.gds.layer,
            texttype: p.layer.gds.datatype,
            xy: GdsPoint::new(x, y),
            ..Default::default()
        }));
    }
    for l in c.labels() {
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: l.text.clone(),
            layer: l.gds.layer,
            texttype: l.gds.datatype,
            xy: GdsPoint::new(l.at.0, l.at.1),
            ..Default::default()
        }));
    }
    for i in &c.insts {
        s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: i.master.name().to_string(),
            xy: GdsPoint::new(i.at.dx, i.at.dy),
            strans: strans(&i.at),
            ..Default::default()
        }));
    }
    s
}

/// A library of `cells`, one struct each. Children of the library's own kind that are not among `cells` are
/// referenced by name all the same (a one-cell file); a foreign child must not share a name with one of `cells`.
pub fn library(name: &str, cells: &[&Cell], grid: i32) -> Result<GdsLibrary, LayoutError> {
    for c in cells {
        for i in c.insts.iter().filter(|i| i.master.is_foreign()) {
            if cells.iter().any(|d| d.name == i.master.name()) {
                return Err(LayoutError::ForeignClash { cell: c.name.clone(), foreign: i.master.name().to_string() });
            }
        }
    }
    let mut lib = GdsLibrary::new(name);
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs = cells.iter().map(|c| to_struct(c, grid)).collect();
    Ok(lib)
}

/// The library's bytes.
pub fn to_bytes(lib: &GdsLibrary) -> Result<Vec<u8>, LayoutError> {
    let mut buf = Vec::new();
    lib.write(&mut buf)
        .map_err(|e| LayoutError::Writer { what: format!("GDS ({})", lib.name), error: format!("{e:?}") })?;
    Ok(buf)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Rect;
    use crate::layer::Layer;
    use crate::transform::Orientation;

    const M1: Layer = Layer::new("m1", 68, 20);

    fn leaf() -> Cell {
        let mut c = Cell::new("leaf");
        c.rect(M1, Rect::new(0, 0, 100, 50));
        c
    }

    fn read_back(lib: &GdsLibrary) -> GdsLibrary {
        GdsLibrary::from_bytes(to_bytes(lib).unwrap()).expect("gds21 reads its own output")
    }

    fn refs(s: &GdsStruct) -> Vec<&GdsStructRef> {
        s.elems.iter().filter_map(|e| if let GdsElement::GdsStructRef(r) = e { Some(r) } else { None }).collect()
    }

    #[test]
    fn every_orientation_round_trips_through_strans() {
        let mut top = Cell::new("top");
        for (k, o) in Orientation::ALL.into_iter().enumerate() {
            top.place("leaf", Transform::new(o, 1000 * k as i32, 5));
        }
        let back = read_back(&library("lib", &[&leaf(), &top], 5).unwrap());
        let r = refs(&back.structs[1]);
        assert_eq!(r.len(), 8);
        for (k, (sref, o)) in r.iter().zip(Orientation::ALL).enumerate() {
            assert_eq!(sref.xy, GdsPoint::new(1000 * k as i32, 5));
            let (reflected, angle) = sref.strans.as_ref().map(|s| (s.reflected, s.angle)).unwrap_or((false, None));
            let (want_r, q) = o.parts();
            assert_eq!(reflected, want_r, "{o:?}");
            assert_eq!(angle.unwrap_or(0.0), 90.0 * q as f64, "{o:?}");
            assert_eq!(Orientation::from_gds(reflected, angle), Some(o));
        }
        assert!(r[0].strans.is_none(), "R0 writes no STRANS");
    }

    #[test]
    fn mirrored_placement_keeps_the_bytes_it_had() {
        // what the array compiler wrote for its `mirror_x` placement before the kernel knew eight orientations:
        // x -> -x as reflected about x, then turned 180 degrees
        let mut top = Cell::new("top");
        top.place("leaf", Transform::new(Orientation::MY, 11040, 2500));
        let new = to_bytes(&library("lib", &[&leaf(), &top], 5).unwrap()).unwrap();
        let mut old = library("lib", &[&leaf(), &Cell::new("top")], 5).unwrap();
        old.structs[1].elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: "leaf".into(),
            xy: GdsPoint::new(11040, 2500),
            strans: Some(GdsStrans { reflected: true, angle: Some(180.0), ..Default::default() }),
            ..Default::default()
        }));
        assert_eq!(new, to_bytes(&old).unwrap());
        // and it is the mirror about the y axis the compiler meant
        assert_eq!(
            Rect::new(10, 0, 30, 5).transformed(&Transform::new(Orientation::MY, 100, 0)),
            Rect::new(70, 0, 90, 5)
        );
    }

    #[test]
    fn a_foreign_cell_is_an_sref_without_a_struct() {
        let mut top = Cell::new("top");
        let at = Transform::new(Orientation::MX, 460, 2720);
        top.place_foreign("sky130_fd_sc_hd", "sky130_fd_sc_hd__dfxbp_1", at);
        top.place("leaf", Transform::shift(0, 0));
        let back = read_back(&library("lib", &[&leaf(), &top], 5).unwrap());
        let names: Vec<&str> = back.structs.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names, ["leaf", "top"], "no struct for the foreign cell");
        let r = refs(&back.structs[1]);
        assert_eq!(r[0].name, "sky130_fd_sc_hd__dfxbp_1");
        assert_eq!(r[0].xy, GdsPoint::new(460, 2720));
        assert_eq!(r[0].strans.as_ref().map(|s| (s.reflected, s.angle)), Some((true, None)));
        // a foreign name the library also defines would be read as the library's own cell
        let e = library("lib", &[&Cell::new("sky130_fd_sc_hd__dfxbp_1"), &top], 5).unwrap_err();
        assert!(e.to_string().contains("places foreign cell sky130_fd_sc_hd__dfxbp_1"), "{e}");
    }
}

#[cfg(test)]
mod label_tests {
    use super::label_point;
    use crate::geom::Rect;

    #[test]
    fn a_pin_text_sits_on_the_grid_inside_the_pin() {
        // 145 nm wide on a 5 nm grid: the centre (72.5) goes down to 70
        assert_eq!(label_point(&Rect::new(0, 0, 145, 100), 5), (70, 50));
        assert_eq!(label_point(&Rect::new(1005, 2000, 1150, 2290), 5), (1075, 2145));
        // an even width keeps its centre
        assert_eq!(label_point(&Rect::new(0, 0, 140, 140), 5), (70, 70));
        for r in [Rect::new(5, 15, 150, 35), Rect::new(-145, -5, 0, 140), Rect::new(10, 10, 40, 15)] {
            let (x, y) = label_point(&r, 5);
            assert!(x % 5 == 0 && y % 5 == 0 && x >= r.x0 && x <= r.x1 && y >= r.y0 && y <= r.y1, "{r:?}: {x} {y}");
        }
    }
}
