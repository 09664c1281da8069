//! Closed forms of the second-order type-II loop, L(s) = wn^2 (1 + 2 zeta s / wn) / s^2 (thesis Figure 2.4 with
//! C2 = 0 and an ideal pump). The linear model must reduce to these (unit tests), and the cross-check reads a
//! time-domain step response back through them: overshoot -> zeta -> phase margin, rise time -> wn -> bandwidth.

/// Unity-gain frequency over wn: |L(j wc)| = 1.
pub fn wc_over_wn(zeta: f64) -> f64 {
    (2.0 * zeta * zeta + (4.0 * zeta.powi(4) + 1.0).sqrt()).sqrt()
}

/// Phase margin (degrees): 180 + arg L(j wc) = atan(2 zeta wc / wn).
pub fn pm_deg(zeta: f64) -> f64 {
    (2.0 * zeta * wc_over_wn(zeta)).atan().to_degrees()
}

/// Closed-loop -3 dB bandwidth over wn, H = (2 zeta wn s + wn^2)/(s^2 + 2 zeta wn s + wn^2).
pub fn bw3db_over_wn(zeta: f64) -> f64 {
    let a = 1.0 + 2.0 * zeta * zeta;
    (a + (a * a + 1.0).sqrt()).sqrt()
}

/// Response of H to a unit step (a reference frequency step seen at the VCO), at time t.
pub fn step(zeta: f64, wn: f64, t: f64) -> f64 {
    // H/s = 1/s - s/(s^2 + 2 zeta wn s + wn^2)
    let a = zeta * wn;
    let tail = if (zeta - 1.0).abs() < 1e-9 {
        (-wn * t).exp() * (1.0 - wn * t)
    } else if zeta < 1.0 {
        let wd = wn * (1.0 - zeta * zeta).sqrt();
        (-a * t).exp() * ((wd * t).cos() - a / wd * (wd * t).sin())
    } else {
        let d = wn * (zeta * zeta - 1.0).sqrt();
        let (p1, p2) = (a - d, a + d);
        (p2 * (-p2 * t).exp() - p1 * (-p1 * t).exp()) / (p2 - p1)
    };
    1.0 - tail
}

/// Time axis in units of 1/wn on which the step is sampled.
fn samples(zeta: f64) -> impl Iterator<Item = (f64, f64)> {
    let t_end = 40.0 / zeta.min(1.0) + 40.0 * zeta;
    let n = 40_000;
    (0..=n).map(move |i| {
        let t = t_end * i as f64 / n as f64;
        (t, step(zeta, 1.0, t))
    })
}

/// Peak overshoot of the step response, as a fraction of the step.
pub fn overshoot(zeta: f64) -> f64 {
    samples(zeta).map(|(_, y)| y).fold(f64::MIN, f64::max) - 1.0
}

/// 10-90 % rise time times wn.
pub fn rise_time_wn(zeta: f64) -> f64 {
    let mut t10 = None;
    let mut prev = (0.0, 0.0);
    for (t, y) in samples(zeta) {
        let cross = |lvl: f64| prev.0 + (t - prev.0) * (lvl - prev.1) / (y - prev.1);
        if t10.is_none() && y >= 0.1 {
            t10 = Some(cross(0.1));
        }
        if y >= 0.9 {
            return cross(0.9) - t10.unwrap_or(0.0);
        }
        prev = (t, y);
    }
    f64::NAN
}

