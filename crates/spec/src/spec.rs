//! The specification table: types, loading and validation of spec/spec.toml.

use crate::Error;
use crate::figures::{self, FigureDef, Kind, Source};
use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::path::{Path, PathBuf};

/// Views a bench file can carry: schematic (pre) and extracted layout (post).
pub const VIEWS: [&str; 2] = ["pre", "post"];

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

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Conditions {
    pub vdd: f64,
    pub corners: Vec<String>,
    pub models: String,
    pub model_loads_per_corner: u32,
    /// Temperature (C) per device corner.
    pub temperature: BTreeMap<String, f64>,
    /// Extraction RC corner paired with each device corner.
    pub rc: BTreeMap<String, String>,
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
    pub figure: &'static FigureDef,
    pub corners: Vec<String>,
    pub views: Vec<String>,
}

impl Row {
    /// Our limit as printed, with the unit.
    pub fn limit_text(&self) -> String {
        match self.limit {
            Limit::Match | Limit::None | Limit::CountMax(_) => self.limit.to_string(),
            _ => format!("{} {}", self.limit, self.unit),
        }
    }
    /// (corner, view) pairs the row needs measured; empty for sign-off figures.
    pub fn combos(&self) -> Vec<(String, String)> {
        let mut v = Vec::new();
        for c in &self.corners {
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
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSpec {
    conditions: Conditions,
    row: Vec<RawRow>,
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
    figure: String,
    corners: Vec<String>,
    views: Vec<String>,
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
        Ok(Spec { path: path.to_path_buf(), conditions, rows })
    }

    pub fn row(&self, id: &str) -> Option<&Row> {
        self.rows.iter().find(|r| r.id == id)
    }
}

fn check_conditions(c: &Conditions, file: &impl fmt::Display) -> Result<(), Error> {
    if !(c.vdd.is_finite() && c.vdd > 0.0) {
        return Err(Error::new(
            file,
            format!("[conditions] vdd = {} is not a supply", c.vdd),
            "set vdd in volts, e.g. 1.2",
        ));
    }
    if c.corners.is_empty() {
        return Err(Error::new(
            file,
            "[conditions] corners is empty",
            "list the corners, e.g. [\"tt\", \"ss\", \"ff\"]",
        ));
    }
    let set: BTreeSet<&String> = c.corners.iter().collect();
    if set.len() != c.corners.len() {
        return Err(Error::new(file, "[conditions] corners lists a corner twice", "list each corner once"));
    }
    if c.model_loads_per_corner != 1 {
        return Err(Error::new(
            file,
            format!("[conditions] model_loads_per_corner = {}", c.model_loads_per_corner),
            "the kit loads the models once per corner: set it to 1",
        ));
    }
    for (table, keys) in
        [("temperature", c.temperature.keys().collect::<BTreeSet<_>>()), ("rc", c.rc.keys().collect::<BTreeSet<_>>())]
    {
        if keys != set {
            return Err(Error::new(
                file,
                format!("[conditions.{table}] has corners {keys:?}, [conditions] corners has {set:?}"),
                format!("give [conditions.{table}] exactly one entry per corner"),
            ));
        }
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
    for c in &r.corners {
        if !cond.corners.contains(c) {
            return Err(Error::new(
                &at,
                format!("corner '{c}' is not in [conditions] corners {:?}", cond.corners),
                "use a listed corner or add it to [conditions]",
            ));
        }
    }
    for v in &r.views {
        if !VIEWS.contains(&v.as_str()) {
            return Err(Error::new(&at, format!("view '{v}' is not pre or post"), "use views = [\"pre\", \"post\"]"));
        }
    }
    match fig.source {
        Source::Bench if r.corners.is_empty() || r.views.is_empty() => {
            return Err(Error::new(
                &at,
                format!("figure '{}' comes from benches but the row names no corner or no view", fig.name),
                "list corners and views the row applies to",
            ));
        }
        Source::Signoff if !(r.corners.is_empty() && r.views.is_empty()) => {
            return Err(Error::new(
                &at,
                format!("figure '{}' comes from signoff.txt, which has no corner or view", fig.name),
                "write corners = [] and views = []",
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
        figure: fig,
        corners: r.corners,
        views: r.views,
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
vdd = 1.2
corners = ["tt", "ss"]
models = "combined/sky130.lib.spice"
model_loads_per_corner = 1
[conditions.temperature]
tt = 27
ss = 85
[conditions.rc]
tt = "nominal"
ss = "nominal"
"#;

    fn parse(rows: &str) -> Result<Spec, Error> {
        Spec::parse(&format!("{COND}\n{rows}"), Path::new("t.toml"))
    }

    const ROW: &str = "[[row]]\nid = \"a\"\ntitle = \"t\"\nclass = \"block\"\nunit = \"uA\"\nreason = \"r\"\n\
                       figure = \"dc_iup\"\ncorners = [\"tt\"]\nviews = [\"pre\"]\n";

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
    fn unknown_corner_view_and_field() {
        assert!(
            parse(&format!("{}min = 1", ROW.replace("[\"tt\"]", "[\"ff\"]"))).unwrap_err().0.contains("corner 'ff'")
        );
        assert!(
            parse(&format!("{}min = 1", ROW.replace("[\"pre\"]", "[\"lay\"]"))).unwrap_err().0.contains("view 'lay'")
        );
        assert!(parse(&format!("{ROW}mn = 1")).unwrap_err().0.contains("mn"));
    }

    #[test]
    fn duplicate_id() {
        let e = parse(&format!("{ROW}min = 1\n{ROW}min = 1")).unwrap_err();
        assert!(e.0.contains("twice"), "{e}");
    }

    #[test]
    fn conditions_need_every_corner() {
        let s = COND.replace("ss = 85\n", "");
        let e = Spec::parse(&format!("{s}\n{ROW}min = 1"), Path::new("t.toml")).unwrap_err();
        assert!(e.0.contains("temperature"), "{e}");
    }
}
