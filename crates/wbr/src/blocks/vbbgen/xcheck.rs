//! Cross-checks of the generator's closed-loop figures: second decks written another way, at
//! every point the primary bench measured (`DIR/bench/<view>/loop/measure.tsv`).
//!
//! - `xpd` (pump-down, reach, efficiency), a charge model in place of the closed-loop transient:
//!   VBB held by a source at 0 V for `HOLD0_US` (the keeper alone, then both stages once the
//!   boost's enable has risen), then stepped fast to -0.1, -0.2, -0.3, -0.4, -0.7, -1.0 and
//!   -1.3 V and held, the loop broken at OSC_ON as in the primary's open-loop deck (other
//!   levels than its). From the source's current, in Rust: the keeper's output current, the
//!   enable's delay (where the 0.5 us running mean first crosses halfway to both stages'
//!   current), both stages' output current at each level, the well's capacitance from the
//!   charge each fast step moves (the pump's own current taken out), and the supply's current.
//!   The pump-down is then integrated, by the hand analysis' charge model
//!   (`analysis::supply_pump::model::pumpdown`, one half-cycle a step, the keeper alone until
//!   the enable), and held against the primary's
//!   transient crossing; reach and efficiency by the primary's definitions from these currents.
//! - `xripple` (ripple, regulated level and its track) and `xline` (line): the primary's ripple
//!   and line decks with Gear integration (at reltol 2e-3: at the default it stopped on
//!   "timestep too small" at the line step, ff 100 °C) in place of the trapezoidal rule; every
//!   figure computed in Rust from the written waveform (no `meas`), the programmed line from
//!   the trims by the end points' slope in place of the least-squares one.
//! - `xstart` (start-up): likewise, the waveform's highest VBB and its first crossing read in
//!   Rust.
//! - `xidle` (idle): a transient hold at the idle point, I(VDD) averaged over its second half, in
//!   place of the operating point.
//!
//! Each comparison is a `detector::xcheck::compare::Line` (the detector's cross-check's);
//! tolerances (`tol`) are each tight enough that a figure off by 2x or 0.5x or a swapped edge
//! or sense (a rise for a fall, a deepest for a highest) fails (unit tests below), each with its
//! reason beside it; and for each table row the checker's worst point is held against the
//! second deck's own worst (`worst_line`), so that the best point reported as the worst fails.

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use super::bench::{self as pb, Point, TRIM_FILE, Tile, Trim, parse_trims};
use crate::analysis::supply_pump::model::{self as cm, Pump, Well};
use crate::bench::deck::{DECK_FILE, RESULTS_FILE, read_results, write_deck};
use crate::bench::pool;
use crate::blocks::BenchCtx;
use crate::blocks::detector::bench::deck::LVL_MAX;
use crate::blocks::detector::bench::{dut, vdd};
use crate::blocks::detector::design::TC_NOM;
use crate::blocks::detector::xcheck::compare::{Line, checker_worst, worst_line};
use crate::spec::measure::{self, Measurement};

/// The charge deck's holds: at 0 V (the keeper, then both stages), then each level, us (the
/// currents averaged over each hold's last 1.5 us, after the step's 0.5 us).
pub const HOLD0_US: f64 = 10.0;
pub const HOLD_US: f64 = 2.0;
pub const XPD_LEVELS: [f64; 7] = [-0.1, -0.2, -0.3, -0.4, -0.7, -1.0, -1.3];
/// The fast steps between levels, ns: the well's displacement current (pF x V/ns, mA) dwarfs
/// the pump's (a microampere) so the charge a step moves is the capacitance's.
pub const STEP_NS: f64 = 20.0;
/// Running mean of the source current for the enable's delay, us (several ring cycles).
pub const MEAN_US: f64 = 0.5;
/// The window the ring's rises are counted over, us (some 30 periods).
pub const RING_WIN_US: f64 = 3.0;

/// How a figure and its second deck must agree: the second within `abs` or `rel` of the
/// primary (`Diff`, whichever is wider), or their ratio within `lo..hi`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Tol {
    Ratio(f64, f64),
    Diff { abs: f64, rel: f64 },
}

