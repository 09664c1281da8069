//! speccheck's command line: the unmet list, --release, --report, and the one-line errors (exit 2).

mod common;
use common::*;

const BINDING: [&str; 6] = ["pll.lock_range", "pll.spe", "pll.pm", "pll.jitter", "pll.power", "pll.area"];
const HEADING: &str = "UNMET LIST (binding rows not yet met or not measured):";

fn unmet_list(stdout: &str) -> Vec<String> {
    let after = stdout.split(HEADING).nth(1).expect("no unmet list heading");
    after.lines().filter(|l| l.starts_with("  ") && l.trim() != "(none)").map(|l| l.split_whitespace().next().unwrap().to_string()).collect()
}

#[test]
fn unmet_list_names_all_six_binding_rows_today() {
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", "tests/cases/gates/base"]);
    assert_eq!(r.code, 0, "{}{}", r.stdout, r.stderr);
    assert_eq!(unmet_list(&r.stdout), BINDING);
    // stretch rows are printed, gate nothing, and stay out of the list
    for s in ["pll.spur", "pll.supply_step", "pll.lock_time"] {
        assert!(r.stdout.lines().any(|l| l.starts_with(s) && l.trim_end().ends_with("INFO")), "{s}");
    }
}

#[test]
fn with_no_measurement_every_gating_row_is_unmet_but_nothing_fails() {
    let empty = scratch("empty");
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", empty.to_str().unwrap()]);
    assert_eq!(r.code, 0, "{}{}", r.stdout, r.stderr);
    let list = unmet_list(&r.stdout);
    assert_eq!(list.len(), 17, "{list:?}");
    assert!(BINDING.iter().all(|b| list.contains(&b.to_string())));
}

#[test]
fn release_fails_while_the_unmet_list_holds_a_row() {
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", "tests/cases/gates/base", "--release"]);
    assert_eq!(r.code, 1, "{}", r.stdout);
    assert!(r.stdout.contains("no release"));
    // with every PLL row measured in range, the list empties and --release passes
    let dir = scratch("all-met");
    for (c, t) in [("tt", 27), ("ss", 85), ("ff", -40)] {
        for v in ["pre", "post"] {
            let text = format!(
                "vdd_V 1.2\ntemp_C {t}\nmodels combined/sky130.lib.spice:{c}\npll_lock_lo_MHz 50\npll_lock_hi_MHz 150\n\
                 pll_spe_pct 1\npll_pm_deg 60\npll_jitter_c2c_ps 10\npll_power_uW 100\n"
            );
            std::fs::write(dir.join(format!("pll_{c}_{v}.txt")), text).unwrap();
        }
    }
    let signoff = std::fs::read_to_string(gates().join("base/signoff.txt")).unwrap() + "pll_area_mm2 0.01\n";
    std::fs::write(dir.join("signoff.txt"), signoff).unwrap();
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", "tests/cases/gates/base", "--measure", dir.to_str().unwrap(), "--release"]);
    assert_eq!(r.code, 0, "{}{}", r.stdout, r.stderr);
    assert_eq!(unmet_list(&r.stdout), Vec::<String>::new());
    assert!(r.stdout.contains(&format!("{HEADING}\n  (none)")));
}

#[test]
fn a_fail_exits_1_and_stands_in_the_list() {
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", "tests/cases/gates/base", "--measure", "tests/cases/gates/blk.iup-min-fail"]);
    assert_eq!(r.code, 1);
    let line = r.stdout.lines().find(|l| l.starts_with("  blk.iup ")).expect("blk.iup in the unmet list");
    assert!(line.contains("3.99") && line.contains("ss/post cell 1 up"), "{line}");
}

#[test]
fn a_row_measured_at_some_corners_only_is_unmet() {
    let dir = scratch("partial");
    std::fs::copy(gates().join("base/cp_gain_tt_pre.txt"), dir.join("cp_gain_tt_pre.txt")).unwrap();
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", dir.to_str().unwrap()]);
    assert_eq!(r.code, 0);
    let line = r.stdout.lines().find(|l| l.starts_with("  blk.iup ")).unwrap();
    assert!(line.contains("measured only in part") && line.contains("ss/post"), "{line}");
}

