//! Writes the gate test cases (tests/cases/gates) from the table, so a tuned limit moves its cases with it.
//!
//! `base/` is a measurement set that passes every block row (PLL rows not measured, as today). Each case folder
//! holds the files that differ from `base/`, with one figure put just past (`-fail`) or just inside (`-pass`) one
//! side of one row's limit; the checker reads `base/` with the case folder laid over it. A row whose bench exists
//! also gets cases with its data missing or partial (`-missing-fail`, `-cell-fail`, `-partial-fail`): a file of
//! base/ written again without some of the row's keys, which must fail it.

use crate::Error;
use crate::benches::{self, Bench};
use crate::check::Status;
use crate::figures::{CELL, Source};
use crate::run::{DesignPoint, RunId};
use crate::spec::{Class, Limit, Row, Spec};
use std::path::Path;

pub const BASE: &str = "base";
/// Cells (nodes) of the base design point: the loop's (ccploop design), so the VCO's rows hold for it.
pub const N_CELLS: usize = 8;
/// The design point of base/ (the Makefile's defaults).
pub const TRIM_UM: f64 = 0.5;
pub const CAP_UM: f64 = 10.0;
/// The cell per-cell cases plant into.
pub const K: usize = 1;

pub fn design() -> DesignPoint {
    DesignPoint { n: N_CELLS, trim_um: TRIM_UM, cap_um: CAP_UM }
}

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
    /// Other rows the case fails too, because they read what it changes or takes away.
    pub also: Vec<String>,
    pub files: Vec<CaseFile>,
    /// The case moves a value (false: it takes data away, which fails a built bench's row whatever its class).
    pub by_value: bool,
}

impl Case {
    /// What the checker must say of the case's own row: a pass case passes; a value past an open row's limit
    /// stands in the unmet list (a known miss, listed with its figure); every other failing case fails.
    pub fn want(&self, spec: &Spec) -> Status {
        let open = spec.row(&self.row).is_some_and(|r| r.open.is_some());
        match (self.fails, self.by_value && open) {
            (false, _) => Status::Pass,
            (true, true) => Status::Unmet,
            (true, false) => Status::Fail,
        }
    }
}

/// `key value` lines in order.
#[derive(Debug, Clone, Default)]
pub struct Kv(Vec<(String, String)>);

/// Six decimals, so sums like 12.25 + 0.2 print as 12.45.
fn r6(v: f64) -> String {
    format!("{}", (v * 1e6).round() / 1e6)
}

impl Kv {
    pub fn set_text(&mut self, k: &str, v: String) {
        match self.0.iter_mut().find(|(key, _)| key == k) {
            Some(e) => e.1 = v,
            None => self.0.push((k.to_string(), v)),
        }
    }
    pub fn set(&mut self, k: &str, v: f64) {
        self.set_text(k, r6(v));
    }
    pub fn get(&self, k: &str) -> f64 {
        let v = self.0.iter().find(|(key, _)| key == k).map(|(_, v)| v.as_str());
        v.and_then(|v| v.parse().ok()).unwrap_or_else(|| panic!("base file lacks {k}"))
    }
    fn remove(&mut self, keys: &[String]) {
        self.0.retain(|(k, _)| !keys.contains(k));
    }
    fn file(&self, run: &RunId) -> CaseFile {
        // ended as the runner ends a file: the end line counts the keys
        let body: String = self.0.iter().map(|(k, v)| format!("{k} {v}\n")).collect();
        CaseFile { name: run.file_name(), text: crate::measure::seal(&body) }
    }
}

/// What every file of a run carries first: its run point, what it ran at (benches), and the design point.
fn header(spec: &Spec, run: &RunId) -> Kv {
    let mut kv = Kv::default();
    kv.set_text("run_block", run.block.clone());
    kv.set_text("run_bench", run.bench.clone());
    if let (Some(p), Some(v)) = (&run.pvt, &run.view) {
        kv.set_text("run_pvt", p.name());
        kv.set_text("run_view", v.clone());
    }
    kv.set_text("run_design", run.design.clone());
    if let Some(p) = &run.pvt {
        kv.set("vdd_V", p.vdd);
        kv.set("temp_C", p.temp);
        kv.set_text("models", format!("{}:{}", spec.conditions.models, p.process));
    }
    let d = design();
    kv.set("design_n", d.n as f64);
    kv.set("design_trim_um", d.trim_um);
    kv.set("design_cap_um", d.cap_um);
    kv
}

/// The run a row reads at one PVT point and view (or its block's sign-off).
fn run_of(row: &Row, pvt: &str, view: &str) -> RunId {
    let tag = design().tag();
    match row.figure.source {
        Source::Bench => {
            let p = crate::run::Pvt::parse(pvt).expect("the table names its points by value");
            RunId::bench(&row.block, &row.bench, p, view, &tag)
        }
        Source::Signoff => RunId::signoff(&row.block, &tag),
    }
}

