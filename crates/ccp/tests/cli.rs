//! ccpc as a user meets it: bad input gives one line naming the value and the allowed range, and leaves no output;
//! a kit that is not sky130A is `nokit`; good input writes every view, one file a cell.

use std::path::{Path, PathBuf};
use std::process::Command;

fn ccpc(args: &[&str], env: &[(&str, &str)]) -> (i32, String, String) {
    let mut c = Command::new(env!("CARGO_BIN_EXE_ccpc"));
    c.args(args);
    for (k, v) in env {
        c.env(k, v);
    }
    let o = c.output().expect("ccpc runs");
    (
        o.status.code().unwrap_or(-1),
        String::from_utf8_lossy(&o.stdout).into(),
        String::from_utf8_lossy(&o.stderr).into(),
    )
}

fn scratch(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&d);
    d
}

#[test]
fn bad_input_is_one_line_and_leaves_nothing() {
    for (args, says) in [
        (vec!["--nodes", "3"], "N = 3 is out of range: N must be 4 to 16"),
        (vec!["--nodes", "17"], "N = 17 is out of range: N must be 4 to 16"),
        (vec!["--nodes", "four"], "--nodes four: nodes N must be a whole number 4 to 16"),
        (vec!["--trim", "0"], "trim width = 0 um is out of range: it must be 0.42 to 2 um"),
        (vec!["--trim", "-0.5"], "trim width = -0.5 um is out of range"),
        (vec!["--trim", "x"], "--trim x: not a number"),
        (vec!["--cap", "40"], "capacitor side = 40 um is out of range"),
    ] {
        let out = scratch(&format!("bad{}", args.join("_").replace('/', "")));
        let mut a = args.clone();
        let o = out.to_str().unwrap().to_string();
        a.extend(["--out", &o]);
        let (code, stdout, stderr) = ccpc(&a, &[]);
        assert_eq!(code, 2, "{args:?}: {stderr}");
        assert_eq!(stderr.lines().count(), 1, "{args:?}: {stderr}");
        assert!(stderr.contains(says), "{args:?}: {stderr}");
        assert!(stdout.is_empty());
        assert!(!out.exists(), "{args:?} left {}", out.display());
    }
}

#[test]
fn nokit_when_pdk_root_holds_no_sky130a() {
    let (code, _, stderr) = ccpc(&["kit"], &[("PDK_ROOT", "/nonexistent-pdk"), ("PDK", "sky130A")]);
    assert_eq!(code, 3);
    assert!(stderr.starts_with("ccpc: nokit: PDK_ROOT=/nonexistent-pdk holds no sky130A"), "{stderr}");
    // `nokit` is a made-up name standing for a kit this flow does not know; no such kit exists
    let (code, _, stderr) = ccpc(&["kit"], &[("PDK_ROOT", "/tmp"), ("PDK", "nokit")]);
    assert_eq!(code, 3);
    assert!(stderr.contains("nokit: PDK=nokit is not a kit this flow knows"), "{stderr}");
}

#[test]
fn default_and_sixteen_write_every_view_one_file_a_cell() {
    for n in ["4", "16"] {
        let out = scratch(&format!("n{n}"));
        let (code, stdout, stderr) = ccpc(&["--nodes", n, "--out", out.to_str().unwrap()], &[]);
        assert_eq!(code, 0, "{stderr}");
        assert!(stdout.contains(&format!("ccp_array_n{n}")));
        for ext in ["spice", "gds", "lef", "harness.spice"] {
            assert!(out.join(format!("ccp_array_n{n}.{ext}")).is_file(), "{ext}");
            assert!(out.join(format!("ccp_pump_n{n}.{ext}")).is_file(), "pump {ext}");
        }
        assert!(stdout.contains(&format!("ccp_pump_n{n} (N={n}, slice ")), "{stdout}");
        for cell in ["ccp_pump_e", "ccp_pump_o"] {
            assert!(out.join("cells").join(format!("{cell}.gds")).is_file(), "{cell}");
        }
        for cell in ["ccp_nstack_w500", "ccp_pstack_w1800", "ccp_cap_s10000", "ccp_slice_e", "ccp_slice_o"] {
            assert!(out.join("cells").join(format!("{cell}.spice")).is_file());
            assert!(out.join("cells").join(format!("{cell}.gds")).is_file());
        }
        let lef = std::fs::read_to_string(out.join(format!("ccp_array_n{n}.lef"))).unwrap();
        assert!(lef.lines().any(|l| l.trim_end() == format!("MACRO ccp_array_n{n}")), "no `MACRO name ;`");
        lef21::LefLibrary::open(out.join(format!("ccp_array_n{n}.lef"))).expect("the LEF reads back");
        assert!(lef.contains("PIN CTRL0") && lef.contains("PIN VDD"));
    }
}

