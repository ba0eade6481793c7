//! Rendering the outcome: a plain-text table for the CI log and a markdown report.

use super::eval::{LineResult, Outcome, Status, missing_text};

/// A number with about four significant digits, trailing zeros trimmed.
pub fn num(v: f64) -> String {
    if v == 0.0 {
        return "0".into();
    }
    if !v.is_finite() {
        return format!("{v}");
    }
    let mag = v.abs().log10().floor() as i32;
    if !(-3..6).contains(&mag) {
        return format!("{v:.3e}");
    }
    let decimals = (3 - mag).max(0) as usize;
    let s = format!("{v:.decimals$}");
    let s = if s.contains('.') { s.trim_end_matches('0').trim_end_matches('.').to_string() } else { s };
    if s == "-0" { "0".into() } else { s }
}

const HEADER: [&str; 9] = ["id", "row", "corner (worst)", "corners", "measured", "limit", "margin", "pass", "brief"];

/// The cells of one result line, in `HEADER` order.
fn cells(l: &LineResult) -> [String; 9] {
    let r = &l.row;
    let (id, text) = match &l.view {
        Some(v) => (format!("{} [{v}]", r.id), format!("{} ({v})", r.text)),
        None => (r.id.clone(), r.text.clone()),
    };
    let (corner, measured, margin) = match &l.worst {
        Some(w) => (
            w.corner.clone(),
            format!("{} {}", num(w.value), r.unit),
            w.margin.map(|m| if m > 0.0 { format!("+{}", num(m)) } else { num(m) }).unwrap_or("-".into()),
        ),
        None => ("-".into(), "-".into(), "-".into()),
    };
    let kind = if r.kind == super::table::Kind::Stretch { " (stretch)" } else { "" };
    [
        id,
        text,
        corner,
        match l.corners {
            (have, Some(need)) => format!("{have}/{need}"),
            (n, None) => n.to_string(),
        },
        measured,
        r.op.describe(&r.unit),
        margin,
        format!("{}{kind}", l.status.label()),
        r.brief.clone().unwrap_or_default(),
    ]
}

/// One line per measured table line that lacks a required corner: its id and those corners.
fn incomplete(o: &Outcome) -> Vec<String> {
    o.lines
        .iter()
        .filter(|l| l.status != Status::NotMeasured && !l.missing.is_empty())
        .map(|l| format!("{}: {}", l.row.id, missing_text(l)))
        .collect()
}

/// The final verdict line.
pub fn verdict(o: &Outcome) -> String {
    match o.problems.len() {
        0 => "spec: PASS".into(),
        1 => format!("spec: FAIL ({})", o.problems[0]),
        n => format!("spec: FAIL ({n} problems, first: {})", o.problems[0]),
    }
}

/// The plain-text report for stdout.
pub fn text(o: &Outcome) -> String {
    let body: Vec<[String; 9]> = o.lines.iter().map(cells).collect();
    let width = |c: usize| {
        body.iter().map(|r| r[c].chars().count()).chain([HEADER[c].len()]).max().unwrap_or(0)
    };
    let widths: Vec<usize> = (0..9).map(width).collect();
    let fmt = |cols: &[String]| {
        let padded: Vec<String> = cols
            .iter()
            .zip(&widths)
            .map(|(c, w)| format!("{c}{}", " ".repeat(w - c.chars().count())))
            .collect();
        padded.join("  ").trim_end().to_string() + "\n"
    };
    let mut s = String::from("Specification table\n");
    s += &fmt(&HEADER.map(String::from));
    s += &fmt(&widths.iter().map(|w| "-".repeat(*w)).collect::<Vec<_>>());
    for r in &body {
        s += &fmt(r);
    }
    s += &format!("\nNot yet met ({}):\n", o.not_met.len());
    let w = o.not_met.iter().map(|e| e.id.chars().count()).max().unwrap_or(0);
    for e in &o.not_met {
        s += &format!("  {:w$}  {}\n", e.id, e.reason);
    }
    let inc = incomplete(o);
    if !inc.is_empty() {
        s += &format!("\nMissing corners ({}):\n", inc.len());
        for i in &inc {
            s += &format!("  {i}\n");
        }
    }
    if !o.problems.is_empty() {
        s += &format!("\nProblems ({}):\n", o.problems.len());
        for p in &o.problems {
            s += &format!("  {p}\n");
        }
    }
    s + "\n" + &verdict(o) + "\n"
}

/// Escape a cell for a markdown table.
fn md_cell(s: &str) -> String {
    s.replace('|', "\\|")
}

/// The same report as markdown.
pub fn markdown(o: &Outcome) -> String {
    let mut s = String::from("# Specification table\n\n");
    s += &format!("| {} |\n", HEADER.join(" | "));
    s += &format!("|{}\n", "---|".repeat(HEADER.len()));
    for l in &o.lines {
        let c: Vec<String> = cells(l).iter().map(|c| md_cell(c)).collect();
        s += &format!("| {} |\n", c.join(" | "));
    }
    s += &format!("\n## Not yet met ({})\n\n", o.not_met.len());
    for e in &o.not_met {
        s += &format!("- `{}`: {}\n", e.id, e.reason);
    }
    let inc = incomplete(o);
    if !inc.is_empty() {
        s += &format!("\n## Missing corners ({})\n\n", inc.len());
        for i in &inc {
            s += &format!("- {i}\n");
        }
    }
    if !o.problems.is_empty() {
        s += &format!("\n## Problems ({})\n\n", o.problems.len());
        for p in &o.problems {
            s += &format!("- {p}\n");
        }
    }
    s + "\n**" + &verdict(o) + "**\n"
}
