//! The pump's charge model, pure functions fed by the runs.
//!
//! Depth `x = -VBB` (V, positive when the well is below ground). A clock cycle of the
//! cross-coupled pump is two half-cycles; in each one branch's flying capacitor shares charge
//! with the well. The runs give the charge `Q(x)` the pump takes out of the well per cycle
//! with the well held at depth `x` (both branches), the clock frequency `f`, the well's
//! capacitance `C(x)` and its leakage `I(x)` (current into the well, pushing VBB up).
//!
//! ```text
//! pump-down, one half-cycle:   x' = x + (Q(x)/2 - I(x)/(2 f)) / C(x)
//! ripple, p-p:                 h + Q(x)/C(x) * (f td + 1/2)
//! ```

/// Linear interpolation in `t`, a table of (x, y) sorted by x; beyond its ends the end
/// segments are extended.
pub fn interp(t: &[(f64, f64)], x: f64) -> f64 {
    match t.len() {
        0 => f64::NAN,
        1 => t[0].1,
        n => {
            let i = t.iter().position(|p| p.0 > x).unwrap_or(n).clamp(1, n - 1);
            let ((x0, y0), (x1, y1)) = (t[i - 1], t[i]);
            if x1 == x0 { y0 } else { y0 + (y1 - y0) * (x - x0) / (x1 - x0) }
        }
    }
}

/// The pump at one corner: charge out of the well per cycle against depth (C) of the keeper
/// (always running with the clock) and of the boost (joining after `boost_after` cycles of
/// uninterrupted clock; none when empty), and the clock, Hz.
#[derive(Clone, Debug)]
pub struct Pump {
    pub q: Vec<(f64, f64)>,
    pub boost: Vec<(f64, f64)>,
    pub boost_after: usize,
    pub f: f64,
}

/// The well at one corner: capacitance (F) and leakage into it (A), each against depth.
#[derive(Clone, Debug)]
pub struct Well {
    pub c: Vec<(f64, f64)>,
    pub i: Vec<(f64, f64)>,
}

impl Pump {
    /// One pump, no boost.
    pub fn single(q: Vec<(f64, f64)>, f: f64) -> Pump {
        Pump { q, boost: vec![], boost_after: 0, f }
    }
    /// The keeper's charge per cycle at depth `x`, C.
    pub fn q(&self, x: f64) -> f64 {
        interp(&self.q, x)
    }
    /// The boost's, C (0 without one).
    pub fn q_boost(&self, x: f64) -> f64 {
        if self.boost.is_empty() { 0.0 } else { interp(&self.boost, x) }
    }
    /// The keeper's average current out of the well at depth `x`, A.
    pub fn current(&self, x: f64) -> f64 {
        self.f * self.q(x)
    }
    /// Keeper and boost together, A.
    pub fn current_all(&self, x: f64) -> f64 {
        self.f * (self.q(x) + self.q_boost(x))
    }
}

/// Pump-down from `x = 0` with the clock running from t = 0, one half-cycle a step: the (t, x)
/// trace until `x >= x_end` or `t >= t_max` (or the pump stalls: a step that no longer
/// deepens the well once the boost, if any, has joined).
pub fn pumpdown(p: &Pump, w: &Well, x_end: f64, t_max: f64) -> Vec<(f64, f64)> {
    let dt = 0.5 / p.f;
    let (mut t, mut x) = (0.0, 0.0);
    let mut trace = vec![(t, x)];
    let mut n = 0usize;
    while x < x_end && t < t_max {
        let boosting = n >= 2 * p.boost_after;
        let q = p.q(x) + if boosting { p.q_boost(x) } else { 0.0 };
        let dx = (q / 2.0 - interp(&w.i, x) * dt) / interp(&w.c, x);
        if dx <= 0.0 && (boosting || p.boost.is_empty()) {
            break;
        }
        x += dx.max(0.0);
        t += dt;
        n += 1;
        trace.push((t, x));
    }
    trace
}

/// When a trace first reaches depth `x` (interpolated between its steps).
pub fn crossing(trace: &[(f64, f64)], x: f64) -> Option<f64> {
    trace.windows(2).find(|w| w[0].1 < x && w[1].1 >= x).map(|w| w[0].0 + (w[1].0 - w[0].0) * (x - w[0].1) / (w[1].1 - w[0].1))
}

