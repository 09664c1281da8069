//! Cell `ccp_mos_*`: a series chain of 1 to 4 lvt MOS devices of one polarity on one diffusion strip, with its own
//! tap rail, the device-level primitive the VCO is drawn from (a starved stage is rail - starve - switch - out).
//! S - G0 - G1 - ... - D: each device has its own L and its own gate; S (the rail end) and D (the out end) are
//! contacted, every gate ends in a poly contact. `m` copies share the diffusion: copy j is mirrored when j is odd,
//! so neighbouring copies share their end contact (S D S D ...), and internal straps tie the copies together.
//!
//! Local frame (nm), from the bottom; P and N are drawn alike (flip a P row with MX to put its rail on top):
//! - y 0: outline; the tap rail (B) at `RAIL_Y`: tap, li and a met1 rail across the whole width, so a row of
//!   abutting chains shares one rail and every chain stands DRC-clean on its own (nwell.4, LU.2, LU.3);
//! - `Y_DSTRAP`, `Y_SSTRAP`: the met2 straps joining the copies' D and S contacts (drawn only when m > 1);
//! - `DIFF_Y0`: the diffusion, W tall; every S/D contact has a met1 pad at `PAD_Y`, the same in every chain;
//! - the gate row above the diffusion: a poly contact with a met1 pad per gate; with m > 1, one met2 track per
//!   gate above it ties the copies' gates.
//!
//! Rows: chains of one polarity abut side by side and share the rail (the implants and lvtn stay `EDGE` - 0.18 um
//! inside, P's nwell runs to the edges and merges); a P row flipped with MX meets an N row top to top. N and P
//! chains must not abut side by side: their rails would short.

pub mod placed;
pub mod route;
pub mod trunks;

use super::stack::Polarity;
use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Use};
use sky130::contacts;
use sky130::layers;
use sky130::rules::*;

/// Largest number of devices in one chain (a starved stage has two; a trim switch in series makes three).
pub const MAX_DEVICES: usize = 4;
/// Largest number of parallel copies.
pub const MAX_M: u32 = 16;
/// Sizes the chain accepts (nm); the models are binned far beyond, these keep one licon column and one gate
/// contact per device reasonable.
pub const MAX_W_NM: i32 = 20_000;
pub const MAX_L_NM: i32 = 20_000;

/// Centre of the tap rail: the ntap keeps the nwell's 0.18 um enclosure inside the cell (diff/tap.10).
pub const RAIL_Y: i32 = 400;
/// Centres of the met2 straps that join the copies' D and S contacts (m > 1), between the rail and the diffusion.
pub const Y_DSTRAP: i32 = 1000;
pub const Y_SSTRAP: i32 = 1600;
/// Bottom of the diffusion: the S strap's via pads and the tap implant stay below its implant.
pub const DIFF_Y0: i32 = 2100;
/// Centre of every S/D contact's met1 pad: low in the strip, so it is the same in every chain (W >= 0.42 um).
pub const PAD_Y: i32 = DIFF_Y0 + 210;
/// Side of the square met1 pad on every contact (S, D, each gate): where a caller lands its wire or via1.
pub const PAD: i32 = MET1_PAD;
/// Left and right margin of the diffusion: 0.34 um from a neighbour's nwell (diff/tap.9) plus room for the
/// implants (nsd.2/psd.2 0.38 um apart when two cells abut) and lvtn (lvtn.2).
pub const EDGE: i32 = 400;
/// The tap strip stops this far from the left and right edges: a p-tap keeps 0.13 um from a neighbour's nwell
/// (diff/tap.11) and an n-tap its 0.18 um inside its own (diff/tap.10).
const TAP_INSET: i32 = 300;
/// Pitch of the gate tracks above the gate row (met2 pad 0.37 + m2.2 0.14, rounded up).
pub const TRACK_PITCH: i32 = 600;
/// li.3: local interconnect spacing.
const LI_SP: i32 = 170;
/// Room kept above the topmost shape (npc.2 asks 0.27 um between two cells' npc when they abut top to top).
const TOP_MARGIN: i32 = 200;
/// Tap contacts along the rail.
const TAP_LICON_PITCH: i32 = 500;
/// licon.7: tap enclosure of its licon.
const TAP_ENC_LICON: i32 = 120;

