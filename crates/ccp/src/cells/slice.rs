//! Cell `ccp_slice_e` / `ccp_slice_o`: one node of the cascaded charge pump (Allan thesis, Figure 4.1 with the
//! inverting code of section 4.2.1): a P stack, an N stack and the node's MiM capacitor.
//! Even slice: P = UP pump (enable UPB, switch LEFT), N = DN pump (enable DN, switch RIGHT).
//! Odd slice:  N = UP pump (enable UP, switch LEFT),   P = DN pump (enable DNB, switch RIGHT).
//! Rows from the bottom: VDD rail + n-tap, DNB and UPB tracks (met1), P row, channel with the node tracks B and A
//! (met2, drawn by the tiler), N row, UP and DN tracks, VSS rail + p-tap, the MiM capacitor under a met4 VSS sheet.

use super::cap::{self, Cap};
use super::stack::{Polarity, Stack, StackPorts};
use crate::netlist;
use layout::{Cell, Direction, Orientation, Port, Rect, Transform, Use};
use sky130::contacts;
use sky130::layers;
use sky130::rules::*;

/// Left edge of the left stack's diffusion in the slice.
const XS: i32 = 600;

/// Vertical and horizontal landmarks shared by every slice of one array (nm, slice frame).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Frame {
    pub pitch: i32,
    pub y_vdd: i32,
    pub y_dnb: i32,
    pub y_upb: i32,
    pub y_p0: i32,
    pub y_track_b: i32,
    pub y_track_a: i32,
    pub y_n0: i32,
    pub y_up: i32,
    pub y_dn: i32,
    pub y_vss: i32,
    pub y_cap0: i32,
    pub bottom: i32,
    pub top: i32,
    /// x of the left and right switch contacts and of the node riser
    pub x_l: i32,
    pub x_r: i32,
    pub x_riser: i32,
    /// x of the two drain contacts (left stack, right stack)
    pub x_drain: [i32; 2],
    /// x of the two VSS via stacks to the met4 sheet
    pub x_vss_stack: [i32; 2],
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Slice {
    pub odd: bool,
    pub pstack: Stack,
    pub nstack: Stack,
    pub cap: Cap,
    pub frame: Frame,
}

impl Frame {
    pub fn new(p: &Stack, n: &Stack, cap: &Cap) -> Frame {
        let ltot = p.ports().ltot.max(n.ports().ltot);
        let pitch = (cap.w + CAPM_MET3_ENC * 2 + CAPM_OTHER_MET3_SP + 20).max(2 * (XS + ltot) + 1200);
        let pitch = (pitch + 9) / 10 * 10; // keep pitch/2 on grid
        let y_p0 = 2500;
        let y_p1 = y_p0 + p.w;
        let y_track_b = y_p1 + 1000;
        let y_track_a = y_track_b + 600;
        let y_n0 = y_track_a + 700 + POLYCONT_NDIFF_SP + LICON / 2;
        let y_n1 = y_n0 + n.w;
        let y_vss = y_n1 + 2300;
        let y_cap0 = y_vss + 2100;
        let x_l = XS + p.ports().sw_pad.0;
        let x_d = XS + p.ports().drain_pad.0;
        Frame {
            pitch,
            y_vdd: RAIL_W / 2,
            y_dnb: 1000,
            y_upb: 1600,
            y_p0,
            y_track_b,
            y_track_a,
            y_n0,
            y_up: y_n1 + 1000,
            y_dn: y_n1 + 1600,
            y_vss,
            y_cap0,
            bottom: -200,
            top: y_cap0 + cap.l + 200,
            x_l,
            x_r: pitch - x_l,
            x_riser: pitch / 2,
            x_drain: [x_d, pitch - x_d],
            x_vss_stack: [2000, pitch - 2000],
        }
    }
    pub fn track_y(&self, node: i64) -> i32 {
        if node.rem_euclid(2) == 0 { self.y_track_a } else { self.y_track_b }
    }
}

impl Slice {
    pub fn name(&self) -> String {
        if self.odd { "ccp_slice_o" } else { "ccp_slice_e" }.to_string()
    }

