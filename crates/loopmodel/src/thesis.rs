//! The thesis' comparison (Allan thesis, sections 3.4 and 3.4.1) with
//! numbers: one control node (R 10 kOhm, C1 42 pF, C2 400 fF, Figure 3.8) against ten nodes with equal
//! total capacitance (C1/10 and C2/10 a node, Kv/10 a node), once with R scaled x10 (exactly equivalent) and once
//! with R unscaled (section 4.5.3: the zero moves out N times and phase margin drops), each with
//! 0 %, 20 % and 50 % peak-to-peak pump-current variation at hand-off (Figure 3.9).
//!
//! Readings of what the OCR leaves illegible (the text drops decimal points):
//! - Figure 3.8's ten-node values "C1=42pF C^OfF" (section 3.4) read as 4.2 pF and 40 fF, as "1/N the requirements"
//!   (section 3.4) says.
//! - "a single control-voltage PLL with Kv/10" (section 3.4) read as: each of the ten nodes has a tenth of the single
//!   node's gain, so the ten-node loop seen from its active node is the one-node loop (section 4.5.1, "Kv reduced
//!   to Kv/N").
//!
//! Values the thesis does not give, chosen here and stated in the table:
//! - M = 1 and fref = 50 MHz: the thesis' loop analysis assumes M = 1 (section 2.4) and its system simulator runs
//!   with a 50 MHz reference (section 3.1).
//! - Kv = 100 MHz/V for the single node, 10 MHz/V a node for ten (section 3.2's "10MHz/V" a signal); the swing is
//!   normalised to 1 V (Figure 3.7's "Normalized Vc").
//! - Icp = 5 uA: with R, C1 and Kv above it gives zeta 0.72 (phase margin 65 deg) for the single node, and keeps
//!   Icp x R of the x10 resistor (0.5 V) inside the 1 V swing.
//! - f0 = 5 MHz at code 0, so the loop locks at 0.45 of the single node's swing (4.5 of ten nodes), where
//!   Figure 3.9 settles.
//! - PFD reset 200 ps; dead zone 40 ps (section 3.3.3); square-law switch threshold 0.3 V, headroom 0.1 V.

use crate::Error;
use crate::handoff;
use crate::linear::Loop;
use crate::net::{NodeNet, Zero};
use crate::num;
use crate::plot::{self, Axes, Series};
use crate::timesim::{Pfd, Pump, Sim, Trace, Vco};
use std::fmt::Write;
use std::path::Path;

pub const ICP: f64 = 5e-6;
pub const KV: f64 = 100e6;
pub const M: f64 = 1.0;
pub const FREF: f64 = 50e6;
pub const VDD: f64 = 1.0;
pub const R: f64 = 10e3;
pub const C1: f64 = 42e-12;
pub const C2: f64 = 400e-15;
pub const F0: f64 = 5e6;
/// Reference cycles simulated (10 us at 50 MHz).
pub const CYCLES: usize = 500;
/// Lock: every PFD cycle's phase error within 1 % of Tref, for at least 20 cycles to the end.
pub const LOCK_TOL: f64 = 0.01;
pub const LOCK_HOLD: usize = 20;

#[derive(Clone, Debug)]
pub struct Case {
    pub name: String,
    pub n: usize,
    pub r_node: f64,
    pub var_pkpk: f64,
    pub sim: Sim,
    pub lin: Loop,
}

