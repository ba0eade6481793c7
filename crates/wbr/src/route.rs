//! Routing verbs of a block's top: a via between two metals with its landing pads, stacks of
//! them, and straight wires. Every number is a rule of the kit (min width and spacing, cut
//! size, enclosures, min area).

use crate::geom::{Cell, Rect};
use crate::kit::{Kit, Layer};
use crate::prim::snap_up;

/// The conductors a route uses, bottom to top.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Metal {
    #[allow(dead_code)] // the bottom of a stack from a device's li; no top routes on li yet
    Li,
    M1,
    M2,
    M3,
    M4,
}

impl Metal {
    pub fn layer(self, k: &Kit) -> Layer {
        let l = &k.layers;
        match self {
            Metal::Li => l.li,
            Metal::M1 => l.met1,
            Metal::M2 => l.met2,
            Metal::M3 => l.met3,
            Metal::M4 => l.met4,
        }
    }
    /// Minimum width (li.1, m1.1, m2.1, m3.1, m4.1).
    pub fn width(self, k: &Kit) -> i64 {
        let r = &k.rules;
        match self {
            Metal::Li => r.li_1,
            Metal::M1 => r.m1_1,
            Metal::M2 => r.m2_1,
            Metal::M3 => r.m3_1,
            Metal::M4 => r.m4_1,
        }
    }
    /// Minimum area, nm^2 (li.6, m1.6, m2.6, m3.6, m4.4a).
    pub fn min_area(self, k: &Kit) -> i64 {
        let r = &k.rules;
        match self {
            Metal::Li => r.li_6,
            Metal::M1 => r.m1_6,
            Metal::M2 => r.m2_6,
            Metal::M3 => r.m3_6,
            Metal::M4 => r.m4_4a,
        }
    }
    pub fn above(self) -> Metal {
        match self {
            Metal::Li => Metal::M1,
            Metal::M1 => Metal::M2,
            Metal::M2 => Metal::M3,
            Metal::M3 => Metal::M4,
            Metal::M4 => panic!("no metal above met4 in a route"),
        }
    }
}

/// The grid point nearest `v` (a centre computed from a rectangle of odd size lands there).
pub fn on_grid(k: &Kit, v: i64) -> i64 {
    (v + k.grid.div_euclid(2)).div_euclid(k.grid) * k.grid
}

/// The cut between `lower` and the metal above it: (cut layer, cut size, lower enclosure all
/// round, lower enclosure at two opposite sides, upper enclosure all round, upper at two sides).
fn cut(k: &Kit, lower: Metal) -> (Layer, i64, i64, i64, i64, i64) {
    let r = &k.rules;
    let l = &k.layers;
    match lower {
        // mcon: li encloses it (ct.4 = 0), met1 by m1.4 / m1.5
        Metal::Li => (l.mcon, r.ct_1, 0, 0, r.m1_4, r.m1_5),
        Metal::M1 => (l.via, r.via_1a, r.via_4a, r.via_5a, r.m2_4, r.m2_5),
        Metal::M2 => (l.via2, r.via2_1a, r.via2_4, r.via2_5, r.m3_4, r.m3_4),
        Metal::M3 => (l.via3, r.via3_1, r.via3_4, r.via3_5, r.m4_3, r.m4_3),
        Metal::M4 => panic!("no cut above met4 in a route"),
    }
}

/// A pad of `m` around `core`, grown to the metal's min width and min area (along the
/// longer side when `horizontal`, else the other way), on the grid.
fn pad(k: &Kit, m: Metal, core: Rect, horizontal: bool) -> Rect {
    let mut p = core;
    let w = m.width(k);
    if p.w() < w {
        p = p.grow(snap_up((w - p.w() + 1) / 2, k.grid), 0);
    }
    if p.h() < w {
        p = p.grow(0, snap_up((w - p.h() + 1) / 2, k.grid));
    }
    let area = m.min_area(k);
    if p.w() * p.h() < area {
        if horizontal {
            let need = snap_up((area / p.h() - p.w() + 1) / 2 + 1, k.grid);
            p = p.grow(need, 0);
        } else {
            let need = snap_up((area / p.w() - p.h() + 1) / 2 + 1, k.grid);
            p = p.grow(0, need);
        }
    }
    p
}

/// One cut between `lower` and the metal above, centred on (cx, cy), with both pads (each
/// with its larger enclosure along x when `horizontal`, else along y, and min area).
/// Returns (lower pad, upper pad).
pub fn via(cell: &mut Cell, k: &Kit, cx: i64, cy: i64, lower: Metal, horizontal: bool) -> (Rect, Rect) {
    let (cx, cy) = (on_grid(k, cx), on_grid(k, cy));
    let (layer, size, lo_all, lo_two, up_all, up_two) = cut(k, lower);
    let c = cell.rect(layer, Rect::centred(cx, cy, size, size));
    let grow = |all: i64, two: i64| if horizontal { c.grow(two, all) } else { c.grow(all, two) };
    let lo = pad(k, lower, grow(lo_all, lo_two), horizontal);
    let up = pad(k, lower.above(), grow(up_all, up_two), horizontal);
    let lo = cell.rect(lower.layer(k), lo);
    let up = cell.rect(lower.above().layer(k), up);
    (lo, up)
}

