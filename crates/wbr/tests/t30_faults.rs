//! Level 3: planted faults, each one grid (5 nm) past the limit of the check that must catch
//! it where the rule has a number. Each must be caught by the check that exists to catch it,
//! and the layout faults meant for LVS must stay DRC clean, so that only LVS catches them;
//! a fault that slips through fails CI.

mod common;

use std::path::{Path, PathBuf};

fn run_fault(fault: &str) -> PathBuf {
    run_fault_out(fault).0
}

/// Run the layout checks on a faulty layout; returns the run folder and the flow's output.
fn run_fault_out(fault: &str) -> (PathBuf, String) {
    let run = common::run_dir(&format!("fault_{fault}"));
    let r = run.to_str().unwrap().to_string();
    println!("planted fault '{fault}':");
    let (ok, out) = common::make(&["-k", "drc_magic", "drc_klayout", "lvs", "guard", &format!("FAULT={fault}"), &format!("RUN={r}")]);
    assert!(ok, "the flow itself must run for fault {fault}:\n{out}");
    (run, out)
}

fn read(p: &Path) -> String {
    std::fs::read_to_string(p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

/// The LVS faults must reach LVS through a layout both DRC decks and the guard check pass.
fn assert_only_lvs_fails(run: &Path, fault: &str) {
    assert_eq!(common::value(run, "array.drc_magic"), 0.0, "the '{fault}' layout should itself be Magic DRC clean");
    assert_eq!(common::value(run, "array.drc_klayout"), 0.0, "the '{fault}' layout should itself be KLayout DRC clean");
    assert_eq!(common::value(run, "array.guard"), 1.0, "the '{fault}' layout should pass the guard check");
    assert_eq!(common::value(run, "array.lvs"), 0.0, "LVS missed fault '{fault}'");
}

/// netgen's final result line.
fn final_result(run: &Path) -> String {
    let rpt = read(&run.join("lvs/lvs.rpt"));
    rpt.lines().rev().find(|l| l.starts_with("Final result:")).unwrap_or("(none)").to_string()
}

#[test]
fn poly_spacing_cut_one_grid_fails_both_drc_decks() {
    let run = run_fault("poly_space");
    let m = common::value(&run, "array.drc_magic");
    let k = common::value(&run, "array.drc_klayout");
    println!("Magic {m} boxes, KLayout {k} items");
    // caught as poly.2 by each deck, not by some other rule the fault happens to break
    let magic = read(&run.join("drc_magic/drc_magic.rpt"));
    let magic_rules: Vec<&str> = magic.lines().filter(|l| l.contains(" :: ")).map(|l| l.split(" :: ").next().unwrap()).collect();
    assert!(m > 0.0, "Magic DRC missed the poly spacing cut");
    assert!(magic_rules.iter().all(|w| w.contains("(poly.2)")), "Magic: {magic_rules:?}");
    let lyrdb = read(&run.join("drc_klayout/drc.lyrdb"));
    assert!(k > 0.0, "KLayout DRC missed the poly spacing cut");
    assert_eq!(lyrdb.matches("<category>'poly.2'</category>").count() as f64, k, "KLayout flags other rules too");
    assert_eq!(common::value(&run, "array.lvs"), 1.0, "the poly cut should change no connectivity");
    println!("planted fault 'poly_space': CAUGHT by both DRC decks (Magic {m} poly.2 boxes, KLayout {k} poly.2 items)");
}

#[test]
fn shorted_net_fails_lvs() {
    let run = run_fault("short");
    assert_only_lvs_fails(&run, "short");
    let f = final_result(&run);
    println!("planted fault 'short': CAUGHT by LVS ({f})");
}

/// One grid (5 nm) on a device, caught as a property error by LVS alone.
fn one_grid_wider(fault: &str, drawn: &str, schematic: &str) {
    let run = run_fault(fault);
    assert_only_lvs_fails(&run, fault);
    assert_eq!(common::value(&run, "array.pins"), 1.0, "pins are not what is wrong");
    let rpt = read(&run.join("lvs/lvs.rpt"));
    assert!(rpt.contains("The following cells had property errors:"), "not reported as a property error");
    let delta = rpt.lines().find(|l| l.contains("delta=")).expect("a property line with its delta").trim().to_string();
    assert!(delta.contains(drawn) && delta.contains(schematic), "{delta}");
    println!("planted fault '{fault}': CAUGHT by LVS as a property error ({delta})");
}

#[test]
fn width_one_grid_off_is_a_property_error() {
    // the pass gate: 1.2 %, past even the kit's own 1 % tolerance
    one_grid_wider("missize", "0.425", "0.42");
}

#[test]
fn wide_device_one_grid_off_is_a_property_error() {
    // the pull-down: 0.6 %, inside the kit's 1 %; flow/netgen_setup.tcl tightens it
    one_grid_wider("missize_pd", "0.845", "0.84");
}

#[test]
fn opened_net_fails_lvs() {
    let run = run_fault("open");
    assert_only_lvs_fails(&run, "open");
    let f = final_result(&run);
    assert_eq!(f, "Final result: Netlists do not match.");
    println!("planted fault 'open': CAUGHT by LVS ({f})");
}

#[test]
fn dropped_pin_label_is_a_pin_mismatch() {
    let run = run_fault("no_label");
    assert_only_lvs_fails(&run, "no_label");
    assert_eq!(common::value(&run, "array.pins"), 0.0, "LVS missed the dropped pin label");
    let f = final_result(&run);
    assert_eq!(f, "Final result: Top level cell failed pin matching.");
    println!("planted fault 'no_label': CAUGHT by LVS as a pin mismatch ({f})");
}

/// Returns the run folder and what caught it: the guard check's line and the DRC counts.
fn guard_fault(fault: &str) -> (PathBuf, String) {
    let (run, out) = run_fault_out(fault);
    assert_eq!(common::value(&run, "array.guard"), 0.0, "guard check missed fault '{fault}'");
    let line = out.lines().find(|l| l.contains("guard ring:")).unwrap_or("").trim_start_matches("FAIL  ").to_string();
    let m = common::value(&run, "array.drc_magic");
    let k = common::value(&run, "array.drc_klayout");
    (run, format!("{line}; DRC: Magic {m} boxes, KLayout {k} items"))
}

#[test]
fn removed_guard_ring_side_fails_guard_check() {
    let (_, drc) = guard_fault("no_guard");
    println!("planted fault 'no_guard': CAUGHT by the guard-ring check ({drc})");
}

#[test]
fn ring_one_grid_short_inside_fails_guard_check() {
    let (run, drc) = guard_fault("guard_in");
    // both decks agree: nwell.6 (KLayout), nwell.5a/7 (Magic)
    assert!(common::value(&run, "array.drc_magic") > 0.0 && common::value(&run, "array.drc_klayout") > 0.0, "{drc}");
    println!("planted fault 'guard_in': CAUGHT by the guard-ring check ({drc})");
}

#[test]
fn ring_one_grid_short_outside_fails_guard_check() {
    let (run, drc) = guard_fault("guard_out");
    // Magic checks nwell.5a; the KLayout deck has no nwell.5a rule
    assert!(common::value(&run, "array.drc_magic") > 0.0, "{drc}");
    println!("planted fault 'guard_out': CAUGHT by the guard-ring check ({drc})");
}

#[test]
fn unknown_kit_fails_the_flow_as_nokit() {
    let run = common::run_dir("fault_nokit");
    let (ok, out) = common::make(&["views", "KIT=nokit", &format!("RUN={}", run.display())]);
    assert!(!ok, "flow with an unknown kit must fail");
    assert!(out.contains("nokit: unknown kit 'nokit'"), "{out}");
    println!("planted fault 'unknown kit': CAUGHT as nokit");
}

fn mtime(p: &Path) -> std::time::SystemTime {
    std::fs::metadata(p).and_then(|m| m.modified()).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

/// A run folder's views follow the parameters: `make views` then a step with another fault
/// or size on the same RUN makes the views again (it once reused them, and LVS passed a
/// shorted layout).
#[test]
fn stale_views_are_made_again() {
    // a fault set after the views were made
    let run = common::run_dir("stale_fault");
    let r = format!("RUN={}", run.display());
    assert!(common::make(&["views", &r]).0);
    let gds = run.join("views/array.gds");
    let t0 = mtime(&gds);
    std::thread::sleep(std::time::Duration::from_millis(1100));
    assert!(common::make(&["views", &r]).0);
    assert_eq!(mtime(&gds), t0, "views made again with the same inputs");
    assert!(common::make(&["lvs", "FAULT=short", &r]).0);
    assert!(read(&run.join("params")).contains("fault=short"));
    assert_eq!(common::value(&run, "array.lvs"), 0.0, "LVS passed the short on views made without it");

    // a fault and another size
    let run = common::run_dir("stale_rows");
    let r = format!("RUN={}", run.display());
    assert!(common::make(&["views", &r]).0);
    assert!(common::make(&["lvs", "FAULT=short", "ROWS=3", &r]).0);
    assert!(read(&run.join("views/array.spice")).contains("WL[2]"), "views not made again for 3 rows");
    assert_eq!(common::value(&run, "array.lvs"), 0.0, "LVS passed the short on views made without it");

    // a size alone, back down: the views and the extraction hold 2 rows, not the 3 of before
    let run = common::run_dir("stale_size");
    let r = format!("RUN={}", run.display());
    assert!(common::make(&["views", "ROWS=3", &r]).0);
    assert!(common::make(&["lvs", "ROWS=2", &r]).0);
    assert!(!read(&run.join("views/array.spice")).contains("WL[2]"), "3-row views kept for ROWS=2");
    assert!(!read(&run.join("lvs/array.ext.spice")).contains("WL[2]"), "3-row layout extracted for ROWS=2");
    assert_eq!(common::value(&run, "array.lvs"), 1.0);

    // the default run folder names the fault and the size
    let (ok, out) = common::make(&["-n", "views", "FAULT=short", "ROWS=3"]);
    assert!(ok && out.contains("build/array_rows-3_fault-short/views"), "{out}");
    println!("planted fault 'stale views': CAUGHT by the views' parameter stamp (LVS fails the short, sizes follow ROWS)");
}
