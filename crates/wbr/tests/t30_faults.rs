//! Level 3: planted faults. Each must be caught by the check that exists to catch it;
//! a fault that slips through fails CI.

mod common;

fn run_fault(fault: &str) -> std::path::PathBuf {
    let run = common::run_dir(&format!("fault_{fault}"));
    let r = run.to_str().unwrap().to_string();
    println!("planted fault '{fault}':");
    let (ok, out) = common::make(&["-j4", "-k", "drc_magic", "drc_klayout", "lvs", "guard", &format!("FAULT={fault}"), &format!("RUN={r}")]);
    assert!(ok, "the flow itself must run for fault {fault}:\n{out}");
    run
}

#[test]
fn poly_spacing_cut_fails_both_drc_decks() {
    let run = run_fault("poly_space");
    let m = common::value(&run, "array.drc_magic");
    let k = common::value(&run, "array.drc_klayout");
    println!("CAUGHT? Magic {m} boxes, KLayout {k} items");
    assert!(m > 0.0, "Magic DRC missed the poly spacing cut");
    assert!(k > 0.0, "KLayout DRC missed the poly spacing cut");
    println!("planted fault 'poly_space': CAUGHT by both DRC decks");
}

#[test]
fn shorted_net_fails_lvs() {
    let run = run_fault("short");
    assert_eq!(common::value(&run, "array.lvs"), 0.0, "LVS missed a WL-VSS short");
    println!("planted fault 'short': CAUGHT by LVS");
}

#[test]
fn missized_device_is_a_property_error() {
    let run = run_fault("missize");
    assert_eq!(common::value(&run, "array.lvs"), 0.0, "LVS missed a mis-sized pass gate");
    let rpt = std::fs::read_to_string(run.join("lvs/lvs.rpt")).unwrap();
    assert!(rpt.to_lowercase().contains("property error"), "not reported as a property error");
    assert_eq!(common::value(&run, "array.drc_magic"), 0.0, "the mis-sized layout should itself be DRC clean");
    println!("planted fault 'missize': CAUGHT by LVS as a property error");
}

#[test]
fn removed_guard_ring_fails_guard_check() {
    let run = run_fault("no_guard");
    assert_eq!(common::value(&run, "array.guard"), 0.0, "guard check missed a removed ring side");
    println!("planted fault 'no_guard': CAUGHT by the guard-ring check");
}

#[test]
fn unknown_kit_fails_the_flow_as_nokit() {
    let run = common::run_dir("fault_nokit");
    let (ok, out) = common::make(&["views", "KIT=nokit", &format!("RUN={}", run.display())]);
    assert!(!ok, "flow with an unknown kit must fail");
    assert!(out.contains("nokit: unknown kit 'nokit'"), "{out}");
    println!("planted fault 'unknown kit': CAUGHT as nokit");
}
