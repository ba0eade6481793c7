//! Part `detector`: the NTD level detector solved at transistor level (Son et al. 2010, section
//! III, Fig. 7): MP0 diode-connected from VDD to Vo, MP1 from Vo to ground with its gate on VBB,
//! MP0' slices switched in parallel with MP0 to set the beta ratio, and the reference tap Vrout
//! that the comparator holds Vo against. It settles the trim codes (gamma and TC per code at
//! every corner, against the square law), the tracking error against the programmed line, the
//! level trim (ladder taps, resistor, area), the supply arrangement for the line row, and the
//! detector's share of the idle budget.
//!
//! Square law (long channel, saturation, equal currents, both n-wells on their sources):
//! sqrt(b0)·(VDD - Vo - |Vtp|) = sqrt(b1)·(Vo - VBB - |Vtp|), so with g = sqrt(b0/b1)
//! VBB = (1 + g)·Vo - g·VDD + (g - 1)·|Vtp| and, with Vo held by the comparator and
//! |Vtp| = Vtp0 - aP·(T - T0), dVBB/dT = aP·(1 - g) (the paper's eq. (5) with the coefficient
//! written as the square root of the beta ratio).
//!
//! Decks (one folder each): `pair_<corner>` (Vo of every code against VBB at every supply and
//! temperature), `body_<corner>` (MP1 in MP0's n-well, the threshold probes, the MP0' switch's
//! leakage), `res` (the kit's poly resistors), then `cmp_<corner>` and `cmp_mc` (the proposed
//! comparator) with the common modes the first runs found.

mod decks;
pub mod fit;
mod report;
#[cfg(test)]
mod tests;

use std::collections::BTreeMap;
use std::path::Path;

use super::{Ctx, Part, PartOut, Prediction, run};
use crate::kit::Models;
use fit::CodeTc;

/// The brief's supply and the line row's ends, V.
pub const VDD: f64 = 1.2;
pub const VDD_LO: f64 = 1.1;
pub const VDD_HI: f64 = 1.3;
/// Regulated rails evaluated for the pair and ladder (the 0.9-1.0 V suggestion, and the
/// highest rail a regulator can hold from VDD = 1.1 V).
pub const RAILS: [f64; 2] = [1.0, 1.1];
/// Trim temperature (one-temperature level trim per die), °C.
pub const T0: i32 = 27;
/// The design level: VBB at 27 °C the table's predictions are made at, V. With a mid code
/// (about -0.85 mV/°C) it gives about -0.46 V at 100 °C, the well bias the array's hold-leakage
/// row is written for (VBB -0.4 .. -0.5 V).
pub const LEVEL_REF: f64 = -0.4;
/// Levels of the envelope table (27 °C), V.
pub const LEVELS_ENV: [f64; 5] = [-0.1, -0.2, -0.3, -0.4, -0.5];
/// Target levels of the ladder table (27 °C), V: -0.10 .. -0.50 in 50 mV steps.
pub const LADDER_LEVELS: [f64; 9] = [-0.10, -0.15, -0.20, -0.25, -0.30, -0.35, -0.40, -0.45, -0.50];
/// The brief's tc_range row, mV/°C, and the margin each end must be passed by.
pub const TC_STEEP: f64 = -1.2;
pub const TC_SHALLOW: f64 = -0.4;
pub const COVER_MARGIN: f64 = 0.05;
/// VBB sweep, V.
const VBB_HI: f64 = 0.1;
const VBB_LO: f64 = -0.8;
/// Temperatures of the line row, °C.
const LINE_TEMPS: [i32; 3] = [-30, 27, 100];
/// Ladder: current of the slope string at 27 °C (sets its resistance), A; the level step the
/// offset string gives in VBB, V; the slope resolution's share of the line row, V.
const LADDER_I: f64 = 150e-9;
const LEVEL_STEP: f64 = 0.005;
const SLOPE_LINE_SHARE: f64 = 0.002;
/// Width of the ladder's poly resistors (the kit's fixed-width 0.35 um devices), nm.
const RES_W_NM: i64 = 350;
/// The resistor probe: one segment RES_W_NM wide, um long, with volts across it.
const RES_PROBE_L: f64 = 20.0;
const RES_PROBE_V: f64 = 0.1;
/// Vo held in the switch-leakage check, V.
const VO_LEAK: f64 = 0.5;
/// The proposed comparator and its benches.
pub struct Comparator {
    /// Bias current from the generator's reference, A.
    pub ib: f64,
    /// Tail mirror ratio.
    pub tail: usize,
    /// Input overdrive of the delay test, V.
    pub od: f64,
    /// Monte Carlo copies and seed of the offset bench, and its input span either side, V.
    pub mc_n: usize,
    pub mc_seed: u32,
    pub mc_span: f64,
}

