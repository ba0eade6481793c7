//! Holding the primary's figures against the second deck's, each with its tolerance and reason.

use std::fmt::Write;

use super::super::design::TC_NOM;
use super::figures::{self, coverage, coverage_margin};
use super::primary::Primary;
use super::{codes, Second, LINE_CODES, LINE_VDD};
use crate::blocks::detector::bench::vdd;
use crate::spec::measure::Measurement;

// Tolerances. "Seen" is the spread against a primary-like bench run by hand (DC sweeps of VBB
// at a 1 mV step, schematic, every corner x -30/27/100 C, codes 0, 6, 15), pre view.

/// The primary's tc_range (mV/C) and vbb_track (mV) agree with the same figures recomputed from
/// its own trip.tsv within these: the files' rounding (seen: 0). A slip in the primary's
/// arithmetic (a doubled figure, a swapped sign) shows here exactly, whatever the simulations'
/// differences.
pub const ARITH_TC_TOL: f64 = 0.005;
pub const ARITH_TRACK_TOL_MV: f64 = 0.5;
/// Trips agree within this, mV. The primary reads a DC sweep with `meas ... when`, which
/// interpolates across the sweep step where OSC_ON snaps (up to half a step, 0.5 mV at a 1 mV
/// step); the second deck's slow ramp is late by its lag (0.3 mV at tt 27 C, corrected from the
/// two ramps to about 0.1 mV; more at -30 C, where the comparator runs on nA). Seen: -0.75 to
/// +0.48 mV. A wrong LVL code moves the trip by one step (2.6-7 mV of VBB), a trip at a wrong
/// temperature by 0.4-1.2 mV/C x the error, a factor of 2 or a sign by hundreds of mV.
pub const TRIP_TOL_MV: f64 = 2.0;
/// The trimmed 27 C trip lies within half the largest LVL step (3.5 mV of VBB, design.rs) of
/// -0.4 V, plus the trip tolerance (seen: up to 2.0 mV from -0.4 V).
pub const TRIM_TOL_MV: f64 = 3.5 + TRIP_TOL_MV;
/// TCs agree within this, mV/C: the second deck's TC is the least-squares slope of three
/// points (-30, 27, 100 C), the primary's of fifteen; trip(T) bends by a few mV over the range,
/// which moves a 3-point slope against a 15-point one, plus each trip's error over 130 C
/// (seen: -0.031 to +0.009 for a TC, -0.009 to +0.021 for tc_range). A factor of 2 moves a TC
/// of -0.4..-1.2 mV/C by 0.4 mV/C at least, a swapped sign by 0.8.
pub const TC_TOL: f64 = 0.05;
/// vbb_track agrees within this, mV, either way: the second deck's figure is over three codes
/// and -30/100 C only, and its nominal TC is a 3-point slope: TC_TOL over the 73 C from 27 to
/// 100 C is 3.7 mV (seen: -1.5 to +2.3 mV). A doubled figure (5-24 mV here) moves by more.
pub const TRACK_TOL_MV: f64 = 4.0;
/// line agrees within this, mV: a difference of two trips, each within TRIP_TOL_MV, from the
/// same kind of ramp, so their lags mostly cancel (seen: -0.97 to +0.81 mV on 79-122 mV).
pub const LINE_TOL_MV: f64 = 2.0;
/// The idle current agrees within this fraction: a transient's average at the end of a 300 us
/// hold against the primary's figure at the same VBB (the primary's trip + 10 mV). I(VDD)
/// moves about 2.5 % a mV of VBB, so a primary idle read at a VBB 3 mV off shows (seen: ratio
/// 1.0000 against a DC operating point).
pub const IDLE_TOL: f64 = 0.08;
/// The generator's idle row adds this allotment to the detector's figure, uA.
pub const IDLE_ALLOT_UA: f64 = 0.507;
/// Hysteresis agrees within this, mV: the primary's is two DC trips (each within half a sweep
/// step: its figure comes in whole mV at a 1 mV step), the second deck's two crossings of a
/// slow triangle (each late by its lag, which widens it by some 0.3 mV). Seen: +0.05 to
/// +1.02 mV on 1-2 mV. A doubled 2 mV hysteresis moves by 2 mV.
pub const HYST_TOL_MV: f64 = 1.5;
/// Delays agree within this fraction: both are the time from a 10 mV step past the trip to
/// OSC_ON at VDD/2, a 2-5 us delay. The second deck's is converged in its time step (the same
/// within 3 % at a 0.3 us largest step); the hand-made primary's, at a 1 us largest step, was
/// off by up to 19 % (seen: ratio 0.81 to 1.06). A factor of 2 is far outside.
pub const DELAY_TOL: f64 = 0.30;
/// VO - VR at the trip agrees within this, mV: the primary's DC sweep reads it between the
/// points before and after OSC_ON snaps (the hysteresis step of VR, 0.6-1.2 mV, is half in
/// it); the second deck reads it as OSC_ON starts to fall (seen: +0.12 to +0.51 mV on
/// -0.15..-0.61 mV). A swapped sign of a 1 mV offset, or an offset read after the switch, shows.
pub const OFFSET_TOL_MV: f64 = 1.5;

