//! The read cycle at tt, 27 °C, from its parts, on one column of the brief's cell.
//!
//! Assumed periphery (all L 0.35 um, the cell's devices; every periphery nfet's body on VSS):
//! - word-line driver: the last inverter of the row decoder, pfet_01v8_lvt W `DRV_WP`, nfet_01v8_lvt
//!   W `DRV_WN`, its input an ideal 50 ps edge; its load the 16 cells of the row (15 dummies with
//!   their bit lines at VDD, and the read cell) and the word-line wire, `WIRE_FF_PER_UM` per um
//!   over the cell's drawn width;
//! - bit lines: 20 fF each (16 rows), precharged by two pfet_01v8_lvt W `PRE_W` and an equaliser;
//! - sense amplifier: a latch (cross-coupled lvt inverters, nfet W `SA_WN`, pfet W `SA_WP`, a
//!   footer nfet W `SA_WF` on SAE), its nodes on the bit lines through pfet isolation gates (W
//!   `SA_WI`, off when SAE rises), each output buffered by an inverter into 5 fF;
//! - ideal self-timing: SAE fires, and the word line is turned off, when the differential reaches
//!   the sense amplifier's offset plus margin (`TARGETS_MV`); precharge starts when both the sense
//!   amplifier has resolved and the word line is off.
//!
//! Deck A (fixed timing): the word line's rise through the driver (input 50 % to WL 50 %), the
//! bit-line differential from WL 50 % to each target, the word line's fall (input 50 % to WL at
//! 10 % of VDD); and, apart, the sense time of the same latch with ideal inputs at each target's
//! differential (SAE 50 % to its output buffer at 50 %). Deck B runs the whole read with A's
//! timings, one column per VBB and target, and measures the precharge: from its enable's 50 %
//! point until both bit lines are back, and stay, within `PRE_TOL_MV` of VDD (the isolation gates'
//! charge kicks the bit lines up as SAE rises, the precharge gate's edge pulls them down: both count). The cycle is
//! t_wl_rise + t_bitline + max(t_sense, t_wl_fall) + t_precharge (address decoding before the
//! word-line driver not included).

use std::fmt::Write;

use super::VDD;
use super::write::crossing;
use crate::analysis::run;
use crate::kit::Kit;

pub const TEMP: i32 = 27;
pub const CORNER: &str = "tt";
/// One column a VBB.
pub use super::VBBS;
/// Sense amplifier offset plus margin: the bit-line differential at which SAE fires, mV.
pub const TARGETS_MV: [f64; 2] = [50.0, 100.0];
pub use super::C_BL_FF;
pub const ROWS: usize = 16;
pub const DRV_WP: f64 = 4.0;
pub const DRV_WN: f64 = 2.0;
pub const WIRE_FF_PER_UM: f64 = 0.2;
pub const PRE_W: f64 = 1.0;
pub const SA_WN: f64 = 1.0;
pub const SA_WP: f64 = 0.84;
pub const SA_WF: f64 = 2.0;
pub const SA_WI: f64 = 1.0;
/// Precharge done when both bit lines stay this close to VDD, mV.
pub const PRE_TOL_MV: f64 = 10.0;
const EDGE_PS: f64 = 50.0;
/// Deck A: precharge released, word-line driver input falls (WL rises) and rises again, SAE of
/// the ideal-input latches, ps (start of each 50 ps edge).
const A_PRE_OFF: f64 = 200.0;
const A_WL_ON: f64 = 400.0;
const A_WL_OFF: f64 = 2400.0;
const A_SAE: f64 = 500.0;
const A_STOP: f64 = 3200.0;
pub const FILE_A: &str = "read_a.txt";
pub const FILE_B: &str = "read_b.txt";

fn ps(t: f64) -> String {
    format!("{}p", t.round() as i64)
}

/// A PWL source text from (time ps of an edge's start, level after it), starting at `v0`.
fn pwl(v0: f64, edges: &[(f64, f64)]) -> String {
    let mut s = format!("PWL(0 {v0}");
    let mut v = v0;
    for &(t, nv) in edges {
        let _ = write!(s, " {} {v} {} {nv}", ps(t), ps(t + EDGE_PS));
        v = nv;
    }
    s + ")"
}

