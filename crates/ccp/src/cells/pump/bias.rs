//! Cell `ccp_pump_bias`: the CCP array's pump bias generator with its 4-bit binary Icp trim, the schematic of the
//! design study (study/pump/README.md, "Bias generator"; subcircuit `ccp_pump_bias` in study/pump/pump_cells.spice):
//! a weak-inversion beta multiplier (P1 P2 N1 N2 over R1) gives PTAT units of I_p/2; ten of them feed the CTAT
//! branch (ND diode beside R2), twelve the sum node r, from which a copy of I(ND) (NC) is taken; r is the DAC's
//! reference diode (NRA/NRB, 8 units, with SR, its switch's replica), whose legs of 1 (always on), 1, 2, 4 and 8
//! units (K/LA/LB) sum into PBIAS; PBIAS is a slice's P source, diode-connected under its enable's replica (RPE,
//! RPSA, RPSB); NBIAS is a slice's N source (RNSA, RNSB), diode-connected over its enable's replica (RNE, on the
//! rail as in a slice: study/nhalf, which moved the slice's N enable from the node to the rail and added RNE to
//! the study's bias), fed by a replica of a slice's P half (CPE, CPSA, CPSB, CPW); SP/SN/SI start the core.
//!
//! Every device is drawn from `mos::Chain`s (m as parallel copies on one diffusion) and the two resistors from
//! `xres::XRes`; every size lives in `BiasSizes` (Default: the study's). Three kinds of device differ in form from
//! the study's lines, not in value:
//! - the W 16 um devices (RPSB, CPSB: 16/0.35; RNSB: 16/0.5) are drawn as two copies of W 8 um (netgen adds
//!   parallel W; the cell's netlist says `w=8 m=2`), which keeps the cell near 25 um tall;
//! - a switch and the unit above it (SR under NRA, each K under its LA) share one chain of two devices of W
//!   0.42 um, so each copy has its own node between them (the study's netlist ties the copies' mid nodes; with
//!   equal copies the two are the same circuit);
//! - R1 and R2 are 3 and 5 legs (`XRes::matching`), each leg a kit device with its own heads, their lengths chosen
//!   so that R at tt 27 C is the study's single device's: 13.72 and 14.285 um, 41.16 and 71.425 um in all, 0.15 %
//!   and 0.18 % longer than the study's L (netgen compares the summed L at 1 %).
//!
//! Floorplan (`floor`), left to right: R1 and R2 (legs upright, their B ends on the bottom VSS rail); five short
//! rows; the tall block of the W 8 um devices. Rows bottom up: N1 (the taller nfets: the core's N2 beside R1, NRB
//! and the DAC's B units, the start-up's SN, N1, SI), P1 (flipped: CPE, CPW, QJ, P2, P1), P2 (QK, SP; its rail and
//! P1's are one VDD bus), N2 (flipped) and N3 (the DAC's switched units and NRA; their rails are one VSS bus, tied
//! to the bottom rail by a met3 lane left of the rows). The tall block: NC, ND, RNE, RNSA, RNSB standing on the bottom
//! rail, RPE, RPSA, RPSB, CPSA, CPSB on the P rows' rail line.
//!
//! Wiring: sources on their rails, long-L diodes and abutting series pairs in met1/met2; r over each row's gates
//! and PBIAS over the B units' drains on met2 buses; every other terminal lifted to met3 and joined on one met4
//! trunk a net, the landings and trunk heights picked by `mos::trunks` (met3/met4 spacing held net against net).
//! Pins: PBIAS and NBIAS on met2 at the right edge, TRIM0..TRIM3 on met2 at the left edge (over the resistors),
//! VSS on the bottom met1 rail (the whole width), VDD on the P rows' met1 rail (from the rows to the right edge).

use crate::CompiledCell;
use crate::cells::mos::placed::{self, Placed};
use crate::cells::mos::route::{self, Routes};
use crate::cells::mos::trunks::{self, Landing, Lift, NetSpec};
use crate::cells::mos::{Chain, RAIL_Y, TRACK_PITCH};
use crate::cells::stack::Polarity;
use crate::cells::xres::XRes;
use crate::netlist;
use layout::{Cell, Direction, Layer, Orientation, Port, Rect, Transform, Use};
use sky130::contacts;
use sky130::layers;
use sky130::rules::*;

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
    /// the DAC: a unit is a switch (W sw_w, which must equal ua_w: one chain; L sw_l) under A (ua_w/ua_l) under B
    /// (ub_w/ub_l); the reference NR has `nr_m` units, the legs `legs_m` (leg 0 always on, legs 1..4 switched by
    /// TRIM0..TRIM3)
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
    /// a slice's N half: enable (ne, on the rail), source (nsa under nsb, nsb as `nsb_m` copies)
    pub ne_w: i32,
    pub ne_l: i32,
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
            r1: XRes::matching(41.1, 3),
            r2: XRes::matching(71.3, 5),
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
            ne_w: 500,
            ne_l: 350,
            nsa_w: 2000,
            nsa_l: 2000,
            // the study's 16/0.5 as two copies of 8
            nsb_w: 8000,
            nsb_l: 500,
            nsb_m: 2,
        }
    }
}

