//! Every gate, each side and kind, just past (must fail) and just inside (must pass), from tests/cases/gates.

mod common;
use common::*;
use spec::cases::{self, BASE};
use spec::check::{self, Status};
use spec::measure::MeasureSet;
use spec::spec::{Class, Limit, Spec};

fn spec() -> Spec {
    Spec::load(&spec_path()).unwrap()
}

#[test]
fn committed_cases_are_the_ones_the_table_makes() {
    let spec = spec();
    let fix =
        "rewrite them: cargo run -p spec --bin speccheck -- --spec spec/spec.toml --write-cases tests/cases/gates";
    assert_eq!(cases::read_folder(&gates().join(BASE)), cases::base(&spec), "base/ is stale; {fix}");
    let made = cases::gate_cases(&spec).unwrap();
    for c in &made {
        assert_eq!(cases::read_folder(&gates().join(&c.name)), c.files, "{} is stale; {fix}", c.name);
    }
    let mut want: Vec<String> = made.iter().map(|c| c.name.clone()).chain([BASE.to_string()]).collect();
    want.sort();
    assert_eq!(cases::case_folders(&gates()), want, "stale or missing case folders; {fix}");
    assert_eq!(std::fs::read_to_string(gates().join("README.md")).unwrap(), cases::README);
}

#[test]
fn base_passes_every_row_of_a_built_bench_and_leaves_the_others_unmet() {
    let spec = spec();
    let ev = check::evaluate(&spec, &MeasureSet::load_dirs(&[gates().join(BASE)]).unwrap()).unwrap();
    assert_eq!(ev.design.as_ref().unwrap().line(), "design point: N=8, trim 0.5 um, cap 10 um");
    for (row, r) in spec.rows.iter().zip(&ev.results) {
        // the rows of built benches pass; the PLL's, the pump's (and the VCO's until its bench runs) stay unmet
        let want = match row.class {
            Class::Stretch => Status::Info,
            _ if row.figure.built() => Status::Pass,
            _ => Status::Unmet,
        };
        assert_eq!(r.status, want, "{}: {r:?}", row.id);
    }
    assert_eq!(ev.exit_code(false), 0);
    assert_eq!(ev.exit_code(true), 1);
}

#[test]
fn every_case_fails_or_passes_its_own_row_only() {
    let spec = spec();
    for c in cases::gate_cases(&spec).unwrap() {
        let set = MeasureSet::load_dirs(&[gates().join(BASE), gates().join(&c.name)]).unwrap();
        let ev = check::evaluate(&spec, &set).unwrap();
        let own = ev.get(&c.row).unwrap();
        let want = c.want(&spec);
        assert_eq!(own.status, want, "case {}: {own:?}", c.name);
        if want == Status::Unmet {
            // an open row's miss by its value stands in the unmet list with its figure, and fails nothing
            assert!(own.note.starts_with("misses: ") && ev.unmet().iter().any(|r| r.id == c.row), "case {}", c.name);
        }
        // a missing-data case also fails the rows that read the keys it takes away, and only those
        for r in ev.results.iter().filter(|r| r.id != c.row) {
            if c.also.contains(&r.id) {
                assert_eq!(r.status, Status::Fail, "case {} should fail {} too: {r:?}", c.name, r.id);
            } else {
                assert_ne!(r.status, Status::Fail, "case {} also fails {}: {r:?}", c.name, r.id);
            }
        }
        // a case that fails another row with its own (a flat node is far outside the gain window) exits 1
        let exit = (want == Status::Fail || !c.also.is_empty()) as i32;
        assert_eq!(ev.exit_code(false), exit, "case {}", c.name);
        assert_eq!(ev.exit_code(true), 1, "case {}: no release while the unmet list holds a row", c.name);
    }
}

#[test]
fn every_gating_row_has_each_side_just_past_and_just_inside() {
    let spec = spec();
    let made = cases::gate_cases(&spec).unwrap();
    for row in spec.rows.iter().filter(|r| r.class != Class::Stretch) {
        let sides: &[&str] = match row.limit {
            Limit::Min(_) => &["min"],
            Limit::Max(_) => &["max"],
            Limit::Window(..) => &["min", "max"],
            Limit::Covers(..) => &["lo", "hi"],
            Limit::CountMax(_) => &["count"],
            Limit::Match | Limit::None => &[""],
        };
        for side in sides {
            for fails in [true, false] {
                let n = made.iter().filter(|c| c.row == row.id && c.fails == fails && c.name.contains(side)).count();
                assert!(
                    n > 0,
                    "row {} has no {} case for side '{side}'",
                    row.id,
                    if fails { "failing" } else { "passing" }
                );
            }
        }
    }
    // the match kinds the brief names: lvs mismatch, property errors, pin errors, order swapped (both senses), and
    // the interface against the port declaration (issue 13)
    for name in [
        "blk.lvs-match-fail",
        "blk.lvs-property-fail",
        "blk.lvs-pin-fail",
        "blk.lvs-port-fail",
        "vco.lvs-port-fail",
        "pfd.lvs-port-fail",
        "pump.lvs-port-fail",
        "blk.order-up-fail",
        "blk.order-dn-fail",
    ] {
        assert!(made.iter().any(|c| c.name == name && c.fails), "{name}");
    }
    // a row of a bench that exists fails on missing data (base/ is its complete counterpart, and passes)
    for row in spec.rows.iter().filter(|r| r.class != Class::Stretch && r.figure.built()) {
        let name = format!("{}-missing-fail", row.id);
        assert!(made.iter().any(|c| c.name == name && c.fails), "{name}");
    }
    for name in ["blk.iup-cell-fail", "blk.slope-cell-fail", "blk.handoff-partial-fail", "blk.lvs-partial-fail"] {
        assert!(made.iter().any(|c| c.name == name && c.fails), "{name}");
    }
    // a row whose bench is not written yet gets no missing-data case: it stands in the unmet list instead
    assert!(!made.iter().any(|c| c.row.starts_with("pll.") && c.name.contains("missing")));
}

