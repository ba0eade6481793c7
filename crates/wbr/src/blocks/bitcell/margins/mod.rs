//! Cell margins of the bit cell: read SNM, hold SNM and write trip point, measured on the cell's
//! own `.subckt bitcell` as the netlist file under test holds it.
//!
//! ```text
//! wbr bench bitcell --view pre --netlist PATH --out DIR [--kit sky130A] [--corners tt,ss,ff,sf,fs]
//!                   [--temps -30,27,100] [--opt vbbs=0,-0.4,-0.5] [--jobs N]
//! ```
//!
//! One deck per point (corner x temperature x VBB) in `DIR/<corner>_<temp>C_vbb<v>/`, all the
//! point's sweeps in it (see `deck`). Each figure is found twice: SNM by Seevinck's rotated axes
//! (primary, `seevinck`) and by a brute-force square search on the same curves (`square`); the
//! write trip by a whole-cell DC sweep (primary) and by the lobe of half-cell butterflies at a
//! grid of bit-line levels (`write`). Any disagreement beyond `SNM_TOL_MV` / `WRITE_TOL_MV`, at
//! any point, is an error. Primary figures go to `DIR/measure.tsv` as `bitcell.read_snm_pre`,
//! `bitcell.hold_snm_pre`, `bitcell.write_margin_pre` (mV), for `wbr check`; the table of both
//! methods beside the table's limits is printed and written to `DIR/margins.md` (and
//! `DIR/margins.tsv`), with the read butterfly of the worst read-SNM point as an SVG.
//!
//! Files: `cell` (the netlist's cell, split into half-cells), `deck`, `results` (reading a deck's output), `curve`, `seevinck`, `square`, `write`, `report`.

mod cell;
mod curve;
mod deck;
pub mod report;
mod results;
mod seevinck;
mod square;
#[cfg(test)]
mod tests;
mod write;

use std::fs;
use std::path::PathBuf;

use crate::blocks::BenchCtx;
use crate::spec::table::Op;

pub use deck::Point;
pub use results::Figures;

/// The two SNM methods agree within this, mV. Both read the same sampled curves (1 mV steps) as
/// piecewise-linear lines, on which both are exact up to the square search's resolution (a corner
/// to 1/64 mV, a side to 1 uV): over the 45 points of the drawn cell they differed by 0.01 mV at
/// most, on synthetic curves by 0.1 mV (steps rounded within one sample). A figure off by a
/// factor of 2 or sqrt 2, the larger lobe reported for the smaller, the smallest diagonal of a
/// lobe for the largest, or a curve not mirrored moves a 100 mV figure by tens of mV.
pub const SNM_TOL_MV: f64 = 0.5;
/// The two write methods agree within this, mV: the primary resolves the trip to 0.5 mV (1 mV
/// steps, the midpoint reported); the second interpolates the Q-high lobe's signed size between
/// bit-line levels 20 mV apart, on half-cell curves sampled every 10 mV. Over the 45 points of the
/// drawn cell they differed by 0.7 mV at most.
pub const WRITE_TOL_MV: f64 = 2.0;

/// The measured figures: measure.tsv id and name (`Figures::mv` gives their values).
pub const FIGURES: [(&str, &str); 3] =
    [("bitcell.read_snm_pre", "read SNM"), ("bitcell.hold_snm_pre", "hold SNM"), ("bitcell.write_margin_pre", "write margin")];

impl Figures {
    /// (primary, second) of figure `k` of `FIGURES`, mV.
    pub fn mv(&self, k: usize) -> (f64, f64) {
        let v = match k {
            0 => (self.read[0].snm(), self.read[1].snm()),
            1 => (self.hold[0].snm(), self.hold[1].snm()),
            _ => (self.write[0], self.write[1]),
        };
        (1e3 * v.0, 1e3 * v.1)
    }
}

/// Whether the two methods agree on figure `k`.
pub fn agree(k: usize, primary_mv: f64, second_mv: f64) -> bool {
    let tol = if k == 2 { WRITE_TOL_MV } else { SNM_TOL_MV };
    (primary_mv - second_mv).abs() <= tol
}

