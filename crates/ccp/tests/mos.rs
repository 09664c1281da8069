//! The MOS chain primitive as the VCO's drawer will use it: a test library of N and P chains (1 to 4 devices, L
//! 0.35 to 3 um, W 0.5 to 2 um, m 1 and 2) in two abutted rows, an N row (R0, one chain MY) and a P row flipped
//! top to top (MX, one chain R180), some sources tied to their rail in met1 and one drain wired to the next chain's
//! gate in met2. Writes `ccp_mos_test.gds` and `.spice` into CARGO_TARGET_TMPDIR/mos for the sign-off scripts
//! (run by hand: Magic and KLayout are too slow for `cargo test`), and checks the grid, the ports, the pins and
//! the bytes.

use ccp::cells::mos::route::{self, Metal};
use ccp::cells::mos::{Chain, PAD};
use ccp::cells::stack::Polarity;
use ccp::netlist;
use layout::{Cell, Direction, Orientation, Port, Rect, Transform, Use, gds, lef};
use sky130::GRID;
use sky130::layers;
use sky130::rules::{MIN_L_LVT_NM, RAIL_W};
use std::path::Path;

const TOP: &str = "ccp_mos_test";

/// (W, Ls, m) of each chain in a row: every W, L, device count and m the VCO asks for, each at least once.
fn sizes() -> Vec<(i32, Vec<i32>, u32)> {
    vec![
        (500, vec![350], 1),
        (1000, vec![350, 1000], 1),
        (2000, vec![350, 1000, 3000], 2),
        (1000, vec![3000], 2),
        (500, vec![1000, 350], 2),
        (500, vec![1000, 3000, 350], 1),
        (1000, vec![350, 350, 1000, 350], 1),
        // a few um wide and long, and an L whose half is off the grid (its contact sits 2.5 nm off centre)
        (4000, vec![4000, 350], 2),
        (420, vec![355, 4000], 3),
    ]
}

/// One placed chain: its sizes, its placement and the top's net on each of its ports.
struct Placed {
    chain: Chain,
    at: Transform,
    nets: Vec<String>,
}

struct Lib {
    chains: Vec<Cell>,
    spices: Vec<String>,
    top: Cell,
    top_spice: String,
}

fn at(t: &Transform, p: (i32, i32)) -> (i32, i32) {
    t.apply(p.0, p.1)
}

fn pad(p: (i32, i32)) -> Rect {
    Rect::centered(p.0, p.1, PAD, PAD)
}