/// One comparison: `value` (second - primary, or second / primary) within [lo, hi].
#[derive(Clone, Debug)]
pub struct Line {
    pub figure: String,
    pub corner: String,
    pub primary: f64,
    pub second: f64,
    /// `diff` (second - primary, in the figure's unit), `ratio` (second / primary), or `check`.
    pub metric: &'static str,
    pub value: f64,
    pub lo: f64,
    pub hi: f64,
    pub pass: bool,
    pub note: String,
}

impl Line {
    #[allow(clippy::too_many_arguments)]
    pub fn new(figure: &str, corner: &str, primary: f64, second: f64, metric: &'static str, value: f64, (lo, hi): (f64, f64), note: String) -> Line {
        let pass = value.is_finite() && value >= lo && value <= hi;
        Line { figure: figure.into(), corner: corner.into(), primary, second, metric, value, lo, hi, pass, note }
    }
    pub fn diff(figure: &str, corner: &str, primary: f64, second: f64, tol: f64, unit: &str) -> Line {
        Line::new(figure, corner, primary, second, "diff", second - primary, (-tol, tol), format!("primary {primary:.4} {unit}, second deck {second:.4} {unit}"))
    }
    pub fn ratio(figure: &str, corner: &str, primary: f64, second: f64, tol: f64, unit: &str) -> Line {
        Line::new(figure, corner, primary, second, "ratio", second / primary, (1.0 - tol, 1.0 + tol), format!("primary {primary:.4} {unit}, second deck {second:.4} {unit}"))
    }
    pub fn tsv(&self) -> String {
        format!(
            "{}\t{}\t{}\t{}\t{}\t{:.4}\t{}\t{}\t{}\t{}\n",
            self.figure,
            self.corner,
            self.primary,
            self.second,
            self.metric,
            self.value,
            self.lo,
            self.hi,
            if self.pass { "agree" } else { "DISAGREE" },
            self.note
        )
    }
    pub fn text(&self) -> String {
        format!(
            "  {:<8} {:<28} {:<24} {} {:>8.3} in [{:.3}, {:.3}]  {}({})",
            if self.pass { "agree" } else { "DISAGREE" },
            self.figure,
            self.corner,
            self.metric,
            self.value,
            self.lo,
            self.hi,
            if self.pass { "" } else { "<- " },
            self.note
        )
    }
}

/// The corner the specification checker reports as worst for `id`: its own `evaluate` on the
/// table's row for `id`, or, while the table measures the row without views (`tc_range`, not
/// `tc_range_pre`), on that row given the view.
pub fn checker_worst(primary: &[Measurement], id: &str) -> Option<(String, f64)> {
    let rows = crate::spec::table::committed().ok()?;
    let mine: Vec<Measurement> = primary.iter().filter(|m| m.id == id).cloned().collect();
    let (row, view) = match rows.iter().find(|r| r.measure_ids().iter().any(|(m, _)| m == id)) {
        Some(r) => (r.clone(), r.measure_ids().into_iter().find(|(m, _)| m == id)?.1),
        None => {
            let (base, view) = id.rsplit_once('_')?;
            let mut r = rows.iter().find(|r| r.id == base)?.clone();
            r.views = vec![view.to_string()];
            r.corners = crate::spec::corners::Corners::Any;
            (r, Some(view.to_string()))
        }
    };
    let out = crate::spec::eval::evaluate(&[row], &mine, &[]);
    let line = out.lines.iter().find(|l| l.view == view)?;
    line.worst.as_ref().map(|w| (w.corner.clone(), w.value))
}

/// How the corner reported as worst is found: `checker_worst` in use; a test plants others.
pub type WorstFn = dyn Fn(&[Measurement], &str) -> Option<(String, f64)>;

fn label(corner: &str, temp: i32) -> String {
    format!("{corner}_{temp}C")
}

/// Whether the second deck ran `corner` at -30, 27 and 100 C (the TC figures need all three).
pub fn full_temps(s: &Second, corner: &str) -> bool {
    let t = s.temps(corner);
    [-30, 27, 100].iter().all(|x| t.contains(x))
}

/// The second deck's TC of `code` at `corner` (3-point least squares at VDD 1.2 V), mV/C.
pub fn tc3(s: &Second, corner: &str, code: usize) -> Option<f64> {
    if !full_temps(s, corner) {
        return None;
    }
    let pts: Vec<(f64, f64)> = s.temps(corner).into_iter().filter_map(|t| Some((t as f64, s.trip(corner, t, code, vdd())? * 1e3))).collect();
    if pts.len() < 2 { None } else { figures::slope(&pts) }
}

/// The second deck's tc_range coverage point at `corner`.
pub fn tc_range(s: &Second, corner: &str) -> Option<f64> {
    let tcs: Option<Vec<f64>> = codes().into_iter().map(|c| tc3(s, corner, c)).collect();
    coverage(&tcs?)
}