const CMP: Comparator = Comparator {
    ib: 50e-9,
    tail: 2,
    od: 0.01,
    mc_n: 20,
    mc_seed: 11,
    mc_span: 0.03,
};
/// Pair mismatch: copies of the middle code under tt_mm, and the seed.
const PAIR_MC_N: usize = 20;
const PAIR_MC_SEED: u32 = 7;
/// The offset reference (Vref and its V-to-I amplifier) is not designed here: its share of
/// the idle budget is an allotment for the block that will be (A).
const VREF_ALLOT: f64 = 150e-9;
/// Comparisons only, never pass marks: the paper's TC, static current and supply sensitivity.
pub const PAPER_TC: f64 = -0.85;
pub const PAPER_I_UA: f64 = 0.83;
pub const PAPER_LINE_MV_PER_V: f64 = -25.5;

/// The pair as drawn: identical unit strings (MP1 = `n1` of them, MP0 = `n0_base` + code),
/// each `series` devices `unit_w` x `unit_l` um in series; every MP0 slice has its switch
/// (`sw_w` x `sw_l`, standard Vt) between VDD and the string.
pub struct Design {
    pub unit_w: f64,
    pub unit_l: f64,
    pub series: usize,
    pub n1: usize,
    pub n0_base: usize,
    pub bits: usize,
    pub sw_w: f64,
    pub sw_l: f64,
    pub pfet: &'static str,
    pub nfet: &'static str,
    pub pfet_svt: &'static str,
}

impl Design {
    pub fn codes(&self) -> usize {
        1 << self.bits
    }
    pub fn n0(&self, code: usize) -> usize {
        self.n0_base + code
    }
    /// gamma = sqrt(b0 / b1) of a code (identical units: the ratio of their counts).
    pub fn gamma(&self, code: usize) -> f64 {
        (self.n0(code) as f64 / self.n1 as f64).sqrt()
    }
    /// The codes the body-effect variant is run at: the first, the middle and the last.
    pub fn body_codes(&self) -> Vec<usize> {
        vec![0, self.codes() / 2, self.codes() - 1]
    }
}

/// The pair as drawn, with the kit's devices: lvt strings, standard-Vt MP0' switches (and the
/// threshold comparison).
fn design(m: &Models) -> Design {
    Design {
        unit_w: 0.5,
        unit_l: 16.0,
        series: 5,
        n1: 5,
        n0_base: 5,
        bits: 4,
        sw_w: 0.5,
        sw_l: 0.6,
        pfet: m.pfet_lvt,
        nfet: m.nfet_lvt,
        pfet_svt: m.pfet_svt,
    }
}

pub struct Detector;

/// The part, for `PARTS`.
pub static PART: Detector = Detector;

/// One VBB sweep: VBB and, per code, Vo and the pair's supply current.
pub struct Tab {
    pub vbb: Vec<f64>,
    pub vo: Vec<Vec<f64>>,
    pub i: Vec<Vec<f64>>,
}

/// Supply in millivolts, as a map key.
fn mv(v: f64) -> i64 {
    (v * 1000.0).round() as i64
}

/// Everything the first runs give at one corner.
pub struct CornerData {
    pub corner: String,
    /// (supply mV, °C) -> sweep, MP1 in its own n-well.
    pub pair: BTreeMap<(i64, i32), Tab>,
    /// °C -> sweep at VDD, MP1 in MP0's n-well, codes `Design::body_codes` in that order.
    pub body: BTreeMap<i32, Tab>,
    /// °C -> square-law |Vtp| of the lvt and the standard-Vt unit string.
    pub vt: BTreeMap<i32, (f64, f64)>,
    /// °C -> (on slice, off slice standard-Vt switch, off slice lvt switch) currents, A.
    pub leak: BTreeMap<i32, (f64, f64, f64)>,
}

