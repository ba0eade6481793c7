//! The second decks. A main deck per corner (model section x temperature) holds every detector
//! under test, each on its own VBB source, and runs two transients in one `.control` block, the
//! second's waveforms set by `alter` from what the first measured:
//!
//! 1. coarse: VBB held at 0 V for 300 us, then ramped from -0.15 to -0.65 V in 1.07 ms
//!    (0.47 mV/us, the trips at trimmed codes lie within -0.27..-0.57 V), then held at -0.7 V. OSC_ON
//!    must be high at VBB = 0 and low at -0.7 V (the sense); its falling crossing of VDD/2 gives
//!    a coarse trip, late by the ramp's lag (0-5 mV at 27 C, up to 26 mV at sf -30 C, 1.1 V).
//! 2. idle and fine: VBB held for 300 us at the idle level (the primary's trimmed trip - 10 mV,
//!    from trip.tsv; for the DUTs without an idle figure, at the window's top): I(VDD) averaged
//!    over the last 100 us of the hold and over the 100 us before (their difference shows the
//!    hold has settled), OSC_ON high there. Then VBB from the coarse trip + `WIN_ABOVE` down to
//!    the coarse trip - `WIN_BELOW` in 2 ms (0.0175 mV/us). OSC_ON must be high at the top and
//!    low at the bottom; its falling crossing gives the trip, VBB read at that time (`find
//!    v(vbb) at=`, so the ramp's own start delay is in the number) and corrected for the ramp's
//!    lag (`trip_lag`, from the two ramps' crossings); VO - VR as OSC_ON starts to fall.
//!
//! A step-and-triangle deck (`tri_deck`, one DUT: TC_NOM at 27 C, VDD 1.2 V, from the trip its
//! main deck found): VBB held 10 mV above the trip, a step to 10 mV below (fall delay), a step
//! back (rise delay), then a slow triangle down and up across the trip (the downward and upward
//! thresholds: hysteresis).
//!
//! Every run powers the detectors up from 0 V (`uic`, VDD ramped over 5 us) rather than
//! starting from a DC operating point, and holds its first level 300 us before measuring.
//!
//! Every result is echoed to `results.txt` as `<name> <dut> <value>`; a measurement ngspice
//! could not make echoes no value, and reads back as `None`.

use std::fmt::Write;
use std::path::{Path, PathBuf};


pub const DECK: &str = "xcheck.spice";
pub const RESULTS: &str = "results.txt";

