//! Cell `ccp_pstack` / `ccp_nstack`: one half of a tri-state pump, two devices in series on one diffusion:
//! rail - switch (L = `l_sw`, gate = a neighbour node) - enable (L = `l_en`, gate = UP/UPB/DN/DNB) - output.
//! The long enable device sets the pump current; the switch only has to be on (Allan thesis, section 4.2.1, Figure 4.4:
//! the redundant halves of the tri-state inverters are left out).
//! Local frame: diffusion from (0, 0) to (ltot, w). The switch pad sits on the channel side (+y for P, -y for N),
//! the enable pad on the outer side.

use crate::netlist;
use layout::{Cell, Direction, Port, Rect, Use};
use sky130::contacts;
use sky130::layers;
use sky130::rules::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

/// The sizes of one stack, in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Stack {
    pub pol: Polarity,
    pub w: i32,
    pub l_sw: i32,
    pub l_en: i32,
}

/// Where a stack's terminals land, in its local frame.
#[derive(Clone, Copy, Debug)]
pub struct StackPorts {
    /// li over the rail-side contacts
    pub rail_li: Rect,
    /// centre of the switch gate's contact (li pad + mcon + met1 pad drawn)
    pub sw_pad: (i32, i32),
    /// centre of the enable gate's contact (li pad drawn, no mcon)
    pub en_pad: (i32, i32),
    /// centre of the mcon on the drain's channel-side licon (met1 pad drawn)
    pub drain_pad: (i32, i32),
    pub ltot: i32,
}