/// The column's periphery and cells under suffix `n`: word-line driver on input `wlin`, the row's
/// cells, bit-line loads, precharge on `preb`, and the sense latch on `sae` reading `bl`/`blb`
/// through its isolation gates.
fn column(k: &Kit, n: &str, vbb: &str, wire_ff: f64, wlin: &str, preb: &str, sae: &str) -> String {
    let (nf, pf) = (k.models.nfet_lvt, k.models.pfet_lvt);
    let mut s = String::new();
    let _ = writeln!(s, "XDP{n} wl{n} {wlin} vdd vdd {pf} w={DRV_WP} l=0.35\nXDN{n} wl{n} {wlin} vss vss {nf} w={DRV_WN} l=0.35\nCwl{n} wl{n} 0 {wire_ff:.2}f");
    let _ = writeln!(s, "Xr{n} bl{n} blb{n} wl{n} vdd vss {vbb} bitcell\n.nodeset v(xr{n}.q)=0 v(xr{n}.qb)={VDD}");
    for r in 1..ROWS {
        let _ = writeln!(s, "Xd{n}_{r} vdd vdd wl{n} vdd vss {vbb} bitcell\n.nodeset v(xd{n}_{r}.q)=0 v(xd{n}_{r}.qb)={VDD}");
    }
    let _ = writeln!(s, "Cbl{n} bl{n} 0 {C_BL_FF}f\nCblb{n} blb{n} 0 {C_BL_FF}f");
    let _ = writeln!(s, "XPL{n} bl{n} {preb} vdd vdd {pf} w={PRE_W} l=0.35\nXPR{n} blb{n} {preb} vdd vdd {pf} w={PRE_W} l=0.35\nXPE{n} bl{n} {preb} blb{n} vdd {pf} w={PRE_W} l=0.35");
    s += &latch(k, n, &format!("bl{n}"), &format!("blb{n}"), sae);
    s
}

/// The sense latch `n` on inputs `inp` (node `o`, output `dout`) and `inb` (node `ob`, `doutb`).
fn latch(k: &Kit, n: &str, inp: &str, inb: &str, sae: &str) -> String {
    let (nf, pf) = (k.models.nfet_lvt, k.models.pfet_lvt);
    format!(
        "XSI{n} o{n} {sae} {inp} vdd {pf} w={SA_WI} l=0.35\nXSIB{n} ob{n} {sae} {inb} vdd {pf} w={SA_WI} l=0.35\n\
XSP{n} o{n} ob{n} vdd vdd {pf} w={SA_WP} l=0.35\nXSPB{n} ob{n} o{n} vdd vdd {pf} w={SA_WP} l=0.35\n\
XSN{n} o{n} ob{n} t{n} vss {nf} w={SA_WN} l=0.35\nXSNB{n} ob{n} o{n} t{n} vss {nf} w={SA_WN} l=0.35\n\
XSF{n} t{n} {sae} vss vss {nf} w={SA_WF} l=0.35\n\
XOP{n} dout{n} o{n} vdd vdd {pf} w=0.84 l=0.35\nXON{n} dout{n} o{n} vss vss {nf} w=0.42 l=0.35\nCo{n} dout{n} 0 5f\n\
XOPB{n} doutb{n} ob{n} vdd vdd {pf} w=0.84 l=0.35\nXONB{n} doutb{n} ob{n} vss vss {nf} w=0.42 l=0.35\nCob{n} doutb{n} 0 5f\n"
    )
}

fn head(lib: &std::path::Path, cell: &str, what: &str) -> String {
    let mut s = format!("* read cycle parts, {what}: corner {CORNER}, {TEMP} C (wbr analyse --part bias)\n");
    s += "* one column of 16 rows: the read cell holds Q = 0 (BL falls); assumptions in analysis/bias/read.rs\n* Run by hand: ngspice -b deck.spice\n\n";
    let _ = writeln!(s, "{}\n.temp {TEMP}\n.option method=gear reltol=1e-4\n\n*** the brief's cell\n{cell}", run::lib_line(lib, CORNER));
    let _ = writeln!(s, "Vdd vdd 0 {VDD}\nVss vss 0 0");
    for (j, v) in VBBS.iter().enumerate() {
        let _ = writeln!(s, "Vbb{j} vbb{j} 0 {v}");
    }
    s
}

