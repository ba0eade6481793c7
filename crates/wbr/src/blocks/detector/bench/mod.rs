//! The detector's benches.
//!
//! ```text
//! wbr bench detector --view pre --netlist PATH | --view post --pex DIR --out DIR
//!                    [--corners tt,ss,ff,sf,fs] [--temps -30,27,100] [--jobs N] [--opt mc_runs=40] [--opt form=short]
//! ```
//!
//! Every deck is a plain ngspice deck in its own folder `DIR/<view>/<bench>_<corner>.../bench.spice`
//! (run by hand with `ngspice -b bench.spice` there; results to `results.txt`, log to
//! `ngspice.log`), one corner a deck, its loops (trim steps, temperatures, supplies) inside
//! `.control`. Ideal sources only.
//!
//! 1. Trim and trip (`trip_<corner>_tc<code>`, every corner x TC code 0..15; the short form
//!    after extraction at codes 0, TC_NOM and 15, `codes_run`): the level trim at
//!    27 C, then the trip at -30..100 C in 10 C steps and 27 C (and the `--temps`), at that code;
//!    in the same deck the line (the trip at VDD 1.1 and 1.3 V) and the idle current at the
//!    `--temps`. Tables trip.tsv, tc.tsv, line.tsv, idle.tsv; figures `tc_range`, `vbb_track`,
//!    `detector.level_tt`, `line`, `detector.idle`, `idle`.
//! 2. Monte Carlo (`mc_tt_mm_seed<N>`, schematic view only): the kit's mismatch, seeds 1..N
//!    fixed, the trim and the trip at -30, 0, 27, 50, 75, 100 C at TC_NOM. mc.tsv; figures
//!    `detector.mc_level_sigma_pre`, `detector.mc_tc_sigma_pre`, `detector.mc_track_pre`.
//! 3. Comparator (`cmp_<corner>_<T>C`, TC_NOM at the code step 1 trimmed, every `--temps`):
//!    thresholds, hysteresis, offset, delays, and (schematic) the comparator's own current.
//!    cmp.tsv; figures `detector.hyst`, `detector.delay_fall`, `detector.delay_rise`,
//!    `detector.cmp_offset`, `detector.cmp_current_pre`.
//!
//! Files: `dut` (ports by name, the netlist per corner), `deck` (shared deck pieces), `trip`,
//! `cmp` (the decks and their results), `calc` (the figures' arithmetic), `figures` (tables and
//! measure.tsv files).

pub mod calc;
mod cmp;
pub mod deck;
pub(crate) mod dut;
mod figures;
pub(crate) mod trip;

use std::fs;
use std::path::PathBuf;

use crate::bench::deck::{DECK_FILE, write_deck};
use crate::bench::pool;
use crate::blocks::BenchCtx;
use crate::blocks::detector::design::{Design, LVL_NOM, TC_NOM};
use deck::Setup;

/// Temperatures of the trip (and so of each code's TC), C: -30..100 in 10 C steps and 27.
pub const TRIP_TEMPS: [i32; 15] = [-30, -20, -10, 0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 90, 100];
/// The TC's least-squares fit spans these, C.
pub const TC_SPAN: (i32, i32) = (-30, 100);
/// Monte Carlo temperatures, C.
pub const MC_TEMPS: [i32; 6] = [-30, 0, 27, 50, 75, 100];
/// Monte Carlo runs unless `--opt mc_runs=N` says otherwise; seeds 1..N.
pub const MC_RUNS: u32 = 40;
/// The kit's model section with its mismatch on (tt devices).
pub const MC_SECTION: &str = "tt_mm";
/// The line's supplies, V.
pub const LINE_VDDS: [f64; 2] = [1.1, 1.3];
/// The supply of every measurement but the line's, V: spec/corners.tsv's, the same at every
/// corner (a unit test of the corners holds it).
pub fn vdd() -> f64 {
    crate::corners::all().first().expect("spec/corners.tsv has corners").vdd
}
/// The pump's and the well's share of the generator's idle current, uA, allotted by the hand
/// analysis until the pump exists: reports/hand_analysis.md, idle share table, worst case
/// 0.507 uA at ff 100 C. `idle` = the detector's measured idle current + this.
pub const PUMP_WELL_IDLE_UA: f64 = 0.507;

/// One deck to run: its folder and what it is.
#[derive(Clone, Debug)]
enum Job {
    Trip { corner: String, code: usize },
    Mc { seed: u32 },
    Cmp { corner: String, temp: i32 },
}

struct Deck {
    job: Job,
    dir: PathBuf,
}

/// The TC codes the trim-and-trip decks run: every one; in the short form after extraction,
/// the ends of the trim and the design code, the codes the rows read (tc_range: the ends,
/// the TC growing with the code; line: its largest, at the steep end; idle: both ends;
/// vbb_track: its worst over these) and the cross-check holds. The schematic runs every code
/// in both forms, and the full form every code after extraction too.
pub fn codes_run(codes: usize, short: bool, view: &str) -> Vec<usize> {
    if short && view == "post" { vec![0, TC_NOM, codes - 1] } else { (0..codes).collect() }
}

