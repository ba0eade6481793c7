//! Reading netgen's LVS result exactly (netgen 1.5.321, `lvs ... -json`).
//!
//! What netgen writes, by case (fixtures in tests/fixtures/netgen/):
//! - match: the report ends `Final result: Circuits match uniquely.`; the JSON has, per
//!   circuit, empty `badnets` and `badelements`, no `properties`, and two pin lists that
//!   pair name by name.
//! - property error (a device width off by more than the setup's tolerance): the final
//!   result is still `Circuits match uniquely.`, followed by `The following cells had
//!   property errors:` and the cell names; the JSON circuit carries a `properties` list.
//! - pin error: `Final result: Top level cell failed pin matching.` (after `Netlists match
//!   uniquely with port errors.` on the top cell); a JSON pin list holds `(no matching pin)`.
//! - net error: `Final result: Netlists do not match.`; the JSON has `badnets`, and the top
//!   cell's pin lists are `[""]` (netgen compared no pins, yet printed `Cell pin lists are
//!   equivalent.`): the pins count as not matched.
//! - a subcell that fails and may not be flattened: `The following subcells failed to match:`.
//!
//! LVS passes only when the final result is exactly `Circuits match uniquely.`, no cell had
//! property errors, no subcell failed, and the pins matched. Grepping for "match uniquely"
//! would also accept `Netlists match uniquely with property errors.` and `... with port
//! errors.`, which netgen prints on its way to a failing verdict.

use serde_json::Value;

const UNIQUE: &str = "Circuits match uniquely.";
const PIN_FAIL: &str = "Top level cell failed pin matching.";

#[derive(Debug, Default)]
pub struct Verdict {
    /// netgen's final result (the first text after `Final result:`), if the report has one.
    pub final_result: Option<String>,
    /// Cells listed under `The following cells had property errors:`.
    pub property_cells: Vec<String>,
    /// Property mismatches from the JSON, one line each (`cell: dev1 w=.. vs dev2 w=..`).
    pub property_errors: Vec<String>,
    /// Subcells listed under `The following subcells failed to match:`.
    pub failed_subcells: Vec<String>,
    /// Pins from the JSON that do not match, one line each.
    pub pin_mismatches: Vec<String>,
    /// Whether the JSON was read (its absence fails the pins).
    pub json_read: bool,
}

impl Verdict {
    pub fn pins_matched(&self) -> bool {
        self.json_read && self.pin_mismatches.is_empty() && self.final_result.as_deref().is_some_and(|f| f != PIN_FAIL)
    }
    pub fn matched(&self) -> bool {
        self.final_result.as_deref() == Some(UNIQUE)
            && self.property_cells.is_empty()
            && self.property_errors.is_empty()
            && self.failed_subcells.is_empty()
            && self.pins_matched()
    }
    /// One line for the flow's output.
    pub fn summary(&self) -> String {
        let mut s = match &self.final_result {
            Some(f) => format!("final result '{f}'"),
            None => "no final result in the report (netgen did not finish)".to_string(),
        };
        if !self.property_errors.is_empty() || !self.property_cells.is_empty() {
            s += &format!(", property errors in {}", self.property_cells.join(" "));
            if let Some(e) = self.property_errors.first() {
                s += &format!(" ({} mismatches, first {e})", self.property_errors.len());
            }
        } else {
            s += ", no property errors";
        }
        if !self.failed_subcells.is_empty() {
            s += &format!(", subcells failed: {}", self.failed_subcells.join(" "));
        }
        s += if self.pins_matched() { "; pins matched" } else { "; pins MISMATCHED" };
        if let Some(m) = self.pin_mismatches.first() {
            s += &format!(" ({} mismatches, first {m})", self.pin_mismatches.len());
        }
        s
    }
}

