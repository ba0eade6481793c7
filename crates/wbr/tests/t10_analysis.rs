//! Level 1: the hand analysis (`wbr analyse`), its short form: every part runs its decks and
//! fits, prints its section, and writes its predictions of the specification's rows; the
//! parts' own checks fail the run when they do not hold: the trim codes covering the TC range
//! at every corner, the pump-down of the transistor-level pump agreeing with the charge model,
//! the boost staying out of regulation, every read of the read-cycle deck right. (The
//! detector's simulated against square-law TC and the devices' first-order pair form are
//! printed side by side, not held: they part by design where the pair leaves strong inversion.)

mod common;
use std::process::Command;

#[test]
fn hand_analysis_short_form() {
    let out = common::run_dir("analysis");
    let o = Command::new(common::wbr())
        .args(["analyse", "--out", out.to_str().unwrap(), "--jobs", &common::jobs()])
        .current_dir(common::root())
        .output()
        .expect("wbr runs");
    let text = format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr));
    for l in text.lines().filter(|l| !l.contains("simulated ")) {
        println!("    | {l}");
    }
    assert!(o.status.success(), "wbr analyse failed");
    let report = std::fs::read_to_string(out.join("hand_analysis.md")).unwrap();
    assert!(report.contains("## Idle budget"), "no idle budget in the report");
    let preds = std::fs::read_to_string(out.join("predictions.tsv")).unwrap();
    let ids: Vec<&str> = preds.lines().skip(1).filter_map(|l| l.split('\t').next()).collect();
    println!("predicted rows: {}", ids.join(", "));
    assert!(ids.contains(&"idle"), "the idle row is predicted");
}
