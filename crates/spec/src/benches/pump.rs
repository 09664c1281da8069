//! pump: the pump block (`ccp_pump_n{N}`: N pump slices and their bias generator with its 4-bit Icp trim, issue 15)
//! at its design point (ccploop design: Icp 1 uA at trim code 7, 125 nA a step; a 1.28 MOhm zero resistor of
//! 0.35 um xhrpoly). bench/pump at each PVT point: every node's UP and DN current over its swing at codes 4, 7 and
//! 11 (UP/DN mismatch, flatness, the array's whole current through a hand-off), the trim codes 0..15 at the middle
//! node (LSB, monotonic sense, a code against its bits), each node's filter (its zero resistor, C1 and C2, by an AC
//! probe fit to the network) and Icp x R with that R, idle leakage at the run's temperature and at 125 C, the bias's
//! start-up from a supply ramp and its power, and each node's current by a transient (its charge rate on its own
//! filter at trim code 1, taken to code 7 by the trim's ratio) against the DC bench; and at the middle node, free on
//! its own filter, the net charge a cycle of UP and DN pulsed together as the PFD's reset pulses them in lock (4 ns
//! every 62.5 ns), with its cross-check (a lone UP pulse read so on the free node against the same pulse into the
//! node held, by its source's current).
//!
//! Not built until the block is in the flow: ccpc's `ccp_pump_n{N}` and its harness
//! (crates/ccp/src/cells/pump/harness.rs) must be merged and the Makefile must name the block's netlist
//! (`TOP_pump`); then `built` flips to true, and the gate cases are written again.

use super::{Bench, Term, no_matches};
use crate::Error;
use crate::cases::{K, Kv, N_CELLS};
use crate::figures::{Kind, Sample, Source, Value, bench_figure, key_figure, pair_figure, xcheck_cells, xcheck_pct};
use crate::measure::MeasureFile;
use crate::readme::{fmt_or, pair, span, worst};
use crate::run::RunId;
use crate::spec::Spec;
use std::fmt::Write;

macro_rules! fig {
    ($name:literal, $kind:expr, $raw:expr, $keys:expr, $compute:expr) => {
        bench_figure!("pump", Source::Bench, $name, $kind, $raw, $keys, $compute)
    };
}

/// The PFD's longest reset pulse and the shortest reference period the design point budgets the static phase
/// error with (ccploop design; rows pfd.reset and pll.spe): mismatch x reset / Tref.
pub const RESET_NS: f64 = 4.0;
pub const TREF_NS: f64 = 62.5;

/// The codes the swing is swept at (the used span's ends and the nominal).
const CODES: [u32; 3] = [7, 4, 11];

/// The flatness keys: I(V)/I(mid) at the window's ends, UP and DN, each code.
const FLAT: [&str; 12] = [
    "pump_flat_up_lo_c7",
    "pump_flat_up_hi_c7",
    "pump_flat_dn_lo_c7",
    "pump_flat_dn_hi_c7",
    "pump_flat_up_lo_c4",
    "pump_flat_up_hi_c4",
    "pump_flat_dn_lo_c4",
    "pump_flat_dn_hi_c4",
    "pump_flat_up_lo_c11",
    "pump_flat_up_hi_c11",
    "pump_flat_dn_lo_c11",
    "pump_flat_dn_hi_c11",
];

/// The pulse pair's keys: its net charge a cycle (fC, logical sense), node N/2's DC UP and DN currents at code 7
/// (uA) that the deck takes Icp from, and the deck's own static phase error (% Tref), which must agree.
const QBAL: [&str; 4] = ["pump_qpair_fC", "pump_qpair_iup_uA", "pump_qpair_idn_uA", "pump_qpair_spe_pct"];

const HANDOFF: [&str; 4] = ["pump_ho_up_min_x", "pump_ho_up_max_x", "pump_ho_dn_min_x", "pump_ho_dn_max_x"];

/// Each node's filter by the AC fit: (figure, the node's key prefix, its least, its greatest, what, unit).
pub const FILTER: [(&str, &str, &str, &str, &str, &str); 3] = [
    ("pump_c1", "pump_c1_fF_", "pump_c1_min_fF", "pump_c1_max_fF", "C1", "fF"),
    ("pump_c2", "pump_c2_fF_", "pump_c2_min_fF", "pump_c2_max_fF", "C2", "fF"),
    ("pump_rz", "pump_rz_ohm_", "pump_rz_min_ohm", "pump_rz_max_ohm", "R", "ohm"),
];

