//! The generator's closed-loop benches: plain ngspice decks of the tile (its schematic, or its
//! extraction in the RC style spec/corners.tsv pairs with the corner) with the 16x16 array's
//! well as extracted (`bench::well_load`), each run in a folder of its own.
//!
//! Step 1, trim (DC, the detector's own trim-and-trip deck on the tile's detector schematic,
//! `detector::bench::trip`): per process corner, TC code TC_NOM (and at tt also codes 0 and 15,
//! for the closed-loop TC), the LVL code whose trip is nearest -0.4 V at 27 °C, and the DC trip
//! at -30, 27 and 100 °C at that code. Both views trim on the schematic, so they use the same
//! codes (a die is trimmed once) and can run side by side.
//!
//! Step 2, at each point (process corner, temperature):
//! - `pumpdown`: the loop programmed to its deepest level (LVL all ones), so that OSC_ON stays
//!   high through -0.4 V at every temperature (the trimmed level is shallower than -0.4 V below
//!   27 °C); from the stopped pump and VBB = 0 V, the time VBB takes to reach -0.4 V (the run
//!   stops `PD_PAST_V` past it).
//! - `ripple`: the trimmed codes, from VBB = 0 V: pump-down and settling (`T_SETTLE_US`), then
//!   the regulated window (`RIPPLE_WIN_US`): ripple peak to peak, mean level.
//! - `line`: the same start and settling, then the line step VDD 1.2 -> 1.3 V in 1 us, a window,
//!   1.3 -> 1.1 V in 1 us, a window: line = |mean(1.3) - mean(1.1)|. (One deck held both once;
//!   two run side by side in less time than one.)
//! - `idle`: an operating point with VBB held `IDLE_PAST_V` past the DC trip (OSC_ON low, the
//!   ring and both stages gated off): I(VDD) of the whole tile and the well.
//! - `startup`: VDD from 0 in `STARTUP_RAMP_US`, every node from 0: the highest VBB while the
//!   supply comes up (the deep n-well couples the well up) and the time until VBB first
//!   reaches 20 mV short of the DC trip. On the schematic only: after extraction the supply's
//!   first microsecond, every device below threshold, took ngspice over ten minutes a point
//!   (the solver retrying each 1 ns step), against 8 minutes for the whole 60 us loop deck.
//! - `open`: the loop broken at OSC_ON (a bench source holds it high from T0), the detector at
//!   its deepest level, VBB held by a source at `OPEN_LEVELS` (0 to -1.2 V) in turn: the pump's
//!   output current against its level (its load line), the supply's, the efficiency at -0.4 V
//!   and the lowest VBB (where the output current changes sign, between two levels).
//! - `tc`: the regulated level alone (`level_deck`) at tt, -30 and 100 °C, TC codes 0 and 15.

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::bench::deck::{DECK_FILE, RESULTS_FILE, read_results, value, write_deck};
use crate::bench::pool;
use crate::blocks::BenchCtx;
use crate::blocks::detector::bench::deck::{self as ddeck, LVL_MAX, Setup};
use crate::blocks::detector::bench::{calc, dut, trip, vdd};
use crate::blocks::detector::design::{LVL_NOM, TC_NOM};

/// The CI form's points: typical, and the two extremes (slow cold: the slowest pump-down and
/// comparator; fast hot: the largest well and pump leakage, the fastest clocks).
pub const POINTS_SHORT: [(&str, i32); 3] = [("tt", 27), ("ss", -30), ("ff", 100)];
/// The full form's: tt ss ff at -30, 27, 100 °C, sf and fs once (the skewed corners at the
/// ends where the analysis found them worst: sf cold, fs hot).
pub fn points_full() -> Vec<(String, i32)> {
    let mut v: Vec<(String, i32)> = vec![];
    for c in ["tt", "ss", "ff"] {
        for t in [-30, 27, 100] {
            v.push((c.into(), t));
        }
    }
    v.push(("sf".into(), -30));
    v.push(("fs".into(), 100));
    v
}

/// The stopped state every transient but the start-up begins from (the hand analysis' "from
/// the stopped state at VBB = 0, OSC_ON rising at t0"): for `T0_US` an ideal source holds VBB
/// at 0 V through an ideal switch, and another holds OSC_ON low (the detector's output stage
/// pushes against it): the ring stopped with its output high, the boost's enable emptied, VO
/// settled where VBB = 0 puts it. At T0 both switches let go: OSC_ON rises at once (VBB is
/// above every trip) and the pump starts. Times of the figures count from T0. (From an operating
/// point at VBB = 0 instead, OSC_ON is high in it and so is the enable: the boost would run from
/// the first cycle. From VBB held deep, OSC_ON low by itself, VO would start far from its value
/// at 0 V and take the pair's several microseconds to come back, which a well at 0 V never sees.)
/// (Not from a level near the trip: at ss -30 °C a well held 50 mV short of it and let go was
/// pumped 76 mV past it, the boost joining as the keeper reached the trip, and stayed there,
/// the cold well not leaking back: the level the loop holds depends on how it got there.)
/// Bench stimuli only: the tile under test holds no ideal element.
pub const T0_US: f64 = 3.0;

/// Target of the pump-down, V (the brief's row: 0 -> -0.4 V).
pub const PD_TARGET: f64 = -0.4;
/// Length of the pump-down run, us: the row's 20 us and a margin to see a slow one finish.
/// The run stops once VBB is `PD_PAST_V` past the target (ngspice's `stop when`).
pub const PD_END_US: f64 = 30.0;
pub const PD_PAST_V: f64 = 0.020;
/// Settling before the regulated window, and the window, us. Where the well does not leak back
/// (27 °C and below), the regulated well moves in rare bursts: CFF's lead drags it up slowly as
/// VO relaxes, and OSC_ON answers with one burst every 10-20 us. A window must hold such bursts
/// to give a peak to peak that another integrator repeats: over 8 us, tt 27 °C read 8.6 mV with
/// the trapezoidal rule and 4.8 mV with Gear (a burst in one window, none in the other); over
/// 30 us they agree to 0.5 mV at every point.
pub const T_SETTLE_US: f64 = 25.0;
pub const RIPPLE_WIN_US: f64 = 30.0;
/// The closed-loop TC's decks want the mean level only: they average over this much of the
/// window's start, us (the bursts move the mean by a millivolt, 0.01 mV/C over the span).
pub const LEVEL_WIN_US: f64 = 8.0;
/// The line step: each supply held this long after its 1 us ramp, the mean taken over the
/// second half of the hold, us.
pub const LINE_HOLD_US: f64 = 8.0;
pub const LINE_RAMP_US: f64 = 1.0;
pub const LINE_VDDS: [f64; 2] = [1.3, 1.1];
/// The idle point: VBB this far past the DC trip on its deep side (OSC_ON low), V.
pub const IDLE_PAST_V: f64 = 0.010;
/// Start-up: the supply's ramp from 0 and the run's length, us.
pub const STARTUP_RAMP_US: f64 = 1.0;
pub const STARTUP_END_US: f64 = 100.0;
/// Start-up is done when VBB first comes within this of the DC trip, V; the run stops
/// `STARTUP_PAST_V` after that.
pub const STARTUP_NEAR_V: f64 = 0.020;
pub const STARTUP_PAST_V: f64 = 0.010;
/// Open loop: the well levels held in turn, V, each for OPEN_HOLD_US after the boost's enable
/// has risen (OPEN_START_US), the current averaged over its last OPEN_AVG_US. From 0 V to -VDD,
/// the deepest a single stage swinging VDD can pull: the lowest VBB lies between two of them
/// (the loop is broken at OSC_ON, so levels past the detector's trip still pump). The ring runs
/// throughout, the costliest microseconds of all the decks: a level's pump settles in a few
/// of its 17-24 MHz cycles, so a 2 us hold and its last 1 us (some 20 cycles) do.
pub const OPEN_LEVELS: [f64; 7] = [0.0, -0.2, -0.4, -0.6, -0.8, -1.0, -1.2];
pub const OPEN_START_US: f64 = 8.0;
pub const OPEN_HOLD_US: f64 = 2.0;
pub const OPEN_AVG_US: f64 = 1.0;
/// The ring's frequency: periods timed on the schematic's ring output (the extracted tile has
/// no name for it) over the -0.4 V level's averaging window, OSC_ON high: 8 periods fit the
/// 1 us window down to 8 MHz (the analysis' slowest ring, ss, ran at 7.9 MHz at L 3.6 um; the
/// drawn ring, L 2.5 um, at 17.4 MHz).
pub const RING_PERIODS: usize = 8;