/// Deck A. `cell` is the `.subckt bitcell` text; `wire_ff` the word line's wire.
pub fn deck_a(k: &Kit, lib: &std::path::Path, cell: &str, wire_ff: f64) -> String {
    let mut s = head(lib, cell, "deck A (word line, bit-line differential, sense time)");
    let _ = writeln!(s, "Vwlin wlin 0 {}\nVpre preb 0 {}\nVsae0 sae0 0 0", pwl(VDD, &[(A_WL_ON, 0.0), (A_WL_OFF, VDD)]), pwl(0.0, &[(A_PRE_OFF, VDD)]));
    let _ = writeln!(s, "Vsae sae 0 {}", pwl(0.0, &[(A_SAE, VDD)]));
    for j in 0..VBBS.len() {
        let _ = writeln!(s, "\n*** column at VBB = {} V (its latch never fires here: SAE low)", VBBS[j]);
        s += &column(k, &j.to_string(), &format!("vbb{j}"), wire_ff, "wlin", "preb", "sae0");
    }
    for (m, dv) in TARGETS_MV.iter().enumerate() {
        let _ = writeln!(s, "\n*** latch alone, ideal inputs {dv} mV apart\nVi{m} i{m} 0 {}\nVib{m} ib{m} 0 {VDD}", VDD - dv / 1e3);
        s += &latch(k, &format!("s{m}"), &format!("i{m}"), &format!("ib{m}"), "sae");
    }
    let mut vecs = vec![];
    for j in 0..VBBS.len() {
        vecs.extend([format!("v(wl{j})"), format!("v(bl{j})"), format!("v(blb{j})")]);
    }
    for m in 0..TARGETS_MV.len() {
        vecs.extend([format!("v(douts{m})"), format!("v(doutbs{m})")]);
    }
    let _ = writeln!(
        s,
        "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\necho \"# deck A\" > results.txt\ntran 1p {}\nwrdata {FILE_A} {}\necho \"done\" >> results.txt\nquit\n.endc\n.end",
        ps(A_STOP),
        vecs.join(" ")
    );
    s
}

/// What deck A measured, ps (time from the cause's 50 % point).
#[derive(Clone, Debug, PartialEq)]
pub struct PartsA {
    /// Per VBB: word-line rise, bit-line time to each target, word-line fall.
    pub wl_rise: Vec<f64>,
    pub bitline: Vec<Vec<f64>>,
    pub wl_fall: Vec<f64>,
    /// Per target: the latch's sense time.
    pub sense: Vec<f64>,
    /// Per VBB: (time ps from t = 0, BL differential V), for a plot.
    pub dv: Vec<Vec<(f64, f64)>>,
}

fn col(rows: &[Vec<f64>], c: usize) -> Vec<f64> {
    rows.iter().map(|r| r[c]).collect()
}