    /// The two stacks, placed so that the UP pump's switch sits left (at x_l, fed by node k-1) and the DN pump's
    /// right (at x_r, fed by node k+1): P is the UP pump in an even slice, N in an odd one; the other is mirrored
    /// about the y axis (MY), so its switch faces the right-hand neighbour and its pads keep their side of the row.
    fn placements(&self) -> [(Stack, Transform); 2] {
        let f = &self.frame;
        let normal = |s: &Stack, y| (*s, Transform::shift(XS, y));
        let mirror = |s: &Stack, y| (*s, Transform::new(Orientation::MY, f.pitch - XS, y));
        if self.odd {
            [mirror(&self.pstack, f.y_p0), normal(&self.nstack, f.y_n0)]
        } else {
            [normal(&self.pstack, f.y_p0), mirror(&self.nstack, f.y_n0)]
        }
    }

    /// Inset of the capacitor's via columns: they sit right above the VSS via stacks.
    pub fn cap_inset(&self) -> i32 {
        self.frame.x_vss_stack[0] - (self.frame.pitch - self.cap.w) / 2
    }

    /// Ports VDD VSS UP UPB DN DNB LEFT RIGHT NODE, in the subcircuit's order: LEFT and RIGHT are the neighbour
    /// nodes k-1 and k+1, NODE the slice's own.
    pub fn io(&self) -> Vec<Port> {
        let mut v =
            vec![Port::new("VDD", Direction::Inout, Use::Power), Port::new("VSS", Direction::Inout, Use::Ground)];
        for n in ["UP", "UPB", "DN", "DNB"] {
            v.push(Port::new(n, Direction::Input, Use::Signal));
        }
        v.push(Port::new("LEFT", Direction::Input, Use::Analog));
        v.push(Port::new("RIGHT", Direction::Input, Use::Analog));
        v.push(Port::new("NODE", Direction::Output, Use::Analog));
        v
    }

