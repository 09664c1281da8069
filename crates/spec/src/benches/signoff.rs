//! The sign-off of a block's layout (signoff/*.sh): DRC on both decks and LVS, one file a block.

use super::{Bench, Edit, no_terms, plant_key};
use crate::cases::Kv;
use crate::figures::{Kind, Source, bench_figure, count, lvs};
use crate::run::RunId;
use crate::spec::Spec;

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
            &["lvs_match", "lvs_property_errors", "lvs_pin_errors", "lvs_port_errors"],
            lvs
        ),
    ],
    table: None,
    base: Some(base),
    plant: plant_key,
    matches,
    terms: no_terms,
    readme: &[],
};

fn base(_: &Spec, _: &RunId, kv: &mut Kv) {
    for (k, v) in [
        ("drc_magic_errors", 0.0),
        ("drc_klayout_errors", 0.0),
        ("lvs_match", 1.0),
        ("lvs_property_errors", 0.0),
        ("lvs_pin_errors", 0.0),
        ("lvs_port_errors", 0.0),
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
            ("clean", false, &[], |_| {}),
        ],
        _ => vec![],
    }
}
