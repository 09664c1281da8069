//! speccheck's command line: the unmet list, --release, --report, and the one-line errors (exit 2).

mod common;
use common::*;

const BINDING: [&str; 6] = ["pll.lock_range", "pll.spe", "pll.pm", "pll.jitter", "pll.power", "pll.area"];
/// The VCO's and the pump's targets (issue 5's design point): their benches are not written yet.
const TARGETS: [&str; 7] =
    ["vco.kv_node", "vco.df_node", "vco.range", "pump.icp", "pump.icp_r", "pump.updn", "pump.leak"];
const HEADING: &str = spec::report::UNMET_HEADING;

fn unmet_list(stdout: &str) -> Vec<String> {
    let after = stdout.split(HEADING).nth(1).expect("no unmet list heading");
    after
        .lines()
        .filter(|l| l.starts_with("  ") && l.trim() != "(none)")
        .map(|l| l.split_whitespace().next().unwrap().to_string())
        .collect()
}

#[test]
fn unmet_list_names_the_six_binding_rows_and_the_targets_today() {
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", "tests/cases/gates/base"]);
    assert_eq!(r.code, 0, "{}{}", r.stdout, r.stderr);
    let want: Vec<&str> = BINDING.iter().chain(TARGETS.iter()).copied().collect();
    assert_eq!(unmet_list(&r.stdout), want);
    // stretch rows are printed, gate nothing, and stay out of the list
    for s in ["pll.spur", "pll.supply_step", "pll.lock_time"] {
        assert!(r.stdout.lines().any(|l| l.starts_with(s) && l.trim_end().ends_with("INFO")), "{s}");
    }
}

#[test]
fn with_no_measurement_the_rows_of_built_benches_fail_and_the_others_stay_unmet() {
    let empty = scratch("empty");
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", empty.to_str().unwrap()]);
    assert_eq!(r.code, 1, "{}{}", r.stdout, r.stderr);
    let list = unmet_list(&r.stdout);
    assert_eq!(list.len(), 17 + TARGETS.len(), "{list:?}");
    assert!(BINDING.iter().all(|b| list.contains(&b.to_string())));
    assert!(r.stdout.contains("design point: none (no measurement file)"), "{}", r.stdout);
    let status = |id: &str| {
        r.stdout
            .lines()
            .find(|l| l.starts_with(&format!("{id} ")))
            .unwrap()
            .split_whitespace()
            .last()
            .unwrap()
            .to_string()
    };
    assert_eq!(status("blk.iup"), "FAIL");
    assert_eq!(status("blk.lvs"), "FAIL");
    assert_eq!(status("pll.pm"), "UNMET");
    let line = r.stdout.lines().find(|l| l.starts_with("  blk.lvs ")).unwrap();
    assert!(line.contains("signoff: no signoff.txt") && line.contains("bench signoff exists"), "{line}");
}

