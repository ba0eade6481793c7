//! The second deck: one per corner (model section x temperature), every detector under test
//! in it driven by its own VBB source, and four transients in one `.control` block, each
//! source's waveform set by `alter` from what the run before measured:
//!
//! 1. coarse: VBB from 0 to -0.7 V in 1 ms. OSC_ON must be high at VBB = 0 and low at -0.7 V
//!    (the sense), and its falling crossing of VDD/2 gives a coarse trip (late by the ramp's
//!    lag, a few mV).
//! 2. fine: VBB from the coarse trip + `WIN_ABOVE` down to the coarse trip - `WIN_BELOW` in 2 ms
//!    (about 0.012 mV/us). OSC_ON must be high at the start and low at the end; its falling
//!    crossing gives the trip, VBB read at that time (`find v(vbb) at=`, so the ramp's own
//!    start delay is in the number), and VO - VR there.
//! 3. idle: VBB from 0 to the trip + 10 mV, held; I(VDD) averaged over the last 100 us of the
//!    hold, and over the 100 us before (their difference shows the hold has settled).
//! 4. step and triangle (only where a DUT is named for it): VBB held at the trip + 10 mV, a
//!    step to the trip - 10 mV (fall delay), a step back (rise delay), then a slow triangle
//!    down and up across the trip (the downward and upward thresholds: hysteresis).
//!
//! Every result is echoed to `results.txt` by DUT index; a measurement ngspice could not make
//! is echoed as text that does not parse, and reads back as `None`.

use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::bench::ports::logical_lines;

pub const DECK: &str = "xcheck.spice";
pub const RESULTS: &str = "results.txt";

/// Run 1: the coarse ramp, s.
const R1_START: f64 = 50e-6;
const R1_RAMP: f64 = 1e-3;
const R1_END: f64 = 1.15e-3;
const R1_BOTTOM: f64 = -0.7;
/// Run 2: the fine window, V: from the coarse trip + WIN_ABOVE to the coarse trip - WIN_BELOW.
/// The coarse crossing is late (deeper) by the fast ramp's lag, 4 mV at tt 27 C: the window
/// reaches 20 mV above it and 5 mV below. A lag beyond 20 mV leaves OSC_ON low at the window's
/// start, which the sense check reports.
pub const WIN_ABOVE: f64 = 0.020;
pub const WIN_BELOW: f64 = 0.005;
const R2_START: f64 = 100e-6;
const R2_RAMP: f64 = 2e-3;
const R2_END: f64 = 2.2e-3;
/// Run 3: the hold, s: VBB moves from 0 to the hold level over 20..70 us.
const R3_END: f64 = 400e-6;
/// Idle: I(VDD) averaged over the last 100 us (and the 100 us before, for settling).
const IDLE_WIN: f64 = 100e-6;
/// The hold level above the trip, V (the primary's: trimmed trip + 10 mV).
pub const IDLE_ABOVE: f64 = 0.010;
/// Run 4: the step size either way from the trip, V, and the timing, s.
pub const STEP: f64 = 0.010;
const R4_FALL: f64 = 200e-6;
const R4_RISE: f64 = 700e-6;
const R4_EDGE: f64 = 100e-9;
const R4_TRI: f64 = 1.2e-3;
const R4_TRI_RAMP: f64 = 1.5e-3;
const R4_TRI_HOLD: f64 = 200e-6;
const R4_END: f64 = R4_TRI + 2.0 * R4_TRI_RAMP + R4_TRI_HOLD + 100e-6;
/// Points every VBB waveform has (ngspice alters a PWL source's points in place).
const PWL_POINTS: usize = 10;

/// One detector under test in a deck.
#[derive(Clone, Debug, PartialEq)]
pub struct Dut {
    /// TC code (TC[g] = bit g) and LVL code (LVL[i] = bit i).
    pub code: usize,
    pub lvl: usize,
    pub vdd: f64,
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
    /// The DUT run 4 steps and sweeps, if any.
    pub tri: Option<usize>,
    pub dir: PathBuf,
}

/// A port name as the bench compares it: upper case, without backslash escapes.
fn norm(p: &str) -> String {
    p.replace('\\', "").to_ascii_uppercase()
}

