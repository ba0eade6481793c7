//! The pure arithmetic of the detector's figures: least-squares slope, the TC coverage point,
//! the tracking error against a programmed line, a sample's sigma. Any NaN input gives NaN (a
//! trip that could not be measured never makes a figure pass).

/// Least-squares slope of `y` against `x` (units of y per unit of x). NaN if fewer than two
/// points, if any value is NaN, or if every x is the same.
pub fn ls_slope(pts: &[(f64, f64)]) -> f64 {
    let n = pts.len() as f64;
    if pts.len() < 2 || pts.iter().any(|(x, y)| !x.is_finite() || !y.is_finite()) {
        return f64::NAN;
    }
    let mx = pts.iter().map(|p| p.0).sum::<f64>() / n;
    let my = pts.iter().map(|p| p.1).sum::<f64>() / n;
    let sxx: f64 = pts.iter().map(|p| (p.0 - mx) * (p.0 - mx)).sum();
    let sxy: f64 = pts.iter().map(|p| (p.0 - mx) * (p.1 - my)).sum();
    if sxx == 0.0 { f64::NAN } else { sxy / sxx }
}

/// The largest of `v`, NaN if `v` is empty or holds a NaN (`f64::max` would drop it).
pub fn max_all(v: impl IntoIterator<Item = f64>) -> f64 {
    let mut m = f64::NAN;
    for (i, x) in v.into_iter().enumerate() {
        if x.is_nan() {
            return f64::NAN;
        }
        m = if i == 0 { x } else { m.max(x) };
    }
    m
}

/// The smallest of `v`, NaN if `v` is empty or holds a NaN.
pub fn min_all(v: impl IntoIterator<Item = f64>) -> f64 {
    -max_all(v.into_iter().map(|x| -x))
}

/// Ends of the TC range the trim must cover, mV/C: the shallow end and the steep end.
pub const TC_SHALLOW: f64 = -0.4;
pub const TC_STEEP: f64 = -1.2;

/// The coverage point of a set of code TCs (mV/C): m_shallow = max(TC) - (-0.4), m_steep =
/// (-1.2) - min(TC), m = the smaller; the point is -0.4 - m when the shallow end has the smaller
/// margin, else -1.2 + m. It lies inside -1.2..-0.4 exactly when both ends are covered; an
/// uncovered end puts it outside on that end's side (shallow: above -0.4, steep: below -1.2).
pub fn coverage_point(tcs: &[f64]) -> f64 {
    let (hi, lo) = (max_all(tcs.iter().copied()), min_all(tcs.iter().copied()));
    if hi.is_nan() || lo.is_nan() {
        return f64::NAN;
    }
    let m_shallow = hi - TC_SHALLOW;
    let m_steep = TC_STEEP - lo;
    if m_shallow < m_steep { TC_SHALLOW - m_shallow } else { TC_STEEP + m_steep }
}

/// Largest distance, mV, of trips `(T C, trip V)` from the programmed line through the 27 C
/// trip `trip27` (V) with slope `tc_nom` (mV/C): |trip(T) - (trip27 + tc_nom (T - 27))|.
pub fn track_mv(trips: &[(f64, f64)], trip27: f64, tc_nom: f64) -> f64 {
    if trips.is_empty() {
        return f64::NAN;
    }
    max_all(trips.iter().map(|&(t, v)| (1e3 * (v - trip27) - tc_nom * (t - 27.0)).abs()))
}

