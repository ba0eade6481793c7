//! The specification checker: table, measurements, not-yet-met list.
//!
//! ```text
//! wbr check --build DIR [--table spec/table.tsv] [--not-met spec/not_yet_met.tsv] [--report FILE]
//! ```
//!
//! Reads every `measure.tsv` under `DIR` (`id<TAB>corner<TAB>value`), holds each row's
//! measurements against `spec/table.tsv`, prints the table, the not-yet-met list and a final
//! `spec: PASS` / `spec: FAIL (...)` line. Fails (returns `Err`) when a binding row misses and is
//! not on the list, when a listed row now passes (stale list), when the list names a row that is
//! not binding, when a measurement id is not in the table, or when a measurement's corner is not
//! one of its row's corners. A row misses when a value is past its limit or when one of the
//! corners its `corners` column names (see `corners.rs`) is not measured. Stretch rows gate nothing.

pub mod corners;
pub mod eval;
#[cfg(test)]
mod just_past;
pub mod measure;
mod notmet;
mod report;
pub mod table;
pub mod tsv;

use std::path::{Path, PathBuf};

const USAGE: &str =
    "usage: wbr check --build DIR [--build DIR]... [--all-blocks] [--predictions FILE] [--frozen spec/frozen.tsv] [--table spec/table.tsv] [--not-met spec/not_yet_met.tsv] [--report FILE]";

/// Parsed command line of `wbr check`.
#[derive(Debug, PartialEq)]
struct Args {
    /// Sign-off run folders (one a block), their measurements held together.
    builds: Vec<PathBuf>,
    table: PathBuf,
    not_met: PathBuf,
    report: Option<PathBuf>,
    /// Every registered block must be among the builds' measurements (CI's check).
    all_blocks: bool,
    /// The hand analysis's predictions (`wbr analyse`'s predictions.tsv), printed beside the
    /// limits, never judged.
    predictions: Option<PathBuf>,
    /// The milestone's decisions, printed beside the predictions.
    frozen: PathBuf,
}

fn parse_args(args: &[String]) -> Result<Args, String> {
    let mut a = Args {
        builds: vec![],
        table: "spec/table.tsv".into(),
        not_met: "spec/not_yet_met.tsv".into(),
        report: None,
        all_blocks: false,
        predictions: None,
        frozen: "spec/frozen.tsv".into(),
    };
    let mut i = 0;
    while i < args.len() {
        let flag = args[i].as_str();
        if flag == "-h" || flag == "--help" {
            return Err(USAGE.into());
        }
        if flag == "--all-blocks" {
            a.all_blocks = true;
            i += 1;
            continue;
        }
        let val = args.get(i + 1).ok_or_else(|| format!("check: {flag} needs a value\n{USAGE}"))?;
        match flag {
            "--build" => a.builds.push(PathBuf::from(val)),
            "--table" => a.table = val.into(),
            "--not-met" => a.not_met = val.into(),
            "--report" => a.report = Some(val.into()),
            "--predictions" => a.predictions = Some(val.into()),
            "--frozen" => a.frozen = val.into(),
            _ => return Err(format!("check: unknown flag '{flag}'\n{USAGE}")),
        }
        i += 2;
    }
    if a.builds.is_empty() {
        return Err(format!("check: missing --build DIR\n{USAGE}"));
    }
    Ok(a)
}

fn read(path: &Path, what: &str) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("check: cannot read {what} {}: {e}", path.display()))
}

/// With `--all-blocks`: each registered block that has no measurement in the builds checked.
fn blocks_missing(registered: &[&str], present: &[String]) -> Vec<String> {
    registered
        .iter()
        .filter(|b| !present.iter().any(|p| p == *b))
        .map(|b| format!("block '{b}' has no measurements in the builds checked (--all-blocks)"))
        .collect()
}

/// Whether check `what` (a template row's figure, e.g. `guard`) applies to `block`: the
/// guard and shield checks only to the blocks that own a deep n-well or route OSC_ON.
pub fn block_checks(block: &str, what: &str) -> bool {
    let Ok(b) = crate::blocks::lookup(block) else { return false };
    match what {
        "guard" => b.checks().guard,
        "osc_shield" => b.checks().osc_shield,
        _ => true,
    }
}

