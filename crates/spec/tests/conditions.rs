//! The conditions live in one place, spec/spec.toml: the Makefile's bench and sign-off rules are generated from
//! them (`speccheck --make-vars` into <build>/conditions.mk, one template over the named PVT points), and every
//! run it writes is held here to the table's points, views, model set and RC pairs.

mod common;
use common::*;
use spec::benches;
use spec::makevars;
use spec::run::Pvt;
use spec::spec::Spec;
use std::collections::BTreeSet;
use std::process::Command;

fn spec() -> Spec {
    Spec::load(&spec_path()).unwrap()
}

#[test]
fn table_holds_the_kits_conditions() {
    let c = spec().conditions;
    // the three every block is held at, the divide-by-8's slowest (issue 7: the digital block's divider rows), and
    // the skewed corners the array's rows add (issue 15: a pump's P and N halves drift apart most there)
    assert_eq!(
        c.names(),
        ["tt_27C_1.2V", "ss_85C_1.2V", "ff_-40C_1.2V", "ss_-40C_1.2V", "sf_-40C_1.2V", "fs_85C_1.2V"]
    );
    assert_eq!(c.models, "combined/sky130.lib.spice");
    // Magic extracts at its nominal RC only: every point pairs with it
    assert!(c.pvt.iter().all(|p| p.rc == "nominal"));
    assert_eq!(c.model_loads_per_corner, 1);
    assert_eq!(c.long.process, ["tt", "ss", "ff", "sf", "fs"]);
    assert_eq!(c.long.temp, [-40.0, 27.0, 125.0]);
    // the array's long form (issue 15): the five corners at three temperatures and at the supply's ends too
    let a = c.long_array.as_ref().expect("the array's long axes");
    assert_eq!(a.process, ["tt", "ss", "ff", "sf", "fs"]);
    assert_eq!(a.temp, [-40.0, 27.0, 125.0]);
    assert_eq!(a.vdd, [1.08, 1.2, 1.32]);
}

#[test]
fn the_makefile_holds_no_conditions_of_its_own() {
    let mk = std::fs::read_to_string(root().join("Makefile")).unwrap();
    for gone in ["CORNERS", "TEMP_", "VDD ?=", "VDD =", "RC_tt", "MODELS ="] {
        assert!(!mk.contains(gone), "the Makefile sets {gone}: the conditions belong in spec/spec.toml only");
    }
    assert!(mk.contains("include $(B)/conditions.mk") && mk.contains("--make-vars"));
    assert!(mk.contains("define bench_rule") && mk.contains("$(eval $(call bench_rule,"));
}

#[test]
fn make_vars_name_each_built_bench_at_the_points_its_rows_name() {
    let s = spec();
    let vars = makevars::parse(&makevars::text(&s));
    let get = |k: &str| vars.iter().find(|(x, _)| x == k).map(|(_, v)| v.clone()).unwrap_or_default();
    let built: Vec<&str> = benches::BENCHES.iter().filter(|b| b.built && b.name != "signoff").map(|b| b.name).collect();
    assert_eq!(get("BENCHES").split_whitespace().collect::<Vec<_>>(), built);
    for b in built {
        let rows: Vec<_> = s.rows.iter().filter(|r| r.bench == b).collect();
        let want: BTreeSet<String> = rows.iter().flat_map(|r| r.pvt.clone()).collect();
        let got: BTreeSet<String> = get(&format!("POINTS_{b}")).split_whitespace().map(String::from).collect();
        assert_eq!(got, want, "{b}");
        assert_eq!(get(&format!("BLOCK_{b}")), benches::find(b).unwrap().block);
    }
    assert_eq!(get("MODELS"), s.conditions.models);
    for p in &s.conditions.pvt {
        assert_eq!(get(&format!("RC_{}", p.name())), p.rc);
    }
    assert_eq!(get("LONG_POINTS").split_whitespace().count(), 15);
    let along: Vec<String> = get("LONG_ARRAY_POINTS").split_whitespace().map(String::from).collect();
    assert_eq!(along.len(), 45);
    for p in ["tt_-40C_1.08V", "sf_-40C_1.32V", "fs_125C_1.2V", "ff_27C_1.08V"] {
        assert!(along.iter().any(|x| x == p), "{p} is not in the array's long form");
    }
    // each is a point a bench file may carry (the checker takes a run of the long forms, and no other)
    for p in &along {
        assert!(s.conditions.long_points().iter().any(|x| x.name() == *p), "{p}");
    }
}

