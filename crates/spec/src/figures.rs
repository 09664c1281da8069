//! Figures computed from one measurement file. Each returns its samples (value and where), or none when the
//! file does not carry the figure's keys.

use crate::Error;
use crate::measure::MeasureFile;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Source {
    /// `<bench>_<corner>_<view>.txt`
    Bench,
    /// `signoff.txt`
    Signoff,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Value,
    /// A measured (low, high) span.
    Range,
    Count,
    /// Pass/fail.
    Match,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Value => "value",
            Kind::Range => "range",
            Kind::Count => "count",
            Kind::Match => "match",
        }
    }
    pub fn limit_hint(self) -> &'static str {
        match self {
            Kind::Value => "min and/or max",
            Kind::Range => "covers = [low, high]",
            Kind::Count => "count_max",
            Kind::Match => "match = true",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Value {
    Num(f64),
    Range(f64, f64),
    Ok(bool),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Sample {
    pub value: Value,
    /// e.g. `ss/post cell 3 up`
    pub at: String,
}

type Compute = fn(&MeasureFile) -> Result<Vec<Sample>, Error>;

#[derive(Debug)]
pub struct FigureDef {
    pub name: &'static str,
    pub source: Source,
    pub kind: Kind,
    /// The keys it reads, for the unmet list ("not measured: no file gives ...").
    pub keys: &'static str,
    compute: Compute,
}

impl FigureDef {
    pub fn compute(&self, f: &MeasureFile) -> Result<Vec<Sample>, Error> {
        (self.compute)(f)
    }
}

/// A figure that is one key of the same name (the PLL benches print `RESULT <figure> <value>`).
macro_rules! key_figure {
    ($name:literal, $source:expr) => {
        FigureDef {
            name: $name,
            source: $source,
            kind: Kind::Value,
            keys: $name,
            compute: |f| Ok(f.get($name).map(|v| vec![Sample { value: Value::Num(v), at: f.place() }]).unwrap_or_default()),
        }
    };
}

pub static FIGURES: &[FigureDef] = &[
    // CCP array, cp_gain bench
    FigureDef { name: "dc_iup", source: Source::Bench, kind: Kind::Value, keys: "dc_iup_uA_<k>", compute: |f| per_cell(f, "dc_iup_uA_", "up") },
    FigureDef { name: "dc_idn", source: Source::Bench, kind: Kind::Value, keys: "dc_idn_uA_<k>", compute: |f| per_cell(f, "dc_idn_uA_", "dn") },
    FigureDef { name: "cnode", source: Source::Bench, kind: Kind::Value, keys: "cnode_fF_<k>", compute: |f| per_cell(f, "cnode_fF_", "node") },
    FigureDef { name: "slope", source: Source::Bench, kind: Kind::Value, keys: "tr_slope_{up,dn}_Vus_<k>", compute: slope },
    FigureDef { name: "updn_mismatch", source: Source::Bench, kind: Kind::Value, keys: "dc_iup_uA_<k>, dc_idn_uA_<k>", compute: updn_mismatch },
    FigureDef { name: "handoff_variation", source: Source::Bench, kind: Kind::Value, keys: "ieff_{up,dn}_{min,max}_uA", compute: handoff_variation },
    FigureDef { name: "xcheck", source: Source::Bench, kind: Kind::Value, keys: "tr_i{up,dn}_uA_<k>, dc_i{up,dn}_uA_<k>", compute: xcheck },
    FigureDef { name: "order", source: Source::Bench, kind: Kind::Match, keys: "tr_tup_ns_<k>, tr_tdn_ns_<k>", compute: order },
    // sign-off
    FigureDef { name: "drc_magic_errors", source: Source::Signoff, kind: Kind::Count, keys: "drc_magic_errors", compute: |f| count(f, "drc_magic_errors") },
    FigureDef { name: "drc_klayout_errors", source: Source::Signoff, kind: Kind::Count, keys: "drc_klayout_errors", compute: |f| count(f, "drc_klayout_errors") },
    FigureDef { name: "lvs", source: Source::Signoff, kind: Kind::Match, keys: "lvs_match, lvs_property_errors, lvs_pin_errors", compute: lvs },
    // PLL (no bench writes these yet)
    FigureDef { name: "pll_lock_range", source: Source::Bench, kind: Kind::Range, keys: "pll_lock_lo_MHz, pll_lock_hi_MHz", compute: lock_range },
    key_figure!("pll_spe_pct", Source::Bench),
    key_figure!("pll_pm_deg", Source::Bench),
    key_figure!("pll_jitter_c2c_ps", Source::Bench),
    key_figure!("pll_power_uW", Source::Bench),
    key_figure!("pll_area_mm2", Source::Signoff),
    key_figure!("pll_spur_dBc", Source::Bench),
    key_figure!("pll_supply_step_ps", Source::Bench),
    key_figure!("pll_lock_time_us", Source::Bench),
];

pub fn find(name: &str) -> Option<&'static FigureDef> {
    FIGURES.iter().find(|f| f.name == name)
}

pub fn names() -> Vec<&'static str> {
    FIGURES.iter().map(|f| f.name).collect()
}

