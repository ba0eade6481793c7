//! The array's short report: layout checks, then every corner's figures beside the limit,
//! schematic (pre) and extracted (post) side by side.

use crate::spec::measure::{self, Measurement};
use crate::spec::table::Row;
use std::fmt::Write;

fn get(m: &[Measurement], id: &str, corner: &str) -> Option<f64> {
    m.iter().find(|x| x.id == id && x.corner == corner).map(|x| x.value)
}

fn fmt(v: Option<f64>, digits: usize) -> String {
    v.map(|v| format!("{v:.digits$}")).unwrap_or_else(|| "-".into())
}

/// Order corner labels as a designer reads them: processes in spec/corners.tsv's order (tt, ss,
/// ff, ...); cold to hot; VBB 0 first.
fn corner_key(c: &str) -> (usize, i64, i64) {
    let mut it = c.split('_');
    let first = it.next();
    let mut sections: Vec<String> = crate::corners::all().into_iter().map(|c| c.section).collect();
    sections.dedup();
    let proc_ = sections.iter().position(|p| Some(p.as_str()) == first).unwrap_or(sections.len());
    let temp = it.next().and_then(|t| t.trim_end_matches('C').parse().ok()).unwrap_or(0);
    let vbb = it.next().and_then(|v| v.trim_start_matches("vbb").parse::<f64>().ok()).map(|v| (-v * 1000.0) as i64).unwrap_or(0);
    (proc_, temp, vbb)
}

fn verdict(ok: Option<bool>) -> &'static str {
    match ok {
        Some(true) => "PASS",
        Some(false) => "FAIL",
        None => "not run",
    }
}

/// A table row by id (the report judges every figure by the table's own limit).
fn row<'a>(rows: &'a [Row], id: &str) -> Result<&'a Row, String> {
    rows.iter().find(|r| r.id == id).ok_or_else(|| format!("report: the table has no row '{id}'"))
}

/// Whether a figure meets its row; a missing figure does not.
fn meets(r: &Row, v: Option<f64>) -> bool {
    v.is_some_and(|v| r.op.passes(v) != Some(false))
}

/// The corner labels of one measurement id, in a designer's order.
fn corners_of(m: &[Measurement], id: &str) -> Vec<String> {
    let mut c: Vec<String> = m.iter().filter(|x| x.id == id).map(|x| x.corner.clone()).collect();
    c.sort_by_key(|c| corner_key(c));
    c.dedup();
    c
}

/// Markdown report of a sign-off run folder, every figure held against `rows`.
pub fn markdown(build: &std::path::Path, rows: &[Row], title: &str) -> Result<String, String> {
    let m = measure::load(build)?;
    // the layout checks every block has, as every block reports them
    let mut o = format!("# {title}\n\n{}", crate::blocks::layout_report(build, rows, "array")?);
    let (wp, wq) = (row(rows, "array.wr_pre")?, row(rows, "array.wr_post")?);
    let (dvp, dvq) = (row(rows, "array.read_dv_pre")?, row(rows, "array.read_dv_post")?);
    writeln!(o, "\n## Write-and-read pattern (failed checks {}; read differential {})\n", wp.op.describe(&wp.unit), dvp.op.describe(&dvp.unit)).unwrap();
    writeln!(o, "| corner | VBB (V) | fails pre | fails post | min dv pre (mV) | min dv post (mV) | pass |\n|---|---|---|---|---|---|---|").unwrap();
    for c in corners_of(&m, "array.wr_pre") {
        let v = |r: &Row| get(&m, &r.id, &c);
        let ok = meets(wp, v(wp)) && meets(wq, v(wq)) && meets(dvp, v(dvp)) && meets(dvq, v(dvq));
        let (corner, vbb) = c.split_once("_vbb").unwrap_or((&c, "?"));
        writeln!(o, "| {corner} | {vbb} | {} | {} | {} | {} | {} |", fmt(v(wp), 0), fmt(v(wq), 0), fmt(v(dvp), 1), fmt(v(dvq), 1), verdict(Some(ok))).unwrap();
    }
    let hl = row(rows, "hold_leak")?;
    writeln!(o, "\n## Hold leakage at {} °C (stretch row hold_leak: ratio {})\n", crate::bench::LEAK_TEMP, hl.op.describe(&hl.unit)).unwrap();
    writeln!(o, "| corner | pre, VBB 0 (pA/cell) | pre, VBB -0.4 | post, VBB 0 | post, VBB -0.4 | ratio pre | ratio post | pass |\n|---|---|---|---|---|---|---|---|").unwrap();
    for c in corners_of(&m, "hold_leak_pre") {
        let l = |id: &str, v: &str| fmt(get(&m, id, &format!("{c}_vbb{v}")), 0);
        let (rp, rq) = (get(&m, "hold_leak_pre", &c), get(&m, "hold_leak_post", &c));
        writeln!(
            o,
            "| {c} | {} | {} | {} | {} | {} | {} | {} |",
            l("array.leak_cell_pre", "0"),
            l("array.leak_cell_pre", "-0.4"),
            l("array.leak_cell_post", "0"),
            l("array.leak_cell_post", "-0.4"),
            fmt(rp, 3),
            fmt(rq, 3),
            verdict(Some(meets(hl, rp) && meets(hl, rq)))
        )
        .unwrap();
    }
    leak_prose(&mut o, &m);
    well_current(&mut o, &m);
    cross_checks(&mut o, build)?;
    Ok(o)
}

/// Smallest and largest of `f` over the corners and views where it has a value.
fn span(vals: impl Iterator<Item = f64>) -> Option<(f64, f64)> {
    vals.filter(|v| v.is_finite()).fold(None, |a, v| Some(a.map_or((v, v), |(lo, hi): (f64, f64)| (lo.min(v), hi.max(v)))))
}

