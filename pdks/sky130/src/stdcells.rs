//! The kit's standard cells, placed by reference only: Magic loads sc_hd cells from the kit's own views, so the
//! design's GDS holds an SREF and no struct (KIT-NOTES.md, Magic). KLayout sees them empty until the kit's sc_hd
//! GDS is merged in.

use layout::{Cell, Transform};

/// The high-density standard cell library.
pub const SC_HD: &str = "sky130_fd_sc_hd";

/// Places sc_hd cell `short` (e.g. `dfxbp_1`, full name `sky130_fd_sc_hd__dfxbp_1`) into `parent` at `at`.
pub fn place_hd(parent: &mut Cell, short: &str, at: Transform) {
    parent.place_foreign(SC_HD, &format!("{SC_HD}__{short}"), at);
}

#[cfg(test)]
mod tests {
    use super::*;
    use gds21::{GdsElement, GdsLibrary};
    use layout::{Master, Orientation, gds};

    #[test]
    fn a_flip_flop_is_written_by_reference_and_reads_back() {
        let mut top = Cell::new("div");
        place_hd(&mut top, "dfxbp_1", Transform::new(Orientation::MX, 0, 5440));
        assert_eq!(
            top.insts[0].master,
            Master::Foreign { library: SC_HD.into(), cell: "sky130_fd_sc_hd__dfxbp_1".into() }
        );
        let bytes = gds::to_bytes(&gds::library("div", &[&top]).unwrap()).unwrap();
        let back = GdsLibrary::from_bytes(bytes).unwrap();
        assert_eq!(back.structs.len(), 1, "no struct for the kit's cell");
        let GdsElement::GdsStructRef(r) = &back.structs[0].elems[0] else { panic!("an SREF") };
        assert_eq!(r.name, "sky130_fd_sc_hd__dfxbp_1");
        assert_eq!(r.strans.as_ref().map(|s| s.reflected), Some(true));
    }
}
