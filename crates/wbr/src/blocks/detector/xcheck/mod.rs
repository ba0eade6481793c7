//! Independent cross-checks of the detector bench's figures.
//!
//! ```text
//! wbr xcheck detector --build DIR --view pre --netlist PATH | --view post --pex DIR
//!                     [--corners tt,ss,ff,sf,fs] [--temps -30,27,100] [--jobs 2]
//! ```
//!
//! The primary bench (`DIR/bench/<view>/`: measure.tsv files and trip.tsv) finds each trip with
//! a DC sweep of VBB. The cross-check finds them another way: one deck per corner (`deck`),
//! holding several detectors (TC codes 0, TC_NOM and 15, each at the LVL code the primary's
//! trim chose, read from trip.tsv, at VDD 1.2 V, codes 0 and 15 also at 1.1 and 1.3 V; at tt
//! 27 C also TC_NOM at LVL_NOM), each on its own VBB source, powered up from 0 V, through two
//! transients: a coarse ramp of VBB from 0 to -0.7 V, then a hold at the primary's trip + 10 mV
//! (the idle current, a transient average) and a slow ramp through a 35 mV window around the
//! coarse trip (the trip, corrected for the ramp's lag); and at 27 C a deck of its own for
//! TC_NOM: steps 10 mV either side of the trip and a slow triangle across it (delays,
//! hysteresis). The figures computed
//! from these (`figures`, by the primary's own definitions) are held against the primary's at
//! every corner (`compare`). Results in `DIR/xcheck/<view>/xcheck.tsv`; any disagreement is an
//! error.
//!
//! What each comparison catches (tolerances and their reasons in `compare`):
//! - trip (trip.tsv, every corner x -30/27/100 C x the three codes): a trip measured at the
//!   wrong level, temperature or code; trim: the primary's trimmed code does not bring the 27 C
//!   trip within half an LVL step of -0.4 V;
//! - tc (trip.tsv's TC by the primary's least-squares rule against the second deck's 3-point
//!   one) and tc_range: a TC off by a factor of 2 or with its sign swapped;
//! - vbb_track, line, idle, level_tt, hyst, delay_fall, delay_rise, cmp_offset: the figure
//!   itself (a factor of 2, a wrong sign, a figure taken at the wrong point);
//! - the worst corner: the corner the checker reports worst for tc_range, vbb_track, line and
//!   idle must be the second deck's worst, or within the figure's tolerance of it (catches the
//!   best corner reported as the worst);
//! - the sense: OSC_ON high at VBB = 0 and at the top of the fine window, low at -0.7 V and at
//!   the bottom of the window, in every DUT (a swapped sense fails);
//! - the primary's arithmetic: its tc_range and vbb_track against the same figures recomputed
//!   from its own trip.tsv (a doubled or sign-swapped figure, exactly);
//! - vr_in_rails: the ladder's tap within the supply at the end of every ramp (the resistor
//!   model can run away in a simulation; such a run is no evidence either way).
//!
//! Runtime: 15 main decks of 7 or 8 detectors and 5 step-and-triangle decks, about 8 minutes
//! on 2 cores (`--jobs 2`).

pub mod compare;
pub mod deck;
pub mod figures;
pub mod primary;

use std::fs;
use std::path::{Path, PathBuf};

use super::design::{Design, LVL_NOM, TC_NOM};
use crate::blocks::BenchCtx;
use deck::{Dut, DutResult, XDeck};

/// The TC codes the second deck runs: both ends of the trim and the design code.
pub fn codes() -> Vec<usize> {
    vec![0, TC_NOM, Design::default().codes() - 1]
}

/// The TC codes the line figure runs at: both ends of the trim. The line grows with the code
/// (68, 83 and 98 mV at codes 0, 6 and 15, tt 27 C), so its largest over the codes is at an end.
pub const LINE_CODES: [usize; 2] = [0, 15];
/// The supplies of the line figure, V.
pub const LINE_VDD: [f64; 2] = crate::blocks::detector::bench::LINE_VDDS;

/// One DUT's results at one corner.
#[derive(Clone, Debug)]
pub struct Point {
    /// Model section and temperature.
    pub corner: String,
    pub temp: i32,
    pub dut: Dut,
    /// The TC_NOM, LVL_NOM detector of the level figure (not at a trimmed code).
    pub level: bool,
    pub r: DutResult,
}

/// Everything the second decks measured.
#[derive(Clone, Debug, Default)]
pub struct Second {
    pub points: Vec<Point>,
}