/// The schematic's ring output, as ngspice names it inside the bench's tile (`Xdut`).
pub fn ring_probe() -> String {
    let d = crate::blocks::pump::design::Design::default();
    let last = crate::blocks::pump::schematic::ring_node(&d, d.ring_stages - 1);
    format!("xdut.x{}.{}", super::schematic::PUMP_INST, last).to_lowercase()
}
/// Maximum time step of the transients, ns. The clock edges are resolved by the simulator's
/// own truncation-error control; the cap binds where the ring is stopped and VBB drifts, most
/// of a regulated run. The ripple deck at ss -30 °C, from 2 to 10 ns: the mean level within
/// 0.1 mV, the peak to peak 29.7 -> 25.5 mV on the schematic (20 ns: 31.2, 50 ns: 24.0; the
/// bursts fall differently with each step, so their peak moves by some 15 %), and ngspice's
/// time 251 -> 112 s (schematic), and about 900 -> 360 s (extracted).
pub const MAX_STEP_NS: f64 = 10.0;
/// The start-up's cap, ns: at ss -30 °C the loop starts in bursts some 15 us apart, the
/// comparator (biased from VO) barely on, and the time it takes moves with the step: 93 us
/// at 2 ns, past the run's 100 us at 10 ns. The start-up keeps the finer step.
pub const STARTUP_MAX_STEP_NS: f64 = 2.0;

/// The decks of step 2, by name.
pub const DECKS: [&str; 7] = ["pumpdown", "ripple", "line", "idle", "startup", "open", "tc"];

/// The decks a run asks for (`--opt decks=a,b`; all by default).
fn decks_asked(ctx: &BenchCtx) -> Result<Vec<String>, String> {
    match ctx.opts.iter().find(|(k, _)| k == "decks") {
        None => Ok(DECKS.iter().map(|s| s.to_string()).collect()),
        Some((_, v)) => v
            .split(',')
            .map(|d| if DECKS.contains(&d) { Ok(d.to_string()) } else { Err(format!("bad value: --opt decks '{d}' (known: {})", DECKS.join(", "))) })
            .collect(),
    }
}

/// Whether the bench runs the cross-check's second decks in its own pool (`--opt xcheck=run`;
/// `later`, the default, leaves them to `wbr xcheck`, which then compares without running them
/// again): the longest decks of both, not the cores, set a view's time, and side by side they
/// take the time of one.
fn second_decks_here(ctx: &BenchCtx) -> Result<bool, String> {
    match ctx.opts.iter().find(|(k, _)| k == "xcheck").map(|(_, v)| v.as_str()) {
        None | Some("later") => Ok(false),
        Some("run") => Ok(true),
        Some(v) => Err(format!("bad value: --opt xcheck '{v}' (known: run, later)")),
    }
}

/// The points of a run: the form's, or the corners and temperatures given when the form is
/// `given`.
fn points(ctx: &BenchCtx) -> Result<Vec<(String, i32)>, String> {
    let mut form = "short";
    for (k, v) in &ctx.opts {
        match k.as_str() {
            "form" => form = v.as_str(),
            "decks" | "xcheck" => {}
            _ => return Err(format!("unknown bench option '{k}' of block vbbgen (known: form, decks, xcheck)")),
        }
    }
    match form {
        "short" => Ok(POINTS_SHORT.iter().map(|(c, t)| (c.to_string(), *t)).collect()),
        "full" => Ok(points_full()),
        "given" => Ok(ctx.corners.iter().flat_map(|c| ctx.temps.iter().map(move |t| (c.clone(), *t))).collect()),
        _ => Err(format!("bad value: --opt form '{form}' (known: short, full, given)")),
    }
}

/// The tile under test, connected by port name.
pub fn dut_of(netlist: &Path) -> Result<dut::Dut, String> {
    let text = fs::read_to_string(netlist).map_err(|e| format!("cannot read netlist {}: {e}", netlist.display()))?;
    dut::read_text(&text, "vbbgen", &dut::expected(), netlist)
}

/// The tile at one netlist, with the well: what every deck of a point shares.
pub struct Tile<'a> {
    pub lib: &'a Path,
    pub netlist: &'a Path,
    pub well: &'a Path,
    pub dut: &'a dut::Dut,
}

impl Tile<'_> {
    /// A deck at `corner`, `temp` with codes `tc`, `lvl`: VDD at its nominal, the well free,
    /// from the stopped state; a deck that changes one of these says so by struct update.
    pub fn point<'b>(&'b self, what: &str, corner: &'b str, temp: i32, tc: usize, lvl: usize) -> Point<'b> {
        Point {
            title: format!("vbbgen {what}: {corner} {temp} C"),
            corner,
            temp,
            lib: self.lib,
            netlist: self.netlist,
            well: self.well,
            dut: self.dut,
            lvl,
            tc,
            vdd: format!("{}", vdd()),
            vbb: None,
            stopped: true,
        }
    }
}

/// What every closed-loop deck shares: title, models, the tile and the well, the supply, the
/// codes.
pub struct Point<'a> {
    pub title: String,
    pub corner: &'a str,
    pub temp: i32,
    pub lib: &'a Path,
    pub netlist: &'a Path,
    pub well: &'a Path,
    pub dut: &'a dut::Dut,
    pub lvl: usize,
    /// The TC code.
    pub tc: usize,
    /// The supply source's value (a number or a pwl).
    pub vdd: String,
    /// The VBB node: free (None) or held by a source of this value.
    pub vbb: Option<String>,
    /// A free well starts from the stopped state (`T0_US`); the start-up does not.
    pub stopped: bool,
}

