//! The trim-and-trip deck: one corner, one TC code. At 27 C it trims the level (the LVL code
//! whose trip is nearest the target, by secant steps on the code bracketed to bisection: a few
//! narrow DC sweeps; the ladder is monotonic, higher code = deeper trip), then sweeps the trip at
//! every temperature at that code (each window centred on the trip its neighbour predicts), then
//! optionally the trip at the line's supplies and the idle current at the idle point.
//!
//! Results lines: `trim <lvl> <trip>` per step, `trimmed <lvl> <trip27> <untrimmed>` (lvl -1 if
//! no trip was found), `trip <T> <V>`, `line <T> <vdd> <V>`, `idle <T> <vbb> <uA> <osc> <vo> <vr>`.

use std::fmt::Write;

use super::deck::{self, LVL_MAX, Setup, echo, set_lvl, set_supply, sweep_trip, tvar};
use super::dut::{self, Dut};
use crate::blocks::detector::design::{LVL_NOM, VBB_TARGET};

/// Half-width of the window around the target for the trim's steps after the first (the
/// secant lands within a code step or two, 3-7 mV each) and around a line trip predicted by
/// `LINE_SLOPE`, V.
const NARROW: f64 = 0.03;
/// Half-width of the window around the trip predicted from the neighbouring temperature, V (a
/// neighbour 10 C away moves it by at most 17 mV, and the prediction follows the slope so far).
const NEAR: f64 = 0.02;
/// The first trim sweep (LVL_NOM, any corner, any TC code), V, in coarse steps (mV).
const FIRST: (f64, f64) = (-0.1, -0.75);
const COARSE_MV: f64 = 5.0;
/// The trip's move with the supply at the ratio tap, V/V (tt: -0.42): the line sweeps' windows
/// are centred on the 1.2 V trip moved by this, `NARROW` either side.
pub const LINE_SLOPE: f64 = -0.42;
/// The idle point: VBB this far past the trip, on its deep side, where OSC_ON is low and the
/// pump idles (the regulating state; on the shallow side OSC_ON is high and the pump runs).
pub const IDLE_PAST_V: f64 = 0.010;
/// Attempts at a sound idle operating point.
const IDLE_TRIES: usize = 6;
/// Where the idle sweep starts, above the trip (OSC_ON high, the pump running), V.
const IDLE_FROM_V: f64 = 0.020;
/// The slope the first temperature step assumes, V/C (the paper's -0.85 mV/C).
const TC_GUESS: f64 = -0.00085;
/// Steps of the trim before it gives up (7 would do for bisection alone).
const TRIM_STEPS: usize = 16;

/// What one deck measures after its trim.
pub struct Plan {
    /// Trip temperatures, C (27 among them).
    pub temps: Vec<i32>,
    /// Line: temperatures and supplies.
    pub line_temps: Vec<i32>,
    pub line_vdds: Vec<f64>,
    /// Idle current temperatures.
    pub idle_temps: Vec<i32>,
}

/// Control variables of the trim, the temperatures, the line and the idle point.
const VARS: [&str; 27] = [
    "target", "vh", "lvl", "lo", "hi", "tlo", "thi", "lprev", "tprev", "untrimmed", "fail", "iter", "w0", "w1", "t", "sl", "nxt", "best", "c", "tl",
    "vb", "idd", "vosc", "vop", "vrp", "tk", "vs",
];

