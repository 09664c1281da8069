//! The digital block's layout (`pfd_div8`) as the compiler draws it, without EDA tools: every shape on the grid and
//! every cell on the site grid of one abutting row with taps close enough; the ports in the description's order with
//! their LEF directions and uses; inputs on the left edge, outputs on the right (facing the array), the supplies on
//! both; the kit's cells by reference only; byte-reproducible views; every net routed (the router's own geometric
//! check, which a removed via or a moved trunk must fail).
//! Sign-off (Magic and KLayout DRC, netgen LVS, extraction) is run by `make signoff-pfd`: too slow for `cargo test`.

use ccp::cells::pfd::layout::{self as pl, Owner, Routed};
use ccp::cells::pfd::{self, Block};
use ccp::output;
use layout::{Direction, Master};
use sky130::GRID;
use sky130::layers;
use sky130::stdcells::{HD_ROW_NM, HD_SITE_NM};

fn block() -> Block {
    pfd::describe().unwrap()
}

fn draw() -> Routed {
    pl::draw(&block()).unwrap_or_else(|e| panic!("pfd_div8: {e}"))
}

#[test]
fn cells_stand_in_one_abutting_row_on_the_site_grid_with_taps() {
    let r = draw();
    let b = block();
    // the description's instances in its order, taps between
    let names: Vec<&str> = r.row.iter().filter_map(|p| p.inst.as_deref()).collect();
    let want: Vec<&str> = b.insts.iter().map(|i| i.name.as_str()).collect();
    assert_eq!(names, want);
    assert_eq!(r.row.first().unwrap().cell.short, pl::TAP);
    assert_eq!(r.row.last().unwrap().cell.short, pl::TAP);
    let mut x = pl::ROW_X;
    let mut run = 0;
    for p in &r.row {
        assert_eq!((p.at.dx, p.at.dy), (x, pl::ROW_Y), "{:?} does not abut its left neighbour", p.inst);
        assert_eq!((p.at.dx - pl::ROW_X) % HD_SITE_NM, 0, "{:?} off the site grid", p.inst);
        assert_eq!(p.at.orient, layout::Orientation::R0);
        x += p.cell.width_nm();
        run = if p.inst.is_none() { 0 } else { run + p.cell.width_nm() };
        assert!(run <= pl::TAP_RUN_NM, "{run} nm of cells without a tap at {:?}", p.inst);
    }
    let top = &r.cell;
    assert_eq!(top.insts.len(), r.row.len());
    for i in &top.insts {
        assert!(matches!(&i.master, Master::Foreign { library, cell }
            if library == "sky130_fd_sc_hd" && cell.starts_with("sky130_fd_sc_hd__")));
    }
    assert!(top.off_grid(GRID).is_empty(), "{:?}", top.off_grid(GRID));
    let o = top.outline.unwrap();
    assert_eq!((o.x0, o.y0, o.x1), (0, 0, x + pl::ROW_X));
    assert!(o.y1 > pl::ROW_Y + HD_ROW_NM, "the channel stands above the row");
    for p in &r.access {
        assert!(p.at.0 % GRID == 0 && p.at.1 % GRID == 0, "{p:?}");
    }
    // one column a pin, a pitch apart
    let mut xs: Vec<i32> = r.access.iter().map(|a| a.at.0).collect();
    xs.sort();
    assert!(xs.windows(2).all(|w| w[1] - w[0] >= pl::PITCH), "{xs:?}");
    assert_eq!(r.access.len(), 34, "every wired signal pin of the 12 cells");
    eprintln!(
        "pfd_div8: {:.2} x {:.2} um = {:.0} um2, {} tracks",
        o.width() as f64 / 1e3,
        o.height() as f64 / 1e3,
        o.width() as f64 * o.height() as f64 / 1e6,
        r.trunks.values().map(|t| t.0).max().unwrap() + 1
    );
}

