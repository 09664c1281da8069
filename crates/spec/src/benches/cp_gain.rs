//! cp_gain: the CCP array's charge-pump gain (thesis Figure 4.9 procedure, bench/cp_gain): each cell's UP and DN
//! current at mid-rail by a DC bench and by the transient's slope times the node capacitance, the node
//! capacitance by an AC probe, the order in which the nodes cross mid-rail, and the hand-off variation.

use super::{Bench, Edit, Term};
use crate::Error;
use crate::cases::{K, Kv, N_CELLS, clamp_to};
use crate::figures::{
    Kind, Sample, Source, Value, bench_figure, mismatch_pct, pair, per_cell, variation_pct, xcheck_cells, xcheck_pct,
};
use crate::measure::MeasureFile;
use crate::readme::{self, cells_span, num, worst};
use crate::run::RunId;
use crate::spec::Spec;
use std::fmt::Write;

macro_rules! fig {
    ($name:literal, $kind:expr, $raw:expr, $keys:expr, $compute:expr) => {
        bench_figure!("cp_gain", Source::Bench, $name, $kind, $raw, $keys, $compute)
    };
}

pub static BENCH: Bench = Bench {
    name: "cp_gain",
    block: "ccp_array",
    built: true,
    figures: &[
        fig!("dc_iup", Kind::Value, true, &["dc_iup_uA_<k>"], |f| per_cell(f, "dc_iup_uA_", "up")),
        fig!("dc_idn", Kind::Value, true, &["dc_idn_uA_<k>"], |f| per_cell(f, "dc_idn_uA_", "dn")),
        fig!("cnode", Kind::Value, true, &["cnode_fF_<k>"], |f| per_cell(f, "cnode_fF_", "node")),
        fig!("slope", Kind::Value, true, &["tr_slope_up_Vus_<k>", "tr_slope_dn_Vus_<k>"], slope),
        fig!("updn_mismatch", Kind::Value, false, &["dc_iup_uA_<k>", "dc_idn_uA_<k>"], updn_mismatch),
        fig!(
            "handoff_variation",
            Kind::Value,
            false,
            &["ieff_up_min_uA", "ieff_up_max_uA", "ieff_dn_min_uA", "ieff_dn_max_uA"],
            handoff_variation
        ),
        fig!(
            "xcheck",
            Kind::Value,
            false,
            &["tr_iup_uA_<k>", "tr_idn_uA_<k>", "dc_iup_uA_<k>", "dc_idn_uA_<k>"],
            xcheck
        ),
        fig!("order", Kind::Match, false, &["tr_tup_ns_<k>", "tr_tdn_ns_<k>"], order),
    ],
    table: Some(table),
    base: Some(base),
    plant,
    matches,
    terms,
    readme: &[
        ("C node (fF)", |f| cells_span(f, "cnode_fF_", 0)),
        ("UP, DC (uA)", |f| cells_span(f, "dc_iup_uA_", 2)),
        ("DN, DC (uA)", |f| cells_span(f, "dc_idn_uA_", 2)),
        ("UP/DN mismatch, worst (%)", |f| worst(updn_mismatch(f), 1)),
        ("hand-off variation UP, DN (%)", |f| match handoff_variation(f) {
            Ok(s) if s.len() == 2 => readme::pair(num(&s[0]), num(&s[1]), 1),
            _ => "-".into(),
        }),
        ("transient against DC, worst (%)", |f| worst(xcheck(f), 1)),
    ],
};

/// Logical node slope at the mid-rail crossing, both directions, in V/us.
fn slope(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let mut out = per_cell(f, "tr_slope_up_Vus_", "up")?;
    out.extend(per_cell(f, "tr_slope_dn_Vus_", "dn")?);
    Ok(out)
}

