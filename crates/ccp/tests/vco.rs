//! The VCO (`vco_n{N}`) as the compiler draws it, without EDA tools: it compiles on the grid for N = 4, 8 and 16,
//! its ports come in the schematic's order with their LEF directions and uses, the CTRL pins sit on the top edge
//! in node order, the views are byte-reproducible, its flattened netlist holds the designer's devices (the
//! reworked schematic with three band bits and MOS capacitors on the ring: 67 instances, 308 unit devices at
//! N = 8), the ring stands in one row with every hop at most two stages long, and other N are refused.
//! Sign-off (DRC, LVS, PEX) runs in the flow (`make signoff-vco`): Magic and KLayout are too slow for `cargo test`.

use ccp::cells::vco::{self, VcoSizes};
use ccp::output;
use sky130::GRID;
use std::collections::{BTreeMap, HashMap};
use std::process::Command;

fn compile(n: usize) -> vco::VcoDesign {
    vco::compile(n, &VcoSizes::default()).unwrap_or_else(|e| panic!("vco_n{n}: {e}"))
}

/// Every leaf device of `top`, flattened: (model, w, l) -> count of unit devices (m counted out).
fn flat_devices(spice: &str, top: &str) -> BTreeMap<(String, String, String), usize> {
    let mut subckts: HashMap<String, Vec<String>> = HashMap::new();
    let mut cur: Option<String> = None;
    for line in spice.lines() {
        let w: Vec<&str> = line.split_whitespace().collect();
        match w.first() {
            Some(&".subckt") => cur = Some(w[1].to_string()),
            Some(&".ends") => cur = None,
            Some(x) if x.starts_with('X') => {
                if let Some(c) = &cur {
                    subckts.entry(c.clone()).or_default().push(line.to_string());
                }
            }
            _ => {}
        }
    }
    fn walk(name: &str, s: &HashMap<String, Vec<String>>, out: &mut BTreeMap<(String, String, String), usize>) {
        for line in s.get(name).unwrap_or_else(|| panic!("no subcircuit {name}")) {
            let w: Vec<&str> = line.split_whitespace().collect();
            if let Some(i) = w.iter().position(|t| t.starts_with("sky130_fd_pr__")) {
                let get = |k: &str| w[i + 1..].iter().find_map(|t| t.strip_prefix(k)).unwrap_or("1").to_string();
                let (wv, lv, m) = (get("w="), get("l="), get("m=").parse::<usize>().unwrap());
                let norm = |v: String| format!("{:.3}", v.parse::<f64>().unwrap());
                *out.entry((w[i].to_string(), norm(wv), norm(lv))).or_default() += m;
            } else {
                walk(w[w.len() - 1], s, out);
            }
        }
    }
    let mut out = BTreeMap::new();
    walk(top, &subckts, &mut out);
    out
}

