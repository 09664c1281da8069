//! The design point meets the loop criteria at every end of the blocks' windows, before and after trim, at both
//! ends of the reference range; the worst case is the worst (min for PM, max for BW); the search reproduces the
//! chosen shape; and the design locks in the time domain.

use loopmodel::design::{self, DesignPoint, POINT, Shape};
use loopmodel::{linear::Loop, net::NodeNet, net::Zero, process};
use std::f64::consts::PI;

#[test]
fn before_trim_every_corner_meets_the_criteria() {
    for fref in [design::FREF_LO, design::FREF_HI] {
        let w = POINT.before_trim(fref);
        let miss = design::criteria_misses(&w);
        assert!(miss.is_empty(), "fref {fref}: {miss:?}");
    }
}

#[test]
fn after_trim_the_window_is_tighter_and_inside() {
    for fref in [design::FREF_LO, design::FREF_HI] {
        let (b, a) = (POINT.before_trim(fref), POINT.after_trim(fref));
        assert!(a.bw_max_hz < b.bw_max_hz && a.bw_min_hz > b.bw_min_hz);
        assert!(a.bw_max_hz / a.bw_min_hz < 2.5, "{a:?}");
        assert!(a.pm_min_deg > b.pm_min_deg);
    }
    let (lo, hi) = POINT.trim_codes();
    assert!(lo < design::TRIM_NOM && hi > design::TRIM_NOM && hi < 1 << design::TRIM_BITS, "{lo}..{hi}");
}

/// Brute force over the same corners with the full report: the worst case must be the lowest phase margin and
/// the highest bandwidth (a min taken for a max shows here).
#[test]
fn the_worst_case_is_the_worst() {
    let s = POINT.shape();
    let (g, r, c) = (design::gain_window(), design::r_window(), design::c_window(POINT.c1_side_um));
    let w = POINT.before_trim(design::FREF_LO);
    let mut pm = f64::MAX;
    let mut bw = 0f64;
    let mut bw_lo = f64::MAX;
    for gg in [g.0, g.1] {
        for rr in [r.0, r.1] {
            for cc in [c.0, c.1] {
                let c1 = POINT.c1() * cc;
                let l = Loop {
                    icp: POINT.icp * gg / rr,
                    kv_node: POINT.kv_node,
                    m: design::M,
                    fref: design::FREF_LO,
                    net: NodeNet { c1, c2: c1 / s.b, zero: Zero::SeriesR { r: POINT.r * rr }, r_out: f64::INFINITY },
                };
                let rep = l.report();
                pm = pm.min(rep.pm_deg);
                bw = bw.max(rep.bw3db_hz);
                bw_lo = bw_lo.min(rep.bw3db_hz);
            }
        }
    }
    assert!((w.pm_min_deg - pm).abs() < 0.05, "{} vs {pm}", w.pm_min_deg);
    assert!((w.bw_max_hz / bw - 1.0).abs() < 1e-3, "{} vs {bw}", w.bw_max_hz);
    assert!((w.bw_min_hz / bw_lo - 1.0).abs() < 1e-3);
    assert!(w.bw_min_hz < POINT.nominal(design::FREF_LO).report().bw3db_hz && w.bw_max_hz > bw_lo);
}

#[test]
fn the_search_finds_the_chosen_shape() {
    let (found, chosen) = (design::search(), POINT.shape());
    assert_eq!(found.b, chosen.b.round());
    assert!((found.fz_hz / chosen.fz_hz - 1.0).abs() < 0.02, "{found:?} {chosen:?}");
    assert!((found.k / chosen.k - 1.0).abs() < 0.02, "{found:?} {chosen:?}");
    // and the chosen elements realise it: K = Icp Kv R / M, fz = 1 / (2 pi R C1)
    let s = Shape {
        k: POINT.icp * POINT.kv_node * POINT.r / design::M,
        fz_hz: 1.0 / (2.0 * PI * POINT.r * POINT.c1()),
        b: POINT.c1() / POINT.c2(),
    };
    assert_eq!(s, chosen);
}

#[test]
fn the_budgets_hold() {
    let core = design::core_area(&POINT, POINT.filter_area()) * 1e-6;
    let miss = design::budget_misses(POINT.spe_pct(), core);
    assert!(miss.is_empty(), "{miss:?}");
    // the node capacitor fits the MiM generator; the code spans 64-128 MHz with 10 % to spare at each end
    let d = std::hint::black_box(POINT);
    assert!(d.c1_side_um <= process::MIM_SIDE_MAX_UM && d.c2_side_um >= process::MIM_SIDE_MIN_UM);
    assert!(d.f_code0 <= 64e6 * 0.9 && d.f_code_n >= 128e6 * 1.1);
    assert!((POINT.df_node() - POINT.kv_node * design::VDD).abs() < 1.0);
}

