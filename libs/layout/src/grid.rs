//! The grid check of a GDS file as it was written, read back through gds21: every vertex of every shape on every
//! layer and datatype (boundaries, boxes, paths with their widths and extensions, nodes) and every placement (its
//! origin, its array steps, and a turn or magnification that would move the child's vertices off the grid), in
//! every struct of the file. Texts draw nothing on a mask, but Magic rescales a whole file to take one in off the
//! grid: they are listed apart (`off_texts`), and `ccpc grid` counts them with the shapes. The kernel knows no
//! kit: the grid is the caller's.
//!
//! Why it exists: Magic snaps off-grid input onto its grid and checks the snapped copy, and the KLayout deck's
//! off-grid section covers some layers only; neither sees every shape of the file.
//!
//! A check that cannot run is an error, never a pass: a file that cannot be read or is cut short, units that do
//! not divide the grid, a top struct the file does not hold, or one with nothing under it.

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans};
use std::collections::{BTreeSet, HashMap};
use std::fmt;
use std::path::Path;

/// One element off the grid.
#[derive(Clone, Debug, PartialEq)]
pub struct OffGrid {
    /// the struct that holds it
    pub cell: String,
    /// what it is, with its layer/datatype: `boundary 89/44`, `path 68/20 width 145`, `sref of leaf`
    pub what: String,
    /// the first point off the grid, in nm (for a width or a step, the value in x)
    pub at: (f64, f64),
}

impl fmt::Display for OffGrid {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "cell {}: {} at ({}, {}) nm", self.cell, self.what, self.at.0, self.at.1)
    }
}

/// What the check saw.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct GridReport {
    /// the grid, in nm
    pub grid_nm: i32,
    pub cells: usize,
    /// boundaries, boxes, paths and nodes
    pub shapes: usize,
    pub texts: usize,
    pub placements: usize,
    /// shapes and placements off the grid
    pub off: Vec<OffGrid>,
    /// texts off the grid (a label's point; no mask shape)
    pub off_texts: Vec<OffGrid>,
    /// structs placed by reference that the file does not hold (a kit's cells, which the reading tool loads from
    /// the kit; their own shapes are not in this file and not checked here)
    pub foreign: Vec<String>,
}

/// Checks the GDS file at `path` on a grid of `grid_nm` nm; `top` must be one of its structs and hold something.
pub fn check_file(path: &Path, top: &str, grid_nm: i32) -> Result<GridReport, String> {
    let bytes = std::fs::read(path)
        .map_err(|e| format!("cannot read {}: {e}; give the GDS file the kit wrote", path.display()))?;
    check_bytes(bytes, &path.display().to_string(), top, grid_nm)
}

/// Checks GDS `bytes` (named `name` in errors).
pub fn check_bytes(bytes: Vec<u8>, name: &str, top: &str, grid_nm: i32) -> Result<GridReport, String> {
    let size = bytes.len();
    let lib = GdsLibrary::from_bytes(bytes).map_err(|e| {
        format!("{name} ({size} bytes) is not a whole GDS library ({e:?}): a file cut short or garbled; rebuild it")
    })?;
    check_library(&lib, name, top, grid_nm)
}

/// The grid in database units: the library's unit must divide `grid_nm` exactly.
fn grid_dbu(lib: &GdsLibrary, name: &str, grid_nm: i32) -> Result<i64, String> {
    let db_nm = lib.units.db_unit() * 1e9;
    let g = grid_nm as f64 / db_nm;
    let r = g.round();
    if !g.is_finite() || r < 1.0 || (g - r).abs() > 1e-6 * r {
        return Err(format!(
            "{name}: its database unit is {db_nm} nm, which does not divide the {grid_nm} nm grid; write it with a \
             unit that does (1 nm)"
        ));
    }
    Ok(r as i64)
}

