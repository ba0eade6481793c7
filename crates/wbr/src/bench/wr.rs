//! The write-and-read pattern bench.
//!
//! Pattern: every cell in turn is written 1, read, read again, written 0, read, read again
//! (other columns held precharged, so the selected row's other cells are half-selected on every
//! access); then a checkerboard is written a row at a time and every cell read once more.
//! Arrays of more than `FULL_PATTERN_CELLS` cells march their four corner cells and read the
//! checkerboard back from their first and last words.
//! Only the bit lines are observed: a read is BL - BLB at the sampling point. A check fails
//! when the differential has the wrong sign (wrong write, or a destructive earlier read), is
//! smaller than the table's `array.read_dv_<view>` limit (`BenchArgs::dv_min_mv`, read from
//! spec/table.tsv, the one source), or could not be measured.

use std::fmt::Write;

use super::cli::BenchArgs;
use super::deck;
use super::pattern::{self, Op, Sample};
use super::ports::{self, Dut};
use super::Run;

/// Arrays of up to this many cells are marched cell by cell and read whole; larger ones (a
/// 16x16 deck of every cell would run for hours) march their four corner cells and read the
/// checkerboard back from their first and last words, the cells farthest from the drivers and
/// the straps.
pub const FULL_PATTERN_CELLS: usize = 16;

pub fn ops(rows: usize, cols: usize) -> Vec<Op> {
    let mut ops = vec![];
    if rows * cols <= FULL_PATTERN_CELLS {
        ops.extend(pattern::cell_by_cell(rows, cols));
        ops.extend(pattern::checkerboard_write(rows, cols));
        ops.extend(pattern::checkerboard_read(rows, cols));
    } else {
        let mut corners = vec![(0, 0), (0, cols - 1), (rows - 1, 0), (rows - 1, cols - 1)];
        corners.sort();
        corners.dedup();
        for (r, c) in corners {
            ops.extend(pattern::march_cell(r, c, cols));
        }
        ops.extend(pattern::checkerboard_write(rows, cols));
        let words = if rows > 1 { vec![0, rows - 1] } else { vec![0] };
        ops.extend(pattern::checkerboard_read(rows, cols).into_iter().filter(|o| matches!(o, Op::Read { row, .. } if words.contains(row))));
    }
    ops
}

/// How many reads a deck checks.
pub fn check_count(rows: usize, cols: usize) -> usize {
    ops(rows, cols).iter().filter(|o| matches!(o, Op::Read { .. })).count()
}

fn stimulus(a: &BenchArgs, vdd: f64) -> pattern::Stimulus {
    pattern::build(&ops(a.rows, a.cols), a.rows, a.cols, vdd)
}

/// One `meas` and one result line per read: `read <k> <row> <col> <expect> <dv volts>`.
fn measurements(samples: &[Sample]) -> String {
    let mut s = String::new();
    for (k, r) in samples.iter().enumerate() {
        let node = ports::bl(r.col);
        let nodeb = ports::blb(r.col);
        let _ = writeln!(s, "* cell ({}, {}): {}, expect {}", r.row, r.col, r.what, r.expect as u8);
        let _ = writeln!(s, "meas tran vbl{k} find v({node}) at={}p", r.t_ps);
        let _ = writeln!(s, "meas tran vblb{k} find v({nodeb}) at={}p", r.t_ps);
        let _ = writeln!(s, "let dv{k} = vbl{k} - vblb{k}");
        deck::echo(&mut s, &format!("read {k} {} {} {} $&dv{k}", r.row, r.col, r.expect as u8));
    }
    s
}

pub fn deck(a: &BenchArgs, dut: &Dut, run: &Run) -> String {
    let st = stimulus(a, run.pvt.vdd);
    let mut s = deck::header("write-and-read pattern bench", a, run, "method=gear");
    s += &format!(
        "* Each cell: write 1, read, read again, write 0, read, read again; then checkerboard write and read.\n\
         * A read is BL-BLB sampled {} ps after the word line rises; fail if wrong sign or |dv| < {} mV.\n\n",
        pattern::SENSE_AFTER_WL_PS,
        a.dv_min_mv
    );
    s += &deck::supplies(run.pvt.vdd, run.vbb);
    s += &deck::dut(dut);
    s += &deck::bitlines(&st, a.col0_load_ff);
    s += &deck::word_lines(&st);
    s += &deck::control_start(st.end_ps);
    s += &measurements(&st.samples);
    s += &deck::control_end();
    s
}

/// One read's verdict.
pub struct Check {
    pub row: usize,
    pub col: usize,
    pub what: &'static str,
    pub expect: bool,
    /// BL - BLB, mV; None if not measured.
    pub dv_mv: Option<f64>,
}

impl Check {
    /// Differential in the direction of the expected bit, mV (negative = wrong sign).
    pub fn signed_mv(&self) -> Option<f64> {
        self.dv_mv.map(|v| if self.expect { v } else { -v })
    }
    /// Whether the read meets `min_mv`, the table's read-differential limit.
    pub fn pass(&self, min_mv: f64) -> bool {
        self.signed_mv().is_some_and(|v| v >= min_mv)
    }
}

pub struct WrResult {
    pub checks: Vec<Check>,
    /// The read-differential limit the checks are judged by, mV.
    pub min_mv: f64,
}

impl WrResult {
    pub fn fails(&self) -> usize {
        self.checks.iter().filter(|c| !c.pass(self.min_mv)).count()
    }
    /// Smallest correct-sign differential, mV (negative if a read had the wrong sign).
    pub fn min_dv_mv(&self) -> Option<f64> {
        self.checks.iter().filter_map(Check::signed_mv).reduce(f64::min)
    }
}

/// The measured differential of read `k`, from the results lines.
fn dv_of(lines: &[Vec<String>], k: usize) -> Option<f64> {
    let key = k.to_string();
    let line = lines.iter().find(|l| l.len() >= 2 && l[0] == "read" && l[1] == key)?;
    deck::value(line.get(5)).map(|v| v * 1000.0)
}

/// Read the results of a finished write-and-read deck.
pub fn result(a: &BenchArgs, run: &Run) -> Result<WrResult, String> {
    let lines = deck::read_results(&run.dir)?;
    let st = stimulus(a, run.pvt.vdd);
    let checks = st
        .samples
        .iter()
        .enumerate()
        .map(|(k, s)| Check { row: s.row, col: s.col, what: s.what, expect: s.expect, dv_mv: dv_of(&lines, k) })
        .collect();
    Ok(WrResult { checks, min_mv: a.dv_min_mv })
}

#[cfg(test)]
mod tests {
    #[test]
    fn full_pattern_on_small_arrays_corner_words_on_large_ones() {
        assert_eq!(super::check_count(2, 2), 20, "4 reads a cell marched, one a cell of the checkerboard");
        assert_eq!(super::check_count(1, 1), 5);
        assert_eq!(super::check_count(16, 16), 4 * 4 + 2 * 16, "four corner cells marched, two words read");
        assert_eq!(super::check_count(2, 9), 4 * 4 + 2 * 9);
    }
}