pub static BENCH: Bench = Bench {
    name: "pump",
    block: "pump",
    built: true,
    figures: &[
        pair_figure!("pump_icp", "pump", "pump_icp_min_uA", "pump_icp_max_uA"),
        pair_figure!("pump_icp_r", "pump", "pump_icp_r_min_V", "pump_icp_r_max_V"),
        key_figure!("pump_updn_pct", "pump"),
        key_figure!("pump_leak_pct", "pump"),
        key_figure!("pump_trim_lsb_pct", "pump"),
        key_figure!("pump_trim_step_min_lsb", "pump"),
        fig!("pump_flat", Kind::Value, false, &FLAT, flat),
        fig!("pump_handoff", Kind::Value, false, &HANDOFF, handoff),
        key_figure!("pump_start_us", "pump"),
        fig!("pump_spe", Kind::Value, false, &["pump_updn_pct", "pump_leak_run_pct"], spe),
        fig!("pump_qbal", Kind::Value, false, &QBAL, qbal),
        fig!("pump_x_qbal", Kind::Value, false, &["pump_qup_w4_fC", "pump_qup_held_fC"], x_qbal),
        fig!(
            "pump_xcheck",
            Kind::Value,
            false,
            &["pump_tr_iup_uA_<k>", "pump_tr_idn_uA_<k>", "pump_iup_uA_<k>", "pump_idn_uA_<k>"],
            xcheck
        ),
        key_figure!("pump_x_trim_pct", "pump"),
        fig!("pump_x_r", Kind::Value, true, &["pump_x_r_pct"], x_r),
        fig!("pump_c1", Kind::Value, true, &["pump_c1_fF_<k>", "pump_c1_min_fF", "pump_c1_max_fF"], |f| filter(f, 0)),
        fig!("pump_c2", Kind::Value, true, &["pump_c2_fF_<k>", "pump_c2_min_fF", "pump_c2_max_fF"], |f| filter(f, 1)),
        fig!("pump_rz", Kind::Value, true, &["pump_rz_ohm_<k>", "pump_rz_min_ohm", "pump_rz_max_ohm"], |f| filter(
            f, 2
        )),
    ],
    table: Some(table),
    base: Some(base),
    plant,
    matches: no_matches,
    terms,
    readme: &[
        ("Icp code 7 (uA)", |f| span(f.get("pump_icp_min_uA"), f.get("pump_icp_max_uA"), 3)),
        ("Icp x R (V)", |f| span(f.get("pump_icp_r_min_V"), f.get("pump_icp_r_max_V"), 3)),
        ("LSB (% Icp)", |f| fmt_or(f.get("pump_trim_lsb_pct"), 1)),
        ("UP/DN over the swing, over 0.2-0.9 V of node voltage, worst of codes 4, 7, 11 (%)", |f| {
            pair(f.get("pump_updn_pct"), inner_updn(f, &CODES), 1)
        }),
        ("UP/DN at code 7: over the swing, over 0.2-0.9 V of node voltage (%)", |f| {
            pair(f.get("pump_updn_c7_pct"), inner_updn(f, &[7]), 1)
        }),
        ("flatness, worst of codes 4, 7, 11 (%)", |f| worst(flat(f), 1)),
        ("flatness at code 7 (%)", |f| worst(flat_at(f, 7), 1)),
        ("hand-off UP, DN max (x Icp)", |f| pair(f.get("pump_ho_up_max_x"), f.get("pump_ho_dn_max_x"), 2)),
        ("leakage 125 C (% Icp)", |f| fmt_or(f.get("pump_leak_pct"), 2)),
        ("static phase error (% Tref)", |f| worst(spe(f), 2)),
        ("pulse pair's charge (fC)", |f| fmt_or(f.get("pump_qpair_fC"), 2)),
        ("pulse pair (% Tref)", |f| worst(qbal(f), 2)),
        ("start-up (us)", |f| fmt_or(f.get("pump_start_us"), 2)),
        ("bias (uW)", |f| fmt_or(f.get("pump_bias_uW"), 1)),
        ("C1 (fF)", |f| span(f.get("pump_c1_min_fF"), f.get("pump_c1_max_fF"), 0)),
        ("C2 (fF)", |f| span(f.get("pump_c2_min_fF"), f.get("pump_c2_max_fF"), 1)),
        ("R (MOhm)", |f| span(f.get("pump_rz_min_ohm").map(|r| r / 1e6), f.get("pump_rz_max_ohm").map(|r| r / 1e6), 4)),
    ],
};

/// One sample a node of the filter's `i`th quantity (FILTER); the deck's least and greatest must be the nodes' own
/// (a deck that wrote them the wrong way round, or from other values, is a broken run, never a figure).
fn filter(f: &MeasureFile, i: usize) -> Result<Vec<Sample>, Error> {
    let (_, prefix, lo, hi, what, unit) = FILTER[i];
    let (nodes, a, b) = (f.cells(prefix)?, f.get(lo), f.get(hi));
    let (v, a, b) = match (nodes, a, b) {
        (None, None, None) => return Ok(vec![]),
        (Some(v), Some(a), Some(b)) => (v, a, b),
        _ => {
            return Err(Error::new(
                f.path.display(),
                format!("has some of {prefix}<k>, {lo}, {hi} but not all"),
                "rerun the bench: it writes each node's value and their least and greatest together",
            ));
        }
    };
    let (mn, mx) = v.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(m, x), &y| (m.min(y), x.max(y)));
    let near = |p: f64, q: f64| (p - q).abs() <= 1e-6 * p.abs().max(q.abs());
    if !near(a, mn) || !near(b, mx) {
        return Err(Error::new(
            f.path.display(),
            format!("{lo} = {a} and {hi} = {b}, but the nodes' {what} spans {mn} .. {mx} {unit}"),
            "rerun the bench: the deck writes the least and greatest of the nodes' own values (min first)",
        ));
    }
    Ok(v.iter()
        .enumerate()
        .map(|(k, &x)| Sample { value: Value::Num(x), at: format!("{} node {k} {what}", f.place()) })
        .collect())
}

/// |I(V)/I(mid) - 1| in % at the window's ends, UP and DN, codes 7, 4 and 11.
fn flat(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    Ok(flat_of(f, &FLAT))
}

/// The same at code `c` alone, its four samples (README's table beside the worst over the codes; it gates nothing).
fn flat_at(f: &MeasureFile, c: u32) -> Result<Vec<Sample>, Error> {
    let own = format!("_c{c}");
    let keys: Vec<&str> = FLAT.iter().copied().filter(|k| k.ends_with(&own)).collect();
    Ok(flat_of(f, &keys))
}

/// One sample a key; none when one of `keys` is missing (the row says what is missing).
fn flat_of(f: &MeasureFile, keys: &[&str]) -> Vec<Sample> {
    if keys.iter().any(|k| f.get(k).is_none()) {
        return vec![];
    }
    keys.iter()
        .map(|k| {
            let r = f.get(k).unwrap_or(f64::NAN);
            Sample { value: Value::Num((r - 1.0).abs() * 100.0), at: format!("{} {k} = {r}", f.place()) }
        })
        .collect()
}

/// The array's whole pumped current through a hand-off, over a node's own current at mid-rail: its
/// peak-to-peak over its middle, (max - min) / ((max + min) / 2) in %, UP and DN.
fn handoff(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let mut out = Vec::new();
    for dir in ["up", "dn"] {
        let (kmin, kmax) = (format!("pump_ho_{dir}_min_x"), format!("pump_ho_{dir}_max_x"));
        let (Some(lo), Some(hi)) = (f.get(&kmin), f.get(&kmax)) else { continue };
        if lo > hi {
            return Err(Error::new(
                f.path.display(),
                format!("{kmin} = {lo} is above {kmax} = {hi}"),
                "rerun the bench: the deck writes its min and max the wrong way round",
            ));
        }
        out.push(Sample {
            value: Value::Num(pk_pk_pct(lo, hi)),
            at: format!("{} {dir}: {lo} .. {hi} x Icp", f.place()),
        });
    }
    Ok(out)
}

/// (max - min) / ((max + min) / 2) in %; a minimum at or below zero counts as zero (200 %: the current stalled).
pub fn pk_pk_pct(min: f64, max: f64) -> f64 {
    let lo = min.max(0.0);
    if max <= 0.0 { 200.0 } else { (max - lo) / ((max + lo) / 2.0) * 100.0 }
}

/// The static phase error the pump implies at the run's point, in % of Tref: the UP/DN mismatch over the window
/// times the PFD's reset pulse over the shortest reference period, plus the idle leakage at the run's temperature
/// in % of Icp (the loop pulses to cancel it). The pulse pairs' charge is row pump.qbal's (measured at mid-rail only,
/// against the imbalance's own share), not added here.
fn spe(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let (Some(m), Some(l)) = (f.get("pump_updn_pct"), f.get("pump_leak_run_pct")) else { return Ok(vec![]) };
    Ok(vec![Sample {
        value: Value::Num(spe_pct(m, l)),
        at: format!("{}: mismatch {m} % x {RESET_NS} ns / {TREF_NS} ns + leakage {l} %", f.place()),
    }])
}

