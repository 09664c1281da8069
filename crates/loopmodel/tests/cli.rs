//! ccploop as a user meets it: the series-R form against hand computation, the hand-off options, the design
//! point, the comparison's files, and bad input (one line naming the value and its range, exit 2, nothing
//! written).

use std::f64::consts::PI;
use std::path::{Path, PathBuf};
use std::process::Command;

fn ccploop(args: &[&str]) -> (i32, String, String) {
    let o = Command::new(env!("CARGO_BIN_EXE_ccploop")).args(args).output().unwrap();
    (
        o.status.code().unwrap_or(-1),
        String::from_utf8_lossy(&o.stdout).into(),
        String::from_utf8_lossy(&o.stderr).into(),
    )
}

fn kv(out: &str, key: &str) -> f64 {
    let line =
        out.lines().find(|l| l.split_whitespace().next() == Some(key)).unwrap_or_else(|| panic!("no {key} in\n{out}"));
    line.split_whitespace().nth(1).unwrap().parse().unwrap()
}

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn scratch(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join("ccploop").join(name);
    let _ = std::fs::remove_dir_all(&d);
    d
}

/// The thesis' single node (Figure 3.8) with the comparison's chosen Icp, Kv, M and fref.
const THESIS: [&str; 16] = [
    "--n",
    "1",
    "--kv-node",
    "100e6",
    "--icp",
    "5e-6",
    "--c-node",
    "42e-12",
    "--r-node",
    "10e3",
    "--c2-node",
    "400e-15",
    "--m",
    "1",
    "--fref",
    "50e6",
];

#[test]
fn series_r_form_against_hand_computation() {
    let (code, out, err) = ccploop(&THESIS);
    assert_eq!(code, 0, "{err}");
    let (icp, kv_, r, c1, c2, m): (f64, f64, f64, f64, f64, f64) = (5e-6, 100e6, 10e3, 42e-12, 400e-15, 1.0);
    let wn = (icp * kv_ / (m * (c1 + c2))).sqrt();
    let zeta = wn * r * c1 / 2.0;
    let close = |k: &str, want: f64, tol: f64| {
        let got = kv(&out, k);
        assert!((got / want - 1.0).abs() < tol, "{k}: {got} vs {want}");
    };
    close("fz_hz", 1.0 / (2.0 * PI * r * c1), 1e-5);
    close("fp2_hz", 1.0 / (2.0 * PI * r * c1 * c2 / (c1 + c2)), 1e-5);
    close("zeta", zeta, 1e-5);
    close("fn_hz", wn / (2.0 * PI), 1e-5);
    close("df_node_hz", kv_ * 1.2, 1e-9);
    // C2 is C1/105: the second-order closed forms hold to about a per cent
    let wc = wn * (2.0 * zeta * zeta + (4.0 * zeta.powi(4) + 1.0).sqrt()).sqrt();
    close("fc_hz", wc / (2.0 * PI), 0.02);
    let pm2 = (2.0 * zeta * wc / wn).atan().to_degrees() - (wc * r * c1 * c2 / (c1 + c2)).atan().to_degrees();
    assert!((kv(&out, "pm_deg") - pm2).abs() < 1.0, "{} vs {pm2}", kv(&out, "pm_deg"));
    let a = 1.0 + 2.0 * zeta * zeta;
    close("bw3db_hz", wn * (a + (a * a + 1.0).sqrt()).sqrt() / (2.0 * PI), 0.03);
    close("bw_over_fref", kv(&out, "bw3db_hz") / 50e6, 1e-6);
    // the sampling delay takes wc Tref / 2
    assert!((kv(&out, "pm_deg") - kv(&out, "pm_sampled_deg") - (wc / 50e6 / 2.0).to_degrees()).abs() < 0.1);
    assert_eq!(kv(&out, "fp1_hz"), 0.0);
}

