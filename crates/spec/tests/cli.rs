//! speccheck's command line: the unmet list, --release, --report, and the one-line errors (exit 2).

mod common;
use common::*;
use spec::run::RunId;
use spec::spec::Spec;
use spec::{cases, measure};

const BINDING: [&str; 6] = ["pll.lock_range", "pll.spe", "pll.pm", "pll.jitter", "pll.power", "pll.area"];
/// The pump's rows (issue 15): its bench is built, so with no measurement they fail, and on the gate cases' base
/// (a passing file at every point and view) they pass and leave the unmet list.
const PUMP: [&str; 18] = [
    "pump.icp",
    "pump.icp_r",
    "pump.updn",
    "pump.leak",
    "pump.trim_lsb",
    "pump.trim_mono",
    "pump.flat",
    "pump.handoff",
    "pump.startup",
    "pump.spe",
    "pump.qbal",
    "pump.xqbal",
    "pump.xcheck",
    "pump.xtrim",
    "pump.xr",
    "pump.c1",
    "pump.c2",
    "pump.rz",
];
const HEADING: &str = spec::report::UNMET_HEADING;
const STRETCH: [&str; 3] = ["pll.spur", "pll.supply_step", "pll.lock_time"];
/// The pump block's sign-off rows (issue 15), its area among them: their bench (signoff) exists, so with no
/// measurement they fail.
const PUMP_SIGNOFF: [&str; 5] = ["pump.drc_magic", "pump.drc_klayout", "pump.lvs", "pump.area", "pump.area_x"];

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
    // the binding rows, the stretch rows until they are measured, then the brief's ledger (the pump's rows pass on
    // the base, and its ledger item `bench.pump` is left by the base's pump files)
    let spec = Spec::load(&spec_path()).unwrap();
    let ledger: Vec<&str> = spec.ledger.iter().map(|i| i.id.as_str()).collect();
    assert!(ledger.len() >= 20, "the ledger lists what the brief asks for: {ledger:?}");
    let want: Vec<&str> = BINDING
        .iter()
        .chain(STRETCH.iter())
        .copied()
        .chain(ledger.iter().copied().filter(|&i| i != "bench.pump"))
        .collect();
    assert_eq!(unmet_list(&r.stdout), want);
    assert!(PUMP.iter().all(|p| !want.contains(p)));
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
    // the PLL's 6 binding rows, the array's 11 and the VCO's 15 block rows, the digital block's (issue 7), and the
    // pump's targets and sign-off rows (issue 15)
    let pfd = Spec::load(&spec_path()).unwrap().rows.iter().filter(|r| r.block == "pfd").count();
    assert!(pfd >= 9, "the digital block's rows: {pfd}");
    let ledger = Spec::load(&spec_path()).unwrap().ledger.len();
    assert_eq!(list.len(), 6 + STRETCH.len() + 11 + 15 + pfd + PUMP.len() + PUMP_SIGNOFF.len() + ledger, "{list:?}");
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
    for row in PUMP_SIGNOFF.iter().chain(PUMP.iter()) {
        assert_eq!(status(row), "FAIL", "{row}");
    }
    assert_eq!(status("pll.pm"), "UNMET");
    let line = r.stdout.lines().find(|l| l.starts_with("  blk.lvs ")).unwrap();
    assert!(line.contains("ccp_array signoff: no ccp_array__signoff__<design>.txt"), "{line}");
    assert!(line.contains("bench signoff exists"), "{line}");
}

const SO: &str = "ccp_array__signoff__n8_t0.5_c10.txt";
// the PLL's rows and the pump's: the three every block is held at, and the pump's skewed corners (issue 15)
const POINTS: [&str; 5] = ["tt_27C_1.2V", "ss_85C_1.2V", "ff_-40C_1.2V", "sf_-40C_1.2V", "fs_85C_1.2V"];

fn run_name(block: &str, bench: &str, pvt: &str, view: &str) -> String {
    format!("{block}__{bench}__{pvt}__{view}__n8_t0.5_c10.txt")
}

fn cp(pvt: &str, view: &str) -> String {
    run_name("ccp_array", "cp_gain", pvt, view)
}

/// A file of a run, headed as the runner heads it, with `body` after (a passing file of its bench when `body`
/// is None).
fn write_run(dir: &std::path::Path, name: &str, body: Option<&str>) {
    let spec = Spec::load(&spec_path()).unwrap();
    let run = RunId::parse(name).unwrap();
    // the body goes before the end line, which counts it
    let text = measure::reseal(&(cases::passing_file(&spec, &run).text + body.unwrap_or("")));
    std::fs::write(dir.join(name), text).unwrap();
}

