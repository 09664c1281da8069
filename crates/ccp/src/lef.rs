//! LEF abstract of the array through lef21: size, pins on their own layers, and obstructions over the rest.

use crate::cell::Cell;
use crate::geom::Rect;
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

/// Direction and use of each pin of the array: the nodes are analog outputs to the VCO.
fn direction(name: &str) -> (LefPinDirection, LefPinUse) {
    match name {
        "UP" | "UPB" | "DN" | "DNB" => (LefPinDirection::Input, LefPinUse::Signal),
        "VDD" => (LefPinDirection::Inout, LefPinUse::Power),
        "VSS" => (LefPinDirection::Inout, LefPinUse::Ground),
        _ => (LefPinDirection::Output { tristate: false }, LefPinUse::Analog),
    }
}

/// `top` must have an outline. Shapes keep the GDS coordinates; ORIGIN moves the outline's lower-left corner to
/// (0, 0), as a placer expects.
pub fn write(top: &Cell) -> Result<String, String> {
    let outline = top.outline.ok_or_else(|| format!("cell {} has no outline: the tiler must set one", top.name))?;
    let mut m = LefMacro::new(&top.name);
    m.class = Some(LefMacroClass::Block { tp: None });
    m.size = Some((um(outline.width()), um(outline.height())));
    m.origin = Some(LefPoint::new(um(-outline.x0), um(-outline.y0)));
    for p in &top.pins {
        let layer = p.layer.lef_name().ok_or_else(|| format!("pin {} is on a layer LEF cannot name", p.name))?;
        let mut pin = LefPin { name: p.name.clone(), ..Default::default() };
        let (dir, use_) = direction(&p.name);
        pin.direction = Some(dir);
        pin.use_ = Some(use_);
        pin.ports = vec![LefPort {
            class: None,
            layers: vec![LefLayerGeometries {
                layer_name: layer.to_string(),
                geometries: vec![rect(&p.rect)],
                ..Default::default()
            }],
        }];
        m.pins.push(pin);
    }
    // the whole block is drawn on li to met4: obstruct all of it (pins stay reachable at the edge and by via)
    for layer in ["li1", "met1", "met2", "met3", "met4"] {
        m.obs.push(LefLayerGeometries {
            layer_name: layer.to_string(),
            geometries: vec![rect(&outline)],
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