/// Checks a library already read.
pub fn check_library(lib: &GdsLibrary, name: &str, top: &str, grid_nm: i32) -> Result<GridReport, String> {
    if grid_nm <= 0 {
        return Err(format!("grid {grid_nm} nm: a grid is a positive number of nm"));
    }
    let g = grid_dbu(lib, name, grid_nm)?;
    let db_nm = lib.units.db_unit() * 1e9;
    let nm = |v: i64| v as f64 * db_nm;
    let by_name: HashMap<&str, usize> = lib.structs.iter().enumerate().map(|(k, s)| (s.name.as_str(), k)).collect();
    let Some(&top_k) = by_name.get(top) else {
        let names: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).take(8).collect();
        return Err(format!(
            "{name} holds no struct {top} (it holds {} structs: {}{}); give the top cell's name",
            lib.structs.len(),
            names.join(" "),
            if lib.structs.len() > names.len() { " ..." } else { "" }
        ));
    };
    if !holds_something(lib, &by_name, top_k) {
        return Err(format!("{name}: top struct {top} is empty (no shape under it, no cell placed); nothing to check"));
    }
    let on = |v: i64| v.rem_euclid(g) == 0;
    let pt_on = |p: &GdsPoint| on(p.x as i64) && on(p.y as i64);
    let mut rep = GridReport { grid_nm, cells: lib.structs.len(), ..Default::default() };
    let mut offs = Vec::new();
    let mut off_texts = Vec::new();
    let mut foreign = BTreeSet::new();
    for s in &lib.structs {
        let mut off = |what: String, x: i64, y: i64| {
            offs.push(OffGrid { cell: s.name.clone(), what, at: (nm(x), nm(y)) });
        };
        let first_off = |xy: &[GdsPoint]| xy.iter().find(|p| !pt_on(p)).map(|p| (p.x as i64, p.y as i64));
        for e in &s.elems {
            match e {
                GdsElement::GdsBoundary(b) => {
                    rep.shapes += 1;
                    if let Some((x, y)) = first_off(&b.xy) {
                        off(format!("boundary {}/{}", b.layer, b.datatype), x, y);
                    }
                }
                GdsElement::GdsBox(b) => {
                    rep.shapes += 1;
                    if let Some((x, y)) = first_off(&b.xy) {
                        off(format!("box {}/{}", b.layer, b.boxtype), x, y);
                    }
                }
                GdsElement::GdsNode(n) => {
                    rep.shapes += 1;
                    if let Some((x, y)) = first_off(&n.xy) {
                        off(format!("node {}/{}", n.layer, n.nodetype), x, y);
                    }
                }
                GdsElement::GdsPath(p) => {
                    rep.shapes += 1;
                    let lay = format!("{}/{}", p.layer, p.datatype);
                    let (x0, y0) = p.xy.first().map_or((0, 0), |q| (q.x as i64, q.y as i64));
                    if let Some((x, y)) = first_off(&p.xy) {
                        off(format!("path {lay}"), x, y);
                    }
                    // the outline lies half a width off the centre line: a width an odd number of grids moves it
                    // off, and so does any segment that is not horizontal or vertical
                    let w = p.width.unwrap_or(0).unsigned_abs() as i64;
                    if w % (2 * g) != 0 {
                        off(format!("path {lay} width {}", nm(w)), x0, y0);
                    }
                    if let Some(seg) = p.xy.windows(2).find(|s| s[0].x != s[1].x && s[0].y != s[1].y) {
                        off(format!("path {lay} segment at an angle"), seg[1].x as i64, seg[1].y as i64);
                    }
                    match p.path_type.unwrap_or(0) {
                        0 | 2 => {}
                        4 => {
                            let (b, en) = (p.begin_extn.unwrap_or(0) as i64, p.end_extn.unwrap_or(0) as i64);
                            if !on(b) || !on(en) {
                                off(format!("path {lay} extension {} / {}", nm(b), nm(en)), x0, y0);
                            }
                        }
                        t => off(format!("path {lay} of type {t} (round ends)"), x0, y0),
                    }
                }
                GdsElement::GdsTextElem(t) => {
                    rep.texts += 1;
                    if !pt_on(&t.xy) {
                        let what = format!("text '{}' {}/{}", t.string, t.layer, t.texttype);
                        off_texts.push(OffGrid {
                            cell: s.name.clone(),
                            what,
                            at: (nm(t.xy.x.into()), nm(t.xy.y.into())),
                        });
                    }
                }
                GdsElement::GdsStructRef(r) => {
                    rep.placements += 1;
                    if !by_name.contains_key(r.name.as_str()) {
                        foreign.insert(r.name.clone());
                    }
                    if !pt_on(&r.xy) {
                        off(format!("sref of {}", r.name), r.xy.x.into(), r.xy.y.into());
                    }
                    if let Some(why) = bad_strans(r.strans.as_ref()) {
                        off(format!("sref of {} {why}", r.name), r.xy.x.into(), r.xy.y.into());
                    }
                }
                GdsElement::GdsArrayRef(a) => {
                    rep.placements += 1;
                    if !by_name.contains_key(a.name.as_str()) {
                        foreign.insert(a.name.clone());
                    }
                    if let Some((x, y)) = first_off(&a.xy) {
                        off(format!("aref of {}", a.name), x, y);
                    }
                    // the step between columns and between rows, each the span over its count
                    let o = &a.xy[0];
                    for (p, n, what) in [(&a.xy[1], a.cols, "column"), (&a.xy[2], a.rows, "row")] {
                        let (dx, dy) = ((p.x - o.x) as i64, (p.y - o.y) as i64);
                        let n = n.max(1) as i64;
                        if dx % n != 0 || dy % n != 0 || !on(dx / n) || !on(dy / n) {
                            off(format!("aref of {} {what} step", a.name), dx / n, dy / n);
                        }
                    }
                    if let Some(why) = bad_strans(a.strans.as_ref()) {
                        off(format!("aref of {} {why}", a.name), o.x.into(), o.y.into());
                    }
                }
            }
        }
    }
    rep.off = offs;
    rep.off_texts = off_texts;
    rep.foreign = foreign.into_iter().collect();
    Ok(rep)
}

