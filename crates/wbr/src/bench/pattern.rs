//! The operation schedule of an array bench and the waveforms that carry it out.
//!
//! Time is cut into slots of `SLOT_PS`; each slot holds one operation on one row:
//!
//! ```text
//!  slot start
//!  |  RELEASE    WL_ON   SENSE                      WL_OFF  RESTORE        next slot
//!  |  100 ps     300 ps  600 ps                     1800 ps 2000 ps        3000 ps
//!  |   |          __________________________________                |
//!  WL ___________/                                  \_____________________
//!  read:  selected column's bit lines float from RELEASE to RESTORE, sampled at SENSE
//!  write: selected columns' bit lines driven to the data from slot start to RESTORE
//!  every other bit line stays connected to its precharge source (VDD) throughout
//! ```
//!
//! A write's word-line pulse is the same 1.5 ns as a read's, so every access disturbs the
//! selected and half-selected cells for the full pulse. The differential is sampled 300 ps after
//! the word line starts to rise, where a latch sense amplifier would fire. On 20 fF the 2x2
//! schematic array shows about 330 mV there at ss, -30 C, VBB = -0.4 V and 250 mV at its weakest
//! corner (ss, 100 C): the bit line is still far from the rail, so the figure tracks read
//! current, and a cell with a tenth of it would come down to the 20 mV limit. Sampled at the end
//! of the pulse instead, every corner shows nearly the full rail and the figure says nothing.

use super::wave::Wave;


/// Length of one operation slot, ps.
pub const SLOT_PS: u64 = 3000;
/// Settling time before the first slot (all bit lines precharged, word lines low), ps.
pub const START_PS: u64 = 1000;
/// Read: the selected bit lines are released (precharge switch opens) at this offset.
const RELEASE_PS: u64 = 100;
/// Word line starts to rise at this offset.
const WL_ON_PS: u64 = 300;
/// Word-line pulse width, ps.
const WL_WIDTH_PS: u64 = 1500;
/// Read differential sampled this long after the word line starts to rise, ps.
pub const SENSE_AFTER_WL_PS: u64 = 300;
/// Bit lines go back to precharge (or from data back to VDD) at this offset.
const RESTORE_PS: u64 = 2000;

