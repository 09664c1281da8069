//! Cell `ccp_xres_0p35_l<leg nm>_n<legs>`: a series xhrpoly resistor of `legs` legs of
//! `sky130_fd_pr__res_xhigh_po_0p35`, each `leg` long between its contact slots (the model's L and the L Magic
//! extracts), joined by li at alternate ends; both free ends brought up li-mcon to met1 pads (ports A and B); a
//! p-tap strip beside the legs is the devices' third terminal (port SUB: the kit's subckt is `r0 r1 sub`, and Magic
//! extracts `sub` as the substrate region under the body, which the tap ties).
//!
//! The geometry is study/rc/drc/cells.py's (KLayout Python, checked there on both decks), ported: poly 0.35 um
//! wide, legs 0.21 um apart (poly.2 between precision resistors), a 2.08 um head at each end (a 0.19 x 2.0 um
//! licon slot with 0.08 um of poly round it), POLYRES over the body between the slots, NPC 0.095 um, URPM 0.2 um
//! and PSDM 0.125 um round the poly: the layer stack Magic's `res_xhigh_po_0p35` generator writes (read once by the
//! study; nothing of its output is drawn here).
//!
//! Local frame (nm): the SUB tap strip at the left (its met1 strip runs the cell's full height, so a rail at the
//! bottom edge meets it), leg 0 `LEG_X0` from the left edge, the poly from `POLY_Y0` up; A is leg 0's top end, B
//! the last leg's free end (top for an even count, bottom for an odd one). URPM stays `EDGE_URPM` inside the
//! outline on every side, so two resistors abut with urpm.2 kept.
//!
//! SPICE: one kit device a leg, `XR<i> <a> <b> SUB sky130_fd_pr__res_xhigh_po_0p35 l=<leg um>` (netgen merges
//! series legs and compares the summed L, at 1 %). `nominal_ohm` is the kit model's straight line at tt, 27 C,
//! R = 7373.60 Ohm/um x L - 212.83 Ohm a leg (study/rc README, section 1, run M1: least squares over L = 20 to
//! 200 um on `sky130.lib.spice` tt, residual 0.0003 Ohm).

use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Use};
use sky130::layers;
use sky130::rules::*;

/// The kit model's line at tt, 27 C (study/rc, run M1): Ohm per um of L, and the fixed part of one device.
pub const OHM_PER_UM: f64 = 7373.60;
pub const OHM_FIXED: f64 = -212.83;
/// Largest leg count and leg length (nm) the cell takes.
pub const MAX_LEGS: u32 = 64;
pub const MAX_LEG_NM: i32 = 200_000;
/// Least leg length (nm): the body must be longer than the slots' surround (Magic's L is the slot-to-slot length).
pub const MIN_LEG_NM: i32 = 1_000;

/// The p-tap strip: x extent and the licon/mcon pitch along it.
const TAP_X0: i32 = 300;
const TAP_PITCH: i32 = 500;
/// licon.7: tap enclosure of its licon.
const TAP_ENC_LICON: i32 = 120;
/// Leg 0's left edge: the tap's right edge plus poly.9 (0.48), with margin.
pub const LEG_X0: i32 = TAP_X0 + TAP_W + 600;
/// URPM to the outline: half of urpm.2 and more, so abutting resistors keep 0.84 um between their URPM.
pub const EDGE_URPM: i32 = 450;
/// Bottom of the poly: room for a bottom end's met1 pad below it and EDGE_URPM.
pub const POLY_Y0: i32 = 800;
/// How far a free end's met1 runs past the poly, and where its pad's centre is.
const END_RUN: i32 = 600;
const END_PAD: i32 = 440;
/// mcons on a free end's head: count and pitch (study: six at 0.36 um).
const HEAD_MCONS: i32 = 6;
const HEAD_MCON_PITCH: i32 = 360;

/// A series xhrpoly resistor: `legs` legs of `leg_nm` between the slots.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct XRes {
    pub leg_nm: i32,
    pub legs: u32,
}

/// Where the resistor's terminals are, in its frame (nm).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct XResPorts {
    /// centres of the met1 pads of A (leg 0's top) and B (the last leg's free end)
    pub a: (i32, i32),
    pub b: (i32, i32),
    /// the SUB met1 strip (the cell's full height)
    pub sub: Rect,
    pub outline: Rect,
}

impl XRes {
    /// `ccp_xres_0p35_l<leg nm>_n<legs>`: the name carries every value.
    pub fn name(&self) -> String {
        format!("ccp_xres_0p35_l{}_n{}", self.leg_nm, self.legs)
    }

