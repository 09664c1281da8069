//! The pump block (`ccp_pump_n{N}`, issue 15): the CCP array's current-source pump slices, one a node, and their bias
//! generator (`ccp_pump_bias`, bias.rs) at the block's left end. The schematic is the design study's
//! (study/pump/README.md, `pump_cells.spice`), with the N half's enable moved to the rail (study/nhalf): each slice is
//! a P half (VDD - enable PE - self-cascode source PSA over PSB on PBIAS - hand-off switch PW - NODE) and an N half
//! (NODE - hand-off switch NW - self-cascode source NSB over NSA on NBIAS - enable NE - VSS). With NE on the node side
//! the idle source pulled its drain to VSS and the node charged it again at every DN edge: a UP+DN pair of 4 ns at 16 MHz
//! left -8.1 to -9.0 fC on its node, with NE on the rail -0.59 to +0.94 fC (study/nhalf, run R2: the schematic, eight
//! slices wired as the block's, at the five PVT points). The even slice `ccp_pump_e` pumps UP with its P half (PE gate
//! UPB, PW gate LEFT) and DN with its N half (NE gate DN, NW gate RIGHT), the odd slice `ccp_pump_o` the other way
//! round (NE gate UP, NW gate LEFT, PE gate DNB, PW gate RIGHT). One file a cell: `slice.rs` (both slices), `top.rs`
//! (the block and the bias's join), `bias.rs` (the bias generator), `harness.rs` (a stub until the bench is merged).
//! Every size lives in `PumpSizes` (the bias's in its `bias` field; `check` holds the bias's replicas of a slice's
//! devices to the slice's).
//!
//! Drawn from `mos::Chain`s (one W a chain, so each device is its own chain, joined by met1/met2 routing), on li,
//! met1 and met2 only: met3, capm and met4 above the slices are kept for the node's own MiM capacitors (the bias
//! generator, left of every slice, uses met3 and met4 over its own outline).
//!
//! Each node's filter (issue 15, item 3; the design point's, `ccploop design`), drawn in the block (top.rs: the node
//! tiles; `PumpSizes::r`, `c1`, `c2`), in the netlist as `XR<k> CTRL<k> FLT<k> VSS ccp_xres_0p35_l21730_n8`,
//! `XC1<k> VSS FLT<k> ccp_cap_s29725`, `XC2<k> VSS CTRL<k> ccp_cap_w1000_l1505` (the cells' ports: A B SUB, TOP BOT):
//! - R_k, the series zero resistor: eight legs of 21.73 um of 0.35 um xhrpoly (xres.rs), 1.28 MOhm from the kit
//!   model's line (study/rc, run M1), from node k to FLT<k>, its substrate terminal on VSS;
//! - C1_k: a 29.725 um square MiM, 1.785 pF (study/rc, run M1), FLT<k> on its met3 plate, VSS on its capm;
//! - C2_k: a MiM on node k (2.0 fF/um2 x (W + 0.15)(L + 0.15) from the model), sized so that with the node's own
//!   capacitance after layout it makes the design point's C2, 59.5 fF in all. With the N half's enable at the rail
//!   (study/nhalf) the active node carries, through its N switch, the N source's drain (the two 8/0.5 copies of NSB),
//!   about 11 fF more than with the enable on the node side: the pump bench's AC fit on the post view (N = 8,
//!   combined/sky130.lib.spice tt, 27 C, 1.2 V, code 7, the node active) read 69.67 fF (even inner nodes), 71.86-71.91
//!   fF (odd), 71.96 fF (node 0) and 71.19 fF (node 7) with the former MiMs (13.81 fF inner, 25.19 fF at node 0, 19.92
//!   fF at node 7), where study/nodec's run NC1 (the same probe, the enable on the node side) had read 58.33,
//!   60.66-60.76, 60.58 and 60.04 fF. The MiMs were first cut by that difference to 1.0 x 1.0 um (inner), 1.0 x 5.385
//!   um (node 0) and 1.0 x 3.425 um (node N-1); the same fit then read 57.26 fF (even inner nodes), 59.37-59.42 fF
//!   (odd), 58.31 fF (node 0) and 58.46 fF (node 7): the shorter plates carry less of their own. So the node's own
//!   figure is 55.69 fF (`NODE_OWN_FF`, the inner nodes' mean, 58.33 fF less the 2.645 fF MiM), 45.58 fF at node 0 and
//!   50.24 fF at node N-1, and C2's MiM is 1.0 x 1.505 um (3.81 fF), 1.0 x 5.9 um at node 0 and 1.0 x 3.875 um at node
//!   N-1; with them the same fit reads 58.60 fF (even inner nodes), 60.71-60.76 fF (odd), 59.61 fF (node 0) and 59.58
//!   fF (node 7). Of the former own 44.5-46.9 fF (run NC1) the extracted wiring was 28.1-30.5 fF (to the neighbour
//!   nodes, the UP line beside the track, C1 plates above it and the substrate) and the rest the devices (the slice's
//!   drains and, through its switches, its sources' drains, the neighbours' switch gates, the resistor's end). The same
//!   probe on an R+C view reads about 25 fF a node more: Magic's extresist also adds every coupling capacitor of a node
//!   it splits to that node's ground capacitance (Magic issue 550), see study/nodec; the size is not taken from that
//!   view. One C2 for every node, as the loop model has one.
//!
//! Deviations from the study's sizes (W and L of every device are kept; only how a device is drawn changes):
//! - PSB (16/0.35) is drawn as m = 2 copies of 8/0.35 and NSB (16/0.5) as m = 2 copies of 8/0.5: the same total W
//!   and the same L. Why: a chain's diffusion is W tall, so a single 16 um device is a 16 um tall strip; with one in
//!   each half the slice would be about 38 um tall, and it has to stay under about 29 um (the node's 29.7 um MiM
//!   above it). At 8 um both halves' rows are as tall as PSA (8/1). The schematic says the same (`w=8 l=0.35 m=2`,
//!   `w=8 l=0.5 m=2` on the kit devices). How far that moves the current (a scratch ngspice run, model set
//!   `combined/sky130.lib.spice`, sections tt ss ff sf fs at 27 C, 1.2 V: each self-cascode source alone, PSA + PSB
//!   on PBIAS = 0.618 V, NSA + NSB on NBIAS = 0.535 V (the study's tt 27 C bias levels), drain at 0.2, 0.6 and 0.95
//!   V, split against single): P -0.14 % to +0.05 %, N -0.19 % to 0.00 %. NSB as 4 x 4/0.5 was tried first: the
//!   4 um copies sit in another width bin and moved the N current by -1.3 % (tt 27 C, 0.6 V), so 8 um copies were
//!   kept. The bias generator's replicas of these devices (RPSB, CPSB, RNSB) are best drawn split the same way, so
//!   that the mirrors stay exact.
//!
//! Drawn and checked with the filters (scratch build folders; `make B=<folder> N=<n> signoff-pump
//! <folder>/pex/ccp_pump_n<n>.spice`, N = 4, 8, 16, 3 jobs; N = 5 by `ccpc --nodes 5` and signoff/drc_magic.sh,
//! drc_klayout.sh and lvs.sh directly):
//! - slice (`ccp_pump_e`, `ccp_pump_o`) 10.11 x 28.46 um; the bias generator 69.63 x 25.24 um at the origin, the
//!   gap's columns and the left end tie 6.5 um right of it; node tiles 33.685 um apart (C1 29.725, 1.48, C2 1.0,
//!   1.48), the first C1 1.34 um right of the bias; the block 30.125 um tall (C1 and 0.2 um each side);
//! - `ccp_pump_n4` 204.43 x 30.125 um, 6158 um2; `ccp_pump_n5` 238.12 um, 7173 um2; `ccp_pump_n8` 339.17 um,
//!   10217 um2; `ccp_pump_n16` 608.65 um, 18336 um2. Split (`Tiles::split_um2`): the bias's strip 2138 um2 (70.97 um
//!   wide: the bias's 1757 um2, its keep-out and the lines and rail above it), the tiles 1014.7 um2 a node (less
//!   one 1.48 um gap), the right edge 6 um2. At N = 8 against `ccploop design`'s budget: filter 9797 + pumps 480 +
//!   bias and trims 600 = 10877 um2, 13052 um2 with its 20 % for wiring: the block is 94 % and 78 % of them;
//! - each of the four: Magic drc(full) 0 errors, KLayout sky130A_mr.drc (feol, beol, offgrid) 0 and the 5 nm grid
//!   check 0, LVS (netgen) a unique match with 0 property, pin and port errors (the 64 legs extracted as
//!   `res_xhigh_po_0p35 l=21.73`, merged by netgen into one resistor a node; a scratch LVS of the N = 8 layout
//!   against its netlist with every leg of the node resistor 1.2 % long (21.995 um) gave 8 property errors, one a
//!   node, and with 0.55 % (21.85 um) none); PEX written for N = 4, 8, 16 (N = 8: 13350 elements), its post view
//!   (`PEX_RMIN_pump` = 1000) keeping the 64 legs, devices of 1.28 MOhm together, which the reduction does not touch;
//!   FLT0..FLT<N-1> named in it. `tests/lvs_damage.sh <build n8> <dir> pump` passes (W x1.015 of
//!   ccp_mos_n1_w2000_l1000_m8 fails LVS, x1.005 passes, UP/UPB swapped fails on ports, DRC passing);
//! - planted faults on the new cells (`tests/faults.sh <dir> <name>`, JOBS=2): pump_open_cap (node 2's FLT via2
//!   left out) fails pump.lvs with both DRC decks passing; pump_mim_grow (node 6's C1 0.4 um taller) gives a unique
//!   match with 1 property error and no pin error; pump_spacing_cut fails both DRC decks with LVS passing, its twin
//!   pump_spacing_at_rule passes all three. Node 6, not node 1, for the MiM: at even N the block is its own mirror
//!   image (node k and N-1-k with UP and DN, UPB and DNB exchanged) and netgen resolves that symmetry by property
//!   value before pin names: with node 0's, 1's or 2's C1 grown (scratch LVS runs, N = 8; node 1's at N = 4 and 16
//!   too) it takes the mirror and reports 8 to 20 pin errors besides the property error. The earlier pump faults
//!   (pump_ctrl_open, redrawn on the new top, pump_short_nodes, pump_mirror_half, pump_pullup_quarter,
//!   pump_trim_stuck, pump_swap_updn) are all still caught on this block;
//! - study/nodec's run NC1 (N = 8, the probe above) also gives R_k by DC (10 mV across it) 1.28012 MOhm at every
//!   node and C1 after layout 1841.5 fF (inner nodes; 1843.1 and 1836.6 fF at the ends: the MiM's 1785 fF and its
//!   plate's parasitics);
//! - op (ngspice 45, `combined/sky130.lib.spice` tt, 27 C, 1.2 V, one thread; N = 8, TRIM code 7 = TRIM0..2 high,
//!   TRIM3 low; node 3 held at 0.6 V by a source, its switches' gates full on (CTRL2 1.2 V, CTRL4 0 V), the other
//!   nodes at 0.6 V): UP on / DN off, 0.997 uA into node 3 on the netlist and on the extracted view (the study:
//!   0.998 uA); UP off / DN on, 0.998 uA out of it on both; PBIAS 0.618 V, NBIAS 0.535 V on both. (Run on the slice
//!   with NE on the node side; with NE at the rail the pump bench reads 0.998 uA both ways, PBIAS 0.618 V and
//!   NBIAS 0.541 V at tt 27 C before layout, `make figures`.)
//! - With NE at the rail (study/nhalf) N = 4, 8 and 16 were signed off again (`make B=<folder> N=<n> JOBS=2
//!   signoff-pump <folder>/pex/ccp_pump_n<n>.spice`): both DRC decks 0, LVS a unique match with 0 property, pin and
//!   port errors at each; the bias generator is 0.14 um wider (RNE, NE's replica, in its tall block) and every block
//!   with it; N = 5 (`ccpc --nodes 5`, signoff/drc_magic.sh, drc_klayout.sh and lvs.sh directly) the same, and
//!   `tests/lvs_damage.sh <build n8> <dir> pump` passes (W x1.015 of ccp_mos_n1_w2000_l1000_m8 fails LVS, x1.005
//!   passes, UP/UPB swapped fails on ports, DRC passing).