/// The second deck's vbb_track at `corner`, mV (each code against its tt TC).
pub fn track(s: &Second, corner: &str) -> Option<f64> {
    let mut worst: Option<f64> = None;
    for c in codes() {
        let nom = tc3(s, "tt", c)?;
        let trips: Vec<(i32, f64)> = s.temps(corner).into_iter().filter_map(|t| Some((t, s.trip(corner, t, c, vdd())?))).collect();
        let e = figures::track(&trips, nom)?;
        worst = Some(worst.map_or(e, |w: f64| w.max(e)));
    }
    worst
}

/// Whether a VR a second deck ended with lies within the supply (50 mV either side): a run-away
/// ladder (the kit resistors' false state) shows VR far outside it.
pub fn vr_in_rails(v: f64, vdd: f64) -> bool {
    (-0.05..=vdd + 0.05).contains(&v)
}

/// The second deck's line at `corner`, `temp`, mV: the largest over the line codes.
pub fn line(s: &Second, corner: &str, temp: i32) -> Option<f64> {
    LINE_CODES.into_iter().map(|c| Some(figures::line(s.trip(corner, temp, c, LINE_VDD[0])?, s.trip(corner, temp, c, LINE_VDD[1])?))).collect::<Option<Vec<f64>>>()?.into_iter().reduce(f64::max)
}

/// The second deck's idle current at `corner`, `temp`, uA: the larger of codes 0 and 15.
pub fn idle(s: &Second, corner: &str, temp: i32) -> Option<f64> {
    LINE_CODES.iter().map(|&k| s.at(corner, temp, k, vdd())?.r.idle.map(|i| -i * 1e6)).collect::<Option<Vec<f64>>>()?.into_iter().reduce(f64::max)
}

/// The DUT of the step-and-triangle run at `corner` (TC_NOM, 27 C, VDD 1.2 V).
fn tri<'a>(s: &'a Second, corner: &str) -> Option<&'a super::deck::DutResult> {
    s.at(corner, 27, TC_NOM, vdd()).map(|p| &p.r)
}

