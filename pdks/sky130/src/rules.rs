//! The sky130 layout rules the kit's drawers draw to (nm). Names follow the kit's periphery rule names, as Magic's
//! `drc(full)` deck reports them; each value is the rule's minimum plus the margin we chose, never less.

pub const LICON: i32 = 170; // licon.1 size
pub const LICON_SP: i32 = 170; // licon.2
pub const DIFF_ENC_LICON: i32 = 60; // licon.5a/5c (0.04, 0.06 on one pair of sides): 0.06 all round
pub const LICON_GATE_SP: i32 = 70; // licon.11 (0.055)
pub const POLY_ENC_LICON: i32 = 80; // licon.8a (0.08 on two opposite sides; 0.05 others)
pub const POLYCONT_NDIFF_SP: i32 = 250; // licon.14 (0.19 from n-diffusion)
pub const POLYCONT_PDIFF_SP: i32 = 265; // licon.9/psdm (0.235 from p-diffusion)
pub const NPC_ENC_LICON: i32 = 100; // licon.15
pub const LI_PAD: i32 = 330; // li.5: licon + 0.08 on every side
pub const MCON: i32 = 170; // ct.1
pub const MET1_PAD: i32 = 320; // m1.4/m1.5 and via.5a: 0.085 round a via, area >= 0.083 um2
pub const VIA1: i32 = 150; // via.1a
pub const MET2_PAD: i32 = 370; // m2.4 (via1) and via2.4a (0.085 round via2)
pub const VIA2: i32 = 200; // via2.1a
pub const MET3_PAD: i32 = 500; // via2.4 / via3.4a, and met3.6 (area >= 0.24 um2)
pub const VIA3: i32 = 200; // via3.1
pub const POLY_ENDCAP: i32 = 130; // poly.8
pub const POLY_SP: i32 = 250; // poly.2 (0.21)
pub const SD_LEN: i32 = 300; // source/drain length with a contact: 0.06 + licon + 0.07
pub const IMPLANT_ENC: i32 = 125; // nsd/psd enclosure of diff and tap
pub const LVTN_ENC_GATE: i32 = 180; // lvtn.4b
pub const NWELL_ENC_PDIFF: i32 = 180; // diff/tap.8
pub const NWELL_ENC_NTAP: i32 = 180; // diff/tap.10
pub const TAP_W: i32 = 410; // tap strip: licon + 0.12 each side (licon.7)
pub const RAIL_W: i32 = 480; // met1 supply rails
pub const TRACK_W: i32 = 320; // met1/met2 signal tracks, as wide as a via pad
pub const CAPM_MET3_ENC: i32 = 140; // capm.3
pub const CAPM_OTHER_MET3_SP: i32 = 1340; // capm.11: capm to unrelated metal3
pub const CAPM_VIA2_SP: i32 = 100; // capm.8
pub const CAPM_VIA3_ENC: i32 = 140; // capm.4: capm round a via3 on it
pub const CAPM_VIA3_MARGIN: i32 = 1000; // capm.4 (0.14): vias well inside the top plate
pub const CAPM_VIA3_PITCH: i32 = 2000;
pub const MET4_STRAP: i32 = 400; // via3 + 0.1 each side (m4.3 asks 0.065)
pub const CAPM_SP: i32 = 840; // capm.2a
// xhrpoly resistor (`sky130_fd_pr__res_xhigh_po_0p35`): the stack Magic's device generator writes (poly, POLYRES
// over the body, licon slots in the heads, NPC, URPM and PSDM round the poly), as study/rc section 2 read it
pub const XHR_W: i32 = 350; // poly.1a for xhrpoly; Magic extracts the _0p35 device for 0.34 < w < 0.36 only
pub const XHR_SP: i32 = 210; // poly.2: distance between precision resistors
pub const XHR_SLOT_W: i32 = 190; // licon.1b: the resistor's contact slot, 0.19 wide
pub const XHR_SLOT_L: i32 = 2000; // licon.1c: and 2.0 long
pub const XHR_HEAD: i32 = 2080; // poly past the body: slot + licon.8a (0.08); Magic's xpc is this + 0.08 = 2.16 (licon.1c + li.5)
pub const XHR_NPC_ENC: i32 = 95; // npc round the resistor's poly, as Magic writes it
pub const XHR_URPM_ENC: i32 = 200; // urpm round the resistor's poly (rpm.3 / urpm.3)
pub const XHR_PSDM_ENC: i32 = 125; // psdm round the resistor's poly, as Magic writes it
pub const URPM_W: i32 = 1270; // urpm.1a
pub const URPM_SP: i32 = 840; // urpm.2
pub const XHR_DIFF_SP: i32 = 480; // poly.9: xhrpoly (body and heads) to diffusion or tap
pub const XHR_POLY_SP: i32 = 480; // poly.9: xhrpoly to unrelated poly (rpm.7 + rpm.3 is 0.40)
pub const MIN_W_NM: i32 = 420; // device W >= 0.42 um (KIT-NOTES: W/nf >= 0.42)
pub const MIN_L_LVT_NM: i32 = 350; // pfet_01v8_lvt needs L >= 0.35 um

/// Manufacturing grid (nm): KLayout's deck flags it on the layers its off-grid section names, Magic snaps it (and
/// logs it); `check_gds_grid` holds every shape of a written GDS to it.
pub const GRID: i32 = 5;

/// The kit's grid check of a GDS file as written (`ccpc grid`, called by the DRC step): every shape, text and
/// placement in every struct on the 5 nm grid; `top` must be in the file and hold something.
pub fn check_gds_grid(path: &std::path::Path, top: &str) -> Result<layout::grid::GridReport, String> {
    layout::grid::check_file(path, top, GRID)
}

/// A length in micrometres on the nearest point of the grid, in nm.
pub fn um_to_nm(um: f64) -> i32 {
    layout::snap_um(um, GRID)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layers::{CAPM, MET3};
    use layout::{Cell, Rect, gds};

    /// A MiM-like cell drawn by the kernel and written as the kit writes its GDS, capm's right edge at `x1`.
    fn written(x1: i32, dir: &std::path::Path) -> std::path::PathBuf {
        let mut c = Cell::new("mim");
        c.rect(MET3, Rect::new(0, 0, 12000, 12000));
        c.rect(CAPM, Rect::new(1000, 1000, x1, 11000));
        let p = dir.join(format!("mim_{x1}.gds"));
        std::fs::write(&p, gds::to_bytes(&gds::library("mim", &[&c], GRID).unwrap()).unwrap()).unwrap();
        p
    }

    #[test]
    fn the_grid_check_passes_the_grid_and_finds_one_nm_off_on_capm() {
        let dir = std::env::temp_dir().join(format!("sky130_grid_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let r = check_gds_grid(&written(11000, &dir), "mim").unwrap();
        assert!(r.off.is_empty() && r.shapes == 2 && r.grid_nm == 5, "{r:?}");
        // capm (89/44) is a layer the KLayout deck's off-grid section does not name
        let r = check_gds_grid(&written(11001, &dir), "mim").unwrap();
        assert_eq!(r.off.len(), 1);
        assert_eq!(r.off[0].to_string(), "cell mim: boundary 89/44 at (11001, 1000) nm");
        let _ = std::fs::remove_dir_all(&dir);
    }
}