/// What the hold-leakage table says, in words written from the measured figures.
fn leak_prose(o: &mut String, m: &[Measurement]) {
    let mut falls = vec![];
    let mut pu_share = vec![];
    for view in ["pre", "post"] {
        for c in corners_of(m, &format!("hold_leak_{view}")) {
            let at = |id: &str, v: &str| get(m, &format!("array.{id}_{view}"), &format!("{c}_vbb{v}"));
            if let (Some(b0), Some(b4)) = (at("leak_bl_cell", "0"), at("leak_bl_cell", "-0.4")) {
                falls.push(b0 / b4);
            }
            if let (Some(t), Some(b)) = (at("leak_cell", "0"), at("leak_bl_cell", "0")) {
                pu_share.push(1.0 - b / t);
            }
        }
    }
    let (Some((f0, f1)), Some((s0, _))) = (span(falls.into_iter()), span(pu_share.into_iter())) else {
        writeln!(o, "\nHold leakage was not measured at every corner.").unwrap();
        return;
    };
    writeln!(
        o,
        "\nAt VBB = 0, at least {:.1} % of the hold leakage flows from VDD through the cell, not into \
         the bit lines: it is the pull-up pfet_01v8_lvt's, which the p-well bias does not reach. The \
         bias does cut the nfets' own leakage: pass-gate leakage into the bit lines falls {:.1} to {:.1} \
         times from VBB = 0 to -0.4 V, but it is too small a part for the cell's total to move, so the \
         stretch row hold_leak is not met by the array alone.",
        100.0 * s0,
        f0,
        f1
    )
    .unwrap();
}

/// The p-well current in hold: the back-bias pump's load.
fn well_current(o: &mut String, m: &[Measurement]) {
    writeln!(o, "\n## P-well current in hold at {} °C (the pump's load)\n", crate::bench::LEAK_TEMP).unwrap();
    let n = super::MAX_DIM;
    writeln!(o, "| corner | VBB (V) | pre (pA/cell) | post (pA/cell) | post, {n}x{n} (nA) |\n|---|---|---|---|---|").unwrap();
    for c in corners_of(m, "array.ivbb_cell_pre") {
        let (pre, post) = (get(m, "array.ivbb_cell_pre", &c), get(m, "array.ivbb_cell_post", &c));
        let (corner, vbb) = c.split_once("_vbb").unwrap_or((&c, "?"));
        writeln!(o, "| {corner} | {vbb} | {} | {} | {} |", fmt(pre, 3), fmt(post, 3), fmt(post.map(|p| p * (super::MAX_DIM * super::MAX_DIM) as f64 / 1000.0), 3)).unwrap();
    }
    writeln!(
        o,
        "\nPositive: current the pump must sink from the p-well. Junctions only (the p-well to deep \
         n-well diode is not in the extracted netlist)."
    )
    .unwrap();
}

/// The second decks' verdicts (`wbr xcheck`): for each figure, the ratio at the checker's worst
/// corner and the spread over every corner.
fn cross_checks(o: &mut String, build: &std::path::Path) -> Result<(), String> {
    writeln!(o, "\n## Cross-checks: every figure against a second deck written another way\n").unwrap();
    writeln!(o, "| figure | comparisons | ratio, smallest | ratio, largest | band | verdict |\n|---|---|---|---|---|---|").unwrap();
    for view in ["pre", "post"] {
        let path = build.join("xcheck").join(view).join("xcheck.tsv");
        let Ok(text) = std::fs::read_to_string(&path) else {
            writeln!(o, "| {view} | not run | | | | |").unwrap();
            continue;
        };
        let rows: Vec<Vec<&str>> = text.lines().skip(1).map(|l| l.split('\t').collect()).filter(|f: &Vec<&str>| f.len() >= 8).collect();
        let mut figures: Vec<&str> = vec![];
        for f in &rows {
            if !figures.contains(&f[0]) {
                figures.push(f[0]);
            }
        }
        for fig in figures {
            let mine: Vec<&Vec<&str>> = rows.iter().filter(|f| f[0] == fig).collect();
            let ratios = span(mine.iter().filter_map(|f| f[4].parse::<f64>().ok()));
            let ok = mine.iter().all(|f| f[7] == "agree");
            let (lo, hi) = ratios.map(|(a, b)| (format!("{a:.3}"), format!("{b:.3}"))).unwrap_or(("-".into(), "-".into()));
            writeln!(o, "| {fig} | {} | {lo} | {hi} | {}..{} | {} |", mine.len(), mine[0][5], mine[0][6], if ok { "agree" } else { "DISAGREE" }).unwrap();
        }
    }
    writeln!(
        o,
        "\nRead figures: the time at which the second deck's differential reaches the primary's \
         weakest one, over the primary's sampling delay. Leakage figures: DC operating point over \
         transient average. A `worst` line holds the corner the checker reports as worst against the \
         second deck's own worst."
    )
    .unwrap();
    Ok(())
}

#[cfg(test)]
mod tests {
    #[test]
    fn corners_read_tt_ss_ff_cold_to_hot_vbb0_first() {
        let mut c = vec!["ff_-30C_vbb0", "ss_100C_vbb-0.4", "tt_27C_vbb-0.4", "tt_27C_vbb0", "ss_-30C_vbb0"];
        c.sort_by_key(|c| super::corner_key(c));
        assert_eq!(c, ["tt_27C_vbb0", "tt_27C_vbb-0.4", "ss_-30C_vbb0", "ss_100C_vbb-0.4", "ff_-30C_vbb0"]);
    }
}
