//! The design point of our PLL (x8, 8-16 MHz in, 64-128 MHz out, 1.2 V, sky130) from the hand analysis.
//!
//! The loop is held at every corner by windows, not by guesses of each corner: each block must keep its figure
//! inside its window at all five process corners from -40 to 125 C (these windows are the VCO's and the pump's
//! block rows in spec/spec.toml), and the loop is evaluated at every combination of the windows' ends:
//! - Kv_node: the local gain of the active node over the code span, `KV_WINDOW` of nominal;
//! - Icp x R: the pump's bias is defined by an xhrpoly resistor of the same kind as the zero resistor
//!   (I = V / R_bias), so the loop gain Icp Kv R / M sees the bias voltage's spread, `ICP_R_WINDOW`, not the
//!   resistor's; the resistor alone still moves the zero, by the kit's sheet corners and tc1 (`process`);
//! - C: the kit's MiM corners.
//!
//! Loop gain K = Icp Kv_node R / M (1/s), zero fz = 1/(2 pi R C1), ripple pole from C2 = C1 / b.

use crate::linear::Loop;
use crate::net::{NodeNet, Zero};
use crate::process;
use crate::timesim::{Pfd, Pump, Sim, Vco};
use crate::{Error, num};
use std::f64::consts::PI;
use std::fmt::Write;

// ---- the brief and the loop criteria ----
pub const M: f64 = 8.0;
pub const VDD: f64 = 1.2;
pub const FREF_LO: f64 = 8e6;
pub const FREF_HI: f64 = 16e6;
pub const T_LO: f64 = -40.0;
pub const T_HI: f64 = 125.0;
/// Closed-loop -3 dB bandwidth at most fref/10 at the 8 MHz reference, before trim; designed to 0.75 MHz.
pub const BW_MAX_HZ: f64 = FREF_LO / 10.0;
pub const BW_DESIGN_HZ: f64 = 0.75e6;
/// The brief's phase margin, with the PFD's sampling delay counted.
pub const PM_MIN_DEG: f64 = 45.0;
/// Without the sampling delay: 5 degrees more, for the parasitic poles the linear model leaves out.
pub const PM_CONT_MIN_DEG: f64 = 50.0;
/// The ripple pole at least 3 times below the lowest reference, so C2 filters the reference ripple.
pub const FP2_MAX_HZ: f64 = FREF_LO / 3.0;

// ---- windows the blocks must hold at all five corners, -40 .. 125 C (relative to nominal) ----
/// Mean per-node gain over the corners (the band trim re-centres the range, not the gain).
pub const KV_CORNER: (f64, f64) = (0.8, 1.2);
/// Local gain of the active node against its own mean, over its swing (the VCO's linearity).
pub const KV_LOCAL: (f64, f64) = (0.75, 4.0 / 3.0);
pub const KV_WINDOW: (f64, f64) = (KV_CORNER.0 * KV_LOCAL.0, KV_CORNER.1 * KV_LOCAL.1);
pub const ICP_R_WINDOW: (f64, f64) = (0.8, 1.25);

pub fn r_window() -> (f64, f64) {
    process::xhr_window(T_LO, T_HI)
}

/// MiM spread of a plate of this side over the kit's cap corners, relative to nominal.
pub fn c_window(side_um: f64) -> (f64, f64) {
    let n = process::mim_c(side_um);
    (process::mim_c_corner(side_um, -1.0) / n, process::mim_c_corner(side_um, 1.0) / n)
}

/// The loop's shape, independent of how it is built: K = Icp Kv R / M (1/s), fz (Hz), b = C1/C2.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Shape {
    pub k: f64,
    pub fz_hz: f64,
    pub b: f64,
}

impl Shape {
    /// A series-R loop with this shape, scaled by gain factor g, resistor factor r and capacitor factor c.
    fn at(&self, g: f64, r: f64, c: f64, fref: f64) -> Loop {
        // normalised: Icp Kv = M, so R = K, C1 = 1/(2 pi fz R)
        let rr = self.k * r;
        let c1 = c / (2.0 * PI * self.fz_hz * self.k);
        Loop {
            icp: g / r,
            kv_node: M,
            m: M,
            fref,
            net: NodeNet { c1, c2: c1 / self.b, zero: Zero::SeriesR { r: rr }, r_out: f64::INFINITY },
        }
    }
}

