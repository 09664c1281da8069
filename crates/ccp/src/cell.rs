//! A layout cell on the format's own terms: shapes, pin shapes with their net names, and placed children.

use crate::geom::{Rect, Transform};
use crate::layers::Layer;

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Inst {
    pub cell: String,
    pub at: Transform,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub pins: Vec<Pin>,
    pub insts: Vec<Inst>,
    /// Outline for LEF SIZE and the 235/4 boundary, set by the cell's drawer.
    pub outline: Option<Rect>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Cell { name: name.into(), ..Default::default() }
    }
    pub fn rect(&mut self, layer: Layer, r: Rect) {
        self.shapes.push((layer, r));
    }
    pub fn pin(&mut self, name: impl Into<String>, layer: Layer, r: Rect) {
        self.shapes.push((layer, r));
        self.pins.push(Pin { name: name.into(), layer, rect: r });
    }
    pub fn place(&mut self, cell: &str, at: Transform) {
        self.insts.push(Inst { cell: cell.to_string(), at });
    }
    /// Every coordinate this cell draws, for the grid check.
    pub fn off_grid(&self) -> Vec<(Layer, Rect)> {
        self.shapes.iter().filter(|(_, r)| !r.on_grid()).cloned().collect()
    }
}