fn updn_mismatch(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let Some((up, dn)) = pair(f, "dc_iup_uA_", "dc_idn_uA_")? else { return Ok(vec![]) };
    Ok(up
        .iter()
        .zip(&dn)
        .enumerate()
        .map(|(k, (&a, &b))| Sample { value: Value::Num(mismatch_pct(a, b)), at: format!("{} cell {k}", f.place()) })
        .collect())
}

fn handoff_variation(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let mut out = Vec::new();
    for dir in ["up", "dn"] {
        let (kmin, kmax) = (format!("ieff_{dir}_min_uA"), format!("ieff_{dir}_max_uA"));
        match (f.get(&kmin), f.get(&kmax)) {
            // a minimum above the maximum is a broken run, not a variation (it would read as a negative one)
            (Some(lo), Some(hi)) if lo > hi => {
                return Err(Error::new(
                    f.path.display(),
                    format!("{kmin} = {lo} is above {kmax} = {hi}"),
                    "rerun the bench: the deck writes its min and max the wrong way round",
                ));
            }
            (Some(lo), Some(hi)) => {
                out.push(Sample { value: Value::Num(variation_pct(lo, hi)), at: format!("{} {dir}", f.place()) })
            }
            (None, None) => {}
            _ => {
                return Err(Error::new(
                    f.path.display(),
                    format!("has only one of {kmin}, {kmax}"),
                    "rerun the bench: it writes both",
                ));
            }
        }
    }
    Ok(out)
}

fn xcheck(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let mut out = Vec::new();
    for dir in ["up", "dn"] {
        out.extend(xcheck_cells(f, &format!("tr_i{dir}_uA_"), &format!("dc_i{dir}_uA_"), |k| {
            format!("cell {k} {dir}")
        })?);
    }
    Ok(out)
}

/// UP crossings strictly increase with k (ones fill left to right), DN crossings strictly decrease.
fn order(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let mut out = Vec::new();
    for (dir, key, rising) in [("up", "tr_tup_ns_", true), ("dn", "tr_tdn_ns_", false)] {
        let Some(t) = f.cells(key)? else { continue };
        let bad = (1..t.len()).find(|&k| if rising { t[k] <= t[k - 1] } else { t[k] >= t[k - 1] });
        let at = match bad {
            None => format!("{} {dir}", f.place()),
            Some(k) => format!("{} {dir}: t{} = {} ns, t{k} = {} ns", f.place(), k - 1, t[k - 1], t[k]),
        };
        out.push(Sample { value: Value::Ok(bad.is_none()), at });
    }
    Ok(out)
}

/// The figures table: currents in uA at mid-rail; tr = C_k x slope from the transient, dc = the DC bench.
fn table(files: &[&MeasureFile]) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        "cp_gain figures (currents in uA at mid-rail; tr = C_k x slope from the transient, dc = the independent DC bench)"
    );
    for f in files {
        let models = f.texts.get("models").cloned().unwrap_or_default();
        let _ = writeln!(out, "\n{} {} [{}]", f.run.block, f.place(), models);
        let _ = writeln!(out, "  cell   C_k fF   up tr    up dc   diff %   dn tr    dn dc   diff %   up/dn mismatch %");
        let n = (0..).take_while(|k| f.get(&format!("dc_iup_uA_{k}")).is_some()).count();
        for k in 0..n {
            let g = |p: &str| f.get(&format!("{p}{k}")).unwrap_or(f64::NAN);
            let (ut, ud, dt, dd) = (g("tr_iup_uA_"), g("dc_iup_uA_"), g("tr_idn_uA_"), g("dc_idn_uA_"));
            let _ = writeln!(
                out,
                "  {k:>4} {:>8.1} {ut:>8.2} {ud:>8.2} {:>8.1} {dt:>8.2} {dd:>8.2} {:>8.1} {:>12.1}",
                g("cnode_fF_"),
                xcheck_pct(ut, ud),
                xcheck_pct(dt, dd),
                mismatch_pct(ud, dd)
            );
        }
        for dir in ["up", "dn"] {
            // the order in which the nodes cross mid-rail: UP must walk 0..N-1, DN back from N-1 to 0
            let mut t: Vec<(f64, usize)> =
                (0..n).map(|k| (f.get(&format!("tr_t{dir}_ns_{k}")).unwrap_or(f64::NAN), k)).collect();
            t.sort_by(|a, b| a.0.total_cmp(&b.0));
            let order: Vec<String> = t.iter().map(|(_, k)| k.to_string()).collect();
            let _ = writeln!(out, "  {dir} hold: nodes cross mid-rail in the order {}", order.join(" "));
        }
        for dir in ["up", "dn"] {
            let g = |s: &str| f.get(&format!("ieff_{dir}_{s}_uA")).unwrap_or(f64::NAN);
            let _ = writeln!(
                out,
                "  effective {dir}: mean {:.2} uA, min {:.2}, max {:.2}, hand-off variation +-{:.1} %",
                g("mean"),
                g("min"),
                g("max"),
                variation_pct(g("min"), g("max"))
            );
        }
    }
    out
}

