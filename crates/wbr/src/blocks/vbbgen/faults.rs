//! Planted faults of the generator tile: each drawn into views made as usual (using where the
//! layout says it drew things, `layout::Frame`), and each must be caught by the check that
//! exists to catch it. The guard ring's is the pump's own fault, carried into the tile.

use super::Design;
use super::layout::layout_framed;
use crate::blocks::{Block, FaultSpec, Params, Views, pump};
use crate::geom::Rect;
use crate::kit::Kit;

pub static FAULTS: [FaultSpec; 4] = [
    FaultSpec {
        name: "shield_gap",
        caught_by: "osc_shield check",
        what: "a 1 um piece of OSC_ON's outer met3 shield in the channel removed (both pieces stay on VSS: DRC and LVS see nothing)",
    },
    FaultSpec {
        name: "guard_gap",
        caught_by: "guard check",
        what: "the pump's own guard_gap in the tile: its n-well guard ring one grid short on one side",
    },
    FaultSpec { name: "cff_open", caught_by: "LVS", what: "CFF's top plate (capm, met4) link to VO removed" },
    FaultSpec {
        name: "cap_open",
        caught_by: "pumpdown (post-layout closed-loop bench)",
        what: "the pump's own cap_open in the tile: one of the boost's flying capacitors opened",
    },
];

/// The length of shield `shield_gap` removes, nm: past m3.2, so that DRC sees two wires.
const SHIELD_GAP: i64 = 1000;

/// Remove the shape `old` on `layer` from the tile's top cell.
fn remove(v: &mut Views, layer: crate::kit::Layer, old: Rect, what: &str) -> Result<(), Option<String>> {
    let top = v.top_cell();
    let i = top.shapes.iter().position(|(l, r)| *l == layer && *r == old).ok_or(Some(format!("fault: no {what} ({} at {old:?})", layer.name)))?;
    top.shapes.remove(i);
    Ok(())
}

/// One of the pump's own faults: drawn into the pump's views alone (the pump's faults edit its
/// top cell, which in the tile is a placed cell, not the top), its cells then carried into the
/// tile in place of the pump's clean ones.
fn carry_pump_fault(k: &'static Kit, name: &str, v: &mut Views) -> Result<(), Option<String>> {
    let p = Params::new("pump", pump::PUMP.params(), &[]).map_err(Some)?;
    let mut pv = pump::PUMP.views(k, &p).map_err(Some)?;
    pump::PUMP.plant(k, &p, name, &mut pv).map_err(|e| Some(format!("fault {name} is the pump's own: {e}")))?;
    for pc in pv.cells {
        let tc = v.cell(&pc.name).ok_or(Some(format!("fault: the tile has no cell {} of the pump", pc.name)))?;
        *tc = pc;
    }
    Ok(())
}

/// Draw fault `name` into `v`. `Err(None)`: no such fault.
pub fn plant(k: &'static Kit, name: &str, v: &mut Views) -> Result<(), Option<String>> {
    let ly = &k.layers;
    let (.., f) = layout_framed(k, &Design::default());
    match name {
        "shield_gap" => {
            // the middle of the outer shield along H
            let s = f.shield_outer;
            remove(v, ly.met3, s, "outer OSC_ON shield")?;
            let x = crate::prim::snap_down(s.cx() - SHIELD_GAP / 2, k.grid);
            let top = v.top_cell();
            top.rect(ly.met3, Rect::new(s.x0, s.y0, x, s.y1));
            top.rect(ly.met3, Rect::new(x + SHIELD_GAP, s.y0, s.x1, s.y1));
        }
        "guard_gap" | "cap_open" => carry_pump_fault(k, name, v)?,
        "cff_open" => remove(v, ly.met4, f.vo_link, "VO link to CFF's top plate")?,
        _ => return Err(None),
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::blocks::vbbgen::VBBGEN;
    use crate::checks::osc_shield;

    fn kit() -> &'static Kit {
        crate::kit::lookup("sky130A").unwrap()
    }

    /// The views of the tile, with fault `fault` planted when given.
    fn views(fault: Option<&str>) -> Views {
        let k = kit();
        let p = Params::new("vbbgen", VBBGEN.params(), &[]).unwrap();
        let mut v = VBBGEN.views(k, &p).unwrap();
        if let Some(f) = fault {
            VBBGEN.plant(k, &p, f, &mut v).unwrap();
        }
        v
    }

    /// The OSC_ON shield check on the views, through a GDS as the flow reads it.
    fn shield_check(v: &Views, name: &str) -> (bool, String) {
        let dir = std::env::temp_dir().join(format!("wbr_vbbgen_{name}_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("t.gds");
        crate::geom::to_gds("t", &v.cells).save(&path).unwrap();
        let r = osc_shield::check(kit(), &path, "vbbgen").unwrap();
        let _ = std::fs::remove_dir_all(&dir);
        r
    }

    #[test]
    fn the_tile_is_shielded_and_shield_gap_is_caught() {
        let (ok, msg) = shield_check(&views(None), "clean");
        assert!(ok, "{msg}");
        let (ok, msg) = shield_check(&views(Some("shield_gap")), "shield_gap");
        assert!(!ok && msg.contains("no VSS shield") && msg.contains("over 1.000 of"), "{msg}");
    }

    #[test]
    fn cff_open_removes_vo_link_alone() {
        let (clean, open) = (views(None), views(Some("cff_open")));
        let (a, b) = (&clean.cells.last().unwrap().shapes, &open.cells.last().unwrap().shapes);
        assert_eq!(a.len(), b.len() + 1);
        let met4 = |s: &Vec<(crate::kit::Layer, Rect)>| s.iter().filter(|(l, _)| *l == kit().layers.met4).count();
        assert_eq!(met4(a), met4(b) + 1);
    }
}
