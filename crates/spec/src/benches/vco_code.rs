//! vco_code: the thermometer-tuned ring VCO against its control code (bench/vco_code). At each PVT point the deck
//! picks the band that covers the lock range and measures, in that band, the frequency at every code (by mean
//! period and, independently, by cycles counted in a window), each node's step, each node's local gain at
//! mid-rail from a slow ramp of the active node (and that ramp's integral, to hold against the step), power and
//! duty cycle at 100 MHz, the supply sensitivity and the start-up from the bench's kick.

use super::{Bench, Edit, Term};
use crate::Error;
use crate::cases::{K, Kv, N_CELLS, clamp_to};
use crate::figures::{
    Kind, Sample, Source, Value, bench_figure, key_figure, per_cell, range_figure, variation_pct, xcheck_cells,
    xcheck_pct,
};
use crate::measure::MeasureFile;
use crate::readme::{cells_span, fmt_or, span};
use crate::run::RunId;
use crate::spec::Spec;
use std::fmt::Write;

macro_rules! fig {
    ($name:literal, $kind:expr, $raw:expr, $keys:expr, $compute:expr) => {
        bench_figure!("vco_code", Source::Bench, $name, $kind, $raw, $keys, $compute)
    };
}

pub static BENCH: Bench = Bench {
    name: "vco_code",
    block: "vco",
    built: true,
    figures: &[
        range_figure!("vco_range", "vco_code", "vco_f_code0_MHz", "vco_f_codeN_MHz"),
        fig!("vco_kv_node", Kind::Value, true, &["vco_kv_MHz_per_V_<k>"], |f| per_cell(f, "vco_kv_MHz_per_V_", "kv")),
        fig!("vco_df_node", Kind::Value, true, &["vco_df_MHz_<k>"], |f| per_cell(f, "vco_df_MHz_", "step")),
        fig!("vco_step_spread", Kind::Value, false, &["vco_df_MHz_<k>"], step_spread),
        fig!("vco_monotonic", Kind::Match, false, &["vco_f_MHz_<k>", "vco_f_codeN_MHz"], monotonic),
        fig!("vco_kv_sense", Kind::Match, false, &["vco_kv_MHz_per_V_<k>"], kv_sense),
        fig!("vco_kv_xcheck", Kind::Value, false, &["vco_kvint_MHz_<k>", "vco_df_MHz_<k>"], |f| {
            xcheck(f, "vco_kvint_MHz_", "vco_df_MHz_", "ramp integral against step")
        }),
        fig!("vco_f_xcheck", Kind::Value, false, &["vco_fcnt_MHz_<k>", "vco_f_MHz_<k>"], |f| {
            xcheck(f, "vco_fcnt_MHz_", "vco_f_MHz_", "count against period")
        }),
        key_figure!("vco_power_uW", "vco_code"),
        key_figure!("vco_power_f_MHz", "vco_code"),
        key_figure!("vco_duty_pct", "vco_code"),
        key_figure!("vco_start_cycles", "vco_code"),
    ],
    table: Some(table),
    base: Some(base),
    plant,
    matches,
    terms,
    readme: &[
        ("band", |f| fmt_or(f.get("vco_band"), 0)),
        ("code span (MHz)", |f| span(f.get("vco_f_code0_MHz"), f.get("vco_f_codeN_MHz"), 1)),
        ("node step (MHz)", |f| cells_span(f, "vco_df_MHz_", 1)),
        ("local gain (MHz/V)", |f| cells_span(f, "vco_kv_MHz_per_V_", 1)),
        ("power (uW) at (MHz)", |f| match (f.get("vco_power_uW"), f.get("vco_power_f_MHz")) {
            (Some(p), Some(x)) => format!("{p:.1} at {x:.1}"),
            _ => "-".into(),
        }),
        ("duty (%)", |f| fmt_or(f.get("vco_duty_pct"), 1)),
        ("dF/dVDD (MHz/V)", |f| fmt_or(f.get("vco_dfdvdd_MHz_per_V"), 0)),
    ],
};

