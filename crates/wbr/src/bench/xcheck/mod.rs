//! Independent cross-checks of every figure the array bench reports.
//!
//! ```text
//! wbr xcheck array --build DIR [--set rows=R --set cols=C] --view pre --netlist PATH | --view post --pex DIR
//!                  [--kit sky130A] [--corners tt,ss,ff] [--temps -30,27,100] [--jobs N]
//! ```
//!
//! A second set of decks, written another way (`read`: state by `.ic`, whole-row reads, the
//! differential found by `meas ... when`; `leak`: a DC operating point held by `.nodeset`), runs at
//! every corner the primary bench ran, into `DIR/xcheck/<view>/`. Each figure of the primary
//! (the `measure.tsv` files under DIR) is then held against the second deck's at every corner,
//! and the corner the specification checker reports as worst is held against the second deck's
//! own ranking. Results in `DIR/xcheck/<view>/xcheck.tsv`; any disagreement is an error.
//!
//! What each comparison catches: a figure off by a factor of 2 (ratio outside its tolerance), a
//! swapped BL/BLB sense (the second deck never reaches a level of the wrong sign), and the best
//! corner reported as the worst (the second deck's value there falls short of its own worst).

mod leak;
mod nodes;
mod read;

use std::fs;
use std::path::{Path, PathBuf};

use super::cli::{self, BenchArgs};

use super::pattern::SENSE_AFTER_WL_PS;
use super::{LEAK_TEMP, VBB_VALUES};
use crate::spec::measure::{self, Measurement};

pub const DECK: &str = "xcheck.spice";
/// The results file, written and read as the primary bench's (`deck::read_results`).
pub use super::deck::RESULTS_FILE as RESULTS;

/// Read figures agree when the second deck reaches the primary's differential within this
/// fraction of the sampling delay. A read differential grows about linearly over the first few
/// hundred ps (the pass gate is in saturation, the bit line near VDD), so a figure off by a
/// factor of 2 moves the time by about 2x; the decks differ by design (state by `.ic`, every
/// column floating), which moved it by 1.4 % at most on the 2x2 array, pre and post.
pub const READ_TOL: f64 = 0.10;
/// Leakage figures (per-cell, bit-line part, well current, the hold_leak ratio) agree within
/// this fraction: a DC operating point against a 5 ns transient average of the same state
/// agreed within 1.1 % (the well current, the smallest figure, pre-layout at ff).
pub const LEAK_TOL: f64 = 0.05;
/// The checker's worst corner must be the second deck's worst, or within this fraction of it:
/// the decks' small differences are the same at every corner (the read ratio varied by 0.2 %
/// across 18 corners), so corners closer than this are a tie and either may be called worst.
pub const RANK_TOL: f64 = 0.03;

/// What one deck of the cross-check computes.
#[derive(Clone, Debug, PartialEq)]
pub enum XKind {
    Read,
    Leak,
}

/// One cross-check deck.
#[derive(Clone, Debug)]
pub struct XRun {
    pub kind: XKind,
    pub view: String,
    pub vbb: f64,
    pub vbb_label: &'static str,
    /// The corner's record in spec/corners.tsv: model section, temperature, supply.
    pub pvt: crate::corners::Corner,
    /// Read decks: 0 = checkerboard, 1 = its inverse.
    pub pattern: usize,
    pub lib: PathBuf,
    pub netlist: PathBuf,
    /// Bench node of each port of `.subckt array`, in its order.
    pub ports: Vec<String>,
    pub dir: PathBuf,
}

impl XRun {
    /// The primary bench's corner label (`tt_27C_vbb0`).
    pub fn label(&self) -> String {
        super::label(&self.pvt, self.vbb_label)
    }
}

/// Result lines of a finished deck (the primary bench's reader); error unless it reached `done`.
fn results(dir: &Path) -> Result<Vec<Vec<String>>, String> {
    super::deck::read_results(dir).map_err(|e| format!("{}: {e}", dir.display()))
}

