//! Level 2: the array at 4x4 is DRC clean on both decks, LVS clean, guard ring present.

mod common;

#[test]
fn array_4x4_drc_lvs() {
    let run = common::run_dir("array_4x4");
    let r = run.to_str().unwrap();
    let (ok, out) = common::make(&["drc_magic", "drc_klayout", "lvs", "guard", "ROWS=4", "COLS=4", &format!("RUN={r}")]);
    assert!(ok, "flow failed:\n{out}");
    assert_eq!(common::value(&run, "array.drc_magic"), 0.0);
    assert_eq!(common::value(&run, "array.drc_klayout"), 0.0);
    assert_eq!(common::value(&run, "array.lvs"), 1.0);
    assert_eq!(common::value(&run, "array.pins"), 1.0);
    assert_eq!(common::value(&run, "array.guard"), 1.0);
}