pub mod bias;
pub mod harness;
pub mod slice;
pub mod top;

use super::cap::Cap;
use super::mos::Chain;
use super::stack::Polarity;
use super::xres::XRes;
use crate::CompiledCell;
use layout::{Cell, Rect};
use sky130::rules::GRID;

/// Every size of a slice (nm, and m copies), named as in the study: `w` is one copy's W, `m` the copies drawn in
/// parallel (total W = w x m), `l` the L. Default: the study's sizes (study/pump/README.md), the two 16 um
/// sources split into copies (module note).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PumpSizes {
    pub pe_w: i32,
    pub pe_l: i32,
    pub pe_m: u32,
    pub psa_w: i32,
    pub psa_l: i32,
    pub psa_m: u32,
    pub psb_w: i32,
    pub psb_l: i32,
    pub psb_m: u32,
    pub pw_w: i32,
    pub pw_l: i32,
    pub pw_m: u32,
    pub nsa_w: i32,
    pub nsa_l: i32,
    pub nsa_m: u32,
    pub nsb_w: i32,
    pub nsb_l: i32,
    pub nsb_m: u32,
    pub nw_w: i32,
    pub nw_l: i32,
    pub nw_m: u32,
    pub ne_w: i32,
    pub ne_l: i32,
    pub ne_m: u32,
    /// the bias generator's sizes (its replicas of a slice's devices must be the slice's: `check`)
    pub bias: bias::BiasSizes,
    /// each node's filter: the zero resistor (node to FLT), C1 (FLT to VSS) and C2 (node to VSS)
    pub r: XRes,
    pub c1: Cap,
    pub c2: Cap,
    /// C2 of the end nodes, 0 and N-1, whose tracks are shorter (module note); the same W as `c2`
    pub c2_first: Cap,
    pub c2_last: Cap,
}