/// SIGNOFF_BLOCKS (make signoff's blocks) is the blocks with a sign-off row whose figure is built, each once in
/// the table's order, and no other: a block whose benches run but has no sign-off row is not signed off (issue 24:
/// read with `||`, every block with a built bench row was listed).
#[test]
fn signoff_blocks_are_the_blocks_with_built_signoff_rows_only() {
    let get = |s: &Spec| {
        let vars = makevars::parse(&makevars::text(s));
        let v = vars.iter().find(|(x, _)| x == "SIGNOFF_BLOCKS").map(|(_, v)| v.clone()).expect("SIGNOFF_BLOCKS");
        v.split_whitespace().map(String::from).collect::<Vec<_>>()
    };
    let s = spec();
    let mut want: Vec<String> = Vec::new();
    for r in s.rows.iter().filter(|r| r.bench == "signoff" && r.figure.built()) {
        if !want.contains(&r.block) {
            want.push(r.block.clone());
        }
    }
    assert!(want.len() >= 2, "the table signs off fewer than two blocks: this test holds little");
    assert_eq!(get(&s), want);
    // each signed-off block's sign-off rows taken out in turn: it leaves the set though its bench rows stay
    for b in &want {
        let mut t = s.clone();
        t.rows.retain(|r| !(r.block == *b && r.bench == "signoff"));
        assert!(t.rows.iter().any(|r| r.block == *b && r.figure.built()), "{b}: no built bench row is left");
        let rest: Vec<String> = want.iter().filter(|x| *x != b).cloned().collect();
        assert_eq!(get(&t), rest, "{b}'s sign-off rows taken out");
    }
}

/// `make -n` in a scratch build folder with the conditions written from the table: every bench run it would
/// make, and its arguments.
fn planned_runs(target: &str) -> Vec<Vec<String>> {
    planned_runs_of(target, "short")
}

/// The bench runs `make -n TARGET` plans in a fresh build folder, of the runner's form FORM.
fn planned_runs_of(target: &str, form: &str) -> Vec<Vec<String>> {
    let b = scratch(&format!("make-n-{target}"));
    std::fs::write(b.join("conditions.mk"), makevars::text(&spec())).unwrap();
    let out = Command::new("make")
        .args(["-n", "--no-print-directory", "-o", &format!("{}/conditions.mk", b.display())])
        .args(["-o", "target/release/ccpc", "-o", "target/release/speccheck", "-o", "target/release/ccploop"])
        .arg(format!("B={}", b.display()))
        .arg(target)
        .current_dir(root())
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&out.stdout);
    assert!(out.status.success(), "make -n {target}: {}", String::from_utf8_lossy(&out.stderr));
    // CI runs the short form
    // the runner's environment (form, progress count) ahead of it, then its arguments
    text.lines()
        .filter(|l| l.starts_with(&format!("RUN_FORM={form} ")))
        .filter_map(|l| l.split_once(" bench/run_bench.sh ").map(|x| x.1))
        .map(|l| l.split_whitespace().map(String::from).collect())
        .collect()
}

