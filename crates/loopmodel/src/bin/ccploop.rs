//! ccploop: the CCP PLL's hand analysis as `key value` lines.
//!
//!   ccploop --n N --kv-node HZ_PER_V --icp A --c-node F --r-node OHM --c2-node F --m M --fref HZ
//!           [--r-out OHM] [--vdd V] [--icp-var PKPK] [--freq-table FILE]
//!           [--zero series|shared|prop|none] [--r-sw OHM] [--sections K] [--kp-hz HZ] [--tau-p S]
//!   ccploop design [--md]     the design point of our PLL and its checks (--md: the table README embeds)
//!   ccploop compare OUTDIR    the thesis' 1-node against 10-node comparison: table and SVG plots
//!
//! Bad input gives one line naming the value and its allowed range, exit 2, and writes nothing.

use loopmodel::handoff::{self, FreqTable};
use loopmodel::linear::Loop;
use loopmodel::net::{NodeNet, Zero};
use loopmodel::{Error, design, num, thesis};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: ccploop --n N --kv-node HZ_PER_V --icp A --c-node F --r-node OHM --c2-node F --m M --fref HZ \
[--r-out OHM] [--vdd V] [--icp-var PKPK] [--freq-table FILE] [--zero series|shared|prop|none] [--r-sw OHM] [--sections K] \
[--kp-hz HZ] [--tau-p S] | ccploop design [--md] | ccploop compare OUTDIR";

const FLAGS: [&str; 17] = [
    "--n",
    "--kv-node",
    "--icp",
    "--c-node",
    "--r-node",
    "--c2-node",
    "--m",
    "--fref",
    "--r-out",
    "--vdd",
    "--icp-var",
    "--freq-table",
    "--zero",
    "--r-sw",
    "--sections",
    "--kp-hz",
    "--tau-p",
];

fn err(s: String) -> Error {
    Error(format!("ccploop: {s}"))
}

fn parse_flags(args: &[String]) -> Result<BTreeMap<String, String>, Error> {
    let mut m = BTreeMap::new();
    let mut it = args.iter();
    while let Some(a) = it.next() {
        if !FLAGS.contains(&a.as_str()) {
            return Err(err(format!("unknown argument '{a}'; {USAGE}")));
        }
        let v = it.next().ok_or_else(|| err(format!("{a} needs a value; {USAGE}")))?;
        if m.insert(a.clone(), v.clone()).is_some() {
            return Err(err(format!("{a} is given twice; give each option once")));
        }
    }
    Ok(m)
}

/// A number in [lo, hi] (lo_open: strictly above lo).
fn number(
    m: &BTreeMap<String, String>,
    flag: &str,
    range: &str,
    ok: impl Fn(f64) -> bool,
) -> Result<Option<f64>, Error> {
    let Some(v) = m.get(flag) else { return Ok(None) };
    let x: f64 = v.parse().map_err(|_| err(format!("{flag} '{v}' is not a number: it must be {range}")))?;
    // only the pump's output resistance may be infinite (an ideal pump)
    let finite = x.is_finite() || (flag == "--r-out" && x == f64::INFINITY);
    if !finite || !ok(x) {
        return Err(err(format!("{flag} {v} is out of range: it must be {range}")));
    }
    Ok(Some(x))
}

fn need(m: &BTreeMap<String, String>, flag: &str, range: &str, ok: impl Fn(f64) -> bool) -> Result<f64, Error> {
    number(m, flag, range, ok)?.ok_or_else(|| err(format!("{flag} is missing: give it ({range}); {USAGE}")))
}