/// Hold every primary figure against the second deck's.
pub fn compare(view: &str, p: &Primary, s: &Second, worst: &WorstFn) -> Vec<Line> {
    let mut out = vec![];
    let id = |f: &str| format!("{f}_{view}");

    // the sense, in every DUT: high above the trip, low below, in both ramps
    for pt in &s.points {
        let r = &pt.r;
        let (hi, lo) = (0.8 * pt.dut.vdd, 0.2 * pt.dut.vdd);
        let above = [r.osc_at_0, r.osc_win_top];
        let below = [r.osc_at_bottom, r.osc_win_bottom];
        let ok = above.iter().all(|v| v.is_some_and(|v| v > hi)) && below.iter().all(|v| v.is_some_and(|v| v < lo)) && r.trip.is_some();
        let f = |v: Option<f64>| v.map_or("none".to_string(), |v| format!("{v:.3}"));
        out.push(Line::new(
            "osc_sense",
            &format!("{} code {} lvl {} vdd {}", label(&pt.corner, pt.temp), pt.dut.code, pt.dut.lvl, pt.dut.vdd),
            f64::NAN,
            if ok { 1.0 } else { 0.0 },
            "check",
            if ok { 1.0 } else { f64::NAN },
            (1.0, 1.0),
            format!(
                "OSC_ON at VBB 0 V {}, at the window top {} (want > {hi:.2}); at -0.7 V {}, at the window bottom {} (want < {lo:.2}); trip {}",
                f(r.osc_at_0),
                f(r.osc_win_top),
                f(r.osc_at_bottom),
                f(r.osc_win_bottom),
                f(r.trip)
            ),
        ));
    }

    // the ladder stayed within the supply (a run-away simulation shows VR far outside it)
    for pt in &s.points {
        let vdd = pt.dut.vdd;
        let inside = |v: Option<f64>| v.is_none_or(|v| vr_in_rails(v, vdd));
        let ok = pt.r.vr_end.is_some() && inside(pt.r.vr_end) && inside(pt.r.vr_end_tri);
        out.push(Line::new(
            "vr_in_rails",
            &format!("{} code {} lvl {} vdd {}", label(&pt.corner, pt.temp), pt.dut.code, pt.dut.lvl, vdd),
            f64::NAN,
            if ok { 1.0 } else { 0.0 },
            "check",
            if ok { 1.0 } else { f64::NAN },
            (1.0, 1.0),
            format!("VR at the end of the fine ramp {:?} V, of the triangle {:?} V", pt.r.vr_end, pt.r.vr_end_tri),
        ));
    }

    let corners = s.corners();
    // trips and the trim, at the primary's trimmed codes
    for c in &corners {
        for t in s.temps(c) {
            for code in codes() {
                let Some(pt) = s.at(c, t, code, vdd()) else { continue };
                let (p1, s1) = (p.trip(c, code, t).map_or(f64::NAN, |v| v * 1e3), pt.r.trip.map_or(f64::NAN, |v| v * 1e3));
                out.push(Line::diff("trip", &format!("{} code {code} lvl {}", label(c, t), pt.dut.lvl), p1, s1, TRIP_TOL_MV, "mV"));
                if t == 27 {
                    let l = pt.r.trip.map_or(f64::NAN, figures::level);
                    out.push(Line::new("trim", &format!("{} code {code} lvl {}", label(c, t), pt.dut.lvl), p1, s1, "check", l, (0.0, TRIM_TOL_MV), format!("the trimmed 27 C trip is {l:.2} mV from -0.4 V")));
                }
            }
        }
    }
    // the primary's arithmetic: its tc_range and vbb_track against the same figures from its trip.tsv
    let (tr_id, vt_id) = (id("tc_range"), id("vbb_track"));
    for c in p.meas.iter().filter(|m| m.id == tr_id).map(|m| m.corner.clone()).collect::<Vec<_>>() {
        out.push(Line::diff(&format!("{tr_id} (trip.tsv)"), &c, p.get(&tr_id, &c), p.tc_range(&c).unwrap_or(f64::NAN), ARITH_TC_TOL, "mV/C"));
    }
    for c in p.meas.iter().filter(|m| m.id == vt_id).map(|m| m.corner.clone()).collect::<Vec<_>>() {
        out.push(Line::diff(&format!("{vt_id} (trip.tsv)"), &c, p.get(&vt_id, &c), p.track(&c).unwrap_or(f64::NAN), ARITH_TRACK_TOL_MV, "mV"));
    }
    // TCs: trip.tsv's least-squares TC against the second deck's 3-point one (full runs only)
    let tc_corners: Vec<String> = corners.iter().filter(|c| full_temps(s, c)).cloned().collect();
    let track_corners: Vec<String> = if full_temps(s, "tt") { tc_corners.clone() } else { vec![] };
    for c in &tc_corners {
        for code in codes() {
            out.push(Line::diff("tc", &format!("{c} code {code}"), p.tc(c, code).unwrap_or(f64::NAN), tc3(s, c, code).unwrap_or(f64::NAN), TC_TOL, "mV/C"));
        }
    }
    // tc_range and vbb_track, per corner
    for c in &tc_corners {
        out.push(Line::diff(&tr_id, c, p.get(&tr_id, c), tc_range(s, c).unwrap_or(f64::NAN), TC_TOL, "mV/C"));
    }
    for c in &track_corners {
        out.push(Line::diff(&vt_id, c, p.get(&vt_id, c), track(s, c).unwrap_or(f64::NAN), TRACK_TOL_MV, "mV"));
    }
    // line and idle, per corner and temperature
    let (li_id, di_id, gi_id) = (id("line"), id("detector.idle"), id("idle"));
    for c in &corners {
        for t in s.temps(c) {
            let l = label(c, t);
            out.push(Line::diff(&li_id, &l, p.get(&li_id, &l), line(s, c, t).unwrap_or(f64::NAN), LINE_TOL_MV, "mV"));
            let i2 = idle(s, c, t).unwrap_or(f64::NAN);
            out.push(Line::ratio(&di_id, &l, p.get(&di_id, &l), i2, IDLE_TOL, "uA"));
            out.push(Line::ratio(&gi_id, &l, p.get(&gi_id, &l), i2 + IDLE_ALLOT_UA, IDLE_TOL, "uA"));
            // where idle is read, the hold must have settled and kept OSC_ON low (the pump idling)
            for k in LINE_CODES {
                let Some(pt) = s.at(c, t, k, vdd()) else { continue };
                let (a, b, h) = (pt.r.idle, pt.r.idle_early, pt.r.osc_idle);
                let drift = match (a, b) {
                    (Some(a), Some(b)) => ((a - b) / a).abs(),
                    _ => f64::NAN,
                };
                let low = h.is_some_and(|h| h < 0.2 * pt.dut.vdd);
                out.push(Line::new(
                    "idle_point",
                    &format!("{l} code {k}"),
                    f64::NAN,
                    drift,
                    "check",
                    if low { drift } else { f64::NAN },
                    (0.0, IDLE_TOL / 4.0),
                    format!("I(VDD) moved {:.2} % between the last two 100 us of the hold; OSC_ON low: {low}", drift * 100.0),
                ));
            }
        }
    }
    // level at the design codes
    let lv_id = id("detector.level_tt");
    if let Some(pt) = s.points.iter().find(|x| x.level) {
        out.push(Line::diff(&lv_id, "tt_27C", p.get(&lv_id, "tt_27C"), pt.r.trip.map_or(f64::NAN, figures::level), TRIP_TOL_MV, "mV"));
    }
    // hysteresis and delays at 27 C
    let (hy_id, df_id, dr_id) = (id("detector.hyst"), id("detector.delay_fall"), id("detector.delay_rise"));
    for c in &corners {
        let Some(r) = tri(s, c) else { continue };
        if !s.temps(c).contains(&27) {
            continue;
        }
        let l = label(c, 27);
        let hyst = match (r.th_up, r.th_down) {
            (Some(u), Some(d)) => (u - d) * 1e3,
            _ => f64::NAN,
        };
        out.push(Line::diff(&hy_id, &l, p.get(&hy_id, &l), hyst, HYST_TOL_MV, "mV"));
        out.push(Line::ratio(&df_id, &l, p.get(&df_id, &l), r.delay_fall.map_or(f64::NAN, |d| d * 1e6), DELAY_TOL, "us"));
        out.push(Line::ratio(&dr_id, &l, p.get(&dr_id, &l), r.delay_rise.map_or(f64::NAN, |d| d * 1e6), DELAY_TOL, "us"));
    }
    // comparator offset, wherever the primary reports it (TC_NOM, VDD 1.2 V)
    let of_id = id("detector.cmp_offset");
    for m in p.meas.iter().filter(|m| m.id == of_id) {
        let (c, t) = match m.corner.split_once('_') {
            Some((c, t)) => (c.to_string(), t.trim_end_matches('C').parse::<i32>().unwrap_or(27)),
            None => (m.corner.clone(), 27),
        };
        if !s.temps(&c).contains(&t) {
            continue; // a corner this run did not simulate
        }
        let v = s.at(&c, t, TC_NOM, vdd()).and_then(|x| Some((x.r.vo? - x.r.vr?) * 1e3)).unwrap_or(f64::NAN);
        out.push(Line::diff(&of_id, &m.corner, m.value, v, OFFSET_TOL_MV, "mV"));
    }

    // the worst corners
    let cs = corners.clone();
    let per_corner = |f: &dyn Fn(&str) -> Option<f64>| -> Vec<(String, f64)> { cs.iter().filter_map(|c| Some((c.clone(), f(c)?))).collect() };
    let per_label = |f: &dyn Fn(&str, i32) -> Option<f64>| -> Vec<(String, f64)> { cs.iter().flat_map(|c| s.temps(c).into_iter().filter_map(move |t| Some((label(c, t), f(c, t)?)))).collect() };
    // tc_range: the least margin is the worst
    let tr: Vec<(String, f64)> = per_corner(&|c| tc_range(s, c).map(|v| -coverage_margin(v)));
    if !tr.is_empty() {
        out.extend(worst_line(&p.meas, &tr_id, &tr, worst, TC_TOL, "margin inside -1.2..-0.4, negated"));
    }
    let vt = per_corner(&|c| track(s, c));
    if !vt.is_empty() {
        out.extend(worst_line(&p.meas, &vt_id, &vt, worst, TRACK_TOL_MV, "mV"));
    }
    out.extend(worst_line(&p.meas, &li_id, &per_label(&|c, t| line(s, c, t)), worst, LINE_TOL_MV, "mV"));
    // idle: the generator's row (the detector's figure plus the allotment) is the table's
    let id_vals = per_label(&|c, t| idle(s, c, t).map(|i| i + IDLE_ALLOT_UA));
    let idle_tol = id_vals.iter().map(|x| x.1).fold(0.0, f64::max) * IDLE_TOL;
    out.extend(worst_line(&p.meas, &gi_id, &id_vals, worst, idle_tol, "uA"));
    out
}

