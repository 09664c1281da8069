//! Figures computed from one measurement file. Each returns its samples (value and where), or none when the
//! file does not carry the figure's keys. The figures themselves live with their bench (crate::benches); this
//! module holds what they share: their shape, the macros that declare them and the formulas.

use crate::Error;
use crate::benches;
use crate::measure::MeasureFile;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Source {
    /// a bench run at a PVT point and view
    Bench,
    /// a block's sign-off (DRC, LVS)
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

pub type Compute = fn(&MeasureFile) -> Result<Vec<Sample>, Error>;

/// Stands for the cell index in a key pattern: `dc_iup_uA_<k>` is dc_iup_uA_0 .. dc_iup_uA_{N-1}.
pub const CELL: &str = "<k>";

#[derive(Debug)]
pub struct FigureDef {
    pub name: &'static str,
    /// Which file carries it: a bench run's or a block's sign-off.
    pub source: Source,
    /// The bench that writes it (crate::benches).
    pub bench: &'static str,
    pub kind: Kind,
    /// Every key it reads (`<k>`: one a cell of the design point's N); all must be there for a file to count.
    pub keys: &'static [&'static str],
    /// The two keys are the low and high end of one quantity (`pair_figure!`, `range_figure!`).
    pub two_ends: bool,
    /// Read straight from its keys (a gate case may sit exactly on the limit), not computed from several.
    pub raw: bool,
    pub compute: Compute,
}

impl FigureDef {
    pub fn compute(&self, f: &MeasureFile) -> Result<Vec<Sample>, Error> {
        (self.compute)(f)
    }
    /// Its bench exists, so its data must be there.
    pub fn built(&self) -> bool {
        benches::find(self.bench).is_some_and(|b| b.built)
    }
    /// A figure that is one key of its own name.
    pub fn is_key(&self) -> bool {
        self.keys == [self.name]
    }
    /// The keys of its low and high end, for a figure that is the two ends of one quantity.
    pub fn ends(&self) -> Option<(&'static str, &'static str)> {
        match self.keys {
            [lo, hi] if self.two_ends => Some((lo, hi)),
            _ => None,
        }
    }
    pub fn keys_text(&self) -> String {
        self.keys.join(", ")
    }
    /// Every key it needs from a file of a design point with `n` cells.
    pub fn expanded_keys(&self, n: usize) -> Vec<String> {
        let mut out = Vec::new();
        for k in self.keys {
            if k.contains(CELL) {
                out.extend((0..n).map(|i| k.replace(CELL, &i.to_string())));
            } else {
                out.push(k.to_string());
            }
        }
        out
    }
    /// The keys `f` lacks, a pattern whole (`dc_iup_uA_<k>`) when every cell of it is missing; empty = complete.
    pub fn absent(&self, f: &MeasureFile, n: usize) -> Vec<String> {
        let has = |k: &str| f.values.contains_key(k) || f.texts.contains_key(k);
        let mut out = Vec::new();
        for k in self.keys {
            if k.contains(CELL) {
                let gone: Vec<String> = (0..n).map(|i| k.replace(CELL, &i.to_string())).filter(|x| !has(x)).collect();
                if n > 0 && gone.len() == n {
                    out.push(k.to_string());
                } else {
                    out.extend(gone);
                }
            } else if !has(k) {
                out.push(k.to_string());
            }
        }
        out
    }
}

/// A figure that is one key of the same name (the PLL benches print `RESULT <figure> <value>`), written by
/// `bench`: `key_figure!("pll_pm_deg", "pll")`; a third argument `Source::Signoff` reads it from the block's
/// sign-off instead.
macro_rules! key_figure {
    ($name:literal, $bench:literal) => {
        key_figure!($name, $bench, $crate::figures::Source::Bench)
    };
    ($name:literal, $bench:literal, $source:expr) => {
        $crate::figures::FigureDef {
            name: $name,
            source: $source,
            bench: $bench,
            kind: $crate::figures::Kind::Value,
            keys: &[$name],
            two_ends: false,
            raw: true,
            compute: |f| {
                Ok(f.get($name)
                    .map(|v| vec![$crate::figures::Sample { value: $crate::figures::Value::Num(v), at: f.place() }])
                    .unwrap_or_default())
            },
        }
    };
}

