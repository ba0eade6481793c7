//! Write time under bias: one cell holding Q = 1, its bit line BL already driven low and BLB
//! high (each an ideal source behind the array bench's 100 ohm switch, on 20 fF), then the word
//! line rises (50 ps edge, as the array bench's). Every variant at every VBB in one transient per
//! temperature; beside each cell a second one whose word line is the array bench's 1.5 ns pulse,
//! to see whether the write completes within it.
//!
//! Write time: from the word line's 50 % point to Q and QB crossing (past it the cell finishes
//! the flip by itself).

use std::fmt::Write;

use super::cells::{self, Variant};
use super::VDD;
use crate::analysis::run;
use crate::kit::Kit;

/// A held cell and a pulsed one a VBB.
pub use super::VBBS;
/// Word line starts to rise, ps (50 ps edge).
const WL_START_PS: u64 = 200;
const EDGE_PS: u64 = 50;
/// The array bench's word-line pulse, 50 % to 50 %, ps (bench::pattern).
pub const WL_PULSE_PS: u64 = 1500;
/// Simulated time, ps.
pub const STOP_PS: u64 = 8000;
/// The bit-line driver's resistance (the array bench's switch, `ron`), ohm; the bit-line load, fF.
pub const R_DRV: u32 = 100;
pub use super::C_BL_FF;

/// The word line's 50 % point, ps.
pub fn wl50_ps() -> f64 {
    (WL_START_PS + EDGE_PS / 2) as f64
}

pub fn file(temp: i32, v: &Variant) -> String {
    format!("write_{temp}C_{}.txt", v.key)
}

/// The deck of one corner at `temps`.
pub fn deck(k: &Kit, lib: &std::path::Path, corner: &str, temps: &[i32]) -> Result<String, String> {
    let mut s = format!("* write time of the bit cell under p-well bias, corner {corner} (wbr analyse --part bias)\n");
    s += "* Q = 1 held, BL driven to 0 and BLB to VDD (ideal sources behind 100 ohm, 20 fF each), then WL rises.\n";
    s += "* Xw<v>_<k>: WL held high; Xp<v>_<k>: the array bench's 1.5 ns pulse. Run by hand: ngspice -b deck.spice\n\n";
    let _ = writeln!(s, "{}\n.option method=gear reltol=1e-4\n\n*** cells", run::lib_line(lib, corner));
    s += &cells::wrappers(k);
    for v in &cells::VARIANTS {
        s += &cells::subckt(k, v, &format!("bitcell_{}", v.key))?.to_spice();
    }
    let wl_end = WL_START_PS + WL_PULSE_PS;
    let _ = writeln!(
        s,
        "\n*** sources\nVdd vdd 0 {VDD}\nVss vss 0 0\nVd0 d0 0 0\nVd1 d1 0 {VDD}\n\
Vwl wl 0 PWL(0 0 {WL_START_PS}p 0 {}p {VDD})\nVwlp wlp 0 PWL(0 0 {WL_START_PS}p 0 {}p {VDD} {wl_end}p {VDD} {}p 0)",
        WL_START_PS + EDGE_PS,
        WL_START_PS + EDGE_PS,
        wl_end + EDGE_PS
    );
    for (j, vbb) in VBBS.iter().enumerate() {
        let _ = writeln!(s, "Vbb{j} vbb{j} 0 {vbb}");
    }
    for v in &cells::VARIANTS {
        let _ = writeln!(s, "\n*** {}", v.about);
        for j in 0..VBBS.len() {
            for (x, wl) in [("w", "wl"), ("p", "wlp")] {
                let n = format!("{x}{}_{j}", v.key);
                let _ = writeln!(
                    s,
                    "Rbl_{n} d0 bl_{n} {R_DRV}\nCbl_{n} bl_{n} 0 {C_BL_FF}f\nRblb_{n} d1 blb_{n} {R_DRV}\nCblb_{n} blb_{n} 0 {C_BL_FF}f\n\
X{n} bl_{n} blb_{n} {wl} vdd vss vbb{j} bitcell_{}\n.nodeset v(x{n}.q)={VDD} v(x{n}.qb)=0",
                    v.key
                );
            }
        }
    }
    s += "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\necho \"# write transients, one file per temperature and variant\" > results.txt\n";
    for t in temps {
        let _ = writeln!(s, "option temp={t}\ntran 2p {STOP_PS}p");
        for v in &cells::VARIANTS {
            let vecs: Vec<String> = ["w", "p"].iter().flat_map(|x| (0..VBBS.len()).flat_map(move |j| ["q", "qb"].map(|n| format!("v(x{x}{}_{j}.{n})", v.key)))).collect();
            let _ = writeln!(s, "wrdata {} {}", file(*t, v), vecs.join(" "));
        }
        let _ = writeln!(s, "echo \"temp {t}\" >> results.txt\ndestroy all");
    }
    s += "echo \"done\" >> results.txt\nquit\n.endc\n.end\n";
    Ok(s)
}

/// First time at or after `from` at which `y` crosses `level` (upward if `rising`, else
/// downward), linearly interpolated between samples.
pub fn crossing(t: &[f64], y: &[f64], level: f64, rising: bool, from: f64) -> Option<f64> {
    let above = |v: f64| if rising { v >= level } else { v <= level };
    for i in 1..t.len().min(y.len()) {
        if t[i] < from {
            continue;
        }
        if !above(y[i - 1]) && above(y[i]) {
            let f = (level - y[i - 1]) / (y[i] - y[i - 1]);
            return Some((t[i - 1] + f * (t[i] - t[i - 1])).max(from));
        }
    }
    None
}

/// One cell's write: the time from WL 50 % to Q = QB (ps, None when it did not flip within the
/// run) and whether the pulsed twin ended written (Q < QB).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Write1 {
    pub t_ps: Option<f64>,
    pub in_pulse: bool,
}

/// The writes of one variant from its table (time, then Q, QB of each held cell, then of each
/// pulsed cell), one per VBB.
pub fn parse(rows: &[Vec<f64>]) -> Result<Vec<Write1>, String> {
    let n = VBBS.len();
    let cols = 1 + 4 * n;
    if rows.len() < 10 || rows.iter().any(|r| r.len() != cols) {
        return Err(format!("write table: expected {cols} columns on at least 10 rows"));
    }
    let t: Vec<f64> = rows.iter().map(|r| r[0] * 1e12).collect();
    let last = rows.last().expect("rows checked");
    Ok((0..n)
        .map(|j| {
            let d: Vec<f64> = rows.iter().map(|r| r[1 + 2 * j] - r[2 + 2 * j]).collect();
            let t_ps = crossing(&t, &d, 0.0, false, 0.0).map(|x| x - wl50_ps());
            let in_pulse = last[1 + 2 * n + 2 * j] < last[2 + 2 * n + 2 * j];
            Write1 { t_ps, in_pulse }
        })
        .collect())
}
