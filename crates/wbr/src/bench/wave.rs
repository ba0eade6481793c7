//! Piecewise-linear waveforms from timed level changes. Times in picoseconds (integers, so decks
//! are identical from run to run); every change is a ramp of `EDGE_PS`.

/// Rise and fall time of every bench waveform, ps.
pub const EDGE_PS: u64 = 50;

pub struct Wave {
    points: Vec<(u64, f64)>,
}

impl Wave {
    /// A waveform that starts at `v0` volts at time 0.
    pub fn new(v0: f64) -> Wave {
        Wave { points: vec![(0, v0)] }
    }

    fn last(&self) -> (u64, f64) {
        *self.points.last().expect("a wave always has its start point")
    }

    /// From time `t` (ps) ramp to `v` volts. Changes must come in time order.
    pub fn to(&mut self, t: u64, v: f64) {
        let (t_last, v_last) = self.last();
        if v == v_last {
            return;
        }
        assert!(t >= t_last, "wave events out of order: {t} ps after {t_last} ps");
        if t > t_last {
            self.points.push((t, v_last));
        }
        self.points.push((t + EDGE_PS, v));
    }

    /// The ngspice `PWL(...)` text, a few points per continuation line.
    pub fn pwl(&self) -> String {
        let pts: Vec<String> = self.points.iter().map(|(t, v)| format!("{t}p {v}")).collect();
        let lines: Vec<String> = pts.chunks(6).map(|c| c.join("  ")).collect();
        format!("PWL({})", lines.join("\n+     "))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ramps_only_on_change() {
        let mut w = Wave::new(0.0);
        w.to(100, 1.2);
        w.to(200, 1.2);
        w.to(300, 0.0);
        assert_eq!(w.pwl(), "PWL(0p 0  100p 0  150p 1.2  300p 1.2  350p 0)");
    }
}