/// The trim loop at 27 C.
fn trim(o: &mut String, vdd: f64) {
    let _ = writeln!(o, "\n* ---- level trim at 27 C: the LVL code whose trip is nearest {VBB_TARGET} V");
    let _ = writeln!(o, "* lo/tlo: the highest code seen with its trip at or above the target, hi/thi: the lowest below");
    let _ = writeln!(o, "let target = {VBB_TARGET}\nlet vh = {vdd}\nlet lvl = {LVL_NOM}");
    let _ = writeln!(o, "let lo = -1\nlet hi = {}\nlet tlo = 0\nlet thi = 0\nlet lprev = -1\nlet tprev = 0\nlet untrimmed = 1\nlet fail = 0\nlet iter = 0", LVL_MAX + 1);
    let _ = writeln!(o, "while iter < {TRIM_STEPS}");
    set_lvl(o);
    let _ = writeln!(o, "if iter eq 0");
    let _ = writeln!(o, "* the first code: {COARSE_MV} mV steps over the whole span, then 1 mV steps around the edge");
    let _ = writeln!(o, "  dc vbb {} {} -{}", FIRST.0, FIRST.1, COARSE_MV / 1e3);
    let _ = writeln!(o, "  let trip = 1\n  meas dc trip when v({}) = {} fall=1", dut::OSC, vdd / 2.0);
    let _ = writeln!(o, "  let w0 = trip + {}\n  let w1 = trip - {}", COARSE_MV / 1e3 * 1.5, COARSE_MV / 1e3 * 1.5);
    let _ = writeln!(o, "  if trip > 0.5\n    let w0 = {}\n    let w1 = {}\n  end", FIRST.0, FIRST.1);
    let _ = writeln!(o, "else\n  let w0 = target + {NARROW}\n  let w1 = target - {NARROW}\nend");
    sweep_trip(o, "t", "w0", "w1", vdd);
    let _ = writeln!(o, "if t > 0.5\n  let fail = 1\n  break\nend");
    echo(o, "trim $&lvl $&t");
    let _ = writeln!(o, "if iter eq 0\n  let untrimmed = t\nend");
    let _ = writeln!(o, "if t >= target\n  if lvl > lo\n    let lo = lvl\n    let tlo = t\n  end\nelse\n  if lvl < hi\n    let hi = lvl\n    let thi = t\n  end\nend");
    let _ = writeln!(o, "if hi - lo <= 1\n  break\nend");
    let _ = writeln!(o, "* next code: secant between the bracket's ends, else from the last two steps");
    let _ = writeln!(o, "let sl = -0.0044");
    let _ = writeln!(o, "if lprev >= 0\n  if lvl <> lprev\n    let sl = (t - tprev)/(lvl - lprev)\n  end\nend");
    let _ = writeln!(o, "if sl > -0.0001\n  let sl = -0.0044\nend");
    let _ = writeln!(o, "let nxt = lvl + (target - t)/sl");
    let _ = writeln!(o, "if lo >= 0\n  if hi <= {LVL_MAX}\n    let nxt = lo + (target - tlo)/(thi - tlo)*(hi - lo)\n    if iter >= 6\n      let nxt = (lo + hi)/2\n    end\n  end\nend");
    let _ = writeln!(o, "let nxt = floor(nxt + 0.5)");
    let _ = writeln!(o, "if nxt < lo + 1\n  let nxt = lo + 1\nend\nif nxt > hi - 1\n  let nxt = hi - 1\nend");
    let _ = writeln!(o, "let lprev = lvl\nlet tprev = t\nlet lvl = nxt\nlet iter = iter + 1\nend");
    let _ = writeln!(o, "* the nearer end of the bracket");
    let _ = writeln!(o, "let best = -1\nlet {} = 1", tvar(27));
    let _ = writeln!(o, "if fail eq 0");
    let _ = writeln!(o, "  if lo < 0\n    let best = hi\n    let {t} = thi\n  else\n    if hi > {LVL_MAX}\n      let best = lo\n      let {t} = tlo\n    else\n      if tlo - target <= target - thi\n        let best = lo\n        let {t} = tlo\n      else\n        let best = hi\n        let {t} = thi\n      end\n    end\n  end", t = tvar(27));
    let _ = writeln!(o, "end");
    echo(o, &format!("trimmed $&best $&{} $&untrimmed", tvar(27)));
    let _ = writeln!(o, "let lvl = best");
    set_lvl(o);
}