fn head(p: &Point) -> String {
    let mut o = String::new();
    let _ = writeln!(o, "* {}", p.title);
    let _ = writeln!(o, "* vbbgen closed loop: corner {} {} C, TC code {}, LVL code {}", p.corner, p.temp, p.tc, p.lvl);
    let _ = writeln!(o, "* written by `wbr bench vbbgen`; run by hand with: ngspice -b {DECK_FILE}\n");
    let _ = writeln!(o, ".lib {} {}", p.lib.display(), p.corner);
    let _ = writeln!(o, ".include {}", p.netlist.display());
    let _ = writeln!(o, ".include {}", p.well.display());
    let _ = writeln!(o, ".temp {}", p.temp);
    // KLU for the extracted netlists' RC nodes. gmin: a free well runs at 1e-15, since the
    // well's merged junctions (m = 256) would carry 256 gmin each, a nanoampere of false
    // leakage that lets the well leak back at cold where it does not; a held well (the idle
    // and open-loop decks, where a source carries VBB) at the detector decks' 1e-12 (the
    // ladder's false states, see detector::bench::deck)
    let _ = writeln!(o, ".option klu gmin={}", if p.vbb.is_some() { "1e-12" } else { "1e-15" });
    let _ = writeln!(o, "\nVdd vdd 0 {}", p.vdd);
    let _ = writeln!(o, "Vss vss 0 0");
    for g in 0..ddeck::TC_BITS {
        let _ = writeln!(o, "Vtc{g} {} 0 {}", dut::tc(g), if ddeck::bit(p.tc, g) { "'vdd_code'" } else { "0" });
    }
    for i in 0..ddeck::LVL_BITS {
        let _ = writeln!(o, "Vlvl{i} {} 0 {}", dut::lvl(i), if ddeck::bit(p.lvl, i) { "'vdd_code'" } else { "0" });
    }
    let _ = writeln!(o, ".param vdd_code={}", vdd());
    match &p.vbb {
        Some(v) => {
            let _ = writeln!(o, "Vbbs vbb 0 {v}");
        }
        None if p.stopped => {
            let _ = writeln!(o, "* the stopped state: VBB held at 0 V until T0 (bench stimulus: an ideal source and switch)");
            let _ = writeln!(o, "Vhold vhold 0 0");
            let _ = writeln!(o, "Shold vbb vhold hctl 0 hold_sw");
        }
        None => {}
    }
    if p.stopped {
        let _ = writeln!(o, "* the stopped state: OSC_ON held low until T0 (bench stimulus)");
        let _ = writeln!(o, "Vstop vstop 0 0");
        let _ = writeln!(o, "Sstop {} vstop hctl 0 hold_sw", dut::OSC);
        let _ = writeln!(o, "Vhctl hctl 0 pwl(0 1 {T0_US}u 1 {}u 0)", T0_US + 0.001);
        let _ = writeln!(o, ".model hold_sw sw vt=0.5 vh=0.1 ron=1 roff=1e13");
    }
    // only the waveforms the decks read are kept: by default ngspice keeps every node of the
    // extracted tile at every time point, some 0.8 GB a ring-on deck, which with both views'
    // decks side by side and the other tests' ran the machine out of memory
    let _ = writeln!(o, ".save v(vbb) v(osc) v(vdd) i(vdd){}", if p.vbb.is_some() { " i(vbbs)" } else { "" });
    let _ = writeln!(o, "\n* the tile, and the 16x16 array's p-well as extracted (hold state)");
    o += &p.dut.instance("Xdut");
    let _ = writeln!(o, "Xwell vbb vdd vss {}", crate::bench::well_load::SUBCKT);
    o
}

fn control(o: &mut String) {
    let _ = writeln!(o, "\n.control\nset num_threads=1\necho \"# results of {DECK_FILE}\" > {RESULTS_FILE}");
}

fn done(o: &mut String) {
    let _ = writeln!(o, "echo \"done\" >> {RESULTS_FILE}\nquit\n.endc\n.end");
}

/// `name value` to the results file from a meas of the same name.
fn emit(o: &mut String, names: &[&str]) {
    for n in names {
        let _ = writeln!(o, "echo \"{n} $&{n}\" >> {RESULTS_FILE}");
    }
}

pub fn pumpdown_deck(p: &Point) -> String {
    let mut o = head(p);
    control(&mut o);
    let end = T0_US + PD_END_US;
    let _ = writeln!(o, "stop when v(vbb) < {}", PD_TARGET - PD_PAST_V);
    let _ = writeln!(o, "tran 1n {end}u 0 {MAX_STEP_NS}n");
    // from T0, where OSC_ON is let go
    let _ = writeln!(o, "meas tran tcross when v(vbb)={PD_TARGET} fall=1 td={T0_US}u");
    let _ = writeln!(o, "let tpd = tcross - {T0_US}e-6");
    // OSC_ON must be high once let go (the pump runs): the figure is held to it
    let _ = writeln!(o, "meas tran oscon find v(osc) at={}u", T0_US + 1.0);
    emit(&mut o, &["tpd", "oscon"]);
    let _ = writeln!(o, "wrdata pumpdown.txt v(vbb) v(osc)");
    done(&mut o);
    o
}

/// The line deck's supply: 1.2 V through the settling, then the line's steps.
pub fn line_vdd() -> String {
    let t0 = T0_US + T_SETTLE_US;
    let v0 = vdd();
    let mut pts = vec![(0.0, v0), (t0, v0)];
    let mut t = t0;
    for v in LINE_VDDS {
        pts.push((t + LINE_RAMP_US, v));
        t += LINE_RAMP_US + LINE_HOLD_US;
        pts.push((t, v));
    }
    format!("pwl({})", pts.iter().map(|(t, v)| format!("{t}u {v}")).collect::<Vec<_>>().join(" "))
}

/// End of the line deck, us.
pub fn line_end_us() -> f64 {
    T0_US + T_SETTLE_US + LINE_VDDS.len() as f64 * (LINE_RAMP_US + LINE_HOLD_US)
}

/// Each supply's averaging window of the line deck, us (absolute deck time): the second half
/// of its hold.
pub fn line_windows() -> Vec<(f64, f64)> {
    let mut t = T0_US + T_SETTLE_US;
    LINE_VDDS
        .iter()
        .map(|_| {
            t += LINE_RAMP_US + LINE_HOLD_US;
            (t - LINE_HOLD_US / 2.0, t)
        })
        .collect()
}

/// The regulated window, us (absolute deck time).
pub fn ripple_window() -> (f64, f64) {
    (T0_US + T_SETTLE_US, T0_US + T_SETTLE_US + RIPPLE_WIN_US)
}

