//! Writes the gate test cases (tests/cases/gates) from the table, so a tuned limit moves its cases with it.
//!
//! `base/` is a measurement set that passes every block row (PLL rows not measured, as today). Each case folder
//! holds the files that differ from `base/`, with one figure put just past (`-fail`) or just inside (`-pass`) one
//! side of one row's limit; the checker reads `base/` with the case folder laid over it. A row whose bench exists
//! also gets cases with its data missing or partial (`-missing-fail`, `-cell-fail`, `-partial-fail`): a file of
//! base/ written again without some of the row's keys, which must fail it.

use crate::Error;
use crate::figures::{CELL, Source};
use crate::measure::SIGNOFF;
use crate::spec::{Class, Limit, Row, Spec, VIEWS};
use std::path::Path;

pub const BASE: &str = "base";
/// Cells in the base array (the smallest the compiler makes).
pub const N_CELLS: usize = 4;
/// The design point of base/ (the Makefile's defaults; VDD from the table's conditions).
pub const TRIM_UM: f64 = 0.5;
pub const CAP_UM: f64 = 10.0;

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct CaseFile {
    pub name: String,
    pub text: String,
}

#[derive(Debug, Clone)]
pub struct Case {
    /// Folder name: `<row id>-<side>-<fail|pass>`.
    pub name: String,
    pub row: String,
    pub fails: bool,
    /// Other rows the case fails too, because they read the keys it takes away (missing-data cases only).
    pub also: Vec<String>,
    pub files: Vec<CaseFile>,
}

/// `key value` lines in order.
#[derive(Debug, Clone, Default)]
struct Kv(Vec<(String, String)>);

/// Six decimals, so sums like 12.25 + 0.2 print as 12.45.
fn r6(v: f64) -> String {
    format!("{}", (v * 1e6).round() / 1e6)
}

impl Kv {
    fn set_text(&mut self, k: &str, v: String) {
        match self.0.iter_mut().find(|(key, _)| key == k) {
            Some(e) => e.1 = v,
            None => self.0.push((k.to_string(), v)),
        }
    }
    fn set(&mut self, k: &str, v: f64) {
        self.set_text(k, r6(v));
    }
    fn get(&self, k: &str) -> f64 {
        let v = self.0.iter().find(|(key, _)| key == k).map(|(_, v)| v.as_str());
        v.and_then(|v| v.parse().ok()).unwrap_or_else(|| panic!("base file lacks {k}"))
    }
    fn remove(&mut self, keys: &[String]) {
        self.0.retain(|(k, _)| !keys.contains(k));
    }
    fn file(&self, name: String) -> CaseFile {
        CaseFile { name, text: self.0.iter().map(|(k, v)| format!("{k} {v}\n")).collect() }
    }
}

/// The design point every file of base/ records (docs/INTERFACES.md).
fn design(spec: &Spec, kv: &mut Kv) {
    kv.set("design_n", N_CELLS as f64);
    kv.set("design_trim_um", TRIM_UM);
    kv.set("design_cap_um", CAP_UM);
    kv.set("design_vdd_V", spec.conditions.vdd);
    kv.set_text("design_fault", "none".into());
}

fn header(spec: &Spec, corner: &str) -> Kv {
    let c = &spec.conditions;
    let mut kv = Kv::default();
    kv.set("vdd_V", c.vdd);
    kv.set("temp_C", c.temperature[corner]);
    kv.set_text("models", format!("{}:{corner}", c.models));
    design(spec, &mut kv);
    kv
}