fn build() -> Lib {
    let mut chains: Vec<Chain> = Vec::new();
    let mut placed: Vec<Placed> = Vec::new();
    let n_row: Vec<Chain> = sizes().into_iter().map(|(w, l, m)| Chain { pol: Polarity::N, w, l, m }).collect();
    let p_row: Vec<Chain> = sizes().into_iter().map(|(w, l, m)| Chain { pol: Polarity::P, w, l, m }).collect();
    let n_height = n_row.iter().map(|c| c.ports().outline.y1).max().unwrap();
    let p_height = p_row.iter().map(|c| c.ports().outline.y1).max().unwrap();
    // the P row, flipped (MX), meets the N row top to top; its rails line up at one y whatever each chain's height
    let p_dy = n_height + p_height;
    for (row, list) in [("n", &n_row), ("p", &p_row)] {
        let mut x = 0;
        for (i, ch) in list.iter().enumerate() {
            let o = ch.ports().outline;
            let t = match (row, i) {
                ("n", 3) => Transform::new(Orientation::MY, x + o.x1, 0),
                ("n", _) => Transform::shift(x, 0),
                (_, 3) => Transform::new(Orientation::R180, x + o.x1, p_dy),
                _ => Transform::new(Orientation::MX, x, p_dy),
            };
            x += o.x1;
            let rail = if row == "n" { "VSS" } else { "VDD" };
            // chains 0 and 2 have their S on the rail; chain 1's G0 is chain 0's D; chain 3 is diode-connected
            let nets = ch
                .io()
                .iter()
                .map(|p| match (i, p.name.as_str()) {
                    (_, "B") | (0 | 2, "S") => rail.to_string(),
                    (1, "G0") => format!("{row}0_D"),
                    (3, "G0") => format!("{row}3_D"),
                    (_, name) => format!("{row}{i}_{name}"),
                })
                .collect();
            if !chains.contains(ch) {
                chains.push(ch.clone());
            }
            placed.push(Placed { chain: ch.clone(), at: t, nets });
        }
    }
    // the top: its ports are the supplies, then every net that leaves a chain, in placement order
    let mut ports =
        vec![Port::new("VSS", Direction::Inout, Use::Ground), Port::new("VDD", Direction::Inout, Use::Power)];
    for p in &placed {
        for net in &p.nets {
            if !ports.iter().any(|q| &q.name == net) {
                ports.push(Port::new(net.clone(), Direction::Inout, Use::Analog));
            }
        }
    }
    let mut top = Cell::with_ports(TOP, ports).unwrap();
    let mut body = String::new();
    let mut pinned: Vec<String> = Vec::new();
    for (k, p) in placed.iter().enumerate() {
        let ch = &p.chain;
        top.place(&ch.name(), p.at);
        body += &format!("X{k} {} {}\n", p.nets.join(" "), ch.name());
        let pts = ch.ports();
        let mut spots = vec![pts.s];
        spots.extend(pts.g.iter().copied());
        spots.push(pts.d);
        let rail = pts.rail.transformed(&p.at);
        for (port, net) in ch.io().iter().zip(&p.nets) {
            if pinned.contains(net) {
                continue;
            }
            let r = if port.name == "B" {
                rail
            } else {
                let i = ch.io().iter().position(|q| q.name == port.name).unwrap();
                pad(at(&p.at, spots[i]))
            };
            // a source on the rail is the rail's pin
            if port.name == "S" && (net == "VSS" || net == "VDD") {
                continue;
            }
            top.pin(net, layers::MET1, r).unwrap();
            pinned.push(net.clone());
        }
        // S to the rail: straight down (or up, in the flipped row) in met1
        if p.nets[0] == "VSS" || p.nets[0] == "VDD" {
            let s = at(&p.at, pts.s);
            let y = (rail.y0 + rail.y1) / 2;
            route::path(&mut top, Metal::M1, PAD, &[s, (s.0, y)]).unwrap();
        }
        // the diode: D up its own column to the gate row, then across to G0 (n = 1: no other pad in the way)
        if p.nets[1] == p.nets[2] {
            let (d, g) = (at(&p.at, pts.d), at(&p.at, pts.g[0]));
            route::path(&mut top, Metal::M1, PAD, &[d, (d.0, g.1), g]).unwrap();
        }
    }
    // chain 0's D to chain 1's G0 in each row: along the pad line, then up to the gate
    for row in [0, sizes().len()] {
        let (a, b) = (&placed[row], &placed[row + 1]);
        let d = at(&a.at, a.chain.ports().d);
        let g = at(&b.at, b.chain.ports().g[0]);
        route::met2_link(&mut top, d, g, true).unwrap();
    }
    let bbox = placed
        .iter()
        .map(|p| p.chain.ports().outline.transformed(&p.at))
        .reduce(|a, b| Rect::new(a.x0.min(b.x0), a.y0.min(b.y0), a.x1.max(b.x1), a.y1.max(b.y1)));
    let outline = bbox.unwrap();
    top.rect(layers::BOUNDARY, outline);
    top.outline = Some(outline);
    let top_spice = format!("{}{body}.ends {TOP}\n", netlist::subckt_line(TOP, top.ports()));
    let spices = chains.iter().map(Chain::spice).collect();
    let chains = chains.iter().map(|c| c.draw().unwrap()).collect();
    Lib { chains, spices, top, top_spice }
}

fn files(lib: &Lib) -> (Vec<u8>, String) {
    let mut all: Vec<&Cell> = lib.chains.iter().collect();
    all.push(&lib.top);
    let bytes = gds::to_bytes(&gds::library(TOP, &all, sky130::GRID).unwrap()).unwrap();
    let mut sp = format!("* {TOP}: MOS chain test library, written by crates/ccp/tests/mos.rs\n");
    for s in lib.spices.iter().chain([&lib.top_spice]) {
        sp += "\n";
        sp += s;
    }
    (bytes, sp)
}

fn subckt_ports<'a>(spice: &'a str, name: &str) -> Vec<&'a str> {
    let line = spice.lines().find(|l| l.starts_with(&format!(".subckt {name} "))).expect("a .subckt line");
    line.split_whitespace().skip(2).collect()
}

/// Is `r` inside one met1 drawing shape of `shapes`?
fn on_met1(shapes: &[(layout::Layer, Rect)], r: &Rect) -> bool {
    shapes.iter().any(|(l, s)| *l == layers::MET1 && s.x0 <= r.x0 && s.y0 <= r.y0 && s.x1 >= r.x1 && s.y1 >= r.y1)
}