fn bench_of(row: &Row) -> &'static Bench {
    benches::find(&row.bench).expect("every row's bench is registered")
}

/// A file of `run` that passes every row of its bench: the run point, what it ran at and the design point, then
/// the bench's own keys (none for a bench not written yet).
pub fn passing_file(spec: &Spec, run: &RunId) -> CaseFile {
    let bench = benches::find(&run.bench).expect("a registered bench");
    base_file(spec, bench, run).file(run)
}

fn base_file(spec: &Spec, bench: &Bench, run: &RunId) -> Kv {
    let mut kv = header(spec, run);
    if let Some(f) = bench.base {
        f(spec, run, &mut kv);
    }
    kv
}

/// The base set: every built bench at every PVT point and view its rows name, and every block's sign-off.
pub fn base(spec: &Spec) -> Vec<CaseFile> {
    let mut runs: Vec<RunId> = Vec::new();
    for row in spec.rows.iter().filter(|r| r.figure.built()) {
        let combos =
            if row.figure.source == Source::Bench { row.combos() } else { vec![(String::new(), String::new())] };
        for (c, v) in combos {
            let r = run_of(row, &c, &v);
            if !runs.contains(&r) {
                runs.push(r);
            }
        }
    }
    let mut out: Vec<CaseFile> = Vec::new();
    for r in runs {
        let bench = benches::find(&r.bench).expect("a registered bench");
        out.push(base_file(spec, bench, &r).file(&r));
    }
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

/// The PVT point and view a case plants into: the second point for a min side, the third for a max side (the
/// slow and the fast corner of the table), the post view when the row has it.
fn target(row: &Row, side: &str) -> (String, String) {
    if row.pvt.is_empty() {
        return Default::default();
    }
    let i = if side == "min" { 1 } else { 2 };
    // the last view the row gates (an open view's miss is unmet, not failed), and a point it gates
    let view = row.views.iter().rev().find(|v| !row.open_views.contains(v)).unwrap_or(&row.views[0]);
    let gated: Vec<&String> = row.pvt.iter().filter(|p| !row.open_pvt.contains(p)).collect();
    (gated[i.min(gated.len() - 1)].clone(), view.clone())
}

/// A value another row still accepts, so a case trips only its own row.
pub fn clamp_to(spec: &Spec, figure: &str, v: f64) -> f64 {
    spec.rows.iter().filter(|r| r.figure.name == figure).fold(v, |v, r| match r.limit {
        Limit::Min(a) => v.max(a),
        Limit::Max(b) => v.min(b),
        Limit::Window(a, b) => v.clamp(a, b),
        _ => v,
    })
}

/// A comfortable passing value for a figure that is one key.
fn safe(limit: Limit) -> f64 {
    match limit {
        Limit::Min(a) => a + (a.abs() * 0.2).max(1.0),
        Limit::Max(b) if b > 0.0 => b * 0.5,
        Limit::Max(b) => b - 1.0,
        Limit::Window(a, b) => (a + b) / 2.0,
        _ => 0.0,
    }
}

fn case(row: &Row, what: &str, fails: bool, mut files: Vec<CaseFile>) -> Case {
    files.sort_by(|a, b| a.name.cmp(&b.name)); // as read back from the folder
    let name = format!("{}-{what}-{}", row.id, if fails { "fail" } else { "pass" });
    Case { name, row: row.id.clone(), fails, also: vec![], files, by_value: true }
}

/// The row's files at every place it reads, `keys` set in each (a bench not written yet has no base to give
/// them), and `edit` applied at `at`.
fn row_files(
    spec: &Spec,
    row: &Row,
    keys: &[(&str, f64)],
    at: &(String, String),
    edit: &dyn Fn(&mut Kv),
) -> Vec<CaseFile> {
    let bench = bench_of(row);
    let combos = if row.figure.source == Source::Bench { row.combos() } else { vec![Default::default()] };
    let mut out = Vec::new();
    for (c, v) in combos {
        let run = run_of(row, &c, &v);
        let mut kv = base_file(spec, bench, &run);
        for (k, x) in keys {
            kv.set(k, *x);
        }
        if (&c, &v) == (&at.0, &at.1) {
            edit(&mut kv);
        } else if bench.built {
            continue; // base/ has it already
        }
        out.push(kv.file(&run));
    }
    out
}

fn row_cases(spec: &Spec, row: &Row) -> Result<Vec<Case>, Error> {
    let fig = row.figure;
    let bench = bench_of(row);
    let mut out = Vec::new();
    // a built bench's base file passes; a bench not written yet gets its keys at safe values everywhere
    let safe_keys: Vec<(&str, f64)> = if bench.built {
        vec![]
    } else if let Some((lo, hi)) = fig.ends() {
        match row.limit {
            Limit::Covers(a, b) => vec![(lo, a * 0.9), (hi, b * 1.1)],
            Limit::Min(a) => vec![(lo, a * 1.25), (hi, a * 1.75)],
            Limit::Max(b) => vec![(lo, b * 0.625), (hi, b * 0.875)],
            Limit::Window(a, b) => vec![(lo, a + (b - a) / 4.0), (hi, b - (b - a) / 4.0)],
            _ => vec![],
        }
    } else if fig.is_key() {
        vec![(fig.name, safe(row.limit))]
    } else {
        vec![]
    };
    match row.limit {
        Limit::Match => {
            let at = target(row, "max");
            for (what, fails, also, edit) in (bench.matches)(fig.name) {
                let mut c = case(row, what, fails, row_files(spec, row, &safe_keys, &at, &edit));
                c.also = spec
                    .rows
                    .iter()
                    .filter(|r| r.id != row.id && r.block == row.block && also.contains(&r.figure.name))
                    .map(|r| r.id.clone())
                    .collect();
                out.push(c);
            }
        }
        Limit::CountMax(n) => {
            let name = fig.name;
            for (fails, x) in [(true, n as f64 + 1.0), (false, n as f64)] {
                out.push(case(
                    row,
                    "count",
                    fails,
                    row_files(spec, row, &safe_keys, &Default::default(), &|kv| kv.set(name, x)),
                ));
            }
        }
        Limit::Covers(a, b) => {
            let Some((lo, hi)) = fig.ends() else { return Err(no_case(spec, row)) };
            let at = target(row, "max");
            for (side, key, past, inside) in [("lo", lo, a + delta(a), a), ("hi", hi, b - delta(b), b)] {
                for (fails, x) in [(true, past), (false, inside)] {
                    let files = row_files(spec, row, &safe_keys, &at, &|kv| kv.set(key, x));
                    out.push(case(row, side, fails, files));
                }
            }
        }
        limit => {
            for (side, past, inside) in sides(limit, fig.raw) {
                let at = target(row, side);
                for (fails, x) in [(true, past), (false, inside)] {
                    let edit = |kv: &mut Kv| match fig.ends() {
                        // a pair of ends: the low end planted for a min side, the high end for a max side
                        Some((lo, hi)) => kv.set(if side == "min" { lo } else { hi }, x),
                        None => (bench.plant)(spec, fig.name, kv, x),
                    };
                    out.push(case(row, side, fails, row_files(spec, row, &safe_keys, &at, &edit)));
                }
                // each other term alone, the same side, just past and just inside
                for (term, put) in (bench.terms)(fig.name) {
                    for (fails, x) in [(true, past), (false, inside)] {
                        let files = row_files(spec, row, &safe_keys, &at, &|kv| put(spec, kv, x));
                        out.push(case(row, &format!("{side}-{term}"), fails, files));
                    }
                }
            }
        }
    }
    if out.is_empty() {
        return Err(no_case(spec, row));
    }
    if fig.built() {
        out.extend(missing_cases(spec, row)?);
    }
    Ok(out)
}

fn no_case(spec: &Spec, row: &Row) -> Error {
    Error::new(
        spec.path.display(),
        format!("row {}: no gate case for figure {} with limit {}", row.id, row.figure.name, row.limit),
        format!("give bench {} a plant or matches entry for it (crates/spec/src/benches)", row.bench),
    )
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
    // a bench row loses its keys where its max cases plant; a sign-off row has no PVT point
    let at = target(row, "max");
    let bench = bench_of(row);
    if bench.base.is_none() {
        return Err(Error::new(
            spec.path.display(),
            format!("row {}: bench {} is built, but writes no passing file into base/", row.id, bench.name),
            "give the bench a `base` function (crates/spec/src/benches)",
        ));
    }
    Ok(kinds
        .into_iter()
        .map(|(what, gone)| {
            let run = run_of(row, &at.0, &at.1);
            let mut kv = base_file(spec, bench, &run);
            kv.remove(&gone);
            let mut c = case(row, what, true, vec![kv.file(&run)]);
            c.by_value = false;
            // the other gating rows that read a key taken away, at that place, fail with it
            c.also = spec
                .rows
                .iter()
                .filter(|r| r.id != row.id && r.class != Class::Stretch && r.figure.built())
                .filter(|r| r.block == row.block && bench_of(r).name == bench.name)
                .filter(|r| fig.source == Source::Signoff || r.combos().contains(&at))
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
