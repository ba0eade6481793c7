//! Holding measurements against the table and the not-yet-met list.

use super::corners::Corners;
use super::measure::Measurement;
use super::notmet::Entry;
use super::table::{Kind, Op, Row};

/// The verdict of one printed line (a row, or one view of a row).
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Status {
    Pass,
    Fail,
    NotMeasured,
    /// Every value meets the limit, but a required corner is not measured.
    Incomplete,
    /// A `measured` row: printed, never judged.
    Info,
}

impl Status {
    pub fn label(self) -> &'static str {
        match self {
            Status::Pass => "PASS",
            Status::Fail => "FAIL",
            Status::NotMeasured => "not measured",
            Status::Incomplete => "INCOMPLETE",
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
    /// How many of the required corners are measured, and how many are required; when the
    /// row's corners are not fixed yet, how many measurements and `None`.
    pub corners: (usize, Option<usize>),
    /// The required corners not measured, in the table's order.
    pub missing: Vec<String>,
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
    problems.extend(unknown_corners(rows, meas));
    problems.extend(measured_twice(meas));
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

/// The same id measured twice at one corner (a stale or copied result file): the checker
/// cannot tell which one to believe.
fn measured_twice(meas: &[Measurement]) -> Vec<String> {
    let mut out = Vec::new();
    for (i, m) in meas.iter().enumerate() {
        if let Some(first) = meas[..i].iter().find(|x| x.id == m.id && x.corner == m.corner) {
            out.push(format!("'{}' at corner '{}' is measured twice ({} and {})", m.id, m.corner, first.origin, m.origin));
        }
    }
    out
}

/// Measurements at a corner label outside their row's set (a misspelt or stray label).
fn unknown_corners(rows: &[Row], meas: &[Measurement]) -> Vec<String> {
    let mut out = Vec::new();
    for row in rows {
        let Corners::Set { expr, labels } = &row.corners else { continue };
        let ids: Vec<String> = row.measure_ids().into_iter().map(|(m, _)| m).collect();
        for m in meas.iter().filter(|m| ids.contains(&m.id) && !labels.contains(&m.corner)) {
            out.push(format!(
                "measurement '{}' at corner '{}' ({}) is not a corner of row '{}' ({expr}, {} labels)",
                m.id,
                m.corner,
                m.origin,
                row.id,
                labels.len()
            ));
        }
    }
    out
}

/// The required corners that `mine` lacks (empty when the row's corners are not fixed).
fn missing_corners(corners: &Corners, mine: &[&Measurement]) -> Vec<String> {
    match corners {
        Corners::Any => Vec::new(),
        Corners::Set { labels, .. } => labels.iter().filter(|l| !mine.iter().any(|m| m.corner == **l)).cloned().collect(),
    }
}

/// Judge one line from its measurements: any value past the limit fails it; with every value
/// within, a missing required corner leaves it incomplete.
fn judge(row: &Row, view: Option<String>, mine: &[&Measurement]) -> LineResult {
    let worst = pick_worst(&row.op, mine);
    let missing = missing_corners(&row.corners, mine);
    let status = match (&worst, row.op) {
        (None, _) => Status::NotMeasured,
        (Some(_), op) if op != Op::Measured && mine.iter().any(|m| op.passes(m.value) != Some(true)) => Status::Fail,
        // a `measured` row has no limit, but a figure that could not be measured is no figure
        (Some(_), Op::Measured) if mine.iter().any(|m| m.value.is_nan()) => Status::Fail,
        _ if !missing.is_empty() => Status::Incomplete,
        (Some(_), Op::Measured) => Status::Info,
        _ => Status::Pass,
    };
    let corners = match &row.corners {
        Corners::Any => (mine.len(), None),
        Corners::Set { labels, .. } => (labels.len() - missing.len(), Some(labels.len())),
    };
    LineResult { row: row.clone(), view, status, worst, corners, missing }
}

/// `missing corner X (17 of 18 measured)`, naming at most five corners, and the view if any.
pub fn missing_text(l: &LineResult) -> String {
    let (have, need) = (l.corners.0, l.corners.1.unwrap_or(0));
    let shown: Vec<&str> = l.missing.iter().take(5).map(String::as_str).collect();
    let more = l.missing.len() - shown.len();
    let more = if more > 0 { format!(" and {more} more") } else { String::new() };
    let s = if l.missing.len() == 1 { "" } else { "s" };
    let view = l.view.as_ref().map(|v| format!(" in view {v}")).unwrap_or_default();
    format!("missing corner{s} {}{more}{view} ({have} of {need} measured)", shown.join(", "))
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
                Some(w) if l.status == Status::Fail => {
                    let also = if l.missing.is_empty() { String::new() } else { format!(", and is {}", missing_text(l)) };
                    format!(
                        "fails{view}: {} {} at {} against {}{also}",
                        super::report::num(w.value),
                        l.row.unit,
                        w.corner,
                        l.row.op.describe(&l.row.unit)
                    )
                }
                _ if l.status == Status::Incomplete => format!("is {}", missing_text(l)),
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
