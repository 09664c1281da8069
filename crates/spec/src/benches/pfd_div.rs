//! pfd_div: the PLL's digital block (`pfd_div8`: PFD, divide-by-8 and pump drivers of sky130_fd_sc_hd cells) at
//! transistor level with the real CCP array on its outputs (bench/pfd_div). At each PVT point the deck finds the
//! divider's highest clock by a bisection (each step a count of FB periods), measures the PFD's transfer from the
//! on-times of UP and DN against the time difference at its pins (slope, offset, dead zone, sense), the reset pulse,
//! the skew between each line and its complement at the array's pins, and the block's power at 100 MHz; and holds
//! the charge one array node receives from the PFD's pulses against the array's own pump current times the pulse
//! widths (the cross-check).

use super::{Bench, Edit, Term};
use crate::Error;
use crate::cases::Kv;
use crate::figures::{Kind, Sample, Source, Value, bench_figure, key_figure, pair_figure, xcheck_pct};
use crate::measure::MeasureFile;
use crate::readme::{fmt_or, pair, span};
use crate::run::RunId;
use crate::spec::Spec;
use std::fmt::Write;

macro_rules! fig {
    ($name:literal, $kind:expr, $raw:expr, $keys:expr, $compute:expr) => {
        bench_figure!("pfd_div", Source::Bench, $name, $kind, $raw, $keys, $compute)
    };
}

/// The two runs of the cross-check: REF leading (UP pulses), then FB leading (DN pulses), as the keys and the
/// text name them.
const RUNS: [(&str, &str); 2] = [("lead", "REF leading"), ("lag", "FB leading")];

pub static BENCH: Bench = Bench {
    name: "pfd_div",
    block: "pfd",
    built: true,
    figures: &[
        key_figure!("div_margin_pct", "pfd_div"),
        key_figure!("div_ratio_128", "pfd_div"),
        key_figure!("pfd_slope", "pfd_div"),
        key_figure!("pfd_deadzone_ps", "pfd_div"),
        pair_figure!("pfd_reset", "pfd_div", "pfd_reset_min_ns", "pfd_reset_max_ns"),
        fig!("pfd_sense", Kind::Match, false, &["pfd_sense_lead_ps", "pfd_sense_lag_ps"], sense),
        fig!("pfd_offset", Kind::Value, true, &["pfd_offset_ps"], offset),
        fig!("pfd_skew", Kind::Value, true, &["pfd_skew_up_ps", "pfd_skew_dn_ps"], skew),
        fig!("pfd_width", Kind::Value, true, &["pfd_width_up_ps", "pfd_width_dn_ps"], width),
        key_figure!("pfd_power_uW", "pfd_div"),
        fig!(
            "pfd_xcheck",
            Kind::Value,
            false,
            &["pfd_x_lead_q_fC", "pfd_x_lead_qexp_fC", "pfd_x_lag_q_fC", "pfd_x_lag_qexp_fC"],
            xcheck
        ),
    ],
    table: Some(table),
    base: Some(base),
    plant,
    matches,
    terms,
    readme: &[
        ("divider top (MHz)", |f| fmt_or(f.get("div_fmax_MHz"), 0)),
        ("slope", |f| fmt_or(f.get("pfd_slope"), 3)),
        ("offset (ps)", |f| fmt_or(f.get("pfd_offset_ps"), 0)),
        ("dead zone (ps)", |f| fmt_or(f.get("pfd_deadzone_ps"), 0)),
        ("reset (ns)", |f| span(f.get("pfd_reset_min_ns"), f.get("pfd_reset_max_ns"), 2)),
        ("skew UP, DN (ps)", |f| pair(f.get("pfd_skew_up_ps"), f.get("pfd_skew_dn_ps"), 0)),
        ("width UP, DN (ps)", |f| pair(f.get("pfd_width_up_ps"), f.get("pfd_width_dn_ps"), 0)),
        ("power (uW)", |f| fmt_or(f.get("pfd_power_uW"), 1)),
    ],
};

/// REF leading moves the output towards UP (UP's on-time less DN's grows from the in-phase point's: positive), FB
/// leading towards DN (negative).
fn sense(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let (Some(lead), Some(lag)) = (f.get("pfd_sense_lead_ps"), f.get("pfd_sense_lag_ps")) else { return Ok(vec![]) };
    let at = format!("{} from the in-phase point: REF leading UP-DN {lead} ps, FB leading {lag} ps", f.place());
    Ok(vec![Sample { value: Value::Ok(lead > 0.0 && lag < 0.0), at }])
}

