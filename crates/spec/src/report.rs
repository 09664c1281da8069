//! The printed table, the unmet list, and the same as Markdown for the datasheet.

use crate::check::{Evaluation, Status};
use crate::spec::{Limit, Spec};

pub const UNMET_HEADING: &str = "UNMET LIST (rows not yet met or not measured: binding, block and stretch rows, rows open at a view or open by a known miss; then the brief's ledger: every bench, cell, view, fault, proof, trim, release item and long-form miss not built or cleared yet):";

const HEAD: [&str; 7] = ["id", "class", "our limit", "brief", "measured worst", "where", "status"];

fn cells(spec: &Spec, ev: &Evaluation) -> Vec<[String; 7]> {
    spec.rows
        .iter()
        .zip(&ev.results)
        .map(|(row, r)| {
            // counts and matches carry no unit
            let bare = r.measured == "not measured" || matches!(row.limit, Limit::Match | Limit::CountMax(_));
            let measured = if bare { r.measured.clone() } else { format!("{} {}", r.measured, row.unit) };
            [
                row.id.clone(),
                row.class.name().to_string(),
                row.limit_text(),
                row.brief.clone().unwrap_or_else(|| "-".into()),
                measured,
                r.at.clone(),
                r.status.name().to_string(),
            ]
        })
        .collect()
}

/// One line naming what the numbers were measured at (every report names the model set).
pub fn conditions_line(spec: &Spec) -> String {
    let c = &spec.conditions;
    let points: Vec<String> = c.pvt.iter().map(|p| format!("{} RC {}", p.name(), p.rc)).collect();
    format!("model set {}, PVT points: {}", c.models, points.join(", "))
}

/// One line naming the design point every measurement file was made at (the checker refused a mixed set).
pub fn design_line(ev: &Evaluation) -> String {
    ev.design.as_ref().map_or_else(|| "design point: none (no measurement file)".to_string(), |d| d.line())
}

fn unmet_lines(spec: &Spec, ev: &Evaluation) -> Vec<String> {
    let rows = ev.unmet().into_iter().map(|r| {
        let class = spec.row(&r.id).map(|x| x.class.name()).unwrap_or("?");
        format!("{} [{class}] {}", r.id, r.note)
    });
    let items = ev.unbuilt().into_iter().map(|i| format!("{} [{}] {}", i.id, i.kind, i.note));
    rows.chain(items).collect()
}

fn summary(ev: &Evaluation) -> String {
    let n = |s: Status| ev.results.iter().filter(|r| r.status == s).count();
    format!(
        "{} pass, {} fail, {} unmet, {} stretch (printed only); ledger: {} of {} items not built yet",
        n(Status::Pass),
        n(Status::Fail),
        n(Status::Unmet),
        n(Status::Info),
        ev.unbuilt().len(),
        ev.ledger.len()
    )
}

pub fn text(spec: &Spec, ev: &Evaluation) -> String {
    let rows = cells(spec, ev);
    let mut w = HEAD.map(str::len);
    for r in &rows {
        for (i, c) in r.iter().enumerate() {
            w[i] = w[i].max(c.chars().count());
        }
    }
    let line = |c: &[String]| {
        let mut s =
            c.iter().enumerate().map(|(i, x)| format!("{x:<width$}", width = w[i])).collect::<Vec<_>>().join("  ");
        s.truncate(s.trim_end().len());
        s + "\n"
    };
    let mut out = format!("speccheck: {}\n{}\n{}\n\n", spec.path.display(), conditions_line(spec), design_line(ev));
    out += &line(&HEAD.map(String::from));
    out += &line(&w.map(|n| "-".repeat(n)));
    for r in &rows {
        out += &line(r);
    }
    out += &format!("\n{}\n\n{UNMET_HEADING}\n", summary(ev));
    let unmet = unmet_lines(spec, ev);
    if unmet.is_empty() {
        out += "  (none)\n";
    }
    for u in unmet {
        out += &format!("  {u}\n");
    }
    out
}

fn md(s: &str) -> String {
    s.replace('|', "\\|")
}

pub fn markdown(spec: &Spec, ev: &Evaluation) -> String {
    let mut out = format!("# Specification check\n\n{}\n\n{}\n\n", conditions_line(spec), design_line(ev));
    out += &format!("| {} |\n|{}\n", HEAD.join(" | "), "---|".repeat(HEAD.len()));
    for r in cells(spec, ev) {
        out += &format!("| {} |\n", r.iter().map(|c| md(c)).collect::<Vec<_>>().join(" | "));
    }
    out += &format!("\n{}\n\n## {UNMET_HEADING}\n\n", summary(ev));
    let unmet = unmet_lines(spec, ev);
    if unmet.is_empty() {
        out += "(none)\n";
    }
    for u in unmet {
        out += &format!("- {}\n", md(&u));
    }
    out
}
