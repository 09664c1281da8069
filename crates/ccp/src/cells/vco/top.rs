//! Cell `vco_n{N}`: the block. Floorplan, left to right:
//! - the VSS bus (met3, the left edge);
//! - the tuning array `vco_tune_n{N}` (shorter than the block), its CTRL lines carried up to the block's top edge
//!   in node order;
//! - a routing margin: VSS (met3) joining the lower rows' N rails (and the mirrors' met3 joins);
//! - the right column, bottom up: `vco_bias` (a frame of its own, taller for the wide band switches); the ring row,
//!   all stages in the interleaved order of `slot_order` (2, 1, 3, 0, 4; odd slots mirrored) with `vco_buf`
//!   after the last;
//!   `vco_mirror` on top (abutting the ring row, or an nwell space above it when its bottom rail would otherwise
//!   land beside the tuning array);
//! - a routing margin: PB, NB and PA (met3) joining the rows' met4 trunks;
//! - the VDD bus (met3, the right edge).
//!
//! The ring: each stage's IN and OUT cross the ring row's channel as met1 lines; net i runs from stage i's OUT
//! line to stage i+1's IN line as one met2 hop on a channel track (at most two stages long), with a via1 at each
//! end and a met3 pad with the net's label at its start; the last net goes on to the buffer's IN line in met1.
//! PA and PO reach the mirrors from the tuning array's landings on met4, PA on to the bias down the right margin.
//! VSS: the tuning array's bottom rail and the bias row's N rail are one met1 line at y = 0.4 um to the left bus.
//! VDD: every P rail runs to the right bus in met1; the array's VDD spine climbs in met2 to the mirrors' bottom
//! rail. Pins: CTRLk met2 top edge; VSS met3 left edge, VDD met3 right edge; BAND0..BAND2 and OUT met3 bottom
//! edge.

use super::bias;
use super::buf;
use super::mirror;
use super::stage;
use super::tune::Tune;
use super::{HOP_GAP, Lower, RING_TRACKS, VcoSizes};
use crate::CompiledCell;
use crate::cells::mos::placed::{self, add, inst};
use crate::cells::mos::route::{self, Metal, Routes, path};
use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Transform, Use};
use sky130::contacts;
use sky130::layers;
use sky130::rules::{RAIL_W, TRACK_W};

/// Width of the VSS and VDD buses.
const BUS_W: i32 = 1000;
/// Gap between two rows of the right column (nwell of one to the p-tap of the next).
const ROW_GAP: i32 = 500;
/// Pitch of the met3 lines in the routing margins, and their distance from what they pass.
const LANE: i32 = route::PITCH;
const LANE_GAP: i32 = 500;
/// Width of the ring's met2 hops: narrow, for less capacitance (m2.1 asks 0.14 um; the via1 pads at their ends
/// stay full size).
const HOP_W: i32 = 200;
/// nwell.2a (1.27 um), rounded up.
const NWELL_SPACE: i32 = 1300;

pub fn name(n: usize) -> String {
    format!("vco_n{n}")
}

pub fn io(n: usize) -> Vec<Port> {
    let mut v = vec![Port::new("VDD", Direction::Inout, Use::Power), Port::new("VSS", Direction::Inout, Use::Ground)];
    v.extend((0..n).map(|k| Port::new(format!("CTRL{k}"), Direction::Input, Use::Analog)));
    v.extend((0..bias::BITS).map(|i| Port::new(format!("BAND{i}"), Direction::Input, Use::Signal)));
    v.push(Port::new("OUT", Direction::Output, Use::Clock));
    v
}

/// The block's parts' outlines (for the report): tuning array, mirrors, lower rows.
pub struct Parts {
    pub outline: Rect,
    pub tune: Rect,
    pub mirror: Rect,
    pub rows: Rect,
}