/// Each figure's tolerance, with its reason.
pub fn tol(figure: &str) -> Tol {
    match figure {
        // the charge model leaves out the ring's start and the loop's own lag, and takes the
        // well's capacitance at two fast steps: 25 % either way, inside 2x and 0.5x
        "pumpdown" => Tol::Ratio(0.75, 1.33),
        // the same physics with another integrator, over a window that holds several bursts:
        // a millivolt or 30 %
        "ripple" => Tol::Diff { abs: 1.0, rel: 0.3 },
        "track" => Tol::Diff { abs: 3.0, rel: 0.2 },
        "line" => Tol::Diff { abs: 3.0, rel: 0.2 },
        // a transient average of a static current: 10 %
        "idle" => Tol::Ratio(0.9, 1.1),
        "startup" => Tol::Ratio(0.85, 1.18),
        "startup_peak" => Tol::Diff { abs: 10.0, rel: 0.1 },
        // from steps in place of holds: 30 mV, 20 %
        "reach" => Tol::Diff { abs: 0.03, rel: 0.2 },
        // the same ring under another integrator, at another level and window: 5 %
        "ring_f" => Tol::Ratio(0.95, 1.05),
        "eff" => Tol::Ratio(0.8, 1.25),
        // the closed loop's TC against the DC trips' (the detector's trim decks): the loop's
        // offset from the trip differs by up to 15 mV between -30 and 100 C, 0.12 mV/C over
        // 130 C (a factor of 2 on the steep code's -1.5 mV/C is 0.75 off)
        "tc" => Tol::Diff { abs: 0.15, rel: 0.0 },
        // the coverage margin (how far inside -1.2..-0.4 both ends reach; the coverage point
        // itself jumps from one end to the other when the binding end changes): 0.12 mV/C,
        // half the margins seen (0.26-0.35), so a margin halved or doubled fails
        "tc_margin" => Tol::Diff { abs: 0.12, rel: 0.0 },
        _ => Tol::Ratio(1.0, 1.0),
    }
}

/// Units of the figures, for the lines' notes.
fn unit(figure: &str) -> &'static str {
    match figure {
        "pumpdown" | "startup" => "us",
        "ripple" | "track" | "line" | "startup_peak" => "mV",
        "idle" => "uA",
        "reach" => "V",
        "ring_f" => "MHz",
        "tc" | "tc_margin" => "mV/C",
        _ => "",
    }
}

/// The comparison of `figure` at `point` under its tolerance (a missing primary agrees with
/// nothing).
pub fn compare_one(point: &str, figure: &str, primary: Option<f64>, second: f64) -> Line {
    let p = primary.unwrap_or(f64::NAN);
    match tol(figure) {
        Tol::Ratio(lo, hi) => Line::new(figure, point, p, second, "ratio", second / p, (lo, hi), format!("primary {p:.4} {u}, second deck {second:.4} {u}", u = unit(figure))),
        Tol::Diff { abs, rel } => Line::diff(figure, point, p, second, abs.max(rel * p.abs()), unit(figure)),
    }
}

/// The charge deck's VBB source.
pub fn xpd_vbb() -> String {
    let t0 = pb::T0_US;
    let mut pts = vec![(0.0, 0.0), (t0 + HOLD0_US, 0.0)];
    let mut t = t0 + HOLD0_US;
    for v in XPD_LEVELS {
        pts.push((t + STEP_NS * 1e-3, v));
        t += HOLD_US;
        pts.push((t, v));
    }
    format!("pwl({})", pts.iter().map(|(t, v)| format!("{t}u {v}")).collect::<Vec<_>>().join(" "))
}

fn head_to_control(text: &str) -> String {
    // the primary's circuit, up to its control block
    text.split("\n.control").next().unwrap_or(text).to_string()
}

/// Gear's control block: a transient to `end_us` at the primary's time-step cap (or until
/// `stop`, an ngspice `stop when` condition, holds), the waveform `wr` written to wave.txt.
fn control_gear(o: &mut String, end_us: f64, stop: Option<&str>, wr: &str) {
    control_gear_at(o, end_us, pb::MAX_STEP_NS, stop, wr)
}

fn control_gear_at(o: &mut String, end_us: f64, max_step_ns: f64, stop: Option<&str>, wr: &str) {
    let _ = writeln!(o, "\n.options method=gear reltol=2e-3\n.control\nset num_threads=1\necho \"# results of {DECK_FILE}\" > {RESULTS_FILE}");
    if let Some(c) = stop {
        let _ = writeln!(o, "stop when {c}");
    }
    let _ = writeln!(o, "tran 0.5n {end_us}u 0 {max_step_ns}n");
    let _ = writeln!(o, "wrdata wave.txt {wr}");
    let _ = writeln!(o, "echo \"done\" >> {RESULTS_FILE}\nquit\n.endc\n.end");
}

/// `ring`: the ring output's node where the netlist names it (the schematic): its waveform is
/// written too, the sixth column, for the ring's frequency.
pub fn xpd_deck(p: &Point, ring: Option<&str>) -> String {
    let mut o = head_to_control(&pb::open_deck(p, None));
    let end = pb::T0_US + HOLD0_US + XPD_LEVELS.len() as f64 * HOLD_US;
    let probe = ring.map(|n| format!(" v({n})")).unwrap_or_default();
    if !probe.is_empty() {
        let _ = writeln!(o, ".save{probe}");
    }
    control_gear(&mut o, end, None, &format!("i(vbbs) i(vdd) v(vbb) v(osc){probe}"));
    o
}