#[test]
fn a_factor_of_two_moves_every_figure_it_should() {
    // the CLI's figures against the same parameters with one of Icp, Kv, C doubled: fn moves by sqrt 2, zeta too
    let base = ccploop(&THESIS).1;
    for (flag, val) in [("--icp", "10e-6"), ("--kv-node", "200e6")] {
        let mut a = THESIS.to_vec();
        let i = a.iter().position(|x| *x == flag).unwrap();
        a[i + 1] = val;
        let out = ccploop(&a).1;
        assert!((kv(&out, "fn_hz") / kv(&base, "fn_hz") - 2f64.sqrt()).abs() < 1e-4, "{flag}");
        assert!(kv(&out, "bw3db_hz") / kv(&base, "bw3db_hz") > 1.5, "{flag}");
        assert!(kv(&out, "pm_deg") - kv(&base, "pm_deg") > 8.0, "{flag}");
    }
    let mut a = THESIS.to_vec();
    a[7] = "84e-12";
    let out = ccploop(&a).1;
    assert!((kv(&base, "fz_hz") / kv(&out, "fz_hz") - 2.0).abs() < 1e-5);
}

#[test]
fn todays_array_has_no_zero_and_no_phase_margin() {
    let (code, out, err) = ccploop(&[
        "--n",
        "4",
        "--kv-node",
        "16.5e6",
        "--icp",
        "8e-6",
        "--c-node",
        "210e-15",
        "--m",
        "8",
        "--fref",
        "8e6",
        "--zero",
        "none",
    ]);
    assert_eq!(code, 0, "{err}");
    // two integrators: |L| = Icp Kv / (M C w^2) = 1 at w = sqrt(Icp Kv / (M C)), phase -180
    let wc = (8e-6f64 * 16.5e6 / (8.0 * 210e-15)).sqrt();
    assert!((kv(&out, "fc_hz") / (wc / (2.0 * PI)) - 1.0).abs() < 1e-5);
    assert_eq!(kv(&out, "pm_deg"), 0.0);
    assert!(out.contains("fz_hz inf"));
}

#[test]
fn pump_output_resistance_moves_the_pole_off_the_origin() {
    let mut a = THESIS.to_vec();
    a.extend(["--r-out", "1e9"]);
    let out = ccploop(&a).1;
    assert!((kv(&out, "fp1_hz") - 1.0 / (2.0 * PI * 1e9 * 42.4e-12)).abs() < 1.0);
}

#[test]
fn handoff_spread_and_the_other_zeros() {
    let mut a = THESIS.to_vec();
    a.extend(["--icp-var", "0.2"]);
    let out = ccploop(&a).1;
    // the thesis: +-10 % of Icp moves the bandwidth by about +-5 % (Allan thesis, section 4.4.1); this loop, more damped
    // than a sqrt law, moves it by between 5 and 10 %
    let sp = kv(&out, "bw_spread_pct");
    assert!(sp > 5.0 && sp < 10.0, "{sp}");
    assert!(kv(&out, "pm_lo_deg") < kv(&out, "pm_deg") && kv(&out, "pm_hi_deg") > kv(&out, "pm_deg"));
    // a proportional path of kp = Icp Kv R is the series R
    let mut p: Vec<&str> = THESIS.iter().copied().filter(|x| *x != "--r-node" && *x != "10e3").collect();
    p.extend(["--zero", "prop", "--kp-hz", "5e6"]);
    p.retain(|x| *x != "--c2-node" && *x != "400e-15");
    let prop = ccploop(&p);
    assert_eq!(prop.0, 0, "{}", prop.2);
    assert!((kv(&prop.1, "fz_hz") / (1.0 / (2.0 * PI * 10e3 * 42e-12)) - 1.0).abs() < 1e-5);
    // shared sections: R plus the switch
    let mut s = THESIS.to_vec();
    s.extend(["--zero", "shared", "--r-sw", "10e3"]);
    assert!((kv(&ccploop(&s).1, "fz_hz") * 2.0 / kv(&ccploop(&THESIS).1, "fz_hz") - 1.0).abs() < 1e-5);
}

