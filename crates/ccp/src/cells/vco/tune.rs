//! Cell `vco_tune_n{N}`: the N tuning pairs and the base pair as one dense array of vertical lvt NMOS columns.
//! Each unit is a diffusion column `nu_w` wide in x, current along y: VSS source at the bottom, the degeneration
//! gate (VDD, `nd_l` tall), the mid node, the tuning gate (`nt_l` tall), the drain at the top. Gates are horizontal
//! poly strips across the columns: one VDD strip under every unit, one CTRLk strip a node over its m units, one
//! VDD strip over the base pair's. Groups left to right: node 0 .. node N-1 (so the CTRL pins, met2 on the top
//! edge, come in node order), then the base pair.
//!
//! Bottom up (every unit's diffusion is split at the mid node, so that a p-tap row can sit between the halves:
//! LU.2 wants every n-diffusion within 15 um of a p-tap, and a column is over 40 um tall):
//! - the bottom tap row: tap, li and a met1 rail (VSS); each source joins it in li;
//! - the lower half: S contact, the VDD strip, the lower mid-node contact;
//! - the middle tap row (li only; the mid-node met1 links of each column cross it);
//! - the upper half: the upper mid-node contact, the CTRL (base: VDD) strip, the drain contact;
//! - the top tap row (li only).
//!
//! A group's mid nodes and drains are tied in li across its columns (the schematic's m units share them). Drains
//! reach the PA/PO met1 trunks, which run over the upper gates, by a via1-met2-via1 drop from the group's first
//! column (even nodes and the base to PA, odd nodes to PO). Each CTRL strip runs into the gap right of its group,
//! where a poly contact lifts it to met2 and a met2 line climbs to the top edge over the trunks. On the right
//! margin the VDD strips' contacts share a met1 spine; on the left one a met1 spine ties the three tap rows.
//! The top lands PA, PO, VDD and VSS on the met3 pads this cell draws (`TuneCell`).

use super::VcoSizes;
use crate::cells::mos::placed;
use crate::cells::mos::route::{self, Routes};
use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Use};
use sky130::contacts;
use sky130::layers;
use sky130::rules::*;

/// difftap.3: diffusion to tap spacing (0.27 um); the n/p implants meet halfway.
const DIFF_TAP_SP: i32 = 270;
/// Implant edge from a diffusion or tap edge, in the 0.27 um gap between them (nsd/psd enclosure 0.125).
const IMP: i32 = 135;
/// Length of a contacted diffusion end: licon.5c 0.06 + licon + licon.11 (and poly.7 asks 0.25).
const END: i32 = DIFF_ENC_LICON + LICON + LICON_GATE_SP;
/// Column pitch inside a group: a column plus difftap.3.
const COL_SP: i32 = 270;
/// A CTRL strip's poly contact: its licon this far right of its group's last column (licon.14, 0.19 um).
const GATE_CONT_DX: i32 = POLYCONT_NDIFF_SP + LICON / 2;
/// Poly around a gate contact (licon.8a).
const CONT_POLY: i32 = LICON / 2 + POLY_ENC_LICON;
/// Next group's diffusion from a CTRL contact: poly around it, poly.2, the next strip's endcap (poly.8).
const GROUP_DX: i32 = CONT_POLY + POLY_SP + POLY_ENDCAP;
/// Left margin: the VSS spine, then the first column (its met1 pads clear of the spine).
const X_VSS: i32 = 450;
const X_COL0: i32 = 800;
/// How far the tap rows stop from the left and right edges.
const TAP_INSET: i32 = 150;
/// Gate contacts sit this far under their strip's top (below the trunks); trunks this far under the drains.
const CONT_DY: i32 = 1800;
const PA_DY: i32 = 500;
const PO_DY: i32 = 1300;
/// The PA and PO met3 landings right of the VDD spine, apart by a met3 pad and its spacing.
const LAND_DX: i32 = 700;
const LAND_PITCH: i32 = 800;
/// Right margin past the PO landing.
const RIGHT_MARGIN: i32 = 400;
/// Room above the top tap row's implant (the CTRL pins' top edge).
const TOP_MARGIN: i32 = 5;

pub struct Tune<'a> {
    pub n: usize,
    pub node_m: u32,
    pub sizes: &'a VcoSizes,
}