impl BiasSizes {
    /// Refuses sizes the drawing cannot take as given: a switch and the A unit above it are one chain of one W.
    pub fn check(&self) -> Result<(), String> {
        if self.sw_w != self.ua_w {
            return Err(format!(
                "BiasSizes: sw_w = {} nm and ua_w = {} nm; the DAC's switch and the A unit above it are drawn as one \
                 chain of one W: give them the same W",
                self.sw_w, self.ua_w
            ));
        }
        Ok(())
    }
}

/// The compiled bias: its cells (leaves first, `ccp_pump_bias` last), outline and pins in its frame.
#[derive(Clone)]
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
        // under its enable's replica, on the rail as in a slice (study/nhalf)
        dev("RNE", N, s.ne_w, &[s.ne_l], 1, &["VSS", "VDD", "rne", "VSS"]),
        dev("RNSA", N, s.nsa_w, &[s.nsa_l], 1, &["rne", "NBIAS", "rnm", "VSS"]),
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

// ---------------------------------------------------------------------------------------------------------------
// Layout

/// Gap between the resistors, the short rows and the tall block (nm), and the right margin that holds the PBIAS
/// and NBIAS landings.
const GAP: i32 = 1000;
const RIGHT: i32 = 1400;
/// Channel between the bottom N row and the P row above it (grown so the tall block's N chains fit under
/// `y_mid`), and between the upper P row and the N row above it.
const CH_A_MIN: i32 = 600;
const CH_B: i32 = 1000;
/// x of the TRIM pins' via2 (met2 pin from the left edge to its pad).
const PIN_X: i32 = 300;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Row {
    /// N chains R0 standing on y
    NUp(i32),
    /// P chains flipped (MX) hanging from y
    PDown(i32),
    /// P chains R0 standing on y
    PUp(i32),
    /// N chains flipped hanging from y
    NDown(i32),
}

impl Row {
    fn at(self, x: i32) -> Transform {
        match self {
            Row::NUp(y) | Row::PUp(y) => Transform::shift(x, y),
            Row::PDown(y) | Row::NDown(y) => Transform::new(Orientation::MX, x, y),
        }
    }
}

/// The chains' rows and the block's levels (nm), from the sizes.
struct Floor {
    placed: Vec<(Dev, Placed)>,
    res: Vec<(&'static str, XRes, [&'static str; 3], Transform)>,
    xs0: i32,
    xs1: i32,
    xt0: i32,
    xt1: i32,
    y_mid: i32,
    y_n2: i32,
    width: i32,
    height: i32,
}

impl Floor {
    fn get(&self, name: &str) -> &Placed {
        &self.placed.iter().find(|(d, _)| d.name == name).unwrap_or_else(|| panic!("no device {name}")).1
    }
}

/// Rows, bottom up. Short rows (x from xs0): N1 the taller nfets (the core's N2 beside R1, the DAC's upper devices,
/// the start-up's), as tall as the tall block's N chains leave room for under the P rows; P1 (flipped) the core
/// mirror, QJ and two of the NBIAS replica's devices; P2 SP and QK; N2 (flipped) and N3 the DAC's switched units and
/// its reference. The tall block (x from xt0): the W 8 um devices, N at the bottom, P on the P rows' rail line.
const S_N1: [&str; 10] = ["N2", "NRB", "L0B", "L1B", "L2B", "L3B", "L4B", "SN", "N1", "SI"];
const S_P1: [&str; 5] = ["CPE", "CPW", "QJ", "P2", "P1"];
const S_P2: [&str; 2] = ["QK", "SP"];
const S_N2: [&str; 3] = ["L4A", "L3A", "L1A"];
const S_N3: [&str; 3] = ["NRA", "L2A", "L0A"];
const T_N: [&str; 5] = ["NC", "ND", "RNE", "RNSA", "RNSB"];
const T_P: [&str; 5] = ["RPE", "RPSA", "RPSB", "CPSA", "CPSB"];

