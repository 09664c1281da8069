//! A layer is data the kit crate fills in: its name, its GDS layer/datatype, its LEF name if it is routable, and
//! the GDS pair of its pin-purpose twin if pins may be drawn on it. The kernel knows no layer by name.

use std::fmt;

/// A GDS layer number and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct GdsPair {
    pub layer: i16,
    pub datatype: i16,
}

/// What a layer's shapes stand for.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Purpose {
    Drawing,
    /// the pin-purpose twin of a routable layer: the tools make a port of a label on it
    Pin,
}

#[derive(Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    /// the kit's name for it (its drawing layer's name for a pin twin)
    pub name: &'static str,
    pub purpose: Purpose,
    pub gds: GdsPair,
    /// the name the kit's technology LEF gives it; `None` for a layer LEF does not route on
    pub lef: Option<&'static str>,
    /// the GDS pair of its pin-purpose twin; `None` when pins may not be drawn on it
    pub pin: Option<GdsPair>,
    /// the GDS pair its net labels go on (text that names a net without making a port); `None`: no labels
    pub label: Option<GdsPair>,
}

impl Layer {
    /// A drawing layer that is neither routable nor takes pins.
    pub const fn new(name: &'static str, layer: i16, datatype: i16) -> Layer {
        Layer { name, purpose: Purpose::Drawing, gds: GdsPair { layer, datatype }, lef: None, pin: None, label: None }
    }
    /// The same layer, routable under `lef` in the kit's technology LEF.
    pub const fn routable(self, lef: &'static str) -> Layer {
        Layer { lef: Some(lef), ..self }
    }
    /// The same layer, with its pin-purpose twin on GDS `layer`/`datatype`.
    pub const fn with_pin(self, layer: i16, datatype: i16) -> Layer {
        Layer { pin: Some(GdsPair { layer, datatype }), ..self }
    }
    /// The same layer, with its net labels on GDS `layer`/`datatype`.
    pub const fn with_label(self, layer: i16, datatype: i16) -> Layer {
        Layer { label: Some(GdsPair { layer, datatype }), ..self }
    }
    /// The pin-purpose twin, or `None` if the layer takes no pins.
    pub const fn pin_twin(&self) -> Option<Layer> {
        match self.pin {
            Some(gds) => Some(Layer { purpose: Purpose::Pin, gds, pin: None, label: None, ..*self }),
            None => None,
        }
    }
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let p = if self.purpose == Purpose::Pin { ".pin" } else { "" };
        write!(f, "{}{p} ({}/{})", self.name, self.gds.layer, self.gds.datatype)
    }
}

// short, as in an error message: the name and the GDS pair say which layer it is
impl fmt::Debug for Layer {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "Layer({self})")
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    const M: Layer = Layer::new("m", 10, 20).routable("metal").with_pin(10, 16);
    #[test]
    fn the_pin_twin_keeps_name_and_lef_name() {
        let p = M.pin_twin().unwrap();
        assert_eq!((p.name, p.lef, p.purpose), ("m", Some("metal"), Purpose::Pin));
        assert_eq!(p.gds, GdsPair { layer: 10, datatype: 16 });
        assert_eq!(p.pin_twin(), None);
        assert_eq!(Layer::new("cut", 11, 44).pin_twin(), None);
        assert_eq!(p.to_string(), "m.pin (10/16)");
    }
}
