//! Holds every row's worst case against its limit.

use crate::Error;
use crate::figures::{Sample, Source, Value};
use crate::measure::{MeasureFile, MeasureSet};
use crate::run::DesignPoint;
use crate::spec::{Item, Limit, Row, Spec};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Status {
    Pass,
    /// Past its limit; or, for a row whose bench exists, not measured in full.
    Fail,
    /// Gating row whose bench is not written yet, not measured (or measured only in part).
    Unmet,
    /// Stretch row: printed, gates nothing.
    Info,
}

impl Status {
    pub fn name(self) -> &'static str {
        match self {
            Status::Pass => "PASS",
            Status::Fail => "FAIL",
            Status::Unmet => "UNMET",
            Status::Info => "INFO",
        }
    }
}

#[derive(Debug, Clone)]
pub struct RowResult {
    pub id: String,
    pub status: Status,
    /// Worst case as printed, or `not measured`.
    pub measured: String,
    /// Which cell/corner/view gave it.
    pub at: String,
    /// What the row needs and no file gives, one entry a place: `ss/post: no dc_iup_uA_3`.
    pub missing: Vec<String>,
    /// Why the row stands in the unmet list (empty when it passes).
    pub note: String,
}

/// A ledger item (spec/spec.toml `[[ledger]]`) and whether a measurement shows it built.
#[derive(Debug, Clone)]
pub struct ItemResult {
    pub id: String,
    pub kind: String,
    pub built: bool,
    /// Why it stands in the unmet list (empty when built).
    pub note: String,
}

#[derive(Debug, Clone)]
pub struct Evaluation {
    /// The one design point of every measurement file (None when there is no file).
    pub design: Option<DesignPoint>,
    /// One per spec row, in the table's order.
    pub results: Vec<RowResult>,
    /// One per ledger item, in the table's order.
    pub ledger: Vec<ItemResult>,
}

impl Evaluation {
    /// Rows that fail or are not (fully) measured, gating or stretch (a stretch row stands in the list until it
    /// is measured; then it is printed only).
    pub fn unmet(&self) -> Vec<&RowResult> {
        self.results
            .iter()
            .filter(|r| {
                matches!(r.status, Status::Fail | Status::Unmet)
                    || (r.status == Status::Info && r.measured == "not measured")
            })
            .collect()
    }

    /// Ledger items not built yet.
    pub fn unbuilt(&self) -> Vec<&ItemResult> {
        self.ledger.iter().filter(|i| !i.built).collect()
    }

    pub fn get(&self, id: &str) -> Option<&RowResult> {
        self.results.iter().find(|r| r.id == id)
    }

    /// 0: every measured gating row passes; 1: one fails, or (with `release`) the unmet list holds a row.
    pub fn exit_code(&self, release: bool) -> i32 {
        let fails = self.results.iter().any(|r| r.status == Status::Fail);
        if fails || (release && !(self.unmet().is_empty() && self.unbuilt().is_empty())) { 1 } else { 0 }
    }
}

pub fn evaluate(spec: &Spec, set: &MeasureSet) -> Result<Evaluation, Error> {
    let design = set.design_point()?;
    check_conditions(spec, set)?;
    let n = design.as_ref().map_or(0, |d| d.n);
    let tag = design.as_ref().map_or_else(|| "<design>".to_string(), |d| d.tag());
    let results = spec.rows.iter().map(|r| eval_row(r, set, n, &tag)).collect::<Result<Vec<_>, _>>()?;
    let ledger = spec.ledger.iter().map(|i| eval_item(spec, i, set)).collect::<Result<Vec<_>, _>>()?;
    Ok(Evaluation { design, results, ledger })
}