/// The hand analysis's prediction of each row it predicts, beside the row's limit and, for the
/// brief's rows, the milestone's decision (spec/frozen.tsv): printed, never judged.
fn predictions_text(rows: &[table::Row], text: &str, frozen: &str) -> Result<String, String> {
    let mut s = String::from("\nPredictions of the hand analysis (wbr analyse; predictions, not pass marks: only a block's bench meets a row):\n");
    for line in tsv::lines(text).into_iter().filter(|l| l.fields.first() != Some(&"id")) {
        let f = &line.fields;
        if f.len() < 4 {
            return Err(format!("predictions:{}: expected id value unit part how", line.no));
        }
        let v: f64 = f[1].parse().map_err(|_| format!("predictions:{}: value '{}'", line.no, f[1]))?;
        let Some(r) = rows.iter().find(|r| r.id == f[0]) else {
            return Err(format!("predictions:{}: '{}' is not a row of the table", line.no, f[0]));
        };
        let verdict = match r.op.passes(v) {
            Some(true) => "within the limit",
            Some(false) => "PAST the limit",
            None => "measured row",
        };
        let decision = tsv::lines(&frozen).into_iter().find(|l| l.fields.first() == Some(&f[0])).and_then(|l| l.fields.get(1).map(|d| d.to_string()));
        s += &format!(
            "  {:<12} limit {:<16} predicted {} {} ({verdict}; {}: {}){}\n",
            r.id,
            r.op.describe(&r.unit),
            report::num(v),
            f[2],
            f[3],
            f.get(4).unwrap_or(&""),
            decision.map(|d| format!(" [milestone: {d}]")).unwrap_or_default()
        );
    }
    Ok(s)
}

/// The brief's rows (ids without a block) that a check of these builds judges: all of them
/// with `--all-blocks` (the whole design: each must be measured by some block or stand in the
/// list); otherwise those measured here or standing in the list (a block signed off alone does
/// not carry the rows another block measures). Returns the rows kept and the brief rows left out.
fn brief_rows_here(rows: Vec<table::Row>, meas: &[measure::Measurement], list: &[notmet::Entry], all_blocks: bool) -> (Vec<table::Row>, Vec<String>) {
    let mut elsewhere = vec![];
    let kept = rows
        .into_iter()
        .filter(|r| {
            let keep = all_blocks
                || r.id.contains('.')
                || list.iter().any(|e| e.id == r.id)
                || r.measure_ids().iter().any(|(mid, _)| meas.iter().any(|m| m.id == *mid));
            if !keep {
                elsewhere.push(r.id.clone());
            }
            keep
        })
        .collect();
    (kept, elsewhere)
}

/// The not-yet-met entries a check of these builds judges: those of the blocks it has (a row
/// `<block>.<figure>` of a block not in the builds is not a row here, and neither is its entry).
fn list_here(list: Vec<notmet::Entry>, skipped: &[String]) -> Vec<notmet::Entry> {
    list.into_iter().filter(|e| !e.id.split_once('.').is_some_and(|(b, _)| skipped.iter().any(|s| s == b))).collect()
}

/// Entry point of `wbr check`.
pub fn cmd(args: &[String]) -> Result<(), String> {
    let a = parse_args(args)?;
    let rows = table::parse(&read(&a.table, "table")?, &a.table.display().to_string())?;
    let list = notmet::parse(&read(&a.not_met, "not-yet-met list")?, &a.not_met.display().to_string())?;
    let mut meas = vec![];
    for b in &a.builds {
        meas.extend(measure::load(b)?);
    }
    let present = table::blocks_of(&meas);
    let (rows, skipped) = table::instantiate(&rows, &present, &block_checks);
    println!(
        "Blocks measured: {}{}",
        present.join(", "),
        if skipped.is_empty() { String::new() } else { format!("; rows of blocks not in these builds, not judged here: {}", skipped.join(", ")) }
    );
    // the list's rows of blocks not in these builds are not judged here, like their rows
    let list = list_here(list, &skipped);
    let (rows, elsewhere) = brief_rows_here(rows, &meas, &list, a.all_blocks);
    if !elsewhere.is_empty() {
        println!("Brief rows another block measures, not in these builds, not judged here (--all-blocks judges them): {}", elsewhere.join(", "));
    }
    let mut outcome = eval::evaluate(&rows, &meas, &list);
    if a.all_blocks {
        let registered: Vec<&str> = crate::blocks::REGISTRY.iter().map(|b| b.name()).collect();
        outcome.problems.extend(blocks_missing(&registered, &present));
    }
    print!("{}", report::text(&outcome));
    if let Some(p) = &a.predictions {
        print!("{}", predictions_text(&rows, &read(p, "predictions")?, &read(&a.frozen, "milestone decisions")?)?);
    }
    if let Some(path) = &a.report {
        std::fs::write(path, report::markdown(&outcome))
            .map_err(|e| format!("check: cannot write report {}: {e}", path.display()))?;
    }
    if outcome.problems.is_empty() {
        Ok(())
    } else {
        Err(format!("check: {} problem(s); see 'Problems' above", outcome.problems.len()))
    }
}

