//! Measurement files: `key value` lines, `<bench>_<corner>_<view>.txt` or `signoff.txt` (docs/INTERFACES.md).

use crate::Error;
use crate::spec::VIEWS;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Keys whose value is text; every other value must be a finite number.
pub const TEXT_KEYS: [&str; 2] = ["models", "design_fault"];

/// The design point every measurement file records (docs/INTERFACES.md): the Makefile's knobs N, TRIM, CAP, VDD
/// and the fault file (`none`). Figures of different design points are never judged together.
pub const DESIGN_KEYS: [&str; 5] = ["design_n", "design_trim_um", "design_cap_um", "design_vdd_V", "design_fault"];

#[derive(Debug, Clone, PartialEq)]
pub struct DesignPoint {
    pub n: usize,
    pub trim_um: f64,
    pub cap_um: f64,
    pub vdd: f64,
    pub fault: String,
}

impl DesignPoint {
    /// As printed in the report and the figures.
    pub fn line(&self) -> String {
        format!(
            "design point: N={}, trim {} um, cap {} um, VDD {} V, fault {}",
            self.n, self.trim_um, self.cap_um, self.vdd, self.fault
        )
    }
}

pub const SIGNOFF: &str = "signoff.txt";

#[derive(Debug, Clone)]
pub struct MeasureFile {
    pub path: PathBuf,
    /// `cp_gain` for `cp_gain_tt_pre.txt`; `signoff` for signoff.txt.
    pub bench: String,
    /// None for signoff.txt.
    pub corner: Option<String>,
    pub view: Option<String>,
    pub values: BTreeMap<String, f64>,
    pub texts: BTreeMap<String, String>,
}

impl MeasureFile {
    pub fn is_signoff(&self) -> bool {
        self.corner.is_none()
    }

    pub fn get(&self, key: &str) -> Option<f64> {
        self.values.get(key).copied()
    }

    /// Where a sample of this file came from, e.g. `ss/post` or `signoff`.
    pub fn place(&self) -> String {
        match (&self.corner, &self.view) {
            (Some(c), Some(v)) => format!("{c}/{v}"),
            _ => "signoff".to_string(),
        }
    }

    /// The design point this file records; an error naming the first key it lacks.
    pub fn design_point(&self) -> Result<DesignPoint, Error> {
        let file = self.path.display();
        let fix = "rebuild it with the current kit: the Makefile and the benches record design_n, design_trim_um, \
                   design_cap_um, design_vdd_V and design_fault in every measurement file";
        let num = |k: &str| {
            self.get(k).ok_or_else(|| Error::new(&file, format!("has no {k} (the design point it was made at)"), fix))
        };
        let n = num("design_n")?;
        if n < 1.0 || n.fract() != 0.0 {
            return Err(Error::new(&file, format!("design_n = {n} is not a node count"), fix));
        }
        let fault = self.texts.get("design_fault").cloned();
        let fault =
            fault.ok_or_else(|| Error::new(&file, "has no design_fault (the design point it was made at)", fix))?;
        Ok(DesignPoint {
            n: n as usize,
            trim_um: num("design_trim_um")?,
            cap_um: num("design_cap_um")?,
            vdd: num("design_vdd_V")?,
            fault,
        })
    }

    /// Values of `prefix0 .. prefix{N-1}`; None when the file has none of them.
    /// A gap in k means the bench stopped part way: that is an error, not a missing figure.
    pub fn cells(&self, prefix: &str) -> Result<Option<Vec<f64>>, Error> {
        let mut by_k = BTreeMap::new();
        for (k, v) in &self.values {
            if let Some(idx) = k.strip_prefix(prefix).and_then(|s| s.parse::<usize>().ok()) {
                by_k.insert(idx, *v);
            }
        }
        if by_k.is_empty() {
            return Ok(None);
        }
        let n = by_k.keys().next_back().unwrap() + 1;
        if let Some(gap) = (0..n).find(|k| !by_k.contains_key(k)) {
            return Err(Error::new(
                self.path.display(),
                format!("has {prefix}0..{prefix}{} but no {prefix}{gap}", n - 1),
                "rerun the bench: it stopped before writing every cell",
            ));
        }
        Ok(Some(by_k.into_values().collect()))
    }

    /// Parse one file's text; `name` is its file name.
    pub fn parse(path: &Path, text: &str) -> Result<MeasureFile, Error> {
        let name = path.file_name().and_then(|n| n.to_str()).unwrap_or("");
        let (bench, corner, view) = split_name(name).ok_or_else(|| {
            Error::new(
                path.display(),
                format!("file name '{name}' is not <bench>_<corner>_<view>.txt (view pre or post) or {SIGNOFF}"),
                "rename it, or keep files that are not measurements out of the measure folder",
            )
        })?;
        let mut values = BTreeMap::new();
        let mut texts = BTreeMap::new();
        for (i, line) in text.lines().enumerate() {
            let at = format!("{} line {}", path.display(), i + 1);
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let parts: Vec<&str> = line.split_whitespace().collect();
            let [key, value] = parts[..] else {
                return Err(Error::new(
                    at,
                    format!("'{line}' is not a 'key value' line"),
                    "write one key and one value a line",
                ));
            };
            if values.contains_key(key) || texts.contains_key(key) {
                return Err(Error::new(at, format!("key {key} appears twice"), "let each run write each key once"));
            }
            if TEXT_KEYS.contains(&key) {
                texts.insert(key.to_string(), value.to_string());
                continue;
            }
            match value.parse::<f64>() {
                Ok(v) if v.is_finite() => {
                    values.insert(key.to_string(), v);
                }
                _ => {
                    return Err(Error::new(
                        at,
                        format!("{key} = '{value}' is not a number"),
                        "rerun the bench; a failed .meas prints text where the number belongs",
                    ));
                }
            }
        }
        Ok(MeasureFile { path: path.to_path_buf(), bench, corner, view, values, texts })
    }
}

