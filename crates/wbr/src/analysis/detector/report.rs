//! The detector part's numbers from the runs (`analyse`), then its files, plots, section and
//! predictions (`finish`).

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;

use super::fit::{self, Coverage};
use super::*;
use crate::plot::{self, Series};
use crate::prim;

/// One line-row figure: arrangement, corner, code, °C, VBB(1.3 V) - VBB(1.1 V) in mV.
pub struct LineRow {
    pub arr: &'static str,
    pub corner: String,
    pub code: usize,
    pub t: i32,
    pub shift: f64,
}

/// The level trim as laid out: the slope string (per code), the offset string and its current.
pub struct Ladder {
    /// slope string: segments, total ohms at 27 °C, segment ohms and length (um)
    pub ns: usize,
    pub rs: f64,
    pub seg_l: f64,
    /// per code: (s* from tt, slope tap index, k = tap / ns)
    pub slope: Vec<(f64, usize, f64)>,
    /// offset current, A; offset string segments, segment ohms and length (um)
    pub ic: f64,
    pub no: usize,
    pub ro: f64,
    pub ro_l: f64,
    /// (level, code, Vrout at 1.2 V, Voff, offset tap, VBB error of the nearest tap mV) at tt
    pub taps: Vec<(f64, usize, f64, f64, i64, f64)>,
    /// offset range needed over every corner, code and ladder level, V
    pub voff: (f64, f64),
    /// the largest tap-to-level gain dVBB/dVrout over corners and codes at the design level
    pub gain_max: f64,
    /// half a level step in VBB, mV (where the one-temperature trim lands at worst)
    pub half_step: f64,
    /// ohms per um of a 0.35 um segment (xhigh, high) at 27 °C, and xhigh's R(100 °C)/R(27 °C)
    pub per_um: (f64, f64),
    pub r100: f64,
    pub rm30: f64,
    /// areas, um^2: xhigh as drawn, and the same ohms in res_high_po
    pub area: f64,
    pub area_high: f64,
}

/// Runs over one variable (a level, or a rail): the value, every corner's runs, their tracking
/// errors, a line figure per run (C's shift in mV, or a rail's |dVBB/dVrail|) and the coverage.
pub type Sweep = (f64, Vec<CodeRun>, Vec<f64>, Vec<f64>, Result<Coverage, String>);

/// Pair current for the budget: (tt 27 °C, the worst corner and temperature), each (A, code),
/// and that corner and temperature.
type PairI<'a> = ((f64, usize), (f64, usize), &'a (String, i32));

pub struct Analysis {
    pub corners: Vec<String>,
    pub grid: Vec<i32>,
    pub all: Vec<i32>,
    /// corner -> (aP lvt, aP standard-Vt), mV/°C
    pub alpha: BTreeMap<String, (f64, f64)>,
    pub data_vt: BTreeMap<String, BTreeMap<i32, (f64, f64)>>,
    pub leak: BTreeMap<String, BTreeMap<i32, (f64, f64, f64)>>,
    /// design level, VDD: every corner's runs, tt nominal TC per code, tracking per run
    pub runs: Vec<CodeRun>,
    pub nominal: Vec<f64>,
    pub track: Vec<f64>,
    pub cover: Coverage,
    /// MP1 in MP0's n-well: TC per corner and code at the design level
    pub body_tc: Vec<(String, usize, f64)>,
    /// envelope: level -> (runs, tracking, line C per run, coverage)
    pub env: Vec<Sweep>,
    pub line: Vec<LineRow>,
    /// rails: (rail, runs, tracking, worst |dVBB/dVrail| per run, coverage)
    pub rails: Vec<Sweep>,
    pub ladder: Ladder,
    /// pair current at the trip, A: (corner, code, °C) -> I
    pub ipair: BTreeMap<(String, usize, i32), f64>,
    /// per corner: (MP0 overdrive at -30 °C, at 100 °C, MP1 saturation margin at 100 °C) for each code, V
    pub diag: BTreeMap<String, Vec<(f64, f64, f64)>>,
    /// headroom at -30 °C: corner -> (VDD - VBB(-30 °C) at the design level and at -0.1 V, for the mid code)
    pub head: BTreeMap<String, (f64, f64)>,
    pub res: BTreeMap<i32, (f64, f64)>,
    pub mid: usize,
    /// the middle code under mismatch (tt_mm) and each copy's tracking error against tt's line
    pub mc_pair: Vec<CodeRun>,
    pub mc_track: Vec<f64>,
}

impl Analysis {
    fn run_of(&self, corner: &str, code: usize) -> &CodeRun {
        run_of(&self.runs, corner, code)
    }
    /// Comparator cases at a corner: the lowest and highest Vrout over the codes at the design
    /// level, at VDD and at VDD_LO (Vrout = tap + k (VDD - 1.2)).
    pub fn cmp_cases(&self, corner: &str) -> Vec<(f64, f64)> {
        let taps: Vec<(f64, f64)> = (0..self.nominal.len()).map(|c| (self.run_of(corner, c).tap, self.ladder.slope[c].2)).collect();
        let at = |v: f64| fit::span(taps.iter().map(|(t, k)| t + k * (v - VDD)));
        let (a, b) = at(VDD);
        let (e, f) = at(VDD_LO);
        vec![(VDD, a), (VDD, b), (VDD_LO, e), (VDD_LO, f)]
    }
    pub fn cmp_mc_cm(&self) -> f64 {
        self.run_of("tt", self.mid).tap
    }
}

/// Area of `n` equal resistor segments `l` um long, RES_W_NM wide, side by side in one implant
/// region: poly.9 apart, heads (licon.1c + licon.8a) at both ends, implant margin around.
fn res_block_area(c: &Ctx, n: usize, l: f64) -> f64 {
    let r = &c.kit.rules;
    let w = RES_W_NM as f64 / 1000.0;
    let sp = r.poly_9 as f64 / 1000.0;
    let head = prim::prec_res_head(c.kit) as f64 / 1000.0;
    let width = n as f64 * w + (n as f64 - 1.0) * sp;
    let len = l + 2.0 * head;
    let mx = prim::prec_res_margin(c.kit, (width * 1000.0) as i64) as f64 / 1000.0;
    let my = prim::prec_res_margin(c.kit, (len * 1000.0) as i64) as f64 / 1000.0;
    (width + 2.0 * mx) * (len + 2.0 * my)
}

