//! What the detector part fits by hand, as plain functions on numbers (unit-tested on synthetic
//! data in `tests.rs`): interpolation on a swept curve, the trip point of the pair, straight-line
//! fits, the square-law threshold, the tracking error against a programmed line and the trim
//! codes' coverage of the brief's TC range.

/// y at x on a sampled curve (x strictly monotonic, either direction), linear between samples;
/// None outside the samples.
pub fn interp(xs: &[f64], ys: &[f64], x: f64) -> Option<f64> {
    if xs.len() < 2 || xs.len() != ys.len() {
        return None;
    }
    for i in 0..xs.len() - 1 {
        let (a, b) = (xs[i], xs[i + 1]);
        let (lo, hi) = if a <= b { (a, b) } else { (b, a) };
        if x >= lo && x <= hi && hi > lo {
            let f = (x - a) / (b - a);
            return Some(ys[i] + f * (ys[i + 1] - ys[i]));
        }
    }
    None
}

/// The trip point of the pair: the VBB at which Vo crosses `tap`, on a VBB sweep (`vbb` any
/// order, `vo` of the same length). Vo rises with VBB (MP1 conducts less); the first crossing
/// from the deep end is taken, None when the tap is outside the swept Vo.
pub fn trip(vbb: &[f64], vo: &[f64], tap: f64) -> Option<f64> {
    if vbb.len() < 2 || vbb.len() != vo.len() {
        return None;
    }
    let mut idx: Vec<usize> = (0..vbb.len()).collect();
    idx.sort_by(|&a, &b| vbb[a].total_cmp(&vbb[b]));
    for w in idx.windows(2) {
        let (i, j) = (w[0], w[1]);
        let (a, b) = (vo[i] - tap, vo[j] - tap);
        if a == 0.0 {
            return Some(vbb[i]);
        }
        if a < 0.0 && b >= 0.0 {
            return Some(vbb[i] + (vbb[j] - vbb[i]) * (-a) / (b - a));
        }
    }
    None
}

/// Least-squares straight line y = slope·x + intercept; None for fewer than two distinct x.
pub fn line(xs: &[f64], ys: &[f64]) -> Option<(f64, f64)> {
    let n = xs.len() as f64;
    if xs.len() < 2 || xs.len() != ys.len() {
        return None;
    }
    let (mx, my) = (xs.iter().sum::<f64>() / n, ys.iter().sum::<f64>() / n);
    let sxx: f64 = xs.iter().map(|x| (x - mx).powi(2)).sum();
    if sxx <= 0.0 {
        return None;
    }
    let sxy: f64 = xs.iter().zip(ys).map(|(x, y)| (x - mx) * (y - my)).sum();
    let slope = sxy / sxx;
    Some((slope, my - slope * mx))
}

/// Square-law threshold of a diode-connected device (|Vds| = |Vgs|, saturation): the tangent of
/// sqrt(Id) against Vsg at its steepest point, extrapolated to zero current. `vsg` ascending or
/// not; `id` positive, samples below a thousandth of the largest current left out. The slope is
/// taken over three samples so that a single noisy point does not set it.
pub fn vt_sqrt(vsg: &[f64], id: &[f64]) -> Option<f64> {
    if vsg.len() < 5 || vsg.len() != id.len() {
        return None;
    }
    // leakage and noise at the bottom of the sweep are not the square law: only currents above
    // a thousandth of the largest take part
    let top = id.iter().copied().filter(|x| x.is_finite()).fold(0.0, f64::max);
    let mut p: Vec<(f64, f64)> = vsg.iter().zip(id).filter(|(_, i)| **i > 1e-3 * top).map(|(&v, &i)| (v, i.sqrt())).collect();
    if p.len() < 5 {
        return None;
    }
    p.sort_by(|a, b| a.0.total_cmp(&b.0));
    let mut best: Option<(f64, f64, f64)> = None; // slope, v, s
    for i in 1..p.len() - 1 {
        let s = (p[i + 1].1 - p[i - 1].1) / (p[i + 1].0 - p[i - 1].0);
        if best.is_none_or(|b| s > b.0) {
            best = Some((s, p[i].0, p[i].1));
        }
    }
    let (s, v, q) = best?;
    if s <= 0.0 {
        return None;
    }
    Some(v - q / s)
}

/// The largest deviation of `vbb(T)` from the programmed line through (`t0`, `v0`) with slope
/// `tc` (V/°C), over the given temperatures.
pub fn track_err(temps: &[f64], vbb: &[f64], t0: f64, v0: f64, tc: f64) -> f64 {
    temps.iter().zip(vbb).map(|(t, v)| (v - (v0 + tc * (t - t0))).abs()).fold(0.0, f64::max)
}

/// One code's TC at one corner, mV/°C.
#[derive(Clone, Debug, PartialEq)]
pub struct CodeTc {
    pub corner: String,
    pub code: usize,
    pub tc: f64,
}