/// Worst case over the windows' ends.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Worst {
    pub bw_max_hz: f64,
    pub bw_min_hz: f64,
    pub pm_min_deg: f64,
    pub pm_sampled_min_deg: f64,
}

impl Worst {
    fn none() -> Worst {
        Worst { bw_max_hz: 0.0, bw_min_hz: f64::INFINITY, pm_min_deg: 180.0, pm_sampled_min_deg: 180.0 }
    }
    /// Takes one corner in: both ends of the bandwidth, the lowest phase margins.
    fn take(&mut self, l: &Loop) {
        let (_, pm, pms, bw) = l.quick();
        self.bw_max_hz = self.bw_max_hz.max(bw);
        self.bw_min_hz = self.bw_min_hz.min(bw);
        self.pm_min_deg = self.pm_min_deg.min(pm);
        self.pm_sampled_min_deg = self.pm_sampled_min_deg.min(pms);
    }
}

/// Every combination of the ends of the gain window g, the resistor window and the capacitor window.
pub fn worst(shape: &Shape, g: (f64, f64), r: (f64, f64), c: (f64, f64), fref: f64) -> Worst {
    let mut w = Worst::none();
    for gg in [g.0, g.1] {
        for rr in [r.0, r.1] {
            for cc in [c.0, c.1] {
                w.take(&shape.at(gg, rr, cc, fref));
            }
        }
    }
    w
}

/// The gain window before trim: Kv_node x (Icp x R).
pub fn gain_window() -> (f64, f64) {
    (KV_WINDOW.0 * ICP_R_WINDOW.0, KV_WINDOW.1 * ICP_R_WINDOW.1)
}

/// The smallest-capacitance shape that meets the criteria over the windows: for each b and fz, the largest K
/// whose worst bandwidth is BW_DESIGN_HZ, kept if its worst phase margins hold and its ripple pole b fz is at
/// most FP2_MAX_HZ; capacitance goes as 1/(fz K).
/// (The capacitor window is taken at a 28 um plate; it hardly depends on the size.)
pub fn search() -> Shape {
    let (g, r, c) = (gain_window(), r_window(), c_window(28.0));
    let mut best: Option<(f64, Shape)> = None;
    for b in [20.0, 30.0, 40.0, 60.0] {
        for i in 0..24 {
            let fz = 20e3 * (10f64).powf(i as f64 / 24.0); // 20 .. 200 kHz
            if b * fz > FP2_MAX_HZ {
                continue;
            }
            let (mut lo, mut hi) = (1e4f64, 1e9f64);
            for _ in 0..40 {
                let k = (lo * hi).sqrt();
                if worst(&Shape { k, fz_hz: fz, b }, g, r, c, FREF_LO).bw_max_hz > BW_DESIGN_HZ {
                    hi = k
                } else {
                    lo = k
                }
            }
            let s = Shape { k: lo, fz_hz: fz, b };
            let w = worst(&s, g, r, c, FREF_LO);
            if w.pm_min_deg >= PM_CONT_MIN_DEG && w.pm_sampled_min_deg >= PM_MIN_DEG {
                let metric = 1.0 / (fz * lo);
                if best.is_none_or(|(m, _)| metric < m) {
                    best = Some((metric, s));
                }
            }
        }
    }
    best.expect("some shape meets the criteria").1
}

/// Icp trim: Icp = I_LSB x (code + 1), 4 binary bits, nominal code 7.
pub const TRIM_BITS: u32 = 4;
pub const TRIM_NOM: u32 = 7;

/// Our PLL's design point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DesignPoint {
    pub n: usize,
    /// Mean VCO gain of one node over its swing, nominal (Hz/V).
    pub kv_node: f64,
    /// Frequency at code 0 and at code N, nominal (Hz).
    pub f_code0: f64,
    pub f_code_n: f64,
    /// Pump current at the nominal trim code (A).
    pub icp: f64,
    /// Series resistor at each node (ohm) and its xhrpoly body length (um).
    pub r: f64,
    /// Node capacitor C1 and ripple capacitor C2 as square MiM sides (um).
    pub c1_side_um: f64,
    pub c2_side_um: f64,
    /// PFD reset pulse, worst (s), and the pump's UP/DN mismatch and leakage it is allowed (fractions).
    pub t_reset_max: f64,
    pub updn_max: f64,
    pub leak_max: f64,
}