/// Run 1: the coarse ramp, s.
/// Every run holds its first level this long after the power-up before anything is measured:
/// at -30 C the comparator's nA currents take some 100 us to bring OSC_ON up at VDD 1.1 V.
const HOLD: f64 = 300e-6;
/// Run 1: held at 0 V to R1_START, moved to R1_FROM in 50 us, ramped to R1_TO at
/// COARSE_RATE, moved to R1_BOTTOM in 50 us and held there. Every trip at a trimmed LVL code
/// lies well inside R1_FROM..R1_TO (-0.27 V at the shallowest, sf -30 C, VDD 1.1 V; -0.57 V at
/// the deepest, tt 100 C, VDD 1.3 V); one outside is missed, which the sense check reports.
const R1_START: f64 = HOLD;
const R1_FROM: f64 = -0.15;
const R1_TO: f64 = -0.65;
const R1_RAMP: f64 = 1.07e-3;
const R1_BOTTOM: f64 = -0.7;
const R1_END: f64 = R1_START + 50e-6 + R1_RAMP + 50e-6 + 50e-6;
/// Largest time steps of runs 1 and 2, s: 7 mV and 0.26 mV of VBB; ngspice shortens them where
/// OSC_ON moves, so its crossing is resolved finer than a step. (At 20 us in run 2 a DUT's
/// ladder once ran away when OSC_ON fell, VR to kV: the resistor model's resistance falls with
/// the voltage across it and turns negative past some 40 V; `vr_end` shows such a run.)
const R1_TMAX: f64 = 15e-6;
const R2_TMAX: f64 = 15e-6;
/// Run 2: the fine window, V: from the coarse trip + WIN_ABOVE to the coarse trip - WIN_BELOW.
/// The coarse crossing is late (deeper) by the fast ramp's lag: 0-5 mV at 27 C, up to 26 mV at
/// sf -30 C, VDD 1.1 V (a comparator on nA). A lag beyond 30 mV leaves OSC_ON low at the
/// window's start, which the sense check reports.
pub const WIN_ABOVE: f64 = 0.030;
pub const WIN_BELOW: f64 = 0.005;
/// Run 2: held at the idle level (or the window's top) to HOLD, moved to the window's top by
/// R2_TOP, held there to R2_START, then the ramp.
const R2_TOP: f64 = HOLD + 10e-6;
const R2_START: f64 = HOLD + 100e-6;
const R2_RAMP: f64 = 2.0e-3;
const R2_END: f64 = R2_START + R2_RAMP + 50e-6;
/// Idle: I(VDD) averaged over the last 100 us of the hold, and over the 100 us before (their
/// difference shows the hold has settled), s.
const IDLE_WIN: f64 = 100e-6;
/// The hold level below the trip, V: the primary's idle point (its trimmed trip, 10 mV deeper,
/// where OSC_ON is low and the pump idles).
pub const IDLE_BELOW: f64 = crate::blocks::detector::bench::trip::IDLE_PAST_V;
/// Run 4: the step size either way from the trip, V, and the timing, s.
pub const STEP: f64 = 0.010;
const R4_FALL: f64 = HOLD;
const R4_RISE: f64 = R4_FALL + 500e-6;
const R4_EDGE: f64 = 100e-9;
const R4_TRI: f64 = R4_RISE + 500e-6;
const R4_TRI_RAMP: f64 = 1.5e-3;
const R4_TRI_HOLD: f64 = 200e-6;
const R4_END: f64 = R4_TRI + 2.0 * R4_TRI_RAMP + R4_TRI_HOLD + 100e-6;
/// Every run starts from all nodes at 0 V (`uic`) and ramps VDD up over this, s: the ladder's
/// resistors are nonlinear (their resistance falls with the voltage across them, and goes
/// negative far outside the supply), and a DC operating point found from scratch can settle on
/// a state with VR outside the supply (seen at tt -30 C, VDD 1.1 V); a power-up from 0 V
/// reaches the real one.
const POWER_UP: f64 = 5e-6;
/// Points every VBB waveform has (ngspice alters a PWL source's points in place).
const PWL_POINTS: usize = 10;

/// One detector under test in a deck.
#[derive(Clone, Debug, PartialEq)]
pub struct Dut {
    /// TC code (TC[g] = bit g) and LVL code (LVL[i] = bit i).
    pub code: usize,
    pub lvl: usize,
    pub vdd: f64,
    /// VBB held at the start of run 2, where the idle current is read (the primary's trimmed
    /// trip - 10 mV), V; None: no idle figure, the hold is at the window's top.
    pub idle_vbb: Option<f64>,
}

/// One deck: a corner, the netlist it simulates, its DUTs.
#[derive(Clone, Debug)]
pub struct XDeck {
    pub pvt: crate::corners::Corner,
    pub view: String,
    pub lib: PathBuf,
    pub netlist: PathBuf,
    /// Port names of `.subckt detector`, in its order.
    pub ports: Vec<String>,
    pub duts: Vec<Dut>,
    pub dir: PathBuf,
}

/// A port name as the bench compares it: upper case, without backslash escapes.
fn norm(p: &str) -> String {
    p.replace('\\', "").to_ascii_uppercase()
}

