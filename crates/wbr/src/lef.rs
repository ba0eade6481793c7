//! LEF abstract of a block: size, pins and an obstruction over the routing layers used.

use crate::blocks::{Dir, Pin, Port, Use};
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

/// The LEF of macro `name`: its pins' shapes, each with its port's direction and use.
pub fn lef(name: &str, outline: &Rect, pins: &[Pin], ports: &[Port]) -> Result<String, String> {
    let mut m = LefMacro::new(name);
    m.class = Some(LefMacroClass::Block { tp: None });
    m.origin = Some(LefPoint::new(d(0), d(0)));
    m.size = Some((d(outline.w()), d(outline.h())));
    for p in pins {
        let geo = LefLayerGeometries { layer_name: metal(p.metal).into(), geometries: vec![rect(&p.rect, outline)], ..Default::default() };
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
    for l in ["li1", "met1", "met2"] {
        m.obs.push(LefLayerGeometries { layer_name: l.into(), geometries: vec![rect(outline, outline)], ..Default::default() });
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
    #[test]
    fn macro_statement_has_no_semicolon() {
        let fixed = super::fix_macro_line("VERSION 5.8 ; \nMACRO array ; \n    CLASS BLOCK  ;\nEND array \nEND LIBRARY \n", "array").unwrap();
        assert_eq!(fixed, "VERSION 5.8 ;\nMACRO array\n    CLASS BLOCK  ;\nEND array\nEND LIBRARY\n");
        assert!(super::fix_macro_line("MACRO other ;\n", "array").is_err());
    }
}
