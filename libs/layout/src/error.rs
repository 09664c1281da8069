//! What the kernel refuses, each naming the cell, the value and the fix.

use std::fmt;

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum LayoutError {
    /// a pin drawn for a port the cell never declared
    UndeclaredPort { cell: String, pin: String },
    /// a port declared twice
    DuplicatePort { cell: String, port: String },
    /// a pin drawn on a layer without a pin-purpose twin
    NoPinLayer { cell: String, pin: String, layer: String },
    /// a pin whose layer the kit's technology LEF does not route on
    NotRoutable { cell: String, pin: String, layer: String },
    /// a LEF abstract asked of a cell without an outline
    NoOutline { cell: String },
    /// a LEF abstract of a declared port that has no pin shape
    PortWithoutPin { cell: String, port: String },
    /// a foreign cell placed under the name of a cell the same library defines
    ForeignClash { cell: String, foreign: String },
    /// a writer underneath (gds21, lef21) failed
    Writer { what: String, error: String },
}

impl fmt::Display for LayoutError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        use LayoutError::*;
        match self {
            UndeclaredPort { cell, pin } => write!(
                f,
                "cell {cell}: pin {pin} is drawn but {cell} declares no port {pin}; declare it (Cell::port) before \
                 drawing its pin, or fix the pin's name"
            ),
            DuplicatePort { cell, port } => {
                write!(f, "cell {cell}: port {port} is declared twice; declare each port once")
            }
            NoPinLayer { cell, pin, layer } => write!(
                f,
                "cell {cell}: pin {pin} is drawn on {layer}, which has no pin-purpose twin; draw it on a layer that \
                 has one (Layer::with_pin)"
            ),
            NotRoutable { cell, pin, layer } => write!(
                f,
                "cell {cell}: pin {pin} is on {layer}, which LEF cannot name; draw it on a routable layer \
                 (Layer::routable)"
            ),
            NoOutline { cell } => write!(f, "cell {cell} has no outline: set Cell::outline before writing its LEF"),
            PortWithoutPin { cell, port } => write!(
                f,
                "cell {cell}: port {port} has no pin shape, so its LEF abstract cannot reach it; draw one (Cell::pin)"
            ),
            ForeignClash { cell, foreign } => write!(
                f,
                "cell {cell} places foreign cell {foreign}, but the library also defines {foreign}; place it as a \
                 cell of the library (Cell::place) or rename one of them"
            ),
            Writer { what, error } => write!(f, "{what} writer failed: {error}"),
        }
    }
}

impl std::error::Error for LayoutError {}

// the designs report errors as one line of text
impl From<LayoutError> for String {
    fn from(e: LayoutError) -> String {
        e.to_string()
    }
}