/// A run that passes every row with room to spare: slower at ss, faster at ff, a little slower after extraction.
fn base(_: &Spec, run: &RunId, kv: &mut Kv) {
    let process = run.pvt.as_ref().map_or("tt", |p| p.process.as_str());
    let scale = match process {
        "ss" => 0.8,
        "ff" => 1.2,
        _ => 1.0,
    } * if run.view.as_deref() == Some("post") { 0.98 } else { 1.0 };
    kv.set("cnode_fF", 206.0);
    for k in 0..N_CELLS {
        let (up, dn) = ((8.0 + 0.25 * k as f64) * scale, (7.7 + 0.25 * k as f64) * scale);
        kv.set(&format!("dc_iup_uA_{k}"), up);
        kv.set(&format!("dc_idn_uA_{k}"), dn);
        kv.set(&format!("tr_iup_uA_{k}"), up * 1.02);
        kv.set(&format!("tr_idn_uA_{k}"), dn * 0.98);
        kv.set(&format!("tr_tup_ns_{k}"), (20.0 + 15.0 * k as f64) / scale);
        kv.set(&format!("tr_tdn_ns_{k}"), (20.0 + 15.0 * (N_CELLS - 1 - k) as f64) / scale);
        // node capacitance and the slopes it gives (uA / fF x 1000 = V/us)
        let c = 210.0;
        kv.set(&format!("cnode_fF_{k}"), c);
        kv.set(&format!("tr_slope_up_Vus_{k}"), up * 1.02 / c * 1000.0);
        kv.set(&format!("tr_slope_dn_Vus_{k}"), dn * 0.98 / c * 1000.0);
    }
    for (dir, mean) in [("up", 12.4), ("dn", 11.9)] {
        kv.set(&format!("ieff_{dir}_mean_uA"), mean * scale);
        kv.set(&format!("ieff_{dir}_min_uA"), (mean - 1.0) * scale);
        kv.set(&format!("ieff_{dir}_max_uA"), (mean + 1.0) * scale);
    }
}

/// A DC current planted into cell K, its partner direction kept inside its own rows.
fn plant_cell(spec: &Spec, figure: &str, kv: &mut Kv, v: f64) {
    let (own, other, other_fig) = match figure {
        "dc_iup" => ("up", "dn", "dc_idn"),
        _ => ("dn", "up", "dc_iup"),
    };
    let partner = clamp_to(spec, other_fig, v);
    for (dir, x) in [(own, v), (other, partner)] {
        kv.set(&format!("dc_i{dir}_uA_{K}"), x);
        kv.set(&format!("tr_i{dir}_uA_{K}"), x);
    }
}

