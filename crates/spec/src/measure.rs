//! Measurement files: `key value` lines, one file a run, named and headed by its run point (crate::run,
//! docs/INTERFACES.md).

use crate::Error;
use crate::run::{self, DesignPoint, RunId};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Keys whose value is text; every other value must be a finite number.
pub const TEXT_KEYS: [&str; 7] = ["models", "run_block", "run_bench", "run_pvt", "run_view", "run_design", "run_form"];

/// The design point every measurement file records (docs/INTERFACES.md): the Makefile's knobs N, TRIM and CAP.
/// Figures of different design points are never judged together.
pub const DESIGN_KEYS: [&str; 3] = ["design_n", "design_trim_um", "design_cap_um"];

#[derive(Debug, Clone)]
pub struct MeasureFile {
    pub path: PathBuf,
    /// The run point its name gives (and its `run_` keys repeat).
    pub run: RunId,
    pub values: BTreeMap<String, f64>,
    pub texts: BTreeMap<String, String>,
}

impl MeasureFile {
    pub fn is_signoff(&self) -> bool {
        self.run.is_signoff()
    }

    pub fn get(&self, key: &str) -> Option<f64> {
        self.values.get(key).copied()
    }

    /// Where a sample of this file came from, e.g. `ss_85C_1.2V/post` or `ccp_array signoff`.
    pub fn place(&self) -> String {
        self.run.place()
    }

    /// The design point this file records; an error naming the first key it lacks, or one that disagrees with
    /// the design tag of its name.
    pub fn design_point(&self) -> Result<DesignPoint, Error> {
        let file = self.path.display();
        let fix = "rebuild it with the current kit: the bench runner records design_n, design_trim_um and \
                   design_cap_um in every measurement file";
        let num = |k: &str| {
            self.get(k).ok_or_else(|| Error::new(&file, format!("has no {k} (the design point it was made at)"), fix))
        };
        let n = num("design_n")?;
        if n < 1.0 || n.fract() != 0.0 {
            return Err(Error::new(&file, format!("design_n = {n} is not a node count"), fix));
        }
        let d = DesignPoint { n: n as usize, trim_um: num("design_trim_um")?, cap_um: num("design_cap_um")? };
        let (tn, tt, tc) = run::parse_tag(&self.run.design).expect("a parsed name has a valid tag");
        if tn != d.n || !same(tt, d.trim_um) || !same(tc, d.cap_um) {
            return Err(Error::new(
                &file,
                format!("its name says design point {} but its content says {}", self.run.design, d.tag()),
                "rerun it: the runner names a file from the design point it writes into it",
            ));
        }
        Ok(d)
    }