fn floor(s: &BiasSizes) -> Result<Floor, String> {
    let devs = devices(s);
    let find = |n: &str| devs.iter().find(|d| d.name == n).cloned().ok_or_else(|| format!("{NAME}: no device {n}"));
    let h = |names: &[&str]| -> Result<i32, String> {
        let mut m = 0;
        for n in names {
            m = m.max(find(n)?.chain.ports().outline.y1);
        }
        Ok(m)
    };
    let w = |names: &[&str]| -> Result<i32, String> {
        let mut t = 0;
        for n in names {
            t += find(n)?.chain.ports().outline.x1;
        }
        Ok(t)
    };
    // resistors at the left, side by side, R1 then R2
    let r1w = s.r1.ports().outline.x1;
    let res = vec![
        ("R1", s.r1, ["s", "VSS", "VSS"], Transform::shift(0, 0)),
        ("R2", s.r2, ["d", "VSS", "VSS"], Transform::shift(r1w, 0)),
    ];
    let xr = r1w + s.r2.ports().outline.x1;
    let xs0 = xr + GAP;
    let ws = [w(&S_N1)?, w(&S_P1)?, w(&S_P2)?, w(&S_N2)?, w(&S_N3)?].into_iter().max().unwrap_or(0);
    let xs1 = xs0 + ws;
    let xt0 = xs1 + GAP;
    let xt1 = xt0 + w(&T_N)?.max(w(&T_P)?);
    let y_mid = (h(&S_N1)? + CH_A_MIN + h(&S_P1)?).max(h(&T_N)?);
    let y_n2 = y_mid + h(&S_P2)? + CH_B + h(&S_N2)?;
    let height = (y_n2 + h(&S_N3)?).max(y_mid + h(&T_P)?);
    let mut placed = Vec::new();
    let rows: [(&[&str], Row, i32); 7] = [
        (&S_N1, Row::NUp(0), xs0),
        (&S_P1, Row::PDown(y_mid), xs0),
        (&S_P2, Row::PUp(y_mid), xs0),
        (&S_N2, Row::NDown(y_n2), xs0),
        (&S_N3, Row::NUp(y_n2), xs0),
        (&T_N, Row::NUp(0), xt0),
        (&T_P, Row::PUp(y_mid), xt0),
    ];
    for (names, row, x0) in rows {
        let mut x = x0;
        for n in names {
            let d = find(n)?;
            let pl = Placed::new(d.chain.clone(), row.at(x));
            x += d.chain.ports().outline.x1;
            placed.push((d, pl));
        }
    }
    if placed.len() != devs.len() {
        return Err(format!("{NAME}: {} devices placed of {} (a floorplan bug)", placed.len(), devs.len()));
    }
    Ok(Floor { placed, res, xs0, xs1, xt0, xt1, y_mid, y_n2, width: xt1 + RIGHT, height })
}

/// Gate k of copy j of a placed chain: the centre of its met1 pad, and of its spot on its met2 track (m > 1).
fn gate_at(p: &Placed, j: u32, k: usize) -> ((i32, i32), Option<(i32, i32)>) {
    let ch = &p.chain;
    let pt = ch.ports();
    let pitch = pt.d.0 - pt.s.0;
    let n = ch.l.len();
    let order: Vec<usize> = if j.is_multiple_of(2) { (0..n).collect() } else { (0..n).rev().collect() };
    let mut x = pt.s.0 + j as i32 * pitch + LICON / 2 + LICON_GATE_SP;
    let mut cx = x;
    for dev in order {
        if dev == k {
            let half = ch.l[dev] / 2;
            cx = x + half - half.rem_euclid(GRID);
            break;
        }
        x += ch.l[dev] + POLY_SP;
    }
    let y = pt.g[0].1;
    let track = (ch.m > 1).then(|| p.at.apply(cx, y + (k as i32 + 1) * TRACK_PITCH));
    (p.at.apply(cx, y), track)
}

/// Gate k of every copy of a placed chain, as lifts: its spot on its met2 track (m > 1) or its met1 pad.
fn gate_lifts(p: &Placed, k: usize) -> Vec<Lift> {
    (0..p.chain.m)
        .map(|j| match gate_at(p, j, k) {
            (_, Some(t)) => Lift { p: t, via1: false },
            (pad, None) => Lift { p: pad, via1: true },
        })
        .collect()
}

/// A horizontal met2 line by its two ends.
type Line = ((i32, i32), (i32, i32));

