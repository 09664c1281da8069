//! The cp_gain figures of every run, cell by cell: the transient's current (C_k x slope) beside the DC bench's,
//! the UP/DN mismatch, the node capacitance, and the hand-off variation of the effective current.

use crate::figures::{mismatch_pct, variation_pct, xcheck_pct};
use crate::measure::{DesignPoint, MeasureSet};
use std::fmt::Write;

/// `design` is the set's one design point (MeasureSet::design_point refuses a mixed set).
pub fn text(set: &MeasureSet, design: Option<&DesignPoint>) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        "{}",
        design.map_or_else(|| "design point: none (no measurement file)".to_string(), |d| d.line())
    );
    let mut runs: Vec<_> = set.benches().filter(|f| f.bench == "cp_gain").collect();
    // pre before post, then corner order tt ss ff
    let rank = |c: &Option<String>| match c.as_deref() {
        Some("tt") => 0,
        Some("ss") => 1,
        Some("ff") => 2,
        _ => 3,
    };
    runs.sort_by_key(|f| (f.view.as_deref() != Some("pre"), rank(&f.corner)));
    let _ = writeln!(
        out,
        "cp_gain figures (currents in uA at mid-rail; tr = C_k x slope from the transient, dc = the independent DC bench)"
    );
    for f in runs {
        let models = f.texts.get("models").cloned().unwrap_or_default();
        let _ = writeln!(out, "\n{} [{}]", f.place(), models);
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
