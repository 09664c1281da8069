//! The cross-check of the linear model against the time-domain simulator: a small step of the reference
//! frequency on a locked loop, the VCO's frequency averaged over each reference cycle, read back through the
//! second-order type-II closed forms (`closed`): overshoot -> damping -> phase margin, 10-90 % rise time ->
//! natural frequency -> -3 dB bandwidth.

use crate::Error;
use crate::closed;
use crate::timesim::{Sim, Trace};
use std::f64::consts::PI;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Reading {
    /// Overshoot of the frequency step (fraction) and its 10-90 % rise time (s).
    pub overshoot: f64,
    pub rise_s: f64,
    pub zeta: f64,
    pub fn_hz: f64,
    pub pm_deg: f64,
    pub bw3db_hz: f64,
}

/// The frequency-step response of a trace whose reference stepped by `rel` after `at` cycles: (time after the
/// step, normalised response) at the middle of each reference cycle.
pub fn response(tr: &Trace, at: usize, rel: f64) -> Vec<(f64, f64)> {
    let c = &tr.cycles;
    let before: Vec<f64> = c[at.saturating_sub(10)..at].iter().map(|x| x.f_avg).collect();
    let f0 = before.iter().sum::<f64>() / before.len() as f64;
    let f1 = f0 * (1.0 + rel);
    let t_step = c[at - 1].t;
    c[at..].iter().map(|x| (x.t - 0.5 * tr.tref - t_step, (x.f_avg - f0) / (f1 - f0))).collect()
}

/// Reads overshoot and rise time off a normalised step response and maps them through the closed forms.
pub fn read(resp: &[(f64, f64)]) -> Result<Reading, Error> {
    let peak = resp.iter().map(|p| p.1).fold(f64::MIN, f64::max);
    let cross = |lvl: f64| {
        resp.windows(2)
            .find(|w| w[0].1 < lvl && w[1].1 >= lvl)
            .map(|w| w[0].0 + (w[1].0 - w[0].0) * (lvl - w[0].1) / (w[1].1 - w[0].1))
    };
    let (t10, t90) = match (cross(0.1), cross(0.9)) {
        (Some(a), Some(b)) => (a, b),
        _ => {
            return Err(Error(
                "the step response never crossed 10 % and 90 %; fix: run more cycles after the step".into(),
            ));
        }
    };
    let overshoot = peak - 1.0;
    let zeta = closed::zeta_from_overshoot(overshoot).ok_or_else(|| {
        Error(format!("overshoot {overshoot:.3} is outside what a type-II loop shows; fix: check the run"))
    })?;
    let rise = t90 - t10;
    let wn = closed::rise_time_wn(zeta) / rise;
    Ok(Reading {
        overshoot,
        rise_s: rise,
        zeta,
        fn_hz: wn / (2.0 * PI),
        pm_deg: closed::pm_deg(zeta),
        bw3db_hz: closed::bw3db_over_wn(zeta) * wn / (2.0 * PI),
    })
}

/// Presets `sim` at its lock code, lets it settle for `settle` cycles, steps the reference by `rel` and reads the
/// response over `after` cycles.
pub fn small_step(sim: &Sim, rel: f64, settle: usize, after: usize) -> Result<Reading, Error> {
    let mut s = sim.clone();
    s.init_code = s.vco.code_for(s.m * s.fref, s.n, s.vdd);
    s.init_phase = 0.0;
    s.fref_step = Some((settle, rel));
    s.cycles = settle + after;
    let tr = s.run()?;
    read(&response(&tr, settle, rel))
}
