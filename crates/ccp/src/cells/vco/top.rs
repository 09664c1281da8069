//! Cell `vco_n{N}`: the block. Floorplan, bottom up:
//! - the lower row: `vco_bias`, the stages `vco_stage` x 5 (r0 .. r4), `vco_buf`, abutting on one frame;
//! - the base pair (`vco_pair_m{base_m}`, both gates on VDD), its DRN on PA;
//! - the node row `vco_nodes_n{N}`, its CTRL pins on the block's top edge in node order.
//!
//! VSS is a met3 bus on the left edge taking every N rail, VDD one on the right edge taking the lower row's P rail
//! and the VDD met4 lines (the pairs' degeneration gates, the base pair's tuning gate). PA and PO drop in met3 from
//! the node row's trunks to the bias' (PA through the base pair's DRN landing). The ring hops from each stage's OUT
//! to the next stage's IN on the channel's hop level; the last stage's output runs on the wrap level back to the
//! first stage and on to the buffer. Pins: CTRLk met2 top edge; VSS met3 left edge, VDD met3 right edge; BAND0,
//! BAND1 and OUT met3 bottom edge.

use super::bias;
use super::buf;
use super::nodes::Nodes;
use super::pair::Pair;
use super::route::Routes;
use super::stage;
use super::{Lower, VcoSizes, add, add_chain, inst};
use crate::CompiledCell;
use crate::faults::Faults;
use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Transform, Use};
use sky130::contacts;
use sky130::layers;

/// Width of the VSS and VDD buses, and their distance from the rows.
const BUS_W: i32 = 1000;
const BUS_GAP: i32 = 1000;
/// Gap between the lower row and the base pair, and between the base pair and the node row.
const ROW_GAP: i32 = 500;

pub fn name(n: usize) -> String {
    format!("vco_n{n}")
}

pub fn io(n: usize) -> Vec<Port> {
    let mut v = vec![Port::new("VDD", Direction::Inout, Use::Power), Port::new("VSS", Direction::Inout, Use::Ground)];
    v.extend((0..n).map(|k| Port::new(format!("CTRL{k}"), Direction::Input, Use::Analog)));
    v.push(Port::new("BAND0", Direction::Input, Use::Signal));
    v.push(Port::new("BAND1", Direction::Input, Use::Signal));
    v.push(Port::new("OUT", Direction::Output, Use::Clock));
    v
}