/// `cp_gain_tt_pre.txt` -> (cp_gain, tt, pre); the bench name may hold underscores, corner and view may not.
fn split_name(name: &str) -> Option<(String, Option<String>, Option<String>)> {
    if name == SIGNOFF {
        return Some(("signoff".into(), None, None));
    }
    let stem = name.strip_suffix(".txt")?;
    let mut it = stem.rsplitn(3, '_');
    let view = it.next()?;
    let corner = it.next()?;
    let bench = it.next()?;
    if bench.is_empty() || corner.is_empty() || !VIEWS.contains(&view) {
        return None;
    }
    Some((bench.into(), Some(corner.into()), Some(view.into())))
}

#[derive(Debug, Clone, Default)]
pub struct MeasureSet {
    pub files: Vec<MeasureFile>,
}

impl MeasureSet {
    /// Load every `*.txt` of each folder; a later folder's file replaces an earlier one of the same name
    /// (the gate cases are a base folder with one case folder laid over it).
    pub fn load_dirs(dirs: &[PathBuf]) -> Result<MeasureSet, Error> {
        let mut by_name: BTreeMap<String, MeasureFile> = BTreeMap::new();
        for dir in dirs {
            let entries = std::fs::read_dir(dir).map_err(|e| {
                Error::new(
                    dir.display(),
                    format!("cannot read the measure folder ({e})"),
                    "run the benches first, or pass --measure with the folder they wrote (build/measure)",
                )
            })?;
            let mut paths: Vec<PathBuf> = entries
                .filter_map(|e| e.ok().map(|e| e.path()))
                .filter(|p| p.is_file() && p.extension().is_some_and(|x| x == "txt"))
                .collect();
            paths.sort();
            for p in paths {
                let text = std::fs::read_to_string(&p).map_err(|e| {
                    Error::new(p.display(), format!("cannot read ({e})"), "check the file's permissions")
                })?;
                let f = MeasureFile::parse(&p, &text)?;
                let name = p.file_name().unwrap().to_string_lossy().into_owned();
                by_name.insert(name, f);
            }
        }
        Ok(MeasureSet { files: by_name.into_values().collect() })
    }

    /// The one design point every file was made at (None for an empty set). A file that records none, or two
    /// files that differ, is an error naming both files and both values: figures of a 0.5 um and a 0.6 um array,
    /// or of a fault build and a clean one, are never judged together.
    pub fn design_point(&self) -> Result<Option<DesignPoint>, Error> {
        let mut first: Option<(&MeasureFile, DesignPoint)> = None;
        for f in &self.files {
            let d = f.design_point()?;
            let Some((f0, d0)) = &first else {
                first = Some((f, d));
                continue;
            };
            let same = |a: f64, b: f64| (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1.0);
            let differ = [
                ("design_n", d0.n as f64, d.n as f64),
                ("design_trim_um", d0.trim_um, d.trim_um),
                ("design_cap_um", d0.cap_um, d.cap_um),
                ("design_vdd_V", d0.vdd, d.vdd),
            ]
            .into_iter()
            .find(|(_, a, b)| !same(*a, *b))
            .map(|(k, a, b)| (k, a.to_string(), b.to_string()))
            .or_else(|| (d0.fault != d.fault).then(|| ("design_fault", d0.fault.clone(), d.fault.clone())));
            if let Some((key, a, b)) = differ {
                return Err(Error::new(
                    f.path.display(),
                    format!(
                        "{key} = {b}, but {} has {key} = {a}: the files come from different design points",
                        f0.path.display()
                    ),
                    "rebuild every measurement at one design point (one build folder a design point, e.g. \
                     make B=build/x N=.. TRIM=.. CAP=.. VDD=..), or move the stale file out of the measure folder",
                ));
            }
        }
        Ok(first.map(|(_, d)| d))
    }

    /// The file of `bench` at one corner and view.
    pub fn bench_file(&self, bench: &str, corner: &str, view: &str) -> Option<&MeasureFile> {
        self.benches()
            .find(|f| f.bench == bench && f.corner.as_deref() == Some(corner) && f.view.as_deref() == Some(view))
    }

    pub fn signoff(&self) -> impl Iterator<Item = &MeasureFile> {
        self.files.iter().filter(|f| f.is_signoff())
    }