/// A turn off the right angles or a magnification other than 1 moves a child's grid points off the grid.
fn bad_strans(s: Option<&GdsStrans>) -> Option<String> {
    let s = s?;
    if let Some(m) = s.mag.filter(|m| (m - 1.0).abs() > 1e-12) {
        return Some(format!("magnified {m}"));
    }
    if let Some(a) = s.angle.filter(|a| (a / 90.0 - (a / 90.0).round()).abs() > 1e-9) {
        return Some(format!("turned {a} degrees"));
    }
    None
}

/// Whether anything is under struct `k`: a shape in it or in a struct it places, or a placed cell the file does
/// not hold (a kit's cell by reference).
fn holds_something(lib: &GdsLibrary, by_name: &HashMap<&str, usize>, k: usize) -> bool {
    let mut seen = vec![false; lib.structs.len()];
    let mut todo = vec![k];
    while let Some(k) = todo.pop() {
        if std::mem::replace(&mut seen[k], true) {
            continue;
        }
        for e in &lib.structs[k].elems {
            let child = match e {
                GdsElement::GdsStructRef(r) => &r.name,
                GdsElement::GdsArrayRef(a) => &a.name,
                GdsElement::GdsTextElem(_) => continue,
                _ => return true,
            };
            match by_name.get(child.as_str()) {
                Some(&c) => todo.push(c),
                None => return true,
            }
        }
    }
    false
}

