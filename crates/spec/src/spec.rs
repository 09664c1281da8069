//! The specification table: types, loading and validation of spec/spec.toml.

use crate::Error;
use crate::benches;
use crate::figures::{self, FigureDef, Kind, Source};
pub use crate::run::VIEWS;
use crate::run::{Pvt, SIGNOFF};
use serde::Deserialize;
use std::collections::BTreeSet;
use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Class {
    Binding,
    Stretch,
    Block,
}

impl Class {
    /// Binding and block rows gate; stretch rows are printed only.
    pub fn gates(self) -> bool {
        self != Class::Stretch
    }
    pub fn name(self) -> &'static str {
        match self {
            Class::Binding => "binding",
            Class::Stretch => "stretch",
            Class::Block => "block",
        }
    }
}

/// One PVT point of the table, with the RC corner its extraction pairs with.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PvtDef {
    pub process: String,
    /// degrees C
    pub temp: f64,
    /// V
    pub vdd: f64,
    pub rc: String,
}

impl PvtDef {
    pub fn pvt(&self) -> Pvt {
        Pvt { process: self.process.clone(), temp: self.temp, vdd: self.vdd }
    }
    pub fn name(&self) -> String {
        self.pvt().name()
    }
}

/// Axes that combine into the long form's PVT points (every process at every temperature and supply).
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Axes {
    pub process: Vec<String>,
    pub temp: Vec<f64>,
    pub vdd: Vec<f64>,
}

impl Axes {
    /// Every combination, process first, then temperature, then supply.
    pub fn points(&self) -> Vec<Pvt> {
        let mut v = Vec::new();
        for p in &self.process {
            for &t in &self.temp {
                for &vdd in &self.vdd {
                    v.push(Pvt { process: p.clone(), temp: t, vdd });
                }
            }
        }
        v
    }
}

/// The conditions every run is made at: the one source the Makefile's bench rules are generated from
/// (`speccheck --make-vars`, crate::makevars).
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Conditions {
    pub models: String,
    pub model_loads_per_corner: u32,
    /// The named PVT points rows may name (the short form, which CI runs).
    pub pvt: Vec<PvtDef>,
    /// The long form's axes (make targets of their own; no row names them): the VCO's (make vco-long).
    pub long: Axes,
    /// The array's long form (issue 15, make array-long): its own axes, with the supply's; none if absent.
    #[serde(default)]
    pub long_array: Option<Axes>,
}

impl Conditions {
    pub fn point(&self, name: &str) -> Option<&PvtDef> {
        self.pvt.iter().find(|p| p.name() == name)
    }
    pub fn names(&self) -> Vec<String> {
        self.pvt.iter().map(PvtDef::name).collect()
    }
    /// Every point of the long forms (the VCO's axes, then the array's points not among them), process first.
    pub fn long_points(&self) -> Vec<Pvt> {
        let mut v = self.long.points();
        for p in self.long_array_points() {
            if !v.contains(&p) {
                v.push(p);
            }
        }
        v
    }
    /// Every combination of the array's long axes (none without them).
    pub fn long_array_points(&self) -> Vec<Pvt> {
        self.long_array.as_ref().map(Axes::points).unwrap_or_default()
    }
}

/// A long form's axes: none empty, every supply one the 1.8 V devices take (bench/run_bench.sh refuses the rest).
fn check_axes(file: &impl fmt::Display, name: &str, a: &Axes) -> Result<(), Error> {
    if a.process.is_empty() || a.temp.is_empty() || a.vdd.is_empty() {
        return Err(Error::new(
            file,
            format!("[conditions] {name} has an empty axis"),
            "give each axis at least one value",
        ));
    }
    if let Some(v) = a.vdd.iter().find(|v| !(0.8..=1.95).contains(*v)) {
        return Err(Error::new(
            file,
            format!("[conditions] {name} supply {v} V is out of range"),
            "the 1.8 V devices take 0.8 to 1.95 V",
        ));
    }
    Ok(())
}

/// A row's limit, all inclusive.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Limit {
    Min(f64),
    Max(f64),
    Window(f64, f64),
    /// The measured range must reach below the first and above the second value.
    Covers(f64, f64),
    CountMax(u64),
    Match,
    /// Stretch row with no figure in the brief.
    None,
}