/// The ring's frequency from the xpd waveform's ring column (the sixth), MHz: every rising
/// crossing of VDD/2 over the 0 V hold's last `RING_WIN_US` (both stages running), counted in
/// Rust, in place of the primary's eight periods timed by `meas` at -0.4 V.
pub fn ring_mhz(w: &[Vec<f64>]) -> f64 {
    let us = 1e-6;
    let (t0, t1) = ((pb::T0_US + HOLD0_US - RING_WIN_US) * us, (pb::T0_US + HOLD0_US) * us);
    let half = vdd() / 2.0;
    let rises: Vec<f64> = w
        .windows(2)
        .filter(|p| p[0].len() > 5 && p[0][0] >= t0 && p[1][0] <= t1 && p[0][5] < half && p[1][5] >= half)
        .map(|p| p[0][0] + (p[1][0] - p[0][0]) * (half - p[0][5]) / (p[1][5] - p[0][5]))
        .collect();
    if rises.len() < 3 {
        return f64::NAN;
    }
    (rises.len() - 1) as f64 / (rises[rises.len() - 1] - rises[0]) / 1e6
}

/// A waveform file: time and the columns after it (wrdata writes time before each vector).
pub fn wave(path: &Path) -> Result<Vec<Vec<f64>>, String> {
    let (dir, file) = (path.parent().unwrap_or(Path::new(".")), path.file_name().and_then(|f| f.to_str()).unwrap_or_default());
    // time, v1, time, v2, ... -> time, v1, v2, ...
    let rows: Vec<Vec<f64>> = crate::analysis::run::table(dir, file)?
        .into_iter()
        .filter(|w| w.len() >= 2)
        .map(|w| std::iter::once(w[0]).chain(w.iter().skip(1).step_by(2).copied()).collect())
        .collect();
    if rows.len() < 10 {
        return Err(format!("{}: too few points", path.display()));
    }
    Ok(rows)
}

/// Time average of column `c` over [t0, t1] (trapezoids on the solver's own points).
pub fn avg(w: &[Vec<f64>], c: usize, t0: f64, t1: f64) -> f64 {
    let (mut a, mut span) = (0.0, 0.0);
    for p in w.windows(2) {
        let (x0, x1) = (p[0][0].max(t0), p[1][0].min(t1));
        if x1 > x0 {
            let dt = p[1][0] - p[0][0];
            let at = |x: f64| p[0][c] + (p[1][c] - p[0][c]) * (x - p[0][0]) / dt;
            a += 0.5 * (at(x0) + at(x1)) * (x1 - x0);
            span += x1 - x0;
        }
    }
    if span > 0.0 { a / span } else { f64::NAN }
}

/// Integral of column `c` over [t0, t1].
pub fn integral(w: &[Vec<f64>], c: usize, t0: f64, t1: f64) -> f64 {
    avg(w, c, t0, t1) * (t1 - t0)
}

/// Largest and smallest of column `c` over [t0, t1].
pub fn extremes(w: &[Vec<f64>], c: usize, t0: f64, t1: f64) -> (f64, f64) {
    let v = w.iter().filter(|r| r[0] >= t0 && r[0] <= t1).map(|r| r[c]);
    v.fold((f64::NEG_INFINITY, f64::INFINITY), |(hi, lo), x| (hi.max(x), lo.min(x)))
}

/// First time after `from` at which column `c` falls through `level`, interpolated.
pub fn first_fall(w: &[Vec<f64>], c: usize, level: f64, from: f64) -> Option<f64> {
    w.windows(2).filter(|p| p[1][0] >= from).find(|p| p[0][c] > level && p[1][c] <= level).map(|p| p[0][0] + (p[1][0] - p[0][0]) * (p[0][c] - level) / (p[0][c] - p[1][c]))
}

/// The charge model's figures from the xpd waveform (columns: t, i(vbbs), i(vdd), v(vbb),
/// v(osc)). Depths `x = -VBB` (V), as the hand analysis' model counts them.
#[derive(Clone, Debug, Default)]
pub struct Charge {
    /// Output currents (positive: out of the well into the pump), A: the keeper alone at 0 V,
    /// and both stages against depth (0 and each of `XPD_LEVELS`).
    pub ik0: f64,
    pub ib: Vec<(f64, f64)>,
    /// The enable's delay, s.
    pub t_en: f64,
    /// The well's capacitance against depth (each step's, at its middle), F.
    pub c: Vec<(f64, f64)>,
    /// Supply current at -0.4 V, A (positive into the tile).
    pub idd_04: f64,
}