pub fn spe_pct(mismatch_pct: f64, leak_pct: f64) -> f64 {
    mismatch_pct.abs() * RESET_NS / TREF_NS + leak_pct.abs()
}

/// Icp at node N/2 (uA): the mean of its DC UP and DN currents at code 7.
fn qpair_icp(up: f64, dn: f64) -> f64 {
    (up + dn) / 2.0
}

/// A net charge `q` fC a reference cycle as the static phase error it implies, in % of Tref at 16 MHz: the loop
/// cancels it with q / Icp of phase (fC / uA = ns). A current that is not positive reads 200 % (no pump).
pub fn qbal_pct(q: f64, up: f64, dn: f64) -> f64 {
    let icp = qpair_icp(up, dn);
    if up <= 0.0 || dn <= 0.0 { 200.0 } else { q.abs() / (icp * TREF_NS) * 100.0 }
}

/// The pulse pair's charge beyond its DC mismatch over the reset, (Iup - Idn) x 4 ns, in % of Tref: what its edges
/// leave (the figures table prints it).
pub fn edge_pct(q: f64, up: f64, dn: f64) -> f64 {
    qbal_pct(q - (up - dn) * RESET_NS, up, dn)
}

/// The pulse pair's net charge a cycle as static phase error (pump.qbal). The deck's own figure
/// (`pump_qpair_spe_pct`) must be the same, or the file is refused as a broken run (its period or width is not the
/// design point's, or it took another current).
fn qbal(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let vals: Vec<Option<f64>> = QBAL.iter().map(|k| f.get(k)).collect();
    let [Some(q), Some(up), Some(dn), Some(deck)] = vals[..] else { return Ok(vec![]) };
    let v = qbal_pct(q, up, dn);
    if (v - deck).abs() > 1e-4 * v.abs().max(1e-2) {
        return Err(Error::new(
            f.path.display(),
            format!(
                "pump_qpair_spe_pct = {deck}, but pump_qpair_fC = {q} over Icp = {} uA x {TREF_NS} ns is {v} %",
                qpair_icp(up, dn)
            ),
            "rerun the bench: the deck pulses the pairs once every 62.5 ns and takes Icp as node N/2's (UP + DN)/2",
        ));
    }
    Ok(vec![Sample {
        value: Value::Num(v),
        at: format!("{}: {q} fC a cycle over {} uA x {TREF_NS} ns", f.place(), qpair_icp(up, dn)),
    }])
}

/// The cross-check of the pulse charge's reading: a lone UP pulse of the reset's width read as the pair is (the
/// charge on the free node's two plates, C1 and C2 from the AC fit), against the same pulse into node N/2 held at
/// mid-rail (its hold source's charge over the cycle), in % of the latter. A factor of 2 in the reading (C, the
/// samples' spacing) reads 50 % or 100 %, the sense swapped (UP read as DN) 200 %.
fn x_qbal(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let (Some(free), Some(held)) = (f.get("pump_qup_w4_fC"), f.get("pump_qup_held_fC")) else { return Ok(vec![]) };
    Ok(vec![Sample {
        value: Value::Num(xcheck_pct(free, held)),
        at: format!("{}: {free} fC on the free node against {held} fC into the held node", f.place()),
    }])
}

/// Each node's transient current (its charge rate on its own filter at code 1, taken to code 7 by the trim sweep's
/// ratio) against its DC current at code 7, UP and DN.
fn xcheck(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let mut out = Vec::new();
    for dir in ["up", "dn"] {
        out.extend(xcheck_cells(f, &format!("pump_tr_i{dir}_uA_"), &format!("pump_i{dir}_uA_"), |k| {
            format!("node {k} {dir}")
        })?);
    }
    Ok(out)
}

/// The nodes' R (AC fit) against the model's straight line, the node furthest from it, either way.
fn x_r(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    Ok(f.get("pump_x_r_pct").map(|v| vec![Sample { value: Value::Num(v.abs()), at: f.place() }]).unwrap_or_default())
}

/// `prefix<mV>` keys in order of their level.
fn levels(f: &MeasureFile, prefix: &str) -> Vec<(f64, f64)> {
    let mut v: Vec<(f64, f64)> = f
        .values
        .iter()
        .filter_map(|(k, &x)| k.strip_prefix(prefix).and_then(|s| s.parse::<f64>().ok()).map(|mv| (mv, x)))
        .collect();
    v.sort_by(|a, b| a.0.total_cmp(&b.0));
    v
}

/// The worst UP/DN mismatch over `codes` at the levels inside 0.2-0.9 V (scaled by the run's VDD over 1.2 V), from
/// the per-level keys: the swing's middle, beside the row's figure over the whole swing (README's table; it gates
/// nothing). The keys' levels are node voltage, each the worst over the nodes at that voltage, even and odd alike
/// (the deck sweeps each node's source over 0 .. VDD), so the window is node voltage: an odd node's logical 0.2-0.9 V
/// is 0.3-1.0 V of it and is not what this reads. None when the run wrote no level there.
fn inner_updn(f: &MeasureFile, codes: &[u32]) -> Option<f64> {
    let s = f.get("vdd_V").unwrap_or(1.2) / 1.2;
    let (lo, hi) = (200.0 * s - 1e-6, 900.0 * s + 1e-6);
    codes
        .iter()
        .flat_map(|c| levels(f, &format!("pump_updn_c{c}_pct_at_")))
        .filter(|&(mv, _)| mv >= lo && mv <= hi)
        .map(|(_, x)| x)
        .fold(None, |m: Option<f64>, x| Some(m.map_or(x, |m| m.max(x))))
}

