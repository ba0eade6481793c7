//! Level 3: planted faults of the pump and the generator tile, each caught by the check made
//! for it: a MiM spacing cut by both DRC decks, a transfer switch one grid wide by LVS as a
//! property error, a guard ring one grid short by the guard check (pump and tile), the OSC_ON
//! shield cut by the shield check, CFF opened by LVS; and a pump capacitor opened in the tile's
//! layout, caught by the pump-down row after extraction.

mod common;

use std::path::{Path, PathBuf};

#[test]
fn pump_layout_faults() {
    pump_layout_faults_are_caught();
}

#[test]
fn vbbgen_layout_faults() {
    vbbgen_layout_faults_are_caught();
}

#[test]
fn pump_capacitor_opened() {
    pump_capacitor_opened_is_caught_by_pumpdown();
}

fn read(p: &Path) -> String {
    std::fs::read_to_string(p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

/// The layout checks of `block` with fault `fault` planted.
fn layout_fault(block: &str, fault: &str) -> PathBuf {
    let run = common::run_dir(&format!("{block}_fault_{fault}"));
    println!("planted fault '{fault}' of {block}:");
    let (ok, out) = common::make(&["-k", "drc_magic", "drc_klayout", "lvs", "guard", "osc_shield", &format!("BLOCK={block}"), &format!("FAULT={fault}"), &format!("RUN={}", run.display())]);
    assert!(ok || out.contains("FAIL"), "the flow itself must run for fault {fault}:\n{out}");
    run
}

/// The checks a fault must fail, and those it must leave passing (all others but `may`).
fn only(run: &Path, block: &str, fails: &[&str], fault: &str) {
    only_but(run, block, fails, &[], fault)
}

fn only_but(run: &Path, block: &str, fails: &[&str], may: &[&str], fault: &str) {
    let osc = if block == "vbbgen" { vec![("osc_shield", 1.0)] } else { vec![] };
    let pass: Vec<(&str, f64)> = [("drc_magic", 0.0), ("drc_klayout", 0.0), ("lvs", 1.0), ("guard", 1.0)].into_iter().chain(osc).collect();
    for (id, good) in pass {
        let v = common::value(run, &format!("{block}.{id}"));
        if fails.contains(&id) {
            assert_ne!(v, good, "{block}.{id} missed fault '{fault}'");
        } else if may.contains(&id) {
            println!("  {block}.{id} = {v} (may flag it too)");
        } else {
            assert_eq!(v, good, "fault '{fault}' should leave {block}.{id} passing");
        }
    }
}

fn pump_layout_faults_are_caught() {
    let run = layout_fault("pump", "capm_space");
    only(&run, "pump", &["drc_magic", "drc_klayout"], "capm_space");
    println!("planted fault 'capm_space': CAUGHT by both DRC decks");

    let run = layout_fault("pump", "nsw_wide");
    only(&run, "pump", &["lvs"], "nsw_wide");
    let rpt = read(&run.join("lvs/lvs.rpt"));
    assert!(rpt.contains("property errors") || rpt.contains("Property errors"), "nsw_wide must show as a property error");
    println!("planted fault 'nsw_wide': CAUGHT by LVS as a property error");

    // a ring one grid short also breaks Magic's deep n-well overlap rule (nwell.5a/7): the
    // guard check must catch it whatever the DRC deck says
    let run = layout_fault("pump", "guard_gap");
    only_but(&run, "pump", &["guard"], &["drc_magic"], "guard_gap");
    println!("planted fault 'guard_gap': CAUGHT by the guard-ring check");
}

fn vbbgen_layout_faults_are_caught() {
    let run = layout_fault("vbbgen", "shield_gap");
    only(&run, "vbbgen", &["osc_shield"], "shield_gap");
    println!("planted fault 'shield_gap': CAUGHT by the OSC_ON shield check");

    let run = layout_fault("vbbgen", "guard_gap");
    only_but(&run, "vbbgen", &["guard"], &["drc_magic"], "guard_gap");
    println!("planted fault 'guard_gap': CAUGHT by the guard-ring check on the tile");

    let run = layout_fault("vbbgen", "cff_open");
    only(&run, "vbbgen", &["lvs"], "cff_open");
    println!("planted fault 'cff_open': CAUGHT by LVS");
}

/// A row's limit from the committed spec/table.tsv.
fn table_limit(id: &str) -> f64 {
    let t = read(&common::root().join("spec/table.tsv"));
    let f: Vec<&str> = t.lines().find(|l| l.starts_with(&format!("{id}\t"))).unwrap_or_else(|| panic!("table row {id}")).split('\t').collect();
    assert_eq!(f[2], "<", "{id}'s operator");
    f[3].parse().unwrap()
}

/// The brief's planted fault: one of the boost's flying capacitors opened in the tile's layout.
/// Extracted, and the closed-loop pump-down simulated where the analysis found it slowest
/// without that capacitor (ss -30 °C; at tt the keeper and the other half still make it).
fn pump_capacitor_opened_is_caught_by_pumpdown() {
    let run = common::run_dir("vbbgen_fault_cap_open_bench");
    let (ok, out) = common::make(&["views", "pex", "BLOCK=vbbgen", "FAULT=cap_open", &format!("RUN={}", run.display())]);
    assert!(ok, "extraction of the tile with a pump capacitor opened:\n{out}");
    for (view, arg, path) in [("pre", "--netlist", run.join("views/vbbgen.spice")), ("post", "--pex", run.join("pex"))] {
        let st = std::process::Command::new(common::wbr())
            .args(["bench", "vbbgen", "--view", view, "--corners", "ss", "--temps=-30", "--opt", "form=given", "--opt", "decks=pumpdown", "--jobs", &common::jobs()])
            .arg(arg)
            .arg(path)
            .arg("--out")
            .arg(run.join("bench"))
            .status()
            .expect("wbr bench runs");
        assert!(st.success(), "the bench itself must run on the opened capacitor ({view})");
    }
    let limit = table_limit("pumpdown");
    let v = common::measures(&run).into_iter().find(|(i, c, _)| i == "pumpdown_post" && c == "ss_-30C").expect("pumpdown_post at ss -30 C").2;
    assert!(!(v < limit), "pumpdown missed the opened pump capacitor: {v} us against < {limit} us");
    let pre = common::measures(&run).into_iter().find(|(i, c, _)| i == "pumpdown_pre" && c == "ss_-30C").expect("pumpdown_pre at ss -30 C").2;
    assert!(pre < limit, "the schematic (capacitor in place) must still meet the row: {pre} us");
    println!("planted fault 'cap_open': CAUGHT by pumpdown after extraction ({} us against < {limit} us; the schematic's {pre:.2} us)", if v.is_finite() { format!("{v:.2}") } else { "never".into() });
}