#[test]
fn compiles_on_grid_with_ports_in_order_and_ctrl_pins_on_the_top_edge() {
    for n in vco::NODES {
        let d = compile(n);
        let top = &d.top().layout;
        assert_eq!(top.name, format!("vco_n{n}"));
        for c in &d.cells {
            assert!(
                c.layout.off_grid(GRID).is_empty(),
                "{} off the grid: {:?}",
                c.layout.name,
                c.layout.off_grid(GRID)
            );
        }
        let mut want = vec!["VDD".to_string(), "VSS".to_string()];
        want.extend((0..n).map(|k| format!("CTRL{k}")));
        want.extend(["BAND0", "BAND1", "BAND2", "OUT"].map(String::from));
        assert_eq!(top.port_names().collect::<Vec<_>>(), want);
        assert!(d.top().spice.contains(&format!(".subckt vco_n{n} {}\n", want.join(" "))));
        let o = top.outline.unwrap();
        let pin = |p: &str| top.pins().iter().find(|q| q.port == p).unwrap_or_else(|| panic!("no pin {p}")).rect;
        let xs: Vec<i32> = (0..n).map(|k| pin(&format!("CTRL{k}")).x0).collect();
        for k in 0..n {
            let r = pin(&format!("CTRL{k}"));
            assert_eq!(r.y1, o.y1, "CTRL{k} is not on the top edge");
        }
        assert!(xs.windows(2).all(|w| w[0] < w[1]), "CTRL pins not in node order: {xs:?}");
        assert_eq!(pin("VSS").x0, o.x0, "VSS on the left edge");
        assert_eq!(pin("VDD").x1, o.x1, "VDD on the right edge");
        for p in ["BAND0", "BAND1", "BAND2", "OUT"] {
            assert_eq!(pin(p).y0, o.y0, "{p} on the bottom edge");
        }
        let lef = layout::lef::write(top, &sky130::layers::ROUTING).unwrap();
        for (p, dir, use_) in [
            ("CTRL0", "INPUT", "ANALOG"),
            ("BAND1", "INPUT", "SIGNAL"),
            ("BAND2", "INPUT", "SIGNAL"),
            ("OUT", "OUTPUT", "CLOCK"),
            ("VDD", "INOUT", "POWER"),
            ("VSS", "INOUT", "GROUND"),
        ] {
            let at = lef.find(&format!("PIN {p} ")).unwrap_or_else(|| panic!("LEF has no PIN {p}"));
            let block = &lef[at..at + 120];
            assert!(block.contains(&format!("DIRECTION {dir}")) && block.contains(&format!("USE {use_}")), "{block}");
        }
    }
}

#[test]
fn the_flat_netlist_holds_the_schematics_devices() {
    let d = compile(8);
    let got = flat_devices(&d.netlist(), "vco_n8");
    let (n, p) = ("sky130_fd_pr__nfet_01v8_lvt".to_string(), "sky130_fd_pr__pfet_01v8_lvt".to_string());
    let key = |m: &String, w: &str, l: &str| (m.clone(), w.to_string(), l.to_string());
    // the designer's schematic at N = 8, unit devices by model, W and L: node and base pairs W 0.42 / L 12 (8 nodes
    // x m 2, base m 14, a tuning and a degeneration device each); mirrors MPO, MPOM 27, MPSUM 22, MPX 2; MNA 2, MNX
    // 4, MNBD 8; MPB 3, legs 1 + 2 + 5, MPL 8; three band switches W 1.68 / L 1; 5 x MPS, MNS W 3.67 / L 1 m 7; the
    // ring's inverters (MPI 0.84, MNI 0.63, m 5); MOS capacitors MCN, MCP 1.2 / 0.6 on each ring node; the buffer's
    // MQP1 0.84, MQN1 1.26, MQP2 1.26, MQN2 0.63
    let want: BTreeMap<_, usize> = [
        (key(&n, "0.420", "12.000"), 8 * 2 * 2 + 2 * 14),
        (key(&p, "0.840", "1.000"), 27 + 27 + 22 + 2),
        (key(&n, "0.420", "1.000"), 2 + 4 + 8),
        (key(&p, "0.420", "1.000"), 3 + 1 + 2 + 5 + 8),
        (key(&p, "1.680", "1.000"), 3),
        (key(&p, "3.670", "1.000"), 5 * 7),
        (key(&n, "3.670", "1.000"), 5 * 7),
        (key(&p, "0.840", "0.350"), 5 * 5 + 1),
        (key(&n, "0.630", "0.350"), 5 * 5 + 1),
        (key(&n, "1.260", "0.350"), 1),
        (key(&p, "1.260", "0.350"), 1),
        (key(&n, "1.200", "0.600"), 5),
        (key(&p, "1.200", "0.600"), 5),
    ]
    .into_iter()
    .collect();
    assert_eq!(got, want);
    assert_eq!(got.values().sum::<usize>(), 308);
    // N = 4 and 16: the node pairs' m scaled as 16 / N, the same unit count
    for nn in [4, 16] {
        let g = flat_devices(&compile(nn).netlist(), &format!("vco_n{nn}"));
        assert_eq!(g, want, "N = {nn}");
    }
}

