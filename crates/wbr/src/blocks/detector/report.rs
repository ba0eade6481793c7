//! The detector's short report (`reports/detector.md`): the brief's rows it carries at every
//! corner beside their limits, schematic and extracted side by side; TC per code; trip VBB
//! against temperature for every code (plots); line, idle, the comparator, the Monte Carlo
//! runs; the layout checks, its area and a picture; the cross-checks.
//!
//! Plots are written beside the report as `<build>/report/*.svg` and referenced as
//! `detector/<name>`, where `make -C flow publish BLOCK=detector` puts them.

use std::fmt::Write;
use std::path::Path;

use super::design::{Design, LVL_NOM, TC_NOM, VBB_TARGET};
use crate::blocks::report::{corners_of, fmt, get, meets, row, span, verdict};
use crate::plot::{Series, lines};
use crate::spec::measure::{self, Measurement};
use crate::spec::table::Row;

/// A tsv file of the bench as rows of named fields (header line first); empty if absent.
fn table(path: &Path) -> Vec<Vec<(String, String)>> {
    let Ok(text) = std::fs::read_to_string(path) else { return vec![] };
    let mut it = text.lines();
    let Some(head) = it.next() else { return vec![] };
    let names: Vec<&str> = head.split('\t').collect();
    it.map(|l| names.iter().zip(l.split('\t')).map(|(n, v)| (n.to_string(), v.to_string())).collect()).collect()
}

fn field<'a>(r: &'a [(String, String)], name: &str) -> &'a str {
    r.iter().find(|(n, _)| n == name).map(|(_, v)| v.as_str()).unwrap_or("")
}

fn num(r: &[(String, String)], name: &str) -> f64 {
    field(r, name).parse().unwrap_or(f64::NAN)
}

/// One spec row's figures, pre and post side by side, at every corner either view has.
pub fn figure_table(o: &mut String, m: &[Measurement], rows: &[Row], base: &str, title: &str, digits: usize) -> Result<(), String> {
    let (pre, post) = (format!("{base}_pre"), format!("{base}_post"));
    let r = row(rows, if rows.iter().any(|r| r.id == pre) { &pre } else { base })?;
    let has_post = rows.iter().any(|r| r.id == post) || r.id == base;
    writeln!(o, "\n### {title} ({}, limit {})\n", r.id.trim_end_matches("_pre"), r.op.describe(&r.unit)).unwrap();
    writeln!(o, "| corner | schematic | extracted | pass |\n|---|---|---|---|").unwrap();
    let mut corners = corners_of(m, &pre);
    for c in corners_of(m, &post) {
        if !corners.contains(&c) {
            corners.push(c);
        }
    }
    corners.sort_by_key(|c| crate::blocks::report::corner_key(c));
    for c in corners {
        let (a, b) = (get(m, &pre, &c), get(m, &post, &c));
        // a figure the table asks of the extracted view is judged there too: missing is not met
        let ok = meets(r, a) && (!has_post || meets(r, b));
        writeln!(o, "| {c} | {} | {} | {} |", fmt(a, digits), fmt(b, digits), verdict(Some(ok))).unwrap();
    }
    Ok(())
}

/// The worst value of a measurement over its corners by the row's sense: the largest for
/// upper limits, the one nearest an end for a range (given as the value itself).
fn worst(m: &[Measurement], id: &str) -> Option<(String, f64)> {
    m.iter().filter(|x| x.id == id && x.value.is_finite()).max_by(|a, b| a.value.abs().total_cmp(&b.value.abs())).map(|x| (x.corner.clone(), x.value))
}