pub fn charge(w: &[Vec<f64>]) -> Charge {
    let us = 1e-6;
    let t0 = pb::T0_US;
    // the source's current is negative while the pump takes charge out of the well
    let out = |a: f64, b: f64| -avg(w, 1, a * us, b * us);
    // OSC_ON's rise after the step to 0 V at T0 (column 4), us
    let on = w.iter().find(|r| r[0] > t0 * us && r.len() > 4 && r[4] > vdd() / 2.0).map(|r| r[0] / us).unwrap_or(f64::NAN);
    let ik0 = out(on + 0.2, on + 0.7);
    let mut ib = vec![(0.0, out(t0 + HOLD0_US - 1.5, t0 + HOLD0_US))];
    let mut t = t0 + HOLD0_US;
    let mut c = vec![];
    let mut prev = 0.0;
    let mut idd_04 = f64::NAN;
    for v in XPD_LEVELS {
        let i_after = out(t + HOLD_US - 1.5, t + HOLD_US);
        // the step's charge: the source's current over the step and its settling, less the
        // pump's share over the same time (half the currents before and after)
        let win = 0.5;
        let q = integral(w, 1, t * us, (t + win) * us);
        let i_pump = 0.5 * (ib.last().unwrap().1 + i_after);
        // the source takes out of the well what the pump does not: q = C dV - I_pump t
        let cap = (q + i_pump * win * us) / (prev - v);
        c.push((-0.5 * (prev + v), cap));
        ib.push((-v, i_after));
        if (v - pb::PD_TARGET).abs() < 1e-9 {
            idd_04 = -avg(w, 2, (t + HOLD_US - 1.5) * us, (t + HOLD_US) * us);
        }
        prev = v;
        t += HOLD_US;
    }
    // the enable: the running mean's first crossing of halfway from the keeper to both
    // stages, counted from the step at T0 (as the primary counts its pump-down)
    let half = 0.5 * (ik0 + ib[0].1);
    let mut t_en = f64::NAN;
    let mut x = on + 0.2;
    while x + MEAN_US < t0 + HOLD0_US {
        if out(x, x + MEAN_US) >= half {
            t_en = (x + 0.5 * MEAN_US - t0) * us;
            break;
        }
        x += 0.05;
    }
    Charge { ik0, ib, t_en, c, idd_04 }
}

/// The clock the charge model books the measured currents on (charge a cycle = current / F0),
/// Hz: the hand analysis' reference clock; any clock much faster than the pump-down does.
const F0: f64 = crate::analysis::supply_pump::pump::F0;

impl Charge {
    fn i_both(&self, x: f64) -> f64 {
        cm::interp(&self.ib, x)
    }
    /// The pump-down by the hand analysis' charge model (`model::pumpdown`): the keeper (its
    /// current scaled with depth as both stages' is) from the start, the boost from the
    /// enable's delay on; no leakage term, since the held source's current is the net one, s.
    pub fn pumpdown(&self) -> f64 {
        let keeper: Vec<(f64, f64)> = self.ib.iter().map(|&(x, i)| (x, self.ik0 * i / self.ib[0].1 / F0)).collect();
        let boost: Vec<(f64, f64)> = self.ib.iter().zip(&keeper).map(|(&(x, i), &(_, q))| (x, i / F0 - q)).collect();
        if !self.t_en.is_finite() {
            return f64::NAN; // no enable seen: no model
        }
        let pump = Pump { q: keeper, boost, boost_after: (self.t_en * F0).round() as usize, f: F0 };
        let well = Well { c: self.c.clone(), i: vec![(0.0, 0.0)] };
        let x_end = -pb::PD_TARGET;
        cm::crossing(&cm::pumpdown(&pump, &well, x_end, 1e-3), x_end).unwrap_or(f64::NAN)
    }
    /// Where the output current falls to zero (the primary's rule on these levels), V.
    pub fn reach(&self) -> f64 {
        pb::zero_crossing(&self.ib.iter().map(|&(x, i)| (-x, i)).collect::<Vec<_>>()).unwrap_or(f64::NAN)
    }
    pub fn eff(&self) -> f64 {
        self.i_both(-pb::PD_TARGET) / self.idd_04
    }
}

/// The regulated window's figures from the ripple deck's waveform (columns: t, v(vbb),
/// v(osc)): peak to peak, mV, and the mean, V.
pub fn ripple_figures(w: &[Vec<f64>]) -> (f64, f64) {
    let (a, b) = pb::ripple_window();
    let (w0, w1) = (a * 1e-6, b * 1e-6);
    let (hi, lo) = extremes(w, 1, w0, w1);
    (1e3 * (hi - lo), avg(w, 1, w0, w1))
}

/// The line from the line deck's waveform: the move of the means over each supply's window, mV.
pub fn line_figure(w: &[Vec<f64>]) -> f64 {
    let means: Vec<f64> = pb::line_windows().iter().map(|(a, b)| avg(w, 1, a * 1e-6, b * 1e-6)).collect();
    1e3 * (means[0] - means[1]).abs()
}

/// How far inside -1.2..-0.4 a coverage point says both ends reach, mV/C (negative: an end
/// is missed by that much): the point is -0.4 - m or -1.2 + m.
pub fn margin_of_point(p: f64) -> f64 {
    use crate::blocks::detector::bench::calc::{TC_SHALLOW, TC_STEEP};
    if p > TC_SHALLOW || (p <= TC_SHALLOW && p >= TC_STEEP && TC_SHALLOW - p <= p - TC_STEEP) { TC_SHALLOW - p } else { p - TC_STEEP }
}