/// Built when a file of its bench writes its key; a long-form miss, when a run of its row's bench at its point
/// and view gives the row's figure in full and the row passes over it.
fn eval_item(spec: &Spec, it: &Item, set: &MeasureSet) -> Result<ItemResult, Error> {
    let (built, note) = match (&it.bench, &it.key, &it.row, &it.pvt, &it.view) {
        (Some(b), Some(k), ..) => {
            let built =
                set.files.iter().any(|f| f.run.bench == *b && (f.values.contains_key(k) || f.texts.contains_key(k)));
            (built, format!("not built yet: {} (bench {b} writes no {k})", it.what))
        }
        (_, _, Some(r), Some(p), Some(v)) => {
            let row = spec.row(r).expect("the table checked the item's row");
            let file = set.bench_file(&row.block, row.figure.bench, p, v);
            let n = set.design_point()?.map_or(0, |d| d.n);
            let passes = match file {
                Some(f) if row.figure.absent(f, n).is_empty() => {
                    let s = row.figure.compute(f)?;
                    !s.is_empty() && judge(row.limit, &s).0
                }
                _ => false,
            };
            (passes, format!("long-form miss: {} (row {r} at {p}/{v}; cleared when a run there passes it)", it.what))
        }
        _ => unreachable!("the table checked the item's form"),
    };
    Ok(ItemResult { id: it.id.clone(), kind: it.kind.clone(), built, note: if built { String::new() } else { note } })
}

/// A bench file must have run at the PVT point its name gives, and that point must be one the table names (a
/// row's or the long form's): a run at the wrong temperature, supply or model set would otherwise pass for it.
pub fn check_conditions(spec: &Spec, set: &MeasureSet) -> Result<(), Error> {
    let c = &spec.conditions;
    let long = c.long_points();
    for f in set.benches() {
        let Some(p) = &f.run.pvt else { continue };
        let file = f.path.display();
        if c.point(&p.name()).is_none() && !long.contains(p) {
            return Err(Error::new(
                file,
                format!("PVT point {p} is neither in [conditions] pvt nor in the long form's axes"),
                "run the benches at the table's points (make), or add the point to spec/spec.toml [conditions]",
            ));
        }
        let stated = [("vdd_V", p.vdd, "supply"), ("temp_C", p.temp, "temperature")];
        for (key, want, what) in stated {
            if let Some(v) = f.get(key).filter(|v| (v - want).abs() > 1e-9) {
                return Err(Error::new(
                    file,
                    format!("{key} = {v}, but its PVT point {p} has {what} {want}"),
                    "rerun the bench: bench/run_bench.sh sets the point its file is named after",
                ));
            }
        }
        let want = format!("{}:{}", c.models, p.process);
        if let Some(m) = f.texts.get("models").filter(|m| **m != want) {
            return Err(Error::new(
                file,
                format!("models = {m}, the table says {want}"),
                "rerun the bench with the table's model set and process corner",
            ));
        }
    }
    Ok(())
}