pub fn ripple_deck(p: &Point) -> String {
    let mut o = head(p);
    control(&mut o);
    let (w0, w1) = ripple_window();
    let _ = writeln!(o, "tran 1n {w1}u 0 {MAX_STEP_NS}n");
    let _ = writeln!(o, "meas tran rmin min v(vbb) from={w0}u to={w1}u");
    let _ = writeln!(o, "meas tran rmax max v(vbb) from={w0}u to={w1}u");
    let _ = writeln!(o, "meas tran rmean avg v(vbb) from={w0}u to={w1}u");
    emit(&mut o, &["rmin", "rmax", "rmean"]);
    let _ = writeln!(o, "wrdata ripple.txt v(vbb) v(osc)");
    done(&mut o);
    o
}

pub fn line_deck(p: &Point) -> String {
    let mut o = head(p);
    control(&mut o);
    let _ = writeln!(o, "tran 1n {}u 0 {MAX_STEP_NS}n", line_end_us());
    let mut names = vec![];
    for (i, (a, b)) in line_windows().into_iter().enumerate() {
        let n = format!("lmean{i}");
        let _ = writeln!(o, "meas tran {n} avg v(vbb) from={a}u to={b}u");
        names.push(n);
    }
    let refs: Vec<&str> = names.iter().map(|s| s.as_str()).collect();
    emit(&mut o, &refs);
    let _ = writeln!(o, "wrdata line.txt v(vbb) v(osc) v(vdd)");
    done(&mut o);
    o
}

/// The regulated level alone (the closed-loop TC's decks): the ripple deck up to `LEVEL_WIN_US`
/// into its regulated window.
pub fn level_deck(p: &Point) -> String {
    let mut o = head(p);
    control(&mut o);
    let (w0, _) = ripple_window();
    let w1 = w0 + LEVEL_WIN_US;
    let _ = writeln!(o, "tran 1n {w1}u 0 {MAX_STEP_NS}n");
    let _ = writeln!(o, "meas tran rmean avg v(vbb) from={w0}u to={w1}u");
    emit(&mut o, &["rmean"]);
    let _ = writeln!(o, "wrdata level.txt v(vbb) v(osc)");
    done(&mut o);
    o
}

pub fn idle_deck(p: &Point) -> String {
    let mut o = head(p);
    let _ = writeln!(o, ".nodeset v(vr)=0.5 v(vo)=0.5");
    control(&mut o);
    let _ = writeln!(o, "op");
    let _ = writeln!(o, "let idd = -i(vdd) * 1e6");
    let _ = writeln!(o, "let vosc = v(osc)");
    let _ = writeln!(o, "echo \"idle $&idd\" >> {RESULTS_FILE}");
    let _ = writeln!(o, "echo \"osc $&vosc\" >> {RESULTS_FILE}");
    done(&mut o);
    o
}

pub fn startup_vdd() -> String {
    format!("pwl(0 0 {STARTUP_RAMP_US}u {})", vdd())
}

pub fn startup_deck(p: &Point, trip: f64) -> String {
    let mut o = head(p);
    control(&mut o);
    // from the operating point at VDD = 0 (every node at 0 V, as `uic` would set them, but
    // solved: `uic` left the extracted netlist's thousands of nodes to settle in tiny steps)
    let _ = writeln!(o, "stop when v(vbb) < {}", trip + STARTUP_NEAR_V - STARTUP_PAST_V);
    let _ = writeln!(o, "tran 1n {STARTUP_END_US}u 0 {STARTUP_MAX_STEP_NS}n");
    let _ = writeln!(o, "meas tran peak max v(vbb)");
    let _ = writeln!(o, "meas tran tnear when v(vbb)={} fall=1", trip + STARTUP_NEAR_V);
    emit(&mut o, &["peak", "tnear"]);
    let _ = writeln!(o, "wrdata startup.txt v(vbb) v(osc) v(vdd)");
    done(&mut o);
    o
}

/// The open-loop deck's VBB source.
pub fn open_vbb() -> String {
    let mut pts = vec![(0.0, OPEN_LEVELS[0])];
    let mut t = T0_US + OPEN_START_US;
    for (i, v) in OPEN_LEVELS.iter().enumerate() {
        if i > 0 {
            pts.push((t + 0.05, *v));
        }
        t += OPEN_HOLD_US;
        pts.push((t, *v));
    }
    format!("pwl({})", pts.iter().map(|(t, v)| format!("{t}u {v}")).collect::<Vec<_>>().join(" "))
}

/// `ring`: the ring output's node, where the netlist has one (the schematic), to time the
/// ring's periods at the -0.4 V level.
pub fn open_deck(p: &Point, ring: Option<&str>) -> String {
    let mut o = head(p);
    // the loop broken: at the deepest level the detector would turn OSC_ON off once VBB passes
    // its trip (about -0.55 V, -0.5 V at ss -30 °C); the source takes over its output from the
    // stopped state on, and carries the comparator's pull-down current past the trip, which so
    // stays out of I(VDD)
    let _ = writeln!(o, "\n* open loop: OSC_ON held low until T0 (the stopped state), then high (bench stimulus)");
    let _ = writeln!(o, "Vopen {} 0 pwl(0 0 {T0_US}u 0 {}u {})", dut::OSC, T0_US + 0.001, vdd());
    if let Some(node) = ring {
        let _ = writeln!(o, ".save v({node})");
    }
    control(&mut o);
    let end = T0_US + OPEN_START_US + OPEN_LEVELS.len() as f64 * OPEN_HOLD_US;
    let _ = writeln!(o, "tran 1n {end}u 0 {MAX_STEP_NS}n");
    let mut names = vec![];
    let mut t = T0_US + OPEN_START_US;
    for i in 0..OPEN_LEVELS.len() {
        t += OPEN_HOLD_US;
        // the current the source delivers into the well node is what the pump takes out
        let _ = writeln!(o, "meas tran iout{i} avg i(vbbs) from={}u to={t}u", t - OPEN_AVG_US);
        let _ = writeln!(o, "meas tran idd{i} avg i(vdd) from={}u to={t}u", t - OPEN_AVG_US);
        let _ = writeln!(o, "meas tran osc{i} min v(osc) from={}u to={t}u", t - OPEN_AVG_US);
        names.push(format!("iout{i}"));
        names.push(format!("idd{i}"));
        names.push(format!("osc{i}"));
    }
    if let Some(node) = ring {
        let at = OPEN_LEVELS.iter().position(|v| (*v - PD_TARGET).abs() < 1e-9).expect("-0.4 V is an open-loop level");
        let from = T0_US + OPEN_START_US + (at + 1) as f64 * OPEN_HOLD_US - OPEN_AVG_US;
        let half = vdd() / 2.0;
        let _ = writeln!(o, "meas tran ring_t0 when v({node})={half} rise=1 td={from}u");
        let _ = writeln!(o, "meas tran ring_t1 when v({node})={half} rise={} td={from}u", RING_PERIODS + 1);
        names.push("ring_t0".into());
        names.push("ring_t1".into());
    }
    let refs: Vec<&str> = names.iter().map(|s| s.as_str()).collect();
    emit(&mut o, &refs);
    done(&mut o);
    o
}