/// The transfer line's offset either way: the time difference the loop settles at, UP and DN then equal.
fn offset(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    Ok(f.get("pfd_offset_ps").map(|v| vec![Sample { value: Value::Num(v.abs()), at: f.place() }]).unwrap_or_default())
}

/// Each line against its complement at the array's pins: UP/UPB and DN/DNB, the worse of their two edges each.
fn skew(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    Ok(["up", "dn"]
        .iter()
        .filter_map(|d| {
            f.get(&format!("pfd_skew_{d}_ps"))
                .map(|v| Sample { value: Value::Num(v), at: format!("{} {d}", f.place()) })
        })
        .collect())
}

/// Each complement's on-time against its line's, in phase, either way: what moves the lock point (a delay common to
/// both edges of a line does not).
fn width(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    Ok(["up", "dn"]
        .iter()
        .filter_map(|d| {
            f.get(&format!("pfd_width_{d}_ps"))
                .map(|v| Sample { value: Value::Num(v.abs()), at: format!("{} {d}", f.place()) })
        })
        .collect())
}

/// The node's charge (its capacitance times its logical change) against pump current x on-time, each run.
fn xcheck(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    Ok(RUNS
        .iter()
        .filter_map(|(r, what)| {
            let (q, e) = (f.get(&format!("pfd_x_{r}_q_fC"))?, f.get(&format!("pfd_x_{r}_qexp_fC"))?);
            let at = format!("{} {what}: node charge {q} fC, pump current x on-time {e} fC", f.place());
            Some(Sample { value: Value::Num(xcheck_pct(q, e)), at })
        })
        .collect())
}

fn table(files: &[&MeasureFile]) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        "pfd_div figures (divider: highest clock by bisection; PFD: UP-DN = UP's on-time minus DN's per comparison \
         against the time difference set at its pins (and read there), REF leading positive; cross-check: node charge C x dV against the \
         array's DC pump currents x the PFD's on-times)"
    );
    for f in files {
        let g = |k: &str| f.get(k).unwrap_or(f64::NAN);
        let models = f.texts.get("models").cloned().unwrap_or_default();
        let _ = writeln!(out, "\n{} {} [{}]", f.run.block, f.place(), models);
        let _ = writeln!(
            out,
            "  divider: divides by 8 up to {:.0} MHz (fails at {:.0} MHz), {:.0} % over 128 MHz; FB/CKV at 128 MHz {:.4}",
            g("div_fmax_MHz"),
            g("div_fail_MHz"),
            g("div_margin_pct"),
            g("div_ratio_128")
        );
        let pts: Vec<String> = (0..)
            .map_while(|i| {
                let k = |p: &str| f.get(&format!("pfd_tr_{p}_ps_{i}"));
                Some((k("dt")?, k("pin")?, k("d")?))
            })
            .map(|(x, p, y)| format!("{x:.0}:{p:.1}:{y:.1}"))
            .collect();
        let _ = writeln!(
            out,
            "  transfer (dt set : dt at the pins : UP-DN, ps), CKV {:.0} MHz: {}",
            g("pfd_ckv_MHz"),
            pts.join(" ")
        );
        let _ = writeln!(
            out,
            "  slope {:.4}, offset {:.1} ps, dead zone {:.0} ps; sense (from the in-phase point): REF leading {:.1} ps, \
             FB leading {:.1} ps; FB's pin moved up to {:.1} ps by the PFD's switching",
            g("pfd_slope"),
            g("pfd_offset_ps"),
            g("pfd_deadzone_ps"),
            g("pfd_sense_lead_ps"),
            g("pfd_sense_lag_ps"),
            g("pfd_pin_dev_ps")
        );
        let _ = writeln!(
            out,
            "  reset pulse {:.3} .. {:.3} ns (in phase UP {:.3}, DN {:.3}; DN with REF leading {:.3}, UP with FB leading \
             {:.3}); skew UP/UPB {:.0} ps, DN/DNB {:.0} ps; width UPB-UP {:.0} ps, DNB-DN {:.0} ps; power {:.2} uW at \
             CKV {:.0} MHz",
            g("pfd_reset_min_ns"),
            g("pfd_reset_max_ns"),
            g("pfd_reset_up0_ns"),
            g("pfd_reset_dn0_ns"),
            g("pfd_reset_dn_ns"),
            g("pfd_reset_up_ns"),
            g("pfd_skew_up_ps"),
            g("pfd_skew_dn_ps"),
            g("pfd_width_up_ps"),
            g("pfd_width_dn_ps"),
            g("pfd_power_uW"),
            g("pfd_power_ckv_MHz")
        );
        for (r, what) in RUNS {
            let x = |k: &str| g(&format!("pfd_x_{r}_{k}"));
            let _ = writeln!(
                out,
                "  cross-check, {what}, node {:.0}: {:.3} -> {:.3} V x {:.1} fF = {:.2} fC; {:.2} uA x {:.3} ns - \
                 {:.2} uA x {:.3} ns = {:.2} fC; diff {:.1} %",
                g("pfd_x_node"),
                x("v0_V"),
                x("v1_V"),
                x("cnode_fF"),
                x("q_fC"),
                x("iup_uA"),
                x("ton_up_ns"),
                x("idn_uA"),
                x("ton_dn_ns"),
                x("qexp_fC"),
                xcheck_pct(x("q_fC"), x("qexp_fC"))
            );
        }
    }
    out
}