#[test]
fn the_ring_is_one_interleaved_row_with_short_hops() {
    for k in [3, 5, 7, 9] {
        let o = vco::top::slot_order(k);
        let mut sorted = o.clone();
        sorted.sort();
        assert_eq!(sorted, (0..k).collect::<Vec<_>>(), "{o:?}");
        assert_eq!(o[k - 1], k - 1, "the last stage feeds the buffer at the row's end: {o:?}");
        let slot = |i: usize| o.iter().position(|&s| s == i).unwrap() as i32;
        for i in 0..k {
            assert!((slot(i) - slot((i + 1) % k)).abs() <= 2, "hop {i} in {o:?}");
        }
    }
    assert_eq!(vco::top::slot_order(5), vec![2, 1, 3, 0, 4]);
    // one ring row: every stage instance at the same y, side by side, the buffer after them
    let d = compile(8);
    let stage = d.cells.iter().find(|c| c.layout.name == "vco_stage").unwrap().layout.outline.unwrap();
    let top = d.top();
    let labels: Vec<&str> = top.layout.labels().iter().map(|l| l.text.as_str()).collect();
    for r in ["r0", "r1", "r2", "r3", "r4"] {
        assert!(labels.contains(&r), "no label {r}: {labels:?}");
    }
    assert!(d.parts.rows.width() >= 5 * stage.width(), "{:?}", d.parts.rows);
    assert!(top.spice.contains("XS0 VDD VSS PB NB r4 r0 vco_stage\n"), "{}", top.spice);
}

#[test]
fn views_are_byte_reproducible() {
    let a = output::vco_files(&compile(8)).unwrap();
    let b = output::vco_files(&compile(8)).unwrap();
    assert_eq!(a.len(), b.len());
    for ((pa, ba), (pb, bb)) in a.iter().zip(&b) {
        assert_eq!(pa, pb);
        assert!(ba == bb, "{} differs between two compiles", pa.display());
    }
    let names: Vec<String> = a.iter().map(|(p, _)| p.display().to_string()).collect();
    for f in ["vco_n8.spice", "vco_n8.gds", "vco_n8.lef", "vco_n8.harness.spice", "cells/vco_stage.gds"] {
        assert!(names.contains(&f.to_string()), "no {f}");
    }
    let h = String::from_utf8(a.iter().find(|(p, _)| p.ends_with("vco_n8.harness.spice")).unwrap().1.clone()).unwrap();
    assert!(h.contains(".csparam vco_n=8\n") && h.contains("* design point: N=8 node_m=2"), "{h}");
}

#[test]
fn other_node_counts_are_refused_naming_the_value_and_the_fix() {
    for n in [3, 5, 12, 32] {
        let e = vco::compile(n, &VcoSizes::default()).err().expect("refused");
        assert!(e.contains(&format!("vco_n{n}: nodes N = {n} is not drawn")) && e.contains("give --nodes 4, 8 or 16"));
    }
    let e = vco::compile(8, &VcoSizes { stages: 4, ..Default::default() }).err().unwrap();
    assert!(e.contains("stages = 4; a ring needs an odd count"), "{e}");
    // ccpc still writes the array at such an N, and says why the VCO is not there
    let out = std::path::Path::new(env!("CARGO_TARGET_TMPDIR")).join("vco_n5");
    let _ = std::fs::remove_dir_all(&out);
    let o = Command::new(env!("CARGO_BIN_EXE_ccpc")).args(["--nodes", "5", "--out", out.to_str().unwrap()]).output();
    let o = o.expect("ccpc runs");
    assert!(o.status.success());
    assert!(String::from_utf8_lossy(&o.stderr).contains("the VCO is not written: vco_n5: nodes N = 5 is not drawn"));
    assert!(out.join("ccp_array_n5.spice").is_file() && !out.join("vco_n5.spice").exists());
}