fn plant(spec: &Spec, figure: &str, kv: &mut Kv, v: f64) {
    match figure {
        "dc_iup" | "dc_idn" => plant_cell(spec, figure, kv, v),
        "updn_mismatch" => {
            // |a-b|/((a+b)/2) = m  =>  a = b (2+m)/(2-m)
            let (m, b) = (v / 100.0, kv.get(&format!("dc_idn_uA_{K}")));
            let a = b * (2.0 + m) / (2.0 - m);
            kv.set(&format!("dc_iup_uA_{K}"), a);
            kv.set(&format!("tr_iup_uA_{K}"), a);
        }
        "handoff_variation" => {
            // (max-min)/(max+min) = h about the same middle
            let (h, mid) = (v / 100.0, (kv.get("ieff_up_min_uA") + kv.get("ieff_up_max_uA")) / 2.0);
            kv.set("ieff_up_min_uA", mid * (1.0 - h));
            kv.set("ieff_up_max_uA", mid * (1.0 + h));
        }
        "xcheck" => {
            let dc = kv.get(&format!("dc_iup_uA_{K}"));
            kv.set(&format!("tr_iup_uA_{K}"), dc * (1.0 + v / 100.0));
        }
        "cnode" => kv.set(&format!("cnode_fF_{K}"), v),
        "slope" => kv.set(&format!("tr_slope_up_Vus_{K}"), v),
        key => kv.set(key, v),
    }
}

fn swap(kv: &mut Kv, key: &str) {
    let (a, b) = (kv.get(&format!("{key}1")), kv.get(&format!("{key}2")));
    kv.set(&format!("{key}1"), b);
    kv.set(&format!("{key}2"), a);
}

fn equal(kv: &mut Kv, key: &str) {
    kv.set(&format!("{key}2"), kv.get(&format!("{key}1")));
}

fn matches(figure: &str) -> Vec<Edit> {
    match figure {
        "order" => vec![
            ("up", true, &[], |kv| swap(kv, "tr_tup_ns_")),
            ("dn", true, &[], |kv| swap(kv, "tr_tdn_ns_")),
            ("up-equal", true, &[], |kv| equal(kv, "tr_tup_ns_")),
            ("dn-equal", true, &[], |kv| equal(kv, "tr_tdn_ns_")),
            // just inside: cells 1 and 2 cross 10 ps apart, in the right order
            ("close", false, &[], |kv| {
                kv.set("tr_tup_ns_2", kv.get("tr_tup_ns_1") + 0.01);
                kv.set("tr_tdn_ns_2", kv.get("tr_tdn_ns_1") - 0.01);
            }),
        ],
        _ => vec![],
    }
}

/// The DN side of each figure that reads both directions (`plant` puts a value into the UP side), and the
/// mismatch with DN the stronger (`plant` makes UP the stronger).
fn terms(figure: &str) -> Vec<Term> {
    match figure {
        "slope" => vec![("dn", |_, kv, v| kv.set(&format!("tr_slope_dn_Vus_{K}"), v))],
        "xcheck" => vec![("dn", |_, kv, v| {
            let dc = kv.get(&format!("dc_idn_uA_{K}"));
            kv.set(&format!("tr_idn_uA_{K}"), dc * (1.0 + v / 100.0));
        })],
        "handoff_variation" => vec![("dn", |_, kv, v| {
            let (h, mid) = (v / 100.0, (kv.get("ieff_dn_min_uA") + kv.get("ieff_dn_max_uA")) / 2.0);
            kv.set("ieff_dn_min_uA", mid * (1.0 - h));
            kv.set("ieff_dn_max_uA", mid * (1.0 + h));
        })],
        "updn_mismatch" => vec![("dn-stronger", |_, kv, v| {
            let (m, a) = (v / 100.0, kv.get(&format!("dc_iup_uA_{K}")));
            let b = a * (2.0 + m) / (2.0 - m);
            kv.set(&format!("dc_idn_uA_{K}"), b);
            kv.set(&format!("tr_idn_uA_{K}"), b);
        })],
        _ => vec![],
    }
}