/// The port names of `.subckt detector` in `text`, in order (parameters dropped).
pub fn ports(text: &str) -> Result<Vec<String>, String> {
    let line = logical_lines(text)
        .into_iter()
        .find(|l| {
            let mut w = l.split_whitespace();
            matches!((w.next(), w.next()), (Some(a), Some(b)) if a.eq_ignore_ascii_case(".subckt") && b.eq_ignore_ascii_case("detector"))
        })
        .ok_or("no '.subckt detector' line")?;
    let ports: Vec<String> = line.split_whitespace().skip(2).filter(|w| !w.contains('=')).map(norm).collect();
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
    format!("{v}")
}

/// Run 1's waveform: 0 V, then the ramp to -0.7 V.
fn coarse_wave() -> String {
    pwl(&[(0.0, num(0.0)), (R1_START, num(0.0)), (R1_START + R1_RAMP, num(R1_BOTTOM)), (R1_END, num(R1_BOTTOM))])
}

pub fn deck(x: &XDeck) -> Result<String, String> {
    let c = &x.pvt;
    let mut o = String::new();
    let _ = writeln!(o, "* detector cross-check, {} view, corner {} (model section {}, {} C): slow VBB ramps (trip, line, sense),", x.view, c.name, c.section, c.temp);
    let _ = writeln!(o, "* a held VBB (idle current), steps and a triangle across the trip (delays, hysteresis)");
    let _ = writeln!(o, "* written by `wbr xcheck detector`; run by hand with: ngspice -b {DECK}\n");
    let _ = writeln!(o, ".lib {} {}", x.lib.display(), c.section);
    let _ = writeln!(o, ".include {}", x.netlist.display());
    let _ = writeln!(o, ".temp {}", c.temp);
    let _ = writeln!(o, ".option gmin=1e-18 method=gear\n");
    let _ = writeln!(o, "vground vss 0 0");
    for (k, d) in x.duts.iter().enumerate() {
        let _ = writeln!(o, "* DUT {k}: TC code {}, LVL code {}, VDD {} V{}", d.code, d.lvl, d.vdd, if x.tri == Some(k) { " (steps and triangle)" } else { "" });
        let _ = writeln!(o, "vdd{k} vdd{k} 0 {}\nvhi{k} hi{k} 0 {}", d.vdd, d.vdd);
        let _ = writeln!(o, "vbb{k} vbb{k} 0 pwl({})", coarse_wave());
        let nodes: Vec<String> = x.ports.iter().map(|p| node(p, k, d.code, d.lvl)).collect::<Result<_, _>>()?;
        let _ = writeln!(o, "x{k} {} detector", nodes.join(" "));
    }
    let _ = writeln!(o, "\n.control\nset num_threads=1\necho \"# results of {DECK}\" > {RESULTS}");
    let echo = |o: &mut String, text: String| {
        let _ = writeln!(o, "echo \"{text}\" >> {RESULTS}");
    };
    let alter = |o: &mut String, k: usize, pts: &[(f64, String)]| {
        let _ = writeln!(o, "alter @vbb{k}[pwl] = [ {} ]", pwl(pts));
    };
    // run 1: coarse ramp and the sense
    let _ = writeln!(o, "* run 1: coarse ramp 0 to {R1_BOTTOM} V");
    let _ = writeln!(o, "tran 1u {} 0 2u", s(R1_END));
    for (k, d) in x.duts.iter().enumerate() {
        let h = d.vdd / 2.0;
        let _ = writeln!(o, "meas tran ct{k} when v(osc{k})={h} fall=1\nmeas tran cv{k} find v(vbb{k}) at=ct{k}");
        let _ = writeln!(o, "meas tran ch{k} find v(osc{k}) at={}\nmeas tran cl{k} find v(osc{k}) at={}", s(R1_START - 10e-6), s(R1_END - 10e-6));
        echo(&mut o, format!("coarse {k} $&cv{k} $&ch{k} $&cl{k}"));
        let _ = writeln!(o, "let wa{k} = cv{k} + {WIN_ABOVE}\nlet wb{k} = cv{k} - {WIN_BELOW}");
        let (a, b) = (format!("$&wa{k}"), format!("$&wb{k}"));
        alter(&mut o, k, &[(0.0, a.clone()), (R2_START, a), (R2_START + R2_RAMP, b.clone()), (R2_END, b)]);
    }
    // run 2: fine window
    let _ = writeln!(o, "* run 2: fine ramp, {} mV above the coarse trip to {} mV below", WIN_ABOVE * 1e3, WIN_BELOW * 1e3);
    let _ = writeln!(o, "tran 1u {} 0 4u", s(R2_END));
    for (k, d) in x.duts.iter().enumerate() {
        let h = d.vdd / 2.0;
        let _ = writeln!(o, "meas tran ft{k} when v(osc{k})={h} fall=1\nmeas tran fv{k} find v(vbb{k}) at=ft{k}");
        let _ = writeln!(o, "meas tran fo{k} find v(vo{k}) at=ft{k}\nmeas tran fr{k} find v(vr{k}) at=ft{k}");
        let _ = writeln!(o, "meas tran fh{k} find v(osc{k}) at={}\nmeas tran fl{k} find v(osc{k}) at={}", s(R2_START - 10e-6), s(R2_END - 10e-6));
        echo(&mut o, format!("fine {k} $&fv{k} $&fo{k} $&fr{k} $&fh{k} $&fl{k}"));
        let _ = writeln!(o, "let ia{k} = fv{k} + {IDLE_ABOVE}");
        let a = format!("$&ia{k}");
        alter(&mut o, k, &[(0.0, num(0.0)), (20e-6, num(0.0)), (70e-6, a.clone()), (R3_END, a)]);
    }
    // run 3: hold above the trip
    let _ = writeln!(o, "* run 3: VBB held {} mV above the trip; I(VDD) averaged", IDLE_ABOVE * 1e3);
    let _ = writeln!(o, "tran 1u {} 0 5u", s(R3_END));
    for k in 0..x.duts.len() {
        let _ = writeln!(o, "meas tran il{k} avg i(vdd{k}) from={} to={}", s(R3_END - IDLE_WIN), s(R3_END));
        let _ = writeln!(o, "meas tran ie{k} avg i(vdd{k}) from={} to={}", s(R3_END - 2.0 * IDLE_WIN), s(R3_END - IDLE_WIN));
        let _ = writeln!(o, "meas tran ih{k} find v(osc{k}) at={}", s(R3_END - 1e-6));
        echo(&mut o, format!("idle {k} $&il{k} $&ie{k} $&ih{k}"));
    }
    // run 4: steps and triangle
    if let Some(k) = x.tri {
        let h = x.duts[k].vdd / 2.0;
        let _ = writeln!(o, "* run 4: DUT {k} steps {} mV either side of the trip, then a triangle across it", STEP * 1e3);
        let _ = writeln!(o, "let sa = fv{k} + {STEP}\nlet sb = fv{k} - {STEP}");
        let (a, b) = ("$&sa".to_string(), "$&sb".to_string());
        let t2 = R4_TRI + R4_TRI_RAMP;
        alter(
            &mut o,
            k,
            &[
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
            ],
        );
        let _ = writeln!(o, "tran 0.1u {} 0 4u", s(R4_END));
        let _ = writeln!(o, "meas tran tf when v(osc{k})={h} fall=1\nmeas tran tr when v(osc{k})={h} rise=1");
        let _ = writeln!(o, "let df = tf - {}\nlet dr = tr - {}", s(R4_FALL + R4_EDGE / 2.0), s(R4_RISE + R4_EDGE / 2.0));
        let _ = writeln!(o, "meas tran tdn when v(osc{k})={h} fall=2\nmeas tran tup when v(osc{k})={h} rise=2");
        let _ = writeln!(o, "meas tran vdn find v(vbb{k}) at=tdn\nmeas tran vup find v(vbb{k}) at=tup");
        echo(&mut o, format!("tri {k} $&df $&dr $&vdn $&vup"));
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
    /// Run 2: the trip, VO and VR at it, OSC_ON at the window's start and end.
    pub trip: Option<f64>,
    pub vo: Option<f64>,
    pub vr: Option<f64>,
    pub osc_win_top: Option<f64>,
    pub osc_win_bottom: Option<f64>,
    /// Run 3: I(VDD) as ngspice reports it (negative: drawn from the supply), late and early
    /// window, and OSC_ON at the end of the hold.
    pub i_late: Option<f64>,
    pub i_early: Option<f64>,
    pub osc_hold: Option<f64>,
    /// Run 4: fall and rise delay, s; the downward and upward thresholds, V.
    pub delay_fall: Option<f64>,
    pub delay_rise: Option<f64>,
    pub th_down: Option<f64>,
    pub th_up: Option<f64>,
}

fn val(w: Option<&String>) -> Option<f64> {
    w.and_then(|w| w.parse::<f64>().ok()).filter(|v| v.is_finite())
}

/// Parse a finished deck's results for `n` DUTs. Later runs of a DUT whose run before failed
/// are dropped: their waveform was never set from a measured level.
pub fn parse(text: &str, n: usize) -> Result<Vec<DutResult>, String> {
    let lines: Vec<Vec<String>> = text.lines().filter(|l| !l.trim().is_empty() && !l.starts_with('#')).map(|l| l.split_whitespace().map(String::from).collect()).collect();
    if lines.last().map(|l| l[0].as_str()) != Some("done") {
        return Err(format!("{RESULTS} is incomplete: the simulation stopped early (see ngspice.log)"));
    }
    let mut r = vec![DutResult::default(); n];
    for l in &lines {
        let Some(k) = l.get(1).and_then(|k| k.parse::<usize>().ok()).filter(|k| *k < n) else { continue };
        let v = |i: usize| val(l.get(i));
        let d = &mut r[k];
        match l[0].as_str() {
            "coarse" => (d.coarse, d.osc_at_0, d.osc_at_bottom) = (v(2), v(3), v(4)),
            "fine" => (d.trip, d.vo, d.vr, d.osc_win_top, d.osc_win_bottom) = (v(2), v(3), v(4), v(5), v(6)),
            "idle" => (d.i_late, d.i_early, d.osc_hold) = (v(2), v(3), v(4)),
            "tri" => (d.delay_fall, d.delay_rise, d.th_down, d.th_up) = (v(2), v(3), v(4), v(5)),
            _ => {}
        }
    }
    for d in &mut r {
        if d.coarse.is_none() {
            (d.trip, d.vo, d.vr, d.osc_win_top, d.osc_win_bottom) = (None, None, None, None, None);
        }
        if d.trip.is_none() {
            (d.i_late, d.i_early, d.osc_hold) = (None, None, None);
            (d.delay_fall, d.delay_rise, d.th_down, d.th_up) = (None, None, None, None);
        }
    }
    Ok(r)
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
        assert_eq!(nodes[..10].join(" "), "vbb3 vdd3 vss osc3 vo3 vr3 vss hi3 hi3 vss");
        assert_eq!(nodes[16], "hi3", "LVL[6] of code 64");
        assert!(ports(".subckt detector VDD VSS\n.ends\n").unwrap_err().contains("lacks"));
        assert!(ports(&t.replace("VBB", "VBB VSUB")).unwrap_err().contains("VSUB"));
    }

    #[test]
    fn waveforms_have_the_same_number_of_points() {
        assert_eq!(coarse_wave().split_whitespace().count(), 2 * PWL_POINTS);
        assert_eq!(pwl(&[(0.0, "$&a".into())]).split_whitespace().count(), 2 * PWL_POINTS);
    }

    #[test]
    fn results_by_dut_and_dependent_runs_dropped() {
        let t = "# r\ncoarse 0 -0.324 1.2 0.0\nfine 0 -0.3205 0.51 0.512 1.2 0\nidle 0 -2.9e-7 -2.9e-7 1.2\n\
                 coarse 1 $&cv1 1.2 1.2\nfine 1 -0.3 0.5 0.5 1.2 0\ntri 0 3e-5 4e-5 -0.321 -0.318\ndone\n";
        let r = parse(t, 2).unwrap();
        assert_eq!(r[0].trip, Some(-0.3205));
        assert_eq!(r[0].th_up, Some(-0.318));
        assert_eq!(r[1].coarse, None);
        assert_eq!(r[1].trip, None, "run 2 of a DUT without a coarse trip is void");
        assert!(parse("coarse 0 1 1 1\n", 1).unwrap_err().contains("incomplete"));
    }
}