/// The second decks at one point, by name.
fn decks(tile: &Tile, c: &str, t: i32, lvl: usize, trip: f64, has: &dyn Fn(&str) -> bool) -> Vec<(&'static str, String)> {
    let at = |what: &str, lvl: usize| tile.point(&format!("cross-check {what}"), c, t, TC_NOM, lvl);
    let mut out = vec![];
    if has("pumpdown") || has("vbbgen.reach") {
        let ring = has("vbbgen.ring_f").then(pb::ring_probe);
        out.push(("xpd", xpd_deck(&Point { vbb: Some(xpd_vbb()), ..at("charge model", LVL_MAX) }, ring.as_deref())));
    }
    if has("ripple") {
        let mut o = head_to_control(&pb::ripple_deck(&at("ripple, Gear", lvl)));
        control_gear(&mut o, pb::ripple_window().1, None, "v(vbb) v(osc)");
        out.push(("xripple", o));
    }
    if has("vbbgen.line") {
        let mut o = head_to_control(&pb::line_deck(&Point { vdd: pb::line_vdd(), ..at("line, Gear", lvl) }));
        control_gear(&mut o, pb::line_end_us(), None, "v(vbb) v(osc)");
        out.push(("xline", o));
    }
    if has("vbbgen.startup") {
        let mut o = head_to_control(&pb::startup_deck(&Point { vdd: pb::startup_vdd(), stopped: false, ..at("start-up, Gear", lvl) }, trip));
        // past the crossing by as much as the primary runs (the crossing itself read in Rust)
        let stop = format!("v(vbb) < {}", trip + pb::STARTUP_NEAR_V - pb::STARTUP_PAST_V);
        control_gear_at(&mut o, pb::STARTUP_END_US, pb::STARTUP_MAX_STEP_NS, Some(&stop), "v(vbb) v(vdd)");
        out.push(("xstart", o));
    }
    if has("vbbgen.idle") {
        let mut o = head_to_control(&pb::idle_deck(&Point { vbb: Some(format!("{}", trip - pb::IDLE_PAST_V)), ..at("idle, transient hold", lvl) }));
        control_gear(&mut o, 5.0, None, "i(vdd) v(osc)");
        out.push(("xidle", o));
    }
    out
}

/// A second deck of the plan: its point, its name, its folder, and whether its folder already
/// held it simulated to the end.
pub struct XDeck {
    pub corner: String,
    pub temp: i32,
    pub name: &'static str,
    pub dir: PathBuf,
    pub simulated: bool,
}

/// Whether `dir` holds `text` simulated to its end after `netlist` was last written.
fn simulated(dir: &Path, text: &str, netlist: &Path) -> bool {
    let newer = || -> Option<bool> { Some(fs::metadata(dir.join(RESULTS_FILE)).ok()?.modified().ok()? >= fs::metadata(netlist).ok()?.modified().ok()?) };
    fs::read_to_string(dir.join(DECK_FILE)).is_ok_and(|old| old == text) && read_results(dir).is_ok() && newer().unwrap_or(false)
}

/// Write the second decks of `ctx.view` at `pts` under `base` (`<name>_<corner>_<T>C/`, one
/// folder a deck) with the codes and DC trips of `trims`, the well at `well`, for the figures
/// `has` names; the longest first. A folder that already holds the same deck, simulated to its
/// end after its netlist was written, is kept as it is (`simulated`): the bench runs them in its
/// own pool with `--opt xcheck=run` (the same text simulates the same way), and the comparison
/// then does not run them again.
pub fn plan(ctx: &BenchCtx, base: &Path, well: &Path, trims: &[Trim], pts: &[(String, i32)], has: &dyn Fn(&str) -> bool) -> Result<Vec<XDeck>, String> {
    let mut out = vec![];
    for (c, t) in pts {
        let tr = pb::trim_of(trims, c, TC_NOM).ok_or_else(|| format!("xcheck vbbgen: no trim of {c}"))?;
        let trip = tr.trip_at(*t).ok_or_else(|| format!("xcheck vbbgen: no DC trip at {c} {t} C"))?;
        let netlist = dut::netlist_of(ctx, c, "vbbgen")?;
        let dt = pb::dut_of(&netlist)?;
        let tile = Tile { lib: &ctx.lib, netlist: &netlist, well, dut: &dt };
        for (name, text) in decks(&tile, c, *t, tr.lvl, trip, has) {
            let dir = base.join(format!("{name}_{c}_{t}C"));
            let done = simulated(&dir, &text, &netlist);
            if !done {
                write_deck(&dir, &text)?;
            }
            out.push(XDeck { corner: c.clone(), temp: *t, name, dir, simulated: done });
        }
    }
    out.sort_by_key(|j| match j.name {
        "xpd" => 0,
        "xstart" => 1,
        "xripple" => 2,
        "xline" => 3,
        _ => 4,
    });
    Ok(out)
}