#[cfg(test)]
mod tests {
    use super::eval::{Outcome, Status, evaluate};
    use super::table::Op;
    use super::*;

    const TABLE: &str = "# test table\n\
id\trow\top\tlimit\tunit\tbrief\tkind\tviews\tcorners\n\
line\tVBB move\t<\t30\tmV\t< 30 mV\tbinding\t-\t-\n\
vbb_track\tVBB track\tabs<=\t30\tmV\t±30 mV\tbinding\t-\t-\n\
tc_range\ttrim covers TC\trange\t-1.2..-0.4\tmV/°C\t-0.4 to -1.2 mV/°C\tbinding\t-\t-\n\
hold_leak\thold leakage\t<=\t0.5\tratio\t≤ 0.5x\tstretch\tpre,post\t-\n\
gen_area\tarea\tmeasured\t-\tum2\tmeasured\tstretch\t-\t-\n";

    const HEAD: &str = "id\trow\top\tlimit\tunit\tbrief\tkind\tviews\tcorners\n";

    fn run(meas: &str, list: &str) -> Outcome {
        let rows = table::parse(TABLE, "table").unwrap();
        let meas = measure::parse(meas, "measure.tsv").unwrap();
        let list = notmet::parse(&format!("id\treason\n{list}"), "list").unwrap();
        evaluate(&rows, &meas, &list)
    }

    fn status(o: &Outcome, id: &str, view: Option<&str>) -> Status {
        o.lines.iter().find(|l| l.row.id == id && l.view.as_deref() == view).unwrap().status
    }

    const ALL_PASS: &str = "line\ttt_27C\t12\nline\tss_-30C\t25\n\
vbb_track\ttt_27C\t-29.5\ntc_range\ttrim0\t-0.4\ntc_range\ttrim3\t-1.2\n";

    #[test]
    fn all_binding_rows_pass() {
        let o = run(ALL_PASS, "");
        assert!(o.problems.is_empty(), "{:?}", o.problems);
        assert_eq!(status(&o, "line", None), Status::Pass);
        let line = o.lines.iter().find(|l| l.row.id == "line").unwrap();
        let w = line.worst.as_ref().unwrap();
        assert_eq!((w.corner.as_str(), w.value, line.corners), ("ss_-30C", 25.0, (2, None)));
        assert!(report::text(&o).ends_with("spec: PASS\n"));
        // Stretch rows unmeasured gate nothing.
        assert_eq!(status(&o, "hold_leak", Some("pre")), Status::NotMeasured);
        assert_eq!(status(&o, "gen_area", None), Status::NotMeasured);
    }

    #[test]
    fn failing_row_not_listed_is_an_error() {
        let o = run(&format!("{ALL_PASS}line\tff_100C\t31\n"), "");
        assert_eq!(status(&o, "line", None), Status::Fail);
        assert_eq!(o.problems.len(), 1, "{:?}", o.problems);
        assert!(o.problems[0].contains("'line' fails") && o.problems[0].contains("ff_100C"));
        assert!(report::verdict(&o).starts_with("spec: FAIL"));
    }

    #[test]
    fn failing_row_listed_is_ok() {
        let o = run(&format!("{ALL_PASS}line\tff_100C\t31\n"), "line\tpump not built\n");
        assert_eq!(status(&o, "line", None), Status::Fail);
        assert!(o.problems.is_empty(), "{:?}", o.problems);
        let text = report::text(&o);
        assert!(text.contains("Not yet met (1):") && text.contains("pump not built"));
    }

    #[test]
    fn listed_row_that_passes_is_stale() {
        let o = run(ALL_PASS, "line\tpump not built\n");
        assert_eq!(o.problems, vec!["list is stale: remove line (it now passes)".to_string()]);
    }

    #[test]
    fn listed_id_must_be_a_binding_row() {
        let o = run(ALL_PASS, "hold_leak\tx\nnosuch\ty\n");
        assert_eq!(o.problems.len(), 2, "{:?}", o.problems);
        assert!(o.problems[0].contains("'hold_leak'") && o.problems[0].contains("stretch"));
        assert!(o.problems[1].contains("'nosuch'"));
    }

    #[test]
    fn unknown_measurement_id_is_an_error() {
        let o = run(&format!("{ALL_PASS}lien\ttt\t1\n"), "");
        assert_eq!(o.problems.len(), 1);
        assert!(o.problems[0].contains("'lien'") && o.problems[0].contains("measure.tsv:6"));
    }

    #[test]
    fn unmeasured_binding_row_is_not_met() {
        let o = run("line\ttt\t1\nvbb_track\ttt\t0\n", "");
        assert_eq!(status(&o, "tc_range", None), Status::NotMeasured);
        assert_eq!(o.problems.len(), 1);
        assert!(o.problems[0].contains("'tc_range' is not measured"));
        let o = run("line\ttt\t1\nvbb_track\ttt\t0\n", "tc_range\tnot built\n");
        assert!(o.problems.is_empty());
    }

