//! Level 2: the NTD level detector. Its three parts (det_pair, det_ladder, det_cmp) are signed
//! off alone (both DRC decks, LVS with properties, extraction at every RC style), then the
//! whole detector: the same checks, the OSC_ON shield check, its benches before and after
//! extraction (trim, trip against temperature for every TC code at every corner, after
//! extraction the short form's codes 0, 6 and 15; line, idle,
//! comparator, 40 mismatch runs), the cross-checks and the specification check. Its planted
//! faults are t33_detector_faults.

mod common;


#[test]
fn detector_parts_signoff() {
    for part in ["det_pair", "det_ladder", "det_cmp"] {
        let (run, out) = common::signoff(part);
        assert!(out.contains("spec: PASS"), "{part}: the specification check");
        common::layout_clean(&run, part, &[]);
        println!("{part}: both DRC decks 0, LVS unique with properties, pins, extraction at every RC style");
    }
}

#[test]
fn detector_signoff() {
    let (run, out) = common::signoff_views_side_by_side("detector", "form=short");
    assert!(out.contains("spec: PASS"), "the specification check");
    common::layout_clean(&run, "detector", &[]);
    assert_eq!(common::value(&run, "detector.osc_shield"), 1.0, "OSC_ON shield");
}
