//! The brief's ledger (spec/spec.toml `[[ledger]]`): an item stands in the unmet list until a measurement shows
//! it built, and leaves it only then: its own bench writing its own key; a long-form miss, a run at its point
//! and view that passes its row.

mod common;
use common::*;
use spec::cases::{self, BASE};
use spec::check;
use spec::measure::{MeasureSet, with_run_keys};
use spec::run::RunId;
use spec::spec::Spec;
use std::path::{Path, PathBuf};

fn spec() -> Spec {
    Spec::load(&spec_path()).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let d = root().join("target/test-ledger").join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

const DP: &str = "design_n 8\ndesign_trim_um 0.5\ndesign_cap_um 10\n";

/// A file of `bench` (no plug-in needed) at tt before layout, holding `body`.
fn write(dir: &Path, block: &str, bench: &str, body: &str) {
    let name = format!("{block}__{bench}__tt_27C_1.2V__pre__n8_t0.5_c10.txt");
    std::fs::write(dir.join(&name), with_run_keys(&name, &format!("{DP}{body}"))).unwrap();
}

fn built(dir: &Path, id: &str) -> bool {
    let set = MeasureSet::load_dirs(&[gates().join(BASE), dir.to_path_buf()]).unwrap();
    let ev = check::evaluate(&spec(), &set).unwrap();
    let it = ev.ledger.iter().find(|i| i.id == id).unwrap();
    assert_eq!(it.built, !ev.unbuilt().iter().any(|u| u.id == id));
    it.built
}

#[test]
fn every_item_stands_in_the_list_until_built() {
    let spec = spec();
    let ev = check::evaluate(&spec, &MeasureSet::load_dirs(&[gates().join(BASE)]).unwrap()).unwrap();
    assert_eq!(ev.ledger.len(), spec.ledger.len());
    for (it, r) in spec.ledger.iter().zip(&ev.ledger) {
        // the pump's bench leaves the list once it runs in the flow: base/ then holds its files, which write the
        // item's key (pump_icp_min_uA)
        if it.id == "bench.pump" && spec::benches::pump::BENCH.built {
            assert!(r.built && r.note.is_empty(), "{}: {r:?}", it.id);
            continue;
        }
        assert!(!r.built && r.note.contains(&it.what), "{}: {r:?}", it.id);
    }
    assert_eq!(ev.exit_code(false), 0, "an item not built yet fails nothing before a release");
    assert_eq!(ev.exit_code(true), 1, "no release while the ledger holds an item");
}

/// The brief's CI paragraph asks for a Liberty view compared with an independent simulation, an SDC file and a test
/// holding it to the table (issue 24, item 7): each stands in the ledger, by its bench and key, until built.
#[test]
fn the_ledger_names_liberty_sdc_and_their_test() {
    let spec = spec();
    for (id, kind, key) in [
        ("view.liberty", "view", "liberty_xcheck_worst_pct"),
        ("view.sdc", "view", "sdc_out_multiply_by"),
        ("proof.sdc_spec", "proof", "sdc_spec_mismatches"),
    ] {
        let it = spec.ledger.iter().find(|i| i.id == id).unwrap_or_else(|| panic!("the ledger has no {id}"));
        assert_eq!((it.kind.as_str(), it.bench.as_deref(), it.key.as_deref()), (kind, Some("views"), Some(key)));
    }
}

#[test]
fn an_item_leaves_only_when_its_own_bench_writes_its_own_key() {
    let (id, bench, key) = ("bench.pll_lock", "pll_lock", "pll_lock_time_cycles");
    let it = spec().ledger.into_iter().find(|i| i.id == id).unwrap();
    assert_eq!((it.bench.as_deref(), it.key.as_deref()), (Some(bench), Some(key)), "update this test");
    // its bench without the key, another bench with the key: still not built
    let d = scratch("own");
    write(&d, "pll", bench, "pll_other_key 1\n");
    assert!(!built(&d, id));
    let d = scratch("other");
    write(&d, "pll", "pll_jitter", &format!("{key} 1\n"));
    assert!(!built(&d, id));
    // its bench with its key: built
    let d = scratch("both");
    write(&d, "pll", bench, &format!("{key} 1\n"));
    assert!(built(&d, id));
}

#[test]
fn a_long_form_miss_clears_only_when_a_run_at_its_point_passes_its_row() {
    let spec = spec();
    let it = spec.ledger.iter().find(|i| i.kind == "long-form miss").expect("a long-form miss");
    let (r, p, v) = (it.row.clone().unwrap(), it.pvt.clone().unwrap(), it.view.clone().unwrap());
    let row = spec.row(&r).unwrap();
    let name = format!("{}__{}__{p}__{v}__n8_t0.5_c10.txt", row.block, row.figure.bench);
    let passing = cases::passing_file(&spec, &RunId::parse(&name).unwrap()).text;
    // a passing run at its point and view clears it
    let d = scratch("long-pass");
    std::fs::write(d.join(&name), &passing).unwrap();
    assert!(built(&d, &it.id));
    // the same file at the other view, or with the row's figure out of its window, does not
    let other = if v == "pre" { "post" } else { "pre" };
    let d = scratch("long-view");
    let moved = name.replace(&format!("__{v}__"), &format!("__{other}__"));
    std::fs::write(d.join(&moved), passing.replace(&format!("run_view {v}"), &format!("run_view {other}"))).unwrap();
    assert!(!built(&d, &it.id));
    let d = scratch("long-fail");
    let case = cases::gate_cases(&spec)
        .unwrap()
        .into_iter()
        .find(|c| c.row == r && c.fails && c.name.contains("-max-"))
        .unwrap();
    let bad = &case.files[0].text;
    // the figure's key the case moves (the run point's own keys differ between points and are left alone)
    let header = |l: &&str| l.starts_with("run_") || l.starts_with("design_") || l.starts_with("temp_C ");
    let key_line =
        bad.lines().filter(|l| !header(l)).find(|l| !passing.lines().any(|p| p == *l)).expect("the case moves a key");
    let key = key_line.split_whitespace().next().unwrap();
    let failing: String = passing
        .lines()
        .map(|l| if l.split_whitespace().next() == Some(key) { key_line.to_string() } else { l.to_string() })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n";
    std::fs::write(d.join(&name), failing).unwrap();
    assert!(!built(&d, &it.id), "a run past the row's limit cleared {}", it.id);
}

#[test]
fn an_item_that_cannot_say_what_shows_it_built_is_refused() {
    let text = std::fs::read_to_string(spec_path()).unwrap();
    let first = text.find("[[ledger]]").unwrap();
    let with = |item: &str| Spec::parse(&format!("{}{item}\n", &text[..first]), Path::new("spec.toml"));
    let ok = "[[ledger]]\nid = \"x\"\nkind = \"bench\"\nwhat = \"a bench\"\nbench = \"b\"\nkey = \"k\"";
    assert!(with(ok).is_ok());
    for (bad, why) in [
        (ok.replace("kind = \"bench\"", "kind = \"wish\""), "kind 'wish'"),
        (ok.replace("key = \"k\"", ""), "does not say what shows it built"),
        (ok.replace("what = \"a bench\"", "what = \" \""), "says nothing"),
        (ok.replace("id = \"x\"", "id = \"pll.pm\""), "appears twice"),
        (
            "[[ledger]]\nid = \"y\"\nkind = \"long-form miss\"\nwhat = \"w\"\nrow = \"nope\"\npvt = \"tt_27C_1.2V\"\nview = \"pre\""
                .to_string(),
            "row 'nope'",
        ),
        (
            "[[ledger]]\nid = \"y\"\nkind = \"long-form miss\"\nwhat = \"w\"\nrow = \"vco.kv_node\"\npvt = \"tt_99C_1.2V\"\nview = \"pre\""
                .to_string(),
            "tt_99C_1.2V",
        ),
    ] {
        let e = with(&bad).unwrap_err().to_string();
        assert!(e.contains(why), "{why}: {e}");
    }
}
