//! OSC_ON shield check: the pump's enable runs between grounded wires. Reads the GDS itself,
//! like the guard check, so a shield lost anywhere between the generator and the file is caught.
//!
//! Definition, on the flattened top cell, for each routing layer on which the top cell carries
//! an OSC_ON pin label (label or pin purpose):
//! - the OSC_ON route is the set of rectangles of that layer connected (overlap, or abutment
//!   along an edge; a corner alone does not join) to a rectangle holding the label's point;
//! - the shield net is the set connected, on the same layer, to the top cell's VSS label(s) on
//!   that layer (none there fails: the shield's net cannot be told);
//! - every route rectangle is a horizontal wire (wider than tall: its sides are below and
//!   above) or a vertical one (its sides left and right; a square passes either way). Along its
//!   whole length, each side must face a shield rectangle lying wholly on that side, at most
//!   `max_gap` (the layer's minimum spacing plus `SHIELD_MARGIN`) from the wire's edge, or the
//!   route itself continuing across that edge (a turn or a join, and within `max_gap` of it,
//!   where a shield turning the corner keeps its spacing); the wire's ends need none.
//!
//! Exact, not sampled: the covered stretches of each side are merged as integer intervals and
//! any uncovered piece, however short, fails. Route and shield one net is a failure of its own.

use super::flat::{flat_rects, own_labels};
use crate::geom::{Rect, Transform};
use crate::kit::{Kit, Layer};
use gds21::{GdsLibrary, GdsStruct};
use std::collections::HashMap;

/// How much farther than the layer's minimum spacing a shield may stand from the wire, nm: a
/// shield is the wire's nearest neighbour, drawn at the spacing or within a few grids of it.
pub const SHIELD_MARGIN: i64 = 100;

/// The minimum spacing of a routing layer (li.3, m1.2, m2.2, m3.2, m4.2).
pub fn min_spacing(k: &Kit, layer: Layer) -> Option<i64> {
    let (ly, r) = (&k.layers, &k.rules);
    [(ly.li, r.li_3), (ly.met1, r.m1_2), (ly.met2, r.m2_2), (ly.met3, r.m3_2), (ly.met4, r.m4_2)].into_iter().find(|(l, _)| *l == layer).map(|(_, s)| s)
}

/// The farthest a shield may stand from the OSC_ON wire on `layer`, nm.
pub fn max_gap(k: &Kit, layer: Layer) -> Option<i64> {
    min_spacing(k, layer).map(|s| s + SHIELD_MARGIN)
}

/// Rectangles that share area or an edge of positive length.
fn joined(a: &Rect, b: &Rect) -> bool {
    let dx = a.x1.min(b.x1) - a.x0.max(b.x0);
    let dy = a.y1.min(b.y1) - a.y0.max(b.y0);
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

/// The connected set of each rectangle (a representative index), by union-find over a sweep
/// in x.
fn components(rects: &[Rect]) -> Vec<usize> {
    let mut parent: Vec<usize> = (0..rects.len()).collect();
    fn find(p: &mut [usize], mut i: usize) -> usize {
        while p[i] != i {
            p[i] = p[p[i]];
            i = p[i];
        }
        i
    }
    let mut order: Vec<usize> = (0..rects.len()).collect();
    order.sort_by_key(|&i| rects[i].x0);
    for (n, &i) in order.iter().enumerate() {
        for &j in &order[n + 1..] {
            if rects[j].x0 > rects[i].x1 {
                break;
            }
            if joined(&rects[i], &rects[j]) {
                let (a, b) = (find(&mut parent, i), find(&mut parent, j));
                if a != b {
                    parent[a] = b;
                }
            }
        }
    }
    (0..rects.len()).map(|i| find(&mut parent, i)).collect()
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    Below,
    Above,
    Left,
    Right,
}

impl Side {
    fn name(self) -> &'static str {
        match self {
            Side::Below => "below",
            Side::Above => "above",
            Side::Left => "left of",
            Side::Right => "right of",
        }
    }
    /// Map the plane so that this side becomes `Below` (the wire's length along x).
    fn to_below(self, r: &Rect) -> Rect {
        match self {
            Side::Below => *r,
            Side::Above => Rect::new(r.x0, -r.y1, r.x1, -r.y0),
            Side::Left => Rect::new(r.y0, r.x0, r.y1, r.x1),
            Side::Right => Rect::new(r.y0, -r.x1, r.y1, -r.x0),
        }
    }
}