/// A cp_gain run that passes every block row with room to spare: slower at ss, faster at ff, a little slower
/// after extraction.
fn cp_gain(spec: &Spec, corner: &str, view: &str) -> Kv {
    let scale = match corner {
        "ss" => 0.8,
        "ff" => 1.2,
        _ => 1.0,
    } * if view == "post" { 0.98 } else { 1.0 };
    let mut kv = header(spec, corner);
    kv.set("cnode_fF", 206.0);
    for k in 0..N_CELLS {
        let (up, dn) = ((8.0 + 0.25 * k as f64) * scale, (7.7 + 0.25 * k as f64) * scale);
        kv.set(&format!("dc_iup_uA_{k}"), up);
        kv.set(&format!("dc_idn_uA_{k}"), dn);
        kv.set(&format!("tr_iup_uA_{k}"), up * 1.02);
        kv.set(&format!("tr_idn_uA_{k}"), dn * 0.98);
        kv.set(&format!("tr_tup_ns_{k}"), (20.0 + 15.0 * k as f64) / scale);
        kv.set(&format!("tr_tdn_ns_{k}"), (20.0 + 15.0 * (N_CELLS - 1 - k) as f64) / scale);
        // node capacitance and the slopes it gives (uA / fF x 1000 = V/us)
        let c = 210.0;
        kv.set(&format!("cnode_fF_{k}"), c);
        kv.set(&format!("tr_slope_up_Vus_{k}"), up * 1.02 / c * 1000.0);
        kv.set(&format!("tr_slope_dn_Vus_{k}"), dn * 0.98 / c * 1000.0);
    }
    for (dir, mean) in [("up", 12.4), ("dn", 11.9)] {
        kv.set(&format!("ieff_{dir}_mean_uA"), mean * scale);
        kv.set(&format!("ieff_{dir}_min_uA"), (mean - 1.0) * scale);
        kv.set(&format!("ieff_{dir}_max_uA"), (mean + 1.0) * scale);
    }
    kv
}

fn signoff(spec: &Spec) -> Kv {
    let mut kv = Kv::default();
    design(spec, &mut kv);
    for (k, v) in [
        ("drc_magic_errors", 0.0),
        ("drc_klayout_errors", 0.0),
        ("lvs_match", 1.0),
        ("lvs_property_errors", 0.0),
        ("lvs_pin_errors", 0.0),
    ] {
        kv.set(k, v);
    }
    kv
}

fn cp_name(c: &str, v: &str) -> String {
    format!("cp_gain_{c}_{v}.txt")
}

/// The base set: cp_gain at every corner and view of the table, and a clean sign-off.
pub fn base(spec: &Spec) -> Vec<CaseFile> {
    let mut out = Vec::new();
    for c in &spec.conditions.corners {
        for v in VIEWS {
            out.push(cp_gain(spec, c, v).file(cp_name(c, v)));
        }
    }
    out.push(signoff(spec).file(SIGNOFF.into()));
    out.sort_by(|a, b| a.name.cmp(&b.name));
    out
}

/// How far past a limit a case goes: 0.01 in the row's unit (3 -> 2.99, 25 -> 25.01), less for small limits.
fn delta(limit: f64) -> f64 {
    if limit.abs() >= 1.0 || limit == 0.0 { 0.01 } else { limit.abs() / 100.0 }
}

/// (side name, value just past, value just inside). Figures read straight from a key sit exactly on the limit
/// when inside (limits are inclusive); computed ratios sit one delta inside, clear of rounding.
fn sides(limit: Limit, raw: bool) -> Vec<(&'static str, f64, f64)> {
    let min = |a: f64| ("min", a - delta(a), if raw { a } else { a + delta(a) });
    let max = |b: f64| ("max", b + delta(b), if raw { b } else { b - delta(b) });
    match limit {
        Limit::Min(a) => vec![min(a)],
        Limit::Max(b) => vec![max(b)],
        Limit::Window(a, b) => vec![min(a), max(b)],
        _ => vec![],
    }
}

/// The corner/view a case plants into: ss for a min side, ff for a max side, the post view when the row has it.
fn target(row: &Row, side: &str) -> (String, String) {
    let i = if side == "min" { 1 } else { 2 };
    (row.corners[i.min(row.corners.len() - 1)].clone(), row.views.last().unwrap().clone())
}

/// A value another row still accepts, so a case trips only its own row.
fn clamp_to(spec: &Spec, figure: &str, v: f64) -> f64 {
    spec.rows.iter().filter(|r| r.figure.name == figure).fold(v, |v, r| match r.limit {
        Limit::Min(a) => v.max(a),
        Limit::Max(b) => v.min(b),
        Limit::Window(a, b) => v.clamp(a, b),
        _ => v,
    })
}

