//! Writes a compiled design: the whole netlist, GDS and LEF of the top, its port declaration (`<top>.ports`), the
//! bench harness, and one SPICE and one GDS file per cell under cells/. Everything is built in memory first,
//! written to a scratch folder, and only then moved into place, so a failure leaves no partial output. A file whose
//! bytes are already there is left alone: its time stamp stays, so a rerun that changes one view does not re-run
//! what depends on the others.

use crate::cells::pfd::Block;
use crate::cells::pump::PumpDesign;
use crate::cells::vco::VcoDesign;
use crate::netlist;
use crate::{CompiledCell, Design};
use layout::{Cell, gds, lef};
use std::fs;
use std::path::{Path, PathBuf};

/// One GDS library of `cells`, as bytes.
fn gds_bytes(name: &str, cells: &[&Cell]) -> Result<Vec<u8>, String> {
    Ok(gds::to_bytes(&gds::library(name, cells, sky130::GRID)?)?)
}

/// A block's views, as (relative path, bytes): the whole netlist, the GDS of every cell, the top's LEF (given),
/// its port declaration, its bench harness (given), and one SPICE and one GDS file a cell under cells/, with a
/// port file a cell too when `cell_ports`. `cells` holds the leaf cells first and the top last.
fn block_files(
    netlist: String,
    cells: &[CompiledCell],
    lef: String,
    harness: String,
    cell_ports: bool,
) -> Result<Vec<(PathBuf, Vec<u8>)>, String> {
    let top = cells.last().ok_or("a block has a top cell (a compiler bug)")?;
    let name = &top.layout.name;
    let mut out: Vec<(PathBuf, Vec<u8>)> = Vec::new();
    out.push((format!("{name}.spice").into(), netlist.into_bytes()));
    let all: Vec<&Cell> = cells.iter().map(|c| &c.layout).collect();
    out.push((format!("{name}.gds").into(), gds_bytes(name, &all)?));
    out.push((format!("{name}.lef").into(), lef.into_bytes()));
    out.push((format!("{name}.ports").into(), netlist::ports_view(name, top.layout.ports()).into_bytes()));
    out.push((format!("{name}.harness.spice").into(), harness.into_bytes()));
    for c in cells {
        let n = &c.layout.name;
        out.push((Path::new("cells").join(format!("{n}.spice")), c.spice.clone().into_bytes()));
        out.push((Path::new("cells").join(format!("{n}.gds")), gds_bytes(n, &[&c.layout])?));
        if cell_ports {
            out.push((
                Path::new("cells").join(format!("{n}.ports")),
                netlist::ports_view(n, c.layout.ports()).into_bytes(),
            ));
        }
    }
    Ok(out)
}

/// The files of a design, as (relative path, bytes).
pub fn files(d: &Design) -> Result<Vec<(PathBuf, Vec<u8>)>, String> {
    // the whole block is drawn on li to met4: its abstract obstructs all of them
    let lef = lef::write(&d.top().layout, &sky130::layers::ROUTING)?;
    let h = netlist::harness(&d.params, d.cap.nominal_farad());
    block_files(d.netlist(), &d.cells, lef, h, false)
}

/// Writes the design into `dir`; returns how many files it has and the ones it (re)wrote.
pub fn write(d: &Design, dir: &Path) -> Result<(usize, Vec<PathBuf>), String> {
    write_files(&files(d)?, dir)
}

/// The files of a compiled VCO: the same views as the array's (whole netlist, GDS and LEF of the top, the
/// harness, one SPICE and one GDS file a cell under cells/).
pub fn vco_files(d: &VcoDesign) -> Result<Vec<(PathBuf, Vec<u8>)>, String> {
    let lef = lef::write(&d.top().layout, &sky130::layers::ROUTING)?;
    block_files(d.netlist(), &d.cells, lef, netlist::vco_harness(d), false)
}

/// The files of the pump block (`ccp_pump_n{N}`): the same views as the VCO's, and a port file a cell under cells/
/// (so that each leaf, the bias generator's resistors among them, can be checked alone). The nodes' MiM capacitors
/// (met3 plates, met4 straps) cover the slices and the bias generator uses met3 and met4 over its own outline: its
/// abstract obstructs li to met4 over the whole block.
pub fn pump_files(d: &PumpDesign) -> Result<Vec<(PathBuf, Vec<u8>)>, String> {
    let top = d.top();
    let lef = lef::write(&top.layout, &sky130::layers::ROUTING)?;
    let h = crate::cells::pump::harness::harness(d.n, &top.layout.name);
    block_files(d.netlist(), &d.cells, lef, h, true)
}