pub fn markdown(build: &Path, rows: &[Row], title: &str) -> Result<String, String> {
    let m = measure::load(build)?;
    let d = Design::default();
    let out = build.join("report");
    std::fs::create_dir_all(&out).map_err(|e| format!("cannot create {}: {e}", out.display()))?;
    let mut o = format!("# {title}\n\n");
    writeln!(
        o,
        "The NTD level detector (the paper's Fig. 7): MP0, {} pfet_01v8_lvt strings of {} x W/L {}/{} um \
         in series, always on, and MP0' in binary groups {:?} switched in by TC[3:0] (standard-Vt switches), \
         diode-connected from VDD to VO; MP1, {} strings from VO to VSS, gates on VBB, in its own n-well on VO. \
         The level ladder (res_xhigh_po) puts VR on a tap of VDD; LVL[6:0] shorts binary segments under it \
         (code up, VR down, VBB deeper), and OSC_ON shorts a small hysteresis segment while the pump runs. \
         The comparator (PMOS input pair, biased from VO like MP0) drives OSC_ON high while VO > VR, i.e. \
         while VBB is above its trip. Each die (corner) is trimmed once at 27 °C per TC code to {VBB_TARGET} V; \
         the design codes are TC {TC_NOM}, LVL {LVL_NOM}.\n",
        d.n0_base,
        d.series,
        d.unit_w as f64 / 1e3,
        d.unit_l as f64 / 1e3,
        d.trim_groups,
        d.n1
    )
    .unwrap();
    writeln!(o, "![layout](detector/layout.png)\n").unwrap();
    o += &crate::blocks::layout_report(build, rows, "detector")?;
    area(&mut o, build, "detector", "the stretch row gen_area counts it with the pump's");

    writeln!(o, "\n## The brief's rows on this block\n").unwrap();
    for (base, t, dg) in [("tc_range", "trim covers TC: coverage point, mV/°C", 3), ("vbb_track", "largest deviation from the programmed line, mV", 2), ("line", "trip move for VDD 1.1 → 1.3 V, worst code, mV", 1), ("idle", "generator idle current (detector + the pump's allotment), uA", 3)] {
        figure_table(&mut o, &m, rows, base, t, dg)?;
    }
    writeln!(o, "\n## The detector's own rows\n").unwrap();
    for (base, t, dg) in [
        ("detector.level_tt", "untrimmed trip at the design codes vs -0.4 V, tt 27 °C, mV", 1),
        ("detector.idle", "the detector's own idle current, uA", 3),
        ("detector.hyst", "hysteresis, mV of VBB", 2),
        ("detector.delay_fall", "VBB 10 mV below the trip to OSC_ON falling, us", 2),
        ("detector.delay_rise", "VBB 10 mV above the trip to OSC_ON rising, us", 2),
        ("detector.cmp_offset", "comparator VO - VR at the trip, mV", 2),
        ("detector.cmp_current", "comparator supply current, uA", 3),
    ] {
        figure_table(&mut o, &m, rows, base, t, dg)?;
    }

    tc_per_code(&mut o, build, &out, &d);
    line_table(&mut o, build);
    monte_carlo(&mut o, &m, build);
    xcheck_table(&mut o, build);
    if let Some((c, v)) = worst(&m, "line_post") {
        writeln!(
            o,
            "\n## Not met: line\n\nThe worst trip move for VDD 1.1 → 1.3 V is {v:.1} mV (extracted, {c}), against < 30 mV. \
             The trip sits where VO = VR; VO follows VDD through MP0 with the gain gamma/(1+gamma), VR through the \
             ratio tap with its own, and no tap of VDD matches every code. The hand analysis' arrangement C \
             (VR = k(code) VDD - Voff) cancels it, but needs an offset reference holding Voff within 3.3 mV over \
             1.1-1.3 V and about 90 ppm/°C over temperature at every corner, which no MOS-only circuit of this kit \
             gives (a PTAT or CTAT Voff moves every code's TC by 1-2 mV/°C). The row stands in spec/not_yet_met.tsv \
             until a reference (a bandgap on the kit's parasitic pnp) is designed."
        )
        .unwrap();
    }
    Ok(o)
}

/// The block's outline and area, from its LEF in the run's views.
pub fn area(o: &mut String, build: &Path, block: &str, note: &str) -> Option<f64> {
    let lef = std::fs::read_to_string(build.join(format!("views/{block}.lef"))).unwrap_or_default();
    let size = lef.lines().find_map(|l| l.trim().strip_prefix("SIZE ")).map(|s| s.trim_end_matches(" ;").to_string());
    if let Some(s) = size {
        let dims: Vec<f64> = s.split(" BY ").filter_map(|v| v.trim().parse().ok()).collect();
        if dims.len() == 2 {
            writeln!(o, "\nArea: {} x {} um = {:.0} um² ({note}).", dims[0], dims[1], dims[0] * dims[1]).unwrap();
            return Some(dims[0] * dims[1]);
        }
    }
    None
}

