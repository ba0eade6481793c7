//! The hold-leakage bench: write a checkerboard, then hold (all word lines low, every bit line
//! held at VDD by its source) and average the supply currents over a window after settling.
//!
//! Leakage per cell is the current the array draws from VDD: the VDD pin plus the bit lines
//! held at VDD (pass-gate leakage into the cells' 0 nodes), divided by rows x cols.

use super::cli::BenchArgs;
use super::deck;
use super::pattern;
use super::ports::Dut;
use super::Run;

/// After the last write, wait this long before averaging, ps.
const SETTLE_PS: u64 = 5000;
/// Averaging window, ps.
const WINDOW_PS: u64 = 5000;

fn stimulus(a: &BenchArgs, vdd: f64) -> pattern::Stimulus {
    let mut st = pattern::build(&pattern::checkerboard_write(a.rows, a.cols), a.rows, a.cols, vdd);
    st.end_ps += SETTLE_PS + WINDOW_PS;
    st
}

/// The averaging window (from, to), ps.
fn window(st: &pattern::Stimulus) -> (u64, u64) {
    (st.end_ps - WINDOW_PS, st.end_ps)
}

/// Average currents of the supplies (positive into the source's + terminal, as ngspice reports).
fn measurements(st: &pattern::Stimulus) -> String {
    let (from, to) = window(st);
    let mut s = String::from("* average source currents over the hold window\n");
    for (name, src) in [("vdd", "vdd"), ("bitlines", "vdref"), ("vss", "vss"), ("vbb", "vbb")] {
        s += &format!("meas tran i_{name} avg i({src}) from={from}p to={to}p\n");
        deck::echo(&mut s, &format!("current {name} $&i_{name}"));
    }
    s
}

pub fn deck(a: &BenchArgs, dut: &Dut, run: &Run) -> String {
    let st = stimulus(a, run.pvt.vdd);
    let (from, to) = window(&st);
    let mut s = deck::header("hold-leakage bench", a, run, "gmin=1e-18 method=gear reltol=1e-4 abstol=1e-16");
    s += &format!(
        "* Checkerboard written a row at a time, then hold: word lines low, bit lines at VDD.\n\
         * Currents averaged from {from} ps to {to} ps; leakage per cell = -(I(Vdd) + I(Vdref)) / {}.\n\n",
        a.rows * a.cols
    );
    s += &deck::supplies(run.pvt.vdd, run.vbb);
    s += &deck::dut(dut);
    s += &deck::bitlines(&st, a.col0_load_ff);
    s += &deck::word_lines(&st);
    s += &deck::control_start(st.end_ps);
    s += &measurements(&st);
    s += &deck::control_end();
    s
}

pub struct LeakResult {
    /// Current drawn from the VDD pin, per cell, pA.
    pub vdd_pa: f64,
    /// Current drawn from the bit-line sources, per cell, pA.
    pub bitlines_pa: f64,
    /// Well current per cell, pA, into the VBB source's + terminal (positive: current the
    /// back-bias pump must sink from the p-well).
    pub vbb_pa: f64,
}

impl LeakResult {
    /// Hold leakage per cell from VDD, pA.
    pub fn cell_pa(&self) -> f64 {
        self.vdd_pa + self.bitlines_pa
    }
}

/// The `current <name> <amps>` result line's value (the cross-check's operating point writes
/// the same lines).
pub(super) fn current(lines: &[Vec<String>], name: &str) -> Result<f64, String> {
    let line = lines.iter().find(|l| l.len() >= 2 && l[0] == "current" && l[1] == name);
    deck::value(line.and_then(|l| l.get(2))).ok_or_else(|| format!("current {name} was not measured"))
}

pub fn result(a: &BenchArgs, run: &Run) -> Result<LeakResult, String> {
    let lines = deck::read_results(&run.dir)?;
    let cells = (a.rows * a.cols) as f64;
    // A source delivering current reports it negative.
    let per_cell_pa = |name: &str| current(&lines, name).map(|i| -i / cells * 1e12);
    let vbb_pa = current(&lines, "vbb")? / cells * 1e12;
    Ok(LeakResult { vdd_pa: per_cell_pa("vdd")?, bitlines_pa: per_cell_pa("bitlines")?, vbb_pa })
}