/// The open loop's lowest VBB, V: where the output current, held at levels from 0 V down
/// (`pts`: level, current, in that order), first changes sign, interpolated linearly between
/// the two levels around it. None if it never does: the pump still pulls at the deepest level.
/// (A straight line through the levels above -0.5 V put it near -2.5 V, twice past the -VDD a
/// single stage can reach: the current bends over near the end, so only a crossing measured
/// between two levels is a figure.)
pub fn zero_crossing(pts: &[(f64, f64)]) -> Option<f64> {
    let s0 = pts.first()?.1.signum();
    pts.windows(2).find(|w| w[1].1.signum() != s0).map(|w| w[0].0 + (w[1].0 - w[0].0) * w[0].1 / (w[0].1 - w[1].1))
}

/// A results file as `name -> value` (None where ngspice could not measure).
pub fn results(dir: &Path) -> Result<Vec<(String, Option<f64>)>, String> {
    Ok(read_results(dir)?.into_iter().filter(|l| l.len() >= 2).map(|l| (l[0].clone(), value(l.get(1)))).collect())
}

pub fn get(r: &[(String, Option<f64>)], name: &str) -> Option<f64> {
    r.iter().find(|(n, _)| n == name).and_then(|(_, v)| *v)
}

/// One point's closed-loop figures.
#[derive(Clone, Debug, Default)]
pub struct Figures {
    pub pumpdown_us: Option<f64>,
    pub ripple_mv: Option<f64>,
    pub level_v: Option<f64>,
    pub line_mv: Option<f64>,
    pub idle_ua: Option<f64>,
    pub startup_us: Option<f64>,
    pub startup_peak_mv: Option<f64>,
    pub iout_ua: Vec<Option<f64>>,
    pub eff: Option<f64>,
    pub reach_v: Option<f64>,
    /// The ring's frequency, OSC_ON high (schematic only), MHz.
    pub ring_mhz: Option<f64>,
}

/// The trim of one process corner: LVL code and the DC trips at -30, 27, 100 °C.
#[derive(Clone, Debug)]
pub struct Trim {
    pub corner: String,
    /// The TC code the trim is for.
    pub code: usize,
    pub lvl: usize,
    pub trips: Vec<(i32, f64)>,
}

impl Trim {
    pub fn trip_at(&self, t: i32) -> Option<f64> {
        self.trips.iter().find(|(x, _)| *x == t).map(|(_, v)| *v).filter(|v| v.is_finite())
    }
}

/// The TC codes of the closed-loop TC figure (both ends of the trim, at tt).
pub const TC_CODES: [usize; 2] = [0, 15];
/// The temperatures of the closed-loop TC figure, °C.
pub const TC_TEMPS: [i32; 2] = [-30, 100];

/// The temperatures of the trim decks' trips (the programmed line's slope comes from tt's).
pub const TRIM_TEMPS: [i32; 3] = [-30, 27, 100];

/// The netlist a point simulates: the schematic, or the extraction its corner pairs with.
fn netlist_at(ctx: &BenchCtx, corner: &str) -> Result<PathBuf, String> {
    dut::netlist_of(ctx, corner, "vbbgen")
}

/// The decks of step 2.
#[derive(Clone, Copy)]
enum Kind {
    Pumpdown,
    Ripple,
    Line,
    Idle,
    Startup,
    Open,
    /// The regulated level at tt for the closed-loop TC, at a TC code.
    Tc(usize),
}

impl Kind {
    fn name(self) -> &'static str {
        match self {
            Kind::Pumpdown => "pumpdown",
            Kind::Ripple => "ripple",
            Kind::Line => "line",
            Kind::Idle => "idle",
            Kind::Startup => "startup",
            Kind::Open => "open",
            Kind::Tc(_) => "tc",
        }
    }
    /// The order the pool takes them in: the longest first, so that it ends together (the open
    /// loop's ring runs throughout, the costliest microseconds).
    fn order(self) -> u8 {
        match self {
            Kind::Open => 0,
            Kind::Startup => 1,
            Kind::Ripple => 2,
            Kind::Line => 3,
            Kind::Tc(_) => 4,
            Kind::Pumpdown => 5,
            Kind::Idle => 6,
        }
    }
}