impl CornerData {
    pub fn tab(&self, supply: f64, t: i32) -> Result<&Tab, String> {
        self.pair.get(&(mv(supply), t)).ok_or_else(|| format!("{}: no sweep at {supply} V, {t} °C", self.corner))
    }
    /// Vo of `code` at VBB = `vbb` (the ideal one-temperature trim: the tap that puts the trip
    /// at `vbb` at 27 °C).
    pub fn vo_at(&self, supply: f64, t: i32, code: usize, vbb: f64) -> Result<f64, String> {
        let tb = self.tab(supply, t)?;
        fit::interp(&tb.vbb, &tb.vo[code], vbb).ok_or_else(|| format!("{}: VBB {vbb} outside the sweep", self.corner))
    }
    pub fn trip(&self, supply: f64, t: i32, code: usize, tap: f64) -> Result<f64, String> {
        let tb = self.tab(supply, t)?;
        fit::trip(&tb.vbb, &tb.vo[code], tap).ok_or_else(|| format!("{} code {code}: Vrout {tap:.4} V outside Vo's sweep at {supply} V, {t} °C", self.corner))
    }
    /// Trip of the body-effect variant, `j`-th of `Design::body_codes`.
    pub fn trip_body(&self, t: i32, j: usize, tap: f64) -> Result<f64, String> {
        let tb = self.body.get(&t).ok_or_else(|| format!("{}: no body sweep at {t} °C", self.corner))?;
        fit::trip(&tb.vbb, &tb.vo[j], tap).ok_or_else(|| format!("{} body variant {j}: trip outside the sweep at {t} °C", self.corner))
    }
    /// The pair's supply current at VBB (the trip), A.
    pub fn current(&self, supply: f64, t: i32, code: usize, vbb: f64) -> Result<f64, String> {
        let tb = self.tab(supply, t)?;
        fit::interp(&tb.vbb, &tb.i[code], vbb).ok_or_else(|| format!("{}: VBB {vbb} outside the sweep", self.corner))
    }
    /// dVBB/dVo at the trip (the gain from the tap to the level): 1 mV either side of `tap`.
    pub fn gain(&self, supply: f64, t: i32, code: usize, tap: f64) -> Result<f64, String> {
        Ok((self.trip(supply, t, code, tap + 1e-3)? - self.trip(supply, t, code, tap - 1e-3)?) / 2e-3)
    }
}

/// One code at one corner at one level and supply: the trip at every temperature.
#[derive(Clone, Debug)]
pub struct CodeRun {
    pub corner: String,
    pub code: usize,
    pub tap: f64,
    pub trips: Vec<f64>,
    /// least-squares slope over the temperature grid, mV/°C
    pub tc: f64,
}

/// The temperature grid of a run: -30..100 °C in 10 °C (5 °C in the long form) steps, with
/// 27 °C added for the trim.
pub fn temps(full: bool) -> (Vec<i32>, Vec<i32>) {
    let step = if full { 5 } else { 10 };
    let grid: Vec<i32> = (-30..=100).step_by(step).collect();
    let mut all = grid.clone();
    if !all.contains(&T0) {
        all.push(T0);
    }
    all.sort();
    (grid, all)
}

/// A code's run from its trips at the temperatures `all`: the TC is the least-squares slope
/// over those of `grid`.
pub fn code_run(corner: &str, code: usize, tap: f64, trips: Vec<f64>, grid: &[i32], all: &[i32]) -> Result<CodeRun, String> {
    let (xs, ys): (Vec<f64>, Vec<f64>) = all.iter().zip(&trips).filter(|(t, _)| grid.contains(t)).map(|(t, v)| (*t as f64, *v)).unzip();
    let (tc, _) = fit::line(&xs, &ys).ok_or_else(|| format!("{corner} code {code}: no TC fit"))?;
    Ok(CodeRun {
        corner: corner.to_string(),
        code,
        tap,
        trips,
        tc: tc * 1e3,
    })
}

