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

/// The extraction gate, just past: an extraction whose Magic log reports another style than
/// the one its corner asked for, or that holds no capacitor, is not an extraction of that RC
/// corner. Run on a 2x2's own extractions, one planted wrong at a time.
#[test]
fn extraction_in_the_wrong_style_fails() {
    let run = common::run_dir("array_pex_gate");
    let r = run.to_str().unwrap();
    let (ok, out) = common::make(&["views", "pex", "ROWS=2", "COLS=2", &format!("RUN={r}")]);
    assert!(ok, "flow failed:\n{out}");
    let pex = run.join("pex");
    let result = || {
        let o = std::process::Command::new(common::root().join("flow/result.sh")).args(["pex", r, "array"]).output().unwrap();
        String::from_utf8_lossy(&o.stdout).to_string()
    };
    assert!(!result().contains("FAIL"), "the flow's own extractions pass");
    // the hrhc folder's log says Magic stayed at the nominal style
    let log = pex.join("hrhc/magic.log");
    let text = std::fs::read_to_string(&log).unwrap();
    std::fs::write(&log, text.replace("The current style is \"ngspice(hrhc)\".", "The current style is \"ngspice()\".")).unwrap();
    let out = result();
    let hrhc = common::measures(&run).into_iter().find(|(i, c, _)| i == "array.pex" && c == "rc_hrhc").unwrap().2;
    assert_eq!(hrhc, 0.0, "an extraction in the nominal style passed for hrhc:\n{out}");
    println!("planted fault 'hrhc extraction in the nominal style': CAUGHT ({})", out.lines().find(|l| l.contains("asked ngspice(hrhc)")).unwrap_or("").trim());
    // the lrlc netlist without its capacitors
    let net = pex.join("lrlc/array.pex.spice");
    let text = std::fs::read_to_string(&net).unwrap();
    std::fs::write(&net, text.lines().filter(|l| !l.starts_with('C')).collect::<Vec<_>>().join("\n")).unwrap();
    result();
    let lrlc = common::measures(&run).into_iter().find(|(i, c, _)| i == "array.pex" && c == "rc_lrlc").unwrap().2;
    assert_eq!(lrlc, 0.0, "an extraction without capacitors passed");
    println!("planted fault 'lrlc extraction without capacitors': CAUGHT");
}