/// The trips at every temperature, from 27 C outward.
fn temps(o: &mut String, temps: &[i32], vdd: f64) {
    let _ = writeln!(o, "\n* ---- the trip at every temperature at the trimmed code");
    echo(o, &format!("trip 27 $&{}", tvar(27)));
    let mut below: Vec<i32> = temps.iter().copied().filter(|&t| t < 27).collect();
    below.sort_by(|a, b| b.cmp(a));
    let mut above: Vec<i32> = temps.iter().copied().filter(|&t| t > 27).collect();
    above.sort();
    let _ = writeln!(o, "let sl = {TC_GUESS}");
    for side in [below, above] {
        let mut anchor = 27;
        for t in side {
            let _ = writeln!(o, "* {t} C: window around the trip predicted from {anchor} C");
            let _ = writeln!(o, "option temp = {t}");
            let _ = writeln!(o, "let c = {} + sl*({})", tvar(anchor), t - anchor);
            sweep_trip(o, &tvar(t), &format!("c + {NEAR}"), &format!("c - {NEAR}"), vdd);
            let _ = writeln!(o, "let sl = ({} - {})/({})", tvar(t), tvar(27), t - 27);
            echo(o, &format!("trip {t} $&{}", tvar(t)));
            anchor = t;
        }
    }
}

/// The trip at each line supply, at each line temperature.
fn line(o: &mut String, p: &Plan, vdd: f64, tc: usize) {
    let _ = writeln!(o, "\n* ---- line: the trip at VDD {:?} V", p.line_vdds);
    for &t in &p.line_temps {
        let _ = writeln!(o, "option temp = {t}");
        for &v in &p.line_vdds {
            set_supply(o, v, tc);
            let c = LINE_SLOPE * (v - vdd);
            sweep_trip(o, "tl", &format!("{} + {:.4}", tvar(t), c + NARROW), &format!("{} + {:.4}", tvar(t), c - NARROW), v);
            echo(o, &format!("line {t} {v} $&tl"));
        }
    }
    set_supply(o, vdd, tc);
}

/// The detector's supply current at the idle point (OSC_ON low). Reached the way the loop
/// reaches it: a DC sweep of VBB from IDLE_FROM_V above the trip down to IDLE_PAST_V below it,
/// so the solution follows the branch the pump leaves it on (a lone operating point there can
/// land on the other hysteresis branch or on the ladder's spurious solution, and on the
/// extracted netlist at -30 C sometimes not at all). The sweep's gmin (1e-12 S: about 1 nA over
/// the netlist's nodes, against 150-700 nA) stays; an end point with OSC_ON not low or VR off is
/// swept again from 0.1 mV deeper and 0.01 C warmer.
fn idle(o: &mut String, temps: &[i32]) {
    let _ = writeln!(o, "\n* ---- idle: I(VDD) with VBB {} mV past the trip (OSC_ON low, the pump idle)", IDLE_PAST_V * 1e3);
    for &t in temps {
        let _ = writeln!(o, "option temp = {t}");
        let _ = writeln!(o, "let ka = 0\nwhile ka < {IDLE_TRIES}");
        let _ = writeln!(o, "  let vb = {} - {IDLE_PAST_V} - ka*0.0001\n  let vs = {} + {IDLE_FROM_V}", tvar(t), tvar(t));
        let _ = writeln!(o, "  let tk = {t} + ka*0.01\n  option temp = $&tk");
        let _ = writeln!(o, "  dc vbb $&vs $&vb -0.001");
        let _ = writeln!(o, "  let nn = length(v(vr)) - 1");
        let _ = writeln!(o, "  let idd = -1e6*vdd#branch[$&nn]\n  let vosc = v({})[$&nn]\n  let vop = v(vo)[$&nn]\n  let vrp = v(vr)[$&nn]", dut::OSC);
        let _ = writeln!(o, "  if vrp >= {} and vosc < {}\n    break\n  end\n  let ka = ka + 1\nend", deck::VR_SANE, 0.2 * super::vdd());
        let _ = writeln!(o, "option temp = {t}");
        echo(o, &format!("idle {t} $&vb $&idd $&vosc $&vop $&vrp"));
    }
}