/// The port names of `.subckt detector` in `text`, in order (parameters dropped).
pub fn ports(text: &str) -> Result<Vec<String>, String> {
    let ports: Vec<String> = crate::blocks::detector::bench::dut::subckt_ports(text, "detector").ok_or("no '.subckt detector' line")?.iter().map(|p| norm(p)).collect();
    let want = crate::blocks::detector::schematic::top_ports(&crate::blocks::detector::design::Design::default());
    let missing: Vec<&String> = want.iter().filter(|p| !ports.contains(p)).collect();
    if !missing.is_empty() {
        return Err(format!(".subckt detector lacks ports {missing:?}"));
    }
    if let Some(extra) = ports.iter().find(|p| !want.contains(p)) {
        return Err(format!(".subckt detector has port '{extra}', not a detector port"));
    }
    if ports.len() != want.len() {
        return Err(".subckt detector lists a port twice".into());
    }
    Ok(ports)
}

/// The bench node of `port` for DUT `k` with TC code `code`, LVL code `lvl`: its own supply,
/// VBB, outputs and logic-high source; low code bits on VSS.
pub fn node(port: &str, k: usize, code: usize, lvl: usize) -> Result<String, String> {
    let bit = |s: &str, prefix: &str| -> Option<usize> { s.strip_prefix(prefix)?.strip_prefix('[')?.strip_suffix(']')?.parse().ok() };
    let hi_lo = |on: bool| if on { format!("hi{k}") } else { "vss".to_string() };
    Ok(match port {
        "VDD" => format!("vdd{k}"),
        "VSS" => "vss".into(),
        "VBB" => format!("vbb{k}"),
        "OSC_ON" => format!("osc{k}"),
        "VO" => format!("vo{k}"),
        "VR" => format!("vr{k}"),
        p => match (bit(p, "TC"), bit(p, "LVL")) {
            (Some(g), _) => hi_lo(code >> g & 1 == 1),
            (_, Some(i)) => hi_lo(lvl >> i & 1 == 1),
            _ => return Err(format!("unknown detector port '{p}'")),
        },
    })
}

/// Seconds as ngspice text.
fn s(t: f64) -> String {
    format!("{:.4}u", t * 1e6)
}

/// A PWL point list padded to `PWL_POINTS` points (the last level held), each value a
/// number or a `$&vector` reference.
fn pwl(points: &[(f64, String)]) -> String {
    let mut p: Vec<(f64, String)> = points.to_vec();
    let (mut t, v) = p.last().cloned().expect("a waveform has a point");
    while p.len() < PWL_POINTS {
        t += 1e-3;
        p.push((t, v.clone()));
    }
    assert_eq!(p.len(), PWL_POINTS, "every VBB waveform has {PWL_POINTS} points");
    p.iter().map(|(t, v)| format!("{} {v}", s(*t))).collect::<Vec<_>>().join(" ")
}

fn num(v: f64) -> String {
    format!("{v:.7}")
}

/// Run 1's waveform: 0 V, then the ramp to -0.7 V.
fn coarse_wave() -> String {
    let t = R1_START + 50e-6;
    pwl(&[(0.0, num(0.0)), (R1_START, num(0.0)), (t, num(R1_FROM)), (t + R1_RAMP, num(R1_TO)), (t + R1_RAMP + 50e-6, num(R1_BOTTOM)), (R1_END, num(R1_BOTTOM))])
}

