//! The PLL's benches (not written yet): lock range, static phase error, phase margin, jitter, power, and the
//! stretch rows; the area comes from its layout's sign-off.

use super::{Bench, no_matches, no_terms, plant_key};
use crate::figures::{Source, key_figure, range_figure};

pub static BENCH: Bench = Bench {
    name: "pll",
    block: "pll",
    built: false,
    figures: &[
        range_figure!("pll_lock_range", "pll", "pll_lock_lo_MHz", "pll_lock_hi_MHz"),
        key_figure!("pll_spe_pct", "pll"),
        key_figure!("pll_pm_deg", "pll"),
        key_figure!("pll_jitter_c2c_ps", "pll"),
        key_figure!("pll_power_uW", "pll"),
        key_figure!("pll_area_mm2", "pll", Source::Signoff),
        key_figure!("pll_spur_dBc", "pll"),
        key_figure!("pll_supply_step_ps", "pll"),
        key_figure!("pll_lock_time_us", "pll"),
    ],
    table: None,
    base: None,
    plant: plant_key,
    matches: no_matches,
    terms: no_terms,
    readme: &[],
};