/// TC of every code at every corner, pre and post, and the trip-against-temperature plots.
fn tc_per_code(o: &mut String, build: &Path, out: &Path, d: &Design) {
    let views = ["pre", "post"];
    let tcs: Vec<Vec<Vec<(String, String)>>> = views.iter().map(|v| table(&build.join(format!("bench/{v}/trip/tc.tsv")))).collect();
    let corners: Vec<String> = {
        let mut c: Vec<String> = tcs.iter().flatten().map(|r| field(r, "corner").to_string()).collect();
        c.sort_by_key(|c| crate::blocks::report::corner_key(c));
        c.dedup();
        c
    };
    let codes = d.trim_groups.iter().sum::<usize>() + 1;
    writeln!(o, "\n## TC of every code (mV/°C, least-squares over -30..100 °C; schematic / extracted)\n").unwrap();
    writeln!(o, "| code | {} |\n|---|{}", corners.join(" | "), "---|".repeat(corners.len())).unwrap();
    for code in 0..codes {
        let mut line = format!("| {code} |");
        for c in &corners {
            let at = |v: usize| tcs[v].iter().find(|r| field(r, "corner") == c && field(r, "code") == code.to_string()).map(|r| num(r, "tc_mV_per_C"));
            let _ = write!(line, " {} / {} |", fmt(at(0), 3), fmt(at(1), 3));
        }
        writeln!(o, "{line}").unwrap();
    }
    // trimmed LVL codes
    writeln!(o, "\nLVL code of each die's 27 °C trim (extracted): ").unwrap();
    for c in &corners {
        let lv: Vec<String> = (0..codes).map(|code| tcs[1].iter().find(|r| field(r, "corner") == c && field(r, "code") == code.to_string()).map(|r| field(r, "lvl").to_string()).unwrap_or("-".into())).collect();
        writeln!(o, "- {c}: {}", lv.join(" ")).unwrap();
    }
    let trips: Vec<Vec<Vec<(String, String)>>> = views.iter().map(|v| table(&build.join(format!("bench/{v}/trip/trip.tsv")))).collect();
    writeln!(o, "\nTrip VBB against temperature, every code extracted (the short form: the ends and the design code; code 0 shallowest; `-` above: a code not run):\n").unwrap();
    for c in &corners {
        let series: Vec<Series> = (0..codes)
            .map(|code| Series {
                name: format!("code {code}"),
                points: trips[1].iter().filter(|r| field(r, "corner") == c && field(r, "code") == code.to_string()).map(|r| (num(r, "temp"), 1e3 * num(r, "trip_V"))).collect(),
            })
            .filter(|s| !s.points.is_empty())
            .collect();
        if series.is_empty() {
            continue;
        }
        let name = format!("trip_{c}.svg");
        let svg = lines(&format!("trip VBB, {c}, extracted"), "T (°C)", "VBB (mV)", &series);
        if std::fs::write(out.join(&name), svg).is_ok() {
            writeln!(o, "![trip {c}](detector/{name})").unwrap();
        }
    }
}

/// Line: the worst code at each corner and temperature, pre and post.
fn line_table(o: &mut String, build: &Path) {
    let t: Vec<Vec<Vec<(String, String)>>> = ["pre", "post"].iter().map(|v| table(&build.join(format!("bench/{v}/line/line.tsv")))).collect();
    if t[0].is_empty() && t[1].is_empty() {
        return;
    }
    writeln!(o, "\n## Line: |trip(VDD 1.3 V) - trip(VDD 1.1 V)| (mV), worst code\n\n| corner | T (°C) | schematic (code) | extracted (code) |\n|---|---|---|---|").unwrap();
    let mut keys: Vec<(String, String)> = t.iter().flatten().map(|r| (field(r, "corner").to_string(), field(r, "temp").to_string())).collect();
    keys.sort_by_key(|(c, tp)| (crate::blocks::report::corner_key(c), tp.parse::<i64>().unwrap_or(0)));
    keys.dedup();
    for (c, tp) in keys {
        let worst = |v: usize| {
            t[v].iter()
                .filter(|r| field(r, "corner") == c && field(r, "temp") == tp)
                .map(|r| (num(r, "delta_mV"), field(r, "code").to_string()))
                .filter(|(d, _)| d.is_finite())
                .max_by(|a, b| a.0.total_cmp(&b.0))
                .map(|(d, code)| format!("{d:.1} ({code})"))
                .unwrap_or("-".into())
        };
        writeln!(o, "| {c} | {tp} | {} | {} |", worst(0), worst(1)).unwrap();
    }
}

