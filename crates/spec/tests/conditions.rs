//! spec.toml [conditions] against the conditions the kit runs at (the Makefile's VDD, CORNERS, TEMP_<corner>,
//! MODELS). Today against the fixture tests/cases/gates/conditions/Makefile; the lead points it at the root Makefile.

mod common;
use common::*;
use spec::makefile;
use spec::spec::Spec;

fn conditions() -> spec::spec::Conditions {
    Spec::load(&spec_path()).unwrap().conditions
}

#[test]
fn table_holds_the_kits_conditions() {
    let c = conditions();
    assert_eq!(c.vdd, 1.2);
    assert_eq!(c.corners, ["tt", "ss", "ff"]);
    assert_eq!((c.temperature["tt"], c.temperature["ss"], c.temperature["ff"]), (27.0, 85.0, -40.0));
    assert_eq!(c.models, "combined/sky130.lib.spice");
    assert!(c.rc.values().all(|rc| rc == "nominal"));
    assert_eq!(c.model_loads_per_corner, 1);
}

#[test]
fn makefile_runs_at_the_tables_conditions() {
    let vars = makefile::load(&gates().join("conditions/Makefile")).unwrap();
    assert_eq!(makefile::compare(&conditions(), &vars), Vec::<String>::new());
}

#[test]
fn a_makefile_that_disagrees_is_caught() {
    let vars = makefile::load(&gates().join("conditions/Makefile.disagrees")).unwrap();
    let diff = makefile::compare(&conditions(), &vars);
    assert_eq!(diff.len(), 3, "{diff:#?}");
    assert!(diff.iter().any(|d| d.contains("TEMP_ss = 27") && d.contains("85")));
    assert!(diff.iter().any(|d| d.contains("CORNERS = tt ss,")));
    assert!(diff.iter().any(|d| d.contains("MODELS") && d.contains("ngspice/sky130.lib.spice")));
    let mut less = vars.clone();
    less.remove("VDD");
    assert!(makefile::compare(&conditions(), &less).iter().any(|d| d.contains("lacks VDD")));
    less.insert("VDD".into(), "1.8".into());
    less.insert("RC_ff".into(), "cmax".into());
    let d = makefile::compare(&conditions(), &less);
    assert!(d.iter().any(|d| d.contains("VDD = 1.8")) && d.iter().any(|d| d.contains("RC_ff = cmax")), "{d:#?}");
}

#[test]
fn the_kits_own_makefile_runs_at_the_tables_conditions() {
    let vars = makefile::load(&root().join("Makefile")).unwrap();
    assert_eq!(makefile::compare(&conditions(), &vars), Vec::<String>::new());
    // and the bench runner takes its temperature from these variables, per corner
    let mk = std::fs::read_to_string(root().join("Makefile")).unwrap();
    assert!(mk.contains("bench/run_bench.sh cp_gain $* $(TEMP_$*)"));
}