#[test]
fn report_writes_the_table_as_markdown() {
    let out = scratch("report").join("spec.md");
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", "tests/cases/gates/base", "--report", out.to_str().unwrap()]);
    assert_eq!(r.code, 0);
    let md = std::fs::read_to_string(out).unwrap();
    assert!(md.contains("| id | class | our limit | brief | measured worst | where | status |"));
    assert!(md.contains("| blk.iup | block | 4 .. 16 uA |"));
    assert!(md.contains("combined/sky130.lib.spice"));
    assert!(md.contains(HEADING) && md.contains("- pll.pm [binding] not measured"));
}

/// Exit 2 and exactly one line, naming the file and the value, with a fix.
fn one_line_error(r: &Run, file: &str, value: &str) {
    assert_eq!(r.code, 2, "{}{}", r.stdout, r.stderr);
    assert_eq!(r.stderr.lines().count(), 1, "{}", r.stderr);
    assert!(r.stderr.contains(file) && r.stderr.contains(value) && r.stderr.contains("fix:"), "{}", r.stderr);
}

fn spec_variant(name: &str, edit: impl Fn(&str) -> String) -> String {
    let p = scratch(name).join("spec.toml");
    let text = std::fs::read_to_string(spec_path()).unwrap();
    let new = edit(&text);
    assert_ne!(new, text, "edit changed nothing");
    std::fs::write(&p, new).unwrap();
    p.to_str().unwrap().to_string()
}

#[test]
fn missing_spec_file() {
    let r = speccheck(&["--spec", "spec/no-such.toml", "--measure", "tests/cases/gates/base"]);
    one_line_error(&r, "spec/no-such.toml", "cannot read");
}

#[test]
fn broken_spec_file() {
    let p = spec_variant("broken", |t| t.replacen("[[row]]", "[[row]\n", 1));
    one_line_error(&speccheck(&["--spec", &p, "--measure", "tests/cases/gates/base"]), &p, "line");
}

#[test]
fn row_with_unknown_figure() {
    let p = spec_variant("unknown-figure", |t| t.replace("figure = \"dc_iup\"", "figure = \"dc_iupp\""));
    let r = speccheck(&["--spec", &p, "--measure", "tests/cases/gates/base"]);
    one_line_error(&r, &p, "unknown figure 'dc_iupp'");
    assert!(r.stderr.contains("row blk.iup"));
}

#[test]
fn row_with_neither_min_nor_max() {
    let p = spec_variant("no-limit", |t| t.replace("max = 30.0\n", ""));
    let r = speccheck(&["--spec", &p, "--measure", "tests/cases/gates/base"]);
    one_line_error(&r, &p, "neither min nor max");
    assert!(r.stderr.contains("row blk.updn"));
}

#[test]
fn measurement_that_is_not_a_number() {
    let dir = scratch("nan");
    let text = std::fs::read_to_string(gates().join("base/cp_gain_tt_pre.txt")).unwrap();
    let bad = text.lines().map(|l| if l.starts_with("dc_iup_uA_2 ") { "dc_iup_uA_2 failed" } else { l }).collect::<Vec<_>>().join("\n");
    std::fs::write(dir.join("cp_gain_tt_pre.txt"), bad).unwrap();
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", dir.to_str().unwrap()]);
    one_line_error(&r, "cp_gain_tt_pre.txt", "dc_iup_uA_2 = 'failed' is not a number");
}

#[test]
fn measurement_at_the_wrong_temperature() {
    let dir = scratch("temp");
    let text = std::fs::read_to_string(gates().join("base/cp_gain_ss_pre.txt")).unwrap().replace("temp_C 85", "temp_C 27");
    std::fs::write(dir.join("cp_gain_ss_pre.txt"), text).unwrap();
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", dir.to_str().unwrap()]);
    one_line_error(&r, "cp_gain_ss_pre.txt", "temp_C = 27");
}

#[test]
fn missing_measure_folder_and_bad_arguments() {
    one_line_error(&speccheck(&["--spec", "spec/spec.toml", "--measure", "no/such/dir"]), "no/such/dir", "cannot read");
    one_line_error(&speccheck(&["--spec", "spec/spec.toml"]), "speccheck", "--measure");
    one_line_error(&speccheck(&["--spec", "spec/spec.toml", "--measure", "x", "--frobnicate"]), "speccheck", "--frobnicate");
}
