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
}
