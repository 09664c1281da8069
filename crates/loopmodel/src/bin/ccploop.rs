//! ccploop: the CCP PLL's hand analysis as `key value` lines.
//!
//!   ccploop --n N --kv-node HZ_PER_V --icp A --c-node F --r-node OHM --c2-node F --m M --fref HZ
//!           [--r-out OHM] [--vdd V] [--icp-var PKPK] [--freq-table FILE]
//!           [--zero series|shared|prop|none] [--r-sw OHM] [--sections K] [--kp-hz HZ] [--tau-p S]
//!   ccploop design [--md]     the design point of our PLL and its checks (--md: the table README embeds)
//!   ccploop compare OUTDIR    the thesis' 1-node against 10-node comparison: table and SVG plots
//!   ccploop vco MEASURE_DIR   the loop at the design point with the VCO bench's measured gain, every run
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
[--kp-hz HZ] [--tau-p S] | ccploop design [--md] | ccploop compare OUTDIR | ccploop vco MEASURE_DIR";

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

/// The loop of the design point with the measured VCO: for every vco_code run in `dir`, the node gain over the
/// codes that lock 64-128 MHz (from the staircase) and each node's local gain at mid-rail (the ramp), and the
/// loop's -3 dB bandwidth and phase margin (with the sampling delay) at the lowest and highest of them, at the
/// 8 and the 16 MHz reference. Before trim: the pump is at its nominal code. Where the pump bench ran at the same
/// PVT point and view (`pump__pump__<pvt>__<view>__*.txt` in `dir`), its measured Icp at code 7 (the mean of its
/// nodes' UP and DN) and each node's zero resistor, C1 and C2 as its AC probe reads them in the block (the mean over
/// the nodes) replace the design point's; the last four columns say which.
fn vco(args: &[String]) -> Result<String, Error> {
    let [dir] = args else {
        return Err(err(format!("vco takes one argument, the measure folder; {USAGE}")));
    };
    let mut files: Vec<PathBuf> = std::fs::read_dir(dir)
        .map_err(|e| err(format!("{dir}: cannot read the measure folder ({e}); run make sim first")))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        // a run's file ends in .txt; a writer's temporary file (.tmp) is not one
        .filter(|p| {
            p.file_name()
                .and_then(|n| n.to_str())
                .is_some_and(|n| n.starts_with("vco__vco_code__") && n.ends_with(".txt"))
        })
        .collect();
    files.sort();
    if files.is_empty() {
        return Err(err(format!("{dir}: no vco__vco_code__*.txt file; run the vco_code bench first (make sim)")));
    }
    let mut s = String::from(
        "# the loop of the design point (ccploop design) with the VCO's measured gain; before trim (pump at its nominal code)\n\
         # run                        kv 64-128 MHz/V    kv mid-rail MHz/V   bw3db kHz (8 MHz ref)  pm deg (8 MHz, sampled)  bw3db kHz (16 MHz)  pm deg (16 MHz)  icp uA  R MOhm  C1 pF  C2 fF\n",
    );
    for p in files {
        let name = p.display().to_string();
        let text = std::fs::read_to_string(&p).map_err(|e| err(format!("{name}: cannot read ({e})")))?;
        let keys = handoff::read_measurement(&text, &name)?;
        let t = FreqTable::from_measurement(&text, &name)?;
        let stair = t.kv_window(64e6, 128e6);
        let mid: Vec<f64> = (0..t.n)
            .filter_map(|k| keys.get(&format!("vco_kv_MHz_per_V_{k}")).and_then(|v| v.parse::<f64>().ok()))
            .map(|v| v * 1e6)
            .collect();
        let (mlo, mhi) = mid.iter().fold((f64::INFINITY, 0f64), |(a, b), &x| (a.min(x), b.max(x)));
        // the loop sees the node gain wherever it locks: the widest of the two readings
        let (lo, hi) = match stair {
            Some((a, b)) => (a.min(mlo), b.max(mhi)),
            None => (mlo, mhi),
        };
        let pvt = keys.get("run_pvt").cloned().unwrap_or_default();
        let view = keys.get("run_view").cloned().unwrap_or_default();
        let pump = pump_at(Path::new(dir), &pvt, &view)?;
        let d = &design::POINT;
        let (icp, r, c1, c2) = pump.map_or((d.icp, d.r, d.c1(), d.c2()), |p| (p.icp, p.r, p.c1, p.c2));
        let at = |kv: f64, fref: f64| {
            let nominal = d.nominal(fref);
            let net = NodeNet { zero: Zero::SeriesR { r }, c1, c2, ..nominal.net };
            Loop { kv_node: kv, icp, net, ..nominal }.report()
        };
        let (r8lo, r8hi, r16lo, r16hi) = (at(lo, 8e6), at(hi, 8e6), at(lo, 16e6), at(hi, 16e6));
        let mhz = |x: Option<(f64, f64)>| {
            x.map_or("not spanned".to_string(), |(a, b)| format!("{:.2}-{:.2}", a / 1e6, b / 1e6))
        };
        let _ = writeln!(
            s,
            "{:<28} {:>17} {:>19} {:>22} {:>24} {:>19} {:>16} {:>7} {:>7} {:>6} {:>6}",
            format!("{pvt}/{view}"),
            mhz(stair),
            mhz(Some((mlo, mhi))),
            format!("{:.0}-{:.0}", r8lo.bw3db_hz / 1e3, r8hi.bw3db_hz / 1e3),
            format!("{:.1}", r8lo.pm_sampled_deg.min(r8hi.pm_sampled_deg)),
            format!("{:.0}-{:.0}", r16lo.bw3db_hz / 1e3, r16hi.bw3db_hz / 1e3),
            format!("{:.1}", r16lo.pm_sampled_deg.min(r16hi.pm_sampled_deg)),
            pump.map_or("design".to_string(), |p| format!("{:.3}", p.icp * 1e6)),
            pump.map_or("design".to_string(), |p| format!("{:.4}", p.r / 1e6)),
            pump.map_or("design".to_string(), |p| format!("{:.4}", p.c1 * 1e12)),
            pump.map_or("design".to_string(), |p| format!("{:.2}", p.c2 * 1e15)),
        );
    }
    Ok(s)
}

