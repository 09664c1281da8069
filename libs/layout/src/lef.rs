//! LEF abstract of a cell through lef21: CLASS BLOCK, its size and origin from the outline, one PIN a declared
//! port (in declaration order, direction and use as declared, its pin shapes on their routable layers), and the
//! whole outline obstructed on the layers the caller names.

use crate::cell::Cell;
use crate::error::LayoutError;
use crate::geom::Rect;
use crate::layer::Layer;
use crate::port::{Direction, Use};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

fn um(v: i32) -> LefDecimal {
    LefDecimal::new(v as i64, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

pub fn direction(d: Direction) -> LefPinDirection {
    match d {
        Direction::Input => LefPinDirection::Input,
        Direction::Output => LefPinDirection::Output { tristate: false },
        Direction::Inout => LefPinDirection::Inout,
    }
}

pub fn pin_use(u: Use) -> LefPinUse {
    match u {
        Use::Signal => LefPinUse::Signal,
        Use::Analog => LefPinUse::Analog,
        Use::Power => LefPinUse::Power,
        Use::Ground => LefPinUse::Ground,
        Use::Clock => LefPinUse::Clock,
    }
}

/// The LEF text of `top`, which must have an outline and a pin shape for every port. Shapes keep the GDS
/// coordinates; ORIGIN moves the outline's lower-left corner to (0, 0), as a placer expects. `obstruct`: the
/// routable layers the block uses, each obstructed over the whole outline (pins stay reachable at the edge and by
/// via).
pub fn write(top: &Cell, obstruct: &[Layer]) -> Result<String, LayoutError> {
    write_with(top, obstruct, &[])
}

/// As `write`, and besides each `(layer, rect)` of `partial` obstructed over that rect only (a layer a part of
/// the block uses, e.g. a sub-block's upper metals).
pub fn write_with(top: &Cell, obstruct: &[Layer], partial: &[(Layer, Rect)]) -> Result<String, LayoutError> {
    let outline = top.outline.ok_or_else(|| LayoutError::NoOutline { cell: top.name.clone() })?;
    let mut m = LefMacro::new(&top.name);
    m.class = Some(LefMacroClass::Block { tp: None });
    m.size = Some((um(outline.width()), um(outline.height())));
    m.origin = Some(LefPoint::new(um(-outline.x0), um(-outline.y0)));
    for port in top.ports() {
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for p in top.pins().iter().filter(|p| p.port == port.name) {
            let layer = p.layer.lef.ok_or_else(|| LayoutError::NotRoutable {
                cell: top.name.clone(),
                pin: p.port.clone(),
                layer: p.layer.to_string(),
            })?;
            // consecutive shapes on one layer share a LAYER statement
            match layers.last_mut() {
                Some(g) if g.layer_name == layer => g.geometries.push(rect(&p.rect)),
                _ => layers.push(LefLayerGeometries {
                    layer_name: layer.to_string(),
                    geometries: vec![rect(&p.rect)],
                    ..Default::default()
                }),
            }
        }
        if layers.is_empty() {
            return Err(LayoutError::PortWithoutPin { cell: top.name.clone(), port: port.name.clone() });
        }
        m.pins.push(LefPin {
            name: port.name.clone(),
            direction: Some(direction(port.direction)),
            use_: Some(pin_use(port.use_)),
            ports: vec![LefPort { class: None, layers }],
            ..Default::default()
        });
    }
    // the whole outline on each layer of `obstruct`, then each partial obstruction on its own rectangle
    for (layer, r) in obstruct.iter().map(|l| (l, &outline)).chain(partial.iter().map(|(l, r)| (l, r))) {
        let name = layer.lef.ok_or_else(|| LayoutError::NotRoutable {
            cell: top.name.clone(),
            pin: "(obstruction)".into(),
            layer: layer.to_string(),
        })?;
        m.obs.push(LefLayerGeometries {
            layer_name: name.to_string(),
            geometries: vec![rect(r)],
            ..Default::default()
        });
    }
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(m);
    let text = lib.to_string().map_err(|e| LayoutError::Writer { what: "LEF".into(), error: format!("{e:?}") })?;
    // lef21 writes `MACRO name ;`, which LEF readers (its own too) reject
    Ok(text.replace(&format!("MACRO {} ;", top.name), &format!("MACRO {}", top.name)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::port::{Direction::*, Use::*};

    const M1: Layer = Layer::new("m1", 68, 20).routable("met1").with_pin(68, 16);
    const M2: Layer = Layer::new("m2", 69, 20).routable("met2").with_pin(69, 16);

    fn block() -> Cell {
        let mut c = Cell::new("blk");
        c.outline = Some(Rect::new(0, -200, 5000, 3000));
        c.port("VDD", Inout, Power).unwrap();
        c.port("CK", Input, Clock).unwrap();
        c.port("Q", Output, Analog).unwrap();
        // drawn in another order than declared: the LEF follows the declaration
        c.pin("Q", M2, Rect::new(100, 100, 400, 400)).unwrap();
        c.pin("VDD", M1, Rect::new(0, 0, 1000, 480)).unwrap();
        c.pin("VDD", M1, Rect::new(4000, 0, 5000, 480)).unwrap();
        c.pin("CK", M1, Rect::new(0, 1000, 1000, 1320)).unwrap();
        c
    }

    #[test]
    fn direction_and_use_come_from_the_declaration() {
        let text = write(&block(), &[M1, M2]).unwrap();
        // lef21 0.2.0 reads files only
        let f = std::env::temp_dir().join(format!("layout-lef-test-{}.lef", std::process::id()));
        std::fs::write(&f, &text).unwrap();
        let lib = LefLibrary::open(&f).expect("lef21 reads it back");
        let _ = std::fs::remove_file(&f);
        let m = &lib.macros[0];
        let got: Vec<_> = m.pins.iter().map(|p| (p.name.as_str(), p.direction.clone(), p.use_)).collect();
        assert_eq!(
            got,
            [
                ("VDD", Some(LefPinDirection::Inout), Some(LefPinUse::Power)),
                ("CK", Some(LefPinDirection::Input), Some(LefPinUse::Clock)),
                ("Q", Some(LefPinDirection::Output { tristate: false }), Some(LefPinUse::Analog)),
            ]
        );
        assert_eq!(m.pins[0].ports[0].layers[0].geometries.len(), 2, "both VDD shapes under one LAYER met1");
        assert_eq!(m.obs.len(), 2);
        assert!(text.contains("MACRO blk\n") || text.contains("MACRO blk \n"), "{text}");
    }

    #[test]
    fn refusals_name_the_cell_and_the_fix() {
        let mut c = block();
        c.port("X", Input, Signal).unwrap();
        let e = write(&c, &[]).unwrap_err().to_string();
        assert!(e.contains("cell blk: port X has no pin shape"), "{e}");
        let mut c = block();
        c.outline = None;
        assert!(write(&c, &[]).unwrap_err().to_string().contains("cell blk has no outline"));
        let unroutable = Layer::new("poly", 66, 20).with_pin(66, 16);
        let mut c = block();
        c.pin("Q", unroutable, Rect::new(0, 0, 10, 10)).unwrap();
        assert!(
            write(&c, &[]).unwrap_err().to_string().contains("pin Q is on poly.pin (66/16), which LEF cannot name")
        );
    }

    #[test]
    fn a_partial_obstruction_covers_its_rect_only() {
        let text = write_with(&block(), &[M1], &[(M2, Rect::new(0, -200, 1000, 500))]).unwrap();
        assert!(text.contains("LAYER met1 ;\n            RECT 0.000 -0.200 5.000 3.000 ;"), "{text}");
        assert!(text.contains("LAYER met2 ;\n            RECT 0.000 -0.200 1.000 0.500 ;"), "{text}");
        let unroutable = Layer::new("poly", 66, 20);
        let e = write_with(&block(), &[], &[(unroutable, Rect::new(0, 0, 10, 10))]).unwrap_err().to_string();
        assert!(e.contains("(obstruction)"), "{e}");
    }
}