/// Damping that gives this overshoot (fraction), by bisection; None outside what a type-II loop shows
/// (zeta 0.05 .. 4).
pub fn zeta_from_overshoot(os: f64) -> Option<f64> {
    let (mut lo, mut hi) = (0.05, 4.0);
    if os > overshoot(lo) || os < overshoot(hi) {
        return None;
    }
    // overshoot falls as zeta rises
    for _ in 0..50 {
        let m = 0.5 * (lo + hi);
        if overshoot(m) > os { lo = m } else { hi = m }
    }
    Some(0.5 * (lo + hi))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::complex::C64;
    use crate::linear::Loop;
    use crate::net::{NodeNet, Zero};
    use std::f64::consts::PI;

    /// A series-R loop with C2 = 0 and an ideal pump is exactly the second-order type-II loop.
    fn ideal(zeta: f64) -> (Loop, f64) {
        let (icp, kv, m, c): (f64, f64, f64, f64) = (10e-6, 20e6, 8.0, 10e-12);
        let wn = (icp * kv / (m * c)).sqrt();
        let r = 2.0 * zeta / (wn * c);
        let l = Loop {
            icp,
            kv_node: kv,
            m,
            fref: 16e6,
            net: NodeNet { c1: c, c2: 0.0, zero: Zero::SeriesR { r }, r_out: f64::INFINITY },
        };
        (l, wn)
    }

    #[test]
    fn linear_model_reduces_to_the_closed_forms() {
        for zeta in [0.3, 0.5, 0.707, 1.0, 2.0] {
            let (l, wn) = ideal(zeta);
            let r = l.report();
            assert!((r.zeta - zeta).abs() < 1e-9, "zeta {zeta}: {}", r.zeta);
            assert!((2.0 * PI * r.fn_hz / wn - 1.0).abs() < 1e-9);
            assert!((2.0 * PI * r.fc_hz / wn / wc_over_wn(zeta) - 1.0).abs() < 1e-6, "fc at zeta {zeta}");
            assert!((r.pm_deg - pm_deg(zeta)).abs() < 1e-6, "pm at zeta {zeta}: {} vs {}", r.pm_deg, pm_deg(zeta));
            assert!((2.0 * PI * r.bw3db_hz / wn / bw3db_over_wn(zeta) - 1.0).abs() < 1e-6, "bw at zeta {zeta}");
            assert!(r.fp2_hz.is_infinite() && r.fp1_hz == 0.0);
        }
    }

    #[test]
    fn textbook_values() {
        // zeta = 0.707: PM 65.5 deg, BW 2.06 wn (Gardner); zeta = 1: PM 76.3 deg, BW 2.48 wn
        assert!((pm_deg(std::f64::consts::FRAC_1_SQRT_2) - 65.5).abs() < 0.1);
        assert!((bw3db_over_wn(std::f64::consts::FRAC_1_SQRT_2) - 2.058).abs() < 0.01);
        assert!((pm_deg(1.0) - 76.35).abs() < 0.05);
        assert!((bw3db_over_wn(1.0) - 2.482).abs() < 0.01);
        // a type-II loop overshoots even when critically damped
        assert!((overshoot(1.0) - 0.1353).abs() < 0.001, "{}", overshoot(1.0));
        // below critical damping the peak is where tan(wd t) = 2 a wd / (a^2 - wd^2), a = zeta wn
        for zeta in [0.3f64, 0.5, 0.8] {
            let (a, wd) = (zeta, (1.0 - zeta * zeta).sqrt());
            let mut t = (2.0 * a * wd).atan2(a * a - wd * wd) / wd;
            if t < 0.0 {
                t += std::f64::consts::PI / wd;
            }
            let peak = -(-a * t).exp() * ((wd * t).cos() - a / wd * (wd * t).sin());
            assert!((overshoot(zeta) - peak).abs() < 1e-4, "zeta {zeta}: {} vs {peak}", overshoot(zeta));
        }
    }

    #[test]
    fn step_response_matches_the_closed_loop_transfer_function() {
        // the step response's slope at 0+ is 2 zeta wn (the zero); its final value is 1
        for zeta in [0.4, 1.0, 1.8] {
            let h = 1e-7;
            assert!(((step(zeta, 1.0, h) - step(zeta, 1.0, 0.0)) / h - 2.0 * zeta).abs() < 1e-4);
            assert!((step(zeta, 1.0, 200.0) - 1.0).abs() < 1e-6);
        }
        // and |H(j wn)| from the model equals the closed form's |2 zeta j + 1| / |2 zeta j|
        let (l, wn) = ideal(0.6);
        let h = l.closed(wn / (2.0 * PI)).abs();
        let want = C64::new(1.0, 1.2).abs() / 1.2;
        assert!((h - want).abs() < 1e-9);
    }

    #[test]
    fn inversions_round_trip() {
        for zeta in [0.2, 0.5, 0.9, 1.5, 3.0] {
            let z = zeta_from_overshoot(overshoot(zeta)).unwrap();
            assert!((z - zeta).abs() < 1e-3 * zeta.max(1.0), "{zeta} -> {z}");
        }
        assert!(rise_time_wn(0.707) > 0.5 && rise_time_wn(0.707) < 1.5);
    }
}