/// A comfortable passing value for a PLL figure.
fn safe(limit: Limit) -> f64 {
    match limit {
        Limit::Min(a) => a + (a.abs() * 0.2).max(1.0),
        Limit::Max(b) if b > 0.0 => b * 0.5,
        Limit::Max(b) => b - 1.0,
        Limit::Window(a, b) => (a + b) / 2.0,
        _ => 0.0,
    }
}

const K: usize = 1; // the cell cases plant into

fn plant_cell(spec: &Spec, figure: &str, kv: &mut Kv, v: f64) {
    let (own, other, other_fig) = match figure {
        "dc_iup" => ("up", "dn", "dc_idn"),
        _ => ("dn", "up", "dc_iup"),
    };
    let partner = clamp_to(spec, other_fig, v);
    for (dir, x) in [(own, v), (other, partner)] {
        kv.set(&format!("dc_i{dir}_uA_{K}"), x);
        kv.set(&format!("tr_i{dir}_uA_{K}"), x);
    }
}

fn plant_value(spec: &Spec, figure: &str, kv: &mut Kv, v: f64) {
    match figure {
        "dc_iup" | "dc_idn" => plant_cell(spec, figure, kv, v),
        "updn_mismatch" => {
            // |a-b|/((a+b)/2) = m  =>  a = b (2+m)/(2-m)
            let (m, b) = (v / 100.0, kv.get(&format!("dc_idn_uA_{K}")));
            let a = b * (2.0 + m) / (2.0 - m);
            kv.set(&format!("dc_iup_uA_{K}"), a);
            kv.set(&format!("tr_iup_uA_{K}"), a);
        }
        "handoff_variation" => {
            // (max-min)/(max+min) = h about the same middle
            let (h, mid) = (v / 100.0, (kv.get("ieff_up_min_uA") + kv.get("ieff_up_max_uA")) / 2.0);
            kv.set("ieff_up_min_uA", mid * (1.0 - h));
            kv.set("ieff_up_max_uA", mid * (1.0 + h));
        }
        "xcheck" => {
            let dc = kv.get(&format!("dc_iup_uA_{K}"));
            kv.set(&format!("tr_iup_uA_{K}"), dc * (1.0 + v / 100.0));
        }
        "cnode" => kv.set(&format!("cnode_fF_{K}"), v),
        "slope" => kv.set(&format!("tr_slope_up_Vus_{K}"), v),
        key => kv.set(key, v), // a figure that is its own key
    }
}

fn case(row: &Row, what: &str, fails: bool, mut files: Vec<CaseFile>) -> Case {
    files.sort_by(|a, b| a.name.cmp(&b.name)); // as read back from the folder
    let name = format!("{}-{what}-{}", row.id, if fails { "fail" } else { "pass" });
    Case { name, row: row.id.clone(), fails, also: vec![], files }
}

/// One file of the row's bench per corner/view of the row holding `keys` (the PLL's, the VCO's: figures that are
/// one key each, from benches not written yet).
fn bench_files(spec: &Spec, row: &Row, keys: &[(&str, f64)], plant: (&str, &str, &[(&str, f64)])) -> Vec<CaseFile> {
    let mut out = Vec::new();
    for (c, v) in row.combos() {
        let mut kv = header(spec, &c);
        for (k, x) in keys {
            kv.set(k, *x);
        }
        if (c.as_str(), v.as_str()) == (plant.0, plant.1) {
            for (k, x) in plant.2 {
                kv.set(k, *x);
            }
        }
        out.push(kv.file(format!("{}_{c}_{v}.txt", row.figure.bench)));
    }
    out
}