impl fmt::Display for Limit {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match *self {
            Limit::Min(a) => write!(f, ">= {a}"),
            Limit::Max(b) => write!(f, "<= {b}"),
            Limit::Window(a, b) => write!(f, "{a} .. {b}"),
            Limit::Covers(a, b) => write!(f, "covers {a} .. {b}"),
            Limit::CountMax(n) => write!(f, "count <= {n}"),
            Limit::Match => write!(f, "match"),
            Limit::None => write!(f, "none"),
        }
    }
}

#[derive(Debug, Clone)]
pub struct Row {
    pub id: String,
    pub title: String,
    pub class: Class,
    pub unit: String,
    pub limit: Limit,
    pub brief: Option<String>,
    /// Binding rows: the brief's limit in numbers, and whether the first milestone confirmed or revised it.
    pub brief_limit: Option<Vec<f64>>,
    pub milestone: Option<String>,
    pub reason: String,
    /// The bench that measures it and the block it is measured on.
    pub bench: String,
    pub block: String,
    pub figure: &'static FigureDef,
    /// Names of PVT points of [conditions] (`tt_27C_1.2V`); empty for a sign-off figure.
    pub pvt: Vec<String>,
    pub views: Vec<String>,
    /// Views at which the row is measured and printed but a miss is an open item, not yet met: it stands in the
    /// unmet list (no release while it does) instead of failing the check. The reason says what is open and why.
    pub open_views: Vec<String>,
    /// PVT points at which a miss is an open item in the same way (a point the row gained before the design was
    /// drawn to it); the reason says what is open there and why.
    pub open_pvt: Vec<String>,
    /// A row the design misses today, at its first limit, for the reason given (what is out of reach and where
    /// the work to meet it stands): measured and printed every run, a miss stands in the unmet list with its
    /// worst figure instead of failing the check, and no release is cut while it does.
    pub open: Option<String>,
}

impl Row {
    /// Our limit as printed, with the unit.
    pub fn limit_text(&self) -> String {
        match self.limit {
            Limit::Match | Limit::None | Limit::CountMax(_) => self.limit.to_string(),
            _ => format!("{} {}", self.limit, self.unit),
        }
    }
    /// (PVT point, view) pairs the row needs measured; empty for sign-off figures.
    pub fn combos(&self) -> Vec<(String, String)> {
        let mut v = Vec::new();
        for c in &self.pvt {
            for w in &self.views {
                v.push((c.clone(), w.clone()));
            }
        }
        v
    }
}

#[derive(Debug, Clone)]
pub struct Spec {
    pub path: PathBuf,
    pub conditions: Conditions,
    pub rows: Vec<Row>,
    /// What the brief asks for beyond the rows and is not built yet (the unmet list's ledger).
    pub ledger: Vec<Item>,
}

/// The kinds of what the brief asks for, as the ledger names them.
pub const ITEM_KINDS: [&str; 8] = ["bench", "cell", "view", "fault", "proof", "trim", "release", "long-form miss"];

