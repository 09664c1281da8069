//! The sky130A kit's values for the layout kernel (`layout`): its layers as data (`layers`), the design rules the
//! drawers keep and the manufacturing grid (`rules`), contact and via drawers (`contacts`), its standard cells by
//! reference (`stdcells`), and the check that the environment points at the kit (`kit`).

pub mod contacts;
pub mod kit;
pub mod layers;
pub mod rules;
pub mod stdcells;

pub use rules::{GRID, um_to_nm};
