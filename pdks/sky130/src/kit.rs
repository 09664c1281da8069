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

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn unknown_kits_are_nokit() {
        assert!(check(None, None).unwrap_err().starts_with("nokit:"));
        assert!(check(Some("/nonexistent-pdk-root"), None).unwrap_err().starts_with("nokit:"));
        // `nokit` is a made-up name standing for a kit this flow does not know; no such kit exists
        assert!(check(Some("/tmp"), Some("nokit")).unwrap_err().starts_with("nokit: PDK=nokit is not a kit"));
    }
}