    /// The legs' summed L (um), what netgen compares after merging the series legs.
    pub fn total_um(&self) -> f64 {
        self.legs as f64 * self.leg_nm as f64 / 1000.0
    }

    /// R at tt, 27 C from the kit model's straight line (module note): every leg is one device with its own heads.
    pub fn nominal_ohm(&self) -> f64 {
        self.legs as f64 * (OHM_PER_UM * self.leg_nm as f64 / 1000.0 + OHM_FIXED)
    }

    /// Legs of equal length that give the R of one device of `total_um` (the study's schematic) at tt, 27 C,
    /// snapped to the grid: each leg adds its own fixed part, so the legs' sum is a little longer.
    pub fn matching(total_um: f64, legs: u32) -> XRes {
        let r = OHM_PER_UM * total_um + OHM_FIXED;
        let leg_um = (r / legs as f64 - OHM_FIXED) / OHM_PER_UM;
        XRes { leg_nm: um_to_nm(leg_um), legs }
    }

    pub fn check(&self) -> Result<(), String> {
        let name = self.name();
        if self.legs == 0 || self.legs > MAX_LEGS {
            return Err(format!("cell {name}: {} legs; give 1 to {MAX_LEGS}", self.legs));
        }
        if !(MIN_LEG_NM..=MAX_LEG_NM).contains(&self.leg_nm) || self.leg_nm % GRID != 0 {
            return Err(format!(
                "cell {name}: leg L = {} um; give {} to {} um on the {GRID} nm grid",
                self.leg_nm as f64 / 1000.0,
                MIN_LEG_NM / 1000,
                MAX_LEG_NM / 1000
            ));
        }
        Ok(())
    }

    pub fn io() -> Vec<Port> {
        vec![
            Port::new("A", Direction::Inout, Use::Analog),
            Port::new("B", Direction::Inout, Use::Analog),
            Port::new("SUB", Direction::Inout, Use::Ground),
        ]
    }

    fn pitch() -> i32 {
        XHR_W + XHR_SP
    }
    fn leg_x(i: u32) -> i32 {
        LEG_X0 + i as i32 * Self::pitch()
    }
    /// Poly top (the top heads' end).
    fn poly_y1(&self) -> i32 {
        POLY_Y0 + 2 * XHR_HEAD + self.leg_nm
    }
    fn urpm(&self) -> Rect {
        let x0 = LEG_X0 - XHR_URPM_ENC;
        let x1 = (Self::leg_x(self.legs - 1) + XHR_W + XHR_URPM_ENC).max(x0 + URPM_W);
        Rect::new(x0, POLY_Y0 - XHR_URPM_ENC, x1, self.poly_y1() + XHR_URPM_ENC)
    }
    /// B is at the top for an even leg count (and for one leg: its other end is at the bottom).
    fn b_on_top(&self) -> bool {
        self.legs.is_multiple_of(2)
    }

    pub fn ports(&self) -> XResPorts {
        let u = self.urpm();
        let outline = Rect::new(0, 0, u.x1 + EDGE_URPM, self.poly_y1() + POLY_Y0);
        let xc = |i: u32| Self::leg_x(i) + XHR_W / 2;
        let top = self.poly_y1() + END_PAD;
        let bot = POLY_Y0 - END_PAD;
        let last = self.legs - 1;
        let b = if self.legs == 1 { (xc(0), bot) } else { (xc(last), if self.b_on_top() { top } else { bot }) };
        let h = TRACK_W / 2;
        let tx = TAP_X0 + TAP_W / 2;
        XResPorts { a: (xc(0), top), b, sub: Rect::new(tx - h, 0, tx + h, outline.y1), outline }
    }