/// Draws every cell of the block into `cells` (leaves first, the top last); returns its outline and parts.
pub fn build(n: usize, node_m: u32, s: &VcoSizes, cells: &mut Vec<CompiledCell>) -> Result<Parts, String> {
    let top_name = name(n);
    // cells
    let tune = Tune { n, node_m, sizes: s };
    let tc = tune.draw()?;
    add(cells, tc.layout.clone(), tc.spice.clone());
    let mc = mirror::draw(s, cells)?;
    add(cells, mc.layout.clone(), mc.spice.clone());
    let lo = Lower::new(s)?;
    let lb = Lower::bias(s)?;
    let bias = bias::draw(s, &lb, cells)?;
    add(cells, bias.layout.clone(), bias.spice.clone());
    let st = stage::draw(s, &lo, cells)?;
    add(cells, st.layout.clone(), st.spice.clone());
    let bf = buf::draw(s, &lo, lo.hop_track(0), cells)?;
    add(cells, bf.layout.clone(), bf.spice.clone());
    // the ring in one row, its stages interleaved so that every hop spans at most two stages, the last stage at
    // the row's end with the buffer after it
    let order = slot_order(s.stages);
    let k = s.stages;
    // x: bus, tuning array, left margin (VSS, room for the mirrors' joins), right column, right margin (PB, NB,
    // PA), bus
    let tx = BUS_W;
    let x_vss = tx + tc.width + LANE_GAP;
    let rx = x_vss + 2 * LANE + LANE_GAP;
    let col_w = [bias.width, k as i32 * st.width + bf.width, mc.width - mirror_margin()].into_iter().max().unwrap_or(0);
    let x_pb = rx + col_w + LANE_GAP;
    let x_nb = x_pb + LANE;
    let x_pa = x_nb + LANE;
    let xr = x_pa + LANE;
    let width = xr + BUS_W;
    // y: bias row, ring row, mirrors (abutting the ring row: their nwell and rail meet its P row's), unless their
    // bottom rail would land beside the tuning array above its VDD spine: then they stand clear of the array (the
    // spine climbs to them in met2), an nwell space above the ring row
    let (y1, y2) = (0, lb.y_top + ROW_GAP);
    let mut ym = y2 + lo.y_top;
    if ym + mc.rails[0] > tc.vdd_span.1 && ym + mc.rails[0] <= tc.height + RAIL_W {
        ym = ym.max(tc.height + RAIL_W - mc.rails[0]).max(ym + NWELL_SPACE);
    }
    let height = tc.height.max(ym + mc.height);
    let mut c = Cell::with_ports(&top_name, io(n))?;
    let mut r = Routes::default();
    // placement
    let at_tune = Transform::shift(tx, 0);
    c.place(&tc.layout.name, at_tune);
    r.extend(&tc.routes, &at_tune, &|net| net.to_string());
    let at_mirror = Transform::shift(rx - mirror_margin(), ym);
    c.place(mirror::NAME, at_mirror);
    r.extend(&mc.routes, &at_mirror, &|net| net.to_string());
    let at_bias = Transform::shift(rx, y1);
    c.place(bias::NAME, at_bias);
    r.extend(&bias.routes, &at_bias, &|net| if net == "NA" { "bias.NA".into() } else { net.to_string() });
    let ring = |i: usize| format!("r{}", i % k);
    let slot_x = |slot: usize| rx + slot as i32 * st.width;
    let mut at_stage = vec![Transform::shift(0, 0); k];
    for (slot, &i) in order.iter().enumerate() {
        // odd slots mirrored: their IN and OUT lines face the even slots' across the shared capacitor side, which
        // shortens the hops between them
        let at = if slot % 2 == 1 {
            Transform::new(layout::Orientation::MY, slot_x(slot + 1), y2)
        } else {
            Transform::shift(slot_x(slot), y2)
        };
        c.place(stage::NAME, at);
        let (inp, out) = (ring(i + k - 1), ring(i));
        r.extend(&st.routes, &at, &|net| match net {
            "IN" => inp.clone(),
            "OUT" => out.clone(),
            other => other.to_string(),
        });
        at_stage[i] = at;
    }
    let last = ring(k - 1);
    let at_buf = Transform::shift(slot_x(k), y2);
    c.place(buf::NAME, at_buf);
    r.extend(&bf.routes, &at_buf, &|net| net.to_string());
    // the ring: net i from stage i's OUT line to stage i+1's IN line, a met2 hop on a channel track (via1 at
    // both ends); tracks are given in x order, first fit
    let out_x = |i: usize| at_stage[i].apply(st.out_x, 0).0;
    let in_x = |i: usize| at_stage[i].apply(st.in_x, 0).0;
    let mut spans: Vec<(i32, i32, usize)> = (0..k)
        .map(|i| {
            let (a, b) = (out_x(i), in_x((i + 1) % k));
            (a.min(b), a.max(b), i)
        })
        .collect();
    spans.sort();
    let mut ends: Vec<i32> = Vec::new();
    let mut track = vec![0; k];
    for &(x0, x1, i) in &spans {
        let t = match ends.iter().position(|&e| e + HOP_GAP <= x0) {
            Some(t) => t,
            None => {
                ends.push(x1);
                ends.len() - 1
            }
        };
        if t >= RING_TRACKS {
            return Err(format!(
                "{top_name}: the ring's hops need {} met2 tracks and the channel holds {RING_TRACKS}; raise \
                 RING_TRACKS (a floorplan bug)",
                t + 1
            ));
        }
        ends[t] = x1;
        track[i] = t;
    }
    for (i, &t) in track.iter().enumerate() {
        let net = ring(i);
        let y = y2 + lo.hop_track(t);
        let (a, b) = ((out_x(i), y), (in_x((i + 1) % k), y));
        contacts::via1(&mut c, a.0, a.1);
        contacts::via1(&mut c, b.0, b.1);
        path(&mut c, Metal::M2, HOP_W, &[a, b])?;
        // a met3 pad at its start: named in the layout too, so the bench's start-up kick finds it in the
        // extracted view
        contacts::via2(&mut c, a.0, a.1);
        r.pad3(&net, a);
        c.label(&net, layers::MET3, a).map_err(|e| e.to_string())?;
    }
    // the last net on to the buffer: the last stage stands just left of it, a met1 line between the two lines
    if order[k - 1] != k - 1 {
        return Err(format!("{top_name}: the ring's last stage is not beside the buffer (a floorplan bug)"));
    }
    let y = y2 + lo.hop_track(track[k - 1]);
    route::m1(&mut c, &[(out_x(k - 1), y), (at_buf.apply(bf.in_x, 0).0, y)])?;
    // OUT: the buffer's drop carried on to the bottom edge
    let out_pin = bf.layout.pins().iter().find(|p| p.port == "OUT").expect("the buffer pins OUT").rect;
    let out_pin = out_pin.transformed(&at_buf);
    let x_out = (out_pin.x0 + out_pin.x1) / 2;
    r.drop3(&mut c, "OUT", x_out, route::W / 2, out_pin.y1 - route::W / 2);
    // PB and NB: each row's trunk to the right margin, joined there
    // (row y, row end, row frame)
    let row_ends = [(y1, rx + bias.width, lb), (y2, slot_x(k), lo)];
    for (net, x) in [("PB", x_pb), ("NB", x_nb)] {
        let level = |f: &Lower| if net == "PB" { f.y_pb } else { f.y_nb };
        for (y, end, f) in row_ends {
            r.trunk(&mut c, net, y + level(&f), end - route::W / 2, x);
            r.via3(&mut c, net, (x, y + level(&f)));
        }
        r.drop3(&mut c, net, x, y1 + level(&lb), y2 + level(&lo));
    }
    // PA and PO from the tuning array's landings to the mirrors' trunks; PA on to the bias
    let (m_po, m_pa) = (ym + mc.po_y, ym + mc.pa_y);
    let join = rx - mirror_margin() + mirror::JOIN_X;
    for (net, land, y) in [("PA", tc.pa, m_pa), ("PO", tc.po, m_po)] {
        let p = at_tune.apply(land.0, land.1);
        r.via3(&mut c, net, p);
        r.drop3(&mut c, net, p.0, p.1, y);
        r.via3(&mut c, net, (p.0, y));
        r.trunk(&mut c, net, y, p.0, join);
    }
    let m_end = rx - mirror_margin() + mc.width;
    r.trunk(&mut c, "PA", m_pa, m_end - route::W / 2, x_pa);
    r.via3(&mut c, "PA", (x_pa, m_pa));
    r.drop3(&mut c, "PA", x_pa, m_pa, y1 + bias.pa_y);
    r.via3(&mut c, "PA", (x_pa, y1 + bias.pa_y));
    r.trunk(&mut c, "PA", y1 + bias.pa_y, rx + bias.width - route::W / 2, x_pa);
    // VSS: the array's bottom rail and the bias row's N rail to the left bus; the ring row's N rail down the left
    // margin
    let bus_l = BUS_W / 2;
    let rail0 = super::mos_rail_y();
    c.rect(layers::MET1, placed::rail(rail0, bus_l, rx));
    stack(&mut c, &mut r, "VSS", (bus_l, rail0));
    stack(&mut c, &mut r, "VSS", (x_vss, rail0));
    c.rect(layers::MET1, placed::rail(y2 + rail0, x_vss, rx));
    stack(&mut c, &mut r, "VSS", (x_vss, y2 + rail0));
    r.drop3(&mut c, "VSS", x_vss, rail0, y2 + rail0);
    // the array's VSS landing to the bus (a pad short of the bus would be a met3.2 notch)
    let v = at_tune.apply(tc.vss.0, tc.vss.1);
    r.run3(&mut c, "VSS", v.1, bus_l, v.0);
    // VDD: every P rail to the right bus; the array's VDD spine to the mirrors' bottom rail
    let bus_r = xr + BUS_W / 2;
    let mut vdd_rails: Vec<(i32, i32)> = row_ends.iter().map(|&(y, end, f)| (y + f.y_top - rail0, end)).collect();
    vdd_rails.extend(mc.rails.iter().map(|&y| (ym + y, rx)));
    for (y, from) in vdd_rails {
        c.rect(layers::MET1, placed::rail(y, from - BUS_W, bus_r));
        stack(&mut c, &mut r, "VDD", (bus_r, y));
    }
    let spine = at_tune.apply(tc.vdd.0, tc.vdd.1);
    c.rect(layers::MET1, placed::rail(ym + mc.rails[0], spine.0, rx));
    let y_rail = ym + mc.rails[0];
    if y_rail > tc.height {
        // the mirrors stand above the array: the spine's top carried up to their rail in met2 (over the array's
        // PA/PO met1 trunks)
        let top = (spine.0, tc.vdd_span.1);
        contacts::via1(&mut c, top.0, top.1);
        contacts::via1(&mut c, spine.0, y_rail);
        route::m2(&mut c, &[top, (spine.0, y_rail)])?;
    } else if !(tc.vdd_span.0..=tc.vdd_span.1).contains(&y_rail) {
        return Err(format!(
            "{top_name}: the mirrors' bottom rail (y {y_rail} nm) misses the tuning array's VDD spine (y {} to {} \
             nm); a floorplan bug: move the mirrors or the spine",
            tc.vdd_span.0, tc.vdd_span.1
        ));
    }
    let vss_bus = Rect::new(0, 0, BUS_W, height);
    let vdd_bus = Rect::new(xr, 0, width, height);
    for (net, b) in [("VSS", vss_bus), ("VDD", vdd_bus)] {
        c.rect(layers::MET3, b);
        r.shapes.push((net.into(), layers::MET3, b));
    }
    r.bridge(&mut c);
    r.check(&top_name)?;
    // pins: each over metal drawn here as well
    for k in 0..n {
        let net = format!("CTRL{k}");
        let p = tc.layout.pins().iter().find(|p| p.port == net).expect("the tuning array pins every CTRL");
        let mut rect = p.rect.transformed(&at_tune);
        if height > tc.height {
            // the array is lower than the block: its CTRL lines climb to the top edge
            rect = Rect::new(rect.x0, rect.y0, rect.x1, height);
        }
        let pin = Rect::new(rect.x0, height - TRACK_W, rect.x1, height);
        c.rect(layers::MET2, rect);
        c.pin(&net, layers::MET2, pin)?;
    }
    c.pin("VSS", layers::MET3, vss_bus)?;
    c.pin("VDD", layers::MET3, vdd_bus)?;
    for i in 0..bias::BITS {
        let net = format!("BAND{i}");
        let p = bias.layout.pins().iter().find(|p| p.port == net).expect("pinned in its cell");
        let rect = p.rect.transformed(&at_bias);
        c.rect(layers::MET3, rect);
        c.pin(&net, layers::MET3, rect)?;
    }
    let out_rect = Rect::new(x_out - route::W / 2, 0, x_out + route::W / 2, route::W);
    c.pin("OUT", layers::MET3, out_rect)?;
    let outline = Rect::new(0, 0, width, height);
    c.rect(layers::BOUNDARY, outline);
    c.outline = Some(outline);
    // netlist
    let ctrl: Vec<String> = (0..n).map(|k| format!("CTRL{k}")).collect();
    let mut tune_nets: Vec<&str> = vec!["VDD", "VSS"];
    tune_nets.extend(ctrl.iter().map(String::as_str));
    tune_nets.extend(["PA", "PO"]);
    let mut body = inst("TUNE", &tune_nets, &tc.layout.name);
    body += &inst("MIRROR", &["VDD", "PA", "PO"], mirror::NAME);
    let bands: Vec<String> = (0..bias::BITS).map(|i| format!("BAND{i}")).collect();
    let mut bias_nets = vec!["VDD", "VSS", "PA", "PB", "NB"];
    bias_nets.extend(bands.iter().map(String::as_str));
    body += &inst("BIAS", &bias_nets, bias::NAME);
    for i in 0..k {
        body += &inst(&format!("S{i}"), &["VDD", "VSS", "PB", "NB", &ring(i + k - 1), &ring(i)], stage::NAME);
    }
    body += &inst("BUF", &["VDD", "VSS", &last, "OUT"], buf::NAME);
    let spice = format!(
        "* {top_name}: thermometer-tuned current-starved {}-stage ring VCO for the {n}-node CCP array\n{}{body}.ends \
         {top_name}\n",
        s.stages,
        netlist::subckt_line(&top_name, c.ports())
    );
    add(cells, c, spice);
    let rows = Rect::new(rx, 0, rx + col_w, ym);
    let mirror = Rect::new(rx - mirror_margin(), ym, rx - mirror_margin() + mc.width, ym + mc.height);
    Ok(Parts { outline, tune: Rect::new(tx, 0, tx + tc.width, tc.height), mirror, rows })
}

/// The stages left to right: the folded order 0, k-1, 1, k-2, ... (every hop spans at most two slots, the wrap
/// one), relabelled so that the last stage, which feeds the buffer, stands at the right end: 2, 1, 3, 0, 4 for 5.
pub fn slot_order(k: usize) -> Vec<usize> {
    let folded = (0..k).map(|j| if j % 2 == 0 { j / 2 } else { k - 1 - j / 2 });
    folded.map(|i| (i + (k - 1) / 2) % k).collect()
}

/// The mirrors' left margin (their trunk joins), which sits in the block's left routing margin.
fn mirror_margin() -> i32 {
    mirror::MARGIN
}

/// A met1 point lifted to met3 (via1, via2), its met3 pad recorded on `net`.
fn stack(c: &mut Cell, r: &mut Routes, net: &str, p: (i32, i32)) {
    contacts::via1(c, p.0, p.1);
    contacts::via2(c, p.0, p.1);
    r.pad3(net, p);
}
