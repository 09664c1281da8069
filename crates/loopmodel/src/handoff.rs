//! The hand-off: the frequency step each node contributes, and the spread of bandwidth and phase margin when the
//! pump current varies as the code's transition point passes from one node to the next (Allan thesis, section 4.4.1:
//! about +-10 % Icp gives about +-5 % bandwidth).
//!
//! The VCO's frequency against the code comes as a text table, or as the vco_code bench's measurement file
//! (`FreqTable::from_measurement`: `design_n`, `vdd_V`, `vco_f_MHz_<k>` at code k, `vco_f_codeN_MHz`). The table:
//!
//! ```text
//! # comment lines start with '#'
//! n 8                 # nodes
//! vdd_V 1.2           # node swing
//! code f_MHz          # column header (optional)
//! 0      55.1         # effective code (nodes, 0..n: sum of the logical node levels / vdd) and frequency
//! 0.25   56.9
//! ```

use crate::Error;
use crate::linear::Loop;
use std::path::Path;

/// Frequency of a node swept across its full swing, Kv_node x swing (Hz).
pub fn df_node_linear(kv_node: f64, swing: f64) -> f64 {
    kv_node * swing
}

#[derive(Clone, Debug, PartialEq)]
pub struct FreqTable {
    pub n: usize,
    pub vdd: f64,
    /// (effective code, frequency in Hz), code rising.
    pub points: Vec<(f64, f64)>,
}

impl FreqTable {
    pub fn load(path: &Path) -> Result<FreqTable, Error> {
        let text = std::fs::read_to_string(path).map_err(|e| {
            Error(format!(
                "{}: cannot read the frequency table ({e}); fix: pass the file the VCO bench wrote",
                path.display()
            ))
        })?;
        FreqTable::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, file: &str) -> Result<FreqTable, Error> {
        let (mut n, mut vdd, mut points) = (None, None, Vec::<(f64, f64)>::new());
        for (i, raw) in text.lines().enumerate() {
            let line = raw.split('#').next().unwrap_or("").trim();
            if line.is_empty() {
                continue;
            }
            let at = |what: String, fix: &str| Error(format!("{file} line {}: {what}; fix: {fix}", i + 1));
            let w: Vec<&str> = line.split_whitespace().collect();
            match w.as_slice() {
                ["n", v] => {
                    n = Some(
                        v.parse::<usize>()
                            .map_err(|_| at(format!("n = '{v}' is not a whole number"), "write n <nodes>"))?,
                    )
                }
                ["vdd_V", v] => {
                    vdd = Some(
                        v.parse::<f64>()
                            .map_err(|_| at(format!("vdd_V = '{v}' is not a number"), "write vdd_V <volts>"))?,
                    )
                }
                ["code", "f_MHz"] => {}
                [c, f] => {
                    let c: f64 = c
                        .parse()
                        .map_err(|_| at(format!("code '{c}' is not a number"), "write '<code> <f_MHz>' lines"))?;
                    let f: f64 = f
                        .parse()
                        .map_err(|_| at(format!("frequency '{f}' is not a number"), "write '<code> <f_MHz>' lines"))?;
                    if !(c.is_finite() && f.is_finite() && f > 0.0) {
                        return Err(at(
                            format!("'{line}' is not a code and a frequency above 0"),
                            "rerun the VCO bench",
                        ));
                    }
                    if let Some(&(pc, _)) = points.last()
                        && c <= pc
                    {
                        return Err(at(format!("code {c} does not rise (after {pc})"), "sort the table by code"));
                    }
                    points.push((c, f * 1e6));
                }
                _ => {
                    return Err(at(
                        format!("'{line}' is not a table line"),
                        "write 'n N', 'vdd_V V' or '<code> <f_MHz>'",
                    ));
                }
            }
        }
        let n = n.ok_or_else(|| Error(format!("{file}: no 'n' line; fix: write n <nodes> in the header")))?;
        let vdd =
            vdd.ok_or_else(|| Error(format!("{file}: no 'vdd_V' line; fix: write vdd_V <volts> in the header")))?;
        if points.len() < 2 || points[0].0 > 0.0 || points.last().unwrap().0 < n as f64 {
            return Err(Error(format!("{file}: the codes do not span 0 to {n}; fix: sweep the whole code")));
        }
        Ok(FreqTable { n, vdd, points })
    }