/// Joins gate k of every copy of `chains` (abutting, one gate-row level) on one met2 line at their track level:
/// the copies' tracks, and for a chain of one copy a met1 riser from its gate pad and a via1. The line's ends.
fn gate_bus(c: &mut Cell, chains: &[Placed], k: usize) -> Result<Line, String> {
    let mut xs = Vec::new();
    let mut y = None;
    for p in chains {
        for j in 0..p.chain.m {
            let (pad, track) = gate_at(p, j, k);
            let t = track.unwrap_or_else(|| {
                let dy = (k as i32 + 1) * TRACK_PITCH;
                // the track level is above the gate row in the chain's own frame
                let up = p.at.apply(0, 1).1 - p.at.apply(0, 0).1;
                (pad.0, pad.1 + up * dy)
            });
            if track.is_none() {
                route::m1(c, &[pad, t])?;
                contacts::via1(c, t.0, t.1);
            }
            if y.is_some_and(|y| y != t.1) {
                return Err(format!("{NAME}: the gate bus over {} is not level (a floorplan bug)", p.chain.name()));
            }
            y = Some(t.1);
            xs.push(t.0);
        }
    }
    let y = y.ok_or_else(|| format!("{NAME}: an empty gate bus (a floorplan bug)"))?;
    let (x0, x1) = (xs.iter().copied().min().unwrap_or(0), xs.iter().copied().max().unwrap_or(0));
    route::m2(c, &[(x0, y), (x1, y)])?;
    Ok(((x0, y), (x1, y)))
}

/// Joins the drains of `chains` (abutting, R0 or MX alike) on one met2 line at their D-strap level: the straps,
/// and for a chain without one a met1 drop from its drain pad and a via1. The line's ends.
fn d_bus(c: &mut Cell, chains: &[Placed]) -> Result<Line, String> {
    let mut xs = Vec::new();
    let mut y = 0;
    for p in chains {
        for col in (1..=p.chain.m).step_by(2) {
            let pad = p.col(col);
            y = p.at.apply(0, crate::cells::mos::Y_DSTRAP).1;
            if p.strap(col).is_none() {
                route::m1(c, &[pad, (pad.0, y)])?;
                contacts::via1(c, pad.0, y);
            }
            xs.push(pad.0);
        }
    }
    let (x0, x1) = (xs.iter().copied().min().unwrap_or(0), xs.iter().copied().max().unwrap_or(0));
    route::m2(c, &[(x0, y), (x1, y)])?;
    Ok(((x0, y), (x1, y)))
}

/// Lifts along a met2 line, every 0.4 um.
fn on_line(line: Line) -> Vec<Lift> {
    let ((x0, y), (x1, _)) = line;
    (0..).map(|i| x0 + i * 400).take_while(|x| *x <= x1).map(|x| Lift { p: (x, y), via1: false }).collect()
}

/// A via1 + via2 stack on a met1 rail at (x, y): a landing of the rail's net on met3.
fn rail_stack(c: &mut Cell, x: i32, y: i32) -> (i32, i32) {
    contacts::via1(c, x, y);
    contacts::via2(c, x, y);
    (x, y)
}

/// Compiles the bias generator: its leaf cells (chains, resistors), then `ccp_pump_bias`. A process draws each set
/// of sizes once and hands out copies after: the floorplan's trunk planner takes most of a second, and one `ccpc`
/// run or test binary asks for the same bias for every N it draws.
pub fn compile(s: &BiasSizes) -> Result<BiasCell, String> {
    static DRAWN: std::sync::Mutex<Vec<(BiasSizes, BiasCell)>> = std::sync::Mutex::new(Vec::new());
    let lock = || DRAWN.lock().unwrap_or_else(|e| e.into_inner());
    if let Some((_, b)) = lock().iter().find(|(k, _)| k == s) {
        return Ok(b.clone());
    }
    let b = draw(s)?;
    lock().push((s.clone(), b.clone()));
    Ok(b)
}

