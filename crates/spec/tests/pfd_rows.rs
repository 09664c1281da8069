//! The digital block's rows (issue 7) against the numbers they come from: the design point's PFD reset and static
//! phase error budget (crates/loopmodel/src/design.rs, `ccploop design`), the PLL's binding rows, the VCO's rows,
//! and the limits the bench's deck writes into its own measurement (bench/pfd_div/pfd_div.spice).

mod common;
use common::*;
use loopmodel::design::{self, POINT};
use spec::spec::{Limit, Spec};

fn spec() -> Spec {
    Spec::load(&spec_path()).unwrap()
}

fn limit(s: &Spec, id: &str) -> Limit {
    s.row(id).unwrap_or_else(|| panic!("no row {id}")).limit
}

fn max(s: &Spec, id: &str) -> f64 {
    match limit(s, id) {
        Limit::Max(b) | Limit::Window(_, b) => b,
        l => panic!("{id}: {l:?}"),
    }
}

/// A `let <name> = <value>` line of the deck, its value.
fn deck(name: &str) -> f64 {
    let text = std::fs::read_to_string(root().join("bench/pfd_div/pfd_div.spice")).unwrap();
    let line = text
        .lines()
        .find(|l| l.starts_with(&format!("let {name} = ")))
        .unwrap_or_else(|| panic!("bench/pfd_div/pfd_div.spice sets no {name}"));
    line.rsplit(' ').next().unwrap().parse().unwrap()
}

#[test]
fn the_reset_row_is_the_design_points_reset() {
    let s = spec();
    assert_eq!(limit(&s, "pfd.reset"), Limit::Window(0.5, POINT.t_reset_max * 1e9));
}

#[test]
fn width_and_offset_fill_what_the_design_point_leaves_of_the_static_phase_error() {
    let s = spec();
    // the drivers' width distortion and the PFD's offset move the lock point by themselves: with the design's
    // mismatch and leakage (1.32 % at 16 MHz) they must fill the binding 2 % row, no more (the skew, a delay common
    // to a line's two edges, moves nothing and is held to the reset pulse instead)
    let pct = |id: &str| max(&s, id) * 1e-12 * design::FREF_HI * 100.0;
    let budget = POINT.spe_pct();
    assert!((budget - 1.32).abs() < 1e-9, "{budget}");
    let total = pct("pfd.width") + pct("pfd.offset") + budget;
    assert!(total <= max(&s, "pll.spe") + 1e-9, "{total}");
    assert!(total >= 0.99 * max(&s, "pll.spe"), "the rows are tighter than their reasons say: {total}");
}

#[test]
fn the_slope_window_is_a_fraction_of_the_pumps_gain_window() {
    let Limit::Window(a, b) = limit(&spec(), "pfd.slope") else { panic!("pfd.slope is a window") };
    let (i0, i1) = design::ICP_R_WINDOW;
    assert!(a < 1.0 && b > 1.0);
    assert!(1.0 - a <= (1.0 - i0) / 2.0 && b - 1.0 <= (i1 - 1.0) / 2.0, "{a} .. {b}");
}

#[test]
fn the_divider_is_measured_against_the_lock_ranges_top_and_covers_the_vcos_span() {
    let s = spec();
    let Limit::Covers(_, top) = limit(&s, "pll.lock_range") else { panic!("pll.lock_range covers") };
    assert_eq!(deck("fspec") / 1e6, top, "the deck's margin is over the lock range's top");
    let Limit::Min(m) = limit(&s, "pfd.div_margin") else { panic!("pfd.div_margin is a min") };
    let Limit::Covers(_, vco_top) = limit(&s, "vco.range") else { panic!("vco.range covers") };
    let fmin = top * (1.0 + m / 100.0);
    assert!(fmin >= POINT.f_code_n / 1e6 && fmin >= 1.25 * vco_top, "{fmin} MHz");
    // the divider's rows hold its slowest point; the PFD's the three every block is held at
    let slowest = "ss_-40C_1.2V";
    for r in s.rows.iter().filter(|r| r.block == "pfd" && r.bench == "pfd_div") {
        let divider = r.id.starts_with("pfd.div_");
        assert_eq!(r.pvt.iter().any(|p| p == slowest), divider, "{}", r.id);
        assert_eq!(r.views, ["pre", "post"], "{}", r.id);
    }
}

#[test]
fn the_power_row_leaves_the_vco_its_share_of_the_plls() {
    let s = spec();
    // the pump and its bias under 30 uW, and 50 uW kept spare (spec/spec.toml, pfd.power's reason)
    let (pump_bias, spare) = (30.0, 50.0);
    assert!(max(&s, "pfd.power") + max(&s, "vco.power") + pump_bias + spare <= max(&s, "pll.power"));
}

#[test]
fn the_deck_resolves_the_dead_zone_row_and_the_cross_check_catches_a_factor_of_two() {
    let s = spec();
    // the finest lead tested is finer than the row's limit, so a dead zone at the limit shows
    assert!(deck("dmag[1]") * 1e12 < max(&s, "pfd.deadzone"));
    // a factor of 2 either way (50 %, 100 %) and a sign (200 %) are far outside the cross-check's limit
    assert!(max(&s, "pfd.xcheck") < 50.0 / 2.0);
}
