//! The kit's standard cells, placed by reference only: Magic loads sc_hd cells from the kit's own views, so the
//! design's GDS holds an SREF and no struct (KIT-NOTES.md, Magic). KLayout sees them empty until the kit's sc_hd
//! GDS is merged in.

use layout::{Cell, Direction, Transform};

/// The high-density standard cell library.
pub const SC_HD: &str = "sky130_fd_sc_hd";

/// The row height of sc_hd (nm): every cell is 2.72 um tall, VPWR on top, VGND at the bottom.
pub const HD_ROW_NM: i32 = 2720;
/// The placement site's width (nm, `unithd`).
pub const HD_SITE_NM: i32 = 460;

/// One sc_hd cell as the kit's views give it: its pins in the order of the kit's SPICE subcircuit
/// (`libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, which netgen and ngspice read), each pin's direction
/// (the kit's Verilog), and its width in sites (the kit's LEF). A test checks them against the kit's files.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct HdCell {
    /// the short name: `dfrbp_1` for `sky130_fd_sc_hd__dfrbp_1`
    pub short: &'static str,
    pub pins: &'static [(&'static str, Direction)],
    pub sites: i32,
}

impl HdCell {
    pub fn name(&self) -> String {
        format!("{SC_HD}__{}", self.short)
    }
    pub fn width_nm(&self) -> i32 {
        self.sites * HD_SITE_NM
    }
    /// Power pins (VGND VNB VPB VPWR) are wired to the block's supplies, not to signal nets.
    pub fn is_supply(pin: &str) -> bool {
        matches!(pin, "VGND" | "VNB" | "VPB" | "VPWR")
    }
}

use Direction::{Inout as IO, Input as I, Output as O};
const SUP: [(&str, Direction); 4] = [("VGND", IO), ("VNB", IO), ("VPB", IO), ("VPWR", IO)];

macro_rules! hd {
    ($short:literal, $sites:literal, [$($a:literal),*], [$($y:literal),*]) => {
        HdCell {
            short: $short,
            pins: &[$(($a, I),)* SUP[0], SUP[1], SUP[2], SUP[3], $(($y, O)),*],
            sites: $sites,
        }
    };
}

/// The sc_hd cells the kit's designs instance (by reference only).
pub const HD_CELLS: &[HdCell] = &[
    hd!("dfrbp_1", 23, ["CLK", "D", "RESET_B"], ["Q", "Q_N"]),
    hd!("dfxbp_1", 19, ["CLK", "D"], ["Q", "Q_N"]),
    hd!("nand2_1", 3, ["A", "B"], ["Y"]),
    hd!("inv_2", 3, ["A"], ["Y"]),
    hd!("inv_8", 9, ["A"], ["Y"]),
    hd!("buf_8", 12, ["A"], ["X"]),
    HdCell { short: "conb_1", pins: &[SUP[0], SUP[1], SUP[2], SUP[3], ("HI", O), ("LO", O)], sites: 3 },
    HdCell { short: "tapvpwrvgnd_1", pins: &[("VGND", IO), ("VPWR", IO)], sites: 1 },
];

/// The table's entry for `short`, or an error naming the cell and the fix.
pub fn hd_cell(short: &str) -> Result<&'static HdCell, String> {
    HD_CELLS.iter().find(|c| c.short == short).ok_or_else(|| {
        let known: Vec<&str> = HD_CELLS.iter().map(|c| c.short).collect();
        format!("sc_hd cell '{short}' is not in pdks/sky130 HD_CELLS ({}): add its pins there", known.join(", "))
    })
}

/// Places sc_hd cell `short` (e.g. `dfxbp_1`, full name `sky130_fd_sc_hd__dfxbp_1`) into `parent` at `at`.
pub fn place_hd(parent: &mut Cell, short: &str, at: Transform) {
    parent.place_foreign(SC_HD, &format!("{SC_HD}__{short}"), at);
}

#[cfg(test)]
mod tests {
    use super::*;
    use gds21::{GdsElement, GdsLibrary};
    use layout::{Master, Orientation, gds};

    /// The table against the kit's own SPICE and LEF; without the kit the test fails with `nokit:` (the table
    /// unchecked is no pass).
    #[test]
    fn the_table_matches_the_kits_spice_and_lef() {
        let spice = crate::kit::read_for_test("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
        let lef = crate::kit::read_for_test("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
        for c in HD_CELLS {
            let line = spice
                .lines()
                .find(|l| l.split_whitespace().take(2).eq([".subckt", c.name().as_str()]))
                .unwrap_or_else(|| panic!("{} not in the kit's SPICE", c.name()));
            let pins: Vec<&str> = line.split_whitespace().skip(2).collect();
            let ours: Vec<&str> = c.pins.iter().map(|p| p.0).collect();
            assert_eq!(pins, ours, "{}", c.name());
            let at =
                lef.find(&format!("MACRO {}\n", c.name())).unwrap_or_else(|| panic!("{} not in the LEF", c.name()));
            let size = lef[at..].lines().find(|l| l.trim_start().starts_with("SIZE")).expect("a SIZE line");
            let w: f64 = size.split_whitespace().nth(1).and_then(|v| v.parse().ok()).expect("a width");
            assert_eq!((w * 1000.0).round() as i32, c.width_nm(), "{}", c.name());
        }
    }

    #[test]
    fn a_flip_flop_is_written_by_reference_and_reads_back() {
        let mut top = Cell::new("div");
        place_hd(&mut top, "dfxbp_1", Transform::new(Orientation::MX, 0, 5440));
        assert_eq!(
            top.insts[0].master,
            Master::Foreign { library: SC_HD.into(), cell: "sky130_fd_sc_hd__dfxbp_1".into() }
        );
        let bytes = gds::to_bytes(&gds::library("div", &[&top], crate::GRID).unwrap()).unwrap();
        let back = GdsLibrary::from_bytes(bytes).unwrap();
        assert_eq!(back.structs.len(), 1, "no struct for the kit's cell");
        let GdsElement::GdsStructRef(r) = &back.structs[0].elems[0] else { panic!("an SREF") };
        assert_eq!(r.name, "sky130_fd_sc_hd__dfxbp_1");
        assert_eq!(r.strans.as_ref().map(|s| s.reflected), Some(true));
    }
}