/// The indented names listed after a heading line of the report, up to a blank line.
fn listed_after(rpt: &str, heading: &str) -> Vec<String> {
    let mut out = vec![];
    let mut on = false;
    for l in rpt.lines() {
        if l.trim() == heading {
            on = true;
        } else if on {
            if l.trim().is_empty() {
                on = false;
            } else {
                out.push(l.trim().to_string());
            }
        }
    }
    out
}

fn final_result(rpt: &str) -> Option<String> {
    let i = rpt.rfind("Final result:")?;
    let rest = &rpt[i + "Final result:".len()..];
    rest.lines().map(str::trim).find(|l| !l.is_empty()).map(str::to_string)
}

fn strs(v: &Value) -> Vec<String> {
    v.as_array().map(|a| a.iter().map(|x| x.as_str().unwrap_or("?").to_string()).collect()).unwrap_or_default()
}

/// A property entry of netgen's JSON: `[device, [[name, value], ..]]` as `device name=value ..`.
fn device_props(v: &Value) -> String {
    let name = v.get(0).and_then(Value::as_str).unwrap_or("?");
    let props: Vec<String> = v
        .get(1)
        .and_then(Value::as_array)
        .map(|ps| ps.iter().map(|p| format!("{}={}", p.get(0).and_then(Value::as_str).unwrap_or("?"), p.get(1).and_then(Value::as_str).unwrap_or("?"))).collect())
        .unwrap_or_default();
    format!("{name} {}", props.join(" "))
}

/// Judge netgen's report (`lvs.rpt`) and JSON (`lvs.json`) together.
pub fn judge(rpt: &str, json: Option<&str>) -> Result<Verdict, String> {
    let mut v = Verdict {
        final_result: final_result(rpt),
        property_cells: listed_after(rpt, "The following cells had property errors:"),
        failed_subcells: listed_after(rpt, "The following subcells failed to match:"),
        ..Verdict::default()
    };
    let Some(json) = json else { return Ok(v) };
    let doc: Value = serde_json::from_str(json).map_err(|e| format!("netgen JSON: {e}"))?;
    let circuits = doc.as_array().ok_or("netgen JSON: not a list of circuits")?;
    if circuits.is_empty() {
        return Err("netgen JSON: no circuits".into());
    }
    for c in circuits {
        let cell = c.get("name").and_then(|n| n.get(0)).and_then(Value::as_str).unwrap_or("(device)");
        if let Some(ps) = c.get("properties").and_then(Value::as_array) {
            for p in ps {
                v.property_errors.push(format!("{cell}: {} vs {}", device_props(&p[0]), device_props(&p[1])));
            }
        }
        if let Some(pins) = c.get("pins") {
            let (a, b) = (strs(&pins[0]), strs(&pins[1]));
            // on a net mismatch netgen compares no pins and lists [""] for both sides
            if a.iter().chain(&b).all(|x| x.is_empty()) {
                v.pin_mismatches.push(format!("{cell}: netgen compared no pins"));
                continue;
            }
            if a.len() != b.len() {
                v.pin_mismatches.push(format!("{cell}: {} layout pins vs {} schematic pins", a.len(), b.len()));
            }
            for (x, y) in a.iter().zip(&b) {
                if x != y || x.is_empty() || x == "(no matching pin)" {
                    v.pin_mismatches.push(format!("{cell}: layout '{x}' vs schematic '{y}'"));
                }
            }
        }
    }
    v.json_read = true;
    Ok(v)
}

