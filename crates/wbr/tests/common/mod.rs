//! Shared helpers of the integration tests: run the flow, read measure.tsv files.
#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::Command;

pub fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

pub fn wbr() -> PathBuf {
    PathBuf::from(env!("CARGO_BIN_EXE_wbr"))
}

/// Parallel jobs for a test's flow run: $JOBS (what .ci/run sets to nproc), else 4.
pub fn jobs() -> String {
    std::env::var("JOBS").ok().filter(|j| j.parse::<usize>().is_ok_and(|n| n > 0)).unwrap_or_else(|| "4".into())
}

/// Run `make -C flow ARGS` on `jobs()` jobs, echo its output, return (success, output).
pub fn make(args: &[&str]) -> (bool, String) {
    make_on(&jobs(), args)
}

/// `make` on `jobs` jobs (a flow run beside another).
pub fn make_on(jobs: &str, args: &[&str]) -> (bool, String) {
    let out = Command::new("make")
        .arg("--no-print-directory")
        .arg(format!("-j{jobs}"))
        .arg(format!("JOBS={jobs}"))
        .arg("-C")
        .arg(root().join("flow"))
        .args(args)
        .output()
        .expect("make runs");
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    for l in text.lines() {
        println!("    | {l}");
    }
    (out.status.success(), text)
}

/// Every measurement under a run folder as (id, corner, value).
pub fn measures(run: &Path) -> Vec<(String, String, f64)> {
    let mut v = vec![];
    let mut stack = vec![run.to_path_buf()];
    while let Some(d) = stack.pop() {
        let Ok(rd) = std::fs::read_dir(&d) else { continue };
        for e in rd.flatten() {
            let p = e.path();
            if p.is_dir() {
                stack.push(p);
            } else if p.file_name().is_some_and(|n| n == "measure.tsv") {
                for l in std::fs::read_to_string(&p).unwrap().lines() {
                    let f: Vec<&str> = l.split('\t').collect();
                    if f.len() == 3 {
                        v.push((f[0].to_string(), f[1].to_string(), f[2].parse().unwrap_or(f64::NAN)));
                    }
                }
            }
        }
    }
    v
}

/// The single value of a layout measurement (panics when it is missing).
pub fn value(run: &Path, id: &str) -> f64 {
    measures(run).into_iter().find(|(i, _, _)| i == id).unwrap_or_else(|| panic!("no measurement {id} under {}", run.display())).2
}

pub fn run_dir(name: &str) -> PathBuf {
    let d = root().join("build").join(name);
    let _ = std::fs::remove_dir_all(&d);
    d
}

/// The `>=` limit of row `id` of the committed spec/table.tsv (the tests plant faults just past it).
pub fn at_least(id: &str) -> f64 {
    let t = std::fs::read_to_string(root().join("spec/table.tsv")).unwrap();
    let f: Vec<&str> = t.lines().find(|l| l.starts_with(&format!("{id}\t"))).unwrap_or_else(|| panic!("table row {id}")).split('\t').collect();
    assert_eq!(f[2], ">=", "{id} is a >= row");
    f[3].parse().unwrap()
}

/// The sign-off of `block` in build/<block>, benches in the short form: (run folder,
/// flow output).
pub fn signoff(block: &str) -> (PathBuf, String) {
    let run = root().join("build").join(block);
    let _ = std::fs::remove_dir_all(&run);
    let (ok, out) = make(&["signoff", &format!("BLOCK={block}"), &format!("RUN={}", run.display()), "BENCHOPTS=form=short"]);
    assert!(ok, "sign-off of {block} failed:\n{out}");
    (run, out)
}

/// The sign-off of `block` in build/<block> as flow/Makefile's `signoff` runs it, but with its
/// two views' benches side by side, then their cross-checks side by side (a block whose views
/// do not depend on each other: each view's longest decks, not the cores, set its time), the
/// bench options `opts` (`form=short` and more): (run folder, flow output).
pub fn signoff_views_side_by_side(block: &str, opts: &str) -> (PathBuf, String) {
    let run = root().join("build").join(block);
    let _ = std::fs::remove_dir_all(&run);
    let info = Command::new(wbr()).args(["info", block, "checks"]).output().expect("wbr info runs");
    let checks = String::from_utf8_lossy(&info.stdout).to_string();
    let (r, b, k) = (format!("RUN={}", run.display()), format!("BENCHOPTS={opts}"), format!("BLOCK={block}"));
    let mut out = String::new();
    let layout: Vec<&str> = ["drc_magic", "drc_klayout", "lvs", "pex"].into_iter().chain(checks.split_whitespace()).collect();
    for step in [&["views"][..], &layout, &["bench_pre", "bench_post"], &["xcheck_pre", "xcheck_post"], &["report"]] {
        let mut args: Vec<&str> = step.to_vec();
        args.extend([k.as_str(), r.as_str(), b.as_str()]);
        let (ok, o) = make(&args);
        out += &o;
        assert!(ok, "sign-off of {block}, step {step:?}, failed:\n{out}");
    }
    (run, out)
}

/// The checks every block has, passed (both DRC decks 0, LVS, pins, extraction), and `more`
/// of the block's own at the values given.
pub fn layout_clean(run: &Path, block: &str, more: &[(&str, f64)]) {
    for (id, want) in [("drc_magic", 0.0), ("drc_klayout", 0.0), ("lvs", 1.0), ("pins", 1.0), ("pex", 1.0)].iter().chain(more) {
        let id = format!("{block}.{id}");
        assert_eq!(value(run, &id), *want, "{id}");
    }
}