fn per_cell(f: &MeasureFile, prefix: &str, dir: &str) -> Result<Vec<Sample>, Error> {
    let Some(v) = f.cells(prefix)? else { return Ok(vec![]) };
    Ok(v.iter().enumerate().map(|(k, &x)| Sample { value: Value::Num(x), at: format!("{} cell {k} {dir}", f.place()) }).collect())
}

type Lists = (Vec<f64>, Vec<f64>);

/// Both lists or neither; lists of unequal length are a broken run.
fn pair(f: &MeasureFile, a: &str, b: &str) -> Result<Option<Lists>, Error> {
    match (f.cells(a)?, f.cells(b)?) {
        (Some(x), Some(y)) if x.len() == y.len() => Ok(Some((x, y))),
        (Some(x), Some(y)) => Err(Error::new(
            f.path.display(),
            format!("{} cells of {a}<k> but {} of {b}<k>", x.len(), y.len()),
            "rerun the bench: every cell writes both",
        )),
        _ => Ok(None),
    }
}

/// |iup - idn| / ((iup + idn) / 2) in %. A current at or below zero counts as zero (a dead or reversed pump is
/// caught by blk.iup/blk.idn; here it must not look matched).
pub fn mismatch_pct(iup: f64, idn: f64) -> f64 {
    let (a, b) = (iup.max(0.0), idn.max(0.0));
    if a + b == 0.0 { 200.0 } else { (a - b).abs() / ((a + b) / 2.0) * 100.0 }
}

/// Logical node slope at the mid-rail crossing, both directions, in V/us.
fn slope(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let mut out = per_cell(f, "tr_slope_up_Vus_", "up")?;
    out.extend(per_cell(f, "tr_slope_dn_Vus_", "dn")?);
    Ok(out)
}

fn updn_mismatch(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let Some((up, dn)) = pair(f, "dc_iup_uA_", "dc_idn_uA_")? else { return Ok(vec![]) };
    Ok(up
        .iter()
        .zip(&dn)
        .enumerate()
        .map(|(k, (&a, &b))| Sample { value: Value::Num(mismatch_pct(a, b)), at: format!("{} cell {k}", f.place()) })
        .collect())
}

/// (max - min) / (max + min) in %; a minimum at or below zero counts as zero (100 %: the current stalled).
pub fn variation_pct(min: f64, max: f64) -> f64 {
    let lo = min.max(0.0);
    if max <= 0.0 { 100.0 } else { (max - lo) / (max + lo) * 100.0 }
}

