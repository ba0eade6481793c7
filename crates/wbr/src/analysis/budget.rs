//! The idle budget: every part's `budget.tsv` (`item corner temp current_uA note`) summed at each
//! corner and temperature, against the `idle` row, beside the paper's 0.83 uA.

use std::fmt::Write as _;
use std::fs;

use super::{Ctx, Part, PartOut, Prediction};
use crate::spec::tsv;

/// The paper's static current, uA: a comparison, never a pass mark.
const PAPER_UA: f64 = 0.83;

pub struct Budget;
pub static BUDGET: Budget = Budget;

/// One line of a budget.tsv.
#[derive(Clone, Debug, PartialEq)]
pub struct Item {
    pub part: String,
    pub item: String,
    pub corner: String,
    pub temp: i32,
    pub ua: f64,
    pub note: String,
}

/// Parse a part's budget.tsv (a header line `item...` allowed).
pub fn parse(part: &str, text: &str) -> Result<Vec<Item>, String> {
    let mut v = vec![];
    for l in tsv::lines(text).into_iter().filter(|l| l.fields.first() != Some(&"item")) {
        let (n, f) = (l.no, &l.fields);
        if f.len() < 4 {
            return Err(format!("{part}/budget.tsv:{n}: expected item corner temp current_uA [note]"));
        }
        let temp = f[2].parse().map_err(|_| format!("{part}/budget.tsv:{n}: temperature '{}'", f[2]))?;
        let ua = f[3].parse().map_err(|_| format!("{part}/budget.tsv:{n}: current '{}'", f[3]))?;
        v.push(Item { part: part.into(), item: f[0].into(), corner: f[1].into(), temp, ua, note: f.get(4).unwrap_or(&"").to_string() });
    }
    Ok(v)
}

/// The sum at each (corner, temp) that every contributing item covers, largest first.
pub fn sums(items: &[Item]) -> Vec<(String, i32, f64)> {
    let mut keys: Vec<(String, i32)> = items.iter().map(|i| (i.corner.clone(), i.temp)).collect();
    keys.sort();
    keys.dedup();
    let names: Vec<(String, String)> = {
        let mut n: Vec<(String, String)> = items.iter().map(|i| (i.part.clone(), i.item.clone())).collect();
        n.sort();
        n.dedup();
        n
    };
    let mut out: Vec<(String, i32, f64)> = keys
        .into_iter()
        .filter(|(c, t)| names.iter().all(|(p, n)| items.iter().any(|i| &i.part == p && &i.item == n && &i.corner == c && i.temp == *t)))
        .map(|(c, t)| {
            let s = items.iter().filter(|i| i.corner == c && i.temp == t).map(|i| i.ua).sum();
            (c, t, s)
        })
        .collect();
    out.sort_by(|a, b| b.2.total_cmp(&a.2));
    out
}

impl Part for Budget {
    fn name(&self) -> &'static str {
        "budget"
    }
    fn about(&self) -> &'static str {
        "the idle current of the whole generator, block by block, against the idle row"
    }
    fn run(&self, c: &Ctx) -> Result<PartOut, String> {
        let mut items = vec![];
        for e in fs::read_dir(&c.root).map_err(|e| e.to_string())?.flatten() {
            let f = e.path().join("budget.tsv");
            if let Ok(text) = fs::read_to_string(&f) {
                items.extend(parse(&e.file_name().to_string_lossy(), &text)?);
            }
        }
        items.sort_by(|a, b| (&a.part, &a.item, &a.corner, a.temp).cmp(&(&b.part, &b.item, &b.corner, b.temp)));
        let mut md = String::from("## Idle budget\n\n");
        if items.is_empty() {
            md += "No part wrote a budget.\n";
            return Ok(PartOut { markdown: md, predictions: vec![] });
        }
        let s = sums(&items);
        let Some((wc, wt, worst)) = s.first().cloned() else {
            return Err("no corner and temperature is covered by every budget item".into());
        };
        let _ = writeln!(md, "Every item at the worst corner, {wc} {wt} °C (all items at every point: `budget/budget_all.tsv`):\n");
        md += "| part | item | current (uA) | note |\n|---|---|--:|---|\n";
        for i in items.iter().filter(|i| i.corner == wc && i.temp == wt) {
            let _ = writeln!(md, "| {} | {} | {:.4} | {} |", i.part, i.item, i.ua, i.note);
        }
        let _ = writeln!(md, "| **sum** | | **{worst:.4}** | against idle < 2 uA; the paper's static current {PAPER_UA} uA (a comparison) |\n");
        md += "| corner | temp (°C) | sum (uA) |\n|---|--:|--:|\n";
        for (c0, t, v) in &s {
            let _ = writeln!(md, "| {c0} | {t} | {v:.4} |");
        }
        let mut all = String::from("part\titem\tcorner\ttemp\tcurrent_uA\tnote\n");
        for i in &items {
            let _ = writeln!(all, "{}\t{}\t{}\t{}\t{}\t{}", i.part, i.item, i.corner, i.temp, i.ua, i.note);
        }
        fs::write(c.out.join("budget_all.tsv"), all).map_err(|e| e.to_string())?;
        Ok(PartOut {
            markdown: md,
            predictions: vec![Prediction { id: "idle".into(), value: worst, unit: "uA".into(), how: format!("sum of every part's idle items at the worst point, {wc} {wt} °C") }],
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sums_only_points_every_item_covers() {
        let t = "item\tcorner\ttemp\tcurrent_uA\tnote\npair\ttt\t27\t0.1\tx\npair\tff\t100\t0.5\tx\n";
        let mut items = parse("detector", t).unwrap();
        items.extend(parse("pump", "well\tff\t100\t0.25\ty\nwell\tss\t100\t0.01\ty\nwell\ttt\t27\t0.001\t\n").unwrap());
        let s = sums(&items);
        assert_eq!(s.len(), 2, "ss 100 lacks the pair: not a point of the budget: {s:?}");
        assert_eq!((s[0].0.as_str(), s[0].1), ("ff", 100));
        assert!((s[0].2 - 0.75).abs() < 1e-12);
        assert!(parse("x", "a\tb\tnot\t1\n").is_err());
    }
}
