//! Level 3: planted faults of the NTD level detector, each caught by the check made for it:
//! layout faults by both DRC decks or by LVS (a property error where a size is off), and the
//! figure faults (MP0' welded on, a ladder tap shorted) by the row they break, after
//! extraction.

mod common;

use std::path::PathBuf;

/// The layout checks on a faulty detector: (run folder, flow output).
fn layout_fault(fault: &str) -> PathBuf {
    let run = common::run_dir(&format!("detector_fault_{fault}"));
    println!("planted fault '{fault}':");
    let (ok, out) = common::make(&["-k", "drc_magic", "drc_klayout", "lvs", "osc_shield", "BLOCK=detector", &format!("FAULT={fault}"), &format!("RUN={}", run.display())]);
    assert!(ok || out.contains("FAIL"), "the flow itself must run for fault {fault}:\n{out}");
    run
}

fn read(p: &std::path::Path) -> String {
    std::fs::read_to_string(p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

/// LVS faults reach LVS through a layout both DRC decks and the shield check pass.
fn only_lvs_fails(run: &std::path::Path, fault: &str) {
    assert_eq!(common::value(run, "detector.drc_magic"), 0.0, "'{fault}' should itself be Magic DRC clean");
    assert_eq!(common::value(run, "detector.drc_klayout"), 0.0, "'{fault}' should itself be KLayout DRC clean");
    assert_eq!(common::value(run, "detector.osc_shield"), 1.0, "'{fault}' keeps the shield");
    assert_eq!(common::value(run, "detector.lvs"), 0.0, "LVS missed fault '{fault}'");
}

#[test]
fn detector_layout_faults_are_caught() {
    // one grid inside m3.2: both decks, as met3 spacing and nothing else
    let run = layout_fault("m3_space");
    let (m, kl) = (common::value(&run, "detector.drc_magic"), common::value(&run, "detector.drc_klayout"));
    assert!(m > 0.0 && kl > 0.0, "DRC missed the met3 spacing cut (Magic {m}, KLayout {kl})");
    let magic = read(&run.join("drc_magic/drc_magic.rpt"));
    assert!(magic.lines().filter(|l| l.contains(" :: ")).all(|l| l.contains("(met3.2)")), "Magic flags other rules:\n{magic}");
    let lyrdb = read(&run.join("drc_klayout/drc.lyrdb"));
    assert_eq!(lyrdb.matches("<category>'m3.2'</category>").count() as f64, kl, "KLayout flags other rules");
    assert_eq!(common::value(&run, "detector.lvs"), 1.0, "the cut changes no connectivity");
    println!("planted fault 'm3_space': CAUGHT by both DRC decks (Magic {m} met3.2 boxes, KLayout {kl} m3.2 items)");

    // one grid wider load nfets: a property error, not a topology one
    let run = layout_fault("missize");
    only_lvs_fails(&run, "missize");
    let rpt = read(&run.join("lvs/lvs.rpt"));
    assert!(rpt.contains("property errors") || rpt.contains("Property errors"), "missize must show as a property error");
    println!("planted fault 'missize': CAUGHT by LVS as a property error (MNA, MNB, MN2 at 1.005 um)");

    // VO opened between the pair and the comparator
    let run = layout_fault("open");
    only_lvs_fails(&run, "open");
    println!("planted fault 'open': CAUGHT by LVS");

    // the figure faults are LVS errors too (the bench below is what must catch them)
    for f in ["mp0p_weld", "tap_short"] {
        let run = layout_fault(f);
        only_lvs_fails(&run, f);
        println!("planted fault '{f}': also an LVS error (DRC clean); its figure is held below");
    }
}

/// A row's limit from the committed spec/table.tsv: (op, limit text).
fn table_limit(id: &str) -> (String, String) {
    let t = read(&common::root().join("spec/table.tsv"));
    let f: Vec<String> = t.lines().find(|l| l.starts_with(&format!("{id}\t"))).unwrap_or_else(|| panic!("table row {id}")).split('\t').map(String::from).collect();
    (f[2].clone(), f[3].clone())
}

/// The extracted views of a faulty detector and its post-layout bench at tt.
fn figure_fault(fault: &str) -> PathBuf {
    let run = common::run_dir(&format!("detector_fault_{fault}_bench"));
    println!("planted fault '{fault}': extracted, post-layout bench at tt");
    let (ok, out) = common::make(&["views", "pex", "BLOCK=detector", &format!("FAULT={fault}"), &format!("RUN={}", run.display())]);
    assert!(ok, "extraction of fault {fault}:\n{out}");
    let st = std::process::Command::new(common::wbr())
        .args(["bench", "detector", "--view", "post", "--corners", "tt", "--opt", "form=short", "--jobs", &common::jobs()])
        .arg("--pex")
        .arg(run.join("pex"))
        .arg("--out")
        .arg(run.join("bench"))
        .status()
        .expect("wbr bench runs");
    assert!(st.success(), "the bench itself must run on fault {fault}");
    run
}

#[test]
fn mp0p_welded_on_is_caught_by_tc_range() {
    let run = figure_fault("mp0p_weld");
    let (op, lim) = table_limit("tc_range");
    assert_eq!(op, "range");
    let (lo, hi) = lim.split_once("..").map(|(a, b)| (a.parse::<f64>().unwrap(), b.parse::<f64>().unwrap())).unwrap();
    let v = common::measures(&run).into_iter().find(|(i, c, _)| i == "tc_range_post" && c == "tt").expect("tc_range_post at tt").2;
    assert!(!(lo..=hi).contains(&v), "tc_range missed MP0' welded on: coverage point {v} inside {lo}..{hi}");
    println!("planted fault 'mp0p_weld': CAUGHT by tc_range (coverage point {v:.3} mV/°C outside {lo}..{hi}: the shallow codes are gone)");
}

#[test]
fn ladder_tap_short_is_caught_by_the_level() {
    let run = figure_fault("tap_short");
    let (op, lim) = table_limit("detector.level_tt_post");
    assert_eq!(op, "<=");
    let lim: f64 = lim.parse().unwrap();
    let v = common::value(&run, "detector.level_tt_post");
    assert!(v > lim, "detector.level_tt missed the shorted ladder tap: {v} mV within {lim} mV");
    println!("planted fault 'tap_short': CAUGHT by detector.level_tt ({v:.1} mV off -0.4 V, limit {lim} mV)");
}
