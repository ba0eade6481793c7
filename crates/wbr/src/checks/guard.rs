//! Guard-ring check: every deep n-well is ringed by n-well across its whole edge, from
//! nwell.5a outside the edge to nwell.6 inside it (the ring that isolates the pumped p-well
//! and ties the deep n-well to VDD). Reads the GDS itself, so a ring lost anywhere between
//! the generator and the file is caught.
//!
//! Exact, not sampled: the band (the deep n-well grown by nwell.5a, less the deep n-well
//! shrunk by nwell.6, both edges included) is cut along every x and y where the band or an
//! n-well shape starts or ends, and every piece of that grid must lie inside n-well. A ring
//! one grid short of either rule leaves a piece one grid wide uncovered; a ring drawn exactly
//! at the rules covers the band. The same region Magic's `nwell_missing` layer checks.

use super::flat::flat_rects;
use crate::geom::{Rect, Transform};
use crate::kit::Kit;
use gds21::{GdsLibrary, GdsStruct};
use std::collections::HashMap;

/// Pieces of the band `outer` less the open interior of `inner` that no rectangle of
/// `cover` holds. `inner` may be empty (a deep n-well narrower than twice nwell.6).
pub fn uncovered(outer: &Rect, inner: Option<&Rect>, cover: &[Rect]) -> Vec<Rect> {
    let clip = |v: i64, lo: i64, hi: i64| v.clamp(lo, hi);
    let mut xs = vec![outer.x0, outer.x1];
    let mut ys = vec![outer.y0, outer.y1];
    for r in cover.iter().chain(inner) {
        xs.extend([clip(r.x0, outer.x0, outer.x1), clip(r.x1, outer.x0, outer.x1)]);
        ys.extend([clip(r.y0, outer.y0, outer.y1), clip(r.y1, outer.y0, outer.y1)]);
    }
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    // every piece lies wholly inside or wholly outside each rectangle: test its centre,
    // in doubled coordinates so that it stays an integer
    let holds = |r: &Rect, cx2: i64, cy2: i64| 2 * r.x0 < cx2 && cx2 < 2 * r.x1 && 2 * r.y0 < cy2 && cy2 < 2 * r.y1;
    let mut out = vec![];
    for w in xs.windows(2) {
        for h in ys.windows(2) {
            let (cx2, cy2) = (w[0] + w[1], h[0] + h[1]);
            if inner.is_some_and(|i| holds(i, cx2, cy2)) {
                continue;
            }
            if !cover.iter().any(|c| holds(c, cx2, cy2)) {
                out.push(Rect::new(w[0], h[0], w[1], h[1]));
            }
        }
    }
    out
}

/// The check on flat rectangles: deep n-well `dn`, n-well `nw`. Returns (ok, message).
pub fn check_rects(k: &Kit, dn: &[Rect], nw: &[Rect]) -> (bool, String) {
    let r = &k.rules;
    if dn.is_empty() {
        return (false, "no deep n-well in the layout".into());
    }
    // each deep n-well rectangle is one well: touching rectangles would make one well whose
    // edge is not theirs
    for (i, a) in dn.iter().enumerate() {
        for b in &dn[i + 1..] {
            if a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1 {
                return (false, format!("deep n-well rectangles touch at ({:.3}, {:.3}) um: the check reads one rectangle per well", b.x0 as f64 / 1e3, b.y0 as f64 / 1e3));
            }
        }
    }
    let mut gaps = vec![];
    for d in dn {
        let outer = d.grow(r.nwell_5a, r.nwell_5a);
        let inner = (d.w() > 2 * r.nwell_6 && d.h() > 2 * r.nwell_6).then(|| d.grow(-r.nwell_6, -r.nwell_6));
        gaps.extend(uncovered(&outer, inner.as_ref(), nw));
    }
    if gaps.is_empty() {
        return (true, format!("{} deep n-well region(s), n-well over the whole band {} nm out to {} nm in", dn.len(), r.nwell_5a, r.nwell_6));
    }
    let area: i64 = gaps.iter().map(|g| g.w() * g.h()).sum();
    let bb = gaps.iter().skip(1).fold(gaps[0], |a, g| a.union(g));
    let narrowest = gaps.iter().map(|g| g.w().min(g.h())).min().unwrap();
    let um = |v: i64| v as f64 / 1e3;
    (
        false,
        format!(
            "n-well missing over {:.4} um2 of the band ({} nm out to {} nm in), within ({:.3}, {:.3})-({:.3}, {:.3}) um, narrowest gap {} nm",
            area as f64 / 1e6,
            r.nwell_5a,
            r.nwell_6,
            um(bb.x0),
            um(bb.y0),
            um(bb.x1),
            um(bb.y1),
            narrowest
        ),
    )
}

