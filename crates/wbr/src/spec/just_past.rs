//! Every comparison held at its limit and one step either side of it, on each side and of each
//! kind, directly (`Op::passes`) and through the whole check (`evaluate`). Each case prints one
//! line for the CI log, e.g. `just past: '<= 5' at 5.001 -> FAIL: CAUGHT`.
//!
//! Steps: a tiny one (1e-9 relative, 1e-12 at a zero limit) and a realistic one (0.001 of the
//! unit). A mutation of an operator (`>=` made `>`, `<` made inclusive, a margin's sign flipped,
//! `abs<=` losing its `abs`, a range end dropped) turns at least one case around.

use super::eval::{Status, evaluate};
use super::table::{self, Op};
use super::{measure, notmet};

/// One limit edge of an operator: the value, the direction in which it passes (`None`: neither,
/// as for `==`) and whether the edge itself passes.
struct Edge {
    at: f64,
    inside: Option<f64>,
    inclusive: bool,
}

/// Every operator with a limit, and its edges.
fn ops() -> Vec<(&'static str, &'static str, Vec<Edge>)> {
    let e = |at, inside, inclusive| Edge { at, inside, inclusive };
    vec![
        ("<=", "5", vec![e(5.0, Some(-1.0), true)]),
        ("<=", "0", vec![e(0.0, Some(-1.0), true)]),
        ("<", "5", vec![e(5.0, Some(-1.0), false)]),
        ("<", "-2", vec![e(-2.0, Some(-1.0), false)]),
        (">=", "20", vec![e(20.0, Some(1.0), true)]),
        (">=", "-0.5", vec![e(-0.5, Some(1.0), true)]),
        (">", "20", vec![e(20.0, Some(1.0), false)]),
        (">", "0", vec![e(0.0, Some(1.0), false)]),
        ("==", "0", vec![e(0.0, None, true)]),
        ("==", "1", vec![e(1.0, None, true)]),
        ("range", "-1.2..-0.4", vec![e(-1.2, Some(1.0), true), e(-0.4, Some(-1.0), true)]),
        ("range", "0..10", vec![e(0.0, Some(1.0), true), e(10.0, Some(-1.0), true)]),
        ("abs<=", "30", vec![e(30.0, Some(-1.0), true), e(-30.0, Some(1.0), true)]),
    ]
}

/// One case: the printed kind of the case, the value and whether it must pass.
fn cases(edge: &Edge) -> Vec<(&'static str, f64, bool)> {
    let tiny = (edge.at.abs() * 1e-9).max(1e-12);
    let mut v = vec![("at the limit", edge.at, edge.inclusive)];
    for step in [tiny, 0.001] {
        match edge.inside {
            Some(d) => {
                v.push(("just inside", edge.at + d * step, true));
                v.push(("just past", edge.at - d * step, false));
            }
            None => {
                v.push(("just past", edge.at + step, false));
                v.push(("just past", edge.at - step, false));
            }
        }
    }
    v
}

/// The verdict of one value through `wbr check`: a one-row binding table, nothing listed.
fn through_check(op: &str, limit: &str, value: f64) -> (Status, usize) {
    let t = format!("id\trow\top\tlimit\tunit\tbrief\tkind\tviews\tcorners\nx\tx\t{op}\t{limit}\tmV\t-\tbinding\t-\t-\n");
    let rows = table::parse(&t, "table").unwrap();
    let m = measure::parse(&format!("x\ttt\t{value}\n"), "measure.tsv").unwrap();
    let o = evaluate(&rows, &m, &notmet::parse("id\treason\n", "list").unwrap());
    (o.lines[0].status, o.problems.len())
}

/// The printed result of one case: `PASS: as required`, `FAIL: CAUGHT`, or `...: MISSED` / `WRONG`.
fn verdict(passed: bool, must_pass: bool) -> String {
    match (passed, must_pass) {
        (true, true) => "PASS: as required".into(),
        (false, false) => "FAIL: CAUGHT".into(),
        (true, false) => "PASS: MISSED (must fail)".into(),
        (false, true) => "FAIL: WRONG (must pass)".into(),
    }
}

#[test]
fn every_op_at_and_just_past_its_limit() {
    let mut wrong = Vec::new();
    let mut n = 0;
    for (op, limit, edges) in ops() {
        let parsed = table::parse_op(op, limit).unwrap();
        for edge in &edges {
            for (what, v, must_pass) in cases(edge) {
                let direct = parsed.passes(v) == Some(true);
                let (status, problems) = through_check(op, limit, v);
                let checked = status == Status::Pass && problems == 0;
                let line = format!("{what}: '{op} {limit}' at {v} -> {}", verdict(direct, must_pass));
                println!("{line}");
                if direct != must_pass || checked != must_pass {
                    wrong.push(format!("{line} (through wbr check: {status:?}, {problems} problem(s))"));
                }
                n += 1;
            }
        }
    }
    assert!(n >= 70, "only {n} cases");
    assert!(wrong.is_empty(), "{} case(s) wrong:\n{}", wrong.len(), wrong.join("\n"));
}

#[test]
fn nan_never_passes_any_op() {
    for (op, limit, _) in ops() {
        let parsed = table::parse_op(op, limit).unwrap();
        let (status, problems) = through_check(op, limit, f64::NAN);
        println!("just past: '{op} {limit}' at NaN -> {}", verdict(parsed.passes(f64::NAN) == Some(true), false));
        assert_eq!(parsed.passes(f64::NAN), Some(false), "'{op} {limit}' passed NaN");
        assert_eq!((status, problems), (Status::Fail, 1), "'{op} {limit}' through wbr check");
    }
    assert_eq!(Op::Measured.passes(f64::NAN), None);
}

#[test]
fn nan_is_the_worst_corner() {
    let t = "id\trow\top\tlimit\tunit\tbrief\tkind\tviews\tcorners\nx\tx\t<=\t5\tmV\t-\tbinding\t-\t-\n";
    let rows = table::parse(t, "table").unwrap();
    let m = measure::parse("x\ta\t4.9\nx\tb\tnan\nx\tc\t4\n", "measure.tsv").unwrap();
    let o = evaluate(&rows, &m, &[]);
    assert_eq!(o.lines[0].status, Status::Fail);
    assert_eq!(o.lines[0].worst.as_ref().unwrap().corner, "b");
    println!("just past: '<= 5' at NaN among 4.9 and 4 -> FAIL at corner b: CAUGHT");
}