/// The checker's worst corner for `id` against the second deck's own ranking (`second`: the
/// second deck's figure per corner, larger is worse): its value at the checker's corner must
/// come within `tol` of its own worst.
pub fn worst_line(primary: &[Measurement], id: &str, second: &[(String, f64)], worst: &WorstFn, tol: f64, unit: &str) -> Option<Line> {
    let (w, _) = worst(primary, id)?;
    let ran = |c: &str| second.iter().any(|(x, _)| x.split('_').next() == c.split('_').next());
    if !ran(&w) {
        return None; // the checker's worst is at a corner this run did not simulate
    }
    let at_w = second.iter().find(|(c, _)| *c == w).map(|x| x.1).unwrap_or(f64::NAN);
    let (c2, max2) = second.iter().cloned().fold((String::new(), f64::NEG_INFINITY), |a, b| if b.1 > a.1 { b } else { a });
    Some(Line::new(
        &format!("{id} worst"),
        &w,
        at_w,
        max2,
        "diff",
        at_w - max2,
        (-tol, 0.0),
        format!("checker's worst corner {w}: second deck {at_w:.4} {unit} there; its own worst is {c2} ({max2:.4} {unit})"),
    ))
}

/// The second deck's every DUT, one line each (for the reader; not compared).
pub fn second_tsv(s: &Second) -> String {
    let mut o = String::from("corner\ttemp\tcode\tlvl\tvdd\tlevel_dut\tcoarse_V\ttrip_V\tvo_V\tvr_V\tidle_uA\tidle_early_uA\tdelay_fall_us\tdelay_rise_us\tth_down_V\tth_up_V\n");
    let f = |v: Option<f64>, k: f64| v.map_or("nan".to_string(), |v| format!("{}", v * k));
    for p in &s.points {
        let r = &p.r;
        let _ = writeln!(
            o,
            "{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}",
            p.corner,
            p.temp,
            p.dut.code,
            p.dut.lvl,
            p.dut.vdd,
            p.level as u8,
            f(r.coarse, 1.0),
            f(r.trip, 1.0),
            f(r.vo, 1.0),
            f(r.vr, 1.0),
            f(r.idle, -1e6),
            f(r.idle_early, -1e6),
            f(r.delay_fall, 1e6),
            f(r.delay_rise, 1e6),
            f(r.th_down, 1.0),
            f(r.th_up, 1.0)
        );
    }
    o
}

