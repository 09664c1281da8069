//! Cells `ccp_pump_e` and `ccp_pump_o`: one node's pump slice (study/pump/pump_cells.spice), ports in the study's
//! order VDD VSS UP UPB DN DNB LEFT RIGHT NODE PBIAS NBIAS.
//!
//! Floorplan of the even slice (the odd one is its mirror image about its vertical centre line, so that in both
//! the LEFT line stands left of the RIGHT line, as the top's node tracks need):
//! - N row at the bottom, chains R0 on the VSS rail, left to right NE, NSA, NSB, NW (each chain's drain joins the
//!   next one's source along the pad row, `mos::placed::link_last_d`); right of NW a met1 riser carries NODE up. NE stands
//!   on the rail, as PE does, so that the node does not recharge the source's drain at every DN edge (study/nhalf);
//! - P row at the top, chains turned R180 under the VDD rail, left to right PW, PSB, PSA, PE (source on the right);
//!   PW's drain column climbs down as NODE's second riser; a filler nwell runs to the right edge;
//! - the channel between them: nine met2 levels, from the P row down PBIAS, UPB, DNB, NODE (local), A, B (the top's
//!   node tracks), UP, DN, NBIAS. Every gate drops to its line in met1 with a via1 there; the LEFT (PW's gate) and
//!   RIGHT (NW's gate) lines are met1 verticals across levels A and B, where the top lands its node tracks. The
//!   supply and control lines run the slice's full width, so side-by-side slices join them.
//!
//! Layers: li, met1 and met2 only.

use super::super::mos::placed::{Placed, link_last_d, rail, width};
use super::super::mos::route::{Metal, path};
use super::super::mos::{Chain, PAD, PAD_Y};
use super::PumpSizes;
use crate::netlist;
use layout::{Cell, Direction, Orientation, Port, Rect, Transform, Use};
use sky130::contacts;
use sky130::layers;
use sky130::rules::{NWELL_ENC_PDIFF, TRACK_W};

pub const EVEN: &str = "ccp_pump_e";
pub const ODD: &str = "ccp_pump_o";
/// Pitch of the channel's met2 levels (a via1's met2 pad 0.37 um and m2.2 0.14 um, rounded up).
pub const LEVEL_PITCH: i32 = 600;
/// From a row's outline to the nearest channel level.
const CH_MARGIN: i32 = 400;
/// NODE's N-row riser stands this far right of NW's outline, and at least `EDGE_KEEP` from the slice's right edge
/// (the mirrored neighbour's riser stands as far from it on the other side).
const NODE_JOG: i32 = 100;
const EDGE_KEEP: i32 = 400;
/// From the bottom of the diffusion to the chain's bottom edge (mos.rs `DIFF_Y0`).
const DIFF_Y0: i32 = 2100;

pub fn io() -> Vec<Port> {
    let mut v = vec![Port::new("VDD", Direction::Inout, Use::Power), Port::new("VSS", Direction::Inout, Use::Ground)];
    for p in ["UP", "UPB", "DN", "DNB"] {
        v.push(Port::new(p, Direction::Input, Use::Signal));
    }
    v.push(Port::new("LEFT", Direction::Input, Use::Analog));
    v.push(Port::new("RIGHT", Direction::Input, Use::Analog));
    v.push(Port::new("NODE", Direction::Output, Use::Analog));
    v.push(Port::new("PBIAS", Direction::Input, Use::Analog));
    v.push(Port::new("NBIAS", Direction::Input, Use::Analog));
    v
}

/// A slice's landmarks (nm). y: the rails and the channel's levels; x: the LEFT, RIGHT and NODE risers of the even
/// slice (the odd slice's are mirrored: `left_x`, `right_x`, `node_x`).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct SliceFrame {
    pub width: i32,
    pub height: i32,
    pub y_vss: i32,
    pub y_vdd: i32,
    pub y_pbias: i32,
    pub y_upb: i32,
    pub y_dnb: i32,
    pub y_node: i32,
    pub y_a: i32,
    pub y_b: i32,
    pub y_up: i32,
    pub y_dn: i32,
    pub y_nbias: i32,
    pub x_left: i32,
    pub x_right: i32,
    pub x_node: i32,
}