/// The files of the digital block (`pfd_div8`): its SPICE and Verilog views, both written from one description,
/// and (issue 7 item 5) its layout drawn from the same description: the GDS (the sc_hd cells by
/// reference, no struct of theirs), the LEF, and the block as its own cell under cells/, as the other blocks write
/// theirs.
pub fn pfd_files(b: &Block) -> Result<Vec<(PathBuf, Vec<u8>)>, String> {
    let name = &b.name;
    let drawn = crate::cells::pfd::layout::draw(b)?;
    let gds = gds_bytes(name, &[&drawn.cell])?;
    // the cells use li; the block routes on met1 and met2
    let obstruct = [sky130::layers::LI, sky130::layers::MET1, sky130::layers::MET2];
    Ok(vec![
        (format!("{name}.spice").into(), b.spice().into_bytes()),
        (format!("{name}.v").into(), b.verilog().into_bytes()),
        (format!("{name}.gds").into(), gds.clone()),
        (format!("{name}.lef").into(), lef::write(&drawn.cell, &obstruct)?.into_bytes()),
        (format!("{name}.ports").into(), netlist::ports_view(name, drawn.cell.ports()).into_bytes()),
        (Path::new("cells").join(format!("{name}.spice")), b.spice().into_bytes()),
        (Path::new("cells").join(format!("{name}.gds")), gds),
    ])
}

/// The digital block's bench harness (`netlist::pfd_harness`): the real array of the design point `p` as its load.
/// Written beside `pfd_files`.
pub fn pfd_harness_file(b: &Block, p: &crate::params::ArrayParams) -> (PathBuf, Vec<u8>) {
    (format!("{}.harness.spice", b.name).into(), netlist::pfd_harness(b, p).into_bytes())
}

/// A block's files, as (relative path, bytes).
pub type Files = Vec<(PathBuf, Vec<u8>)>;

/// Refuses two blocks that write one file (a cell under cells/) with different contents: one folder holds every
/// block's cells, so the second would replace the first's and its cell views would no longer be its own.
pub fn one_cell_a_name(blocks: &[(&str, &Files)]) -> Result<(), String> {
    let mut seen: std::collections::BTreeMap<&Path, (&str, &[u8])> = std::collections::BTreeMap::new();
    for (block, files) in blocks {
        for (rel, bytes) in files.iter() {
            match seen.get(rel.as_path()) {
                Some((other, b)) if *b != bytes.as_slice() => {
                    return Err(format!(
                        "{block} and {other} both write {} with different contents: two different cells share a \
                         name; give one of them other sizes",
                        rel.display()
                    ));
                }
                Some(_) => {}
                None => {
                    seen.insert(rel.as_path(), (block, bytes));
                }
            }
        }
    }
    Ok(())
}

/// Writes files into `dir` through a scratch folder; returns how many there are and the ones it (re)wrote.
pub fn write_files(files: &[(PathBuf, Vec<u8>)], dir: &Path) -> Result<(usize, Vec<PathBuf>), String> {
    let scratch = dir.join(format!(".ccpc-{}", std::process::id()));
    let fail = |what: &str, p: &Path, e: std::io::Error| {
        let _ = fs::remove_dir_all(&scratch);
        format!("cannot {what} {}: {e} (check the folder's permissions and free space)", p.display())
    };
    fs::create_dir_all(scratch.join("cells")).map_err(|e| fail("create", &scratch, e))?;
    for (rel, bytes) in files {
        let p = scratch.join(rel);
        fs::write(&p, bytes).map_err(|e| fail("write", &p, e))?;
    }
    fs::create_dir_all(dir.join("cells")).map_err(|e| fail("create", dir, e))?;
    let mut written = Vec::new();
    for (rel, bytes) in files {
        let to = dir.join(rel);
        if fs::read(&to).is_ok_and(|old| old == *bytes) {
            continue;
        }
        fs::rename(scratch.join(rel), &to).map_err(|e| fail("move into", &to, e))?;
        written.push(to);
    }
    let _ = fs::remove_dir_all(&scratch);
    Ok((files.len(), written))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn two_blocks_may_share_a_cell_only_byte_for_byte() {
        let f = |p: &str, b: &[u8]| (PathBuf::from(p), b.to_vec());
        let a = vec![f("cells/ccp_cap_s29725.gds", b"one"), f("a.gds", b"a")];
        let same = vec![f("cells/ccp_cap_s29725.gds", b"one"), f("b.gds", b"b")];
        let other = vec![f("b.gds", b"b"), f("cells/ccp_cap_s29725.gds", b"two")];
        assert!(one_cell_a_name(&[("ccp_array_n8", &a), ("ccp_pump_n8", &same)]).is_ok());
        for (x, y) in [(&a, &other), (&other, &a)] {
            let e = one_cell_a_name(&[("first", x), ("second", y)]).unwrap_err();
            assert!(e.contains("second and first both write cells/ccp_cap_s29725.gds with different contents"), "{e}");
        }
    }
}