fn row_cases(spec: &Spec, row: &Row) -> Result<Vec<Case>, Error> {
    let fig = row.figure.name;
    let mut out = Vec::new();
    let base_cp = |c: &str, v: &str| cp_gain(spec, c, v);
    let cp_case = |what: &str, fails: bool, c: &str, v: &str, f: &dyn Fn(&mut Kv)| {
        let mut kv = base_cp(c, v);
        f(&mut kv);
        case(row, what, fails, vec![kv.file(cp_name(c, v))])
    };
    let signoff_case = |what: &str, fails: bool, f: &dyn Fn(&mut Kv)| {
        let mut kv = signoff(spec);
        f(&mut kv);
        case(row, what, fails, vec![kv.file(SIGNOFF.into())])
    };
    match (fig, row.limit) {
        ("order", Limit::Match) => {
            let (c, v) = target(row, "max");
            let swap = |kv: &mut Kv, key: &str| {
                let (a, b) = (kv.get(&format!("{key}1")), kv.get(&format!("{key}2")));
                kv.set(&format!("{key}1"), b);
                kv.set(&format!("{key}2"), a);
            };
            let equal = |kv: &mut Kv, key: &str| kv.set(&format!("{key}2"), kv.get(&format!("{key}1")));
            out.push(cp_case("up", true, &c, &v, &|kv| swap(kv, "tr_tup_ns_")));
            out.push(cp_case("dn", true, &c, &v, &|kv| swap(kv, "tr_tdn_ns_")));
            out.push(cp_case("up-equal", true, &c, &v, &|kv| equal(kv, "tr_tup_ns_")));
            out.push(cp_case("dn-equal", true, &c, &v, &|kv| equal(kv, "tr_tdn_ns_")));
            // Just inside: cells 1 and 2 cross 10 ps apart, in the right order.
            out.push(cp_case("close", false, &c, &v, &|kv| {
                kv.set("tr_tup_ns_2", kv.get("tr_tup_ns_1") + 0.01);
                kv.set("tr_tdn_ns_2", kv.get("tr_tdn_ns_1") - 0.01);
            }));
        }
        ("lvs", Limit::Match) => {
            out.push(signoff_case("match", true, &|kv| kv.set("lvs_match", 0.0)));
            out.push(signoff_case("property", true, &|kv| kv.set("lvs_property_errors", 1.0)));
            out.push(signoff_case("pin", true, &|kv| kv.set("lvs_pin_errors", 1.0)));
            out.push(signoff_case("clean", false, &|_| {}));
        }
        (_, Limit::CountMax(n)) => {
            out.push(signoff_case("count", true, &|kv| kv.set(fig, n as f64 + 1.0)));
            out.push(signoff_case("count", false, &|kv| kv.set(fig, n as f64)));
        }
        (_, Limit::Covers(a, b)) if row.figure.ends().is_some() => {
            let (lo, hi) = row.figure.ends().unwrap();
            let safe = [(lo, a * 0.9), (hi, b * 1.1)];
            let (c, v) = target(row, "max");
            for (side, key, past, inside) in [("lo", safe[0].0, a + delta(a), a), ("hi", safe[1].0, b - delta(b), b)] {
                for (fails, x) in [(true, past), (false, inside)] {
                    out.push(case(row, side, fails, bench_files(spec, row, &safe, (&c, &v, &[(key, x)]))));
                }
            }
        }
        (_, limit) if row.figure.source == Source::Signoff && row.figure.is_key() => {
            // a PLL figure from the layout (area): sign-off file with the figure added
            for (side, past, inside) in sides(limit, true) {
                for (fails, x) in [(true, past), (false, inside)] {
                    out.push(signoff_case(side, fails, &|kv| kv.set(fig, x)));
                }
            }
        }
        (_, limit) if row.figure.ends().is_some() => {
            // a pair of ends: the low end planted for a min side, the high end for a max side
            let (lo, hi) = row.figure.ends().unwrap();
            let (a, b) = match limit {
                Limit::Min(a) => (a, a * 2.0),
                Limit::Max(b) => (b / 2.0, b),
                Limit::Window(a, b) => (a, b),
                _ => (0.0, 0.0),
            };
            let safe = [(lo, a + (b - a) / 4.0), (hi, b - (b - a) / 4.0)];
            for (side, past, inside) in sides(limit, true) {
                let (c, v) = target(row, side);
                let key = if side == "min" { lo } else { hi };
                for (fails, x) in [(true, past), (false, inside)] {
                    out.push(case(row, side, fails, bench_files(spec, row, &safe, (&c, &v, &[(key, x)]))));
                }
            }
        }
        (_, limit) if row.figure.is_key() => {
            for (side, past, inside) in sides(limit, true) {
                let (c, v) = target(row, side);
                for (fails, x) in [(true, past), (false, inside)] {
                    out.push(case(
                        row,
                        side,
                        fails,
                        bench_files(spec, row, &[(fig, safe(limit))], (&c, &v, &[(fig, x)])),
                    ));
                }
            }
        }
        ("dc_iup" | "dc_idn" | "cnode" | "slope" | "updn_mismatch" | "handoff_variation" | "xcheck", limit) => {
            let raw = matches!(fig, "dc_iup" | "dc_idn" | "cnode" | "slope");
            for (side, past, inside) in sides(limit, raw) {
                let (c, v) = target(row, side);
                for (fails, x) in [(true, past), (false, inside)] {
                    out.push(cp_case(side, fails, &c, &v, &|kv| plant_value(spec, fig, kv, x)));
                }
            }
        }
        _ => {}
    }
    if out.is_empty() {
        return Err(Error::new(
            spec.path.display(),
            format!("row {}: no gate case for figure {} with limit {}", row.id, fig, row.limit),
            "teach crates/spec/src/cases.rs to plant this figure",
        ));
    }
    if row.figure.built() {
        out.extend(missing_cases(spec, row)?);
    }
    Ok(out)
}