#[test]
fn the_harness_records_the_design_point() {
    let d = scratch("design");
    std::fs::create_dir_all(&d).unwrap();
    let out = d.join("out");
    let (code, _, stderr) = ccpc(&["--trim", "0.6", "--cap", "8", "--out", out.to_str().unwrap()], &[]);
    assert_eq!(code, 0, "{stderr}");
    let h = std::fs::read_to_string(out.join("ccp_array_n4.harness.spice")).unwrap();
    assert!(h.contains(".csparam ccp_n=4\n"), "{h}");
    assert!(h.contains("* design point: N=4 trim=0.6 um cap=8 um\n"), "{h}");
    // the supply is the run's, never the design's
    assert!(h.contains(".ic v(T0)=0 v(T1)={run_vdd} v(T2)=0 v(T3)={run_vdd}\n") && !h.contains("1.2"), "{h}");
}

#[test]
fn a_rerun_rewrites_only_what_changed() {
    let out = scratch("rerun");
    let o = out.to_str().unwrap();
    assert_eq!(ccpc(&["--out", o], &[]).0, 0);
    let (code, stdout, _) = ccpc(&["--out", o], &[]);
    assert_eq!(code, 0);
    assert!(stdout.contains("(0 rewritten"), "{stdout}");
}

#[test]
fn output_is_byte_reproducible() {
    let (a, b) = (scratch("rep_a"), scratch("rep_b"));
    for d in [&a, &b] {
        assert_eq!(ccpc(&["--out", d.to_str().unwrap()], &[]).0, 0);
    }
    for f in ["ccp_array_n4.gds", "ccp_array_n4.spice", "ccp_array_n4.lef"] {
        assert_eq!(std::fs::read(a.join(f)).unwrap(), std::fs::read(b.join(f)).unwrap(), "{f}");
    }
}

#[test]
fn the_committed_views_are_what_the_compiler_writes() {
    // the flow's default design point (the Makefile's N = 8): the array, the VCO, the digital block and the pump block
    let out = scratch("views");
    assert_eq!(ccpc(&["--nodes", "8", "--out", out.to_str().unwrap()], &[]).0, 0);
    let views = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../views");
    for f in [
        "ccp_array_n8.lef",
        "ccp_array_n8.spice",
        "ccp_array_n8.ports",
        "vco_n8.lef",
        "vco_n8.spice",
        "vco_n8.ports",
        "pfd_div8.lef",
        "pfd_div8.spice",
        "pfd_div8.ports",
        "ccp_pump_n8.lef",
        "ccp_pump_n8.spice",
        "ccp_pump_n8.ports",
    ] {
        let want = std::fs::read_to_string(views.join(f))
            .expect("views/ holds the default blocks' LEF, netlist and port declaration");
        let got = std::fs::read_to_string(out.join(f)).unwrap();
        assert!(want == got, "views/{f} is stale: run `make views` and commit it");
    }
}

