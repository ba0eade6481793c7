//! The write trip point: the bit-line level at which a cell holding 1 on Q flips, WL = VDD and
//! BLB = VDD (higher = easier to write).
//!
//! Primary: the whole cell, state set by `.nodeset` (Q = VDD, QB = 0), BL swept by DC from VDD
//! down; each point starts from the last one's solution, so the cell keeps its 1 until that state
//! ceases to exist and Q drops. The trip is the midpoint between the last BL level that still
//! holds Q > QB and the first that does not.
//!
//! Second method: no whole cell and no continuation. Half-cell 0 (the one on BL) is swept by DC on
//! a grid of (QB, BL); at each BL level its curve A and curve B of half-cell 1 (the read curve,
//! BLB = VDD) make a butterfly, and the Q-high state exists while that butterfly has its Q-high
//! lobe. The lobe's signed size (its square's side; when the lobe is gone, the closest approach
//! of the curves, negative) falls through zero at the trip, found by linear interpolation
//! between the BL levels either side.

use super::curve::{Butterfly, Vtc};
use super::seevinck;

/// The primary trip, volts, from the whole-cell sweep in sweep order (BL falling). VDD (the first
/// level) when the cell does not hold its 1 even there; 0 when it is not written at BL = 0.
pub fn trip_primary(bl: &[f64], q: &[f64], qb: &[f64]) -> Result<f64, String> {
    if bl.len() < 2 || q.len() != bl.len() || qb.len() != bl.len() || bl.windows(2).any(|w| w[1] >= w[0]) {
        return Err("write sweep: BL must fall from point to point, with Q and QB at every point".into());
    }
    match (0..bl.len()).find(|&i| q[i] < qb[i]) {
        Some(0) => Ok(bl[0]),
        Some(i) => Ok(0.5 * (bl[i - 1] + bl[i])),
        None => Ok(0.0),
    }
}

/// Distance in Q (volts) kept from the Q-low state when looking for the Q-high lobe, so that the
/// curves' meeting at the Q-low state (where they differ by nothing) is not taken for the lobe.
const CLEAR_OF_Q_LOW: f64 = 0.2;

/// Signed size of the Q-high lobe, volts: its Seevinck square when it exists, else the largest
/// (negative) v-distance between the curves right of the Q-low state, over sqrt 2.
pub fn q_high_signed(bf: &Butterfly) -> f64 {
    let d = seevinck::difference(bf);
    // the Q-low stable state: where D first reaches zero from the left (past the sliver the
    // curves may leave beyond it, where D > 0)
    let low = d.iter().find(|p| p.1 <= 0.0).map(|p| p.0).unwrap_or(d[0].0);
    let from = low + CLEAR_OF_Q_LOW / std::f64::consts::SQRT_2;
    d.iter().filter(|p| p.0 >= from).map(|p| p.1).fold(f64::NEG_INFINITY, f64::max) / std::f64::consts::SQRT_2
}

/// The second method's trip, volts: `levels` are (BL, curve A at that BL), any order; `b` is curve
/// B of half-cell 1. VDD (the top level) when the top level already has no Q-high lobe; 0 when
/// every level has one.
pub fn trip_second(levels: &[(f64, Vtc)], b: &Vtc) -> Result<f64, String> {
    if levels.len() < 2 {
        return Err("write second method: fewer than 2 BL levels".into());
    }
    let mut s: Vec<(f64, f64)> = levels.iter().map(|(v, a)| (*v, q_high_signed(&Butterfly { a: a.clone(), b: b.clone() }))).collect();
    s.sort_by(|p, q| q.0.total_cmp(&p.0));
    if s[0].1 < 0.0 {
        return Ok(s[0].0);
    }
    for w in s.windows(2) {
        let ((v_hi, s_hi), (v_lo, s_lo)) = (w[0], w[1]);
        if s_lo < 0.0 {
            if !s_lo.is_finite() {
                return Ok(0.5 * (v_hi + v_lo));
            }
            return Ok(v_lo + (v_hi - v_lo) * (0.0 - s_lo) / (s_hi - s_lo));
        }
    }
    Ok(0.0)
}