/// Runs of every code at `level`, supply `supply`, at one corner (the ideal trim: Vrout is Vo
/// at VBB = level, 27 °C).
pub fn code_runs(cd: &CornerData, d: &Design, supply: f64, level: f64, grid: &[i32], all: &[i32]) -> Result<Vec<CodeRun>, String> {
    let mut out = vec![];
    for code in 0..d.codes() {
        let tap = cd.vo_at(supply, T0, code, level)?;
        let trips: Vec<f64> = all.iter().map(|&t| cd.trip(supply, t, code, tap)).collect::<Result<_, _>>()?;
        out.push(code_run(&cd.corner, code, tap, trips, grid, all)?);
    }
    Ok(out)
}

/// The run of `code` at `corner` among `runs`.
pub fn run_of<'a>(runs: &'a [CodeRun], corner: &str, code: usize) -> &'a CodeRun {
    runs.iter().find(|r| r.corner == corner && r.code == code).expect("a run of every code at every corner")
}

/// The programmed line's slope of each of `codes` codes: its TC at tt, mV/°C (NaN without a tt run).
pub fn nominal_tc(runs: &[CodeRun], codes: usize) -> Vec<f64> {
    (0..codes).map(|k| runs.iter().find(|r| r.corner == "tt" && r.code == k).map(|r| r.tc).unwrap_or(f64::NAN)).collect()
}

/// Tracking error of each run against the programmed line (nominal TC = tt's of the code, the
/// line through the run's own 27 °C trip), mV.
pub fn tracking(runs: &[CodeRun], nominal: &[f64], all: &[i32]) -> Vec<f64> {
    let ts: Vec<f64> = all.iter().map(|&t| t as f64).collect();
    let i0 = all.iter().position(|&t| t == T0).unwrap_or(0);
    runs.iter().map(|r| fit::track_err(&ts, &r.trips, T0 as f64, r.trips[i0], nominal[r.code] * 1e-3) * 1e3).collect()
}

/// The runs' TCs as coverage input.
pub fn tcs(runs: &[CodeRun]) -> Vec<CodeTc> {
    runs.iter()
        .map(|r| CodeTc {
            corner: r.corner.clone(),
            code: r.code,
            tc: r.tc,
        })
        .collect()
}

fn read_tab(dir: &Path, file: &str, codes: usize, with_i: Option<&str>) -> Result<Tab, String> {
    let rows = run::table(dir, file)?;
    let need = 2 * codes;
    if rows.is_empty() || rows.iter().any(|r| r.len() < need) {
        return Err(format!("{}: {file} has fewer than {need} columns", dir.display()));
    }
    let vbb: Vec<f64> = rows.iter().map(|r| r[0]).collect();
    let vo: Vec<Vec<f64>> = (0..codes).map(|c| rows.iter().map(|r| r[2 * c + 1]).collect()).collect();
    let i = match with_i {
        Some(f) => {
            let ri = run::table(dir, f)?;
            if ri.len() != rows.len() || ri.iter().any(|r| r.len() < need) {
                return Err(format!("{}: {f} does not match {file}", dir.display()));
            }
            (0..codes).map(|c| ri.iter().map(|r| r[2 * c + 1]).collect()).collect()
        }
        None => vec![],
    };
    Ok(Tab { vbb, vo, i })
}

