//! Reading a finished deck's output: the `wrdata` tables (one scale column, then one column per
//! vector, names on the first line) and the curves and figures of the point.

use std::path::Path;

use super::curve::{Butterfly, Lobes, Vtc};
use super::deck::{self, LEVEL_BL_STEP, LEVEL_IN_STEP, STEP};
use super::{seevinck, square, write};

/// A `wrdata` table: column names and columns.
struct Table {
    names: Vec<String>,
    cols: Vec<Vec<f64>>,
}

fn table(dir: &Path, file: &str, want: &[&str], rows: usize) -> Result<Table, String> {
    let path = dir.join(file);
    let text = std::fs::read_to_string(&path).map_err(|_| format!("no {file}: the deck did not reach its sweep (see ngspice.log)"))?;
    let mut lines = text.lines().filter(|l| !l.trim().is_empty());
    let names: Vec<String> = lines.next().unwrap_or("").split_whitespace().map(str::to_ascii_lowercase).collect();
    if names.len() != want.len() + 1 || names[1..].iter().zip(want).any(|(n, w)| n != w) {
        return Err(format!("{file}: columns {names:?}, expected the sweep and {want:?}"));
    }
    let mut cols = vec![vec![]; names.len()];
    for (k, l) in lines.enumerate() {
        let v: Vec<f64> = l.split_whitespace().map(|w| w.parse::<f64>().map_err(|_| format!("{file}:{}: '{w}' is not a number", k + 2))).collect::<Result<_, _>>()?;
        if v.len() != names.len() {
            return Err(format!("{file}:{}: {} values, expected {}", k + 2, v.len(), names.len()));
        }
        for (c, x) in cols.iter_mut().zip(v) {
            c.push(x);
        }
    }
    if cols[0].len() != rows {
        return Err(format!("{file}: {} rows, expected {rows} (the sweep stopped early? see ngspice.log)", cols[0].len()));
    }
    Ok(Table { names, cols })
}

/// The curves one deck measured.
#[derive(Clone, Debug)]
pub struct Curves {
    pub hold: Butterfly,
    pub read: Butterfly,
    /// Whole-cell write sweep: BL (falling), Q, QB.
    pub write: [Vec<f64>; 3],
    /// Half-cell 0 at each BL level of the second write method.
    pub levels: Vec<(f64, Vtc)>,
}

/// Read the curves of a finished deck in `dir`, swept to the point's supply `vdd`.
pub fn curves(dir: &Path, vdd: f64) -> Result<Curves, String> {
    crate::bench::deck::read_results(dir)?;
    let n = deck::points(vdd, STEP);
    let b = table(dir, deck::BUTTERFLY_FILE, &["v(hold_q)", "v(hold_qb)", "v(read_q)", "v(read_qb)"], n)?;
    let s = &b.cols[0];
    let vtc = |c: usize| Vtc::new(s.clone(), b.cols[c].clone()).map_err(|e| format!("{}, {}: {e}", deck::BUTTERFLY_FILE, b.names[c]));
    let hold = Butterfly { a: vtc(1)?, b: vtc(2)? };
    let read = Butterfly { a: vtc(3)?, b: vtc(4)? };
    let w = table(dir, deck::WRITE_FILE, &["v(w_q)", "v(w_qb)"], n)?;
    let write = [w.cols[0].clone(), w.cols[1].clone(), w.cols[2].clone()];
    let (ni, nb) = (deck::points(vdd, LEVEL_IN_STEP), deck::points(vdd, LEVEL_BL_STEP));
    let l = table(dir, deck::LEVELS_FILE, &["v(x_q)"], ni * nb)?;
    let mut levels = vec![];
    for k in 0..nb {
        let r = k * ni..(k + 1) * ni;
        let a = Vtc::new(l.cols[0][r.clone()].to_vec(), l.cols[1][r].to_vec()).map_err(|e| format!("{}, level {k}: {e}", deck::LEVELS_FILE))?;
        levels.push(((k as f64 * LEVEL_BL_STEP).min(vdd), a));
    }
    Ok(Curves { hold, read, write, levels })
}

/// Every figure of one point, by both methods, volts.
#[derive(Clone, Debug)]
pub struct Figures {
    pub read: [Lobes; 2],
    pub hold: [Lobes; 2],
    /// Write trip: primary (whole-cell DC), second (half-cell lobes).
    pub write: [f64; 2],
}

pub fn figures(c: &Curves) -> Result<Figures, String> {
    Ok(Figures {
        read: [seevinck::lobes(&c.read), square::lobes(&c.read)],
        hold: [seevinck::lobes(&c.hold), square::lobes(&c.hold)],
        write: [write::trip_primary(&c.write[0], &c.write[1], &c.write[2])?, write::trip_second(&c.levels, &c.read.b)?],
    })
}
