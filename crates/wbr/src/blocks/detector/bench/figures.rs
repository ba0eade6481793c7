//! The benches' tables (tsv, for the report) and figures (`measure.tsv`, for `wbr check`), one
//! folder per bench under `DIR/<view>/`: `trip/`, `line/`, `idle/`, `cmp/`, `mc/`.

use std::fmt::Write;
use std::fs;
use std::path::PathBuf;

use super::calc::{coverage_point, ls_slope, max_all, sigma, track_mv};
use super::{LINE_VDDS, MC_TEMPS, PUMP_WELL_IDLE_UA, TC_SPAN, cmp, trip};
use crate::blocks::detector::design::{TC_NOM, VBB_TARGET};

pub struct Figures {
    pub view: String,
    pub base: PathBuf,
    pub corners: Vec<String>,
    /// The design's TC codes, and those the trim-and-trip decks ran (every one, or in the short
    /// form after extraction the ends and the design code: `bench::codes_run`).
    pub codes: usize,
    pub run: Vec<usize>,
    pub temps: Vec<i32>,
}

/// A number with `d` decimals, `nan` when not measured.
fn f(v: f64, d: usize) -> String {
    if v.is_finite() { format!("{v:.d$}") } else { "nan".into() }
}

/// (T, trip) over the TC's span.
fn span(found: &trip::Found) -> Vec<(f64, f64)> {
    found.trips.iter().filter(|(t, _)| (TC_SPAN.0..=TC_SPAN.1).contains(t)).map(|&(t, v)| (t as f64, v)).collect()
}

/// A code's TC, mV/C: the least-squares slope of its trip over -30..100 C.
pub fn tc_of(found: &trip::Found) -> f64 {
    1e3 * ls_slope(&span(found))
}

type Trips = [(String, usize, trip::Found)];