#[cfg(test)]
mod tests {
    //! The comparison on figures shaped like the detector's (tt and ss, -30/27/100 C, codes 0,
    //! 6 and 15): it agrees on consistent figures and disagrees, each case printed, on every
    //! planted error: a doubled figure, a TC with its sign swapped or doubled, a trip at the
    //! wrong temperature, a swapped OSC_ON sense, and the best corner reported as the worst.
    use super::super::deck::{Dut, DutResult};
    use super::super::primary::Trip;
    use super::super::Point;
    use super::*;

    const CORNERS: [&str; 2] = ["tt", "ss"];
    const TEMPS: [i32; 3] = [-30, 27, 100];

    fn tc_of(corner: &str, code: usize) -> f64 {
        let tt = match code {
            0 => -0.02,
            6 => -0.85,
            _ => -1.45,
        };
        if corner == "ss" { tt * 1.08 - 0.02 } else { tt }
    }
    fn lvl_of(code: usize) -> usize {
        [117, 83, 55][codes().iter().position(|c| *c == code).unwrap()]
    }
    /// The trip, V: the TC line through -0.4 V at 27 C, with a slight bow (so a 3-point slope
    /// differs a little from a 15-point one), moved by the supply (the line figure).
    fn trip_of(corner: &str, code: usize, t: i32, vdd: f64) -> f64 {
        let dt = (t - 27) as f64;
        let half_line = if corner == "ss" { 37.0 } else { 30.0 } + 0.05 * t as f64;
        (-400.0 + tc_of(corner, code) * dt + 2e-4 * dt * dt - half_line * (vdd - 1.2) / 0.1) / 1e3
    }
    fn idle_of(corner: &str, code: usize, t: i32) -> f64 {
        (if corner == "ss" { 0.15 } else { 0.2 }) + 0.0005 * t as f64 + if code == 0 { 0.01 } else { 0.0 }
    }

    fn m(id: &str, corner: &str, value: f64) -> Measurement {
        Measurement { id: id.into(), corner: corner.into(), value, origin: "test".into() }
    }

    /// A consistent pair: the primary's figures computed from the same trips by the primary's
    /// rules (15 temperatures), the second deck's at three.
    fn fixture() -> (Primary, Second) {
        let mut p = Primary::default();
        let mut s = Second::default();
        let all_temps: Vec<i32> = (-30..=100).step_by(10).chain([27]).collect();
        for c in CORNERS {
            for code in codes() {
                for &t in &all_temps {
                    p.trips.push(Trip { corner: c.into(), code, lvl: lvl_of(code), temp: t, trip: trip_of(c, code, t, 1.2) });
                }
            }
        }
        for c in CORNERS {
            let tcs: Vec<f64> = codes().iter().map(|&k| p.tc(c, k).unwrap()).collect();
            p.meas.push(m("tc_range_pre", c, coverage(&tcs).unwrap()));
            let track = codes()
                .iter()
                .map(|&k| {
                    let tr: Vec<(i32, f64)> = all_temps.iter().map(|&t| (t, trip_of(c, k, t, 1.2))).collect();
                    figures::track(&tr, p.tc("tt", k).unwrap()).unwrap()
                })
                .fold(0.0, f64::max);
            p.meas.push(m("vbb_track_pre", c, track));
            for t in TEMPS {
                let l = label(c, t);
                let line = codes().iter().map(|&k| figures::line(trip_of(c, k, t, 1.1), trip_of(c, k, t, 1.3))).fold(0.0, f64::max);
                p.meas.push(m("line_pre", &l, line));
                let i = idle_of(c, 0, t).max(idle_of(c, 15, t));
                p.meas.push(m("detector.idle_pre", &l, i));
                p.meas.push(m("idle_pre", &l, i + IDLE_ALLOT_UA));
                for code in codes() {
                    for vdd in [1.2, 1.1, 1.3] {
                        let trip = trip_of(c, code, t, vdd) - 0.0003;
                        let mut r = DutResult {
                            coarse: Some(trip - 0.004),
                            osc_at_0: Some(vdd),
                            osc_at_bottom: Some(0.0),
                            trip: Some(trip),
                            vo: Some(0.5),
                            vr: Some(0.5004),
                            osc_win_top: Some(vdd),
                            osc_win_bottom: Some(0.0),
                            vr_end: Some(0.5),
                            idle: Some(-idle_of(c, code, t) * 1.01e-6),
                            idle_early: Some(-idle_of(c, code, t) * 1.011e-6),
                            osc_idle: Some(0.0),
                            ..Default::default()
                        };
                        if code == TC_NOM && t == 27 && vdd == 1.2 {
                            (r.delay_fall, r.delay_rise, r.th_down, r.th_up) = (Some(31e-6), Some(44e-6), Some(trip - 0.0002), Some(trip + 0.0021));
                        }
                        s.points.push(Point { corner: c.into(), temp: t, dut: Dut { code, lvl: lvl_of(code), vdd, idle_vbb: None }, level: false, r });
                    }
                }
            }
            p.meas.push(m("detector.hyst_pre", &label(c, 27), 2.0));
            p.meas.push(m("detector.delay_fall_pre", &label(c, 27), 30.0));
            p.meas.push(m("detector.delay_rise_pre", &label(c, 27), 45.0));
        }
        p.meas.push(m("detector.cmp_offset_pre", "tt_27C", -0.2));
        p.meas.push(m("detector.level_tt_pre", "tt_27C", 79.5));
        let r = DutResult { trip: Some(-0.3203), ..s.at("tt", 27, TC_NOM, 1.2).unwrap().r.clone() };
        s.points.push(Point { corner: "tt".into(), temp: 27, dut: Dut { code: TC_NOM, lvl: 64, vdd: 1.2, idle_vbb: None }, level: true, r });
        (p, s)
    }