impl Second {
    /// The trimmed DUT of `code` at `corner`, `temp`, `vdd`.
    pub fn at(&self, corner: &str, temp: i32, code: usize, vdd: f64) -> Option<&Point> {
        self.points.iter().find(|p| !p.level && p.corner == corner && p.temp == temp && p.dut.code == code && (p.dut.vdd - vdd).abs() < 1e-9)
    }
    /// Its trip, V.
    pub fn trip(&self, corner: &str, temp: i32, code: usize, vdd: f64) -> Option<f64> {
        self.at(corner, temp, code, vdd)?.r.trip
    }
    /// Model sections, in run order.
    pub fn corners(&self) -> Vec<String> {
        let mut v: Vec<String> = vec![];
        for p in &self.points {
            if !v.contains(&p.corner) {
                v.push(p.corner.clone());
            }
        }
        v
    }
    /// Temperatures of `corner`, in run order.
    pub fn temps(&self, corner: &str) -> Vec<i32> {
        let mut v: Vec<i32> = vec![];
        for p in self.points.iter().filter(|p| p.corner == corner) {
            if !v.contains(&p.temp) {
                v.push(p.temp);
            }
        }
        v
    }
}

/// The decks, one per corner x temperature.
fn plan(ctx: &BenchCtx, p: &primary::Primary) -> Result<Vec<(XDeck, Vec<bool>)>, String> {
    let mut out = vec![];
    let mut port_cache: Vec<(PathBuf, Vec<String>)> = vec![];
    for section in &ctx.corners {
        for &temp in &ctx.temps {
            let pvt = crate::corners::find(section, temp)?;
            let netlist = match &ctx.pex {
                None => ctx.netlist.clone(),
                Some(d) => d.join(pvt.rc_dir()).join("detector.pex.spice"),
            };
            if !netlist.is_file() {
                return Err(format!("netlist {} for corner {} not found", netlist.display(), pvt.name));
            }
            let ports = match port_cache.iter().find(|(n, _)| *n == netlist) {
                Some((_, v)) => v.clone(),
                None => {
                    let text = fs::read_to_string(&netlist).map_err(|e| format!("cannot read {}: {e}", netlist.display()))?;
                    let v = deck::ports(&text).map_err(|e| format!("netlist {}: {e}", netlist.display()))?;
                    port_cache.push((netlist.clone(), v.clone()));
                    v
                }
            };
            let (mut duts, mut level) = (vec![], vec![]);
            for code in codes() {
                let lvl = p.trimmed_lvl(section, code).ok_or_else(|| format!("trip.tsv has no trip of TC code {code} at corner {section}: no trimmed LVL code to run"))?;
                let vdds = if LINE_CODES.contains(&code) { vec![pvt.vdd, LINE_VDD[0], LINE_VDD[1]] } else { vec![pvt.vdd] };
                for vdd in vdds {
                    // idle at the primary's trimmed trip + 10 mV, codes 0 and 15, VDD 1.2 V
                    let idle_vbb = if LINE_CODES.contains(&code) && vdd == pvt.vdd { p.trip(section, code, temp).map(|t| t - deck::IDLE_BELOW) } else { None };
                    duts.push(Dut { code, lvl, vdd, idle_vbb });
                    level.push(false);
                }
            }
            if section == "tt" && temp == 27 {
                duts.push(Dut { code: TC_NOM, lvl: LVL_NOM, vdd: pvt.vdd, idle_vbb: None });
                level.push(true);
            }
            let dir = ctx.out.join(&ctx.view).join(format!("det_{}", pvt.name));
            out.push((XDeck { pvt, view: ctx.view.clone(), lib: ctx.lib.clone(), netlist, ports, duts, dir }, level));
        }
    }
    Ok(out)
}