/// (largest step - smallest) / (largest + smallest), in %: how unequal the nodes' shares are.
fn step_spread(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let Some(df) = f.cells("vco_df_MHz_")? else { return Ok(vec![]) };
    let (lo, hi) = df.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), &x| (a.min(x), b.max(x)));
    Ok(vec![Sample { value: Value::Num(variation_pct(lo, hi)), at: f.place() }])
}

/// The staircase rises at every code: f(code k+1) > f(code k), up to code N.
fn monotonic(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let (Some(mut fk), Some(top)) = (f.cells("vco_f_MHz_")?, f.get("vco_f_codeN_MHz")) else { return Ok(vec![]) };
    fk.push(top);
    let bad = (1..fk.len()).find(|&k| fk[k] <= fk[k - 1]);
    let at = match bad {
        None => f.place(),
        Some(k) => format!("{}: code {} {} MHz, code {k} {} MHz", f.place(), k - 1, fk[k - 1], fk[k]),
    };
    Ok(vec![Sample { value: Value::Ok(bad.is_none()), at }])
}

/// Every node speeds the VCO up when its logical value rises (the deck reports Kv in the logical sense: a node
/// that slows it down, or an odd node wired as if it were even, reads negative).
fn kv_sense(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let Some(kv) = f.cells("vco_kv_MHz_per_V_")? else { return Ok(vec![]) };
    Ok(kv
        .iter()
        .enumerate()
        .map(|(k, &x)| Sample { value: Value::Ok(x > 0.0), at: format!("{} node {k} kv {x} MHz/V", f.place()) })
        .collect())
}

fn xcheck(f: &MeasureFile, a: &str, b: &str, what: &str) -> Result<Vec<Sample>, Error> {
    xcheck_cells(f, a, b, |k| format!("node {k} {what}"))
}

fn table(files: &[&MeasureFile]) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        "vco_code figures (MHz; f = mean period over a cycle count, cnt = cycles counted in a window; step = f(code k+1) - f(code k); \
         kv = local gain at mid-rail, logical sense; ramp = the slow ramp's frequency change over the node's swing)"
    );
    for f in files {
        let g = |k: &str| f.get(k).unwrap_or(f64::NAN);
        let models = f.texts.get("models").cloned().unwrap_or_default();
        let _ = writeln!(out, "\n{} {} [{}]: band {}", f.run.block, f.place(), models, g("vco_band"));
        // every band the run measured: its ends (short form) or its whole staircase (long form)
        let n = f.get("design_n").unwrap_or(0.0) as usize;
        for b in 0..16 {
            let codes: Vec<String> =
                (0..=n).filter_map(|c| f.get(&format!("vco_f_b{b}_c{c}_MHz")).map(|v| format!("{v:.1}"))).collect();
            if !codes.is_empty() {
                let what = if codes.len() == n + 1 { "codes 0..N" } else { "code 0, code N" };
                let _ = writeln!(out, "  band {b} ({what}): {}", codes.join(" "));
            }
        }
        let _ = writeln!(out, "  code  f MHz   cnt MHz   diff %   step MHz   kv MHz/V   ramp MHz   diff %");
        let n = (0..).take_while(|k| f.get(&format!("vco_f_MHz_{k}")).is_some()).count();
        for k in 0..n {
            let c = |p: &str| g(&format!("{p}{k}"));
            let _ = writeln!(
                out,
                "  {k:>4} {:>7.2} {:>9.2} {:>8.2} {:>10.2} {:>10.2} {:>10.2} {:>8.1}",
                c("vco_f_MHz_"),
                c("vco_fcnt_MHz_"),
                xcheck_pct(c("vco_fcnt_MHz_"), c("vco_f_MHz_")),
                c("vco_df_MHz_"),
                c("vco_kv_MHz_per_V_"),
                c("vco_kvint_MHz_"),
                xcheck_pct(c("vco_kvint_MHz_"), c("vco_df_MHz_"))
            );
        }
        let _ = writeln!(out, "  {n:>4} {:>7.2}", g("vco_f_codeN_MHz"));
        let _ = writeln!(
            out,
            "  range {:.1}-{:.1} MHz; power {:.1} uW at {:.1} MHz, duty {:.1} %, dF/dVDD {:.1} MHz/V; {} cycles in the start window",
            g("vco_f_code0_MHz"),
            g("vco_f_codeN_MHz"),
            g("vco_power_uW"),
            g("vco_power_f_MHz"),
            g("vco_duty_pct"),
            g("vco_dfdvdd_MHz_per_V"),
            g("vco_start_cycles")
        );
    }
    out
}