    #[test]
    fn range_is_inclusive_and_two_sided() {
        let op = table::parse_op("range", "-1.2..-0.4").unwrap();
        assert_eq!(op, Op::Range(-1.2, -0.4));
        for (v, ok) in [(-1.2, true), (-0.4, true), (-0.85, true), (-0.39, false), (-1.21, false)] {
            assert_eq!(op.passes(v), Some(ok), "{v}");
        }
        assert!((op.margin(-0.5).unwrap() - 0.1).abs() < 1e-12);
        assert!(table::parse_op("range", "1..0").is_err());
        assert!(table::parse_op("range", "1").is_err());
    }

    #[test]
    fn abs_le_checks_both_signs() {
        let op = table::parse_op("abs<=", "30").unwrap();
        for (v, ok) in [(30.0, true), (-30.0, true), (0.0, true), (30.5, false), (-31.0, false)] {
            assert_eq!(op.passes(v), Some(ok), "{v}");
        }
        let o = run(&format!("{ALL_PASS}vbb_track\tss_100C\t-31\n"), "");
        assert_eq!(status(&o, "vbb_track", None), Status::Fail);
        let w = o.lines.iter().find(|l| l.row.id == "vbb_track").unwrap().worst.clone().unwrap();
        assert_eq!(w.corner, "ss_100C");
    }

    #[test]
    fn strict_and_equal_ops() {
        assert_eq!(table::parse_op("<", "30").unwrap().passes(30.0), Some(false));
        assert_eq!(table::parse_op("<=", "30").unwrap().passes(30.0), Some(true));
        assert_eq!(table::parse_op(">", "20").unwrap().passes(20.0), Some(false));
        assert_eq!(table::parse_op(">=", "20").unwrap().passes(20.0), Some(true));
        assert_eq!(table::parse_op("==", "0").unwrap().passes(1.0), Some(false));
        assert_eq!(table::parse_op("==", "0").unwrap().passes(f64::NAN), Some(false));
        assert_eq!(table::parse_op("measured", "-").unwrap().passes(1.0), None);
        assert!(table::parse_op("~", "1").is_err());
    }

    #[test]
    fn views_are_judged_separately_and_measured_rows_are_info() {
        let m = format!("{ALL_PASS}hold_leak_pre\ttt_100C\t0.3\nhold_leak_post\ttt_100C\t0.6\ngen_area\t-\t1200\n");
        let o = run(&m, "");
        assert!(o.problems.is_empty(), "stretch rows gate nothing: {:?}", o.problems);
        assert_eq!(status(&o, "hold_leak", Some("pre")), Status::Pass);
        assert_eq!(status(&o, "hold_leak", Some("post")), Status::Fail);
        assert_eq!(status(&o, "gen_area", None), Status::Info);
        assert!(report::text(&o).contains("hold_leak [post]"));
        assert!(report::markdown(&o).contains("\\|x\\| <= 30 mV"));
    }

    #[test]
    fn table_errors_name_the_line() {
        let bad = format!("{HEAD}x\tr\t<\tabc\tmV\t-\tbinding\t-\t-\n");
        assert!(table::parse(&bad, "t.tsv").unwrap_err().starts_with("t.tsv:2:"));
        let dup = format!("{HEAD}x\tr\t<\t1\tmV\t-\tbinding\t-\t-\nx\tr\t<\t1\tmV\t-\tbinding\t-\t-\n");
        let dup = dup.as_str();
        assert!(table::parse(dup, "t.tsv").unwrap_err().contains("twice"));
        assert!(table::parse("id\trow\n", "t.tsv").unwrap_err().contains("header"));
        assert!(measure::parse("a\tb\tnot-a-number\n", "m").unwrap_err().contains("m:1"));
    }

    #[test]
    fn cli_flags() {
        let s = |v: &[&str]| v.iter().map(|x| x.to_string()).collect::<Vec<_>>();
        let a = parse_args(&s(&["--build", "b", "--report", "r.md"])).unwrap();
        assert_eq!(a.table, PathBuf::from("spec/table.tsv"));
        assert_eq!(a.report, Some(PathBuf::from("r.md")));
        assert!(parse_args(&s(&["--bild", "b"])).unwrap_err().contains("'--bild'"));
        assert!(parse_args(&s(&[])).unwrap_err().contains("--build"));
        assert!(cmd(&s(&["--build", "/nonexistent", "--table", "/no/table.tsv"])).unwrap_err().contains("/no/table.tsv"));
    }

    // ---- The list's rules, each just past. ----

