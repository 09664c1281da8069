//! Cell `ccp_pump_bias`: the CCP array's pump bias generator with its 4-bit binary Icp trim, the schematic of the
//! design study (study/pump/README.md, "Bias generator"; subcircuit `ccp_pump_bias` in study/pump/pump_cells.spice):
//! a weak-inversion beta multiplier (P1 P2 N1 N2 over R1) gives PTAT units of I_p/2; ten of them feed the CTAT
//! branch (ND diode beside R2), twelve the sum node r, from which a copy of I(ND) (NC) is taken; r is the DAC's
//! reference diode (NRA/NRB, 8 units, with SR, its switch's replica), whose legs of 1 (always on), 1, 2, 4 and 8
//! units (K/LA/LB) sum into PBIAS; PBIAS is a slice's P source, diode-connected under its enable's replica (RPE,
//! RPSA, RPSB); NBIAS is a slice's N source (RNSA, RNSB), diode-connected, fed by a replica of a slice's P half
//! (CPE, CPSA, CPSB, CPW); SP/SN/SI start the core.
//!
//! Every device is drawn from `mos::Chain`s (m as parallel copies on one diffusion) and the two resistors from
//! `xres::XRes`; every size lives in `BiasSizes` (Default: the study's). Two kinds of device differ in form from
//! the study's lines, not in value:
//! - the W 16 um devices (RPSB, CPSB: 16/0.35; RNSB: 16/0.5) are drawn as two copies of W 8 um (netgen adds
//!   parallel W; the cell's netlist says `w=8 m=2`), which keeps the cell near 30 um tall;
//! - a switch and the unit above it (SR under NRA, each K under its LA) share one chain of two devices of W
//!   0.42 um, so each copy has its own node between them (the study's netlist ties the copies' mid nodes; with
//!   equal copies the two are the same circuit);
//! - R1 and R2 are 2 and 4 legs (`XRes::matching`), each leg a kit device with its own heads, their lengths chosen
//!   so that R at tt 27 C is the study's single device's (20.565 and 17.845 um, 41.13 and 71.38 um in all:
//!   0.07 % and 0.11 % longer than the study's L, inside netgen's 1 %).
//!
//! Floorplan and routing: see `layout` below (the drawing) and the report of `compile`.

use crate::CompiledCell;
use crate::cells::mos::Chain;
use crate::cells::stack::Polarity;
use crate::cells::xres::XRes;
use crate::netlist;
use layout::{Direction, Layer, Port, Rect, Use};

pub const NAME: &str = "ccp_pump_bias";

/// Every size of the bias generator (nm, and m); Default is the study's.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct BiasSizes {
    /// the PTAT unit (P1, P2, QK, QJ): pfet lvt W/L, and each device's m
    pub pu_w: i32,
    pub pu_l: i32,
    pub p1_m: u32,
    pub p2_m: u32,
    pub qk_m: u32,
    pub qj_m: u32,
    /// the core's nfets (N1, and N2 of m `n2_m`)
    pub nc_w: i32,
    pub nc_l: i32,
    pub n2_m: u32,
    /// the CTAT diode ND and its copy NC
    pub nd_w: i32,
    pub nd_l: i32,
    /// R1 (PTAT core) and R2 (CTAT branch): the study's total L (um) as legs
    pub r1: XRes,
    pub r2: XRes,
    /// the DAC: a unit is a switch (W sw_w, L sw_l) under A (ua_w/ua_l) under B (ub_w/ub_l); the reference
    /// NR has `nr_m` units, the legs `legs_m` (leg 0 always on, legs 1..4 switched by TRIM0..TRIM3)
    pub sw_w: i32,
    pub sw_l: i32,
    pub ua_w: i32,
    pub ua_l: i32,
    pub ub_w: i32,
    pub ub_l: i32,
    pub nr_m: u32,
    pub legs_m: [u32; 5],
    /// start-up: SP (pfet), SN and SI (nfets)
    pub sp_w: i32,
    pub sp_l: i32,
    pub sn_w: i32,
    pub sn_l: i32,
    pub si_w: i32,
    pub si_l: i32,
    /// a slice's P half: enable (en), source (psa under psb, psb as `psb_m` copies), switch (pw)
    pub en_w: i32,
    pub en_l: i32,
    pub psa_w: i32,
    pub psa_l: i32,
    pub psb_w: i32,
    pub psb_l: i32,
    pub psb_m: u32,
    pub pw_w: i32,
    pub pw_l: i32,
    /// a slice's N source: nsa under nsb (`nsb_m` copies)
    pub nsa_w: i32,
    pub nsa_l: i32,
    pub nsb_w: i32,
    pub nsb_l: i32,
    pub nsb_m: u32,
}

