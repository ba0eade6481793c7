//! Holding measurements against the table and the not-yet-met list.

use super::measure::Measurement;
use super::notmet::Entry;
use super::table::{Kind, Op, Row};

/// The verdict of one printed line (a row, or one view of a row).
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Status {
    Pass,
    Fail,
    NotMeasured,
    /// A `measured` row: printed, never judged.
    Info,
}

impl Status {
    pub fn label(self) -> &'static str {
        match self {
            Status::Pass => "PASS",
            Status::Fail => "FAIL",
            Status::NotMeasured => "not measured",
            Status::Info => "info",
        }
    }
}

/// The measurement that decides a line: least margin (or largest value for `measured`).
#[derive(Clone, Debug)]
pub struct Worst {
    pub corner: String,
    pub value: f64,
    pub margin: Option<f64>,
}

/// One printed line of the result table.
#[derive(Clone, Debug)]
pub struct LineResult {
    pub row: Row,
    pub view: Option<String>,
    pub status: Status,
    pub worst: Option<Worst>,
    /// How many measurements (corners) the line has.
    pub count: usize,
}

/// Everything `wbr check` prints and decides.
#[derive(Debug)]
pub struct Outcome {
    pub lines: Vec<LineResult>,
    pub not_met: Vec<Entry>,
    /// Each reason CI fails, naming the row; empty means `spec: PASS`.
    pub problems: Vec<String>,
}

/// Judge the measurements against the table and check the not-yet-met list.
pub fn evaluate(rows: &[Row], meas: &[Measurement], not_met: &[Entry]) -> Outcome {
    let mut problems = unknown_ids(rows, meas);
    let mut lines = Vec::new();
    for row in rows {
        for (mid, view) in row.measure_ids() {
            let mine: Vec<&Measurement> = meas.iter().filter(|m| m.id == mid).collect();
            lines.push(judge(row, view, &mine));
        }
    }
    problems.extend(check_list(rows, &lines, not_met));
    Outcome { lines, not_met: not_met.to_vec(), problems }
}

/// Measurements whose id no table row accepts.
fn unknown_ids(rows: &[Row], meas: &[Measurement]) -> Vec<String> {
    let known: Vec<String> = rows.iter().flat_map(|r| r.measure_ids()).map(|(m, _)| m).collect();
    meas.iter()
        .filter(|m| !known.contains(&m.id))
        .map(|m| format!("measurement id '{}' ({}) is not a row of the table", m.id, m.origin))
        .collect()
}

/// Judge one line from its measurements.
fn judge(row: &Row, view: Option<String>, mine: &[&Measurement]) -> LineResult {
    let worst = pick_worst(&row.op, mine);
    let status = match (&worst, row.op) {
        (None, _) => Status::NotMeasured,
        (Some(_), Op::Measured) => Status::Info,
        _ if mine.iter().all(|m| row.op.passes(m.value) == Some(true)) => Status::Pass,
        _ => Status::Fail,
    };
    LineResult { row: row.clone(), view, status, worst, count: mine.len() }
}

/// The deciding measurement: least margin (NaN counts as worst); for `measured`, the largest value.
fn pick_worst(op: &Op, mine: &[&Measurement]) -> Option<Worst> {
    let key = |m: &Measurement| match op.margin(m.value) {
        Some(x) if x.is_nan() => f64::NEG_INFINITY,
        Some(x) => x,
        None => -m.value,
    };
    mine.iter()
        .min_by(|a, b| key(a).total_cmp(&key(b)))
        .map(|m| Worst { corner: m.corner.clone(), value: m.value, margin: op.margin(m.value) })
}

/// Whether every line of a row is met (PASS or info).
fn row_met(lines: &[LineResult], id: &str) -> bool {
    lines.iter().filter(|l| l.row.id == id).all(|l| matches!(l.status, Status::Pass | Status::Info))
}

/// Why a row is not met, for the message (the first line that misses).
fn miss_reason(lines: &[LineResult], id: &str) -> String {
    let l = lines.iter().find(|l| l.row.id == id && !matches!(l.status, Status::Pass | Status::Info));
    match l {
        Some(l) => {
            let view = l.view.as_ref().map(|v| format!(" [{v}]")).unwrap_or_default();
            match &l.worst {
                Some(w) if l.status == Status::Fail => format!(
                    "fails{view}: {} {} at {} against {}",
                    super::report::num(w.value),
                    l.row.unit,
                    w.corner,
                    l.row.op.describe(&l.row.unit)
                ),
                _ => format!("is not measured{view}"),
            }
        }
        None => "is met".into(),
    }
}

/// The list's rules: unlisted binding misses, stale entries, entries that are not binding rows.
fn check_list(rows: &[Row], lines: &[LineResult], not_met: &[Entry]) -> Vec<String> {
    let mut problems = Vec::new();
    for e in not_met {
        match rows.iter().find(|r| r.id == e.id) {
            None => problems.push(format!("not-yet-met list names '{}', which is not a row of the table", e.id)),
            Some(r) if r.kind != Kind::Binding => {
                problems.push(format!("not-yet-met list names '{}', which is a stretch row, not a binding row", e.id))
            }
            Some(_) if row_met(lines, &e.id) => {
                problems.push(format!("list is stale: remove {} (it now passes)", e.id))
            }
            Some(_) => {}
        }
    }
    for r in rows.iter().filter(|r| r.kind == Kind::Binding) {
        if !row_met(lines, &r.id) && !not_met.iter().any(|e| e.id == r.id) {
            problems.push(format!(
                "binding row '{}' {} and is not on the not-yet-met list",
                r.id,
                miss_reason(lines, &r.id)
            ));
        }
    }
    problems
}