fn case(n: usize, r_scaled: bool, var_pkpk: f64) -> Case {
    let k = n as f64;
    let r_node = if r_scaled { R * k } else { R };
    let net = NodeNet { c1: C1 / k, c2: C2 / k, zero: Zero::SeriesR { r: r_node }, r_out: f64::INFINITY };
    let kv_node = KV / k;
    let name = match (n, r_scaled) {
        (1, _) => "N=1".to_string(),
        (_, true) => format!("N={n}, R x{n}, {:.0} % pk-pk", var_pkpk * 100.0),
        (_, false) => format!("N={n}, R unscaled, {:.0} % pk-pk", var_pkpk * 100.0),
    };
    let sim = Sim {
        n,
        vdd: VDD,
        pump: Pump { icp: ICP, var_pkpk, updn_mismatch: 0.0, vt: 0.3, vdsat: 0.1 },
        net,
        vco: Vco::Linear { f0: F0, kv_node },
        m: M,
        fref: FREF,
        pfd: Pfd { t_reset: 200e-12, t_dead: 40e-12 },
        init_code: 0.0,
        init_phase: 0.0,
        fref_step: None,
        cycles: CYCLES,
        max_steps: 2_000_000,
        samples_per_cycle: 4,
    };
    Case { name, n, r_node, var_pkpk, sim, lin: Loop { icp: ICP, kv_node, m: M, fref: FREF, net } }
}

/// The seven cases: one node, then ten nodes with R x10 and with R unscaled, each at 0, 20 and 50 % pk-pk.
pub fn cases() -> Vec<Case> {
    let mut v = vec![case(1, true, 0.0)];
    for scaled in [true, false] {
        for var in [0.0, 0.2, 0.5] {
            v.push(case(10, scaled, var));
        }
    }
    v
}

#[derive(Clone, Debug)]
pub struct Row {
    pub name: String,
    pub n: usize,
    pub r_node: f64,
    pub c1: f64,
    pub c2: f64,
    pub kv_node: f64,
    pub var_pkpk: f64,
    pub spread: handoff::Spread,
    pub fz_hz: f64,
    pub lock_us: Option<f64>,
    pub overshoot_pct: Option<f64>,
    pub final_pe_pct: f64,
}

pub fn run_case(c: &Case) -> Result<(Row, Trace), Error> {
    let tr = c.sim.run()?;
    let rep = c.lin.report();
    Ok((
        Row {
            name: c.name.clone(),
            n: c.n,
            r_node: c.r_node,
            c1: c.lin.net.c1,
            c2: c.lin.net.c2,
            kv_node: c.lin.kv_node,
            var_pkpk: c.var_pkpk,
            spread: handoff::spread(&c.lin, c.var_pkpk),
            fz_hz: rep.fz_hz,
            lock_us: tr.lock_time(LOCK_TOL, LOCK_HOLD).map(|t| t * 1e6),
            overshoot_pct: tr.overshoot_pct(),
            final_pe_pct: tr.final_pe_pct(20),
        },
        tr,
    ))
}

pub fn run() -> Result<Vec<(Row, Trace)>, Error> {
    cases().iter().map(run_case).collect()
}

/// Three significant digits, plain: 10, 4.2, 0.04.
fn sig(v: f64) -> String {
    let d = (2 - v.abs().log10().floor() as i32).max(0) as usize;
    let s = format!("{v:.d$}");
    if s.contains('.') { s.trim_end_matches('0').trim_end_matches('.').to_string() } else { s }
}

/// Fixed decimals without a negative zero.
fn fixed(v: f64, d: usize) -> String {
    let s = format!("{v:.d$}");
    if s.trim_start_matches('-').chars().all(|c| c == '0' || c == '.') {
        s.trim_start_matches('-').to_string()
    } else {
        s
    }
}

fn range(lo: f64, hi: f64, digits: usize) -> String {
    if (hi - lo).abs() < 0.5 * 10f64.powi(-(digits as i32)) {
        format!("{lo:.digits$}")
    } else {
        format!("{lo:.digits$} .. {hi:.digits$}")
    }
}

