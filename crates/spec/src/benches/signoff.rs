//! The sign-off of a block's layout (signoff/*.sh): DRC on both decks and LVS, and its area (its LEF's SIZE, with
//! the GDS top cell's bounding box by KLayout as the cross-check), one file a block.

use super::{Bench, Edit, Term};
use crate::Error;
use crate::cases::Kv;
use crate::figures::{Kind, Sample, Source, Value, bench_figure, count, lvs};
use crate::measure::MeasureFile;
use crate::run::RunId;
use crate::spec::Spec;

/// The area's keys: the LEF's SIZE and the GDS's bounding box, width and height (um).
const AREA_XCHECK: [&str; 4] = ["area_w_um", "area_h_um", "area_gds_w_um", "area_gds_h_um"];

pub static BENCH: Bench = Bench {
    name: "signoff",
    block: "any",
    built: true,
    figures: &[
        bench_figure!("signoff", Source::Signoff, "drc_magic_errors", Kind::Count, true, &["drc_magic_errors"], |f| {
            count(f, "drc_magic_errors")
        }),
        bench_figure!(
            "signoff",
            Source::Signoff,
            "drc_klayout_errors",
            Kind::Count,
            true,
            &["drc_klayout_errors"],
            |f| count(f, "drc_klayout_errors")
        ),
        bench_figure!(
            "signoff",
            Source::Signoff,
            "lvs",
            Kind::Match,
            false,
            &["lvs_match", "lvs_property_errors", "lvs_pin_errors", "lvs_port_errors", "lvs_finger_errors"],
            lvs
        ),
        // the block's area, from its LEF's SIZE: the outline the PLL's floorplan places
        bench_figure!("signoff", Source::Signoff, "area_um2", Kind::Value, true, &["area_um2"], area),
        bench_figure!("signoff", Source::Signoff, "area_x_um", Kind::Value, false, &AREA_XCHECK, area_x),
    ],
    table: None,
    base: Some(base),
    plant,
    matches,
    terms,
    readme: &[],
};

/// The LEF's area, which must be its own SIZE's W x H (a file whose area disagrees with its sides is broken).
fn area(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let Some(a) = f.get("area_um2") else { return Ok(vec![]) };
    if let (Some(w), Some(h)) = (f.get("area_w_um"), f.get("area_h_um"))
        && (a - w * h).abs() > 1e-3
    {
        return Err(Error::new(
            f.path.display(),
            format!("area_um2 = {a}, but its LEF's SIZE is {w} x {h} um"),
            "rerun signoff/area.sh: it writes the area from the SIZE it reads",
        ));
    }
    Ok(vec![Sample { value: Value::Num(a), at: format!("{} LEF SIZE", f.place()) }])
}

/// The LEF's SIZE against the GDS top cell's bounding box: the larger of the width's and the height's difference.
fn area_x(f: &MeasureFile) -> Result<Vec<Sample>, Error> {
    let v: Vec<Option<f64>> = AREA_XCHECK.iter().map(|k| f.get(k)).collect();
    let [Some(w), Some(h), Some(gw), Some(gh)] = v[..] else { return Ok(vec![]) };
    let (dw, dh) = ((w - gw).abs(), (h - gh).abs());
    Ok(vec![Sample {
        value: Value::Num(dw.max(dh)),
        at: format!("{}: LEF {w} x {h} um, GDS box {gw} x {gh} um", f.place()),
    }])
}

/// A figure that is its own key; the area as a wider block (its SIZE and its GDS box alike); the GDS box's width
/// past the LEF's by `v` (the area's cross-check).
fn plant(_: &Spec, figure: &str, kv: &mut Kv, v: f64) {
    match figure {
        "area_um2" => {
            let w = v / kv.get("area_h_um");
            kv.set("area_w_um", w);
            kv.set("area_gds_w_um", w);
            kv.set("area_um2", v);
        }
        "area_x_um" => {
            let w = kv.get("area_w_um");
            kv.set("area_gds_w_um", w + v);
        }
        _ => kv.set(figure, v),
    }
}