pub fn bench(ctx: &BenchCtx) -> Result<(), String> {
    let started = std::time::Instant::now();
    let pts = points(ctx)?;
    let asked = decks_asked(ctx)?;
    let beside = second_decks_here(ctx)?;
    let base = ctx.out.join(&ctx.view);
    let _ = fs::remove_dir_all(&base);
    // the view's cross-check belongs to its bench run: a new run leaves none of an old one
    let xbase = ctx.out.parent().unwrap_or(Path::new(".")).join("xcheck").join(&ctx.view);
    let _ = fs::remove_dir_all(&xbase);
    fs::create_dir_all(&base).map_err(|e| format!("cannot create {}: {e}", base.display()))?;
    let steps = 2;

    // ---- the generator's area (the brief's stretch row gen_area), from the tile's outline
    if ctx.view == "pre" {
        let (_, _, outline) = super::layout::layout(ctx.kit, &super::Design::default());
        let um2 = outline.w() as f64 * outline.h() as f64 / 1e6;
        let dir = base.join("area");
        fs::create_dir_all(&dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
        fs::write(dir.join("measure.tsv"), format!("gen_area\tlayout\t{um2:.0}\n")).map_err(|e| format!("cannot write area: {e}"))?;
        println!("  generator area (tile outline): {um2:.0} um2");
    }

    // ---- the well as extracted, once a run
    let well = crate::bench::well_load::write(ctx.kit, &base.join("well"))?;

    // ---- step 1: trim, on the tile's detector schematic in both views (the same codes: a die is
    // trimmed once; each view trims for itself so that the two can run side by side)
    let mut failed = vec![];
    let schematic = schematic_of(ctx)?;
    trim_step(ctx, &schematic, &pts, &base, &mut failed)?;
    // the trims as written (and as `wbr xcheck` reads them): the second decks the bench runs
    // beside its own must be the text the comparison would write
    let trims = parse_trims(&fs::read_to_string(base.join(TRIM_FILE)).map_err(|e| format!("cannot read {TRIM_FILE}: {e}"))?)?;
    let tc_nom = tc_nom_of(&trims)?;
    println!(
        "bench vbbgen ({} view): step 1 of {steps}: trims {}; programmed slope (tt) {tc_nom:.3} mV/C ({:.0} s)",
        ctx.view,
        trims.iter().map(|t| format!("{} TC {} LVL {}", t.corner, t.code, t.lvl)).collect::<Vec<_>>().join(", "),
        started.elapsed().as_secs_f64()
    );

    // ---- step 2: the closed-loop decks at every point
    let ring = ctx.pex.is_none().then(ring_probe);
    let mut jobs: Vec<(String, i32, Kind, PathBuf)> = vec![];
    for (c, t) in &pts {
        let Some(tr) = trim_of(&trims, c, TC_NOM) else {
            failed.push(format!("{c}_{t}C: no trim"));
            continue;
        };
        let Some(trip) = tr.trip_at(*t) else {
            failed.push(format!("{c}_{t}C: no DC trip"));
            continue;
        };
        let netlist = netlist_at(ctx, c)?;
        let dt = dut_of(&netlist)?;
        let tile = Tile { lib: &ctx.lib, netlist: &netlist, well: &well, dut: &dt };
        let at = |what: &str, lvl: usize| tile.point(what, c, *t, TC_NOM, lvl);
        let decks: Vec<(Kind, String)> = vec![
            (Kind::Pumpdown, pumpdown_deck(&at("pump-down (deepest level)", LVL_MAX))),
            (Kind::Ripple, ripple_deck(&at("regulation and ripple", tr.lvl))),
            (Kind::Line, line_deck(&Point { vdd: line_vdd(), ..at("line step", tr.lvl) })),
            (Kind::Idle, idle_deck(&Point { vbb: Some(format!("{}", trip - IDLE_PAST_V)), ..at("idle, oscillator gated off", tr.lvl) })),
            (Kind::Startup, startup_deck(&Point { vdd: startup_vdd(), stopped: false, ..at("start-up from VDD = 0", tr.lvl) }, trip)),
            (Kind::Open, open_deck(&Point { vbb: Some(open_vbb()), ..at("open loop, well held", LVL_MAX) }, ring.as_deref())),
        ];
        for (k, text) in decks {
            if !asked.iter().any(|a| a == k.name()) || (matches!(k, Kind::Startup) && ctx.view == "post") {
                continue;
            }
            let dir = base.join(format!("{}_{c}_{t}C", k.name()));
            write_deck(&dir, &text)?;
            jobs.push((c.clone(), *t, k, dir));
        }
    }
    // the closed-loop TC: tt, both ends of the trim, at the ends of the temperature span
    if asked.iter().any(|a| a == "tc") {
        let netlist = netlist_at(ctx, "tt")?;
        let dt = dut_of(&netlist)?;
        let tile = Tile { lib: &ctx.lib, netlist: &netlist, well: &well, dut: &dt };
        for code in TC_CODES {
            let Some(tr) = trim_of(&trims, "tt", code) else {
                failed.push(format!("tt TC code {code}: no trim"));
                continue;
            };
            for t in TC_TEMPS {
                let p = tile.point(&format!("regulated level, TC code {code}"), "tt", t, code, tr.lvl);
                let dir = base.join(format!("tc_tt_{t}C_tc{code}"));
                write_deck(&dir, &level_deck(&p))?;
                jobs.push(("tt".into(), t, Kind::Tc(code), dir));
            }
        }
    }
    jobs.sort_by_key(|j| j.2.order());
    let mut dirs: Vec<PathBuf> = jobs.iter().map(|j| j.3.clone()).collect();
    // the cross-check's second decks at the rows' points, for the figures this run writes
    let mut seconds = 0;
    if beside {
        let rows_pts: Vec<(String, i32)> = pts.iter().filter(|(c, t)| POINTS_SHORT.iter().any(|(pc, pt)| pc == c && pt == t)).cloned().collect();
        let has = |id: &str| ROWS.iter().any(|(deck, row)| *row == id && writes_row(&ctx.view, &asked, deck, id));
        let x = super::xcheck::plan(ctx, &xbase, &well, &trims, &rows_pts, &has)?;
        seconds = x.len();
        // in the pool's order, the longest of both first
        // each second deck beside the primary deck it repeats (the charge deck's ring runs
        // throughout, as the open loop's)
        let like = |name: &str| match name {
            "xpd" => Kind::Open,
            "xstart" => Kind::Startup,
            "xripple" => Kind::Ripple,
            "xline" => Kind::Line,
            _ => Kind::Idle,
        };
        let mut all: Vec<(u8, PathBuf)> = jobs.iter().map(|j| (j.2.order(), j.3.clone())).chain(x.into_iter().map(|d| (like(d.name).order(), d.dir))).collect();
        all.sort_by_key(|a| a.0);
        dirs = all.into_iter().map(|a| a.1).collect();
    }
    println!(
        "step 2 of {steps}: closed loop at {} points (pump-down, ripple, line, idle, start-up, open loop, TC): {} decks{}, {} jobs",
        pts.len(),
        jobs.len(),
        if beside { format!(" and {seconds} second decks of the cross-check beside them") } else { String::new() },
        ctx.jobs
    );
    let outcomes = pool::run_dirs(&dirs, DECK_FILE, ctx.jobs);
    // this bench's own decks' outcomes, in `jobs`' order (a second deck that failed is the
    // cross-check's to report: it runs it again)
    let ran: Vec<Result<(), String>> = jobs.iter().map(|j| dirs.iter().position(|d| *d == j.3).map(|i| outcomes[i].clone()).unwrap_or_else(|| Err("not run".into()))).collect();
    let mut figs: Vec<(String, i32, Figures)> = pts.iter().map(|(c, t)| (c.clone(), *t, Figures::default())).collect();
    let mut levels: Vec<(usize, i32, f64)> = vec![];
    for (j, r) in jobs.iter().zip(ran) {
        let res = match r.and_then(|()| results(&j.3)) {
            Ok(x) => x,
            Err(e) => {
                failed.push(format!("{}: {e}", j.3.display()));
                continue;
            }
        };
        if let Kind::Tc(code) = j.2 {
            levels.push((code, j.1, get(&res, "rmean").unwrap_or(f64::NAN)));
            continue;
        }
        let f = &mut figs.iter_mut().find(|(c, t, _)| *c == j.0 && *t == j.1).expect("a point of the plan").2;
        match j.2 {
            // a pump-down whose OSC_ON is not high once let go is no pump-down
            Kind::Pumpdown => f.pumpdown_us = get(&res, "tpd").filter(|_| get(&res, "oscon").is_some_and(|v| v > vdd() / 2.0)).map(|s| s * 1e6),
            Kind::Ripple => {
                f.ripple_mv = get(&res, "rmax").zip(get(&res, "rmin")).map(|(a, b)| 1e3 * (a - b));
                f.level_v = get(&res, "rmean");
            }
            Kind::Line => f.line_mv = get(&res, "lmean0").zip(get(&res, "lmean1")).map(|(a, b)| 1e3 * (a - b).abs()),
            Kind::Idle => {
                // an idle point with OSC_ON high is no idle point
                let osc_low = get(&res, "osc").is_some_and(|v| v < vdd() / 2.0);
                f.idle_ua = get(&res, "idle").filter(|_| osc_low);
            }
            Kind::Startup => {
                f.startup_us = get(&res, "tnear").map(|s| s * 1e6);
                f.startup_peak_mv = get(&res, "peak").map(|v| v * 1e3);
            }
            Kind::Open => {
                // a level where OSC_ON is not high (the bench's source lost it) measures no pump
                let osc_high = |i: usize| get(&res, &format!("osc{i}")).is_some_and(|v| v > vdd() / 2.0);
                let iout: Vec<Option<f64>> = (0..OPEN_LEVELS.len()).map(|i| get(&res, &format!("iout{i}")).filter(|_| osc_high(i)).map(|a| a * 1e6)).collect();
                let at = OPEN_LEVELS.iter().position(|v| (*v - PD_TARGET).abs() < 1e-9).expect("-0.4 V is an open-loop level");
                // both currents leave their sources as negative numbers: the ratio is positive
                f.eff = iout[at].zip(get(&res, &format!("idd{at}"))).map(|(o, dd)| o / (dd * 1e6));
                let pts: Vec<(f64, f64)> = OPEN_LEVELS.iter().zip(&iout).filter_map(|(v, i)| i.map(|i| (*v, i))).collect();
                f.reach_v = (pts.len() == OPEN_LEVELS.len()).then(|| zero_crossing(&pts)).flatten();
                f.iout_ua = iout;
                f.ring_mhz = get(&res, "ring_t1").zip(get(&res, "ring_t0")).map(|(b, a)| RING_PERIODS as f64 / (b - a) / 1e6);
            }
            Kind::Tc(_) => unreachable!(),
        }
    }
    if asked.iter().any(|a| a == "tc") {
        write_tc(ctx, &base, &levels)?;
    }
    write_figures(ctx, &base, &figs, &trims, tc_nom, &asked)?;
    println!("bench vbbgen ({} view) done in {:.0} s", ctx.view, started.elapsed().as_secs_f64());
    if failed.is_empty() { Ok(()) } else { Err(format!("{} deck(s) failed:\n  {}", failed.len(), failed.join("\n  "))) }
}

/// The trims' file: `corner code lvl trip(-30) trip(27) trip(100)` a line.
pub const TRIM_FILE: &str = "trim.tsv";

/// The tile's schematic: the pre view's netlist, or the run's views/vbbgen.spice beside the
/// extractions of the post view (`<run>/pex` and `<run>/views`, as the flow lays them out).
fn schematic_of(ctx: &BenchCtx) -> Result<PathBuf, String> {
    match &ctx.pex {
        None => Ok(ctx.netlist.clone()),
        Some(pex) => {
            let p = pex.parent().map(|r| r.join("views").join("vbbgen.spice")).unwrap_or_default();
            if p.is_file() { Ok(p) } else { Err(format!("bench vbbgen post: no schematic {} beside the extractions (the trims are the schematic's)", p.display())) }
        }
    }
}

/// Step 1: the trim decks, one a process corner at TC_NOM (tt always: the programmed slope is
/// tt's; and tt at the closed-loop TC's codes), to `TRIM_FILE`.
fn trim_step(ctx: &BenchCtx, schematic: &Path, pts: &[(String, i32)], base: &Path, failed: &mut Vec<String>) -> Result<(), String> {
    let mut jobs: Vec<(String, usize)> = pts.iter().map(|(c, _)| (c.clone(), TC_NOM)).collect();
    jobs.push(("tt".into(), TC_NOM));
    for code in TC_CODES {
        jobs.push(("tt".into(), code));
    }
    jobs.sort();
    jobs.dedup();
    let d = dut::read(schematic)?;
    let plan = trip::Plan { temps: TRIM_TEMPS.to_vec(), line_temps: vec![], line_vdds: vec![], idle_temps: vec![] };
    let mut dirs = vec![];
    for (c, code) in &jobs {
        let s = Setup {
            title: format!("vbbgen trim: corner {c}, TC code {code}"),
            section: c.clone(),
            lib: &ctx.lib,
            netlist: schematic,
            view: "pre",
            temp: 27,
            vdd: vdd(),
            tc: *code,
            lvl: LVL_NOM,
            vbb: "0".into(),
            seed: None,
        };
        let dir = base.join(format!("trim_{c}_tc{code}"));
        write_deck(&dir, &trip::deck(&s, &d, &plan))?;
        dirs.push(dir);
    }
    println!("  trim at 27 C: {} decks", dirs.len());
    let ran = pool::run_dirs(&dirs, DECK_FILE, ctx.jobs);
    let mut trims = vec![];
    for (((c, code), dir), r) in jobs.iter().zip(&dirs).zip(ran) {
        match r.and_then(|()| trip::read(dir)) {
            Ok(f) => match f.lvl {
                Some(lvl) => trims.push(Trim { corner: c.clone(), code: *code, lvl, trips: TRIM_TEMPS.iter().map(|&t| (t, f.trip_at(t))).collect() }),
                None => failed.push(format!("{}: no trim", dir.display())),
            },
            Err(e) => failed.push(format!("{}: {e}", dir.display())),
        }
    }
    let mut tsv = format!("# corner, TC code, LVL code, DC trip (V) at {TRIM_TEMPS:?} C\n");
    for t in &trims {
        let _ = writeln!(tsv, "{}\t{}\t{}\t{}", t.corner, t.code, t.lvl, t.trips.iter().map(|(_, v)| format!("{v:.5}")).collect::<Vec<_>>().join("\t"));
    }
    fs::write(base.join(TRIM_FILE), &tsv).map_err(|e| format!("cannot write {TRIM_FILE}: {e}"))
}

/// The trim of `corner` at TC code `code`.
pub fn trim_of<'a>(trims: &'a [Trim], corner: &str, code: usize) -> Option<&'a Trim> {
    trims.iter().find(|t| t.corner == corner && t.code == code)
}