#[cfg(test)]
mod tests {
    use super::*;
    use gds21::{GdsArrayRef, GdsBoundary, GdsPath, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

    const GRID: i32 = 5;

    fn rect(layer: i16, datatype: i16, x0: i32, y0: i32, x1: i32, y1: i32) -> GdsElement {
        GdsElement::GdsBoundary(GdsBoundary {
            layer,
            datatype,
            xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
            ..Default::default()
        })
    }

    fn sref(name: &str, x: i32, y: i32, strans: Option<GdsStrans>) -> GdsElement {
        GdsElement::GdsStructRef(GdsStructRef {
            name: name.into(),
            xy: GdsPoint::new(x, y),
            strans,
            ..Default::default()
        })
    }

    /// A MiM-like leaf (met3 under capm) placed twice by a top, and a kit cell by reference: all on the 5 nm grid.
    fn clean() -> GdsLibrary {
        let mut leaf = GdsStruct::new("leaf");
        leaf.elems.push(rect(70, 20, 0, 0, 12000, 12000));
        leaf.elems.push(rect(89, 44, 1000, 1000, 11000, 11000));
        let mut top = GdsStruct::new("top");
        top.elems.push(sref("leaf", 0, 0, None));
        let r90 = GdsStrans { angle: Some(90.0), reflected: true, ..Default::default() };
        top.elems.push(sref("leaf", 20000, 5, Some(r90)));
        top.elems.push(sref("sky130_fd_sc_hd__inv_2", 40000, 0, None));
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: "VDD".into(),
            layer: 70,
            texttype: 16,
            xy: GdsPoint::new(500, 500),
            ..Default::default()
        }));
        let mut lib = GdsLibrary::new("lib");
        lib.units = GdsUnits::new(1e-3, 1e-9);
        lib.structs = vec![leaf, top];
        lib
    }

    fn bytes(lib: &GdsLibrary) -> Vec<u8> {
        let mut b = Vec::new();
        lib.write(&mut b).unwrap();
        b
    }

    fn check(lib: &GdsLibrary) -> GridReport {
        check_bytes(bytes(lib), "t.gds", "top", GRID).unwrap()
    }

    #[test]
    fn a_clean_library_passes_and_counts_what_it_saw() {
        let r = check(&clean());
        assert!(r.off.is_empty() && r.off_texts.is_empty(), "{r:?}");
        assert_eq!((r.cells, r.shapes, r.texts, r.placements), (2, 2, 1, 3));
        assert_eq!(r.foreign, ["sky130_fd_sc_hd__inv_2"]);
    }

    #[test]
    fn one_nm_off_on_capm_is_found_with_its_cell_layer_and_point() {
        let mut lib = clean();
        lib.structs[0].elems[1] = rect(89, 44, 1000, 1000, 11001, 11000);
        let r = check(&lib);
        assert_eq!(r.off, [OffGrid { cell: "leaf".into(), what: "boundary 89/44".into(), at: (11001.0, 1000.0) }]);
        assert_eq!(r.off[0].to_string(), "cell leaf: boundary 89/44 at (11001, 1000) nm");
    }

    #[test]
    fn texts_placements_and_paths_off_the_grid_are_found() {
        let mut lib = clean();
        let top = &mut lib.structs[1].elems;
        top.push(GdsElement::GdsTextElem(GdsTextElem {
            string: "A".into(),
            layer: 68,
            texttype: 16,
            xy: GdsPoint::new(502, 500),
            ..Default::default()
        }));
        top.push(sref("leaf", 3, 0, None));
        top.push(sref("leaf", 0, 0, Some(GdsStrans { angle: Some(45.0), ..Default::default() })));
        top.push(sref("leaf", 0, 0, Some(GdsStrans { mag: Some(1.5), ..Default::default() })));
        top.push(GdsElement::GdsPath(GdsPath {
            layer: 68,
            datatype: 20,
            xy: GdsPoint::vec(&[(0, 0), (1000, 0)]),
            width: Some(145),
            ..Default::default()
        }));
        top.push(GdsElement::GdsArrayRef(GdsArrayRef {
            name: "leaf".into(),
            // the corners on the grid, the step between columns (1001) not
            xy: [GdsPoint::new(0, 0), GdsPoint::new(5 * 1001, 0), GdsPoint::new(0, 2 * 1000)],
            cols: 5,
            rows: 2,
            ..Default::default()
        }));
        let r = check(&lib);
        // a text is listed apart: it draws no mask shape
        assert_eq!(r.off_texts, [OffGrid { cell: "top".into(), what: "text 'A' 68/16".into(), at: (502.0, 500.0) }]);
        let what: Vec<&str> = r.off.iter().map(|o| o.what.as_str()).collect();
        assert_eq!(
            what,
            [
                "sref of leaf",
                "sref of leaf turned 45 degrees",
                "sref of leaf magnified 1.5",
                "path 68/20 width 145",
                "aref of leaf column step"
            ]
        );
    }

    #[test]
    fn a_finer_database_unit_scales_the_grid() {
        // 0.1 nm units: 50 units a grid point; 10 units (1 nm) off is off
        let fine = |y1: i32, units: GdsUnits| {
            let mut top = GdsStruct::new("top");
            top.elems.push(rect(89, 44, 0, 0, 100000, y1));
            let mut lib = GdsLibrary::new("lib");
            lib.units = units;
            lib.structs = vec![top];
            lib
        };
        assert!(check(&fine(110000, GdsUnits::new(1e-4, 1e-10))).off.is_empty());
        let r = check(&fine(110010, GdsUnits::new(1e-4, 1e-10)));
        assert_eq!(r.off.len(), 1, "{:?}", r.off);
        assert_eq!(r.off[0].at, (10000.0, 11001.0));
        // a unit that does not divide the grid cannot be checked
        let e = check_bytes(bytes(&fine(110000, GdsUnits::new(2e-3, 2e-9))), "t.gds", "top", GRID).unwrap_err();
        assert!(e.contains("does not divide the 5 nm grid"), "{e}");
    }

    #[test]
    fn a_file_cut_short_cannot_be_checked() {
        let b = bytes(&clean());
        for keep in [b.len() - 4, b.len() - 8, b.len() / 2, 10, 0] {
            let e = check_bytes(b[..keep].to_vec(), "cut.gds", "top", GRID).unwrap_err();
            assert!(e.contains("cut.gds") && e.contains("is not a whole GDS library"), "{keep}: {e}");
        }
        let e = check_file(Path::new("/nonexistent/none.gds"), "top", GRID).unwrap_err();
        assert!(e.starts_with("cannot read /nonexistent/none.gds"), "{e}");
    }

    #[test]
    fn an_absent_or_empty_top_cannot_be_checked() {
        let e = check_bytes(bytes(&clean()), "t.gds", "nokit_top", GRID).unwrap_err();
        assert!(e.contains("t.gds holds no struct nokit_top (it holds 2 structs: leaf top)"), "{e}");
        let mut lib = clean();
        let mut empty = GdsStruct::new("hollow");
        empty.elems.push(sref("blank", 0, 0, None));
        lib.structs.push(empty);
        lib.structs.push(GdsStruct::new("blank"));
        let e = check_bytes(bytes(&lib), "t.gds", "hollow", GRID).unwrap_err();
        assert!(e.contains("top struct hollow is empty"), "{e}");
        // a top holding only a kit cell by reference holds something
        let mut lib = clean();
        let mut kit_only = GdsStruct::new("kit_only");
        kit_only.elems.push(sref("sky130_fd_sc_hd__inv_2", 0, 0, None));
        lib.structs.push(kit_only);
        assert!(check_bytes(bytes(&lib), "t.gds", "kit_only", GRID).is_ok());
    }
}
