//! Planted faults of the pump: each an edit of views drawn as usual, found where the layout
//! says it drew things (`layout::Frame`); the drawing code knows nothing of them. Where the
//! rule has a number the fault is one grid (5 nm) past it.

use super::design::Design;
use super::layout::{layout_framed, CAP_FROM_DECAP};
use crate::blocks::{FaultSpec, Views};
use crate::geom::{Cell, Rect};
use crate::kit::{Kit, Layer};

pub static FAULTS: [FaultSpec; 4] = [
    FaultSpec {
        name: "cap_open",
        caught_by: "pumpdown (post-layout closed-loop bench)",
        what: "the boost's flying capacitor CBA opened: the met4 link from its capm plate down to node BA's stack removed, so the boost's A branch pumps nothing (LVS sees it too: the plate floats and the netlists do not match)",
    },
    FaultSpec {
        name: "guard_gap",
        caught_by: "guard check",
        what: "the right side of the deep n-well's n-well ring one grid short of nwell.5a outside the deep n-well's edge (Magic's drc(full) checks the same band as nwell.5a/7)",
    },
    FaultSpec {
        name: "capm_space",
        caught_by: "both DRC decks",
        what: "the boost's flying capacitor CBA (capm, plates, via3 array) drawn 0.665 um nearer the decap: its capm one grid inside capm.2a of the decap's (the plates, 140 nm around each, then also break capm.2b in KLayout and capm.11 in Magic; the connectivity is unchanged, so LVS passes)",
    },
    // 750 -> 755 nm: 0.67 %, inside netgen's default 1 % and caught by the project's setup
    FaultSpec { name: "nsw_wide", caught_by: "LVS (property error)", what: "the boost's transfer nfet MBNA drawn one grid wider (0.755 um) than the schematic (0.75 um)" },
];

/// Replace (or with `None` remove) the shape `old` on `layer` of `cell`.
fn replace(cell: &mut Cell, layer: Layer, old: Rect, new: Option<Rect>) -> Result<(), Option<String>> {
    let i = cell
        .shapes
        .iter()
        .position(|(l, r)| *l == layer && *r == old)
        .ok_or_else(|| Some(format!("fault: no {} shape at {old:?} in cell {}", layer.name, cell.name)))?;
    match new {
        Some(r) => cell.shapes[i].1 = r,
        None => {
            cell.shapes.remove(i);
        }
    }
    Ok(())
}

/// Draw fault `name` into `v`. `Err(None)`: no such fault.
pub fn plant(k: &Kit, name: &str, v: &mut Views) -> Result<(), Option<String>> {
    let ly = &k.layers;
    let r = &k.rules;
    let g = k.grid;
    let d = Design::default();
    let (.., f) = layout_framed(k, &d);
    match name {
        "cap_open" => replace(v.top_cell(), ly.met4, f.cap("CBA").link, None)?,
        "guard_gap" => {
            // the ring's right side reaches exactly nwell.5a past the deep n-well: one grid short
            let old = f.ring[3];
            if old.x1 != f.dnwell.x1 + r.nwell_5a {
                return Err(Some(format!("fault: the ring's right side ends at {} nm, not nwell.5a past the deep n-well", old.x1)));
            }
            replace(v.top_cell(), ly.nwell, old, Some(Rect::new(old.x0, old.y0, old.x1 - g, old.y1)))?;
        }
        "capm_space" => {
            // CBA as drawn (capm, met3 plate, via3 array, met4 plate) moved left until its capm
            // stands one grid inside capm.2a of the decap's; its met3 plate bridged back to its
            // reach to the clock, its met4 plate still on the link down to BA's stack
            let c = f.cap("CBA");
            let dx = -(CAP_FROM_DECAP - r.capm_2a + g);
            let top = v.top_cell();
            for (layer, old) in [(ly.capm, c.cap.capm), (ly.met3, c.cap.bottom), (ly.met4, c.cap.top)] {
                replace(top, layer, old, Some(old.shift(dx, 0)))?;
            }
            let inside = |s: &Rect| s.x0 >= c.cap.capm.x0 && s.x1 <= c.cap.capm.x1 && s.y0 >= c.cap.capm.y0 && s.y1 <= c.cap.capm.y1;
            let mut moved = 0;
            for (layer, s) in top.shapes.iter_mut() {
                if *layer == ly.via3 && inside(s) {
                    *s = s.shift(dx, 0);
                    moved += 1;
                }
            }
            if moved == 0 {
                return Err(Some("fault: no via3 in CBA's capm".into()));
            }
            let e = c.plate_ext;
            top.rect(ly.met3, Rect::new(c.cap.bottom.x1 + dx - 200, e.y0, e.x0 + 200, e.y1));
        }
        "nsw_wide" => {
            // MBNA's strip grows one grid into the channel (its gate's poly runs on up there)
            let old = f.device("MBNA");
            replace(v.top_cell(), ly.diff, old, Some(Rect::new(old.x0, old.y0, old.x1, old.y1 + g)))?;
        }
        _ => return Err(None),
    }
    Ok(())
}