/// Chosen values (see `ccploop design` and README for the reasons): N = 8 nodes over a 50-150 MHz code span,
/// 1 uA of pump current, the search's shape (K 1.668e6 /s, fz 69.6 kHz, b 30) rounded to a 10 kOhm resistor and
/// MiM sides on the 5 nm grid. C2 is the node's whole capacitance beside C1 (its own MiM plus the node's
/// junctions, gates and wiring).
pub const POINT: DesignPoint = DesignPoint {
    n: 8,
    kv_node: 100e6 / 8.0 / VDD,
    f_code0: 50e6,
    f_code_n: 150e6,
    icp: 1.0e-6,
    r: 1.28e6,
    c1_side_um: 29.725,
    c2_side_um: 5.305,
    // the sc_hd PFD's reset pulse at 1.2 V is 1.0-1.5 ns in the kit's cell netlists (no junction areas) and 2.2-3.8 ns
    // extracted (issue 7): 4 ns is budgeted, and the pump's mismatch halved to 5 %, so that their product (the
    // static phase error it makes) stays what issue 5 budgeted
    t_reset_max: 4e-9,
    updn_max: 0.05,
    leak_max: 0.01,
};

impl DesignPoint {
    pub fn c1(&self) -> f64 {
        process::mim_c(self.c1_side_um)
    }
    pub fn c2(&self) -> f64 {
        process::mim_c(self.c2_side_um)
    }
    pub fn net(&self) -> NodeNet {
        NodeNet { c1: self.c1(), c2: self.c2(), zero: Zero::SeriesR { r: self.r }, r_out: f64::INFINITY }
    }
    /// The nominal loop at a reference frequency.
    pub fn nominal(&self, fref: f64) -> Loop {
        Loop { icp: self.icp, kv_node: self.kv_node, m: M, fref, net: self.net() }
    }
    pub fn df_node(&self) -> f64 {
        (self.f_code_n - self.f_code0) / self.n as f64
    }
    /// Its shape (K, fz, b).
    pub fn shape(&self) -> Shape {
        Shape {
            k: self.icp * self.kv_node * self.r / M,
            fz_hz: 1.0 / (2.0 * PI * self.r * self.c1()),
            b: self.c1() / self.c2(),
        }
    }
    /// Before trim: every combination of the windows' ends.
    pub fn before_trim(&self, fref: f64) -> Worst {
        worst(&self.shape(), gain_window(), r_window(), c_window(self.c1_side_um), fref)
    }
    /// After trim: the trim has cancelled the corner's mean gain to within half a trim step (the coarsest step
    /// the routine uses, at the lowest code it picks); what is left is the node's local gain against its mean,
    /// at the reference the loop then runs at.
    pub fn after_trim(&self, fref: f64) -> Worst {
        let code_lo = self.trim_codes().0 as f64;
        let half_step = 0.5 / (code_lo + 1.0);
        let g = (KV_LOCAL.0 * (1.0 - half_step), KV_LOCAL.1 * (1.0 + half_step));
        worst(&self.shape(), g, r_window(), c_window(self.c1_side_um), fref)
    }
    /// Trim codes the routine picks at the ends of the gain window (code + 1 proportional to 1/gain).
    pub fn trim_codes(&self) -> (u32, u32) {
        let (g_lo, g_hi) = (KV_CORNER.0 * ICP_R_WINDOW.0, KV_CORNER.1 * ICP_R_WINDOW.1);
        let code = |g: f64| (((TRIM_NOM + 1) as f64 / g).round() as u32).clamp(1, 1 << TRIM_BITS) - 1;
        (code(g_hi), code(g_lo))
    }
    /// Static phase error the pump mismatch, the PFD reset pulse and the pump leakage imply at the 16 MHz
    /// reference (the shorter period), in % of Tref.
    pub fn spe_pct(&self) -> f64 {
        (self.updn_max * self.t_reset_max * FREF_HI + self.leak_max) * 100.0
    }
    /// Area of the loop filter (um2): N x (C1 + C2 + R).
    pub fn filter_area(&self) -> f64 {
        self.n as f64
            * (process::mim_area(self.c1_side_um) + process::mim_area(self.c2_side_um) + process::xhr_area_for(self.r))
    }
}