impl SliceFrame {
    pub fn left_x(&self, odd: bool) -> i32 {
        if odd { self.width - self.x_right } else { self.x_left }
    }
    pub fn right_x(&self, odd: bool) -> i32 {
        if odd { self.width - self.x_left } else { self.x_right }
    }
    pub fn node_x(&self, odd: bool) -> i32 {
        if odd { self.width - self.x_node } else { self.x_node }
    }
    /// The level of node k's track (k = -1 and N are the end ties): even k on level A, odd k on level B.
    pub fn track_y(&self, k: i64) -> i32 {
        if k.rem_euclid(2) == 0 { self.y_a } else { self.y_b }
    }
    /// The full-width line of a control or bias net.
    pub fn line_y(&self, net: &str) -> Option<i32> {
        Some(match net {
            "PBIAS" => self.y_pbias,
            "UPB" => self.y_upb,
            "DNB" => self.y_dnb,
            "UP" => self.y_up,
            "DN" => self.y_dn,
            "NBIAS" => self.y_nbias,
            _ => return None,
        })
    }
}

/// The full-width lines, in port order.
pub const LINES: [&str; 6] = ["UP", "UPB", "DN", "DNB", "PBIAS", "NBIAS"];

/// Both slices, drawn from one floorplan.
pub struct Slices {
    pub even: Cell,
    pub odd: Cell,
    pub f: SliceFrame,
    sizes: PumpSizes,
}

impl Slices {
    pub fn draw(s: &PumpSizes) -> Result<Slices, String> {
        let (even, f) = draw_one(s, false)?;
        let (odd, fo) = draw_one(s, true)?;
        if f != fo {
            return Err("the even and odd pump slices have different frames (a compiler bug)".into());
        }
        Ok(Slices { even, odd, f, sizes: s.clone() })
    }

    /// Each device's nets (S, G, D, B) in the even or the odd slice.
    pub fn nets(odd: bool) -> [(&'static str, [&'static str; 4]); 8] {
        let (pe_g, pw_g, nw_g, ne_g) =
            if odd { ("DNB", "RIGHT", "LEFT", "UP") } else { ("UPB", "LEFT", "RIGHT", "DN") };
        [
            ("PE", ["VDD", pe_g, "p0", "VDD"]),
            ("PSA", ["p0", "PBIAS", "pm", "VDD"]),
            ("PSB", ["pm", "PBIAS", "p1", "VDD"]),
            ("PW", ["p1", pw_g, "NODE", "VDD"]),
            ("NE", ["VSS", ne_g, "ne", "VSS"]),
            ("NSA", ["ne", "NBIAS", "nm", "VSS"]),
            ("NSB", ["nm", "NBIAS", "n1", "VSS"]),
            ("NW", ["n1", nw_g, "NODE", "VSS"]),
        ]
    }

    pub fn spice(&self, odd: bool) -> String {
        let name = if odd { ODD } else { EVEN };
        let what = if odd {
            "odd slice: N half = UP pump (NE gate UP, NW gate LEFT), P half = DN pump (PE gate DNB, PW gate RIGHT)"
        } else {
            "even slice: P half = UP pump (PE gate UPB, PW gate LEFT), N half = DN pump (NE gate DN, NW gate RIGHT)"
        };
        let mut s = format!(
            "* {name}: current-source pump slice (study/pump), {what}; self-cascode sources on PBIAS / NBIAS\n{}",
            netlist::subckt_line(name, &io())
        );
        for (dev, nets) in Slices::nets(odd) {
            s += &format!("X{dev} {} {}\n", nets.join(" "), self.sizes.chain(dev).name());
        }
        s += &format!(".ends {name}\n");
        s
    }
}