/// Title, models, netlist, temperature, options, and each DUT with its supply, its logic-high
/// source (both powered up from 0 V) and its VBB source (`vbb_wave` text).
fn head(x: &XDeck, what: &str, vbb_wave: &dyn Fn(usize) -> String) -> Result<String, String> {
    let c = &x.pvt;
    let mut o = String::new();
    let _ = writeln!(o, "* detector cross-check, {} view, corner {} (model section {}, {} C): {what}", x.view, c.name, c.section, c.temp);
    let _ = writeln!(o, "* written by `wbr xcheck detector`; run by hand with: ngspice -b {DECK}\n");
    let _ = writeln!(o, ".lib {} {}", x.lib.display(), c.section);
    let _ = writeln!(o, ".include {}", x.netlist.display());
    let _ = writeln!(o, ".temp {}", c.temp);
    // KLU: the sparse solver for the extracted netlists (same trips to 0.1 mV, 3.8x faster)
    let _ = writeln!(o, ".option gmin=1e-18 method=gear klu\n");
    let _ = writeln!(o, "vground vss 0 0");
    for (k, d) in x.duts.iter().enumerate() {
        let _ = writeln!(o, "* DUT {k}: TC code {}, LVL code {}, VDD {} V", d.code, d.lvl, d.vdd);
        let _ = writeln!(o, "vdd{k} vdd{k} 0 pwl(0 0 {} {v})\nvhi{k} hi{k} 0 pwl(0 0 {} {v})", s(POWER_UP), s(POWER_UP), v = d.vdd);
        let _ = writeln!(o, "vbb{k} vbb{k} 0 pwl({})", vbb_wave(k));
        let nodes: Vec<String> = x.ports.iter().map(|p| node(p, k, d.code, d.lvl)).collect::<Result<_, _>>()?;
        let _ = writeln!(o, "x{k} {} detector", nodes.join(" "));
    }
    // only what the measurements read is kept (every node of 7 or 8 extracted detectors at
    // every time point took some 0.8 GB a deck)
    let saves: Vec<String> = (0..x.duts.len()).map(|k| format!("v(osc{k}) v(vbb{k}) v(vo{k}) v(vr{k}) i(vdd{k})")).collect();
    let _ = writeln!(o, ".save {}", saves.join(" "));
    let _ = writeln!(o, "\n.control\nset num_threads=1\necho \"# results of {DECK}\" > {RESULTS}");
    Ok(o)
}

/// One result line: `<name> <dut> <value>` (a value ngspice could not measure echoes as
/// nothing, and reads back as `None`).
fn echo(o: &mut String, name: &str, k: usize, vec: &str) {
    let _ = writeln!(o, "echo \"{name} {k} $&{vec}\" >> {RESULTS}");
}

/// `meas` of the first crossing of OSC_ON through VDD/2 (`dir`: fall or rise) after `td`, and
/// of VBB there.
fn crossing(o: &mut String, k: usize, vdd: f64, dir: &str, td: f64, t: &str, v: &str) {
    let _ = writeln!(o, "meas tran {t} when v(osc{k})={} {dir}=1 td={}\nmeas tran {v} find v(vbb{k}) at={t}", vdd / 2.0, s(td));
}