/// The lowest and highest value a bench measured of one figure over its sweep (two keys, two samples), for a row
/// with a window: `pair_figure!("vco_kv_node", "vco", "vco_kv_node_min_MHz_per_V", "vco_kv_node_max_MHz_per_V")`.
macro_rules! pair_figure {
    ($name:literal, $bench:literal, $lo:literal, $hi:literal) => {
        $crate::figures::FigureDef {
            name: $name,
            source: $crate::figures::Source::Bench,
            bench: $bench,
            kind: $crate::figures::Kind::Value,
            keys: &[$lo, $hi],
            two_ends: true,
            raw: true,
            compute: |f| $crate::figures::ends(f, $lo, $hi, false),
        }
    };
}

/// A measured span (low end, high end) that a `covers` row must reach past.
macro_rules! range_figure {
    ($name:literal, $bench:literal, $lo:literal, $hi:literal) => {
        $crate::figures::FigureDef {
            name: $name,
            source: $crate::figures::Source::Bench,
            bench: $bench,
            kind: $crate::figures::Kind::Range,
            keys: &[$lo, $hi],
            two_ends: true,
            raw: true,
            compute: |f| $crate::figures::ends(f, $lo, $hi, true),
        }
    };
}

/// A figure of a bench's own: `bench_figure!("cp_gain", "dc_iup", Kind::Value, raw, &["dc_iup_uA_<k>"], compute)`.
macro_rules! bench_figure {
    ($bench:literal, $source:expr, $name:literal, $kind:expr, $raw:expr, $keys:expr, $compute:expr) => {
        $crate::figures::FigureDef {
            name: $name,
            source: $source,
            bench: $bench,
            kind: $kind,
            keys: $keys,
            two_ends: false,
            raw: $raw,
            compute: $compute,
        }
    };
}

pub(crate) use {bench_figure, key_figure, pair_figure, range_figure};

/// Every figure of every bench.
pub fn all() -> impl Iterator<Item = &'static FigureDef> {
    benches::BENCHES.iter().flat_map(|b| b.figures.iter())
}

pub fn find(name: &str) -> Option<&'static FigureDef> {
    all().find(|f| f.name == name)
}

pub fn names() -> Vec<&'static str> {
    all().map(|f| f.name).collect()
}

/// One sample a cell: `prefix0 .. prefix{N-1}`, each at `<place> cell k <what>`.
pub fn per_cell(f: &MeasureFile, prefix: &str, dir: &str) -> Result<Vec<Sample>, Error> {
    let Some(v) = f.cells(prefix)? else { return Ok(vec![]) };
    Ok(v.iter()
        .enumerate()
        .map(|(k, &x)| Sample { value: Value::Num(x), at: format!("{} cell {k} {dir}", f.place()) })
        .collect())
}

type Lists = (Vec<f64>, Vec<f64>);