fn h(ch: &Chain) -> i32 {
    ch.ports().outline.y1
}

/// A gate (or a pad) dropped in met1 to level y, with a via1 there when `via`.
fn drop(c: &mut Cell, from: (i32, i32), y: i32, via: bool) -> Result<(), String> {
    path(c, Metal::M1, PAD, &[from, (from.0, y)])?;
    if via {
        contacts::via1(c, from.0, y);
    }
    Ok(())
}

fn draw_one(s: &PumpSizes, odd: bool) -> Result<(Cell, SliceFrame), String> {
    let name = if odd { ODD } else { EVEN };
    let mut c = Cell::with_ports(name, io())?;
    let [pe, psa, psb, pw, ne, nsa, nsb, nw] = ["PE", "PSA", "PSB", "PW", "NE", "NSA", "NSB", "NW"].map(|d| s.chain(d));
    let n_h = [&ne, &nsa, &nsb, &nw].into_iter().map(h).max().unwrap_or(0);
    let p_h = [&pe, &psa, &psb, &pw].into_iter().map(h).max().unwrap_or(0);
    // the channel's levels, bottom up
    let y_nbias = n_h + CH_MARGIN;
    let lv = |k: i32| y_nbias + k * LEVEL_PITCH;
    let (y_dn, y_up, y_b, y_a, y_node, y_dnb, y_upb, y_pbias) =
        (lv(1), lv(2), lv(3), lv(4), lv(5), lv(6), lv(7), lv(8));
    let y_top = y_pbias + CH_MARGIN + p_h;
    // N row, R0, left to right
    let mut x = 0;
    let mut n_row = Vec::new();
    for ch in [&ne, &nsa, &nsb, &nw] {
        n_row.push(Placed::new(ch.clone(), Transform::shift(x, 0)));
        x += width(ch);
    }
    let n_end = x;
    // P row, R180 under the top edge, left to right
    let mut x = 0;
    let mut p_row = Vec::new();
    for ch in [&pw, &psb, &psa, &pe] {
        p_row.push(Placed::new(ch.clone(), Transform::new(Orientation::R180, x + width(ch), y_top)));
        x += width(ch);
    }
    let p_end = x;
    let (mne, mnsa, mnsb, mnw) = (&n_row[0], &n_row[1], &n_row[2], &n_row[3]);
    let (mpw, mpsb, mpsa, mpe) = (&p_row[0], &p_row[1], &p_row[2], &p_row[3]);
    let x_node = n_end + NODE_JOG;
    let w = (x_node + EDGE_KEEP).max(p_end);
    let w = (w + 9) / 10 * 10;
    for p in n_row.iter().chain(&p_row) {
        p.place(&mut c);
    }
    // sources on their rails, the rails across the slice
    mne.tie_rail(&mut c, 0)?;
    mpe.tie_rail(&mut c, 0)?;
    let (y_vss, y_vdd) = (mne.rail_y(), mpe.rail_y());
    c.rect(layers::MET1, rail(y_vss, 0, w));
    c.rect(layers::MET1, rail(y_vdd, 0, w));
    // the P row's nwell on to the right edge (the neighbour's filler meets it)
    if w > p_end {
        c.rect(layers::NWELL, Rect::new(p_end, y_top - (DIFF_Y0 + pe.w + NWELL_ENC_PDIFF), w, y_top));
    }
    // the series links, drain to the next source along the pad row
    link_last_d(&mut c, mne, mnsa.col(0))?;
    link_last_d(&mut c, mnsa, mnsb.col(0))?;
    link_last_d(&mut c, mnsb, mnw.col(0))?;
    link_last_d(&mut c, mpe, mpsa.col(0))?;
    link_last_d(&mut c, mpsa, mpsb.col(0))?;
    link_last_d(&mut c, mpsb, mpw.col(0))?;
    // gates to their lines: the sources to PBIAS / NBIAS (one copy's gate; the chain ties the others), the
    // enables to their control lines
    let last = |p: &Placed| p.chain.m - 1;
    for (p, y) in [(mpsa, y_pbias), (mpsb, y_pbias), (mnsa, y_nbias), (mnsb, y_nbias)] {
        drop(&mut c, p.gate(last(p)), y, true)?;
    }
    drop(&mut c, mpe.gate(0), if odd { y_dnb } else { y_upb }, true)?;
    drop(&mut c, mne.gate(0), if odd { y_up } else { y_dn }, true)?;
    // LEFT and RIGHT: the switches' gates as met1 risers across both node levels
    let (gl, gr) = (mpw.gate(0), mnw.gate(0));
    drop(&mut c, gl, y_b, false)?;
    drop(&mut c, gr, y_a, false)?;
    // NODE: PW's drain column down to the local level, NW's drain out to its riser and up; met2 between them
    let dp = mpw.col(mpw.chain.m);
    drop(&mut c, dp, y_node, true)?;
    let dn = mnw.col(mnw.chain.m);
    if mnw.chain.m % 2 == 0 || mpw.chain.m % 2 == 0 {
        return Err(format!("{name}: PW and NW are drawn with their drain at the chain's end: give them an odd m"));
    }
    path(&mut c, Metal::M1, PAD, &[dn, (x_node, PAD_Y), (x_node, y_node)])?;
    contacts::via1(&mut c, x_node, y_node);
    path(&mut c, Metal::M2, TRACK_W, &[(dp.0, y_node), (x_node, y_node)])?;
    // the full-width lines
    let f = SliceFrame {
        width: w,
        height: y_top,
        y_vss,
        y_vdd,
        y_pbias,
        y_upb,
        y_dnb,
        y_node,
        y_a,
        y_b,
        y_up,
        y_dn,
        y_nbias,
        x_left: gl.0,
        x_right: gr.0,
        x_node,
    };
    let line = |y: i32| Rect::new(0, y - TRACK_W / 2, w, y + TRACK_W / 2);
    for net in LINES {
        c.rect(layers::MET2, line(f.line_y(net).unwrap_or(0)));
    }
    // odd: the mirror image
    if odd {
        let t = Transform::new(Orientation::MY, w, 0);
        for sh in c.shapes.iter_mut() {
            sh.1 = sh.1.transformed(&t);
        }
        for i in c.insts.iter_mut() {
            i.at = t.compose(&i.at);
        }
    }
    // pins: the rails, the lines, and the three risers over both node levels
    let half = PAD / 2;
    let riser = |x: i32| Rect::new(x - half, y_b - half, x + half, y_a + half);
    c.pin("VDD", layers::MET1, rail(y_vdd, 0, w))?;
    c.pin("VSS", layers::MET1, rail(y_vss, 0, w))?;
    for net in LINES {
        c.pin(net, layers::MET2, line(f.line_y(net).unwrap_or(0)))?;
    }
    c.pin("LEFT", layers::MET1, riser(f.left_x(odd)))?;
    c.pin("RIGHT", layers::MET1, riser(f.right_x(odd)))?;
    c.pin("NODE", layers::MET1, riser(f.node_x(odd)))?;
    c.outline = Some(Rect::new(0, 0, w, y_top));
    Ok((c, f))
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn frame_fits_the_mim_and_the_risers_keep_their_order() {
        let sl = Slices::draw(&PumpSizes::default()).unwrap();
        let f = sl.f;
        println!("{f:?}");
        assert!(f.width <= 26_000 && f.height <= 29_000, "{f:?}");
        for odd in [false, true] {
            assert!(f.left_x(odd) + 1000 < f.right_x(odd), "{f:?}");
        }
    }
}