/// A row of a bench that exists, with its data missing or partial at one place, must fail:
/// `-missing-fail` drops every key of the figure, `-cell-fail` the last cell's keys (a bench that stopped one cell
/// short), `-partial-fail` one key of several (a file half written).
fn missing_cases(spec: &Spec, row: &Row) -> Result<Vec<Case>, Error> {
    let fig = row.figure;
    let all = fig.expanded_keys(N_CELLS);
    let mut kinds: Vec<(&str, Vec<String>)> = vec![("missing", all.clone())];
    if fig.keys.iter().any(|k| k.contains(CELL)) {
        let last = (N_CELLS - 1).to_string();
        kinds.push(("cell", fig.keys.iter().filter(|k| k.contains(CELL)).map(|k| k.replace(CELL, &last)).collect()));
    } else if all.len() > 1 {
        kinds.push(("partial", vec![all.last().unwrap().clone()]));
    }
    // a bench row loses its keys where its max cases plant (ff, post); a sign-off row has no corner
    let (corner, view) = if fig.source == Source::Bench { target(row, "max") } else { Default::default() };
    if (fig.source, fig.bench) != (Source::Bench, "cp_gain") && (fig.source, fig.bench) != (Source::Signoff, "signoff")
    {
        return Err(Error::new(
            spec.path.display(),
            format!("row {}: bench {} is built, but base/ holds files of cp_gain and signoff only", row.id, fig.bench),
            "teach crates/spec/src/cases.rs to write a passing file of that bench into base/",
        ));
    }
    Ok(kinds
        .into_iter()
        .map(|(what, gone)| {
            let (mut kv, name) = match fig.source {
                Source::Bench => (cp_gain(spec, &corner, &view), cp_name(&corner, &view)),
                Source::Signoff => (signoff(spec), SIGNOFF.to_string()),
            };
            kv.remove(&gone);
            let mut c = case(row, what, true, vec![kv.file(name)]);
            // the other gating rows that read a key taken away, at that place, fail with it
            c.also = spec
                .rows
                .iter()
                .filter(|r| r.id != row.id && r.class != Class::Stretch && r.figure.bench == fig.bench)
                .filter(|r| fig.source == Source::Signoff || r.combos().contains(&(corner.clone(), view.clone())))
                .filter(|r| r.figure.expanded_keys(N_CELLS).iter().any(|k| gone.contains(k)))
                .map(|r| r.id.clone())
                .collect();
            c
        })
        .collect())
}

