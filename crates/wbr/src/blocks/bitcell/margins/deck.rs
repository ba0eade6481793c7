//! The deck of one point (corner, temperature, VBB): every sweep of the point in one ngspice run.
//!
//! The cell's devices are copied from the netlist under test (see `cell`) into four pieces, all
//! in one circuit and sharing only ideal sources:
//!
//! | piece | devices | WL | BL, BLB | input | output |
//! |---|---|---|---|---|---|
//! | hold | half-cells 0 and 1 | 0 | VDD | `in` | `hold_q`, `hold_qb` |
//! | read | half-cells 0 and 1 | VDD | VDD (precharged) | `in` | `read_q`, `read_qb` |
//! | write | the whole cell, `.nodeset` Q = VDD, QB = 0 | VDD | `blw`, VDD | - | `w_q`, `w_qb` |
//! | levels | half-cell 0 | VDD | `blx` | `in` | `x_q` |
//!
//! Sweeps: (1) `in` 0 to VDD by 1 mV, the hold and read butterflies; (2) `blw` VDD to 0 by 1 mV,
//! the write trip (primary); (3) `in` by `LEVEL_IN_STEP` inside `blx` by `LEVEL_BL_STEP`, the
//! second write method. Results by `wrdata` to three files, `done` last to `results.txt`.

use std::fmt::Write;
use std::path::Path;

use super::cell::{Binding, Cell};
use crate::corners::Corner;

pub const DECK_FILE: &str = "margins.spice";
/// `done` marks a finished deck, as in every bench (`bench::deck::read_results` reads it).
pub use crate::bench::deck::RESULTS_FILE;
pub const BUTTERFLY_FILE: &str = "butterfly.txt";
pub const WRITE_FILE: &str = "write.txt";
pub const LEVELS_FILE: &str = "levels.txt";

/// Step of the butterfly input and of the write bit line, volts.
pub const STEP: f64 = 0.001;
/// Grid of the second write method: half-cell 0's input and its bit line, volts. Together about
/// 7,400 operating points, 1.5 s of the deck's run (the model library's loading takes 5 s).
pub const LEVEL_IN_STEP: f64 = 0.01;
pub const LEVEL_BL_STEP: f64 = 0.02;

/// Number of points of a sweep from 0 to `vdd` by `step`.
pub fn points(vdd: f64, step: f64) -> usize {
    (vdd / step).round() as usize + 1
}

/// One point of the run.
#[derive(Clone, Debug)]
pub struct Point {
    /// The corner's record in spec/corners.tsv: model section, temperature and supply.
    pub pvt: Corner,
    /// VBB as written in the label (`-0.4`) and its value.
    pub vbb_label: String,
    pub vbb: f64,
}

impl Point {
    /// The corner label of measure.tsv, e.g. `sf_-30C_vbb-0.5`.
    pub fn label(&self) -> String {
        format!("{}_vbb{}", self.pvt.name, self.vbb_label)
    }
}

/// The deck text. `lib` is the model library, `netlist` the file the cell came from.
pub fn deck(cell: &Cell, p: &Point, lib: &Path, netlist: &Path) -> String {
    let (section, temp, vdd) = (&p.pvt.section, p.pvt.temp, p.pvt.vdd);
    let mut s = String::new();
    let _ = writeln!(s, "* bit-cell margins: hold and read SNM (butterflies), write trip; corner {section}, {temp} C, VBB = {} V", p.vbb);
    let _ = writeln!(s, "* written by `wbr bench bitcell`; run by hand with: ngspice -b {DECK_FILE}");
    let _ = writeln!(s, "* cell under test: .subckt {} of {}, as found there:", cell.name, netlist.display());
    for l in cell.source.lines() {
        let _ = writeln!(s, "*   {l}");
    }
    let _ = writeln!(s, "* half-cell 0 (drives {}): {}", cell.q, cell.half_names(0).join(" "));
    let _ = writeln!(s, "* half-cell 1 (drives {}): {}\n", cell.qb, cell.half_names(1).join(" "));
    let _ = writeln!(s, "*** models ({section} corner)\n.lib {} {section}\n", lib.display());
    let _ = writeln!(s, ".temp {temp}\n");
    let _ = writeln!(
        s,
        "*** ideal sources\nVdd vdd 0 {vdd}\nVss vss 0 0\nVbb vbb 0 {}\nVwlon wlon 0 {vdd}\nVwloff wloff 0 0\nVpre pre 0 {vdd}\n\
Vin in 0 0\nVblw blw 0 {vdd}\nVblx blx 0 {vdd}\n",
        p.vbb
    );
    let half = |s: &mut String, title: &str, wl: &str, bl: &str, out: &str| {
        let _ = writeln!(s, "*** {title}");
        let q = format!("{out}_q");
        let qb = format!("{out}_qb");
        let (p0, p1) = (format!("{out}0"), format!("{out}1"));
        let h0 = Binding { ports: [bl, "pre", wl, "vdd", "vss", "vbb"], q: &q, qb: "in", prefix: &p0 };
        let h1 = Binding { ports: [bl, "pre", wl, "vdd", "vss", "vbb"], q: "in", qb: &qb, prefix: &p1 };
        s.push_str(&cell.instantiate(&cell.half[0], &h0));
        s.push_str(&cell.instantiate(&cell.half[1], &h1));
        s.push('\n');
    };
    half(&mut s, "hold butterfly: WL = 0, BL = BLB = VDD, each half-cell's input on `in`", "wloff", "pre", "hold");
    half(&mut s, "read butterfly: WL = VDD, BL = BLB = VDD (precharged), each half-cell's input on `in`", "wlon", "pre", "read");
    let _ = writeln!(s, "*** write: the whole cell holding 1 on Q, WL = VDD, BLB = VDD, BL on `blw`");
    let w = Binding { ports: ["blw", "pre", "wlon", "vdd", "vss", "vbb"], q: "w_q", qb: "w_qb", prefix: "w" };
    s.push_str(&cell.instantiate(&cell.all(), &w));
    let _ = writeln!(s, ".nodeset v(w_q)={vdd} v(w_qb)=0\n");
    let _ = writeln!(s, "*** second write method: half-cell 0 alone, WL = VDD, BL on `blx`, input on `in`");
    let x = Binding { ports: ["blx", "pre", "wlon", "vdd", "vss", "vbb"], q: "x_q", qb: "in", prefix: "x" };
    s.push_str(&cell.instantiate(&cell.half[0], &x));
    let _ = writeln!(s, "\n*** sweeps; results to {BUTTERFLY_FILE}, {WRITE_FILE}, {LEVELS_FILE}, then `done` to {RESULTS_FILE}");
    let _ = writeln!(s, ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames");
    let _ = writeln!(s, "echo \"# results of {DECK_FILE}\" > {RESULTS_FILE}");
    let _ = writeln!(s, "dc Vin 0 {vdd} {STEP}\nwrdata {BUTTERFLY_FILE} v(hold_q) v(hold_qb) v(read_q) v(read_qb)");
    let _ = writeln!(s, "dc Vblw {vdd} 0 -{STEP}\nwrdata {WRITE_FILE} v(w_q) v(w_qb)");
    let _ = writeln!(s, "dc Vin 0 {vdd} {LEVEL_IN_STEP} Vblx 0 {vdd} {LEVEL_BL_STEP}\nwrdata {LEVELS_FILE} v(x_q)");
    s + &crate::bench::deck::control_end()
}