/// Draws the bias generator (`compile` keeps what it draws).
fn draw(s: &BiasSizes) -> Result<BiasCell, String> {
    s.check()?;
    let f = floor(s)?;
    let mut cells: Vec<CompiledCell> = Vec::new();
    let mut c = Cell::with_ports(NAME, io())?;
    for (d, p) in &f.placed {
        placed::add_chain(&mut cells, &d.chain)?;
        p.place(&mut c);
    }
    for (_, r, _, at) in &f.res {
        if !cells.iter().any(|k| k.layout.name == r.name()) {
            cells.push(CompiledCell { layout: r.draw()?, spice: r.spice() });
        }
        c.place(&r.name(), *at);
    }
    let g = |n: &str| f.get(n).clone();

    // rails: VSS at the bottom across everything; VDD on the P rows' rail line (both S rails as one bus, T's
    // rail carried across the gap); VSS of N2/N3 as one bus, joined to the bottom rail by a met3 lane left of S
    let hr = RAIL_W / 2;
    c.rect(layers::MET1, Rect::new(0, RAIL_Y - hr, f.width, RAIL_Y + hr));
    let ym = f.y_mid;
    c.rect(layers::MET1, Rect::new(f.xs0, ym - RAIL_Y - hr, f.xs1, ym + RAIL_Y + hr));
    c.rect(layers::MET1, Rect::new(f.xs0, ym + RAIL_Y - hr, f.width, ym + RAIL_Y + hr));
    // the P2 row's and the tall block's nwells meet across the gap (nwell.2a asks 1.27 um between two wells):
    // one well, as high as the lower of the two facing chains' wells
    let well = |p: &Placed| p.chain.ports().diff.y1 + NWELL_ENC_PDIFF;
    let (p2_last, tp_first) = (g(S_P2[S_P2.len() - 1]), g(T_P[0]));
    c.rect(layers::NWELL, Rect::new(f.xs1, ym, f.xt0, ym + well(&p2_last).min(well(&tp_first))));
    let lane = f.xs0 - GAP / 2;
    c.rect(layers::MET1, Rect::new(lane - hr, f.y_n2 - RAIL_Y - hr, f.xs1, f.y_n2 + RAIL_Y + hr));
    let mut r = Routes::default();
    let v0 = rail_stack(&mut c, lane, RAIL_Y);
    let v1 = rail_stack(&mut c, lane, f.y_n2);
    r.pad3("VSS", v0);
    r.pad3("VSS", v1);
    r.drop3(&mut c, "VSS", lane, v0.1, v1.1);

    // sources on their rails
    for (d, p) in &f.placed {
        if d.nets[0] == "VDD" || d.nets[0] == "VSS" {
            p.tie_rail(&mut c, 0)?;
        }
    }
    // diodes of long L in met1
    for n in ["P2", "N1", "ND"] {
        g(n).diode(&mut c)?;
    }
    // series links between abutting chains
    // NC's gate to ND's (both d) in met1 along their gate row; N1's drain (a) into SI's source
    route::m1(&mut c, &[g("ND").gate(0), g("NC").gate(0)])?;
    for (a, b) in [("N1", "SI"), ("RPE", "RPSA"), ("RPSA", "RPSB"), ("CPSA", "CPSB"), ("RNE", "RNSA"), ("RNSA", "RNSB")]
    {
        let (pa, pb) = (g(a), g(b));
        placed::link_last_d(&mut c, &pa, pb.col(0))?;
    }

    // TRIM: the switched legs' G0, on trunks to met2 pins on the left edge (over the resistors)
    let mut pins: Vec<(String, Layer, Rect)> = Vec::new();
    let x_left = PIN_X;

    // landings: every terminal not tied in met1, with its alternatives
    let mut land: Vec<Landing> = Vec::new();
    let mut add = |net: &str, cands: Vec<Lift>| land.push(Landing { net: net.to_string(), cands });
    let gates = |dev: &str, k: usize| gate_lifts(&g(dev), k);
    // the S (parity 0) or D (parity 1) columns: on their strap when there is one, and their pads
    let cols = |dev: &str, parity: u32| -> Vec<Lift> {
        let p = g(dev);
        let mut v = Vec::new();
        for k in (parity..=p.chain.m).step_by(2) {
            if let Some(q) = p.strap(k) {
                v.push(Lift { p: q, via1: false });
            }
            v.push(Lift { p: p.col(k), via1: true });
        }
        v
    };
    // r: one met2 bus a row over the gates it drives (the DAC's B units and NRB; the A units' and NRA's upper
    // gates in each of the two upper rows); PBIAS: one met2 bus over the B units' drains
    let b_units: Vec<Placed> = (0..5).map(|k| g(&p_name(k, 'B'))).collect();
    let mut r_bus = vec![g("NRB")];
    r_bus.extend(b_units.iter().cloned());
    for (bus, k) in [(r_bus, 0), (vec![g("L4A"), g("L3A"), g("L1A")], 1), (vec![g("NRA"), g("L2A"), g("L0A")], 1)] {
        let line = gate_bus(&mut c, &bus, k)?;
        add("r", on_line(line));
    }
    add("PBIAS", on_line(d_bus(&mut c, &b_units)?));
    for k in 0..5 {
        let (a, b) = (p_name(k, 'A'), p_name(k, 'B'));
        let mid = format!("l{k}m");
        add(&mid, cols(&a, 1));
        add(&mid, cols(&b, 0));
    }
    add("VDD", gates("L0A", 0));
    add("VDD", gates("NRA", 0));
    add("nrm", cols("NRA", 1));
    add("nrm", cols("NRB", 0));
    add("r", cols("NRB", 1));
    add("b", gates("QJ", 0));
    add("r", cols("QJ", 1));
    add("b", gates("P2", 0));
    add("b", gates("P1", 0));
    add("a", cols("P1", 1));
    add("b", gates("QK", 0));
    add("d", cols("QK", 1));
    add("a", gates("SP", 0));
    add("x", cols("SP", 1));
    add("a", gates("N1", 0));
    add("x", gates("SI", 0));
    // SI's drain (VDD) is a gate's width from its gate: carried right in met2 past the chain's edge, lifted there
    {
        let si = g("SI");
        let d = si.col(1);
        let to = (si.outline().x1 + 400, d.1);
        contacts::via1(&mut c, d.0, d.1);
        route::m2(&mut c, &[d, to])?;
        add("VDD", vec![Lift { p: to, via1: false }]);
    }
    add("a", gates("N2", 0));
    add("b", cols("N2", 1));
    add("s", cols("N2", 0));
    add("d", gates("ND", 0));
    add("r", cols("NC", 1));
    add("a", gates("SN", 0));
    add("x", cols("SN", 1));
    add("VDD", gates("RNE", 0));
    add("NBIAS", gates("RNSA", 0));
    add("NBIAS", gates("RNSB", 0));
    add("NBIAS", cols("RNSB", 1));
    add("VSS", gates("CPE", 0));
    add("cp0", cols("CPE", 1));
    add("VSS", gates("CPW", 0));
    add("cp1", cols("CPW", 0));
    add("NBIAS", cols("CPW", 1));
    add("cp0", cols("CPSA", 0));
    add("PBIAS", gates("CPSA", 0));
    add("PBIAS", gates("CPSB", 0));
    add("cp1", cols("CPSB", 1));
    add("VSS", gates("RPE", 0));
    add("PBIAS", gates("RPSA", 0));
    add("PBIAS", gates("RPSB", 0));
    add("PBIAS", cols("RPSB", 1));
    for (_, x, rn, at) in &f.res {
        let a = at.apply(x.ports().a.0, x.ports().a.1);
        add(rn[0], vec![Lift { p: a, via1: true }]);
    }
    // the supplies' gates reach their rails through a stack on a rail: VDD on the P rows' rail line, VSS on the
    // bottom rail or the N2/N3 bus; every 0.8 um along them, clear of the TRIM pins and the VSS lane
    let along = |y: i32, x0: i32, x1: i32| -> Vec<Lift> {
        let mut v = Vec::new();
        let mut x = x0 + 800;
        while x < x1 - 800 {
            if (x - lane).abs() > 1000 {
                v.push(Lift { p: (x, y), via1: true });
            }
            x += 800;
        }
        v
    };
    add("VDD", along(ym + RAIL_Y, f.xs0, f.xt1));
    add("VSS", [along(RAIL_Y, f.xs0, f.xt1), along(f.y_n2, f.xs0, f.xs1)].concat());
    for k in 1..5 {
        add(&format!("TRIM{}", k - 1), gates(&p_name(k, 'A'), 0));
    }

    let x_pin = f.width - RIGHT / 2;
    let mut specs: Vec<NetSpec> = Vec::new();
    for l in &land {
        if !specs.iter().any(|s| s.net == l.net) {
            let reach = match l.net.as_str() {
                "PBIAS" | "NBIAS" => vec![x_pin],
                n if n.starts_with("TRIM") => vec![x_left],
                _ => vec![],
            };
            specs.push(NetSpec { net: l.net.clone(), fixed: None, reach });
        }
    }
    let fixed = vec![("VSS".to_string(), layers::MET3, Rect::new(lane - 250, RAIL_Y - 250, lane + 250, f.y_n2 + 250))];
    let p = trunks::plan(&land, &specs, &fixed, (600, f.height - 600), 100)?;
    trunks::draw(&mut c, &mut r, &land, &specs, &p)?;
    for (n, s) in specs.iter().enumerate() {
        let h = MET2_PAD / 2;
        let y = p.y[n];
        for &x in &s.reach {
            let pin =
                if x == x_left { Rect::new(0, y - h, x + h, y + h) } else { Rect::new(x - h, y - h, f.width, y + h) };
            c.rect(layers::MET2, pin);
            pins.push((s.net.clone(), layers::MET2, pin));
        }
    }
    r.bridge(&mut c);
    r.check(NAME)?;
    pins.push(("VSS".into(), layers::MET1, Rect::new(0, RAIL_Y - hr, f.width, RAIL_Y + hr)));
    pins.push(("VDD".into(), layers::MET1, Rect::new(f.xs0, ym + RAIL_Y - hr, f.width, ym + RAIL_Y + hr)));
    for (n, l, rect) in &pins {
        c.pin(n.clone(), *l, *rect)?;
    }
    let outline = Rect::new(0, 0, f.width, f.height);
    c.outline = Some(outline);
    for k in &cells {
        let off = k.layout.off_grid(GRID);
        if !off.is_empty() {
            return Err(format!("cell {} draws off the 5 nm grid: {:?} (a compiler bug)", k.layout.name, off[0]));
        }
    }
    if !c.off_grid(GRID).is_empty() {
        return Err(format!("cell {NAME} draws off the 5 nm grid: {:?} (a compiler bug)", c.off_grid(GRID)[0]));
    }
    cells.push(CompiledCell { layout: c, spice: spice(s) });
    Ok(BiasCell { cells, outline, pins })
}