/// Draws every cell of the block into `cells` (leaves first, the top last); returns the top's outline.
pub fn build(
    n: usize,
    node_m: u32,
    s: &VcoSizes,
    faults: &Faults,
    cells: &mut Vec<CompiledCell>,
) -> Result<Rect, String> {
    let top_name = name(n);
    // cells
    let pair = Pair { w: s.nu_w, l_t: s.nt_l, l_d: s.nd_l, m: node_m };
    let pc = pair.draw()?;
    let (tc, dc) = pair.chains();
    add_chain(cells, &tc)?;
    add_chain(cells, &dc)?;
    add(cells, pc.layout.clone(), pc.spice.clone());
    let nodes = Nodes { n, pair: &pair, faults };
    let nc = nodes.draw(&pc)?;
    add(cells, nc.layout.clone(), nc.spice.clone());
    let base = Pair { m: s.base_m, ..pair.clone() };
    let bc = base.draw()?;
    let (tb, db) = base.chains();
    add_chain(cells, &tb)?;
    add_chain(cells, &db)?;
    add(cells, bc.layout.clone(), bc.spice.clone());
    let lo = Lower::new(s)?;
    let bias = bias::draw(s, &lo, cells)?;
    add(cells, bias.layout.clone(), bias.spice.clone());
    let st = stage::draw(s, &lo, cells)?;
    add(cells, st.layout.clone(), st.spice.clone());
    let bf = buf::draw(s, &lo, cells)?;
    add(cells, bf.layout.clone(), bf.spice.clone());
    if pc.geo.drn.0 != bias.pa.0 || bc.geo.drn.0 != bias.pa.0 {
        return Err(format!(
            "{top_name}: the node row's PA landing (x {} nm), the base pair's ({} nm) and the bias' PA drop ({} nm) \
             must share one x (a floorplan bug: align bias::PA_X)",
            pc.geo.drn.0, bc.geo.drn.0, bias.pa.0
        ));
    }
    // placement
    let x0 = BUS_W + BUS_GAP;
    let mut c = Cell::with_ports(&top_name, io(n))?;
    let mut r = Routes::default();
    let lower_w = bias.width + s.stages as i32 * st.width + bf.width;
    let at_bias = Transform::shift(x0, 0);
    c.place(bias::NAME, at_bias);
    r.extend(&bias.routes, &at_bias, &|net| if net == "NA" { "bias.NA".into() } else { net.to_string() });
    let ring = |i: usize| format!("r{}", i % s.stages);
    let mut stages = Vec::new();
    for i in 0..s.stages {
        let at = Transform::shift(x0 + bias.width + i as i32 * st.width, 0);
        c.place(stage::NAME, at);
        let (inp, out) = (ring(i + s.stages - 1), ring(i));
        r.extend(&st.routes, &at, &|net| match net {
            "IN" => inp.clone(),
            "OUT" => out.clone(),
            other => other.to_string(),
        });
        stages.push(at);
    }
    let last = ring(s.stages - 1);
    let at_buf = Transform::shift(x0 + bias.width + s.stages as i32 * st.width, 0);
    c.place(buf::NAME, at_buf);
    r.extend(&bf.routes, &at_buf, &|net| if net == "IN" { last.clone() } else { net.to_string() });
    let base_y = lo.y_top + ROW_GAP;
    let at_base = Transform::shift(x0, base_y);
    c.place(&bc.layout.name, at_base);
    r.extend(&bc.routes, &at_base, &|net| match net {
        "DRN" => "PA".into(),
        "G" | "VG" => "VDD".into(),
        "ns" => "base.ns".into(),
        other => other.to_string(),
    });
    let nodes_y = base_y + bc.geo.height + ROW_GAP;
    let at_nodes = Transform::shift(x0, nodes_y);
    c.place(&nc.layout.name, at_nodes);
    r.extend(&nc.routes, &at_nodes, &|net| net.to_string());
    let height = nodes_y + nc.height;
    let content_w = nc.width.max(bc.geo.width).max(lower_w);
    let xr = x0 + content_w + BUS_GAP;
    let width = xr + BUS_W;
    // PA and PO: from the node row's trunks down to the bias' (PA through the base pair's DRN landing)
    for (net, ny, b) in [("PA", nc.pa_y, bias.pa), ("PO", nc.po_y, bias.po)] {
        let (x, top, bot) = (x0 + b.0, nodes_y + ny, b.1);
        r.via3(&mut c, net, (x, top));
        r.drop3(&mut c, net, x, top, bot);
        r.via3(&mut c, net, (x, bot));
    }
    // VDD: the base pair's tuning gate on a met4 line; every VDD met4 line runs to the right bus
    let g = at_base.apply(bc.geo.g3.0, bc.geo.g3.1);
    r.via3(&mut c, "VDD", g);
    let bus_r = xr + BUS_W / 2;
    let vdd_lines = [(g.1, g.0), (base_y + bc.geo.vg_y, x0 + bc.geo.width), (nodes_y + nc.vdd_y, x0 + nc.width)];
    for (y, from) in vdd_lines {
        r.trunk(&mut c, "VDD", y, from, bus_r);
        r.via3(&mut c, "VDD", (bus_r, y));
    }
    // the lower row's P rail to the right bus
    let p_rail = lo.y_top - super::mos_rail_y();
    c.rect(layers::MET1, super::rail(p_rail, x0 + lower_w - BUS_W, bus_r));
    contacts::via1(&mut c, bus_r, p_rail);
    contacts::via2(&mut c, bus_r, p_rail);
    r.pad3("VDD", (bus_r, p_rail));
    // VSS: every N rail to the left bus
    let bus_l = BUS_W / 2;
    let n_rails = [
        super::mos_rail_y(),
        base_y + bc.geo.rails.0,
        base_y + bc.geo.rails.1,
        nodes_y + nc.rails.0,
        nodes_y + nc.rails.1,
    ];
    for y in n_rails {
        c.rect(layers::MET1, super::rail(y, bus_l, x0 + BUS_W));
        contacts::via1(&mut c, bus_l, y);
        contacts::via2(&mut c, bus_l, y);
        r.pad3("VSS", (bus_l, y));
    }
    let vss_bus = Rect::new(0, 0, BUS_W, height);
    let vdd_bus = Rect::new(xr, 0, width, height);
    c.rect(layers::MET3, vss_bus);
    c.rect(layers::MET3, vdd_bus);
    r.shapes.push(("VSS".into(), layers::MET3, vss_bus));
    r.shapes.push(("VDD".into(), layers::MET3, vdd_bus));
    // the ring: hops between neighbours, the wrap from the last stage back to the first and on to the buffer
    let out = |i: usize| stages[i].apply(st.out_x, 0).0;
    let in3 = |i: usize| stages[i].apply(st.in3.0, st.in3.1);
    for i in 0..s.stages - 1 {
        let (a, b) = ((out(i), lo.y_hop), in3(i + 1));
        contacts::via2(&mut c, a.0, a.1);
        r.pad3(&ring(i), a);
        r.run3(&mut c, &ring(i), lo.y_hop, a.0, b.0);
    }
    let w = (out(s.stages - 1), lo.y_wrap);
    contacts::via2(&mut c, w.0, w.1);
    r.pad3(&last, w);
    let first = in3(0);
    r.drop3(&mut c, &last, first.0, first.1, lo.y_wrap);
    let b_in = at_buf.apply(bf.in3.0, bf.in3.1);
    r.run3(&mut c, &last, lo.y_wrap, first.0, b_in.0);
    r.check(&top_name)?;
    // pins: each over metal drawn here as well
    for k in 0..n {
        let net = format!("CTRL{k}");
        let p = nc.layout.pins().iter().find(|p| p.port == net).expect("the node row pins every CTRL");
        let rect = p.rect.transformed(&at_nodes);
        c.rect(layers::MET2, rect);
        c.pin(&net, layers::MET2, rect)?;
    }
    c.pin("VSS", layers::MET3, vss_bus)?;
    c.pin("VDD", layers::MET3, vdd_bus)?;
    for (cell, at, net) in
        [(&bias.layout, at_bias, "BAND0"), (&bias.layout, at_bias, "BAND1"), (&bf.layout, at_buf, "OUT")]
    {
        let p = cell.pins().iter().find(|p| p.port == net).expect("pinned in its cell");
        let rect = p.rect.transformed(&at);
        c.rect(layers::MET3, rect);
        c.pin(net, layers::MET3, rect)?;
    }
    let outline = Rect::new(0, 0, width, height);
    c.rect(layers::BOUNDARY, outline);
    c.outline = Some(outline);
    // netlist
    let ctrl: Vec<String> = (0..n).map(|k| format!("CTRL{k}")).collect();
    let mut nodes_nets: Vec<&str> = vec!["VDD", "VSS"];
    nodes_nets.extend(ctrl.iter().map(String::as_str));
    nodes_nets.extend(["PA", "PO"]);
    let mut body = inst("NODES", &nodes_nets, &nc.layout.name);
    body += &inst("BASE", &["PA", "VDD", "VDD", "VSS"], &bc.layout.name);
    body += &inst("BIAS", &["VDD", "VSS", "PA", "PO", "PB", "NB", "BAND0", "BAND1"], bias::NAME);
    for i in 0..s.stages {
        body += &inst(&format!("S{i}"), &["VDD", "VSS", "PB", "NB", &ring(i + s.stages - 1), &ring(i)], stage::NAME);
    }
    body += &inst("BUF", &["VDD", "VSS", &last, "OUT"], buf::NAME);
    let spice = format!(
        "* {top_name}: thermometer-tuned current-starved {}-stage ring VCO for the {n}-node CCP array\n{}{body}.ends \
         {top_name}\n",
        s.stages,
        netlist::subckt_line(&top_name, &io(n))
    );
    add(cells, c, spice);
    Ok(outline)
}
