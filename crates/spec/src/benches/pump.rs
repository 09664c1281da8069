//! The pump's bench (issue 8, not written yet): the current at the nominal trim code, Icp R, UP/DN and leakage,
//! the targets of the hand analysis (crates/loopmodel/src/design.rs).

use super::{Bench, no_matches, no_terms, plant_key};
use crate::figures::{key_figure, pair_figure};

pub static BENCH: Bench = Bench {
    name: "pump",
    block: "pump",
    built: false,
    figures: &[
        pair_figure!("pump_icp", "pump", "pump_icp_min_uA", "pump_icp_max_uA"),
        pair_figure!("pump_icp_r", "pump", "pump_icp_r_min_V", "pump_icp_r_max_V"),
        key_figure!("pump_updn_pct", "pump"),
        key_figure!("pump_leak_pct", "pump"),
    ],
    table: None,
    base: None,
    plant: plant_key,
    matches: no_matches,
    terms: no_terms,
    readme: &[],
};
