//! The Makefile's conditions and bench list, written from the table (`speccheck --make-vars`), so the conditions
//! live in one place: the Makefile includes what this writes and expands one bench-rule template over it.
//!
//! ```text
//! BENCHES = cp_gain                          benches that exist, with rows in the table
//! BLOCK_cp_gain = ccp_array                  the block each measures
//! POINTS_cp_gain = tt_27C_1.2V ...           the PVT points its rows name, in the table's order
//! VIEWS_cp_gain = pre post                   the views its rows name
//! SIGNOFF_BLOCKS = ccp_array                 blocks with sign-off rows
//! POINTS = ...  LONG_POINTS = ...            every named point; the VCO's long form's combinations
//! LONG_ARRAY_POINTS = ...                    the array's long form's combinations (make array-long)
//! MODELS = combined/sky130.lib.spice         under $PDK_ROOT/sky130A/libs.tech/
//! RC_<point> = nominal                       the extraction's RC corner paired with each point
//! ```
//!
//! A point's process, temperature and supply are its name (crate::run::Pvt): bench/run_bench.sh reads them back.

use crate::benches::BENCHES;
use crate::figures::Source;
use crate::run::{SIGNOFF, VIEWS};
use crate::spec::Spec;
use std::fmt::Write;

pub fn text(spec: &Spec) -> String {
    let mut out =
        String::from("# written by `speccheck --make-vars` from spec/spec.toml: edit the table, not this file\n");
    let c = &spec.conditions;
    let mut benches = Vec::new();
    for b in BENCHES.iter().filter(|b| b.built && b.name != SIGNOFF) {
        let rows: Vec<_> = spec.rows.iter().filter(|r| r.bench == b.name && r.figure.source == Source::Bench).collect();
        if rows.is_empty() {
            continue;
        }
        let points: Vec<String> = c.names().into_iter().filter(|p| rows.iter().any(|r| r.pvt.contains(p))).collect();
        let views: Vec<&str> =
            VIEWS.into_iter().filter(|v| rows.iter().any(|r| r.views.iter().any(|x| x == v))).collect();
        benches.push(b.name);
        let _ = writeln!(out, "BLOCK_{} = {}", b.name, b.block);
        let _ = writeln!(out, "POINTS_{} = {}", b.name, points.join(" "));
        let _ = writeln!(out, "VIEWS_{} = {}", b.name, views.join(" "));
    }
    let _ = writeln!(out, "BENCHES = {}", benches.join(" "));
    let mut blocks: Vec<&str> =
        spec.rows.iter().filter(|r| r.bench == SIGNOFF && r.figure.built()).map(|r| r.block.as_str()).collect();
    blocks.dedup();
    let _ = writeln!(out, "SIGNOFF_BLOCKS = {}", blocks.join(" "));
    let _ = writeln!(out, "POINTS = {}", c.names().join(" "));
    let long: Vec<String> = c.long.points().iter().map(|p| p.name()).collect();
    let _ = writeln!(out, "LONG_POINTS = {}", long.join(" "));
    let long_array: Vec<String> = c.long_array_points().iter().map(|p| p.name()).collect();
    let _ = writeln!(out, "LONG_ARRAY_POINTS = {}", long_array.join(" "));
    let _ = writeln!(out, "MODELS = {}", c.models);
    for p in &c.pvt {
        let _ = writeln!(out, "RC_{} = {}", p.name(), p.rc);
    }
    out
}

/// The variables of a file `text` wrote (`NAME = value` lines), for the tests that hold the Makefile to it.
pub fn parse(text: &str) -> Vec<(String, String)> {
    text.lines()
        .filter(|l| !l.starts_with('#'))
        .filter_map(|l| l.split_once(" = ").map(|(k, v)| (k.trim().to_string(), v.trim().to_string())))
        .collect()
}