/// The main deck: runs 1 to 3 for every DUT.
pub fn deck(x: &XDeck) -> Result<String, String> {
    let mut o = head(x, "slow VBB ramps (trip, line, sense) and a held VBB (idle current)", &|_| coarse_wave())?;
    let alter = |o: &mut String, k: usize, pts: &[(f64, String)]| {
        let _ = writeln!(o, "alter @vbb{k}[pwl] = [ {} ]", pwl(pts));
    };
    // run 1: coarse ramp and the sense
    let _ = writeln!(o, "* run 1: held at 0 V, then a coarse ramp from {R1_FROM} to {R1_TO} V, held at {R1_BOTTOM} V");
    let _ = writeln!(o, "tran 1u {} 0 {} uic", s(R1_END), s(R1_TMAX));
    for (k, d) in x.duts.iter().enumerate() {
        crossing(&mut o, k, d.vdd, "fall", R1_START, &format!("ct{k}"), &format!("cv{k}"));
        let _ = writeln!(o, "meas tran ch{k} find v(osc{k}) at={}\nmeas tran cl{k} find v(osc{k}) at={}", s(R1_START - 10e-6), s(R1_END - 10e-6));
        for (n, v) in [("coarse", "cv"), ("osc_at_0", "ch"), ("osc_at_bottom", "cl")] {
            echo(&mut o, n, k, &format!("{v}{k}"));
        }
        let _ = writeln!(o, "let wa{k} = cv{k} + {WIN_ABOVE}\nlet wb{k} = cv{k} - {WIN_BELOW}");
        let (a, b) = (format!("$&wa{k}"), format!("$&wb{k}"));
        let h = d.idle_vbb.map_or(a.clone(), num);
        alter(&mut o, k, &[(0.0, h.clone()), (HOLD, h), (R2_TOP, a.clone()), (R2_START, a), (R2_START + R2_RAMP, b.clone()), (R2_END, b)]);
    }
    // run 2: idle hold, then the fine window
    let _ = writeln!(o, "* run 2: held at the idle level, then a fine ramp {} mV above the coarse trip to {} mV below", WIN_ABOVE * 1e3, WIN_BELOW * 1e3);
    let _ = writeln!(o, "tran 1u {} 0 {} uic", s(R2_END), s(R2_TMAX));
    for (k, d) in x.duts.iter().enumerate() {
        crossing(&mut o, k, d.vdd, "fall", R2_TOP, &format!("ft{k}"), &format!("fv{k}"));
        // VO and VR as OSC_ON starts to fall (90 % of VDD), before the ladder's hysteresis switch moves VR
        let _ = writeln!(o, "meas tran fs{k} when v(osc{k})={} fall=1 td={}", 0.9 * d.vdd, s(R2_TOP));
        let _ = writeln!(o, "meas tran fo{k} find v(vo{k}) at=fs{k}\nmeas tran fr{k} find v(vr{k}) at=fs{k}");
        let _ = writeln!(o, "meas tran fh{k} find v(osc{k}) at={}\nmeas tran fl{k} find v(osc{k}) at={}", s(R2_START - 10e-6), s(R2_END - 10e-6));
        let _ = writeln!(o, "meas tran fe{k} find v(vr{k}) at={}", s(R2_END - 10e-6));
        for (n, v) in [("trip", "fv"), ("vo", "fo"), ("vr", "fr"), ("osc_win_top", "fh"), ("osc_win_bottom", "fl"), ("vr_end", "fe")] {
            echo(&mut o, n, k, &format!("{v}{k}"));
        }
        if d.idle_vbb.is_some() {
            let _ = writeln!(o, "meas tran il{k} avg i(vdd{k}) from={} to={}", s(HOLD - IDLE_WIN), s(HOLD));
            let _ = writeln!(o, "meas tran ie{k} avg i(vdd{k}) from={} to={}", s(HOLD - 2.0 * IDLE_WIN), s(HOLD - IDLE_WIN));
            let _ = writeln!(o, "meas tran ih{k} find v(osc{k}) at={}", s(HOLD - 1e-6));
            for (n, v) in [("idle", "il"), ("idle_early", "ie"), ("osc_idle", "ih")] {
                echo(&mut o, n, k, &format!("{v}{k}"));
            }
        }
    }
    let _ = writeln!(o, "echo \"done\" >> {RESULTS}\nquit\n.endc\n.end");
    Ok(o)
}

