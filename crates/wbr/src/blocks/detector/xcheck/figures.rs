//! The second deck's figures, computed from its trips by the primary's definitions (pure
//! functions, tested without a simulator): the least-squares TC, the tc_range coverage point,
//! the tracking error against the programmed line, the line figure.

/// The design level, V, and the TC range the trim must cover, mV/C.
use super::super::design::VBB_TARGET;
pub const TC_SHALLOW: f64 = -0.4;
pub const TC_STEEP: f64 = -1.2;

/// Least-squares slope of (x, y); None for fewer than two distinct x.
pub fn slope(pts: &[(f64, f64)]) -> Option<f64> {
    let n = pts.len() as f64;
    if pts.len() < 2 {
        return None;
    }
    let (mx, my) = (pts.iter().map(|p| p.0).sum::<f64>() / n, pts.iter().map(|p| p.1).sum::<f64>() / n);
    let sxx: f64 = pts.iter().map(|p| (p.0 - mx).powi(2)).sum();
    let sxy: f64 = pts.iter().map(|p| (p.0 - mx) * (p.1 - my)).sum();
    (sxx > 0.0).then(|| sxy / sxx)
}

/// The tc_range coverage point of a corner from its codes' TCs (mV/C): the margin of the
/// shallowest TC past -0.4 and of the steepest past -1.2, the smaller one `m`, placed at
/// -0.4 - m or -1.2 + m (the range's own margin is then `m`). None without TCs.
pub fn coverage(tcs: &[f64]) -> Option<f64> {
    if tcs.is_empty() || tcs.iter().any(|t| !t.is_finite()) {
        return None;
    }
    let max = tcs.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    let min = tcs.iter().cloned().fold(f64::INFINITY, f64::min);
    let (shallow, steep) = (max - TC_SHALLOW, TC_STEEP - min);
    Some(if shallow < steep { TC_SHALLOW - shallow } else { TC_STEEP + steep })
}

/// The margin of a coverage point inside -1.2..-0.4 (the table's range rule).
pub fn coverage_margin(v: f64) -> f64 {
    (v - TC_STEEP).min(TC_SHALLOW - v)
}

/// A code's tracking error at one corner, mV: the largest |trip(T) - (trip(27) + tc_nom (T -
/// 27))| over the temperatures given (`trips`: (temp, V)); `tc_nom` in mV/C.
pub fn track(trips: &[(i32, f64)], tc_nom: f64) -> Option<f64> {
    let t27 = trips.iter().find(|t| t.0 == 27)?.1 * 1e3;
    trips.iter().map(|&(t, v)| (v * 1e3 - (t27 + tc_nom * (t - 27) as f64)).abs()).reduce(f64::max)
}

/// |trip at 1.3 V - trip at 1.1 V|, mV.
pub fn line(lo: f64, hi: f64) -> f64 {
    (hi - lo).abs() * 1e3
}

/// |trip - design level|, mV.
pub fn level(trip: f64) -> f64 {
    (trip - VBB_TARGET).abs() * 1e3
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slope_of_a_line_and_of_too_few_points() {
        let pts: Vec<(f64, f64)> = [-30.0, 27.0, 100.0].iter().map(|&t| (t, -400.0 - 0.85 * (t - 27.0))).collect();
        assert!((slope(&pts).unwrap() + 0.85).abs() < 1e-12);
        assert_eq!(slope(&pts[..1]), None);
        assert_eq!(slope(&[(27.0, 1.0), (27.0, 2.0)]), None);
    }

    #[test]
    fn coverage_point_and_its_margin() {
        // shallowest -0.30 (0.10 past -0.4), steepest -1.50 (0.30 past -1.2): m = 0.10 at the shallow end
        let v = coverage(&[-0.30, -0.85, -1.50]).unwrap();
        assert!((v - (-0.50)).abs() < 1e-12 && (coverage_margin(v) - 0.10).abs() < 1e-12, "{v}");
        // steep end short by 0.05: outside the range by 0.05
        let v = coverage(&[-0.30, -1.15]).unwrap();
        assert!((v - (-1.25)).abs() < 1e-12 && (coverage_margin(v) + 0.05).abs() < 1e-12, "{v}");
        // TCs of the wrong sign are far outside
        assert!(coverage_margin(coverage(&[0.30, 1.50]).unwrap()) < -1.0);
        assert_eq!(coverage(&[]), None);
    }

    #[test]
    fn track_line_level() {
        let trips = [(-30, -0.350), (27, -0.400), (100, -0.470)];
        // line through 27 C at -0.85 mV/C: -30 C expects -351.55 mV, 100 C -462.05 mV
        assert!((track(&trips, -0.85).unwrap() - 7.95).abs() < 1e-9);
        assert_eq!(track(&trips[1..2], -0.85), Some(0.0));
        assert_eq!(track(&[(100, -0.4)], -0.85), None, "no 27 C trip, no line");
        assert!((line(-0.41, -0.40) - 10.0).abs() < 1e-9);
        assert!((level(-0.32) - 80.0).abs() < 1e-9);
    }
}
