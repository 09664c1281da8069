//! Which process kit the environment points at. This crate knows sky130A only; anything else is `nokit`.

use std::path::{Path, PathBuf};

pub const KIT: &str = "sky130A";

/// The files the flow needs from the kit, relative to $PDK_ROOT/sky130A.
pub const NEEDED: [&str; 4] = [
    "libs.tech/combined/sky130.lib.spice",
    "libs.tech/magic/sky130A.magicrc",
    "libs.tech/netgen/sky130A_setup.tcl",
    "libs.tech/klayout/drc/sky130A_mr.drc",
];

/// Ok(kit folder) when PDK_ROOT holds sky130A (and PDK, when set, names it); otherwise a line that starts `nokit:`.
pub fn check(pdk_root: Option<&str>, pdk: Option<&str>) -> Result<PathBuf, String> {
    let root = pdk_root.filter(|r| !r.is_empty()).ok_or_else(|| {
        "nokit: PDK_ROOT is not set; set it to the folder that holds sky130A (e.g. export PDK_ROOT=/opt/pdk)"
            .to_string()
    })?;
    if let Some(p) = pdk.filter(|p| !p.is_empty() && *p != KIT) {
        return Err(format!("nokit: PDK={p} is not a kit this flow knows; it knows {KIT} only (export PDK={KIT})"));
    }
    let dir = Path::new(root).join(KIT);
    for f in NEEDED {
        if !dir.join(f).is_file() {
            return Err(format!(
                "nokit: PDK_ROOT={root} holds no {KIT} ({} is missing); point PDK_ROOT at a folder with {KIT}",
                dir.join(f).display()
            ));
        }
    }
    Ok(dir)
}

/// The kit folder, for a test that reads the kit's own files: on a machine without sky130A at PDK_ROOT the test
/// fails with the `nokit:` line (a check that cannot run is never a pass).
#[cfg(test)]
pub(crate) fn for_test() -> PathBuf {
    let env = |k: &str| std::env::var(k).ok();
    check(env("PDK_ROOT").as_deref(), env("PDK").as_deref()).unwrap_or_else(|e| panic!("{e}"))
}

/// A file of the kit, read for a test; a kit that lacks it fails the test with a `nokit:` line.
#[cfg(test)]
pub(crate) fn read_for_test(rel: &str) -> String {
    let p = for_test().join(rel);
    std::fs::read_to_string(&p).unwrap_or_else(|e| {
        panic!("nokit: {}: cannot read ({e}); point PDK_ROOT at a folder with the whole {KIT}", p.display())
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::process::Command;

    /// The tests that read the kit, by their full names in this test binary.
    const KIT_TESTS: [&str; 3] = [
        "stdcells::tests::the_table_matches_the_kits_spice_and_lef",
        "hd_abstract::tests::the_table_matches_the_kits_lef",
        "layers::tests::the_resistor_layers_are_the_kits",
    ];

    /// Each test that reads the kit, run again in a child of this test binary with the kit taken away (PDK_ROOT
    /// unset, or naming a folder without sky130A), must fail, and say `nokit:`: never return as a pass.
    #[test]
    fn kit_tests_fail_with_nokit_without_the_kit() {
        let exe = std::env::current_exe().unwrap();
        for name in KIT_TESTS {
            for root in [None, Some("/nonexistent-nokit")] {
                let mut c = Command::new(&exe);
                c.args([name, "--exact", "--test-threads=1"]).env_remove("PDK");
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
    #[test]
    fn unknown_kits_are_nokit() {
        assert!(check(None, None).unwrap_err().starts_with("nokit:"));
        assert!(check(Some("/nonexistent-pdk-root"), None).unwrap_err().starts_with("nokit:"));
        // `nokit` is a made-up name standing for a kit this flow does not know; no such kit exists
        assert!(check(Some("/tmp"), Some("nokit")).unwrap_err().starts_with("nokit: PDK=nokit is not a kit"));
    }
}