/// Where the trim codes reach at the corner that reaches least: the shallowest TC on offer at
/// the worst corner for the shallow end (the largest TC of that corner, the smallest such over
/// corners) and the steepest on offer at the worst corner for the steep end.
#[derive(Clone, Debug, PartialEq)]
pub struct Coverage {
    /// (corner, code, TC) of the shallow end.
    pub shallow: CodeTc,
    /// (corner, code, TC) of the steep end.
    pub steep: CodeTc,
    /// How far past the range each end reaches, mV/°C (positive = covered).
    pub shallow_margin: f64,
    pub steep_margin: f64,
}

impl Coverage {
    /// The end nearer to failing: its code's TC is the prediction of `tc_range`.
    pub fn worst(&self) -> (&CodeTc, f64) {
        if self.shallow_margin <= self.steep_margin {
            (&self.shallow, self.shallow_margin)
        } else {
            (&self.steep, self.steep_margin)
        }
    }
}

/// The code TC nearest each end of `lo..hi` from inside the range, at the corner where it lies
/// farthest from its end: what a trim can set at the row's ends, the tc_range prediction (inside
/// the range whenever the codes cover it; how far inside says how fine the code step is).
pub fn nearest_inside(tcs: &[CodeTc], lo: f64, hi: f64) -> Option<(CodeTc, f64)> {
    let mut corners: Vec<&str> = tcs.iter().map(|c| c.corner.as_str()).collect();
    corners.sort();
    corners.dedup();
    let mut worst: Option<(CodeTc, f64)> = None;
    for c in corners {
        for end in [lo, hi] {
            let best = tcs.iter().filter(|t| t.corner == c && t.tc >= lo && t.tc <= hi).min_by(|a, b| (a.tc - end).abs().total_cmp(&(b.tc - end).abs()))?;
            let d = (best.tc - end).abs();
            if worst.as_ref().is_none_or(|w| d > w.1) {
                worst = Some((best.clone(), d));
            }
        }
    }
    worst
}

/// Do the codes cover `lo..hi` mV/°C (lo the steep end, e.g. -1.2; hi the shallow one, -0.4)
/// at every corner, each end reached with at least `margin` to spare? Ok with the ends that
/// reach least, or Err naming the corner and end that fall short.
pub fn coverage(tcs: &[CodeTc], lo: f64, hi: f64, margin: f64) -> Result<Coverage, String> {
    let mut corners: Vec<&str> = tcs.iter().map(|c| c.corner.as_str()).collect();
    corners.dedup();
    corners.sort();
    corners.dedup();
    if corners.is_empty() {
        return Err("coverage: no codes".into());
    }
    let mut shallow: Option<CodeTc> = None;
    let mut steep: Option<CodeTc> = None;
    for corner in &corners {
        let of: Vec<&CodeTc> = tcs.iter().filter(|c| c.corner == *corner && c.tc.is_finite()).collect();
        let top = of.iter().max_by(|a, b| a.tc.total_cmp(&b.tc)).ok_or_else(|| format!("coverage: no finite TC at {corner}"))?;
        let bottom = of.iter().min_by(|a, b| a.tc.total_cmp(&b.tc)).unwrap();
        if shallow.as_ref().is_none_or(|s| top.tc < s.tc) {
            shallow = Some((*top).clone());
        }
        if steep.as_ref().is_none_or(|s| bottom.tc > s.tc) {
            steep = Some((*bottom).clone());
        }
    }
    let (shallow, steep) = (shallow.unwrap(), steep.unwrap());
    let (sm, dm) = (shallow.tc - hi, lo - steep.tc);
    if sm < margin {
        return Err(format!(
            "trim codes miss the shallow end at {}: the shallowest code ({}) gives {:.3} mV/°C, needed >= {:.3} ({hi} plus the {margin} margin)",
            shallow.corner,
            shallow.code,
            shallow.tc,
            hi + margin
        ));
    }
    if dm < margin {
        return Err(format!(
            "trim codes miss the steep end at {}: the steepest code ({}) gives {:.3} mV/°C, needed <= {:.3} ({lo} less the {margin} margin)",
            steep.corner,
            steep.code,
            steep.tc,
            lo - margin
        ));
    }
    Ok(Coverage {
        shallow,
        steep,
        shallow_margin: sm,
        steep_margin: dm,
    })
}

/// The nearest of `n + 1` equally spaced ratios 0, 1/n, .., 1 to `k`: (tap index, ratio).
pub fn nearest_ratio(k: f64, n: usize) -> (usize, f64) {
    let i = (k * n as f64).round().clamp(0.0, n as f64) as usize;
    (i, i as f64 / n as f64)
}

/// Smallest and largest of the finite values.
pub fn span(it: impl IntoIterator<Item = f64>) -> (f64, f64) {
    it.into_iter().filter(|x| x.is_finite()).fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), x| (a.min(x), b.max(x)))
}

/// Mean and sample standard deviation (n - 1) of Monte Carlo copies; a single copy has σ 0.
pub fn mean_sd(v: &[f64]) -> (f64, f64) {
    let mean = v.iter().sum::<f64>() / v.len().max(1) as f64;
    let n = v.len().max(2) as f64;
    (mean, (v.iter().map(|x| (x - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt())
}