#[test]
fn ports_come_in_order_with_direction_use_and_edge_pins() {
    let r = draw();
    let top = &r.cell;
    let names: Vec<&str> = top.port_names().collect();
    assert_eq!(names, ["VDD", "VSS", "REF", "CKV", "FB", "UP", "UPB", "DN", "DNB"]);
    assert_eq!(top.ports(), pfd::ports().as_slice());
    let o = top.outline.unwrap();
    for p in top.ports() {
        let pins: Vec<_> = top.pins().iter().filter(|q| q.port == p.name).collect();
        assert!(!pins.is_empty(), "no pin {}", p.name);
        for q in &pins {
            assert_eq!(q.layer, layers::MET1.pin_twin().unwrap(), "{} on met1.pin", p.name);
        }
        let left = pins.iter().any(|q| q.rect.x0 == o.x0);
        let right = pins.iter().any(|q| q.rect.x1 == o.x1);
        match p.direction {
            Direction::Input => assert!(left && !right, "{} on the left edge alone", p.name),
            Direction::Output => assert!(right && !left, "{} on the right edge alone (facing the array)", p.name),
            Direction::Inout => assert!(left && right, "{} on both edges", p.name),
        }
    }
    // the supplies on the rails: VSS on the bottom edge, VDD on the row's top
    let y = |n: &str| top.pins().iter().find(|q| q.port == n).unwrap().rect;
    assert_eq!(y("VSS").y0, 0);
    assert_eq!(y("VDD").center().1, pl::ROW_Y + HD_ROW_NM);
    let lef = layout::lef::write(top, &[layers::LI, layers::MET1, layers::MET2]).unwrap();
    for (p, dir, use_) in [
        ("VDD", "INOUT", "POWER"),
        ("VSS", "INOUT", "GROUND"),
        ("REF", "INPUT", "CLOCK"),
        ("CKV", "INPUT", "CLOCK"),
        ("FB", "OUTPUT", "CLOCK"),
        ("UP", "OUTPUT", "SIGNAL"),
        ("DNB", "OUTPUT", "SIGNAL"),
    ] {
        let at = lef.find(&format!("PIN {p} ")).unwrap_or_else(|| panic!("LEF has no PIN {p}"));
        let blk = &lef[at..at + 120];
        assert!(blk.contains(&format!("DIRECTION {dir}")) && blk.contains(&format!("USE {use_}")), "{blk}");
    }
    // the LEF lists them in the same order
    let order: Vec<usize> = names.iter().map(|n| lef.find(&format!("PIN {n} ")).unwrap()).collect();
    assert!(order.windows(2).all(|w| w[0] < w[1]));
}

#[test]
fn views_are_byte_reproducible_and_hold_no_kit_cell() {
    let a = output::pfd_files(&block()).unwrap();
    let b = output::pfd_files(&block()).unwrap();
    assert_eq!(a.len(), b.len());
    for ((pa, ba), (pb, bb)) in a.iter().zip(&b) {
        assert_eq!(pa, pb);
        assert!(ba == bb, "{} differs between two compiles", pa.display());
    }
    let names: Vec<String> = a.iter().map(|(p, _)| p.display().to_string()).collect();
    for f in
        ["pfd_div8.spice", "pfd_div8.v", "pfd_div8.gds", "pfd_div8.lef", "cells/pfd_div8.gds", "cells/pfd_div8.spice"]
    {
        assert!(names.contains(&f.to_string()), "no {f} in {names:?}");
    }
    let r = draw();
    let lib = layout::gds::library("pfd_div8", &[&r.cell], sky130::GRID).unwrap();
    assert_eq!(lib.structs.len(), 1, "the kit's cells are referenced, never copied");
}

#[test]
fn every_net_is_routed_and_the_check_sees_an_open_and_a_short() {
    let b = block();
    let r = draw();
    r.check(&b).unwrap();
    // each net's trunk in the channel; internal nets labelled by their names
    for net in
        ["CKV", "q0n", "q1n", "q2n", "q2", "FB", "tie_hi", "REF", "rst_b", "upq", "upqn", "dnq", "dnqn", "UP", "DN"]
    {
        assert!(r.trunks.contains_key(net), "no trunk for {net}");
    }
    let labels: Vec<&str> = r.cell.labels().iter().map(|l| l.text.as_str()).collect();
    assert!(labels.contains(&"q0n") && labels.contains(&"rst_b") && !labels.contains(&"UP"), "{labels:?}");
    // a via1 taken away opens its net
    let mut open = r.clone();
    let k = open.shapes.iter().position(|s| s.layer == layers::VIA1 && s.owner == Owner::Net("rst_b".into())).unwrap();
    open.shapes.remove(k);
    let e = open.check(&b).unwrap_err();
    assert!(e.contains("net rst_b is open"), "{e}");
    // a trunk moved onto another's track shorts the two
    let mut short = r.clone();
    let (_, upq) = short.trunks["rst_b"];
    let (_, upqn) = short.trunks["upqn"];
    for s in short.shapes.iter_mut() {
        if s.owner == Owner::Net("rst_b".into()) && s.rect == upq {
            s.rect = layout::Rect::new(upq.x0, upqn.y0, upq.x1, upqn.y1);
        }
    }
    let e = short.check(&b).unwrap_err();
    assert!(e.contains("shorted") && e.contains("rst_b") && e.contains("upqn"), "{e}");
    // metal of ours too close to a cell's own met1
    let mut close = r.clone();
    let obs = close.shapes.iter().find(|s| matches!(s.owner, Owner::Obs(_))).unwrap().rect;
    close.shapes.push(pl::Shape {
        owner: Owner::Net("q0n".into()),
        layer: layers::MET1,
        rect: layout::Rect::new(obs.x0, obs.y1 + 100, obs.x0 + 300, obs.y1 + 400),
    });
    let e = close.check(&b).unwrap_err();
    assert!(e.contains("closer than 140 nm"), "{e}");
}
