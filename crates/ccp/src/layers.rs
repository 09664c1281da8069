//! sky130 GDS layer/datatype pairs this kit draws on (KIT-NOTES.md "Layers").

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Capm,
    Nsdm,
    Psdm,
    Npc,
    Lvtn,
    /// Pin purpose (x/16) of a metal layer: Magic makes a port of a label on it.
    Met1Pin,
    Met2Pin,
    /// Cell boundary (235/4), which KLayout's density checks use.
    Boundary,
}

impl Layer {
    pub fn gds(&self) -> (i16, i16) {
        use Layer::*;
        match self {
            Nwell => (64, 20),
            Diff => (65, 20),
            Tap => (65, 44),
            Poly => (66, 20),
            Licon => (66, 44),
            Li => (67, 20),
            Mcon => (67, 44),
            Met1 => (68, 20),
            Via1 => (68, 44),
            Met2 => (69, 20),
            Via2 => (69, 44),
            Met3 => (70, 20),
            Via3 => (70, 44),
            Met4 => (71, 20),
            Capm => (89, 44),
            Nsdm => (93, 44),
            Psdm => (94, 20),
            Npc => (95, 20),
            Lvtn => (125, 44),
            Met1Pin => (68, 16),
            Met2Pin => (69, 16),
            Boundary => (235, 4),
        }
    }
    /// Name in the kit's technology LEF, for pins and obstructions.
    pub fn lef_name(&self) -> Option<&'static str> {
        use Layer::*;
        Some(match self {
            Li => "li1",
            Met1 | Met1Pin => "met1",
            Met2 | Met2Pin => "met2",
            Met3 => "met3",
            Met4 => "met4",
            _ => return None,
        })
    }
}