/// The figures table: one block a run, as the design study's tables (study/pump).
fn table(files: &[&MeasureFile]) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        "pump figures (currents in uA, logical sense; DC: each node held, the others at their code values; mismatch \
         |Iup-Idn|/mean, worst over the nodes; filter: each node's C1, C2 and R by an AC probe fit to the network; tr1 \
         = (C1 + C2) x the node's slope at code 1, tr = tr1 taken to code 7 by the trim sweep's ratio)"
    );
    for f in files {
        let g = |k: &str| f.get(k).unwrap_or(f64::NAN);
        let models = f.texts.get("models").cloned().unwrap_or_default();
        let _ = writeln!(out, "\n{} {} [{}]", f.run.block, f.place(), models);
        let _ = writeln!(
            out,
            "  Icp at code 7, mid-rail: {:.3} .. {:.3} (mean {:.3}); R (AC fit) {:.0} .. {:.0} ohm (mean {:.0}), the \
             model's line {:.0} ohm (worst node {:+.3} %); Icp x R {:.3} .. {:.3} V",
            g("pump_icp_min_uA"),
            g("pump_icp_max_uA"),
            g("pump_icp_uA"),
            g("pump_rz_min_ohm"),
            g("pump_rz_max_ohm"),
            g("pump_r_ohm"),
            g("pump_r_line_ohm"),
            g("pump_x_r_pct"),
            g("pump_icp_r_min_V"),
            g("pump_icp_r_max_V")
        );
        let _ = writeln!(
            out,
            "  filter: C1 {:.1} .. {:.1} fF, C2 {:.2} .. {:.2} fF (the node's own capacitance in it); the fit's model \
             against the probe, worst {:.3} %; transient window {:.3} us, code 1 over code 7 UP {:.4}, DN {:.4}",
            g("pump_c1_min_fF"),
            g("pump_c1_max_fF"),
            g("pump_c2_min_fF"),
            g("pump_c2_max_fF"),
            g("pump_fit_res_pct"),
            g("pump_tr_window_us"),
            g("pump_tr_ratio_up"),
            g("pump_tr_ratio_dn")
        );
        let codes: Vec<String> = (0..16).map(|c| format!("{:.3}", g(&format!("pump_icp_uA_c{c}")))).collect();
        let _ = writeln!(out, "  trim, codes 0..15 (node N/2): {}", codes.join(" "));
        let _ = writeln!(
            out,
            "  LSB {:.1} nA ({:.2} % of Icp at code 7); smallest step {:.3} LSB; largest |DNL| {:.3} LSB; a code \
             against its bits: worst {:.2} % (code {:.0}; code 15 rises {:.3}, its bits {:.3})",
            g("pump_trim_lsb_nA"),
            g("pump_trim_lsb_pct"),
            g("pump_trim_step_min_lsb"),
            g("pump_trim_dnl_max_lsb"),
            g("pump_x_trim_pct"),
            g("pump_x_trim_code"),
            g("pump_x_trim_rise15_uA"),
            g("pump_x_trim_bits15_uA")
        );
        let lv: Vec<f64> = levels(f, "pump_updn_c7_pct_at_").iter().map(|x| x.0).collect();
        let head: Vec<String> = lv.iter().map(|mv| format!("{:>6.2}", mv / 1000.0)).collect();
        let _ = writeln!(
            out,
            "  UP/DN mismatch % at the node's voltage (V; worst over the nodes, even and odd alike): {}",
            head.join("")
        );
        for c in CODES {
            let row: Vec<String> =
                levels(f, &format!("pump_updn_c{c}_pct_at_")).iter().map(|x| format!("{:>6.1}", x.1)).collect();
            let _ = writeln!(
                out,
                "    code {c:>2}: {}   window {:.2}..{:.2} V {:.1}, full {:.1}",
                row.join(""),
                g("pump_win_lo_V"),
                g("pump_win_hi_V"),
                g(&format!("pump_updn_c{c}_pct")),
                g(&format!("pump_updn_c{c}_full_pct"))
            );
        }
        for (dir, key) in [("UP", "iup"), ("DN", "idn")] {
            let row: Vec<String> =
                levels(f, &format!("pump_{key}_c7_uA_at_")).iter().map(|x| format!("{:>6.3}", x.1)).collect();
            let _ = writeln!(out, "    {dir} code 7, mean over the nodes, uA: {}", row.join(""));
        }
        let fl: Vec<String> = CODES
            .iter()
            .map(|c| {
                let h = |k: &str| g(&format!("pump_flat_{k}_c{c}"));
                format!("code {c} UP {:.3}/{:.3} DN {:.3}/{:.3}", h("up_lo"), h("up_hi"), h("dn_lo"), h("dn_hi"))
            })
            .collect();
        let _ = writeln!(out, "  flatness I/I(mid) at the window's ends (lo/hi): {}", fl.join("; "));
        let _ = writeln!(
            out,
            "  hand-off, the array's whole current over a node's own: UP {:.3} .. {:.3}, DN {:.3} .. {:.3} x Icp",
            g("pump_ho_up_min_x"),
            g("pump_ho_up_max_x"),
            g("pump_ho_dn_min_x"),
            g("pump_ho_dn_max_x")
        );
        let _ = writeln!(
            out,
            "  idle leakage: {:.3} nA ({:.4} % of Icp) at the run's temperature; {:.3} nA at 125 C ({:.3} % of {:.3} \
             uA); static phase error implied {:.3} % of Tref",
            g("pump_leak_run_nA"),
            g("pump_leak_run_pct"),
            g("pump_leak_nA"),
            g("pump_leak_pct"),
            g("pump_leak_icp_uA"),
            spe_pct(g("pump_updn_pct"), g("pump_leak_run_pct"))
        );
        let (q, up, dn) = (g("pump_qpair_fC"), g("pump_qpair_iup_uA"), g("pump_qpair_idn_uA"));
        let (free, held) = (g("pump_qup_w4_fC"), g("pump_qup_held_fC"));
        let _ = writeln!(
            out,
            "  pulse pairs at node N/2 (UP and DN together {RESET_NS} ns every {TREF_NS} ns, free on its filter, its \
             plate at {:.3} V, the node at {:.3} V as the pulse fires): {q:.3} fC a cycle (+ net UP), {:.2} % of \
             Tref, its edges {:.2} %; UP alone {:+.3} fC and DN alone {:+.3} fC beyond Icp x {RESET_NS} ns; UP alone \
             {free:.3} fC free against {held:.3} fC into the held node ({:.2} %)",
            g("pump_qpair_level_V"),
            g("pump_qpair_vpulse_V"),
            qbal_pct(q, up, dn),
            edge_pct(q, up, dn),
            g("pump_qup_extra_fC"),
            g("pump_qdn_extra_fC"),
            xcheck_pct(free, held)
        );
        let _ = writeln!(
            out,
            "  bias {:.2} uA, {:.2} uW (PBIAS {:.3} V, NBIAS {:.3} V); start-up from a 1 us ramp: settled {:.2} us \
             ({:.0} of {:.0} points; settled at the end {:.0})",
            g("pump_bias_uA"),
            g("pump_bias_uW"),
            g("pump_pbias_V"),
            g("pump_nbias_V"),
            g("pump_start_us"),
            g("pump_start_steps"),
            g("pump_start_points"),
            g("pump_start_settled")
        );
        let _ = writeln!(
            out,
            "  node    C1 fF   C2 fF    R Mohm  up tr1   up tr    up dc   diff %  dn tr1   dn tr    dn dc   diff %"
        );
        let n = (0..).take_while(|k| f.get(&format!("pump_iup_uA_{k}")).is_some()).count();
        for k in 0..n {
            let h = |p: &str| g(&format!("{p}{k}"));
            let (ut, ud, dt, dd) = (h("pump_tr_iup_uA_"), h("pump_iup_uA_"), h("pump_tr_idn_uA_"), h("pump_idn_uA_"));
            let _ = writeln!(
                out,
                "  {k:>4} {:>8.1} {:>7.2} {:>9.5} {:>7.4} {ut:>8.3} {ud:>8.3} {:>8.2} {:>7.4} {dt:>8.3} {dd:>8.3} {:>8.2}",
                h("pump_c1_fF_"),
                h("pump_c2_fF_"),
                h("pump_rz_ohm_") / 1e6,
                h("pump_tr1_iup_uA_"),
                xcheck_pct(ut, ud),
                h("pump_tr1_idn_uA_"),
                xcheck_pct(dt, dd)
            );
        }
    }
    out
}

