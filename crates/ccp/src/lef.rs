//! LEF abstract of the array through lef21: size, pins on their own layers, and obstructions over the rest.

use crate::cell::Cell;
use crate::geom::Rect;
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPoint, LefPort, LefShape,
};

fn um(v: i32) -> LefDecimal {
    LefDecimal::new(v as i64, 3)
}

fn rect(r: &Rect, origin: (i32, i32)) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(um(r.x0 - origin.0), um(r.y0 - origin.1)),
        LefPoint::new(um(r.x1 - origin.0), um(r.y1 - origin.1)),
    ))
}

/// Direction of each pin of the array.
fn direction(name: &str) -> LefPinDirection {
    match name {
        "UP" | "UPB" | "DN" | "DNB" => LefPinDirection::Input,
        "VDD" | "VSS" => LefPinDirection::Inout,
        _ => LefPinDirection::Output { tristate: false },
    }
}

/// `top` must have an outline; LEF coordinates start at its lower-left corner.
pub fn write(top: &Cell) -> Result<String, String> {
    let outline = top.outline.ok_or_else(|| format!("cell {} has no outline: the tiler must set one", top.name))?;
    let origin = (outline.x0, outline.y0);
    let mut m = LefMacro::new(&top.name);
    m.class = Some(LefMacroClass::Block { tp: None });
    m.size = Some((um(outline.width()), um(outline.height())));
    m.origin = Some(LefPoint::new(um(0), um(0)));
    for p in &top.pins {
        let layer = p.layer.lef_name().ok_or_else(|| format!("pin {} is on a layer LEF cannot name", p.name))?;
        let mut pin = LefPin { name: p.name.clone(), ..Default::default() };
        pin.direction = Some(direction(&p.name));
        pin.ports = vec![LefPort {
            class: None,
            layers: vec![LefLayerGeometries {
                layer_name: layer.to_string(),
                geometries: vec![rect(&p.rect, origin)],
                ..Default::default()
            }],
        }];
        m.pins.push(pin);
    }
    // the whole block is drawn on li to met4: obstruct all of it (pins stay reachable at the edge and by via)
    for layer in ["li1", "met1", "met2", "met3", "met4"] {
        m.obs.push(LefLayerGeometries {
            layer_name: layer.to_string(),
            geometries: vec![rect(&outline, origin)],
            ..Default::default()
        });
    }
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(m);
    let text = lib.to_string().map_err(|e| format!("LEF writer failed: {e:?}"))?;
    // some lef21 versions write `MACRO name ;`, which LEF readers (its own too) reject
    let text = text.replace(&format!("MACRO {} ;", top.name), &format!("MACRO {}", top.name));
    Ok(text)
}
