//! The sky130A kit's values for the layout kernel (`layout`): its layers as data (`layers`), the design rules the
//! drawers keep and the manufacturing grid (`rules`), contact and via drawers (`contacts`), its standard cells by
//! reference (`stdcells`), and the check that the environment points at the kit (`kit`).

pub mod contacts;
// the sc_hd abstracts' pin and met1 OBS shapes, for routing to cells placed by reference (issue 7, helper L)
pub mod hd_abstract;
pub mod kit;
pub mod layers;
pub mod rules;
pub mod stdcells;

pub use rules::{GRID, um_to_nm};