/// Area estimates of the blocks around the filter (um2): their own issues draw them.
pub const AREA_PUMP_CELL: f64 = 60.0;
pub const AREA_VCO: f64 = 1500.0;
pub const AREA_DIGITAL: f64 = 1000.0;
pub const AREA_BIAS_TRIM: f64 = 600.0;
/// Wiring, wells and guard rings on top of the sum.
pub const AREA_OVERHEAD: f64 = 0.2;

pub fn core_area(d: &DesignPoint, filter: f64) -> f64 {
    (filter + d.n as f64 * AREA_PUMP_CELL + AREA_VCO + AREA_DIGITAL + AREA_BIAS_TRIM) * (1.0 + AREA_OVERHEAD)
}

/// One way of making the zero, built to the same loop shape.
#[derive(Clone, Debug)]
pub struct ZeroOption {
    pub name: &'static str,
    pub elements: String,
    pub worst: Worst,
    pub filter_area_um2: f64,
    /// Locked, a pump mismatch of updn_max over the reset pulse t_reset_max puts a charge doublet of
    /// dq = updn_max Icp t_reset on the node each reference cycle (the net charge is zero): the VCO's peak
    /// frequency excursion (Hz) and the phase it carries for the pulse's length (ps of the output).
    pub ripple_df_hz: f64,
    pub ripple_ps: f64,
    /// The zero element's thermal noise as kT/C on the VCO input: RMS frequency noise (Hz) and the period jitter
    /// it gives at mid-range (ps).
    pub noise_df_hz: f64,
    pub noise_ps: f64,
}

const KT: f64 = 1.380649e-23 * 300.0;

pub fn zero_options(d: &DesignPoint) -> Vec<ZeroOption> {
    let (c1, c2, r) = (d.c1(), d.c2(), d.r);
    let dq = d.updn_max * d.icp * d.t_reset_max;
    let fout = M * FREF_LO * 1.25; // mid-range output
    let series_worst = d.before_trim(FREF_LO);
    let cs = c1 * c2 / (c1 + c2);
    let series_ripple = d.kv_node * dq / c2;
    let series_ps = series_ripple * d.t_reset_max / fout * 1e12;
    let noise_r = d.kv_node * (KT / cs).sqrt();
    let noise_ps = noise_r / fout / fout * 1e12;
    let mut v = vec![ZeroOption {
        name: "series R at each node",
        elements: format!("N = {} x (R {:.2} MOhm, C1 {:.3} pF, C2 {:.1} fF)", d.n, r / 1e6, c1 * 1e12, c2 * 1e15),
        worst: series_worst,
        filter_area_um2: d.filter_area(),
        ripple_df_hz: series_ripple,
        ripple_ps: series_ps,
        noise_df_hz: noise_r,
        noise_ps,
    }];
    // shared rotating RC (thesis 4.6): 3 sections of R and C1; each node keeps C2; a transmission gate of
    // 2 x 0.42/0.35 um devices at the node and its share of the neighbour logic, about 25 um2 a node
    let sections = 3.0;
    v.push(ZeroOption {
        name: "shared rotating RC, 3 sections (thesis 4.6)",
        elements: format!(
            "3 x (R {:.2} MOhm, C1 {:.3} pF) + N x C2 {:.1} fF + N transmission gates",
            r / 1e6,
            c1 * 1e12,
            c2 * 1e15
        ),
        worst: series_worst,
        filter_area_um2: sections * (process::mim_area(d.c1_side_um) + process::xhr_area_for(r))
            + d.n as f64 * (process::mim_area(d.c2_side_um) + 25.0),
        ripple_df_hz: series_ripple,
        ripple_ps: series_ps,
        noise_df_hz: noise_r,
        noise_ps,
    });
    // proportional path into the VCO: kp = Icp Kv R, smoothed by tau_p = R C2; C1 + C2 a node; the zero is now
    // Icp Kv / (C kp): it moves with the pump current and the VCO gain (the bias no longer cancels R), and kp is
    // the VCO's own gain, held to the same corner window as Kv
    let kp = d.icp * d.kv_node * r;
    let g_int =
        (KV_WINDOW.0 * ICP_R_WINDOW.0 * r_window().1.recip(), KV_WINDOW.1 * ICP_R_WINDOW.1 * r_window().0.recip());
    let mut w = Worst::none();
    let (cw0, cw1) = c_window(d.c1_side_um);
    for gi in [g_int.0, g_int.1] {
        for gp in [KV_CORNER.0 * KV_LOCAL.0, KV_CORNER.1 * KV_LOCAL.1] {
            for cc in [cw0, cw1] {
                let l = Loop {
                    icp: d.icp * gi,
                    kv_node: d.kv_node,
                    m: M,
                    fref: FREF_LO,
                    net: NodeNet {
                        c1: (c1 + c2) * cc,
                        c2: 0.0,
                        zero: Zero::Proportional { kp_hz: kp * gp, tau_p: r * c2 },
                        r_out: f64::INFINITY,
                    },
                };
                w.take(&l);
            }
        }
    }
    v.push(ZeroOption {
        name: "proportional path into the VCO",
        elements: format!(
            "N x C {:.3} pF + a {:.1} MHz step while UP/DN, tau_p {:.0} ns",
            (c1 + c2) * 1e12,
            kp / 1e6,
            r * c2 * 1e9
        ),
        worst: w,
        filter_area_um2: d.n as f64 * process::mim_area(process::mim_side_for(c1 + c2)) + 150.0,
        // the doublet drives the proportional path: kp for dq/Icp seconds, smoothed over tau_p = R C2
        ripple_df_hz: kp * (dq / d.icp) / (r * c2),
        ripple_ps: kp * (dq / d.icp) / (r * c2) * d.t_reset_max / fout * 1e12,
        // no resistor: the proportional path's own transistor noise, not counted here
        noise_df_hz: 0.0,
        noise_ps: 0.0,
    });
    v
}