/// `wbr xcheck detector`: write and run the second decks, compare, write xcheck.tsv.
pub fn run(ctx: &BenchCtx, build: &Path) -> Result<(), String> {
    let started = std::time::Instant::now();
    let primary = primary::load(build, &ctx.view)?;
    let decks = plan(ctx, &primary)?;
    let base = ctx.out.join(&ctx.view);
    let _ = fs::remove_dir_all(&base);
    for (x, _) in &decks {
        fs::create_dir_all(&x.dir).map_err(|e| format!("cannot create {}: {e}", x.dir.display()))?;
        fs::write(x.dir.join(deck::DECK), deck::deck(x)?).map_err(|e| format!("cannot write deck in {}: {e}", x.dir.display()))?;
    }
    let n: usize = decks.iter().map(|(x, _)| x.duts.len()).sum();
    println!("xcheck detector ({} view): {} second decks, {n} detectors, {} jobs", ctx.view, decks.len(), ctx.jobs);
    let dirs: Vec<PathBuf> = decks.iter().map(|(x, _)| x.dir.clone()).collect();
    let mut ran = crate::bench::pool::run_dirs(&dirs, deck::DECK, ctx.jobs);
    // a deck whose ladder ran away (the kit resistors' false state: VR far outside the rails at
    // the end of its fine ramp) is run once more with the default sparse solver instead of KLU:
    // another Newton path, the same circuit; its VR is held by the comparison either way
    let runaway: Vec<usize> = decks
        .iter()
        .enumerate()
        .filter(|(_, (x, _))| deck::result(&x.dir, x.duts.len()).map_or(true, |rs| rs.iter().zip(&x.duts).any(|(r, d)| !r.vr_end.is_some_and(|v| compare::vr_in_rails(v, d.vdd)))))
        .map(|(i, _)| i)
        .collect();
    if !runaway.is_empty() {
        println!("xcheck detector: {} deck(s) with the ladder run away, run again without KLU", runaway.len());
        for &i in &runaway {
            let x = &decks[i].0;
            fs::write(x.dir.join(deck::DECK), deck::deck(x)?.replace(" klu\n", "\n")).map_err(|e| format!("cannot write deck in {}: {e}", x.dir.display()))?;
        }
        let again: Vec<PathBuf> = runaway.iter().map(|&i| decks[i].0.dir.clone()).collect();
        for (&i, r) in runaway.iter().zip(crate::bench::pool::run_dirs(&again, deck::DECK, ctx.jobs)) {
            ran[i] = r;
        }
    }
    let mut second = Second::default();
    for ((x, level), r) in decks.iter().zip(&ran) {
        r.clone().map_err(|e| format!("{}: {e}", x.dir.display()))?;
        let res = deck::main_results(deck::result(&x.dir, x.duts.len())?);
        for ((d, l), r) in x.duts.iter().zip(level).zip(res) {
            second.points.push(Point { corner: x.pvt.section.clone(), temp: x.pvt.temp, dut: d.clone(), level: *l, r });
        }
    }
    println!("main decks simulated in {:.0} s", started.elapsed().as_secs_f64());
    // run 4: at 27 C, TC_NOM at VDD 1.2 V, from the trip its main deck found
    let mut tris = vec![];
    for (x, _) in decks.iter().filter(|(x, _)| x.pvt.temp == 27) {
        let Some(i) = second.points.iter().position(|q| !q.level && q.corner == x.pvt.section && q.temp == 27 && q.dut.code == TC_NOM && q.dut.vdd == x.pvt.vdd) else { continue };
        let Some(trip) = second.points[i].r.trip else { continue };
        let t = XDeck { duts: vec![second.points[i].dut.clone()], dir: x.dir.with_file_name(format!("{}_tri", x.dir.file_name().unwrap_or_default().to_string_lossy())), ..x.clone() };
        fs::create_dir_all(&t.dir).map_err(|e| format!("cannot create {}: {e}", t.dir.display()))?;
        fs::write(t.dir.join(deck::DECK), deck::tri_deck(&t, trip)?).map_err(|e| format!("cannot write deck in {}: {e}", t.dir.display()))?;
        tris.push((t, i));
    }
    let dirs: Vec<PathBuf> = tris.iter().map(|(t, _)| t.dir.clone()).collect();
    let ran = crate::bench::pool::run_dirs(&dirs, deck::DECK, ctx.jobs);
    for ((t, i), r) in tris.iter().zip(&ran) {
        r.clone().map_err(|e| format!("{}: {e}", t.dir.display()))?;
        let res = deck::result(&t.dir, 1)?.remove(0);
        let q = &mut second.points[*i].r;
        (q.delay_fall, q.delay_rise, q.th_down, q.th_up) = (res.delay_fall, res.delay_rise, res.th_down, res.th_up);
    }
    println!("simulated in {:.0} s", started.elapsed().as_secs_f64());
    fs::write(base.join("second.tsv"), compare::second_tsv(&second)).map_err(|e| format!("cannot write second.tsv: {e}"))?;
    let lines = compare::compare(&ctx.view, &primary, &second, &compare::checker_worst);
    let mut tsv = String::from("figure\tcorner\tprimary\tsecond\tmetric\tvalue\tlo\thi\tverdict\tnote\n");
    for l in &lines {
        tsv += &l.tsv();
        println!("{}", l.text());
    }
    fs::write(base.join("xcheck.tsv"), tsv).map_err(|e| format!("cannot write xcheck.tsv: {e}"))?;
    let bad = lines.iter().filter(|l| !l.pass).count();
    println!("xcheck detector {}: {} comparisons in {:.0} s", ctx.view, lines.len(), started.elapsed().as_secs_f64());
    if bad == 0 {
        println!("xcheck detector {}: all {} comparisons agree", ctx.view, lines.len());
        Ok(())
    } else {
        Err(format!("xcheck detector {}: {bad} of {} comparisons disagree", ctx.view, lines.len()))
    }
}
