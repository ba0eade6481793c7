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
//! not binding, or when a measurement id is not in the table. Stretch rows gate nothing.

mod eval;
pub mod measure;
mod notmet;
mod report;
pub mod table;
mod tsv;

use std::path::{Path, PathBuf};

const USAGE: &str =
    "usage: wbr check --build DIR [--table spec/table.tsv] [--not-met spec/not_yet_met.tsv] [--report FILE]";

/// Parsed command line of `wbr check`.
#[derive(Debug, PartialEq)]
struct Args {
    build: PathBuf,
    table: PathBuf,
    not_met: PathBuf,
    report: Option<PathBuf>,
}

fn parse_args(args: &[String]) -> Result<Args, String> {
    let mut build = None;
    let mut a = Args {
        build: PathBuf::new(),
        table: "spec/table.tsv".into(),
        not_met: "spec/not_yet_met.tsv".into(),
        report: None,
    };
    let mut i = 0;
    while i < args.len() {
        let flag = args[i].as_str();
        if flag == "-h" || flag == "--help" {
            return Err(USAGE.into());
        }
        let val = args.get(i + 1).ok_or_else(|| format!("check: {flag} needs a value\n{USAGE}"))?;
        match flag {
            "--build" => build = Some(PathBuf::from(val)),
            "--table" => a.table = val.into(),
            "--not-met" => a.not_met = val.into(),
            "--report" => a.report = Some(val.into()),
            _ => return Err(format!("check: unknown flag '{flag}'\n{USAGE}")),
        }
        i += 2;
    }
    a.build = build.ok_or_else(|| format!("check: missing --build DIR\n{USAGE}"))?;
    Ok(a)
}

fn read(path: &Path, what: &str) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("check: cannot read {what} {}: {e}", path.display()))
}

/// Entry point of `wbr check`.
pub fn cmd(args: &[String]) -> Result<(), String> {
    let a = parse_args(args)?;
    let rows = table::parse(&read(&a.table, "table")?, &a.table.display().to_string())?;
    let list = notmet::parse(&read(&a.not_met, "not-yet-met list")?, &a.not_met.display().to_string())?;
    let meas = measure::load(&a.build)?;
    let outcome = eval::evaluate(&rows, &meas, &list);
    print!("{}", report::text(&outcome));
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
id\trow\top\tlimit\tunit\tbrief\tkind\tviews\n\
line\tVBB move\t<\t30\tmV\t< 30 mV\tbinding\n\
vbb_track\tVBB track\tabs<=\t30\tmV\t±30 mV\tbinding\n\
tc_range\ttrim covers TC\trange\t-1.2..-0.4\tmV/°C\t-0.4 to -1.2 mV/°C\tbinding\n\
hold_leak\thold leakage\t<=\t0.5\tratio\t≤ 0.5x\tstretch\tpre,post\n\
gen_area\tarea\tmeasured\t-\tum2\tmeasured\tstretch\n";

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
        assert_eq!((w.corner.as_str(), w.value, line.count), ("ss_-30C", 25.0, 2));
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
        let bad = "id\trow\top\tlimit\tunit\tbrief\tkind\nx\tr\t<\tabc\tmV\t-\tbinding\n";
        assert!(table::parse(bad, "t.tsv").unwrap_err().starts_with("t.tsv:2:"));
        let dup = "id\trow\top\tlimit\tunit\tbrief\tkind\nx\tr\t<\t1\tmV\t-\tbinding\nx\tr\t<\t1\tmV\t-\tbinding\n";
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

    #[test]
    fn committed_table_and_list_agree() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let rows = table::parse(&read(&root.join("spec/table.tsv"), "table").unwrap(), "table").unwrap();
        let list = notmet::parse(&read(&root.join("spec/not_yet_met.tsv"), "list").unwrap(), "list").unwrap();
        for id in ["vbb_track", "tc_range", "line", "idle", "pumpdown", "ripple", "read_cycle", "hold_leak", "gen_area"] {
            assert!(rows.iter().any(|r| r.id == id), "brief row {id} missing");
        }
        // With nothing measured, the only problems are the unlisted, unmeasured binding rows:
        // the list itself must name only binding rows.
        let o = evaluate(&rows, &[], &list);
        assert!(o.problems.iter().all(|p| p.contains("is not measured")), "{:?}", o.problems);
    }
}