fn handoff_variation(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let mut out = Vec::new();
    for dir in ["up", "dn"] {
        let (kmin, kmax) = (format!("ieff_{dir}_min_uA"), format!("ieff_{dir}_max_uA"));
        match (f.get(&kmin), f.get(&kmax)) {
            (Some(lo), Some(hi)) => out.push(Sample { value: Value::Num(variation_pct(lo, hi)), at: format!("{} {dir}", f.place()) }),
            (None, None) => {}
            _ => {
                return Err(Error::new(
                    f.path.display(),
                    format!("has only one of {kmin}, {kmax}"),
                    "rerun the bench: it writes both",
                ));
            }
        }
    }
    Ok(out)
}

/// |tr - dc| / dc in %.
pub fn xcheck_pct(tr: f64, dc: f64) -> f64 {
    if dc == 0.0 {
        if tr == 0.0 { 0.0 } else { f64::INFINITY }
    } else {
        (tr - dc).abs() / dc.abs() * 100.0
    }
}

fn xcheck(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let mut out = Vec::new();
    for dir in ["up", "dn"] {
        if let Some((tr, dc)) = pair(f, &format!("tr_i{dir}_uA_"), &format!("dc_i{dir}_uA_"))? {
            for (k, (&t, &d)) in tr.iter().zip(&dc).enumerate() {
                out.push(Sample { value: Value::Num(xcheck_pct(t, d)), at: format!("{} cell {k} {dir}", f.place()) });
            }
        }
    }
    Ok(out)
}

/// UP crossings strictly increase with k (ones fill left to right), DN crossings strictly decrease.
fn order(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let mut out = Vec::new();
    for (dir, key, rising) in [("up", "tr_tup_ns_", true), ("dn", "tr_tdn_ns_", false)] {
        let Some(t) = f.cells(key)? else { continue };
        let bad = (1..t.len()).find(|&k| if rising { t[k] <= t[k - 1] } else { t[k] >= t[k - 1] });
        let at = match bad {
            None => format!("{} {dir}", f.place()),
            Some(k) => format!("{} {dir}: t{} = {} ns, t{k} = {} ns", f.place(), k - 1, t[k - 1], t[k]),
        };
        out.push(Sample { value: Value::Ok(bad.is_none()), at });
    }
    Ok(out)
}

fn count(f: &MeasureFile, key: &str) -> Result<Vec<Sample>, Error> {
    let Some(n) = f.get(key) else { return Ok(vec![]) };
    if n < 0.0 || n.fract() != 0.0 {
        return Err(Error::new(f.path.display(), format!("{key} = {n} is not a count"), "write a whole number of errors"));
    }
    Ok(vec![Sample { value: Value::Num(n), at: format!("signoff {key}") }])
}

fn lvs(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let keys = [("lvs_match", 1.0), ("lvs_property_errors", 0.0), ("lvs_pin_errors", 0.0)];
    let got: Vec<Option<f64>> = keys.iter().map(|(k, _)| f.get(k)).collect();
    if got.iter().all(Option::is_none) {
        return Ok(vec![]);
    }
    let mut out = Vec::new();
    for ((key, want), v) in keys.iter().zip(got) {
        let Some(v) = v else {
            return Err(Error::new(f.path.display(), format!("has LVS results but no {key}"), "rerun LVS: it writes all three lvs_ keys"));
        };
        out.push(Sample { value: Value::Ok(v == *want), at: format!("signoff {key} = {v}") });
    }
    Ok(out)
}