/// The whole deck.
pub fn deck(s: &Setup, d: &Dut, p: &Plan) -> String {
    let mut o = deck::header(s);
    o += &deck::circuit(s, d);
    o += &deck::control_start();
    let mut names: Vec<String> = deck::SWEEP_VARS.iter().chain(VARS.iter()).map(|v| v.to_string()).collect();
    names.extend(p.temps.iter().map(|&t| tvar(t)));
    deck::declare(&mut o, &names);
    trim(&mut o, s.vdd);
    temps(&mut o, &p.temps, s.vdd);
    if !p.line_temps.is_empty() {
        line(&mut o, p, s.vdd, s.tc);
    }
    if !p.idle_temps.is_empty() {
        idle(&mut o, &p.idle_temps);
    }
    o += &deck::control_end();
    o
}

/// One idle point.
#[derive(Clone, Debug)]
pub struct Idle {
    pub vbb: f64,
    pub ua: f64,
    pub osc: f64,
    pub vo: f64,
    pub vr: f64,
}

/// What a trim-and-trip deck found.
#[derive(Clone, Debug, Default)]
pub struct Found {
    /// The trim's steps: (LVL code, trip V).
    pub steps: Vec<(usize, f64)>,
    /// The trimmed LVL code (None: no trip found).
    pub lvl: Option<usize>,
    /// The trip at LVL_NOM, 27 C (before the trim), V.
    pub untrimmed: f64,
    /// (T, trip V), every temperature.
    pub trips: Vec<(i32, f64)>,
    /// (T, vdd, trip V).
    pub line: Vec<(i32, f64, f64)>,
    pub idle: Vec<(i32, Idle)>,
}

/// A trip value: NaN for the not-found marker (1) or a word that is not a number.
fn trip_value(w: Option<&String>) -> f64 {
    crate::bench::deck::value(w).filter(|v| *v < 0.5).unwrap_or(f64::NAN)
}

impl Found {
    pub fn trip_at(&self, t: i32) -> f64 {
        self.trips.iter().find(|x| x.0 == t).map(|x| x.1).unwrap_or(f64::NAN)
    }
    pub fn line_at(&self, t: i32, vdd: f64) -> f64 {
        self.line.iter().find(|x| x.0 == t && (x.1 - vdd).abs() < 1e-9).map(|x| x.2).unwrap_or(f64::NAN)
    }
    pub fn idle_at(&self, t: i32) -> Option<&Idle> {
        self.idle.iter().find(|x| x.0 == t).map(|x| &x.1)
    }
}