/// One thing the brief asks for that is not built yet. It stands in the unmet list, "not built yet", until a
/// measurement shows it built: a file of `bench` that writes `key`; or, for a long-form miss, a run of `row`'s
/// bench at `pvt` and `view` over which the row passes.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Item {
    pub id: String,
    pub kind: String,
    /// What it is, in the brief's words where it has them.
    pub what: String,
    pub bench: Option<String>,
    pub key: Option<String>,
    pub row: Option<String>,
    pub pvt: Option<String>,
    pub view: Option<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSpec {
    conditions: Conditions,
    row: Vec<RawRow>,
    #[serde(default)]
    ledger: Vec<Item>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRow {
    id: String,
    title: String,
    class: Class,
    unit: String,
    min: Option<f64>,
    max: Option<f64>,
    covers: Option<[f64; 2]>,
    count_max: Option<u64>,
    #[serde(rename = "match")]
    match_: Option<bool>,
    brief: Option<String>,
    /// Binding rows: the brief's limit as numbers (one, or the two ends of a span) ...
    brief_limit: Option<Vec<f64>>,
    /// ... and what the first milestone (the hand analysis) did with it: "confirmed" or "revised".
    milestone: Option<String>,
    reason: String,
    bench: String,
    block: String,
    figure: String,
    pvt: Vec<String>,
    views: Vec<String>,
    #[serde(default)]
    open_views: Vec<String>,
    #[serde(default)]
    open_pvt: Vec<String>,
    open: Option<String>,
}

impl Spec {
    pub fn load(path: &Path) -> Result<Spec, Error> {
        let text = std::fs::read_to_string(path).map_err(|e| {
            Error::new(
                path.display(),
                format!("cannot read the specification table ({e})"),
                "pass --spec with the table's path (spec/spec.toml in the repository)",
            )
        })?;
        Spec::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Spec, Error> {
        let file = path.display();
        let raw: RawSpec = toml::from_str(text).map_err(|e| {
            Error::new(&file, format!("not a valid specification table: {e}"), "correct that line of the TOML")
        })?;
        let conditions = raw.conditions;
        check_conditions(&conditions, &file)?;
        let mut rows = Vec::new();
        let mut ids = BTreeSet::new();
        for r in raw.row {
            if !ids.insert(r.id.clone()) {
                return Err(Error::new(&file, format!("row id '{}' appears twice", r.id), "give every row its own id"));
            }
            rows.push(build_row(r, &conditions, &file)?);
        }
        for it in &raw.ledger {
            check_item(it, &rows, &conditions, &file)?;
            if !ids.insert(it.id.clone()) {
                return Err(Error::new(
                    &file,
                    format!("id '{}' appears twice", it.id),
                    "give every row and ledger item its own id",
                ));
            }
        }
        Ok(Spec { path: path.to_path_buf(), conditions, rows, ledger: raw.ledger })
    }

    pub fn row(&self, id: &str) -> Option<&Row> {
        self.rows.iter().find(|r| r.id == id)
    }
}

fn check_item(it: &Item, rows: &[Row], c: &Conditions, file: &impl fmt::Display) -> Result<(), Error> {
    let at = format!("{file}: ledger item {}", it.id);
    if !ITEM_KINDS.contains(&it.kind.as_str()) {
        return Err(Error::new(&at, format!("kind '{}'", it.kind), format!("use one of: {}", ITEM_KINDS.join(", "))));
    }
    if it.what.trim().is_empty() {
        return Err(Error::new(&at, "says nothing of what it is", "write what = \"...\" in the brief's words"));
    }
    let long = c.long_points().iter().map(|p| p.name()).collect::<Vec<_>>();
    match (&it.bench, &it.key, &it.row, &it.pvt, &it.view) {
        (Some(b), Some(k), None, None, None) if !b.trim().is_empty() && !k.trim().is_empty() => Ok(()),
        (None, None, Some(r), Some(p), Some(v)) if it.kind == "long-form miss" => {
            let row = rows
                .iter()
                .find(|x| x.id == *r)
                .ok_or_else(|| Error::new(&at, format!("row '{r}' is not in the table"), "name a row of the table"))?;
            if row.figure.source != Source::Bench {
                return Err(Error::new(&at, format!("row {r} is not measured by a bench"), "name a bench row"));
            }
            if !long.contains(p) && c.point(p).is_none() {
                return Err(Error::new(&at, format!("PVT point '{p}' is not one the table names"), "name a point"));
            }
            if !VIEWS.contains(&v.as_str()) {
                return Err(Error::new(&at, format!("view '{v}' is not pre or post"), "use pre or post"));
            }
            Ok(())
        }
        _ => Err(Error::new(
            &at,
            "does not say what shows it built",
            "give bench and key (the bench that will measure it and a key it writes), or for a long-form miss \
             row, pvt and view",
        )),
    }
}

fn check_conditions(c: &Conditions, file: &impl fmt::Display) -> Result<(), Error> {
    if c.pvt.is_empty() {
        return Err(Error::new(
            file,
            "[conditions] names no PVT point",
            "list them: pvt = [{ process = \"tt\", temp = 27, vdd = 1.2, rc = \"nominal\" }, ...]",
        ));
    }
    let mut seen = BTreeSet::new();
    for p in &c.pvt {
        let name = p.name();
        let ok = !p.process.is_empty() && p.process.chars().all(|ch| ch.is_ascii_lowercase());
        // the 1.8 V devices take 0.8 to 1.95 V (bench/run_bench.sh refuses the same)
        if !(ok && p.temp.is_finite() && (0.8..=1.95).contains(&p.vdd)) {
            return Err(Error::new(
                file,
                format!("[conditions] PVT point {name} is not a process section, a temperature and a supply"),
                "give process = \"tt\" (a section of the model library), temp in C, vdd in V (0.8 to 1.95)",
            ));
        }
        if !seen.insert(name.clone()) {
            return Err(Error::new(file, format!("[conditions] lists {name} twice"), "list each PVT point once"));
        }
        if p.rc.trim().is_empty() {
            return Err(Error::new(file, format!("[conditions] {name} has no rc corner"), "give rc = \"nominal\""));
        }
    }
    check_axes(file, "long", &c.long)?;
    if let Some(a) = &c.long_array {
        check_axes(file, "long_array", a)?;
    }
    if c.model_loads_per_corner != 1 {
        return Err(Error::new(
            file,
            format!("[conditions] model_loads_per_corner = {}", c.model_loads_per_corner),
            "the kit loads the models once per corner: set it to 1",
        ));
    }
    Ok(())
}

fn build_row(r: RawRow, cond: &Conditions, file: &impl fmt::Display) -> Result<Row, Error> {
    let at = format!("{file}: row {}", r.id);
    let fig = figures::find(&r.figure).ok_or_else(|| {
        Error::new(
            &at,
            format!("unknown figure '{}'", r.figure),
            format!("use one of: {}", figures::names().join(", ")),
        )
    })?;
    let limit = match (r.min, r.max, r.covers, r.count_max, r.match_) {
        (Some(a), None, None, None, None) => Limit::Min(a),
        (None, Some(b), None, None, None) => Limit::Max(b),
        (Some(a), Some(b), None, None, None) if a <= b => Limit::Window(a, b),
        (Some(a), Some(b), None, None, None) => {
            return Err(Error::new(&at, format!("min = {a} is above max = {b}"), "swap min and max"));
        }
        (None, None, Some([a, b]), None, None) if a <= b => Limit::Covers(a, b),
        (None, None, Some([a, b]), None, None) => {
            return Err(Error::new(&at, format!("covers = [{a}, {b}] runs backwards"), "write covers = [low, high]"));
        }
        (None, None, None, Some(n), None) => Limit::CountMax(n),
        (None, None, None, None, Some(true)) => Limit::Match,
        (None, None, None, None, Some(false)) => {
            return Err(Error::new(&at, "match = false gates nothing", "write match = true, or drop the key"));
        }
        (None, None, None, None, None) if r.class == Class::Stretch => Limit::None,
        (None, None, None, None, None) => {
            return Err(Error::new(
                &at,
                format!("a {} row with neither min nor max", r.class.name()),
                "give min and/or max (or covers, count_max, match = true)",
            ));
        }
        _ => {
            return Err(Error::new(
                &at,
                "mixes limit kinds",
                "give min and/or max, or covers, or count_max, or match = true: one kind per row",
            ));
        }
    };
    let fits = matches!(
        (fig.kind, limit),
        (Kind::Value, Limit::Min(_) | Limit::Max(_) | Limit::Window(..) | Limit::None)
            | (Kind::Range, Limit::Covers(..) | Limit::None)
            | (Kind::Count, Limit::CountMax(_))
            | (Kind::Match, Limit::Match)
    );
    if !fits {
        return Err(Error::new(
            &at,
            format!("figure '{}' is a {} figure, the row gives '{}'", fig.name, fig.kind.name(), limit),
            format!("give it {}", fig.kind.limit_hint()),
        ));
    }
    if r.class != Class::Block && r.brief.as_deref().is_none_or(|b| b.trim().is_empty()) {
        return Err(Error::new(&at, "no brief", "copy the brief's own figure into brief = \"...\""));
    }
    if r.class == Class::Binding {
        check_milestone(&r, limit, &at)?;
    } else if r.brief_limit.is_some() || r.milestone.is_some() {
        return Err(Error::new(
            &at,
            "brief_limit or milestone on a row that is not binding",
            "drop them: only binding rows carry the brief's limit",
        ));
    }
    if r.reason.trim().is_empty() {
        return Err(Error::new(&at, "empty reason", "say why this limit in reason = \"...\""));
    }
    for c in &r.pvt {
        if cond.point(c).is_none() {
            return Err(Error::new(
                &at,
                format!("PVT point '{c}' is not in [conditions] ({})", cond.names().join(", ")),
                "use a listed point or add it to [conditions] pvt",
            ));
        }
    }
    for v in &r.views {
        if !VIEWS.contains(&v.as_str()) {
            return Err(Error::new(&at, format!("view '{v}' is not pre or post"), "use views = [\"pre\", \"post\"]"));
        }
    }
    if let Some(v) = r.open_views.iter().find(|v| !r.views.contains(v)) {
        return Err(Error::new(
            &at,
            format!("open view '{v}' is not one of the row's views"),
            "name a view of `views`",
        ));
    }
    if !r.open_views.is_empty() && r.open_views.len() >= r.views.len() {
        return Err(Error::new(
            &at,
            "every view of the row is open: nothing would gate it",
            "keep at least one view out of open_views",
        ));
    }
    if let Some(p) = r.open_pvt.iter().find(|p| !r.pvt.contains(p)) {
        return Err(Error::new(
            &at,
            format!("open point '{p}' is not one of the row's PVT points"),
            "name a point of `pvt`",
        ));
    }
    if !r.open_pvt.is_empty() && r.open_pvt.len() >= r.pvt.len() {
        return Err(Error::new(
            &at,
            "every PVT point of the row is open: nothing would gate it",
            "keep at least one point out of open_pvt",
        ));
    }
    if let Some(p) = r.open_pvt.iter().find(|p| !r.reason.contains(p.as_str())) {
        return Err(Error::new(
            &at,
            format!("open point '{p}' is not named in the row's reason"),
            "say in `reason` what is open at that point and why",
        ));
    }
    if r.open.as_deref().is_some_and(|o| o.trim().is_empty()) {
        return Err(Error::new(&at, "open = \"\" says nothing", "say what is out of reach and why, or drop the key"));
    }
    if r.open.is_some() && r.class == Class::Stretch {
        return Err(Error::new(&at, "open on a stretch row", "drop it: a stretch row gates nothing"));
    }
    if fig.bench != r.bench {
        return Err(Error::new(
            &at,
            format!("figure '{}' is measured by bench {}, the row names bench {}", fig.name, fig.bench, r.bench),
            format!("write bench = \"{}\"", fig.bench),
        ));
    }
    let bench = benches::find(&r.bench).expect("every figure's bench is registered");
    let block_ok =
        if r.bench == SIGNOFF { benches::blocks().contains(&r.block.as_str()) } else { bench.block == r.block };
    if !block_ok {
        let want = if r.bench == SIGNOFF { benches::blocks().join(", ") } else { bench.block.to_string() };
        return Err(Error::new(
            &at,
            format!("bench {} does not measure block '{}'", r.bench, r.block),
            format!("write block = one of: {want}"),
        ));
    }
    match fig.source {
        Source::Bench if r.pvt.is_empty() || r.views.is_empty() => {
            return Err(Error::new(
                &at,
                format!("figure '{}' comes from benches but the row names no PVT point or no view", fig.name),
                "list the PVT points and views the row applies to",
            ));
        }
        Source::Signoff if !(r.pvt.is_empty() && r.views.is_empty()) => {
            return Err(Error::new(
                &at,
                format!("figure '{}' comes from the block's sign-off, which has no PVT point or view", fig.name),
                "write pvt = [] and views = []",
            ));
        }
        _ => {}
    }
    Ok(Row {
        id: r.id,
        title: r.title,
        class: r.class,
        unit: r.unit,
        limit,
        brief: r.brief,
        brief_limit: r.brief_limit,
        milestone: r.milestone,
        reason: r.reason,
        bench: r.bench,
        block: r.block,
        figure: fig,
        pvt: r.pvt,
        views: r.views,
        open_views: r.open_views,
        open_pvt: r.open_pvt,
        open: r.open,
    })
}

/// The numbers of a limit, in the order brief_limit writes them.
pub fn limit_numbers(limit: Limit) -> Vec<f64> {
    match limit {
        Limit::Min(a) | Limit::Max(a) => vec![a],
        Limit::Window(a, b) | Limit::Covers(a, b) => vec![a, b],
        Limit::CountMax(n) => vec![n as f64],
        Limit::Match | Limit::None => vec![],
    }
}

/// A binding limit is the brief's ("confirmed") or moved from it once, by a factor of 2 at most, in one
/// direction ("revised"); the brief allows 10 degrees for a phase margin.
fn check_milestone(r: &RawRow, limit: Limit, at: &str) -> Result<(), Error> {
    let Some(brief) = &r.brief_limit else {
        return Err(Error::new(
            at,
            "binding row without brief_limit",
            "write the brief's limit as numbers: brief_limit = [45.0]",
        ));
    };
    let ours = limit_numbers(limit);
    if brief.len() != ours.len() {
        return Err(Error::new(
            at,
            format!("brief_limit {brief:?} and the row's limit {ours:?} differ in kind"),
            "give the brief's limit in the row's own kind",
        ));
    }
    match r.milestone.as_deref() {
        Some("confirmed") if brief == &ours => Ok(()),
        Some("confirmed") => Err(Error::new(
            at,
            format!("milestone = \"confirmed\" but the limit {ours:?} is not the brief's {brief:?}"),
            "write milestone = \"revised\" with the reason, or restore the brief's limit",
        )),
        Some("revised") => {
            for (b, o) in brief.iter().zip(&ours) {
                let ok =
                    if r.unit == "deg" { (o - b).abs() <= 10.0 } else { *b != 0.0 && o / b <= 2.0 && o / b >= 0.5 };
                if !ok {
                    return Err(Error::new(
                        at,
                        format!("revised limit {o} is more than a factor of 2 (10 deg) from the brief's {b}"),
                        "revise by a factor of 2 at most",
                    ));
                }
            }
            Ok(())
        }
        other => {
            Err(Error::new(at, format!("milestone = {other:?}"), "write milestone = \"confirmed\" or \"revised\""))
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const COND: &str = r#"
[conditions]
models = "combined/sky130.lib.spice"
model_loads_per_corner = 1
pvt = [
  { process = "tt", temp = 27, vdd = 1.2, rc = "nominal" },
  { process = "ss", temp = 85, vdd = 1.2, rc = "nominal" },
]
long = { process = ["tt", "ss"], temp = [-40, 125], vdd = [1.2] }
"#;

    fn parse(rows: &str) -> Result<Spec, Error> {
        Spec::parse(&format!("{COND}\n{rows}"), Path::new("t.toml"))
    }

    const ROW: &str = "[[row]]\nid = \"a\"\ntitle = \"t\"\nclass = \"block\"\nunit = \"uA\"\nreason = \"r\"\n\
                       bench = \"cp_gain\"\nblock = \"ccp_array\"\nfigure = \"dc_iup\"\n\
                       pvt = [\"tt_27C_1.2V\"]\nviews = [\"pre\"]\n";

    #[test]
    fn limits_of_each_kind() {
        assert_eq!(parse(&format!("{ROW}min = 3")).unwrap().rows[0].limit, Limit::Min(3.0));
        assert_eq!(parse(&format!("{ROW}max = 25")).unwrap().rows[0].limit, Limit::Max(25.0));
        assert_eq!(parse(&format!("{ROW}min = 3\nmax = 25")).unwrap().rows[0].limit, Limit::Window(3.0, 25.0));
    }

    #[test]
    fn row_without_limit_is_an_error() {
        let e = parse(ROW).unwrap_err();
        assert!(e.0.contains("row a") && e.0.contains("neither min nor max") && e.0.contains("fix:"), "{e}");
    }

    #[test]
    fn stretch_row_may_have_no_limit() {
        let r = ROW.replace("\"block\"", "\"stretch\"") + "brief = \"none\"";
        assert_eq!(parse(&r).unwrap().rows[0].limit, Limit::None);
    }

    #[test]
    fn wrong_limit_kind_for_figure() {
        let e = parse(&format!("{ROW}count_max = 0")).unwrap_err();
        assert!(e.0.contains("dc_iup") && e.0.contains("value figure"), "{e}");
    }

    #[test]
    fn window_backwards_and_mixed_kinds() {
        assert!(parse(&format!("{ROW}min = 5\nmax = 1")).unwrap_err().0.contains("above max"));
        assert!(parse(&format!("{ROW}min = 5\ncount_max = 1")).unwrap_err().0.contains("mixes"));
    }

    #[test]
    fn unknown_point_view_bench_block_and_field() {
        let with = |from: &str, to: &str| parse(&format!("{}min = 1", ROW.replace(from, to)));
        assert!(with("tt_27C_1.2V", "ff_-40C_1.2V").unwrap_err().0.contains("PVT point 'ff_-40C_1.2V'"));
        assert!(with("[\"pre\"]", "[\"lay\"]").unwrap_err().0.contains("view 'lay'"));
        assert!(with("\"cp_gain\"", "\"vco_code\"").unwrap_err().0.contains("measured by bench cp_gain"));
        assert!(with("\"ccp_array\"", "\"vco\"").unwrap_err().0.contains("does not measure block 'vco'"));
        assert!(parse(&format!("{ROW}mn = 1")).unwrap_err().0.contains("mn"));
    }

    #[test]
    fn duplicate_id() {
        let e = parse(&format!("{ROW}min = 1\n{ROW}min = 1")).unwrap_err();
        assert!(e.0.contains("twice"), "{e}");
    }

    #[test]
    fn conditions_name_their_points_by_value() {
        let s = parse(&format!("{ROW}min = 1")).unwrap();
        assert_eq!(s.conditions.names(), ["tt_27C_1.2V", "ss_85C_1.2V"]);
        let long: Vec<String> = s.conditions.long_points().iter().map(|p| p.name()).collect();
        assert_eq!(long, ["tt_-40C_1.2V", "tt_125C_1.2V", "ss_-40C_1.2V", "ss_125C_1.2V"]);
        let twice = COND.replace("process = \"ss\", temp = 85", "process = \"tt\", temp = 27");
        let e = Spec::parse(&format!("{twice}\n{ROW}min = 1"), Path::new("t.toml")).unwrap_err();
        assert!(e.0.contains("lists tt_27C_1.2V twice"), "{e}");
    }

    /// A PVT point is a process section, a finite temperature and a supply the 1.8 V devices take, each refused
    /// alone while the other two are good (issue 24: a point with a good process and a bad supply or temperature
    /// was accepted with the check read as `||`); the supply's range is inclusive, each end just inside and just past.
    #[test]
    fn a_pvt_point_is_refused_for_each_of_its_terms_alone() {
        let good = "process = \"ss\", temp = 85, vdd = 1.2";
        let with =
            |point: &str| Spec::parse(&format!("{}\n{ROW}min = 1", COND.replace(good, point)), Path::new("t.toml"));
        assert!(with(good).is_ok());
        for ok in ["vdd = 0.8", "vdd = 1.95"] {
            assert!(with(&good.replace("vdd = 1.2", ok)).is_ok(), "{ok}");
        }
        for bad in [
            good.replace("vdd = 1.2", "vdd = 2.5"),
            good.replace("vdd = 1.2", "vdd = 1.96"),
            good.replace("vdd = 1.2", "vdd = 0.79"),
            good.replace("temp = 85", "temp = nan"),
            good.replace("temp = 85", "temp = inf"),
            good.replace("\"ss\"", "\"SS\""),
            good.replace("\"ss\"", "\"\""),
        ] {
            let e = with(&bad).unwrap_err();
            assert!(
                e.0.contains("is not a process section, a temperature and a supply") && e.0.contains("fix:"),
                "{bad}: {e}"
            );
        }
    }
}
