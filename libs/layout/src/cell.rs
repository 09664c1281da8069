//! A layout cell on the format's own terms: its declared ports, shapes, pin shapes (each of a declared port),
//! placed children (its own library's or foreign ones, by reference) and its outline.

use crate::error::LayoutError;
use crate::geom::Rect;
use crate::layer::Layer;
use crate::port::{Direction, Port, Use};
use crate::transform::Transform;

/// A pin shape of a declared port, on the pin-purpose twin of a routable layer.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub port: String,
    /// the pin-purpose layer the shape is drawn on
    pub layer: Layer,
    pub rect: Rect,
}

/// What an instance places.
#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub enum Master {
    /// a cell the design draws, written into the same library
    Local(String),
    /// a cell the design did not draw (a kit's standard cell), referenced by name only: the GDS holds an SREF and
    /// no struct, and the tool that reads it loads the cell from `library`
    Foreign { library: String, cell: String },
}

impl Master {
    pub fn name(&self) -> &str {
        match self {
            Master::Local(n) | Master::Foreign { cell: n, .. } => n,
        }
    }
    pub fn is_foreign(&self) -> bool {
        matches!(self, Master::Foreign { .. })
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Inst {
    pub master: Master,
    pub at: Transform,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    /// every shape in drawing order, pin shapes included (the writers keep the order, so output is reproducible)
    pub shapes: Vec<(Layer, Rect)>,
    pub insts: Vec<Inst>,
    /// Outline for LEF SIZE and a boundary shape, set by the cell's drawer.
    pub outline: Option<Rect>,
    // private: a pin may only name a declared port, and each port is declared once
    ports: Vec<Port>,
    pins: Vec<Pin>,
    labels: Vec<Label>,
}

/// Text naming the net under a point, without making it a port (the extractor keeps the name, so a bench can
/// reach an internal node of the extracted view by the name it has in the schematic).
#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub text: String,
    pub gds: crate::layer::GdsPair,
    pub at: (i32, i32),
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Cell { name: name.into(), ..Default::default() }
    }
    /// A cell with `ports` declared, in their order.
    pub fn with_ports(name: impl Into<String>, ports: impl IntoIterator<Item = Port>) -> Result<Self, LayoutError> {
        let mut c = Cell::new(name);
        for p in ports {
            c.declare(p)?;
        }
        Ok(c)
    }
    /// Declares a port; ports keep the order they are declared in.
    pub fn port(&mut self, name: impl Into<String>, direction: Direction, use_: Use) -> Result<(), LayoutError> {
        self.declare(Port::new(name, direction, use_))
    }
    pub fn declare(&mut self, p: Port) -> Result<(), LayoutError> {
        if self.ports.iter().any(|q| q.name == p.name) {
            return Err(LayoutError::DuplicatePort { cell: self.name.clone(), port: p.name });
        }
        self.ports.push(p);
        Ok(())
    }
    /// The declared ports, in order.
    pub fn ports(&self) -> &[Port] {
        &self.ports
    }
    pub fn port_names(&self) -> impl Iterator<Item = &str> {
        self.ports.iter().map(|p| p.name.as_str())
    }
    pub fn rect(&mut self, layer: Layer, r: Rect) {
        self.shapes.push((layer, r));
    }
    /// Draws a pin shape of the declared `port` on the pin-purpose twin of `layer` (e.g. met1 -> met1.pin).
    pub fn pin(&mut self, port: impl Into<String>, layer: Layer, r: Rect) -> Result<(), LayoutError> {
        let port = port.into();
        if !self.ports.iter().any(|p| p.name == port) {
            return Err(LayoutError::UndeclaredPort { cell: self.name.clone(), pin: port });
        }
        let Some(twin) = layer.pin_twin() else {
            return Err(LayoutError::NoPinLayer { cell: self.name.clone(), pin: port, layer: layer.to_string() });
        };
        self.shapes.push((twin, r));
        self.pins.push(Pin { port, layer: twin, rect: r });
        Ok(())
    }
    /// Names the net of `layer` under `at` (the layer must take labels).
    pub fn label(&mut self, text: impl Into<String>, layer: Layer, at: (i32, i32)) -> Result<(), LayoutError> {
        let text = text.into();
        let Some(gds) = layer.label else {
            return Err(LayoutError::NoPinLayer { cell: self.name.clone(), pin: text, layer: layer.to_string() });
        };
        self.labels.push(Label { text, gds, at });
        Ok(())
    }
    /// The net labels, in drawing order.
    pub fn labels(&self) -> &[Label] {
        &self.labels
    }
    /// The pin shapes, in drawing order.
    pub fn pins(&self) -> &[Pin] {
        &self.pins
    }
    /// Places a cell of the same library.
    pub fn place(&mut self, cell: &str, at: Transform) {
        self.insts.push(Inst { master: Master::Local(cell.to_string()), at });
    }
    /// Places a cell this design did not draw, by reference: `cell` from the kit's `library`.
    pub fn place_foreign(&mut self, library: &str, cell: &str, at: Transform) {
        self.insts.push(Inst { master: Master::Foreign { library: library.to_string(), cell: cell.to_string() }, at });
    }
    /// Every shape off a grid of `grid` nm.
    pub fn off_grid(&self, grid: i32) -> Vec<(Layer, Rect)> {
        self.shapes.iter().filter(|(_, r)| !r.on_grid(grid)).cloned().collect()
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    const M1: Layer = Layer::new("m1", 68, 20).routable("met1").with_pin(68, 16);
    const CUT: Layer = Layer::new("cut", 68, 44);

    #[test]
    fn pins_need_a_declared_port_and_a_pin_layer() {
        let mut c = Cell::new("c");
        c.port("A", Direction::Input, Use::Signal).unwrap();
        c.port("Z", Direction::Output, Use::Analog).unwrap();
        let r = Rect::new(0, 0, 100, 100);
        c.pin("A", M1, r).unwrap();
        assert_eq!(c.shapes, vec![(M1.pin_twin().unwrap(), r)]);
        let e = c.pin("B", M1, r).unwrap_err();
        assert_eq!(e, LayoutError::UndeclaredPort { cell: "c".into(), pin: "B".into() });
        assert!(e.to_string().contains("cell c: pin B is drawn but c declares no port B"), "{e}");
        let e = c.pin("A", CUT, r).unwrap_err().to_string();
        assert!(e.contains("pin A is drawn on cut (68/44), which has no pin-purpose twin"), "{e}");
        assert!(c.port("A", Direction::Inout, Use::Power).unwrap_err().to_string().contains("declared twice"));
        assert_eq!(c.port_names().collect::<Vec<_>>(), ["A", "Z"]);
        assert_eq!(c.pins().len(), 1);
    }

    #[test]
    fn a_foreign_instance_keeps_its_name_and_origin() {
        let mut c = Cell::new("top");
        c.place_foreign("kitlib", "kitlib__ff_1", Transform::shift(0, 0));
        c.place("mine", Transform::shift(10, 0));
        assert_eq!(c.insts[0].master.name(), "kitlib__ff_1");
        assert!(c.insts[0].master.is_foreign() && !c.insts[1].master.is_foreign());
    }
}
