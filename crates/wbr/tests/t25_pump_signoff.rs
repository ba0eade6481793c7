//! Level 2: the pump and the generator tile. The pump is signed off alone (both DRC decks, LVS
//! with properties, extraction at every RC style, the deep-n-well guard ring); then the tile
//! (detector, pump, CFF): the same checks, the guard ring and the OSC_ON shield, and its
//! closed-loop benches before and after extraction (pump-down, ripple, regulation, line step,
//! idle, start-up, open loop, the closed-loop TC) and the specification check. Their planted
//! faults are t34_pump_faults.

mod common;

#[test]
fn pump_and_generator_signoff() {
    pump_signoff();
    vbbgen_signoff();
}

fn pump_signoff() {
    let (run, out) = common::signoff("pump");
    assert!(out.contains("spec: PASS"), "the specification check");
    common::layout_clean(&run, "pump", &[("guard", 1.0)]);
    println!("pump: both DRC decks 0, LVS unique with properties (MiM W and L), pins, extraction at every RC style, guard ring");
}

fn vbbgen_signoff() {
    // each bench runs its view's second decks in its own pool (xcheck=run), and the
    // cross-check then only compares
    let (run, out) = common::signoff_views_side_by_side("vbbgen", "form=short xcheck=run");
    assert!(out.contains("spec: PASS"), "the specification check");
    // the cross-check ran no second deck again: the benches had run them all
    for l in out.lines().filter(|l| l.contains("simulated by the bench")) {
        let n: Vec<&str> = l.split(|c: char| !c.is_ascii_digit()).filter(|w| !w.is_empty()).collect();
        assert!(n.len() >= 3 && n[0] == n[2], "every second deck simulated by the bench: {l}");
    }
    assert_eq!(out.matches("simulated by the bench").count(), 2, "a cross-check a view");
    common::layout_clean(&run, "vbbgen", &[("guard", 1.0)]);
    assert_eq!(common::value(&run, "vbbgen.osc_shield"), 1.0, "OSC_ON shield on the tile");
    // every closed-loop figure measured, both views, at each point of the rows
    let m = common::measures(&run);
    for id in ["pumpdown", "ripple", "vbbgen.idle", "vbbgen.track", "vbbgen.line", "vbbgen.starts"] {
        // the start-up runs on the schematic only (see blocks/vbbgen/bench.rs)
        let views: &[&str] = if id == "vbbgen.starts" { &["pre"] } else { &["pre", "post"] };
        for v in views {
            let n = m.iter().filter(|(i, _, _)| *i == format!("{id}_{v}")).count();
            assert_eq!(n, 3, "{id}_{v}: three points (tt 27 C, ss -30 C, ff 100 C)");
        }
    }
    println!("vbbgen: layout clean, guard ring and OSC_ON shield, closed loop measured before and after extraction");
}
