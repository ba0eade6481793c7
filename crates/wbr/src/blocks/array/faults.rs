//! Planted faults of the array: deliberate errors that CI draws and that the sign-off checks
//! must catch, each just past the limit of its check (one grid of the kit, 5 nm on sky130A,
//! where a rule has a number). They edit views drawn as usual, using where the layout says it
//! drew things (`ArrayFrame`): the drawing code itself knows nothing of them.

use super::ArrayParams;
use super::layout::{self, STRAP_GAP};
use crate::blocks::{FaultSpec, Views};
use crate::geom::{Cell, Rect};
use crate::kit::{Kit, Layer};

pub static FAULTS: [FaultSpec; 9] = [
    FaultSpec { name: "poly_space", caught_by: "both DRC decks", what: "pull-down gate poly one grid inside poly.2 of the WL stripe" },
    FaultSpec { name: "short", caught_by: "LVS", what: "met1 bridge from WL[0] to the VSS rail in the strap column" },
    // 420 -> 425 nm: 1.2 %, past even netgen's 1 % width tolerance in sky130A_setup.tcl
    FaultSpec { name: "missize", caught_by: "LVS (property error)", what: "pass-gate nfets drawn one grid wider than the schematic" },
    FaultSpec { name: "missize_pd", caught_by: "LVS (property error)", what: "pull-down nfets drawn one grid wider than the schematic (0.6 %, inside the kit's 1 %)" },
    FaultSpec { name: "open", caught_by: "LVS", what: "the top row's VSS rail cut between its strap and the cells" },
    FaultSpec { name: "no_label", caught_by: "LVS (pin mismatch)", what: "the label of pin BLB[0] dropped, its pin shape kept" },
    FaultSpec { name: "no_guard", caught_by: "guard check", what: "left side of the n-well ring over the deep n-well edge removed" },
    FaultSpec { name: "guard_in", caught_by: "guard check", what: "left side of the ring one grid short of nwell.6 inside the deep n-well edge" },
    FaultSpec { name: "guard_out", caught_by: "guard check", what: "right side of the ring one grid short of nwell.5a outside the deep n-well edge" },
];

/// Replace (or with `None` remove) the shape `old` on `layer` of `cell`.
fn replace(cell: &mut Cell, layer: Layer, old: Rect, new: Option<Rect>) -> Result<(), String> {
    let i = cell
        .shapes
        .iter()
        .position(|(l, r)| *l == layer && *r == old)
        .ok_or_else(|| format!("fault: no {} shape at {old:?} in cell {}", layer.name, cell.name))?;
    match new {
        Some(r) => cell.shapes[i].1 = r,
        None => {
            cell.shapes.remove(i);
        }
    }
    Ok(())
}

/// Draw fault `name` into `v`, views of `p`. `Err(None)`: no such fault.
pub fn plant(k: &Kit, p: &ArrayParams, name: &str, v: &mut Views) -> Result<(), Option<String>> {
    let ly = &k.layers;
    let r = &k.rules;
    // one grid: how far past its rule, or off its schematic size, each fault draws
    let g = k.grid;
    let f = layout::layout(k, p, &p.cell).frame;
    match name {
        "poly_space" => {
            let (g0, wl) = (f.cell.pd_gate0, f.cell.wl_rail);
            let bit = v.cell("bitcell").ok_or(Some("fault: no bitcell cell".to_string()))?;
            bit.rect(ly.poly, Rect::new(g0.x0, wl.y1 + r.poly_2 - g, g0.x1, g0.y0));
        }
        "short" => {
            let x = f.straps[2].x1;
            v.top_cell().rect(ly.met1, Rect::new(x, f.wl[0].y0, x + STRAP_GAP, f.vss[0].y1));
        }
        "missize" | "missize_pd" => {
            let mut drawn = p.cell;
            if name == "missize" {
                drawn.w_pg += g;
            } else {
                drawn.w_pd += g;
            }
            let lay = layout::layout(k, p, &drawn);
            (v.cells, v.pins, v.outline) = (lay.cells, lay.pins, lay.outline);
        }
        "open" => {
            let old = f.rail_stubs[p.rows - 1][1];
            replace(v.top_cell(), ly.met1, old, Some(Rect::new(old.x0, old.y0, f.straps[1].x1, old.y1)))?;
        }
        "no_label" => {
            let top = v.top_cell();
            let n = top.labels.len();
            top.labels.retain(|l| l.text != "BLB[0]");
            if top.labels.len() == n {
                return Err(Some("fault: no label BLB[0]".into()));
            }
        }
        "no_guard" => replace(v.top_cell(), ly.nwell, f.ring[2], None)?,
        "guard_in" => {
            // the left side ends one grid short of nwell.6 inside the deep n-well edge; the rows'
            // n-wells still reach it
            let x1 = f.dnwell.x0 + r.nwell_6 - g;
            let old = f.ring[2];
            let top = v.top_cell();
            replace(top, ly.nwell, old, Some(Rect::new(old.x0, old.y0, x1, old.y1)))?;
            for w in &f.row_wells_left {
                replace(top, ly.nwell, *w, Some(Rect::new(x1, w.y0, w.x1, w.y1)))?;
            }
        }
        "guard_out" => {
            let old = f.ring[3];
            replace(v.top_cell(), ly.nwell, old, Some(Rect::new(old.x0, old.y0, old.x1 - g, old.y1)))?;
        }
        _ => return Err(None),
    }
    Ok(())
}