/// The points the top lands on (met3 pads drawn here), and the cell's size.
pub struct TuneCell {
    pub layout: Cell,
    pub spice: String,
    pub routes: Routes,
    pub pa: (i32, i32),
    pub po: (i32, i32),
    pub vdd: (i32, i32),
    pub vss: (i32, i32),
    /// the VDD spine's y extent (met1 at `vdd.0`), where the top may tie VDD in met1
    pub vdd_span: (i32, i32),
    pub width: i32,
    pub height: i32,
}

/// One group of columns: node k, or the base pair.
struct Group {
    /// the drain net (PA or PO) and the upper gate net (CTRLk, or VDD)
    drain: String,
    gate: String,
    mid: String,
    /// the units' name tag (k, or B for the base pair)
    tag: String,
    /// x of each column's left diffusion edge
    cols: Vec<i32>,
}

impl Tune<'_> {
    pub fn name(&self) -> String {
        format!("vco_tune_n{}", self.n)
    }
    pub fn io(&self) -> Vec<Port> {
        let mut v =
            vec![Port::new("VDD", Direction::Inout, Use::Power), Port::new("VSS", Direction::Inout, Use::Ground)];
        v.extend((0..self.n).map(|k| Port::new(format!("CTRL{k}"), Direction::Input, Use::Analog)));
        v.push(Port::new("PA", Direction::Inout, Use::Analog));
        v.push(Port::new("PO", Direction::Inout, Use::Analog));
        v
    }
    /// The net node k's tuning device drains into.
    pub fn drain(&self, k: usize) -> String {
        if k.is_multiple_of(2) { "PA".into() } else { "PO".into() }
    }

    fn groups(&self) -> Vec<Group> {
        let s = self.sizes;
        let pitch = s.nu_w + COL_SP;
        let mut x = X_COL0;
        let mut out = Vec::new();
        let mut add = |m: u32, drain: String, gate: String, mid: String, tag: String, x: &mut i32| {
            let cols: Vec<i32> = (0..m as i32).map(|i| *x + i * pitch).collect();
            *x = cols[cols.len() - 1] + s.nu_w + GATE_CONT_DX + GROUP_DX;
            out.push(Group { drain, gate, mid, tag, cols });
        };
        for k in 0..self.n {
            add(self.node_m, self.drain(k), format!("CTRL{k}"), format!("ns{k}"), k.to_string(), &mut x);
        }
        add(s.base_m, "PA".into(), "VDD".into(), "nsb".into(), "B".into(), &mut x);
        out
    }

    pub fn draw(&self) -> Result<TuneCell, String> {
        let s = self.sizes;
        let name = self.name();
        for (what, l) in [("nt_l", s.nt_l), ("nd_l", s.nd_l)] {
            if l < CONT_DY + CONT_POLY + END {
                return Err(format!(
                    "cell {name}: {what} = {l} nm leaves no room for the gate contact under the trunks; give at \
                     least {} nm, or draw short tuning devices with mos::Chain",
                    CONT_DY + CONT_POLY + END
                ));
            }
        }
        let w = s.nu_w;
        let groups = self.groups();
        let last_col = |g: &Group| g.cols[g.cols.len() - 1];
        let cx = |x0: i32| x0 + w / 2;
        // y levels, bottom up
        let rb = super::mos_rail_y();
        let yd0 = rb + TAP_W / 2 + DIFF_TAP_SP;
        let y_s = yd0 + DIFF_ENC_LICON + LICON / 2;
        let ydg0 = yd0 + END;
        let ydg1 = ydg0 + s.nd_l;
        let y_nlo = ydg1 + LICON_GATE_SP + LICON / 2;
        let ydm = ydg1 + END;
        let y_tm = ydm + DIFF_TAP_SP + TAP_W / 2;
        let ytd0 = y_tm + TAP_W / 2 + DIFF_TAP_SP;
        let y_nhi = ytd0 + DIFF_ENC_LICON + LICON / 2;
        let ytg0 = ytd0 + END;
        let ytg1 = ytg0 + s.nt_l;
        let y_d = ytg1 + LICON_GATE_SP + LICON / 2;
        let ytd1 = ytg1 + END;
        let y_tt = ytd1 + DIFF_TAP_SP + TAP_W / 2;
        let height = (y_tt + TAP_W / 2 + IMP + TOP_MARGIN + 9) / 10 * 10;
        let (y_pa, y_po) = (y_d - PA_DY, y_d - PO_DY);
        let (y_cd, y_ct) = (ydg1 - CONT_DY, ytg1 - CONT_DY);
        // x: the VDD spine right of the base pair, the landings right of it
        let base = groups.last().expect("the base pair is a group");
        let x_vdd = last_col(base) + w + GATE_CONT_DX;
        let x_pa = x_vdd + LAND_DX;
        let x_po = x_pa + LAND_PITCH;
        let width = x_po + MET3_PAD / 2 + RIGHT_MARGIN;
        let mut c = Cell::with_ports(&name, self.io())?;
        let mut r = Routes::default();
        // tap rows (bottom: li and met1 rail; middle and top: li), each with its implant
        for (y, rail) in [(rb, true), (y_tm, false), (y_tt, false)] {
            let tap = Rect::new(TAP_INSET, y - TAP_W / 2, width - TAP_INSET, y + TAP_W / 2);
            c.rect(layers::TAP, tap);
            c.rect(layers::PSDM, Rect::new(0, (tap.y0 - IMP).max(0), width, tap.y1 + IMP));
            c.rect(layers::LI, Rect::new(TAP_INSET, y - LI_PAD / 2, width - TAP_INSET, y + LI_PAD / 2));
            let mut x = tap.x0 + 120 + LICON / 2;
            while x + LICON / 2 + 120 <= tap.x1 {
                c.rect(layers::LICON, Rect::centered(x, y, LICON, LICON));
                x += 500;
            }
            if rail {
                c.rect(layers::MET1, placed::rail(y, 0, width));
                let mut x = tap.x0 + 120 + LICON / 2;
                while x + LICON / 2 + 120 <= tap.x1 {
                    c.rect(layers::MCON, Rect::centered(x, y, MCON, MCON));
                    x += 500;
                }
            } else {
                contacts::mcon(&mut c, X_VSS, y);
            }
        }
        // VSS spine: the three tap rows, landed on met3 halfway up
        route::m1(&mut c, &[(X_VSS, rb), (X_VSS, y_tt)])?;
        let vss = (X_VSS, y_tm);
        contacts::via1(&mut c, vss.0, vss.1);
        contacts::via2(&mut c, vss.0, vss.1);
        r.pad3("VSS", vss);
        // the two halves' implant and lvtn
        let (x_first, x_last) = (groups[0].cols[0], last_col(base) + w);
        for (y0, y1, g0, g1) in [(yd0, ydm, ydg0, ydg1), (ytd0, ytd1, ytg0, ytg1)] {
            c.rect(layers::NSDM, Rect::new(0, y0 - IMP, width, y1 + IMP));
            c.rect(
                layers::LVTN,
                Rect::new(x_first - LVTN_ENC_GATE, g0 - LVTN_ENC_GATE, x_last + LVTN_ENC_GATE, g1 + LVTN_ENC_GATE),
            );
        }
        // columns: two diffusions each, contacts at both ends of both
        let mut body = String::new();
        for g in &groups {
            for &x in &g.cols {
                let xc = cx(x);
                c.rect(layers::DIFF, Rect::new(x, yd0, x + w, ydm));
                c.rect(layers::DIFF, Rect::new(x, ytd0, x + w, ytd1));
                for y in [y_s, y_nlo, y_nhi, y_d] {
                    c.rect(layers::LICON, Rect::centered(xc, y, LICON, LICON));
                }
                // source down to the rail in li
                c.rect(layers::LI, Rect::new(xc - LI_PAD / 2, rb, xc + LI_PAD / 2, y_s + LI_PAD / 2));
                // mid node across the middle tap row in met1
                contacts::mcon(&mut c, xc, y_nlo);
                contacts::mcon(&mut c, xc, y_nhi);
                route::m1(&mut c, &[(xc, y_nlo), (xc, y_nhi)])?;
            }
            // the group's mid nodes and drains tied in li
            let (a, b) = (cx(g.cols[0]), cx(last_col(g)));
            for y in [y_nlo, y_nhi, y_d] {
                c.rect(layers::LI, Rect::new(a - LI_PAD / 2, y - LI_PAD / 2, b + LI_PAD / 2, y + LI_PAD / 2));
            }
            // upper gate strip, from the first column's endcap to its contact right of the group
            let xg = last_col(g) + w + GATE_CONT_DX;
            c.rect(layers::POLY, Rect::new(g.cols[0] - POLY_ENDCAP, ytg0, xg + CONT_POLY, ytg1));
            contacts::poly_contact(&mut c, xg, y_ct);
            contacts::mcon(&mut c, xg, y_ct);
            // a group's columns share their drain, gate and mid node: one device each with m (the simulator
            // evaluates it once; netgen merges the drawn columns to the same)
            let (u, m) = (&g.tag, g.cols.len());
            body += &format!(
                "XT{u} {} {} {} VSS {} m={m}\nXD{u} {} VDD VSS VSS {} m={m}\n",
                g.drain,
                g.gate,
                g.mid,
                dev(s.nu_w, s.nt_l),
                g.mid,
                dev(s.nu_w, s.nd_l)
            );
            // drain: the first column down to its trunk
            let y = if g.drain == "PA" { y_pa } else { y_po };
            contacts::mcon(&mut c, a, y_d);
            // as wide as the via pads: a narrower line leaves notches between them (met2.2)
            let h = MET2_PAD / 2;
            c.rect(layers::MET2, Rect::new(a - h, y - h, a + h, y_d + h));
            contacts::via1(&mut c, a, y_d);
            contacts::via1(&mut c, a, y);
        }
        // the VDD strip under every unit, its contact on the VDD spine with the base pair's upper strip
        c.rect(layers::POLY, Rect::new(x_first - POLY_ENDCAP, ydg0, x_vdd + CONT_POLY, ydg1));
        contacts::poly_contact(&mut c, x_vdd, y_cd);
        contacts::mcon(&mut c, x_vdd, y_cd);
        route::m1(&mut c, &[(x_vdd, y_cd), (x_vdd, y_ct)])?;
        let vdd = (x_vdd, y_tm);
        contacts::via1(&mut c, vdd.0, vdd.1);
        contacts::via2(&mut c, vdd.0, vdd.1);
        r.pad3("VDD", vdd);
        // PA and PO trunks over the upper gates, to their met3 landings
        let x0 = cx(groups[0].cols[0]);
        for (net, y, x) in [("PA", y_pa, x_pa), ("PO", y_po, x_po)] {
            c.rect(layers::MET1, Rect::new(x0 - TRACK_W / 2, y - TRACK_W / 2, x + TRACK_W / 2, y + TRACK_W / 2));
            contacts::via1(&mut c, x, y);
            contacts::via2(&mut c, x, y);
            r.pad3(net, (x, y));
        }
        // CTRL: each node's contact up to the top edge in met2, the pin at its end
        for (k, g) in groups[..self.n].iter().enumerate() {
            let xg = last_col(g) + w + GATE_CONT_DX;
            let net = format!("CTRL{k}");
            contacts::via1(&mut c, xg, y_ct);
            route::m2(&mut c, &[(xg, y_ct), (xg, height - TRACK_W / 2)])?;
            let pin = Rect::new(xg - TRACK_W / 2, height - TRACK_W, xg + TRACK_W / 2, height);
            c.rect(layers::MET2, pin);
            c.pin(&net, layers::MET2, pin)?;
        }
        r.check(&name)?;
        c.pin("VDD", layers::MET1, Rect::centered(x_vdd, y_tm, TRACK_W, TRACK_W))?;
        c.pin("VSS", layers::MET1, placed::rail(rb, 0, width))?;
        c.pin("PA", layers::MET1, Rect::centered(x_pa, y_pa, TRACK_W, TRACK_W))?;
        c.pin("PO", layers::MET1, Rect::centered(x_po, y_po, TRACK_W, TRACK_W))?;
        let outline = Rect::new(0, 0, width, height);
        c.outline = Some(outline);
        let spice = format!(
            "* {name}: {} tuning pairs (node k: CTRLk gate over a VDD-gated degeneration device, even nodes into \
             PA, odd into PO) and the base pair (both gates VDD, into PA), {} unit columns\n{}{body}.ends {name}\n",
            self.n,
            groups.iter().map(|g| g.cols.len()).sum::<usize>(),
            netlist::subckt_line(&name, &self.io())
        );
        Ok(TuneCell {
            layout: c,
            spice,
            routes: r,
            pa: (x_pa, y_pa),
            po: (x_po, y_po),
            vdd,
            vss,
            vdd_span: (y_cd, y_ct),
            width,
            height,
        })
    }
}

/// One unit device of the array.
fn dev(w: i32, l: i32) -> String {
    format!("sky130_fd_pr__nfet_01v8_lvt w={} l={}", w as f64 / 1000.0, l as f64 / 1000.0)
}
