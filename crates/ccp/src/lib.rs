//! OverLockCheck's array compiler: a cascaded charge-pump (CCP) array of N nodes (Allan thesis, sections 3.3
//! and 4.2), drawn device by device on sky130A.
//! `compile` gives the cells (layout and SPICE, one cell each); `output` writes them. The layout kernel is the
//! `layout` crate (libs/layout), the kit's layers, rules, contacts and check the `sky130` crate (pdks/sky130).

pub mod cells;
pub mod netlist;
pub mod output;
pub mod params;
pub mod tiler;

use cells::cap::Cap;
use cells::slice::{Frame, Slice};
use cells::stack::{Polarity, Stack};
use layout::Cell;
use params::ArrayParams;
use sky130::{GRID, um_to_nm};

/// One compiled cell: its layout and its SPICE subcircuit.
#[derive(Clone)]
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

pub fn compile(p: &ArrayParams) -> Result<Design, String> {
    p.validate()?;
    let (l_sw, l_en) = (um_to_nm(params::L_SW_UM), um_to_nm(params::L_EN_UM));
    let nstack = Stack { pol: Polarity::N, w: p.wn_nm(), l_sw, l_en };
    let pstack = Stack { pol: Polarity::P, w: p.wp_nm(), l_sw, l_en };
    let cap = Cap::square(um_to_nm(p.cap_um));
    let frame = Frame::new(&pstack, &nstack, &cap);
    let mut cells: Vec<CompiledCell> = Vec::new();
    // cells are shared by name: a second, different cell under a name already taken would vanish from both views
    let add = |layout: Cell, spice: String, cells: &mut Vec<CompiledCell>| -> Result<(), String> {
        match cells.iter().find(|c| c.layout.name == layout.name) {
            None => cells.push(CompiledCell { layout, spice }),
            Some(c) if c.layout == layout && c.spice == spice => {}
            Some(_) => return Err(format!("two different cells are named {} (a compiler bug)", layout.name)),
        }
        Ok(())
    };
    add(nstack.draw()?, nstack.spice(), &mut cells)?;
    add(pstack.draw()?, pstack.spice(), &mut cells)?;
    let mut slice_names = Vec::new();
    for k in 0..p.n {
        let s = Slice { odd: k % 2 == 1, pstack, nstack, cap, frame };
        if k == 0 {
            add(cap.draw(s.cap_inset())?, cap.spice(), &mut cells)?;
        }
        add(s.draw()?, s.spice(), &mut cells)?;
        slice_names.push(s.name());
    }
    let tiling = tiler::Tiling { name: p.top_name(), n: p.n, frame, slices: &slice_names };
    let top = tiling.draw()?;
    let spice = netlist::top(p, top.ports(), &slice_names);
    add(top, spice, &mut cells)?;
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
            let d = compile(&ArrayParams { n, ..Default::default() }).unwrap();
            assert_eq!(d.top().layout.name, format!("ccp_array_n{n}"));
            assert_eq!(d.top().layout.pins().len(), 6 + n);
            assert_eq!(d.top().layout.ports().len(), 6 + n);
        }
    }
    #[test]
    fn netlist_chains_neighbours_and_ties_ends() {
        let d = compile(&ArrayParams::default()).unwrap();
        let t = d.netlist();
        assert!(t.contains("X0 VDD VSS UP UPB DN DNB VSS CTRL1 CTRL0 ccp_slice_e"));
        assert!(t.contains("X3 VDD VSS UP UPB DN DNB CTRL2 VSS CTRL3 ccp_slice_o"));
        assert!(t.contains("XP VDD LEFT UPB NODE VDD"));
        assert!(t.contains("XN VSS LEFT UP NODE VSS"));
        let d5 = compile(&ArrayParams { n: 5, ..Default::default() }).unwrap();
        assert!(d5.netlist().contains("X4 VDD VSS UP UPB DN DNB CTRL3 VDD CTRL4 ccp_slice_e"));
    }
}