/// The design's loop in the time domain: preset one node below its lock code, 40 us, 20 % pk-pk hand-off
/// variation, the worst PFD reset pulse, and the UP/DN mismatch given.
pub fn lock_sim(d: &DesignPoint, fref: f64, mismatch: f64) -> Sim {
    let vco = Vco::Linear { f0: d.f_code0, kv_node: d.kv_node };
    let code = vco.code_for(M * fref, d.n, VDD);
    Sim {
        n: d.n,
        vdd: VDD,
        pump: Pump { icp: d.icp, var_pkpk: 0.2, updn_mismatch: mismatch, vt: 0.4, vdsat: 0.15 },
        net: d.net(),
        vco,
        m: M,
        fref,
        pfd: Pfd { t_reset: d.t_reset_max, t_dead: 50e-12 },
        init_code: (code - 1.0).max(0.0),
        init_phase: 0.0,
        fref_step: None,
        cycles: (40e-6 * fref) as usize,
        max_steps: 4_000_000,
        samples_per_cycle: 2,
    }
}

/// The most a design may take to lock in the time domain (us), and its largest settled phase error (% of Tref).
pub const LOCK_MAX_US: f64 = 20.0;
pub const PE_MAX_PCT: f64 = 0.01;
/// The brief's static phase error and core area rows, which the design's budgets must meet.
pub const SPE_MAX_PCT: f64 = 2.0;
pub const CORE_MAX_MM2: f64 = 0.02;

/// The loop's criteria over a window of corners, each inclusive: one line per criterion it misses (empty: met).
pub fn criteria_misses(w: &Worst) -> Vec<String> {
    let mut out = Vec::new();
    if w.bw_max_hz.is_nan() || w.bw_max_hz > BW_MAX_HZ {
        out.push(format!("bandwidth {} Hz above {BW_MAX_HZ} Hz", w.bw_max_hz));
    }
    if w.pm_min_deg.is_nan() || w.pm_min_deg < PM_CONT_MIN_DEG {
        out.push(format!("phase margin {} deg below {PM_CONT_MIN_DEG} deg", w.pm_min_deg));
    }
    if w.pm_sampled_min_deg.is_nan() || w.pm_sampled_min_deg < PM_MIN_DEG {
        out.push(format!("sampled phase margin {} deg below {PM_MIN_DEG} deg", w.pm_sampled_min_deg));
    }
    out
}

/// Lock in the time domain: a lock (None: none within the run's cycle count) within LOCK_MAX_US, settled within
/// PE_MAX_PCT either way. One line per miss.
pub fn lock_misses(lock_us: Option<f64>, pe_pct: f64) -> Vec<String> {
    let mut out = Vec::new();
    match lock_us {
        None => out.push("no lock within the run's cycle count".into()),
        Some(t) if t.is_nan() || t > LOCK_MAX_US => out.push(format!("lock after {t} us, above {LOCK_MAX_US} us")),
        Some(_) => {}
    }
    if pe_pct.is_nan() || pe_pct.abs() > PE_MAX_PCT {
        out.push(format!("settled phase error {pe_pct} % of Tref, beyond {PE_MAX_PCT} %"));
    }
    out
}