    fn disagree(lines: &[Line]) -> Vec<String> {
        lines.iter().filter(|l| !l.pass).map(|l| format!("{} {}", l.figure, l.corner)).collect()
    }

    #[test]
    fn consistent_figures_agree() {
        let (p, s) = fixture();
        let lines = compare("pre", &p, &s, &checker_worst);
        for l in &lines {
            println!("{}", l.text());
        }
        assert!(disagree(&lines).is_empty(), "{:?}", disagree(&lines));
        let worst: Vec<&str> = lines.iter().filter(|l| l.figure.ends_with("worst")).map(|l| l.figure.as_str()).collect();
        assert_eq!(worst, ["tc_range_pre worst", "vbb_track_pre worst", "line_pre worst", "idle_pre worst"]);
        for f in ["osc_sense", "vr_in_rails", "tc_range_pre (trip.tsv)", "vbb_track_pre (trip.tsv)", "trip", "trim", "tc", "tc_range_pre", "vbb_track_pre", "line_pre", "detector.idle_pre", "idle_pre", "idle_point", "detector.level_tt_pre", "detector.hyst_pre", "detector.delay_fall_pre", "detector.delay_rise_pre", "detector.cmp_offset_pre"] {
            assert!(lines.iter().any(|l| l.figure == f), "a comparison of {f}");
        }
    }

    fn planted(what: &str, edit: impl Fn(&mut Primary, &mut Second), want: &str) {
        let (mut p, mut s) = fixture();
        edit(&mut p, &mut s);
        let bad = disagree(&compare("pre", &p, &s, &checker_worst));
        let caught = bad.iter().any(|b| b.starts_with(want));
        println!("xcheck just past: {what} -> {}", if caught { "CAUGHT" } else { "MISSED" });
        assert!(caught, "{what}: expected '{want}' to disagree, got {bad:?}");
    }

    fn scale(p: &mut Primary, id: &str, corner: &str, k: f64) {
        p.meas.iter_mut().filter(|x| x.id == id && x.corner == corner).for_each(|x| x.value *= k);
    }

    /// The primary's tc_range recomputed from its own TCs changed by `f` (a bug in its TC).
    fn tc_range_from(p: &mut Primary, corner: &str, f: fn(f64) -> f64) {
        let tcs: Vec<f64> = codes().iter().map(|&k| f(p.tc(corner, k).unwrap())).collect();
        let v = coverage(&tcs).unwrap();
        p.meas.iter_mut().filter(|x| x.id == "tc_range_pre" && x.corner == corner).for_each(|x| x.value = v);
    }

