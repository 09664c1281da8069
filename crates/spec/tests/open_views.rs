//! A row's open views: a miss there stands in the unmet list (no release) instead of failing the check, a miss at
//! the row's other views still fails, and every open view is named in the row's reason.

mod common;
use common::*;
use spec::cases::{self, BASE};
use spec::check::{self, Status};
use spec::measure::MeasureSet;
use spec::spec::Spec;
use std::path::PathBuf;

fn spec() -> Spec {
    Spec::load(&spec_path()).unwrap()
}

/// A scratch folder of this test's own under target/, made afresh.
fn scratch(name: &str) -> PathBuf {
    let d = root().join("target/test-open-views").join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

#[test]
fn a_miss_at_an_open_view_is_unmet_and_elsewhere_fails() {
    let spec = spec();
    let open: Vec<_> = spec.rows.iter().filter(|r| !r.open_views.is_empty()).collect();
    for row in &open {
        assert!(row.reason.contains("open"), "{}: the reason must say what is open", row.id);
        // a failing gate case of the row (planted at a gated view), moved to the first open view
        let case = cases::gate_cases(&spec)
            .unwrap()
            .into_iter()
            .find(|c| c.row == row.id && c.fails && c.name.contains("-max-") | c.name.contains("-min-"))
            .unwrap_or_else(|| panic!("{}: no failing limit case", row.id));
        let gated = case.files.iter().find(|f| f.name.contains(&format!("__{}__", "pre"))).expect("a pre file");
        let view = &row.open_views[0];
        let moved = scratch(&row.id);
        let name = gated.name.replace("__pre__", &format!("__{view}__"));
        let text = gated.text.replace("run_view pre", &format!("run_view {view}"));
        std::fs::write(moved.join(&name), text).unwrap();
        // the case's own file read over the base: the open view misses, the gated ones pass
        let set = MeasureSet::load_dirs(&[gates().join(BASE), moved.clone()]).unwrap();
        let ev = check::evaluate(&spec, &set).unwrap();
        let r = ev.get(&row.id).unwrap();
        assert_eq!(r.status, Status::Unmet, "{}: {r:?}", row.id);
        assert!(r.note.starts_with(&format!("open at {}", row.open_views.join(", "))), "{r:?}");
        assert_eq!(ev.exit_code(false), 0, "{}", row.id);
        assert_eq!(ev.exit_code(true), 1, "{}: no release while it misses", row.id);
        // the same miss at the gated view fails (a row open at every view, `open`, lists it as a miss instead)
        let set = MeasureSet::load_dirs(&[gates().join(BASE), gates().join(&case.name)]).unwrap();
        let ev = check::evaluate(&spec, &set).unwrap();
        let r = ev.get(&row.id).unwrap();
        assert_eq!(r.status, case.want(&spec), "{}", row.id);
        assert_eq!(r.status == Status::Fail, row.open.is_none(), "{}: {r:?}", row.id);
        // the miss at the gated view and at the open view together: the gated miss is never let through as the
        // open view's (issue 24)
        let set = MeasureSet::load_dirs(&[gates().join(BASE), gates().join(&case.name), moved]).unwrap();
        let ev = check::evaluate(&spec, &set).unwrap();
        let r = ev.get(&row.id).unwrap();
        assert!(!r.note.starts_with("open at "), "{}: a gated miss listed as open: {r:?}", row.id);
        assert_eq!(r.status, case.want(&spec), "{}: {r:?}", row.id);
        assert_eq!(r.status == Status::Fail, row.open.is_none(), "{}: {r:?}", row.id);
    }
}

#[test]
fn open_views_are_views_of_the_row_and_leave_one_gated() {
    let bad = spec_path().with_file_name("spec.toml");
    let text = std::fs::read_to_string(&bad).unwrap();
    let d = scratch("bad");
    let first = text.find("views = [\"pre\", \"post\"]").unwrap();
    for (open, want) in [
        ("open_views = [\"pre\", \"post\"]", "every view of the row is open"),
        ("open_views = [\"mid\"]", "is not one"),
    ] {
        let t = format!("{}views = [\"pre\", \"post\"]\n{open}{}", &text[..first], &text[first + 24..]);
        let p = d.join("spec.toml");
        std::fs::write(&p, t).unwrap();
        let e = Spec::load(&p).unwrap_err().to_string();
        assert!(e.contains(want), "{e}");
    }
}