/// `wbr xcheck <block> --build DIR ...`: the block's cross-checks; output under DIR/xcheck.
pub fn cmd(args: &[String]) -> Result<(), String> {
    let build = {
        let f = crate::cli::Flags::parse(&args[1.min(args.len())..], &cli::KNOWN)?;
        PathBuf::from(f.need("--build").map_err(|e| format!("xcheck: {e} DIR (the sign-off run folder)"))?)
    };
    let (block, ctx, _) = cli::parse(args, Some(std::path::absolute(build.join("xcheck")).map_err(|e| e.to_string())?))?;
    block.xcheck(&ctx, &build)
}

fn plan(a: &BenchArgs) -> Result<Vec<XRun>, String> {
    let mut v = vec![];
    let base = a.out.join(&a.view);
    let mut push = |kind: XKind, corner: &str, temp: i32, pattern: usize| -> Result<(), String> {
        let (netlist, pvt) = a.netlist_at(corner, temp)?;
        let ports = super::ports::read_array(&netlist, a.rows, a.cols)?.nodes;
        for (vbb_label, vbb) in VBB_VALUES {
            let k = if kind == XKind::Read { format!("read{pattern}") } else { "leak".into() };
            let dir = base.join(format!("{k}_{}", super::label(&pvt, vbb_label)));
            v.push(XRun {
                kind: kind.clone(),
                view: a.view.clone(),
                vbb,
                vbb_label,
                pvt: pvt.clone(),
                pattern,
                lib: a.lib.clone(),
                netlist: netlist.clone(),
                ports: ports.clone(),
                dir,
            });
        }
        Ok(())
    };
    for c in &a.corners {
        for &t in &a.temps {
            for p in 0..2 {
                push(XKind::Read, c, t, p)?;
            }
        }
        if a.temps.contains(&LEAK_TEMP) {
            push(XKind::Leak, c, LEAK_TEMP, 0)?;
        }
    }
    Ok(v)
}

/// The storage nodes of every cell in `netlist`, read once a netlist.
fn cells_of(cache: &mut Vec<(PathBuf, Vec<nodes::Storage>)>, netlist: &Path, a: &BenchArgs) -> Result<Vec<nodes::Storage>, String> {
    if let Some((_, c)) = cache.iter().find(|(p, _)| p == netlist) {
        return Ok(c.clone());
    }
    let text = fs::read_to_string(netlist).map_err(|e| format!("cannot read {}: {e}", netlist.display()))?;
    let c = nodes::storage(&text, a.rows, a.cols)?;
    cache.push((netlist.to_path_buf(), c.clone()));
    Ok(c)
}

pub fn run(a: &BenchArgs, build: &Path) -> Result<(), String> {
    let primary = measure::load(build)?;
    let runs = plan(a)?;
    let _ = fs::remove_dir_all(a.out.join(&a.view));
    let dv_id = format!("array.read_dv_{}", a.view);
    let mut cache = vec![];
    for x in &runs {
        let cells = cells_of(&mut cache, &x.netlist, a)?;
        let deck = match x.kind {
            XKind::Read => {
                // the level to reach: the primary's weakest read at this corner (NaN if it has none)
                let level = primary.iter().find(|m| m.id == dv_id && m.corner == x.label()).map(|m| m.value).unwrap_or(f64::NAN);
                read::deck(x, &cells, a.rows, a.cols, level, a.dv_min_mv, super::deck::BITLINE_CAP_FF)
            }
            XKind::Leak => leak::deck(x, &cells),
        };
        fs::create_dir_all(&x.dir).map_err(|e| format!("cannot create {}: {e}", x.dir.display()))?;
        fs::write(x.dir.join(DECK), deck).map_err(|e| format!("cannot write deck in {}: {e}", x.dir.display()))?;
    }
    println!("xcheck array {}x{} ({} view): {} second decks, {} jobs", a.rows, a.cols, a.view, runs.len(), a.jobs);
    let dirs: Vec<PathBuf> = runs.iter().map(|x| x.dir.clone()).collect();
    let ran = super::pool::run_dirs(&dirs, DECK, a.jobs);
    let second = collect(&runs, &ran, a.rows * a.cols)?;
    let lines = compare(&a.view, &primary, &second, &checker_worst);
    let mut tsv = String::from("figure\tcorner\tprimary\tsecond\tratio\tlo\thi\tverdict\tnote\n");
    for l in &lines {
        tsv += &l.tsv();
        println!("{}", l.text());
    }
    fs::write(a.out.join(&a.view).join("xcheck.tsv"), tsv).map_err(|e| format!("cannot write xcheck.tsv: {e}"))?;
    let bad = lines.iter().filter(|l| !l.pass).count();
    if bad == 0 {
        println!("xcheck {}: all {} comparisons agree", a.view, lines.len());
        Ok(())
    } else {
        Err(format!("xcheck {}: {bad} of {} comparisons disagree", a.view, lines.len()))
    }
}