/// A run that passes every row with room to spare: a little more current at ss and fs (the bias follows the
/// resistor), a little less at ff and sf, a little more mismatch after extraction. The keys the figures read and a
/// few of the table's; the table's per-level and per-code keys are left out (it prints NaN for them), which keeps the
/// gate cases small while the bench is not in the flow (each case of a bench not built holds a file at every point).
fn base(_: &Spec, run: &RunId, kv: &mut Kv) {
    let scale = match run.pvt.as_ref().map_or("tt", |p| p.process.as_str()) {
        "ss" | "fs" => 1.05,
        "ff" | "sf" => 0.95,
        _ => 1.0,
    };
    let post = if run.view.as_deref() == Some("post") { 1.1 } else { 1.0 };
    kv.set("pump_n", N_CELLS as f64);
    kv.set("pump_win_lo_V", 0.2);
    kv.set("pump_win_hi_V", 0.9);
    // the filter: C1 and R the same at every node (the kit's MiM and xhrpoly are the same at every device corner),
    // C2 a little more at the array's inner nodes (two neighbours' switch gates), more after extraction
    let (c1, rz, ratio) = (1790.0, 1_278_000.0, 0.254);
    let c2x = if run.view.as_deref() == Some("post") { 3.0 } else { 0.0 };
    for k in 0..N_CELLS {
        let (up, dn) = (1.0 * scale, 0.99 * scale);
        let c2 = if k == 0 || k == N_CELLS - 1 { 60.0 } else { 61.0 } + c2x;
        kv.set(&format!("pump_iup_uA_{k}"), up);
        kv.set(&format!("pump_idn_uA_{k}"), dn);
        kv.set(&format!("pump_c1_fF_{k}"), c1);
        kv.set(&format!("pump_c2_fF_{k}"), c2);
        kv.set(&format!("pump_rz_ohm_{k}"), rz);
        kv.set(&format!("pump_cnode_fF_{k}"), c1 + c2);
        kv.set(&format!("pump_tr1_iup_uA_{k}"), up * 1.02 * ratio);
        kv.set(&format!("pump_tr1_idn_uA_{k}"), dn * 0.98 * ratio);
        kv.set(&format!("pump_tr_iup_uA_{k}"), up * 1.02);
        kv.set(&format!("pump_tr_idn_uA_{k}"), dn * 0.98);
    }
    kv.set("pump_c1_min_fF", c1);
    kv.set("pump_c1_max_fF", c1);
    kv.set("pump_c2_min_fF", 60.0 + c2x);
    kv.set("pump_c2_max_fF", 61.0 + c2x);
    kv.set("pump_rz_min_ohm", rz);
    kv.set("pump_rz_max_ohm", rz);
    kv.set("pump_fit_res_pct", 0.05);
    kv.set("pump_tr_window_us", 0.73);
    kv.set("pump_tr_ratio_up", ratio);
    kv.set("pump_tr_ratio_dn", ratio);
    kv.set("pump_icp_min_uA", 0.99 * scale);
    kv.set("pump_icp_max_uA", 1.0 * scale);
    kv.set("pump_icp_uA", 0.995 * scale);
    kv.set("pump_r_ohm", rz);
    kv.set("pump_r_line_ohm", 1_280_124.0);
    kv.set("pump_x_r_pct", -0.17);
    kv.set("pump_icp_r_min_V", 1.265 * scale);
    kv.set("pump_icp_r_max_V", 1.278 * scale);
    kv.set("pump_bias_uA", 5.2);
    kv.set("pump_bias_uW", 6.24);
    kv.set("pump_pbias_V", 0.62);
    kv.set("pump_nbias_V", 0.54);
    kv.set("pump_trim_lsb_nA", 125.0 * scale);
    kv.set("pump_trim_lsb_pct", 12.5);
    kv.set("pump_trim_step_min_lsb", 0.95);
    kv.set("pump_trim_dnl_max_lsb", 0.05);
    kv.set("pump_x_trim_pct", 1.5);
    kv.set("pump_x_trim_code", 15.0);
    kv.set("pump_x_trim_rise15_uA", 1.84);
    kv.set("pump_x_trim_bits15_uA", 1.87);
    for c in CODES {
        kv.set(&format!("pump_updn_c{c}_pct"), 2.0 * post);
        kv.set(&format!("pump_updn_c{c}_full_pct"), 20.0 * post);
    }
    for k in FLAT {
        kv.set(k, 0.98);
    }
    kv.set("pump_updn_pct", 2.0 * post);
    kv.set("pump_updn_full_pct", 20.0 * post);
    kv.set("pump_leak_run_nA", 0.1);
    kv.set("pump_leak_run_pct", 0.01);
    kv.set("pump_ho_up_min_x", 1.0);
    kv.set("pump_ho_up_max_x", 1.1);
    kv.set("pump_ho_dn_min_x", 1.0);
    kv.set("pump_ho_dn_max_x", 1.1);
    kv.set("pump_start_us", 2.0);
    kv.set("pump_start_steps", 95.0);
    kv.set("pump_start_points", 311.0);
    kv.set("pump_start_settled", 1.0);
    kv.set("pump_start_end_dpbias_mV", 0.02);
    kv.set("pump_start_end_dnbias_mV", 0.01);
    kv.set("pump_start_end_dibias_pct", 0.04);
    kv.set("pump_leak_nA", 3.0);
    kv.set("pump_leak_icp_uA", 1.0);
    kv.set("pump_leak_pct", 0.3);
    // the pulse pair at node N/2: a little net DN (0.16 % of Tref), a lone UP pulse's edges 1 fC, DN's 2 fC; the UP
    // pulse into the held node 1 % under the free node's reading
    let (up, dn) = (1.0 * scale, 0.99 * scale);
    let q = -0.1;
    kv.set("pump_qpair_fC", q);
    kv.set("pump_qpair_level_V", 0.592);
    kv.set("pump_qpair_vpulse_V", 0.56);
    kv.set("pump_qpair_iup_uA", up);
    kv.set("pump_qpair_idn_uA", dn);
    kv.set("pump_qpair_spe_pct", qbal_pct(q, up, dn));
    kv.set("pump_qup_w4_fC", up * RESET_NS + 1.0);
    kv.set("pump_qdn_w4_fC", -dn * RESET_NS - 2.0);
    kv.set("pump_qup_extra_fC", 1.0);
    kv.set("pump_qdn_extra_fC", -2.0);
    kv.set("pump_qup_held_fC", (up * RESET_NS + 1.0) / 1.01);
}