impl Default for BiasSizes {
    fn default() -> Self {
        BiasSizes {
            pu_w: 500,
            pu_l: 2000,
            p1_m: 2,
            p2_m: 2,
            qk_m: 10,
            qj_m: 12,
            nc_w: 2000,
            nc_l: 1000,
            n2_m: 8,
            nd_w: 8000,
            nd_l: 1000,
            r1: XRes::matching(41.1, 2),
            r2: XRes::matching(71.3, 4),
            sw_w: 420,
            sw_l: 350,
            ua_w: 420,
            ua_l: 2000,
            ub_w: 1680,
            ub_l: 500,
            nr_m: 8,
            legs_m: [1, 1, 2, 4, 8],
            sp_w: 420,
            sp_l: 20_000,
            sn_w: 4000,
            sn_l: 1000,
            si_w: 420,
            si_l: 350,
            en_w: 420,
            en_l: 1500,
            psa_w: 8000,
            psa_l: 1000,
            // the study's 16/0.35 as two copies of 8 (netgen adds parallel W)
            psb_w: 8000,
            psb_l: 350,
            psb_m: 2,
            pw_w: 1000,
            pw_l: 700,
            nsa_w: 2000,
            nsa_l: 2000,
            // the study's 16/0.5 as two copies of 8
            nsb_w: 8000,
            nsb_l: 500,
            nsb_m: 2,
        }
    }
}

/// The compiled bias: its cells (leaves first, `ccp_pump_bias` last), outline and pins in its frame.
pub struct BiasCell {
    pub cells: Vec<CompiledCell>,
    pub outline: Rect,
    pub pins: Vec<(String, Layer, Rect)>,
}

impl BiasCell {
    pub fn top(&self) -> &CompiledCell {
        self.cells.last().expect("a bias has its top cell")
    }
    pub fn area_um2(&self) -> f64 {
        self.outline.width() as f64 * self.outline.height() as f64 / 1e6
    }
    /// The whole netlist: every cell's subcircuit, leaves first.
    pub fn netlist(&self) -> String {
        let mut s = format!("* {NAME} written by ccpc {} (OverLockCheck)\n", env!("CARGO_PKG_VERSION"));
        for c in &self.cells {
            s += "\n";
            s += &c.spice;
        }
        s
    }
}

/// The ports, in `.subckt` order.
pub fn io() -> Vec<Port> {
    let mut v = vec![Port::new("VDD", Direction::Inout, Use::Power), Port::new("VSS", Direction::Inout, Use::Ground)];
    v.extend((0..4).map(|k| Port::new(format!("TRIM{k}"), Direction::Input, Use::Signal)));
    v.push(Port::new("PBIAS", Direction::Output, Use::Analog));
    v.push(Port::new("NBIAS", Direction::Output, Use::Analog));
    v
}

/// One device of the bias: an instance name, its chain and its nets in the chain's port order (S, G0.., D, B).
#[derive(Clone, Debug)]
pub struct Dev {
    pub name: String,
    pub chain: Chain,
    pub nets: Vec<String>,
}

fn dev(name: &str, pol: Polarity, w: i32, l: &[i32], m: u32, nets: &[&str]) -> Dev {
    Dev {
        name: name.into(),
        chain: Chain { pol, w, l: l.to_vec(), m },
        nets: nets.iter().map(|s| s.to_string()).collect(),
    }
}