pub fn analyse(c: &Ctx, d: &Design, data: &[CornerData], res: &BTreeMap<i32, (f64, f64)>, grid: &[i32], all: &[i32], mc_pair: Vec<CodeRun>) -> Result<Analysis, String> {
    let corners: Vec<String> = data.iter().map(|x| x.corner.clone()).collect();
    let tt = data.iter().find(|x| x.corner == "tt").ok_or("no tt corner")?;
    let mid = d.codes() / 2;
    let mut alpha = BTreeMap::new();
    for cd in data {
        alpha.insert(cd.corner.clone(), (alpha_p(cd, grid, false)?, alpha_p(cd, grid, true)?));
    }

    // design level at VDD
    let mut runs = vec![];
    for cd in data {
        runs.extend(code_runs(cd, d, VDD, LEVEL_REF, grid, all)?);
    }
    let nominal = nominal_tc(&runs, d.codes());
    let track = tracking(&runs, &nominal, all);
    let cover = fit::coverage(&tcs(&runs), TC_STEEP, TC_SHALLOW, COVER_MARGIN).map_err(|e| format!("coverage at the design level ({LEVEL_REF} V, VDD {VDD} V): {e}"))?;

    // MP1 in MP0's n-well (VDD): the same trim, the body effect on
    let mut body_tc = vec![];
    for cd in data {
        for (j, k) in d.body_codes().into_iter().enumerate() {
            let tb = cd.body.get(&T0).ok_or("no body sweep at 27 °C")?;
            let tap = fit::interp(&tb.vbb, &tb.vo[j], LEVEL_REF).ok_or("body: level outside the sweep")?;
            let (xs, ys): (Vec<f64>, Vec<f64>) = grid.iter().map(|&t| Ok((t as f64, cd.trip_body(t, j, tap)?))).collect::<Result<Vec<_>, String>>()?.into_iter().unzip();
            body_tc.push((cd.corner.clone(), k, fit::line(&xs, &ys).ok_or("no fit")?.0 * 1e3));
        }
    }

    // pair current, overdrive and saturation diagnostics at the design level
    let mut ipair = BTreeMap::new();
    let mut diag = BTreeMap::new();
    let mut head = BTreeMap::new();
    for cd in data {
        let mut dg = vec![];
        for k in 0..d.codes() {
            let r = run_of(&runs, &cd.corner, k);
            for (t, v) in all.iter().zip(&r.trips) {
                ipair.insert((cd.corner.clone(), k, *t), cd.current(VDD, *t, k, *v)?);
            }
            let vt = |t: i32| cd.vt.get(&t).map(|x| x.0).unwrap_or(f64::NAN);
            let trip_at = |t: i32| all.iter().position(|x| *x == t).map(|i| r.trips[i]).unwrap_or(f64::NAN);
            dg.push((VDD - r.tap - vt(-30), VDD - r.tap - vt(100), vt(100) + trip_at(100)));
        }
        diag.insert(cd.corner.clone(), dg);
        let r = run_of(&runs, &cd.corner, mid);
        let tap01 = cd.vo_at(VDD, T0, mid, -0.1)?;
        let v01 = cd.trip(VDD, -30, mid, tap01)?;
        head.insert(cd.corner.clone(), (VDD - r.trips[0], VDD - v01));
    }

    // slope taps (arrangement C): s* = dVo/dVDD at the design level, tt, 27 °C, per code
    let gain_max = {
        let mut g: f64 = 0.0;
        for cd in data {
            for k in 0..d.codes() {
                let r = run_of(&runs, &cd.corner, k);
                g = g.max(cd.gain(VDD, T0, k, r.tap)?);
            }
        }
        g
    };
    let ns = (gain_max * (VDD_HI - VDD_LO) / (2.0 * SLOPE_LINE_SHARE)).ceil() as usize;
    let mut slope = vec![];
    for k in 0..d.codes() {
        let s = (tt.vo_at(VDD_HI, T0, k, LEVEL_REF)? - tt.vo_at(VDD_LO, T0, k, LEVEL_REF)?) / (VDD_HI - VDD_LO);
        let (i, kq) = fit::nearest_ratio(s, ns);
        slope.push((s, i, kq));
    }

    // line: arrangement A (ratio tap of VDD) and C (tap = k VDD - Voff, Voff trimmed at 1.2 V)
    let line_rows = |cd: &CornerData, level: f64, arr: &'static str| -> Result<Vec<LineRow>, String> {
        let mut out = vec![];
        for (k, &(_, _, kq)) in slope.iter().enumerate() {
            let tap = cd.vo_at(VDD, T0, k, level)?;
            for &t in LINE_TEMPS.iter() {
                let (lo, hi) = match arr {
                    "A" => (tap * VDD_LO / VDD, tap * VDD_HI / VDD),
                    _ => (tap + kq * (VDD_LO - VDD), tap + kq * (VDD_HI - VDD)),
                };
                let shift = (cd.trip(VDD_HI, t, k, hi)? - cd.trip(VDD_LO, t, k, lo)?) * 1e3;
                out.push(LineRow {
                    arr,
                    corner: cd.corner.clone(),
                    code: k,
                    t,
                    shift,
                });
            }
        }
        Ok(out)
    };
    let mut line = vec![];
    for cd in data {
        line.extend(line_rows(cd, LEVEL_REF, "A")?);
        line.extend(line_rows(cd, LEVEL_REF, "C")?);
    }

    // envelope over levels at VDD (C's line with the slope taps fixed at the design level)
    let mut env = vec![];
    for &lv in LEVELS_ENV.iter() {
        let mut rr = vec![];
        let mut ln = vec![];
        for cd in data {
            rr.extend(code_runs(cd, d, VDD, lv, grid, all)?);
            let rows = line_rows(cd, lv, "C")?;
            for k in 0..d.codes() {
                ln.push(rows.iter().filter(|r| r.code == k).map(|r| r.shift.abs()).fold(0.0, f64::max));
            }
        }
        let tr = tracking(&rr, &nominal_tc(&rr, d.codes()), all);
        let cv = fit::coverage(&tcs(&rr), TC_STEEP, TC_SHALLOW, COVER_MARGIN);
        env.push((lv, rr, tr, ln, cv));
    }

    // arrangement B: pair and ladder on a regulated rail
    let mut rails = vec![];
    for &rail in RAILS.iter() {
        let mut rr = vec![];
        let mut sens = vec![];
        for cd in data {
            let runs_r = code_runs(cd, d, rail, LEVEL_REF, grid, all)?;
            let (lo, hi) = if mv(rail) <= mv(VDD_LO) - 50 { (rail, VDD_LO) } else { (RAILS[0], VDD) };
            for r in &runs_r {
                let mut worst: f64 = 0.0;
                for &t in LINE_TEMPS.iter() {
                    let s = (cd.trip(hi, t, r.code, r.tap * hi / rail)? - cd.trip(lo, t, r.code, r.tap * lo / rail)?) / (hi - lo);
                    worst = worst.max(s.abs());
                }
                sens.push(worst);
            }
            rr.extend(runs_r);
        }
        let tr = tracking(&rr, &nominal_tc(&rr, d.codes()), all);
        let cv = fit::coverage(&tcs(&rr), TC_STEEP, TC_SHALLOW, COVER_MARGIN);
        rails.push((rail, rr, tr, sens, cv));
    }

    // level trim (C): offset string carrying Ic from the slope tap
    let per_um = (res[&T0].0 / RES_PROBE_L, res[&T0].1 / RES_PROBE_L);
    let rs = VDD / LADDER_I;
    let mut voff = vec![];
    for cd in data {
        for (k, &(_, _, kq)) in slope.iter().enumerate() {
            for &lv in LADDER_LEVELS.iter() {
                voff.push(kq * VDD - cd.vo_at(VDD, T0, k, lv)?);
            }
        }
    }
    let (vmin, vmax) = fit::span(voff.iter().copied());
    if vmin <= 0.0 {
        return Err(format!("level trim: a ladder level needs Vrout above k·VDD (offset {vmin:.3} V)"));
    }
    let rth = |k: usize| slope[k].2 * (1.0 - slope[k].2) * rs;
    let rth_max = (0..d.codes()).map(rth).fold(0.0, f64::max);
    let rth_min = (0..d.codes()).map(rth).fold(f64::INFINITY, f64::min);
    // Ic puts 80 % of the smallest offset across the tap's own Thevenin resistance
    let ic = 0.8 * vmin / rth_max;
    let ro = LEVEL_STEP / (gain_max * ic);
    let no = ((vmax - ic * rth_min) / (ic * ro)).ceil() as usize + 1;
    let mut taps = vec![];
    for &lv in LADDER_LEVELS.iter() {
        for (k, &(_, _, kq)) in slope.iter().enumerate() {
            let tap = tt.vo_at(VDD, T0, k, lv)?;
            let v = kq * VDD - tap;
            let j = ((v - ic * rth(k)) / (ic * ro)).round() as i64;
            let got = ic * (rth(k) + j as f64 * ro);
            let g = tt.gain(VDD, T0, k, tap)?;
            taps.push((lv, k, tap, v, j, g * (v - got) * 1e3));
        }
    }
    let seg_l = rs / ns as f64 / per_um.0;
    let ro_l = ro / per_um.0;
    let area = res_block_area(c, ns, seg_l) + res_block_area(c, no, ro_l);
    let area_high = res_block_area(c, ns, seg_l * per_um.0 / per_um.1) + res_block_area(c, no, ro_l * per_um.0 / per_um.1);
    let ladder = Ladder {
        ns,
        rs,
        seg_l,
        slope,
        ic,
        no,
        ro,
        ro_l,
        taps,
        voff: (vmin, vmax),
        gain_max,
        half_step: gain_max * ic * ro / 2.0 * 1e3,
        per_um,
        r100: res[&100].0 / res[&T0].0,
        rm30: res[&-30].0 / res[&T0].0,
        area,
        area_high,
    };
    let mc_nom = vec![nominal[mid]; d.codes()];
    let mc_track = tracking(&mc_pair, &mc_nom, all);
    let data_vt = data.iter().map(|x| (x.corner.clone(), x.vt.clone())).collect();
    let leak = data.iter().map(|x| (x.corner.clone(), x.leak.clone())).collect();
    Ok(Analysis {
        corners,
        grid: grid.to_vec(),
        all: all.to_vec(),
        alpha,
        data_vt,
        leak,
        runs,
        nominal,
        track,
        cover,
        body_tc,
        env,
        line,
        rails,
        ladder,
        ipair,
        diag,
        head,
        res: res.clone(),
        mid,
        mc_pair,
        mc_track,
    })
}