pub fn parse_trims(text: &str) -> Result<Vec<Trim>, String> {
    let mut out = vec![];
    for l in text.lines().filter(|l| !l.starts_with('#') && !l.trim().is_empty()) {
        let w: Vec<&str> = l.split('\t').collect();
        if w.len() != 3 + TRIM_TEMPS.len() {
            return Err(format!("{TRIM_FILE}: bad line '{l}'"));
        }
        let code = w[1].parse().map_err(|_| format!("{TRIM_FILE}: bad TC code in '{l}'"))?;
        let lvl = w[2].parse().map_err(|_| format!("{TRIM_FILE}: bad LVL code in '{l}'"))?;
        let trips = TRIM_TEMPS.iter().zip(&w[3..]).map(|(t, v)| (*t, v.parse().unwrap_or(f64::NAN))).collect();
        out.push(Trim { corner: w[0].to_string(), code, lvl, trips });
    }
    Ok(out)
}

/// The programmed line's slope: tt's DC trips at the trimmed code, mV/C.
fn tc_nom_of(trims: &[Trim]) -> Result<f64, String> {
    let tt = trim_of(trims, "tt", TC_NOM).ok_or("bench vbbgen: no tt trim (the programmed line's slope is tt's)")?;
    let pts: Vec<(f64, f64)> = tt.trips.iter().filter(|(_, v)| v.is_finite()).map(|(t, v)| (*t as f64, *v)).collect();
    if pts.len() < 2 {
        return Err("bench vbbgen: tt's trim has fewer than two trips".into());
    }
    Ok(1e3 * calc::ls_slope(&pts))
}

/// The regulated level of TC code `code` at `temp`, V (NaN where its deck gave none).
fn level_at(levels: &[(usize, i32, f64)], code: usize, temp: i32) -> f64 {
    levels.iter().find(|(c, t, _)| *c == code && *t == temp).map(|l| l.2).unwrap_or(f64::NAN)
}