    pub fn draw(&self) -> Result<Cell, String> {
        self.check()?;
        let mut c = Cell::with_ports(self.name(), Self::io())?;
        let (y0, y1) = (POLY_Y0, self.poly_y1());
        let n = self.legs;
        let pt = self.ports();
        // legs: poly, POLYRES over the body, a licon slot in each head
        for i in 0..n {
            let x = Self::leg_x(i);
            c.rect(layers::POLY, Rect::new(x, y0, x + XHR_W, y1));
            c.rect(layers::POLYRES, Rect::new(x, y0 + XHR_HEAD, x + XHR_W, y1 - XHR_HEAD));
            let sx = x + (XHR_W - XHR_SLOT_W) / 2;
            for ys in [y0 + POLY_ENC_LICON, y1 - XHR_HEAD] {
                c.rect(layers::LICON, Rect::new(sx, ys, sx + XHR_SLOT_W, ys + XHR_SLOT_L));
            }
        }
        let xl = Self::leg_x(n - 1) + XHR_W;
        c.rect(layers::NPC, Rect::new(LEG_X0, y0, xl, y1).grow(XHR_NPC_ENC));
        c.rect(layers::URPM, self.urpm());
        // one PSDM over the legs and the tap (apart they would be closer than psdm.1)
        c.rect(layers::PSDM, Rect::new(TAP_X0 - IMPLANT_ENC, y0 - XHR_PSDM_ENC, xl + XHR_PSDM_ENC, y1 + XHR_PSDM_ENC));
        // li over each head, 0.08 past its slot; legs joined at alternate ends (0-1 at the bottom, 1-2 at the top..)
        let bot = (y0, y0 + XHR_HEAD + POLY_ENC_LICON);
        let top = (y1 - XHR_HEAD - POLY_ENC_LICON, y1);
        let pitch = Self::pitch();
        for i in 0..n {
            let x = Self::leg_x(i);
            for (ya, yb) in [bot, top] {
                c.rect(layers::LI, Rect::new(x, ya, x + XHR_W, yb));
            }
            if i + 1 < n {
                let (ya, yb) = if i % 2 == 0 { bot } else { top };
                c.rect(layers::LI, Rect::new(x, ya, x + pitch + XHR_W, yb));
            }
        }
        // the free ends: mcons on the head's li, met1 over them carried past the poly to the pad
        let mut ends = vec![(0, true)];
        if n == 1 {
            ends.push((0, false));
        } else {
            ends.push((n - 1, self.b_on_top()));
        }
        for (i, on_top) in ends {
            let xc = Self::leg_x(i) + XHR_W / 2;
            let (ha, hb) = if on_top { top } else { bot };
            let used = HEAD_MCONS * MCON + (HEAD_MCONS - 1) * (HEAD_MCON_PITCH - MCON);
            let m0 = ha + (hb - ha - used) / 2;
            let m0 = m0 - m0.rem_euclid(GRID);
            for k in 0..HEAD_MCONS {
                let ym = m0 + k * HEAD_MCON_PITCH;
                c.rect(layers::MCON, Rect::new(xc - MCON / 2, ym, xc + MCON / 2, ym + MCON));
            }
            let h = TRACK_W / 2;
            let r = if on_top {
                Rect::new(xc - h, ha + 60, xc + h, y1 + END_RUN)
            } else {
                Rect::new(xc - h, y0 - END_RUN, xc + h, hb - 60)
            };
            c.rect(layers::MET1, r);
        }
        // SUB: a p-tap strip beside the legs, its licons and mcons, li and a met1 strip over the cell's height
        let tap = Rect::new(TAP_X0, y0, TAP_X0 + TAP_W, y1);
        c.rect(layers::TAP, tap);
        let tx = tap.x0 + TAP_W / 2;
        let mut y = tap.y0 + TAP_ENC_LICON;
        let mut ys = Vec::new();
        while y + LICON + TAP_ENC_LICON <= tap.y1 {
            c.rect(layers::LICON, Rect::new(tx - LICON / 2, y, tx + LICON / 2, y + LICON));
            c.rect(layers::MCON, Rect::new(tx - MCON / 2, y, tx + MCON / 2, y + MCON));
            ys.push(y);
            y += TAP_PITCH;
        }
        let (l0, l1) = (ys[0], ys[ys.len() - 1] + LICON);
        c.rect(layers::LI, Rect::new(tx - LICON / 2 - 80, l0 - 80, tx + LICON / 2 + 80, l1 + 80));
        c.rect(layers::MET1, pt.sub);
        let pad = |p: (i32, i32)| Rect::centered(p.0, p.1, MET1_PAD, MET1_PAD);
        c.pin("A", layers::MET1, pad(pt.a))?;
        c.pin("B", layers::MET1, pad(pt.b))?;
        c.pin("SUB", layers::MET1, pt.sub)?;
        c.outline = Some(pt.outline);
        Ok(c)
    }