    /// `line` (`< 30`, binding) at `v` beside the other rows passing, with `list`.
    fn line_at(v: f64, list: &str) -> Outcome {
        run(&format!("{ALL_PASS}line\tff_100C\t{v}\n"), list)
    }

    #[test]
    fn list_rule_binding_miss_fails_unless_listed() {
        let o = line_at(29.999, "");
        assert!(o.problems.is_empty(), "{:?}", o.problems);
        for v in [30.0, 30.001, 30.0 + 30e-9] {
            let o = line_at(v, "");
            println!("just past: binding '< 30' at {v}, not listed -> FAIL: {}", if o.problems.is_empty() { "MISSED" } else { "CAUGHT" });
            assert_eq!(o.problems.len(), 1, "{v}: {:?}", o.problems);
            assert!(o.problems[0].starts_with("binding row 'line' fails: ") && o.problems[0].contains("not on the not-yet-met list"));
            let o = line_at(v, "line\tpump not built\n");
            assert!(o.problems.is_empty(), "listed, {v}: {:?}", o.problems);
        }
    }

    #[test]
    fn list_rule_listed_row_that_passes_is_stale() {
        for (v, stale) in [(29.999, true), (30.0, false), (30.001, false)] {
            let o = line_at(v, "line\tpump not built\n");
            let got = o.problems.iter().any(|p| p.contains("stale"));
            println!("listed row '< 30' at {v} -> {}", if got { "stale: CAUGHT" } else { "still not met: listed" });
            assert_eq!(got, stale, "{v}: {:?}", o.problems);
            assert_eq!(o.problems.len(), stale as usize, "{v}: {:?}", o.problems);
        }
    }

    #[test]
    fn list_rule_stretch_miss_prints_fail_and_gates_nothing() {
        let o = run(&format!("{ALL_PASS}hold_leak_pre\ttt_100C\t0.5\nhold_leak_post\ttt_100C\t0.500001\n"), "");
        assert_eq!(status(&o, "hold_leak", Some("pre")), Status::Pass);
        assert_eq!(status(&o, "hold_leak", Some("post")), Status::Fail);
        let text = report::text(&o);
        let line = text.lines().find(|l| l.starts_with("hold_leak [post]")).unwrap();
        println!("just past: stretch '<= 0.5' at 0.500001 -> {line}");
        assert!(line.contains("FAIL (stretch)"), "{line}");
        assert!(o.problems.is_empty() && text.ends_with("spec: PASS\n"), "{:?}", o.problems);
    }

    #[test]
    fn list_rule_only_binding_rows_may_be_listed() {
        // A stretch row that misses may not be listed; nor a measured row; a binding miss may.
        let m = format!("{ALL_PASS}hold_leak_pre\ttt_100C\t0.6\nhold_leak_post\ttt_100C\t0.6\ngen_area\t-\t1\nline\tff_100C\t31\n");
        let o = run(&m, "hold_leak\tnot yet\ngen_area\tnot yet\nline\tpump not built\n");
        println!("list names stretch rows hold_leak, gen_area -> {} problem(s): CAUGHT", o.problems.len());
        assert_eq!(o.problems.len(), 2, "{:?}", o.problems);
        assert!(o.problems.iter().all(|p| p.contains("stretch row, not a binding row")), "{:?}", o.problems);
    }

    // ---- Every corner, enforced by the checker. ----

    const WR: &str = "{tt,ss,ff}_{-30,27,100}C_vbb{0,-0.4}";

    /// A table whose rows fix their corners: 18 labels, 3 per view, 1, and not fixed.
    fn corner_table() -> String {
        format!(
            "{HEAD}wr\twrite-and-read fails\t==\t0\tcount\t-\tbinding\t-\t{WR}\n\
leak\thold leakage\t<=\t0.5\tratio\t-\tstretch\tpre,post\t{{tt,ss,ff}}_100C\n\
drc\tDRC errors\t==\t0\tcount\t-\tbinding\t-\tlayout\n\
gen\tidle current\t<\t2\tuA\t-\tbinding\t-\t-\n"
        )
    }

    fn crun(meas: &str, list: &str) -> Outcome {
        let rows = table::parse(&corner_table(), "table").unwrap();
        let meas = measure::parse(meas, "measure.tsv").unwrap();
        let list = notmet::parse(&format!("id\treason\n{list}"), "list").unwrap();
        evaluate(&rows, &meas, &list)
    }

    /// `wr` measured 0 at every corner of its set except `skip`.
    fn wr_except(skip: &[&str]) -> String {
        let labels = corners::expand(WR).unwrap();
        labels.iter().filter(|l| !skip.contains(&l.as_str())).map(|l| format!("wr\t{l}\t0\n")).collect()
    }

