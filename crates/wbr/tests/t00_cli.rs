//! Level 0: the generator's command line. Bad input fails clearly and loses nothing.

mod common;
use std::process::Command;

fn run_gen(args: &[&str]) -> (bool, String) {
    let o = Command::new(common::wbr()).arg("gen").args(args).output().unwrap();
    (o.status.success(), String::from_utf8_lossy(&o.stderr).to_string())
}

fn tmp(name: &str) -> std::path::PathBuf {
    let d = std::env::temp_dir().join(format!("wbr-t00-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    d
}

#[test]
fn unknown_kit_is_nokit() {
    let d = tmp("nokit");
    let (ok, err) = run_gen(&["array", "--kit", "nokit", "--out", d.to_str().unwrap()]);
    println!("{err}");
    assert!(!ok);
    assert!(err.contains("nokit: unknown kit 'nokit'"), "{err}");
    assert!(!d.join("array.gds").exists());
}

#[test]
fn bad_input_names_what_is_wrong() {
    let d = tmp("bad");
    let o = d.to_str().unwrap();
    for (args, word) in [
        (vec!["ram", "--out", o], "ram"),
        (vec!["array", "--set", "rows=17", "--out", o], "rows=17"),
        (vec!["array", "--set", "cols=0", "--out", o], "cols=0"),
        (vec!["array", "--set", "rows=two", "--out", o], "two"),
        (vec!["array", "--set", "depth=3", "--out", o], "depth"),
        (vec!["array", "--set", "rows", "--out", o], "key=value"),
        (vec!["array", "--depth", "3", "--out", o], "--depth"),
        (vec!["array", "--fault", "melt", "--out", o], "melt"),
        (vec!["array"], "--out"),
    ] {
        let (ok, err) = run_gen(&args);
        println!("{args:?}: {err}");
        assert!(!ok, "{args:?} should fail");
        assert!(err.contains(word), "{args:?}: message should name '{word}': {err}");
        assert_eq!(err.trim().lines().count(), 1, "one-line error: {err}");
    }
}

#[test]
fn missing_pdk_root_is_an_error() {
    let d = tmp("pdk");
    let o = Command::new(common::wbr()).args(["gen", "array", "--out", d.to_str().unwrap()]).env_remove("PDK_ROOT").output().unwrap();
    let err = String::from_utf8_lossy(&o.stderr);
    println!("{err}");
    assert!(!o.status.success());
    assert!(err.contains("PDK_ROOT"));
}

#[test]
fn failed_run_keeps_earlier_views() {
    let d = tmp("keep");
    let o = d.to_str().unwrap();
    let (ok, _) = run_gen(&["array", "--set", "rows=2", "--set", "cols=2", "--out", o]);
    assert!(ok);
    let before: Vec<Vec<u8>> = ["array.gds", "array.spice", "array.lef"].iter().map(|f| std::fs::read(d.join(f)).unwrap()).collect();
    let (ok, _) = run_gen(&["array", "--set", "rows=4", "--kit", "nope", "--out", o]);
    assert!(!ok);
    let (ok, _) = run_gen(&["array", "--set", "rows=99", "--out", o]);
    assert!(!ok);
    let after: Vec<Vec<u8>> = ["array.gds", "array.spice", "array.lef"].iter().map(|f| std::fs::read(d.join(f)).unwrap()).collect();
    assert!(before == after, "views changed by a failed run");
    let stray: Vec<_> = std::fs::read_dir(&d).unwrap().flatten().map(|e| e.file_name()).filter(|n| n.to_string_lossy().starts_with('.')).collect();
    assert!(stray.is_empty(), "staging left behind: {stray:?}");
}

#[test]
fn views_name_the_pins() {
    let d = tmp("pins");
    let (ok, err) = run_gen(&["array", "--set", "rows=2", "--set", "cols=3", "--out", d.to_str().unwrap()]);
    assert!(ok, "{err}");
    let sp = std::fs::read_to_string(d.join("array.spice")).unwrap();
    assert!(sp.contains(".subckt array WL[0] WL[1] BL[0] BL[1] BL[2] BLB[0] BLB[1] BLB[2] VDD VSS VBB"), "{sp}");
    // every nfet body on VBB
    for l in sp.lines().filter(|l| l.contains("nfet")) {
        assert_eq!(l.split_whitespace().nth(4), Some("VBB"), "{l}");
    }
    let lef = std::fs::read_to_string(d.join("array.lef")).unwrap();
    for p in ["WL[1]", "BL[2]", "BLB[0]", "VDD", "VSS", "VBB"] {
        assert!(lef.contains(&format!("PIN {p}")), "LEF lacks {p}");
    }
}