    /// The staircase of a vco_code measurement file (`key value` lines, docs/INTERFACES.md): code k at
    /// `vco_f_MHz_<k>`, code N at `vco_f_codeN_MHz`, N from `design_n`, the swing from `vdd_V`.
    pub fn from_measurement(text: &str, file: &str) -> Result<FreqTable, Error> {
        let kv = read_measurement(text, file)?;
        let get = |k: &str| {
            kv.get(k).and_then(|v| v.parse::<f64>().ok()).ok_or_else(|| {
                Error(format!("{file}: no number {k}; fix: pass a vco_code measurement file (make sim writes them)"))
            })
        };
        let n = get("design_n")? as usize;
        let mut t = format!("n {n}\nvdd_V {}\n", get("vdd_V")?);
        for k in 0..n {
            t += &format!("{k} {}\n", get(&format!("vco_f_MHz_{k}"))?);
        }
        t += &format!("{n} {}\n", get("vco_f_codeN_MHz")?);
        FreqTable::parse(&t, file)
    }

    /// Frequency at an effective code, linear between the table's points.
    pub fn f_at(&self, code: f64) -> f64 {
        let p = &self.points;
        let x = code.clamp(p[0].0, p[p.len() - 1].0);
        let i = p.partition_point(|q| q.0 <= x).clamp(1, p.len() - 1);
        let ((x0, y0), (x1, y1)) = (p[i - 1], p[i]);
        y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    }

    /// Frequency step of node k: f(k+1) - f(k).
    pub fn node_steps(&self) -> Vec<f64> {
        (0..self.n).map(|k| self.f_at(k as f64 + 1.0) - self.f_at(k as f64)).collect()
    }

    /// Local gain of the active node at an effective code (Hz/V): df/dcode / vdd, over one table interval.
    pub fn kv_at(&self, code: f64) -> f64 {
        let p = &self.points;
        let x = code.clamp(p[0].0, p[p.len() - 1].0);
        let i = p.partition_point(|q| q.0 <= x).clamp(1, p.len() - 1);
        let ((x0, y0), (x1, y1)) = (p[i - 1], p[i]);
        (y1 - y0) / (x1 - x0) / self.vdd
    }

    /// Lowest and highest local gain over the codes that lock between f_lo and f_hi (Hz/V), or None when the
    /// table does not reach that span.
    pub fn kv_window(&self, f_lo: f64, f_hi: f64) -> Option<(f64, f64)> {
        let (fmin, fmax) = (self.points[0].1, self.points.last().unwrap().1);
        if fmin > f_lo || fmax < f_hi {
            return None;
        }
        let mut lo = f64::INFINITY;
        let mut hi = 0f64;
        for w in self.points.windows(2) {
            let (a, b) = (w[0], w[1]);
            if b.1 < f_lo || a.1 > f_hi {
                continue;
            }
            let kv = (b.1 - a.1) / (b.0 - a.0) / self.vdd;
            lo = lo.min(kv);
            hi = hi.max(kv);
        }
        Some((lo, hi))
    }
}

/// The key of a measurement file's last line, `run_end <count>`: the count of `key value` lines before it
/// (docs/INTERFACES.md). Its writers write it last, so a file without it, or with a count that disagrees, is cut
/// short or was left by a writer that stopped.
pub const END_KEY: &str = "run_end";