/// Second-deck figures by corner label.
#[derive(Clone, Debug, Default)]
pub struct Second {
    /// label -> every read of both patterns.
    pub reads: Vec<(String, Vec<read::Read>)>,
    /// label -> operating-point leakage.
    pub leaks: Vec<(String, leak::Leak)>,
}

fn collect(runs: &[XRun], ran: &[Result<(), String>], cells: usize) -> Result<Second, String> {
    let mut s = Second::default();
    for (x, r) in runs.iter().zip(ran) {
        r.clone().map_err(|e| format!("{}: {e}", x.dir.display()))?;
        match x.kind {
            XKind::Read => {
                let reads = read::result(&x.dir)?;
                match s.reads.iter_mut().find(|(l, _)| *l == x.label()) {
                    Some((_, v)) => v.extend(reads),
                    None => s.reads.push((x.label(), reads)),
                }
            }
            XKind::Leak => s.leaks.push((x.label(), leak::result(&x.dir, cells, x.pvt.vdd)?)),
        }
    }
    Ok(s)
}

/// One comparison.
#[derive(Clone, Debug)]
pub struct Line {
    pub figure: String,
    pub corner: String,
    pub primary: f64,
    pub second: f64,
    pub ratio: f64,
    pub lo: f64,
    pub hi: f64,
    pub pass: bool,
    pub note: String,
}

impl Line {
    fn new(figure: &str, corner: &str, primary: f64, second: f64, ratio: f64, (lo, hi): (f64, f64), note: String) -> Line {
        let pass = ratio.is_finite() && ratio >= lo && ratio <= hi;
        Line { figure: figure.into(), corner: corner.into(), primary, second, ratio, lo, hi, pass, note }
    }
    fn tsv(&self) -> String {
        format!(
            "{}\t{}\t{}\t{}\t{:.4}\t{}\t{}\t{}\t{}\n",
            self.figure,
            self.corner,
            self.primary,
            self.second,
            self.ratio,
            self.lo,
            self.hi,
            if self.pass { "agree" } else { "DISAGREE" },
            self.note
        )
    }
    fn text(&self) -> String {
        format!(
            "  {:<8} {:<26} {:<18} ratio {:>7.3} in [{:.2}, {:.2}]  {}  ({})",
            if self.pass { "agree" } else { "DISAGREE" },
            self.figure,
            self.corner,
            self.ratio,
            self.lo,
            self.hi,
            if self.pass { "" } else { "<-" },
            self.note
        )
    }
}

fn band(tol: f64) -> (f64, f64) {
    (1.0 - tol, 1.0 + tol)
}

/// The corner the specification checker reports as worst for `id` (its own `evaluate`).
fn checker_worst(primary: &[Measurement], id: &str) -> Option<(String, f64)> {
    let rows = super::limits::rows().ok()?;
    let row = rows.iter().find(|r| r.measure_ids().iter().any(|(m, _)| m == id))?.clone();
    let view = row.measure_ids().into_iter().find(|(m, _)| m == id)?.1;
    let mine: Vec<Measurement> = primary.iter().filter(|m| m.id == id).cloned().collect();
    let out = crate::spec::eval::evaluate(&[row], &mine, &[]);
    let line = out.lines.iter().find(|l| l.view == view)?;
    line.worst.as_ref().map(|w| (w.corner.clone(), w.value))
}