/// speccheck over the gate cases' base with `dir` laid over it, and `flags`.
fn over_base(dir: &str, flags: &[&str]) -> Run {
    let mut args = vec!["--spec", "spec/spec.toml", "--measure", "tests/cases/gates/base", "--measure", dir];
    args.extend_from_slice(flags);
    speccheck(&args)
}

/// A file of a bench the checker has no plug-in for yet (a ledger item's bench), as the runner
/// writes it.
fn ledger_file(name: &str, body: &str) -> String {
    spec::measure::with_run_keys(name, &format!("design_n 8\ndesign_trim_um 0.5\ndesign_cap_um 10\n{body}"))
}

#[test]
fn release_fails_while_the_unmet_list_holds_a_row() {
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", "tests/cases/gates/base", "--release"]);
    assert_eq!(r.code, 1, "{}", r.stdout);
    assert!(r.stdout.contains("no release"));
    // with every PLL, VCO and pump row measured in range, the list empties and --release passes
    let dir = scratch("all-met");
    for p in POINTS {
        for v in ["pre", "post"] {
            let pll = "pll_lock_lo_MHz 50\npll_lock_hi_MHz 150\npll_spe_pct 1\npll_pm_deg 60\npll_jitter_c2c_ps 10\n\
                       pll_power_uW 100\npll_spur_dBc -60\npll_supply_step_ps 20\npll_lock_time_us 2\n";
            write_run(&dir, &run_name("pll", "pll", p, v), Some(pll));
            // the pump's bench writes a passing file of its own (benches/pump.rs, `base`)
            write_run(&dir, &run_name("pump", "pump", p, v), None);
        }
    }
    // and every ledger item built: its bench writes its key (a sign-off item's, the PLL's sign-off file); a long-form
    // miss's point passes its row
    let spec = Spec::load(&spec_path()).unwrap();
    let mut signoff = String::from("pll_area_mm2 0.01\n");
    for it in spec.ledger.iter().filter(|it| it.bench.as_deref() == Some("signoff")) {
        let k = it.key.as_deref().unwrap();
        if k != "pll_area_mm2" {
            signoff += &format!("{k} 1\n");
        }
    }
    write_run(&dir, "pll__signoff__n8_t0.5_c10.txt", Some(&signoff));
    let mut bodies: std::collections::BTreeMap<String, String> = Default::default();
    for it in &spec.ledger {
        match (&it.bench, &it.key, &it.row, &it.pvt, &it.view) {
            (Some(b), Some(k), ..) if b != "signoff" => {
                *bodies.entry(run_name("pll", b, "tt_27C_1.2V", "pre")).or_default() += &format!("{k} 1\n");
            }
            (Some(_), Some(_), ..) => {} // the PLL's sign-off file above writes it
            (_, _, Some(r), Some(p), Some(v)) => {
                let row = spec.row(r).unwrap();
                write_run(&dir, &run_name(&row.block, row.figure.bench, p, v), None);
            }
            _ => unreachable!(),
        }
    }
    for (name, body) in bodies {
        std::fs::write(dir.join(&name), ledger_file(&name, &body)).unwrap();
    }
    let r = over_base(dir.to_str().unwrap(), &["--release"]);
    assert_eq!(r.code, 0, "{}{}", r.stdout, r.stderr);
    assert_eq!(unmet_list(&r.stdout), Vec::<String>::new());
    assert!(r.stdout.contains(&format!("{HEADING}\n  (none)")));
}

#[test]
fn a_fail_exits_1_and_stands_in_the_list() {
    let r = over_base("tests/cases/gates/blk.iup-min-fail", &[]);
    assert_eq!(r.code, 1);
    let line = r.stdout.lines().find(|l| l.starts_with("  blk.iup ")).expect("blk.iup in the unmet list");
    assert!(line.contains("3.99") && line.contains("ss_85C_1.2V/post cell 1 up"), "{line}");
}

