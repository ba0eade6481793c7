//! Deck sections every detector bench shares: title and models, ideal supplies and code
//! sources, the detector connected by port name, and the `.control` pieces (setting the LVL
//! code from a control variable, changing the supply, finding a trip by a narrow DC sweep with
//! a wide one to fall back on).
//!
//! A trip is where OSC_ON falls through VDD/2 while VBB is swept downward in 1 mV steps; `meas`
//! interpolates linearly between the two points around the edge.

use std::fmt::Write;
use std::path::Path;

use super::dut::{self, Dut};
use crate::bench::deck::RESULTS_FILE;

/// The TC code's bits (4) and the LVL code's bits (7).
pub const TC_BITS: usize = 4;
pub const LVL_BITS: usize = 7;
pub const LVL_MAX: usize = (1 << LVL_BITS) - 1;

/// VBB window of the fallback sweep, V: wide enough for every code at every corner.
pub const WIDE: (f64, f64) = (0.0, -1.0);

/// The ladder's tap is never below this, V (its lowest code gives 0.37 V at VDD 1.1 V): a
/// sweep whose VR falls below it is on a spurious solution.
pub const VR_SANE: f64 = 0.25;

/// What a deck simulates: corner, temperature, supply, codes, netlist.
pub struct Setup<'a> {
    pub title: String,
    /// Model section (`tt`, `tt_mm`, ...).
    pub section: String,
    pub lib: &'a Path,
    pub netlist: &'a Path,
    pub view: &'a str,
    pub temp: i32,
    pub vdd: f64,
    pub tc: usize,
    /// The LVL code the sources start at.
    pub lvl: usize,
    /// The VBB source's value (`0`, `pwl(...)`).
    pub vbb: String,
    /// Monte Carlo: the random seed of the kit's mismatch.
    pub seed: Option<u32>,
}

/// Title, models, netlist, temperature and options.
pub fn header(s: &Setup) -> String {
    let mut o = String::new();
    let _ = writeln!(o, "* {}", s.title);
    let _ = writeln!(o, "* detector, {} view, model section {}, {} C, VDD {} V, TC code {}", s.view, s.section, s.temp, s.vdd, s.tc);
    let _ = writeln!(o, "* written by `wbr bench detector`; run by hand with: ngspice -b {}\n", crate::bench::deck::DECK_FILE);
    let _ = writeln!(o, "*** models (sizes in microns, the library sets scale)");
    let _ = writeln!(o, ".lib {} {}\n", s.lib.display(), s.section);
    if let Some(seed) = s.seed {
        // ngspice 45 seeds the parser's agauss() from option seed, read before the netlist's
        // parameters are evaluated; `set rndseed` in .control comes too late (the mismatch is
        // drawn when the circuit is read) and left runs unrepeatable
        let _ = writeln!(o, "*** Monte Carlo: the kit's mismatch (section {}), seed fixed", s.section);
        let _ = writeln!(o, ".option seed={seed}\n");
    }
    let _ = writeln!(o, "*** detector under test");
    let _ = writeln!(o, ".include {}\n", s.netlist.display());
    let _ = writeln!(o, "*** conditions");
    let _ = writeln!(o, ".temp {}", s.temp);
    // the default gmin (1e-12 S: 0.5 pA at 0.5 V against the ladder's 100 nA) for the sweeps: at
    // 1e-15 a sweep of the schematic at tt once left the ladder's lower nodes on a spurious
    // solution (VR -0.12 V) where OSC_ON never fell
    let _ = writeln!(o, ".option gmin=1e-12");
    // KLU: the sparse solver for the extracted netlists' thousands of RC nodes (the same numbers
    // to 1e-4 of a mV, four times faster)
    let _ = writeln!(o, ".option klu");
    // a first guess for the operating point of each sweep: without it, at tt -30 C the first
    // point of a sweep landed on a spurious solution (VR -0.06 V, a model overflow on the way)
    let _ = writeln!(o, ".nodeset v(vr)=0.5 v(vo)=0.5\n");
    o
}

/// Bit `b` of `code`.
pub fn bit(code: usize, b: usize) -> bool {
    (code >> b) & 1 == 1
}

/// Ideal supplies, VBB, and the code sources (0 or VDD), and the detector instance.
pub fn circuit(s: &Setup, d: &Dut) -> String {
    let mut o = String::from("*** ideal supplies and code sources\n");
    let _ = writeln!(o, "Vdd vdd 0 {}", s.vdd);
    let _ = writeln!(o, "Vss vss 0 0");
    let _ = writeln!(o, "Vbb vbb 0 {}", s.vbb);
    for g in 0..TC_BITS {
        let _ = writeln!(o, "Vtc{g} {} 0 {}", dut::tc(g), if bit(s.tc, g) { s.vdd } else { 0.0 });
    }
    for i in 0..LVL_BITS {
        let _ = writeln!(o, "Vlvl{i} {} 0 {}", dut::lvl(i), if bit(s.lvl, i) { s.vdd } else { 0.0 });
    }
    let _ = writeln!(o, "\n*** the detector, connected by port name (its own port order)");
    o += &d.instance("Xdut");
    o.push('\n');
    o
}

