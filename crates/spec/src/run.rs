//! A run's identity: block, bench, PVT point, view and design point, carried in the name of the file it writes
//! and in its content (docs/INTERFACES.md). The file name is the run point's fields joined by `__`:
//!
//! ```text
//! <block>__<bench>__<pvt>__<view>__<design>.txt      a bench run, e.g.
//! ccp_array__cp_gain__ss_85C_1.2V__post__n4_t0.5_c10.txt
//! <block>__signoff__<design>.txt                      the sign-off of a block's layout
//! ```
//!
//! A PVT point is named by its values, `<process>_<temp>C_<vdd>V`; a design point by the flow's knobs,
//! `n<N>_t<trim um>_c<cap um>`.

use std::fmt;

/// Views a bench file can carry: schematic (pre) and extracted layout (post).
pub const VIEWS: [&str; 2] = ["pre", "post"];

/// The bench name of a block's sign-off (DRC, LVS), which has no PVT point and no view.
pub const SIGNOFF: &str = "signoff";

/// One point of process, temperature and supply.
#[derive(Debug, Clone, PartialEq)]
pub struct Pvt {
    /// A section of the combined model library (tt ss ff sf fs ...).
    pub process: String,
    pub temp: f64,
    pub vdd: f64,
}

impl Pvt {
    pub fn name(&self) -> String {
        format!("{}_{}C_{}V", self.process, self.temp, self.vdd)
    }
    /// `ff_-40C_1.2V` -> ff, -40, 1.2.
    pub fn parse(name: &str) -> Option<Pvt> {
        let mut it = name.split('_');
        let (p, t, v) = (it.next()?, it.next()?, it.next()?);
        if it.next().is_some() || p.is_empty() || !p.chars().all(|c| c.is_ascii_lowercase()) {
            return None;
        }
        let temp = t.strip_suffix('C')?.parse::<f64>().ok().filter(|x| x.is_finite())?;
        let vdd = v.strip_suffix('V')?.parse::<f64>().ok().filter(|x| x.is_finite() && *x > 0.0)?;
        let pvt = Pvt { process: p.to_string(), temp, vdd };
        // one spelling a point: 27C, not 27.0C
        (pvt.name() == name).then_some(pvt)
    }
}

impl fmt::Display for Pvt {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.name())
    }
}

/// The design point: the flow's knobs N, TRIM and CAP.
#[derive(Debug, Clone, PartialEq)]
pub struct DesignPoint {
    pub n: usize,
    pub trim_um: f64,
    pub cap_um: f64,
}

impl DesignPoint {
    /// As it stands in a file name: `n4_t0.5_c10`.
    pub fn tag(&self) -> String {
        format!("n{}_t{}_c{}", self.n, self.trim_um, self.cap_um)
    }
    /// As printed in the report and the figures.
    pub fn line(&self) -> String {
        format!("design point: N={}, trim {} um, cap {} um", self.n, self.trim_um, self.cap_um)
    }
}

/// A design tag read back: (N, trim, cap).
pub fn parse_tag(tag: &str) -> Option<(usize, f64, f64)> {
    let rest = tag.strip_prefix('n')?;
    let (n, rest) = rest.split_once("_t")?;
    let (t, c) = rest.split_once("_c")?;
    Some((n.parse().ok()?, t.parse().ok()?, c.parse().ok()?))
}

/// Where a run's file comes from.
#[derive(Debug, Clone, PartialEq)]
pub struct RunId {
    /// The block's kind (`ccp_array`, `vco`); its top cell's name adds the design point's N.
    pub block: String,
    /// `cp_gain`, `vco_code`, ... or `signoff`.
    pub bench: String,
    /// None for a sign-off.
    pub pvt: Option<Pvt>,
    pub view: Option<String>,
    /// The design tag as written in the name.
    pub design: String,
}