/// A series chain of lvt devices: `pol`, diffusion width `w`, one L a device from S to D, `m` copies in parallel.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Chain {
    pub pol: Polarity,
    /// W of every device (nm)
    pub w: i32,
    /// L of each device from the S end to the D end (nm), 1 to `MAX_DEVICES` of them
    pub l: Vec<i32>,
    /// copies in parallel, drawn on the same diffusion
    pub m: u32,
}

/// Where a chain's terminals land, in its local frame (nm). Every point is the centre of a `PAD` x `PAD` met1 pad
/// over an mcon; `s`, `d` and `g` are copy 0's, the pads the pins sit on.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ChainPorts {
    pub s: (i32, i32),
    pub d: (i32, i32),
    /// one a device, G0 first (the S end)
    pub g: Vec<(i32, i32)>,
    /// the met1 tap rail (B): the whole width, `RAIL_W` tall, centred on `RAIL_Y`
    pub rail: Rect,
    /// the diffusion strip
    pub diff: Rect,
    /// outline: (0, 0) to (width, height)
    pub outline: Rect,
}

/// One gate as drawn: its device index in the chain and its x extent.
#[derive(Clone, Copy, Debug)]
struct Gate {
    dev: usize,
    x0: i32,
    x1: i32,
}

impl Gate {
    /// Centre of its contact, on the grid (the contact sits 0-2.5 nm left of the gate's middle for an odd L/2).
    fn cx(&self) -> i32 {
        let half = (self.x1 - self.x0) / 2;
        self.x0 + half - half.rem_euclid(GRID)
    }
}

/// Everything `draw` places, from the sizes alone.
struct Plan {
    /// x centres of the m + 1 contact columns: even ones are S, odd ones D
    cols: Vec<i32>,
    gates: Vec<Gate>,
    diff: Rect,
    y_gate: i32,
    /// y of each gate's met2 track (m > 1)
    y_track: Vec<i32>,
    width: i32,
    height: i32,
}

impl Chain {
    /// A chain from sizes in um; each must be on the 5 nm grid (it is never rounded silently).
    pub fn from_um(pol: Polarity, w_um: f64, l_um: &[f64], m: u32) -> Result<Chain, String> {
        let nm = |what: &str, um: f64| -> Result<i32, String> {
            let v = um_to_nm(um);
            if (v as f64 - um * 1000.0).abs() > 1e-6 {
                return Err(format!(
                    "mos chain: {what} = {um} um is off the {GRID} nm grid; give it as {} um",
                    v as f64 / 1000.0
                ));
            }
            Ok(v)
        };
        let l = l_um.iter().enumerate().map(|(k, &v)| nm(&format!("L{k}"), v)).collect::<Result<Vec<_>, _>>()?;
        let c = Chain { pol, w: nm("W", w_um)?, l, m };
        c.check()?;
        Ok(c)
    }

    /// `ccp_mos_<n|p><devices>_w<W>_l<L0>_<L1>..._m<m>`, sizes in nm: the name carries every value.
    pub fn name(&self) -> String {
        let p = match self.pol {
            Polarity::N => 'n',
            Polarity::P => 'p',
        };
        let ls: Vec<String> = self.l.iter().map(|l| l.to_string()).collect();
        format!("ccp_mos_{p}{}_w{}_l{}_m{}", self.l.len(), self.w, ls.join("_"), self.m)
    }

