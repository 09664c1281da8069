//! A row's open PVT points (issue 15: the array's rows at the skewed corners, before the pump is drawn to the
//! design point): a miss there stands in the unmet list (no release) instead of failing the check, the same miss at
//! the row's other points still fails, and every open point is a point of the row, named in its reason, with one
//! point at least left gated.

mod common;
use common::*;
use spec::cases::{self, BASE};
use spec::check::{self, Status};
use spec::measure::MeasureSet;
use spec::spec::Spec;
use std::collections::BTreeMap;
use std::path::PathBuf;

fn spec() -> Spec {
    Spec::load(&spec_path()).unwrap()
}

/// A scratch folder of this test's own under target/, made afresh.
fn scratch(name: &str) -> PathBuf {
    let d = root().join("target/test-open-pvt").join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn keys(text: &str) -> BTreeMap<String, String> {
    text.lines().filter_map(|l| l.split_once(' ')).map(|(k, v)| (k.to_string(), v.to_string())).collect()
}

/// The base file of `name`'s run moved to point `to` (same view), with the keys in which `case` differs from its
/// own base file put into it: the case's planted figures at another point, the point's own header kept.
fn moved(case_name: &str, case_text: &str, from: &str, to: &str) -> (String, String) {
    let base = gates().join(BASE);
    let from_base = std::fs::read_to_string(base.join(case_name)).unwrap();
    let to_name = case_name.replace(&format!("__{from}__"), &format!("__{to}__"));
    let to_base = std::fs::read_to_string(base.join(&to_name)).unwrap();
    let (was, now) = (keys(&from_base), keys(case_text));
    let changed: BTreeMap<&String, &String> = now.iter().filter(|(k, v)| was.get(*k) != Some(*v)).collect();
    assert!(!changed.is_empty(), "{case_name}: the case changes no key");
    let text: String = to_base
        .lines()
        .map(|l| match l.split_once(' ') {
            Some((k, _)) if changed.contains_key(&k.to_string()) => format!("{k} {}\n", changed[&k.to_string()]),
            _ => format!("{l}\n"),
        })
        .collect();
    (to_name, text)
}

#[test]
fn a_miss_at_an_open_point_is_unmet_and_at_a_gated_point_fails() {
    let spec = spec();
    let open: Vec<_> = spec.rows.iter().filter(|r| !r.open_pvt.is_empty()).collect();
    assert!(!open.is_empty(), "the table names no open point: this test holds nothing");
    for row in &open {
        for p in &row.open_pvt {
            assert!(row.reason.contains(p.as_str()), "{}: the reason must name {p}", row.id);
        }
        // the row's failing limit case, at the point it plants into (a gated point)
        let case = cases::gate_cases(&spec)
            .unwrap()
            .into_iter()
            .find(|c| c.row == row.id && c.fails && c.name.ends_with("-max-fail") | c.name.ends_with("-min-fail"))
            .unwrap_or_else(|| panic!("{}: no failing limit case", row.id));
        assert_eq!(case.files.len(), 1, "{}: one file a limit case", row.id);
        let f = &case.files[0];
        let from = row.pvt.iter().find(|p| f.name.contains(&format!("__{p}__"))).expect("the case's point");
        assert!(!row.open_pvt.contains(from), "{}: the case plants into a gated point", row.id);
        // at the gated point it fails (an `open` row lists it as a miss instead)
        let set = MeasureSet::load_dirs(&[gates().join(BASE), gates().join(&case.name)]).unwrap();
        let r = check::evaluate(&spec, &set).unwrap().get(&row.id).unwrap().clone();
        assert_eq!(r.status == Status::Fail, row.open.is_none(), "{}: {r:?}", row.id);
        // the same figures at each open point: unmet, named as open there, and no release
        for p in &row.open_pvt {
            let dir = scratch(&format!("{}-{p}", row.id));
            let (name, text) = moved(&f.name, &f.text, from, p);
            std::fs::write(dir.join(&name), text).unwrap();
            let set = MeasureSet::load_dirs(&[gates().join(BASE), dir]).unwrap();
            let ev = check::evaluate(&spec, &set).unwrap();
            let r = ev.get(&row.id).unwrap();
            assert_eq!(r.status, Status::Unmet, "{} at {p}: {r:?}", row.id);
            assert!(r.note.starts_with("open at ") && r.note.contains(p.as_str()), "{r:?}");
            assert!(
                r.note.contains(&format!(" at {p}/")),
                "{} at {p}: the open miss is not placed there: {}",
                row.id,
                r.note
            );
            assert_eq!(ev.exit_code(false), 0, "{} at {p}", row.id);
            assert_eq!(ev.exit_code(true), 1, "{} at {p}: no release while it misses", row.id);
        }
    }
}

/// The gated point and an open point both past the limit (issue 24): the gated miss fails (an `open` row lists it
/// as its own miss), and is never let through as the open point's.
#[test]
fn a_miss_at_a_gated_point_and_an_open_point_together_still_fails() {
    let spec = spec();
    let open: Vec<_> = spec.rows.iter().filter(|r| !r.open_pvt.is_empty()).collect();
    assert!(!open.is_empty(), "the table names no open point: this test holds nothing");
    for row in &open {
        let case = cases::gate_cases(&spec)
            .unwrap()
            .into_iter()
            .find(|c| c.row == row.id && c.fails && c.name.ends_with("-max-fail") | c.name.ends_with("-min-fail"))
            .unwrap_or_else(|| panic!("{}: no failing limit case", row.id));
        let f = &case.files[0];
        let from = row.pvt.iter().find(|p| f.name.contains(&format!("__{p}__"))).expect("the case's point");
        for p in &row.open_pvt {
            let dir = scratch(&format!("{}-{p}-both", row.id));
            let (name, text) = moved(&f.name, &f.text, from, p);
            std::fs::write(dir.join(&name), text).unwrap();
            let set = MeasureSet::load_dirs(&[gates().join(BASE), gates().join(&case.name), dir]).unwrap();
            let ev = check::evaluate(&spec, &set).unwrap();
            let r = ev.get(&row.id).unwrap();
            assert!(
                !r.note.starts_with("open at "),
                "{} at {from} and {p}: a gated miss listed as open: {r:?}",
                row.id
            );
            if row.open.is_none() {
                assert_eq!(r.status, Status::Fail, "{} at {from} and {p}: {r:?}", row.id);
                assert!(r.note.starts_with("fails: "), "{r:?}");
                assert_eq!(ev.exit_code(false), 1, "{} at {from} and {p}", row.id);
            } else {
                assert_eq!(r.status, Status::Unmet, "{} at {from} and {p}: {r:?}", row.id);
                assert!(r.note.starts_with("misses: "), "{r:?}");
            }
        }
    }
}

#[test]
fn open_points_are_points_of_the_row_named_in_its_reason_and_leave_one_gated() {
    let text = std::fs::read_to_string(spec_path()).unwrap();
    let d = scratch("bad");
    let row = "id = \"blk.updn\"";
    let at = text.find(row).unwrap();
    let line = "open_pvt = [\"sf_-40C_1.2V\", \"fs_85C_1.2V\"]";
    let first = at + text[at..].find(line).expect("blk.updn's open points");
    let all = "open_pvt = [\"tt_27C_1.2V\", \"ss_85C_1.2V\", \"ff_-40C_1.2V\", \"sf_-40C_1.2V\", \"fs_85C_1.2V\"]";
    for (open, want) in [
        (all, "every PVT point of the row is open"),
        ("open_pvt = [\"ss_-40C_1.2V\"]", "is not one of the row's PVT points"),
        ("open_pvt = [\"ff_-40C_1.2V\"]", "is not named in the row's reason"),
    ] {
        let t = format!("{}{open}{}", &text[..first], &text[first + line.len()..]);
        let p = d.join("spec.toml");
        std::fs::write(&p, t).unwrap();
        let e = Spec::load(&p).unwrap_err().to_string();
        assert!(e.contains(want), "{open}: {e}");
    }
}