/// The design-point lines of base/ (every measurement file carries them).
fn design_lines() -> String {
    let base = std::fs::read_to_string(gates().join("base/signoff.txt")).unwrap();
    base.lines().filter(|l| l.starts_with("design_")).map(|l| format!("{l}\n")).collect()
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
                "vdd_V 1.2\ntemp_C {t}\nmodels combined/sky130.lib.spice:{c}\n{}pll_lock_lo_MHz 50\npll_lock_hi_MHz 150\n\
                 pll_spe_pct 1\npll_pm_deg 60\npll_jitter_c2c_ps 10\npll_power_uW 100\n",
                design_lines()
            );
            std::fs::write(dir.join(format!("pll_{c}_{v}.txt")), text).unwrap();
            let head = format!("vdd_V 1.2\ntemp_C {t}\nmodels combined/sky130.lib.spice:{c}\n{}", design_lines());
            let vco = "vco_kv_node_min_MHz_per_V 8\nvco_kv_node_max_MHz_per_V 14\nvco_df_node_min_MHz 10\n\
                       vco_df_node_max_MHz 15\nvco_f_code0_MHz 50\nvco_f_codeN_MHz 150\n";
            std::fs::write(dir.join(format!("vco_{c}_{v}.txt")), format!("{head}{vco}")).unwrap();
            let pump = "pump_icp_min_uA 0.8\npump_icp_max_uA 1.2\npump_icp_r_min_V 1.1\npump_icp_r_max_V 1.5\n\
                        pump_updn_pct 3\npump_leak_pct 0.1\n";
            std::fs::write(dir.join(format!("pump_{c}_{v}.txt")), format!("{head}{pump}")).unwrap();
        }
    }
    let signoff = std::fs::read_to_string(gates().join("base/signoff.txt")).unwrap() + "pll_area_mm2 0.01\n";
    std::fs::write(dir.join("signoff.txt"), signoff).unwrap();
    let r = speccheck(&[
        "--spec",
        "spec/spec.toml",
        "--measure",
        "tests/cases/gates/base",
        "--measure",
        dir.to_str().unwrap(),
        "--release",
    ]);
    assert_eq!(r.code, 0, "{}{}", r.stdout, r.stderr);
    assert_eq!(unmet_list(&r.stdout), Vec::<String>::new());
    assert!(r.stdout.contains(&format!("{HEADING}\n  (none)")));
}

#[test]
fn a_fail_exits_1_and_stands_in_the_list() {
    let r = speccheck(&[
        "--spec",
        "spec/spec.toml",
        "--measure",
        "tests/cases/gates/base",
        "--measure",
        "tests/cases/gates/blk.iup-min-fail",
    ]);
    assert_eq!(r.code, 1);
    let line = r.stdout.lines().find(|l| l.starts_with("  blk.iup ")).expect("blk.iup in the unmet list");
    assert!(line.contains("3.99") && line.contains("ss/post cell 1 up"), "{line}");
}

#[test]
fn a_row_of_a_built_bench_measured_in_part_fails_and_names_what_is_missing() {
    let dir = scratch("partial");
    std::fs::copy(gates().join("base/cp_gain_tt_pre.txt"), dir.join("cp_gain_tt_pre.txt")).unwrap();
    std::fs::copy(gates().join("base/signoff.txt"), dir.join("signoff.txt")).unwrap();
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", dir.to_str().unwrap()]);
    assert_eq!(r.code, 1, "{}", r.stdout);
    let line = r.stdout.lines().find(|l| l.starts_with("  blk.iup ")).unwrap();
    assert!(line.contains("measured only in part (bench cp_gain exists"), "{line}");
    assert!(line.contains(": tt/post, ss/pre, ss/post, ff/pre, ff/post: no cp_gain_<corner>_<view>.txt"), "{line}");
    assert!(r.stdout.lines().any(|l| l.starts_with("blk.lvs ") && l.trim_end().ends_with("PASS")));
}

#[test]
fn a_row_of_a_bench_not_written_yet_measured_in_part_stays_unmet() {
    let dir = scratch("pll-partial");
    let text = format!("vdd_V 1.2\ntemp_C 27\nmodels combined/sky130.lib.spice:tt\n{}pll_pm_deg 60\n", design_lines());
    std::fs::write(dir.join("pll_tt_pre.txt"), text).unwrap();
    let r = speccheck(&[
        "--spec",
        "spec/spec.toml",
        "--measure",
        "tests/cases/gates/base",
        "--measure",
        dir.to_str().unwrap(),
    ]);
    assert_eq!(r.code, 0, "{}{}", r.stdout, r.stderr);
    let line = r.stdout.lines().find(|l| l.starts_with("  pll.pm ")).unwrap();
    assert!(line.contains("measured only in part (bench pll not written yet)"), "{line}");
    assert!(line.contains("tt/post, ss/pre, ss/post, ff/pre, ff/post: no pll_<corner>_<view>.txt"), "{line}");
}

