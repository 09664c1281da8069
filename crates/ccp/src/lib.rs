//! OverLockCheck's array compiler: a cascaded charge-pump (CCP) array of N nodes (thesis section 3.3 and 4.2,
//! ../shared/seeds/000_50ceec7e00fdd013.txt lines 1944-2060 and 2523-2556), drawn device by device on sky130A.
//! `compile` gives the cells (layout and SPICE, one cell each); `output` writes them. The layout kernel is the
//! `layout` crate (libs/layout), the kit's layers, rules, contacts and check the `sky130` crate (pdks/sky130).

pub mod cells;
pub mod faults;
pub mod netlist;
pub mod output;
pub mod params;
pub mod tiler;

use cells::cap::Cap;
use cells::slice::{Frame, Slice, SliceFaults};
use cells::stack::{Polarity, SchDevices, Stack};
use faults::Faults;
use layout::Cell;
use params::ArrayParams;
use sky130::{GRID, rules, um_to_nm};

/// One compiled cell: its layout and its SPICE subcircuit.
pub struct CompiledCell {
    pub layout: Cell,
    pub spice: String,
}

pub struct Design {
    pub params: ArrayParams,
    pub frame: Frame,
    pub cap: Cap,
    /// leaf cells first, the top last
    pub cells: Vec<CompiledCell>,
}

impl Design {
    pub fn top(&self) -> &CompiledCell {
        self.cells.last().expect("a design has a top cell")
    }
    pub fn netlist(&self) -> String {
        let mut s = format!(
            "* {} written by ccpc {} (OverLockCheck). N={} trim={} um cap={} um\n",
            self.params.top_name(),
            env!("CARGO_PKG_VERSION"),
            self.params.n,
            self.params.trim_um,
            self.params.cap_um
        );
        for c in &self.cells {
            s += "\n";
            s += &c.spice;
        }
        s
    }
}