    /// The run point's keys in the content must repeat the name.
    fn check_run_keys(&self) -> Result<(), Error> {
        let r = &self.run;
        let pvt = r.pvt.as_ref().map(|p| p.name());
        let want = [
            ("run_block", Some(r.block.clone())),
            ("run_bench", Some(r.bench.clone())),
            ("run_pvt", pvt),
            ("run_view", r.view.clone()),
            ("run_design", Some(r.design.clone())),
        ];
        for (k, w) in want {
            let got = self.texts.get(k);
            if got != w.as_ref() {
                return Err(Error::new(
                    self.path.display(),
                    format!(
                        "{k} = {} but its name says {}",
                        got.map_or("(none)", String::as_str),
                        w.as_deref().unwrap_or("(none)")
                    ),
                    "rerun it: bench/run_bench.sh and the sign-off write the run point into the file they name",
                ));
            }
        }
        Ok(())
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
        let run = RunId::parse(name).ok_or_else(|| {
            Error::new(
                path.display(),
                format!(
                    "file name '{name}' is not <block>__<bench>__<process>_<temp>C_<vdd>V__<pre|post>__<design>.txt \
                     or <block>__signoff__<design>.txt"
                ),
                "rename it, or keep files that are not measurements out of the measure folder",
            )
        })?;
        let mut values = BTreeMap::new();
        let mut texts = BTreeMap::new();
        let rerun = "rerun the bench or the sign-off that writes it: they end every file with `run_end <count>`";
        // the number of `key value` lines read, and whether the end line has been seen
        let (mut keys, mut ended) = (0usize, false);
        for (i, line) in text.lines().enumerate() {
            let at = format!("{} line {}", path.display(), i + 1);
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            if ended {
                return Err(Error::new(at, format!("'{line}' follows the end line ({END_KEY})"), rerun));
            }
            let parts: Vec<&str> = line.split_whitespace().collect();
            let [key, value] = parts[..] else {
                return Err(Error::new(
                    at,
                    format!("'{line}' is not a 'key value' line"),
                    "write one key and one value a line",
                ));
            };
            if key == END_KEY {
                if value.parse::<usize>().ok() != Some(keys) {
                    return Err(Error::new(
                        at,
                        format!("{END_KEY} {value} disagrees with the {keys} key lines before it"),
                        rerun,
                    ));
                }
                ended = true;
                continue;
            }
            keys += 1;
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
        if !ended {
            return Err(Error::new(
                path.display(),
                format!(
                    "has no end line ({END_KEY} <count>) after its {keys} key lines: it is cut short or its writer stopped"
                ),
                rerun,
            ));
        }
        let f = MeasureFile { path: path.to_path_buf(), run, values, texts };
        f.check_run_keys()?;
        Ok(f)
    }
}

/// The key of a measurement file's last line, `run_end <count>`, the count of `key value` lines before it. Every
/// writer (bench/run_bench.sh, the Makefile's sign-off rule, the gate cases) writes it last and moves the file
/// into place whole, so a file cut short, or left by a writer that stopped, has none or a count that disagrees.
pub const END_KEY: &str = "run_end";

/// A whole file of that name (for tests and hand-written fixtures): the run keys it must carry, `body`, and the
/// end line.
pub fn with_run_keys(name: &str, body: &str) -> String {
    let Some(r) = RunId::parse(name) else { return seal(body) };
    let mut s = format!("run_block {}\nrun_bench {}\nrun_design {}\n", r.block, r.bench, r.design);
    if let (Some(pvt), Some(v)) = (&r.pvt, &r.view) {
        s += &format!("run_pvt {pvt}\nrun_view {v}\n");
    }
    seal(&(s + body))
}

/// `body` (`key value` lines, each ending in a newline) with its end line, `run_end <count>`, after it.
pub fn seal(body: &str) -> String {
    let keys = body.lines().map(str::trim).filter(|l| !l.is_empty() && !l.starts_with('#')).count();
    format!("{body}{END_KEY} {keys}\n")
}

/// `text` with its end line taken out and a new one written after its last line (for tests that add or take away
/// lines of a written file).
pub fn reseal(text: &str) -> String {
    let body: String =
        text.lines().filter(|l| l.split_whitespace().next() != Some(END_KEY)).map(|l| format!("{l}\n")).collect();
    seal(&body)
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1.0)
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
    /// files that differ, is an error naming both files and both values: figures of a 0.5 um and a 0.6 um array
    /// are never judged together.
    pub fn design_point(&self) -> Result<Option<DesignPoint>, Error> {
        let mut first: Option<(&MeasureFile, DesignPoint)> = None;
        for f in &self.files {
            let d = f.design_point()?;
            let Some((f0, d0)) = &first else {
                first = Some((f, d));
                continue;
            };
            let differ = [
                ("design_n", d0.n as f64, d.n as f64),
                ("design_trim_um", d0.trim_um, d.trim_um),
                ("design_cap_um", d0.cap_um, d.cap_um),
            ]
            .into_iter()
            .find(|(_, a, b)| !same(*a, *b))
            .map(|(k, a, b)| (k, a.to_string(), b.to_string()));
            if let Some((key, a, b)) = differ {
                return Err(Error::new(
                    f.path.display(),
                    format!(
                        "{key} = {b}, but {} has {key} = {a}: the files come from different design points",
                        f0.path.display()
                    ),
                    "rebuild every measurement at one design point (one build folder a design point, e.g. \
                     make B=build/x N=.. TRIM=.. CAP=..), or move the stale file out of the measure folder",
                ));
            }
        }
        Ok(first.map(|(_, d)| d))
    }

    /// The file of `bench` on `block` at one PVT point and view.
    pub fn bench_file(&self, block: &str, bench: &str, pvt: &str, view: &str) -> Option<&MeasureFile> {
        self.benches().find(|f| {
            let r = &f.run;
            r.block == block
                && r.bench == bench
                && r.pvt.as_ref().is_some_and(|p| p.name() == pvt)
                && r.view.as_deref() == Some(view)
        })
    }