/// The budgets the brief's rows set: static phase error and core area. One line per miss.
pub fn budget_misses(spe_pct: f64, core_mm2: f64) -> Vec<String> {
    let mut out = Vec::new();
    if spe_pct.is_nan() || spe_pct > SPE_MAX_PCT {
        out.push(format!("static phase error budget {spe_pct} % above {SPE_MAX_PCT} %"));
    }
    if core_mm2.is_nan() || core_mm2 > CORE_MAX_MM2 {
        out.push(format!("core area {core_mm2} mm2 above {CORE_MAX_MM2} mm2"));
    }
    out
}

/// Lock time (us, phase error within 1 % of Tref to the end) and final phase error (% of Tref) of `lock_sim`.
pub fn time_domain(d: &DesignPoint, fref: f64, mismatch: f64) -> Result<(Option<f64>, f64), Error> {
    let tr = lock_sim(d, fref, mismatch).run()?;
    Ok((tr.lock_time(0.01, 20).map(|t| t * 1e6), tr.final_pe_pct(20)))
}

/// `key value` lines of the design point and its checks (ccploop design).
pub fn report_kv(d: &DesignPoint) -> String {
    let mut s = String::new();
    let mut kv = |k: &str, v: String| {
        let _ = writeln!(s, "{k} {v}");
    };
    let nom = d.nominal(FREF_LO).report();
    let nom16 = d.nominal(FREF_HI).report();
    kv("n", d.n.to_string());
    kv("vdd_v", num(VDD));
    kv("m", num(M));
    kv("kv_node_hz_per_v", num(d.kv_node));
    kv("df_node_hz", num(d.df_node()));
    kv("f_code0_hz", num(d.f_code0));
    kv("f_coden_hz", num(d.f_code_n));
    kv("icp_a", num(d.icp));
    kv("icp_trim_bits", TRIM_BITS.to_string());
    kv("icp_trim_nominal_code", TRIM_NOM.to_string());
    kv("icp_lsb_a", num(d.icp / (TRIM_NOM + 1) as f64));
    let (tc_lo, tc_hi) = d.trim_codes();
    kv("icp_trim_code_range", format!("{tc_lo}..{tc_hi}"));
    kv("zero", "series-r".into());
    kv("r_node_ohm", num(d.r));
    kv("r_node_length_um", num(process::xhr_len_for(d.r)));
    kv("c1_node_f", num(d.c1()));
    kv("c1_side_um", num(d.c1_side_um));
    kv("c2_node_f", num(d.c2()));
    kv("c2_side_um", num(d.c2_side_um));
    kv("icp_r_v", num(d.icp * d.r));
    kv("fz_hz", num(nom.fz_hz));
    kv("fp2_hz", num(nom.fp2_hz));
    kv("fc_hz", num(nom.fc_hz));
    kv("bw3db_hz", num(nom.bw3db_hz));
    kv("pm_deg", num(nom.pm_deg));
    kv("pm_sampled_8mhz_deg", num(nom.pm_sampled_deg));
    kv("pm_sampled_16mhz_deg", num(nom16.pm_sampled_deg));
    kv("zeta", num(nom.zeta));
    for (name, fref) in [("8mhz", FREF_LO), ("16mhz", FREF_HI)] {
        let b = d.before_trim(fref);
        kv(&format!("before_trim_{name}_bw_max_hz"), num(b.bw_max_hz));
        kv(&format!("before_trim_{name}_bw_min_hz"), num(b.bw_min_hz));
        kv(&format!("before_trim_{name}_pm_min_deg"), num(b.pm_min_deg));
        kv(&format!("before_trim_{name}_pm_sampled_min_deg"), num(b.pm_sampled_min_deg));
        let a = d.after_trim(fref);
        kv(&format!("after_trim_{name}_bw_window_hz"), format!("{}..{}", num(a.bw_min_hz), num(a.bw_max_hz)));
        kv(&format!("after_trim_{name}_pm_min_deg"), num(a.pm_min_deg));
    }
    kv("spe_budget_pct", num(d.spe_pct()));
    for (i, z) in zero_options(d).iter().enumerate() {
        kv(&format!("zero{i}_name"), z.name.replace([' ', ','], "_"));
        kv(&format!("zero{i}_bw_max_hz"), num(z.worst.bw_max_hz));
        kv(&format!("zero{i}_pm_min_deg"), num(z.worst.pm_min_deg));
        kv(&format!("zero{i}_pm_sampled_min_deg"), num(z.worst.pm_sampled_min_deg));
        kv(&format!("zero{i}_filter_area_um2"), num(z.filter_area_um2));
        kv(&format!("zero{i}_ripple_ps"), num(z.ripple_ps));
        kv(&format!("zero{i}_noise_jitter_ps"), num(z.noise_ps));
    }
    kv("filter_area_um2", num(d.filter_area()));
    kv("core_area_estimate_mm2", num(core_area(d, d.filter_area()) * 1e-6));
    s
}