#[test]
fn test_library_is_on_grid_with_sane_ports_and_writes_reproducibly() {
    let lib = build();
    let (bytes, spice) = files(&lib);
    // grid: every shape of every cell
    for c in lib.chains.iter().chain([&lib.top]) {
        assert!(c.off_grid(GRID).is_empty(), "cell {} off the grid: {:?}", c.name, c.off_grid(GRID));
    }
    // each chain: the subcircuit's ports are the declared ones, each has a pin on met1 drawn under it, inside
    // the outline; the LEF abstract can be written
    let mut devices = 0;
    for (c, s) in lib.chains.iter().zip(&lib.spices) {
        let declared: Vec<&str> = c.port_names().collect();
        assert_eq!(subckt_ports(s, &c.name), declared, "{}", c.name);
        let o = c.outline.unwrap();
        for port in &declared {
            let pins: Vec<_> = c.pins().iter().filter(|p| p.port == *port).collect();
            assert_eq!(pins.len(), 1, "{} {port}", c.name);
            let r = pins[0].rect;
            assert!(o.x0 <= r.x0 && o.y0 <= r.y0 && r.x1 <= o.x1 && r.y1 <= o.y1, "{} {port}", c.name);
            assert!(on_met1(&c.shapes, &r), "{} {port}: no met1 under the pin", c.name);
        }
        let lef = lef::write(c, &[layers::LI, layers::MET1, layers::MET2]).unwrap();
        assert!(lef.contains(&format!("MACRO {}", c.name)));
        // every device of every copy (a single device's copies are one line with m), each at its L
        let mult = |l: &str| l.split(" m=").nth(1).map_or(1, |m| m.parse::<usize>().unwrap());
        devices += s.lines().filter(|l| l.starts_with("XM")).map(mult).sum::<usize>();
        assert!(s.lines().filter(|l| l.starts_with("XM")).all(|l| {
            let l = l.split(" m=").next().unwrap();
            let l_nm = l.rsplit("l=").next().unwrap().parse::<f64>().unwrap() * 1000.0;
            l_nm.round() as i32 >= MIN_L_LVT_NM
        }));
    }
    let want: usize = sizes().iter().map(|(_, l, m)| l.len() * *m as usize).sum();
    assert_eq!(devices, 2 * want);
    // the top: every port has a pin, over met1 of a chain or of the top's own wires
    assert_eq!(subckt_ports(&spice, TOP), lib.top.port_names().collect::<Vec<_>>());
    let mut flat: Vec<(layout::Layer, Rect)> = lib.top.shapes.clone();
    for i in &lib.top.insts {
        let c = lib.chains.iter().find(|c| c.name == i.master.name()).expect("a chain of the library");
        flat.extend(c.shapes.iter().map(|(l, r)| (*l, r.transformed(&i.at))));
    }
    for port in lib.top.port_names() {
        let pins: Vec<_> = lib.top.pins().iter().filter(|p| p.port == port).collect();
        assert_eq!(pins.len(), 1, "top pin {port}");
        assert!(on_met1(&flat, &pins[0].rect), "top pin {port} has no met1 under it");
    }
    // rails: the N row's and the P row's chains abut, so their rails are one line each
    let half = sizes().len();
    for row in [&lib.top.insts[..half], &lib.top.insts[half..]] {
        let ys: Vec<i32> = row
            .iter()
            .map(|i| {
                let c = lib.chains.iter().find(|c| c.name == i.master.name()).unwrap();
                let r = c.pins().iter().find(|p| p.port == "B").unwrap().rect.transformed(&i.at);
                assert_eq!(r.height(), RAIL_W);
                r.y0
            })
            .collect();
        assert!(ys.windows(2).all(|w| w[0] == w[1]), "rails at {ys:?}");
    }
    // the same library twice is the same bytes
    let (again, sp_again) = files(&build());
    assert!(again == bytes && sp_again == spice, "output is not byte-reproducible");
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("mos");
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join(format!("{TOP}.gds")), &bytes).unwrap();
    std::fs::write(dir.join(format!("{TOP}.spice")), &spice).unwrap();
}

#[test]
fn bad_sizes_are_refused_before_drawing() {
    let e = Chain { pol: Polarity::P, w: 1000, l: vec![350, 345], m: 1 }.draw().unwrap_err();
    assert!(e.contains("cell ccp_mos_p2_w1000_l350_345_m1: L1 = 0.345 um; give 0.35 to 20 um"), "{e}");
    let e = Chain::from_um(Polarity::N, 0.503, &[1.0], 1).unwrap_err();
    assert!(e.contains("W = 0.503 um is off the 5 nm grid; give it as 0.505 um"), "{e}");
}