/// The Monte Carlo runs: spread of the untrimmed level and of TC, tracking after each trim,
/// and a histogram of the untrimmed level.
fn monte_carlo(o: &mut String, m: &[Measurement], build: &Path) {
    let runs = table(&build.join("bench/pre/mc/mc.tsv"));
    if runs.is_empty() {
        return;
    }
    let lab = m.iter().find(|x| x.id == "detector.mc_track_pre").map(|x| x.corner.clone()).unwrap_or_default();
    writeln!(
        o,
        "\n## Monte Carlo: {} fixed-seed runs of the kit's mismatch (tt_mm, pair, ladder and comparator), TC code {TC_NOM}\n\n\
         sigma of the untrimmed level {} mV, sigma of TC {} mV/°C, worst vbb_track after each run's own 27 °C trim {} mV (limit ±30 mV).\n",
        runs.len(),
        fmt(get(m, "detector.mc_level_sigma_pre", &lab), 2),
        fmt(get(m, "detector.mc_tc_sigma_pre", &lab), 4),
        fmt(get(m, "detector.mc_track_pre", &lab), 2)
    )
    .unwrap();
    let lv: Vec<f64> = runs.iter().map(|r| 1e3 * num(r, "untrimmed_V")).filter(|v| v.is_finite()).collect();
    if lv.is_empty() {
        return;
    }
    let (lo, hi) = lv.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), &v| (a.min(v), b.max(v)));
    let bins = 8;
    let w = ((hi - lo) / bins as f64).max(1e-9);
    writeln!(o, "| untrimmed trip (mV) | runs |\n|---|---|").unwrap();
    for b in 0..bins {
        let (a, z) = (lo + b as f64 * w, lo + (b + 1) as f64 * w);
        let n = lv.iter().filter(|&&v| v >= a && (v < z || (b == bins - 1 && v <= z))).count();
        writeln!(o, "| {a:.1} .. {z:.1} | {} |", "#".repeat(n)).unwrap();
    }
    let tr: Vec<f64> = runs.iter().map(|r| num(r, "track_mV")).filter(|v| v.is_finite()).collect();
    let tc: Vec<f64> = runs.iter().map(|r| num(r, "tc_mV_per_C")).filter(|v| v.is_finite()).collect();
    if let (Some(a), Some(b)) = (tc.iter().copied().reduce(f64::min), tc.iter().copied().reduce(f64::max)) {
        writeln!(o, "\nTC over the runs: {a:.3} .. {b:.3} mV/°C; vbb_track after trim: up to {:.2} mV.", tr.iter().copied().fold(0.0, f64::max)).unwrap();
    }
}

/// The second decks' verdicts (`wbr xcheck detector`, xcheck.tsv: figure, corner, primary,
/// second, metric, value, lo, hi, verdict): per figure and view, how many comparisons, the
/// metric's spread against its band, and whether all agree.
fn xcheck_table(o: &mut String, build: &Path) {
    writeln!(o, "\n## Cross-checks: every figure against a second deck written another way\n").unwrap();
    writeln!(o, "| view | figure | comparisons | metric | smallest | largest | band | verdict |\n|---|---|---|---|---|---|---|---|").unwrap();
    for view in ["pre", "post"] {
        let rows = table(&build.join("xcheck").join(view).join("xcheck.tsv"));
        if rows.is_empty() {
            writeln!(o, "| {view} | not run | | | | | | |").unwrap();
            continue;
        }
        let mut figures: Vec<String> = vec![];
        for r in &rows {
            let f = field(r, "figure").to_string();
            if !figures.contains(&f) {
                figures.push(f);
            }
        }
        for fig in figures {
            let mine: Vec<&Vec<(String, String)>> = rows.iter().filter(|r| field(r, "figure") == fig).collect();
            let (lo, hi) = span(mine.iter().map(|r| num(r, "value"))).map(|(a, b)| (format!("{a:.3}"), format!("{b:.3}"))).unwrap_or(("-".into(), "-".into()));
            let ok = mine.iter().all(|r| field(r, "verdict") == "agree");
            let m0 = mine[0];
            writeln!(o, "| {view} | {fig} | {} | {} | {lo} | {hi} | {}..{} | {} |", mine.len(), field(m0, "metric"), field(m0, "lo"), field(m0, "hi"), if ok { "agree" } else { "DISAGREE" }).unwrap();
        }
    }
    writeln!(
        o,
        "\nTrip, TC and line: the second deck's trips from slow VBB ramps with the comparator switching (lag \
         corrected from two ramp speeds), against the primary's DC sweeps. Idle: the supply current averaged \
         over a hold at the regulating point. Hysteresis and delays: one step-and-triangle transient. A `worst` \
         line holds the corner the checker reports as worst against the second deck's own."
    )
    .unwrap();
}