/// The closed-loop TC of each code, mV/C, from its regulated levels at the ends of the span.
pub fn tc_of(levels: &[(usize, i32, f64)], code: usize) -> f64 {
    let (t0, t1) = (TC_TEMPS[0], TC_TEMPS[1]);
    1e3 * (level_at(levels, code, t1) - level_at(levels, code, t0)) / (t1 - t0) as f64
}

/// tc.tsv (each code's levels and TC) and the coverage point vbbgen.tc_range at tt.
fn write_tc(ctx: &BenchCtx, base: &Path, levels: &[(usize, i32, f64)]) -> Result<(), String> {
    let v = &ctx.view;
    let tcs: Vec<f64> = TC_CODES.iter().map(|c| tc_of(levels, *c)).collect();
    let cov = calc::coverage_point(&tcs);
    let mut tsv = String::from("code\tlevel_-30C_V\tlevel_100C_V\ttc_mV_per_C\n");
    for (c, tc) in TC_CODES.iter().zip(&tcs) {
        let _ = writeln!(tsv, "{c}\t{:.5}\t{:.5}\t{tc:.4}", level_at(levels, *c, TC_TEMPS[0]), level_at(levels, *c, TC_TEMPS[1]));
    }
    println!("  closed-loop TC at tt: codes {TC_CODES:?} {tcs:.3?} mV/C, coverage point {cov:.3} mV/C");
    let dir = base.join("tc");
    fs::create_dir_all(&dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    fs::write(dir.join("tc.tsv"), tsv).map_err(|e| format!("cannot write tc.tsv: {e}"))?;
    fs::write(dir.join("measure.tsv"), format!("vbbgen.tc_range_{v}\ttt\t{cov:.4}\n")).map_err(|e| format!("cannot write measure.tsv: {e}"))
}

fn fmt(v: Option<f64>, d: usize) -> String {
    v.map(|x| format!("{x:.d$}")).unwrap_or_else(|| "nan".into())
}

/// measure.tsv (the rows of spec/table.tsv) and loop.tsv (every figure, for the report).
/// Whether a run of `view` with the decks `asked` writes row `id` of `deck` to measure.tsv: the
/// deck asked and run in this view (the start-up runs on the schematic only), and the row
/// measured in this view (the ring is timed on the schematic only).
pub fn writes_row(view: &str, asked: &[String], deck: &str, id: &str) -> bool {
    asked.iter().any(|a| a == deck) && !(deck == "startup" && view == "post") && !(id == "vbbgen.ring_f" && view == "post")
}

/// The rows of measure.tsv: (the deck that measures it, the row).
pub const ROWS: [(&str, &str); 11] = [
    ("pumpdown", "pumpdown"),
    ("ripple", "ripple"),
    ("idle", "vbbgen.idle"),
    ("ripple", "vbbgen.track"),
    ("line", "vbbgen.line"),
    ("startup", "vbbgen.starts"),
    ("startup", "vbbgen.startup"),
    ("startup", "vbbgen.startup_peak"),
    ("open", "vbbgen.reach"),
    ("open", "vbbgen.eff"),
    ("open", "vbbgen.ring_f"),
];

fn write_figures(ctx: &BenchCtx, base: &Path, figs: &[(String, i32, Figures)], trims: &[Trim], tc_nom: f64, asked: &[String]) -> Result<(), String> {
    let v = &ctx.view;
    let mut meas = String::new();
    let mut tsv = String::from("corner\ttemp\tlvl\ttrip_V\tprog_V\tlevel_V\ttrack_mV\tpumpdown_us\tripple_mV\tline_mV\tidle_uA\tstartup_us\tstartup_peak_mV\tiout_uA\teff\treach_V\tring_MHz\n");
    println!("closed loop ({v}):");
    for (c, t, f) in figs {
        let label = format!("{c}_{t}C");
        let tr = trim_of(trims, c, TC_NOM);
        let trip = tr.and_then(|x| x.trip_at(*t));
        let prog = tr.and_then(|x| x.trip_at(27)).map(|t27| t27 + tc_nom * 1e-3 * (*t as f64 - 27.0));
        let track = f.level_v.zip(tr.and_then(|x| x.trip_at(27))).map(|(l, t27)| calc::track_mv(&[(*t as f64, l)], t27, tc_nom));
        let starts = Some(if f.startup_us.is_some() { 1.0 } else { 0.0 });
        // each row's value and digits, in ROWS' order
        let vals: [(Option<f64>, usize); 11] = [
            (f.pumpdown_us, 4),
            (f.ripple_mv, 3),
            (f.idle_ua, 4),
            (track, 3),
            (f.line_mv, 3),
            (starts, 0),
            (f.startup_us, 3),
            (f.startup_peak_mv, 1),
            (f.reach_v, 3),
            (f.eff, 4),
            (f.ring_mhz, 3),
        ];
        // the rows' points go to measure.tsv; a full form's others to loop.tsv and the report
        let in_rows = POINTS_SHORT.iter().any(|(pc, pt)| *pc == c.as_str() && *pt == *t);
        for ((deck, id), (val, d)) in ROWS.iter().zip(vals) {
            if writes_row(v, asked, deck, id) && in_rows {
                let _ = writeln!(meas, "{id}_{v}\t{label}\t{}", fmt(val, d));
            }
        }
        let iout = f.iout_ua.iter().map(|x| fmt(*x, 3)).collect::<Vec<_>>().join(",");
        let _ = writeln!(
            tsv,
            "{c}\t{t}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{iout}\t{}\t{}\t{}",
            tr.map(|x| x.lvl.to_string()).unwrap_or("-".into()),
            fmt(trip, 4),
            fmt(prog, 4),
            fmt(f.level_v, 4),
            fmt(track, 2),
            fmt(f.pumpdown_us, 3),
            fmt(f.ripple_mv, 2),
            fmt(f.line_mv, 2),
            fmt(f.idle_ua, 4),
            fmt(f.startup_us, 2),
            fmt(f.startup_peak_mv, 1),
            fmt(f.eff, 3),
            fmt(f.reach_v, 3),
            fmt(f.ring_mhz, 2)
        );
        println!(
            "  {label:<9} pump-down {} us, ripple {} mV p-p, level {} V (line {} V, off {} mV), line {} mV, idle {} uA, start-up {} us (peak {} mV), reach {} V, efficiency {}, ring {} MHz",
            fmt(f.pumpdown_us, 2),
            fmt(f.ripple_mv, 2),
            fmt(f.level_v, 4),
            fmt(prog, 4),
            fmt(track, 1),
            fmt(f.line_mv, 1),
            fmt(f.idle_ua, 3),
            fmt(f.startup_us, 2),
            fmt(f.startup_peak_mv, 0),
            fmt(f.reach_v, 3),
            fmt(f.eff, 3),
            fmt(f.ring_mhz, 2)
        );
    }
    let dir = base.join("loop");
    fs::create_dir_all(&dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    fs::write(dir.join("measure.tsv"), meas).map_err(|e| format!("cannot write measure.tsv: {e}"))?;
    fs::write(dir.join("loop.tsv"), tsv).map_err(|e| format!("cannot write loop.tsv: {e}"))?;
    Ok(())
}