pub fn parse_a(rows: &[Vec<f64>]) -> Result<PartsA, String> {
    let n = VBBS.len();
    let cols = 1 + 3 * n + 2 * TARGETS_MV.len();
    if rows.len() < 10 || rows.iter().any(|r| r.len() != cols) {
        return Err(format!("{FILE_A}: expected {cols} columns"));
    }
    let t: Vec<f64> = rows.iter().map(|r| r[0] * 1e12).collect();
    let half = 0.5 * VDD;
    let mut p = PartsA { wl_rise: vec![], bitline: vec![], wl_fall: vec![], sense: vec![], dv: vec![] };
    for j in 0..n {
        let (wl, bl, blb) = (col(rows, 1 + 3 * j), col(rows, 2 + 3 * j), col(rows, 3 + 3 * j));
        let on = A_WL_ON + EDGE_PS / 2.0;
        let off = A_WL_OFF + EDGE_PS / 2.0;
        let wl50 = crossing(&t, &wl, half, true, on).ok_or(format!("{FILE_A}: WL {j} never rises"))?;
        p.wl_rise.push(wl50 - on);
        let dv: Vec<f64> = blb.iter().zip(&bl).map(|(b, a)| b - a).collect();
        let mut bt = vec![];
        for mv in TARGETS_MV {
            let x = crossing(&t, &dv, mv / 1e3, true, wl50).filter(|&x| x < off).ok_or(format!("{FILE_A}: VBB {}: the differential never reaches {mv} mV while WL is on", VBBS[j]))?;
            bt.push(x - wl50);
        }
        p.bitline.push(bt);
        let f = crossing(&t, &wl, 0.1 * VDD, false, off).ok_or(format!("{FILE_A}: WL {j} never falls"))?;
        p.wl_fall.push(f - off);
        p.dv.push(t.iter().zip(&dv).filter(|(x, _)| **x >= on && **x <= off).map(|(x, d)| (*x, *d)).collect());
    }
    for m in 0..TARGETS_MV.len() {
        let (d, db) = (col(rows, 1 + 3 * n + 2 * m), col(rows, 2 + 3 * n + 2 * m));
        let sae = A_SAE + EDGE_PS / 2.0;
        let x = crossing(&t, &d, half, true, sae).ok_or(format!("{FILE_A}: latch {m} never resolves"))?;
        if db.last().copied().unwrap_or(VDD) > half {
            return Err(format!("{FILE_A}: latch {m} resolved the wrong way"));
        }
        p.sense.push(x - sae);
    }
    Ok(p)
}

/// The time at or after `from` from which every one of `ys` stays within `tol` of `target`
/// (interpolated where the last one enters the band); None when one is outside at the end.
pub fn settle(t: &[f64], ys: &[&[f64]], target: f64, tol: f64, from: f64) -> Option<f64> {
    let out = |i: usize| ys.iter().any(|y| (y[i] - target).abs() > tol);
    let n = t.len();
    let start = t.iter().position(|&u| u >= from)?;
    if out(n - 1) {
        return None;
    }
    let Some(k) = (start..n).rev().find(|&i| out(i)) else { return Some(from) };
    // between samples k (out) and k + 1 (in): where each signal that was out enters the band
    let mut at = t[k];
    for y in ys {
        let (a, b) = ((y[k] - target).abs(), (y[k + 1] - target).abs());
        if a > tol {
            at = at.max(t[k] + (a - tol) / (a - b) * (t[k + 1] - t[k]));
        }
    }
    Some(at)
}

/// Timing of one column of deck B, ps (start of each 50 ps edge).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TimingB {
    pub vbb: usize,
    pub target: usize,
    /// SAE rises and the word-line driver's input rises (WL turned off).
    pub sae: f64,
    /// Precharge enabled.
    pub pre: f64,
}

/// The self-timed schedule of every (VBB, target) from deck A's parts.
pub fn timing(a: &PartsA) -> Vec<TimingB> {
    let mut v = vec![];
    for j in 0..VBBS.len() {
        for m in 0..TARGETS_MV.len() {
            let fire = A_WL_ON + EDGE_PS / 2.0 + a.wl_rise[j] + a.bitline[j][m];
            let pre = fire + a.sense[m].max(a.wl_fall[j]);
            v.push(TimingB { vbb: j, target: m, sae: (fire - EDGE_PS / 2.0).round(), pre: (pre - EDGE_PS / 2.0).round() });
        }
    }
    v
}

pub fn stop_b(tb: &[TimingB]) -> f64 {
    tb.iter().map(|x| x.pre).fold(0.0, f64::max) + 2000.0
}