/// A run that passes every row with room to spare: a divider good to 700 MHz, a PFD of slope 1 with no dead zone
/// above 5 ps, 1.2-1.4 ns reset pulses, drivers 150 ps apart, 10 uW, and a cross-check within 4 %; slower at ss.
fn base(_: &Spec, run: &RunId, kv: &mut Kv) {
    let slow = match run.pvt.as_ref().map_or("tt", |p| p.process.as_str()) {
        "ss" => 1.25,
        "ff" => 0.85,
        _ => 1.0,
    };
    let fmax = 700.0 / slow;
    kv.set("div_fmax_MHz", fmax);
    kv.set("div_fail_MHz", fmax * 1.01);
    kv.set("div_margin_pct", (fmax / 128.0 - 1.0) * 100.0);
    kv.set("div_ratio_128", 8.0);
    kv.set("pfd_ckv_MHz", 400.0);
    for (i, dt) in [0.0, 5.0, -5.0, 500.0, -500.0].iter().enumerate() {
        kv.set(&format!("pfd_tr_dt_ps_{i}"), *dt);
        kv.set(&format!("pfd_tr_pin_ps_{i}"), dt - 1.0);
        kv.set(&format!("pfd_tr_d_ps_{i}"), dt + 25.0);
    }
    kv.set("pfd_pin_dev_ps", 1.0);
    kv.set("pfd_slope", 1.0);
    kv.set("pfd_offset_ps", 25.0);
    kv.set("pfd_sense_lead_ps", 500.0);
    kv.set("pfd_sense_lag_ps", -500.0);
    kv.set("pfd_deadzone_ps", 5.0);
    for (k, v) in [("min", 1.2), ("max", 1.4), ("up0", 1.4), ("dn0", 1.3), ("dn", 1.2), ("up", 1.25)] {
        kv.set(&format!("pfd_reset_{k}_ns"), v * slow);
    }
    kv.set("pfd_skew_up_ps", 150.0);
    kv.set("pfd_skew_dn_ps", 140.0);
    kv.set("pfd_width_up_ps", 40.0);
    kv.set("pfd_width_dn_ps", -30.0);
    kv.set("pfd_power_uW", 10.0);
    kv.set("pfd_power_ckv_MHz", 100.0);
    kv.set("pfd_x_node", 4.0);
    for (r, q, e) in [("lead", 48.0, 50.0), ("lag", -45.0, -46.0)] {
        kv.set(&format!("pfd_x_{r}_q_fC"), q);
        kv.set(&format!("pfd_x_{r}_qexp_fC"), e);
    }
}

fn plant(_: &Spec, figure: &str, kv: &mut Kv, v: f64) {
    match figure {
        // the worse line carries it
        "pfd_skew" => kv.set("pfd_skew_up_ps", v),
        "pfd_width" => kv.set("pfd_width_up_ps", -v),
        "pfd_offset" => kv.set("pfd_offset_ps", v),
        // the REF-leading run off by v %, its expected charge kept
        "pfd_xcheck" => {
            let e = kv.get("pfd_x_lead_qexp_fC");
            kv.set("pfd_x_lead_q_fC", e * (1.0 + v / 100.0));
        }
        key => kv.set(key, v),
    }
}

