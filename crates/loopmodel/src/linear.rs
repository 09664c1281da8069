//! The linear s-domain model of the CCP PLL seen from the active node (Allan thesis, section 2.4;
//! section 4.5.1: one node under analog control, the loop a single-voltage one with Kv reduced to Kv/N):
//!
//!   L(s) = Icp * Kv_node * Z_node(s) / (s * M)      (Kv in Hz/V, Icp in A, Z in ohm)
//!
//! Phase detector Icp/(2 pi) A/rad times VCO 2 pi Kv_node rad/s/V: the 2 pi cancel. The sampling of the PFD adds
//! a delay of about half a reference period, reported as a second phase margin (`pm_sampled_deg`).

use crate::Error;
use crate::complex::C64;
use crate::net::{NodeNet, Zero};
use std::f64::consts::PI;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Loop {
    /// Pump current into the active node (A).
    pub icp: f64,
    /// VCO gain of the active node (Hz/V).
    pub kv_node: f64,
    /// Feedback divide ratio.
    pub m: f64,
    /// Reference frequency (Hz), for BW/fref and the sampling delay.
    pub fref: f64,
    pub net: NodeNet,
}

/// What the linear model says of one loop. Frequencies in Hz; `inf` where a pole or zero does not exist.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Report {
    pub fc_hz: f64,
    pub pm_deg: f64,
    /// Phase margin with the PFD's sampling delay Tref/2 taken off.
    pub pm_sampled_deg: f64,
    pub bw3db_hz: f64,
    pub bw_over_fref: f64,
    pub peaking_db: f64,
    /// Damping and natural frequency of the second-order type-II loop the network reduces to without C2 and
    /// r_out (wn^2 = Icp Kv / (M C), zeta = wn tau_z / 2); 0 where the loop has no zero.
    pub zeta: f64,
    pub fn_hz: f64,
    pub fz_hz: f64,
    pub fp2_hz: f64,
    /// The pole the pump's output resistance moves off the origin (0 for an ideal pump).
    pub fp1_hz: f64,
}

fn pos(what: &str, v: f64, range: &str) -> Result<(), Error> {
    if v.is_finite() && v > 0.0 {
        Ok(())
    } else {
        Err(Error(format!("{what} = {v} is out of range: it must be {range}")))
    }
}

/// frequency of a time constant, inf for none
fn f_of(tau: f64) -> f64 {
    if tau > 0.0 { 1.0 / (2.0 * PI * tau) } else { f64::INFINITY }
}

impl Loop {
    /// Refuses values no loop can have, naming the value and the allowed range.
    pub fn validate(&self) -> Result<(), Error> {
        pos("Icp", self.icp, "above 0 A")?;
        pos("Kv per node", self.kv_node, "above 0 Hz/V")?;
        if !(self.m.is_finite() && self.m >= 1.0) {
            return Err(Error(format!("divide ratio M = {} is out of range: it must be 1 or more", self.m)));
        }
        pos("fref", self.fref, "above 0 Hz")?;
        pos("node capacitance C1", self.net.c1, "above 0 F")?;
        if !(self.net.c2.is_finite() && self.net.c2 >= 0.0) {
            return Err(Error(format!(
                "ripple capacitance C2 = {} is out of range: it must be 0 F or more",
                self.net.c2
            )));
        }
        if self.net.r_out.is_nan() || self.net.r_out <= 0.0 {
            return Err(Error(format!(
                "pump output resistance = {} is out of range: it must be above 0 ohm (inf for ideal)",
                self.net.r_out
            )));
        }
        match self.net.zero {
            Zero::None => {}
            Zero::SeriesR { r } => pos("node resistance R", r, "above 0 ohm")?,
            Zero::SharedRc { r, r_sw, sections } => {
                pos("shared-section resistance R", r, "above 0 ohm")?;
                if !(r_sw.is_finite() && r_sw >= 0.0) {
                    return Err(Error(format!("switch resistance = {r_sw} is out of range: it must be 0 ohm or more")));
                }
                if sections == 0 {
                    return Err(Error("shared sections = 0 is out of range: it must be 1 or more".into()));
                }
            }
            Zero::Proportional { kp_hz, tau_p } => {
                pos("proportional step kp", kp_hz, "above 0 Hz")?;
                if !(tau_p.is_finite() && tau_p >= 0.0) {
                    return Err(Error(format!(
                        "proportional pole tau_p = {tau_p} is out of range: it must be 0 s or more"
                    )));
                }
            }
        }
        Ok(())
    }

    /// Open-loop gain L(j 2 pi f), divider included.
    pub fn open(&self, f_hz: f64) -> C64 {
        let s = C64::jw(2.0 * PI * f_hz);
        self.net.z_eff(s, self.icp, self.kv_node) * (self.icp * self.kv_node) / (s * self.m)
    }

    /// Closed loop from reference phase to divided output phase, L/(1+L) (multiply by M for the output).
    pub fn closed(&self, f_hz: f64) -> C64 {
        let l = self.open(f_hz);
        l / (l + 1.0)
    }

