//! Level 2: the 2x2 array signed off end to end: both DRC decks, LVS, guard ring, RC
//! extraction, write-and-read and hold-leakage benches on the schematic and the extracted
//! netlist at tt/ss/ff x -30/27/100 C, then the specification check (which fails on any
//! binding row that misses and is not on spec/not_yet_met.tsv).

mod common;

#[test]
fn array_2x2_signoff() {
    let run = common::root().join("build/array_2x2");
    let _ = std::fs::remove_dir_all(&run);
    let (ok, out) = common::make(&["signoff", &format!("RUN={}", run.display())]);
    assert!(ok, "sign-off failed:\n{out}");
    assert!(out.contains("spec: PASS"));
    for (id, want) in [("array.drc_magic", 0.0), ("array.drc_klayout", 0.0), ("array.lvs", 1.0), ("array.guard", 1.0), ("array.pex", 1.0)] {
        assert_eq!(common::value(&run, id), want, "{id}");
    }
    let m = common::measures(&run);
    for view in ["pre", "post"] {
        let id = format!("array.wr_{view}");
        let corners: Vec<_> = m.iter().filter(|(i, _, _)| *i == id).collect();
        assert_eq!(corners.len(), 18, "{id}: 9 corners x 2 VBB expected, got {}", corners.len());
        assert!(corners.iter().all(|(_, _, v)| *v == 0.0), "{id} fails: {corners:?}");
        // every figure held against the second decks (wbr xcheck), which must all agree
        let x = std::fs::read_to_string(run.join(format!("xcheck/{view}/xcheck.tsv"))).expect("xcheck ran");
        let n = x.lines().skip(1).count();
        assert!(n > 40, "{view}: only {n} cross-checks");
        assert!(x.lines().skip(1).all(|l| l.contains("\tagree\t")), "{view}: a cross-check disagrees:\n{x}");
        println!("cross-checks {view}: {n} comparisons, all agree");
    }
}