#[test]
fn missing_data_cases_name_what_is_missing() {
    let spec = spec();
    let note = |case: &str, row: &str| {
        let set = MeasureSet::load_dirs(&[gates().join(BASE), gates().join(case)]).unwrap();
        let ev = check::evaluate(&spec, &set).unwrap();
        let r = ev.get(row).unwrap().clone();
        assert_eq!(r.status, Status::Fail, "{case}: {r:?}");
        r.note
    };
    assert!(note("blk.iup-cell-fail", "blk.iup").contains("ff_-40C_1.2V/post: no dc_iup_uA_7"));
    assert!(note("blk.iup-missing-fail", "blk.iup").contains("ff_-40C_1.2V/post: no dc_iup_uA_<k>"));
    assert!(
        note("blk.slope-cell-fail", "blk.slope").contains("ff_-40C_1.2V/post: no tr_slope_up_Vus_7, tr_slope_dn_Vus_7")
    );
    assert!(note("blk.lvs-partial-fail", "blk.lvs").contains("ccp_array signoff: no lvs_finger_errors"));
    assert!(note("blk.drc_magic-missing-fail", "blk.drc_magic").contains("bench signoff exists"));
}

#[test]
fn cases_sit_one_hundredth_from_the_limit() {
    // e.g. blk.iup at 2.99 against 3.00 and 25.01 against 25.00, read from the committed files
    let spec = spec();
    let row = spec.row("blk.iup").unwrap();
    let Limit::Window(lo, hi) = row.limit else { panic!("blk.iup is a window") };
    let value = |case: &str| {
        let files = cases::read_folder(&gates().join(case));
        let line = files[0].text.lines().find(|l| l.starts_with("dc_iup_uA_1 ")).unwrap().to_string();
        line.split_whitespace().nth(1).unwrap().parse::<f64>().unwrap()
    };
    assert!((value("blk.iup-min-fail") - (lo - 0.01)).abs() < 1e-9);
    assert_eq!(value("blk.iup-min-pass"), lo);
    assert!((value("blk.iup-max-fail") - (hi + 0.01)).abs() < 1e-9);
    assert_eq!(value("blk.iup-max-pass"), hi);
}

#[test]
fn the_binary_gives_each_case_its_exit_code() {
    let spec = spec();
    for c in cases::gate_cases(&spec).unwrap() {
        let (b, d) = (format!("tests/cases/gates/{BASE}"), format!("tests/cases/gates/{}", c.name));
        let r = speccheck(&["--spec", "spec/spec.toml", "--measure", &b, "--measure", &d]);
        let want = c.want(&spec);
        let exit = (want == Status::Fail || !c.also.is_empty()) as i32;
        assert_eq!(r.code, exit, "case {}: {}{}", c.name, r.stdout, r.stderr);
        let line = r.stdout.lines().find(|l| l.starts_with(&format!("{} ", c.row))).unwrap();
        assert!(line.trim_end().ends_with(want.name()), "case {}: {line}", c.name);
    }
}

/// The printed table's measured column: a figure with its unit, but "not measured", a count and a match bare (issue
/// 24: with the test read as `&&`, every row not measured printed its unit after "not measured").
#[test]
fn the_measured_column_prints_a_unit_only_beside_a_number() {
    let spec = spec();
    let ev = check::evaluate(&spec, &MeasureSet::load_dirs(&[gates().join(BASE)]).unwrap()).unwrap();
    let md = spec::report::markdown(&spec, &ev);
    let mut kinds = [0; 4];
    for (row, r) in spec.rows.iter().zip(&ev.results) {
        let line = md.lines().find(|l| l.starts_with(&format!("| {} |", row.id))).expect("the row's line");
        let cell = line.split(" | ").nth(4).expect("a measured cell");
        let (want, kind) = if r.measured == "not measured" {
            ("not measured".to_string(), 0)
        } else if matches!(row.limit, Limit::Match | Limit::CountMax(_)) {
            (r.measured.clone(), if row.limit == Limit::Match { 1 } else { 2 })
        } else {
            (format!("{} {}", r.measured, row.unit), 3)
        };
        assert_eq!(cell, want, "{}: {line}", row.id);
        assert!(kind != 3 || !row.unit.is_empty(), "{}: a figure without a unit", row.id);
        kinds[kind] += 1;
    }
    // each kind is there: rows not measured (with a unit of their own), matches, counts and figures
    assert!(kinds.iter().all(|k| *k > 0), "{kinds:?}");
    assert!(spec.rows.iter().zip(&ev.results).any(|(row, r)| r.measured == "not measured" && !row.unit.is_empty()));
}