/// The `key value` lines of a measurement file (lines starting with '#' and blank lines skipped), read whole or
/// refused: a line that is not `key value`, a key written twice, a value that is not a finite number (the run
/// point's `run_` keys and `models` are text), no end line, an end line whose count disagrees,
/// or a line after it. The error names the file, the line, the value and the fix.
pub fn read_measurement(text: &str, file: &str) -> Result<std::collections::BTreeMap<String, String>, Error> {
    let rerun = "rerun the bench that writes it (make sim): bench/run_bench.sh ends every file with `run_end <count>`";
    let mut kv = std::collections::BTreeMap::new();
    let mut ended = false;
    for (i, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let at = |what: String, fix: &str| Error(format!("{file} line {}: {what}; fix: {fix}", i + 1));
        if ended {
            return Err(at(format!("'{line}' follows the end line ({END_KEY})"), rerun));
        }
        let w: Vec<&str> = line.split_whitespace().collect();
        let [key, value] = w[..] else {
            return Err(at(format!("'{line}' is not a 'key value' line"), rerun));
        };
        if key == END_KEY {
            if value.parse::<usize>().ok() != Some(kv.len()) {
                return Err(at(
                    format!("{END_KEY} {value} disagrees with the {} key lines before it", kv.len()),
                    rerun,
                ));
            }
            ended = true;
            continue;
        }
        if kv.contains_key(key) {
            return Err(at(format!("key {key} appears twice"), "let each run write each key once"));
        }
        let text_key = key.starts_with("run_") || key == "models";
        if !text_key && !value.parse::<f64>().is_ok_and(f64::is_finite) {
            return Err(at(format!("{key} = '{value}' is not a number"), rerun));
        }
        kv.insert(key.to_string(), value.to_string());
    }
    if !ended {
        return Err(Error(format!(
            "{file}: has no end line ({END_KEY} <count>) after its {} key lines: it is cut short or its writer \
             stopped; fix: {rerun}",
            kv.len()
        )));
    }
    Ok(kv)
}

/// Bandwidth and phase margin over a pump current that swings `pkpk` (fraction, e.g. 0.2 for 20 % pk-pk) around
/// the loop's Icp at hand-off.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Spread {
    pub bw_lo_hz: f64,
    pub bw_hi_hz: f64,
    pub pm_lo_deg: f64,
    pub pm_hi_deg: f64,
    /// (hi - lo) / (hi + lo), in %: the thesis' "+-5 %".
    pub bw_spread_pct: f64,
}