    const OTHERS: &str = "leak_pre\ttt_100C\t0.3\nleak_pre\tss_100C\t0.3\nleak_pre\tff_100C\t0.3\n\
leak_post\ttt_100C\t0.3\nleak_post\tss_100C\t0.3\nleak_post\tff_100C\t0.3\ndrc\tlayout\t0\ngen\tanything\t1\n";

    #[test]
    fn every_required_corner_measured_passes() {
        let o = crun(&format!("{}{OTHERS}", wr_except(&[])), "");
        assert!(o.problems.is_empty(), "{:?}", o.problems);
        for (id, view, n) in [("wr", None, (18, Some(18))), ("leak", Some("post"), (3, Some(3))), ("drc", None, (1, Some(1))), ("gen", None, (1, None))] {
            let l = o.lines.iter().find(|l| l.row.id == id && l.view.as_deref() == view).unwrap();
            assert_eq!((l.status, l.corners), (Status::Pass, n), "{id}");
        }
        let text = report::text(&o);
        assert!(text.contains("18/18") && !text.contains("Missing corners"), "{text}");
    }

    #[test]
    fn one_required_corner_missing_is_not_met() {
        let o = crun(&format!("{}{OTHERS}", wr_except(&["ss_100C_vbb-0.4"])), "");
        assert_eq!(status(&o, "wr", None), Status::Incomplete);
        let want = "binding row 'wr' is missing corner ss_100C_vbb-0.4 (17 of 18 measured) and is not on the not-yet-met list";
        println!("just past: 'wr' at 17 of 18 corners -> {}: CAUGHT", status(&o, "wr", None).label());
        assert_eq!(o.problems, vec![want.to_string()]);
        let text = report::text(&o);
        assert!(text.contains("17/18") && text.contains("Missing corners (1):\n  wr: missing corner ss_100C_vbb-0.4"), "{text}");
        // Listed, the incomplete row is not met, so not stale; complete again, it is stale.
        assert!(crun(&format!("{}{OTHERS}", wr_except(&["ss_100C_vbb-0.4"])), "wr\tss bench not run\n").problems.is_empty());
        let o = crun(&format!("{}{OTHERS}", wr_except(&[])), "wr\tss bench not run\n");
        assert_eq!(o.problems, vec!["list is stale: remove wr (it now passes)".to_string()]);
        // Many missing: five named, the rest counted.
        let skip = ["tt_-30C_vbb0", "tt_-30C_vbb-0.4", "tt_27C_vbb0", "tt_27C_vbb-0.4", "tt_100C_vbb0", "tt_100C_vbb-0.4", "ff_27C_vbb0"];
        let o = crun(&format!("{}{OTHERS}", wr_except(&skip)), "");
        assert!(o.problems[0].contains("missing corners tt_-30C_vbb0, tt_-30C_vbb-0.4, tt_27C_vbb0, tt_27C_vbb-0.4, tt_100C_vbb0 and 2 more (11 of 18 measured)"), "{:?}", o.problems);
    }

    #[test]
    fn each_view_needs_every_corner() {
        let m = format!("{}{}", wr_except(&[]), OTHERS.replace("leak_post\tff_100C\t0.3\n", ""));
        let o = crun(&m, "");
        assert_eq!(status(&o, "leak", Some("pre")), Status::Pass);
        assert_eq!(status(&o, "leak", Some("post")), Status::Incomplete);
        assert!(o.problems.is_empty(), "a stretch row gates nothing: {:?}", o.problems);
        let text = report::text(&o);
        assert!(text.contains("INCOMPLETE (stretch)") && text.contains("leak: missing corner ff_100C in view post (2 of 3 measured)"), "{text}");
    }

    #[test]
    fn failing_value_and_missing_corner_are_both_named() {
        let m = format!("{}{OTHERS}", wr_except(&["ff_100C_vbb0"]).replace("wr\ttt_27C_vbb0\t0", "wr\ttt_27C_vbb0\t1"));
        let o = crun(&m, "");
        assert_eq!(status(&o, "wr", None), Status::Fail);
        assert_eq!(o.problems.len(), 1);
        assert!(o.problems[0].contains("fails: 1 count at tt_27C_vbb0") && o.problems[0].contains("missing corner ff_100C_vbb0 (17 of 18"), "{:?}", o.problems);
    }