/// The area's cross-check: the height alone, and a box smaller than the LEF.
fn terms(figure: &str) -> Vec<Term> {
    match figure {
        "area_x_um" => vec![
            ("height", |_, kv, v| {
                let h = kv.get("area_h_um");
                kv.set("area_gds_h_um", h + v);
            }),
            ("smaller", |_, kv, v| {
                let w = kv.get("area_w_um");
                kv.set("area_gds_w_um", w - v);
            }),
        ],
        _ => vec![],
    }
}

fn base(_: &Spec, _: &RunId, kv: &mut Kv) {
    for (k, v) in [
        ("drc_magic_errors", 0.0),
        ("drc_klayout_errors", 0.0),
        ("lvs_match", 1.0),
        ("lvs_property_errors", 0.0),
        ("lvs_pin_errors", 0.0),
        ("lvs_port_errors", 0.0),
        ("lvs_finger_errors", 0.0),
        // a block of 150 x 28 um, its GDS box the same
        ("area_um2", 4200.0),
        ("area_w_um", 150.0),
        ("area_h_um", 28.0),
        ("area_gds_w_um", 150.0),
        ("area_gds_h_um", 28.0),
    ] {
        kv.set(k, v);
    }
}

fn matches(figure: &str) -> Vec<Edit> {
    match figure {
        "lvs" => vec![
            ("match", true, &[], |kv| kv.set("lvs_match", 0.0)),
            ("property", true, &[], |kv| kv.set("lvs_property_errors", 1.0)),
            ("pin", true, &[], |kv| kv.set("lvs_pin_errors", 1.0)),
            // the interface against the block's port declaration (two ports swapped give 2)
            ("port", true, &[], |kv| kv.set("lvs_port_errors", 1.0)),
            // one finger of a multi-finger device apart from its schematic twin (netgen compares the sum only)
            ("finger", true, &[], |kv| kv.set("lvs_finger_errors", 1.0)),
            ("clean", false, &[], |_| {}),
        ],
        _ => vec![],
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::figures::{find, test_file, test_nums};
    use std::path::Path;

    const SO: &str = "pump__signoff__n8_t0.5_c10.txt";

    fn file(text: &str) -> MeasureFile {
        test_file(SO, text)
    }

    fn nums(name: &str, text: &str) -> Vec<f64> {
        test_nums(SO, name, text)
    }

    const SIDES: &str = "area_um2 4521.4402\narea_w_um 158.87\narea_h_um 28.46\n";

    #[test]
    fn the_area_is_the_lefs_and_must_be_its_own_sides() {
        assert_eq!(nums("area_um2", SIDES), [4521.4402]);
        let e = find("area_um2").unwrap().compute(&file("area_um2 4000\narea_w_um 158.87\narea_h_um 28.46\n"));
        assert!(e.unwrap_err().0.contains("area_um2 = 4000, but its LEF's SIZE is 158.87 x 28.46 um"));
        assert!(nums("area_um2", "lvs_match 1\n").is_empty());
    }

    #[test]
    fn the_cross_check_takes_the_larger_side_either_way() {
        let x = |gw: f64, gh: f64| nums("area_x_um", &format!("{SIDES}area_gds_w_um {gw}\narea_gds_h_um {gh}\n"))[0];
        assert_eq!(x(158.87, 28.46), 0.0);
        // the width off, then the height off, larger and smaller: the larger difference, as a magnitude
        assert!((x(158.88, 28.46) - 0.01).abs() < 1e-9 && (x(158.87, 28.45) - 0.01).abs() < 1e-9);
        assert!((x(158.875, 28.40) - 0.06).abs() < 1e-9 && (x(158.80, 28.465) - 0.07).abs() < 1e-9);
        // one reading missing: no sample (the row names the key)
        assert!(nums("area_x_um", &format!("{SIDES}area_gds_w_um 158.87\n")).is_empty());
    }

    #[test]
    fn a_planted_area_keeps_its_sides_and_its_box() {
        let spec = Spec::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../spec/spec.toml")).unwrap();
        let mut kv = Kv::default();
        base(&spec, &RunId::parse(SO).unwrap(), &mut kv);
        plant(&spec, "area_um2", &mut kv, 13052.01);
        let (w, h) = (kv.get("area_w_um"), kv.get("area_h_um"));
        assert!((w * h - 13052.01).abs() < 1e-3 && kv.get("area_gds_w_um") == w);
    }
}