/// The pulse pair's net charge at `v` % of Tref, net DN (the sign the block reads) or net UP, the deck's own figure
/// with it.
fn put_qbal(kv: &mut Kv, v: f64, sign: f64) {
    let (up, dn) = (kv.get("pump_qpair_iup_uA"), kv.get("pump_qpair_idn_uA"));
    let q = sign * v / 100.0 * qpair_icp(up, dn) * TREF_NS;
    kv.set("pump_qpair_fC", q);
    kv.set("pump_qpair_spe_pct", qbal_pct(q, up, dn));
}

/// The free node's UP pulse `v` % over (or under) the held node's.
fn put_x_qbal(kv: &mut Kv, v: f64) {
    let held = kv.get("pump_qup_held_fC");
    kv.set("pump_qup_w4_fC", held * (1.0 + v / 100.0));
}

/// `(max - min) / ((max + min) / 2) = h` about the middle of `dir`'s pair.
fn put_handoff(kv: &mut Kv, dir: &str, v: f64) {
    let (kmin, kmax) = (format!("pump_ho_{dir}_min_x"), format!("pump_ho_{dir}_max_x"));
    let (h, mid) = (v / 100.0, (kv.get(&kmin) + kv.get(&kmax)) / 2.0);
    kv.set(&kmin, mid * (1.0 - h / 2.0));
    kv.set(&kmax, mid * (1.0 + h / 2.0));
}

fn put_xcheck(kv: &mut Kv, dir: &str, v: f64) {
    let dc = kv.get(&format!("pump_i{dir}_uA_{K}"));
    kv.set(&format!("pump_tr_i{dir}_uA_{K}"), dc * (1.0 + v / 100.0));
}

/// Node K's value of the filter's `i`th quantity at `v`, and the least and greatest over the nodes as the deck writes
/// them: one node past a limit while the others pass.
fn put_filter(kv: &mut Kv, i: usize, v: f64) {
    let (_, prefix, lo, hi, _, _) = FILTER[i];
    kv.set(&format!("{prefix}{K}"), v);
    let all: Vec<f64> = (0..N_CELLS).map(|k| kv.get(&format!("{prefix}{k}"))).collect();
    kv.set(lo, all.iter().copied().fold(f64::INFINITY, f64::min));
    kv.set(hi, all.iter().copied().fold(f64::NEG_INFINITY, f64::max));
}

fn plant(_: &Spec, figure: &str, kv: &mut Kv, v: f64) {
    match figure {
        // the nominal code's UP end at the window's top, below mid-rail's current
        "pump_flat" => kv.set("pump_flat_up_hi_c7", 1.0 - v / 100.0),
        "pump_handoff" => put_handoff(kv, "up", v),
        // the leakage at the run's temperature carries it, the mismatch held where it is (its own row's)
        "pump_spe" => {
            let m = kv.get("pump_updn_pct");
            kv.set("pump_leak_run_pct", v - m * RESET_NS / TREF_NS);
        }
        "pump_qbal" => put_qbal(kv, v, -1.0),
        "pump_x_qbal" => put_x_qbal(kv, v),
        "pump_xcheck" => put_xcheck(kv, "up", v),
        "pump_x_r" => kv.set("pump_x_r_pct", v),
        "pump_c1" => put_filter(kv, 0, v),
        "pump_c2" => put_filter(kv, 1, v),
        "pump_rz" => put_filter(kv, 2, v),
        key => kv.set(key, v),
    }
}