    #[test]
    fn corner_outside_the_set_is_a_problem() {
        // A misspelt label beside all 18: a problem even though the row itself is met.
        let o = crun(&format!("{}{OTHERS}wr\tss_100C_vbb-04\t0\n", wr_except(&[])), "");
        println!("just past: 'wr' measured at 'ss_100C_vbb-04' -> {} problem(s): CAUGHT", o.problems.len());
        assert_eq!(o.problems.len(), 1, "{:?}", o.problems);
        assert!(o.problems[0].contains("'ss_100C_vbb-04' (measure.tsv:27) is not a corner of row 'wr' ({tt,ss,ff}_{-30,27,100}C_vbb{0,-0.4}, 18 labels)"), "{:?}", o.problems);
        // Misspelt instead of the right one: the right one is missing too.
        let m = format!("{}{OTHERS}", wr_except(&[]).replace("ss_100C_vbb-0.4", "ss_100C_vbb-04"));
        assert_eq!(crun(&m, "").problems.len(), 2);
        // Listing the row or the row being stretch does not excuse a stray label.
        assert_eq!(crun(&format!("{}{OTHERS}wr\tlayout\t0\n", wr_except(&[])), "wr\tx\n").problems.len(), 2);
        assert_eq!(crun(&format!("{}{OTHERS}leak_pre\t100C\t0.3\n", wr_except(&[])), "").problems.len(), 1);
        // A row whose corners are not fixed takes any label.
        assert!(crun(&format!("{}{OTHERS}gen\tss_hot\t1.5\n", wr_except(&[])), "").problems.is_empty());
    }

    #[test]
    fn unfixed_corners_need_one_measurement() {
        let o = crun(&format!("{}{}", wr_except(&[]), OTHERS.replace("gen\tanything\t1\n", "")), "");
        assert_eq!(status(&o, "gen", None), Status::NotMeasured);
        assert_eq!(o.problems, vec!["binding row 'gen' is not measured and is not on the not-yet-met list".to_string()]);
    }

    #[test]
    fn table_corner_errors_name_the_line() {
        let bad = format!("{HEAD}x\tr\t<\t1\tmV\t-\tbinding\t-\t{{tt,ss\n");
        let e = table::parse(&bad, "t.tsv").unwrap_err();
        println!("table row with corners '{{tt,ss' -> {e}");
        assert_eq!(e, "t.tsv:2: row 'x': corners '{tt,ss': '{' at column 1 is never closed");
        let dup = format!("{HEAD}\n# c\nx\tr\t<\t1\tmV\t-\tbinding\t-\t{{a,b}}{{1,1}}\n");
        assert!(table::parse(&dup, "t.tsv").unwrap_err().starts_with("t.tsv:4: row 'x': corners '{a,b}{1,1}': corner 'a1' appears twice"));
        let short = format!("{HEAD}x\tr\t<\t1\tmV\t-\tbinding\t-\n");
        assert!(table::parse(&short, "t.tsv").unwrap_err().starts_with("t.tsv:2: expected 9 tab-separated columns"));
        let old_head = "id\trow\top\tlimit\tunit\tbrief\tkind\tviews\nx\tr\t<\t1\tmV\t-\tbinding\t-\n";
        assert!(table::parse(old_head, "t.tsv").unwrap_err().contains("header"));
    }

