//! The OverLockCheck specification table (spec/spec.toml) and the checker that holds measurements against it.
//!
//! Flow: [`spec::Spec::load`] reads the table, [`measure::MeasureSet::load_dirs`] reads the `key value` files the
//! benches wrote, [`check::evaluate`] computes every row's figure ([`figures`]) and its worst case, and [`report`]
//! prints the table and the unmet list. Each bench is a plug-in ([`benches`]): its block, figures, table and gate
//! case base. [`run`] names a run (block, bench, PVT point, view, design point); [`cases`] writes the gate test
//! cases from the table; [`makevars`] writes the Makefile's conditions and bench list from it.

pub mod benches;
pub mod cases;
pub mod check;
pub mod figures;
pub mod makevars;
pub mod measure;
pub mod readme;
pub mod report;
pub mod run;
pub mod spec;
pub mod table;

use std::fmt;

/// One-line error naming the file, the value and the fix (the CLI prints it and exits 2).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Error(pub String);

impl Error {
    pub fn new(file: impl fmt::Display, what: impl fmt::Display, fix: impl fmt::Display) -> Error {
        // One line, whatever the parts hold: CI logs grep for it.
        let s = format!("{file}: {what}; fix: {fix}");
        Error(s.split_whitespace().collect::<Vec<_>>().join(" "))
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}
