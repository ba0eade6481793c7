//! Level 2: the bit cell as a block of its own, signed off by the same generic flow: both
//! DRC decks, LVS, extraction (no guard ring: it owns no deep n-well), its report and the
//! specification check of its rows.

mod common;

#[test]
fn bitcell_signoff() {
    let run = common::root().join("build/bitcell");
    let _ = std::fs::remove_dir_all(&run);
    let (ok, out) = common::make(&["signoff", "BLOCK=bitcell", &format!("RUN={}", run.display())]);
    assert!(ok, "sign-off failed:\n{out}");
    assert!(out.contains("spec: PASS"));
    for (id, want) in [("bitcell.drc_magic", 0.0), ("bitcell.drc_klayout", 0.0), ("bitcell.lvs", 1.0), ("bitcell.pins", 1.0), ("bitcell.pex", 1.0)] {
        assert_eq!(common::value(&run, id), want, "{id}");
    }
    assert!(!common::measures(&run).iter().any(|(i, _, _)| i == "bitcell.guard"), "the guard check is the array's, not the cell's");
}
