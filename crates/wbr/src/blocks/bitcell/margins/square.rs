//! The second SNM method: a brute-force search for the largest square in each lobe, in the
//! (Q, QB) plane as sampled, with no rotation and no use of Seevinck's diagonal.
//!
//! A point is in the Q-high lobe when it lies on or above curve B (QB >= f1(Q)) and on or left of
//! curve A (Q <= f0(QB)); in the Q-low lobe when on or below B and on or right of A; f0 and f1 are
//! read off the transfer curves as they were swept (input to output), nothing inverted. A square
//! fits when its four corners are in the lobe and no sample of either curve lies strictly inside
//! it. Every lower-left corner on a grid over the plane is tried, the largest side found by
//! bisection, then the grid is refined around the best corner, four times.

use super::curve::{Butterfly, Lobes};

/// Coarse grid step, volts. Each refinement searches `WINDOW` steps of the last grid either side of
/// the best corner so far, at a step `REFINE` times finer: the side varies slowly along a curve
/// near its best, so the best coarse corner may lie several steps from the true one.
const STEP: f64 = 0.004;
const REFINE: f64 = 4.0;
const WINDOW: f64 = 8.0;
const LEVELS: usize = 4;
/// Side resolution of the bisection, volts.
const RESOLUTION: f64 = 1e-6;

#[derive(Clone, Copy, PartialEq)]
enum Lobe {
    QHigh,
    QLow,
}

struct Search<'a> {
    bf: &'a Butterfly,
    /// Every sample of both curves, (Q, QB), sorted by Q.
    pts: Vec<(f64, f64)>,
}

impl Search<'_> {
    fn inside(&self, lobe: Lobe, x: f64, y: f64) -> bool {
        // only where both curves are defined: Q within B's sweep, QB within A's
        let within = |v: f64, s: &[f64]| v >= s[0] && v <= s[s.len() - 1];
        if !within(x, &self.bf.b.input) || !within(y, &self.bf.a.input) {
            return false;
        }
        let (b, a) = (self.bf.b.at(x), self.bf.a.at(y));
        match lobe {
            Lobe::QHigh => y >= b && x <= a,
            Lobe::QLow => y <= b && x >= a,
        }
    }

    fn fits(&self, lobe: Lobe, x: f64, y: f64, side: f64) -> bool {
        let corners = [(x, y), (x + side, y), (x, y + side), (x + side, y + side)];
        if !corners.iter().all(|&(cx, cy)| self.inside(lobe, cx, cy)) {
            return false;
        }
        let e = 1e-9;
        let from = self.pts.partition_point(|p| p.0 <= x + e);
        !self.pts[from..].iter().take_while(|p| p.0 < x + side - e).any(|p| p.1 > y + e && p.1 < y + side - e)
    }

    /// The largest side at corner (x, y) if it beats `best`.
    fn grow(&self, lobe: Lobe, x: f64, y: f64, best: f64, max: f64) -> Option<f64> {
        if !self.fits(lobe, x, y, best + RESOLUTION) {
            return None;
        }
        let (mut lo, mut hi) = (best + RESOLUTION, max);
        if self.fits(lobe, x, y, hi) {
            return Some(hi);
        }
        while hi - lo > RESOLUTION {
            let mid = 0.5 * (lo + hi);
            if self.fits(lobe, x, y, mid) { lo = mid } else { hi = mid }
        }
        Some(lo)
    }

    fn largest(&self, lobe: Lobe) -> (f64, (f64, f64)) {
        let (x0, x1) = self.pts.iter().fold((f64::MAX, f64::MIN), |(a, b), p| (a.min(p.0), b.max(p.0)));
        let (y0, y1) = self.pts.iter().fold((f64::MAX, f64::MIN), |(a, b), p| (a.min(p.1), b.max(p.1)));
        let max = (x1 - x0).max(y1 - y0);
        let (mut best, mut at) = (0.0, (x0, y0));
        let (mut bx, mut by, mut step) = ((x0, x1), (y0, y1), STEP);
        for _ in 0..=LEVELS {
            let nx = ((bx.1 - bx.0) / step).ceil() as usize;
            let ny = ((by.1 - by.0) / step).ceil() as usize;
            for i in 0..=nx {
                for j in 0..=ny {
                    let (x, y) = (bx.0 + i as f64 * step, by.0 + j as f64 * step);
                    if let Some(s) = self.grow(lobe, x, y, best, max) {
                        best = s;
                        at = (x, y);
                    }
                }
            }
            bx = (at.0 - WINDOW * step, at.0 + WINDOW * step);
            by = (at.1 - WINDOW * step, at.1 + WINDOW * step);
            step /= REFINE;
        }
        (best, at)
    }
}

/// Both lobes by brute force.
pub fn lobes(bf: &Butterfly) -> Lobes {
    let mut pts = bf.points_a();
    pts.extend(bf.points_b());
    pts.sort_by(|p, q| p.0.total_cmp(&q.0));
    let s = Search { bf, pts };
    let (q1, at_q1) = s.largest(Lobe::QHigh);
    let (q0, at_q0) = s.largest(Lobe::QLow);
    Lobes { q1, q0, at_q1, at_q0 }
}