/// The terms `plant` leaves alone: the other ends, directions and codes of the flatness (and a current above
/// mid-rail's), the DN hand-off, the DN transient, R above the line and below it, the pulse pair's net UP, the free
/// node's UP pulse under the held node's.
fn terms(figure: &str) -> Vec<Term> {
    match figure {
        "pump_flat" => vec![
            ("up-lo", |_, kv, v| kv.set("pump_flat_up_lo_c7", 1.0 - v / 100.0)),
            ("dn-lo", |_, kv, v| kv.set("pump_flat_dn_lo_c7", 1.0 - v / 100.0)),
            ("dn-hi", |_, kv, v| kv.set("pump_flat_dn_hi_c7", 1.0 - v / 100.0)),
            ("code4", |_, kv, v| kv.set("pump_flat_up_hi_c4", 1.0 - v / 100.0)),
            ("code11", |_, kv, v| kv.set("pump_flat_dn_lo_c11", 1.0 - v / 100.0)),
            ("above", |_, kv, v| kv.set("pump_flat_up_lo_c7", 1.0 + v / 100.0)),
        ],
        "pump_handoff" => vec![("dn", |_, kv, v| put_handoff(kv, "dn", v))],
        "pump_xcheck" => {
            vec![("dn", |_, kv, v| put_xcheck(kv, "dn", v)), ("below", |_, kv, v| put_xcheck(kv, "up", -v))]
        }
        "pump_x_r" => vec![("negative", |_, kv, v| kv.set("pump_x_r_pct", -v))],
        // net UP as well as net DN
        "pump_qbal" => vec![("up", |_, kv, v| put_qbal(kv, v, 1.0))],
        "pump_x_qbal" => vec![("below", |_, kv, v| put_x_qbal(kv, -v))],
        _ => vec![],
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::figures::{find, test_file, test_nums};
    use std::path::Path;

    const F: &str = "pump__pump__tt_27C_1.2V__pre__n8_t0.5_c10.txt";

    fn file(text: &str) -> MeasureFile {
        test_file(F, text)
    }

    fn nums(name: &str, text: &str) -> Vec<f64> {
        test_nums(F, name, text)
    }

    #[test]
    fn the_inner_mismatch_is_the_greatest_inside_0_2_to_0_9_v_in_either_order() {
        // unequal levels and codes, in both orders: the greatest inside the window, never one outside it
        for (a, b) in [(3.0, 7.0), (7.0, 3.0)] {
            let t = format!(
                "vdd_V 1.2\npump_updn_c7_pct_at_100 90\npump_updn_c7_pct_at_200 {a}\npump_updn_c4_pct_at_900 {b}\n\
                 pump_updn_c11_pct_at_500 1\npump_updn_c11_pct_at_1000 80\n"
            );
            assert_eq!(inner_updn(&file(&t), &CODES), Some(7.0), "{t}");
        }
        // at 1.08 V the window is 180-810 mV: a level at 900 mV is outside it
        let t = "vdd_V 1.08\npump_updn_c7_pct_at_180 2\npump_updn_c7_pct_at_900 50\n";
        assert_eq!(inner_updn(&file(t), &CODES), Some(2.0));
        assert_eq!(inner_updn(&file("vdd_V 1.2\n"), &CODES), None);
    }

    /// README's cell under the column whose header starts with `head`.
    fn cell(head: &str, f: &MeasureFile) -> String {
        let col = BENCH.readme.iter().find(|c| c.0.starts_with(head)).unwrap_or_else(|| panic!("no column {head}"));
        (col.1)(f)
    }

    #[test]
    fn the_code_7_mismatch_reads_code_7_alone_beside_the_worst_of_the_three_in_either_order() {
        // unequal code-7 levels inside the window, in both orders, and codes 4 and 11 worse there: the code-7
        // column takes code 7's greatest, the worst column the codes' greatest; neither reads a level outside
        for (a, b) in [(3.0, 5.0), (5.0, 3.0)] {
            let t = format!(
                "vdd_V 1.2\npump_updn_c7_pct_at_100 40\npump_updn_c7_pct_at_300 {a}\npump_updn_c7_pct_at_800 {b}\n\
                 pump_updn_c4_pct_at_500 6\npump_updn_c11_pct_at_900 9\npump_updn_c11_pct_at_1000 70\n\
                 pump_updn_pct 70\npump_updn_c7_pct 40\n"
            );
            let f = file(&t);
            assert_eq!(inner_updn(&f, &[7]), Some(5.0), "{t}");
            assert_eq!(inner_updn(&f, &CODES), Some(9.0), "{t}");
            assert_eq!(cell("UP/DN at code 7", &f), "40.0, 5.0", "{t}");
            assert_eq!(cell("UP/DN over the swing", &f), "70.0, 9.0", "{t}");
        }
        // code 7 not written: its column is empty, the worst still reads the others
        let f = file("vdd_V 1.2\npump_updn_c4_pct_at_500 6\npump_updn_pct 6\n");
        assert_eq!(inner_updn(&f, &[7]), None);
        assert_eq!(cell("UP/DN at code 7", &f), "-");
        assert_eq!(cell("UP/DN over the swing", &f), "6.0, 6.0");
    }

    #[test]
    fn the_headers_name_the_codes_and_the_window_as_node_voltage() {
        let heads: Vec<&str> = BENCH.readme.iter().map(|c| c.0).collect();
        for h in ["worst of codes 4, 7, 11", "at code 7", "0.2-0.9 V of node voltage"] {
            assert!(heads.iter().filter(|x| x.contains(h)).count() >= 2, "{h}: {heads:?}");
        }
        // no window is left without its kind, and no column claims the logical level
        assert!(heads.iter().filter(|x| x.contains("0.2-0.9 V")).all(|x| x.contains("node voltage")), "{heads:?}");
        assert!(heads.iter().all(|x| !x.contains("logical")), "{heads:?}");
    }

    #[test]
    fn the_code_7_flatness_reads_code_7_alone_in_either_order() {
        // code 7's two unequal ends in both orders (one below mid-rail's current, one above), code 11 worse
        for (lo, hi) in [(0.95, 1.03), (1.03, 0.95)] {
            let mut t = String::new();
            for k in FLAT {
                t += &format!("{k} 0.99\n");
            }
            let t = t
                .replace("pump_flat_up_lo_c7 0.99", &format!("pump_flat_up_lo_c7 {lo}"))
                .replace("pump_flat_dn_hi_c7 0.99", &format!("pump_flat_dn_hi_c7 {hi}"))
                .replace("pump_flat_dn_lo_c11 0.99", "pump_flat_dn_lo_c11 0.8");
            let f = file(&t);
            let v: Vec<f64> = flat_at(&f, 7).unwrap().iter().filter_map(crate::readme::num).collect();
            assert_eq!(v.len(), 4, "{v:?}");
            assert_eq!(cell("flatness at code 7", &f), "5.0", "{t}");
            assert_eq!(cell("flatness, worst of codes", &f), "20.0", "{t}");
        }
        // one of code 7's keys missing: no figure at code 7, none over the codes
        let f = file("pump_flat_up_lo_c7 0.9\npump_flat_up_hi_c7 0.9\npump_flat_dn_lo_c7 0.9\n");
        assert_eq!(cell("flatness at code 7", &f), "-");
        assert_eq!(cell("flatness, worst of codes", &f), "-");
    }

    const PAIR: &str = "pump_qpair_iup_uA 1.01\npump_qpair_idn_uA 0.99\n";

    #[test]
    fn the_static_phase_error_adds_the_mismatch_over_the_reset_and_the_leakage() {
        // the design point's budget: 5 % over 4 ns of 62.5 ns and 1 % of leakage, 1.32 %
        assert!((spe_pct(5.0, 1.0) - 1.32).abs() < 1e-12);
        let v = nums("pump_spe", "pump_updn_pct 2\npump_leak_run_pct 0.5\n");
        assert!((v[0] - (2.0 * 4.0 / 62.5 + 0.5)).abs() < 1e-12, "{v:?}");
        // a quarter-size pull-up: UP a quarter of DN is 120 % mismatch, far past the budget on its own
        assert!(spe_pct(120.0, 0.0) > 1.32 * 5.0);
        // the pair's edges (the table's): its charge beyond (Iup - Idn) x 4 ns, either sign; 6.25 fC is 10 % of 1 uA
        // x 62.5 ns
        for q in [0.08 - 6.25, 0.08 + 6.25] {
            assert!((edge_pct(q, 1.01, 0.99) - 10.0).abs() < 1e-9, "{q}");
        }
        assert!(edge_pct(0.08, 1.01, 0.99).abs() < 1e-9);
    }

    #[test]
    fn the_pulse_pair_is_its_charge_over_icp_x_tref_either_sign_and_the_deck_must_agree() {
        // 0.2 fC a cycle at 1 uA is 0.32 % of 62.5 ns: the design point's share; net DN and net UP alike
        for q in [-0.2, 0.2] {
            let t = format!("pump_qpair_fC {q}\n{PAIR}pump_qpair_spe_pct 0.32\n");
            let v = nums("pump_qbal", &t);
            assert!((v[0] - 0.32).abs() < 1e-12, "{v:?}");
        }
        // twice the charge, or half the current, is twice the figure
        assert!((qbal_pct(-0.4, 1.01, 0.99) - 0.64).abs() < 1e-12);
        assert!((qbal_pct(-0.2, 0.505, 0.495) - 0.64).abs() < 1e-12);
        // no pump: 200 %, never a pass
        assert_eq!(qbal_pct(0.0, 0.0, 1.0), 200.0);
        // the deck's own figure from another period or current: a broken run
        let e =
            find("pump_qbal").unwrap().compute(&file(&format!("pump_qpair_fC -0.2\n{PAIR}pump_qpair_spe_pct 0.16\n")));
        assert!(e.unwrap_err().0.contains("is 0.32 %"));
        assert!(nums("pump_qbal", "pump_qpair_fC -0.2\n").is_empty());
    }

    #[test]
    fn the_pulse_charge_cross_check_sees_a_factor_of_two_and_a_swapped_sense() {
        let x = |free: f64| nums("pump_x_qbal", &format!("pump_qup_w4_fC {free}\npump_qup_held_fC 5\n"))[0];
        assert!(x(5.0).abs() < 1e-9 && (x(5.05) - 1.0).abs() < 1e-9 && (x(4.95) - 1.0).abs() < 1e-9);
        // the free node's reading at twice or half its charge, and UP read as DN
        assert!((x(10.0) - 100.0).abs() < 1e-9 && (x(2.5) - 50.0).abs() < 1e-9 && (x(-5.0) - 200.0).abs() < 1e-9);
        assert!(nums("pump_x_qbal", "pump_qup_w4_fC 5\n").is_empty());
    }

    #[test]
    fn the_hand_off_reads_both_directions_and_refuses_a_min_above_its_max() {
        let v = nums(
            "pump_handoff",
            "pump_ho_up_min_x 1\npump_ho_up_max_x 1.98\npump_ho_dn_min_x 1\npump_ho_dn_max_x 1.2\n",
        );
        assert!((v[0] - 0.98 / 1.49 * 100.0).abs() < 1e-9 && (v[1] - 0.2 / 1.1 * 100.0).abs() < 1e-9, "{v:?}");
        let bad = "pump_ho_up_min_x 1.98\npump_ho_up_max_x 1\npump_ho_dn_min_x 1\npump_ho_dn_max_x 1.2\n";
        assert!(find("pump_handoff").unwrap().compute(&file(bad)).is_err());
        assert_eq!(pk_pk_pct(-0.1, 1.0), 200.0);
    }

    #[test]
    fn the_cross_checks_see_a_factor_of_two_and_a_swap() {
        let x = |tr: f64| nums("pump_xcheck", &format!("pump_tr_iup_uA_0 {tr}\npump_iup_uA_0 1\n"))[0];
        assert!((x(1.02) - 2.0).abs() < 1e-9);
        assert!((x(0.5) - 50.0).abs() < 1e-9 && (x(2.0) - 100.0).abs() < 1e-9);
        // UP and DN swapped: the node moves the wrong way, its current reads negative
        assert!((x(-1.0) - 200.0).abs() < 1e-9);
        assert_eq!(nums("pump_x_r", "pump_x_r_pct -3\n"), [3.0]);
    }

    #[test]
    fn each_nodes_filter_is_a_sample_and_the_ends_must_be_the_nodes_own_in_either_order() {
        // unequal nodes, rising and falling: every node a sample, whichever holds the least and the greatest
        for vals in [[1700.0, 1790.0, 1850.0], [1850.0, 1790.0, 1700.0]] {
            let nodes: String = vals.iter().enumerate().map(|(k, v)| format!("pump_c1_fF_{k} {v}\n")).collect();
            let t = format!("{nodes}pump_c1_min_fF 1700\npump_c1_max_fF 1850\n");
            let mut v = nums("pump_c1", &t);
            v.sort_by(f64::total_cmp);
            assert_eq!(v, [1700.0, 1790.0, 1850.0], "{t}");
            // the ends written the wrong way round, or not the nodes' own: a broken run, never a figure
            for bad in ["pump_c1_min_fF 1850\npump_c1_max_fF 1700\n", "pump_c1_min_fF 1790\npump_c1_max_fF 1850\n"] {
                let e = find("pump_c1").unwrap().compute(&file(&format!("{nodes}{bad}"))).unwrap_err();
                assert!(e.0.contains("but the nodes' C1 spans 1700 .. 1850 fF"), "{e}");
            }
        }
        // the nodes without their ends, or the ends without their nodes
        for half in ["pump_rz_ohm_0 1280000\n", "pump_rz_min_ohm 1280000\npump_rz_max_ohm 1280000\n"] {
            assert!(find("pump_rz").unwrap().compute(&file(half)).unwrap_err().0.contains("not all"), "{half}");
        }
        let c2 = nums("pump_c2", "pump_c2_fF_0 60\npump_c2_fF_1 61.5\npump_c2_min_fF 60\npump_c2_max_fF 61.5\n");
        assert_eq!(c2, [60.0, 61.5]);
        assert!(nums("pump_c2", "pump_c1_fF_0 1790\n").is_empty());
    }

    #[test]
    fn a_planted_node_moves_the_ends_with_it() {
        let spec =
            crate::spec::Spec::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../spec/spec.toml")).unwrap();
        let run = RunId::parse(F).unwrap();
        let mut kv = Kv::default();
        base(&spec, &run, &mut kv);
        plant(&spec, "pump_c2", &mut kv, 70.0);
        assert_eq!(kv.get(&format!("pump_c2_fF_{K}")), 70.0);
        assert_eq!((kv.get("pump_c2_min_fF"), kv.get("pump_c2_max_fF")), (60.0, 70.0));
        plant(&spec, "pump_rz", &mut kv, 800_000.0);
        assert_eq!((kv.get("pump_rz_min_ohm"), kv.get("pump_rz_max_ohm")), (800_000.0, 1_278_000.0));
    }

    #[test]
    fn flatness_counts_either_side_of_mid_rail() {
        let mut t = String::new();
        for k in FLAT {
            t += &format!("{k} 0.99\n");
        }
        let t = t.replace("pump_flat_dn_hi_c11 0.99", "pump_flat_dn_hi_c11 1.12");
        let v = nums("pump_flat", &t);
        assert_eq!(v.len(), 12);
        assert!((v.iter().copied().fold(0.0, f64::max) - 12.0).abs() < 1e-9, "{v:?}");
        // one key missing: no sample (the row says what is missing)
        assert!(nums("pump_flat", "pump_flat_up_lo_c7 0.9\n").is_empty());
    }
}