/// The pump as its bench measured it at one PVT point and view: Icp at code 7 (A) and the node network's mean
/// over the nodes (ohm, F).
#[derive(Clone, Copy)]
struct Pump {
    icp: f64,
    r: f64,
    c1: f64,
    c2: f64,
}

/// The pump bench's figures at one PVT point and view, when it ran there: the file is read as strictly as the
/// VCO's (cut short, a repeated key or a value that is not a number is refused), and a file that lacks Icp, the
/// node count or any node's R, C1 or C2 is refused too, naming it and the key.
fn pump_at(dir: &Path, pvt: &str, view: &str) -> Result<Option<Pump>, Error> {
    let prefix = format!("pump__pump__{pvt}__{view}__");
    let mut found: Vec<PathBuf> = std::fs::read_dir(dir)
        .map_err(|e| err(format!("{}: cannot read the measure folder ({e})", dir.display())))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| {
            p.file_name().and_then(|n| n.to_str()).is_some_and(|n| n.starts_with(&prefix) && n.ends_with(".txt"))
        })
        .collect();
    found.sort();
    let Some(p) = found.first() else { return Ok(None) };
    if found.len() > 1 {
        return Err(err(format!(
            "{}: {} pump files at {pvt}/{view}; keep one design point a folder",
            dir.display(),
            found.len()
        )));
    }
    let name = p.display().to_string();
    let text = std::fs::read_to_string(p).map_err(|e| err(format!("{name}: cannot read ({e})")))?;
    let keys = handoff::read_measurement(&text, &name)?;
    let get = |k: &str| -> Result<f64, Error> {
        let v = keys.get(k).ok_or_else(|| err(format!("{name}: no {k}; rerun the pump bench (make sim-pump)")))?;
        let x: f64 = v.parse().map_err(|_| err(format!("{name}: {k} = '{v}' is not a number")))?;
        if !(x.is_finite() && x > 0.0) {
            return Err(err(format!(
                "{name}: {k} = {v}: a pump current, a resistance, a capacitance and a node count must be above zero"
            )));
        }
        Ok(x)
    };
    let n = get("pump_n")?;
    if n.fract() != 0.0 || n > 64.0 {
        return Err(err(format!("{name}: pump_n = {n} is not a node count of 1 to 64; rerun the pump bench")));
    }
    // the mean over the nodes: the loop model takes one node network, and the nodes are alike by design
    let mean = |key: &str, unit: f64| -> Result<f64, Error> {
        let mut sum = 0.0;
        for k in 0..n as usize {
            sum += get(&format!("{key}_{k}"))?;
        }
        Ok(sum / n * unit)
    };
    Ok(Some(Pump {
        icp: get("pump_icp_uA")? * 1e-6,
        r: mean("pump_rz_ohm", 1.0)?,
        c1: mean("pump_c1_fF", 1e-15)?,
        c2: mean("pump_c2_fF", 1e-15)?,
    }))
}

fn run() -> Result<String, Error> {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match args.first().map(String::as_str) {
        Some("design") if args.len() == 1 => Ok(design::report_kv(&design::POINT)),
        Some("design") if args.len() == 2 && args[1] == "--md" => Ok(design::report_md(&design::POINT)),
        Some("design") => Err(err(format!("design takes no argument; {USAGE}"))),
        Some("compare") => compare(&args[1..]),
        Some("vco") => vco(&args[1..]),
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