    /// The sign-off file of `block`.
    pub fn signoff_file(&self, block: &str) -> Option<&MeasureFile> {
        self.signoff().find(|f| f.run.block == block)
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

    const TT: &str = "ccp_array__cp_gain__tt_27C_1.2V__pre__n4_t0.5_c10.txt";
    const SO: &str = "ccp_array__signoff__n4_t0.5_c10.txt";

    fn p(name: &str) -> PathBuf {
        PathBuf::from("m").join(name)
    }

    fn head(name: &str) -> String {
        with_run_keys(name, "")
    }

    fn parse(name: &str, text: &str) -> Result<MeasureFile, Error> {
        MeasureFile::parse(&p(name), &with_run_keys(name, text))
    }

    #[test]
    fn parses_values_and_models() {
        let name = "ccp_array__cp_gain__ss_85C_1.2V__post__n4_t0.5_c10.txt";
        let f = parse(name, "# c\nvdd_V 1.2\nmodels combined/sky130.lib.spice:ss\n\ndc_iup_uA_0 -3e0\n").unwrap();
        assert_eq!(f.get("vdd_V"), Some(1.2));
        assert_eq!(f.get("dc_iup_uA_0"), Some(-3.0));
        assert_eq!(f.texts["models"], "combined/sky130.lib.spice:ss");
        assert_eq!(f.place(), "ss_85C_1.2V/post");
    }

    #[test]
    fn the_content_repeats_the_name() {
        let e = MeasureFile::parse(&p(TT), &seal("vdd_V 1.2\n")).unwrap_err();
        assert!(e.0.contains("run_block = (none) but its name says ccp_array"), "{e}");
        let wrong = head(TT).replace("run_pvt tt_27C_1.2V", "run_pvt ss_85C_1.2V");
        let e = MeasureFile::parse(&p(TT), &wrong).unwrap_err();
        assert!(e.0.contains("run_pvt = ss_85C_1.2V but its name says tt_27C_1.2V") && e.0.contains("fix:"), "{e}");
        let e = parse(SO, "run_pvt tt_27C_1.2V\n").unwrap_err();
        assert!(e.0.contains("run_pvt = tt_27C_1.2V but its name says (none)"), "{e}");
    }

    #[test]
    fn not_a_number_names_file_line_value_and_fix() {
        for bad in ["failed", "nan", "inf", "1.2.3"] {
            let e = parse(TT, &format!("vdd_V 1.2\ndc_iup_uA_0 {bad}\n")).unwrap_err();
            assert!(e.0.starts_with(&format!("m/{TT} line 7: dc_iup_uA_0 = '")), "{e}");
            assert!(e.0.contains(bad) && e.0.contains("fix:") && !e.0.contains('\n'), "{e}");
        }
    }

    #[test]
    fn bad_lines_and_names() {
        assert!(parse(TT, "k 1 2\n").unwrap_err().0.contains("not a 'key value' line"));
        assert!(parse(TT, "k 1\nk 2\n").unwrap_err().0.contains("twice"));
        for old in ["notes.txt", "signoff.txt", "cp_gain_tt_pre.txt"] {
            assert!(MeasureFile::parse(&p(old), "").unwrap_err().0.contains("rename"), "{old}");
        }
    }

    const DP: &str = "design_n 4\ndesign_trim_um 0.5\ndesign_cap_um 10\n";

    #[test]
    fn design_point_read_and_refused() {
        let f = parse(SO, DP).unwrap();
        let d = f.design_point().unwrap();
        assert_eq!((d.n, d.trim_um, d.cap_um), (4, 0.5, 10.0));
        assert_eq!(d.line(), "design point: N=4, trim 0.5 um, cap 10 um");
        let none = parse(SO, "drc_magic_errors 0\n").unwrap();
        let e = none.design_point().unwrap_err();
        assert!(e.0.starts_with(&format!("m/{SO}: has no design_n")) && e.0.contains("fix:"), "{e}");
        // the name's design tag and the content must agree
        let e = parse(SO, &DP.replace("0.5", "0.6")).unwrap().design_point().unwrap_err();
        assert!(e.0.contains("its name says design point n4_t0.5_c10 but its content says n4_t0.6_c10"), "{e}");
        let set = |a: (&str, &str), b: (&str, &str)| MeasureSet {
            files: vec![parse(a.0, a.1).unwrap(), parse(b.0, b.1).unwrap()],
        };
        assert_eq!(set((TT, DP), (SO, DP)).design_point().unwrap(), Some(d));
        let so6 = "ccp_array__signoff__n4_t0.6_c10.txt";
        let e = set((TT, DP), (so6, &DP.replace("0.5", "0.6"))).design_point().unwrap_err();
        assert!(e.0.contains(&format!("m/{so6}: design_trim_um = 0.6, but m/{TT} has design_trim_um = 0.5")), "{e}");
        // ngspice and the Makefile may write one number two ways
        assert!(set((TT, DP), (SO, &DP.replace("0.5", "0.50"))).design_point().is_ok());
        assert_eq!(MeasureSet::default().design_point().unwrap(), None);
    }

    /// design_n is a node count: a whole number of at least 1; a fraction or a zero is refused, each alone (issue
    /// 24: with the check read as `&&` both were taken, and the file's name then judged them).
    #[test]
    fn design_n_is_a_whole_count_of_at_least_one() {
        for bad in ["0", "5.5", "0.5", "-1", "-2.5"] {
            let e =
                parse(SO, &DP.replace("design_n 4", &format!("design_n {bad}"))).unwrap().design_point().unwrap_err();
            assert!(e.0.contains(&format!("design_n = {bad} is not a node count")) && e.0.contains("fix:"), "{e}");
        }
        let one = "ccp_array__signoff__n1_t0.5_c10.txt";
        assert_eq!(parse(one, &DP.replace("design_n 4", "design_n 1")).unwrap().design_point().unwrap().n, 1);
    }

    #[test]
    fn cells_gap_is_an_error() {
        let f = parse(TT, "x_0 1\nx_1 2\nx_3 4\n").unwrap();
        assert!(f.cells("x_").unwrap_err().0.contains("no x_2"));
        assert_eq!(f.cells("y_").unwrap(), None);
        let f = parse(TT, "x_0 1\nx_1 2\n").unwrap();
        assert_eq!(f.cells("x_").unwrap(), Some(vec![1.0, 2.0]));
    }

    /// A whole file as the runner writes it, its last figure 12.9.
    fn whole() -> String {
        with_run_keys(TT, "vdd_V 1.2\nmodels combined/sky130.lib.spice:tt\ndc_iup_uA_0 12.9\n")
    }

    #[test]
    fn the_end_line_closes_the_file_and_counts_its_keys() {
        let w = whole();
        assert!(w.ends_with("dc_iup_uA_0 12.9\nrun_end 8\n"), "{w}");
        let f = MeasureFile::parse(&p(TT), &w).unwrap();
        assert_eq!(f.get("dc_iup_uA_0"), Some(12.9));
        assert!(!f.values.contains_key(END_KEY) && !f.texts.contains_key(END_KEY));
        // the file read whole without its last newline is still whole
        assert!(MeasureFile::parse(&p(TT), w.trim_end()).is_ok());
        assert_eq!(reseal(&(w.clone() + "x_0 1\n")), w.replace("run_end 8", "x_0 1\nrun_end 9"));
    }

    #[test]
    fn a_file_cut_anywhere_is_refused() {
        let w = whole();
        // inside the last number: `12.9` read as `1`
        let cut = &w[..w.find("12.9").unwrap() + 1];
        assert!(cut.ends_with("dc_iup_uA_0 1"));
        let e = MeasureFile::parse(&p(TT), cut).unwrap_err();
        assert!(e.0.starts_with(&format!("m/{TT}: has no end line (run_end <count>) after its 8 key lines")), "{e}");
        assert!(e.0.contains("fix:") && !e.0.contains('\n'), "{e}");
        // and at every other byte short of the whole (but its last newline)
        for n in 0..w.len() - 1 {
            assert!(
                MeasureFile::parse(&p(TT), &w[..n]).is_err(),
                "cut at byte {n} read as a whole file: {:?}",
                &w[..n]
            );
        }
    }

    #[test]
    fn a_garbled_file_is_refused_in_one_line() {
        let w = whole();
        for (bad, says) in [
            // the end line missing, a count that disagrees (a line lost or added), a line after the end
            (w.replace("run_end 8\n", ""), "has no end line"),
            (w.replace("run_end 8", "run_end 9"), "line 9: run_end 9 disagrees with the 8 key lines before it"),
            (w.replace("vdd_V 1.2\n", ""), "run_end 8 disagrees with the 7 key lines before it"),
            (w.replace("run_end 8", "run_end eight"), "run_end eight disagrees"),
            (w.clone() + "dc_idn_uA_0 3\n", "line 10: 'dc_idn_uA_0 3' follows the end line (run_end)"),
            // a key written twice, a value that is not a number, a line that is not `key value`
            (reseal(&w.replace("12.9\n", "12.9\nvdd_V 1.2\n")), "line 9: key vdd_V appears twice"),
            (w.replace("12.9", "12.9.1"), "line 8: dc_iup_uA_0 = '12.9.1' is not a number"),
            (w.replace("12.9", "nan"), "dc_iup_uA_0 = 'nan' is not a number"),
            (reseal(&w.replace("12.9", "12.9 uA")), "line 8: 'dc_iup_uA_0 12.9 uA' is not a 'key value' line"),
            (w.replace("run_end 8", "run_end"), "line 9: 'run_end' is not a 'key value' line"),
        ] {
            let e = MeasureFile::parse(&p(TT), &bad).unwrap_err();
            assert!(e.0.starts_with(&format!("m/{TT}")) && e.0.contains(says), "{says}: {e}");
            assert!(e.0.contains("fix:") && !e.0.contains('\n'), "{e}");
        }
    }
}