/// The terms `plant` leaves alone: the DN line (skew, width), the other sign (width, offset), the FB-leading run
/// of the cross-check.
fn terms(figure: &str) -> Vec<Term> {
    match figure {
        "pfd_skew" => vec![("dn", |_, kv, v| kv.set("pfd_skew_dn_ps", v))],
        "pfd_width" => vec![
            ("dn", |_, kv, v| kv.set("pfd_width_dn_ps", -v)),
            ("positive", |_, kv, v| kv.set("pfd_width_up_ps", v)),
        ],
        "pfd_offset" => vec![("negative", |_, kv, v| kv.set("pfd_offset_ps", -v))],
        "pfd_xcheck" => vec![("lag", |_, kv, v| {
            let e = kv.get("pfd_x_lag_qexp_fC");
            kv.set("pfd_x_lag_q_fC", e * (1.0 + v / 100.0));
        })],
        _ => vec![],
    }
}

fn matches(figure: &str) -> Vec<Edit> {
    match figure {
        "pfd_sense" => vec![
            // REF and FB swapped at the PFD: REF leading gives DN and FB leading UP
            ("swapped", true, &[], |kv| {
                let (a, b) = (kv.get("pfd_sense_lead_ps"), kv.get("pfd_sense_lag_ps"));
                kv.set("pfd_sense_lead_ps", b);
                kv.set("pfd_sense_lag_ps", a);
            }),
            // one side with no output
            ("lead-zero", true, &[], |kv| kv.set("pfd_sense_lead_ps", 0.0)),
            ("lag-zero", true, &[], |kv| kv.set("pfd_sense_lag_ps", 0.0)),
            // just inside: a picosecond either way
            ("close", false, &[], |kv| {
                kv.set("pfd_sense_lead_ps", 0.001);
                kv.set("pfd_sense_lag_ps", -0.001);
            }),
        ],
        _ => vec![],
    }
}

#[cfg(test)]
mod tests {
    use crate::figures::{Value, find};
    use crate::measure::{MeasureFile, with_run_keys};
    use std::path::Path;

    const F: &str = "pfd__pfd_div__tt_27C_1.2V__pre__n8_t0.5_c10.txt";

    fn file(text: &str) -> MeasureFile {
        MeasureFile::parse(Path::new(F), &with_run_keys(F, text)).unwrap()
    }

    fn values(name: &str, text: &str) -> Vec<Value> {
        find(name).unwrap().compute(&file(text)).unwrap().into_iter().map(|s| s.value).collect()
    }

    #[test]
    fn the_sense_wants_up_for_a_ref_lead_and_dn_for_a_lag() {
        assert_eq!(values("pfd_sense", "pfd_sense_lead_ps 500\npfd_sense_lag_ps -480\n"), [Value::Ok(true)]);
        assert_eq!(values("pfd_sense", "pfd_sense_lead_ps -480\npfd_sense_lag_ps 500\n"), [Value::Ok(false)]);
        assert_eq!(values("pfd_sense", "pfd_sense_lead_ps 500\npfd_sense_lag_ps 3\n"), [Value::Ok(false)]);
    }

    #[test]
    fn the_offset_counts_either_way() {
        assert_eq!(values("pfd_offset", "pfd_offset_ps -130\n"), [Value::Num(130.0)]);
        assert_eq!(values("pfd_offset", "pfd_offset_ps 28\n"), [Value::Num(28.0)]);
    }

    #[test]
    fn the_cross_check_sees_a_factor_of_two_and_a_swap() {
        let x = |q: f64| {
            values(
                "pfd_xcheck",
                &format!("pfd_x_lead_q_fC {q}\npfd_x_lead_qexp_fC 50\npfd_x_lag_q_fC -46\npfd_x_lag_qexp_fC -46\n"),
            )
        };
        assert_eq!(x(48.0), [Value::Num(4.0), Value::Num(0.0)]);
        assert_eq!(x(25.0)[0], Value::Num(50.0));
        assert_eq!(x(100.0)[0], Value::Num(100.0));
        // the node moved the wrong way: UP and DN swapped where they enter the array
        assert_eq!(x(-50.0)[0], Value::Num(200.0));
    }

    #[test]
    fn skew_gives_both_lines() {
        assert_eq!(
            values("pfd_skew", "pfd_skew_up_ps 120\npfd_skew_dn_ps 90\n"),
            [Value::Num(120.0), Value::Num(90.0)]
        );
    }

    #[test]
    fn width_is_either_way() {
        assert_eq!(
            values("pfd_width", "pfd_width_up_ps -120\npfd_width_dn_ps 90\n"),
            [Value::Num(120.0), Value::Num(90.0)]
        );
    }
}