fn khz(v: f64) -> String {
    format!("{:.0} kHz", v / 1e3)
}

/// The design point as the Markdown README embeds (`ccploop design --md`).
pub fn report_md(d: &DesignPoint) -> String {
    let mut s = String::new();
    let nom = d.nominal(FREF_LO).report();
    let (r_lo, r_hi) = r_window();
    let (c_lo, c_hi) = c_window(d.c1_side_um);
    let (g_lo, g_hi) = gain_window();
    let (tc_lo, tc_hi) = d.trim_codes();
    let _ = writeln!(s, "| quantity | value | why |");
    let _ = writeln!(s, "|---|---|---|");
    let mut row = |q: &str, v: String, why: &str| {
        let _ = writeln!(s, "| {q} | {v} | {why} |");
    };
    row(
        "nodes N",
        d.n.to_string(),
        "total capacitance does not depend on N (C1 goes as Kv/N); the series R grows as N, its area as N^2; 8 nodes keep the node step at 12.5 MHz and Icp R at 1.3 V",
    );
    row(
        "code span, tt 27 C",
        format!("{:.0} to {:.0} MHz", d.f_code0 / 1e6, d.f_code_n / 1e6),
        "ratio 3: with 10 % kept at each end, one of four band-trim settings covers 64-128 MHz over a x1.9 spread of the ring's speed",
    );
    row("per-node gain Kv_node, mean", format!("{:.2} MHz/V", d.kv_node / 1e6), "code span / (N x 1.2 V)");
    row("node step", format!("{:.1} MHz", d.df_node() / 1e6), "Kv_node x 1.2 V");
    row(
        "pump current Icp",
        format!("{:.2} uA at trim code {TRIM_NOM} of 0..{}", d.icp * 1e6, (1 << TRIM_BITS) - 1),
        "capacitance goes as Icp; below about 1 uA the pump's off-leakage at 125 C (lvt, a few nA) passes 1 % of Icp",
    );
    row(
        "Icp trim",
        format!(
            "{TRIM_BITS} binary bits, Icp = {:.0} nA x (code + 1); the routine uses codes {tc_lo}..{tc_hi}",
            d.icp / (TRIM_NOM + 1) as f64 * 1e9
        ),
        "spans the x4.2 gain window before trim with half a step (at most 10 %) left",
    );
    row(
        "zero",
        format!("series R at each node: {:.2} MOhm of 0.35 um xhrpoly, {:.1} um", d.r / 1e6, process::xhr_len_for(d.r)),
        "a zero set by passives only; see the comparison below",
    );
    row(
        "node capacitor C1",
        format!("{:.3} pF, MiM {} x {} um", d.c1() * 1e12, d.c1_side_um, d.c1_side_um),
        "fz = 1/(2 pi R C1)",
    );
    row(
        "ripple capacitance C2",
        format!(
            "{:.1} fF (C1/{:.0}) in all, MiM {} um a side less the node's own",
            d.c2() * 1e15,
            d.c1() / d.c2(),
            d.c2_side_um
        ),
        "ripple pole at most fref/3 (8 MHz)",
    );
    row(
        "Icp x R",
        format!("{:.2} V", d.icp * d.r),
        &format!("the proportional kick; C2 absorbs pulses much shorter than R C2 = {:.0} ns", d.r * d.c2() * 1e9),
    );
    row(
        "pump bias",
        "from an xhrpoly resistor of the zero's kind".into(),
        &format!(
            "Icp R then holds to the bias voltage's spread, not the resistor's (x{:.1} over corners and temperature)",
            r_hi / r_lo
        ),
    );
    row(
        "PFD reset, UP/DN mismatch, leakage",
        format!(
            "<= {:.0} ns, <= {:.0} %, <= {:.0} % of Icp",
            d.t_reset_max * 1e9,
            d.updn_max * 100.0,
            d.leak_max * 100.0
        ),
        &format!("static phase error {:.2} % of Tref at 16 MHz, inside the 2 % row", d.spe_pct()),
    );
    let _ = writeln!(s);
    let _ = writeln!(
        s,
        "Nominal loop: fc {}, -3 dB bandwidth {}, phase margin {:.1} deg ({:.1} with the PFD's sampling delay at 8 MHz), \
         zeta {:.2}, fz {}, fp2 {}.\n",
        khz(nom.fc_hz),
        khz(nom.bw3db_hz),
        nom.pm_deg,
        nom.pm_sampled_deg,
        nom.zeta,
        khz(nom.fz_hz),
        khz(nom.fp2_hz)
    );
    let _ = writeln!(
        s,
        "Windows held at every end (five process corners, -40 to 125 C): Kv_node x{:.2} .. x{:.2} (corner mean \
         x{:.1} .. x{:.1}, local over a node's swing x{:.2} .. x{:.2}), Icp R x{:.2} .. x{:.2}, so loop gain x{:.2} .. x{:.2}; \
         R x{:.3} .. x{:.3} (sheet corners, tc1 {:.2e}/K); C x{:.3} .. x{:.3}.\n",
        KV_WINDOW.0,
        KV_WINDOW.1,
        KV_CORNER.0,
        KV_CORNER.1,
        KV_LOCAL.0,
        KV_LOCAL.1,
        ICP_R_WINDOW.0,
        ICP_R_WINDOW.1,
        g_lo,
        g_hi,
        r_lo,
        r_hi,
        process::xhr_tc1(process::XHR_RS),
        c_lo,
        c_hi
    );
    let _ = writeln!(s, "| reference | trim | -3 dB bandwidth | phase margin | with sampling delay |");
    let _ = writeln!(s, "|---|---|---|---|---|");
    for (name, fref) in [("8 MHz", FREF_LO), ("16 MHz", FREF_HI)] {
        let b = d.before_trim(fref);
        let a = d.after_trim(fref);
        let _ = writeln!(
            s,
            "| {name} | before | {} .. {} (limit {}) | >= {:.1} deg | >= {:.1} deg |",
            khz(b.bw_min_hz),
            khz(b.bw_max_hz),
            khz(BW_MAX_HZ),
            b.pm_min_deg,
            b.pm_sampled_min_deg
        );
        let _ = writeln!(
            s,
            "| {name} | after | {} .. {} | >= {:.1} deg | >= {:.1} deg |",
            khz(a.bw_min_hz),
            khz(a.bw_max_hz),
            a.pm_min_deg,
            a.pm_sampled_min_deg
        );
    }
    let _ = writeln!(s);
    let _ = writeln!(s, "| zero | elements | worst PM (sampled) | worst bandwidth | filter area | ripple | R noise |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|");
    for z in zero_options(d) {
        let _ = writeln!(
            s,
            "| {} | {} | {:.1} deg ({:.1}) | {} | {:.0} um2 | {:.2} ps | {:.2} ps |",
            z.name,
            z.elements,
            z.worst.pm_min_deg,
            z.worst.pm_sampled_min_deg,
            khz(z.worst.bw_max_hz),
            z.filter_area_um2,
            z.ripple_ps,
            z.noise_ps
        );
    }
    let _ = writeln!(s);
    let _ = writeln!(
        s,
        "Core area estimate: filter {:.0} um2 + pumps {:.0} + VCO {:.0} + PFD, divider and drivers {:.0} + bias and \
         trims {:.0}, plus {:.0} % for wiring and wells = {:.4} mm2 (limit 0.02).",
        d.filter_area(),
        d.n as f64 * AREA_PUMP_CELL,
        AREA_VCO,
        AREA_DIGITAL,
        AREA_BIAS_TRIM,
        AREA_OVERHEAD * 100.0,
        core_area(d, d.filter_area()) * 1e-6
    );
    s
}