#[test]
fn a_frequency_table_gives_the_node_steps_and_the_gain_window() {
    let t = root().join("tests/cases/loop/vco_code_example.tbl");
    let mut a = THESIS.to_vec();
    let ts = t.to_str().unwrap().to_string();
    a.extend(["--freq-table", &ts]);
    let (code, out, err) = ccploop(&a);
    assert_eq!(code, 0, "{err}");
    for (k, want) in [12.0e6, 15.0e6, 12.0e6, 15.0e6].iter().enumerate() {
        assert!((kv(&out, &format!("table_df_node_hz_{k}")) - want).abs() < 1.0, "node {k}");
    }
    // steepest interval: 5 MHz a quarter node = 20 MHz a node, over 1.2 V
    assert!((kv(&out, "table_kv_hi_hz_per_v") / (5e6 / 0.25 / 1.2) - 1.0).abs() < 1e-5);
    assert!((kv(&out, "table_kv_lo_hz_per_v") / (2e6 / 0.25 / 1.2) - 1.0).abs() < 1e-5);
    assert!(out.contains("table_kv_64_128 not-spanned"));
}

#[test]
fn bad_input_is_one_line_naming_the_value_and_range() {
    let with = |flag: &str, val: &str| {
        let mut a: Vec<String> = THESIS.iter().map(|s| s.to_string()).collect();
        let i = a.iter().position(|x| x == flag).unwrap();
        a[i + 1] = val.to_string();
        a
    };
    for (args, says) in [
        (with("--n", "0"), "--n 0 is out of range: N must be 1 to 64"),
        (with("--n", "65"), "--n 65 is out of range: N must be 1 to 64"),
        (with("--n", "ten"), "--n 'ten' is not a whole number: N must be 1 to 64"),
        (with("--m", "0.5"), "--m 0.5 is out of range: it must be 1 or more"),
        (with("--c-node", "0"), "--c-node 0 is out of range: it must be above 0 F"),
        (with("--c-node", "-1e-12"), "--c-node -1e-12 is out of range: it must be above 0 F"),
        (with("--icp", "0"), "--icp 0 is out of range: it must be above 0 A"),
        (with("--icp", "-5e-6"), "--icp -5e-6 is out of range: it must be above 0 A"),
        (with("--icp", "five"), "--icp 'five' is not a number: it must be above 0 A"),
        (with("--kv-node", "nan"), "--kv-node nan is out of range"),
        (with("--fref", "inf"), "--fref inf is out of range"),
        (vec!["--n".into(), "4".into()], "--kv-node is missing"),
        (vec!["--frobnicate".into(), "1".into()], "unknown argument '--frobnicate'"),
    ] {
        let a: Vec<&str> = args.iter().map(String::as_str).collect();
        let (code, out, err) = ccploop(&a);
        assert_eq!(code, 2, "{args:?}: {out}{err}");
        assert_eq!(err.lines().count(), 1, "{args:?}: {err}");
        assert!(err.contains(says), "{args:?}: {err}");
        assert!(out.is_empty());
    }
    let bad = scratch("bad-table.tbl");
    std::fs::create_dir_all(bad.parent().unwrap()).unwrap();
    std::fs::write(&bad, "n 2\nvdd_V 1.2\n0 50\n1 x\n2 70\n").unwrap();
    let mut a = THESIS.to_vec();
    let b = bad.to_str().unwrap().to_string();
    a.extend(["--freq-table", &b]);
    let (code, _, err) = ccploop(&a);
    assert_eq!(code, 2);
    assert!(err.contains("bad-table.tbl line 4") && err.contains("'x'"), "{err}");
}

#[test]
fn compare_with_bad_arguments_writes_nothing() {
    let d = scratch("cmp-bad");
    let ds = d.to_str().unwrap();
    for args in [vec!["compare"], vec!["compare", ds, ds]] {
        let (code, _, err) = ccploop(&args);
        assert_eq!(code, 2, "{err}");
        assert_eq!(err.lines().count(), 1);
    }
    assert!(!d.exists());
    assert_eq!(ccploop(&["design", "x"]).0, 2);
}

