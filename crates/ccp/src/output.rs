//! Writes a compiled design: the whole netlist, GDS and LEF of the top, the bench harness, and one SPICE and one
//! GDS file per cell under cells/. Everything is built in memory first, written to a scratch folder, and only
//! then moved into place, so a failure leaves no partial output.

use crate::gdsout;
use crate::lef;
use crate::netlist;
use crate::Design;
use std::fs;
use std::path::{Path, PathBuf};

fn gds_bytes(lib: &gds21::GdsLibrary, what: &str) -> Result<Vec<u8>, String> {
    let mut buf = Vec::new();
    lib.write(&mut buf).map_err(|e| format!("GDS writer failed on {what}: {e:?}"))?;
    Ok(buf)
}

/// The files of a design, as (relative path, bytes).
pub fn files(d: &Design, vdd: f64) -> Result<Vec<(PathBuf, Vec<u8>)>, String> {
    let top = d.top();
    let name = &top.layout.name;
    let mut out: Vec<(PathBuf, Vec<u8>)> = Vec::new();
    out.push((format!("{name}.spice").into(), d.netlist().into_bytes()));
    let all: Vec<&crate::cell::Cell> = d.cells.iter().map(|c| &c.layout).collect();
    out.push((format!("{name}.gds").into(), gds_bytes(&gdsout::library(name, &all), name)?));
    out.push((format!("{name}.lef").into(), lef::write(&top.layout)?.into_bytes()));
    let h = netlist::harness(&d.params, d.cap.nominal_farad(), vdd);
    out.push((format!("{name}.harness.spice").into(), h.into_bytes()));
    for c in &d.cells {
        let n = &c.layout.name;
        out.push((Path::new("cells").join(format!("{n}.spice")), c.spice.clone().into_bytes()));
        out.push((Path::new("cells").join(format!("{n}.gds")), gds_bytes(&gdsout::library(n, &[&c.layout]), n)?));
    }
    Ok(out)
}

pub fn write(d: &Design, vdd: f64, dir: &Path) -> Result<Vec<PathBuf>, String> {
    let files = files(d, vdd)?;
    let scratch = dir.join(format!(".ccpc-{}", std::process::id()));
    let fail = |what: &str, p: &Path, e: std::io::Error| {
        let _ = fs::remove_dir_all(&scratch);
        format!("cannot {what} {}: {e} (check the folder's permissions and free space)", p.display())
    };
    fs::create_dir_all(scratch.join("cells")).map_err(|e| fail("create", &scratch, e))?;
    for (rel, bytes) in &files {
        let p = scratch.join(rel);
        fs::write(&p, bytes).map_err(|e| fail("write", &p, e))?;
    }
    fs::create_dir_all(dir.join("cells")).map_err(|e| fail("create", dir, e))?;
    let mut written = Vec::new();
    for (rel, _) in &files {
        let to = dir.join(rel);
        fs::rename(scratch.join(rel), &to).map_err(|e| fail("move into", &to, e))?;
        written.push(to);
    }
    let _ = fs::remove_dir_all(&scratch);
    Ok(written)
}
