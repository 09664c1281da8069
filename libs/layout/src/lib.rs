//! A kit-agnostic layout kernel, after Layout21: geometry in integer nanometres on a grid the kit names
//! (`geom`), the eight orientations and placements (`transform`), layers as data (`layer`), ports declared once
//! with direction and use (`port`), cells of shapes, pins and instances, own or foreign (`cell`), and writers for
//! GDS (`gds`, gds21) and LEF (`lef`, lef21). The kit's values live in a kit crate (pdks/), the designs elsewhere.

pub mod cell;
pub mod error;
pub mod gds;
pub mod geom;
// the grid check of a GDS file as written (issue 13): every shape of every layer, read back through gds21
pub mod grid;
pub mod layer;
pub mod lef;
pub mod port;
pub mod transform;

pub use cell::{Cell, Inst, Master, Pin};
pub use error::LayoutError;
pub use geom::{Rect, snap_um};
pub use layer::{GdsPair, Layer, Purpose};
pub use port::{Direction, Port, Use};
pub use transform::{Orientation, Transform};
