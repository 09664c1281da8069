//! A behavioural time-domain simulator of the whole CCP loop, after the thesis' system model (Allan thesis,
//! section 3.4, Figure 3.7):
//!
//! - an event-driven tri-state PFD: UP on a reference edge, DN on a divider edge, both cleared `t_reset` after
//!   both are high; a pump turns on only `t_dead` after its enable rises (the dead zone);
//! - N nodes, each with its own network (C2 across the node, R + C1 to ground, or C alone), advanced exactly for a
//!   constant current over each step;
//! - the soft hand-off: the total pump current is shared between the nodes in proportion to a square law of each
//!   stage's switch gate (its left neighbour for UP, its right neighbour for DN) times its own headroom, and the
//!   total is varied by `var_pkpk` peak to peak as a cosine of the effective code (the thesis' "sinusoidal
//!   approximation", section 3.4);
//! - a VCO phase integrator with a per-node gain (linear, or the VCO bench's frequency-against-code table), and
//!   the divide-by-M.
//!
//! The code is kept in logical levels (0 = empty, vdd = full) on every node; the array's inverting code is hidden
//! as in the thesis' model (section 3.4). It is deterministic and limited by counts: `cycles` reference cycles and
//! at most `max_steps` steps; it never looks at a clock.

use crate::Error;
use crate::handoff::FreqTable;
use crate::net::{NodeNet, Zero};
use std::f64::consts::PI;

#[derive(Clone, Debug, PartialEq)]
pub enum Vco {
    /// f = f0 + kv_node * (sum of the node levels).
    Linear { f0: f64, kv_node: f64 },
    /// f = f(0) + sum over k of [f(k + l_k / vdd) - f(k)], from the VCO bench's table.
    Table(FreqTable),
}

impl Vco {
    fn f(&self, levels: &[f64], vdd: f64) -> f64 {
        match self {
            Vco::Linear { f0, kv_node } => f0 + kv_node * levels.iter().sum::<f64>(),
            Vco::Table(t) => {
                let base = t.f_at(0.0);
                base + levels
                    .iter()
                    .enumerate()
                    .map(|(k, l)| t.f_at(k as f64 + l / vdd) - t.f_at(k as f64))
                    .sum::<f64>()
            }
        }
    }

