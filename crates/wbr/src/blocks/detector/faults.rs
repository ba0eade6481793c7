//! Planted faults of the detector: each drawn into views made as usual, and each must be
//! caught by the check that exists to catch it (t24). The two the brief names are caught by
//! the figures after extraction: MP0' welded on takes the shallow TC codes away (tc_range),
//! a shorted ladder tap moves the untrimmed level (detector.level_tt). The layout faults are
//! one grid (5 nm) past their rule or size where the rule has a number.

use super::design::Design;
use super::layout::layout_framed;
use crate::blocks::{FaultSpec, Views};
use crate::geom::Rect;
use crate::kit::Kit;

pub static FAULTS: [FaultSpec; 5] = [
    FaultSpec {
        name: "mp0p_weld",
        caught_by: "tc_range (post-layout bench)",
        what: "MP0' group 3 (8 strings) welded on: a contact in each switch's drain joined in li to its source (VDD)",
    },
    FaultSpec {
        name: "tap_short",
        caught_by: "detector.level_tt (post-layout bench)",
        what: "the ladder's tap VR shorted two pieces down (RM_0 and RM_1 bypassed in met1)",
    },
    FaultSpec { name: "m3_space", caught_by: "both DRC decks", what: "OSC_ON's upper shield one grid inside m3.2 of the wire" },
    // 1000 -> 1005 nm: 0.5 %, inside netgen's default 1 % and caught by the project's setup
    FaultSpec { name: "missize", caught_by: "LVS (property error)", what: "comparator load nfets MNA, MNB, MN2 drawn one grid wider than the schematic" },
    FaultSpec { name: "open", caught_by: "LVS", what: "VO's met1 link from the pair cut halfway to gap A's VO column" },
];

/// Draw fault `name` into `v`. `Err(None)`: no such fault.
pub fn plant(k: &Kit, name: &str, v: &mut Views) -> Result<(), Option<String>> {
    let ly = &k.layers;
    let g = k.grid;
    let d = Design::default();
    let (.., f) = layout_framed(k, &d, &d, &d);
    match name {
        "mp0p_weld" => {
            let group = d.trim_groups.len() - 1;
            let pair = v.cell("det_pair").ok_or(Some("fault: no det_pair cell".to_string()))?;
            for (cut, li) in super::pair::layout::weld_sites(k, &d, group) {
                pair.rect(ly.licon, cut);
                pair.rect(ly.li, li);
            }
        }
        "tap_short" => {
            // VR's link and RM_n2's sit at the same heads, two rows apart: met1 between them
            let (.., links) = super::ladder::layout::layout_with_links(k, &d);
            let at = |n: &str| links.iter().find(|(m, _)| m == n).map(|(_, r)| *r).ok_or(Some(format!("fault: no ladder link {n}")));
            let (vr, n2) = (at("VR")?, at("RM_n2")?);
            let (x0, x1) = (vr.x0.max(n2.x0), vr.x1.min(n2.x1));
            if x0 >= x1 {
                return Err(Some("fault: VR's and RM_n2's links are not at the same heads".into()));
            }
            let ladder = v.cell("det_ladder").ok_or(Some("fault: no det_ladder cell".to_string()))?;
            ladder.rect(ly.met1, Rect::new(x0, vr.y0.min(n2.y0), x1, vr.y1.max(n2.y1)));
        }
        "m3_space" => {
            let (osc, hi) = (f.osc, f.shield_hi);
            v.top_cell().rect(ly.met3, Rect::new(hi.x0 + 2000, osc.y1 + k.rules.m3_2 - g, hi.x0 + 4000, hi.y0));
        }
        "missize" => {
            let mut drawn = d.clone();
            drawn.ld_w += g;
            let (cells, pins, outline, _) = layout_framed(k, &d, &d, &drawn);
            (v.cells, v.pins, v.outline) = (cells, pins, outline);
        }
        "open" => {
            let old = f.vo_link;
            let top = v.top_cell();
            let i = top.shapes.iter().position(|(l, r)| *l == ly.met1 && *r == old).ok_or(Some("fault: no VO link".to_string()))?;
            // the link ends one grid short of the via pad at the column
            top.shapes[i].1 = Rect::new(old.x0, old.y0, old.x0 + (old.w() / 2 / g) * g, old.y1);
        }
        _ => return Err(None),
    }
    Ok(())
}