fn lock_range(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    match (f.get("pll_lock_lo_MHz"), f.get("pll_lock_hi_MHz")) {
        (Some(lo), Some(hi)) => Ok(vec![Sample { value: Value::Range(lo, hi), at: f.place() }]),
        (None, None) => Ok(vec![]),
        _ => Err(Error::new(f.path.display(), "has only one of pll_lock_lo_MHz, pll_lock_hi_MHz", "rerun the lock bench: it writes both")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn file(name: &str, text: &str) -> MeasureFile {
        MeasureFile::parse(Path::new(name), text).unwrap()
    }

    fn nums(s: &[Sample]) -> Vec<f64> {
        s.iter().map(|s| if let Value::Num(v) = s.value { v } else { panic!() }).collect()
    }

    #[test]
    fn formulas() {
        assert!((mismatch_pct(13.0, 7.0) - 60.0).abs() < 1e-12);
        assert_eq!(mismatch_pct(-1.0, 0.0), 200.0);
        assert_eq!(mismatch_pct(-5.0, 5.0), 200.0);
        assert!((variation_pct(123.0, 150.0) - 9.89010989).abs() < 1e-6); // the thesis' 123-150 uA: about 10 %
        assert_eq!(variation_pct(-2.0, 10.0), 100.0);
        assert_eq!(variation_pct(-2.0, -1.0), 100.0);
        assert!((xcheck_pct(11.0, 10.0) - 10.0).abs() < 1e-12);
        assert!((xcheck_pct(9.0, 10.0) - 10.0).abs() < 1e-12);
        assert_eq!(xcheck_pct(1.0, 0.0), f64::INFINITY);
    }

    #[test]
    fn cell_figures() {
        let f = file("cp_gain_tt_pre.txt", "dc_iup_uA_0 10\ndc_iup_uA_1 12\ndc_idn_uA_0 10\ndc_idn_uA_1 8\ntr_iup_uA_0 11\ntr_iup_uA_1 12\n");
        assert_eq!(nums(&find("dc_iup").unwrap().compute(&f).unwrap()), vec![10.0, 12.0]);
        assert_eq!(nums(&find("updn_mismatch").unwrap().compute(&f).unwrap()), vec![0.0, 40.0]);
        let x = find("xcheck").unwrap().compute(&f).unwrap();
        assert_eq!(nums(&x).len(), 2); // up only: no tr_idn keys
        assert_eq!(x[0].at, "tt/pre cell 0 up");
        assert!(find("handoff_variation").unwrap().compute(&f).unwrap().is_empty());
    }

    #[test]
    fn order_strict() {
        let fig = find("order").unwrap();
        let ok = file("b_tt_pre.txt", "tr_tup_ns_0 1\ntr_tup_ns_1 2\ntr_tdn_ns_0 2\ntr_tdn_ns_1 1\n");
        assert!(fig.compute(&ok).unwrap().iter().all(|s| s.value == Value::Ok(true)));
        for bad in ["tr_tup_ns_0 2\ntr_tup_ns_1 2\n", "tr_tup_ns_0 2\ntr_tup_ns_1 1\n", "tr_tdn_ns_0 1\ntr_tdn_ns_1 1\n", "tr_tdn_ns_0 1\ntr_tdn_ns_1 2\n"] {
            let s = fig.compute(&file("b_tt_pre.txt", bad)).unwrap();
            assert_eq!(s.len(), 1);
            assert_eq!(s[0].value, Value::Ok(false), "{bad}");
        }
    }

    #[test]
    fn signoff_figures() {
        let f = file("signoff.txt", "drc_magic_errors 2\nlvs_match 1\nlvs_property_errors 1\nlvs_pin_errors 0\n");
        assert_eq!(nums(&find("drc_magic_errors").unwrap().compute(&f).unwrap()), vec![2.0]);
        assert!(find("drc_klayout_errors").unwrap().compute(&f).unwrap().is_empty());
        let l: Vec<Value> = find("lvs").unwrap().compute(&f).unwrap().into_iter().map(|s| s.value).collect();
        assert_eq!(l, vec![Value::Ok(true), Value::Ok(false), Value::Ok(true)]);
        let half = file("signoff.txt", "lvs_match 1\n");
        assert!(find("lvs").unwrap().compute(&half).unwrap_err().0.contains("no lvs_property_errors"));
        let frac = file("signoff.txt", "drc_magic_errors 0.5\n");
        assert!(find("drc_magic_errors").unwrap().compute(&frac).unwrap_err().0.contains("not a count"));
    }

    #[test]
    fn unequal_cell_lists_are_an_error() {
        let f = file("b_tt_pre.txt", "dc_iup_uA_0 1\ndc_iup_uA_1 1\ndc_idn_uA_0 1\n");
        assert!(find("updn_mismatch").unwrap().compute(&f).is_err());
    }
}
