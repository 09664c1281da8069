//! GDS output through gds21: one library per cell (children referenced by name) and one library holding the
//! whole hierarchy for the sign-off tools. Dates are fixed so that the same input gives the same bytes.

use crate::cell::Cell;
use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};

fn fixed_dates() -> GdsDateTimes {
    let t = NaiveDate::from_ymd_opt(2026, 1, 1).and_then(|d| d.and_hms_opt(0, 0, 0)).expect("a valid date");
    GdsDateTimes { modified: t, accessed: t }
}

pub fn to_struct(c: &Cell) -> GdsStruct {
    let mut s = GdsStruct::new(&c.name);
    s.dates = fixed_dates();
    for (layer, r) in &c.shapes {
        let (l, d) = layer.gds();
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: l,
            datatype: d,
            xy: GdsPoint::vec(&[(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]),
            ..Default::default()
        }));
    }
    for p in &c.pins {
        let (l, d) = p.layer.gds();
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: p.name.clone(),
            layer: l,
            texttype: d,
            xy: GdsPoint::new((p.rect.x0 + p.rect.x1) / 2, (p.rect.y0 + p.rect.y1) / 2),
            ..Default::default()
        }));
    }
    for i in &c.insts {
        // x-mirror = reflect about the x axis, then rotate by 180 degrees
        let strans = i.at.mirror_x.then(|| GdsStrans { reflected: true, angle: Some(180.0), ..Default::default() });
        s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: i.cell.clone(),
            xy: GdsPoint::new(i.at.dx, i.at.dy),
            strans,
            ..Default::default()
        }));
    }
    s
}

pub fn library(name: &str, cells: &[&Cell]) -> GdsLibrary {
    let mut lib = GdsLibrary::new(name);
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs = cells.iter().map(|c| to_struct(c)).collect();
    lib
}