/// Sample standard deviation (n - 1); NaN for fewer than two values or any NaN.
pub fn sigma(v: &[f64]) -> f64 {
    if v.len() < 2 || v.iter().any(|x| !x.is_finite()) {
        return f64::NAN;
    }
    let n = v.len() as f64;
    let m = v.iter().sum::<f64>() / n;
    (v.iter().map(|x| (x - m) * (x - m)).sum::<f64>() / (n - 1.0)).sqrt()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spec::table::Op;

    fn range_passes(v: f64) -> bool {
        Op::Range(TC_STEEP, TC_SHALLOW).passes(v).unwrap()
    }

    #[test]
    fn slope_of_a_line_and_of_noise() {
        let pts: Vec<(f64, f64)> = (-3..=10).map(|k| (10.0 * k as f64, 0.5 - 0.00085 * 10.0 * k as f64)).collect();
        assert!((ls_slope(&pts) - -0.00085).abs() < 1e-12);
        // symmetric bumps about a line leave its slope
        let bumped: Vec<(f64, f64)> = pts.iter().enumerate().map(|(i, &(x, y))| (x, y + if i % 2 == 0 { 1e-3 } else { -1e-3 })).collect();
        assert!((ls_slope(&bumped) - -0.00085).abs() < 2e-5);
        assert!(ls_slope(&[(1.0, 1.0)]).is_nan());
        assert!(ls_slope(&[(1.0, 1.0), (1.0, 2.0)]).is_nan());
        assert!(ls_slope(&[(1.0, 1.0), (2.0, f64::NAN)]).is_nan());
    }

    #[test]
    fn coverage_inside_when_both_ends_covered() {
        let p = coverage_point(&[-0.3, -0.8, -1.5]);
        // shallow margin 0.1, steep 0.3: the shallow end is the nearer
        assert!((p - -0.5).abs() < 1e-12, "{p}");
        assert!(range_passes(p));
        let p = coverage_point(&[-0.1, -1.25]);
        assert!((p - -1.15).abs() < 1e-12, "{p}");
        assert!(range_passes(p));
    }

    #[test]
    fn coverage_just_past_each_end() {
        // shallow end: the shallowest code exactly at -0.4 passes, 0.001 short fails
        let at = coverage_point(&[-0.4, -1.5]);
        assert_eq!(at, -0.4);
        assert!(range_passes(at));
        let past = coverage_point(&[-0.401, -1.5]);
        assert!(past > -0.4 && (past - -0.399).abs() < 1e-9, "{past}");
        assert!(!range_passes(past));
        // a welded-on MP0' that kills the shallow codes: the point rises above -0.4
        assert!(coverage_point(&[-0.9, -1.0, -1.5]) > -0.4);
        // steep end: exactly -1.2 passes, 0.001 short fails
        let at = coverage_point(&[-0.2, -1.2]);
        assert_eq!(at, -1.2);
        assert!(range_passes(at));
        let past = coverage_point(&[-0.2, -1.199]);
        assert!(past < -1.2 && (past - -1.201).abs() < 1e-9, "{past}");
        assert!(!range_passes(past));
        // both ends short: the worse one shows
        let p = coverage_point(&[-0.45, -1.19]);
        assert!((p - -0.35).abs() < 1e-9, "{p}");
        assert!(coverage_point(&[-0.3, f64::NAN]).is_nan());
        assert!(coverage_point(&[]).is_nan());
    }

    #[test]
    fn tracking_against_the_programmed_line() {
        // trips exactly on the line: 0
        let line: Vec<(f64, f64)> = [-30.0, 27.0, 100.0].iter().map(|&t| (t, -0.4 + 0.85e-3 * -(t - 27.0))).collect();
        assert!(track_mv(&line, -0.4, -0.85) < 1e-9);
        // one point 30 mV off: exactly at the limit passes, 0.001 mV more fails
        let op = Op::AbsLe(30.0);
        let mut off = line.clone();
        off[2].1 -= 0.030;
        let t = track_mv(&off, -0.4, -0.85);
        assert!((t - 30.0).abs() < 1e-9, "{t}");
        assert!(op.passes(30.0).unwrap());
        off[2].1 -= 0.000_001;
        let t = track_mv(&off, -0.4, -0.85);
        assert!((t - 30.001).abs() < 1e-9 && !op.passes(t).unwrap(), "{t}");
        // a TC other than the nominal one shows as the end points' distance
        assert!((track_mv(&line, -0.4, -0.75) - 7.3).abs() < 1e-9);
        assert!(track_mv(&[(27.0, f64::NAN)], -0.4, -0.85).is_nan());
    }

    #[test]
    fn sigma_and_extremes() {
        assert!((sigma(&[1.0, 2.0, 3.0, 4.0]) - (5.0f64 / 3.0).sqrt()).abs() < 1e-12);
        assert!(sigma(&[1.0]).is_nan());
        assert!(max_all([1.0, f64::NAN, 3.0]).is_nan());
        assert_eq!(max_all([1.0, 3.0, 2.0]), 3.0);
        assert_eq!(min_all([1.0, 3.0, -2.0]), -2.0);
        assert!(max_all(Vec::<f64>::new()).is_nan());
    }
}