/// The step-and-triangle deck (run 4) of one DUT whose trip the main deck found at `trip` V:
/// held `STEP` above it, a step to `STEP` below (fall delay), a step back (rise delay), then a
/// slow triangle down and up across it (the downward and upward thresholds).
pub fn tri_deck(x: &XDeck, trip: f64) -> Result<String, String> {
    let (a, b) = (num(trip + STEP), num(trip - STEP));
    let t2 = R4_TRI + R4_TRI_RAMP;
    let wave = pwl(&[
        (0.0, a.clone()),
        (R4_FALL, a.clone()),
        (R4_FALL + R4_EDGE, b.clone()),
        (R4_RISE, b.clone()),
        (R4_RISE + R4_EDGE, a.clone()),
        (R4_TRI, a.clone()),
        (t2, b.clone()),
        (t2 + R4_TRI_HOLD, b),
        (t2 + R4_TRI_HOLD + R4_TRI_RAMP, a.clone()),
        (R4_END, a),
    ]);
    let mut o = head(x, &format!("VBB steps {} mV either side of the trip ({trip:.6} V, the main deck's), then a slow triangle across it", STEP * 1e3), &|_| wave.clone())?;
    let _ = writeln!(o, "tran 0.1u {} 0 5u uic", s(R4_END));
    for (k, d) in x.duts.iter().enumerate() {
        crossing(&mut o, k, d.vdd, "fall", R4_FALL, &format!("tf{k}"), &format!("xf{k}"));
        crossing(&mut o, k, d.vdd, "rise", R4_RISE, &format!("tr{k}"), &format!("xr{k}"));
        let _ = writeln!(o, "let df{k} = tf{k} - {}\nlet dr{k} = tr{k} - {}", s(R4_FALL + R4_EDGE / 2.0), s(R4_RISE + R4_EDGE / 2.0));
        crossing(&mut o, k, d.vdd, "fall", R4_TRI, &format!("td{k}"), &format!("vd{k}"));
        crossing(&mut o, k, d.vdd, "rise", t2, &format!("tu{k}"), &format!("vu{k}"));
        let _ = writeln!(o, "meas tran te{k} find v(vr{k}) at={}", s(R4_END - 10e-6));
        for (n, v) in [("delay_fall", "df"), ("delay_rise", "dr"), ("th_down", "vd"), ("th_up", "vu"), ("vr_end_tri", "te")] {
            echo(&mut o, n, k, &format!("{v}{k}"));
        }
    }
    let _ = writeln!(o, "echo \"done\" >> {RESULTS}\nquit\n.endc\n.end");
    Ok(o)
}

/// What one DUT's runs measured (V, A, s as ngspice gives them); `None` where a measurement
/// could not be made, or where a run depended on one that could not.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct DutResult {
    /// Run 1: the coarse trip, OSC_ON at VBB = 0 and at -0.7 V.
    pub coarse: Option<f64>,
    pub osc_at_0: Option<f64>,
    pub osc_at_bottom: Option<f64>,
    /// Run 2: the trip (its crossing corrected for the ramp's lag, `trip_lag`), VO and VR as
    /// OSC_ON starts to fall, OSC_ON at the window's start and end, VR at the end (within the
    /// supply unless the simulation ran away).
    pub trip: Option<f64>,
    pub trip_raw: Option<f64>,
    pub vo: Option<f64>,
    pub vr: Option<f64>,
    pub osc_win_top: Option<f64>,
    pub osc_win_bottom: Option<f64>,
    pub vr_end: Option<f64>,
    pub vr_end_tri: Option<f64>,
    /// I(VDD) as ngspice reports it (negative: drawn from the supply) held at the trip - 10 mV (OSC_ON low):
    /// the last 100 us of the hold and the 100 us before, and OSC_ON at the end of the hold.
    pub idle: Option<f64>,
    pub idle_early: Option<f64>,
    pub osc_idle: Option<f64>,
    /// Run 4: fall and rise delay, s; the downward and upward thresholds, V.
    pub delay_fall: Option<f64>,
    pub delay_rise: Option<f64>,
    pub th_down: Option<f64>,
    pub th_up: Option<f64>,
}

/// Parse a finished deck's results for `n` DUTs.
pub fn parse(text: &str, n: usize) -> Result<Vec<DutResult>, String> {
    let lines = crate::bench::deck::results_lines(text)?;
    let mut r = vec![DutResult::default(); n];
    for l in &lines {
        let Some(k) = l.get(1).and_then(|k| k.parse::<usize>().ok()).filter(|k| *k < n) else { continue };
        let v = crate::bench::deck::value(l.get(2));
        let d = &mut r[k];
        let slot = match l[0].as_str() {
            "coarse" => &mut d.coarse,
            "osc_at_0" => &mut d.osc_at_0,
            "osc_at_bottom" => &mut d.osc_at_bottom,
            "trip" => &mut d.trip,
            "vo" => &mut d.vo,
            "vr" => &mut d.vr,
            "osc_win_top" => &mut d.osc_win_top,
            "osc_win_bottom" => &mut d.osc_win_bottom,
            "vr_end" => &mut d.vr_end,
            "vr_end_tri" => &mut d.vr_end_tri,
            "idle" => &mut d.idle,
            "idle_early" => &mut d.idle_early,
            "osc_idle" => &mut d.osc_idle,
            "delay_fall" => &mut d.delay_fall,
            "delay_rise" => &mut d.delay_rise,
            "th_down" => &mut d.th_down,
            "th_up" => &mut d.th_up,
            _ => continue,
        };
        *slot = v;
    }
    Ok(r)
}