/// Returns (ok, message).
pub fn check(k: &Kit, gds: &std::path::Path, top: &str) -> Result<(bool, String), String> {
    let lib = GdsLibrary::load(gds).map_err(|e| format!("cannot read {}: {e:?}", gds.display()))?;
    let by_name: HashMap<&str, &GdsStruct> = lib.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    if !by_name.contains_key(top) {
        return Err(format!("{} has no cell '{top}'", gds.display()));
    }
    let mut dn = vec![];
    flat_rects(&by_name, top, k.layers.dnwell, &Transform::IDENTITY, &mut dn)?;
    let mut nw = vec![];
    flat_rects(&by_name, top, k.layers.nwell, &Transform::IDENTITY, &mut nw)?;
    Ok(check_rects(k, &dn, &nw))
}

/// `wbr guard <block> --gds FILE --out DIR [--kit KIT]`
pub fn cmd(args: &[String]) -> Result<(), String> {
    super::gds_check_cmd(args, "guard", "guard ring", check)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Orient;
    use gds21::GdsElement;

    fn kit() -> &'static Kit {
        crate::kit::lookup("sky130A").unwrap()
    }

    /// A 20 um deep n-well and a ring over its edge reaching `out` outside and `inn` inside,
    /// drawn as four overlapping sides.
    fn ring(d: Rect, out: i64, inn: i64) -> Vec<Rect> {
        let o = d.grow(out, out);
        let i = d.grow(-inn, -inn);
        vec![
            Rect::new(o.x0, o.y0, o.x1, i.y0),
            Rect::new(o.x0, i.y1, o.x1, o.y1),
            Rect::new(o.x0, o.y0, i.x0, o.y1),
            Rect::new(i.x1, o.y0, o.x1, o.y1),
        ]
    }

    const D: Rect = Rect { x0: 0, y0: 0, x1: 20_000, y1: 20_000 };

    #[test]
    fn ring_exactly_at_the_rules_passes() {
        let k = kit();
        let (ok, msg) = check_rects(k, &[D], &ring(D, k.rules.nwell_5a, k.rules.nwell_6));
        assert!(ok, "{msg}");
    }

    #[test]
    fn one_grid_short_inside_fails() {
        let k = kit();
        let (ok, msg) = check_rects(k, &[D], &ring(D, k.rules.nwell_5a, k.rules.nwell_6 - k.grid));
        assert!(!ok);
        assert!(msg.contains("narrowest gap 5 nm"), "{msg}");
    }

    #[test]
    fn one_grid_short_outside_fails() {
        let k = kit();
        let (ok, msg) = check_rects(k, &[D], &ring(D, k.rules.nwell_5a - k.grid, k.rules.nwell_6));
        assert!(!ok);
        assert!(msg.contains("narrowest gap 5 nm"), "{msg}");
    }

    #[test]
    fn one_side_one_grid_short_fails() {
        let k = kit();
        let mut nw = ring(D, k.rules.nwell_5a, k.rules.nwell_6);
        nw[3].x1 -= k.grid; // the right side alone one grid short outside
        let (ok, msg) = check_rects(k, &[D], &nw);
        assert!(!ok, "{msg}");
    }

    #[test]
    fn a_pinhole_in_the_ring_fails() {
        // the old check sampled every 100 nm and would miss this one-grid square
        let k = kit();
        let (o, i) = (D.grow(k.rules.nwell_5a, k.rules.nwell_5a), D.grow(-k.rules.nwell_6, -k.rules.nwell_6));
        let x = 7_003 / k.grid * k.grid;
        let nw = vec![
            Rect::new(o.x0, o.y0, x, i.y0),
            Rect::new(x + k.grid, o.y0, o.x1, i.y0),
            Rect::new(x, o.y0 + k.grid, x + k.grid, i.y0),
            Rect::new(o.x0, i.y1, o.x1, o.y1),
            Rect::new(o.x0, o.y0, i.x0, o.y1),
            Rect::new(i.x1, o.y0, o.x1, o.y1),
        ];
        let (ok, msg) = check_rects(k, &[D], &nw);
        assert!(!ok);
        assert!(msg.contains("narrowest gap 5 nm"), "{msg}");
    }

    /// A GDS of the ring drawn in a leaf cell, placed in `top` through two levels of
    /// instances with the given orientations and offsets; flattened it must give back the
    /// ring where the transforms put it.
    fn through_instances(outer: (Orient, i64, i64), inner: (Orient, i64, i64)) -> (Vec<Rect>, Vec<Rect>) {
        let k = kit();
        let mut leaf = crate::geom::Cell::new("leaf");
        leaf.rect(k.layers.dnwell, D);
        for r in ring(D, k.rules.nwell_5a, k.rules.nwell_6) {
            leaf.rect(k.layers.nwell, r);
        }
        let mut mid = crate::geom::Cell::new("mid");
        mid.place_oriented("leaf", inner.1, inner.2, inner.0);
        let mut top = crate::geom::Cell::new("top");
        top.place_oriented("mid", outer.1, outer.2, outer.0);
        let lib = crate::geom::to_gds("t", &[leaf, mid, top]);
        let by_name: HashMap<&str, &GdsStruct> = lib.structs.iter().map(|s| (s.name.as_str(), s)).collect();
        let (mut dn, mut nw) = (vec![], vec![]);
        flat_rects(&by_name, "top", k.layers.dnwell, &Transform::IDENTITY, &mut dn).unwrap();
        flat_rects(&by_name, "top", k.layers.nwell, &Transform::IDENTITY, &mut nw).unwrap();
        (dn, nw)
    }

    #[test]
    fn mirrored_and_rotated_instances_are_flattened_exactly() {
        let k = kit();
        // MX at (0, 50 um) then R180 at (100 um, 0): the well lands at x 80..100, y 30..50 um
        let (dn, nw) = through_instances((Orient::R180, 100_000, 0), (Orient::MX, 0, 50_000));
        // leaf (0..20, 0..20) -MX-> (0..20, -20..0) +(0,50) -> (0..20, 30..50)
        // -R180-> (-20..0, -50..-30) +(100,0) -> (80..100, -50..-30)
        assert_eq!(dn, [Rect::new(80_000, -50_000, 100_000, -30_000)]);
        let (ok, msg) = check_rects(k, &dn, &nw);
        assert!(ok, "{msg}");
        // every orientation pair keeps the ring whole around its well
        for o1 in [Orient::R0, Orient::R90, Orient::R270, Orient::MY, Orient::MXR90, Orient::MYR90] {
            for o2 in [Orient::MX, Orient::R180, Orient::MYR90] {
                let (dn, nw) = through_instances((o1, 3_000, -7_000), (o2, 11_000, 5_000));
                assert_eq!((dn[0].w(), dn[0].h()), (D.w(), D.h()));
                let (ok, msg) = check_rects(k, &dn, &nw);
                assert!(ok, "{o1:?} {o2:?}: {msg}");
            }
        }
    }

    #[test]
    fn a_mirrored_instance_with_a_short_ring_still_fails() {
        let k = kit();
        let mut leaf = crate::geom::Cell::new("leaf");
        leaf.rect(k.layers.dnwell, D);
        let mut nw = ring(D, k.rules.nwell_5a, k.rules.nwell_6);
        nw[3].x1 -= k.grid; // right side one grid short outside, in the leaf
        for r in nw {
            leaf.rect(k.layers.nwell, r);
        }
        let mut top = crate::geom::Cell::new("top");
        top.place_oriented("leaf", 0, 0, Orient::MY);
        let lib = crate::geom::to_gds("t", &[leaf, top]);
        let by_name: HashMap<&str, &GdsStruct> = lib.structs.iter().map(|s| (s.name.as_str(), s)).collect();
        let (mut dn, mut nw) = (vec![], vec![]);
        flat_rects(&by_name, "top", k.layers.dnwell, &Transform::IDENTITY, &mut dn).unwrap();
        flat_rects(&by_name, "top", k.layers.nwell, &Transform::IDENTITY, &mut nw).unwrap();
        let (ok, msg) = check_rects(k, &dn, &nw);
        assert!(!ok && msg.contains("narrowest gap 5 nm"), "{msg}");
        // the gap moved to the left side with the mirror
        assert!(msg.contains("within (-20.400, "), "{msg}");
    }

    #[test]
    fn scaled_or_skew_instances_are_refused() {
        let k = kit();
        let mut leaf = crate::geom::Cell::new("leaf");
        leaf.rect(k.layers.dnwell, D);
        let mut top = crate::geom::Cell::new("top");
        top.place("leaf", 0, 0);
        let mut lib = crate::geom::to_gds("t", &[leaf, top]);
        for (strans, why) in [
            (gds21::GdsStrans { angle: Some(45.0), ..Default::default() }, "45 degrees"),
            (gds21::GdsStrans { mag: Some(2.0), ..Default::default() }, "scaled"),
        ] {
            if let GdsElement::GdsStructRef(r) = &mut lib.structs[1].elems[0] {
                r.strans = Some(strans);
            }
            let by_name: HashMap<&str, &GdsStruct> = lib.structs.iter().map(|s| (s.name.as_str(), s)).collect();
            let e = flat_rects(&by_name, "top", k.layers.dnwell, &Transform::IDENTITY, &mut vec![]).unwrap_err();
            assert!(e.contains(why), "{e}");
        }
    }

    #[test]
    fn no_deep_nwell_or_touching_wells_fail() {
        let k = kit();
        assert!(!check_rects(k, &[], &[]).0);
        let d2 = D.shift(D.w(), 0);
        // refused as touching, not for the ring missing between them
        let (ok, msg) = check_rects(k, &[D, d2], &ring(D.union(&d2), k.rules.nwell_5a, k.rules.nwell_6));
        assert!(!ok && msg.contains("rectangles touch"), "{msg}");
    }
}
