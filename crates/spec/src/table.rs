//! The figures of every run, bench by bench: each bench prints its own table (crate::benches), runs in the
//! table's PVT order, pre before post.

use crate::benches::BENCHES;
use crate::measure::MeasureSet;
use crate::run::DesignPoint;
use crate::spec::Spec;
use std::fmt::Write;

/// `design` is the set's one design point (MeasureSet::design_point refuses a mixed set).
pub fn text(spec: &Spec, set: &MeasureSet, design: Option<&DesignPoint>) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        "{}",
        design.map_or_else(|| "design point: none (no measurement file)".to_string(), |d| d.line())
    );
    let order = spec.conditions.names();
    let long: Vec<String> = spec.conditions.long_points().iter().map(|p| p.name()).collect();
    let rank = |f: &&crate::measure::MeasureFile| {
        let p = f.run.pvt.as_ref().map(|p| p.name()).unwrap_or_default();
        let i = order.iter().chain(&long).position(|x| *x == p).unwrap_or(usize::MAX);
        (f.run.view.as_deref() != Some("pre"), i)
    };
    for b in BENCHES {
        let Some(table) = b.table else { continue };
        let mut runs: Vec<_> = set.benches().filter(|f| f.run.bench == b.name).collect();
        if runs.is_empty() {
            continue;
        }
        runs.sort_by_key(rank);
        let _ = writeln!(out, "\n{}", table(&runs));
    }
    out
}
