//! Level 2: the NTD level detector. Its three parts (det_pair, det_ladder, det_cmp) are signed
//! off alone (both DRC decks, LVS with properties, extraction at every RC style), then the
//! whole detector: the same checks, the OSC_ON shield check, its benches before and after
//! extraction (trim, trip against temperature for every TC code at every corner, line, idle,
//! comparator, 40 mismatch runs), the cross-checks and the specification check.

mod common;

use std::path::PathBuf;

fn signoff(block: &str) -> (PathBuf, String) {
    let run = common::root().join("build").join(block);
    let _ = std::fs::remove_dir_all(&run);
    let (ok, out) = common::make(&["signoff", &format!("BLOCK={block}"), &format!("RUN={}", run.display())]);
    assert!(ok, "sign-off of {block} failed:\n{out}");
    (run, out)
}

fn layout_clean(run: &std::path::Path, block: &str) {
    for (id, want) in [("drc_magic", 0.0), ("drc_klayout", 0.0), ("lvs", 1.0), ("pins", 1.0), ("pex", 1.0)] {
        let id = format!("{block}.{id}");
        assert_eq!(common::value(run, &id), want, "{id}");
    }
}

#[test]
fn detector_parts_signoff() {
    for part in ["det_pair", "det_ladder", "det_cmp"] {
        let (run, out) = signoff(part);
        assert!(out.contains("spec: PASS"), "{part}: the specification check");
        layout_clean(&run, part);
        println!("{part}: both DRC decks 0, LVS unique with properties, pins, extraction at every RC style");
    }
}

#[test]
fn detector_signoff() {
    let (run, out) = signoff("detector");
    assert!(out.contains("spec: PASS"), "the specification check");
    layout_clean(&run, "detector");
    assert_eq!(common::value(&run, "detector.osc_shield"), 1.0, "OSC_ON shield");
}