#[test]
fn a_row_of_a_built_bench_measured_in_part_fails_and_names_what_is_missing() {
    let dir = scratch("partial");
    let tt = cp("tt_27C_1.2V", "pre");
    std::fs::copy(gates().join("base").join(&tt), dir.join(&tt)).unwrap();
    std::fs::copy(gates().join("base").join(SO), dir.join(SO)).unwrap();
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", dir.to_str().unwrap()]);
    assert_eq!(r.code, 1, "{}", r.stdout);
    let line = r.stdout.lines().find(|l| l.starts_with("  blk.iup ")).unwrap();
    assert!(line.contains("measured only in part (bench cp_gain exists"), "{line}");
    assert!(
        line.contains(
            ": tt_27C_1.2V/post, ss_85C_1.2V/pre, ss_85C_1.2V/post, ff_-40C_1.2V/pre, ff_-40C_1.2V/post, \
             sf_-40C_1.2V/pre, sf_-40C_1.2V/post, fs_85C_1.2V/pre, fs_85C_1.2V/post: \
             no ccp_array__cp_gain__<pvt>__<view>__n8_t0.5_c10.txt"
        ),
        "{line}"
    );
    assert!(r.stdout.lines().any(|l| l.starts_with("blk.lvs ") && l.trim_end().ends_with("PASS")));
}

#[test]
fn a_row_of_a_bench_not_written_yet_measured_in_part_stays_unmet() {
    let dir = scratch("pll-partial");
    write_run(&dir, &run_name("pll", "pll", "tt_27C_1.2V", "pre"), Some("pll_pm_deg 60\n"));
    let r = over_base(dir.to_str().unwrap(), &[]);
    assert_eq!(r.code, 0, "{}{}", r.stdout, r.stderr);
    let line = r.stdout.lines().find(|l| l.starts_with("  pll.pm ")).unwrap();
    assert!(line.contains("measured only in part (bench pll not written yet)"), "{line}");
    assert!(line.contains("ff_-40C_1.2V/post: no pll__pll__<pvt>__<view>__n8_t0.5_c10.txt"), "{line}");
}

#[test]
fn the_design_point_is_printed_and_a_mixed_set_refused() {
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", "tests/cases/gates/base"]);
    assert!(r.stdout.contains("design point: N=8, trim 0.5 um, cap 10 um"), "{}", r.stdout);
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", "tests/cases/gates/base", "--figures"]);
    assert_eq!(r.code, 0);
    assert!(r.stdout.starts_with("design point: N=8, trim 0.5 um, cap 10 um\n"), "{}", r.stdout);
    // one file of a 0.6 um array (or of 8 um capacitors) among the default ones: refused, whatever is asked for
    let ss = cp("ss_85C_1.2V", "post");
    for (name, key, from, to) in [
        ("trim", ss.as_str(), "design_trim_um 0.5", "design_trim_um 0.6"),
        ("cap", SO, "design_cap_um 10", "design_cap_um 8"),
    ] {
        let dir = scratch(&format!("mixed-{name}"));
        let text = std::fs::read_to_string(gates().join("base").join(key)).unwrap();
        assert!(text.contains(from));
        // the file's name carries its design point too
        let tag = if name == "trim" { "n8_t0.6_c10" } else { "n8_t0.5_c8" };
        let renamed = key.replace("n8_t0.5_c10", tag);
        std::fs::write(
            dir.join(&renamed),
            text.replace(from, to).replace("run_design n8_t0.5_c10", &format!("run_design {tag}")),
        )
        .unwrap();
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
            one_line_error(&r, &renamed, to.split(' ').nth(1).unwrap());
            assert!(r.stderr.contains("different design points") && r.stderr.contains("base/"), "{}", r.stderr);
        }
        // and a file whose name and content disagree is refused
        let dir = scratch(&format!("misnamed-{name}"));
        std::fs::write(dir.join(key), text.replace(from, to)).unwrap();
        one_line_error(
            &speccheck(&["--spec", "spec/spec.toml", "--measure", dir.to_str().unwrap()]),
            key,
            "its name says design point n8_t0.5_c10",
        );
    }
    // and a file that records no design point is refused too
    let dir = scratch("no-design");
    let text = std::fs::read_to_string(gates().join("base").join(SO)).unwrap();
    std::fs::write(
        dir.join(SO),
        measure::reseal(
            &text.lines().filter(|l| !l.starts_with("design_n ")).map(|l| format!("{l}\n")).collect::<String>(),
        ),
    )
    .unwrap();
    let r = over_base(dir.to_str().unwrap(), &[]);
    one_line_error(&r, SO, "has no design_n");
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
    let tt = cp("tt_27C_1.2V", "pre");
    let text = std::fs::read_to_string(gates().join("base").join(&tt)).unwrap();
    let bad = text
        .lines()
        .map(|l| if l.starts_with("dc_iup_uA_2 ") { "dc_iup_uA_2 failed" } else { l })
        .collect::<Vec<_>>()
        .join("\n");
    std::fs::write(dir.join(&tt), bad).unwrap();
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", dir.to_str().unwrap()]);
    one_line_error(&r, &tt, "dc_iup_uA_2 = 'failed' is not a number");
}

