//! Pieces every block's report shares: figures by id and corner, corners in a designer's
//! order, verdicts by the table's own rows, and the cross-checks' table.

use crate::spec::measure::Measurement;
use crate::spec::table::Row;
use std::fmt::Write;

pub(crate) fn get(m: &[Measurement], id: &str, corner: &str) -> Option<f64> {
    m.iter().find(|x| x.id == id && x.corner == corner).map(|x| x.value)
}

pub(crate) fn fmt(v: Option<f64>, digits: usize) -> String {
    v.map(|v| format!("{v:.digits$}")).unwrap_or_else(|| "-".into())
}

/// Order corner labels as a designer reads them: processes in spec/corners.tsv's order (tt, ss,
/// ff, ...); cold to hot; VBB 0 first.
pub(crate) fn corner_key(c: &str) -> (usize, i64, i64) {
    let mut it = c.split('_');
    let first = it.next();
    let mut sections: Vec<String> = crate::corners::all().into_iter().map(|c| c.section).collect();
    sections.dedup();
    let proc_ = sections.iter().position(|p| Some(p.as_str()) == first).unwrap_or(sections.len());
    let temp = it.next().and_then(|t| t.trim_end_matches('C').parse().ok()).unwrap_or(0);
    let vbb = it.next().and_then(|v| v.trim_start_matches("vbb").parse::<f64>().ok()).map(|v| (-v * 1000.0) as i64).unwrap_or(0);
    (proc_, temp, vbb)
}

pub(crate) fn verdict(ok: Option<bool>) -> &'static str {
    match ok {
        Some(true) => "PASS",
        Some(false) => "FAIL",
        None => "not run",
    }
}

/// A table row by id (the report judges every figure by the table's own limit).
pub(crate) fn row<'a>(rows: &'a [Row], id: &str) -> Result<&'a Row, String> {
    rows.iter().find(|r| r.id == id).ok_or_else(|| format!("report: the table has no row '{id}'"))
}

/// Whether a figure meets its row; a missing figure does not.
pub(crate) fn meets(r: &Row, v: Option<f64>) -> bool {
    v.is_some_and(|v| r.op.passes(v) != Some(false))
}

/// The corner labels of one measurement id, in a designer's order.
pub(crate) fn corners_of(m: &[Measurement], id: &str) -> Vec<String> {
    let mut c: Vec<String> = m.iter().filter(|x| x.id == id).map(|x| x.corner.clone()).collect();
    c.sort_by_key(|c| corner_key(c));
    c.dedup();
    c
}

/// Smallest and largest of `f` over the corners and views where it has a value.
pub(crate) fn span(vals: impl Iterator<Item = f64>) -> Option<(f64, f64)> {
    vals.filter(|v| v.is_finite()).fold(None, |a, v| Some(a.map_or((v, v), |(lo, hi): (f64, f64)| (lo.min(v), hi.max(v)))))
}

/// The second decks' verdicts (`wbr xcheck`): for each figure, the ratio at the checker's worst
/// corner and the spread over every corner.
/// `note`: what the ratios mean for this block's figures, printed under the table.
pub(crate) fn cross_checks(o: &mut String, build: &std::path::Path, note: &str) -> Result<(), String> {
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
    writeln!(o, "\n{note}").unwrap();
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