/// Deck B: every (VBB, target) column with its own driver input, SAE and precharge enable.
pub fn deck_b(k: &Kit, lib: &std::path::Path, cell: &str, wire_ff: f64, tb: &[TimingB]) -> String {
    let mut s = head(lib, cell, "deck B (the self-timed read at deck A's timings, precharge)");
    for (i, x) in tb.iter().enumerate() {
        let _ = writeln!(
            s,
            "\n*** column {i}: VBB = {} V, SAE at {} mV\nVwlin{i} wlin{i} 0 {}\nVpre{i} preb{i} 0 {}\nVsae{i} sae{i} 0 {}",
            VBBS[x.vbb],
            TARGETS_MV[x.target],
            pwl(VDD, &[(A_WL_ON, 0.0), (x.sae, VDD)]),
            pwl(0.0, &[(A_PRE_OFF, VDD), (x.pre, 0.0)]),
            pwl(0.0, &[(x.sae, VDD)])
        );
        s += &column(k, &format!("c{i}"), &format!("vbb{}", x.vbb), wire_ff, &format!("wlin{i}"), &format!("preb{i}"), &format!("sae{i}"));
    }
    let vecs: Vec<String> = (0..tb.len()).flat_map(|i| [format!("v(blc{i})"), format!("v(blbc{i})"), format!("v(doutc{i})"), format!("v(doutbc{i})"), format!("v(xrc{i}.q)")]).collect();
    let _ = writeln!(
        s,
        "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\necho \"# deck B\" > results.txt\ntran 1p {}\nwrdata {FILE_B} {}\necho \"done\" >> results.txt\nquit\n.endc\n.end",
        ps(stop_b(tb)),
        vecs.join(" ")
    );
    s
}

/// What deck B measured for one column.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PartsB {
    /// Differential at SAE's 50 % point, V.
    pub dv_at_sae: f64,
    /// BL above VDD as the word line rises, V: the charge the precharge gates let go as they
    /// turn off lifts both lines.
    pub lift: f64,
    /// BL's largest fall from that level before the precharge enable, V.
    pub swing: f64,
    /// Precharge time, ps.
    pub pre: f64,
    /// The latch read the cell right (its BL-side output high) and the cell kept its 0.
    pub ok: bool,
}

pub fn parse_b(rows: &[Vec<f64>], tb: &[TimingB]) -> Result<Vec<PartsB>, String> {
    let cols = 1 + 5 * tb.len();
    if rows.len() < 10 || rows.iter().any(|r| r.len() != cols) {
        return Err(format!("{FILE_B}: expected {cols} columns"));
    }
    let t: Vec<f64> = rows.iter().map(|r| r[0] * 1e12).collect();
    let at = |y: &[f64], x: f64| -> f64 {
        let i = t.iter().position(|&u| u >= x).unwrap_or(t.len() - 1).max(1);
        let f = if t[i] > t[i - 1] { ((x - t[i - 1]) / (t[i] - t[i - 1])).clamp(0.0, 1.0) } else { 1.0 };
        y[i - 1] + f * (y[i] - y[i - 1])
    };
    let mut out = vec![];
    for (i, x) in tb.iter().enumerate() {
        let (bl, blb, d, db, q) = (col(rows, 1 + 5 * i), col(rows, 2 + 5 * i), col(rows, 3 + 5 * i), col(rows, 4 + 5 * i), col(rows, 5 + 5 * i));
        let sae = x.sae + EDGE_PS / 2.0;
        let pre = x.pre + EDGE_PS / 2.0;
        let dv_at_sae = at(&blb, sae) - at(&bl, sae);
        let lift = at(&bl, A_WL_ON) - VDD;
        let swing = at(&bl, A_WL_ON) - t.iter().zip(&bl).filter(|(u, _)| **u >= A_WL_ON && **u <= x.pre).map(|(_, v)| *v).fold(f64::INFINITY, f64::min);
        let back = settle(&t, &[&bl, &blb], VDD, PRE_TOL_MV / 1e3, pre).ok_or(format!("{FILE_B}: column {i}: the bit lines do not settle within {PRE_TOL_MV} mV of VDD within the run"))?;
        let last = rows.len() - 1;
        let ok = d[last] > 0.5 * VDD && db[last] < 0.5 * VDD && q.iter().all(|&v| v < 0.5 * VDD);
        out.push(PartsB { dv_at_sae, lift, swing, pre: back - pre, ok });
    }
    Ok(out)
}