/// `wbr lvs-result <block> --dir DIR`: read DIR/lvs.rpt and DIR/lvs.json, write
/// DIR/measure.tsv (`<block>.lvs` and `<block>.pins`, 1 = yes, nan when netgen left no
/// report) and print one PASS/FAIL line.
pub fn cmd(args: &[String]) -> Result<(), String> {
    let block = args.first().ok_or("lvs-result: missing block name")?;
    let f = crate::cli::Flags::parse(&args[1..], &["--dir"])?;
    let dir = std::path::PathBuf::from(f.need("--dir")?);
    let rpt = std::fs::read_to_string(dir.join("lvs.rpt")).unwrap_or_default();
    let json = std::fs::read_to_string(dir.join("lvs.json")).ok();
    let (m, p, msg) = match judge(&rpt, json.as_deref()) {
        Ok(v) if v.final_result.is_some() => {
            let b = |x: bool| if x { "1" } else { "0" };
            (b(v.matched()), b(v.pins_matched()), v.summary())
        }
        Ok(_) => ("nan", "nan", "netgen left no final result in lvs.rpt".to_string()),
        Err(e) => ("nan", "nan", e),
    };
    std::fs::write(dir.join("measure.tsv"), format!("{block}.lvs\tlayout\t{m}\n{block}.pins\tlayout\t{p}\n"))
        .map_err(|e| format!("cannot write {}: {e}", dir.join("measure.tsv").display()))?;
    println!("{}  netgen LVS: {msg}", if m == "1" { "PASS" } else { "FAIL" });
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A fixture of the named case: netgen 1.5.321's lvs.rpt and lvs.json.
    macro_rules! case {
        ($name:literal) => {
            judge(
                include_str!(concat!("../../tests/fixtures/netgen/", $name, "/lvs.rpt")),
                Some(include_str!(concat!("../../tests/fixtures/netgen/", $name, "/lvs.json"))),
            )
            .unwrap()
        };
    }

    #[test]
    fn clean_array_matches() {
        let v = case!("match");
        assert_eq!(v.final_result.as_deref(), Some(UNIQUE));
        assert!(v.matched() && v.pins_matched(), "{v:?}");
    }

    #[test]
    fn width_one_grid_off_is_a_property_error() {
        let v = case!("missize");
        // the final line alone reads like a pass: the property errors follow it
        assert_eq!(v.final_result.as_deref(), Some(UNIQUE));
        assert_eq!(v.property_cells, ["bitcell"]);
        assert_eq!(v.property_errors.len(), 2, "{v:?}");
        assert!(v.property_errors[0].contains("w=0.425") && v.property_errors[0].contains("w=0.42"), "{v:?}");
        assert!(!v.matched());
        assert!(v.pins_matched());
    }

    #[test]
    fn opened_net_does_not_match() {
        let v = case!("open");
        assert_eq!(v.final_result.as_deref(), Some("Netlists do not match."));
        assert!(!v.matched());
        // netgen lists no pins on a net mismatch ("Cell pin lists are equivalent." over an
        // empty list): that proves nothing about the pins
        assert!(!v.pins_matched(), "{v:?}");
    }

    #[test]
    fn dropped_label_is_a_pin_mismatch() {
        let v = case!("no_label");
        assert_eq!(v.final_result.as_deref(), Some(PIN_FAIL));
        assert!(!v.pins_matched() && !v.matched());
        assert_eq!(v.pin_mismatches, ["array: layout '(no matching pin)' vs schematic 'BLB[0]'"]);
    }

    #[test]
    fn short_fails_nets_and_pins() {
        let v = case!("short");
        assert_eq!(v.final_result.as_deref(), Some(PIN_FAIL));
        assert!(!v.pins_matched() && !v.matched());
    }

    #[test]
    fn near_verdicts_are_not_a_pass() {
        let rpt = include_str!("../../tests/fixtures/netgen/match/lvs.rpt");
        let json = include_str!("../../tests/fixtures/netgen/match/lvs.json");
        for near in ["Circuits match uniquely with port errors.", "Circuits match correctly.", "Circuits match uniquely"] {
            let v = judge(&rpt.replace("Final result: Circuits match uniquely.", &format!("Final result: {near}")), Some(json)).unwrap();
            assert!(!v.matched(), "'{near}' taken as a pass");
        }
        // no JSON: the pins are not proven
        assert!(!judge(rpt, None).unwrap().matched());
        // an unfinished report has no verdict
        assert!(judge(&rpt[..rpt.find("Final result").unwrap()], Some(json)).unwrap().final_result.is_none());
    }
}
