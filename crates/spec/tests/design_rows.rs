//! The VCO and pump rows are the design point's windows (crates/loopmodel/src/design.rs, `ccploop design`): the
//! table's limits are those numbers, rounded inward by at most 1 %.

mod common;
use common::*;
use loopmodel::design::{self, POINT};
use spec::spec::{Limit, Spec};

fn window(spec: &Spec, id: &str) -> (f64, f64) {
    match spec.row(id).unwrap_or_else(|| panic!("no row {id}")).limit {
        Limit::Window(a, b) | Limit::Covers(a, b) => (a, b),
        Limit::Max(b) => (f64::NAN, b),
        l => panic!("{id}: {l:?}"),
    }
}

/// The row's window sits inside the design's, within 1 %.
fn inside(spec: &Spec, id: &str, lo: f64, hi: f64) {
    let (a, b) = window(spec, id);
    if !lo.is_nan() {
        assert!(a >= lo - 1e-9 && a <= lo * 1.01, "{id}: min {a}, design {lo}");
    }
    assert!(b <= hi + 1e-9 && b >= hi * 0.99, "{id}: max {b}, design {hi}");
}

#[test]
fn vco_and_pump_rows_are_the_design_windows() {
    let spec = Spec::load(&spec_path()).unwrap();
    let (k0, k1) = design::KV_WINDOW;
    inside(&spec, "vco.kv_node", POINT.kv_node * k0 / 1e6, POINT.kv_node * k1 / 1e6);
    inside(&spec, "vco.df_node", POINT.df_node() * k0 / 1e6, POINT.df_node() * k1 / 1e6);
    let (a, b) = window(&spec, "vco.range");
    // 10 % past the brief's ends, as the hand analysis set it (spec/first_limits.toml holds it there)
    assert_eq!((a, b), (64.0 * 0.9, 128.0 * 1.1));
    assert!(POINT.f_code0 / 1e6 <= a && POINT.f_code_n / 1e6 >= b);
    let (r0, r1) = design::r_window();
    let (i0, i1) = design::ICP_R_WINDOW;
    inside(&spec, "pump.icp", POINT.icp * i0 / r1 * 1e6, POINT.icp * i1 / r0 * 1e6);
    inside(&spec, "pump.icp_r", POINT.icp * POINT.r * i0, POINT.icp * POINT.r * i1);
    inside(&spec, "pump.updn", f64::NAN, POINT.updn_max * 100.0);
    inside(&spec, "pump.leak", f64::NAN, POINT.leak_max * 100.0);
    // the static phase error: the whole budget, and the UP/DN imbalance's share over the reset at 16 MHz, which the
    // pulse pairs' net charge is held to
    inside(&spec, "pump.spe", f64::NAN, POINT.spe_pct());
    inside(&spec, "pump.qbal", f64::NAN, POINT.updn_max * POINT.t_reset_max * design::FREF_HI * 100.0);
}

#[test]
fn the_filter_rows_are_the_windows_the_loop_was_designed_over() {
    let spec = Spec::load(&spec_path()).unwrap();
    // the loop model scales C1 and C2 together over the C1 plate's spread, and R over the sheet's and temperature's
    let (c0, c1) = design::c_window(POINT.c1_side_um);
    let (r0, r1) = design::r_window();
    inside(&spec, "pump.c1", POINT.c1() * c0 * 1e15, POINT.c1() * c1 * 1e15);
    inside(&spec, "pump.c2", POINT.c2() * c0 * 1e15, POINT.c2() * c1 * 1e15);
    inside(&spec, "pump.rz", POINT.r * r0, POINT.r * r1);
    // the windows `ccploop design` prints (C x0.884 .. x1.122, R x0.676 .. x1.359)
    assert!((c0 - 0.884).abs() < 5e-4 && (c1 - 1.122).abs() < 5e-4, "{c0} {c1}");
    assert!((r0 - 0.676).abs() < 5e-4 && (r1 - 1.359).abs() < 5e-4, "{r0} {r1}");
}

#[test]
fn the_pump_blocks_area_is_the_loop_models_budget_for_it() {
    let spec = Spec::load(&spec_path()).unwrap();
    // the filter, the pumps and their bias and trims, plus the wiring and wells share (ccploop design's core area)
    let budget = (POINT.filter_area() + POINT.n as f64 * design::AREA_PUMP_CELL + design::AREA_BIAS_TRIM)
        * (1.0 + design::AREA_OVERHEAD);
    assert!((budget - 13052.0).abs() < 1.0, "{budget}");
    inside(&spec, "pump.area", f64::NAN, budget);
}