/// A run that passes every row with room to spare: the band the corner needs puts code 0 at 56 MHz and code N at
/// 140 MHz whatever the corner, 10.5 MHz a node (code 1 and code N-1 stay inside the range's ends, so a case that
/// moves an end trips the range row alone).
fn base(_: &Spec, run: &RunId, kv: &mut Kv) {
    let band = match run.pvt.as_ref().map_or("tt", |p| p.process.as_str()) {
        "ss" => 2.0,
        "ff" => 0.0,
        _ => 1.0,
    };
    kv.set("vco_band", band);
    let (f0, fnn) = (52.0, 146.0);
    let step = (fnn - f0) / N_CELLS as f64;
    kv.set("vco_f_code0_MHz", f0);
    kv.set("vco_f_codeN_MHz", fnn);
    for k in 0..N_CELLS {
        let f = f0 + step * k as f64;
        kv.set(&format!("vco_f_MHz_{k}"), f);
        kv.set(&format!("vco_fcnt_MHz_{k}"), f * 1.005);
        kv.set(&format!("vco_df_MHz_{k}"), step);
        kv.set(&format!("vco_kv_MHz_per_V_{k}"), 10.5);
        kv.set(&format!("vco_kvint_MHz_{k}"), step * 1.01);
    }
    kv.set("vco_power_uW", 25.0);
    kv.set("vco_power_f_MHz", 100.0);
    kv.set("vco_duty_pct", 50.0);
    kv.set("vco_dfdvdd_MHz_per_V", 40.0);
    kv.set("vco_start_cycles", 20.0);
}

fn plant(spec: &Spec, figure: &str, kv: &mut Kv, v: f64) {
    match figure {
        "vco_kv_node" => kv.set(&format!("vco_kv_MHz_per_V_{K}"), v),
        "vco_df_node" => {
            // every node alike, so the spread and the ramp's cross-check stay where they were
            for k in 0..N_CELLS {
                kv.set(&format!("vco_df_MHz_{k}"), v);
                kv.set(&format!("vco_kvint_MHz_{k}"), v);
            }
        }
        "vco_step_spread" => {
            // (max-min)/(max+min) = h about the middle of the step window (so both ends stay inside it), cells 0
            // and 1 at the two ends
            let mid = match spec.row("vco.df_node").map(|r| r.limit) {
                Some(crate::spec::Limit::Window(a, b)) => (a + b) / 2.0,
                _ => kv.get("vco_df_MHz_0"),
            };
            let h = v / 100.0;
            for (k, x) in [(0, mid * (1.0 - h)), (1, mid * (1.0 + h))] {
                kv.set(&format!("vco_df_MHz_{k}"), x);
                kv.set(&format!("vco_kvint_MHz_{k}"), x);
            }
        }
        "vco_kv_xcheck" => {
            let df = kv.get(&format!("vco_df_MHz_{K}"));
            kv.set(&format!("vco_kvint_MHz_{K}"), df * (1.0 + v / 100.0));
        }
        "vco_f_xcheck" => {
            let f = kv.get(&format!("vco_f_MHz_{K}"));
            kv.set(&format!("vco_fcnt_MHz_{K}"), f * (1.0 + v / 100.0));
        }
        key => kv.set(key, v),
    }
}

/// Code k moved to `f`, its count kept at the same ratio (so only the staircase's order changes).
fn code_at(kv: &mut Kv, k: usize, f: f64) {
    let ratio = kv.get(&format!("vco_fcnt_MHz_{k}")) / kv.get(&format!("vco_f_MHz_{k}"));
    kv.set(&format!("vco_f_MHz_{k}"), f);
    kv.set(&format!("vco_fcnt_MHz_{k}"), f * ratio);
}