pub fn run(ctx: &BenchCtx, build: &Path) -> Result<(), String> {
    let started = std::time::Instant::now();
    let v = ctx.view.clone();
    let pdir = build.join("bench").join(&v);
    let primary: Vec<Measurement> = measure::load(&pdir)?;
    let trims = parse_trims(&fs::read_to_string(pdir.join(TRIM_FILE)).map_err(|_| format!("xcheck vbbgen: no {} in {} (run the bench first)", TRIM_FILE, pdir.display()))?)?;
    let well = pdir.join("well").join(crate::bench::well_load::FILE);
    if !well.is_file() {
        return Err(format!("xcheck vbbgen: no {} (run the bench first)", well.display()));
    }
    // the points the primary measured (every figure at a `<corner>_<temp>C` point: the TC's
    // rows stand at a corner alone)
    let mut pts: Vec<(String, i32)> = primary
        .iter()
        .filter_map(|m| {
            let (c, t) = m.corner.split_once('_')?;
            Some((c.to_string(), t.strip_suffix('C')?.parse().ok()?))
        })
        .collect();
    pts.sort();
    pts.dedup();
    if pts.is_empty() {
        return Err(format!("xcheck vbbgen: no primary figures in {}", pdir.display()));
    }
    // the second decks the bench ran beside its own are kept (`plan`); only the comparison's
    // own result goes first
    let base = build.join("xcheck").join(&v);
    fs::create_dir_all(&base).map_err(|e| format!("cannot create {}: {e}", base.display()))?;
    let _ = fs::remove_file(base.join("xcheck.tsv"));
    let has = |id: &str| primary.iter().any(|m| m.id == format!("{id}_{v}"));
    let jobs = plan(ctx, &base, &well, &trims, &pts, &has)?;
    let dirs: Vec<PathBuf> = jobs.iter().filter(|j| !j.simulated).map(|j| j.dir.clone()).collect();
    println!(
        "xcheck vbbgen ({v} view): {} second decks at {} points ({} simulated by the bench), {} jobs",
        jobs.len(),
        pts.len(),
        jobs.len() - dirs.len(),
        ctx.jobs
    );
    let mut outcomes = pool::run_dirs(&dirs, DECK_FILE, ctx.jobs).into_iter();
    let ran: Vec<Result<(), String>> = jobs.iter().map(|j| if j.simulated { Ok(()) } else { outcomes.next().unwrap_or_else(|| Err("not run".into())) }).collect();
    let prim = |id: &str, label: &str| primary.iter().find(|m| m.id == format!("{id}_{v}") && m.corner == label).map(|m| m.value);
    let mut lines = vec![];
    // the second deck's figure per point, for the checker's worst point (the rows' figures)
    let mut seconds: Vec<(&str, String, f64)> = vec![];
    let mut failed = vec![];
    let tt = pb::trim_of(&trims, "tt", TC_NOM);
    // the programmed line's slope by the end points (the primary fits all three)
    let slope = tt.and_then(|x| Some((x.trip_at(100)? - x.trip_at(-30)?) / 130.0)).unwrap_or(f64::NAN);
    for (j, r) in jobs.iter().zip(ran) {
        let label = format!("{}_{}C", j.corner, j.temp);
        let w = match r.and_then(|()| wave(&j.dir.join("wave.txt"))) {
            Ok(w) => w,
            Err(e) => {
                failed.push(format!("{}: {e}", j.dir.display()));
                continue;
            }
        };
        let mut figs: Vec<(&str, &str, f64)> = vec![];
        match j.name {
            "xpd" => {
                let ch = charge(&w);
                if has("pumpdown") {
                    figs.push(("pumpdown", "pumpdown", ch.pumpdown() * 1e6));
                }
                if has("vbbgen.reach") {
                    figs.push(("reach", "vbbgen.reach", ch.reach()));
                    figs.push(("eff", "vbbgen.eff", ch.eff()));
                }
                if has("vbbgen.ring_f") {
                    figs.push(("ring_f", "vbbgen.ring_f", ring_mhz(&w)));
                }
                let _ = fs::write(
                    j.dir.join("charge.txt"),
                    format!("keeper {:.4e} A, enable {:.3} us, both {:?}, C {:?}, idd(-0.4) {:.4e} A\n", ch.ik0, ch.t_en * 1e6, ch.ib, ch.c, ch.idd_04),
                );
            }
            "xripple" => {
                let (pp, mean) = ripple_figures(&w);
                let tr = pb::trim_of(&trims, &j.corner, TC_NOM);
                let prog = tr.and_then(|x| x.trip_at(27)).map(|t27| t27 + slope * (j.temp as f64 - 27.0));
                figs.push(("ripple", "ripple", pp));
                figs.push(("track", "vbbgen.track", prog.map(|p| 1e3 * (mean - p).abs()).unwrap_or(f64::NAN)));
            }
            "xline" => figs.push(("line", "vbbgen.line", line_figure(&w))),
            "xstart" => {
                let (hi, _) = extremes(&w, 1, 0.0, pb::STARTUP_END_US * 1e-6);
                let tr = pb::trim_of(&trims, &j.corner, TC_NOM).and_then(|x| x.trip_at(j.temp));
                let t_near = tr.and_then(|trip| first_fall(&w, 1, trip + pb::STARTUP_NEAR_V, 0.0)).map(|s| s * 1e6).unwrap_or(f64::NAN);
                figs.push(("startup", "vbbgen.startup", t_near));
                figs.push(("startup_peak", "vbbgen.startup_peak", hi * 1e3));
            }
            "xidle" => figs.push(("idle", "vbbgen.idle", -avg(&w, 1, 2.5e-6, 5e-6) * 1e6)),
            _ => unreachable!(),
        }
        for (figure, id, second) in figs {
            lines.push(compare_one(&label, figure, prim(id, &label), second));
            seconds.push((figure, label.clone(), second));
        }
    }
    // the checker's worst point of each table row against the second deck's own worst (larger
    // is worse for each of these rows' limits)
    for (figure, id) in [("pumpdown", "pumpdown"), ("ripple", "ripple"), ("track", "vbbgen.track"), ("line", "vbbgen.line"), ("idle", "vbbgen.idle")] {
        let mine: Vec<(String, f64)> = seconds.iter().filter(|x| x.0 == figure).map(|x| (x.1.clone(), x.2)).collect();
        let top = mine.iter().map(|x| x.1).fold(f64::NEG_INFINITY, f64::max);
        let tolerance = match tol(figure) {
            Tol::Diff { abs, rel } => abs.max(rel * top.abs()),
            Tol::Ratio(_, hi) => (hi - 1.0) * top.abs(),
        };
        lines.extend(worst_line(&primary, &format!("{id}_{v}"), &mine, &checker_worst, tolerance, unit(figure)));
    }
    // the closed-loop TC (tc.tsv) against the DC trips at the same codes (trim.tsv)
    if has("vbbgen.tc_range") {
        let text = fs::read_to_string(pdir.join("tc/tc.tsv")).map_err(|_| format!("xcheck vbbgen: no tc/tc.tsv in {}", pdir.display()))?;
        let mut dc = vec![];
        for l in text.lines().skip(1) {
            let w: Vec<&str> = l.split('\t').collect();
            let (Some(code), Some(tc)) = (w.first().and_then(|x| x.parse::<usize>().ok()), w.get(3).and_then(|x| x.parse::<f64>().ok())) else { continue };
            let t = pb::trim_of(&trims, "tt", code).and_then(|x| Some(1e3 * (x.trip_at(pb::TC_TEMPS[1])? - x.trip_at(pb::TC_TEMPS[0])?) / (pb::TC_TEMPS[1] - pb::TC_TEMPS[0]) as f64)).unwrap_or(f64::NAN);
            lines.push(compare_one(&format!("tt code {code}"), "tc", Some(tc), t));
            dc.push(t);
        }
        let cov = crate::blocks::detector::bench::calc::coverage_point(&dc);
        let p_cov = primary.iter().find(|m| m.id == format!("vbbgen.tc_range_{v}")).map(|m| m.value);
        lines.push(compare_one("tt", "tc_margin", p_cov.map(margin_of_point), margin_of_point(cov)));
    }
    let mut tsv = String::from("figure\tcorner\tprimary\tsecond\tmetric\tvalue\tlo\thi\tverdict\tnote\n");
    for l in &lines {
        tsv += &l.tsv();
        println!("{}", l.text());
    }
    fs::write(base.join("xcheck.tsv"), tsv).map_err(|e| format!("cannot write xcheck.tsv: {e}"))?;
    let bad: Vec<String> = lines.iter().filter(|l| !l.pass).map(|l| format!("{} {}: primary {} second {}", l.corner, l.figure, l.primary, l.second)).collect();
    println!("xcheck vbbgen ({v} view): {} comparisons, {} disagree ({:.0} s)", lines.len(), bad.len(), started.elapsed().as_secs_f64());
    failed.extend(bad);
    if failed.is_empty() { Ok(()) } else { Err(format!("xcheck vbbgen ({v}): {}", failed.join("; "))) }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Each figure's tolerance catches a factor of 2 either way and passes its own value.
    #[test]
    fn tolerances_catch_a_factor_of_two() {
        assert!((margin_of_point(-0.664) - 0.264).abs() < 1e-9 && (margin_of_point(-0.851) - 0.349).abs() < 1e-9);
        assert!((margin_of_point(-0.3) + 0.1).abs() < 1e-9 && (margin_of_point(-1.3) + 0.1).abs() < 1e-9);
        let agrees = |f: &str, p: f64, s: f64| compare_one("tt_27C", f, Some(p), s).pass;
        for (f, typical) in [("tc", -1.5), ("tc_margin", 0.3), ("pumpdown", 8.0), ("ripple", 5.0), ("track", 20.0), ("line", 70.0), ("idle", 0.5), ("startup", 20.0), ("startup_peak", 450.0), ("reach", -0.9), ("eff", 0.14), ("ring_f", 14.0)] {
            assert!(agrees(f, typical, typical), "{f}: its own value");
            assert!(!agrees(f, typical, 2.0 * typical), "{f}: 2x must fail");
            assert!(!agrees(f, typical, 0.5 * typical), "{f}: 0.5x must fail");
            assert!(!agrees(f, typical, f64::NAN), "{f}: a missing second figure must fail");
            assert!(!compare_one("tt_27C", f, None, typical).pass, "{f}: a missing primary figure must fail");
            println!("just past: {f} at 2x, 0.5x, missing -> DISAGREE: CAUGHT");
        }
        // a sign swapped (a level for its depth)
        assert!(!agrees("reach", -0.9, 0.9));
        // the ratio's edges, just inside and just past
        assert!(agrees("pumpdown", 10.0, 7.5001) && !agrees("pumpdown", 10.0, 7.4999) && agrees("pumpdown", 10.0, 13.2999) && !agrees("pumpdown", 10.0, 13.3001));
        // a difference's edge: ripple 5 mV allows 1.5 mV (30 %)
        assert!(agrees("ripple", 5.0, 6.49) && !agrees("ripple", 5.0, 6.51));
    }

    fn ramp(n: usize, f: impl Fn(f64) -> f64, t_end: f64) -> Vec<Vec<f64>> {
        (0..=n).map(|i| {
            let t = t_end * i as f64 / n as f64;
            vec![t, f(t)]
        }).collect()
    }

    /// The waveform readers: a fall, not a rise; the highest, not the lowest.
    #[test]
    fn readers_take_the_edge_and_extreme_asked() {
        let w = ramp(1000, |t| (t * 1e6 * std::f64::consts::PI / 5.0).sin(), 20e-6);
        let f = first_fall(&w, 1, 0.5, 0.0).unwrap();
        // sin falls through 0.5 at 5/6 of its half period (5 us): 4.1667 us
        assert!((f * 1e6 - 25.0 / 6.0).abs() < 0.01, "{f}");
        let (hi, lo) = extremes(&w, 1, 0.0, 20e-6);
        assert!(hi > 0.99 && lo < -0.99);
        assert!((avg(&w, 1, 0.0, 10e-6)).abs() < 1e-3, "a full period averages to zero");
        let c = vec![vec![0.0, 1.0], vec![1.0, 1.0]];
        assert!((integral(&c, 1, 0.0, 1.0) - 1.0).abs() < 1e-12);
    }

    /// The ring's frequency counts rises (not both edges) over the 0 V hold's end.
    #[test]
    fn ring_counts_rises() {
        let f = 20e6;
        let end = (pb::T0_US + HOLD0_US) * 1e-6;
        let w: Vec<Vec<f64>> = (0..40000).map(|k| k as f64 * 0.5e-9).map(|t| vec![t, 0.0, 0.0, 0.0, 0.0, 0.6 + 0.6 * (2.0 * std::f64::consts::PI * f * t).sin()]).filter(|r| r[0] <= end).collect();
        assert!((ring_mhz(&w) - 20.0).abs() < 0.05, "{}", ring_mhz(&w));
        assert!(ring_mhz(&w[..10]).is_nan(), "no rises in the window: no figure");
    }

    /// The lowest VBB is the first sign change of the output current, between two levels (the
    /// primary's currents leave the source negative, the second deck's are counted positive).
    #[test]
    fn reach_is_the_first_sign_change() {
        let pts = [(0.0, -1.0), (-0.2, -0.5), (-0.4, 0.5), (-0.6, 1.0)];
        assert!((pb::zero_crossing(&pts).unwrap() + 0.3).abs() < 1e-12);
        assert_eq!(pb::zero_crossing(&[(0.0, -1.0), (-0.2, -0.5)]), None, "still pumping at the deepest level: no figure");
        let ch = Charge { ib: vec![(0.0, 1e-6), (0.5, 5e-7), (1.0, -5e-7)], ..Default::default() };
        assert!((ch.reach() + 0.75).abs() < 1e-12);
    }

    /// The charge model on a synthetic pump: a constant current into a constant capacitance
    /// reaches the target at C V / I; an enable that comes later takes longer.
    #[test]
    fn charge_model_integrates_c_dv_over_i() {
        let ch = Charge { ik0: 1e-7, ib: vec![(0.0, 1e-6), (0.2, 1e-6), (0.4, 1e-6), (0.5, 1e-6)], t_en: 0.0, c: vec![(0.25, 8e-12)], idd_04: 5e-6 };
        let t = ch.pumpdown();
        assert!((t - 8e-12 * 0.4 / 1e-6).abs() / t < 0.01, "{t}");
        let late = Charge { t_en: 1e-6, ..ch.clone() };
        assert!(late.pumpdown() > t);
        assert!(Charge { t_en: f64::NAN, ..ch.clone() }.pumpdown().is_nan(), "no enable seen: no figure");
        assert!((ch.eff() - 0.2).abs() < 1e-12);
    }
}