/// How the corner reported as worst is found: `checker_worst` in use; a test plants others.
pub type WorstFn = dyn Fn(&[Measurement], &str) -> Option<(String, f64)>;

/// Hold every primary figure against the second decks.
pub fn compare(view: &str, primary: &[Measurement], second: &Second, worst: &WorstFn) -> Vec<Line> {
    let get = |id: &str, corner: &str| primary.iter().find(|m| m.id == id && m.corner == corner).map(|m| m.value).unwrap_or(f64::NAN);
    let sense = SENSE_AFTER_WL_PS as f64;
    let mut out = vec![];

    // read differential: the second deck reaches the primary's weakest differential at the
    // primary's sampling delay; its slowest read sets the time
    let dv_id = format!("array.read_dv_{view}");
    let wr_id = format!("array.wr_{view}");
    let slowest = |reads: &[read::Read], f: fn(&read::Read) -> Option<f64>| -> f64 {
        reads.iter().map(|r| f(r).unwrap_or(f64::INFINITY)).fold(f64::NEG_INFINITY, f64::max)
    };
    for (label, reads) in &second.reads {
        let t = slowest(reads, |r| r.reach_ps);
        let dv = get(&dv_id, label);
        out.push(Line::new(&dv_id, label, dv, t, t / sense, band(READ_TOL), format!("second deck reaches {dv:.1} mV at {t:.0} ps; primary samples at {sense:.0} ps")));
        // failed reads: a read that does not reach the table's limit by the sampling delay
        let fails2 = reads.iter().filter(|r| r.thr_ps.is_none_or(|t| t > sense)).count();
        let fails1 = get(&wr_id, label);
        // a primary count that is missing (NaN) agrees with nothing
        let agree = fails1.is_finite() && (fails1 == 0.0) == (fails2 == 0);
        out.push(Line::new(&wr_id, label, fails1, fails2 as f64, if agree { 1.0 } else { f64::NAN }, (1.0, 1.0), format!("failed reads: primary {fails1}, second deck {fails2} of {}", reads.len())));
    }
    if let Some((w, _)) = worst(primary, &dv_id) {
        let fix = |l: &str| second.reads.iter().find(|(x, _)| x == l).map(|(_, r)| slowest(r, |r| r.fix_ps)).unwrap_or(f64::NAN);
        let (worst2, t2) = second.reads.iter().map(|(l, r)| (l.clone(), slowest(r, |r| r.fix_ps))).fold((String::new(), f64::NEG_INFINITY), |a, b| if b.1 > a.1 { b } else { a });
        let tw = fix(&w);
        out.push(Line::new(&format!("{dv_id} worst"), &w, tw, t2, tw / t2, (1.0 - RANK_TOL, 1.0), format!("checker's worst corner {w}: {:.0} mV reached in {tw:.0} ps; the second deck's slowest is {worst2} ({t2:.0} ps)", read::FIX_MV)));
    }

    // leakage: per cell, its bit-line part, the well current; each corner and the worst
    for (fig, pick) in [("leak_cell", (|l: &leak::Leak| l.cell_pa) as fn(&leak::Leak) -> f64), ("leak_bl_cell", |l| l.bl_pa), ("ivbb_cell", |l| l.vbb_pa)] {
        let id = format!("array.{fig}_{view}");
        for (label, l) in &second.leaks {
            let (p, s) = (get(&id, label), pick(l));
            let note = if l.wrong_state > 0 { format!("{} cells not in the checkerboard state", l.wrong_state) } else { format!("primary {p:.4} pA, operating point {s:.4} pA") };
            out.push(Line::new(&id, label, p, s, if l.wrong_state > 0 { f64::NAN } else { s / p }, band(LEAK_TOL), note));
        }
        out.extend(worst_line(primary, &id, second.leaks.iter().map(|(c, l)| (c.clone(), pick(l))), worst));
    }
    // hold_leak: the ratio of the two VBB values at each corner
    let hl = format!("hold_leak_{view}");
    let ratios: Vec<(String, f64)> = second
        .leaks
        .iter()
        .filter_map(|(c, l)| {
            let ((v0, _), (v4, _)) = (VBB_VALUES[0], VBB_VALUES[1]);
            let base = c.strip_suffix(&format!("_vbb{v4}"))?;
            let l0 = second.leaks.iter().find(|(x, _)| *x == format!("{base}_vbb{v0}"))?.1.cell_pa;
            Some((base.to_string(), l.cell_pa / l0))
        })
        .collect();
    for (c, r2) in &ratios {
        let r1 = get(&hl, c);
        out.push(Line::new(&hl, c, r1, *r2, r2 / r1, band(LEAK_TOL), format!("primary {r1:.4}, operating points {r2:.4}")));
    }
    out.extend(worst_line(primary, &hl, ratios.into_iter(), worst));
    out
}