/// The ramps' rates, V/s.
pub const COARSE_RATE: f64 = (R1_FROM - R1_TO) / R1_RAMP;
pub const FINE_RATE: f64 = (WIN_ABOVE + WIN_BELOW) / R2_RAMP;

/// The fine ramp's lag, V, estimated from the two ramps' crossings: a comparator following VBB
/// with an effective delay tau is late by rate x tau, so the crossings differ by (coarse rate -
/// fine rate) x tau. (The lag grows more slowly than the rate: this undercorrects a little.)
/// A coarse crossing above the fine one (the coarse ramp's 7 mV steps) corrects nothing.
pub fn trip_lag(coarse: f64, fine: f64) -> f64 {
    ((fine - coarse) * FINE_RATE / (COARSE_RATE - FINE_RATE)).max(0.0)
}

/// A main deck's results: run 2 of a DUT whose coarse trip failed is dropped (its waveform was
/// never set from a measured level, so it repeated run 1's); the trip corrected for the lag.
pub fn main_results(mut r: Vec<DutResult>) -> Vec<DutResult> {
    for d in &mut r {
        d.trip_raw = d.trip;
        if let (Some(c), Some(f)) = (d.coarse, d.trip) {
            d.trip = Some(f + trip_lag(c, f));
        }
        if d.coarse.is_none() {
            (d.trip, d.vo, d.vr, d.osc_win_top, d.osc_win_bottom) = (None, None, None, None, None);
            (d.idle, d.idle_early, d.osc_idle) = (None, None, None);
        }
    }
    r
}