/// Every MOS device of the study's subcircuit, with its nets (the resistors are `resistors`).
pub fn devices(s: &BiasSizes) -> Vec<Dev> {
    use Polarity::{N, P};
    let mut v = vec![
        // PTAT core
        dev("P1", P, s.pu_w, &[s.pu_l], s.p1_m, &["VDD", "b", "a", "VDD"]),
        dev("P2", P, s.pu_w, &[s.pu_l], s.p2_m, &["VDD", "b", "b", "VDD"]),
        dev("N1", N, s.nc_w, &[s.nc_l], 1, &["VSS", "a", "a", "VSS"]),
        dev("N2", N, s.nc_w, &[s.nc_l], s.n2_m, &["s", "a", "b", "VSS"]),
        // CTAT branch and sum
        dev("QK", P, s.pu_w, &[s.pu_l], s.qk_m, &["VDD", "b", "d", "VDD"]),
        dev("ND", N, s.nd_w, &[s.nd_l], 1, &["VSS", "d", "d", "VSS"]),
        dev("QJ", P, s.pu_w, &[s.pu_l], s.qj_m, &["VDD", "b", "r", "VDD"]),
        dev("NC", N, s.nd_w, &[s.nd_l], 1, &["VSS", "d", "r", "VSS"]),
        // DAC reference: SR under NRA (one chain), NRB above
        dev("NRA", N, s.ua_w, &[s.sw_l, s.ua_l], s.nr_m, &["VSS", "VDD", "r", "nrm", "VSS"]),
        dev("NRB", N, s.ub_w, &[s.ub_l], s.nr_m, &["nrm", "r", "r", "VSS"]),
        // start-up
        dev("SP", P, s.sp_w, &[s.sp_l], 1, &["VDD", "a", "x", "VDD"]),
        dev("SN", N, s.sn_w, &[s.sn_l], 1, &["VSS", "a", "x", "VSS"]),
        dev("SI", N, s.si_w, &[s.si_l], 1, &["a", "x", "VDD", "VSS"]),
    ];
    for (k, &m) in s.legs_m.iter().enumerate() {
        let gate = if k == 0 { "VDD".to_string() } else { format!("TRIM{}", k - 1) };
        let mid = format!("l{k}m");
        v.push(dev(&format!("L{k}A"), N, s.ua_w, &[s.sw_l, s.ua_l], m, &["VSS", &gate, "r", &mid, "VSS"]));
        v.push(dev(&format!("L{k}B"), N, s.ub_w, &[s.ub_l], m, &[&mid, "r", "PBIAS", "VSS"]));
    }
    v.extend([
        // PBIAS: a slice's P source, diode-connected, under its enable's replica
        dev("RPE", P, s.en_w, &[s.en_l], 1, &["VDD", "VSS", "rp0", "VDD"]),
        dev("RPSA", P, s.psa_w, &[s.psa_l], 1, &["rp0", "PBIAS", "rpm", "VDD"]),
        dev("RPSB", P, s.psb_w, &[s.psb_l], s.psb_m, &["rpm", "PBIAS", "PBIAS", "VDD"]),
        // NBIAS: a slice's P half into a slice's N source, diode-connected
        dev("CPE", P, s.en_w, &[s.en_l], 1, &["VDD", "VSS", "cp0", "VDD"]),
        dev("CPSA", P, s.psa_w, &[s.psa_l], 1, &["cp0", "PBIAS", "cpm", "VDD"]),
        dev("CPSB", P, s.psb_w, &[s.psb_l], s.psb_m, &["cpm", "PBIAS", "cp1", "VDD"]),
        dev("CPW", P, s.pw_w, &[s.pw_l], 1, &["cp1", "VSS", "NBIAS", "VDD"]),
        dev("RNSA", N, s.nsa_w, &[s.nsa_l], 1, &["VSS", "NBIAS", "rnm", "VSS"]),
        dev("RNSB", N, s.nsb_w, &[s.nsb_l], s.nsb_m, &["rnm", "NBIAS", "NBIAS", "VSS"]),
    ]);
    v
}

/// The two resistors with their nets (A, B, SUB).
pub fn resistors(s: &BiasSizes) -> [(&'static str, XRes, [&'static str; 3]); 2] {
    [("R1", s.r1, ["s", "VSS", "VSS"]), ("R2", s.r2, ["d", "VSS", "VSS"])]
}

/// The subcircuit: one instance a chain and a resistor, on `io()`'s ports.
pub fn spice(s: &BiasSizes) -> String {
    let mut t = format!(
        "* {NAME}: pump bias generator (study/pump, \"Bias generator\"): PTAT core over R1 ({} um), CTAT branch over \
         R2 ({} um), sum, 4-bit binary DAC into PBIAS (Icp = (1 + code) units of I(NR)/8), PBIAS and NBIAS \
         replicas, start-up\n{}",
        s.r1.total_um(),
        s.r2.total_um(),
        netlist::subckt_line(NAME, &io())
    );
    for d in devices(s) {
        t += &format!("X{} {} {}\n", d.name, d.nets.join(" "), d.chain.name());
    }
    for (name, r, nets) in resistors(s) {
        t += &format!("X{name} {} {}\n", nets.join(" "), r.name());
    }
    t += &format!(".ends {NAME}\n");
    t
}

/// The schematic alone (no layout): every chain's and resistor's subcircuit once, then `ccp_pump_bias`.
pub fn schematic(s: &BiasSizes) -> String {
    let mut seen: Vec<String> = Vec::new();
    let mut t = format!("* {NAME} written by ccpc {} (OverLockCheck)\n", env!("CARGO_PKG_VERSION"));
    for d in devices(s) {
        if !seen.contains(&d.chain.name()) {
            seen.push(d.chain.name());
            t += "\n";
            t += &d.chain.spice();
        }
    }
    for (_, r, _) in resistors(s) {
        if !seen.contains(&r.name()) {
            seen.push(r.name());
            t += "\n";
            t += &r.spice();
        }
    }
    t += "\n";
    t += &spice(s);
    t
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn dump_schematic() {
        if let Ok(p) = std::env::var("BIAS_DUMP") {
            std::fs::write(p, schematic(&BiasSizes::default())).unwrap();
        }
    }
}