    /// Unity-gain frequency: the highest f in [lo, hi] where |L| falls through 1 (None if it never does).
    pub fn fc_hz(&self, lo: f64, hi: f64, per_decade: usize) -> Option<f64> {
        crossing_down(|f| self.open(f).abs() - 1.0, lo, hi, per_decade)
    }

    /// Phase margin at fc, degrees: 180 + arg L. arg(Z_eff) lies in (-90, 0], so 180 + arg L = 90 + arg Z_eff
    /// without wrapping.
    pub fn pm_deg(&self, fc: f64) -> f64 {
        let s = C64::jw(2.0 * PI * fc);
        90.0 + self.net.z_eff(s, self.icp, self.kv_node).arg().to_degrees()
    }

    /// Closed-loop -3 dB bandwidth in [lo, hi] (Hz), relative to its value at lo (1 for a type II loop).
    pub fn bw3db_hz(&self, lo: f64, hi: f64, per_decade: usize) -> Option<f64> {
        let lim = self.closed(lo).abs() / 2f64.sqrt();
        crossing_down(|f| self.closed(f).abs() - lim, lo, hi, per_decade)
    }

    /// (fc, pm, pm with the sampling delay Tref/2 taken off, bw3db), searched over [lo, hi].
    fn margins(&self, lo: f64, hi: f64, per_decade: usize) -> (f64, f64, f64, f64) {
        let fc = self.fc_hz(lo, hi, per_decade).unwrap_or(0.0);
        let pm = if fc > 0.0 { self.pm_deg(fc) } else { 0.0 };
        let bw = self.bw3db_hz(lo, hi, per_decade).unwrap_or(0.0);
        (fc, pm, pm - (PI * fc / self.fref).to_degrees(), bw)
    }

    pub fn peaking_db(&self) -> f64 {
        let mut best = 0f64;
        let mut f = 1.0;
        while f < 1e11 {
            best = best.max(self.closed(f).abs());
            f *= 1.02;
        }
        20.0 * best.log10()
    }

    /// The four figures a corner sweep needs, on a coarser grid than `report` (10 Hz .. 10 GHz):
    /// (fc, pm, pm_sampled, bw3db).
    pub fn quick(&self) -> (f64, f64, f64, f64) {
        self.margins(10.0, 1e10, 16)
    }

    /// Every figure, searched from 1 mHz to 1 THz at 200 points a decade.
    pub fn report(&self) -> Report {
        let (fc, pm, pm_sampled, bw) = self.margins(1e-3, 1e12, 200);
        let tz = self.net.tau_z(self.icp, self.kv_node);
        let wn = (self.icp * self.kv_node / (self.m * self.net.c_total())).sqrt();
        Report {
            fc_hz: fc,
            pm_deg: pm,
            pm_sampled_deg: pm_sampled,
            bw3db_hz: bw,
            bw_over_fref: bw / self.fref,
            peaking_db: self.peaking_db(),
            zeta: wn * tz / 2.0,
            fn_hz: wn / (2.0 * PI),
            fz_hz: f_of(tz),
            fp2_hz: f_of(self.net.tau_p2()),
            fp1_hz: if self.net.r_out.is_finite() { f_of(self.net.tau_p1()) } else { 0.0 },
        }
    }

    /// Bode data at `per_decade` points a decade from f_lo to f_hi: (f, |L| dB, phase of L in degrees, unwrapped
    /// from -180 .. -90).
    pub fn bode(&self, f_lo: f64, f_hi: f64, per_decade: usize) -> Vec<(f64, f64, f64)> {
        let n = ((f_hi / f_lo).log10() * per_decade as f64).round() as usize;
        (0..=n)
            .map(|i| {
                let f = f_lo * 10f64.powf(i as f64 / per_decade as f64);
                let l = self.open(f);
                let s = C64::jw(2.0 * PI * f);
                (f, 20.0 * l.abs().log10(), -90.0 + self.net.z_eff(s, self.icp, self.kv_node).arg().to_degrees())
            })
            .collect()
    }
}

/// The highest f in [lo, hi] where g falls from >= 0 to < 0, on a grid of `per_decade` points a decade refined
/// by bisection.
pub fn crossing_down(g: impl Fn(f64) -> f64, lo: f64, hi: f64, per_decade: usize) -> Option<f64> {
    let steps = ((hi / lo).log10() * per_decade as f64).ceil() as usize;
    let at = |i: usize| lo * (hi / lo).powf(i as f64 / steps as f64);
    let mut found = None;
    let mut prev = g(at(0));
    for i in 1..=steps {
        let cur = g(at(i));
        if prev >= 0.0 && cur < 0.0 {
            found = Some((at(i - 1), at(i)));
        }
        prev = cur;
    }
    let (mut a, mut b) = found?;
    for _ in 0..60 {
        let m = (a * b).sqrt();
        if g(m) >= 0.0 { a = m } else { b = m }
    }
    Some((a * b).sqrt())
}