/// Read a finished deck's results.
pub fn result(dir: &Path, n: usize) -> Result<Vec<DutResult>, String> {
    let text = std::fs::read_to_string(dir.join(RESULTS)).map_err(|_| format!("{}: no {RESULTS}: the deck did not run (see ngspice.log)", dir.display()))?;
    parse(&text, n).map_err(|e| format!("{}: {e}", dir.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ports_in_any_order_and_nodes_by_code() {
        let t = ".subckt detector VBB VDD VSS OSC_ON VO VR TC[0] TC[1] TC[2]\n+ TC[3] LVL\\[0\\] LVL[1] LVL[2] LVL[3] LVL[4] LVL[5] LVL[6]\n.ends\n";
        let p = ports(t).unwrap();
        assert_eq!(p[0], "VBB");
        assert_eq!(p[10], "LVL[0]");
        let nodes: Vec<String> = p.iter().map(|x| node(x, 3, 6, 64).unwrap()).collect();
        let _ = Dut { code: 6, lvl: 64, vdd: 1.2, idle_vbb: None };
        assert_eq!(nodes[..10].join(" "), "vbb3 vdd3 vss osc3 vo3 vr3 vss hi3 hi3 vss");
        assert_eq!(nodes[16], "hi3", "LVL[6] of code 64");
        assert!(ports(".subckt detector VDD VSS\n.ends\n").unwrap_err().contains("lacks"));
        assert!(ports(&t.replace("VBB", "VBB VSUB")).unwrap_err().contains("VSUB"));
    }

    #[test]
    fn decks_are_plain_ngspice() {
        let ports: Vec<String> = crate::blocks::detector::schematic::top_ports(&crate::blocks::detector::design::Design::default());
        let x = XDeck {
            pvt: crate::corners::find("ss", -30).unwrap(),
            view: "pre".into(),
            lib: PathBuf::from("/pdk/sky130.lib.spice"),
            netlist: PathBuf::from("/n/detector.spice"),
            ports,
            duts: vec![Dut { code: 0, lvl: 116, vdd: 1.2, idle_vbb: Some(-0.3915) }, Dut { code: 15, lvl: 55, vdd: 1.1, idle_vbb: None }],
            dir: PathBuf::new(),
        };
        for d in [deck(&x).unwrap(), tri_deck(&x, -0.4).unwrap()] {
            for want in [".lib /pdk/sky130.lib.spice ss", ".include /n/detector.spice", ".temp -30", "gmin=1e-18", "set num_threads=1", "uic", "echo \"done\""] {
                assert!(d.contains(want), "{want} missing");
            }
            assert_eq!(d.lines().filter(|l| l.ends_with(" detector")).count(), 2, "one instance a DUT");
        }
        let d = deck(&x).unwrap();
        assert!(d.contains("x1 vdd1 vss vbb1 hi1 hi1 hi1 hi1 hi1 hi1 hi1 vss hi1 hi1 vss osc1 vo1 vr1 detector"), "code 15, LVL 55 = 0110111");
        assert!(d.contains("alter @vbb0[pwl] = [ 0.0000u -0.3915000 300.0000u -0.3915000 310.0000u $&wa0"), "DUT 0 held at its idle level");
        assert!(d.contains("alter @vbb1[pwl] = [ 0.0000u $&wa1 300.0000u $&wa1"), "DUT 1 held at the window's top");
        assert_eq!(d.matches("meas tran il").count(), 1, "idle only where asked");
    }

    #[test]
    fn lag_from_two_ramps() {
        // a coarse crossing 10 mV below the fine one: the fine ramp's lag is 10 mV x its share
        let lag = trip_lag(-0.41, -0.40);
        assert!((lag - 0.010 * FINE_RATE / (COARSE_RATE - FINE_RATE)).abs() < 1e-15 && lag > 0.0003 && lag < 0.0004, "{lag}");
        assert_eq!(trip_lag(-0.39, -0.40), 0.0, "a coarse crossing above the fine one corrects nothing");
    }

    #[test]
    fn waveforms_have_the_same_number_of_points() {
        assert_eq!(coarse_wave().split_whitespace().count(), 2 * PWL_POINTS);
        assert_eq!(pwl(&[(0.0, "$&a".into())]).split_whitespace().count(), 2 * PWL_POINTS);
    }

    #[test]
    fn results_by_dut_and_dependent_runs_dropped() {
        let t = "# r\ncoarse 0 -0.324\nosc_at_0 0 1.2\ntrip 0 -0.3205\nvr 0 0.512\nidle 0 -2.9e-7\n\
                 coarse 1\nosc_at_0 1 1.2\ntrip 1 -0.3\nth_up 0 -0.318\ndone\n";
        let r = main_results(parse(t, 2).unwrap());
        assert_eq!(r[0].trip_raw, Some(-0.3205));
        let lag = r[0].trip.unwrap() - r[0].trip_raw.unwrap();
        assert!((lag - 3.5e-3 * FINE_RATE / (COARSE_RATE - FINE_RATE)).abs() < 1e-12 && lag > 0.0, "{lag}");
        assert_eq!(r[0].th_up, Some(-0.318));
        assert_eq!(r[1].coarse, None);
        assert_eq!(r[1].trip, None, "run 2 of a DUT without a coarse trip is void");
        assert_eq!((r[0].vr, r[0].idle, r[0].vo), (Some(0.512), Some(-2.9e-7), None));
        assert_eq!(r[1].osc_at_0, Some(1.2));
        assert!(parse("coarse 0 1\n", 1).unwrap_err().contains("incomplete"));
    }
}