fn read_corner(corner: &str, pair_dir: &Path, body_dir: &Path, d: &Design, sw: &decks::Sweep) -> Result<CornerData, String> {
    let mut pair = BTreeMap::new();
    // every supply at every temperature, and the line row's high end at its temperatures
    let swept = sw.supplies.iter().flat_map(|&s| sw.temps.iter().map(move |&t| (s, t))).chain(sw.line_temps.iter().map(|&t| (sw.line_hi, t)));
    for (s, t) in swept {
        let f = format!("vo_{}_{t}.txt", decks::vname(s));
        let fi = format!("i_{}_{t}.txt", decks::vname(s));
        pair.insert((mv(s), t), read_tab(pair_dir, &f, d.codes(), Some(&fi))?);
    }
    let mut body = BTreeMap::new();
    let mut vt = BTreeMap::new();
    for &t in &sw.temps {
        body.insert(t, read_tab(body_dir, &format!("bvo_{t}.txt"), d.body_codes().len(), None)?);
        let rows = run::table(body_dir, &format!("vt_{t}.txt"))?;
        let vsg: Vec<f64> = rows.iter().map(|r| VDD - r[0]).collect();
        let il: Vec<f64> = rows.iter().map(|r| r[1]).collect();
        let is: Vec<f64> = rows.iter().map(|r| r.get(3).copied().unwrap_or(f64::NAN)).collect();
        let a = fit::vt_sqrt(&vsg, &il).ok_or_else(|| format!("{corner}: no lvt threshold at {t} °C"))?;
        let b = fit::vt_sqrt(&vsg, &is).ok_or_else(|| format!("{corner}: no standard-Vt threshold at {t} °C"))?;
        vt.insert(t, (a, b));
    }
    let lines = run::results(body_dir)?;
    let mut leak = BTreeMap::new();
    for l in run::rows(&lines, "leak") {
        let v: Vec<f64> = l
            .iter()
            .map(|w| w.parse::<f64>().map_err(|_| format!("{corner}: bad leak line {l:?}")))
            .collect::<Result<_, _>>()?;
        if v.len() == 4 {
            leak.insert(v[0].round() as i32, (v[1].abs(), v[2].abs(), v[3].abs()));
        }
    }
    Ok(CornerData {
        corner: corner.to_string(),
        pair,
        body,
        vt,
        leak,
    })
}

/// aP of a corner, mV/°C: minus the slope of the square-law |Vtp| of the lvt unit string.
pub fn alpha_p(cd: &CornerData, grid: &[i32], svt: bool) -> Result<f64, String> {
    let (xs, ys): (Vec<f64>, Vec<f64>) = grid.iter().filter_map(|t| cd.vt.get(t).map(|v| (*t as f64, if svt { v.1 } else { v.0 }))).unzip();
    Ok(-fit::line(&xs, &ys).ok_or("no aP fit")?.0 * 1e3)
}

/// A comparator case: (supply, common mode).
type Case = (f64, f64);

/// The comparator's results at one corner: (°C, case, Iq low, Iq high, t rise, t fall).
pub type CmpRow = (i32, usize, f64, f64, f64, f64);

