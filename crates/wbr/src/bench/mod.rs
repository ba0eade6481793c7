//! Benches: ngspice decks written per run folder, run in parallel, results to measure.tsv.
//!
//! ```text
//! wbr bench array [--set rows=R --set cols=C] --view pre --netlist PATH | --view post --pex DIR
//!                 --out DIR [--kit sky130A] [--corners tt,ss,ff] [--temps -30,27,100] [--jobs N]
//! ```
//!
//! For every corner x temperature x VBB in {0, -0.4} V one write-and-read deck is written to
//! `DIR/<view>/wr_<corner>_<temp>C_vbb<vbb>/bench.spice`; for every corner at 100 C one
//! hold-leakage deck per VBB to `DIR/<view>/leak_<corner>_100C_vbb<vbb>/bench.spice`.
//! All decks run as `ngspice -b bench.spice` in their folder (log in `ngspice.log`); the
//! results go to `measure.tsv` in every folder and a summary to stdout.
//!
//! Files:
//! - `cli`     command line
//! - `ports`   reading the `.subckt array` line of the netlist under test
//! - `wave`    piecewise-linear waveforms built from timed events
//! - `deck`    deck sections shared by all array benches (models, supplies, DUT, drivers)
//! - `pattern` the operation schedule (writes and reads per slot) and its waveforms
//! - `wr`      the write-and-read deck and its results
//! - `leak`    the hold-leakage deck and its results
//! - `pool`    running ngspice decks on a worker pool
//! - `report`  measure.tsv and the printed summary

pub mod cli;
pub(crate) mod deck;
mod leak;
pub(crate) mod limits;
mod pattern;
pub mod pool;
pub(crate) mod ports;
mod report;
mod wave;
pub mod well_load;
mod wr;
pub mod xcheck;

use std::fs;
use std::path::PathBuf;

use cli::BenchArgs;

/// Back-bias values simulated for every corner, volts. Labels are written as given here.
pub const VBB_VALUES: [(&str, f64); 2] = [("0", 0.0), ("-0.4", -0.4)];

/// Temperature (C) at which the hold leakage is measured.
pub const LEAK_TEMP: i32 = 100;

/// `wbr bench <block> ...`: the block's benches.
pub fn cmd(args: &[String]) -> Result<(), String> {
    let (block, ctx, f) = cli::parse(args, None)?;
    if f.get("--build").is_some() || f.get("--fault").is_some() {
        return Err(format!("bench: --build and --fault are not bench flags\n{}", cli::USAGE));
    }
    block.bench(&ctx)
}

/// What one run folder holds: a write-and-read deck or a hold-leakage deck.
#[derive(Clone, Debug)]
pub enum Kind {
    WriteRead,
    Leak,
}

/// One deck: its operating point and its folder.
#[derive(Clone, Debug)]
pub struct Run {
    pub kind: Kind,
    pub vbb_label: &'static str,
    pub vbb: f64,
    pub dir: PathBuf,
    /// The netlist this deck simulates (for the post view, the extraction in the style
    /// spec/corners.tsv pairs with the corner), and the corner's record (model section,
    /// temperature, supply).
    pub netlist: PathBuf,
    pub pvt: crate::corners::Corner,
}

/// Corner label as written into measure.tsv, e.g. `ss_-30C_vbb-0.4`: the corner's name in
/// spec/corners.tsv and the VBB label.
pub fn label(pvt: &crate::corners::Corner, vbb_label: &str) -> String {
    format!("{}_vbb{vbb_label}", pvt.name)
}

impl Run {
    /// Corner label as written into measure.tsv, e.g. `ss_-30C_vbb-0.4`.
    pub fn label(&self) -> String {
        label(&self.pvt, self.vbb_label)
    }
    /// The run folder's name: the deck's kind and the corner label.
    pub fn folder_name(&self) -> String {
        let k = match self.kind {
            Kind::WriteRead => "wr",
            Kind::Leak => "leak",
        };
        format!("{k}_{}", self.label())
    }
}

fn plan(a: &BenchArgs) -> Result<Vec<Run>, String> {
    let mut runs = vec![];
    let base = a.out.join(&a.view);
    let mut push = |kind: Kind, corner: &str, temp: i32| -> Result<(), String> {
        let (netlist, pvt) = a.netlist_at(corner, temp)?;
        for (vbb_label, vbb) in VBB_VALUES {
            let mut run = Run { kind: kind.clone(), vbb_label, vbb, dir: PathBuf::new(), netlist: netlist.clone(), pvt: pvt.clone() };
            run.dir = base.join(run.folder_name());
            runs.push(run);
        }
        Ok(())
    };
    for corner in &a.corners {
        for &temp in &a.temps {
            push(Kind::WriteRead, corner, temp)?;
        }
    }
    if a.temps.contains(&LEAK_TEMP) {
        for corner in &a.corners {
            push(Kind::Leak, corner, LEAK_TEMP)?;
        }
    }
    Ok(runs)
}

fn write_deck(a: &BenchArgs, dut: &ports::Dut, run: &Run) -> Result<(), String> {
    let text = match run.kind {
        Kind::WriteRead => wr::deck(a, dut, run),
        Kind::Leak => leak::deck(a, dut, run),
    };
    fs::create_dir_all(&run.dir).map_err(|e| format!("cannot create {}: {e}", run.dir.display()))?;
    // Old results must never be mistaken for new ones.
    for stale in [deck::RESULTS_FILE, report::MEASURE_FILE, report::CELLS_FILE, pool::LOG_FILE] {
        let _ = fs::remove_file(run.dir.join(stale));
    }
    let path = run.dir.join(deck::DECK_FILE);
    fs::write(&path, text).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

pub fn bench_array(a: &BenchArgs) -> Result<(), String> {
    let runs = plan(a)?;
    for run in &runs {
        write_deck(a, &ports::read_array(&run.netlist, a.rows, a.cols)?, run)?;
    }
    println!("bench array {}x{} ({} view): {} decks, {} jobs", a.rows, a.cols, a.view, runs.len(), a.jobs);
    let started = std::time::Instant::now();
    let outcomes = pool::run_all(&runs, a.jobs);
    println!("simulated in {:.1} s", started.elapsed().as_secs_f64());
    report::report(a, &runs, &outcomes)
}