fn write(c: &Ctx, name: &str, text: &str) -> Result<(), String> {
    fs::write(c.out.join(name), text).map_err(|e| format!("cannot write {name}: {e}"))
}

fn f(x: f64, n: usize) -> String {
    if x.is_finite() { format!("{x:.n$}") } else { "-".into() }
}

/// A markdown table's heading and rule: the `lead` columns, one a corner, then the `tail` ones.
fn table_head(m: &mut String, lead: &[&str], corners: &[String], tail: &[&str]) {
    let cols: Vec<&str> = lead.iter().copied().chain(corners.iter().map(String::as_str)).chain(tail.iter().copied()).collect();
    m.push('|');
    for c in &cols {
        let _ = write!(m, " {c} |");
    }
    m.push_str("\n|");
    m.push_str(&"---|".repeat(cols.len()));
    m.push('\n');
}

fn worst_by<'a, T>(it: impl Iterator<Item = &'a T>, key: impl Fn(&T) -> f64) -> Option<&'a T>
where
    T: 'a,
{
    it.max_by(|a, b| key(a).total_cmp(&key(b)))
}

#[allow(clippy::too_many_arguments)]
pub fn finish(c: &Ctx, d: &Design, a: &Analysis, cases: &BTreeMap<String, Vec<(f64, f64)>>, cmp: &BTreeMap<String, Vec<CmpRow>>, mc: &[f64], cm_mc: f64, secs: f64) -> Result<PartOut, String> {
    let codes = d.codes();
    let lad = &a.ladder;
    // ---- TSVs
    let mut tc = String::from("code\tcorner\tgamma\ttc_sim_mV_per_C\ttc_square_law_mV_per_C\ttrack_err_mV\n");
    for (r, tr) in a.runs.iter().zip(&a.track) {
        let sq = a.alpha[&r.corner].0 * (1.0 - d.gamma(r.code));
        let _ = writeln!(tc, "{}\t{}\t{:.4}\t{:.4}\t{:.4}\t{:.2}", r.code, r.corner, d.gamma(r.code), r.tc, sq, tr);
    }
    write(c, "tc.tsv", &tc)?;
    let mut tl = String::from("level_V\tcode\tcorner\ttc_sim_mV_per_C\ttrack_err_mV\tline_C_mV\n");
    for (lv, rr, tr, ln, _) in &a.env {
        for ((r, t), l) in rr.iter().zip(tr).zip(ln) {
            let _ = writeln!(tl, "{lv}\t{}\t{}\t{:.4}\t{:.2}\t{:.2}", r.code, r.corner, r.tc, t, l);
        }
    }
    write(c, "tc_levels.tsv", &tl)?;
    let mut bt = String::from("code\tcorner\ttc_own_well_mV_per_C\ttc_vdd_well_mV_per_C\n");
    for (corner, k, v) in &a.body_tc {
        let _ = writeln!(bt, "{k}\t{corner}\t{:.4}\t{v:.4}", a.run_of(corner, *k).tc);
    }
    write(c, "body.tsv", &bt)?;
    let mut vt = String::from("corner\ttemp_C\tvt_lvt_V\tvt_svt_V\n");
    for (corner, m) in &a.data_vt {
        for (t, (x, y)) in m {
            let _ = writeln!(vt, "{corner}\t{t}\t{x:.4}\t{y:.4}");
        }
    }
    write(c, "vt.tsv", &vt)?;
    let mut ld = String::from("level_V\tcode\tvrout_V\toffset_V\ttap\tvbb_err_mV\n");
    for (lv, k, v, o, j, e) in &lad.taps {
        let _ = writeln!(ld, "{lv}\t{k}\t{v:.4}\t{o:.4}\t{j}\t{e:.2}");
    }
    write(c, "ladder.tsv", &ld)?;
    let mut sl = String::from("code\ts_star\tslope_tap\tk\n");
    for (k, (s, i, kq)) in lad.slope.iter().enumerate() {
        let _ = writeln!(sl, "{k}\t{s:.4}\t{i}\t{kq:.4}");
    }
    write(c, "slope.tsv", &sl)?;
    let mut li = String::from("arrangement\tcorner\tcode\ttemp_C\tshift_mV\n");
    for r in &a.line {
        let _ = writeln!(li, "{}\t{}\t{}\t{}\t{:.2}", r.arr, r.corner, r.code, r.t, r.shift);
    }
    write(c, "line.tsv", &li)?;
    let mut ra = String::from("rail_V\tcode\tcorner\ttc_sim_mV_per_C\ttrack_err_mV\tdvbb_dvrail\n");
    for (rail, rr, tr, se, _) in &a.rails {
        for ((r, t), s) in rr.iter().zip(tr).zip(se) {
            let _ = writeln!(ra, "{rail}\t{}\t{}\t{:.4}\t{:.2}\t{:.3}", r.code, r.corner, r.tc, t, s);
        }
    }
    write(c, "rails.tsv", &ra)?;
    let mut cm = String::from("corner\ttemp_C\tvdd_V\tcm_V\tiq_low_uA\tiq_high_uA\tdelay_rise_us\tdelay_fall_us\n");
    for (corner, rows) in cmp {
        for (t, k, il, ih, tr, tf) in rows {
            let (v, m) = cases[corner][*k];
            let _ = writeln!(
                cm,
                "{corner}\t{t}\t{v}\t{m:.4}\t{:.4}\t{:.4}\t{}\t{}",
                -il * 1e6,
                -ih * 1e6,
                f((tr - 20e-6) * 1e6, 3),
                f((tf - 60e-6) * 1e6, 3)
            );
        }
    }
    write(c, "cmp.tsv", &cm)?;

    // ---- comparator figures
    let cmp_ok = |x: &CmpRow| x.4 > 20e-6 && x.5 > 60e-6;
    let all_cmp: Vec<(&String, &CmpRow)> = cmp.iter().flat_map(|(k, v)| v.iter().map(move |r| (k, r))).collect();
    let cmp_fail: Vec<String> = all_cmp.iter().filter(|(_, r)| !cmp_ok(r)).map(|(k, r)| format!("{k} {} °C case {}", r.0, r.1)).collect();
    let iq = |r: &CmpRow| (-r.2).max(-r.3);
    let delays: Vec<f64> = all_cmp.iter().filter(|(_, r)| cmp_ok(r)).flat_map(|(_, r)| [r.4 - 20e-6, r.5 - 60e-6]).collect();
    let (dmin, dmax) = fit::span(delays.iter().copied());
    let mcf: Vec<f64> = mc.iter().copied().filter(|x| x.is_finite()).collect();
    let (mc_mean, mc_sd) = fit::mean_sd(&mcf);
    let mc_max = mcf.iter().map(|x| x.abs()).fold(0.0, f64::max);
    // pair mismatch: spread of the tap (Vo at the level, 27 °C) and of the TC
    let (_, tap_sd) = fit::mean_sd(&a.mc_pair.iter().map(|r| r.tap).collect::<Vec<_>>());
    let (tc_mean, tc_sd) = fit::mean_sd(&a.mc_pair.iter().map(|r| r.tc).collect::<Vec<_>>());
    let mc_trk = a.mc_track.iter().copied().fold(0.0, f64::max);
    // the level trim also absorbs the comparator's and the pair's offsets: 3 sigma more offset taps at each end
    let sd_all = (mc_sd.powi(2) + tap_sd.powi(2)).sqrt();
    let extra = if sd_all.is_finite() { (3.0 * sd_all / (lad.ic * lad.ro)).ceil() as usize } else { 0 };
    let no_total = lad.no + 2 * extra;
    let area_total = res_block_area(c, lad.ns, lad.seg_l) + res_block_area(c, no_total, lad.ro_l);

    // ---- budget: every item at tt 27 °C, and at the corner and temperature where their sum is largest
    let lad_i = |t: i32| VDD / (lad.rs * a.res[&t].0 / a.res[&T0].0);
    let pair_max = |corner: &str, t: i32| -> (f64, usize) {
        (0..codes)
            .map(|k| (a.ipair.get(&(corner.to_string(), k, t)).copied().unwrap_or(f64::NAN), k))
            .fold((0.0, 0), |acc, x| if x.0 > acc.0 { x } else { acc })
    };
    let cmp_max = |corner: &str, t: i32| -> f64 {
        cmp.get(corner)
            .map(|v| v.iter().filter(|r| r.0 == t && cases[corner][r.1].0 == VDD).map(iq).fold(0.0, f64::max))
            .unwrap_or(f64::NAN)
    };
    let total = |corner: &str, t: i32| pair_max(corner, t).0 + lad_i(t) + lad.ic + cmp_max(corner, t) + VREF_ALLOT;
    let mut worst = ("tt".to_string(), T0);
    for corner in &a.corners {
        for &t in LINE_TEMPS.iter() {
            if total(corner, t) > total(&worst.0, worst.1) {
                worst = (corner.clone(), t);
            }
        }
    }
    let mut bud = String::from("item\tcorner\ttemp\tcurrent_uA\tnote\n");
    for (corner, t) in [("tt".to_string(), T0), worst.clone()] {
        let (ip, ik) = pair_max(&corner, t);
        let _ = writeln!(
            bud,
            "detector pair\t{corner}\t{t}\t{:.4}\tMP0+MP0'+MP1 at the trip, the largest over the codes (code {ik}); VBB {LEVEL_REF} V at 27 °C, VDD {VDD} V",
            ip * 1e6
        );
        let _ = writeln!(
            bud,
            "detector ladder: slope string\t{corner}\t{t}\t{:.4}\tres_xhigh_po, {:.2} Mohm at 27 °C (the fet corners share the resistor model)",
            lad_i(t) * 1e6,
            lad.rs / 1e6
        );
        let _ = writeln!(
            bud,
            "detector ladder: offset current Ic\t{corner}\t{t}\t{:.4}\tVref/Rref of the same resistor, constant by design",
            lad.ic * 1e6
        );
        let _ = writeln!(
            bud,
            "detector comparator\t{corner}\t{t}\t{:.4}\tbias {:.0} nA, tail x{}, second stage x1, inverter; simulated, the larger state and common mode",
            cmp_max(&corner, t) * 1e6,
            CMP.ib * 1e9,
            CMP.tail
        );
        let _ = writeln!(
            bud,
            "detector offset reference (Vref + V-to-I)\t{corner}\t{t}\t{:.4}\tallotment, not simulated: the reference block to be designed",
            VREF_ALLOT * 1e6
        );
    }
    write(c, "budget.tsv", &bud)?;
    let ip_tt = pair_max("tt", T0);
    let ip_w = pair_max(&worst.0, worst.1);
    let totals = (total("tt", T0), total(&worst.0, worst.1));

    // ---- plots
    let mut ser = vec![];
    for corner in &a.corners {
        ser.push(Series {
            name: corner.clone(),
            points: a.runs.iter().filter(|r| &r.corner == corner).map(|r| (r.code as f64, r.tc)).collect(),
        });
    }
    for corner in ["tt", "sf"] {
        if let Some(al) = a.alpha.get(corner) {
            ser.push(Series {
                name: format!("{corner} sq. law"),
                points: (0..codes).map(|k| (k as f64, al.0 * (1.0 - d.gamma(k)))).collect(),
            });
        }
    }
    ser.push(Series {
        name: "-0.4 (range)".into(),
        points: vec![(0.0, TC_SHALLOW), ((codes - 1) as f64, TC_SHALLOW)],
    });
    ser.push(Series {
        name: "-1.2 (range)".into(),
        points: vec![(0.0, TC_STEEP), ((codes - 1) as f64, TC_STEEP)],
    });
    write(
        c,
        "tc_codes.svg",
        &plot::lines(&format!("TC per trim code, VBB {LEVEL_REF} V at 27 °C"), "trim code", "dVBB/dT (mV/°C)", &ser),
    )?;
    let ser: Vec<Series> = a
        .runs
        .iter()
        .filter(|r| r.corner == "tt")
        .map(|r| Series {
            name: format!("code {}", r.code),
            points: a.all.iter().zip(&r.trips).map(|(t, v)| (*t as f64, *v)).collect(),
        })
        .collect();
    write(c, "trip_tt.svg", &plot::lines("trip VBB per code at tt (the programmed lines)", "T (°C)", "VBB (V)", &ser))?;
    let mut ser = vec![];
    for corner in &a.corners {
        ser.push(Series {
            name: format!("C {corner}"),
            points: (0..codes)
                .map(|k| {
                    (
                        k as f64,
                        a.line.iter().filter(|r| r.arr == "C" && &r.corner == corner && r.code == k).map(|r| r.shift.abs()).fold(0.0, f64::max),
                    )
                })
                .collect(),
        });
    }
    ser.push(Series {
        name: "A tt".into(),
        points: (0..codes)
            .map(|k| {
                (
                    k as f64,
                    a.line.iter().filter(|r| r.arr == "A" && r.corner == "tt" && r.code == k).map(|r| r.shift.abs()).fold(0.0, f64::max),
                )
            })
            .collect(),
    });
    write(c, "line.svg", &plot::lines("VBB move for VDD 1.1 -> 1.3 V (worst of -30/27/100 °C)", "trim code", "|shift| (mV)", &ser))?;

    // ---- predictions
    let (_, wmargin) = a.cover.worst();
    let track_worst = a.runs.iter().zip(&a.track).max_by(|x, y| x.1.total_cmp(y.1)).ok_or("no runs")?;
    let line_c = worst_by(a.line.iter().filter(|r| r.arr == "C"), |r| r.shift.abs()).ok_or("no line rows")?;
    let line_a = worst_by(a.line.iter().filter(|r| r.arr == "A"), |r| r.shift.abs()).ok_or("no line rows")?;
    let predictions = vec![
        {
            let (near, d) = fit::nearest_inside(&tcs(&a.runs), TC_STEEP, TC_SHALLOW).ok_or("no code TC inside the tc_range row at some corner")?;
            Prediction {
                id: "tc_range".into(),
                value: near.tc,
                unit: "mV/°C".into(),
                how: format!(
                    "the code TC nearest an end of -1.2..-0.4 from inside, at the corner where it lies farthest: code {} at {} ({:.3} mV/°C inside its end); the codes reach {:.3} (code {}, {}) .. {:.3} (code {}, {}) at the worst corners, {:.3} past the nearer end; {} codes, VBB {LEVEL_REF} V at 27 °C, VDD {VDD} V",
                    near.code, near.corner, d, a.cover.shallow.tc, a.cover.shallow.code, a.cover.shallow.corner, a.cover.steep.tc, a.cover.steep.code, a.cover.steep.corner, wmargin, codes
                ),
            }
        },
        Prediction {
            id: "vbb_track".into(),
            value: track_worst.1 + lad.half_step,
            unit: "mV".into(),
            how: format!(
                "largest deviation of trip VBB(T) from the programmed line (tt TC of the code, through the die's 27 °C level), every code and corner, -30..100 °C: {:.1} mV (code {} at {}) plus half a level-trim step {:.1} mV; VBB {LEVEL_REF} V at 27 °C; mismatch (tt_mm, {} copies of code {}) gives up to {:.1} mV at tt, not added",
                track_worst.1,
                track_worst.0.code,
                track_worst.0.corner,
                lad.half_step,
                a.mc_pair.len(),
                a.mid,
                mc_trk
            ),
        },
        Prediction {
            id: "line".into(),
            value: line_c.shift.abs(),
            unit: "mV".into(),
            how: format!(
                "pair on VDD, Vrout = k(code)·VDD - Voff (Voff held by the offset reference, ideal here): worst |VBB(1.3 V) - VBB(1.1 V)| over codes, corners, -30/27/100 °C (code {} at {}, {} °C); a ratio tap of VDD gives {:.0} mV",
                line_c.code,
                line_c.corner,
                line_c.t,
                line_a.shift.abs()
            ),
        },
    ];

    let md = markdown(
        c,
        d,
        a,
        cases,
        &cmp_fail,
        (dmin, dmax),
        (mc_mean, mc_sd, mc_max, mcf.len()),
        cm_mc,
        (ip_tt, ip_w, &worst),
        totals,
        (cmp_max("tt", T0), cmp_max(&worst.0, worst.1)),
        (extra, no_total, area_total),
        (tap_sd, tc_mean, tc_sd, mc_trk),
        secs,
    )?;
    Ok(PartOut { markdown: md, predictions })
}