/// The stretches of wire `s`'s edge on `side` that face neither a shield rectangle (wholly on
/// that side, 1..=`gap` away) nor the route continuing across the edge (with `gap` either side
/// of it: a shield turning with the route keeps its spacing from it); as (from, to) along the
/// wire in the mapped frame, and the wire's length.
fn bare(s: &Rect, side: Side, route: &[Rect], shield: &[Rect], gap: i64) -> (Vec<(i64, i64)>, i64) {
    let w = side.to_below(s);
    let mut cover: Vec<(i64, i64)> = vec![];
    for t in shield.iter().map(|t| side.to_below(t)) {
        if t.y1 < w.y0 && w.y0 - t.y1 <= gap {
            cover.push((t.x0, t.x1));
        }
    }
    // the route crossing this edge (a turn, a join) and, either side of it, the room a shield
    // keeps from it
    for r in route.iter().filter(|r| *r != s).map(|r| side.to_below(r)) {
        if r.y0 < w.y0 && r.y1 >= w.y0 && r.x1 >= w.x0 && r.x0 <= w.x1 {
            cover.push((r.x0 - gap, r.x1 + gap));
        }
    }
    cover.sort_unstable();
    let mut out = vec![];
    let mut at = w.x0;
    for (a, b) in cover {
        if a > at && at < w.x1 {
            out.push((at, a.min(w.x1)));
        }
        at = at.max(b);
    }
    if at < w.x1 {
        out.push((at, w.x1));
    }
    (out, w.x1 - w.x0)
}

/// The check on flat rectangles of one routing layer: `rects` the layer's shapes, `osc` and
/// `vss` the points of the top cell's OSC_ON and VSS labels on it. Returns (ok, message).
pub fn check_rects(k: &Kit, layer: Layer, rects: &[Rect], osc: &[(i64, i64)], vss: &[(i64, i64)]) -> (bool, String) {
    let Some(gap) = max_gap(k, layer) else {
        return (false, format!("{} is not a routing layer", layer.name));
    };
    let um = |v: i64| v as f64 / 1e3;
    let comp = components(rects);
    let holding = |pts: &[(i64, i64)]| -> Result<Vec<usize>, (i64, i64)> {
        let mut roots = vec![];
        for &(x, y) in pts {
            let hit: Vec<usize> = rects.iter().enumerate().filter(|(_, r)| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1).map(|(i, _)| comp[i]).collect();
            if hit.is_empty() {
                return Err((x, y));
            }
            roots.extend(hit);
        }
        roots.sort_unstable();
        roots.dedup();
        Ok(roots)
    };
    if osc.is_empty() {
        return (false, format!("no OSC_ON label on {}", layer.name));
    }
    let osc_roots = match holding(osc) {
        Ok(r) => r,
        Err((x, y)) => return (false, format!("the OSC_ON label at ({:.3}, {:.3}) um is on no {} shape", um(x), um(y), layer.name)),
    };
    if vss.is_empty() {
        return (false, format!("no VSS label on {}: the shield's net cannot be told on the layer OSC_ON runs on", layer.name));
    }
    let vss_roots = match holding(vss) {
        Ok(r) => r,
        Err((x, y)) => return (false, format!("the VSS label at ({:.3}, {:.3}) um is on no {} shape", um(x), um(y), layer.name)),
    };
    if osc_roots.iter().any(|r| vss_roots.contains(r)) {
        return (false, format!("OSC_ON and VSS are one net on {}", layer.name));
    }
    let pick = |roots: &[usize]| -> Vec<Rect> { rects.iter().zip(&comp).filter(|(_, c)| roots.contains(c)).map(|(r, _)| *r).collect() };
    let (route, shield) = (pick(&osc_roots), pick(&vss_roots));
    let mut length = 0;
    for s in &route {
        let pairs: &[[Side; 2]] = if s.w() > s.h() {
            &[[Side::Below, Side::Above]]
        } else if s.h() > s.w() {
            &[[Side::Left, Side::Right]]
        } else {
            &[[Side::Below, Side::Above], [Side::Left, Side::Right]]
        };
        let mut first_bare = None;
        let mut ok = false;
        for pair in pairs {
            let found: Vec<(Side, Vec<(i64, i64)>, i64)> = pair.iter().map(|&sd| {
                let (b, len) = bare(s, sd, &route, &shield, gap);
                (sd, b, len)
            }).collect();
            match found.iter().find(|(_, b, _)| !b.is_empty()) {
                None => {
                    ok = true;
                    length += found[0].2;
                    break;
                }
                Some(f) => {
                    first_bare.get_or_insert(f.clone());
                }
            }
        }
        if !ok {
            let (sd, b, len) = first_bare.unwrap();
            let total: i64 = b.iter().map(|(a, z)| z - a).sum();
            return (
                false,
                format!(
                    "OSC_ON wire ({:.3}, {:.3})-({:.3}, {:.3}) um on {}: no VSS shield within {gap} nm {} it over {:.3} of its {:.3} um ({} stretch(es))",
                    um(s.x0),
                    um(s.y0),
                    um(s.x1),
                    um(s.y1),
                    layer.name,
                    sd.name(),
                    um(total),
                    um(len),
                    b.len()
                ),
            );
        }
    }
    (true, format!("OSC_ON on {}: {} rectangle(s), {:.3} um along them, VSS on both sides within {gap} nm all along", layer.name, route.len(), um(length)))
}

