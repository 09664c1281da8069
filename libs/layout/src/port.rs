//! A cell's ports, declared once with their direction and use, in the order a netlister lists them
//! (`.subckt name <ports in order>`); pin shapes refer to them by name, and the LEF writer reads both fields here.

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Use {
    Signal,
    Analog,
    Power,
    Ground,
    Clock,
}

#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub use_: Use,
}

impl Port {
    pub fn new(name: impl Into<String>, direction: Direction, use_: Use) -> Port {
        Port { name: name.into(), direction, use_ }
    }
}