/// Every file the row reads, each complete or named in `missing`: a file absent, or one that lacks some of the
/// figure's keys (a cell of the design point's `n`, one of a pair), gives no sample.
fn eval_row(row: &Row, set: &MeasureSet, n: usize, design: &str) -> Result<RowResult, Error> {
    let fig = row.figure;
    let mut samples = Vec::new();
    // samples of the row's open views (a miss there is an open item: unmet, not failed)
    let mut open_samples = Vec::new();
    let places: Vec<(String, Option<&MeasureFile>, String, bool)> = match fig.source {
        Source::Bench => row
            .combos()
            .into_iter()
            .map(|(c, v)| {
                let name = format!("{}__{}__{c}__{v}__{design}.txt", row.block, fig.bench);
                let open = row.open_views.contains(&v) || row.open_pvt.contains(&c);
                (format!("{c}/{v}"), set.bench_file(&row.block, fig.bench, &c, &v), name, open)
            })
            .collect(),
        Source::Signoff => {
            let name = format!("{}__signoff__{design}.txt", row.block);
            vec![(format!("{} signoff", row.block), set.signoff_file(&row.block), name, false)]
        }
    };
    // what each place lacks: its file, or some keys; places that lack the same are printed together, and bench
    // files absent at several places read as one pattern
    let generic = format!("{}__{}__<pvt>__<view>__{design}.txt", row.block, fig.bench);
    let mut groups: Vec<(Vec<String>, String, String)> = Vec::new(); // (places, group key, text for one place)
    for (place, file, name, open) in places {
        let (key, one) = match file {
            None if fig.source == Source::Bench => (generic.clone(), name),
            None => (name.clone(), name),
            Some(f) => {
                let absent = fig.absent(f, n);
                if absent.is_empty() {
                    if open {
                        open_samples.extend(fig.compute(f)?)
                    } else {
                        samples.extend(fig.compute(f)?)
                    }
                    continue;
                }
                (absent.join(", "), absent.join(", "))
            }
        };
        match groups.iter_mut().find(|g| g.1 == key) {
            Some(g) => g.0.push(place),
            None => groups.push((vec![place], key, one)),
        }
    }
    let missing: Vec<String> = groups
        .into_iter()
        .map(|(ps, key, one)| format!("{}: no {}", ps.join(", "), if ps.len() == 1 { one } else { key }))
        .collect();
    let gates = row.class.gates();
    // a bench that exists must give its rows in full; one not written yet leaves them in the unmet list
    let short = if fig.built() { Status::Fail } else { Status::Unmet };
    let whose = if fig.built() {
        format!("bench {} exists: rerun it", fig.bench)
    } else {
        format!("bench {} not written yet", fig.bench)
    };
    if samples.is_empty() {
        let status = if gates { short } else { Status::Info };
        let note = format!("not measured, no file gives {} ({whose}): {}", fig.keys_text(), missing.join("; "));
        return Ok(RowResult {
            id: row.id.clone(),
            status,
            measured: "not measured".into(),
            at: "-".into(),
            missing,
            note,
        });
    }
    let (ok, measured, at) = judge(row.limit, &samples);
    let open_miss = if open_samples.is_empty() { None } else { Some(judge(row.limit, &open_samples)) };
    let (status, note) = if !gates {
        (Status::Info, String::new())
    } else if let (true, Some((false, m, a))) = (ok && missing.is_empty(), &open_miss) {
        let places = row.open_views.iter().chain(&row.open_pvt).cloned().collect::<Vec<_>>().join(", ");
        (Status::Unmet, format!("open at {places}: {m} at {a}, limit {} (see the row's reason)", row.limit_text()))
    } else if let (false, Some(why)) = (ok, &row.open) {
        // an open row's miss is listed with its worst figure, not failed (its reason says why)
        let also =
            if missing.is_empty() { String::new() } else { format!("; and not measured at {}", missing.join("; ")) };
        (Status::Unmet, format!("misses: {measured} at {at}, limit {}{also} (open: {why})", row.limit_text()))
    } else if !ok {
        let also =
            if missing.is_empty() { String::new() } else { format!("; and not measured at {}", missing.join("; ")) };
        (Status::Fail, format!("fails: {measured} at {at}, limit {}{also}", row.limit_text()))
    } else if !missing.is_empty() {
        (short, format!("measured only in part ({whose}): {}", missing.join("; ")))
    } else {
        (Status::Pass, String::new())
    };
    Ok(RowResult { id: row.id.clone(), status, measured, at, missing, note })
}

fn num(s: &Sample) -> f64 {
    match s.value {
        Value::Num(v) => v,
        // Spec loading pairs every limit with a figure of its kind.
        _ => unreachable!("a {:?} sample under a numeric limit", s.value),
    }
}

fn lowest(s: &[Sample]) -> &Sample {
    s.iter().min_by(|a, b| num(a).total_cmp(&num(b))).unwrap()
}

fn highest(s: &[Sample]) -> &Sample {
    s.iter().max_by(|a, b| num(a).total_cmp(&num(b))).unwrap()
}

fn at_most(s: &[Sample], b: f64) -> (bool, String, String) {
    let w = highest(s);
    (num(w) <= b, fmt_num(num(w)), w.at.clone())
}