/// Start of the control block: one thread, the results file begun.
pub fn control_start() -> String {
    format!(".control\nset num_threads=1\necho \"# results of {}\" > {RESULTS_FILE}\n", crate::bench::deck::DECK_FILE)
}

/// Control variables, declared before the first analysis: ngspice's `let` makes a vector in
/// the current plot, which the next analysis' plot no longer sees, unless a vector of that name
/// already exists in the `const` plot (where one made before any analysis lives), which `let`
/// then updates in place. Every variable a deck carries across analyses is declared here.
pub fn declare(o: &mut String, names: &[String]) {
    o.push_str("* every control variable, made in the const plot so that every analysis sees it\n");
    for n in names {
        let _ = writeln!(o, "let {n} = 0");
    }
}

/// Variables `sweep_trip` and `set_lvl` use.
pub const SWEEP_VARS: [&str; 8] = ["sa", "sb", "trip", "b", "v", "nn", "ka", "gm"];

/// End of the control block: `done` marks a complete results file.
pub fn control_end() -> String {
    format!("echo \"done\" >> {RESULTS_FILE}\nquit\n.endc\n.end\n")
}

/// A results line (`$&name` substitutes a control variable).
pub fn echo(o: &mut String, text: &str) {
    let _ = writeln!(o, "echo \"{text}\" >> {RESULTS_FILE}");
}

/// Set the LVL sources from control variable `lvl` (bit i high = `vh` volts).
pub fn set_lvl(o: &mut String) {
    o.push_str("* LVL sources from the code in lvl\n");
    for i in 0..LVL_BITS {
        let _ = writeln!(o, "let b = floor(lvl/{}) - 2*floor(lvl/{})", 1 << i, 2 << i);
        let _ = writeln!(o, "let v = vh*b\nalter vlvl{i} dc = $&v");
    }
}

/// Move the supply to `vdd`: VDD, the high TC bits, and (through `vh`) the LVL bits.
pub fn set_supply(o: &mut String, vdd: f64, tc: usize) {
    let _ = writeln!(o, "* supply {vdd} V, code sources high at the supply");
    let _ = writeln!(o, "alter vdd dc = {vdd}\nlet vh = {vdd}");
    for g in (0..TC_BITS).filter(|&g| bit(tc, g)) {
        let _ = writeln!(o, "alter vtc{g} dc = {vdd}");
    }
    set_lvl(o);
}

/// Which way a sweep goes and which edge of OSC_ON it looks for.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Dir {
    /// VBB downward, OSC_ON falling: the trip.
    Down,
    /// VBB upward, OSC_ON rising.
    Up,
}

/// Sweep VBB from `from` to `to` (control expressions, V) in steps of `step` (V, positive) and
/// leave the VBB of OSC_ON's edge through VDD/2 in control variable `var`. A sweep that is not
/// sound (see `sane`) is run again from a start moved by 0.7 steps and at the next of `GMINS`
/// (another Newton path to the first operating point), `RETRIES` attempts in all, then, if
/// `wide` is set, over the wide window twice the same way; gmin is 1e-12 again afterwards. An edge still not found leaves `var` = 1 (no edge is at a positive VBB).
pub fn sweep_edge(o: &mut String, var: &str, from: &str, to: &str, step: f64, dir: Dir, vdd: f64, wide: bool) {
    let half = vdd / 2.0;
    let (sign, edge) = match dir {
        Dir::Down => (-1.0, "fall"),
        Dir::Up => (1.0, "rise"),
    };
    let shift = -sign * 0.7 * step;
    let tries = if wide { RETRIES + 2 } else { RETRIES };
    let _ = writeln!(o, "let ka = 0\nlet trip = 1\nwhile ka < {tries}");
    if wide {
        let _ = writeln!(o, "  if ka < {RETRIES}\n    let sa = {from} + ka*{shift}\n    let sb = {to}\n  else");
        let _ = writeln!(o, "    let sa = {} + (ka - {RETRIES})*{shift}\n    let sb = {}\n  end", WIDE.0, WIDE.1);
    } else {
        let _ = writeln!(o, "  let sa = {from} + ka*{shift}\n  let sb = {to}");
    }
    let _ = writeln!(o, "  let gm = {:e}", GMINS[0]);
    for (k, g) in GMINS.iter().enumerate().skip(1) {
        let _ = writeln!(o, "  if ka eq {k}\n    let gm = {g:e}\n  end");
    }
    if wide {
        for (k, g) in GMINS.iter().enumerate().take(2) {
            let _ = writeln!(o, "  if ka eq {}\n    let gm = {g:e}\n  end", RETRIES + k);
        }
    }
    let _ = writeln!(o, "  option gmin=$&gm");
    let _ = writeln!(o, "  dc vbb $&sa $&sb {}", sign * step);
    let _ = writeln!(o, "  let trip = 1\n  meas dc trip when v({}) = {half} {edge}=1", dut::OSC);
    sane(o, "  ", "sa", "sb", -sign);
    let _ = writeln!(o, "  if trip < 0.5\n    break\n  end\n  let ka = ka + 1\nend");
    let _ = writeln!(o, "option gmin={:e}", GMINS[0]);
    let _ = writeln!(o, "let {var} = trip");
}

