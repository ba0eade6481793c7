//! The switches of both stages in the pumped p-well (row-local, drawn as a row of
//! `cells.rs` with a VSS lane):
//!
//! ```text
//!      ring outer (dnwell + nwell.5a) ---------------------------------------+
//!      | n-well (VDD): the ring's top side, widened down to the hole          |
//!      |   ===== n-tap, li, met1 (VDD) ==========================            |
//!   <--+---- VSS lane (met1): the ground pfets' sources -----------           |
//!      |   [MKPA] [MKPB]   [MBPA] [MBPB]   lvt pfets, body VDD               |
//!      |   - - - - - - - - hole edge (n-well edge) - - - - - - - -            |
//!      |   [MKNA] [MKNB]   [MBNA] [MBNB]   lvt nfets, body VBB                |
//!   <--+---- p-tap, li, met1 (VBB) in the hole -------------------            |
//!      +---- deep n-well under it all ----------------------------------------+
//!    VDD VSS VBB: met1 out to three columns left of the ring, where the bus's branches land
//! ```

use super::cells::{switch_pair, CellPin, Row, RowGeom, SwitchSizes};
use crate::blocks::pump::design::Design;
use crate::geom::{Cell, Rect};
use crate::kit::Kit;
use crate::prim::isolated_pwell;

/// The hole (the isolated p-well) beyond the diffusion: diff/tap.9 (340) from the n strips
/// to the ring's n-well, with room, nm.
const HOLE_M: i64 = 600;
/// The p-tap and n-tap stripes beyond the diffusion, nm (the p-tap keeps diff/tap.11 from
/// the hole's edge).
const TAP_M: i64 = 300;
/// The hole's bottom below the p-tap stripe: diff/tap.11 (130) with room, nm.
const HOLE_BELOW_TAP: i64 = 300;
/// The deep n-well beyond the hole: nwell.6 (1030) with room, nm.
pub const DN_ENCLOSURE: i64 = 1200;
/// The deep n-well's top above the n-tap stripe, nm.
const DN_TOP: i64 = 1000;
/// The three columns where the bus's branches land (VBB, VSS, VDD, right to left): the first
/// this far left of the ring's outer edge, then a column pitch apart (a via pad and m2.2
/// with room), nm.
const COLUMN_OUT: i64 = 600;
const COLUMN_PITCH: i64 = 500;

pub struct Switches {
    pub cell: Cell,
    /// The nodes' pins (KA, KB, BA, BB), left to right: met1 pads for a via, row-local.
    pub pins: Vec<CellPin>,
    pub dnwell: Rect,
    pub ring: [Rect; 4],
    /// Where the bus's branches land: VBB, VSS, VDD (met1 under a via).
    pub vbb: (i64, i64),
    pub vss: (i64, i64),
    pub vdd: (i64, i64),
    pub devices: Vec<(String, Rect)>,
}

pub fn switches(k: &Kit, d: &Design) -> Switches {
    let r = &k.rules;
    let ly = &k.layers;
    let (ks, bs) = (&d.keeper, &d.boost);
    let g = RowGeom::new(ks.nsw_w.max(bs.nsw_w), ks.psw_w.max(bs.psw_w), true);
    let mut row = Row::new(g, "switches");
    for (p, st) in [("K", ks), ("B", bs)] {
        let s = SwitchSizes { wn_a: st.nsw_w, wn_b: st.nsw_w, ln: st.nsw_l, wp: st.psw_w, lp: st.psw_l };
        row.place(k, |c, g| switch_pair(c, k, g, p, &s));
    }
    let hole = Rect::new(row.x_min - HOLE_M, g.ptap.0 - HOLE_BELOW_TAP, row.x_max + HOLE_M, g.nw_y0);
    let dnwell = Rect::new(hole.x0 - DN_ENCLOSURE, hole.y0 - DN_ENCLOSURE, hole.x1 + DN_ENCLOSURE, g.ntap.1 + DN_TOP);
    let outer_x0 = dnwell.x0 - r.nwell_5a;
    let x_vbb = outer_x0 - COLUMN_OUT;
    let (x_vss, x_vdd) = (x_vbb - COLUMN_PITCH, x_vbb - 2 * COLUMN_PITCH);
    let x0 = x_vdd - COLUMN_PITCH / 2;
    let rails = row.finish(k, TAP_M, x0, row.x_max + TAP_M, false, true);
    let y_vss = g.y_vss.unwrap();
    // the VSS lane: one met1 bar over every source's mcon, out to its column
    let half = r.ct_1 / 2 + r.m1_5;
    row.cell.rect(ly.met1, Rect::new(x0, y_vss - half, row.x_max, y_vss + half));
    let ring = isolated_pwell(&mut row.cell, k, hole, dnwell);
    Switches {
        pins: row.pins.clone(),
        dnwell,
        ring,
        vbb: (x_vbb, rails.bottom.cy()),
        vss: (x_vss, y_vss),
        vdd: (x_vdd, rails.top.cy()),
        devices: row.devices.clone(),
        cell: row.cell,
    }
}