    /// Effective code (nodes) at which the VCO runs at f, for presetting the code near lock.
    pub fn code_for(&self, f: f64, n: usize, vdd: f64) -> f64 {
        match self {
            Vco::Linear { f0, kv_node } => ((f - f0) / (kv_node * vdd)).clamp(0.0, n as f64),
            Vco::Table(t) => {
                let (mut a, mut b) = (0.0, n as f64);
                for _ in 0..60 {
                    let m = 0.5 * (a + b);
                    if t.f_at(m) < f { a = m } else { b = m }
                }
                0.5 * (a + b)
            }
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pfd {
    /// Reset delay after both outputs are high (s).
    pub t_reset: f64,
    /// A pump turns on this long after its enable rises (s); pulses shorter than this deliver nothing.
    pub t_dead: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pump {
    /// Total pump current (A), shared by the active nodes.
    pub icp: f64,
    /// Peak-to-peak variation of the total current across a hand-off, as a fraction (0.2 = 20 % pk-pk).
    pub var_pkpk: f64,
    /// (Iup - Idn) / mean, as a fraction.
    pub updn_mismatch: f64,
    /// Threshold of the square-law switch that a neighbour node drives (V).
    pub vt: f64,
    /// Headroom below which a stage's current falls (V), triode-shaped.
    pub vdsat: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Sim {
    pub n: usize,
    /// Node swing (V).
    pub vdd: f64,
    pub pump: Pump,
    pub net: NodeNet,
    pub vco: Vco,
    pub m: f64,
    pub fref: f64,
    pub pfd: Pfd,
    /// Initial effective code (nodes): full nodes, one partial node, empty nodes.
    pub init_code: f64,
    /// Initial phase of the divider behind the reference, in reference cycles.
    pub init_phase: f64,
    /// A step of the reference frequency: (after this many reference cycles, relative step).
    pub fref_step: Option<(usize, f64)>,
    /// Reference cycles to simulate.
    pub cycles: usize,
    /// Step limit; the run fails past it.
    pub max_steps: usize,
    /// Trajectory samples recorded per reference cycle.
    pub samples_per_cycle: usize,
}

/// One reference cycle: its edge and the VCO frequency averaged over the cycle before it.
#[derive(Clone, Debug, PartialEq)]
pub struct Cycle {
    pub t: f64,
    pub f_avg: f64,
    /// Node levels averaged over the cycle (the ripple of each PFD pulse averaged out).
    pub levels_avg: Vec<f64>,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Trace {
    pub n: usize,
    pub vdd: f64,
    pub m: f64,
    /// Reference period at the end of the run (after any step).
    pub tref: f64,
    pub t: Vec<f64>,
    /// Node levels at each sample.
    pub levels: Vec<Vec<f64>>,
    /// Effective control: sum of the node levels (V).
    pub veff: Vec<f64>,
    pub f_vco: Vec<f64>,
    pub cycles: Vec<Cycle>,
    /// (time, phase error): DN rise minus UP rise at each PFD reset, s (positive: the divider lags, UP leads).
    pub pe: Vec<(f64, f64)>,
    pub steps: usize,
    pub events: usize,
}

/// Node state: v across C2 (the node the VCO and the neighbours see), u across C1.
#[derive(Clone, Debug)]
struct State {
    t: f64,
    v: Vec<f64>,
    u: Vec<f64>,
    /// proportional-path frequency offset (Hz)
    p: f64,
    /// VCO phase, cycles
    theta: f64,
}

impl State {
    fn copy_from(&mut self, o: &State) {
        self.t = o.t;
        self.v.copy_from_slice(&o.v);
        self.u.copy_from_slice(&o.u);
        self.p = o.p;
        self.theta = o.theta;
    }
}

fn sq_switch(x: f64, vt: f64, vdd: f64) -> f64 {
    let y = ((x - vt) / (vdd - vt)).clamp(0.0, 1.0);
    y * y
}

fn headroom(y: f64, vdsat: f64) -> f64 {
    let y = (y / vdsat).clamp(0.0, 1.0);
    y * (2.0 - y)
}

impl Sim {
    pub fn validate(&self) -> Result<(), Error> {
        let bad = |w: String| Err(Error(w));
        if !(1..=64).contains(&self.n) {
            return bad(format!("nodes N = {} is out of range: it must be 1 to 64", self.n));
        }
        if !(self.pump.icp > 0.0 && self.pump.icp.is_finite()) {
            return bad(format!("Icp = {} is out of range: it must be above 0 A", self.pump.icp));
        }
        if !(self.pump.var_pkpk >= 0.0 && self.pump.var_pkpk < 2.0) {
            return bad(format!(
                "Icp variation = {} is out of range: it must be 0 to 2 (pk-pk fraction)",
                self.pump.var_pkpk
            ));
        }
        if self.pump.updn_mismatch.is_nan() || self.pump.updn_mismatch.abs() >= 2.0 {
            return bad(format!(
                "UP/DN mismatch = {} is out of range: it must be within -2 .. 2",
                self.pump.updn_mismatch
            ));
        }
        if !(self.vdd > 0.0 && self.pump.vt >= 0.0 && self.pump.vt < self.vdd && self.pump.vdsat > 0.0) {
            return bad(format!(
                "vdd = {}, vt = {}, vdsat = {}: need 0 <= vt < vdd and vdsat > 0",
                self.vdd, self.pump.vt, self.pump.vdsat
            ));
        }
        if !(self.m >= 1.0 && self.fref > 0.0 && self.net.c1 > 0.0 && self.net.c2 >= 0.0) {
            return bad(format!(
                "M = {}, fref = {}, C1 = {}, C2 = {}: need M >= 1, fref > 0, C1 > 0, C2 >= 0",
                self.m, self.fref, self.net.c1, self.net.c2
            ));
        }
        if self.cycles == 0 || self.max_steps == 0 || self.samples_per_cycle == 0 {
            return bad("cycles, max_steps and samples_per_cycle must be above 0".into());
        }
        Ok(())
    }

    fn levels_for(&self, code: f64) -> Vec<f64> {
        (0..self.n).map(|k| (code - k as f64).clamp(0.0, 1.0) * self.vdd).collect()
    }

    /// Current into each node, UP and DN enables given (after the dead zone), logical sense. `w` is scratch.
    fn currents(&self, v: &[f64], up: bool, dn: bool, out: &mut [f64], w: &mut [f64]) {
        let (n, vdd, pu) = (self.n, self.vdd, &self.pump);
        out.iter_mut().for_each(|x| *x = 0.0);
        if !up && !dn {
            return;
        }
        let code: f64 = v.iter().sum::<f64>() / vdd;
        let total = pu.icp * (1.0 + 0.5 * pu.var_pkpk * (2.0 * PI * code).cos());
        let mut share = |sign: f64, amp: f64, w: &mut [f64]| {
            let sum: f64 = w.iter().sum();
            if sum > 1e-30 {
                for (o, wk) in out.iter_mut().zip(w.iter()) {
                    *o += sign * amp * wk / sum;
                }
            }
        };
        if up {
            // stage k's switch is gated by its left neighbour; its own headroom up to the rail
            for k in 0..n {
                let left = if k == 0 { vdd } else { v[k - 1] };
                w[k] = sq_switch(left, pu.vt, vdd) * headroom(vdd - v[k], pu.vdsat);
            }
            share(1.0, total * (1.0 + pu.updn_mismatch / 2.0), w);
        }
        if dn {
            for k in 0..n {
                let right = if k + 1 == n { 0.0 } else { v[k + 1] };
                w[k] = sq_switch(vdd - right, pu.vt, vdd) * headroom(v[k], pu.vdsat);
            }
            share(-1.0, total * (1.0 - pu.updn_mismatch / 2.0), w);
        }
    }

    /// Target of the proportional path (Hz).
    fn prop_target(&self, up: bool, dn: bool) -> f64 {
        let Zero::Proportional { kp_hz, .. } = self.net.zero else { return 0.0 };
        kp_hz * (up as i32 - dn as i32) as f64
    }

    /// Advance s by h with node currents i (held), returning the step's mean VCO frequency.
    fn advance(&self, s: &mut State, h: f64, i: &[f64], p_target: f64, mean_v: &mut [f64]) -> f64 {
        let net = &self.net;
        let r = net.r_series();
        let (c1, c2) = (net.c1, net.c2);
        for k in 0..self.n {
            let (v0, u0) = (s.v[k], s.u[k]);
            let ik = i[k];
            let (v1, u1, iv) = if r > 0.0 && c2 > 0.0 {
                let ct = c1 + c2;
                let tau = r * c1 * c2 / ct;
                let dinf = ik * r * c1 / ct;
                let d0 = v0 - u0;
                let e = (-h / tau).exp();
                let d1 = dinf + (d0 - dinf) * e;
                let q0 = c1 * u0 + c2 * v0;
                let q1 = q0 + ik * h;
                let int_q = q0 * h + 0.5 * ik * h * h;
                let int_d = dinf * h + (d0 - dinf) * tau * (1.0 - e);
                ((q1 + c1 * d1) / ct, (q1 - c2 * d1) / ct, (int_q + c1 * int_d) / ct)
            } else if r > 0.0 {
                // no C2: the node is C1's voltage plus the drop across R
                let u1 = u0 + ik * h / c1;
                (u1 + ik * r, u1, 0.5 * (u0 + u1) * h + ik * r * h)
            } else {
                let v1 = v0 + ik * h / net.c_total();
                (v1, v1, 0.5 * (v0 + v1) * h)
            };
            // a pump cannot push a node past its rails
            s.v[k] = v1.clamp(0.0, self.vdd);
            s.u[k] = u1.clamp(-self.vdd, 2.0 * self.vdd);
            mean_v[k] = (iv / h).clamp(0.0, self.vdd);
        }
        // proportional path: first-order pole toward its target
        let p0 = s.p;
        let (p1, p_mean) = match self.net.zero {
            Zero::Proportional { tau_p, .. } if tau_p > 0.0 => {
                let e = (-h / tau_p).exp();
                let p1 = p_target + (p0 - p_target) * e;
                (p1, p_target + (p0 - p_target) * tau_p * (1.0 - e) / h)
            }
            _ => (p_target, p_target),
        };
        s.p = p1;
        let f = self.vco.f(mean_v, self.vdd) + p_mean;
        s.theta += f * h;
        s.t += h;
        f
    }

    /// Run the loop. Fails only on bad parameters or when the step limit is reached.
    pub fn run(&self) -> Result<Trace, Error> {
        self.validate()?;
        let n = self.n;
        let levels = self.levels_for(self.init_code);
        let mut s = State { t: 0.0, v: levels.clone(), u: levels, p: 0.0, theta: 0.0 };
        let mut tref = 1.0 / self.fref;
        // first reference edge half a period in; the divider starts init_phase cycles behind it
        let mut t_ref_next = 0.5 * tref;
        s.theta = self.m * (0.5 - self.init_phase) * (self.vco.f(&s.v, self.vdd) / (self.m * self.fref));
        let mut theta_next = self.m;
        let (mut up, mut dn) = (false, false);
        let (mut t_up, mut t_dn) = (0.0, 0.0);
        let mut t_reset: Option<f64> = None;
        let mut tr = Trace { n, vdd: self.vdd, m: self.m, ..Default::default() };
        let mut ref_count = 0usize;
        let (mut last_ref_t, mut last_ref_theta) = (0.0, s.theta);
        let dt_sample = tref / self.samples_per_cycle as f64;
        let mut next_sample = 0.0;
        let mut i0 = vec![0.0; n];
        let mut i1 = vec![0.0; n];
        let mut mean_v = vec![0.0; n];
        let mut wbuf = vec![0.0; n];
        let mut half = s.clone();
        let mut next = s.clone();
        let mut trial = s.clone();
        // integral of each node's level over the current reference cycle
        let mut acc = vec![0.0; n];
        // while a pump runs, a step moves a node's charge by at most vdd/32 of C1 + C2 (the fast part across R is
        // integrated exactly; only the hand-off shares change within a step)
        let h_on = (self.vdd / 32.0 * self.net.c_total() / (self.pump.icp * 1.5)).clamp(tref / 20_000.0, tref / 16.0);
        let h_off = tref / 16.0;
        let record = |tr: &mut Trace, s: &State| {
            tr.t.push(s.t);
            tr.levels.push(s.v.clone());
            tr.veff.push(s.v.iter().sum());
            tr.f_vco.push(self.vco.f(&s.v, self.vdd) + s.p);
        };
        record(&mut tr, &s);
        while ref_count < self.cycles {
            if tr.steps >= self.max_steps {
                return Err(Error(format!(
                    "the time-domain run reached its step limit max_steps = {} at {} of {} reference cycles; fix: raise max_steps or shorten the run",
                    self.max_steps, ref_count, self.cycles
                )));
            }
            // pumps flow after the dead zone
            let up_on = up && s.t >= t_up + self.pfd.t_dead - 1e-18;
            let dn_on = dn && s.t >= t_dn + self.pfd.t_dead - 1e-18;
            let flowing = up_on || dn_on;
            let mut t_evt = t_ref_next;
            if let Some(r) = t_reset {
                t_evt = t_evt.min(r);
            }
            if up && !up_on {
                t_evt = t_evt.min(t_up + self.pfd.t_dead);
            }
            if dn && !dn_on {
                t_evt = t_evt.min(t_dn + self.pfd.t_dead);
            }
            let h_max = if flowing || self.prop_target(up, dn) != 0.0 { h_on } else { h_off };
            let mut h = h_max.min(t_evt - s.t).max(1e-18);
            let p_tgt = self.prop_target(up_on, dn_on);
            // midpoint: currents at the start, half a step, currents again, the whole step
            let step = |h: f64,
                        s0: &State,
                        full: &mut State,
                        half: &mut State,
                        i0: &mut [f64],
                        i1: &mut [f64],
                        mv: &mut [f64],
                        w: &mut [f64]| {
                self.currents(&s0.v, up_on, dn_on, i0, w);
                half.copy_from(s0);
                self.advance(half, 0.5 * h, i0, p_tgt, mv);
                self.currents(&half.v, up_on, dn_on, i1, w);
                full.copy_from(s0);
                self.advance(full, h, i1, p_tgt, mv);
            };
            step(h, &s, &mut next, &mut half, &mut i0, &mut i1, &mut mean_v, &mut wbuf);
            tr.steps += 1;
            let mut fb_edge = false;
            if next.theta >= theta_next {
                // find the divider edge inside the step (secant on the phase), then stop the step there
                let (mut a, mut b) = (0.0, h);
                let (mut ta, mut tb) = (s.theta, next.theta);
                for _ in 0..6 {
                    let hc = a + (b - a) * (theta_next - ta) / (tb - ta);
                    step(hc.max(1e-18), &s, &mut trial, &mut half, &mut i0, &mut i1, &mut mean_v, &mut wbuf);
                    tr.steps += 1;
                    h = hc;
                    next.copy_from(&trial);
                    if (trial.theta - theta_next).abs() < 1e-9 * self.m {
                        break;
                    }
                    if trial.theta < theta_next { (a, ta) = (hc, trial.theta) } else { (b, tb) = (hc, trial.theta) }
                }
                fb_edge = next.theta >= theta_next - 1e-9 * self.m;
            }
            for (a, m) in acc.iter_mut().zip(&mean_v) {
                *a += m * h;
            }
            let hit_evt = (s.t + h - t_evt).abs() <= 1e-15 * t_evt.max(1e-9) || s.t + h >= t_evt;
            s.copy_from(&next);
            if hit_evt && !fb_edge {
                s.t = t_evt;
            }
            if fb_edge {
                theta_next += self.m;
                tr.events += 1;
                if !dn {
                    dn = true;
                    t_dn = s.t;
                }
            }
            if (s.t - t_ref_next).abs() <= 1e-15 * t_ref_next || s.t >= t_ref_next {
                tr.events += 1;
                ref_count += 1;
                let span = s.t - last_ref_t;
                let levels_avg = acc.iter().map(|a| a / span).collect();
                acc.iter_mut().for_each(|a| *a = 0.0);
                tr.cycles.push(Cycle { t: s.t, f_avg: (s.theta - last_ref_theta) / span, levels_avg });
                (last_ref_t, last_ref_theta) = (s.t, s.theta);
                if !up {
                    up = true;
                    t_up = s.t;
                }
                if let Some((k, rel)) = self.fref_step
                    && ref_count == k
                {
                    tref /= 1.0 + rel;
                }
                t_ref_next += tref;
            }
            if up && dn && t_reset.is_none() {
                t_reset = Some(s.t + self.pfd.t_reset);
                tr.pe.push((s.t, t_dn - t_up));
            }
            if let Some(r) = t_reset
                && s.t >= r - 1e-18
            {
                up = false;
                dn = false;
                t_reset = None;
                tr.events += 1;
            }
            if s.t >= next_sample {
                record(&mut tr, &s);
                next_sample += dt_sample;
            }
        }
        tr.tref = tref;
        Ok(tr)
    }
}

impl Trace {
    /// Time after which every PFD cycle's |phase error| stays within tol (fraction of Tref) to the end, with at
    /// least `hold` such cycles; None if the loop never gets there.
    pub fn lock_time(&self, tol: f64, hold: usize) -> Option<f64> {
        let lim = tol * self.tref;
        let last_bad = self.pe.iter().rposition(|&(_, e)| e.abs() > lim);
        let first_good = last_bad.map_or(0, |i| i + 1);
        if self.pe.len() - first_good < hold {
            return None;
        }
        // a loop that stopped producing resets (pinned at a rail) is not locked
        let t_last = self.pe.last()?.0;
        if self.cycles.last().map_or(0.0, |c| c.t) - t_last > 3.0 * self.tref {
            return None;
        }
        Some(self.pe[first_good].0)
    }

    /// Mean phase error over the last k PFD cycles, in % of Tref (positive: the divider lags).
    pub fn final_pe_pct(&self, k: usize) -> f64 {
        let k = k.min(self.pe.len()).max(1);
        let tail = &self.pe[self.pe.len().saturating_sub(k)..];
        tail.iter().map(|p| p.1).sum::<f64>() / tail.len().max(1) as f64 / self.tref * 100.0
    }

    /// Effective control averaged over each reference cycle: (time at the cycle's end, sum of the levels).
    pub fn veff_cycles(&self) -> Vec<(f64, f64)> {
        let first = (0.0, self.veff.first().copied().unwrap_or(0.0));
        std::iter::once(first).chain(self.cycles.iter().map(|c| (c.t, c.levels_avg.iter().sum()))).collect()
    }

    /// Final effective control: mean over the last tenth of the cycles.
    pub fn veff_final(&self) -> f64 {
        let v = self.veff_cycles();
        let k = (v.len() / 10).max(1);
        v[v.len() - k..].iter().map(|p| p.1).sum::<f64>() / k as f64
    }

    /// Overshoot of the cycle-averaged effective control past its final value, in % of its travel; None for no
    /// travel.
    pub fn overshoot_pct(&self) -> Option<f64> {
        let v = self.veff_cycles();
        let (v0, vf) = (v[0].1, self.veff_final());
        let travel = vf - v0;
        if travel.abs() < 1e-3 * self.vdd {
            return None;
        }
        let peak = if travel > 0.0 {
            v.iter().map(|p| p.1).fold(f64::MIN, f64::max) - vf
        } else {
            vf - v.iter().map(|p| p.1).fold(f64::MAX, f64::min)
        };
        Some(peak.max(0.0) / travel.abs() * 100.0)
    }

    /// Frequency error of the last cycle's mean against M fref, as a fraction.
    pub fn final_freq_error(&self) -> f64 {
        let f = self.cycles.last().map_or(0.0, |c| c.f_avg);
        (f * self.tref / self.m - 1.0).abs()
    }

    /// The loop ran away: it did not lock and the code ended at a rail or the frequency far off.
    pub fn ran_away(&self) -> bool {
        let code = self.veff.last().copied().unwrap_or(0.0) / self.vdd;
        let at_rail = code < 0.02 || code > self.n as f64 - 0.02;
        self.lock_time(0.02, 10).is_none() && (at_rail || self.final_freq_error() > 0.05)
    }
}