/// Read a finished deck's results.
pub fn read(dir: &std::path::Path) -> Result<Found, String> {
    let lines = crate::bench::deck::read_results(dir)?;
    let mut f = Found { untrimmed: f64::NAN, ..Default::default() };
    let num = |w: Option<&String>| crate::bench::deck::value(w).unwrap_or(f64::NAN);
    for l in &lines {
        match l[0].as_str() {
            "trim" => f.steps.push((num(l.get(1)) as usize, trip_value(l.get(2)))),
            "trimmed" => {
                let code = num(l.get(1));
                f.lvl = (code >= 0.0 && code <= LVL_MAX as f64).then_some(code as usize);
                f.untrimmed = trip_value(l.get(3));
            }
            "trip" => f.trips.push((num(l.get(1)) as i32, trip_value(l.get(2)))),
            "line" => f.line.push((num(l.get(1)) as i32, num(l.get(2)), trip_value(l.get(3)))),
            "idle" => f.idle.push((
                num(l.get(1)) as i32,
                Idle { vbb: num(l.get(2)), ua: num(l.get(3)), osc: num(l.get(4)), vo: num(l.get(5)), vr: num(l.get(6)) },
            )),
            _ => {}
        }
    }
    if f.lvl.is_none() {
        return Err("the level trim found no trip (see ngspice.log)".into());
    }
    Ok(f)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use std::path::Path;

    /// Every `let` target of a deck's control block is declared before its first analysis (a
    /// vector made after it is lost to the next analysis' plot: the trim once read an undefined
    /// trip and swept the wide window for every temperature).
    pub fn declared_before_use(text: &str) {
        let control: Vec<&str> = text[text.find(".control").expect("a control block")..].lines().collect();
        let analysis = |l: &&str| ["dc ", "tran ", "op"].iter().any(|a| l.trim().starts_with(a));
        let first = control.iter().position(|l| analysis(l)).expect("an analysis");
        let let_target = |l: &str| l.trim().strip_prefix("let ").and_then(|l| l.split_whitespace().next()).map(String::from);
        let declared: Vec<String> = control[..first].iter().filter_map(|l| let_target(l)).collect();
        for l in &control[first..] {
            if let Some(name) = let_target(l) {
                assert!(declared.contains(&name), "'{name}' is assigned but not declared before the first analysis");
            }
        }
    }

    pub fn setup<'a>(lib: &'a Path, net: &'a Path) -> Setup<'a> {
        Setup { title: "t".into(), section: "tt".into(), lib, netlist: net, view: "pre", temp: 27, vdd: 1.2, tc: 6, lvl: LVL_NOM, vbb: "0".into(), seed: Some(3) }
    }

    pub fn dut() -> Dut {
        let mut nodes: Vec<String> = ["vdd", "vss", "vbb"].iter().map(|s| s.to_string()).collect();
        nodes.extend((0..4).map(dut::tc));
        nodes.extend((0..7).map(dut::lvl));
        nodes.extend(["osc", "vo", "vr"].iter().map(|s| s.to_string()));
        Dut { name: "detector".into(), nodes }
    }

    #[test]
    fn deck_declares_its_variables_and_reads_back() {
        let (lib, net) = (Path::new("/k/sky130.lib.spice"), Path::new("/n/detector.spice"));
        let p = Plan { temps: vec![-30, 0, 27, 100], line_temps: vec![-30, 27], line_vdds: vec![1.1, 1.3], idle_temps: vec![27] };
        let text = deck(&setup(lib, net), &dut(), &p);
        declared_before_use(&text);
        for want in [".lib /k/sky130.lib.spice tt", ".option seed=3", "Vtc1 tc1 0 1.2", "Vtc0 tc0 0 0", "set num_threads=1", ".option klu", "dc vbb $&vs $&vb -0.001", "let tr_m30 = 0"] {
            assert!(text.contains(want), "deck lacks '{want}'");
        }
        // the line sweeps' windows follow the supply
        assert!(text.contains("let sa = tr_m30 + 0.0720"), "{}", &text[text.find("line: ").unwrap()..][..400]);
        let dir = std::env::temp_dir().join(format!("wbr_det_trip_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let res = "# r\ntrim 83 -0.3995\ntrimmed 83 -0.3995 -0.3995\ntrip 27 -0.3995\ntrip -30 1\nline 27 1.1 -0.358\nidle 27 -0.4095 0.31 1e-10 0.46 0.47\ndone\n";
        std::fs::write(dir.join(crate::bench::deck::RESULTS_FILE), res).unwrap();
        let f = read(&dir).unwrap();
        assert_eq!((f.lvl, f.steps.len()), (Some(83), 1));
        assert!(f.trip_at(-30).is_nan(), "the not-found marker is no trip");
        assert_eq!(f.line_at(27, 1.1), -0.358);
        assert_eq!(f.idle_at(27).unwrap().vr, 0.47);
        std::fs::write(dir.join(crate::bench::deck::RESULTS_FILE), "trimmed -1 1 1\ndone\n").unwrap();
        assert!(read(&dir).is_err());
        let _ = std::fs::remove_dir_all(&dir);
    }
}