/// Sound-sweep attempts before the wide window.
pub const RETRIES: usize = GMINS.len();
/// gmin of each attempt, S (the wide window's attempts take the first two again). The spurious
/// solution is where Newton's path from the nodeset leads, which the start VBB hardly moves but
/// gmin (and the temperature) does, chaotically: a Monte Carlo sweep (tt_mm seed 30, LVL 85,
/// 27 C) stuck at 1e-12, 1e-11, 1e-13 and was sound at 3e-12, 3e-13; another (seed 21, 0 C) stuck
/// at 1e-12, 3e-13, 3e-12, 1e-13, 5e-12, 1.5e-12, 2e-12 and was sound at 1e-11, 2e-11, 5e-13,
/// 7e-13. Against the ladder's 100 nA, 20 pS at 0.5 V is 0.01 %.
pub const GMINS: [f64; 8] = [1e-12, 3e-13, 3e-12, 1e-11, 7e-13, 2e-11, 5e-13, 2e-12];

/// Sweep VBB downward from `from` to `to` in 1 mV steps for the trip (see `sweep_edge`), the
/// wide window behind it.
pub fn sweep_trip(o: &mut String, var: &str, from: &str, to: &str, vdd: f64) {
    sweep_edge(o, var, from, to, 0.001, Dir::Down, vdd, true);
}

/// Reject an edge (set `trip` to 1) unless the sweep is sound: the first point's operating
/// point is solved from nothing and now and then lands on a spurious solution of the kit's
/// voltage-dependent poly resistors (the ladder's lower nodes negative, VR -0.03..-0.12 V, OSC_ON
/// high; seen at ff -20 C, tt -30 C and in Monte Carlo runs), which the following points mostly
/// leave and sometimes keep. So: no point after the first with VR below `VR_SANE`, and no edge
/// within 1.2 mV of the start (one that a spurious first point would fake). Nor a VR above
/// `VR_RUNAWAY` anywhere (the same models' other false state runs the ladder away, VR at kV),
/// nor an edge outside the swept window (a measure interpolated across such a point: one
/// extracted sf -30 C line sweep gave a trip of -58 kV). `start` and `end` are the sweep's first
/// and last VBB; `d` is +1 for a downward sweep, -1 for an upward one.
fn sane(o: &mut String, ind: &str, start: &str, end: &str, d: f64) {
    let _ = writeln!(o, "{ind}let nn = length(v(vr)) - 1");
    let _ = writeln!(o, "{ind}if vecmin(v(vr)[1,$&nn]) < {VR_SANE}\n{ind}  let trip = 1\n{ind}end");
    let _ = writeln!(o, "{ind}if vecmax(v(vr)) > {VR_RUNAWAY}\n{ind}  let trip = 1\n{ind}end");
    let _ = writeln!(o, "{ind}if ({start} - trip)*({d}) < 0.0012\n{ind}  let trip = 1\n{ind}end");
    let _ = writeln!(o, "{ind}if (trip - {end})*({d}) < 0\n{ind}  let trip = 1\n{ind}end");
}

/// A VR above this is the ladder run away (no supply the benches use reaches it), V.
pub const VR_RUNAWAY: f64 = 1.5;

/// Control variable name of the trip at `t` C: `tr_27`, `tr_m30`.
pub fn tvar(t: i32) -> String {
    if t < 0 { format!("tr_m{}", -t) } else { format!("tr_{t}") }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bits_and_names() {
        assert!(bit(6, 1) && bit(6, 2) && !bit(6, 0) && !bit(6, 3));
        assert_eq!(LVL_MAX, 127);
        assert_eq!((tvar(-30), tvar(0), tvar(100)), ("tr_m30".into(), "tr_0".into(), "tr_100".into()));
        let mut o = String::new();
        set_lvl(&mut o);
        assert!(o.contains("let b = floor(lvl/64) - 2*floor(lvl/128)") && o.contains("alter vlvl6 dc = $&v"));
    }
}