#[test]
fn each_block_declares_its_ports_once_and_its_netlist_follows() {
    // <top>.ports (position name direction use, from the top cell's declaration) and the netlist's .subckt line
    // name the same ports in the same order, for every block ccpc writes; LVS holds both to the declaration
    let out = scratch("ports");
    assert_eq!(ccpc(&["--nodes", "8", "--out", out.to_str().unwrap()], &[]).0, 0);
    for top in ["ccp_array_n8", "vco_n8", "pfd_div8", "ccp_pump_n8"] {
        let decl = std::fs::read_to_string(out.join(format!("{top}.ports"))).unwrap();
        let rows: Vec<Vec<&str>> =
            decl.lines().filter(|l| !l.starts_with('#')).map(|l| l.split(' ').collect::<Vec<_>>()).collect();
        assert!(rows.len() > 2, "{top}: {decl}");
        for (i, r) in rows.iter().enumerate() {
            assert_eq!(r.len(), 4, "{top}: {decl}");
            assert_eq!(r[0], (i + 1).to_string(), "{top}: positions count from 1");
            assert!(["input", "output", "inout"].contains(&r[2]), "{top}: {decl}");
            assert!(["signal", "analog", "power", "ground", "clock"].contains(&r[3]), "{top}: {decl}");
        }
        let names: Vec<&str> = rows.iter().map(|r| r[1]).collect();
        let sp = std::fs::read_to_string(out.join(format!("{top}.spice"))).unwrap();
        let head = format!(".subckt {top} ");
        let line = sp.lines().find(|l| l.starts_with(&head)).unwrap_or_else(|| panic!("{top}: no .subckt line"));
        assert_eq!(line[head.len()..].split(' ').collect::<Vec<_>>(), names, "{top}");
        assert_eq!(&rows[0][1..], ["VDD", "inout", "power"], "{top}");
        assert_eq!(&rows[1][1..], ["VSS", "inout", "ground"], "{top}");
    }
    let pfd = std::fs::read_to_string(out.join("pfd_div8.ports")).unwrap();
    assert!(pfd.contains("\n3 REF input clock\n4 CKV input clock\n5 FB output clock\n"), "{pfd}");
}

#[test]
fn the_pump_block_writes_its_bias_generator_and_its_cells_and_bias_alone_is_gone() {
    let out = scratch("bias");
    let (code, stdout, stderr) = ccpc(&["--nodes", "4", "--out", out.to_str().unwrap()], &[]);
    assert_eq!(code, 0, "{stderr}");
    assert!(
        stdout.contains("ccp_pump_n4 (N=4, slice ") && stdout.contains("bias generator 69.63 x 25.24 um"),
        "{stdout}"
    );
    for cell in ["ccp_pump_bias", "ccp_xres_0p35_l13720_n3", "ccp_xres_0p35_l14285_n5", "ccp_mos_p1_w500_l2000_m12"] {
        for ext in ["spice", "gds", "ports"] {
            assert!(out.join("cells").join(format!("{cell}.{ext}")).is_file(), "{cell}.{ext}");
        }
    }
    let decl = std::fs::read_to_string(out.join("cells/ccp_pump_bias.ports")).unwrap();
    assert!(decl.contains("\n1 VDD inout power\n2 VSS inout ground\n3 TRIM0 input signal\n"), "{decl}");
    let sp = std::fs::read_to_string(out.join("ccp_pump_n4.spice")).unwrap();
    assert!(sp.contains(".subckt ccp_pump_bias VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 PBIAS NBIAS\n"));
    assert!(sp.contains("XB VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 PBIAS NBIAS ccp_pump_bias\n"));
    // the pump's abstract obstructs li to met4 over the whole block (the nodes' MiMs cover the slices, the bias
    // generator uses met3 and met4 over its own outline)
    let lef = std::fs::read_to_string(out.join("ccp_pump_n4.lef")).unwrap();
    assert!(lef.contains("LAYER met3") && lef.contains("LAYER met4"), "{lef}");
    let obs = &lef[lef.find("OBS").expect("an OBS section")..];
    for layer in ["li1", "met1", "met2", "met3", "met4"] {
        let at = obs.find(&format!("LAYER {layer} ;")).unwrap_or_else(|| panic!("no {layer} in OBS: {obs}"));
        let rect = obs[at..].lines().nth(1).unwrap_or("").trim();
        assert_eq!(rect, "RECT 0.000 0.000 204.430 30.125 ;", "{layer}: the whole block");
    }
    lef21::LefLibrary::open(out.join("ccp_pump_n4.lef")).expect("the LEF reads back");
    // the bias generator is written with the block: `ccpc bias` is no command any more
    let (code, _, stderr) = ccpc(&["bias", "--out", out.to_str().unwrap()], &[]);
    assert_eq!(code, 2, "{stderr}");
}
