//! A cell's ports, declared once with their direction and use, in the order a netlister lists them
//! (`.subckt name <ports in order>`); pin shapes refer to them by name, and the LEF writer reads both fields here.

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

impl Direction {
    /// The word a port declaration file writes (LEF's DIRECTION, lower case).
    pub fn word(self) -> &'static str {
        match self {
            Direction::Input => "input",
            Direction::Output => "output",
            Direction::Inout => "inout",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Use {
    Signal,
    Analog,
    Power,
    Ground,
    Clock,
}

impl Use {
    /// The word a port declaration file writes (LEF's USE, lower case).
    pub fn word(self) -> &'static str {
        match self {
            Use::Signal => "signal",
            Use::Analog => "analog",
            Use::Power => "power",
            Use::Ground => "ground",
            Use::Clock => "clock",
        }
    }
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