#[test]
fn compare_writes_the_table_and_plots_and_docs_hold_them() {
    let d = scratch("cmp");
    let (code, out, err) = ccploop(&["compare", d.to_str().unwrap()]);
    assert_eq!(code, 0, "{err}");
    for f in ["comparison.md", "acquisition.svg", "nodes.svg", "variation.svg", "bode.svg"] {
        assert!(out.contains(&format!("file {}", d.join(f).display())), "{f}");
        let got = std::fs::read(d.join(f)).unwrap();
        let committed = std::fs::read(root().join("docs/loop").join(f)).unwrap_or_default();
        assert!(got == committed, "docs/loop/{f} is stale: run `make loop-docs` and commit it");
    }
    // the equivalence the thesis claims, and the phase margin the unscaled resistor loses
    assert_eq!(kv(&out, "case0_pm_lo_deg"), kv(&out, "case1_pm_lo_deg"));
    assert_eq!(kv(&out, "case0_lock_us"), kv(&out, "case1_lock_us"));
    assert!(kv(&out, "case4_pm_lo_deg") < kv(&out, "case0_pm_lo_deg") - 40.0);
    assert!(out.contains("case4_lock_us none"));
}

#[test]
fn design_prints_the_design_point() {
    let (code, out, _) = ccploop(&["design"]);
    assert_eq!(code, 0);
    assert_eq!(kv(&out, "n"), 8.0);
    assert!(kv(&out, "before_trim_8mhz_bw_max_hz") <= 0.8e6);
    assert!(kv(&out, "before_trim_8mhz_pm_sampled_min_deg") >= 45.0);
    assert_eq!(out, loopmodel::design::report_kv(&loopmodel::design::POINT));
}

#[test]
fn readme_shows_the_design_point_and_the_comparison_as_the_tool_writes_them() {
    let readme = std::fs::read_to_string(root().join("README.md")).unwrap();
    let md = loopmodel::design::report_md(&loopmodel::design::POINT);
    assert!(
        readme.contains(&format!("<!-- ccploop design --md -->\n{md}<!-- end -->")),
        "README's design point is stale: paste `ccploop design --md`"
    );
    let cmp = std::fs::read_to_string(root().join("docs/loop/comparison.md")).unwrap();
    let table = cmp.split_once("\n\n").unwrap().1;
    assert!(
        readme.contains(&format!("<!-- ccploop compare: docs/loop/comparison.md -->\n{table}<!-- end -->")),
        "README's comparison table is stale"
    );
    assert!(readme.contains("![acquisition](docs/loop/acquisition.svg)"));
}

#[test]
fn the_measured_vco_gives_the_loop_it_predicts() {
    // the gate cases' base runs: a staircase of 11.75 MHz a node over 1.2 V (9.79 MHz/V) and 10.5 MHz/V at mid-rail
    let base = root().join("tests/cases/gates/base");
    let (code, out, err) = ccploop(&["vco", base.to_str().unwrap()]);
    assert_eq!(code, 0, "{err}");
    let rows: Vec<&str> = out.lines().filter(|l| !l.starts_with('#')).collect();
    assert_eq!(rows.len(), 6, "three PVT points, pre and post: {out}");
    // independently: the linear model at the same two gains, through the flags a designer would type, with the
    // pump bench's Icp, R, C1 and C2 where its base file ran at the point (the gate cases' base: every point and view)
    // the base files step 11.75 MHz a node over the 1.2 V swing: 9.79 MHz/V; their mid-rail gain is 10.5 MHz/V
    for r in &rows {
        let w: Vec<&str> = r.split_whitespace().collect();
        let icp: f64 = w[7].parse::<f64>().expect("the base has a pump file at every point") * 1e-6;
        let rz: f64 = w[8].parse::<f64>().unwrap() * 1e6;
        let c1: f64 = w[9].parse::<f64>().unwrap() * 1e-12;
        let c2: f64 = w[10].parse::<f64>().unwrap() * 1e-15;
        let (bw_lo, pm_lo) = loop_with(11.75e6 / 1.2, icp, rz, c1, c2, 8e6);
        let (bw_hi, pm_hi) = loop_with(10.5e6, icp, rz, c1, c2, 8e6);
        assert_eq!((w[1], w[2]), ("9.79-9.79", "10.50-10.50"), "{r}");
        let bw: Vec<f64> = w[3].split('-').map(|x| x.parse().unwrap()).collect();
        // within 2 % (the design point rounds C1 and C2 to its MiM sides)
        assert!((bw[0] / bw_lo - 1.0).abs() < 0.02 && (bw[1] / bw_hi - 1.0).abs() < 0.02, "{r}: {bw_lo} {bw_hi}");
        let pm: f64 = w[4].parse().unwrap();
        assert!((pm - pm_lo.min(pm_hi)).abs() < 1.0, "{r}: {pm} against {pm_lo} {pm_hi}");
    }
    // no vco file: one line, exit 2
    let (code, _, err) = ccploop(&["vco", root().join("docs").to_str().unwrap()]);
    assert_eq!(code, 2);
    assert!(err.contains("no vco__vco_code__*.txt file") && err.lines().count() == 1, "{err}");
}

