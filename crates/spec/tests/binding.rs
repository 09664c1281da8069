//! The specification is fixed at the first milestone (issue 5, the hand analysis): every binding row keeps the
//! limit below, the brief's figure beside it, and says what the milestone did. A binding limit that moves fails
//! here; so does a revision past a factor of 2 (10 degrees of phase margin) or a "confirmed" row whose limit is
//! not the brief's.

mod common;
use common::*;
use spec::spec::{Class, Limit, Spec};
use std::path::Path;

/// id, limit, brief's limit, milestone (the table as fixed on 2026-12-16).
const FIXED: [(&str, Limit, &[f64], &str); 6] = [
    ("pll.lock_range", Limit::Covers(64.0, 128.0), &[64.0, 128.0], "confirmed"),
    ("pll.spe", Limit::Max(2.0), &[2.0], "confirmed"),
    ("pll.pm", Limit::Min(45.0), &[45.0], "confirmed"),
    ("pll.jitter", Limit::Max(50.0), &[50.0], "confirmed"),
    ("pll.power", Limit::Max(250.0), &[250.0], "confirmed"),
    ("pll.area", Limit::Max(0.02), &[0.02], "confirmed"),
];

#[test]
fn the_binding_rows_are_the_fixed_table() {
    let spec = Spec::load(&spec_path()).unwrap();
    let binding: Vec<_> = spec.rows.iter().filter(|r| r.class == Class::Binding).collect();
    assert_eq!(binding.len(), FIXED.len(), "a binding row was added or dropped");
    for (id, limit, brief, milestone) in FIXED {
        let r = spec.row(id).unwrap_or_else(|| panic!("binding row {id} is gone"));
        assert_eq!(r.class, Class::Binding, "{id}");
        assert_eq!(r.limit, limit, "{id}: the binding limit moved after the first milestone");
        assert_eq!(r.brief_limit.as_deref(), Some(brief), "{id}");
        assert_eq!(r.milestone.as_deref(), Some(milestone), "{id}");
        assert!(r.reason.starts_with(&format!("{milestone} at the first milestone")), "{id}: {}", r.reason);
        assert!(r.brief.as_deref().is_some_and(|b| !b.is_empty()), "{id}: the brief's figure is printed beside ours");
    }
}

fn with(text: &str, id: &str, from: &str, to: &str) -> Result<Spec, spec::Error> {
    let start = text.find(&format!("id = \"{id}\"")).unwrap();
    let end = start + text[start..].find("[[row]]").unwrap_or(text.len() - start);
    let row = &text[start..end];
    assert!(row.contains(from), "{id} has no '{from}'");
    let t = format!("{}{}{}", &text[..start], row.replacen(from, to, 1), &text[end..]);
    Spec::parse(&t, Path::new("spec.toml"))
}

#[test]
fn revisions_are_held_to_a_factor_of_two() {
    let text = std::fs::read_to_string(spec_path()).unwrap();
    // confirmed but moved: refused
    let e = with(&text, "pll.jitter", "max = 50.0", "max = 40.0").unwrap_err();
    assert!(e.0.contains("not the brief's"), "{e}");
    // revised by a factor of 2 each way: taken; just past: refused (each side)
    let rev = |to: &str| with(&text, "pll.jitter", "max = 50.0", to).map(|_| ()).map_err(|e| e.0);
    let revised = |to: &str| {
        let t = text.replacen(
            "milestone = \"confirmed\"\nreason = \"confirmed at the first milestone (ccploop design): the loop filter",
            "milestone = \"revised\"\nreason = \"confirmed at the first milestone (ccploop design): the loop filter",
            1,
        );
        with(&t, "pll.jitter", "max = 50.0", to).map(|_| ()).map_err(|e| e.0)
    };
    assert!(rev("max = 50.0").is_ok());
    assert!(revised("max = 25.0").is_ok() && revised("max = 100.0").is_ok());
    assert!(revised("max = 24.9").unwrap_err().contains("factor of 2"));
    assert!(revised("max = 100.1").unwrap_err().contains("factor of 2"));
    // phase margin: 10 degrees
    let t = text.replacen(
        "milestone = \"confirmed\"\nreason = \"confirmed at the first milestone (ccploop design): with the blocks",
        "milestone = \"revised\"\nreason = \"confirmed at the first milestone (ccploop design): with the blocks",
        1,
    );
    assert!(with(&t, "pll.pm", "min = 45.0", "min = 35.0").is_ok());
    assert!(with(&t, "pll.pm", "min = 45.0", "min = 34.9").unwrap_err().0.contains("10 deg"));
    assert!(with(&t, "pll.pm", "min = 45.0", "min = 55.1").unwrap_err().0.contains("10 deg"));
    // a binding row must say what the milestone did
    assert!(
        with(&text, "pll.area", "milestone = \"confirmed\"", "milestone = \"kept\"")
            .unwrap_err()
            .0
            .contains("milestone")
    );
}