#[allow(clippy::too_many_arguments)]
fn markdown(
    c: &Ctx,
    d: &Design,
    a: &Analysis,
    cases: &BTreeMap<String, Vec<(f64, f64)>>,
    cmp_fail: &[String],
    delay: (f64, f64),
    mc: (f64, f64, f64, usize),
    cm_mc: f64,
    ip: PairI,
    total: (f64, f64),
    icmp: (f64, f64),
    taps_mc: (usize, usize, f64),
    pmc: (f64, f64, f64, f64),
    secs: f64,
) -> Result<String, String> {
    let codes = d.codes();
    let lad = &a.ladder;
    let mut m = String::new();
    let _ = writeln!(m, "## NTD level detector\n");
    let _ = writeln!(
        m,
        "From {} ngspice runs in {:.0} s ({} form: -30..100 °C in {} °C steps with 27 °C, VBB in {} mV steps; `detector/<deck>/deck.spice`). \
         Square law, equal currents, both n-wells on their sources: VBB = (1 + γ)·Vo − γ·VDD + (γ − 1)·|Vtp| with γ = sqrt(β0/β1), \
         so with Vo held at the tap dVBB/dT = αP·(1 − γ).\n",
        2 * a.corners.len() + 2 + a.corners.len() + 1,
        secs,
        if c.full { "long" } else { "short" },
        a.grid.get(1).zip(a.grid.first()).map(|(x, y)| x - y).unwrap_or(0),
        if c.full { 2 } else { 5 }
    );
    let _ = writeln!(m, "### Architecture\n");
    let _ = writeln!(
        m,
        "- **Pair**: {pf} (lvt) unit strings, each {s} devices of W/L = {w}/{l} µm in series (model bin W 0.42–0.55 µm, L 8–20.2 µm; L_eff {le} µm). \
         MP1 = {n1} strings in their own n-well tied to Vo (no body effect); MP0 = {nb} strings always on, MP0′ = {nd} strings in binary groups 1/2/4/8, \
         so code c gives N0 = {nb} + c and γ = sqrt(N0/{n1}) from {g0:.3} to {g1:.3}. All MP0 slices sit in MP0's n-well at VDD, each behind its own switch \
         ({sv} W/L = {sw}/{swl} µm, standard Vt, bin W 0.42–0.55, L 0.5–1 µm) between VDD and the string's source; the base slices' switches are tied on, \
         so every slice carries the same switch and the ratio stays the count ratio. MP0′ switch gate = the trim bit's complement (0 V on, VDD off).",
        pf = d.pfet,
        s = d.series,
        w = d.unit_w,
        l = d.unit_l,
        le = d.unit_l * d.series as f64,
        n1 = d.n1,
        nb = d.n0_base,
        nd = codes - 1,
        g0 = d.gamma(0),
        g1 = d.gamma(codes - 1),
        sv = d.pfet_svt,
        sw = d.sw_w,
        swl = d.sw_l
    );
    // leakage numbers
    let mut lk = String::new();
    for corner in ["fs", "ff", "tt"] {
        if let Some(x) = a.leak.get(corner).and_then(|mm| mm.get(&100)) {
            let _ = write!(
                lk,
                "{corner} 100 °C: slice on {:.1} nA, off with the standard-Vt switch {:.3} nA, off with an lvt switch {:.2} nA; ",
                x.0 * 1e9,
                x.1 * 1e9,
                x.2 * 1e9
            );
        }
    }
    let _ = writeln!(
        m,
        "- **Why a standard-Vt switch**: with Vo held at {VO_LEAK} V, {lk}an lvt switch would leak a fair part of a slice's current into Vo when hot at the fast-PMOS corners and bend the TC."
    );
    let svt_t = a.alpha.get("tt").map(|x| x.1).unwrap_or(f64::NAN);
    let mut hr = String::new();
    let mut svt_dead = true;
    for corner in &a.corners {
        let vt = &a.data_vt[corner];
        if let (Some(x), Some(h)) = (vt.get(&-30), a.head.get(corner)) {
            let _ = write!(
                hr,
                "{corner} lvt {:+.3} / {:+.3} V, standard {:+.3} / {:+.3} V; ",
                h.0 - 2.0 * x.0,
                h.1 - 2.0 * x.0,
                h.0 - 2.0 * x.1,
                h.1 - 2.0 * x.1
            );
            svt_dead &= h.0 - 2.0 * x.1 < 0.0;
        }
    }
    let _ = writeln!(
        m,
        "- **Why lvt**: the pair stacks two |Vtp| in VDD − VBB, and only what is left over is overdrive (the square law needs some). VDD − VBB − 2|Vtp| at −30 °C, mid code, at the design level / at −0.1 V (square-law |Vtp| of the unit string): {hr}\
         {} (its αP, {svt_t:.3} mV/°C at tt, is not what stops it). The slow-PMOS corner is short even with lvt at shallow levels: that is where the TC falls below the square law.",
        if svt_dead {
            "a standard-Vt pair has none at any corner and would sit in weak inversion, where the TC collapses"
        } else {
            "a standard-Vt pair has little"
        }
    );
    let _ = writeln!(
        m,
        "- **Binary weights of identical slices**: code c switches in exactly c slices, so N0 = {} + c is monotonic by construction (no weighting error); a thermometer decoder would buy nothing.",
        d.n0_base
    );
    let _ = writeln!(
        m,
        "- **Level trim** (arrangement C, see Line): Vrout = k(code)·VDD − Voff. k is a tap of a {ns}-segment res_xhigh_po string across VDD chosen with the TC code; \
         Voff = Ic·(R_Thevenin + j·r) from a current Ic = Vref/Rref drawn through an offset string hung from that tap; j is the level trim (the paper's fuse), set once per die at 27 °C.\n",
        ns = lad.ns
    );

    // square law
    let _ = writeln!(m, "### αP and the square law\n");
    let _ = writeln!(m, "| corner | αP lvt (mV/°C) | αP standard-Vt (mV/°C) | \\|Vtp\\| lvt at 27 °C (V) |\n|---|---|---|---|");
    for corner in &a.corners {
        let al = a.alpha[corner];
        let v27 = a.data_vt[corner].get(&T0).map(|x| x.0).unwrap_or(f64::NAN);
        let _ = writeln!(m, "| {corner} | {:.3} | {:.3} | {:.3} |", al.0, al.1, v27);
    }
    let _ = writeln!(
        m,
        "\n|Vtp| is the square-law threshold of a diode-connected unit string (tangent of sqrt(Id) at its steepest, to zero), αP minus its least-squares slope over −30..100 °C; `vt.tsv`. \
         The string's {} devices share one n-well, so the lower ones carry body effect and the string's threshold sits above a single device's; it is the threshold the pair's strings see.\n",
        d.series
    );

    let _ = writeln!(m, "### TC per code (simulation / square law), VBB {LEVEL_REF} V at 27 °C, VDD {VDD} V\n");
    table_head(&mut m, &["code", "N0", "γ"], &a.corners, &[]);
    for k in 0..codes {
        let _ = write!(m, "| {k} | {} | {:.3} |", d.n0(k), d.gamma(k));
        for corner in &a.corners {
            let r = a.run_of(corner, k);
            let _ = write!(m, " {:.3} / {:.3} |", r.tc, a.alpha[corner].0 * (1.0 - d.gamma(k)));
        }
        m.push('\n');
    }
    let _ = writeln!(
        m,
        "\nmV/°C, simulation (least-squares slope of the trip VBB over −30..100 °C) / square law αP(1 − γ); `tc.tsv`. ![TC per code](detector/tc_codes.svg)\n"
    );
    // where they part
    let mut part = String::new();
    for corner in &a.corners {
        let dg = &a.diag[corner];
        let (ov_c, _) = fit::span(dg.iter().map(|x| x.0));
        let (sat, _) = fit::span(dg.iter().map(|x| x.2));
        let ratio = fit::span((1..codes).map(|k| a.run_of(corner, k).tc / (a.alpha[corner].0 * (1.0 - d.gamma(k)))));
        let inc = fit::span((1..codes).map(|k| (a.run_of(corner, k).tc - a.run_of(corner, 0).tc) / (a.alpha[corner].0 * (1.0 - d.gamma(k)))));
        let _ = write!(
            part,
            "{corner}: sim/square law {:.2}..{:.2}, {:.2}..{:.2} once code 0's TC is taken off (codes ≥ 1), MP0 overdrive at −30 °C down to {:.3} V, MP1 saturation margin |Vtp| + VBB at 100 °C down to {:.3} V; ",
            ratio.0, ratio.1, inc.0, inc.1, ov_c, sat
        );
    }
    let _ = writeln!(
        m,
        "Where they part: {part}a small overdrive (moderate inversion, cold, slow PMOS) pulls the simulated TC below the square law's; a negative saturation margin (MP1 in triode, hot, fast PMOS, deep VBB) steepens it. \
         Code 0 (γ = 1) is the pair's own offset from the square law: identical devices, the law says 0.\n"
    );
    // body effect
    let _ = writeln!(m, "MP1 in MP0's n-well (on VDD) instead of its own: TC at codes 0 / {} / {} (`body.tsv`):", a.mid, codes - 1);
    for corner in &a.corners {
        let g = |k: usize| a.body_tc.iter().find(|x| &x.0 == corner && x.1 == k).map(|x| x.2).unwrap_or(f64::NAN);
        let o = |k: usize| a.run_of(corner, k).tc;
        let _ = writeln!(
            m,
            "{corner} {:.3} / {:.3} / {:.3} (own well {:.3} / {:.3} / {:.3});",
            g(0),
            g(a.mid),
            g(codes - 1),
            o(0),
            o(a.mid),
            o(codes - 1)
        );
    }
    let _ = writeln!(m, "the body effect adds its own positive TC and takes overdrive, so MP1 gets its own n-well.\n");

    // coverage
    let cv = &a.cover;
    let _ = writeln!(
        m,
        "**Coverage** (−0.4..−1.2 mV/°C, margin {COVER_MARGIN} mV/°C at both ends, every corner): the shallowest code reaches {:.3} mV/°C at its worst corner ({}, code {}), {:.3} past −0.4; \
         the steepest reaches {:.3} at its worst corner ({}, code {}), {:.3} past −1.2. The part stops with an error if either end falls short.\n",
        cv.shallow.tc, cv.shallow.corner, cv.shallow.code, cv.shallow_margin, cv.steep.tc, cv.steep.corner, cv.steep.code, cv.steep_margin
    );

    // programmed line and tracking
    let _ = writeln!(m, "### Programmed line and tracking error\n");
    let _ = writeln!(
        m,
        "**Programmed line**: VBB_prog(T) = VBB_trim + TC_nom(code)·(T − 27 °C), where VBB_trim is the level a one-temperature trim sets per die at 27 °C (the offset tap nearest the target, the paper's fuse after test) and TC_nom(code) is the code's tt least-squares slope over −30..100 °C at that level (`tc.tsv`, `tc_levels.tsv`); vbb_track is the largest deviation of VBB(T) from it over −30..100 °C.\n"
    );
    table_head(&mut m, &["code", "TC_nom (mV/°C)"], &a.corners, &[]);
    for k in 0..codes {
        let _ = write!(m, "| {k} | {:.3} |", a.nominal[k]);
        for corner in &a.corners {
            let i = a.runs.iter().position(|r| &r.corner == corner && r.code == k).unwrap();
            let _ = write!(m, " {:.1} |", a.track[i]);
        }
        m.push('\n');
    }
    let tw = a.runs.iter().zip(&a.track).max_by(|x, y| x.1.total_cmp(y.1)).unwrap();
    let _ = writeln!(
        m,
        "\nTracking error in mV (ideal trim; the ladder adds up to half a step, {:.1} mV). Worst {:.1} mV (code {} at {}), {:.1} mV with the half step. ![trip VBB at tt](detector/trip_tt.svg)\n",
        lad.half_step,
        tw.1,
        tw.0.code,
        tw.0.corner,
        tw.1 + lad.half_step
    );
    let tt_mid = a.runs.iter().position(|r| r.corner == "tt" && r.code == a.mid).map(|i| a.track[i]).unwrap_or(f64::NAN);
    let _ = writeln!(
        m,
        "Mismatch (the kit's tt_mm, {} copies of code {}, seed {PAIR_MC_SEED}): TC {:.3} ± {:.3} mV/°C (σ; tt without mismatch {:.3}), Vo at the level σ {:.2} mV (the trim takes it out), \
         tracking error up to {:.1} mV against {:.1} mV without mismatch: mismatch moves the level far more than the slope, which is what the one-temperature trim is for.\n",
        a.mc_pair.len(),
        a.mid,
        pmc.1,
        pmc.2,
        a.nominal[a.mid],
        pmc.0 * 1e3,
        pmc.3,
        tt_mid
    );
    let _ = writeln!(
        m,
        "Envelope over the level trim (VDD {VDD} V; `tc_levels.tsv`):\n\n| level at 27 °C (V) | coverage | worst tracking (mV) | worst line, C (mV) |\n|---|---|---|---|"
    );
    for (lv, rr, tr, ln, cvr) in &a.env {
        let wt = rr.iter().zip(tr).max_by(|x, y| x.1.total_cmp(y.1)).unwrap();
        let wl = rr.iter().zip(ln).max_by(|x, y| x.1.total_cmp(y.1)).unwrap();
        let cov = match cvr {
            Ok(cv) => format!("ok ({:.3} .. {:.3})", cv.shallow.tc, cv.steep.tc),
            Err(e) => format!("**no**: {e}"),
        };
        let _ = writeln!(
            m,
            "| {lv} | {cov} | {:.1} ({} code {}) | {:.1} ({} code {}) |",
            wt.1, wt.0.corner, wt.0.code, wl.1, wl.0.corner, wl.0.code
        );
    }
    m.push('\n');

    // ladder
    let _ = writeln!(m, "### Level trim: ladder\n");
    let _ = writeln!(
        m,
        "res_xhigh_po 0.35 µm: {:.0} Ω/µm at 27 °C from the kit's model (one {RES_PROBE_L} µm segment, heads included), R(100 °C)/R(27 °C) = {:.3}, R(−30 °C)/R(27 °C) = {:.3}; \
         res_high_po 0.35 µm: {:.0} Ω/µm. The string's ratios do not care which; xhigh is {:.1}x denser, so it is the one.{}\n",
        lad.per_um.0,
        lad.r100,
        lad.rm30,
        lad.per_um.1,
        lad.per_um.0 / lad.per_um.1,
        if (lad.r100 - 1.0).abs() < 1e-3 && (lad.rm30 - 1.0).abs() < 1e-3 {
            " ngspice applies no temperature coefficient to res_xhigh_po (its body is a voltage-dependent expression, the model card's negative tc1 is dropped), so the string's current is flat here and will rise when hot on silicon."
        } else {
            ""
        }
    );
    let _ = writeln!(
        m,
        "- Slope string: {} segments of {:.3} Mohm ({:.1} µm) across VDD, {:.2} Mohm, {:.0} nA at 27 °C. Segment count from the slope resolution: half a step × 0.2 V × the largest tap-to-level gain dVBB/dVrout ({:.2}) ≤ {:.0} mV of line. Taps per code in `slope.tsv` (k from {:.3} to {:.3}).",
        lad.ns,
        lad.rs / lad.ns as f64 / 1e6,
        lad.seg_l,
        lad.rs / 1e6,
        VDD / lad.rs * 1e9,
        lad.gain_max,
        SLOPE_LINE_SHARE * 1e3,
        lad.slope.first().map(|x| x.2).unwrap_or(f64::NAN),
        lad.slope.last().map(|x| x.2).unwrap_or(f64::NAN)
    );
    let _ = writeln!(
        m,
        "- Offset: Voff needed {:.3}..{:.3} V over every corner, code and level −0.1..−0.5 V; Ic = {:.1} nA puts 80 % of the smallest across the largest tap Thevenin resistance; \
         offset string {} segments of {:.1} kohm ({:.1} µm), {:.2} Mohm: one step moves VBB by at most {:.1} mV (gain × Ic × r), so a one-temperature trim lands within ±{:.1} mV.",
        lad.voff.0,
        lad.voff.1,
        lad.ic * 1e9,
        lad.no,
        lad.ro / 1e3,
        lad.ro_l,
        lad.no as f64 * lad.ro / 1e6,
        2.0 * lad.half_step,
        lad.half_step
    );
    let _ = writeln!(
        m,
        "- The same taps also absorb the comparator's offset (σ {:.2} mV below) and the pair's (σ {:.2} mV of Vo at the level): {} more offset segments at each end cover ±3σ of both. \
         Total {:.2} Mohm in {} segments; area {:.0} µm² in res_xhigh_po (segments side by side at poly.9 spacing, heads and implant margin from `kit/sky130a.rs`; {:.0} µm² without the offset's extra taps), {:.0} µm² if it were res_high_po.",
        mc.1 * 1e3,
        pmc.0 * 1e3,
        taps_mc.0,
        (lad.rs + taps_mc.1 as f64 * lad.ro) / 1e6,
        lad.ns + taps_mc.1,
        taps_mc.2,
        lad.area,
        lad.area_high
    );
    let _ = writeln!(
        m,
        "\nTaps at tt for the target levels, code {} (all codes in `ladder.tsv`):\n\n| level (V) | Vrout at 1.2 V (V) | Voff (V) | offset tap j | VBB error of the tap (mV) |\n|---|---|---|---|---|",
        a.mid
    );
    for (lv, k, v, o, j, e) in lad.taps.iter().filter(|x| x.1 == a.mid) {
        let _ = k;
        let _ = writeln!(m, "| {lv} | {v:.4} | {o:.4} | {j} | {e:.2} |");
    }
    m.push('\n');

    // comparator and budget
    let _ = writeln!(m, "### Comparator (proposed) and idle budget\n");
    let _ = writeln!(
        m,
        "PMOS-input pair (lvt 4/4 µm) on a ×{} mirrored tail from a {:.0} nA bias, NMOS mirror load (4 µm), NMOS common-source second stage on a ×1 PMOS load, inverter; OSC_ON high while Vo > Vrout. \
         Simulated at every corner, −30/27/100 °C, VDD 1.2 and 1.1 V, at the lowest and highest Vrout of the codes (`cmp.tsv`): delay at ±{:.0} mV overdrive {:.2}..{:.2} µs{}. \
         Offset under the kit's mismatch models (tt_mm, {} copies, seed {}, Vrout {:.3} V): mean {:.2} mV, σ {:.2} mV, largest {:.2} mV; referred to VBB × the tap gain ({:.2}), and trimmed out at 27 °C with the level.\n",
        CMP.tail,
        CMP.ib * 1e9,
        CMP.od * 1e3,
        delay.0 * 1e6,
        delay.1 * 1e6,
        if cmp_fail.is_empty() {
            String::new()
        } else {
            format!(" (**no decision** at {})", cmp_fail.join(", "))
        },
        mc.3,
        CMP.mc_seed,
        cm_mc,
        mc.0 * 1e3,
        mc.1 * 1e3,
        mc.2 * 1e3,
        lad.gain_max
    );
    let _ = writeln!(
        m,
        "Common modes per corner (V): {}.\n",
        cases.iter().map(|(k, v)| format!("{k} {:.3}..{:.3}", v[0].1, v[1].1)).collect::<Vec<_>>().join(", ")
    );
    let ((ip_tt, kt), (ip_w, kw), (wc, wt)) = (ip.0, ip.1, ip.2);
    let _ = writeln!(
        m,
        "Idle (`budget.tsv`), tt 27 °C / {wc} {wt} °C (where the sum is largest): pair {:.3} / {:.3} µA (the largest code, {kt} / {kw}); slope string {:.3} / {:.3} µA; offset current {:.3} µA; comparator {:.3} / {:.3} µA; offset reference allotted {:.3} µA (not designed here). \
         Detector total {:.3} / {:.3} µA of the generator's < 2 µA (paper: {PAPER_I_UA} µA for its whole generator, comparison only).\n",
        ip_tt * 1e6,
        ip_w * 1e6,
        VDD / lad.rs * 1e6,
        VDD / (lad.rs * a.res[wt].0 / a.res[&T0].0) * 1e6,
        lad.ic * 1e6,
        icmp.0 * 1e6,
        icmp.1 * 1e6,
        VREF_ALLOT * 1e6,
        total.0 * 1e6,
        total.1 * 1e6
    );

    // line
    let _ = writeln!(m, "## Line\n");
    let worst = |arr: &str, corner: Option<&str>| {
        a.line
            .iter()
            .filter(|r| r.arr == arr && corner.is_none_or(|x| r.corner == x))
            .map(|r| r.shift.abs())
            .fold(0.0, f64::max)
    };
    let _ = writeln!(
        m,
        "VBB(VDD 1.3 V) − VBB(VDD 1.1 V) at −30/27/100 °C, every code, VBB {LEVEL_REF} V at 27 °C (`line.tsv`, `rails.tsv`):\n"
    );
    table_head(&mut m, &["arrangement", "worst line (mV)"], &a.corners, &["worst tracking (mV)", "coverage"]);
    let trk = a.track.iter().copied().fold(0.0, f64::max);
    for (arr, name) in [("A", "A: pair and ratio ladder on VDD"), ("C", "C: pair on VDD, Vrout = k(code)·VDD − Voff")] {
        let _ = write!(m, "| {name} | {:.1} |", worst(arr, None));
        for corner in &a.corners {
            let _ = write!(m, " {:.1} |", worst(arr, Some(corner)));
        }
        let _ = writeln!(m, " {trk:.1} | ok |");
    }
    for (rail, rr, tr, se, cvr) in &a.rails {
        let smax = se.iter().copied().fold(0.0, f64::max);
        let eps = 0.03 / ((VDD_HI - VDD_LO) * smax);
        let _ = write!(
            m,
            "| B: pair and ladder on a {rail} V rail | needs rail line regulation ≤ {:.3} V/V (|dVBB/dVrail| up to {smax:.2}) |",
            eps
        );
        for corner in &a.corners {
            let s = rr.iter().zip(se).filter(|(r, _)| &r.corner == corner).map(|(_, s)| *s).fold(0.0, f64::max);
            let _ = write!(m, " {s:.2} V/V |");
        }
        let wt = tr.iter().copied().fold(0.0, f64::max);
        let cov = match cvr {
            Ok(_) => "ok".to_string(),
            Err(e) => format!("**no**: {e}"),
        };
        let _ = writeln!(m, " {wt:.1} | {cov} |");
    }
    let _ = writeln!(m);
    let lc = a.line.iter().filter(|r| r.arr == "C").max_by(|x, y| x.shift.abs().total_cmp(&y.shift.abs())).unwrap();
    let trk_all = a.track.iter().copied().fold(0.0, f64::max) + lad.half_step;
    let left = (30.0 - trk_all).max(0.0);
    let span_t = a.all.iter().map(|t| (*t - T0).abs()).max().unwrap_or(1) as f64;
    let voff_ref = lad.taps.iter().find(|x| x.1 == a.mid && (x.0 - LEVEL_REF).abs() < 1e-9).map(|x| x.3).unwrap_or(f64::NAN);
    let rail_trk: Vec<String> = a
        .rails
        .iter()
        .map(|(r, rr, tr, _, _)| {
            let w = rr.iter().zip(tr).max_by(|x, y| x.1.total_cmp(y.1)).unwrap();
            format!("{r} V rail {:.1} mV ({} code {}; {:.1} mV with the half step)", w.1, w.0.corner, w.0.code, w.1 + lad.half_step)
        })
        .collect();
    let _ = writeln!(
        m,
        "The trip's supply sensitivity follows from the square law: with Vrout = k·VDD, dVBB/dVDD = (1 + γ)k − γ = (VBB − (γ − 1)|Vtp|)/VDD, negative for every level below 0 V — the ratio tap (A) cannot cancel it. \
         A rail (B) cancels it only as well as it is regulated, and it takes headroom from the two stacked |Vtp|: tracking then grows to {} against {trk:.1} mV on VDD. \
         **Chosen: C.** The pair keeps all of VDD; the tap's VDD slope k(code) = dVo/dVDD of the code (tt, 27 °C, quantised to the slope string) cancels the supply term, and the offset Voff, \
         a reference quantity, sets the level. Worst line {:.1} mV (code {} at {}, {} °C) with Voff ideal; the reference must hold Voff within (30 mV − that)/gain {:.2} = {:.1} mV over VDD 1.1..1.3 V, \
         i.e. Vref's line regulation better than {:.1} %/V. Its TC spread over corners adds gain × Voff × TC to VBB's slope: the {:.1} mV left of vbb_track's 30 mV over the {:.0} °C from 27 °C \
         allow {:.0} ppm/°C at Voff {:.3} V (tt, code {}, the design level). Start-up: the reference must start before OSC_ON is trusted; \
         a start-up that holds OSC_ON low until Vref is up keeps the pump off (VBB stays at 0 V, the safe side). \
         The paper's −25.5 mV/V is a comparison only: C's worst is {:.1} mV/V.\n",
        rail_trk.join(", "),
        lc.shift.abs(),
        lc.code,
        lc.corner,
        lc.t,
        lad.gain_max,
        (30.0 - lc.shift.abs()).max(0.0) / lad.gain_max,
        (30.0 - lc.shift.abs()).max(0.0) / lad.gain_max / lad.voff.1 / 1e3 / (VDD_HI - VDD_LO) * 100.0,
        left,
        span_t,
        left * 1e-3 / span_t / (lad.gain_max * voff_ref) * 1e6,
        voff_ref,
        a.mid,
        lc.shift.abs() / (VDD_HI - VDD_LO)
    );
    let _ = writeln!(m, "![line](detector/line.svg)\n");
    let inside = a.cover.steep.tc <= PAPER_TC && a.cover.shallow.tc >= PAPER_TC;
    let _ = writeln!(
        m,
        "Comparisons only, never pass marks: the paper's {PAPER_TC} mV/°C {} the codes' span at every corner; its static current {PAPER_I_UA} µA; its line {PAPER_LINE_MV_PER_V} mV/V.\n",
        if inside { "is inside" } else { "is outside" }
    );
    Ok(m)
}