/// The design point's zero resistor: eight legs of 21.73 um of 0.35 um xhrpoly, 1.28 MOhm from the kit model's
/// line (study/rc, run M1).
pub const R_NODE: XRes = XRes { leg_nm: 21_730, legs: 8 };
/// The design point's C1: 1.785 pF, a 29.725 um square (study/rc, run M1).
pub const C1_SIDE: i32 = 29_725;
/// C2's MiM (module note: the design point's 59.5 fF less the node's own capacitance after layout, `NODE_OWN_FF`).
pub const C2_W: i32 = 1_000;
pub const C2_L: i32 = 1_505;
/// The node's own capacitance after layout (fF), the inner nodes' mean (module note: the pump bench's post view).
pub const NODE_OWN_FF: f64 = 55.69;
/// The end nodes' C2: node 0's own capacitance is 45.58 fF and node N-1's 50.24 fF (module note), so their MiMs
/// are longer by what their shorter tracks lack.
pub const C2_FIRST_L: i32 = 5_900;
pub const C2_LAST_L: i32 = 3_875;
pub const NODE_OWN_FIRST_FF: f64 = 45.58;
pub const NODE_OWN_LAST_FF: f64 = 50.24;

impl Default for PumpSizes {
    fn default() -> Self {
        PumpSizes {
            pe_w: 420,
            pe_l: 1500,
            pe_m: 1,
            psa_w: 8000,
            psa_l: 1000,
            psa_m: 1,
            // the study's 16/0.35, as two copies of 8/0.35 (module note)
            psb_w: 8000,
            psb_l: 350,
            psb_m: 2,
            pw_w: 1000,
            pw_l: 700,
            pw_m: 1,
            nsa_w: 2000,
            nsa_l: 2000,
            nsa_m: 1,
            // the study's 16/0.5, as two copies of 8/0.5 (module note)
            nsb_w: 8000,
            nsb_l: 500,
            nsb_m: 2,
            nw_w: 1000,
            nw_l: 350,
            nw_m: 1,
            ne_w: 500,
            ne_l: 350,
            ne_m: 1,
            bias: bias::BiasSizes::default(),
            r: R_NODE,
            c1: Cap::square(C1_SIDE),
            c2: Cap::rect(C2_W, C2_L),
            c2_first: Cap::rect(C2_W, C2_FIRST_L),
            c2_last: Cap::rect(C2_W, C2_LAST_L),
        }
    }
}

