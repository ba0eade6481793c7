//! Second read deck: the cells' state set by `.ic` (no writes), every column of a row read at
//! once behind one global precharge, and the differential found by `meas ... when` (the time at
//! which BL - BLB reaches a level) rather than sampled at a fixed time.
//!
//! For each cell it measures, from the moment its word line starts to rise:
//! - `reach`: the time to reach the primary bench's reported weakest differential at this corner
//!   (signed for the stored bit): equal to the primary's sampling delay if both decks agree;
//! - `t_fix`: the time to reach a fixed `FIX_MV`, which ranks the corners on its own;
//! - `t_thr`: the time to reach the table's read limit; later than the sampling delay (or never)
//!   is a failed read.

use std::fmt::Write;
use std::path::Path;

use super::super::deck::control_end;
use super::super::pattern::checker;
use super::nodes::Storage;
use super::XRun;

/// Timing of the second deck, ps: settle with every bit line precharged, then one slot a row.
const SETTLE_PS: u64 = 500;
const SLOT_PS: u64 = 2000;
/// Within a slot: precharge opens at 0, the word line starts to rise at `WL_AT`, falls
/// `WL_WIDTH` later, precharge closes at `PCH_BACK`.
const WL_AT_PS: u64 = 200;
const WL_WIDTH_PS: u64 = 1000;
const PCH_BACK_PS: u64 = 1400;
// Word-line and precharge edges, ps: the same slew as the primary bench's drivers.
use super::super::wave::EDGE_PS;
/// A fixed level whose reach time ranks the corners, mV.
pub const FIX_MV: f64 = 100.0;

/// Bit of cell (row, col) in pattern `p` (0 = the primary bench's checkerboard, 1 = its inverse).
pub fn bit(p: usize, row: usize, col: usize) -> bool {
    checker(row, col) != (p == 1)
}

fn wl_start(row: usize) -> u64 {
    SETTLE_PS + row as u64 * SLOT_PS + WL_AT_PS
}

/// The deck. `level_mv`: the primary's weakest read differential at this corner; `thr_mv`: the
/// table's read limit.
pub fn deck(x: &XRun, cells: &[Storage], rows: usize, cols: usize, level_mv: f64, thr_mv: f64, load_ff: u32) -> String {
    let p = x.pattern;
    let mut s = String::new();
    let _ = writeln!(s, "* cross-check read deck (pattern {p}: {}), {} view, {} {} C, VBB {} V", if p == 0 { "checkerboard" } else { "inverse checkerboard" }, x.view, x.pvt.section, x.pvt.temp, x.vbb);
    let _ = writeln!(s, "* written by `wbr xcheck`; run by hand with: ngspice -b {}\n", super::DECK);
    let _ = writeln!(s, ".lib {} {}", x.lib.display(), x.pvt.section);
    let _ = writeln!(s, ".include {}", x.netlist.display());
    let _ = writeln!(s, ".temp {}\n.option method=gear\n", x.pvt.temp);
    let _ = writeln!(s, "vsupply vdd 0 {v}\nvground vss 0 0\nvwell vbb 0 {}\nvpre pre 0 {v}", x.vbb, v = x.pvt.vdd);
    let end = SETTLE_PS + rows as u64 * SLOT_PS;
    // one global precharge: closed (1) except from each slot start to PCH_BACK
    let mut pch = String::from("0p 1");
    for r in 0..rows {
        let t = SETTLE_PS + r as u64 * SLOT_PS;
        let _ = write!(pch, " {t}p 1 {}p 0 {}p 0 {}p 1", t + EDGE_PS, t + PCH_BACK_PS, t + PCH_BACK_PS + EDGE_PS);
    }
    let _ = writeln!(s, "vpch pch 0 pwl({pch})\n.model pchsw sw vt=0.5 vh=0 ron=100 roff=1e12");
    for c in 0..cols {
        for line in [format!("bl{c}"), format!("blb{c}")] {
            let _ = writeln!(s, "s_{line} {line} pre pch 0 pchsw\nc_{line} {line} 0 {load_ff}f");
        }
    }
    for r in 0..rows {
        let _ = writeln!(s, "vwl{r} wl{r} 0 pulse(0 {} {}p {EDGE_PS}p {EDGE_PS}p {}p 1)", x.pvt.vdd, wl_start(r), WL_WIDTH_PS - EDGE_PS);
    }
    let _ = writeln!(s, "xdut {} array", x.ports.join(" "));
    let mut ic = String::from(".ic");
    for cell in cells {
        let (q, qb) = if bit(p, cell.row, cell.col) { (x.pvt.vdd, 0.0) } else { (0.0, x.pvt.vdd) };
        let _ = write!(ic, " v({})={q} v({})={qb}", cell.q, cell.qb);
    }
    let _ = writeln!(s, "{ic}\n.control\nset num_threads=1\ntran 5p {end}p");
    let _ = writeln!(s, "echo \"# results\" > {}", super::RESULTS);
    for c in 0..cols {
        let _ = writeln!(s, "let dv{c} = v(bl{c}) - v(blb{c})");
    }
    for cell in cells {
        let (r, c) = (cell.row, cell.col);
        let sign = if bit(p, r, c) { 1.0 } else { -1.0 };
        let td = wl_start(r);
        for (name, mv) in [("reach", level_mv), ("fix", FIX_MV), ("thr", thr_mv)] {
            let _ = writeln!(s, "meas tran {name}_{r}_{c} when dv{c}={:.6} td={td}p", sign * mv / 1000.0);
            let _ = writeln!(s, "echo \"{name} {r} {c} {td} $&{name}_{r}_{c}\" >> {}", super::RESULTS);
        }
    }
    s + &control_end()
}

/// One read of the second deck: times from word-line start, ps (None: the level was never reached).
#[derive(Clone, Debug)]
pub struct Read {
    pub row: usize,
    pub col: usize,
    pub reach_ps: Option<f64>,
    pub fix_ps: Option<f64>,
    pub thr_ps: Option<f64>,
}

/// Parse a finished read deck.
pub fn result(dir: &Path) -> Result<Vec<Read>, String> {
    let lines = super::results(dir)?;
    let mut reads: Vec<Read> = vec![];
    for l in &lines {
        let [name, r, c, td, rest @ ..] = l.as_slice() else { continue };
        let (Ok(row), Ok(col), Ok(td)) = (r.parse::<usize>(), c.parse::<usize>(), td.parse::<f64>()) else { continue };
        let t = rest.first().and_then(|v| v.parse::<f64>().ok()).map(|t| t * 1e12 - td);
        let i = match reads.iter().position(|x| x.row == row && x.col == col) {
            Some(i) => i,
            None => {
                reads.push(Read { row, col, reach_ps: None, fix_ps: None, thr_ps: None });
                reads.len() - 1
            }
        };
        match name.as_str() {
            "reach" => reads[i].reach_ps = t,
            "fix" => reads[i].fix_ps = t,
            "thr" => reads[i].thr_ps = t,
            _ => {}
        }
    }
    Ok(reads)
}