/// The table's limit of each figure (the rows this command measures), read as every bench reads
/// its limits (`bench::limits`, spec/table.tsv compiled in).
pub fn limits() -> Result<[Op; 3], String> {
    let op = crate::bench::limits::op;
    Ok([op(FIGURES[0].0)?, op(FIGURES[1].0)?, op(FIGURES[2].0)?])
}

struct Args {
    netlist: PathBuf,
    out: PathBuf,
    lib: PathBuf,
    points: Vec<Point>,
    jobs: usize,
}

/// The back-bias values every point is taken at unless a bench option `vbbs=...` says others, V.
pub const VBBS: &str = "0,-0.4,-0.5";

fn list(s: &str) -> Vec<String> {
    s.split(',').map(str::trim).filter(|w| !w.is_empty()).map(String::from).collect()
}

/// The bit cell's bench: its margins at every corner x temperature of the context and every
/// VBB (`--opt vbbs=0,-0.4,-0.5`), on the schematic (`--view pre`) netlist's `.subckt bitcell`.
pub fn bench(ctx: &BenchCtx) -> Result<(), String> {
    let mut vbbs = VBBS.to_string();
    for (k, v) in &ctx.opts {
        match k.as_str() {
            "vbbs" => vbbs = v.clone(),
            _ => return Err(format!("unknown bench option '{k}' of block bitcell (known: vbbs)")),
        }
    }
    let vbbs: Vec<(String, f64)> = list(&vbbs)
        .into_iter()
        .map(|v| match v.parse::<f64>() {
            Ok(x) if (-1.0..=0.0).contains(&x) => Ok((v, x)),
            _ => Err(format!("bad value: vbbs '{v}' (VBB in volts, -1 to 0)")),
        })
        .collect::<Result<_, _>>()?;
    let mut points = vec![];
    for c in &ctx.corners {
        for &t in &ctx.temps {
            let pvt = crate::corners::find(c, t)?;
            for (label, v) in &vbbs {
                points.push(Point { pvt: pvt.clone(), vbb_label: label.clone(), vbb: *v });
            }
        }
    }
    if points.is_empty() {
        return Err("margins: no point to run (a list is empty)".into());
    }
    margins(&Args { netlist: ctx.netlist.clone(), out: ctx.out.clone(), lib: ctx.lib.clone(), points, jobs: ctx.jobs })
}

fn margins(a: &Args) -> Result<(), String> {
    let limits = limits()?;
    let text = fs::read_to_string(&a.netlist).map_err(|e| format!("cannot read {}: {e}", a.netlist.display()))?;
    let cell = cell::read(&text, "bitcell")?;
    fs::create_dir_all(&a.out).map_err(|e| format!("cannot create {}: {e}", a.out.display()))?;
    for stale in [report::MEASURE_FILE, report::MD_FILE, report::TSV_FILE] {
        let _ = fs::remove_file(a.out.join(stale));
    }
    let mut dirs = vec![];
    for p in &a.points {
        let dir = a.out.join(p.label());
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
        fs::write(dir.join(deck::DECK_FILE), deck::deck(&cell, p, &a.lib, &a.netlist)).map_err(|e| format!("cannot write deck in {}: {e}", dir.display()))?;
        dirs.push(dir);
    }
    println!(
        "margins bitcell ({}): {} points, {} jobs; half-cell 0 = {}, half-cell 1 = {}",
        a.netlist.display(),
        dirs.len(),
        a.jobs,
        cell.half_names(0).join(" "),
        cell.half_names(1).join(" ")
    );
    let started = std::time::Instant::now();
    let ran = crate::bench::pool::run_dirs(&dirs, deck::DECK_FILE, a.jobs);
    println!("simulated in {:.1} s", started.elapsed().as_secs_f64());
    let mut out: Vec<report::Outcome> = vec![];
    for ((p, dir), r) in a.points.iter().zip(&dirs).zip(ran) {
        let got = r.and_then(|()| results::curves(dir, p.pvt.vdd)).and_then(|c| Ok((results::figures(&c)?, c)));
        out.push((p.clone(), got.map_err(|e| format!("{}: {e}", dir.display()))));
    }
    report::write(&a.out, &a.netlist, &limits, &out)
}