/// (passes, worst case as text, where). Worst = lowest for a min, highest for a max, both for a window.
pub fn judge(limit: Limit, s: &[Sample]) -> (bool, String, String) {
    match limit {
        Limit::Min(a) => {
            let w = lowest(s);
            (num(w) >= a, fmt_num(num(w)), w.at.clone())
        }
        Limit::Max(b) => at_most(s, b),
        Limit::CountMax(n) => at_most(s, n as f64),
        Limit::Window(a, b) => {
            let (lo, hi) = (lowest(s), highest(s));
            let (lo_ok, hi_ok) = (num(lo) >= a, num(hi) <= b);
            let at = match (lo_ok, hi_ok) {
                (false, true) => lo.at.clone(),
                (true, false) => hi.at.clone(),
                _ => format!("min {}; max {}", lo.at, hi.at),
            };
            (lo_ok && hi_ok, format!("{} .. {}", fmt_num(num(lo)), fmt_num(num(hi))), at)
        }
        Limit::None => {
            let (lo, hi) = (lowest(s), highest(s));
            (true, format!("{} .. {}", fmt_num(num(lo)), fmt_num(num(hi))), format!("min {}; max {}", lo.at, hi.at))
        }
        Limit::Covers(a, b) => {
            let span = |x: &Sample| match x.value {
                Value::Range(l, h) => (l, h),
                _ => unreachable!("a {:?} sample under covers", x.value),
            };
            // Worst corner: the highest low end and the lowest high end.
            let lo = s.iter().max_by(|x, y| span(x).0.total_cmp(&span(y).0)).unwrap();
            let hi = s.iter().min_by(|x, y| span(x).1.total_cmp(&span(y).1)).unwrap();
            let (l, h) = (span(lo).0, span(hi).1);
            (
                l <= a && h >= b,
                format!("{} .. {}", fmt_num(l), fmt_num(h)),
                format!("low end {}; high end {}", lo.at, hi.at),
            )
        }
        Limit::Match => {
            let bad: Vec<&Sample> = s.iter().filter(|x| x.value == Value::Ok(false)).collect();
            match bad.as_slice() {
                [] => (true, "match".into(), format!("{} checks", s.len())),
                [one] => (false, "no match".into(), one.at.clone()),
                [first, rest @ ..] => (false, "no match".into(), format!("{} (and {} more)", first.at, rest.len())),
            }
        }
    }
}