#[test]
fn measurement_at_the_wrong_point() {
    // a run whose content says another temperature, supply or model set than its PVT point's name
    let ss = cp("ss_85C_1.2V", "pre");
    let text = std::fs::read_to_string(gates().join("base").join(&ss)).unwrap();
    for (from, to, says) in [
        ("temp_C 85", "temp_C 27", "temp_C = 27, but its PVT point ss_85C_1.2V has temperature 85"),
        ("vdd_V 1.2", "vdd_V 1.1", "vdd_V = 1.1, but its PVT point ss_85C_1.2V has supply 1.2"),
        ("sky130.lib.spice:ss", "sky130.lib.spice:tt", "models = combined/sky130.lib.spice:tt"),
    ] {
        let dir = scratch(&format!("point-{to}"));
        std::fs::write(dir.join(&ss), text.replace(from, to)).unwrap();
        let r = speccheck(&["--spec", "spec/spec.toml", "--measure", dir.to_str().unwrap()]);
        one_line_error(&r, &ss, says);
    }
    // and a point the table does not name
    let dir = scratch("point-unnamed");
    let odd = ss.replace("ss_85C_1.2V", "ss_90C_1.2V");
    let body = text.replace("ss_85C_1.2V", "ss_90C_1.2V").replace("temp_C 85", "temp_C 90");
    std::fs::write(dir.join(&odd), body).unwrap();
    let r = speccheck(&["--spec", "spec/spec.toml", "--measure", dir.to_str().unwrap()]);
    one_line_error(&r, &odd, "PVT point ss_90C_1.2V is neither in [conditions] pvt nor in the long form");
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

/// A whole file garbled each way a file goes wrong: (what, how the error says it, text).
fn garbled(w: &str) -> Vec<(&'static str, String, String)> {
    let end = w.rfind("run_end ").expect("an end line");
    let n = w.lines().count() - 1;
    // the file cut one character into the last number of two or more characters (its last number, in a bench's)
    let (mut at, mut val) = (0, 0);
    for l in w[..end].lines() {
        let v = l.split_once(' ').map_or("", |x| x.1);
        if v.len() > 1 && v.as_bytes()[0].is_ascii_digit() {
            val = at + l.len() - v.len();
        }
        at += l.len() + 1;
    }
    assert!(val > 0, "no number of two characters in {w}");
    let dup = w[..end].lines().find(|l| l.starts_with("vdd_V ") || l.starts_with("drc_magic_errors ")).unwrap();
    let key = dup.split(' ').next().unwrap();
    vec![
        (
            "cut inside a number",
            format!("has no end line (run_end <count>) after its {} key lines", w[..val + 1].lines().count()),
            w[..val + 1].to_string(),
        ),
        ("no end line", "has no end line".into(), w[..end].to_string()),
        (
            "a count that disagrees",
            format!("run_end {} disagrees with the {n} key lines", n + 1),
            w.replace(&format!("run_end {n}"), &format!("run_end {}", n + 1)),
        ),
        ("a key written twice", format!("key {key} appears twice"), format!("{}{dup}\nrun_end {}\n", &w[..end], n + 1)),
        (
            "a value that is not a number",
            format!("{key} = '{}x' is not a number", &dup[key.len() + 1..]),
            w.replacen(dup, &format!("{dup}x"), 1),
        ),
        ("a line after the end", "follows the end line".into(), format!("{w}{dup}\n")),
    ]
}

#[test]
fn a_measurement_file_cut_short_or_garbled_is_refused() {
    // a bench file and a sign-off file, each alone in a folder over the base
    for name in [cp("tt_27C_1.2V", "post"), SO.to_string()] {
        let whole = std::fs::read_to_string(gates().join("base").join(&name)).unwrap();
        for (what, says, text) in garbled(&whole) {
            let dir = scratch(&format!("garbled-{}", what.replace(' ', "-")));
            std::fs::write(dir.join(&name), &text).unwrap();
            let r = over_base(dir.to_str().unwrap(), &[]);
            one_line_error(&r, &name, &says);
            assert!(r.stdout.is_empty(), "{what}: {}", r.stdout);
        }
        // the whole file passes
        let dir = scratch("garbled-none");
        std::fs::write(dir.join(&name), &whole).unwrap();
        let r = over_base(dir.to_str().unwrap(), &[]);
        assert_eq!(r.code, 0, "{}{}", r.stdout, r.stderr);
    }
}