    #[test]
    fn planted_errors_are_caught() {
        planted("line reported 2x", |p, _| scale(p, "line_pre", "ss_100C", 2.0), "line_pre ss_100C");
        planted("line reported 0.5x", |p, _| scale(p, "line_pre", "tt_-30C", 0.5), "line_pre tt_-30C");
        planted("detector idle reported 2x", |p, _| scale(p, "detector.idle_pre", "tt_27C", 2.0), "detector.idle_pre tt_27C");
        planted("idle allotment left out", |p, _| p.meas.iter_mut().filter(|x| x.id == "idle_pre").for_each(|x| x.value -= IDLE_ALLOT_UA), "idle_pre tt_27C");
        planted("vbb_track reported 2x", |p, _| scale(p, "vbb_track_pre", "ss", 2.0), "vbb_track_pre ss");
        planted("TC doubled in the primary's tc_range", |p, _| tc_range_from(p, "tt", |t| 2.0 * t), "tc_range_pre tt");
        planted("TC with its sign swapped in the primary's tc_range", |p, _| tc_range_from(p, "ss", |t| -t), "tc_range_pre ss");
        planted(
            "vbb_track against a swapped-sign nominal TC",
            |p, _| {
                let tr: Vec<(i32, f64)> = (-30..=100).step_by(10).chain([27]).map(|t| (t, trip_of("ss", 15, t, 1.2))).collect();
                let v = figures::track(&tr, -p.tc("tt", 15).unwrap()).unwrap();
                p.meas.iter_mut().filter(|x| x.id == "vbb_track_pre" && x.corner == "ss").for_each(|x| x.value = v);
            },
            "vbb_track_pre ss",
        );
        planted(
            "trip.tsv's temperatures reversed (the TC's sign swapped)",
            |p, _| p.trips.iter_mut().filter(|x| x.corner == "tt" && x.code == 15).for_each(|x| x.temp = 54 - x.temp),
            "tc tt code 15",
        );
        planted(
            "trip.tsv's TC doubled (every trip twice as far from its 27 C value)",
            |p, _| {
                let t27 = p.trip("ss", 6, 27).unwrap();
                p.trips.iter_mut().filter(|x| x.corner == "ss" && x.code == 6).for_each(|x| x.trip = t27 + 2.0 * (x.trip - t27));
            },
            "tc ss code 6",
        );
        planted("a trip 2.5 mV off, just past the 2 mV band", |p, _| p.trips.iter_mut().filter(|x| x.corner == "ss" && x.code == 6 && x.temp == 100).for_each(|x| x.trip -= 0.0025), "trip ss_100C code 6");
        planted("hysteresis reported 2x", |p, _| scale(p, "detector.hyst_pre", "tt_27C", 2.0), "detector.hyst_pre tt_27C");
        planted("fall delay reported 2x", |p, _| scale(p, "detector.delay_fall_pre", "ss_27C", 2.0), "detector.delay_fall_pre ss_27C");
        planted("rise delay reported 0.5x", |p, _| scale(p, "detector.delay_rise_pre", "tt_27C", 0.5), "detector.delay_rise_pre tt_27C");
        planted("comparator offset reported 10x with its sign swapped (2 mV)", |p, _| scale(p, "detector.cmp_offset_pre", "tt_27C", -10.0), "detector.cmp_offset_pre tt_27C");
        planted("level at the design codes reported 2x", |p, _| scale(p, "detector.level_tt_pre", "tt_27C", 2.0), "detector.level_tt_pre tt_27C");
        planted(
            "OSC_ON sense swapped (low above the trip, high below)",
            |_, s| {
                let r = &mut s.points[4].r;
                (r.osc_at_0, r.osc_at_bottom, r.osc_win_top, r.osc_win_bottom) = (Some(0.0), Some(1.2), Some(0.0), Some(1.2));
            },
            "osc_sense tt_-30C code 6",
        );
        planted("a simulation whose ladder ran away (VR at kV)", |_, s| s.points[7].r.vr_end = Some(4933.0), "vr_in_rails tt_-30C code 15");
        planted("tc_range reported with a swapped sign, against the primary's own trip.tsv", |p, _| scale(p, "tc_range_pre", "ss", -1.0), "tc_range_pre (trip.tsv) ss");
        planted("vbb_track reported 1.1x, against the primary's own trip.tsv", |p, _| scale(p, "vbb_track_pre", "ss", 1.1), "vbb_track_pre (trip.tsv) ss");
        planted("a trim that misses -0.4 V by two LVL steps", |_, s| s.points.iter_mut().filter(|x| x.corner == "ss" && x.temp == 27 && x.dut.code == 0).for_each(|x| x.r.trip = Some(-0.409)), "trim ss_27C code 0");
        planted("a primary figure missing", |p, _| p.meas.retain(|x| !(x.id == "line_pre" && x.corner == "ss_27C")), "line_pre ss_27C");
        planted("idle read where the current is still moving", |_, s| s.points.iter_mut().filter(|x| x.corner == "tt" && x.temp == 100).for_each(|x| x.r.idle_early = x.r.idle.map(|i| i * 0.9)), "idle_point tt_100C code 0");
        planted("idle read with OSC_ON high (the pump running)", |_, s| s.points.iter_mut().filter(|x| x.corner == "ss" && x.temp == -30).for_each(|x| x.r.osc_idle = Some(1.2)), "idle_point ss_-30C code 15");
    }

    #[test]
    fn best_corner_reported_as_worst_is_caught() {
        // a checker that reports the best corner: the largest margin
        let best: &WorstFn = &|p: &[Measurement], id: &str| {
            let mine = p.iter().filter(|m| m.id == id);
            let pick = if id.starts_with("tc_range") { mine.max_by(|a, b| coverage_margin(a.value).total_cmp(&coverage_margin(b.value))) } else { mine.min_by(|a, b| a.value.total_cmp(&b.value)) };
            pick.map(|m| (m.corner.clone(), m.value))
        };
        let (p, s) = fixture();
        let bad = disagree(&compare("pre", &p, &s, best));
        for fig in ["tc_range_pre worst", "vbb_track_pre worst", "line_pre worst", "idle_pre worst"] {
            let caught = bad.iter().any(|b| b.starts_with(fig));
            println!("xcheck just past: best corner reported as worst for {fig} -> {}", if caught { "CAUGHT" } else { "MISSED" });
            assert!(caught, "{fig}: {bad:?}");
        }
    }

    #[test]
    fn checker_worst_reads_the_tables_rule() {
        // tc_range: least margin inside -1.2..-0.4; line: the largest
        let p = vec![m("tc_range_pre", "tt", -0.7), m("tc_range_pre", "ss", -0.45), m("tc_range_pre", "ff", -1.1), m("line_pre", "tt_27C", 20.0), m("line_pre", "ss_100C", 25.0)];
        assert_eq!(checker_worst(&p, "tc_range_pre").unwrap().0, "ss");
        assert_eq!(checker_worst(&p, "line_pre").unwrap().0, "ss_100C");
        assert_eq!(checker_worst(&p, "detector.hyst_pre"), None, "no table row, no worst");
    }
}
