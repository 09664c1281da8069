//! ccpc: compile a cascaded charge-pump array.
//! usage: ccpc [--nodes N] [--trim UM] [--cap UM] [--out DIR]
//!        (also writes the digital block and the pump block, ccp_pump_n{N}, for every N, and the VCO, vco_n{N}, for
//!        N = 4, 8 and 16; other N: no VCO, and a note why)
//!        ccpc kit          (checks $PDK_ROOT / $PDK; prints `nokit: ...` and exits 3 for anything but sky130A)
//!        ccpc grid FILE.gds TOP   (the kit's 5 nm grid check of a written GDS, every shape of every layer: prints
//!                          each shape or placement off the grid and `grid_offgrid N`; exits 0 on none, 1 on some, 2 when the
//!                          file cannot be checked: unreadable, cut short, TOP absent or empty)

use ccp::params::{ArrayParams, N_MAX, N_MIN};
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: ccpc [--nodes N] [--trim UM] [--cap UM] [--out DIR] | ccpc kit | ccpc grid FILE.gds TOP";

/// `ccpc grid FILE.gds TOP`: Ok(number of elements off the grid), each printed; Err when it cannot check.
fn grid(args: &[String]) -> Result<usize, (u8, String)> {
    let [file, top] = args else {
        return Err((2, format!("grid wants FILE.gds TOP, got {} arguments; {USAGE}", args.len())));
    };
    let r = sky130::rules::check_gds_grid(std::path::Path::new(file), top).map_err(|e| (2, format!("grid: {e}")))?;
    for o in &r.off {
        println!("offgrid {o}");
    }
    // a text draws nothing on a mask, but Magic rescales a whole file to take one off the grid: counted too
    for o in &r.off_texts {
        println!("offgrid {o}");
    }
    println!(
        "grid: {file} {top}: {} structs, {} shapes, {} texts, {} placements: {} off the {} nm grid; {} cells placed \
         by reference are not in the file (the kit's, loaded by the tool that reads it; not checked here)",
        r.cells,
        r.shapes,
        r.texts,
        r.placements,
        r.off.len() + r.off_texts.len(),
        r.grid_nm,
        r.foreign.len()
    );
    let n = r.off.len() + r.off_texts.len();
    println!("grid_offgrid {n}");
    Ok(n)
}