/// The loop's figures at one node gain, through the flags a designer would type: (-3 dB bandwidth in kHz, phase
/// margin with the sampling delay), at the design point's Icp and R.
fn loop_at(gain: f64, fref: f64) -> (f64, f64) {
    loop_with(gain, 1e-6, 1.28e6, 1.785e-12, 59.5e-15, fref)
}

#[test]
fn ccploop_vco_takes_the_least_and_greatest_gain_and_the_worst_margin_in_either_order() {
    // one run with unequal mid-rail gains (5 and 20 MHz/V on two nodes), written in both orders
    let base = root().join("tests/cases/gates/base/vco__vco_code__tt_27C_1.2V__pre__n8_t0.5_c10.txt");
    let text = std::fs::read_to_string(&base).unwrap();
    for (first, last) in [(5.0, 20.0), (20.0, 5.0)] {
        let dir = root().join(format!("target/test-ccploop-vco-{first}"));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        let t = text
            .replace("vco_kv_MHz_per_V_0 10.5\n", &format!("vco_kv_MHz_per_V_0 {first}\n"))
            .replace("vco_kv_MHz_per_V_7 10.5\n", &format!("vco_kv_MHz_per_V_7 {last}\n"));
        assert_ne!(t, text, "the base file's mid-rail gains moved: update this test");
        std::fs::write(dir.join(base.file_name().unwrap()), t).unwrap();
        let (code, out, err) = ccploop(&["vco", dir.to_str().unwrap()]);
        assert_eq!(code, 0, "{err}");
        let row: Vec<&str> = out.lines().find(|l| !l.starts_with('#')).unwrap().split_whitespace().collect();
        // the mid-rail gains least first; the loop at the least (5) and the greatest (20) gain of all readings
        assert_eq!(row[2], "5.00-20.00", "order {first}, {last}: {out}");
        let ((bw_lo, pm_lo), (bw_hi, pm_hi)) = (loop_at(5e6, 8e6), loop_at(20e6, 8e6));
        assert!(bw_lo < bw_hi && (pm_lo - pm_hi).abs() > 1.0, "the two gains must give unequal loops");
        let bw: Vec<f64> = row[3].split('-').map(|x| x.parse().unwrap()).collect();
        assert!((bw[0] / bw_lo - 1.0).abs() < 0.02 && (bw[1] / bw_hi - 1.0).abs() < 0.02, "{out}: {bw_lo} {bw_hi}");
        // the worst margin of the two, never the best
        let pm: f64 = row[4].parse().unwrap();
        assert!((pm - pm_lo.min(pm_hi)).abs() < 0.1, "{out}: {pm} against {pm_lo} {pm_hi}");
    }
}

/// A whole measurement file garbled each way a file goes wrong: (what, how the error says it, text).
fn garbled(w: &str) -> Vec<(&'static str, String, String)> {
    let end = w.rfind("run_end ").expect("an end line");
    let n = w.lines().count() - 1;
    // the file cut one character into its last number of two or more characters
    let (mut at, mut val) = (0, 0);
    for l in w[..end].lines() {
        let v = l.split_once(' ').map_or("", |x| x.1);
        if v.len() > 1 && v.as_bytes()[0].is_ascii_digit() {
            val = at + l.len() - v.len();
        }
        at += l.len() + 1;
    }
    assert!(val > 0, "no number of two characters in {w}");
    let dup = w[..end].lines().find(|l| l.starts_with("vco_f_MHz_1 ")).unwrap();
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
        (
            "a key written twice",
            "key vco_f_MHz_1 appears twice".into(),
            format!("{}{dup}\nrun_end {}\n", &w[..end], n + 1),
        ),
        (
            "a value that is not a number",
            format!("vco_f_MHz_1 = '{}x' is not a number", &dup[12..]),
            w.replacen(dup, &format!("{dup}x"), 1),
        ),
        ("a line after the end", "follows the end line".into(), format!("{w}{dup}\n")),
    ]
}

