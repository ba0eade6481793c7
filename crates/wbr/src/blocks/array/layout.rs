//! Array layout: bit cells tiled by abutment, a strap column at the left edge that joins
//! the row rails to vertical met2 supplies, and the deep n-well with its n-well ring.
//!
//! ```text
//!   +---------------- n-well ring (over the deep n-well edge) ----------------+
//!   | VDD VSS VBB |  bit  bit  bit ...                                        |
//!   | met2 straps |  bit  bit  bit ...     isolated p-well rows = VBB        |
//!   +-------------------------------------------------------------------------+
//!     WL[r] pins on met1 at the left edge; BL/BLB and supply pins on met2 at the bottom
//! ```

use super::ArrayParams;
use crate::blocks::Pin;
use crate::blocks::bitcell::{self, BitcellParams, layout::BitcellFrame};
use crate::geom::{Cell, Rect};
use crate::kit::Kit;
use crate::prim::{finish, mcon, via1, EDGE_PIN_LEN};

pub struct ArrayLayout {
    pub cells: Vec<Cell>,
    pub pins: Vec<Pin>,
    pub outline: Rect,
    pub frame: ArrayFrame,
}

/// Where the array drew what a planted fault edits (top-cell coordinates, nm).
#[derive(Clone, Debug)]
pub struct ArrayFrame {
    pub cell: BitcellFrame,
    pub dnwell: Rect,
    /// The n-well ring over the deep n-well edge: bottom, top, left, right.
    pub ring: [Rect; 4],
    /// Each row's n-well from the ring's left side to the cell grid.
    pub row_wells_left: Vec<Rect>,
    /// The met2 supply straps: VDD, VSS, VBB.
    pub straps: [Rect; 3],
    /// Each row's met1 rail from its strap to the grid: [VDD, VSS, VBB] per row.
    pub rail_stubs: Vec<[Rect; 3]>,
    /// Each row's word line and VSS rail in the cell grid.
    pub wl: Vec<Rect>,
    pub vss: Vec<Rect>,
}

/// Width of a supply strap (met2) and the gap between straps.
pub const STRAP_W: i64 = 400;
pub const STRAP_GAP: i64 = 300;

/// Deep n-well beyond the p-well hole, nm: nwell.6 asks 1030; the rest is room for the
/// n-well ring to carry taps later.
const DNWELL_ENCLOSURE: i64 = 1500;