    pub fn draw(&self) -> Result<Cell, String> {
        let f = self.frame;
        let mut c = Cell::with_ports(self.name(), self.io())?;
        let full = |y0: i32, y1: i32| Rect::new(0, y0, f.pitch, y1);
        // supply rails with their taps
        c.rect(layers::MET1, full(f.y_vdd - RAIL_W / 2, f.y_vdd + RAIL_W / 2));
        c.rect(layers::MET1, full(f.y_vss - RAIL_W / 2, f.y_vss + RAIL_W / 2));
        for (y, implant) in [(f.y_vdd, layers::NSDM), (f.y_vss, layers::PSDM)] {
            // the tap stops short of the slice edge so the well encloses it at the array's ends (diff/tap.10)
            let inset = NWELL_ENC_NTAP + 70;
            c.rect(layers::TAP, Rect::new(inset, y - TAP_W / 2, f.pitch - inset, y + TAP_W / 2));
            c.rect(implant, full(y - TAP_W / 2 - IMPLANT_ENC, y + TAP_W / 2 + IMPLANT_ENC));
            c.rect(layers::LI, full(y - LI_PAD / 2, y + LI_PAD / 2));
            let mut x = 500;
            while x < f.pitch - 300 {
                c.rect(layers::LICON, Rect::centered(x, y, LICON, LICON));
                c.rect(layers::MCON, Rect::centered(x, y, MCON, MCON));
                x += 1000;
            }
        }
        // one well over the n-tap and the P row (each P stack also draws its own, for Magic's cell-by-cell reading)
        c.rect(
            layers::NWELL,
            full(f.y_vdd - TAP_W / 2 - NWELL_ENC_NTAP - 45, f.y_p0 + self.pstack.w + NWELL_ENC_PDIFF + 20),
        );
        // control tracks
        for y in [f.y_dnb, f.y_upb, f.y_up, f.y_dn] {
            c.rect(layers::MET1, full(y - TRACK_W / 2, y + TRACK_W / 2));
        }
        let own = f.track_y(if self.odd { 1 } else { 0 });
        let other = f.track_y(if self.odd { 0 } else { 1 });
        for (stack, t) in &self.placements() {
            c.place(&stack.name(), *t);
            let p: StackPorts = stack.ports();
            let at = |pt: (i32, i32)| t.apply(pt.0, pt.1);
            let is_p = stack.pol == Polarity::P;
            // rail strap in li, under the control tracks, to the tap
            let rl = p.rail_li.transformed(t);
            let strap =
                if is_p { Rect::new(rl.x0, f.y_vdd, rl.x1, rl.y1) } else { Rect::new(rl.x0, rl.y0, rl.x1, f.y_vss) };
            c.rect(layers::LI, strap);
            // enable gate: li down (P) or up (N) to its control track, mcon onto the track
            let (ex, ey) = at(p.en_pad);
            // the UP pump is the P stack of an even slice and the N stack of an odd one
            let is_up_pump = is_p != self.odd;
            let track = match (is_p, is_up_pump) {
                (true, true) => f.y_upb,
                (true, false) => f.y_dnb,
                (false, true) => f.y_up,
                (false, false) => f.y_dn,
            };
            c.rect(layers::LI, Rect::new(ex - LI_PAD / 2, ey, ex + LI_PAD / 2, track));
            contacts::mcon(&mut c, ex, track);
            // drain: met1 to the node's own track
            let (dx, dy) = at(p.drain_pad);
            c.rect(layers::MET1, Rect::new(dx - MET1_PAD / 2, dy, dx + MET1_PAD / 2, own));
            contacts::via1(&mut c, dx, own);
            // switch gate: met1 to the neighbour's track (the other one)
            let (sx, sy) = at(p.sw_pad);
            c.rect(layers::MET1, Rect::new(sx - MET1_PAD / 2, sy, sx + MET1_PAD / 2, other));
            contacts::via1(&mut c, sx, other);
        }
        // node riser in met2 from the own track to the capacitor plate
        let xr = f.x_riser;
        contacts::via1(&mut c, xr, own);
        let via2_y = f.y_cap0 + cap::VIA2_Y;
        c.rect(layers::MET2, Rect::new(xr - MET2_PAD / 2, own, xr + MET2_PAD / 2, via2_y));
        contacts::via2(&mut c, xr, via2_y);
        // node capacitor; its top plate goes to VSS by two met4 straps down to via stacks on the VSS rail
        let cap_x = (f.pitch - self.cap.w) / 2;
        c.place(&self.cap.name(), Transform::shift(cap_x, f.y_cap0));
        for x in f.x_vss_stack {
            contacts::via1(&mut c, x, f.y_vss);
            c.rect(layers::MET2, Rect::new(x - MET2_PAD / 2, f.y_vss, x + MET2_PAD / 2, f.y_vss + 500));
            contacts::via2(&mut c, x, f.y_vss + 500);
            contacts::via3(&mut c, x, f.y_vss + 500);
            c.rect(
                layers::MET4,
                Rect::new(x - MET4_STRAP / 2, f.y_vss + 500, x + MET4_STRAP / 2, f.y_cap0 + self.cap.l),
            );
        }
        c.outline = Some(Rect::new(0, f.bottom, f.pitch, f.top));
        Ok(c)
    }

    /// SPICE subcircuit on the ports of `io`.
    pub fn spice(&self) -> String {
        let (p, n) = (self.pstack.name(), self.nstack.name());
        let body = if self.odd {
            format!("XN VSS LEFT UP NODE VSS {n}\nXP VDD RIGHT DNB NODE VDD {p}\n")
        } else {
            format!("XP VDD LEFT UPB NODE VDD {p}\nXN VSS RIGHT DN NODE VSS {n}\n")
        };
        let cap = format!("XC VSS NODE {}\n", self.cap.name());
        format!(
            "* {name}: one CCP node ({kind} slice)\n{header}{body}{cap}.ends {name}\n",
            name = self.name(),
            header = netlist::subckt_line(&self.name(), &self.io()),
            kind = if self.odd { "odd" } else { "even" },
        )
    }
}