/// The checker's worst corner for `id` (largest value for these rows) against the second
/// deck's own largest: its value there must come within the tolerance of its largest.
fn worst_line(primary: &[Measurement], id: &str, second: impl Iterator<Item = (String, f64)>, worst: &WorstFn) -> Option<Line> {
    let v: Vec<(String, f64)> = second.collect();
    let (w, _) = worst(primary, id)?;
    let at_w = v.iter().find(|(c, _)| *c == w).map(|x| x.1).unwrap_or(f64::NAN);
    let (c2, max2) = v.iter().cloned().fold((String::new(), f64::NEG_INFINITY), |a, b| if b.1 > a.1 { b } else { a });
    Some(Line::new(&format!("{id} worst"), &w, at_w, max2, at_w / max2, (1.0 - RANK_TOL, 1.0), format!("checker's worst corner {w}; the second deck's largest is {c2}")))
}

#[cfg(test)]
mod tests {
    //! The comparison itself, on figures shaped like the 2x2 array's (pre, two corners): it
    //! agrees on consistent figures and disagrees, each case printed, on every planted error
    //! that needs no simulation: a factor of 2 in leakage, a swapped well-current sign, a
    //! primary failure the second deck does not see, and the best corner reported as the worst.
    //! (Errors in a read figure move the second deck's own level: t31 plants them in simulation.)
    use super::read::Read;
    use super::*;

    fn m(id: &str, corner: &str, value: f64) -> Measurement {
        Measurement { id: id.into(), corner: corner.into(), value, origin: "test".into() }
    }

    /// Two corners: ss is the weak one (slower read, less leakage).
    fn fixture() -> (Vec<Measurement>, Second) {
        let mut p = vec![];
        let mut s = Second::default();
        for (c, dv, reach, fix, leak, bl) in [("tt_100C", 378.7, 303.0, 120.0, 51978.0, 12.4), ("ss_100C", 254.5, 303.0, 146.0, 4008.0, 4.6)] {
            for (v, f) in [("0", 1.0), ("-0.4", 0.99)] {
                let label = format!("{c}_vbb{v}");
                p.push(m("array.read_dv_pre", &label, dv * f));
                p.push(m("array.wr_pre", &label, 0.0));
                p.push(m("array.leak_cell_pre", &label, leak * f));
                p.push(m("array.leak_bl_cell_pre", &label, bl * f));
                p.push(m("array.ivbb_cell_pre", &label, 0.04 / f));
                let reads = (0..8).map(|i| Read { row: i / 4, col: i % 2, reach_ps: Some(reach - i as f64), fix_ps: Some(fix), thr_ps: Some(40.0) }).collect();
                s.reads.push((label.clone(), reads));
                s.leaks.push((label, leak::Leak { cell_pa: leak * f * 1.001, bl_pa: bl * f, vbb_pa: 0.04 / f, wrong_state: 0 }));
            }
            p.push(m("hold_leak_pre", c, 0.99));
        }
        (p, s)
    }

    fn disagree(lines: &[Line]) -> Vec<String> {
        lines.iter().filter(|l| !l.pass).map(|l| format!("{} {}", l.figure, l.corner)).collect()
    }