/// The comparison table, Markdown.
pub fn table_md(rows: &[Row]) -> String {
    let mut s = String::new();
    let _ = writeln!(
        s,
        "Chosen values: Icp {} uA, Kv {} MHz/V (single node; Kv/N a node), M {}, fref {} MHz, swing {} V (normalised), \
         f0 {} MHz; PFD reset 200 ps, dead zone 40 ps. Bandwidth and phase margin from the linear model over the \
         pump current's pk-pk range; lock time (phase error within {} % of Tref to the end), overshoot of the \
         effective control and final phase error from the time-domain simulator, from an all-zero code.\n",
        ICP * 1e6,
        KV / 1e6,
        M,
        FREF / 1e6,
        VDD,
        F0 / 1e6,
        LOCK_TOL * 100.0
    );
    let _ = writeln!(
        s,
        "| case | R a node | C1 a node | C2 a node | Kv a node | fz | bandwidth (-3 dB) | phase margin | lock time | overshoot | final phase error |"
    );
    let _ = writeln!(s, "|---|---|---|---|---|---|---|---|---|---|---|");
    for r in rows {
        let _ = writeln!(
            s,
            "| {} | {} kOhm | {} pF | {} fF | {} MHz/V | {:.0} kHz | {} kHz | {} deg | {} | {} | {} |",
            r.name,
            sig(r.r_node / 1e3),
            sig(r.c1 * 1e12),
            sig(r.c2 * 1e15),
            sig(r.kv_node / 1e6),
            r.fz_hz / 1e3,
            range(r.spread.bw_lo_hz / 1e3, r.spread.bw_hi_hz / 1e3, 0),
            range(r.spread.pm_lo_deg, r.spread.pm_hi_deg, 1),
            r.lock_us.map_or("not locked in 10 us".into(), |t| format!("{t:.2} us")),
            r.overshoot_pct.map_or("-".into(), |o| format!("{o:.1} %")),
            match r.lock_us {
                Some(_) => format!("{} % Tref", fixed(r.final_pe_pct, 3)),
                None => format!("{} % Tref, still ringing", fixed(r.final_pe_pct, 1)),
            }
        );
    }
    s
}

/// Key-value lines of the table, for the CLI.
pub fn table_kv(rows: &[Row]) -> String {
    let mut s = String::new();
    for (i, r) in rows.iter().enumerate() {
        let _ = writeln!(s, "case{i}_name {}", r.name.replace(' ', "_").replace(',', ""));
        let _ = writeln!(s, "case{i}_bw_lo_hz {}", num(r.spread.bw_lo_hz));
        let _ = writeln!(s, "case{i}_bw_hi_hz {}", num(r.spread.bw_hi_hz));
        let _ = writeln!(s, "case{i}_pm_lo_deg {}", num(r.spread.pm_lo_deg));
        let _ = writeln!(s, "case{i}_pm_hi_deg {}", num(r.spread.pm_hi_deg));
        let _ = writeln!(s, "case{i}_lock_us {}", r.lock_us.map_or("none".into(), num));
        let _ = writeln!(s, "case{i}_overshoot_pct {}", r.overshoot_pct.map_or("none".into(), num));
        let _ = writeln!(s, "case{i}_final_pe_pct {}", num(r.final_pe_pct));
    }
    s
}

/// Cycle-averaged values against time in us, up to t_max.
fn us(tr: &Trace, y: impl Fn(&[f64]) -> f64, t_max: f64) -> Vec<(f64, f64)> {
    let first = (0.0, y(&tr.levels[0]));
    std::iter::once(first)
        .chain(tr.cycles.iter().filter(|c| c.t <= t_max).map(|c| (c.t * 1e6, y(&c.levels_avg))))
        .collect()
}

/// Axes of a plot against time, 0 to 8 us.
fn time_axes<'a>(title: &'a str, y_desc: &'a str, y_max: f64) -> Axes<'a> {
    Axes { title, x_desc: "time (us)", y_desc, x: (0.0, 8.0), y: (0.0, y_max), log_x: false }
}