/// Returns (ok, message): every layer on which the top cell labels OSC_ON must pass.
pub fn check(k: &Kit, gds: &std::path::Path, top: &str) -> Result<(bool, String), String> {
    let lib = GdsLibrary::load(gds).map_err(|e| format!("cannot read {}: {e:?}", gds.display()))?;
    let by_name: HashMap<&str, &GdsStruct> = lib.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    if !by_name.contains_key(top) {
        return Err(format!("{} has no cell '{top}'", gds.display()));
    }
    let mut results = vec![];
    for layer in k.layers.routing() {
        let (label, pin) = k.layers.purposes(layer).expect("routing layers have label and pin purposes");
        let mut labels = own_labels(&by_name, top, label)?;
        labels.extend(own_labels(&by_name, top, pin)?);
        let points = |name: &str| -> Vec<(i64, i64)> { labels.iter().filter(|l| l.0 == name).map(|l| (l.1, l.2)).collect() };
        let osc = points("OSC_ON");
        if osc.is_empty() {
            continue;
        }
        let mut rects = vec![];
        flat_rects(&by_name, top, layer, &Transform::IDENTITY, &mut rects)?;
        results.push(check_rects(k, layer, &rects, &osc, &points("VSS")));
    }
    if results.is_empty() {
        return Ok((false, format!("no OSC_ON pin label in cell '{top}'")));
    }
    let ok = results.iter().all(|r| r.0);
    let msg = results.iter().filter(|r| r.0 != ok).chain(results.iter().filter(|r| r.0 == ok)).map(|r| r.1.as_str()).collect::<Vec<_>>().join("; ");
    Ok((ok, msg))
}