#[test]
fn the_zero_options_compare_as_the_readme_says() {
    let z = design::zero_options(&POINT);
    assert_eq!(z.len(), 3);
    let (series, shared, prop) = (&z[0], &z[1], &z[2]);
    assert!(series.worst.pm_sampled_min_deg >= design::PM_MIN_DEG);
    assert!(shared.filter_area_um2 < 0.5 * series.filter_area_um2);
    // the proportional path's zero follows Icp Kv, which the resistor-defined bias no longer steadies
    assert!(prop.worst.pm_min_deg < design::PM_MIN_DEG);
}

#[test]
fn the_design_locks_in_the_time_domain() {
    for fref in [design::FREF_LO, design::FREF_HI] {
        let (lock, pe) = design::time_domain(&POINT, fref, 0.0).unwrap();
        let miss = design::lock_misses(lock, pe);
        assert!(miss.is_empty(), "fref {fref}: {miss:?}");
    }
}

#[test]
fn a_design_with_half_the_capacitance_fails() {
    // C1 and C2 halved: the zero moves out, the gain doubles: the bandwidth row must catch it
    let mut d: DesignPoint = POINT;
    d.c1_side_um = process::mim_side_for(POINT.c1() / 2.0);
    d.c2_side_um = process::mim_side_for(POINT.c2() / 2.0);
    let w = d.before_trim(design::FREF_LO);
    assert!(!design::criteria_misses(&w).is_empty(), "{w:?}");
}

/// Each criterion just past its limit, each side and term, must miss; exactly at it, pass (limits inclusive).
#[test]
fn every_loop_gate_just_past_and_just_inside() {
    let ok = design::Worst {
        bw_max_hz: design::BW_MAX_HZ,
        bw_min_hz: 1.0,
        pm_min_deg: design::PM_CONT_MIN_DEG,
        pm_sampled_min_deg: design::PM_MIN_DEG,
    };
    assert!(design::criteria_misses(&ok).is_empty());
    let past = [
        design::Worst { bw_max_hz: design::BW_MAX_HZ * (1.0 + 1e-9), ..ok },
        design::Worst { pm_min_deg: design::PM_CONT_MIN_DEG - 1e-9, ..ok },
        design::Worst { pm_sampled_min_deg: design::PM_MIN_DEG - 1e-9, ..ok },
        design::Worst { bw_max_hz: f64::NAN, ..ok },
    ];
    for w in past {
        assert_eq!(design::criteria_misses(&w).len(), 1, "{w:?}");
    }
    // lock: within its time and settled, each term alone, each side of the phase error
    assert!(design::lock_misses(Some(design::LOCK_MAX_US), design::PE_MAX_PCT).is_empty());
    assert!(design::lock_misses(Some(design::LOCK_MAX_US), -design::PE_MAX_PCT).is_empty());
    for (lock, pe) in [
        (Some(design::LOCK_MAX_US + 1e-9), 0.0),
        (None, 0.0),
        (Some(1.0), design::PE_MAX_PCT + 1e-9),
        (Some(1.0), -design::PE_MAX_PCT - 1e-9),
        (Some(1.0), f64::NAN),
    ] {
        assert_eq!(design::lock_misses(lock, pe).len(), 1, "{lock:?} {pe}");
    }
    // budgets: static phase error and area, each alone
    assert!(design::budget_misses(design::SPE_MAX_PCT, design::CORE_MAX_MM2).is_empty());
    assert_eq!(design::budget_misses(design::SPE_MAX_PCT + 1e-9, 0.01).len(), 1);
    assert_eq!(design::budget_misses(1.0, design::CORE_MAX_MM2 + 1e-12).len(), 1);
}

/// The static phase error budget from known numbers: 5 % mismatch over a 4 ns reset at 16 MHz is 0.32 % of Tref,
/// 1 % leakage adds 1 %; a factor of 2 in any term, or the 8 MHz reference for the 16 MHz one, is far off.
#[test]
fn the_static_phase_error_formula_on_known_numbers() {
    let d = DesignPoint { updn_max: 0.05, t_reset_max: 4e-9, leak_max: 0.01, ..POINT };
    assert!((d.spe_pct() - 1.32).abs() < 1e-9, "{}", d.spe_pct());
    let d2 = DesignPoint { updn_max: 0.10, ..d };
    assert!((d2.spe_pct() - 1.64).abs() < 1e-9, "{}", d2.spe_pct());
    let d3 = DesignPoint { leak_max: 0.0, ..d };
    assert!((d3.spe_pct() - 0.32).abs() < 1e-9, "{}", d3.spe_pct());
}
