//! Level 2: the array's layout at 4x4 and at the product's full 16x16: DRC clean on both decks,
//! LVS clean with every property compared, guard ring present, RC extraction in every style.
//! (Their benches run on the 2x2 array, t21: a deck of the extracted 16x16 array runs for hours.)

mod common;

fn layout_signs_off(rows: usize, cols: usize) {
    let run = common::run_dir(&format!("array_{rows}x{cols}"));
    let r = run.to_str().unwrap();
    let (ro, co) = (format!("ROWS={rows}"), format!("COLS={cols}"));
    let (ok, out) = common::make(&["views", "drc_magic", "drc_klayout", "lvs", "guard", "pex", &ro, &co, &format!("RUN={r}")]);
    assert!(ok, "flow failed:\n{out}");
    for (id, want) in [("array.drc_magic", 0.0), ("array.drc_klayout", 0.0), ("array.lvs", 1.0), ("array.pins", 1.0), ("array.guard", 1.0)] {
        assert_eq!(common::value(&run, id), want, "{rows}x{cols}: {id}");
    }
    let pex: Vec<f64> = common::measures(&run).into_iter().filter(|(i, _, _)| i == "array.pex").map(|m| m.2).collect();
    assert_eq!(pex, [1.0, 1.0, 1.0], "{rows}x{cols}: an extraction in each RC style");
    println!("array {rows}x{cols}: DRC 0 on both decks, LVS unique with properties, pins matched, guard ring, 3 RC extractions");
}

#[test]
fn array_4x4_drc_lvs() {
    layout_signs_off(4, 4);
}

#[test]
fn array_16x16_drc_lvs() {
    layout_signs_off(16, 16);
}
