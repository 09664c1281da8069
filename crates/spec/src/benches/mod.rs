//! The benches, one file each, as plug-ins of the checker: each names its block, says whether it exists yet,
//! declares its figures, prints its figures table, and writes a passing measurement file for the gate cases.
//! A new bench is one file here and one line in `BENCHES`; its rows in spec/spec.toml name it, and the
//! Makefile runs it at every PVT point and view those rows name (`speccheck --make-vars`).

use crate::cases::Kv;
use crate::figures::FigureDef;
use crate::measure::MeasureFile;
use crate::run::{RunId, SIGNOFF};
use crate::spec::Spec;

pub mod cp_gain;
pub mod pfd_div;
pub mod pll;
pub mod pump;
pub mod signoff;
pub mod vco_code;

/// A gate case's edit of one file: (what it does, whether the row must fail, the figures of other rows it must
/// fail too, the edit).
pub type Edit = (&'static str, bool, &'static [&'static str], fn(&mut Kv));

/// A term of a figure that `plant` leaves alone (the DN side, another node, the other run, the other sign), and a
/// plant of a value into it alone: the gate cases plant each term by itself, each side of the limit, so that a
/// figure reading one term only fails a test.
pub type Term = (&'static str, fn(&Spec, &mut Kv, f64));

/// A column of the bench's table in README (`speccheck --readme`): its heading and its cell for one run ("-" where
/// the run has no value for it).
pub type Col = (&'static str, fn(&MeasureFile) -> String);

pub struct Bench {
    pub name: &'static str,
    /// The block it measures (`ccp_array`, `vco`); the sign-off measures every block.
    pub block: &'static str,
    /// Its deck exists and runs in the flow: its rows must then be measured in full. A bench not written yet
    /// leaves its rows in the unmet list.
    pub built: bool,
    pub figures: &'static [FigureDef],
    /// The figures table `speccheck --figures` prints from its files (in PVT and view order).
    pub table: Option<fn(&[&MeasureFile]) -> String>,
    /// A file that passes every row of the bench with room to spare, at the run point given (header written).
    pub base: Option<fn(&Spec, &RunId, &mut Kv)>,
    /// Put a value of one of its computed or per-cell figures into a file (the gate cases).
    pub plant: fn(&Spec, &str, &mut Kv, f64),
    /// The cases of its pass/fail figures: edits that must fail the row, and one that must not.
    pub matches: fn(&str) -> Vec<Edit>,
    /// The other terms of a figure, each planted alone (none: `no_terms`).
    pub terms: fn(&str) -> Vec<Term>,
    /// Its table in README, one row a run after the PVT point and view (none: empty).
    pub readme: &'static [Col],
}

/// Every bench, one line each.
pub static BENCHES: &[&Bench] = &[
    &cp_gain::BENCH,
    &vco_code::BENCH,
    // the digital block (issue 7): PFD, divide-by-8 and drivers at transistor level, with the array as their load
    &pfd_div::BENCH,
    &signoff::BENCH,
    &pll::BENCH,
    &pump::BENCH,
];

pub fn find(name: &str) -> Option<&'static Bench> {
    BENCHES.iter().copied().find(|b| b.name == name)
}

/// The blocks the benches measure (a sign-off row names one of them).
pub fn blocks() -> Vec<&'static str> {
    let mut v: Vec<&str> = BENCHES.iter().filter(|b| b.name != SIGNOFF).map(|b| b.block).collect();
    v.dedup();
    v
}

/// For benches whose figures are all one key each: a figure's value is that key.
pub fn plant_key(_: &Spec, figure: &str, kv: &mut Kv, v: f64) {
    kv.set(figure, v);
}

pub fn no_matches(_: &str) -> Vec<Edit> {
    vec![]
}

pub fn no_terms(_: &str) -> Vec<Term> {
    vec![]
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::figures;

    #[test]
    fn every_figure_is_its_benchs_and_unique() {
        for b in BENCHES {
            for f in b.figures {
                assert_eq!(f.bench, b.name, "{}", f.name);
            }
        }
        let mut names = figures::names();
        let n = names.len();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), n, "two figures share a name");
        assert_eq!(blocks(), ["ccp_array", "vco", "pfd", "pll", "pump"]);
    }
}