/// `wbr osc_shield <block> --gds FILE --out DIR [--kit KIT]`
pub fn cmd(args: &[String]) -> Result<(), String> {
    super::gds_check_cmd(args, "osc_shield", "OSC_ON shield", check)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Cell;

    fn kit() -> &'static Kit {
        crate::kit::lookup("sky130A").unwrap()
    }

    /// A horizontal met1 wire 10 um long, 200 nm wide, shields `below` and `above` nm away
    /// (None: not drawn), both running 1 um past its left end, where a strap joins them
    /// (`strap`) and the VSS label sits on the lower one. Returns the rectangles and the
    /// OSC_ON and VSS label points.
    fn shielded(below: Option<i64>, above: Option<i64>, strap: bool) -> (Vec<Rect>, Vec<(i64, i64)>, Vec<(i64, i64)>) {
        let wire = Rect::new(0, 0, 10_000, 200);
        let mut rects = vec![wire];
        let lo = below.map(|g| Rect::new(-1_000, -200 - g, 10_000, -g));
        let hi = above.map(|g| Rect::new(-1_000, 200 + g, 10_000, 400 + g));
        rects.extend(lo.iter().chain(hi.iter()));
        if strap {
            let (y0, y1) = (lo.map_or(0, |r| r.y0), hi.map_or(200, |r| r.y1));
            rects.push(Rect::new(-1_000, y0, -800, y1));
        }
        let vss = lo.or(hi).map(|r| vec![(r.x0 + 100, r.cy())]).unwrap_or_default();
        (rects, vec![(wire.cx(), wire.cy())], vss)
    }

    #[test]
    fn a_shielded_wire_passes() {
        let k = kit();
        let g = max_gap(k, k.layers.met1).unwrap();
        assert_eq!(g, k.rules.m1_2 + SHIELD_MARGIN);
        for gap in [k.rules.m1_2, g] {
            let (rects, osc, vss) = shielded(Some(gap), Some(gap), true);
            let (ok, msg) = check_rects(k, k.layers.met1, &rects, &osc, &vss);
            assert!(ok, "gap {gap}: {msg}");
        }
    }

    #[test]
    fn one_side_removed_fails() {
        let k = kit();
        let g = k.rules.m1_2;
        let (rects, osc, vss) = shielded(Some(g), None, true);
        let (ok, msg) = check_rects(k, k.layers.met1, &rects, &osc, &vss);
        assert!(!ok && msg.contains("above it over 10.000 of its 10.000 um"), "{msg}");
        let (rects, osc, vss) = shielded(None, Some(g), true);
        let (ok, msg) = check_rects(k, k.layers.met1, &rects, &osc, &vss);
        assert!(!ok && msg.contains("below it"), "{msg}");
    }

    #[test]
    fn a_side_shield_on_another_net_fails() {
        let k = kit();
        let g = k.rules.m1_2;
        // no strap: the upper shield is a wire of its own, not VSS
        let (rects, osc, vss) = shielded(Some(g), Some(g), false);
        let (ok, msg) = check_rects(k, k.layers.met1, &rects, &osc, &vss);
        assert!(!ok && msg.contains("above it"), "{msg}");
    }

    #[test]
    fn a_shield_one_grid_too_far_fails() {
        let k = kit();
        let g = max_gap(k, k.layers.met1).unwrap() + k.grid;
        let (rects, osc, vss) = shielded(Some(k.rules.m1_2), Some(g), true);
        let (ok, msg) = check_rects(k, k.layers.met1, &rects, &osc, &vss);
        assert!(!ok && msg.contains("above it"), "{msg}");
    }

    #[test]
    fn a_one_grid_hole_in_a_shield_fails() {
        let k = kit();
        let g = k.rules.m1_2;
        let (mut rects, osc, vss) = shielded(Some(g), Some(g), true);
        // the upper shield cut at x = 5 um, one grid wide; its right part joined by a strap past
        // the wire's right end
        let hi = rects[2];
        rects[2] = Rect::new(hi.x0, hi.y0, 5_000, hi.y1);
        rects.push(Rect::new(5_000 + k.grid, hi.y0, 11_000, hi.y1));
        rects.push(Rect::new(10_800, rects[1].y0, 11_000, hi.y1));
        rects[1].x1 = 11_000;
        let (ok, msg) = check_rects(k, k.layers.met1, &rects, &osc, &vss);
        assert!(!ok && msg.contains("above it over 0.005 of its 10.000 um"), "{msg}");
    }

    #[test]
    fn a_turn_is_covered_by_the_route_itself() {
        // an L: along x, then up along y from its right end; shields wrap the corner
        let k = kit();
        let g = k.rules.m1_2;
        let h = Rect::new(0, 0, 10_000, 200);
        let v = Rect::new(9_800, 0, 10_000, 8_000);
        let below = Rect::new(-1_000, -200 - g, 10_200 + g, -g); // under h, on to v's right side
        let right = Rect::new(10_000 + g, -200 - g, 10_200 + g, 8_000);
        let above = Rect::new(-1_000, 200 + g, 9_800 - g, 400 + g); // over h, on to v's left side
        let left = Rect::new(9_600 - g, 200 + g, 9_800 - g, 8_000);
        let strap = Rect::new(-1_000, -200 - g, -800, 400 + g);
        let rects = [h, v, below, right, above, left, strap];
        let (ok, msg) = check_rects(k, k.layers.met1, &rects, &[(5_000, 100)], &[(-900, 0)]);
        assert!(ok, "{msg}");
        // the inner shield stopping 1 um short of the vertical wire's top leaves its left side bare
        let mut short = rects;
        short[5].y1 = 7_000;
        let (ok, msg) = check_rects(k, k.layers.met1, &short, &[(5_000, 100)], &[(-900, 0)]);
        assert!(!ok && msg.contains("left of it over 1.000 of its 8.000 um"), "{msg}");
    }

    #[test]
    fn osc_on_tied_to_vss_or_unlabelled_fails() {
        let k = kit();
        let g = k.rules.m1_2;
        let (mut rects, osc, vss) = shielded(Some(g), Some(g), true);
        rects.push(Rect::new(5_000, -g, 5_200, 0)); // a bridge from the wire to the lower shield
        let (ok, msg) = check_rects(k, k.layers.met1, &rects, &osc, &vss);
        assert!(!ok && msg.contains("one net"), "{msg}");
        let (rects, _, vss) = shielded(Some(g), Some(g), true);
        assert!(!check_rects(k, k.layers.met1, &rects, &[], &vss).0);
        let (ok, msg) = check_rects(k, k.layers.met1, &rects, &[(5_000, 100)], &[]);
        assert!(!ok && msg.contains("no VSS label"), "{msg}");
    }

    /// Write `cells` to a GDS in a fresh temporary folder and run the check on `top`.
    fn check_cells(cells: &[Cell], top: &str, name: &str) -> (bool, String) {
        let dir = std::env::temp_dir().join(format!("wbr_osc_shield_{name}_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("t.gds");
        crate::geom::to_gds("t", cells).save(&path).unwrap();
        let r = check(kit(), &path, top).unwrap();
        let _ = std::fs::remove_dir_all(&dir);
        r
    }

    #[test]
    fn read_from_gds_through_a_mirrored_instance() {
        // the wire and its shields drawn in a leaf, placed mirrored; the labels in the top
        let k = kit();
        let g = k.rules.m1_2;
        let (rects, _, _) = shielded(Some(g), Some(g), true);
        let mut leaf = Cell::new("leaf");
        for r in &rects {
            leaf.rect(k.layers.met1, *r);
        }
        // a label in the leaf names its own net: not the top's pin
        leaf.label(k.layers.met1_label, "OSC_ON", 0, 700);
        let mut top = Cell::new("top");
        top.place_oriented("leaf", 20_000, 0, crate::geom::Orient::MY);
        // MY maps x to 20 um - x: the wire is at x 10..20 um, the strap at 20.8..21 um
        top.label(k.layers.met1_label, "OSC_ON", 15_000, 100);
        top.label(k.layers.met1_label, "VSS", 20_900, 0);
        let (ok, msg) = check_cells(&[leaf.clone(), top.clone()], "top", "gds_ok");
        assert!(ok, "{msg}");
        // the same with the upper shield dropped from the leaf
        leaf.shapes.remove(2);
        let (ok, msg) = check_cells(&[leaf, top], "top", "gds_bare");
        assert!(!ok && msg.contains("above it"), "{msg}");
    }

    #[test]
    fn det_cmp_is_shielded_and_fails_without_its_upper_shield() {
        // the comparator's OSC_ON runs on met1 to its right edge between two VSS wires
        let k = kit();
        let (mut cells, pins, _) = crate::blocks::detector::cmp::layout::layout(k, &crate::blocks::detector::design::Design::default());
        let (ok, msg) = check_cells(&cells, "det_cmp", "det_cmp");
        assert!(ok && msg.contains("OSC_ON on met1"), "{msg}");
        // drop the met1 shield above the pin: the wire under it is bare there
        let pin = pins.iter().find(|p| p.name == "OSC_ON").unwrap().rect;
        let top = cells.last_mut().unwrap();
        let n = top.shapes.len();
        top.shapes.retain(|(l, r)| !(*l == k.layers.met1 && r.x1 == pin.x1 && r.y0 > pin.y1 && r.y0 - pin.y1 <= max_gap(k, *l).unwrap()));
        assert_eq!(top.shapes.len(), n - 1, "one upper shield");
        let (ok, msg) = check_cells(&cells, "det_cmp", "det_cmp_bare");
        assert!(!ok && msg.contains("above it"), "{msg}");
    }

    #[test]
    fn no_osc_on_label_fails() {
        let k = kit();
        let mut top = Cell::new("top");
        top.rect(k.layers.met1, Rect::new(0, 0, 1_000, 200));
        let (ok, msg) = check_cells(&[top], "top", "nolabel");
        assert!(!ok && msg.contains("no OSC_ON pin label"), "{msg}");
    }
}