#[test]
fn the_design_point_is_printed_and_a_mixed_set_refused() {
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", "tests/cases/gates/base"]);
    assert!(r.stdout.contains("design point: N=4, trim 0.5 um, cap 10 um, VDD 1.2 V, fault none"), "{}", r.stdout);
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", "tests/cases/gates/base", "--figures"]);
    assert_eq!(r.code, 0);
    assert!(r.stdout.starts_with("design point: N=4, trim 0.5 um, cap 10 um, VDD 1.2 V, fault none\n"), "{}", r.stdout);
    // one file of a 0.6 um array among the 0.5 um ones: refused, whatever is asked for
    for (name, key, from, to) in [
        ("trim", "cp_gain_ss_post.txt", "design_trim_um 0.5", "design_trim_um 0.6"),
        ("fault", "signoff.txt", "design_fault none", "design_fault tests/cases/faults/open_cap.fault"),
        ("vdd", "cp_gain_tt_pre.txt", "design_vdd_V 1.2", "design_vdd_V 1.1"),
    ] {
        let dir = scratch(&format!("mixed-{name}"));
        let text = std::fs::read_to_string(gates().join("base").join(key)).unwrap();
        assert!(text.contains(from));
        std::fs::write(dir.join(key), text.replace(from, to)).unwrap();
        for extra in [None, Some("--figures")] {
            let mut args = vec![
                "--spec",
                "spec/spec.toml",
                "--measure",
                "tests/cases/gates/base",
                "--measure",
                dir.to_str().unwrap(),
            ];
            args.extend(extra);
            let r = speccheck(&args);
            one_line_error(&r, key, to.split(' ').nth(1).unwrap());
            assert!(r.stderr.contains("different design points") && r.stderr.contains("base/"), "{}", r.stderr);
        }
    }
    // and a file that records no design point is refused too
    let dir = scratch("no-design");
    let text = std::fs::read_to_string(gates().join("base/signoff.txt")).unwrap();
    std::fs::write(
        dir.join("signoff.txt"),
        text.lines().filter(|l| !l.starts_with("design_n ")).map(|l| format!("{l}\n")).collect::<String>(),
    )
    .unwrap();
    let r = speccheck(&[
        "--spec",
        "spec/spec.toml",
        "--measure",
        "tests/cases/gates/base",
        "--measure",
        dir.to_str().unwrap(),
    ]);
    one_line_error(&r, "signoff.txt", "has no design_n");
}

#[test]
fn report_writes_the_table_as_markdown() {
    let out = scratch("report").join("spec.md");
    let r = speccheck(&[
        "--spec",
        "spec/spec.toml",
        "--measure",
        "tests/cases/gates/base",
        "--report",
        out.to_str().unwrap(),
    ]);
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
    let bad = text
        .lines()
        .map(|l| if l.starts_with("dc_iup_uA_2 ") { "dc_iup_uA_2 failed" } else { l })
        .collect::<Vec<_>>()
        .join("\n");
    std::fs::write(dir.join("cp_gain_tt_pre.txt"), bad).unwrap();
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", dir.to_str().unwrap()]);
    one_line_error(&r, "cp_gain_tt_pre.txt", "dc_iup_uA_2 = 'failed' is not a number");
}

#[test]
fn measurement_at_the_wrong_temperature() {
    let dir = scratch("temp");
    let text =
        std::fs::read_to_string(gates().join("base/cp_gain_ss_pre.txt")).unwrap().replace("temp_C 85", "temp_C 27");
    std::fs::write(dir.join("cp_gain_ss_pre.txt"), text).unwrap();
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", dir.to_str().unwrap()]);
    one_line_error(&r, "cp_gain_ss_pre.txt", "temp_C = 27");
}

#[test]
fn missing_measure_folder_and_bad_arguments() {
    one_line_error(&speccheck(&["--spec", "spec/spec.toml", "--measure", "no/such/dir"]), "no/such/dir", "cannot read");
    one_line_error(&speccheck(&["--spec", "spec/spec.toml"]), "speccheck", "--measure");
    one_line_error(
        &speccheck(&["--spec", "spec/spec.toml", "--measure", "x", "--frobnicate"]),
        "speccheck",
        "--frobnicate",
    );
}