/// The slice's devices: (name, polarity, w, l, m), P half from the rail to the node, then N half from the rail
/// (both enables at their rails: study/nhalf).
pub type Device = (&'static str, Polarity, i32, i32, u32);

impl PumpSizes {
    pub fn devices(&self) -> [Device; 8] {
        use Polarity::{N, P};
        [
            ("PE", P, self.pe_w, self.pe_l, self.pe_m),
            ("PSA", P, self.psa_w, self.psa_l, self.psa_m),
            ("PSB", P, self.psb_w, self.psb_l, self.psb_m),
            ("PW", P, self.pw_w, self.pw_l, self.pw_m),
            ("NE", N, self.ne_w, self.ne_l, self.ne_m),
            ("NSA", N, self.nsa_w, self.nsa_l, self.nsa_m),
            ("NSB", N, self.nsb_w, self.nsb_l, self.nsb_m),
            ("NW", N, self.nw_w, self.nw_l, self.nw_m),
        ]
    }
    /// One device's chain.
    pub fn chain(&self, dev: &str) -> Chain {
        let d = self.devices().into_iter().find(|d| d.0 == dev).expect("a slice device");
        Chain { pol: d.1, w: d.2, l: vec![d.3], m: d.4 }
    }
    /// Refuses sizes a chain cannot take, naming the device, the value and the fix; and a bias whose replicas
    /// are not the slice's devices (the mirrors would not be exact).
    pub fn check(&self) -> Result<(), String> {
        for d in self.devices() {
            self.chain(d.0).check().map_err(|e| format!("PumpSizes: {}: {e}", d.0))?;
        }
        let b = &self.bias;
        for (dev, slice, replica) in [
            ("PE", (self.pe_w, self.pe_l, self.pe_m), (b.en_w, b.en_l, 1)),
            ("PSA", (self.psa_w, self.psa_l, self.psa_m), (b.psa_w, b.psa_l, 1)),
            ("PSB", (self.psb_w, self.psb_l, self.psb_m), (b.psb_w, b.psb_l, b.psb_m)),
            ("PW", (self.pw_w, self.pw_l, self.pw_m), (b.pw_w, b.pw_l, 1)),
            ("NE", (self.ne_w, self.ne_l, self.ne_m), (b.ne_w, b.ne_l, 1)),
            ("NSA", (self.nsa_w, self.nsa_l, self.nsa_m), (b.nsa_w, b.nsa_l, 1)),
            ("NSB", (self.nsb_w, self.nsb_l, self.nsb_m), (b.nsb_w, b.nsb_l, b.nsb_m)),
        ] {
            if slice != replica {
                return Err(format!(
                    "PumpSizes: the slice's {dev} is w/l/m {slice:?} and the bias's replica of it {replica:?} (nm): \
                     give both the same"
                ));
            }
        }
        b.check()
    }
}

/// Node counts the block is drawn for (the array's range).
pub const N_MIN: usize = 4;
pub const N_MAX: usize = 16;

/// A compiled pump block: its cells (leaves first, the top last) and the point it was drawn at.
pub struct PumpDesign {
    pub n: usize,
    pub sizes: PumpSizes,
    pub cells: Vec<CompiledCell>,
    /// the top's outline, one slice's and the bias generator's (nm)
    pub outline: Rect,
    pub slice: Rect,
    pub bias: Rect,
    /// where the node tiles stand
    pub tiles: top::Tiles,
}

impl PumpDesign {
    pub fn top(&self) -> &CompiledCell {
        self.cells.last().expect("a design has a top cell")
    }
    pub fn netlist(&self) -> String {
        let mut s = format!(
            "* {} written by ccpc {} (OverLockCheck). N={} (the pump study's slices and bias generator)\n",
            self.top().layout.name,
            env!("CARGO_PKG_VERSION"),
            self.n
        );
        for c in &self.cells {
            s += "\n";
            s += &c.spice;
        }
        s
    }
    pub fn area_um2(&self) -> f64 {
        self.outline.width() as f64 * self.outline.height() as f64 / 1e6
    }
}

/// Adds a cell once; a second, different cell under a name already taken is a compiler bug (it would vanish from
/// both views).
pub fn add(cells: &mut Vec<CompiledCell>, layout: Cell, spice: String) -> Result<(), String> {
    match cells.iter().find(|c| c.layout.name == layout.name) {
        None => cells.push(CompiledCell { layout, spice }),
        Some(c) if c.layout == layout && c.spice == spice => {}
        Some(_) => return Err(format!("two different cells are named {} (a compiler bug)", layout.name)),
    }
    Ok(())
}

/// Compiles the pump block for N nodes (N = 4 to 16): the chains, the two slices, the top.
pub fn compile(n: usize, s: &PumpSizes) -> Result<PumpDesign, String> {
    if !(N_MIN..=N_MAX).contains(&n) {
        return Err(format!("ccp_pump_n{n}: nodes N = {n} is out of range: give --nodes {N_MIN} to {N_MAX}"));
    }
    s.check()?;
    let mut cells: Vec<CompiledCell> = Vec::new();
    for d in s.devices() {
        let ch = s.chain(d.0);
        add(&mut cells, ch.draw()?, ch.spice())?;
    }
    let sl = slice::Slices::draw(s)?;
    add(&mut cells, sl.even.clone(), sl.spice(false))?;
    add(&mut cells, sl.odd.clone(), sl.spice(true))?;
    // the bias generator's cells: its chains may be the slices' (one cell, added once)
    let b = bias::compile(&s.bias)?;
    for c in &b.cells {
        add(&mut cells, c.layout.clone(), c.spice.clone())?;
    }
    // each node's filter: the resistor, C1 (reached by a tail the top draws) and C2 (its tail over its track)
    add(&mut cells, s.r.draw()?, s.r.spice())?;
    add(&mut cells, s.c1.draw_bare(&top::c1_columns(&s.c1))?, s.c1.spice())?;
    for c2 in [s.c2, s.c2_first, s.c2_last] {
        let h = c2.w / 2;
        add(&mut cells, c2.draw_columns(&[h - h % GRID], true)?, c2.spice())?;
    }
    let j = top::BiasJoin::of(&b)?;
    let tiles = top::Tiles::new(n, s, &sl.f, &j)?;
    let t = top::draw(n, &sl, &j, &tiles)?;
    let outline = t.outline.ok_or("the pump top has no outline (a compiler bug)")?;
    let spice = top::spice(n, &t, &j, &tiles);
    add(&mut cells, t, spice)?;
    for c in &cells {
        let off = c.layout.off_grid(GRID);
        if !off.is_empty() {
            return Err(format!("cell {} draws off the 5 nm grid: {:?} (a compiler bug)", c.layout.name, off[0]));
        }
    }
    Ok(PumpDesign {
        n,
        sizes: s.clone(),
        cells,
        outline,
        slice: Rect::new(0, 0, sl.f.width, sl.f.height),
        bias: b.outline,
        tiles,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use sky130::layers;
    use sky130::rules::TRACK_W;

    fn compiled(n: usize) -> PumpDesign {
        compile(n, &PumpSizes::default()).unwrap_or_else(|e| panic!("ccp_pump_n{n}: {e}"))
    }

    #[test]
    fn four_to_sixteen_compile_on_grid_with_ports_in_order() {
        for n in [4, 5, 16] {
            let d = compiled(n);
            let top = &d.top().layout;
            assert_eq!(top.name, format!("ccp_pump_n{n}"));
            let mut want: Vec<String> = ["VDD", "VSS", "UP", "UPB", "DN", "DNB"].map(String::from).to_vec();
            want.extend((0..4).map(|k| format!("TRIM{k}")));
            want.extend((0..n).map(|k| format!("CTRL{k}")));
            assert_eq!(top.port_names().collect::<Vec<_>>(), want);
            assert_eq!(top.pins().len(), want.len(), "one pin a port");
            let sp = d.netlist();
            assert!(sp.contains(&format!(".subckt ccp_pump_n{n} {}\n", want.join(" "))), "{sp}");
            for c in &d.cells {
                assert!(c.layout.off_grid(sky130::GRID).is_empty(), "{}", c.layout.name);
            }
        }
        let names: Vec<String> = top::io(4).into_iter().map(|p| p.name).collect();
        assert_eq!(names.join(" "), "VDD VSS UP UPB DN DNB TRIM0 TRIM1 TRIM2 TRIM3 CTRL0 CTRL1 CTRL2 CTRL3");
        for n in [3, 17] {
            let e = compile(n, &PumpSizes::default()).err().unwrap();
            assert!(e.contains(&format!("nodes N = {n} is out of range: give --nodes 4 to 16")), "{e}");
        }
    }

    #[test]
    fn the_bias_generator_is_instanced_once_and_its_lines_labelled() {
        let d = compiled(4);
        let sp = d.netlist();
        let top = &d.top();
        assert!(top.spice.contains("XB VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 PBIAS NBIAS ccp_pump_bias\n"), "{}", top.spice);
        assert_eq!(sp.matches(".subckt ccp_pump_bias VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 PBIAS NBIAS\n").count(), 1);
        // every cell once (the bias's chains that are the slices' too, among them)
        let names: Vec<&str> = d.cells.iter().map(|c| c.layout.name.as_str()).collect();
        for (i, n) in names.iter().enumerate() {
            assert!(!names[i + 1..].contains(n), "{n} twice");
            assert_eq!(sp.matches(&format!(".subckt {n} ")).count(), 1, "{n}");
        }
        // placed at the origin, left of the slices; the top's own PBIAS and NBIAS are labels, not pins
        let t = &top.layout;
        let at: Vec<_> = t.insts.iter().filter(|i| i.master.name() == bias::NAME).collect();
        assert_eq!(at.len(), 1);
        assert_eq!(at[0].at, layout::Transform::shift(0, 0));
        assert!(d.bias.x1 < top::slices_x(&top::BiasJoin::of(&bias::compile(&d.sizes.bias).unwrap()).unwrap()));
        let labels: Vec<&str> = t.labels().iter().map(|l| l.text.as_str()).collect();
        assert_eq!(labels, ["PBIAS", "NBIAS", "FLT0", "FLT1", "FLT2", "FLT3"]);
        assert!(t.pins().iter().all(|p| p.port != "PBIAS" && p.port != "NBIAS"));
        // the TRIM pins are the bias's, on the block's left edge; VDD, VSS, UP..DNB on the left edge too
        for p in t.pins() {
            if !p.port.starts_with("CTRL") {
                assert_eq!(p.rect.x0, 0, "{} {:?}", p.port, p.rect);
            }
        }
    }

    #[test]
    fn a_bias_whose_replicas_are_not_the_slices_devices_is_refused() {
        let mut s = PumpSizes::default();
        s.bias.psa_l = 1200;
        let e = compile(4, &s).err().unwrap();
        assert!(e.contains("the slice's PSA is w/l/m (8000, 1000, 1)") && e.contains("(8000, 1200, 1)"), "{e}");
        let s = PumpSizes { nsb_m: 3, ..Default::default() };
        let e = compile(4, &s).err().unwrap();
        assert!(e.contains("the slice's NSB") && e.contains("give both the same"), "{e}");
    }

    #[test]
    fn netlist_chains_neighbours_and_ties_ends() {
        let t = compiled(4).netlist();
        assert!(t.contains("XB VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 PBIAS NBIAS ccp_pump_bias\n"), "{t}");
        assert!(t.contains("X0 VDD VSS UP UPB DN DNB VSS CTRL1 CTRL0 PBIAS NBIAS ccp_pump_e\n"), "{t}");
        assert!(t.contains("X1 VDD VSS UP UPB DN DNB CTRL0 CTRL2 CTRL1 PBIAS NBIAS ccp_pump_o\n"), "{t}");
        assert!(t.contains("X3 VDD VSS UP UPB DN DNB CTRL2 VSS CTRL3 PBIAS NBIAS ccp_pump_o\n"), "{t}");
        let t5 = compiled(5).netlist();
        assert!(t5.contains("X4 VDD VSS UP UPB DN DNB CTRL3 VDD CTRL4 PBIAS NBIAS ccp_pump_e\n"), "{t5}");
        // the study's slices: even P = UP pump, odd N = UP pump; the sources on the bias lines
        assert!(t.contains(".subckt ccp_pump_e VDD VSS UP UPB DN DNB LEFT RIGHT NODE PBIAS NBIAS\n"));
        assert!(t.contains("XPE VDD UPB p0 VDD ccp_mos_p1_w420_l1500_m1\n"));
        assert!(t.contains("XPW p1 LEFT NODE VDD ccp_mos_p1_w1000_l700_m1\n"));
        assert!(t.contains("XNW n1 RIGHT NODE VSS ccp_mos_n1_w1000_l350_m1\n"));
        assert!(t.contains("XNE VSS DN ne VSS ccp_mos_n1_w500_l350_m1\n"));
        assert!(t.contains("XPE VDD DNB p0 VDD ccp_mos_p1_w420_l1500_m1\n"));
        assert!(t.contains("XPW p1 RIGHT NODE VDD ccp_mos_p1_w1000_l700_m1\n"));
        assert!(t.contains("XNE VSS UP ne VSS ccp_mos_n1_w500_l350_m1\n"));
        assert!(t.contains("XNW n1 LEFT NODE VSS ccp_mos_n1_w1000_l350_m1\n"));
        assert!(t.contains("XPSB pm PBIAS p1 VDD ccp_mos_p1_w8000_l350_m2\n"));
        assert!(t.contains("XNSA ne NBIAS nm VSS ccp_mos_n1_w2000_l2000_m1\n"));
    }

    #[test]
    fn sizes_are_the_studys_in_total_w_and_l() {
        // study/pump/README.md: W/L (um) of every device, total W = w x m
        let want = [
            ("PE", 420, 1500),
            ("PSA", 8000, 1000),
            ("PSB", 16000, 350),
            ("PW", 1000, 700),
            ("NE", 500, 350),
            ("NSA", 2000, 2000),
            ("NSB", 16000, 500),
            ("NW", 1000, 350),
        ];
        let got: Vec<(&str, i32, i32)> =
            PumpSizes::default().devices().iter().map(|d| (d.0, d.2 * d.4 as i32, d.3)).collect();
        assert_eq!(got, want);
    }

    #[test]
    fn the_slice_leaves_met3_up_free_and_fits_under_its_mim() {
        let d = compiled(8);
        assert!(d.slice.width() <= 26_000 && d.slice.height() <= 29_000, "{:?}", d.slice);
        let upper = [layers::VIA2, layers::MET3, layers::VIA3, layers::MET4, layers::CAPM];
        let upper: Vec<layout::Layer> = upper.iter().flat_map(|l| [Some(*l), l.pin_twin()]).flatten().collect();
        // the slices and their chains; the bias generator uses met3 and met4 over its own outline (bias.rs), the
        // top its tails and via stacks beside the MiMs (each_node_stands_under_its_own_c1)
        let s = PumpSizes::default();
        let mut ours: Vec<String> = s.devices().iter().map(|dv| s.chain(dv.0).name()).collect();
        ours.extend([slice::EVEN, slice::ODD].map(String::from));
        let mut seen = 0;
        for c in d.cells.iter().filter(|c| ours.contains(&c.layout.name)) {
            seen += 1;
            for (l, _) in &c.layout.shapes {
                assert!(!upper.contains(l), "{} draws {l}", c.layout.name);
            }
        }
        assert_eq!(seen, 10, "8 chains, 2 slices");
        assert!(
            d.bias.x1
                < d.top().layout.insts.iter().filter(|i| i.master.name() != bias::NAME).map(|i| i.at.dx).min().unwrap()
        );
    }

    /// Each placed instance of `name` in the top, as its outline's rectangle in the top's frame (the cell's own
    /// outline shifted: the top places every cell unturned).
    fn placed(d: &PumpDesign, name: &str) -> Vec<Rect> {
        let cell = d.cells.iter().find(|c| c.layout.name == name).unwrap_or_else(|| panic!("no cell {name}"));
        let o = cell.layout.outline.unwrap_or_else(|| panic!("{name} has no outline"));
        d.top()
            .layout
            .insts
            .iter()
            .filter(|i| i.master.name() == name)
            .map(|i| {
                assert_eq!(i.at.orient, layout::Orientation::R0, "{name} turned");
                Rect::new(o.x0 + i.at.dx, o.y0 + i.at.dy, o.x1 + i.at.dx, o.y1 + i.at.dy)
            })
            .collect()
    }

    #[test]
    fn each_node_stands_under_its_own_c1_and_the_mims_keep_off_the_bias() {
        for n in [4, 5, 8, 16] {
            let d = compiled(n);
            let s = &d.sizes;
            let enc = sky130::rules::CAPM_MET3_ENC;
            // the capm of each MiM: its plate's outline less capm.3's enclosure (C2's plate has its tail below)
            let c1: Vec<Rect> = placed(&d, &s.c1.name()).iter().map(|r| r.grow(-enc)).collect();
            // every node's C2, the end nodes' own among them, with its capm's area
            let c2: Vec<(Rect, i32)> = [s.c2, s.c2_first, s.c2_last]
                .iter()
                .flat_map(|c| {
                    placed(&d, &c.name())
                        .iter()
                        .map(|r| (Rect::new(r.x0 + enc, r.y1 - enc - c.l, r.x1 - enc, r.y1 - enc), c.w * c.l))
                        .collect::<Vec<_>>()
                })
                .collect();
            let sl: Vec<Rect> = [slice::EVEN, slice::ODD].iter().flat_map(|m| placed(&d, m)).collect();
            let rs = placed(&d, &s.r.name());
            assert_eq!((c1.len(), c2.len(), sl.len(), rs.len()), (n, n, n, n), "N={n}");
            let mut all: Vec<(Rect, i32)> = c1.iter().map(|r| (*r, s.c1.w * s.c1.l)).collect();
            all.extend(&c2);
            let all: Vec<Rect> = all
                .iter()
                .map(|(a, area)| {
                    assert_eq!(a.width() * a.height(), *area, "N={n}: {a:?}");
                    *a
                })
                .collect();
            for (i, a) in all.iter().enumerate() {
                // off the bias and its met3 by capm.11's 1.34 um, inside the block
                assert!(a.x0 >= d.bias.x1 + sky130::rules::CAPM_OTHER_MET3_SP, "N={n}: {a:?}");
                assert!(a.y0 > 0 && a.x1 < d.outline.x1 && a.y1 < d.outline.y1, "N={n}: {a:?}");
                // one MiM from another: their plates 1.2 um apart (capm.2b) or more
                for b in &all[i + 1..] {
                    let gap = (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1);
                    assert!(gap >= top::MIM_GAP, "N={n}: {a:?} and {b:?} {gap} nm apart");
                }
            }
            // node k's slice and resistor under node k's C1: inside its x extent, below its top (C1 starts 0.2 um
            // above the block's bottom edge, where the slice's VSS rail begins)
            let mut sl = sl;
            sl.sort_by_key(|r| r.x0);
            let mut rs = rs;
            rs.sort_by_key(|r| r.x0);
            for k in 0..n {
                for r in [sl[k], rs[k]] {
                    let c = c1[k];
                    let under = c.x0 <= r.x0 && r.x1 <= c.x1 && r.y0 >= 0 && r.y1 <= c.y1;
                    assert!(under, "N={n} node {k}: {r:?} not under {c:?}");
                }
            }
        }
    }

    #[test]
    fn the_filter_sizes_are_the_design_points() {
        let s = PumpSizes::default();
        // R: 1.28 MOhm from the kit model's line; C1 1.785 pF (study/rc, run M1); names as the bench expects them
        assert_eq!(s.r.name(), "ccp_xres_0p35_l21730_n8");
        assert!((s.r.nominal_ohm() - 1.28e6).abs() < 1e3, "{}", s.r.nominal_ohm());
        assert_eq!(s.c1.name(), "ccp_cap_s29725");
        assert!((s.c1.nominal_farad() - 1.785e-12).abs() < 0.5e-15, "{}", s.c1.nominal_farad());
        // C2's MiM and the node's own capacitance after layout make the design point's 59.5 fF (module note)
        assert_eq!(s.c2.name(), format!("ccp_cap_w{C2_W}_l{C2_L}"));
        for (c2, own) in [(s.c2, NODE_OWN_FF), (s.c2_first, NODE_OWN_FIRST_FF), (s.c2_last, NODE_OWN_LAST_FF)] {
            assert!((c2.nominal_farad() * 1e15 + own - 59.5).abs() < 0.1, "{}", c2.nominal_farad() * 1e15 + own);
        }
        let t = compiled(4).netlist();
        for k in 0..4 {
            assert!(t.contains(&format!("XR{k} CTRL{k} FLT{k} VSS ccp_xres_0p35_l21730_n8\n")), "{t}");
            assert!(t.contains(&format!("XC1{k} VSS FLT{k} ccp_cap_s29725\n")), "{t}");
            // the end nodes' C2 are their own (module note)
            let c2 = match k {
                0 => s.c2_first,
                3 => s.c2_last,
                _ => s.c2,
            };
            assert!(t.contains(&format!("XC2{k} VSS CTRL{k} {}\n", c2.name())), "{t}");
        }
        assert!(
            t.contains(".subckt ccp_xres_0p35_l21730_n8 A B SUB\n") && t.contains(".subckt ccp_cap_s29725 TOP BOT\n")
        );
        assert!(t.contains(&format!(".subckt {} TOP BOT\n", s.c2.name())));
    }

    #[test]
    fn node_tracks_of_one_level_never_meet() {
        for n in [4, 5, 16] {
            let d = compiled(n);
            let sl = slice::Slices::draw(&PumpSizes::default()).unwrap();
            let top = &d.top().layout;
            for y in [sl.f.y_a, sl.f.y_b] {
                let mut runs: Vec<Rect> = top
                    .shapes
                    .iter()
                    .filter(|(l, r)| *l == layers::MET2 && r.y0 + r.y1 == 2 * y && r.height() == TRACK_W)
                    .map(|s| s.1)
                    .collect();
                runs.sort_by_key(|r| r.x0);
                // node tracks plus the end ties on this level
                assert!(runs.len() >= n / 2, "N={n}: {runs:?}");
                for p in runs.windows(2) {
                    assert!(p[0].x1 + 140 <= p[1].x0, "N={n}: {:?} and {:?} meet", p[0], p[1]);
                }
            }
        }
    }
}
