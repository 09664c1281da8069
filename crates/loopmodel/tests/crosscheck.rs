//! The linear model against the time-domain simulator (issue item 4): a small reference step in the simulator,
//! read back through the second-order closed forms, must give the linear model's phase margin and bandwidth.
//! Agreement, as measured: within 1 degree and 5 % on loops that are second order (C1/C2 of 100 or more), within
//! 5 degrees and 5 % on the design point, whose C2 (C1/30) adds a pole the second-order reading leaves out. The
//! tolerances below (2 and 6 degrees, 10 %) sit well inside what a factor of 2 in Icp, Kv or C does (11 to 14
//! degrees of phase margin), and the last tests show those factors failing the same check.

use loopmodel::linear::Loop;
use loopmodel::net::Zero;
use loopmodel::stepresp::{Reading, small_step};
use loopmodel::timesim::{Sim, Vco};
use loopmodel::{design, thesis};

fn thesis_case(i: usize) -> (Sim, Loop) {
    let c = thesis::cases().remove(i);
    (c.sim, c.lin)
}

fn design_case(fref: f64) -> (Sim, Loop) {
    let mut s = design::lock_sim(&design::POINT, fref, 0.0);
    s.pump.var_pkpk = 0.0;
    (s, design::POINT.nominal(fref))
}

fn read(sim: &Sim) -> Reading {
    let settle = ((2e-6 * sim.fref) as usize).max(50);
    small_step(sim, 0.002, settle, (40e-6 * sim.fref) as usize).unwrap()
}

/// (phase margin difference in degrees, bandwidth ratio - 1)
fn gap(sim: &Sim, lin: &Loop) -> (f64, f64) {
    let (r, td) = (lin.report(), read(sim));
    eprintln!(
        "linear pm {:.2} deg bw {:.0} Hz | time domain pm {:.2} deg bw {:.0} Hz",
        r.pm_deg, r.bw3db_hz, td.pm_deg, td.bw3db_hz
    );
    (td.pm_deg - r.pm_deg, td.bw3db_hz / r.bw3db_hz - 1.0)
}

fn agrees(sim: &Sim, lin: &Loop, pm_tol: f64, bw_tol: f64) -> bool {
    within(gap(sim, lin), pm_tol, bw_tol)
}

/// The agreement gate: the phase margins within `pm_tol` degrees and the bandwidths within `bw_tol` either way.
fn within((dpm, dbw): (f64, f64), pm_tol: f64, bw_tol: f64) -> bool {
    dpm.abs() <= pm_tol && dbw.abs() <= bw_tol
}

#[test]
fn the_agreement_gate_just_past_and_just_inside_each_side_and_term() {
    for (pm_tol, bw_tol) in [(2.0, 0.10), (6.0, 0.10)] {
        for (dpm, dbw) in [(pm_tol, 0.0), (-pm_tol, 0.0), (0.0, bw_tol), (0.0, -bw_tol)] {
            assert!(within((dpm, dbw), pm_tol, bw_tol), "{dpm} {dbw} inside {pm_tol} {bw_tol}");
        }
        let e = 1e-9;
        for (dpm, dbw) in
            [(pm_tol + e, 0.0), (-pm_tol - e, 0.0), (0.0, bw_tol + e), (0.0, -bw_tol - e), (f64::NAN, 0.0)]
        {
            assert!(!within((dpm, dbw), pm_tol, bw_tol), "{dpm} {dbw} past {pm_tol} {bw_tol}");
        }
    }
}

#[test]
fn the_thesis_single_node_loop() {
    let (s, l) = thesis_case(0);
    let (dpm, dbw) = gap(&s, &l);
    assert!(dpm.abs() <= 2.0 && dbw.abs() <= 0.10, "N=1: pm off by {dpm:.2} deg, bw by {:.1} %", dbw * 100.0);
}

#[test]
fn the_ten_node_loop_with_r_scaled() {
    let (s, l) = thesis_case(1);
    assert!(agrees(&s, &l, 2.0, 0.10), "{:?}", gap(&s, &l));
}

#[test]
fn a_lightly_damped_loop() {
    // R halved: zeta 0.36, phase margin 39 deg
    let (mut s, mut l) = thesis_case(0);
    s.net.zero = Zero::SeriesR { r: thesis::R / 2.0 };
    l.net = s.net;
    assert!(l.report().pm_deg < 40.0);
    assert!(agrees(&s, &l, 2.0, 0.10), "{:?}", gap(&s, &l));
}

#[test]
fn the_design_point_at_both_references() {
    for fref in [design::FREF_LO, design::FREF_HI] {
        let (s, l) = design_case(fref);
        assert!(agrees(&s, &l, 6.0, 0.10), "fref {fref}: {:?}", gap(&s, &l));
    }
}

#[test]
fn a_factor_of_two_in_icp_kv_or_c_fails_the_check() {
    let (s, l) = thesis_case(0);
    let mut bad = Vec::new();
    for k in [2.0, 0.5] {
        let mut a = s.clone();
        a.pump.icp *= k;
        bad.push((format!("Icp x{k}"), a));
        let mut b = s.clone();
        let Vco::Linear { f0, kv_node } = b.vco else { unreachable!() };
        b.vco = Vco::Linear { f0, kv_node: kv_node * k };
        bad.push((format!("Kv x{k}"), b));
        let mut c = s.clone();
        c.net.c1 *= k;
        c.net.c2 *= k;
        bad.push((format!("C x{k}"), c));
    }
    for (what, sim) in bad {
        assert!(
            !agrees(&sim, &l, 2.0, 0.10),
            "{what} in the simulator still agrees with the linear model: {:?}",
            gap(&sim, &l)
        );
    }
}

#[test]
fn a_factor_of_two_on_the_design_point_fails_too() {
    let (s, l) = design_case(design::FREF_LO);
    for k in [2.0, 0.5] {
        let mut a = s.clone();
        a.pump.icp *= k;
        assert!(!agrees(&a, &l, 6.0, 0.10), "Icp x{k}: {:?}", gap(&a, &l));
    }
}