    #[test]
    fn committed_table_and_list_agree() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let rows = table::parse(&read(&root.join("spec/table.tsv"), "table").unwrap(), "table").unwrap();
        let list = notmet::parse(&read(&root.join("spec/not_yet_met.tsv"), "list").unwrap(), "list").unwrap();
        for id in ["vbb_track", "tc_range", "line", "idle", "pumpdown", "ripple", "read_cycle", "hold_leak", "gen_area"] {
            assert!(rows.iter().any(|r| r.id == id), "brief row {id} missing");
        }
        // Every corners expression parses (table::parse above), and '-' stands only on the
        // brief's generator rows, not built yet; the flow's rows name their corners.
        let brief = ["vbb_track", "tc_range", "line", "idle", "pumpdown", "ripple", "read_cycle", "hold_leak", "gen_area"];
        for r in &rows {
            match &r.corners {
                corners::Corners::Any => assert!(brief.contains(&r.id.as_str()), "row {} has no corners", r.id),
                corners::Corners::Set { expr, labels } => {
                    assert_eq!(corners::expand(expr).unwrap(), *labels);
                    println!("corners of {:<22} {expr} ({} labels)", r.id, labels.len());
                }
            }
        }
        let count = |id: &str| match &rows.iter().find(|r| r.id == id).unwrap().corners {
            corners::Corners::Set { labels, .. } => labels.len(),
            corners::Corners::Any => 0,
        };
        // a block's rows name a registered block, or are templates (*.) for every block
        for r in &rows {
            if let Some((b, _)) = r.id.split_once('.') {
                assert!(b == "*" || crate::blocks::lookup(b).is_ok(), "row {} names no registered block", r.id);
            }
        }
        for (id, n) in [("*.drc_magic", 1), ("*.pex", 3), ("array.wr_post", 18), ("array.read_dv_pre", 18), ("array.leak_cell_post", 6), ("hold_leak", 3)] {
            assert_eq!(count(id), n, "{id}");
        }
        // With nothing measured, the only problems are the unlisted, unmeasured binding rows:
        // the list itself must name only binding rows.
        let o = evaluate(&rows, &[], &list);
        assert!(o.problems.iter().all(|p| p.contains("is not measured")), "{:?}", o.problems);
    }

    #[test]
    fn same_corner_measured_twice_is_a_problem() {
        let o = run(&format!("{ALL_PASS}line\tss_-30C\t25\n"), "");
        assert_eq!(o.problems.len(), 1, "{:?}", o.problems);
        assert!(o.problems[0].contains("'line' at corner 'ss_-30C' is measured twice"), "{}", o.problems[0]);
        println!("just past: one id measured twice at one corner -> problem: CAUGHT");
    }

    #[test]
    fn measured_row_that_could_not_be_measured_fails() {
        let o = run(&format!("{ALL_PASS}gen_area\t-\tnan\n"), "");
        assert_eq!(status(&o, "gen_area", None), Status::Fail);
        assert!(o.problems.is_empty(), "a stretch row gates nothing: {:?}", o.problems);
        println!("just past: a measured row at NaN -> FAIL (stretch): CAUGHT");
    }


    #[test]
    fn listed_rows_of_absent_blocks_are_not_judged() {
        let list = notmet::parse("id\treason\nline\tx\nvbbgen.line_pre\ty\n", "list").unwrap();
        let kept: Vec<String> = list_here(list.clone(), &["vbbgen".to_string()]).into_iter().map(|e| e.id).collect();
        assert_eq!(kept, vec!["line".to_string()]);
        assert_eq!(list_here(list, &[]).len(), 2, "with the block present its entry is judged");
    }

    #[test]
    fn all_blocks_needs_every_registered_block() {
        let present = |v: &[&str]| v.iter().map(|s| s.to_string()).collect::<Vec<_>>();
        assert!(blocks_missing(&["array", "bitcell"], &present(&["array", "bitcell"])).is_empty());
        let p = blocks_missing(&["array", "bitcell"], &present(&["array"]));
        assert_eq!(p.len(), 1, "{p:?}");
        assert!(p[0].contains("'bitcell'"));
        println!("just past: --all-blocks with one block's run absent -> problem: CAUGHT");
    }

    #[test]
    fn brief_rows_another_block_measures_are_judged_only_with_all_blocks() {
        let rows = table::parse(TABLE, "table").unwrap();
        let meas = measure::parse("line\ttt\t10\n", "measure.tsv").unwrap();
        let list = notmet::parse("id\treason\ntc_range\tnot built\n", "list").unwrap();
        let ids = |r: &[table::Row]| r.iter().map(|r| r.id.clone()).collect::<Vec<_>>();
        // alone: the measured row and the listed row are judged, an unmeasured unlisted one is not
        let (kept, out) = brief_rows_here(rows.clone(), &meas, &list, false);
        assert!(ids(&kept).contains(&"line".to_string()) && ids(&kept).contains(&"tc_range".to_string()));
        assert!(out.contains(&"vbb_track".to_string()) && !ids(&kept).contains(&"vbb_track".to_string()));
        // the whole design: every brief row, so an unmeasured unlisted one is a problem
        let (kept, out) = brief_rows_here(rows, &meas, &list, true);
        assert!(out.is_empty() && ids(&kept).contains(&"vbb_track".to_string()));
        let o = eval::evaluate(&kept, &meas, &list);
        assert!(o.problems.iter().any(|p| p.contains("'vbb_track' is not measured")), "{:?}", o.problems);
        println!("just past: a brief row no build measures, with --all-blocks -> problem: CAUGHT");
    }

    #[test]
    fn predictions_print_beside_the_limit_and_name_the_milestone() {
        let rows = table::parse(TABLE, "table").unwrap();
        let frozen = "id\tdecision\top\tlimit\tunit\treason\nline\tconfirmed\t<\t30\tmV\tbecause\n";
        let t = predictions_text(&rows, "id\tvalue\tunit\tpart\thow\nline\t29.9\tmV\tdetector\tx\nvbb_track\t30.1\tmV\tdetector\ty\n", frozen).unwrap();
        assert!(t.contains("predicted 29.9 mV (within the limit") && t.contains("[milestone: confirmed]"), "{t}");
        assert!(t.contains("predicted 30.1 mV (PAST the limit"), "just past the limit is shown as past: {t}");
        let e = predictions_text(&rows, "lien\t1\tmV\tx\ty\n", frozen).unwrap_err();
        assert!(e.contains("'lien'"), "{e}");
    }

}
