//! The time-domain simulator's sense: UP speeds the VCO up, and the loops lock from a preset code (with UP and DN
//! swapped at the array they run away instead: tests/cases/mutants/updn_swapped.patch plants that in a copy and
//! these tests must fail); with a UP/DN mismatch the static phase error has the sign and size the PFD's reset
//! pulse implies.

use loopmodel::timesim::Sim;
use loopmodel::{design, thesis};

fn near_lock(mut s: Sim) -> Sim {
    s.init_code = s.vco.code_for(s.m * s.fref, s.n, s.vdd) - 0.3;
    s
}

#[test]
fn the_loops_lock_from_a_preset_code() {
    let mut sims = vec![("thesis N=10".to_string(), near_lock(thesis::cases().remove(1).sim))];
    for fref in [design::FREF_LO, design::FREF_HI] {
        sims.push((format!("design at {fref} Hz"), design::lock_sim(&design::POINT, fref, 0.0)));
    }
    for (name, s) in sims {
        let tr = s.run().unwrap();
        assert!(tr.lock_time(0.01, 20).is_some(), "{name} did not lock");
        assert!(tr.final_pe_pct(20).abs() < 0.01, "{name}: {}", tr.final_pe_pct(20));
        assert!(tr.final_freq_error() < 1e-3, "{name}: {}", tr.final_freq_error());
        assert!(!tr.ran_away());
    }
}

#[test]
fn up_first_means_the_divider_lags_and_the_code_rises() {
    // start at the lock code with the divider 10 % of a cycle behind: the first pulses are UP, the code rises
    let mut s = thesis::cases().remove(1).sim;
    s.init_code = s.vco.code_for(s.m * s.fref, s.n, s.vdd);
    s.init_phase = 0.1;
    s.cycles = 3;
    let tr = s.run().unwrap();
    assert!(tr.pe[0].1 > 0.0, "{:?}", tr.pe[0]);
    assert!(tr.veff.last().unwrap() > &tr.veff[0]);
    s.init_phase = -0.1;
    let tr = s.run().unwrap();
    assert!(tr.pe[0].1 < 0.0);
    assert!(tr.veff.last().unwrap() < &tr.veff[0]);
}

#[test]
fn static_phase_error_from_mismatch_and_reset_pulse() {
    // locked, the charges balance: the stronger pump runs only for the reset pulse (less the dead zone, T), the
    // weaker for T plus the error. UP stronger: the divider leads by (Iup/Idn - 1) T, and the reverse.
    let d = design::POINT;
    for (fref, mm) in [(design::FREF_LO, 0.1), (design::FREF_HI, 0.1), (design::FREF_HI, -0.2)] {
        let s = design::lock_sim(&d, fref, mm);
        let tr = s.run().unwrap();
        let (iup, idn) = (1.0 + mm / 2.0, 1.0 - mm / 2.0);
        let t = s.pfd.t_reset - s.pfd.t_dead;
        let want = if iup > idn { -(iup / idn - 1.0) * t } else { (idn / iup - 1.0) * t } * fref * 100.0;
        let got = tr.final_pe_pct(20);
        assert!((got / want - 1.0).abs() < 0.05, "fref {fref} mismatch {mm}: {got} % Tref, want {want}");
    }
    // the budget the design writes holds the worst of them
    assert!(d.spe_pct() >= 0.1 * d.t_reset_max * design::FREF_HI * 100.0);
}