    #[test]
    fn consistent_figures_agree() {
        let (p, s) = fixture();
        let lines = compare("pre", &p, &s, &checker_worst);
        assert!(disagree(&lines).is_empty(), "{:?}", disagree(&lines));
        assert_eq!(lines.iter().filter(|l| l.figure.ends_with("worst")).count(), 5, "a worst line per figure");
    }

    fn planted(what: &str, edit: impl Fn(&mut Vec<Measurement>, &mut Second), want: &str) {
        let (mut p, mut s) = fixture();
        edit(&mut p, &mut s);
        let bad = disagree(&compare("pre", &p, &s, &checker_worst));
        println!("xcheck just past: {what} -> {}", if bad.iter().any(|b| b == want) { "CAUGHT" } else { "MISSED" });
        assert!(bad.iter().any(|b| b == want), "{what}: expected '{want}' to disagree, got {bad:?}");
    }

    #[test]
    fn planted_errors_are_caught() {
        planted("leakage reported 2x", |p, _| p.iter_mut().filter(|x| x.id == "array.leak_cell_pre" && x.corner == "tt_100C_vbb0").for_each(|x| x.value *= 2.0), "array.leak_cell_pre tt_100C_vbb0");
        planted("leakage 1.06x, just past the 5 % band", |p, _| p.iter_mut().filter(|x| x.id == "array.leak_bl_cell_pre" && x.corner == "ss_100C_vbb0").for_each(|x| x.value *= 1.06), "array.leak_bl_cell_pre ss_100C_vbb0");
        planted("well current with its sign swapped", |p, _| p.iter_mut().filter(|x| x.id == "array.ivbb_cell_pre" && x.corner == "ss_100C_vbb-0.4").for_each(|x| x.value = -x.value), "array.ivbb_cell_pre ss_100C_vbb-0.4");
        planted("hold_leak ratio halved", |p, _| p.iter_mut().filter(|x| x.id == "hold_leak_pre" && x.corner == "tt_100C").for_each(|x| x.value /= 2.0), "hold_leak_pre tt_100C");
        planted("primary reports a failed read the second deck does not see", |p, _| p.iter_mut().filter(|x| x.id == "array.wr_pre" && x.corner == "ss_100C_vbb0").for_each(|x| x.value = 1.0), "array.wr_pre ss_100C_vbb0");
        planted("a read the second deck never completes (swapped sense)", |_, s| s.reads[0].1[3].reach_ps = None, "array.read_dv_pre tt_100C_vbb0");
        planted("a read 11 % late, just past the 10 % band", |_, s| s.reads[2].1[0].reach_ps = Some(333.0), "array.read_dv_pre ss_100C_vbb0");
        planted(
            "primary's failed-read count missing where the second deck fails a read",
            |p, s| {
                p.retain(|x| !(x.id == "array.wr_pre" && x.corner == "ss_100C_vbb0"));
                s.reads[2].1[0].thr_ps = None;
            },
            "array.wr_pre ss_100C_vbb0",
        );
    }

    #[test]
    fn best_corner_reported_as_worst_is_caught() {
        // a checker that reports the best corner: largest read differential, smallest leakage
        let best: &WorstFn = &|p: &[Measurement], id: &str| {
            let mine = p.iter().filter(|m| m.id == id);
            let pick = if id.contains("read_dv") { mine.max_by(|a, b| a.value.total_cmp(&b.value)) } else { mine.min_by(|a, b| a.value.total_cmp(&b.value)) };
            pick.map(|m| (m.corner.clone(), m.value))
        };
        let (p, s) = fixture();
        let bad = disagree(&compare("pre", &p, &s, best));
        for fig in ["array.read_dv_pre worst", "array.leak_cell_pre worst", "array.leak_bl_cell_pre worst"] {
            let caught = bad.iter().any(|b| b.starts_with(fig));
            println!("xcheck just past: best corner reported as worst for {fig} -> {}", if caught { "CAUGHT" } else { "MISSED" });
            assert!(caught, "{fig}: {bad:?}");
        }
    }
}