#[test]
fn a_measurement_file_cut_short_or_garbled_is_refused() {
    let name = "vco__vco_code__tt_27C_1.2V__pre__n8_t0.5_c10.txt";
    let whole = std::fs::read_to_string(root().join("tests/cases/gates/base").join(name)).unwrap();
    let d = scratch("garbled");
    std::fs::create_dir_all(&d).unwrap();
    std::fs::write(d.join(name), &whole).unwrap();
    let (code, _, err) = ccploop(&["vco", d.to_str().unwrap()]);
    assert_eq!(code, 0, "the whole file: {err}");
    for (what, says, text) in garbled(&whole) {
        std::fs::write(d.join(name), &text).unwrap();
        let (code, out, err) = ccploop(&["vco", d.to_str().unwrap()]);
        assert_eq!(code, 2, "{what}: {out}{err}");
        assert_eq!(err.lines().count(), 1, "{what}: {err}");
        assert!(err.contains(name) && err.contains(&says) && err.contains("fix:"), "{what}: {err}");
        assert!(out.is_empty(), "{what}: {out}");
    }
}

/// One loop's (-3 dB bandwidth in kHz, sampled phase margin) at a gain, a pump current and a node network (series R,
/// C1, C2), through the flags: the independent reading `ccploop vco` is held to when the pump bench ran at the VCO's
/// point.
fn loop_with(gain: f64, icp: f64, r: f64, c1: f64, c2: f64, fref: f64) -> (f64, f64) {
    let [g, i, rr, cc1, cc2, f] = [gain, icp, r, c1, c2, fref].map(|x| format!("{x}"));
    let (c, o, e) = ccploop(&[
        "--n",
        "8",
        "--kv-node",
        &g,
        "--icp",
        &i,
        "--c-node",
        &cc1,
        "--r-node",
        &rr,
        "--c2-node",
        &cc2,
        "--m",
        "8",
        "--fref",
        &f,
    ]);
    assert_eq!(c, 0, "{e}");
    (kv(&o, "bw3db_hz") / 1e3, kv(&o, "pm_sampled_deg"))
}

/// A pump file at tt 27 C before layout with eight nodes: Icp (uA), and each node's R (ohm), C1 and C2 (fF), a value
/// a node, then its end line.
fn pump_file(icp: f64, r: [f64; 8], c1: [f64; 8], c2: [f64; 8]) -> String {
    let mut s =
        format!("run_block pump\nrun_bench pump\nrun_pvt tt_27C_1.2V\nrun_view pre\npump_n 8\npump_icp_uA {icp}\n");
    for k in 0..8 {
        s += &format!("pump_rz_ohm_{k} {}\npump_c1_fF_{k} {}\npump_c2_fF_{k} {}\n", r[k], c1[k], c2[k]);
    }
    format!("{s}run_end {}\n", 6 + 3 * 8)
}