/// Open-loop reach (OSC_ON stuck high, so the boost runs too): the depth at which the pump's
/// current equals the leakage, searched up to `x_hi`; `x_hi` when the pump still gains there,
/// 0 when it cannot start.
pub fn reach(p: &Pump, w: &Well, x_hi: f64) -> f64 {
    let net = |x: f64| p.current_all(x) - interp(&w.i, x);
    if net(0.0) <= 0.0 {
        return 0.0;
    }
    if net(x_hi) > 0.0 {
        return x_hi;
    }
    let (mut lo, mut hi) = (0.0, x_hi);
    for _ in 0..60 {
        let m = 0.5 * (lo + hi);
        if net(m) > 0.0 { lo = m } else { hi = m }
    }
    0.5 * (lo + hi)
}

/// Regulated ripple, p-p (V): hysteresis `h`, plus the overshoot while the loop's delay `td`
/// lets the pump run on (slope `f Q / C`), plus one half-cycle step `Q / 2C` (the pump moves
/// the well in steps, and the last one may land anywhere). The leakage's rise during the
/// delay and its fall are equal and cancel in the p-p figure:
///
/// ```text
/// bottom = Vlo - td (fQ - I)/C - Q/2C,   top = Vhi + td I/C   =>   p-p = h + Q/C (f td + 1/2)
/// ```
pub fn ripple(q: f64, c: f64, f: f64, td: f64, h: f64) -> f64 {
    h + q / c * (f * td + 0.5)
}

/// The loop ripple by brute force, for checking `ripple` (a unit test): a comparator with hysteresis `h`
/// around depth `x_set` (pump on below `x_set - h/2`, off beyond `x_set + h/2`) whose output
/// reaches the pump `td` later; the pump moves `q/2` a half-cycle (its clock starts when
/// enabled), constant leakage `i` and capacitance `c`. The p-p swing of x after settling.
#[cfg(test)]
pub fn loop_ripple(q: f64, c: f64, f: f64, i: f64, td: f64, h: f64, x_set: f64) -> f64 {
    let half = 0.5 / f;
    // time resolution: a small fraction of the half-cycle and of the delay
    let dt = (half / 50.0).min(if td > 0.0 { td / 50.0 } else { f64::INFINITY });
    let n_delay = (td / dt).round() as usize;
    let (lo, hi) = (x_set - h / 2.0, x_set + h / 2.0);
    let mut x = x_set;
    let mut want = false; // comparator output
    let mut hist = std::collections::VecDeque::from(vec![false; n_delay]);
    let mut since = 0.0; // time since the clock started
    let mut on = false;
    let (mut xmin, mut xmax) = (f64::INFINITY, f64::NEG_INFINITY);
    let steps = ((200.0 * (half + td) + 20.0 * h * c / i.max(1e-30)).max(2e4 * dt) / dt) as usize;
    let steps = steps.min(20_000_000);
    for k in 0..steps {
        if x < lo {
            want = true;
        } else if x > hi {
            want = false;
        }
        hist.push_back(want);
        let enabled = hist.pop_front().unwrap_or(false);
        if enabled && !on {
            since = 0.0;
        }
        on = enabled;
        x -= i * dt / c;
        if on {
            since += dt;
            if since >= half - 1e-15 * half {
                x += q / 2.0 / c;
                since -= half;
            }
        }
        if k > steps / 2 {
            xmin = xmin.min(x);
            xmax = xmax.max(x);
        }
    }
    xmax - xmin
}

/// Least-squares line through `pts`: (intercept, slope).
pub fn fit_line(pts: &[(f64, f64)]) -> (f64, f64) {
    let n = pts.len() as f64;
    let (sx, sy) = pts.iter().fold((0.0, 0.0), |a, p| (a.0 + p.0, a.1 + p.1));
    let (mx, my) = (sx / n, sy / n);
    let sxx: f64 = pts.iter().map(|p| (p.0 - mx).powi(2)).sum();
    let sxy: f64 = pts.iter().map(|p| (p.0 - mx) * (p.1 - my)).sum();
    let b = if sxx > 0.0 { sxy / sxx } else { 0.0 };
    (my - b * mx, b)
}
