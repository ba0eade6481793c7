//! LEF abstract of a block: size, pins and an obstruction over the routing layers used.

use crate::blocks::{Dir, Port, Use};
use crate::geom::{Cell, Pin, Rect};
use crate::kit::Kit;
use lef21::{LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPoint, LefPort, LefShape};

fn d(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn rect(r: &Rect, origin: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(d(r.x0 - origin.x0), d(r.y0 - origin.y0)), LefPoint::new(d(r.x1 - origin.x0), d(r.y1 - origin.y0))))
}

/// The abstract of block `name`: its pins on their own layers (the kit names its routing
/// layers as its technology LEF does), each with its port's direction and use, and one
/// obstruction over the outline on every routing layer that any of `cells` (the block and the
/// cells under it) draws.
pub fn lef(k: &Kit, name: &str, cells: &[Cell], outline: &Rect, pins: &[Pin], ports: &[Port]) -> Result<String, String> {
    let routing = k.layers.routing();
    for p in pins {
        if !routing.contains(&p.layer) {
            return Err(format!("LEF writer: pin {} is on {}, not a routing layer", p.name, p.layer.name));
        }
    }
    let mut m = LefMacro::new(name);
    m.class = Some(LefMacroClass::Block { tp: None });
    m.origin = Some(LefPoint::new(d(0), d(0)));
    m.size = Some((d(outline.w()), d(outline.h())));
    for p in pins {
        let geo = LefLayerGeometries { layer_name: p.layer.name.into(), geometries: vec![rect(&p.rect, outline)], ..Default::default() };
        let mut pin = LefPin { name: p.name.clone(), ports: vec![LefPort { class: None, layers: vec![geo] }], ..Default::default() };
        let port = ports.iter().find(|q| q.name == p.name).ok_or_else(|| format!("LEF: pin {} is not a port of {name}", p.name))?;
        pin.direction = Some(match port.dir {
            Dir::Input => LefPinDirection::Input,
            Dir::Output => LefPinDirection::Output { tristate: false },
            Dir::InOut => LefPinDirection::Inout,
        });
        pin.use_ = match port.use_ {
            Use::Power => Some(lef21::LefPinUse::Power),
            Use::Ground => Some(lef21::LefPinUse::Ground),
            Use::Signal => Some(lef21::LefPinUse::Signal),
        };
        m.pins.push(pin);
    }
    for l in routing.iter().filter(|l| cells.iter().any(|c| !c.layers_drawn(&[**l]).is_empty())) {
        m.obs.push(LefLayerGeometries { layer_name: l.name.into(), geometries: vec![rect(outline, outline)], ..Default::default() });
    }
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.macros.push(m);
    let text = lib.to_string().map_err(|e| format!("LEF writer: {e:?}"))?;
    fix_macro_line(&text, name)
}

/// lef21 0.2.0 writes `MACRO name ;`, which the LEF grammar (and OpenROAD's parser,
/// LEFPARS-1) refuses: the MACRO statement takes no semicolon; it is closed by `END name`.
/// Drop that semicolon, and the trailing blanks lef21 leaves on every line.
fn fix_macro_line(text: &str, name: &str) -> Result<String, String> {
    let mut out = String::with_capacity(text.len());
    let mut found = 0;
    for line in text.lines() {
        let line = line.trim_end();
        if line.trim_start().strip_prefix("MACRO ").and_then(|r| r.strip_suffix(';')).is_some_and(|r| r.trim() == name) {
            found += 1;
            out.push_str(&format!("MACRO {name}"));
        } else {
            out.push_str(line);
        }
        out.push('\n');
    }
    if found != 1 {
        return Err(format!("LEF writer: expected one 'MACRO {name} ;' line from lef21, found {found}"));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use crate::blocks::{Dir, Port, Use};
    use crate::geom::{Cell, Pin, Rect};

    #[test]
    fn pins_and_obstructions_on_the_layers_drawn() {
        let k = crate::kit::lookup("sky130A").unwrap();
        let ly = &k.layers;
        let mut leaf = Cell::new("leaf");
        leaf.rect(ly.li, Rect::new(0, 0, 1000, 1000));
        let mut top = Cell::new("top");
        top.rect(ly.met3, Rect::new(0, 0, 2000, 500));
        top.rect(ly.met4, Rect::new(0, 600, 2000, 1100));
        top.place("leaf", 0, 0);
        let outline = Rect::new(0, 0, 2000, 2000);
        let pins = [
            Pin { name: "BOT".into(), layer: ly.met3, rect: Rect::new(0, 0, 400, 500) },
            Pin { name: "TOP".into(), layer: ly.met4, rect: Rect::new(0, 600, 400, 1100) },
        ];
        let ports = [Port::new("BOT", Dir::InOut, Use::Signal), Port::new("TOP", Dir::Input, Use::Power)];
        let text = super::lef(k, "top", &[leaf, top], &outline, &pins, &ports).unwrap();
        let layers: Vec<&str> = text.lines().filter_map(|l| l.trim().strip_prefix("LAYER ")).map(|l| l.trim_end_matches(" ;").trim()).collect();
        // two pins, then the obstructions: li1 (the leaf), met3 and met4 (the top), no met1/met2
        assert_eq!(layers, ["met3", "met4", "li1", "met3", "met4"], "{text}");
        assert!(text.contains("DIRECTION INPUT") && text.contains("USE POWER"), "{text}");
        // a pin off the routing layers, or not a port, is refused
        let bad = [Pin { name: "X".into(), layer: ly.poly, rect: outline }];
        assert!(super::lef(k, "top", &[], &outline, &bad, &ports).is_err());
        let stray = [Pin { name: "Y".into(), layer: ly.met3, rect: outline }];
        assert!(super::lef(k, "top", &[], &outline, &stray, &ports).is_err());
    }
    #[test]
    fn macro_statement_has_no_semicolon() {
        let fixed = super::fix_macro_line("VERSION 5.8 ; \nMACRO array ; \n    CLASS BLOCK  ;\nEND array \nEND LIBRARY \n", "array").unwrap();
        assert_eq!(fixed, "VERSION 5.8 ;\nMACRO array\n    CLASS BLOCK  ;\nEND array\nEND LIBRARY\n");
        assert!(super::fix_macro_line("MACRO other ;\n", "array").is_err());
    }
}
