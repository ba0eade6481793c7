//! The specification table (`spec/table.tsv`): rows, comparison operators and limits.

use super::corners::{self, Corners};
use super::tsv;

/// How a measured value is held against the row's limit.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Op {
    Le(f64),
    Lt(f64),
    Ge(f64),
    Gt(f64),
    Eq(f64),
    /// Inclusive range `lo..hi`.
    Range(f64, f64),
    /// `|value| <= limit`.
    AbsLe(f64),
    /// No limit: the value is printed only.
    Measured,
}

/// Whether a row gates CI.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Kind {
    Binding,
    Stretch,
}

/// One row of the specification table.
#[derive(Clone, Debug)]
pub struct Row {
    pub id: String,
    pub text: String,
    pub op: Op,
    pub unit: String,
    /// The brief's own figure as text, if the brief gives one.
    pub brief: Option<String>,
    pub kind: Kind,
    /// Views (e.g. `pre`, `post`): measured as `<id>_<view>`. Empty: measured as `<id>`.
    pub views: Vec<String>,
    /// The corner labels every view must be measured at.
    pub corners: Corners,
}

impl Row {
    /// The corners column as written (`-` when not fixed yet).
    pub fn corners_text(&self) -> &str {
        match &self.corners {
            super::corners::Corners::Any => "-",
            super::corners::Corners::Set { expr, .. } => expr,
        }
    }

    /// The measurement ids this row accepts, each with its view (`None` for a plain row).
    pub fn measure_ids(&self) -> Vec<(String, Option<String>)> {
        if self.views.is_empty() {
            vec![(self.id.clone(), None)]
        } else {
            self.views.iter().map(|v| (format!("{}_{v}", self.id), Some(v.clone()))).collect()
        }
    }
}

const COLUMNS: [&str; 9] = ["id", "row", "op", "limit", "unit", "brief", "kind", "views", "corners"];

/// Parse a table file's text. `what` names the file in error messages.
pub fn parse(text: &str, what: &str) -> Result<Vec<Row>, String> {
    let mut rows: Vec<Row> = Vec::new();
    for line in tsv::with_header(text, &COLUMNS, what)? {
        let at = format!("{what}:{}", line.no);
        let row = parse_row(&line.fields).map_err(|e| format!("{at}: {e}"))?;
        check_unique(&rows, &row).map_err(|e| format!("{at}: {e}"))?;
        rows.push(row);
    }
    Ok(rows)
}

/// No two rows may share an id or a measurement id.
fn check_unique(rows: &[Row], row: &Row) -> Result<(), String> {
    let new_ids = row.measure_ids();
    for r in rows {
        if r.id == row.id {
            return Err(format!("row id '{}' appears twice", row.id));
        }
        for (m, _) in r.measure_ids() {
            if new_ids.iter().any(|(n, _)| *n == m) {
                return Err(format!("measurement id '{m}' belongs to rows '{}' and '{}'", r.id, row.id));
            }
        }
    }
    Ok(())
}

fn parse_row(f: &[&str]) -> Result<Row, String> {
    if f.len() != COLUMNS.len() {
        return Err(format!(
            "expected {} tab-separated columns ({}), found {}",
            COLUMNS.len(),
            COLUMNS.join(" "),
            f.len()
        ));
    }
    let id = f[0];
    if id.is_empty() || id.contains(char::is_whitespace) {
        return Err(format!("bad row id '{id}'"));
    }
    let views = match f[7] {
        "-" | "" => Vec::new(),
        v => v.split(',').map(|s| s.trim().to_string()).collect(),
    };
    Ok(Row {
        id: id.to_string(),
        text: f[1].to_string(),
        op: parse_op(f[2], f[3]).map_err(|e| format!("row '{id}': {e}"))?,
        unit: f[4].to_string(),
        brief: match f[5] {
            "" | "-" => None,
            b => Some(b.to_string()),
        },
        kind: parse_kind(f[6]).map_err(|e| format!("row '{id}': {e}"))?,
        views,
        corners: corners::parse(f[8]).map_err(|e| format!("row '{id}': {e}"))?,
    })
}

fn parse_kind(s: &str) -> Result<Kind, String> {
    match s {
        "binding" => Ok(Kind::Binding),
        "stretch" => Ok(Kind::Stretch),
        _ => Err(format!("kind '{s}' is neither 'binding' nor 'stretch'")),
    }
}

fn num(s: &str) -> Result<f64, String> {
    s.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| format!("limit '{s}' is not a number"))
}

/// Parse an operator and its limit text.
pub fn parse_op(op: &str, limit: &str) -> Result<Op, String> {
    Ok(match op {
        "<=" => Op::Le(num(limit)?),
        "<" => Op::Lt(num(limit)?),
        ">=" => Op::Ge(num(limit)?),
        ">" => Op::Gt(num(limit)?),
        "==" => Op::Eq(num(limit)?),
        "abs<=" => Op::AbsLe(num(limit)?),
        "range" => {
            let (a, b) = limit.split_once("..").ok_or_else(|| format!("range limit '{limit}' is not 'a..b'"))?;
            let (lo, hi) = (num(a)?, num(b)?);
            if lo > hi {
                return Err(format!("range limit '{limit}' has its low end above its high end"));
            }
            Op::Range(lo, hi)
        }
        "measured" => Op::Measured,
        _ => return Err(format!("unknown op '{op}' (known: <= < >= > == range abs<= measured)")),
    })
}