/// Six significant digits, trailing zeros dropped: 2.99 stays 2.99 beside a limit of 3, 0.0201 beside 0.02.
pub fn fmt_num(v: f64) -> String {
    if !v.is_finite() {
        return if v > 0.0 { "inf".into() } else { "-inf".into() };
    }
    if v == 0.0 {
        return "0".into();
    }
    let decimals = (5 - v.abs().log10().floor() as i32).clamp(0, 12) as usize;
    let s = format!("{v:.decimals$}");
    if s.contains('.') { s.trim_end_matches('0').trim_end_matches('.').to_string() } else { s }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn n(v: f64, at: &str) -> Sample {
        Sample { value: Value::Num(v), at: at.into() }
    }

    #[test]
    fn min_limit_each_side() {
        assert!(!judge(Limit::Min(3.0), &[n(5.0, "a"), n(2.99, "b")]).0);
        assert_eq!(judge(Limit::Min(3.0), &[n(5.0, "a"), n(2.99, "b")]).2, "b");
        assert!(judge(Limit::Min(3.0), &[n(5.0, "a"), n(3.00, "b")]).0);
    }

    #[test]
    fn max_limit_each_side() {
        assert!(!judge(Limit::Max(25.0), &[n(25.01, "a"), n(1.0, "b")]).0);
        assert!(judge(Limit::Max(25.0), &[n(25.0, "a"), n(1.0, "b")]).0);
        assert!(!judge(Limit::Max(30.0), &[n(30.01, "a")]).0);
        assert!(judge(Limit::Max(30.0), &[n(29.99, "a")]).0);
    }

    #[test]
    fn window_both_sides_and_where() {
        let w = Limit::Window(3.0, 25.0);
        let r = judge(w, &[n(2.99, "lo"), n(10.0, "mid")]);
        assert_eq!((r.0, r.2.as_str()), (false, "lo"));
        let r = judge(w, &[n(25.01, "hi"), n(10.0, "mid")]);
        assert_eq!((r.0, r.2.as_str()), (false, "hi"));
        assert!(judge(w, &[n(3.0, "lo"), n(25.0, "hi")]).0);
    }

    #[test]
    fn count_each_side() {
        assert!(!judge(Limit::CountMax(0), &[n(1.0, "a")]).0);
        assert!(judge(Limit::CountMax(0), &[n(0.0, "a")]).0);
    }

    #[test]
    fn covers_each_side() {
        let r = |l, h| Sample { value: Value::Range(l, h), at: format!("{l}-{h}") };
        let c = Limit::Covers(64.0, 128.0);
        assert!(judge(c, &[r(60.0, 130.0), r(64.0, 128.0)]).0);
        assert!(!judge(c, &[r(60.0, 130.0), r(64.01, 140.0)]).0);
        assert!(!judge(c, &[r(60.0, 127.99), r(50.0, 140.0)]).0);
    }

    #[test]
    fn match_each_side() {
        let m = |b| Sample { value: Value::Ok(b), at: format!("{b}") };
        assert!(judge(Limit::Match, &[m(true), m(true)]).0);
        let r = judge(Limit::Match, &[m(true), m(false)]);
        assert_eq!((r.0, r.2.as_str()), (false, "false"));
    }

    /// Every kind of limit on unequal samples, given in both orders: the worst value and where it is must not
    /// depend on the order, and must be the least for a min, the greatest for a max, both ends for a window (a
    /// min taken for a max, or the other way round, fails here).
    #[test]
    fn the_worst_case_is_the_same_in_either_order() {
        let both = |limit: Limit, s: Vec<Sample>| {
            let mut r = s.clone();
            r.reverse();
            let (a, b) = (judge(limit, &s), judge(limit, &r));
            assert_eq!(a, b, "{limit}: {s:?}");
            a
        };
        let (lo, hi) = (n(2.0, "lo"), n(9.0, "hi"));
        assert_eq!(both(Limit::Min(3.0), vec![lo.clone(), hi.clone()]), (false, "2".into(), "lo".into()));
        assert_eq!(both(Limit::Min(1.0), vec![lo.clone(), hi.clone()]), (true, "2".into(), "lo".into()));
        assert_eq!(both(Limit::Max(5.0), vec![lo.clone(), hi.clone()]), (false, "9".into(), "hi".into()));
        assert_eq!(both(Limit::Max(10.0), vec![lo.clone(), hi.clone()]), (true, "9".into(), "hi".into()));
        assert_eq!(both(Limit::CountMax(5), vec![lo.clone(), hi.clone()]), (false, "9".into(), "hi".into()));
        let w = both(Limit::Window(1.0, 10.0), vec![lo.clone(), hi.clone()]);
        assert_eq!(w, (true, "2 .. 9".into(), "min lo; max hi".into()));
        assert_eq!(both(Limit::Window(3.0, 10.0), vec![lo.clone(), hi.clone()]).2, "lo");
        assert_eq!(both(Limit::Window(1.0, 5.0), vec![lo.clone(), hi.clone()]).2, "hi");
        assert_eq!(both(Limit::None, vec![lo, hi]).1, "2 .. 9");
        // covers: the worst low end is the highest, the worst high end the lowest
        let r = |l, h, at: &str| Sample { value: Value::Range(l, h), at: at.into() };
        let c = both(Limit::Covers(60.0, 130.0), vec![r(50.0, 140.0, "wide"), r(58.0, 131.0, "narrow")]);
        assert_eq!(c, (true, "58 .. 131".into(), "low end narrow; high end narrow".into()));
        let c = both(Limit::Covers(60.0, 130.0), vec![r(61.0, 140.0, "a"), r(50.0, 129.0, "b")]);
        assert_eq!(c, (false, "61 .. 129".into(), "low end a; high end b".into()));
    }

    #[test]
    fn numbers_print_beside_their_limits() {
        assert_eq!(fmt_num(2.99), "2.99");
        assert_eq!(fmt_num(3.0), "3");
        assert_eq!(fmt_num(30.009999999999), "30.01");
        assert_eq!(fmt_num(0.0201), "0.0201");
        assert_eq!(fmt_num(-40.0), "-40");
        assert_eq!(fmt_num(123456.0), "123456");
        assert_eq!(fmt_num(f64::INFINITY), "inf");
    }
}