impl Figures {
    fn write(&self, bench: &str, files: &[(&str, &str)]) -> Result<(), String> {
        let dir = self.base.join(bench);
        fs::create_dir_all(&dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
        for (name, text) in files {
            fs::write(dir.join(name), text).map_err(|e| format!("cannot write {}: {e}", dir.join(name).display()))?;
        }
        println!("  wrote {}/{{{}}}", dir.display(), files.iter().map(|x| x.0).collect::<Vec<_>>().join(","));
        Ok(())
    }

    fn found<'a>(trips: &'a Trips, corner: &str, code: usize) -> Option<&'a trip::Found> {
        trips.iter().find(|(c, k, _)| c == corner && *k == code).map(|x| &x.2)
    }

    /// Each code's TC at tt (this view): the programmed line's slope.
    fn tc_nom(&self, trips: &Trips) -> Vec<f64> {
        (0..self.codes).map(|k| Self::found(trips, "tt", k).map(tc_of).unwrap_or(f64::NAN)).collect()
    }

    /// trip.tsv, tc.tsv; tc_range, vbb_track (per corner), detector.level_tt (tt 27 C).
    pub fn trip(&self, trips: &Trips) -> Result<(), String> {
        let v = &self.view;
        let tc_nom = self.tc_nom(trips);
        let mut trip_tsv = String::from("corner\tcode\tlvl\ttemp\ttrip_V\n");
        let mut tc_tsv = String::from("corner\tcode\tlvl\tuntrimmed_V\ttrip27_V\ttc_mV_per_C\ttc_nom_mV_per_C\ttrack_mV\n");
        let mut meas = String::new();
        println!("trim and trip ({v}): TC of each code, mV/C (LVL code trimmed at 27 C)");
        if tc_nom.iter().all(|x| x.is_nan()) {
            println!("  NOTE: no tt trips: vbb_track (and the Monte Carlo tracking) need each code's TC at tt, so they read nan");
        }
        for corner in &self.corners {
            let (mut tcs, mut tracks) = (vec![], vec![]);
            let mut row = format!("  {corner:<3}");
            for &code in &self.run {
                let Some(fd) = Self::found(trips, corner, code) else {
                    tcs.push(f64::NAN);
                    tracks.push(f64::NAN);
                    let _ = write!(row, " {:>6}", "-");
                    continue;
                };
                let lvl = fd.lvl.map(|l| l.to_string()).unwrap_or("-".into());
                for &(t, tr) in &fd.trips {
                    let _ = writeln!(trip_tsv, "{corner}\t{code}\t{lvl}\t{t}\t{}", f(tr, 4));
                }
                let tc = tc_of(fd);
                let track = track_mv(&span(fd), fd.trip_at(27), tc_nom[code]);
                let _ = writeln!(tc_tsv, "{corner}\t{code}\t{lvl}\t{}\t{}\t{}\t{}\t{}", f(fd.untrimmed, 4), f(fd.trip_at(27), 4), f(tc, 4), f(tc_nom[code], 4), f(track, 2));
                let _ = write!(row, " {:>6}", f(tc, 3));
                tcs.push(tc);
                tracks.push(track);
            }
            let range = coverage_point(&tcs);
            let track = max_all(tracks.iter().copied());
            let _ = writeln!(meas, "tc_range_{v}\t{corner}\t{}", f(range, 4));
            let _ = writeln!(meas, "vbb_track_{v}\t{corner}\t{}", f(track, 2));
            println!("{row}\n      coverage point {} mV/C, vbb_track {} mV", f(range, 3), f(track, 2));
        }
        if let Some(fd) = Self::found(trips, "tt", TC_NOM) {
            let level = 1e3 * (fd.untrimmed - VBB_TARGET).abs();
            let _ = writeln!(meas, "detector.level_tt_{v}\ttt_27C\t{}", f(level, 2));
            println!(
                "  tt 27 C, TC code {TC_NOM}: untrimmed trip {} V at LVL_NOM, |off {VBB_TARGET} V| = {} mV; trimmed LVL code {} (trip {} V)",
                f(fd.untrimmed, 4),
                f(level, 2),
                fd.lvl.map(|l| l.to_string()).unwrap_or("-".into()),
                f(fd.trip_at(27), 4)
            );
            if fd.lvl != Some(crate::blocks::detector::design::LVL_NOM) {
                println!("  NOTE: LVL_NOM (design.rs) is {}; the trim at tt 27 C chose {:?}", crate::blocks::detector::design::LVL_NOM, fd.lvl);
            }
        }
        self.write("trip", &[("measure.tsv", &meas), ("trip.tsv", &trip_tsv), ("tc.tsv", &tc_tsv)])
    }

    /// line.tsv; line (per corner and temperature): max over codes of |trip(1.3) - trip(1.1)|.
    pub fn line(&self, trips: &Trips) -> Result<(), String> {
        let v = &self.view;
        let (lo, hi) = (LINE_VDDS[0], LINE_VDDS[1]);
        let mut tsv = format!("corner\tcode\tlvl\ttemp\ttrip_{lo}V_V\ttrip_{hi}V_V\tdelta_mV\n");
        let mut meas = String::new();
        println!("line ({v}): max over codes of |trip(VDD {hi}) - trip(VDD {lo})|, mV");
        for corner in &self.corners {
            let mut row = format!("  {corner:<3}");
            for &t in &self.temps {
                let mut deltas = vec![];
                for &code in &self.run {
                    let Some(fd) = Self::found(trips, corner, code) else {
                        deltas.push(f64::NAN);
                        continue;
                    };
                    let (a, b) = (fd.line_at(t, lo), fd.line_at(t, hi));
                    let d = 1e3 * (b - a).abs();
                    let lvl = fd.lvl.map(|l| l.to_string()).unwrap_or("-".into());
                    let _ = writeln!(tsv, "{corner}\t{code}\t{lvl}\t{t}\t{}\t{}\t{}", f(a, 4), f(b, 4), f(d, 2));
                    deltas.push(d);
                }
                let m = max_all(deltas);
                let _ = writeln!(meas, "line_{v}\t{corner}_{t}C\t{}", f(m, 2));
                let _ = write!(row, "  {t} C: {}", f(m, 2));
            }
            println!("{row}");
        }
        self.write("line", &[("measure.tsv", &meas), ("line.tsv", &tsv)])
    }

    /// idle.tsv; detector.idle (the larger of codes 0 and 15 at their trimmed codes) and idle
    /// (that plus the pump's and the well's share).
    pub fn idle(&self, trips: &Trips) -> Result<(), String> {
        let v = &self.view;
        let mut tsv = String::from("corner\tcode\tlvl\ttemp\tvbb_V\tidd_uA\tosc_V\tvo_V\tvr_V\n");
        let mut meas = String::new();
        let ends = [0, self.codes - 1];
        println!("idle ({v}): detector I(VDD) at VBB {} mV past the trip, larger of TC codes {ends:?}, uA (+ {PUMP_WELL_IDLE_UA} uA pump and well share)", trip::IDLE_PAST_V * 1e3);
        for corner in &self.corners {
            let mut row = format!("  {corner:<3}");
            for &t in &self.temps {
                let mut worst = vec![];
                for &code in &self.run {
                    let Some(fd) = Self::found(trips, corner, code) else {
                        if ends.contains(&code) {
                            worst.push(f64::NAN);
                        }
                        continue;
                    };
                    let lvl = fd.lvl.map(|l| l.to_string()).unwrap_or("-".into());
                    let i = fd.idle_at(t);
                    // an idle point with OSC_ON high (or a missing trip) is no idle point
                    // (nor one on a spurious operating point: VR far below any code's)
                    let ua = i
                        .filter(|i| i.osc < super::vdd() / 2.0 && i.vr >= super::deck::VR_SANE && fd.trip_at(t).is_finite())
                        .map(|i| i.ua)
                        .unwrap_or(f64::NAN);
                    if let Some(i) = i {
                        let _ = writeln!(tsv, "{corner}\t{code}\t{lvl}\t{t}\t{}\t{}\t{}\t{}\t{}", f(i.vbb, 4), f(i.ua, 4), f(i.osc, 3), f(i.vo, 4), f(i.vr, 4));
                    }
                    if ends.contains(&code) {
                        worst.push(ua);
                    }
                }
                let m = max_all(worst);
                let _ = writeln!(meas, "detector.idle_{v}\t{corner}_{t}C\t{}", f(m, 4));
                let _ = writeln!(meas, "idle_{v}\t{corner}_{t}C\t{}", f(m + PUMP_WELL_IDLE_UA, 4));
                let _ = write!(row, "  {t} C: {}", f(m, 3));
            }
            println!("{row}");
        }
        self.write("idle", &[("measure.tsv", &meas), ("idle.tsv", &tsv)])
    }

    /// mc.tsv; the Monte Carlo figures at `tt_mc<N>`.
    pub fn mc(&self, trips: &Trips, runs: &[(u32, trip::Found)], n: u32) -> Result<(), String> {
        let tc_nom = Self::found(trips, "tt", TC_NOM).map(tc_of).unwrap_or(f64::NAN);
        let mut tsv = String::from("seed\tlvl\tuntrimmed_V");
        for t in MC_TEMPS {
            let _ = write!(tsv, "\ttrip_{t}C_V");
        }
        tsv += "\ttc_mV_per_C\ttrack_mV\n";
        let (mut levels, mut tcs, mut tracks) = (vec![], vec![], vec![]);
        for seed in 1..=n {
            let Some((_, fd)) = runs.iter().find(|(s, _)| *s == seed) else {
                levels.push(f64::NAN);
                tcs.push(f64::NAN);
                tracks.push(f64::NAN);
                let _ = writeln!(tsv, "{seed}\tnan");
                continue;
            };
            let tc = tc_of(fd);
            let track = track_mv(&span(fd), fd.trip_at(27), tc_nom);
            let _ = write!(tsv, "{seed}\t{}\t{}", fd.lvl.map(|l| l.to_string()).unwrap_or("-".into()), f(fd.untrimmed, 4));
            for t in MC_TEMPS {
                let _ = write!(tsv, "\t{}", f(fd.trip_at(t), 4));
            }
            let _ = writeln!(tsv, "\t{}\t{}", f(tc, 4), f(track, 2));
            levels.push(1e3 * fd.untrimmed);
            tcs.push(tc);
            tracks.push(track);
        }
        let label = format!("tt_mc{n}");
        let (ls, ts, tr) = (sigma(&levels), sigma(&tcs), max_all(tracks));
        let meas = format!(
            "detector.mc_level_sigma_pre\t{label}\t{}\ndetector.mc_tc_sigma_pre\t{label}\t{}\ndetector.mc_track_pre\t{label}\t{}\n",
            f(ls, 2),
            f(ts, 4),
            f(tr, 2)
        );
        println!(
            "Monte Carlo ({n} runs, TC code {TC_NOM}): untrimmed level sigma {} mV, TC sigma {} mV/C, worst tracking {} mV (tt TC_nom {} mV/C)",
            f(ls, 2),
            f(ts, 4),
            f(tr, 2),
            f(tc_nom, 4)
        );
        self.write("mc", &[("measure.tsv", &meas), ("mc.tsv", &tsv)])
    }

    /// cmp.tsv; hysteresis, delays, offset, and (schematic) the comparator's current.
    pub fn cmp(&self, found: &[(String, i32, cmp::Found)], alone: bool) -> Result<(), String> {
        let v = &self.view;
        let mut tsv = String::from("corner\ttemp\tdown_V\tup_V\thyst_mV\toffset_mV\tdelay_fall_us\tchatter_fall_us\tdelay_rise_us\tchatter_rise_us\ticmp_uA\n");
        let mut meas = String::new();
        println!("comparator ({v}, TC code {TC_NOM}): hysteresis mV, offset mV, delays fall/rise us (a second edge: chatter){}", if alone { ", comparator current uA" } else { "" });
        for corner in &self.corners {
            for &t in &self.temps {
                let label = format!("{corner}_{t}C");
                let c = found.iter().find(|(k, tt, _)| k == corner && *tt == t).map(|x| &x.2);
                let nan = f64::NAN;
                let (hyst, off, df, dr, icmp) = match c {
                    Some(c) => (1e3 * (c.up - c.dn), 1e3 * c.offset, 1e6 * c.fall.0, 1e6 * c.rise.0, c.icmp_ua),
                    None => (nan, nan, nan, nan, nan),
                };
                let second = |x: Option<f64>| x.map(|s| f(1e6 * s, 3)).unwrap_or("-".into());
                if let Some(c) = c {
                    let _ = writeln!(
                        tsv,
                        "{corner}\t{t}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}",
                        f(c.dn, 4),
                        f(c.up, 4),
                        f(hyst, 2),
                        f(off, 2),
                        f(df, 3),
                        second(c.fall.1),
                        f(dr, 3),
                        second(c.rise.1),
                        f(icmp, 4)
                    );
                }
                for (id, val, d) in [("hyst", hyst, 2), ("delay_fall", df, 3), ("delay_rise", dr, 3), ("cmp_offset", off, 2)] {
                    let _ = writeln!(meas, "detector.{id}_{v}\t{label}\t{}", f(val, d));
                }
                if alone {
                    let _ = writeln!(meas, "detector.cmp_current_pre\t{label}\t{}", f(icmp, 4));
                }
                let chatter = c.map(|c| c.fall.1.is_some() || c.rise.1.is_some()).unwrap_or(false);
                println!(
                    "  {label:<10} hyst {:>6}  offset {:>7}  delay fall {:>7} rise {:>7}{}{}",
                    f(hyst, 2),
                    f(off, 2),
                    f(df, 3),
                    f(dr, 3),
                    if alone { format!("  Icmp {}", f(icmp, 4)) } else { String::new() },
                    if chatter { "  (chatter)" } else { "" }
                );
            }
        }
        self.write("cmp", &[("measure.tsv", &meas), ("cmp.tsv", &tsv)])
    }
}