    pub fn benches(&self) -> impl Iterator<Item = &MeasureFile> {
        self.files.iter().filter(|f| !f.is_signoff())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn p(name: &str) -> PathBuf {
        PathBuf::from("m").join(name)
    }

    #[test]
    fn names() {
        assert_eq!(split_name("cp_gain_tt_pre.txt"), Some(("cp_gain".into(), Some("tt".into()), Some("pre".into()))));
        assert_eq!(split_name("signoff.txt"), Some(("signoff".into(), None, None)));
        assert_eq!(split_name("cp_gain_tt_lay.txt"), None);
        assert_eq!(split_name("tt_pre.txt"), None);
        assert_eq!(split_name("notes.txt"), None);
    }

    #[test]
    fn parses_values_and_models() {
        let f = MeasureFile::parse(
            &p("cp_gain_ss_post.txt"),
            "# c\nvdd_V 1.2\nmodels combined/sky130.lib.spice:ss\n\ndc_iup_uA_0 -3e0\n",
        )
        .unwrap();
        assert_eq!(f.get("vdd_V"), Some(1.2));
        assert_eq!(f.get("dc_iup_uA_0"), Some(-3.0));
        assert_eq!(f.texts["models"], "combined/sky130.lib.spice:ss");
        assert_eq!(f.place(), "ss/post");
    }

    #[test]
    fn not_a_number_names_file_line_value_and_fix() {
        for bad in ["failed", "nan", "inf", "1.2.3"] {
            let e =
                MeasureFile::parse(&p("cp_gain_tt_pre.txt"), &format!("vdd_V 1.2\ndc_iup_uA_0 {bad}\n")).unwrap_err();
            assert!(e.0.starts_with("m/cp_gain_tt_pre.txt line 2: dc_iup_uA_0 = '"), "{e}");
            assert!(e.0.contains(bad) && e.0.contains("fix:") && !e.0.contains('\n'), "{e}");
        }
    }

    #[test]
    fn bad_lines_and_names() {
        assert!(MeasureFile::parse(&p("a_tt_pre.txt"), "k 1 2\n").unwrap_err().0.contains("not a 'key value' line"));
        assert!(MeasureFile::parse(&p("a_tt_pre.txt"), "k 1\nk 2\n").unwrap_err().0.contains("twice"));
        assert!(MeasureFile::parse(&p("notes.txt"), "").unwrap_err().0.contains("rename"));
    }

    const DP: &str = "design_n 4\ndesign_trim_um 0.5\ndesign_cap_um 10\ndesign_vdd_V 1.2\ndesign_fault none\n";

    #[test]
    fn design_point_read_and_refused() {
        let f = MeasureFile::parse(&p("signoff.txt"), DP).unwrap();
        let d = f.design_point().unwrap();
        assert_eq!((d.n, d.trim_um, d.cap_um, d.vdd, d.fault.as_str()), (4, 0.5, 10.0, 1.2, "none"));
        assert_eq!(d.line(), "design point: N=4, trim 0.5 um, cap 10 um, VDD 1.2 V, fault none");
        let none = MeasureFile::parse(&p("signoff.txt"), "drc_magic_errors 0\n").unwrap();
        let e = none.design_point().unwrap_err();
        assert!(e.0.starts_with("m/signoff.txt: has no design_n") && e.0.contains("fix:"), "{e}");
        let set = |a: &str, b: &str| MeasureSet {
            files: vec![
                MeasureFile::parse(&p("a_tt_pre.txt"), a).unwrap(),
                MeasureFile::parse(&p("signoff.txt"), b).unwrap(),
            ],
        };
        assert_eq!(set(DP, DP).design_point().unwrap(), Some(d));
        let e = set(DP, &DP.replace("0.5", "0.6")).design_point().unwrap_err();
        assert!(
            e.0.contains("m/signoff.txt: design_trim_um = 0.6, but m/a_tt_pre.txt has design_trim_um = 0.5"),
            "{e}"
        );
        let e = set(DP, &DP.replace("none", "tests/cases/faults/open_cap.fault")).design_point().unwrap_err();
        assert!(
            e.0.contains(
                "design_fault = tests/cases/faults/open_cap.fault, but m/a_tt_pre.txt has design_fault = none"
            ),
            "{e}"
        );
        // ngspice and the Makefile may write one number two ways
        assert!(set(DP, &DP.replace("0.5", "0.50")).design_point().is_ok());
        assert_eq!(MeasureSet::default().design_point().unwrap(), None);
    }

    #[test]
    fn cells_gap_is_an_error() {
        let f = MeasureFile::parse(&p("a_tt_pre.txt"), "x_0 1\nx_1 2\nx_3 4\n").unwrap();
        assert!(f.cells("x_").unwrap_err().0.contains("no x_2"));
        assert_eq!(f.cells("y_").unwrap(), None);
        let f = MeasureFile::parse(&p("a_tt_pre.txt"), "x_0 1\nx_1 2\n").unwrap();
        assert_eq!(f.cells("x_").unwrap(), Some(vec![1.0, 2.0]));
    }
}