impl Stack {
    pub fn name(&self) -> String {
        let base = match self.pol {
            Polarity::N => "ccp_nstack",
            Polarity::P => "ccp_pstack",
        };
        format!("{base}_w{}", self.w)
    }
    pub fn model(&self) -> &'static str {
        match self.pol {
            Polarity::N => "sky130_fd_pr__nfet_01v8_lvt",
            Polarity::P => "sky130_fd_pr__pfet_01v8_lvt",
        }
    }
    fn sw_x(&self) -> (i32, i32) {
        (SD_LEN, SD_LEN + self.l_sw)
    }
    fn en_x(&self) -> (i32, i32) {
        let x0 = SD_LEN + self.l_sw + POLY_SP;
        (x0, x0 + self.l_en)
    }
    /// +1 when the channel (switch pad) side is +y.
    fn channel_dir(&self) -> i32 {
        match self.pol {
            Polarity::P => 1,
            Polarity::N => -1,
        }
    }
    fn pad_gap(&self) -> i32 {
        match self.pol {
            Polarity::P => POLYCONT_PDIFF_SP,
            Polarity::N => POLYCONT_NDIFF_SP,
        }
    }
    pub fn ports(&self) -> StackPorts {
        let ltot = self.en_x().1 + SD_LEN;
        let (sw0, sw1) = self.sw_x();
        let (_, en1) = self.en_x();
        let off = self.pad_gap() + LICON / 2;
        let (sw_y, en_y) = if self.channel_dir() > 0 { (self.w + off, -off) } else { (-off, self.w + off) };
        let rail_cx = DIFF_ENC_LICON + LICON / 2;
        let drain_cx = ltot - DIFF_ENC_LICON - LICON / 2;
        let (lo, hi) = contacts::diff_contact_ends(0, self.w);
        let (rail_lo, rail_hi) = (lo - LICON / 2 - 80, hi + LICON / 2 + 80);
        StackPorts {
            rail_li: Rect::new(rail_cx - LI_PAD / 2, rail_lo, rail_cx + LI_PAD / 2, rail_hi),
            sw_pad: ((sw0 + sw1) / 2, sw_y),
            en_pad: (en1 - 250, en_y),
            drain_pad: (drain_cx, if self.channel_dir() > 0 { hi } else { lo }),
            ltot,
        }
    }

    /// Ports RAIL GSW GEN OUT B, in the subcircuit's order: the rail and the body are VDD (P) or VSS (N), the
    /// switch's gate a neighbour node, the enable's a pump control.
    pub fn io(&self) -> Vec<Port> {
        let supply = match self.pol {
            Polarity::N => Use::Ground,
            Polarity::P => Use::Power,
        };
        vec![
            Port::new("RAIL", Direction::Inout, supply),
            Port::new("GSW", Direction::Input, Use::Analog),
            Port::new("GEN", Direction::Input, Use::Signal),
            Port::new("OUT", Direction::Output, Use::Analog),
            Port::new("B", Direction::Inout, supply),
        ]
    }

    pub fn draw(&self) -> Result<Cell, String> {
        let mut c = Cell::with_ports(self.name(), self.io())?;
        let p = self.ports();
        let w = self.w;
        c.rect(layers::DIFF, Rect::new(0, 0, p.ltot, w));
        let implant = match self.pol {
            Polarity::N => layers::NSDM,
            Polarity::P => layers::PSDM,
        };
        c.rect(implant, Rect::new(0, 0, p.ltot, w).grow(IMPLANT_ENC));
        c.rect(layers::LVTN, Rect::new(0, 0, p.ltot, w).grow(LVTN_ENC_GATE));
        if self.pol == Polarity::P {
            // Magic reads each cell on its own: a P diffusion needs its well in the same cell to be a pfet
            c.rect(layers::NWELL, Rect::new(0, 0, p.ltot, w).grow(NWELL_ENC_PDIFF));
        }
        // gates: each poly runs from its endcap on one side to its contact on the other
        let cap_top = LICON / 2 + POLY_ENC_LICON;
        let (sw0, sw1) = self.sw_x();
        let (en0, en1) = self.en_x();
        let (sw_pad_y, en_pad_y) = (p.sw_pad.1, p.en_pad.1);
        let sw_poly = if self.channel_dir() > 0 {
            Rect::new(sw0, -POLY_ENDCAP, sw1, sw_pad_y + cap_top)
        } else {
            Rect::new(sw0, sw_pad_y - cap_top, sw1, w + POLY_ENDCAP)
        };
        let en_poly = if self.channel_dir() > 0 {
            Rect::new(en0, en_pad_y - cap_top, en1, w + POLY_ENDCAP)
        } else {
            Rect::new(en0, -POLY_ENDCAP, en1, en_pad_y + cap_top)
        };
        c.rect(layers::POLY, sw_poly);
        c.rect(layers::POLY, en_poly);
        contacts::poly_contact(&mut c, p.sw_pad.0, p.sw_pad.1);
        contacts::mcon(&mut c, p.sw_pad.0, p.sw_pad.1);
        contacts::poly_contact(&mut c, p.en_pad.0, p.en_pad.1);
        // source and drain contacts
        contacts::diff_contacts(&mut c, p.rail_li.x0 + LI_PAD / 2, 0, w);
        contacts::diff_contacts(&mut c, p.drain_pad.0, 0, w);
        contacts::mcon(&mut c, p.drain_pad.0, p.drain_pad.1);
        c.outline = Some(Rect::new(0, 0, p.ltot, w));
        Ok(c)
    }

    /// SPICE subcircuit on the ports of `io`.
    pub fn spice(&self) -> String {
        let um = |v: i32| format!("{}", v as f64 / 1000.0);
        format!(
            "* {name}: rail - switch (gate GSW) - enable (gate GEN) - OUT\n\
             {header}\
             XSW mid GSW RAIL B {m} w={w} l={lsw}\n\
             XEN OUT GEN mid B {m} w={w} l={len}\n\
             .ends {name}\n",
            name = self.name(),
            header = netlist::subckt_line(&self.name(), &self.io()),
            m = self.model(),
            w = um(self.w),
            lsw = um(self.l_sw),
            len = um(self.l_en),
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn stack_is_on_grid_and_pads_clear_the_diffusion() {
        for pol in [Polarity::N, Polarity::P] {
            let s = Stack { pol, w: 1800, l_sw: 350, l_en: 3000 };
            let c = s.draw().unwrap();
            assert!(c.off_grid(GRID).is_empty(), "{:?}", c.off_grid(GRID));
            let p = s.ports();
            assert!(p.sw_pad.1 > s.w || p.sw_pad.1 < 0);
        }
    }
    #[test]
    fn spice_names_both_devices() {
        let s = Stack { pol: Polarity::P, w: 1800, l_sw: 350, l_en: 3000 };
        let t = s.spice();
        assert!(t.contains("sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35"));
        assert!(t.contains("w=1.8 l=3"));
    }
}
