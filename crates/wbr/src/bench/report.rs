//! Results: `measure.tsv` (id, corner, value; no header) and `cells.tsv` in every run folder,
//! and a readable summary on stdout.

use std::fmt::Write;
use std::fs;
use std::path::Path;

use super::cli::BenchArgs;
use super::leak::{self, LeakResult};
use super::wr::{self, WrResult};
use super::{Kind, Run};

pub const MEASURE_FILE: &str = "measure.tsv";
pub const CELLS_FILE: &str = "cells.tsv";

/// Written for a figure that could not be measured.
const NAN: &str = "nan";

fn write_file(dir: &Path, name: &str, text: &str) -> Result<(), String> {
    fs::write(dir.join(name), text).map_err(|e| format!("cannot write {}: {e}", dir.join(name).display()))
}

fn fmt_opt(v: Option<f64>, digits: usize) -> String {
    v.map(|x| format!("{x:.digits$}")).unwrap_or_else(|| NAN.into())
}

/// Every read of a write-and-read deck, one line each.
fn cells_text(r: &WrResult) -> String {
    let mut s = String::from("row\tcol\tstep\texpect\tdv_mV\tverdict\n");
    for c in &r.checks {
        let verdict = if c.pass(r.min_mv) { "pass" } else { "FAIL" };
        let _ = writeln!(s, "{}\t{}\t{}\t{}\t{}\t{verdict}", c.row, c.col, c.what, c.expect as u8, fmt_opt(c.dv_mv, 1));
    }
    s
}

/// A deck that did not simulate counts every check as failed.
fn wr_report(a: &BenchArgs, run: &Run, ran: &Result<(), String>) -> Result<(), String> {
    let result = ran.clone().and_then(|_| wr::result(a, run));
    let (fails, min_dv) = match &result {
        Ok(r) => (r.fails(), r.min_dv_mv()),
        Err(_) => (wr_check_count(a), None),
    };
    let tsv = format!(
        "array.wr_{v}\t{l}\t{fails}\narray.read_dv_{v}\t{l}\t{}\n",
        fmt_opt(min_dv, 1),
        v = a.view,
        l = run.label()
    );
    write_file(&run.dir, MEASURE_FILE, &tsv)?;
    match &result {
        Ok(r) => {
            write_file(&run.dir, CELLS_FILE, &cells_text(r))?;
            println!("  {:<28} fails {fails:>3}/{:<4} min dv {:>8} mV", run.label(), r.checks.len(), fmt_opt(min_dv, 1));
            for c in r.checks.iter().filter(|c| !c.pass(r.min_mv)) {
                println!("      FAIL cell ({}, {}) {}: dv {} mV", c.row, c.col, c.what, fmt_opt(c.dv_mv, 1));
            }
        }
        Err(e) => println!("  {:<28} DID NOT RUN: {e}", run.label()),
    }
    Ok(())
}

fn wr_check_count(a: &BenchArgs) -> usize {
    wr::check_count(a.rows, a.cols)
}

fn leak_report(a: &BenchArgs, run: &Run, ran: &Result<(), String>) -> Result<Option<LeakResult>, String> {
    let result = ran.clone().and_then(|_| leak::result(a, run));
    let r = result.as_ref().ok();
    let mut tsv = String::new();
    for (id, v) in [("leak_cell", r.map(LeakResult::cell_pa)), ("leak_bl_cell", r.map(|r| r.bitlines_pa)), ("ivbb_cell", r.map(|r| r.vbb_pa))] {
        let _ = writeln!(tsv, "array.{id}_{}\t{}\t{}", a.view, run.label(), fmt_opt(v, 3));
    }
    write_file(&run.dir, MEASURE_FILE, &tsv)?;
    match &result {
        Ok(r) => println!(
            "  {:<28} leak/cell {:>10.3} pA  (VDD pin {:.3} pA, bit lines {:.3} pA; well {:.3} pA)",
            run.label(),
            r.cell_pa(),
            r.vdd_pa,
            r.bitlines_pa,
            r.vbb_pa
        ),
        Err(e) => println!("  {:<28} DID NOT RUN: {e}", run.label()),
    }
    Ok(result.ok())
}

/// hold_leak = leak(VBB = -0.4) / leak(VBB = 0), appended to the VBB = -0.4 folder's measure.tsv.
fn ratio_report(a: &BenchArgs, runs: &[Run], leaks: &[Option<f64>]) -> Result<(), String> {
    let find = |corner: &str, vbb: &str| runs.iter().position(|r| matches!(r.kind, Kind::Leak) && r.pvt.section == *corner && r.vbb_label == vbb);
    for corner in &a.corners {
        let ((at0, _), (at4, _)) = (super::VBB_VALUES[0], super::VBB_VALUES[1]);
        let (Some(i0), Some(i4)) = (find(corner, at0), find(corner, at4)) else { continue };
        let ratio = match (leaks[i0], leaks[i4]) {
            (Some(l0), Some(l4)) if l0 > 0.0 => Some(l4 / l0),
            _ => None,
        };
        let label = format!("{corner}_{}C", super::LEAK_TEMP);
        let line = format!("hold_leak_{}\t{label}\t{}\n", a.view, fmt_opt(ratio, 4));
        let path = runs[i4].dir.join(MEASURE_FILE);
        let old = fs::read_to_string(&path).unwrap_or_default();
        write_file(&runs[i4].dir, MEASURE_FILE, &(old + &line))?;
        println!("  hold_leak {label:<18} {}x  (VBB {at4} V vs {at0} V)", fmt_opt(ratio, 3));
    }
    Ok(())
}

/// Write every folder's results and the summary. Err if any deck failed to simulate.
pub fn report(a: &BenchArgs, runs: &[Run], outcomes: &[Result<(), String>]) -> Result<(), String> {
    let mut leaks = vec![None; runs.len()];
    println!("write-and-read ({} reads per deck; fail if wrong sign or |dv| < {} mV):", wr_check_count(a), a.dv_min_mv);
    for (run, ran) in runs.iter().zip(outcomes) {
        if let Kind::WriteRead = run.kind {
            wr_report(a, run, ran)?;
        }
    }
    if runs.iter().any(|r| matches!(r.kind, Kind::Leak)) {
        println!("hold leakage at {} C:", super::LEAK_TEMP);
    }
    for (i, (run, ran)) in runs.iter().zip(outcomes).enumerate() {
        if let Kind::Leak = run.kind {
            leaks[i] = leak_report(a, run, ran)?.map(|r| r.cell_pa());
        }
    }
    ratio_report(a, runs, &leaks)?;
    let failed: Vec<String> = runs
        .iter()
        .zip(outcomes)
        .filter(|(run, ran)| ran.is_err() || deck_incomplete(run))
        .map(|(run, _)| run.dir.display().to_string())
        .collect();
    if failed.is_empty() { Ok(()) } else { Err(format!("{} deck(s) failed to simulate: {}", failed.len(), failed.join(", "))) }
}

/// A deck that exited cleanly but did not finish its results file.
fn deck_incomplete(run: &Run) -> bool {
    super::deck::read_results(&run.dir).is_err()
}
