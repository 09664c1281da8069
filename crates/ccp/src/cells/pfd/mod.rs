//! The PLL's digital block (`pfd_div8`), described once as sky130_fd_sc_hd instances (by reference only) and the
//! nets between them; `spice()` and `verilog()` write its two views from that one description.
//!
//! - Divide-by-8: three dfxbp_1 toggle flip-flops (D = Q_N), a ripple counter: each one clocked by the Q_N of the
//!   one before, so it toggles when that one's Q falls (KIT-NOTES: three dfxbp_1 divide 130 MHz at 1.2 V, tt/ss/ff,
//!   -40 to 85 C). FB is the third one's Q through a buf_8, which drives the FB wire, its pin and the PFD: after
//!   layout the flip-flop's own Q edge on that wire reached the PFD about 0.5 ns behind an edge of REF's speed (an
//!   offset of the transfer, a static phase error); through a buf_2 about 0.33 ns, through the buf_8 0.14-0.16 ns.
//! - Tri-state PFD: two dfrbp_1 with D tied high (conb_1), REF and FB on their clocks, reset together by a nand2_1
//!   of the buffered UP and DN (the reset pulse then includes the drivers' delay, so a pulse is never cut before
//!   the array's enables have switched).
//! - Drivers: UP, UPB, DN, DNB each one inverter from the flip-flop, UP and DN from Q_N, UPB and DNB from Q, sized
//!   to their loads: UPB and DNB drive the array's P-stack enables (3.6 times the N stacks' gate area) through
//!   inv_8, UP and DN the N stacks through inv_2 (four inv_4 left UPB about 400 ps behind UP; this, 265 ps before
//!   layout). Tried and measured worse after layout (README): REF and FB buffers in a mirror-symmetric row, all
//!   four lines from Q_N, inv_1 on UP and DN (a 30-50 ps dead zone on REF's side).

// the layout, drawn from this description (issue 7 item 5)
pub mod layout;

use crate::netlist;
use ::layout::{Direction, Port, Use};
use sky130::stdcells::{HdCell, hd_cell};

pub const NAME: &str = "pfd_div8";

/// One sc_hd instance: its name, its cell, and the net on each signal pin (supply pins go to VDD/VSS).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Inst {
    pub name: String,
    pub cell: &'static HdCell,
    pub nets: Vec<(&'static str, String)>,
}

