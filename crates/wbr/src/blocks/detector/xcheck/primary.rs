//! What the primary bench wrote, as the cross-check reads it: every `measure.tsv` and every
//! `trip.tsv` under `DIR/bench/<view>/`.
//!
//! trip.tsv: a header line naming the columns (`corner code lvl temp trip_V`; an optional
//! `vdd` column keeps only the VDD 1.2 V lines), then one trip a line. The corner is a model
//! section (`tt`) or a corner label (`tt_27C`): its section is what is kept. The trimmed LVL
//! code of a TC code at a corner is the one its temperature sweep ran at: of the LVL codes the
//! file lists for it, the one with trips at the most temperatures (on a tie, the one whose 27 C
//! trip is nearest the design level, the trim's own rule).

use std::path::{Path, PathBuf};

use crate::spec::measure::{self, Measurement};

/// One line of trip.tsv.
#[derive(Clone, Debug, PartialEq)]
pub struct Trip {
    /// Model section (`tt`).
    pub corner: String,
    pub code: usize,
    pub lvl: usize,
    pub temp: i32,
    /// V.
    pub trip: f64,
}

/// Everything the cross-check holds against.
#[derive(Clone, Debug, Default)]
pub struct Primary {
    pub meas: Vec<Measurement>,
    pub trips: Vec<Trip>,
}

fn find(dir: &Path, name: &str, found: &mut Vec<PathBuf>) -> Result<(), String> {
    let entries = std::fs::read_dir(dir).map_err(|e| format!("cannot read folder {}: {e}", dir.display()))?;
    for e in entries {
        let p = e.map_err(|e| format!("cannot read folder {}: {e}", dir.display()))?.path();
        if p.is_dir() {
            find(&p, name, found)?;
        } else if p.file_name().is_some_and(|n| n == name) {
            found.push(p);
        }
    }
    Ok(())
}

/// The section of a corner field: `tt` or `tt_27C` -> `tt`.
fn section(c: &str) -> String {
    c.split('_').next().unwrap_or(c).to_string()
}

/// Parse one trip.tsv.
pub fn parse_trips(text: &str, what: &str) -> Result<Vec<Trip>, String> {
    let lines = crate::spec::tsv::lines(text);
    let Some((head, rest)) = lines.split_first() else { return Err(format!("{what}: empty")) };
    let col = |name: &str| head.fields.iter().position(|f| f.eq_ignore_ascii_case(name));
    let need = |name: &str| col(name).ok_or_else(|| format!("{what}:{}: header lacks column '{name}' (has {})", head.no, head.fields.join(" ")));
    let (c, k, l, t, v) = (need("corner")?, need("code")?, need("lvl")?, need("temp")?, need("trip_V")?);
    let vdd = col("vdd");
    let mut out = vec![];
    for line in rest {
        let f = &line.fields;
        let at = || format!("{what}:{}", line.no);
        let get = |i: usize| f.get(i).copied().ok_or_else(|| format!("{}: {} fields, expected {}", at(), f.len(), head.fields.len()));
        if let Some(i) = vdd {
            let x: f64 = get(i)?.parse().map_err(|_| format!("{}: vdd '{}' is not a number", at(), f[i]))?;
            if (x - 1.2).abs() > 1e-6 {
                continue;
            }
        }
        let num = |i: usize| -> Result<f64, String> { get(i)?.parse::<f64>().map_err(|_| format!("{}: '{}' is not a number", at(), f[i])) };
        out.push(Trip { corner: section(get(c)?), code: num(k)? as usize, lvl: num(l)? as usize, temp: num(t)? as i32, trip: num(v)? });
    }
    Ok(out)
}

/// Read the primary's files for `view` under the build folder.
pub fn load(build: &Path, view: &str) -> Result<Primary, String> {
    let dir = build.join("bench").join(view);
    if !dir.is_dir() {
        return Err(format!("no primary bench results: {} does not exist (run `wbr bench detector` first)", dir.display()));
    }
    let meas = measure::load(&dir)?;
    let mut files = vec![];
    find(&dir, "trip.tsv", &mut files)?;
    files.sort();
    if files.is_empty() {
        return Err(format!("no trip.tsv under {}", dir.display()));
    }
    let mut trips = vec![];
    for f in files {
        let text = std::fs::read_to_string(&f).map_err(|e| format!("cannot read {}: {e}", f.display()))?;
        trips.extend(parse_trips(&text, &f.display().to_string())?);
    }
    Ok(Primary { meas, trips })
}

impl Primary {
    /// The value of `id` at `corner`, NaN if the primary has none.
    pub fn get(&self, id: &str, corner: &str) -> f64 {
        self.meas.iter().find(|m| m.id == id && m.corner == corner).map(|m| m.value).unwrap_or(f64::NAN)
    }