fn run() -> Result<(), (u8, String)> {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let env = |k: &str| std::env::var(k).ok();
    if args.first().map(String::as_str) == Some("kit") {
        let dir = sky130::kit::check(env("PDK_ROOT").as_deref(), env("PDK").as_deref()).map_err(|e| (3, e))?;
        println!("kit: {}", dir.display());
        return Ok(());
    }
    if args.first().map(String::as_str) == Some("grid") {
        return match grid(&args[1..])? {
            0 => Ok(()),
            n => Err((1, format!("grid: {n} elements of {} off the {} nm grid (listed above)", args[1], sky130::GRID))),
        };
    }
    let mut p = ArrayParams::default();
    let mut out = PathBuf::from("build");
    let mut it = args.iter();
    while let Some(a) = it.next() {
        let mut val = || it.next().cloned().ok_or_else(|| (2, format!("{a} needs a value; {USAGE}")));
        let num = |flag: &str, v: String| -> Result<f64, (u8, String)> {
            v.parse::<f64>().map_err(|_| (2, format!("{flag} {v}: not a number; {USAGE}")))
        };
        match a.as_str() {
            "--nodes" => {
                let v = val()?;
                p.n = v
                    .parse()
                    .map_err(|_| (2, format!("--nodes {v}: nodes N must be a whole number {N_MIN} to {N_MAX}")))?;
            }
            "--trim" => p.trim_um = num("--trim", val()?)?,
            "--cap" => p.cap_um = num("--cap", val()?)?,
            "--out" => out = PathBuf::from(val()?),
            "-h" | "--help" => {
                println!("{USAGE}");
                return Ok(());
            }
            other => return Err((2, format!("unknown argument '{other}'; {USAGE}"))),
        }
    }
    p.validate().map_err(|e| (2, e))?;
    let d = ccp::compile(&p).map_err(|e| (2, e))?;
    // every block's files first: two blocks that write one cell name with different contents are refused before
    // anything is written (one folder holds every block's cells/)
    let array_files = ccp::output::files(&d).map_err(|e| (1, e))?;
    let b = ccp::cells::pfd::describe().map_err(|e| (2, e))?;
    let mut pfd_files = ccp::output::pfd_files(&b).map_err(|e| (1, e))?;
    // its bench harness: the array of this design point as its load (bench/pfd_div)
    pfd_files.push(ccp::output::pfd_harness_file(&b, &p));
    // the pump block (issue 15: the current-source slices, one a node, and their filters), for every N the array
    // takes
    let v = ccp::cells::pump::compile(p.n, &ccp::cells::pump::PumpSizes::default()).map_err(|e| (2, e))?;
    let pump_files = ccp::output::pump_files(&v).map_err(|e| (1, e))?;
    // the VCO beside the array, for the node counts it is drawn for
    let sizes = ccp::cells::vco::VcoSizes::default();
    let vco = match sizes.node_m_at(p.n) {
        Ok(_) => {
            let vd = ccp::cells::vco::compile(p.n, &sizes).map_err(|e| (2, e))?;
            let files = ccp::output::vco_files(&vd).map_err(|e| (1, e))?;
            Some((vd, files))
        }
        Err(_) => None,
    };
    let mut blocks: Vec<(&str, &ccp::output::Files)> = vec![
        (d.top().layout.name.as_str(), &array_files),
        (b.name.as_str(), &pfd_files),
        (v.top().layout.name.as_str(), &pump_files),
    ];
    if let Some((vd, files)) = &vco {
        blocks.push((vd.top().layout.name.as_str(), files));
    }
    ccp::output::one_cell_a_name(&blocks).map_err(|e| (2, e))?;
    let (total, written) = ccp::output::write_files(&array_files, &out).map_err(|e| (1, e))?;
    println!(
        "ccpc: {} (N={}, trim {} um, Wn {} um, Wp {} um, cap {} um, pitch {} um, {:.1} x {:.1} um): \
         {} files in {} ({} rewritten, the rest already current)",
        d.top().layout.name,
        p.n,
        p.trim_um,
        p.wn_nm() as f64 / 1000.0,
        p.wp_nm() as f64 / 1000.0,
        p.cap_um,
        d.frame.pitch as f64 / 1000.0,
        (p.n as i32 * d.frame.pitch) as f64 / 1000.0,
        (d.frame.top - d.frame.bottom) as f64 / 1000.0,
        total,
        out.display(),
        written.len()
    );
    // the digital block (PFD, divide-by-8, drivers): the same for every N
    let (total, written) = ccp::output::write_files(&pfd_files, &out).map_err(|e| (1, e))?;
    println!(
        "ccpc: {} ({} sc_hd instances): {} files in {} ({} rewritten, the rest already current)",
        b.name,
        b.insts.len(),
        total,
        out.display(),
        written.len()
    );
    // the pump block
    let (total, written) = ccp::output::write_files(&pump_files, &out).map_err(|e| (1, e))?;
    let split = v.tiles.split_um2();
    println!(
        "ccpc: {} (N={}, slice {:.2} x {:.2} um, bias generator {:.2} x {:.2} um, {:.2} x {:.2} um, {:.0} um2: \
         the bias's strip {:.0}, {} node tiles at {:.3} um {:.0}, the right edge {:.0}): {} files in {} ({} \
         rewritten, the rest already current)",
        v.top().layout.name,
        p.n,
        v.slice.width() as f64 / 1000.0,
        v.slice.height() as f64 / 1000.0,
        v.bias.width() as f64 / 1000.0,
        v.bias.height() as f64 / 1000.0,
        v.outline.width() as f64 / 1000.0,
        v.outline.height() as f64 / 1000.0,
        v.area_um2(),
        split.0,
        p.n,
        v.tiles.pitch as f64 / 1000.0,
        split.1,
        split.2,
        total,
        out.display(),
        written.len()
    );
    // the VCO beside the array, for the node counts it is drawn for
    let Some((v, files)) = vco else {
        if let Err(e) = sizes.node_m_at(p.n) {
            eprintln!("ccpc: note: the VCO is not written: {e}");
        }
        return Ok(());
    };
    let (total, written) = ccp::output::write_files(&files, &out).map_err(|e| (1, e))?;
    println!(
        "ccpc: {} (N={}, node pair m {}, {:.2} x {:.2} um, {:.0} um2): {} files in {} ({} rewritten, the rest \
         already current)",
        v.top().layout.name,
        p.n,
        v.node_m,
        v.outline.width() as f64 / 1000.0,
        v.outline.height() as f64 / 1000.0,
        v.area_um2(),
        total,
        out.display(),
        written.len()
    );
    Ok(())
}

fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err((code, msg)) => {
            eprintln!("ccpc: {msg}");
            ExitCode::from(code)
        }
    }
}