#[test]
fn ccploop_vco_takes_the_pump_benchs_icp_r_and_capacitors_at_the_same_point() {
    let base = root().join("tests/cases/gates/base/vco__vco_code__tt_27C_1.2V__pre__n8_t0.5_c10.txt");
    let dir = root().join("target/test-ccploop-vco-pump");
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::copy(&base, dir.join(base.file_name().unwrap())).unwrap();
    let file = dir.join("pump__pump__tt_27C_1.2V__pre__n8_t0.5_c10.txt");
    // twice the design's current and half its R, the design's, twice its R, twice its C1, twice its C2: the bandwidth
    // follows Icp x R, the margin R C1 and C2. The loop takes the mean node network, so unequal nodes (half of them
    // 10 % low, half 10 % high) read as the mean
    let uneven = |x: f64| [0.9, 1.1, 0.9, 1.1, 0.9, 1.1, 0.9, 1.1].map(|f| f * x);
    for (icp, r, c1, c2) in [
        (2.0, 0.64e6, 1785.0, 59.5),
        (1.0, 1.28e6, 1785.0, 59.5),
        (1.0, 2.56e6, 1785.0, 59.5),
        (1.0, 1.28e6, 3570.0, 59.5),
        (1.0, 1.28e6, 1785.0, 119.0),
    ] {
        std::fs::write(&file, pump_file(icp, uneven(r), uneven(c1), uneven(c2))).unwrap();
        let (code, out, err) = ccploop(&["vco", dir.to_str().unwrap()]);
        assert_eq!(code, 0, "{err}");
        let row: Vec<&str> = out.lines().find(|l| !l.starts_with('#')).unwrap().split_whitespace().collect();
        let want = [format!("{icp:.3}"), format!("{:.4}", r / 1e6), format!("{:.4}", c1 / 1e3), format!("{c2:.2}")];
        assert_eq!(row[7..11], want, "{out}");
        let (bw_lo, pm_lo) = loop_with(11.75e6 / 1.2, icp * 1e-6, r, c1 * 1e-15, c2 * 1e-15, 8e6);
        let (bw_hi, pm_hi) = loop_with(10.5e6, icp * 1e-6, r, c1 * 1e-15, c2 * 1e-15, 8e6);
        let bw: Vec<f64> = row[3].split('-').map(|x| x.parse().unwrap()).collect();
        assert!((bw[0] / bw_lo - 1.0).abs() < 0.02 && (bw[1] / bw_hi - 1.0).abs() < 0.02, "{row:?}: {bw_lo} {bw_hi}");
        let pm: f64 = row[4].parse().unwrap();
        assert!((pm - pm_lo.min(pm_hi)).abs() < 1.0, "{row:?}: {pm} against {pm_lo} {pm_hi}");
    }
    // the capacitors matter: twice C1 moves the margin or the bandwidth past the check's tolerances above
    let (bw1, pm1) = loop_with(10.5e6, 1e-6, 1.28e6, 1.785e-12, 59.5e-15, 8e6);
    let (bw2, pm2) = loop_with(10.5e6, 1e-6, 1.28e6, 3.57e-12, 59.5e-15, 8e6);
    assert!((pm1 - pm2).abs() > 2.0 || (bw1 / bw2 - 1.0).abs() > 0.05, "{bw1} {pm1} against {bw2} {pm2}");
    // a pump file without a node's C1, without its R, or cut short: refused, naming it and the key
    let whole = pump_file(1.0, [1.28e6; 8], [1785.0; 8], [59.5; 8]);
    for (key, says) in [("pump_c1_fF_5 ", "no pump_c1_fF_5"), ("pump_rz_ohm_0 ", "no pump_rz_ohm_0")] {
        let cut: String = whole.lines().filter(|l| !l.starts_with(key)).map(|l| format!("{l}\n")).collect();
        std::fs::write(&file, cut.replace("run_end 30", "run_end 29")).unwrap();
        let (code, _, err) = ccploop(&["vco", dir.to_str().unwrap()]);
        assert_eq!(code, 2);
        assert!(err.contains(says) && err.contains("pump__pump__tt_27C"), "{err}");
    }
    std::fs::write(&file, whole.replace("run_end 30\n", "")).unwrap();
    let (code, _, err) = ccploop(&["vco", dir.to_str().unwrap()]);
    assert_eq!(code, 2);
    assert!(err.contains("no end line"), "{err}");
    // a capacitance of zero (an open node capacitor read as nothing) is refused, not taken
    std::fs::write(&file, whole.replace("pump_c1_fF_2 1785\n", "pump_c1_fF_2 0\n")).unwrap();
    let (code, _, err) = ccploop(&["vco", dir.to_str().unwrap()]);
    assert_eq!(code, 2);
    assert!(err.contains("pump_c1_fF_2 = 0"), "{err}");
    // no pump file at the point: the design's values, and the four columns say so
    std::fs::remove_file(&file).unwrap();
    let (code, out, _) = ccploop(&["vco", dir.to_str().unwrap()]);
    assert_eq!(code, 0);
    let row = out.lines().find(|l| !l.starts_with('#')).unwrap();
    assert!(row.split_whitespace().rev().take(4).all(|w| w == "design"), "{row}");
}
