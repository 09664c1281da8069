//! A limit never changes once it is set: every row of spec/spec.toml is held to spec/first_limits.toml, the
//! record of each row's first limit and the limit it is held at (equal, or tighter where a row was tightened
//! soon after it was set; never looser).

mod common;
use common::*;
use spec::spec::{Limit, Spec};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(serde::Deserialize, Clone, Copy, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
struct Lim {
    min: Option<f64>,
    max: Option<f64>,
    covers: Option<[f64; 2]>,
    count_max: Option<u64>,
    #[serde(rename = "match")]
    match_: Option<bool>,
}

#[derive(serde::Deserialize, Debug)]
#[serde(deny_unknown_fields)]
struct Entry {
    first: Lim,
    limit: Lim,
}

#[derive(serde::Deserialize, Debug)]
#[serde(deny_unknown_fields)]
struct Record {
    limits: BTreeMap<String, Entry>,
}

fn as_limit(l: &Lim) -> Option<Limit> {
    Some(match (l.min, l.max, l.covers, l.count_max, l.match_) {
        (Some(a), None, None, None, None) => Limit::Min(a),
        (None, Some(b), None, None, None) => Limit::Max(b),
        (Some(a), Some(b), None, None, None) => Limit::Window(a, b),
        (None, None, Some([a, b]), None, None) => Limit::Covers(a, b),
        (None, None, None, Some(n), None) => Limit::CountMax(n),
        (None, None, None, None, Some(true)) => Limit::Match,
        // a stretch row with no figure in the brief
        (None, None, None, None, None) => Limit::None,
        _ => return None,
    })
}

/// `held` is no looser than `first`: a min no lower, a max no higher, a covered span no narrower.
fn no_looser(held: Limit, first: Limit) -> bool {
    match (held, first) {
        (Limit::Min(a), Limit::Min(f)) => a >= f,
        (Limit::Max(b), Limit::Max(f)) => b <= f,
        (Limit::Window(a, b), Limit::Window(fa, fb)) => a >= fa && b <= fb,
        (Limit::Covers(a, b), Limit::Covers(fa, fb)) => a <= fa && b >= fb,
        (Limit::CountMax(n), Limit::CountMax(f)) => n <= f,
        (Limit::Match, Limit::Match) | (Limit::None, Limit::None) => true,
        _ => false,
    }
}

/// Every disagreement between the table and the record, one line each (empty: the table holds).
fn disagreements(spec: &Spec, record_text: &str) -> Vec<String> {
    let rec: Record = match toml::from_str(record_text) {
        Ok(r) => r,
        Err(e) => return vec![format!("spec/first_limits.toml does not parse: {e}")],
    };
    let mut out = Vec::new();
    for row in &spec.rows {
        let Some(e) = rec.limits.get(&row.id) else {
            out.push(format!(
                "{}: no line in spec/first_limits.toml (a new row adds first = limit = its limit)",
                row.id
            ));
            continue;
        };
        let (Some(first), Some(held)) = (as_limit(&e.first), as_limit(&e.limit)) else {
            out.push(format!("{}: its record is not one limit kind", row.id));
            continue;
        };
        if row.limit != held {
            out.push(format!("{}: the table says {}, the record holds {held} (first {first})", row.id, row.limit));
        }
        if !no_looser(held, first) {
            out.push(format!("{}: held at {held}, looser than (or of another kind than) its first {first}", row.id));
        }
    }
    for id in rec.limits.keys() {
        if spec.row(id).is_none() {
            out.push(format!("{id}: recorded, but the table has no such row"));
        }
    }
    out
}

fn record() -> String {
    std::fs::read_to_string(root().join("spec/first_limits.toml")).unwrap()
}

#[test]
fn every_row_is_at_its_recorded_limit_and_none_is_looser_than_its_first() {
    let spec = Spec::load(&spec_path()).unwrap();
    let d = disagreements(&spec, &record());
    assert!(d.is_empty(), "{}", d.join("\n"));
}

/// The table with one row's line replaced.
fn moved(id: &str, from: &str, to: &str) -> Spec {
    let text = std::fs::read_to_string(spec_path()).unwrap();
    let start = text.find(&format!("id = \"{id}\"")).unwrap();
    let end = start + text[start..].find("[[row]]").unwrap_or(text.len() - start);
    let row = &text[start..end];
    assert!(row.contains(from), "{id} has no '{from}'");
    let t = format!("{}{}{}", &text[..start], row.replacen(from, to, 1), &text[end..]);
    Spec::parse(&t, Path::new("spec.toml")).unwrap()
}

#[test]
fn a_limit_moved_either_way_or_of_any_kind_is_caught() {
    let rec = record();
    // eased and tightened, each side of a window, a max, a min, a covered span and a count
    for (id, from, to) in [
        ("vco.power", "max = 60.0", "max = 60.01"),
        ("vco.power", "max = 60.0", "max = 59.99"),
        ("vco.power_f", "min = 95.0", "min = 94.99"),
        ("vco.power_f", "max = 105.0", "max = 105.01"),
        ("vco.start", "min = 10.0", "min = 9.99"),
        ("vco.range", "covers = [57.6, 140.8]", "covers = [57.61, 140.8]"),
        ("vco.range", "covers = [57.6, 140.8]", "covers = [57.6, 140.79]"),
        ("blk.drc_magic", "count_max = 0", "count_max = 1"),
    ] {
        let d = disagreements(&moved(id, from, to), &rec);
        assert!(d.iter().any(|l| l.starts_with(id)), "{id} {from} -> {to} passed: {d:?}");
    }
}

#[test]
fn a_record_looser_than_its_first_or_missing_a_row_is_caught() {
    let spec = Spec::load(&spec_path()).unwrap();
    let rec = record();
    // the record itself eased (table and record moved together): still caught, against `first`
    let eased = moved("vco.power", "max = 60.0", "max = 120.0");
    let rec_eased = rec.replacen(
        "[limits.\"vco.power\"]\nfirst = { max = 60.0 }\nlimit = { max = 60.0 }",
        "[limits.\"vco.power\"]\nfirst = { max = 60.0 }\nlimit = { max = 120.0 }",
        1,
    );
    assert_ne!(rec_eased, rec, "the record's vco.power line moved: update this test");
    let d = disagreements(&eased, &rec_eased);
    assert!(d.iter().any(|l| l.starts_with("vco.power: held at <= 120")), "{d:?}");
    // a tightened row held tighter than its first passes; its first alone eased back is caught
    let rec_min = rec.replacen(
        "first = { min = 3.0, max = 25.0 }\nlimit = { min = 4.0, max = 16.0 }",
        "first = { min = 3.0, max = 25.0 }\nlimit = { min = 2.99, max = 16.0 }",
        1,
    );
    assert_ne!(rec_min, rec, "blk.iup's line moved: update this test");
    assert!(disagreements(&spec, &rec_min).iter().any(|l| l.contains("looser")), "a min eased in the record passed");
    // a row with no line, and a line with no row
    let gone = rec.replacen("[limits.\"pll.pm\"]", "[limits.\"pll.pm_gone\"]", 1);
    let d = disagreements(&spec, &gone);
    assert!(
        d.iter().any(|l| l.starts_with("pll.pm: no line")) && d.iter().any(|l| l.starts_with("pll.pm_gone")),
        "{d:?}"
    );
    // a garbled record fails, never passes
    assert!(!disagreements(&spec, "[limits.\"x\"\nfirst =").is_empty());
    assert!(!disagreements(&spec, "").is_empty());
}