fn matches(figure: &str) -> Vec<Edit> {
    match figure {
        "vco_monotonic" => vec![
            ("equal", true, &[], |kv| code_at(kv, 2, kv.get("vco_f_MHz_1"))),
            ("down", true, &[], |kv| code_at(kv, 2, kv.get("vco_f_MHz_1") - 1.0)),
            ("top", true, &[], |kv| code_at(kv, N_CELLS - 1, kv.get("vco_f_codeN_MHz"))),
            ("close", false, &[], |kv| code_at(kv, 2, kv.get("vco_f_MHz_1") + 0.01)),
        ],
        "vco_kv_sense" => vec![
            // a node whose gain reads negative fails the gain window too
            ("negative", true, &["vco_kv_node"], |kv| {
                kv.set(&format!("vco_kv_MHz_per_V_{K}"), -kv.get(&format!("vco_kv_MHz_per_V_{K}")))
            }),
            ("positive", false, &[], |_| {}),
            // just past and just inside its limit, 0: a flat node fails the sense, a hair above it passes the sense
            // (each far outside the gain window, which fails with it)
            ("zero", true, &["vco_kv_node"], |kv| kv.set(&format!("vco_kv_MHz_per_V_{K}"), 0.0)),
            ("just-negative", true, &["vco_kv_node"], |kv| kv.set(&format!("vco_kv_MHz_per_V_{K}"), -0.001)),
            ("just-positive", false, &["vco_kv_node"], |kv| kv.set(&format!("vco_kv_MHz_per_V_{K}"), 0.001)),
        ],
        _ => vec![],
    }
}

/// One node's step alone (`plant` moves every node alike): node K at the value, every other node at the nearest
/// value the row still takes, so the spread stays small and only the one node decides.
fn terms(figure: &str) -> Vec<Term> {
    match figure {
        "vco_df_node" => vec![("one-node", |spec, kv, v| {
            let inside = clamp_to(spec, "vco_df_node", v);
            for k in 0..N_CELLS {
                let x = if k == K { v } else { inside };
                kv.set(&format!("vco_df_MHz_{k}"), x);
                kv.set(&format!("vco_kvint_MHz_{k}"), x);
            }
        })],
        _ => vec![],
    }
}

#[cfg(test)]
mod tests {
    use crate::figures::{Value, find};
    use crate::measure::{MeasureFile, with_run_keys};
    use std::path::Path;

    const F: &str = "vco__vco_code__tt_27C_1.2V__pre__n4_t0.5_c10.txt";

    fn file(text: &str) -> MeasureFile {
        MeasureFile::parse(Path::new(F), &with_run_keys(F, text)).unwrap()
    }

    fn oks(name: &str, text: &str) -> Vec<bool> {
        find(name).unwrap().compute(&file(text)).unwrap().iter().map(|s| s.value == Value::Ok(true)).collect()
    }

    #[test]
    fn the_staircase_must_rise_at_every_code() {
        let up = "vco_f_MHz_0 50\nvco_f_MHz_1 62\nvco_f_codeN_MHz 75\n";
        assert_eq!(oks("vco_monotonic", up), [true]);
        assert_eq!(oks("vco_monotonic", &up.replace("62", "50")), [false]);
        assert_eq!(oks("vco_monotonic", &up.replace("75", "61")), [false]);
        let s = find("vco_monotonic").unwrap().compute(&file(&up.replace("62", "49"))).unwrap();
        assert!(s[0].at.ends_with("code 0 50 MHz, code 1 49 MHz"), "{}", s[0].at);
    }

    #[test]
    fn a_node_that_slows_the_vco_fails_its_sense() {
        assert_eq!(oks("vco_kv_sense", "vco_kv_MHz_per_V_0 10\nvco_kv_MHz_per_V_1 -9\n"), [true, false]);
        assert_eq!(oks("vco_kv_sense", "vco_kv_MHz_per_V_0 0\n"), [false]);
    }

    #[test]
    fn spread_and_cross_checks() {
        let f = file("vco_df_MHz_0 10\nvco_df_MHz_1 15\nvco_kvint_MHz_0 11\nvco_kvint_MHz_1 15\n");
        assert_eq!(find("vco_step_spread").unwrap().compute(&f).unwrap()[0].value, Value::Num(20.0));
        let x = find("vco_kv_xcheck").unwrap().compute(&f).unwrap();
        assert_eq!(x.iter().map(|s| s.value).collect::<Vec<_>>(), [Value::Num(10.0), Value::Num(0.0)]);
    }
}