/// The plots: acquisition overlaid (Figure 3.8), the ten node voltages, the current variation (Figure 3.9) and
/// both Bode plots.
pub fn plots(dir: &Path, runs: &[(Row, Trace)]) -> Result<Vec<String>, Error> {
    let t_max = 8e-6;
    let by = |name_start: &str| runs.iter().find(|(r, _)| r.name.starts_with(name_start)).map(|(_, t)| t).unwrap();
    let one = by("N=1");
    let scaled = by("N=10, R x10, 0 %");
    let unscaled = by("N=10, R unscaled, 0 %");
    let norm = |tr: &Trace| {
        let k = tr.n as f64;
        us(tr, |l| l.iter().sum::<f64>() / k, t_max)
    };
    let mut files = Vec::new();
    let f = "acquisition.svg";
    plot::lines(
        &dir.join(f),
        &time_axes("Acquisition from an all-zero code: effective control / N", "control (V, one node's swing)", 0.8),
        &[
            Series { name: "N=1 Vc".into(), points: norm(one), color: 0, width: 3 },
            Series { name: "N=10 Veff/10, R x10".into(), points: norm(scaled), color: 1, width: 1 },
            Series { name: "N=10 Veff/10, R unscaled".into(), points: norm(unscaled), color: 2, width: 1 },
        ],
    )?;
    files.push(f.to_string());
    let f = "nodes.svg";
    let mut s: Vec<Series> = (0..10)
        .map(|k| Series { name: format!("V{k}"), points: us(scaled, |l| l[k], t_max), color: 1 + k % 7, width: 1 })
        .collect();
    s.push(Series { name: "Veff/10".into(), points: norm(scaled), color: 0, width: 3 });
    plot::lines(
        &dir.join(f),
        &time_axes(
            "N=10, R x10: the ten node voltages (thermometer code) and the effective control",
            "node level (V)",
            1.05,
        ),
        &s,
    )?;
    files.push(f.to_string());
    let f = "variation.svg";
    let var: Vec<Series> = [0.0, 0.2, 0.5]
        .iter()
        .enumerate()
        .map(|(j, v)| {
            let tr = by(&format!("N=10, R x10, {:.0} %", v * 100.0));
            Series {
                name: format!("{:.0} % pk-pk", v * 100.0),
                points: us(tr, |l| l.iter().sum(), t_max),
                color: j,
                width: if j == 0 { 3 } else { 1 },
            }
        })
        .collect();
    plot::lines(
        &dir.join(f),
        &time_axes(
            "N=10, R x10: acquisition with 0, 20 and 50 % pk-pk pump current at hand-off",
            "effective control Veff (V)",
            6.0,
        ),
        &var,
    )?;
    files.push(f.to_string());
    let f = "bode.svg";
    let lin_of = |name: &str| cases().into_iter().find(|c| c.name.starts_with(name)).unwrap().lin;
    let curves = [("N=1 (= N=10, R x10)", lin_of("N=1")), ("N=10, R unscaled", lin_of("N=10, R unscaled, 0"))];
    let bodes: Vec<_> = curves.iter().map(|(_, l)| l.bode(1e4, 1e9, 40)).collect();
    let mag: Vec<Series> = curves
        .iter()
        .zip(&bodes)
        .enumerate()
        .map(|(j, ((n, _), b))| Series {
            name: n.to_string(),
            points: b.iter().map(|p| (p.0, p.1)).collect(),
            color: j + 1,
            width: 2,
        })
        .collect();
    let ph: Vec<Series> = curves
        .iter()
        .zip(&bodes)
        .enumerate()
        .map(|(j, ((n, _), b))| Series {
            name: n.to_string(),
            points: b.iter().map(|p| (p.0, p.2)).collect(),
            color: j + 1,
            width: 2,
        })
        .collect();
    plot::stacked(
        &dir.join(f),
        &[
            (
                Axes {
                    title: "Open loop |L(f)|",
                    x_desc: "f (Hz)",
                    y_desc: "dB",
                    x: (1e4, 1e9),
                    y: (-80.0, 80.0),
                    log_x: true,
                },
                mag,
            ),
            (
                Axes {
                    title: "Open loop phase of L(f)",
                    x_desc: "f (Hz)",
                    y_desc: "degrees",
                    x: (1e4, 1e9),
                    y: (-180.0, -90.0),
                    log_x: true,
                },
                ph,
            ),
        ],
    )?;
    files.push(f.to_string());
    Ok(files)
}