/// Sorted, without repeats.
fn union(a: &[i32], b: &[i32]) -> Vec<i32> {
    let mut v: Vec<i32> = a.iter().chain(b).copied().collect();
    v.sort();
    v.dedup();
    v
}

/// The bench options: Monte Carlo runs (`mc_runs=N`) and the form (`form=full`: the trip at
/// every TRIP_TEMPS; `form=short`, the issue's CI form: the trip at the `--temps` only).
fn options(ctx: &BenchCtx) -> Result<(u32, bool), String> {
    let (mut runs, mut short) = (MC_RUNS, false);
    for (k, v) in &ctx.opts {
        match k.as_str() {
            "mc_runs" => runs = v.parse().map_err(|_| format!("bad value: --opt mc_runs '{v}' is not a count"))?,
            "form" => {
                short = match v.as_str() {
                    "short" => true,
                    "full" => false,
                    _ => return Err(format!("bad value: --opt form '{v}' (known: short, full)")),
                }
            }
            _ => return Err(format!("unknown bench option '{k}' of block detector (known: mc_runs, form)")),
        }
    }
    Ok((runs, short))
}

/// Run decks on the pool; the failures as messages.
fn run(decks: &[Deck], jobs: usize) -> Vec<Result<(), String>> {
    let dirs: Vec<PathBuf> = decks.iter().map(|d| d.dir.clone()).collect();
    pool::run_dirs(&dirs, DECK_FILE, jobs)
}

