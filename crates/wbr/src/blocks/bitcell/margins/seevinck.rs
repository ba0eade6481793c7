//! The primary SNM: Seevinck's method. Rotate the (Q, QB) plane by 45 degrees,
//! u = (Q - QB)/sqrt2 across the diagonal and v = (Q + QB)/sqrt2 along it. A square with sides
//! parallel to the axes that fills a lobe has its diagonal along v, from one curve to the other,
//! so its side is the v-distance between the curves divided by sqrt 2. Both curves are single
//! valued in u (each VTC falls monotonically), so with D(u) = vA(u) - vB(u) the Q-high lobe's
//! square is max D / sqrt2 and the Q-low lobe's max(-D) / sqrt2 (Seevinck, List, Lohstroh,
//! JSSC 1987).

use super::curve::{Butterfly, Lobes};

const R2: f64 = std::f64::consts::SQRT_2;

/// Points (x, y) rotated to (u, v), sorted by u.
fn rotate(points: &[(f64, f64)]) -> Vec<(f64, f64)> {
    let mut r: Vec<(f64, f64)> = points.iter().map(|&(x, y)| ((x - y) / R2, (x + y) / R2)).collect();
    r.sort_by(|p, q| p.0.total_cmp(&q.0));
    r.dedup_by(|p, q| p.0 == q.0);
    r
}

/// v of a rotated curve at u, linear between points.
fn v_at(c: &[(f64, f64)], u: f64) -> f64 {
    let i = c.partition_point(|p| p.0 <= u).clamp(1, c.len() - 1);
    let ((u0, v0), (u1, v1)) = (c[i - 1], c[i]);
    v0 + (v1 - v0) * (u - u0) / (u1 - u0)
}

/// D(u) = vA - vB at every u where either curve has a point, over the u range both cover; for
/// piecewise-linear curves the extremes of D lie on these points. Each entry (u, D, vB).
pub fn difference(bf: &Butterfly) -> Vec<(f64, f64, f64)> {
    let a = rotate(&bf.points_a());
    let b = rotate(&bf.points_b());
    let lo = a[0].0.max(b[0].0);
    let hi = a[a.len() - 1].0.min(b[b.len() - 1].0);
    let mut us: Vec<f64> = a.iter().chain(&b).map(|p| p.0).filter(|&u| u >= lo && u <= hi).collect();
    us.sort_by(f64::total_cmp);
    us.dedup();
    us.into_iter().map(|u| (u, v_at(&a, u) - v_at(&b, u), v_at(&b, u))).collect()
}

/// Both lobes by Seevinck's method.
pub fn lobes(bf: &Butterfly) -> Lobes {
    let d = difference(bf);
    let best = |sign: f64| {
        d.iter().map(|&(u, dv, vb)| (sign * dv, u, vb, dv)).max_by(|p, q| p.0.total_cmp(&q.0)).unwrap_or((f64::NAN, 0.0, 0.0, 0.0))
    };
    // the square's lower-left corner: on B for the Q-high lobe (D > 0), on A for the Q-low lobe
    let corner = |u: f64, v: f64| ((u + v) / R2, (v - u) / R2);
    let (s1, u1, vb1, _) = best(1.0);
    let (s0, u0, vb0, dv0) = best(-1.0);
    Lobes { q1: s1 / R2, q0: s0 / R2, at_q1: corner(u1, vb1), at_q0: corner(u0, vb0 + dv0) }
}