/// The array drawn with bit cells of `cell` sizes (the schematic's, unless a fault draws others).
pub fn layout(k: &Kit, p: &ArrayParams, cell: &BitcellParams) -> ArrayLayout {
    let r = &k.rules;
    let ly = &k.layers;
    let (bit, f) = bitcell::layout::layout(k, cell);
    let mut top = Cell::new("array");

    // inner region (the n-well hole): strap column, then the cell grid, then a margin that
    // keeps the last column's p-tap clear of the ring (diff/tap.11 with room).
    let strap_x = |i: i64| STRAP_GAP + i * (STRAP_W + STRAP_GAP);
    let grid_x0 = strap_x(3);
    // p-well between the cell grid and the ring: twice diff/tap.9 keeps row 0's n-diffusion
    // and the last column's p-tap well clear of the ring's n-well
    let hole_margin = 2 * r.difftap_9;
    let grid_y0 = hole_margin;
    let grid_x1 = grid_x0 + p.cols as i64 * f.w;
    let grid_y1 = grid_y0 + p.rows as i64 * f.h;
    let inner = Rect::new(0, 0, grid_x1 + hole_margin, grid_y1);
    let dnwell = inner.grow(DNWELL_ENCLOSURE, DNWELL_ENCLOSURE);
    assert!(DNWELL_ENCLOSURE >= r.nwell_6, "deep n-well must enclose the p-well by nwell.6");
    let nw_outer = dnwell.grow(r.nwell_5a, r.nwell_5a);
    // substrate tap ring around it all, tied to VSS: clear of the n-well (diff/tap.11)
    let tap_w = crate::prim::tap_width(k);
    let sub_in = nw_outer.grow(r.difftap_11 + r.nsd_5a, r.difftap_11 + r.nsd_5a);
    let sub_out = sub_in.grow(tap_w, tap_w);
    let outline = sub_out.grow(r.nsd_5a, r.nsd_5a);

    for row in 0..p.rows {
        for col in 0..p.cols {
            top.place("bitcell", grid_x0 + col as i64 * f.w, grid_y0 + row as i64 * f.h);
        }
    }

    // deep n-well and the n-well ring overlapping its edge (nwell.5a outside, nwell.6 inside)
    top.rect(ly.dnwell, dnwell);
    let ring = inner.ring_sides(&nw_outer);
    for side in ring {
        top.rect(ly.nwell, side);
    }
    let (mut row_wells_left, mut rail_stubs, mut wls, mut vsss) = (vec![], vec![], vec![], vec![]);

    crate::prim::tap_ring(&mut top, k, sub_in, sub_out);

    let mut pins = Vec::new();
    // supply straps, from the bottom edge to the top row
    let names = ["VDD", "VSS", "VBB"];
    let mut straps = Vec::new();
    for (i, n) in names.iter().enumerate() {
        let s = top.rect(ly.met2, Rect::new(strap_x(i as i64), outline.y0, strap_x(i as i64) + STRAP_W, grid_y1));
        straps.push(s);
        if *n == "VSS" {
            // the substrate ring's li joins the VSS strap where the strap crosses it
            let y = (sub_in.y0 + sub_out.y0) / 2;
            mcon(&mut top, k, s.cx(), y, true);
            via1(&mut top, k, s.cx(), y, true);
        }
        pins.push(Pin { name: n.to_string(), layer: ly.met2, rect: s.bottom(EDGE_PIN_LEN) });
    }
    for row in 0..p.rows {
        let y = grid_y0 + row as i64 * f.h;
        // n-well of the row runs out to the ring
        row_wells_left.push(top.rect(ly.nwell, Rect::new(inner.x0, y + f.nwell.y0, grid_x0, y + f.nwell.y1)));
        top.rect(ly.nwell, Rect::new(grid_x1, y + f.nwell.y0, inner.x1, y + f.nwell.y1));
        // rails out to their strap, with a via on it
        let mut stubs = [Rect::new(0, 0, 0, 0); 3];
        for (i, (rail, strap)) in [(f.vdd_rail, straps[0]), (f.vss_rail, straps[1]), (f.vbb_rail, straps[2])].into_iter().enumerate() {
            let rr = rail.shift(0, y);
            stubs[i] = top.rect(ly.met1, Rect::new(strap.x0, rr.y0, grid_x0, rr.y1));
            via1(&mut top, k, strap.cx(), rr.cy(), true);
        }
        rail_stubs.push(stubs);
        // word line out to the left edge
        let wl = f.wl_rail.shift(0, y);
        wls.push(wl);
        vsss.push(f.vss_rail.shift(0, y));
        let run = top.rect(ly.met1, Rect::new(outline.x0, wl.y0, grid_x0, wl.y1));
        pins.push(Pin { name: format!("WL[{row}]"), layer: ly.met1, rect: run.left(EDGE_PIN_LEN) });
    }
    // bit lines down to the bottom edge
    for col in 0..p.cols {
        let x = grid_x0 + col as i64 * f.w;
        for (n, b) in [("BL", f.bl), ("BLB", f.blb)] {
            let m = top.rect(ly.met2, Rect::new(x + b.x0, outline.y0, x + b.x1, grid_y0));
            pins.push(Pin { name: format!("{n}[{col}]"), layer: ly.met2, rect: m.bottom(EDGE_PIN_LEN) });
        }
    }
    finish(&mut top, k, &pins, outline);
    let frame = ArrayFrame {
        cell: f,
        dnwell,
        ring,
        row_wells_left,
        straps: [straps[0], straps[1], straps[2]],
        rail_stubs,
        wl: wls,
        vss: vsss,
    };
    ArrayLayout { cells: vec![bit, top], pins, outline, frame }
}