/// Cuts from `from` up to `to` at (cx, cy), each with its pads; returns the pad on each
/// metal from `from` to `to` (the pads of two cuts on one metal joined).
pub fn stack(cell: &mut Cell, k: &Kit, cx: i64, cy: i64, from: Metal, to: Metal, horizontal: bool) -> Vec<Rect> {
    assert!(from < to, "a stack goes up");
    let mut pads: Vec<Rect> = vec![];
    let mut m = from;
    while m < to {
        let (lo, up) = via(cell, k, cx, cy, m, horizontal);
        match pads.last_mut() {
            Some(last) => {
                let u = last.union(&lo);
                if u != *last {
                    cell.rect(m.layer(k), u);
                }
                *last = u;
            }
            None => pads.push(lo),
        }
        pads.push(up);
        m = m.above();
    }
    pads
}

/// A horizontal wire of `m` from x0 to x1 centred on y, `w` wide (at least the min width).
pub fn hwire(cell: &mut Cell, k: &Kit, m: Metal, x0: i64, x1: i64, y: i64, w: i64) -> Rect {
    let w = snap_up(w.max(m.width(k)), k.grid);
    let (x0, x1, y) = (on_grid(k, x0), on_grid(k, x1), on_grid(k, y));
    let h0 = y - snap_up(w / 2, k.grid);
    cell.rect(m.layer(k), Rect::new(x0.min(x1), h0, x0.max(x1), h0 + w))
}

/// A vertical wire of `m` from y0 to y1 centred on x, `w` wide (at least the min width).
pub fn vwire(cell: &mut Cell, k: &Kit, m: Metal, x: i64, y0: i64, y1: i64, w: i64) -> Rect {
    let w = snap_up(w.max(m.width(k)), k.grid);
    let (x, y0, y1) = (on_grid(k, x), on_grid(k, y0), on_grid(k, y1));
    let v0 = x - snap_up(w / 2, k.grid);
    cell.rect(m.layer(k), Rect::new(v0, y0.min(y1), v0 + w, y0.max(y1)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::sky130a::KIT;

    #[test]
    fn via_pads_meet_enclosure_width_and_area() {
        let k = &KIT;
        let mut c = Cell::new("t");
        for m in [Metal::Li, Metal::M1, Metal::M2, Metal::M3] {
            let (lo, up) = via(&mut c, k, 1000, 1000, m, true);
            for (metal, p) in [(m, lo), (m.above(), up)] {
                assert!(p.w() >= metal.width(k) && p.h() >= metal.width(k), "{metal:?} {p:?}");
                assert!(p.w() * p.h() >= metal.min_area(k), "{metal:?} area {p:?}");
                assert_eq!((p.x0 % k.grid, p.y0 % k.grid, p.x1 % k.grid, p.y1 % k.grid), (0, 0, 0, 0), "{p:?} off grid");
            }
        }
        let pads = stack(&mut c, k, 5000, 5000, Metal::M1, Metal::M4, false);
        assert_eq!(pads.len(), 4);
    }
}

/// The spacing of the cuts between `lower` and the metal above (ct.2, via.2, via2.2, via3.2).
fn cut_space(k: &Kit, lower: Metal) -> i64 {
    let r = &k.rules;
    match lower {
        Metal::Li => r.ct_2,
        Metal::M1 => r.via_2,
        Metal::M2 => r.via2_2,
        Metal::M3 => r.via3_2,
        Metal::M4 => panic!("no cut above met4 in a route"),
    }
}

/// A field of cuts between `lower` and the metal above filling `area` (a supply's landing, a
/// strap over a riser): as many cuts as fit at the cut's minimum pitch, centred, each inside
/// the larger enclosure of either metal on every side; both metals drawn over `area`, which
/// must hold one cut and meet both metals' min area. Returns the number of cuts.
pub fn via_fill(cell: &mut Cell, k: &Kit, area: Rect, lower: Metal) -> i64 {
    let (layer, size, lo_all, lo_two, up_all, up_two) = cut(k, lower);
    let e = lo_all.max(lo_two).max(up_all).max(up_two);
    let space = cut_space(k, lower);
    let count = |len: i64| (len - 2 * e + space) / (size + space);
    let (nx, ny) = (count(area.w()), count(area.h()));
    assert!(nx >= 1 && ny >= 1, "{area:?} holds no {} cut with its enclosures", layer.name);
    for m in [lower, lower.above()] {
        assert!(area.w() * area.h() >= m.min_area(k) && area.w().min(area.h()) >= m.width(k), "{area:?} is below {}'s min width or area", m.layer(k).name);
    }
    let span = |n: i64| n * size + (n - 1) * space;
    let x0 = area.x0 + crate::prim::snap_down((area.w() - span(nx)) / 2, k.grid);
    let y0 = area.y0 + crate::prim::snap_down((area.h() - span(ny)) / 2, k.grid);
    for i in 0..nx {
        for j in 0..ny {
            let (x, y) = (x0 + i * (size + space), y0 + j * (size + space));
            cell.rect(layer, Rect::new(x, y, x + size, y + size));
        }
    }
    cell.rect(lower.layer(k), area);
    cell.rect(lower.above().layer(k), area);
    nx * ny
}