    /// The trimmed LVL code of TC `code` at `corner` (a model section).
    pub fn trimmed_lvl(&self, corner: &str, code: usize) -> Option<usize> {
        let mine: Vec<&Trip> = self.trips.iter().filter(|t| t.corner == corner && t.code == code).collect();
        let mut lvls: Vec<usize> = mine.iter().map(|t| t.lvl).collect();
        lvls.sort();
        lvls.dedup();
        let temps = |l: usize| {
            let mut v: Vec<i32> = mine.iter().filter(|t| t.lvl == l).map(|t| t.temp).collect();
            v.sort();
            v.dedup();
            v.len()
        };
        let off27 = |l: usize| mine.iter().find(|t| t.lvl == l && t.temp == 27).map(|t| (t.trip - super::super::design::VBB_TARGET).abs()).unwrap_or(f64::INFINITY);
        lvls.into_iter().max_by(|a, b| temps(*a).cmp(&temps(*b)).then(off27(*b).total_cmp(&off27(*a))))
    }

    /// The trip of TC `code` at its trimmed LVL code, `corner`, `temp`, V.
    pub fn trip(&self, corner: &str, code: usize, temp: i32) -> Option<f64> {
        let l = self.trimmed_lvl(corner, code)?;
        self.trips.iter().find(|t| t.corner == corner && t.code == code && t.lvl == l && t.temp == temp).map(|t| t.trip)
    }

    /// The TC codes trip.tsv lists at `corner`.
    pub fn codes(&self, corner: &str) -> Vec<usize> {
        let mut v: Vec<usize> = self.trips.iter().filter(|t| t.corner == corner).map(|t| t.code).collect();
        v.sort();
        v.dedup();
        v
    }

    /// The temperatures of `code`'s trimmed trips at `corner`.
    pub fn temps(&self, corner: &str, code: usize) -> Vec<i32> {
        let Some(l) = self.trimmed_lvl(corner, code) else { return vec![] };
        let mut v: Vec<i32> = self.trips.iter().filter(|t| t.corner == corner && t.code == code && t.lvl == l).map(|t| t.temp).collect();
        v.sort();
        v.dedup();
        v
    }

    /// tc_range at `corner` recomputed from trip.tsv by the primary's rule (every code it lists).
    pub fn tc_range(&self, corner: &str) -> Option<f64> {
        let tcs: Option<Vec<f64>> = self.codes(corner).into_iter().map(|c| self.tc(corner, c)).collect();
        super::figures::coverage(&tcs?)
    }

    /// vbb_track at `corner` recomputed from trip.tsv by the primary's rule (every code and
    /// temperature it lists, each code against its tt TC).
    pub fn track(&self, corner: &str) -> Option<f64> {
        let mut worst: Option<f64> = None;
        for c in self.codes(corner) {
            let nom = self.tc("tt", c)?;
            let trips: Vec<(i32, f64)> = self.temps(corner, c).into_iter().filter_map(|t| Some((t, self.trip(corner, c, t)?))).collect();
            let e = super::figures::track(&trips, nom)?;
            worst = Some(worst.map_or(e, |w: f64| w.max(e)));
        }
        worst
    }

    /// The primary's TC of `code` at `corner` by its own definition: the least-squares slope of
    /// the trimmed trips over every temperature it lists, mV/C.
    pub fn tc(&self, corner: &str, code: usize) -> Option<f64> {
        let l = self.trimmed_lvl(corner, code)?;
        let pts: Vec<(f64, f64)> = self.trips.iter().filter(|t| t.corner == corner && t.code == code && t.lvl == l).map(|t| (t.temp as f64, t.trip * 1e3)).collect();
        super::figures::slope(&pts)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn trips_by_column_name_and_the_trimmed_code() {
        let t = "# trips\ncorner\tcode\tlvl\ttemp\ttrip_V\n\
                 tt\t6\t80\t27\t-0.391\ntt\t6\t82\t27\t-0.401\ntt\t6\t84\t27\t-0.409\n\
                 tt\t6\t82\t-30\t-0.350\ntt\t6\t82\t100\t-0.46\ntt_27C\t0\t117\t27\t-0.40\n";
        let p = Primary { meas: vec![], trips: parse_trips(t, "t").unwrap() };
        assert_eq!(p.trips.len(), 6);
        assert_eq!(p.trimmed_lvl("tt", 6), Some(82), "the code swept over temperature");
        assert_eq!(p.trimmed_lvl("tt", 0), Some(117));
        assert_eq!(p.trip("tt", 6, 100), Some(-0.46));
        let tc = p.tc("tt", 6).unwrap();
        assert!((tc - (-0.8444)).abs() < 1e-3, "{tc}");
        // reordered columns and a vdd column
        let t2 = "trip_V\tvdd\ttemp\tlvl\tcode\tcorner\n-0.4\t1.2\t27\t82\t6\tss\n-0.43\t1.1\t27\t82\t6\tss\n";
        let v = parse_trips(t2, "t2").unwrap();
        assert_eq!(v, vec![Trip { corner: "ss".into(), code: 6, lvl: 82, temp: 27, trip: -0.4 }]);
        assert!(parse_trips("corner\tcode\ttemp\ttrip_V\n", "t3").unwrap_err().contains("'lvl'"));
    }
}