    /// One kit device a leg, in series from A to B, all on SUB.
    pub fn spice(&self) -> String {
        let name = self.name();
        let l = self.leg_nm as f64 / 1000.0;
        let mut s = format!(
            "* {name}: {} legs of sky130_fd_pr__res_xhigh_po_0p35, L {l} um each ({} um in all), {:.0} Ohm at tt \
             27 C (kit model line)\n{}",
            self.legs,
            self.total_um(),
            self.nominal_ohm(),
            netlist::subckt_line(&name, &Self::io())
        );
        for i in 0..self.legs {
            let a = if i == 0 { "A".to_string() } else { format!("n{i}") };
            let b = if i + 1 == self.legs { "B".to_string() } else { format!("n{}", i + 1) };
            s += &format!("XR{i} {a} {b} SUB sky130_fd_pr__res_xhigh_po_0p35 l={l}\n");
        }
        s += &format!(".ends {name}\n");
        s
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_name_carries_the_values_and_the_spice_one_device_a_leg() {
        let r = XRes { leg_nm: 21730, legs: 8 };
        assert_eq!(r.name(), "ccp_xres_0p35_l21730_n8");
        let s = r.spice();
        assert!(s.contains(".subckt ccp_xres_0p35_l21730_n8 A B SUB\n"), "{s}");
        assert!(s.contains("XR0 A n1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=21.73\n"), "{s}");
        assert!(s.contains("XR7 n7 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=21.73\n"), "{s}");
        assert_eq!(s.lines().filter(|l| l.starts_with("XR")).count(), 8);
        assert_eq!(XRes::io().iter().map(|p| p.name.as_str()).collect::<Vec<_>>(), ["A", "B", "SUB"]);
    }

    #[test]
    fn nominal_ohm_is_the_kit_lines() {
        // study/rc: eight legs of 21.73 um give 1,280,125 Ohm from the line (1,280,122 simulated); its printed
        // coefficients, rounded to 0.01 Ohm, give 1,280,124
        let r = XRes { leg_nm: 21730, legs: 8 };
        assert!((r.nominal_ohm() - 1_280_125.0).abs() < 2.0, "{}", r.nominal_ohm());
        // one device of 173.62 um: 1,279,992 Ohm
        let one = XRes { leg_nm: 173_620, legs: 1 };
        assert!((one.nominal_ohm() - 1_279_992.0).abs() < 1.0, "{}", one.nominal_ohm());
        // legs that match one device keep its R within a leg's grid step
        let m = XRes::matching(41.1, 2);
        assert_eq!(m.leg_nm, 20_565);
        let single = OHM_PER_UM * 41.1 + OHM_FIXED;
        assert!((m.nominal_ohm() - single).abs() < 2.0 * OHM_PER_UM * 0.0025, "{}", m.nominal_ohm());
    }

    #[test]
    fn drawn_on_grid_with_pads_in_the_outline() {
        for legs in [1, 2, 3, 4, 8] {
            for leg_nm in [5000, 17_845, 21_730] {
                let r = XRes { leg_nm, legs };
                let c = r.draw().unwrap();
                assert!(c.off_grid(GRID).is_empty(), "{}: {:?}", r.name(), c.off_grid(GRID));
                let p = r.ports();
                for (x, y) in [p.a, p.b] {
                    assert!(p.outline.x0 < x && x < p.outline.x1 && 0 < y && y < p.outline.y1, "{}", r.name());
                }
                assert_ne!(p.a, p.b);
                assert!(r.urpm().width() >= URPM_W);
                assert!(r.urpm().x1 + EDGE_URPM <= p.outline.x1 && r.urpm().y0 >= EDGE_URPM);
                assert_eq!(c.pins().len(), 3);
            }
        }
    }

    #[test]
    fn refusals_name_the_cell_and_the_fix() {
        let e = XRes { leg_nm: 21730, legs: 0 }.check().unwrap_err();
        assert!(e.contains("cell ccp_xres_0p35_l21730_n0: 0 legs; give 1 to 64"), "{e}");
        let e = XRes { leg_nm: 21733, legs: 2 }.check().unwrap_err();
        assert!(e.contains("leg L = 21.733 um; give 1 to 200 um on the 5 nm grid"), "{e}");
        // each limit, just past it and just inside
        assert!(XRes { leg_nm: 21730, legs: 65 }.check().unwrap_err().contains("65 legs; give 1 to 64"));
        assert!(XRes { leg_nm: 21730, legs: 64 }.check().is_ok() && XRes { leg_nm: 21730, legs: 1 }.check().is_ok());
        assert!(XRes { leg_nm: 995, legs: 2 }.check().unwrap_err().contains("leg L = 0.995 um"));
        assert!(XRes { leg_nm: 200_005, legs: 2 }.check().unwrap_err().contains("leg L = 200.005 um"));
        assert!(XRes { leg_nm: 1000, legs: 2 }.check().is_ok() && XRes { leg_nm: 200_000, legs: 2 }.check().is_ok());
        assert!(XRes { leg_nm: 995, legs: 2 }.draw().is_err());
    }
}