pub fn bench(ctx: &BenchCtx) -> Result<(), String> {
    let started = std::time::Instant::now();
    // the Monte Carlo runs on the schematic only
    let (runs, short) = options(ctx)?;
    let mc_runs = if ctx.view == "pre" { runs } else { 0 };
    let base = ctx.out.join(&ctx.view);
    let _ = fs::remove_dir_all(&base);
    fs::create_dir_all(&base).map_err(|e| format!("cannot create {}: {e}", base.display()))?;
    let design = Design::default();
    let codes = design.codes();
    // the decks drive 4 TC and 7 LVL bits
    if design.lvl_codes() != deck::LVL_MAX + 1 || codes != 1 << deck::TC_BITS {
        return Err(format!("bench detector: the decks drive {} TC and {} LVL bits; the design has {codes} TC and {} LVL codes", deck::TC_BITS, deck::LVL_BITS, design.lvl_codes()));
    }
    let run_codes = codes_run(codes, short, &ctx.view);
    let trip_temps = if short { union(&[TC_SPAN.0, 27, TC_SPAN.1], &ctx.temps) } else { union(&TRIP_TEMPS, &ctx.temps) };
    let plan = trip::Plan { temps: trip_temps.clone(), line_temps: ctx.temps.clone(), line_vdds: LINE_VDDS.to_vec(), idle_temps: ctx.temps.clone() };
    let steps = 2;

    // ---- step 1: trim and trip (with line and idle), and the Monte Carlo runs
    let mut decks: Vec<Deck> = vec![];
    for corner in &ctx.corners {
        let netlist = dut::netlist_for(ctx, corner)?;
        let d = dut::read(&netlist)?;
        for &code in &run_codes {
            let s = Setup {
                title: format!("detector trim and trip: corner {corner}, TC code {code}"),
                section: corner.clone(),
                lib: &ctx.lib,
                netlist: &netlist,
                view: &ctx.view,
                temp: 27,
                vdd: vdd(),
                tc: code,
                lvl: LVL_NOM,
                vbb: "0".into(),
                seed: None,
            };
            let dir = base.join(format!("trip_{corner}_tc{code}"));
            write_deck(&dir, &trip::deck(&s, &d, &plan))?;
            decks.push(Deck { job: Job::Trip { corner: corner.clone(), code }, dir });
        }
    }
    if mc_runs > 0 {
        let d = dut::read(&ctx.netlist)?;
        let mc_plan = trip::Plan { temps: MC_TEMPS.to_vec(), line_temps: vec![], line_vdds: vec![], idle_temps: vec![] };
        for seed in 1..=mc_runs {
            let s = Setup {
                title: format!("detector Monte Carlo run {seed} of {mc_runs}: trim and trip at TC code {TC_NOM}"),
                section: MC_SECTION.into(),
                lib: &ctx.lib,
                netlist: &ctx.netlist,
                view: &ctx.view,
                temp: 27,
                vdd: vdd(),
                tc: TC_NOM,
                lvl: LVL_NOM,
                vbb: "0".into(),
                seed: Some(seed),
            };
            let dir = base.join(format!("mc_{MC_SECTION}_seed{seed}"));
            write_deck(&dir, &trip::deck(&s, &d, &mc_plan))?;
            decks.push(Deck { job: Job::Mc { seed }, dir });
        }
    }
    println!(
        "bench detector ({} view): step 1 of {steps}: trim and trip, line, idle ({} corners x {} TC codes){}: {} decks, {} jobs",
        ctx.view,
        ctx.corners.len(),
        if run_codes.len() == codes { format!("{codes}") } else { format!("{} of the {codes}: {run_codes:?}", run_codes.len()) },
        if mc_runs > 0 { format!(", Monte Carlo ({mc_runs} runs)") } else { String::new() },
        decks.len(),
        ctx.jobs
    );
    let ran = run(&decks, ctx.jobs);
    let mut failed: Vec<String> = vec![];
    let mut trips: Vec<(String, usize, trip::Found)> = vec![];
    let mut mcs: Vec<(u32, trip::Found)> = vec![];
    for (dk, r) in decks.iter().zip(ran) {
        match r.and_then(|()| trip::read(&dk.dir)) {
            Ok(f) => match &dk.job {
                Job::Trip { corner, code } => trips.push((corner.clone(), *code, f)),
                Job::Mc { seed } => mcs.push((*seed, f)),
                Job::Cmp { .. } => unreachable!(),
            },
            Err(e) => failed.push(format!("{}: {e}", dk.dir.display())),
        }
    }
    println!("  step 1 done in {:.0} s", started.elapsed().as_secs_f64());
    let fig = figures::Figures { view: ctx.view.clone(), base: base.clone(), corners: ctx.corners.clone(), codes, run: run_codes.clone(), temps: ctx.temps.clone() };
    fig.trip(&trips)?;
    fig.line(&trips)?;
    fig.idle(&trips)?;
    if mc_runs > 0 {
        fig.mc(&trips, &mcs, mc_runs)?;
    }

    // ---- step 2: the comparator at TC_NOM, at its trimmed code
    let cmp_part = if ctx.view == "pre" { Some(dut::read_cmp(&ctx.netlist)?) } else { None };
    let mut decks: Vec<Deck> = vec![];
    for corner in &ctx.corners {
        let Some((_, _, f)) = trips.iter().find(|(c, k, _)| c == corner && *k == TC_NOM) else {
            failed.push(format!("comparator at {corner}: no trimmed code (trim-and-trip deck at TC code {TC_NOM} failed)"));
            continue;
        };
        let netlist = dut::netlist_for(ctx, corner)?;
        let d = dut::read(&netlist)?;
        for &t in &ctx.temps {
            let trip = f.trip_at(t);
            if !trip.is_finite() {
                failed.push(format!("comparator at {corner} {t} C: no trip at TC code {TC_NOM}"));
                continue;
            }
            let s = Setup {
                title: format!("detector comparator: corner {corner}, {t} C, TC code {TC_NOM}, LVL code {}", f.lvl.unwrap_or(LVL_NOM)),
                section: corner.clone(),
                lib: &ctx.lib,
                netlist: &netlist,
                view: &ctx.view,
                temp: t,
                vdd: vdd(),
                tc: TC_NOM,
                lvl: f.lvl.unwrap_or(LVL_NOM),
                vbb: cmp::vbb_pwl(trip),
                seed: None,
            };
            let alone = match (&cmp_part, f.idle_at(t)) {
                (Some(c), Some(i)) if i.vo.is_finite() && i.vr.is_finite() => Some(cmp::Alone { cmp: c, vo: i.vo, vr: i.vr }),
                _ => None,
            };
            let dir = base.join(format!("cmp_{corner}_{t}C"));
            write_deck(&dir, &cmp::deck(&s, &d, trip, alone))?;
            decks.push(Deck { job: Job::Cmp { corner: corner.clone(), temp: t }, dir });
        }
    }
    println!("step 2 of {steps}: comparator at TC code {TC_NOM} ({} corners x {} temperatures): {} decks", ctx.corners.len(), ctx.temps.len(), decks.len());
    let ran = run(&decks, ctx.jobs);
    let mut cmps: Vec<(String, i32, cmp::Found)> = vec![];
    for (dk, r) in decks.iter().zip(ran) {
        match (r.and_then(|()| cmp::read(&dk.dir)), &dk.job) {
            (Ok(f), Job::Cmp { corner, temp }) => cmps.push((corner.clone(), *temp, f)),
            (Err(e), _) => failed.push(format!("{}: {e}", dk.dir.display())),
            _ => unreachable!(),
        }
    }
    fig.cmp(&cmps, ctx.view == "pre")?;
    println!("bench detector ({} view) done in {:.0} s", ctx.view, started.elapsed().as_secs_f64());
    if failed.is_empty() { Ok(()) } else { Err(format!("{} deck(s) failed:\n  {}", failed.len(), failed.join("\n  "))) }
}