#[test]
fn the_makefile_runs_every_bench_at_the_tables_points_and_views() {
    let s = spec();
    let runs = planned_runs("sim");
    let mut want = BTreeSet::new();
    for row in s.rows.iter().filter(|r| r.figure.built() && r.bench != "signoff") {
        for (p, v) in row.combos() {
            want.insert((row.bench.clone(), row.block.clone(), p, v));
        }
    }
    let mut got = BTreeSet::new();
    for a in &runs {
        // BENCH BLOCK PVT VIEW DUT HARNESS DESIGN RUNDIR OUTFILE
        assert_eq!(a.len(), 9, "{a:?}");
        let pvt = Pvt::parse(&a[2]).unwrap_or_else(|| panic!("{} is not a PVT point's name", a[2]));
        let def = s.conditions.point(&a[2]).unwrap_or_else(|| panic!("{} is not a point of the table", a[2]));
        assert_eq!((pvt.process.as_str(), pvt.temp, pvt.vdd), (def.process.as_str(), def.temp, def.vdd));
        let dut = if a[3] == "post" { "/pex/" } else { "/" };
        assert!(a[4].contains(dut) && a[5].ends_with(".harness.spice") && a[6].ends_with("/design.txt"), "{a:?}");
        let stem = format!("{}__{}__{}__{}__n8_t0.5_c10", a[1], a[0], a[2], a[3]);
        assert!(a[7].ends_with(&format!("/run/{stem}")) && a[8].ends_with(&format!("/measure/{stem}.txt")), "{a:?}");
        got.insert((a[0].clone(), a[1].clone(), a[2].clone(), a[3].clone()));
    }
    assert_eq!(got, want);
    assert_eq!(runs.len(), want.len(), "a run is made twice");
}

#[test]
fn make_array_long_runs_the_array_and_the_pump_at_every_point_of_their_long_axes() {
    let s = spec();
    let runs = planned_runs_of("array-long", "long");
    let want: BTreeSet<(String, String, String)> = [("cp_gain", "ccp_array"), ("pump", "pump")]
        .iter()
        .flat_map(|(b, _)| {
            s.conditions
                .long_array_points()
                .iter()
                .flat_map(|p| ["pre", "post"].map(|v| (b.to_string(), p.name(), v.to_string())))
                .collect::<Vec<_>>()
        })
        .collect();
    assert_eq!(want.len(), 180);
    let mut got = BTreeSet::new();
    for a in &runs {
        assert_eq!(a.len(), 9, "{a:?}");
        let block = match a[0].as_str() {
            "cp_gain" => "ccp_array",
            "pump" => "pump",
            other => panic!("array-long runs bench {other}: {a:?}"),
        };
        assert_eq!(a[1], block, "{a:?}");
        let stem = format!("{block}__{}__{}__{}__n8_t0.5_c10", a[0], a[2], a[3]);
        assert!(a[7].ends_with(&format!("/run/along__{stem}")), "{a:?}");
        assert!(a[8].ends_with(&format!("/measure-array-long/{stem}.txt")), "{a:?}");
        got.insert((a[0].clone(), a[2].clone(), a[3].clone()));
    }
    assert_eq!(got, want);
    assert_eq!(runs.len(), 180, "a run is made twice");
}

#[test]
fn the_vco_bench_picks_its_band_against_the_range_rows_ends() {
    // the deck chooses the band that covers the range: its ends must be the row's
    let deck = std::fs::read_to_string(root().join("bench/vco_code/vco_code.spice")).unwrap();
    let get = |name: &str| -> f64 {
        let line = deck.lines().find(|l| l.starts_with(&format!("let {name} = "))).unwrap_or_else(|| panic!("{name}"));
        line.rsplit(' ').next().unwrap().parse::<f64>().unwrap() / 1e6
    };
    let row = spec().row("vco.range").unwrap().limit;
    let spec::spec::Limit::Covers(lo, hi) = row else { panic!("vco.range is a covers row") };
    assert!((get("flo_spec") - lo).abs() < 1e-9 && (get("fhi_spec") - hi).abs() < 1e-9, "{lo} {hi}");
}