impl Inst {
    fn new(name: &str, short: &str, nets: &[(&'static str, &str)]) -> Result<Inst, String> {
        let cell = hd_cell(short)?;
        let i = Inst { name: name.into(), cell, nets: nets.iter().map(|(p, n)| (*p, n.to_string())).collect() };
        for (p, _) in &i.nets {
            if !cell.pins.iter().any(|(q, _)| q == p) {
                return Err(format!("{NAME}: instance {name} names pin {p}, which {} does not have", cell.name()));
            }
        }
        Ok(i)
    }
    /// The net on `pin`: a supply pin's rail, a signal pin's net, or `None` for an output left open.
    pub fn net(&self, pin: &str) -> Option<String> {
        match pin {
            "VPWR" | "VPB" => Some("VDD".into()),
            "VGND" | "VNB" => Some("VSS".into()),
            _ => self.nets.iter().find(|(p, _)| *p == pin).map(|(_, n)| n.clone()),
        }
    }
}

/// The block: ports in netlist order, with direction and use, and its instances in placement order.
#[derive(Clone, Debug)]
pub struct Block {
    pub name: String,
    pub ports: Vec<Port>,
    pub insts: Vec<Inst>,
}

pub fn ports() -> Vec<Port> {
    vec![
        Port::new("VDD", Direction::Inout, Use::Power),
        Port::new("VSS", Direction::Inout, Use::Ground),
        Port::new("REF", Direction::Input, Use::Clock),
        Port::new("CKV", Direction::Input, Use::Clock),
        Port::new("FB", Direction::Output, Use::Clock),
        Port::new("UP", Direction::Output, Use::Signal),
        Port::new("UPB", Direction::Output, Use::Signal),
        Port::new("DN", Direction::Output, Use::Signal),
        Port::new("DNB", Direction::Output, Use::Signal),
    ]
}

/// The description: divider, PFD, drivers (and a tie cell), in the order the layout places them.
pub fn describe() -> Result<Block, String> {
    let insts = vec![
        Inst::new("XDIV0", "dfxbp_1", &[("CLK", "CKV"), ("D", "q0n"), ("Q_N", "q0n")])?,
        Inst::new("XDIV1", "dfxbp_1", &[("CLK", "q0n"), ("D", "q1n"), ("Q_N", "q1n")])?,
        Inst::new("XDIV2", "dfxbp_1", &[("CLK", "q1n"), ("D", "q2n"), ("Q", "q2"), ("Q_N", "q2n")])?,
        Inst::new("XFB", "buf_8", &[("A", "q2"), ("X", "FB")])?,
        Inst::new("XTIE", "conb_1", &[("HI", "tie_hi")])?,
        Inst::new(
            "XFUP",
            "dfrbp_1",
            &[("CLK", "REF"), ("D", "tie_hi"), ("RESET_B", "rst_b"), ("Q", "upq"), ("Q_N", "upqn")],
        )?,
        Inst::new(
            "XFDN",
            "dfrbp_1",
            &[("CLK", "FB"), ("D", "tie_hi"), ("RESET_B", "rst_b"), ("Q", "dnq"), ("Q_N", "dnqn")],
        )?,
        Inst::new("XRST", "nand2_1", &[("A", "UP"), ("B", "DN"), ("Y", "rst_b")])?,
        Inst::new("XUP", "inv_2", &[("A", "upqn"), ("Y", "UP")])?,
        Inst::new("XUPB", "inv_8", &[("A", "upq"), ("Y", "UPB")])?,
        Inst::new("XDN", "inv_2", &[("A", "dnqn"), ("Y", "DN")])?,
        Inst::new("XDNB", "inv_8", &[("A", "dnq"), ("Y", "DNB")])?,
    ];
    let b = Block { name: NAME.into(), ports: ports(), insts };
    b.check()?;
    Ok(b)
}

impl Block {
    /// Every net is driven once and read at least once (a port counts as either), every input pin is wired.
    fn check(&self) -> Result<(), String> {
        use std::collections::BTreeMap;
        let mut drivers: BTreeMap<String, usize> = BTreeMap::new();
        let mut readers: BTreeMap<String, usize> = BTreeMap::new();
        for p in &self.ports {
            match p.direction {
                Direction::Input => *drivers.entry(p.name.clone()).or_default() += 1,
                Direction::Output => *readers.entry(p.name.clone()).or_default() += 1,
                Direction::Inout => {}
            }
        }
        for i in &self.insts {
            for (pin, dir) in i.cell.pins {
                if HdCell::is_supply(pin) {
                    continue;
                }
                match (i.net(pin), dir) {
                    (Some(n), Direction::Output) => *drivers.entry(n).or_default() += 1,
                    (Some(n), _) => *readers.entry(n).or_default() += 1,
                    (None, Direction::Input) => {
                        return Err(format!("{}: {} pin {pin} is not wired", self.name, i.name));
                    }
                    (None, _) => {}
                }
            }
        }
        for (n, d) in &drivers {
            if *d != 1 {
                return Err(format!("{}: net {n} has {d} drivers", self.name));
            }
            if !readers.contains_key(n) {
                return Err(format!("{}: net {n} is driven but read by nothing", self.name));
            }
        }
        if let Some(n) = readers.keys().find(|n| !drivers.contains_key(*n)) {
            return Err(format!("{}: net {n} is read but driven by nothing", self.name));
        }
        Ok(())
    }

    /// The SPICE view: one `X` line an instance, the kit's pin order, supplies on VDD/VSS; an open output gets
    /// a net of its own (`<inst>_<pin>`), as extraction names it too.
    pub fn spice(&self) -> String {
        let mut s = format!(
            "* {}: PFD, divide-by-8 and pump drivers of sky130_fd_sc_hd cells (by reference; the kit's SPICE \
             defines them)\n{}",
            self.name,
            netlist::subckt_line(&self.name, &self.ports)
        );
        for i in &self.insts {
            let nets: Vec<String> =
                i.cell.pins.iter().map(|(p, _)| i.net(p).unwrap_or_else(|| format!("{}_{p}", i.name))).collect();
            s += &format!("{} {} {}\n", i.name, nets.join(" "), i.cell.name());
        }
        s += &format!(".ends {}\n", self.name);
        s
    }

    /// The Verilog view: a structural module of the kit's cells with their power pins (the kit's models read them
    /// under `USE_POWER_PINS`), named port connections, open outputs left unconnected.
    pub fn verilog(&self) -> String {
        let dir = |d: Direction| match d {
            Direction::Input => "input",
            Direction::Output => "output",
            Direction::Inout => "inout",
        };
        let ports: Vec<String> =
            self.ports.iter().map(|p| format!("    {} wire {}", dir(p.direction), p.name)).collect();
        let mut s = format!(
            "// {}: PFD, divide-by-8 and pump drivers of sky130_fd_sc_hd cells, written by ccpc from the same \
             description as its SPICE view\n`default_nettype none\nmodule {} (\n{}\n);\n",
            self.name,
            self.name,
            ports.join(",\n")
        );
        let mut wires: Vec<String> = Vec::new();
        for i in &self.insts {
            for (pin, _) in i.cell.pins {
                if let Some(n) = i.net(pin)
                    && !self.ports.iter().any(|p| p.name == n)
                    && !wires.contains(&n)
                {
                    wires.push(n);
                }
            }
        }
        for w in &wires {
            s += &format!("    wire {w};\n");
        }
        for i in &self.insts {
            let conns: Vec<String> =
                i.cell.pins.iter().map(|(p, _)| format!(".{p}({})", i.net(p).unwrap_or_default())).collect();
            s += &format!("    {} {} ({});\n", i.cell.name(), i.name, conns.join(", "));
        }
        s += "endmodule\n`default_nettype wire\n";
        s
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn both_views_hold_the_same_instances_and_nets() {
        let b = describe().unwrap();
        let sp = b.spice();
        let v = b.verilog();
        assert!(sp.contains(".subckt pfd_div8 VDD VSS REF CKV FB UP UPB DN DNB\n"), "{sp}");
        assert!(sp.contains("XFUP REF tie_hi rst_b VSS VSS VDD VDD upq upqn sky130_fd_sc_hd__dfrbp_1\n"), "{sp}");
        assert!(sp.contains("XTIE VSS VSS VDD VDD tie_hi XTIE_LO sky130_fd_sc_hd__conb_1\n"), "{sp}");
        assert!(v.contains("sky130_fd_sc_hd__dfrbp_1 XFUP (.CLK(REF), .D(tie_hi), .RESET_B(rst_b), .VGND(VSS)"), "{v}");
        assert!(v.contains(".LO()"), "an open output is left unconnected in Verilog: {v}");
        assert_eq!(sp.lines().filter(|l| l.starts_with('X')).count(), 12);
        assert_eq!(v.matches("sky130_fd_sc_hd__").count(), 12);
    }

    #[test]
    fn a_broken_description_is_refused() {
        let mut b = describe().unwrap();
        b.insts.retain(|i| i.name != "XRST");
        assert!(b.check().unwrap_err().contains("rst_b is read but driven by nothing"));
        let mut b = describe().unwrap();
        b.insts.push(Inst::new("XX", "inv_2", &[("A", "REF"), ("Y", "UP")]).unwrap());
        assert!(b.check().unwrap_err().contains("net UP has 2 drivers"));
        assert!(Inst::new("XY", "inv_2", &[("B", "REF")]).unwrap_err().contains("does not have"));
        assert!(Inst::new("XZ", "mux9_1", &[]).unwrap_err().contains("add its pins there"));
    }
}
