//! The passive values the design uses (src/process.rs) against the kit's own model files, the model set every
//! bench loads: $PDK_ROOT/sky130A/libs.tech/combined/. A machine without the kit fails here with `nokit`.

use loopmodel::process;
use std::path::PathBuf;

fn combined() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_default();
    let p = PathBuf::from(&root).join("sky130A/libs.tech/combined");
    assert!(
        !root.is_empty() && p.join("sky130.lib.spice").is_file(),
        "nokit: PDK_ROOT={root} holds no sky130A (set PDK_ROOT to the folder that holds it)"
    );
    p
}

/// Each test here, run again in a child of this test binary with the kit taken away (PDK_ROOT unset, or naming a
/// folder without sky130A), must fail and say `nokit:`: never return as a pass.
#[test]
fn the_kit_tests_fail_with_nokit_without_the_kit() {
    let exe = std::env::current_exe().unwrap();
    for name in ["mim_density_and_edge_from_the_model", "xhrpoly_sheet_corners_and_temperature_from_the_model"] {
        for root in [None, Some("/nonexistent-nokit")] {
            let mut c = std::process::Command::new(&exe);
            c.args([name, "--exact", "--test-threads=1"]);
            match root {
                None => c.env_remove("PDK_ROOT"),
                Some(r) => c.env("PDK_ROOT", r),
            };
            let o = c.output().unwrap();
            let out = format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr));
            assert!(!o.status.success(), "{name} with PDK_ROOT={root:?} passed:\n{out}");
            assert!(out.contains("test result: FAILED. 0 passed; 1 failed"), "{name} did not run once:\n{out}");
            assert!(out.lines().any(|l| l.starts_with("nokit: PDK_ROOT")), "{name} failed without nokit:\n{out}");
        }
    }
}

/// The number after `.param NAME = {` in a model file, and the corner factor's multiplier after it.
fn param(file: &str, name: &str) -> (f64, f64) {
    let text = std::fs::read_to_string(combined().join(file)).unwrap();
    let line = text
        .lines()
        .find(|l| l.starts_with(&format!(".param {name} ")))
        .unwrap_or_else(|| panic!("{file} has no {name}"));
    let body = line.split('{').nth(1).unwrap().split('}').next().unwrap();
    let (base, rest) = body.split_once("+corner_factor*").unwrap();
    (base.trim().parse().unwrap(), rest.trim().parse().unwrap())
}

#[test]
fn mim_density_and_edge_from_the_model() {
    let (ca, ca_nom_corner) = param("continuous/parameters_cap_nom.spice", "sw_cap_mim_ca");
    let (dw, _) = param("continuous/parameters_cap_nom.spice", "sw_cap_mim_dw");
    assert_eq!(ca_nom_corner, 0.0);
    assert!((ca - process::MIM_CA).abs() < 1e-20, "{ca}");
    assert!((dw * 1e6 - process::MIM_DW_UM).abs() < 1e-9, "{dw}");
    let (_, hi) = param("continuous/parameters_cap_high.spice", "sw_cap_mim_ca");
    let (_, lo) = param("continuous/parameters_cap_low.spice", "sw_cap_mim_ca");
    assert!((hi - process::MIM_CA_HIGH).abs() < 1e-21 && (lo - process::MIM_CA_LOW).abs() < 1e-21, "{hi} {lo}");
    let (_, dhi) = param("continuous/parameters_cap_high.spice", "sw_cap_mim_dw");
    assert!((dhi * 1e6 - process::MIM_DW_CORNER_UM).abs() < 1e-9);
}

#[test]
fn xhrpoly_sheet_corners_and_temperature_from_the_model() {
    let (rs, _) = param("continuous/parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs");
    assert_eq!(rs, process::XHR_RS);
    let (_, hi) = param("continuous/parameters_res_high.spice", "sw_sky130_fd_pr__res_xhigh_po_rs");
    let (_, lo) = param("continuous/parameters_res_low.spice", "sw_sky130_fd_pr__res_xhigh_po_rs");
    assert_eq!((hi, lo), (process::XHR_RS_CORNER, -process::XHR_RS_CORNER));
    let models = std::fs::read_to_string(combined().join("continuous/models_resistors.spice")).unwrap();
    let start = models.find(".subckt  sky130_fd_pr__res_xhigh_po ").unwrap();
    let body = &models[start..start + models[start..].find(".ends").unwrap()];
    assert!(
        body.contains(".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25"),
        "tc of xhigh_po changed"
    );
    assert!(body.contains("rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}"));
    assert!(body.contains("rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}"));
    assert!(body.contains("leff = {l-0.0592}") && body.contains("weff = {w-0.056+2*sw_polycd}"));
    assert_eq!(process::xhr_tc1(rs), -1.47e-3 - 5e-7 * rs);
}
