//! README's measured tables, written from the runs (`speccheck --readme`): one table a bench, one row a run, each
//! headed by the runs that made it (block, bench, design point, model set, PVT points and views). README keeps
//! them between `<!-- speccheck --readme BENCH -->` and `<!-- end -->`; `speccheck --readme-check README.md`
//! fails where README's copy is not what the runs give (tests/run.sh runs it on CI's own build).

use crate::Error;
use crate::benches::BENCHES;
use crate::figures::{Sample, Value};
use crate::measure::{MeasureFile, MeasureSet};
use crate::spec::Spec;
use std::fmt::Write;

/// `v` to `d` decimals, or "-".
pub fn fmt_or(v: Option<f64>, d: usize) -> String {
    v.map_or("-".into(), |x| format!("{x:.d$}"))
}

/// `lo .. hi` to `d` decimals, or "-".
pub fn span(lo: Option<f64>, hi: Option<f64>, d: usize) -> String {
    match (lo, hi) {
        (Some(a), Some(b)) => format!("{a:.d$} .. {b:.d$}"),
        _ => "-".into(),
    }
}

/// `a, b` to `d` decimals, or "-".
pub fn pair(a: Option<f64>, b: Option<f64>, d: usize) -> String {
    match (a, b) {
        (Some(a), Some(b)) => format!("{a:.d$}, {b:.d$}"),
        _ => "-".into(),
    }
}

/// The least and greatest of `prefix0 .. prefix{N-1}`, or "-".
pub fn cells_span(f: &MeasureFile, prefix: &str, d: usize) -> String {
    match f.cells(prefix) {
        Ok(Some(v)) if !v.is_empty() => {
            let lo = v.iter().copied().fold(f64::INFINITY, f64::min);
            let hi = v.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            span(Some(lo), Some(hi), d)
        }
        _ => "-".into(),
    }
}

pub fn num(s: &Sample) -> Option<f64> {
    match s.value {
        Value::Num(v) => Some(v),
        _ => None,
    }
}

/// The greatest of a figure's samples, or "-".
pub fn worst(s: Result<Vec<Sample>, Error>, d: usize) -> String {
    let v: Vec<f64> = s.ok().unwrap_or_default().iter().filter_map(num).collect();
    if v.is_empty() { "-".into() } else { fmt_or(Some(v.iter().copied().fold(f64::NEG_INFINITY, f64::max)), d) }
}

/// Every bench's table that has runs in `set`, with its markers.
pub fn tables(spec: &Spec, set: &MeasureSet) -> Result<String, Error> {
    let design = set.design_point()?.map_or_else(|| "none".to_string(), |d| d.tag());
    let order = spec.conditions.names();
    let long: Vec<String> = spec.conditions.long_points().iter().map(|p| p.name()).collect();
    let mut out = String::new();
    for b in BENCHES.iter().filter(|b| !b.readme.is_empty()) {
        let mut runs: Vec<&MeasureFile> = set.benches().filter(|f| f.run.bench == b.name).collect();
        if runs.is_empty() {
            continue;
        }
        runs.sort_by_key(|f| {
            let p = f.run.pvt.as_ref().map(|p| p.name()).unwrap_or_default();
            (f.run.view.as_deref() != Some("pre"), order.iter().chain(&long).position(|x| *x == p))
        });
        // the model set once, with the sections (process corners) the runs loaded
        let mut sets: Vec<(String, Vec<String>)> = Vec::new();
        for m in runs.iter().filter_map(|f| f.texts.get("models")) {
            let (set, section) = m.rsplit_once(':').unwrap_or((m.as_str(), "?"));
            match sets.iter_mut().find(|(s, _)| s == set) {
                Some((_, v)) if v.iter().any(|x| x == section) => {}
                Some((_, v)) => v.push(section.to_string()),
                None => sets.push((set.to_string(), vec![section.to_string()])),
            }
        }
        let models: Vec<String> = sets.iter().map(|(s, v)| format!("`{s}` ({})", v.join(", "))).collect();
        let mut form: Vec<String> = runs.iter().filter_map(|f| f.texts.get("run_form").cloned()).collect();
        form.sort();
        form.dedup();
        let form = if form.is_empty() { "unnamed".to_string() } else { form.join(", ") };
        let _ = writeln!(out, "<!-- speccheck --readme {} -->", b.name);
        let _ = writeln!(
            out,
            "Runs: block `{}`, bench `{}`, design point `{design}`, {form} form, model set {}; one row a run (`make` \
             writes them to build/measure; `speccheck --readme` prints this table).\n",
            b.block,
            b.name,
            models.join(", ")
        );
        let heads: Vec<&str> = ["PVT point", "view"].into_iter().chain(b.readme.iter().map(|c| c.0)).collect();
        let _ = writeln!(out, "| {} |", heads.join(" | "));
        let _ = writeln!(out, "|{}", "---|".repeat(heads.len()));
        for f in runs {
            let p = f.run.pvt.as_ref().map(|p| p.name()).unwrap_or_default();
            let v = f.run.view.clone().unwrap_or_default();
            let cells: Vec<String> = b.readme.iter().map(|c| (c.1)(f)).collect();
            let _ = writeln!(out, "| {p} | {v} | {} |", cells.join(" | "));
        }
        let _ = writeln!(out, "<!-- end -->");
    }
    Ok(out)
}

/// Each table of `made` against README's copy: one line a table that differs or that README lacks (empty: all
/// are README's).
pub fn differences(made: &str, readme: &str) -> Vec<String> {
    let mut out = Vec::new();
    for block in made.split_inclusive("<!-- end -->\n").filter(|b| b.contains("<!-- speccheck --readme ")) {
        let head = block.lines().next().unwrap_or("");
        match readme.find(head) {
            None => out.push(format!("README has no `{head}` table")),
            Some(i) => {
                let rest = &readme[i..];
                let end = rest.find("<!-- end -->\n").map_or(rest.len(), |e| e + "<!-- end -->\n".len());
                if &rest[..end] != block {
                    out.push(format!("README's `{head}` table is not what the runs give"));
                }
            }
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_table_that_differs_or_is_missing_is_named() {
        let made =
            "<!-- speccheck --readme a -->\n| x |\n<!-- end -->\n<!-- speccheck --readme b -->\n| y |\n<!-- end -->\n";
        let same = format!("intro\n{made}outro\n");
        assert!(differences(made, &same).is_empty());
        let changed = same.replace("| y |", "| z |");
        assert_eq!(
            differences(made, &changed),
            ["README's `<!-- speccheck --readme b -->` table is not what the runs give"]
        );
        let gone = same.replace("<!-- speccheck --readme a -->\n| x |\n<!-- end -->\n", "");
        assert_eq!(differences(made, &gone), ["README has no `<!-- speccheck --readme a -->` table"]);
    }

    #[test]
    fn cells_print_their_least_and_greatest_in_either_order() {
        assert_eq!(span(Some(1.0), Some(2.0), 1), "1.0 .. 2.0");
        assert_eq!(span(None, Some(2.0), 1), "-");
        let s = |v: f64| Sample { value: Value::Num(v), at: String::new() };
        assert_eq!(worst(Ok(vec![s(3.0), s(9.0)]), 0), "9");
        assert_eq!(worst(Ok(vec![s(9.0), s(3.0)]), 0), "9");
        assert_eq!(worst(Ok(vec![]), 0), "-");
    }
}