/// Every gating row's cases, each side just past and just inside.
pub fn gate_cases(spec: &Spec) -> Result<Vec<Case>, Error> {
    let mut out = Vec::new();
    for row in spec.rows.iter().filter(|r| r.class != Class::Stretch) {
        out.extend(row_cases(spec, row)?);
    }
    Ok(out)
}

pub const README: &str = "# Gate cases (written by `speccheck --write-cases`; do not edit by hand)\n\n\
`base/` passes every block row of spec/spec.toml. Each other folder holds only the files that differ from `base/`,\n\
with one row's figure just past (`-fail`) or just inside (`-pass`) one side of its limit, or, for a row whose bench\n\
exists, with some of its keys taken out of one file (`-missing-fail`, `-cell-fail`, `-partial-fail`):\n\n\
    speccheck --spec spec/spec.toml --measure tests/cases/gates/base --measure tests/cases/gates/<case>\n\n\
After changing a limit in spec/spec.toml, rewrite them:\n\n\
    cargo run -p spec --bin speccheck -- --spec spec/spec.toml --write-cases tests/cases/gates\n";

/// Write base/, every case folder and README.md under `dir`; drop case folders the table no longer makes.
pub fn write_cases(spec: &Spec, dir: &Path) -> Result<usize, Error> {
    let io = |p: &Path, e: std::io::Error| {
        Error::new(p.display(), format!("cannot write ({e})"), "check the folder exists and is writable")
    };
    let cases = gate_cases(spec)?;
    let mut folders = vec![(BASE.to_string(), base(spec))];
    folders.extend(cases.iter().map(|c| (c.name.clone(), c.files.clone())));
    std::fs::create_dir_all(dir).map_err(|e| io(dir, e))?;
    for d in case_folders(dir) {
        if !folders.iter().any(|(n, _)| *n == d) {
            let p = dir.join(&d);
            std::fs::remove_dir_all(&p).map_err(|e| io(&p, e))?;
        }
    }
    for (name, files) in &folders {
        let sub = dir.join(name);
        std::fs::create_dir_all(&sub).map_err(|e| io(&sub, e))?;
        for old in txt_files(&sub) {
            std::fs::remove_file(sub.join(&old)).map_err(|e| io(&sub, e))?;
        }
        for f in files {
            let p = sub.join(&f.name);
            std::fs::write(&p, &f.text).map_err(|e| io(&p, e))?;
        }
    }
    let p = dir.join("README.md");
    std::fs::write(&p, README).map_err(|e| io(&p, e))?;
    Ok(cases.len())
}

fn txt_files(dir: &Path) -> Vec<String> {
    let mut v: Vec<String> = std::fs::read_dir(dir)
        .into_iter()
        .flatten()
        .flatten()
        .filter(|e| e.path().is_file())
        .map(|e| e.file_name().to_string_lossy().into_owned())
        .filter(|n| n.ends_with(".txt"))
        .collect();
    v.sort();
    v
}

/// Sub-folders holding only `*.txt` files: the ones this module writes (other fixtures stay untouched).
pub fn case_folders(dir: &Path) -> Vec<String> {
    let mut v: Vec<String> = std::fs::read_dir(dir)
        .into_iter()
        .flatten()
        .flatten()
        .filter(|e| e.path().is_dir())
        .filter(|e| {
            let all: Vec<_> = std::fs::read_dir(e.path()).into_iter().flatten().flatten().collect();
            !all.is_empty()
                && all.iter().all(|f| f.path().is_file() && f.file_name().to_string_lossy().ends_with(".txt"))
        })
        .map(|e| e.file_name().to_string_lossy().into_owned())
        .collect();
    v.sort();
    v
}

/// The files of one written folder, for comparing with what the table makes now.
pub fn read_folder(dir: &Path) -> Vec<CaseFile> {
    txt_files(dir)
        .into_iter()
        .map(|name| CaseFile { text: std::fs::read_to_string(dir.join(&name)).unwrap_or_default(), name })
        .collect()
}
