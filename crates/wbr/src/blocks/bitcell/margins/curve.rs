//! Transfer curves of the half-cells and the butterfly they make in the (Q, QB) plane.
//!
//! Half-cell 0 drives Q from its input QB: curve A, the points (x, y) = (f0(s), s). Half-cell 1
//! drives QB from its input Q: curve B, the points (s, f1(s)). Each is sampled at the sweep's
//! inputs s, and taken as piecewise linear between samples by both methods.
//!
//! The two lobes: the Q-high lobe lies right of the diagonal (Q > QB), between B below and A
//! above; the Q-low lobe left of it, between A below and B above. The static noise margin of a
//! lobe is the side of the largest square with sides parallel to the axes that fits in it; the
//! cell's is that of the smaller lobe.

/// Output against input of one half-cell, in sweep order (input increasing), volts.
#[derive(Clone, Debug, PartialEq)]
pub struct Vtc {
    pub input: Vec<f64>,
    pub output: Vec<f64>,
}

impl Vtc {
    /// A curve from samples; the input must increase strictly.
    pub fn new(input: Vec<f64>, output: Vec<f64>) -> Result<Vtc, String> {
        if input.len() != output.len() || input.len() < 3 {
            return Err(format!("a transfer curve needs at least 3 samples of input and output ({} and {})", input.len(), output.len()));
        }
        if input.windows(2).any(|w| w[1] <= w[0]) || input.iter().chain(&output).any(|v| !v.is_finite()) {
            return Err("a transfer curve's input must increase from sample to sample, every value finite".into());
        }
        Ok(Vtc { input, output })
    }

    /// The output at input `x`, linear between samples, held at the ends.
    pub fn at(&self, x: f64) -> f64 {
        let n = self.input.len();
        if x <= self.input[0] {
            return self.output[0];
        }
        if x >= self.input[n - 1] {
            return self.output[n - 1];
        }
        let i = self.input.partition_point(|&s| s <= x).clamp(1, n - 1);
        let (x0, x1, y0, y1) = (self.input[i - 1], self.input[i], self.output[i - 1], self.output[i]);
        y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    }
}

/// The two half-cells of one condition (hold, read, or write at one bit-line level).
#[derive(Clone, Debug, PartialEq)]
pub struct Butterfly {
    /// Half-cell 0: Q = f0(QB).
    pub a: Vtc,
    /// Half-cell 1: QB = f1(Q).
    pub b: Vtc,
}

impl Butterfly {
    /// Curve A as (Q, QB) points.
    pub fn points_a(&self) -> Vec<(f64, f64)> {
        self.a.input.iter().zip(&self.a.output).map(|(&s, &f)| (f, s)).collect()
    }
    /// Curve B as (Q, QB) points.
    pub fn points_b(&self) -> Vec<(f64, f64)> {
        self.b.input.iter().zip(&self.b.output).map(|(&s, &f)| (s, f)).collect()
    }
}

/// The largest square of each lobe, side in volts, and where it sits (lower-left corner).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Lobes {
    /// Q-high lobe (Q > QB).
    pub q1: f64,
    /// Q-low lobe (Q < QB).
    pub q0: f64,
    /// Lower-left corners of the two squares, (Q, QB), for drawing.
    pub at_q1: (f64, f64),
    pub at_q0: (f64, f64),
}

impl Lobes {
    /// The cell's SNM: the smaller lobe's square, 0 when a lobe is missing.
    pub fn snm(&self) -> f64 {
        self.q1.min(self.q0).max(0.0)
    }
}
