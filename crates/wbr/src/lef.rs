//! LEF abstract of a block: size, pins and an obstruction over the routing layers used.

use crate::blocks::array::layout::Pin;
use crate::geom::Rect;
use lef21::{LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPoint, LefPort, LefShape};

fn d(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn rect(r: &Rect, origin: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(d(r.x0 - origin.x0), d(r.y0 - origin.y0)), LefPoint::new(d(r.x1 - origin.x0), d(r.y1 - origin.y0))))
}

/// Pin layer names of the kit's technology LEF.
fn metal(m: u8) -> &'static str {
    match m {
        1 => "met1",
        2 => "met2",
        _ => "li1",
    }
}

pub fn lef(name: &str, outline: &Rect, pins: &[Pin], supplies: &[&str]) -> Result<String, String> {
    let mut m = LefMacro::new(name);
    m.class = Some(LefMacroClass::Block { tp: None });
    m.origin = Some(LefPoint::new(d(0), d(0)));
    m.size = Some((d(outline.w()), d(outline.h())));
    for p in pins {
        let geo = LefLayerGeometries { layer_name: metal(p.metal).into(), geometries: vec![rect(&p.rect, outline)], ..Default::default() };
        let mut pin = LefPin { name: p.name.clone(), ports: vec![LefPort { class: None, layers: vec![geo] }], ..Default::default() };
        pin.direction = Some(LefPinDirection::Inout);
        if supplies.contains(&p.name.as_str()) {
            pin.use_ = Some(if p.name == "VSS" { lef21::LefPinUse::Ground } else { lef21::LefPinUse::Power });
        }
        m.pins.push(pin);
    }
    for l in ["li1", "met1", "met2"] {
        m.obs.push(LefLayerGeometries { layer_name: l.into(), geometries: vec![rect(outline, outline)], ..Default::default() });
    }
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.macros.push(m);
    lib.to_string().map_err(|e| format!("LEF writer: {e:?}"))
}