/// Both lists or neither; lists of unequal length are a broken run.
pub fn pair(f: &MeasureFile, a: &str, b: &str) -> Result<Option<Lists>, Error> {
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

/// (max - min) / (max + min) in %; a minimum at or below zero counts as zero (100 %: the current stalled).
pub fn variation_pct(min: f64, max: f64) -> f64 {
    let lo = min.max(0.0);
    if max <= 0.0 { 100.0 } else { (max - lo) / (max + lo) * 100.0 }
}

/// |tr - dc| / dc in %.
pub fn xcheck_pct(tr: f64, dc: f64) -> f64 {
    if dc == 0.0 { if tr == 0.0 { 0.0 } else { f64::INFINITY } } else { (tr - dc).abs() / dc.abs() * 100.0 }
}

/// One sample a cell: |a_k - b_k| / b_k in %, for two measures of one quantity (`a` checked against `b`), each
/// at `<place> <label(k)>`.
pub fn xcheck_cells(f: &MeasureFile, a: &str, b: &str, label: impl Fn(usize) -> String) -> Result<Vec<Sample>, Error> {
    let Some((x, y)) = pair(f, a, b)? else { return Ok(vec![]) };
    Ok(x.iter()
        .zip(&y)
        .enumerate()
        .map(|(k, (&p, &q))| Sample { value: Value::Num(xcheck_pct(p, q)), at: format!("{} {}", f.place(), label(k)) })
        .collect())
}

pub fn count(f: &MeasureFile, key: &str) -> Result<Vec<Sample>, Error> {
    let Some(n) = f.get(key) else { return Ok(vec![]) };
    if n < 0.0 || n.fract() != 0.0 {
        return Err(Error::new(
            f.path.display(),
            format!("{key} = {n} is not a count"),
            "write a whole number of errors",
        ));
    }
    Ok(vec![Sample { value: Value::Num(n), at: format!("{} {key}", f.place()) }])
}

pub fn lvs(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    // lvs_port_errors: the schematic's .subckt line and the layout's pins against the block's port declaration
    // (netgen pairs pins by name only); lvs_finger_errors: the block's own devices finger by finger (netgen adds
    // parallel fingers' widths before its 1 % tolerance)
    let keys = [
        ("lvs_match", 1.0),
        ("lvs_property_errors", 0.0),
        ("lvs_pin_errors", 0.0),
        ("lvs_port_errors", 0.0),
        ("lvs_finger_errors", 0.0),
    ];
    let got: Vec<Option<f64>> = keys.iter().map(|(k, _)| f.get(k)).collect();
    if got.iter().all(Option::is_none) {
        return Ok(vec![]);
    }
    let mut out = Vec::new();
    for ((key, want), v) in keys.iter().zip(got) {
        let Some(v) = v else {
            return Err(Error::new(
                f.path.display(),
                format!("has LVS results but no {key}"),
                "rerun LVS (signoff/lvs.sh): it writes all five lvs_ keys",
            ));
        };
        out.push(Sample { value: Value::Ok(v == *want), at: format!("{} {key} = {v}", f.place()) });
    }
    Ok(out)
}

/// The two ends of a pair or range figure: both keys or neither.
pub fn ends(f: &MeasureFile, lo: &str, hi: &str, range: bool) -> Result<Vec<Sample>, Error> {
    match (f.get(lo), f.get(hi)) {
        // a min above the max is a broken run (written the wrong way round), never a pair of ends; a span whose low
        // end lies above its high end reads as one that covers nothing, and fails its row
        (Some(a), Some(b)) if !range && a > b => Err(Error::new(
            f.path.display(),
            format!("{lo} = {a} is above {hi} = {b}"),
            "rerun the bench: it writes the low end first; the deck has its min and max the wrong way round",
        )),
        (Some(a), Some(b)) if range => Ok(vec![Sample { value: Value::Range(a, b), at: f.place() }]),
        (Some(a), Some(b)) => Ok(vec![
            Sample { value: Value::Num(a), at: format!("{} {lo}", f.place()) },
            Sample { value: Value::Num(b), at: format!("{} {hi}", f.place()) },
        ]),
        (None, None) => Ok(vec![]),
        _ => {
            Err(Error::new(f.path.display(), format!("has only one of {lo}, {hi}"), "rerun the bench: it writes both"))
        }
    }
}

/// A measure file of the given name and text, its run keys added (the benches' tests).
#[cfg(test)]
pub fn test_file(name: &str, text: &str) -> MeasureFile {
    MeasureFile::parse(std::path::Path::new(name), &crate::measure::with_run_keys(name, text)).unwrap()
}

/// A figure's numeric samples over a measure file of the given name and text (the benches' tests).
#[cfg(test)]
pub fn test_nums(file: &str, figure: &str, text: &str) -> Vec<f64> {
    find(figure)
        .unwrap()
        .compute(&test_file(file, text))
        .unwrap()
        .into_iter()
        .map(|s| if let Value::Num(v) = s.value { v } else { panic!("{figure}: a sample that is not a number") })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::with_run_keys;
    use std::path::Path;

    const PRE: &str = "ccp_array__cp_gain__tt_27C_1.2V__pre__n4_t0.5_c10.txt";
    const SO: &str = "ccp_array__signoff__n4_t0.5_c10.txt";

    pub fn file(name: &str, text: &str) -> MeasureFile {
        MeasureFile::parse(Path::new(name), &with_run_keys(name, text)).unwrap()
    }

    fn nums(s: &[Sample]) -> Vec<f64> {
        s.iter().map(|s| if let Value::Num(v) = s.value { v } else { panic!() }).collect()
    }

    /// The figures that read a min and a max: given in either order they must not swap them quietly. A pair of
    /// ends (the reset pulse) and the hand-off variation refuse a min above its max; a span reversed covers nothing.
    #[test]
    fn min_and_max_in_either_order() {
        const PFD: &str = "pfd__pfd_div__tt_27C_1.2V__pre__n8_t0.5_c10.txt";
        let reset = find("pfd_reset").unwrap();
        let ok = reset.compute(&file(PFD, "pfd_reset_min_ns 1.5\npfd_reset_max_ns 3.5\n")).unwrap();
        assert_eq!(nums(&ok), [1.5, 3.5]);
        let e = reset.compute(&file(PFD, "pfd_reset_min_ns 3.5\npfd_reset_max_ns 1.5\n")).unwrap_err();
        assert!(e.0.contains("pfd_reset_min_ns = 3.5 is above pfd_reset_max_ns = 1.5"), "{e}");
        let h = find("handoff_variation").unwrap();
        let both = "ieff_dn_min_uA 9\nieff_dn_max_uA 11\n";
        let v = nums(&h.compute(&file(PRE, &format!("ieff_up_min_uA 7\nieff_up_max_uA 13\n{both}"))).unwrap());
        assert!((v[0] - 30.0).abs() < 1e-9 && (v[1] - 10.0).abs() < 1e-9, "{v:?}");
        for swapped in [
            "ieff_up_min_uA 13\nieff_up_max_uA 7\nieff_dn_min_uA 9\nieff_dn_max_uA 11\n",
            "ieff_up_min_uA 7\nieff_up_max_uA 13\nieff_dn_min_uA 11\nieff_dn_max_uA 9\n",
        ] {
            assert!(h.compute(&file(PRE, swapped)).is_err(), "{swapped}");
        }
        let r = find("vco_range").unwrap();
        const VCO: &str = "vco__vco_code__tt_27C_1.2V__pre__n8_t0.5_c10.txt";
        let span = |t: &str| r.compute(&file(VCO, t)).unwrap();
        let fwd = span("vco_f_code0_MHz 52\nvco_f_codeN_MHz 146\n");
        assert!(crate::check::judge(crate::spec::Limit::Covers(57.6, 140.8), &fwd).0);
        let rev = span("vco_f_code0_MHz 146\nvco_f_codeN_MHz 52\n");
        assert!(!crate::check::judge(crate::spec::Limit::Covers(57.6, 140.8), &rev).0, "a reversed span covered");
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
        let f = file(
            PRE,
            "dc_iup_uA_0 10\ndc_iup_uA_1 12\ndc_idn_uA_0 10\ndc_idn_uA_1 8\ntr_iup_uA_0 11\ntr_iup_uA_1 12\n",
        );
        assert_eq!(nums(&find("dc_iup").unwrap().compute(&f).unwrap()), vec![10.0, 12.0]);
        assert_eq!(nums(&find("updn_mismatch").unwrap().compute(&f).unwrap()), vec![0.0, 40.0]);
        let x = find("xcheck").unwrap().compute(&f).unwrap();
        assert_eq!(nums(&x).len(), 2); // up only: no tr_idn keys
        assert_eq!(x[0].at, "tt_27C_1.2V/pre cell 0 up");
        assert!(find("handoff_variation").unwrap().compute(&f).unwrap().is_empty());
    }

    #[test]
    fn order_strict() {
        let fig = find("order").unwrap();
        let ok = file(PRE, "tr_tup_ns_0 1\ntr_tup_ns_1 2\ntr_tdn_ns_0 2\ntr_tdn_ns_1 1\n");
        assert!(fig.compute(&ok).unwrap().iter().all(|s| s.value == Value::Ok(true)));
        for bad in [
            "tr_tup_ns_0 2\ntr_tup_ns_1 2\n",
            "tr_tup_ns_0 2\ntr_tup_ns_1 1\n",
            "tr_tdn_ns_0 1\ntr_tdn_ns_1 1\n",
            "tr_tdn_ns_0 1\ntr_tdn_ns_1 2\n",
        ] {
            let s = fig.compute(&file(PRE, bad)).unwrap();
            assert_eq!(s.len(), 1);
            assert_eq!(s[0].value, Value::Ok(false), "{bad}");
        }
    }

    #[test]
    fn signoff_figures() {
        let f = file(
            SO,
            "drc_magic_errors 2\nlvs_match 1\nlvs_property_errors 1\nlvs_pin_errors 0\nlvs_port_errors 0\n\
             lvs_finger_errors 0\n",
        );
        assert_eq!(nums(&find("drc_magic_errors").unwrap().compute(&f).unwrap()), vec![2.0]);
        assert!(find("drc_klayout_errors").unwrap().compute(&f).unwrap().is_empty());
        let l: Vec<Value> = find("lvs").unwrap().compute(&f).unwrap().into_iter().map(|s| s.value).collect();
        assert_eq!(l, vec![Value::Ok(true), Value::Ok(false), Value::Ok(true), Value::Ok(true), Value::Ok(true)]);
        // two ports swapped in the .subckt line: netgen is clean, the declaration is not
        let swap =
            file(SO, "lvs_match 1\nlvs_property_errors 0\nlvs_pin_errors 0\nlvs_port_errors 2\nlvs_finger_errors 0\n");
        let l: Vec<Value> = find("lvs").unwrap().compute(&swap).unwrap().into_iter().map(|s| s.value).collect();
        assert_eq!(l, vec![Value::Ok(true), Value::Ok(true), Value::Ok(true), Value::Ok(false), Value::Ok(true)]);
        // one finger apart from its schematic twin: netgen (which compares the fingers' sum) is clean
        let finger =
            file(SO, "lvs_match 1\nlvs_property_errors 0\nlvs_pin_errors 0\nlvs_port_errors 0\nlvs_finger_errors 1\n");
        let l: Vec<Value> = find("lvs").unwrap().compute(&finger).unwrap().into_iter().map(|s| s.value).collect();
        assert_eq!(l, vec![Value::Ok(true), Value::Ok(true), Value::Ok(true), Value::Ok(true), Value::Ok(false)]);
        let four = file(SO, "lvs_match 1\nlvs_property_errors 0\nlvs_pin_errors 0\nlvs_port_errors 0\n");
        assert!(find("lvs").unwrap().compute(&four).unwrap_err().0.contains("no lvs_finger_errors"));
        let three = file(SO, "lvs_match 1\nlvs_property_errors 0\nlvs_pin_errors 0\n");
        assert!(find("lvs").unwrap().compute(&three).unwrap_err().0.contains("no lvs_port_errors"));
        let half = file(SO, "lvs_match 1\n");
        assert!(find("lvs").unwrap().compute(&half).unwrap_err().0.contains("no lvs_property_errors"));
        let frac = file(SO, "drc_magic_errors 0.5\n");
        assert!(find("drc_magic_errors").unwrap().compute(&frac).unwrap_err().0.contains("not a count"));
    }

    #[test]
    fn absent_keys_whole_patterns_or_single_cells() {
        let iup = find("dc_iup").unwrap();
        let f = file(PRE, "dc_iup_uA_0 1\ndc_iup_uA_1 1\ndc_iup_uA_2 1\n");
        assert_eq!(iup.absent(&f, 3), Vec::<String>::new());
        assert_eq!(iup.absent(&f, 4), vec!["dc_iup_uA_3"]);
        assert_eq!(find("cnode").unwrap().absent(&f, 4), vec!["cnode_fF_<k>"]);
        let s = file(SO, "lvs_match 1\nlvs_pin_errors 0\n");
        assert_eq!(
            find("lvs").unwrap().absent(&s, 4),
            vec!["lvs_property_errors", "lvs_port_errors", "lvs_finger_errors"]
        );
        assert_eq!(iup.expanded_keys(2), vec!["dc_iup_uA_0", "dc_iup_uA_1"]);
    }

    #[test]
    fn every_figure_names_its_bench() {
        for f in all() {
            assert!(!f.bench.is_empty() && !f.keys.is_empty(), "{}", f.name);
            // the pump's bench is written; it runs in the flow once its block is merged (benches/pump.rs)
            let unbuilt = f.name.starts_with("pll_") || (f.name.starts_with("pump_") && !benches::pump::BENCH.built);
            assert_eq!(f.built(), !unbuilt, "{}: the PLL has no bench yet, the pump's is not in the flow", f.name);
        }
        assert!(find("pll_spe_pct").unwrap().is_key() && !find("lvs").unwrap().is_key());
        assert_eq!(find("pump_icp").unwrap().ends(), Some(("pump_icp_min_uA", "pump_icp_max_uA")));
        assert_eq!(find("pll_lock_range").unwrap().ends(), Some(("pll_lock_lo_MHz", "pll_lock_hi_MHz")));
        assert_eq!(find("handoff_variation").unwrap().ends(), None);
        assert_eq!(find("pll_spe_pct").unwrap().ends(), None);
    }

    #[test]
    fn pairs_give_both_ends_and_ranges_one_span() {
        let name = "pump__pump__tt_27C_1.2V__pre__n4_t0.5_c10.txt";
        let f = file(name, "pump_icp_min_uA 0.7\npump_icp_max_uA 1.5\n");
        let p = find("pump_icp").unwrap().compute(&f).unwrap();
        assert_eq!(p.iter().map(|s| s.value).collect::<Vec<_>>(), vec![Value::Num(0.7), Value::Num(1.5)]);
        assert!(p[1].at.ends_with("pump_icp_max_uA"));
        let vco = "vco__vco_code__tt_27C_1.2V__pre__n4_t0.5_c10.txt";
        let half = file(vco, "vco_f_code0_MHz 50\n");
        assert!(find("vco_range").unwrap().compute(&half).unwrap_err().0.contains("only one of vco_f_code0_MHz"));
        let g = file(vco, "vco_f_code0_MHz 50\nvco_f_codeN_MHz 150\n");
        assert_eq!(find("vco_range").unwrap().compute(&g).unwrap()[0].value, Value::Range(50.0, 150.0));
    }

    #[test]
    fn unequal_cell_lists_are_an_error() {
        let f = file(PRE, "dc_iup_uA_0 1\ndc_iup_uA_1 1\ndc_idn_uA_0 1\n");
        assert!(find("updn_mismatch").unwrap().compute(&f).is_err());
    }
}