impl Op {
    /// Signed margin of `v` against the limit (in the row's unit): >= 0 passes,
    /// except for strict `<` and `>` where it must be > 0. `None` for `measured`.
    pub fn margin(&self, v: f64) -> Option<f64> {
        Some(match *self {
            Op::Le(l) | Op::Lt(l) => l - v,
            Op::Ge(l) | Op::Gt(l) => v - l,
            Op::Eq(l) => -(v - l).abs(),
            Op::Range(lo, hi) => (v - lo).min(hi - v),
            Op::AbsLe(l) => l - v.abs(),
            Op::Measured => return None,
        })
    }

    /// Whether `v` meets the limit (`None` for `measured`). NaN never passes.
    pub fn passes(&self, v: f64) -> Option<bool> {
        let m = self.margin(v)?;
        Some(match self {
            Op::Lt(_) | Op::Gt(_) => m > 0.0,
            _ => m >= 0.0,
        })
    }

    /// The limit as text, with `unit` appended.
    pub fn describe(&self, unit: &str) -> String {
        use super::report::num as n;
        match *self {
            Op::Le(l) => format!("<= {} {unit}", n(l)),
            Op::Lt(l) => format!("< {} {unit}", n(l)),
            Op::Ge(l) => format!(">= {} {unit}", n(l)),
            Op::Gt(l) => format!("> {} {unit}", n(l)),
            Op::Eq(l) => format!("== {} {unit}", n(l)),
            Op::Range(a, b) => format!("{}..{} {unit}", n(a), n(b)),
            Op::AbsLe(l) => format!("|x| <= {} {unit}", n(l)),
            Op::Measured => "measured".to_string(),
        }
    }
}

/// The committed specification table, compiled in: the one copy every bench and analysis that
/// judges by a limit reads (`wbr check` reads the file named on its command line).
const COMMITTED: &str = include_str!("../../../../spec/table.tsv");

/// Every row of the committed table.
pub fn committed() -> Result<Vec<Row>, String> {
    parse(COMMITTED, "spec/table.tsv")
}

/// The committed table's row `id`.
pub fn committed_row(id: &str) -> Result<Row, String> {
    committed()?.into_iter().find(|r| r.id == id).ok_or_else(|| format!("spec/table.tsv has no row '{id}'"))
}

/// The blocks whose measurements are present (the prefix of every `<block>.<figure>` id), sorted.
pub fn blocks_of(meas: &[super::measure::Measurement]) -> Vec<String> {
    let mut b: Vec<String> = meas.iter().filter_map(|m| m.id.split_once('.').map(|(b, _)| b.to_string())).collect();
    b.sort();
    b.dedup();
    b
}

/// The rows to judge for the blocks `present`: every brief row (an id without a block); each
/// block's own rows (`<block>.<figure>`) when that block is present; and each template row
/// (`*.<figure>`, the checks every block has) once per present block that `applies(block,
/// figure)`, with `{block}` in its text replaced. Also returns the blocks whose rows were left
/// out (not in these builds).
pub fn instantiate(rows: &[Row], present: &[String], applies: &dyn Fn(&str, &str) -> bool) -> (Vec<Row>, Vec<String>) {
    let mut out = vec![];
    let mut skipped: Vec<String> = vec![];
    for r in rows {
        match r.id.split_once('.') {
            None => out.push(r.clone()),
            Some(("*", fig)) => {
                for b in present.iter().filter(|b| applies(b, fig)) {
                    let mut x = r.clone();
                    x.id = format!("{b}.{fig}");
                    x.text = r.text.replace("{block}", b);
                    out.push(x);
                }
            }
            Some((b, _)) if present.iter().any(|p| p == b) => out.push(r.clone()),
            Some((b, _)) => {
                if !skipped.iter().any(|s| s == b) {
                    skipped.push(b.to_string());
                }
            }
        }
    }
    (out, skipped)
}

#[cfg(test)]
mod instantiate_tests {
    use super::*;

    #[test]
    fn templates_per_block_and_absent_blocks_left_out() {
        let t = "id\trow\top\tlimit\tunit\tbrief\tkind\tviews\tcorners\n\
line\tVBB move\t<\t30\tmV\t-\tbinding\t-\t-\n\
*.drc_magic\t{block}: Magic DRC\t==\t0\tcount\t-\tbinding\t-\tlayout\n\
*.guard\t{block}: guard\t==\t1\tbool\t-\tbinding\t-\tlayout\n\
array.wr_pre\tarray: fails\t==\t0\tcount\t-\tbinding\t-\tlayout\n\
bitcell.read_snm_pre\tbitcell: read SNM\t>=\t100\tmV\t-\tbinding\t-\tlayout\n";
        let rows = parse(t, "t").unwrap();
        let present = vec!["array".to_string()];
        let (got, skipped) = instantiate(&rows, &present, &|b, f| f != "guard" || b == "array");
        let ids: Vec<&str> = got.iter().map(|r| r.id.as_str()).collect();
        assert_eq!(ids, ["line", "array.drc_magic", "array.guard", "array.wr_pre"]);
        assert_eq!(got[1].text, "array: Magic DRC");
        assert_eq!(skipped, ["bitcell"]);
        let present = vec!["array".to_string(), "bitcell".to_string()];
        let (got, skipped) = instantiate(&rows, &present, &|b, f| f != "guard" || b == "array");
        assert_eq!(got.len(), 6, "bitcell gets drc_magic but no guard: {:?}", got.iter().map(|r| &r.id).collect::<Vec<_>>());
        assert!(skipped.is_empty());
    }
}