/// One operation of the pattern.
#[derive(Clone, Debug)]
pub enum Op {
    /// Write row `row`: for each column Some(bit) is driven, None stays precharged.
    Write { row: usize, bits: Vec<Option<bool>> },
    /// Read cell (row, col), expecting `expect`; `what` names the step for the report.
    Read { row: usize, col: usize, expect: bool, what: &'static str },
}

/// A read to be sampled: which cell, what it should hold, and when to look.
#[derive(Clone, Debug)]
pub struct Sample {
    pub row: usize,
    pub col: usize,
    pub expect: bool,
    pub what: &'static str,
    pub t_ps: u64,
}

/// One bit line's driver: an ideal source (`drive`, volts) behind an ideal switch
/// (`closed`, 1 = connected, 0 = bit line floats).
pub struct Line {
    pub drive: Wave,
    pub closed: Wave,
}

impl Line {
    fn precharged(vdd: f64) -> Line {
        Line { drive: Wave::new(vdd), closed: Wave::new(1.0) }
    }
}

/// Every waveform of the bench, and the reads to sample.
pub struct Stimulus {
    pub wl: Vec<Wave>,
    pub bl: Vec<Line>,
    pub blb: Vec<Line>,
    pub samples: Vec<Sample>,
    /// Time after the last slot, ps.
    pub end_ps: u64,
    /// The supply the levels swing to, V.
    pub vdd: f64,
}

pub fn slot_start(k: usize) -> u64 {
    START_PS + k as u64 * SLOT_PS
}

/// Checkerboard value of a cell.
pub fn checker(row: usize, col: usize) -> bool {
    (row + col) % 2 == 0
}

fn level(bit: bool, vdd: f64) -> f64 {
    if bit { vdd } else { 0.0 }
}

fn word_line_pulse(wl: &mut Wave, t0: u64, vdd: f64) {
    wl.to(t0 + WL_ON_PS, vdd);
    wl.to(t0 + WL_ON_PS + WL_WIDTH_PS, 0.0);
}

/// Drive each given column to its bit (BL = bit, BLB = its complement), then back to VDD.
fn write_columns(s: &mut Stimulus, t0: u64, bits: &[Option<bool>]) {
    let vdd = s.vdd;
    for (c, bit) in bits.iter().enumerate() {
        if let Some(b) = *bit {
            s.bl[c].drive.to(t0, level(b, vdd));
            s.blb[c].drive.to(t0, level(!b, vdd));
            s.bl[c].drive.to(t0 + RESTORE_PS, vdd);
            s.blb[c].drive.to(t0 + RESTORE_PS, vdd);
        }
    }
}

/// Let one column's bit lines float from RELEASE to RESTORE.
fn release_column(s: &mut Stimulus, t0: u64, col: usize) {
    for line in [&mut s.bl[col], &mut s.blb[col]] {
        line.closed.to(t0 + RELEASE_PS, 0.0);
        line.closed.to(t0 + RESTORE_PS, 1.0);
    }
}

pub fn build(ops: &[Op], rows: usize, cols: usize, vdd: f64) -> Stimulus {
    let mut s = Stimulus {
        wl: (0..rows).map(|_| Wave::new(0.0)).collect(),
        bl: (0..cols).map(|_| Line::precharged(vdd)).collect(),
        blb: (0..cols).map(|_| Line::precharged(vdd)).collect(),
        samples: vec![],
        end_ps: slot_start(ops.len()),
        vdd,
    };
    for (k, op) in ops.iter().enumerate() {
        let t0 = slot_start(k);
        let vdd = s.vdd;
        match op {
            Op::Write { row, bits } => {
                write_columns(&mut s, t0, bits);
                word_line_pulse(&mut s.wl[*row], t0, vdd);
            }
            Op::Read { row, col, expect, what } => {
                release_column(&mut s, t0, *col);
                word_line_pulse(&mut s.wl[*row], t0, vdd);
                s.samples.push(Sample { row: *row, col: *col, expect: *expect, what, t_ps: t0 + WL_ON_PS + SENSE_AFTER_WL_PS });
            }
        }
    }
    s
}

/// Write one cell, every other column of its row held precharged (half-selected).
fn write_cell(row: usize, col: usize, cols: usize, bit: bool) -> Op {
    let mut bits = vec![None; cols];
    bits[col] = Some(bit);
    Op::Write { row, bits }
}

/// One cell: write 1, read, read again; write 0, read, read again.
pub fn march_cell(row: usize, col: usize, cols: usize) -> Vec<Op> {
    let mut ops = vec![];
    for (bit, first, again) in [(true, "w1 read", "w1 read again"), (false, "w0 read", "w0 read again")] {
        ops.push(write_cell(row, col, cols, bit));
        ops.push(Op::Read { row, col, expect: bit, what: first });
        ops.push(Op::Read { row, col, expect: bit, what: again });
    }
    ops
}

/// Every cell in row order, marched as `march_cell`.
pub fn cell_by_cell(rows: usize, cols: usize) -> Vec<Op> {
    (0..rows).flat_map(|row| (0..cols).flat_map(move |col| march_cell(row, col, cols))).collect()
}

/// Write a checkerboard, a whole row per slot.
pub fn checkerboard_write(rows: usize, cols: usize) -> Vec<Op> {
    (0..rows).map(|row| Op::Write { row, bits: (0..cols).map(|col| Some(checker(row, col))).collect() }).collect()
}

/// Read every cell once, expecting the checkerboard.
pub fn checkerboard_read(rows: usize, cols: usize) -> Vec<Op> {
    let mut ops = vec![];
    for row in 0..rows {
        for col in 0..cols {
            ops.push(Op::Read { row, col, expect: checker(row, col), what: "checkerboard read" });
        }
    }
    ops
}