impl Part for Detector {
    fn name(&self) -> &'static str {
        "detector"
    }
    fn about(&self) -> &'static str {
        "NTD level detector: trim codes (gamma, TC per code and corner vs the square law), tracking error, level ladder, supply arrangement for the line row, idle budget"
    }
    fn run(&self, c: &Ctx) -> Result<PartOut, String> {
        let started = std::time::Instant::now();
        let d = design(&c.kit.models);
        let (grid, all) = temps(c.full);
        let step = if c.full { 0.002 } else { 0.005 };
        let mut supplies = vec![VDD, VDD_LO];
        for r in RAILS {
            if !supplies.iter().any(|s| mv(*s) == mv(r)) {
                supplies.push(r);
            }
        }
        let sw = decks::Sweep {
            vbb_hi: VBB_HI,
            vbb_lo: VBB_LO,
            step,
            temps: all.clone(),
            supplies,
            line_hi: VDD_HI,
            line_temps: LINE_TEMPS.to_vec(),
        };
        let xhigh = c.kit.models.res_xhigh_po.fixed(RES_W_NM);
        let high = c.kit.models.res_high_po.fixed(RES_W_NM);
        let mut decks_1 = vec![];
        for corner in &c.corners {
            decks_1.push((format!("pair_{corner}"), decks::pair(&c.lib, corner, &d, &sw)));
            decks_1.push((format!("body_{corner}"), decks::body(&c.lib, corner, &d, &sw, &d.body_codes(), VO_LEAK)));
        }
        decks_1.push(("res".to_string(), decks::resistors(&c.lib, RES_PROBE_L, RES_PROBE_V, &LINE_TEMPS, &xhigh, &high)));
        decks_1.push(("pair_mc".to_string(), decks::pair_mc(&c.lib, "tt_mm", &d, &sw, d.codes() / 2, PAIR_MC_N, PAIR_MC_SEED)));
        println!("detector: {} decks (pairs, MP1 body variant and probes, resistors, pair mismatch)", decks_1.len());
        let dirs = run::run_decks(&c.out, &decks_1, c.jobs)?;
        let dir = |name: &str| run::dir(&dirs, name);
        let mut data = vec![];
        for corner in &c.corners {
            data.push(read_corner(corner, &dir(&format!("pair_{corner}"))?, &dir(&format!("body_{corner}"))?, &d, &sw)?);
        }
        let res = {
            let lines = run::results(&dir("res")?)?;
            let mut m = BTreeMap::new();
            for l in run::rows(&lines, "res") {
                let v: Vec<f64> = l.iter().filter_map(|w| w.parse().ok()).collect();
                if v.len() == 3 {
                    m.insert(v[0].round() as i32, (RES_PROBE_V / v[1].abs(), RES_PROBE_V / v[2].abs()));
                }
            }
            m
        };
        if res.len() != LINE_TEMPS.len() {
            return Err("res: missing resistor lines".into());
        }

        let mc_pair = {
            let dmc = dir("pair_mc")?;
            let mut tabs = BTreeMap::new();
            for &t in &all {
                tabs.insert(t, read_tab(&dmc, &format!("mvo_{t}.txt"), PAIR_MC_N, None)?);
            }
            let mut out = vec![];
            for k in 0..PAIR_MC_N {
                let t0 = &tabs[&T0];
                let tap = fit::interp(&t0.vbb, &t0.vo[k], LEVEL_REF).ok_or("pair_mc: level outside the sweep")?;
                let trips: Vec<f64> = all
                    .iter()
                    .map(|t| fit::trip(&tabs[t].vbb, &tabs[t].vo[k], tap).ok_or_else(|| format!("pair_mc copy {k}: no trip at {t} °C")))
                    .collect::<Result<_, _>>()?;
                out.push(code_run("tt_mm", d.codes() / 2, tap, trips, &grid, &all)?);
            }
            out
        };
        let a = report::analyse(c, &d, &data, &res, &grid, &all, mc_pair)?;

        // comparator at the common modes the chosen arrangement puts on its inputs
        let mut decks_2 = vec![];
        let mut cases: BTreeMap<String, Vec<Case>> = BTreeMap::new();
        for corner in &c.corners {
            let cs = a.cmp_cases(corner);
            decks_2.push((format!("cmp_{corner}"), decks::comparator(&c.lib, corner, &d, &CMP, &cs, &LINE_TEMPS)));
            cases.insert(corner.clone(), cs);
        }
        let cm_mc = a.cmp_mc_cm();
        decks_2.push((
            "cmp_mc".into(),
            decks::comparator_mc(&c.lib, "tt_mm", &d, &CMP, VDD, cm_mc),
        ));
        println!("detector: {} comparator decks", decks_2.len());
        let dirs2 = run::run_decks(&c.out, &decks_2, c.jobs)?;
        let dir2 = |name: &str| run::dir(&dirs2, name);
        let mut cmp: BTreeMap<String, Vec<CmpRow>> = BTreeMap::new();
        for corner in &c.corners {
            let lines = run::results(&dir2(&format!("cmp_{corner}"))?)?;
            let mut rows = vec![];
            for l in run::rows(&lines, "cmp") {
                let v: Vec<f64> = l.iter().map(|w| w.parse::<f64>().unwrap_or(f64::NAN)).collect();
                if v.len() == 6 {
                    rows.push((v[0].round() as i32, v[1] as usize, v[2], v[3], v[4], v[5]));
                }
            }
            cmp.insert(corner.clone(), rows);
        }
        let mc = {
            let dmc = dir2("cmp_mc")?;
            let rows = run::table(&dmc, "mc.txt")?;
            let vin: Vec<f64> = rows.iter().map(|r| r[0]).collect();
            let mut offs = vec![];
            for k in 0..CMP.mc_n {
                let out: Vec<f64> = rows.iter().map(|r| r.get(2 * k + 1).copied().unwrap_or(f64::NAN)).collect();
                // OSC_ON rises through VDD/2 as inp passes inn
                let t = fit::trip(&vin, &out, VDD / 2.0);
                offs.push(t.map(|x| x - cm_mc).unwrap_or(f64::NAN));
            }
            offs
        };
        let secs = started.elapsed().as_secs_f64();
        report::finish(c, &d, &a, &cases, &cmp, &mc, cm_mc, secs)
    }
}