    pub fn model(&self) -> &'static str {
        match self.pol {
            Polarity::N => "sky130_fd_pr__nfet_01v8_lvt",
            Polarity::P => "sky130_fd_pr__pfet_01v8_lvt",
        }
    }

    /// Refuses sizes the drawing or the models cannot take, naming the cell, the value and the fix.
    pub fn check(&self) -> Result<(), String> {
        let name = self.name();
        let um = |v: i32| v as f64 / 1000.0;
        if self.l.is_empty() || self.l.len() > MAX_DEVICES {
            return Err(format!(
                "cell {name}: {} devices in a chain; give 1 to {MAX_DEVICES} lengths (one a device)",
                self.l.len()
            ));
        }
        if self.m == 0 || self.m > MAX_M {
            return Err(format!("cell {name}: m = {}; give 1 to {MAX_M} copies", self.m));
        }
        if !(MIN_W_NM..=MAX_W_NM).contains(&self.w) || self.w % GRID != 0 {
            return Err(format!(
                "cell {name}: W = {} um; give {} to {} um on the {GRID} nm grid (lvt devices need W >= 0.42 um)",
                um(self.w),
                um(MIN_W_NM),
                um(MAX_W_NM)
            ));
        }
        for (k, &l) in self.l.iter().enumerate() {
            if !(MIN_L_LVT_NM..=MAX_L_NM).contains(&l) || l % GRID != 0 {
                return Err(format!(
                    "cell {name}: L{k} = {} um; give {} to {} um on the {GRID} nm grid (pfet_01v8_lvt needs L >= \
                     0.35 um)",
                    um(l),
                    um(MIN_L_LVT_NM),
                    um(MAX_L_NM)
                ));
            }
        }
        Ok(())
    }

    fn gap(&self) -> i32 {
        match self.pol {
            Polarity::P => POLYCONT_PDIFF_SP,
            Polarity::N => POLYCONT_NDIFF_SP,
        }
    }

    fn plan(&self) -> Plan {
        let n = self.l.len();
        let m = self.m as usize;
        // between two contact columns: licon.11 to the first gate, poly.2/poly.7 between gates, licon.11 again
        let span = LICON_GATE_SP + self.l.iter().sum::<i32>() + (n as i32 - 1) * POLY_SP + LICON_GATE_SP;
        let pitch = LICON + span;
        let col0 = EDGE + DIFF_ENC_LICON + LICON / 2;
        let cols: Vec<i32> = (0..=m as i32).map(|c| col0 + c * pitch).collect();
        let mut gates = Vec::with_capacity(n * m);
        for (j, &c) in cols[..m].iter().enumerate() {
            // odd copies are mirrored: their D faces the previous copy's D
            let order: Vec<usize> = if j % 2 == 0 { (0..n).collect() } else { (0..n).rev().collect() };
            let mut x = c + LICON / 2 + LICON_GATE_SP;
            for dev in order {
                gates.push(Gate { dev, x0: x, x1: x + self.l[dev] });
                x += self.l[dev] + POLY_SP;
            }
        }
        let diff = Rect::new(EDGE, DIFF_Y0, cols[m] + LICON / 2 + DIFF_ENC_LICON, DIFF_Y0 + self.w);
        // the gate contacts clear the diffusion (licon.14, psd) and the S/D columns' li (li.3)
        let (_, hi) = contacts::diff_contact_ends(0, self.w);
        let li_top = hi + LICON / 2 + 80;
        let y_gate = DIFF_Y0 + (self.w + self.gap() + LICON / 2).max(li_top + LI_SP + LI_PAD / 2);
        let y_track: Vec<i32> =
            if m > 1 { (1..=n as i32).map(|k| y_gate + k * TRACK_PITCH).collect() } else { Vec::new() };
        let top_shape = y_track.last().copied().unwrap_or(y_gate) + MET2_PAD / 2;
        let height = (top_shape + TOP_MARGIN + 9) / 10 * 10;
        Plan { cols, gates, diff, y_gate, y_track, width: diff.x1 + EDGE, height }
    }

    /// Where the terminals land (see `ChainPorts`), for a chain that passes `check` (`draw` and `from_um` check).
    pub fn ports(&self) -> ChainPorts {
        let p = self.plan();
        let n = self.l.len();
        let g = (0..n).map(|k| (p.gates[k].cx(), p.y_gate)).collect();
        ChainPorts {
            s: (p.cols[0], PAD_Y),
            d: (p.cols[1], PAD_Y),
            g,
            rail: Rect::new(0, RAIL_Y - RAIL_W / 2, p.width, RAIL_Y + RAIL_W / 2),
            diff: p.diff,
            outline: Rect::new(0, 0, p.width, p.height),
        }
    }

    /// Port names in the subcircuit's order: S, G0 .. G{n-1}, D, B.
    pub fn io(&self) -> Vec<Port> {
        let supply = match self.pol {
            Polarity::N => Use::Ground,
            Polarity::P => Use::Power,
        };
        let mut v = vec![Port::new("S", Direction::Inout, Use::Analog)];
        v.extend((0..self.l.len()).map(|k| Port::new(format!("G{k}"), Direction::Input, Use::Analog)));
        v.push(Port::new("D", Direction::Output, Use::Analog));
        v.push(Port::new("B", Direction::Inout, supply));
        v
    }

    pub fn draw(&self) -> Result<Cell, String> {
        self.check()?;
        let mut c = Cell::with_ports(self.name(), self.io())?;
        let p = self.plan();
        let n = self.l.len();
        let (width, w) = (p.width, self.w);
        let (diff_implant, tap_implant) = match self.pol {
            Polarity::N => (layers::NSDM, layers::PSDM),
            Polarity::P => (layers::PSDM, layers::NSDM),
        };
        // tap rail: tap strip with its implant to the cell's edges (abutting cells merge it), li and met1 across
        let tap = Rect::new(TAP_INSET, RAIL_Y - TAP_W / 2, width - TAP_INSET, RAIL_Y + TAP_W / 2);
        c.rect(layers::TAP, tap);
        c.rect(tap_implant, Rect::new(0, 0, width, tap.y1 + IMPLANT_ENC));
        c.rect(layers::LI, Rect::new(0, RAIL_Y - LI_PAD / 2, width, RAIL_Y + LI_PAD / 2));
        c.rect(layers::MET1, Rect::new(0, RAIL_Y - RAIL_W / 2, width, RAIL_Y + RAIL_W / 2));
        let mut x = tap.x0 + TAP_ENC_LICON + LICON / 2;
        loop {
            c.rect(layers::LICON, Rect::centered(x, RAIL_Y, LICON, LICON));
            c.rect(layers::MCON, Rect::centered(x, RAIL_Y, MCON, MCON));
            x += TAP_LICON_PITCH;
            if x + LICON / 2 + TAP_ENC_LICON > tap.x1 {
                break;
            }
        }
        if self.pol == Polarity::P {
            // to the left and right edges, so abutting P chains share one well; it covers the n-tap and the
            // diffusion (diff/tap.8, .10)
            c.rect(layers::NWELL, Rect::new(0, 0, width, p.diff.y1 + NWELL_ENC_PDIFF));
        }
        // diffusion, implant, lvtn
        c.rect(layers::DIFF, p.diff);
        c.rect(diff_implant, p.diff.grow(IMPLANT_ENC));
        c.rect(layers::LVTN, p.diff.grow(LVTN_ENC_GATE));
        // gates: poly from its endcap below the strip to its contact above, one npc over the whole row (npc.2
        // forbids separate ones 0.6 um apart)
        let cap = LICON / 2 + POLY_ENC_LICON;
        for g in &p.gates {
            c.rect(layers::POLY, Rect::new(g.x0, DIFF_Y0 - POLY_ENDCAP, g.x1, p.y_gate + cap));
            let cx = g.cx();
            c.rect(layers::LICON, Rect::centered(cx, p.y_gate, LICON, LICON));
            contacts::mcon(&mut c, cx, p.y_gate);
        }
        let (gx0, gx1) = (p.gates[0].cx(), p.gates[p.gates.len() - 1].cx());
        let npc = LICON / 2 + NPC_ENC_LICON;
        c.rect(layers::NPC, Rect::new(gx0 - npc, p.y_gate - npc, gx1 + npc, p.y_gate + npc));
        // S/D contact columns, each with its met1 pad at PAD_Y
        for &x in &p.cols {
            contacts::diff_contacts(&mut c, x, DIFF_Y0, DIFF_Y0 + w);
            contacts::mcon(&mut c, x, PAD_Y);
        }
        if self.m > 1 {
            // S columns (even) to the S strap, D columns (odd) to the D strap: met1 down, via1, met2 across
            for (parity, y) in [(0, Y_SSTRAP), (1, Y_DSTRAP)] {
                let xs: Vec<i32> = p.cols.iter().copied().skip(parity).step_by(2).collect();
                if xs.len() < 2 {
                    continue;
                }
                for &x in &xs {
                    c.rect(layers::MET1, Rect::new(x - PAD / 2, y, x + PAD / 2, PAD_Y));
                    contacts::via1(&mut c, x, y);
                }
                let h = MET2_PAD / 2;
                c.rect(layers::MET2, Rect::new(xs[0] - h, y - h, xs[xs.len() - 1] + h, y + h));
            }
            // each gate up in met1 to its own met2 track
            for (dev, &y) in p.y_track.iter().enumerate() {
                let xs: Vec<i32> = p.gates.iter().filter(|g| g.dev == dev).map(Gate::cx).collect();
                for &x in &xs {
                    c.rect(layers::MET1, Rect::new(x - PAD / 2, p.y_gate, x + PAD / 2, y));
                    contacts::via1(&mut c, x, y);
                }
                let h = MET2_PAD / 2;
                c.rect(layers::MET2, Rect::new(xs[0] - h, y - h, xs[xs.len() - 1] + h, y + h));
            }
        }
        // pins on copy 0's pads and on the rail
        let pts = self.ports();
        let pad = |(x, y): (i32, i32)| Rect::centered(x, y, PAD, PAD);
        c.pin("S", layers::MET1, pad(pts.s))?;
        for k in 0..n {
            c.pin(format!("G{k}"), layers::MET1, pad(pts.g[k]))?;
        }
        c.pin("D", layers::MET1, pad(pts.d))?;
        c.pin("B", layers::MET1, pts.rail)?;
        c.outline = Some(pts.outline);
        Ok(c)
    }

    /// SPICE subcircuit on the ports of `io`: m explicit series chains (the copies' inner nodes are separate in
    /// the drawing too, so the schematic says so).
    pub fn spice(&self) -> String {
        let n = self.l.len();
        let um = |v: i32| v as f64 / 1000.0;
        let name = self.name();
        let ls: Vec<String> = self.l.iter().map(|&l| format!("{}", um(l))).collect();
        let mut s = format!(
            "* {name}: {} chain S - {} - D, W {} um, L {} um, {} in parallel\n{}",
            self.model(),
            (0..n).map(|k| format!("G{k}")).collect::<Vec<_>>().join(" - "),
            um(self.w),
            ls.join(", "),
            self.m,
            netlist::subckt_line(&name, &self.io())
        );
        if n == 1 {
            // the copies of one device are in parallel: one device with m (the simulator evaluates it once;
            // netgen merges the drawn copies to the same)
            let m = if self.m > 1 { format!(" m={}", self.m) } else { String::new() };
            s += &format!("XM0_0 D G0 S B {} w={} l={}{m}\n.ends {name}\n", self.model(), um(self.w), ls[0]);
            return s;
        }
        for j in 0..self.m {
            for (k, l) in ls.iter().enumerate() {
                let src = if k == 0 { "S".to_string() } else { format!("a{j}_{}", k - 1) };
                let drn = if k + 1 == n { "D".to_string() } else { format!("a{j}_{k}") };
                s += &format!("XM{j}_{k} {drn} G{k} {src} B {} w={} l={}\n", self.model(), um(self.w), l);
            }
        }
        s += &format!(".ends {name}\n");
        s
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn chain(pol: Polarity, w: i32, l: &[i32], m: u32) -> Chain {
        Chain { pol, w, l: l.to_vec(), m }
    }

    #[test]
    fn pads_clear_each_other_and_sit_in_the_outline() {
        for pol in [Polarity::N, Polarity::P] {
            for w in [420, 500, 2000, 5005] {
                for l in [vec![350], vec![355, 1000], vec![3000, 350, 4000, 355]] {
                    for m in [1, 2, 3] {
                        let ch = chain(pol, w, &l, m);
                        let c = ch.draw().unwrap();
                        assert!(c.off_grid(GRID).is_empty(), "{}: {:?}", ch.name(), c.off_grid(GRID));
                        let p = ch.ports();
                        let pads: Vec<_> = [p.s, p.d].into_iter().chain(p.g.iter().copied()).collect();
                        for (i, a) in pads.iter().enumerate() {
                            assert!(p.outline.x0 < a.0 - PAD && a.0 + PAD < p.outline.x1, "{}", ch.name());
                            for b in &pads[i + 1..] {
                                // met1 pads at least m1.2 (0.14 um) apart
                                let far = (a.0 - b.0).abs() >= PAD + 140 || (a.1 - b.1).abs() >= PAD + 140;
                                assert!(far, "{}: pads {a:?} {b:?}", ch.name());
                            }
                        }
                        assert!(p.g.iter().all(|g| g.1 > p.diff.y1), "{}", ch.name());
                        assert_eq!(c.outline, Some(p.outline));
                    }
                }
            }
        }
    }

    #[test]
    fn refusals_name_the_cell_value_and_fix() {
        let e = chain(Polarity::P, 500, &[300], 1).check().unwrap_err();
        assert!(e.contains("cell ccp_mos_p1_w500_l300_m1: L0 = 0.3 um; give 0.35 to 20 um"), "{e}");
        let e = chain(Polarity::N, 400, &[350], 1).check().unwrap_err();
        assert!(e.contains("W = 0.4 um; give 0.42 to 20 um"), "{e}");
        let e = chain(Polarity::N, 500, &[350; 5], 1).check().unwrap_err();
        assert!(e.contains("5 devices in a chain; give 1 to 4"), "{e}");
        assert!(chain(Polarity::N, 500, &[], 1).check().is_err());
        assert!(chain(Polarity::N, 500, &[350], 0).check().unwrap_err().contains("m = 0; give 1 to 16"));
        let e = Chain::from_um(Polarity::N, 0.5, &[0.352], 1).unwrap_err();
        assert!(e.contains("L0 = 0.352 um is off the 5 nm grid; give it as 0.35 um"), "{e}");
        assert_eq!(Chain::from_um(Polarity::P, 1.0, &[0.35, 3.0], 2).unwrap().name(), "ccp_mos_p2_w1000_l350_3000_m2");
    }

    #[test]
    fn spice_chains_each_copy_from_s_to_d() {
        let t = chain(Polarity::N, 1000, &[350, 3000], 2).spice();
        assert!(t.contains(".subckt ccp_mos_n2_w1000_l350_3000_m2 S G0 G1 D B\n"), "{t}");
        assert!(t.contains("XM0_0 a0_0 G0 S B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35\n"), "{t}");
        assert!(t.contains("XM0_1 D G1 a0_0 B sky130_fd_pr__nfet_01v8_lvt w=1 l=3\n"), "{t}");
        assert!(t.contains("XM1_1 D G1 a1_0 B"), "{t}");
        let one = chain(Polarity::P, 500, &[350], 1).spice();
        assert!(one.contains("XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35\n"), "{one}");
    }
}