fn p_name(k: usize, half: char) -> String {
    format!("L{k}{half}")
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::OnceLock;

    fn compiled() -> &'static BiasCell {
        static B: OnceLock<BiasCell> = OnceLock::new();
        B.get_or_init(|| compile(&BiasSizes::default()).unwrap())
    }

    #[test]
    fn ports_are_in_order_and_pinned_where_the_top_expects() {
        let b = compiled();
        let names: Vec<&str> = b.top().layout.port_names().collect();
        assert_eq!(names, ["VDD", "VSS", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "PBIAS", "NBIAS"]);
        assert!(b.top().spice.contains(".subckt ccp_pump_bias VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 PBIAS NBIAS\n"));
        let o = b.outline;
        for (n, l, r) in &b.pins {
            match n.as_str() {
                "PBIAS" | "NBIAS" => assert!(*l == layers::MET2 && r.x1 == o.x1, "{n} {r:?}"),
                t if t.starts_with("TRIM") => assert!(*l == layers::MET2 && r.x0 == 0, "{t} {r:?}"),
                "VDD" | "VSS" => assert_eq!(*l, layers::MET1),
                other => panic!("pin of an undeclared port {other}"),
            }
            assert!(r.x0 >= o.x0 && r.x1 <= o.x1 && r.y0 >= o.y0 && r.y1 <= o.y1, "{n} {r:?} outside {o:?}");
        }
        assert_eq!(b.pins.len(), 8);
        assert_eq!(b.top().layout.pins().len(), 8);
        // the cell stays near the slices' height
        assert!(o.height() <= 30_000, "{o:?}");
    }

    #[test]
    fn sizes_a_device_cannot_take_are_refused_by_name() {
        let e = compile(&BiasSizes { sw_w: 415, ..Default::default() }).err().unwrap();
        assert!(e.contains("sw_w = 415 nm and ua_w = 420 nm") && e.contains("give them the same W"), "{e}");
        let e = compile(&BiasSizes { ub_w: 415, ..Default::default() }).err().unwrap();
        assert!(e.contains("W = 0.415 um; give 0.42 to 20 um"), "{e}");
        let e = compile(&BiasSizes { pu_l: 345, ..Default::default() }).err().unwrap();
        assert!(e.contains("L0 = 0.345 um; give 0.35 to 20 um"), "{e}");
        let e = compile(&BiasSizes { r1: XRes { leg_nm: 13_721, legs: 3 }, ..Default::default() }).err().unwrap();
        assert!(e.contains("cell ccp_xres_0p35_l13721_n3: leg L = 13.721 um"), "{e}");
    }

    #[test]
    fn every_cell_is_on_grid_and_named_once_leaves_first() {
        let b = compiled();
        let names: Vec<&str> = b.cells.iter().map(|c| c.layout.name.as_str()).collect();
        assert_eq!(names.last(), Some(&NAME));
        for (i, c) in b.cells.iter().enumerate() {
            assert!(c.layout.off_grid(GRID).is_empty(), "{}", c.layout.name);
            assert!(!names[i + 1..].contains(&c.layout.name.as_str()), "{} twice", c.layout.name);
        }
        for d in devices(&BiasSizes::default()) {
            assert!(names.contains(&d.chain.name().as_str()), "{} missing", d.chain.name());
        }
        assert!(names.contains(&"ccp_xres_0p35_l13720_n3") && names.contains(&"ccp_xres_0p35_l14285_n5"));
    }

    /// (model, L um, total W um) of every MOS device of a netlist's subcircuit, chains expanded, sorted.
    fn mos_of(lines: &[String]) -> Vec<(String, String, i64)> {
        let mut v = Vec::new();
        for l in lines {
            let t: Vec<&str> = l.split_whitespace().collect();
            let Some(model) = t.iter().find(|w| w.contains("fet_01v8")) else { continue };
            let get = |k: &str| t.iter().find_map(|w| w.strip_prefix(k)).map(|v| v.parse::<f64>().unwrap());
            let (w, m) = (get("w=").unwrap(), get("m=").unwrap_or(1.0));
            v.push((model.to_string(), format!("{}", get("l=").unwrap()), (w * m * 1000.0).round() as i64));
        }
        v.sort();
        v
    }

    #[test]
    fn the_devices_are_the_studys() {
        let path = concat!(env!("CARGO_MANIFEST_DIR"), "/../../study/pump/pump_cells.spice");
        let study = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{path}: {e}"));
        let body: Vec<String> = study
            .lines()
            .skip_while(|l| !l.starts_with(".subckt ccp_pump_bias "))
            .take_while(|l| !l.starts_with(".ends"))
            .map(String::from)
            .collect();
        assert!(body.len() > 30, "no ccp_pump_bias in {path}");
        // ours: each device of each chain, its W times the chain's copies
        let s = BiasSizes::default();
        let mut ours = Vec::new();
        // RNE, the N enable's replica, is study/nhalf's addition to the study's bias: a slice's NE on the rail
        let rne = devices(&s).into_iter().find(|d| d.name == "RNE").expect("RNE");
        assert_eq!((rne.chain.w, rne.chain.l.clone(), rne.chain.m), (s.ne_w, vec![s.ne_l], 1));
        assert_eq!(rne.nets, ["VSS", "VDD", "rne", "VSS"]);
        for d in devices(&s).into_iter().filter(|d| d.name != "RNE") {
            for &l in &d.chain.l {
                ours.push(format!(
                    "X {} w={} l={} m={}",
                    d.chain.model(),
                    d.chain.w as f64 / 1000.0,
                    l as f64 / 1000.0,
                    d.chain.m
                ));
            }
        }
        assert_eq!(mos_of(&ours), mos_of(&body));
        // the resistors: the legs' summed L within netgen's 1 % of the study's, R the study's one device's
        for (name, r, _) in resistors(&s) {
            let line = body.iter().find(|l| l.starts_with(&format!("X{name} "))).unwrap();
            let l: f64 = line.split("l=").nth(1).unwrap().trim().parse().unwrap();
            assert!((r.total_um() / l - 1.0).abs() < 0.01, "{name}: {} against {l}", r.total_um());
            let one = crate::cells::xres::OHM_PER_UM * l + crate::cells::xres::OHM_FIXED;
            // within half a grid step a leg
            let step = r.legs as f64 * crate::cells::xres::OHM_PER_UM * GRID as f64 / 2000.0;
            assert!((r.nominal_ohm() - one).abs() <= step, "{name}: {} against {one}", r.nominal_ohm());
        }
        assert_eq!(s.r1.name(), "ccp_xres_0p35_l13720_n3");
        assert_eq!(s.r2.name(), "ccp_xres_0p35_l14285_n5");
    }

    #[test]
    fn the_netlist_instances_every_device_on_its_nets() {
        let t = spice(&BiasSizes::default());
        assert!(t.contains("XN2 s a b VSS ccp_mos_n1_w2000_l1000_m8\n"), "{t}");
        assert!(t.contains("XRPSB rpm PBIAS PBIAS VDD ccp_mos_p1_w8000_l350_m2\n"), "{t}");
        assert!(t.contains("XL4A VSS TRIM3 r l4m VSS ccp_mos_n2_w420_l350_2000_m8\n"), "{t}");
        assert!(t.contains("XL0A VSS VDD r l0m VSS ccp_mos_n2_w420_l350_2000_m1\n"), "{t}");
        assert!(t.contains("XR1 s VSS VSS ccp_xres_0p35_l13720_n3\n"), "{t}");
        assert!(t.contains("XR2 d VSS VSS ccp_xres_0p35_l14285_n5\n"), "{t}");
        assert_eq!(t.lines().filter(|l| l.starts_with('X')).count(), devices(&BiasSizes::default()).len() + 2);
        // the schematic alone holds the compiled cell's subcircuits, cell for cell (in another order)
        let blocks = |n: String| {
            let mut v: Vec<String> = n.split("\n\n").skip(1).map(String::from).collect();
            v.sort();
            v
        };
        assert_eq!(blocks(schematic(&BiasSizes::default())), blocks(compiled().netlist()));
    }
}