impl RunId {
    pub fn bench(block: &str, bench: &str, pvt: Pvt, view: &str, design: &str) -> RunId {
        RunId {
            block: block.into(),
            bench: bench.into(),
            pvt: Some(pvt),
            view: Some(view.into()),
            design: design.into(),
        }
    }
    pub fn signoff(block: &str, design: &str) -> RunId {
        RunId { block: block.into(), bench: SIGNOFF.into(), pvt: None, view: None, design: design.into() }
    }
    pub fn is_signoff(&self) -> bool {
        self.pvt.is_none()
    }
    pub fn file_name(&self) -> String {
        match (&self.pvt, &self.view) {
            (Some(p), Some(v)) => format!("{}__{}__{}__{v}__{}.txt", self.block, self.bench, p.name(), self.design),
            _ => format!("{}__{SIGNOFF}__{}.txt", self.block, self.design),
        }
    }
    /// Where a sample came from, e.g. `ss_85C_1.2V/post`, or `vco signoff`.
    pub fn place(&self) -> String {
        match (&self.pvt, &self.view) {
            (Some(p), Some(v)) => format!("{p}/{v}"),
            _ => format!("{} {SIGNOFF}", self.block),
        }
    }
    pub fn parse(name: &str) -> Option<RunId> {
        let stem = name.strip_suffix(".txt")?;
        let parts: Vec<&str> = stem.split("__").collect();
        let ok = |s: &str| !s.is_empty() && s.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        match parts[..] {
            [block, bench, pvt, view, design] if ok(block) && ok(bench) && bench != SIGNOFF => {
                let pvt = Pvt::parse(pvt)?;
                (VIEWS.contains(&view) && parse_tag(design).is_some())
                    .then(|| RunId::bench(block, bench, pvt, view, design))
            }
            [block, SIGNOFF, design] if ok(block) && parse_tag(design).is_some() => Some(RunId::signoff(block, design)),
            _ => None,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pvt_names_round_trip() {
        let p = Pvt { process: "ff".into(), temp: -40.0, vdd: 1.2 };
        assert_eq!(p.name(), "ff_-40C_1.2V");
        assert_eq!(Pvt::parse("ff_-40C_1.2V"), Some(p));
        assert_eq!(Pvt::parse("tt_27C_1.2V").unwrap().temp, 27.0);
        for bad in ["tt_27_1.2V", "tt_27C", "TT_27C_1.2V", "tt_27.0C_1.2V", "tt_27C_0V", "tt_xC_1.2V"] {
            assert_eq!(Pvt::parse(bad), None, "{bad}");
        }
    }

    #[test]
    fn design_tags() {
        let d = DesignPoint { n: 4, trim_um: 0.5, cap_um: 10.0 };
        assert_eq!(d.tag(), "n4_t0.5_c10");
        assert_eq!(parse_tag("n4_t0.5_c10"), Some((4, 0.5, 10.0)));
        assert_eq!(parse_tag("n4_t0.5"), None);
        // a tag with anything after the cap (the fault builds' `_f<name>` of old) is not a design point
        assert_eq!(parse_tag("n4_t0.5_c10_fopen_cap"), None);
    }

    #[test]
    fn file_names_round_trip() {
        let p = Pvt::parse("ss_85C_1.2V").unwrap();
        let r = RunId::bench("ccp_array", "cp_gain", p, "post", "n4_t0.5_c10");
        assert_eq!(r.file_name(), "ccp_array__cp_gain__ss_85C_1.2V__post__n4_t0.5_c10.txt");
        assert_eq!(RunId::parse(&r.file_name()), Some(r.clone()));
        assert_eq!(r.place(), "ss_85C_1.2V/post");
        let s = RunId::signoff("vco", "n8_t0.5_c10");
        assert_eq!(s.file_name(), "vco__signoff__n8_t0.5_c10.txt");
        assert_eq!(RunId::parse("vco__signoff__n8_t0.5_c10.txt"), Some(s));
        for bad in [
            "cp_gain_tt_pre.txt",
            "signoff.txt",
            "ccp_array__cp_gain__ss_85C_1.2V__lay__n4_t0.5_c10.txt",
            "ccp_array__cp_gain__ss__post__n4_t0.5_c10.txt",
            "ccp_array__cp_gain__ss_85C_1.2V__post.txt",
            "ccp_array__signoff__ss_85C_1.2V__post__n4_t0.5_c10.txt",
        ] {
            assert_eq!(RunId::parse(bad), None, "{bad}");
        }
    }
}