pub fn spread(l: &Loop, pkpk: f64) -> Spread {
    let at = |k: f64| Loop { icp: l.icp * k, ..*l }.report();
    let (a, b) = (at(1.0 - pkpk / 2.0), at(1.0 + pkpk / 2.0));
    let (bw_lo, bw_hi) = (a.bw3db_hz.min(b.bw3db_hz), a.bw3db_hz.max(b.bw3db_hz));
    Spread {
        bw_lo_hz: bw_lo,
        bw_hi_hz: bw_hi,
        pm_lo_deg: a.pm_deg.min(b.pm_deg),
        pm_hi_deg: a.pm_deg.max(b.pm_deg),
        bw_spread_pct: (bw_hi - bw_lo) / (bw_hi + bw_lo) * 100.0,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const T: &str = "# test\nn 2\nvdd_V 1.2\ncode f_MHz\n0 50\n0.5 56\n1 60\n1.5 66\n2 70\n";

    #[test]
    fn table_steps_and_gain() {
        let t = FreqTable::parse(T, "t.tbl").unwrap();
        let s = t.node_steps();
        assert_eq!(s.len(), 2);
        assert!((s[0] - 10e6).abs() < 1.0 && (s[1] - 10e6).abs() < 1.0);
        assert!((t.kv_at(0.2) - 6e6 / 0.5 / 1.2).abs() < 1.0);
        assert!((t.f_at(0.25) - 53e6).abs() < 1.0);
        let (lo, hi) = t.kv_window(52e6, 68e6).unwrap();
        assert!((lo - 4e6 / 0.5 / 1.2).abs() < 1.0 && (hi - 6e6 / 0.5 / 1.2).abs() < 1.0);
        assert!(t.kv_window(40e6, 68e6).is_none());
    }

    /// `body` with the end line its writer puts after it.
    fn seal(body: &str) -> String {
        format!("{body}run_end {}\n", body.lines().count())
    }

    const M: &str =
        "run_pvt tt_27C_1.2V\ndesign_n 2\nvdd_V 1.2\nvco_f_MHz_0 50\nvco_f_MHz_1 62\nvco_f_codeN_MHz 75.9\n";

    #[test]
    fn a_measurement_file_gives_the_staircase() {
        let t = FreqTable::from_measurement(&seal(M), "m.txt").unwrap();
        assert_eq!(t.points, vec![(0.0, 50e6), (1.0, 62e6), (2.0, 75.9e6)]);
        let e = FreqTable::from_measurement(&seal(&M.replace("vco_f_MHz_1 62\n", "")), "m.txt").unwrap_err();
        assert!(e.0.contains("no number vco_f_MHz_1") && e.0.contains("fix:"), "{e}");
    }

    #[test]
    fn a_measurement_file_cut_anywhere_is_refused() {
        let w = seal(M);
        assert!(w.ends_with("vco_f_codeN_MHz 75.9\nrun_end 6\n"));
        // inside the last number: `75.9` read as `7`
        let cut = &w[..w.find("75.9").unwrap() + 1];
        let e = read_measurement(cut, "m.txt").unwrap_err();
        assert!(e.0.starts_with("m.txt: has no end line (run_end <count>) after its 6 key lines"), "{e}");
        assert!(e.0.contains("fix:") && !e.0.contains('\n'), "{e}");
        for n in 0..w.len() - 1 {
            assert!(FreqTable::from_measurement(&w[..n], "m.txt").is_err(), "cut at byte {n} read whole");
        }
        assert!(read_measurement(w.trim_end(), "m.txt").is_ok());
    }

    #[test]
    fn a_garbled_measurement_file_is_refused_in_one_line() {
        let w = seal(M);
        for (bad, says) in [
            (w.replace("run_end 6\n", ""), "m.txt: has no end line"),
            (w.replace("run_end 6", "run_end 7"), "line 7: run_end 7 disagrees with the 6 key lines before it"),
            (w.replace("vdd_V 1.2\n", ""), "line 6: run_end 6 disagrees with the 5 key lines before it"),
            (w.clone() + "vco_f_MHz_2 80\n", "line 8: 'vco_f_MHz_2 80' follows the end line (run_end)"),
            (seal(&M.replace("75.9\n", "75.9\nvco_f_MHz_0 51\n")), "line 7: key vco_f_MHz_0 appears twice"),
            (w.replace("62", "62x"), "line 5: vco_f_MHz_1 = '62x' is not a number"),
            (w.replace("62", "nan"), "vco_f_MHz_1 = 'nan' is not a number"),
            (w.replace("62", "62 MHz"), "line 5: 'vco_f_MHz_1 62 MHz' is not a 'key value' line"),
        ] {
            for e in
                [read_measurement(&bad, "m.txt").unwrap_err(), FreqTable::from_measurement(&bad, "m.txt").unwrap_err()]
            {
                assert!(e.0.starts_with("m.txt") && e.0.contains(says), "{says}: {e}");
                assert!(e.0.contains("fix:") && !e.0.contains('\n'), "{e}");
            }
        }
        // text where the run point and the model set belong is fine
        let ok = seal(&format!("{M}models combined/sky130.lib.spice:tt\n"));
        assert_eq!(read_measurement(&ok, "m.txt").unwrap()["models"], "combined/sky130.lib.spice:tt");
    }

    #[test]
    fn bad_tables_name_the_line() {
        for (bad, says) in [
            ("n 2\nvdd_V 1.2\n0 50\n0.5 x\n2 70\n", "line 4: frequency 'x'"),
            ("n 2\nvdd_V 1.2\n0 50\n0 55\n2 70\n", "does not rise"),
            ("n 2\nvdd_V 1.2\n0 50\n1 55\n", "do not span 0 to 2"),
            ("vdd_V 1.2\n0 50\n2 70\n", "no 'n' line"),
            ("n 2\nvdd_V 1.2\n0 50 3\n2 70\n", "not a table line"),
        ] {
            let e = FreqTable::parse(bad, "v.tbl").unwrap_err();
            assert!(e.0.starts_with("v.tbl") && e.0.contains(says) && e.0.contains("fix:"), "{e}");
        }
    }
}
