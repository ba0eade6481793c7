//! Part `bias`: the array under p-well bias. What reverse bias costs the write at cold, which
//! device carries the cell's hold leakage at 100 °C and what the bias (and the options against
//! the pull-up's leakage) does to it, and the read cycle at tt from its parts.
//!
//! Decks (one folder each under the part's folder): `leak_<corner>` (DC operating point of every
//! variant at every VBB, 100 °C), `write_<corner>` (transients at the corner's temperatures),
//! `read_a` and `read_b` (tt, 27 °C), and the bit cell's margins bench under `margins/<variant>/`.
//! Files: `cells` (the variants), `leak`, `write`, `read`, `margins`, and `report` (tables, plots,
//! the section).

mod cells;
mod leak;
mod margins;
mod read;
mod report;
#[cfg(test)]
mod tests;
mod write;

use super::{Ctx, Part, PartOut, Prediction, run};
use crate::blocks::bitcell::BITCELL;
use crate::blocks::{Block, Params};

/// The brief's supply, volts.
pub const VDD: f64 = 1.2;
/// The p-well biases every deck of the part runs at, volts: none, the pump's regulated level,
/// and the deepest the brief allows (each deck's cells, columns and tables are one per value).
pub const VBBS: [f64; 3] = [0.0, -0.4, -0.5];
/// Each bit line's load in the write and read decks, fF: a 16-row column, as the array bench's
/// (bench::deck::BITLINE_CAP_FF).
pub const C_BL_FF: u32 = 20;

pub struct Bias;
pub static BIAS: Bias = Bias;

impl Part for Bias {
    fn name(&self) -> &'static str {
        "bias"
    }
    fn about(&self) -> &'static str {
        "the array under bias: cold-write slowdown, hold leakage by device and the options against it, read cycle at tt"
    }
    fn run(&self, c: &Ctx) -> Result<PartOut, String> {
        let started = std::time::Instant::now();
        let write_points = write_points(c);
        let mut decks = vec![];
        for corner in &c.corners {
            decks.push((format!("leak_{corner}"), leak::deck(c.kit, &c.lib, corner, &leak::cells())?));
        }
        for (corner, temps) in &write_points {
            decks.push((format!("write_{corner}"), write::deck(c.kit, &c.lib, corner, temps)?));
        }
        let cell = cells::subckt(c.kit, &cells::VARIANTS[0], "bitcell")?.to_spice();
        let wire_ff = wire_ff(c)?;
        decks.push(("read_a".into(), read::deck_a(c.kit, &c.lib, &cell, wire_ff)));
        println!("bias: {} decks (leakage, write, read A)", decks.len());
        let dirs = run::run_decks(&c.out, &decks, c.jobs)?;
        let dir = |name: &str| dirs.iter().find(|d| d.file_name().is_some_and(|f| f == name)).cloned().ok_or_else(|| format!("no run folder {name}"));

        // leakage: per corner, per cell of leak::cells()
        let lcells = leak::cells();
        let mut leaks = vec![];
        for corner in &c.corners {
            let d = dir(&format!("leak_{corner}"))?;
            let cur = leak::parse(&run::results(&d)?, lcells.len()).map_err(|e| format!("{}: {e}", d.display()))?;
            leaks.push((corner.clone(), cur.iter().map(leak::split).collect::<Vec<_>>()));
        }
        // write
        let mut writes = vec![];
        for (corner, temps) in &write_points {
            let d = dir(&format!("write_{corner}"))?;
            for &t in temps {
                for v in &cells::VARIANTS {
                    let w = write::parse(&run::table(&d, &write::file(t, v))?).map_err(|e| format!("{}: {e}", d.display()))?;
                    writes.push(report::WriteRow { corner: corner.clone(), temp: t, variant: v.key, w });
                }
            }
        }
        // read: deck A, then deck B at A's timings
        let a = read::parse_a(&run::table(&dir("read_a")?, read::FILE_A)?)?;
        let tb = read::timing(&a);
        let db = run::run_decks(&c.out, &[("read_b".into(), read::deck_b(c.kit, &c.lib, &cell, wire_ff, &tb))], 1)?;
        let b = read::parse_b(&run::table(&db[0], read::FILE_B)?, &tb)?;
        // the options' margins
        println!("bias: the margins bench on each variant");
        let worst = margins::run(c)?;
        let secs = started.elapsed().as_secs_f64();
        report::write(c, &report::Report { leaks, lcells, writes, a, tb, b, worst, wire_ff, full: c.full, secs })
    }
}

/// The write transients: the cold corners the brief asks about and tt for reference (short), or
/// every corner at every temperature (long).
fn write_points(c: &Ctx) -> Vec<(String, Vec<i32>)> {
    if c.full {
        c.corners.iter().map(|k| (k.clone(), vec![-30, 27, 100])).collect()
    } else {
        vec![("tt".into(), vec![-30, 27]), ("ss".into(), vec![-30]), ("fs".into(), vec![-30])]
    }
}

/// The word line's wire over a row of the brief's cell, fF (the drawn cell's width).
fn wire_ff(c: &Ctx) -> Result<f64, String> {
    let p = Params::new("bitcell", BITCELL.params(), &[])?;
    let o = BITCELL.views(c.kit, &p)?.outline;
    Ok(read::ROWS as f64 * (o.x1 - o.x0) as f64 / 1000.0 * read::WIRE_FF_PER_UM)
}

/// The predictions of this part from its report's figures.
fn predictions(hold_leak: (f64, &str), read_cycle: (f64, &str)) -> Vec<Prediction> {
    vec![
        Prediction { id: "hold_leak".into(), value: hold_leak.0, unit: "ratio".into(), how: hold_leak.1.into() },
        Prediction { id: "read_cycle".into(), value: read_cycle.0, unit: "ns".into(), how: read_cycle.1.into() },
    ]
}