fn analyse(args: &[String]) -> Result<String, Error> {
    let m = parse_flags(args)?;
    let n_txt =
        m.get("--n").ok_or_else(|| err(format!("--n is missing: give the number of nodes, 1 to 64; {USAGE}")))?;
    let n: usize = n_txt.parse().map_err(|_| err(format!("--n '{n_txt}' is not a whole number: N must be 1 to 64")))?;
    if !(1..=64).contains(&n) {
        return Err(err(format!("--n {n} is out of range: N must be 1 to 64")));
    }
    let pos = |x: f64| x > 0.0;
    let kv = need(&m, "--kv-node", "above 0 Hz/V", pos)?;
    let icp = need(&m, "--icp", "above 0 A", pos)?;
    let c1 = need(&m, "--c-node", "above 0 F", pos)?;
    let mm = need(&m, "--m", "1 or more", |x| x >= 1.0)?;
    let fref = need(&m, "--fref", "above 0 Hz", pos)?;
    let c2 = number(&m, "--c2-node", "0 F or more", |x| x >= 0.0)?.unwrap_or(0.0);
    let r_out = number(&m, "--r-out", "above 0 ohm (inf for an ideal pump)", pos)?.unwrap_or(f64::INFINITY);
    let vdd = number(&m, "--vdd", "above 0 V", pos)?.unwrap_or(design::VDD);
    let var = number(&m, "--icp-var", "0 to 1.99 (pk-pk fraction)", |x| (0.0..2.0).contains(&x))?;
    let zero = match m.get("--zero").map(String::as_str).unwrap_or("series") {
        "none" => Zero::None,
        "series" => Zero::SeriesR { r: need(&m, "--r-node", "above 0 ohm", pos)? },
        "shared" => {
            let k =
                number(&m, "--sections", "a whole number 1 or more", |x| x >= 1.0 && x.fract() == 0.0)?.unwrap_or(3.0);
            Zero::SharedRc {
                r: need(&m, "--r-node", "above 0 ohm", pos)?,
                r_sw: number(&m, "--r-sw", "0 ohm or more", |x| x >= 0.0)?.unwrap_or(0.0),
                sections: k as usize,
            }
        }
        "prop" => Zero::Proportional {
            kp_hz: need(&m, "--kp-hz", "above 0 Hz", pos)?,
            tau_p: number(&m, "--tau-p", "0 s or more", |x| x >= 0.0)?.unwrap_or(0.0),
        },
        z => return Err(err(format!("--zero '{z}' is not one of series, shared, prop, none"))),
    };
    let table = match m.get("--freq-table") {
        Some(p) => Some(FreqTable::load(Path::new(p))?),
        None => None,
    };
    let l = Loop { icp, kv_node: kv, m: mm, fref, net: NodeNet { c1, c2, zero, r_out } };
    l.validate().map_err(|e| err(e.0))?;
    let r = l.report();
    let mut s = String::new();
    let mut kvl = |k: &str, v: f64| {
        let _ = writeln!(s, "{k} {}", num(v));
    };
    kvl("n", n as f64);
    kvl("fc_hz", r.fc_hz);
    kvl("pm_deg", r.pm_deg);
    kvl("pm_sampled_deg", r.pm_sampled_deg);
    kvl("bw3db_hz", r.bw3db_hz);
    kvl("bw_over_fref", r.bw_over_fref);
    kvl("peaking_db", r.peaking_db);
    kvl("zeta", r.zeta);
    kvl("fn_hz", r.fn_hz);
    kvl("fz_hz", r.fz_hz);
    kvl("fp2_hz", r.fp2_hz);
    kvl("fp1_hz", r.fp1_hz);
    kvl("df_node_hz", handoff::df_node_linear(kv, vdd));
    kvl("effective_kv_hz_per_v", kv * n as f64);
    if let Some(v) = var {
        let sp = handoff::spread(&l, v);
        kvl("bw_lo_hz", sp.bw_lo_hz);
        kvl("bw_hi_hz", sp.bw_hi_hz);
        kvl("bw_spread_pct", sp.bw_spread_pct);
        kvl("pm_lo_deg", sp.pm_lo_deg);
        kvl("pm_hi_deg", sp.pm_hi_deg);
    }
    if let Some(t) = &table {
        for (k, df) in t.node_steps().iter().enumerate() {
            kvl(&format!("table_df_node_hz_{k}"), *df);
        }
        let (f_lo, f_hi) = (t.points[0].1, t.points.last().unwrap().1);
        if let Some((lo, hi)) = t.kv_window(f_lo, f_hi) {
            kvl("table_kv_lo_hz_per_v", lo);
            kvl("table_kv_hi_hz_per_v", hi);
        }
        let f_lock = mm * fref;
        if (f_lo..=f_hi).contains(&f_lock) {
            let code =
                (0..=1000).map(|i| i as f64 * t.n as f64 / 1000.0).find(|&c| t.f_at(c) >= f_lock).unwrap_or(t.n as f64);
            kvl("table_lock_code", code);
            kvl("table_kv_at_lock_hz_per_v", t.kv_at(code));
        }
        match t.kv_window(64e6, 128e6) {
            Some((lo, hi)) => {
                kvl("table_kv_64_128_lo_hz_per_v", lo);
                kvl("table_kv_64_128_hi_hz_per_v", hi);
            }
            None => {
                let _ = writeln!(s, "table_kv_64_128 not-spanned");
            }
        }
    }
    Ok(s)
}

fn compare(args: &[String]) -> Result<String, Error> {
    let [dir] = args else {
        return Err(err(format!("compare takes one argument, the output folder; {USAGE}")));
    };
    let dir = PathBuf::from(dir);
    let runs = thesis::run()?;
    let rows: Vec<thesis::Row> = runs.iter().map(|(r, _)| r.clone()).collect();
    // everything is computed before the first file is written
    std::fs::create_dir_all(&dir)
        .map_err(|e| err(format!("{}: cannot make the output folder ({e}); give a writable path", dir.display())))?;
    let md =
        format!("# The thesis' one-node against ten-node comparison (ccploop compare)\n\n{}", thesis::table_md(&rows));
    let p = dir.join("comparison.md");
    std::fs::write(&p, md).map_err(|e| err(format!("{}: cannot write ({e})", p.display())))?;
    let mut out = thesis::table_kv(&rows);
    let _ = writeln!(out, "file {}", p.display());
    for f in thesis::plots(&dir, &runs)? {
        let _ = writeln!(out, "file {}", dir.join(f).display());
    }
    Ok(out)
}

fn run() -> Result<String, Error> {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match args.first().map(String::as_str) {
        Some("design") if args.len() == 1 => Ok(design::report_kv(&design::POINT)),
        Some("design") if args.len() == 2 && args[1] == "--md" => Ok(design::report_md(&design::POINT)),
        Some("design") => Err(err(format!("design takes no argument; {USAGE}"))),
        Some("compare") => compare(&args[1..]),
        Some("-h" | "--help") => Ok(format!("{USAGE}\n")),
        None => Err(err(format!("no arguments; {USAGE}"))),
        _ => analyse(&args),
    }
}

fn main() -> ExitCode {
    match run() {
        Ok(s) => {
            print!("{s}");
            ExitCode::SUCCESS
        }
        Err(e) => {
            eprintln!("{}", e.0.split_whitespace().collect::<Vec<_>>().join(" "));
            ExitCode::from(2)
        }
    }
}