pub fn compile(p: &ArrayParams, faults: &Faults) -> Result<Design, String> {
    p.validate()?;
    let (l_sw, l_en) = (um_to_nm(params::L_SW_UM), um_to_nm(params::L_EN_UM));
    let nstack = Stack { pol: Polarity::N, w: p.wn_nm(), l_sw, l_en, sch: None };
    let pstack = Stack { pol: Polarity::P, w: p.wp_nm(), l_sw, l_en, sch: None };
    let cap = Cap::square(um_to_nm(p.cap_um));
    let frame = Frame::new(&pstack, &nstack, &cap);
    let mut cells: Vec<CompiledCell> = Vec::new();
    let add = |layout: Cell, spice: String, cells: &mut Vec<CompiledCell>| {
        if !cells.iter().any(|c| c.layout.name == layout.name) {
            cells.push(CompiledCell { layout, spice });
        }
    };
    add(nstack.draw()?, nstack.spice(), &mut cells);
    add(pstack.draw()?, pstack.spice(), &mut cells);
    let mut slice_names = Vec::new();
    for k in 0..p.n {
        let mut s = Slice {
            odd: k % 2 == 1,
            pstack,
            nstack,
            cap,
            frame,
            faults: SliceFaults { open_cap: faults.open_cap == Some(k) },
            variant: None,
        };
        if k == 0 {
            add(cap.draw(s.cap_inset())?, cap.spice(), &mut cells);
        }
        if faults.pullup_quarter == Some(k) {
            // a quarter of the pull-up's width, rounded to the grid; still a legal device (W >= 0.42 um)
            let w = um_to_nm(pstack.w as f64 / 4000.0);
            if w < rules::MIN_W_NM {
                return Err(format!(
                    "fault pullup_quarter: a quarter of W = {} um is below 0.42 um; use a trim of at least {} um",
                    pstack.w as f64 / 1000.0,
                    (4.0 * 0.42 / params::P_OVER_N * 100.0).ceil() / 100.0
                ));
            }
            s.pstack = Stack { w, ..pstack };
        }
        // property faults: a variant cell whose schematic and drawing disagree in one size only
        let nominal = |st: &Stack| SchDevices { sw: (st.w, st.l_sw), en: (st.w, st.l_en) };
        if faults.sch_w_double == Some(k) {
            let d = nominal(&pstack);
            s.pstack = Stack { sch: Some(SchDevices { sw: (2 * pstack.w, pstack.l_sw), ..d }), ..pstack };
        }
        if faults.sch_l_skew == Some(k) {
            let l = (nstack.l_en as f64 * faults::L_SKEW).round() as i32;
            s.nstack = Stack { sch: Some(SchDevices { en: (nstack.w, l), ..nominal(&nstack) }), ..nstack };
        }
        if faults.narrow_diff == Some(k) {
            let w = um_to_nm(pstack.w as f64 * faults::NARROW / 1000.0);
            s.pstack = Stack { w, sch: Some(nominal(&pstack)), ..pstack };
        }
        if faults.mim_grow == Some(k) {
            s.cap = Cap { grow: faults::MIM_GROW_NM, ..cap };
            add(s.cap.draw(s.cap_inset())?, s.cap.spice(), &mut cells);
        }
        for st in [s.pstack, s.nstack] {
            add(st.draw()?, st.spice(), &mut cells);
        }
        if s.faults != SliceFaults::default() || s.pstack != pstack || s.nstack != nstack || s.cap != cap {
            s.variant = Some(k as u32);
        }
        add(s.draw()?, s.spice(), &mut cells);
        slice_names.push(s.name());
    }
    let tiling = tiler::Tiling {
        name: p.top_name(),
        n: p.n,
        frame,
        slices: &slice_names,
        faults: tiler::TopFaults {
            short_nodes: faults.short_nodes,
            spacing_cut: faults.spacing_cut,
            swap_updn: faults.swap_updn,
        },
    };
    let top = tiling.draw()?;
    let spice = netlist::top(p, top.ports(), &slice_names, faults.swap_updn);
    add(top, spice, &mut cells);
    for c in &cells {
        let off = c.layout.off_grid(GRID);
        if !off.is_empty() {
            return Err(format!("cell {} draws off the 5 nm grid: {:?} (a compiler bug)", c.layout.name, off[0]));
        }
    }
    Ok(Design { params: *p, frame, cap, cells })
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn four_and_sixteen_compile_on_grid() {
        for n in [4, 5, 16] {
            let d = compile(&ArrayParams { n, ..Default::default() }, &Faults::default()).unwrap();
            assert_eq!(d.top().layout.name, format!("ccp_array_n{n}"));
            assert_eq!(d.top().layout.pins().len(), 6 + n);
            assert_eq!(d.top().layout.ports().len(), 6 + n);
        }
    }
    #[test]
    fn netlist_chains_neighbours_and_ties_ends() {
        let d = compile(&ArrayParams::default(), &Faults::default()).unwrap();
        let t = d.netlist();
        assert!(t.contains("X0 VDD VSS UP UPB DN DNB VSS CTRL1 CTRL0 ccp_slice_e"));
        assert!(t.contains("X3 VDD VSS UP UPB DN DNB CTRL2 VSS CTRL3 ccp_slice_o"));
        assert!(t.contains("XP VDD LEFT UPB NODE VDD"));
        assert!(t.contains("XN VSS LEFT UP NODE VSS"));
        let d5 = compile(&ArrayParams { n: 5, ..Default::default() }, &Faults::default()).unwrap();
        assert!(d5.netlist().contains("X4 VDD VSS UP UPB DN DNB CTRL3 VDD CTRL4 ccp_slice_e"));
    }
    #[test]
    fn pullup_fault_is_a_quarter_in_the_netlist() {
        let f = Faults { pullup_quarter: Some(2), ..Default::default() };
        let d = compile(&ArrayParams::default(), &f).unwrap();
        let t = d.netlist();
        assert!(t.contains("ccp_pstack_w450"), "{t}");
        assert!(t.contains("X2 VDD VSS UP UPB DN DNB CTRL1 CTRL3 CTRL2 ccp_slice_e_f2"));
    }
    #[test]
    fn property_faults_change_one_view_only() {
        let base = compile(&ArrayParams::default(), &Faults::default()).unwrap();
        let shapes = |d: &Design| -> Vec<_> {
            d.cells.iter().map(|c| (c.layout.shapes.clone(), c.layout.insts.len())).collect()
        };
        let count = |t: &str, s: &str| t.matches(s).count();
        // netlist only: the drawing is the default one, cell for cell (names aside)
        let f = Faults { sch_w_double: Some(1), ..Default::default() };
        let d = compile(&ArrayParams::default(), &f).unwrap();
        assert!(d.netlist().contains("XSW mid GSW RAIL B sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.35"));
        assert_eq!(count(&d.netlist(), "w=3.6"), 1);
        let f = Faults { sch_l_skew: Some(2), ..Default::default() };
        let d = compile(&ArrayParams::default(), &f).unwrap();
        assert!(d.netlist().contains("sky130_fd_pr__nfet_01v8_lvt w=0.5 l=3.042"));
        let mut a = shapes(&d);
        a.dedup();
        assert!(a.iter().all(|x| shapes(&base).contains(x)));
        // layout only: the netlist's devices are the default ones
        let devices = |d: &Design| -> Vec<String> {
            let mut v: Vec<String> = d
                .netlist()
                .lines()
                .filter(|l| l.starts_with("XSW") || l.starts_with("XEN") || l.starts_with("XC "))
                .map(|l| l.split(' ').skip(4).collect::<Vec<_>>().join(" "))
                .collect();
            v.sort();
            v.dedup();
            v
        };
        for f in
            [Faults { narrow_diff: Some(1), ..Default::default() }, Faults { mim_grow: Some(3), ..Default::default() }]
        {
            let d = compile(&ArrayParams::default(), &f).unwrap();
            assert_eq!(devices(&d), devices(&base), "{f:?}");
            assert_ne!(shapes(&d), shapes(&base), "{f:?}");
        }
    }
}
