//! Level 3: bit-cell margins (`wbr bench bitcell`) on the cell's own schematic subcircuit.
//!
//! Just past: half-cell 0's pull-down MPD0 weakened (W/L 0.84/0.35 um made 0.42/3.85, 22x weaker)
//! brings the read SNM at tt, 27 C, VBB = 0 just under the table's limit, and both the margins
//! table and `wbr check` report it FAIL; one length step shorter (0.42/3.75, 21x weaker) lies just
//! over the limit and passes. The drawn cell at all 45 points: every figure measured, the two
//! methods agreeing at every point (the command fails otherwise), the table printed.

mod common;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Run wbr; (success, stdout + stderr), the lines `echo` keeps echoed.
fn run_echo(args: &[&str], echo: fn(&str) -> bool) -> (bool, String) {
    let o = Command::new(common::wbr()).args(args).current_dir(common::root()).output().expect("wbr runs");
    let text = format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr));
    for l in text.lines().filter(|l| echo(l)) {
        println!("    | {l}");
    }
    (o.status.success(), text)
}

fn run(args: &[&str]) -> (bool, String) {
    run_echo(args, |l| !l.contains("simulated "))
}

/// The schematic netlist of the 2x2 array in `dir/views` (its `.subckt bitcell` is the cell).
fn views(dir: &Path) -> PathBuf {
    let (ok, out) = run(&["gen", "array", "--set", "rows=2", "--set", "cols=2", "--out", dir.join("views").to_str().unwrap()]);
    assert!(ok, "{out}");
    dir.join("views/array.spice")
}

/// The `>=` limit of a table row.
fn limit(id: &str) -> f64 {
    common::at_least(id)
}

fn margins(netlist: &Path, out: &Path, points: &[&str]) -> (bool, String) {
    let j = common::jobs();
    let mut a = vec!["bench", "bitcell", "--view", "pre", "--netlist", netlist.to_str().unwrap(), "--out", out.to_str().unwrap(), "--jobs", &j];
    a.extend(points);
    run(&a)
}

fn check(build: &Path) -> String {
    let root = common::root();
    let (t, n) = (root.join("spec/table.tsv"), root.join("spec/not_yet_met.tsv"));
    // the array's rows are not measured here: only the cell's lines are of interest
    let args = ["check", "--build", build.to_str().unwrap(), "--table", t.to_str().unwrap(), "--not-met", n.to_str().unwrap()];
    run_echo(&args, |l| l.trim_start().starts_with("bitcell.")).1
}

/// The checker's verdict column of row `id`.
fn status<'a>(spec: &'a str, id: &str) -> &'a str {
    let line = spec.lines().find(|l| l.trim_start().starts_with(&format!("{id} "))).unwrap_or_else(|| panic!("{id} not in:\n{spec}"));
    ["PASS", "FAIL", "INCOMPLETE", "not measured"].into_iter().find(|s| line.contains(&format!(" {s}"))).unwrap_or("?")
}

#[test]
fn weak_pull_down_just_past_the_read_snm_limit() {
    let id = "bitcell.read_snm_pre";
    let lim = limit(id);
    let dir = common::run_dir("t32_margins_weak_pd");
    let netlist = views(&dir);
    let text = std::fs::read_to_string(&netlist).unwrap();
    let drawn = text.lines().find(|l| l.starts_with("XMPD0 ")).expect("MPD0 in .subckt bitcell").to_string();
    assert!(drawn.contains(" w=0.84 l=0.35"), "the drawn MPD0 changed: {drawn}; retune this test");
    // read SNM at tt 27 C VBB 0 against MPD0's length (W 0.42): 3.75 um 100.6 mV, 3.80 99.9, 3.85 99.1
    for (l, caught) in [("3.85", true), ("3.75", false)] {
        let fault = format!("MPD0 (half-cell 0 pull-down) W/L 0.84/0.35 -> 0.42/{l} um, {:.0}x weaker", (0.84 / 0.35) / (0.42 / l.parse::<f64>().unwrap()));
        let d = dir.join(format!("mpd0_l{l}"));
        std::fs::create_dir_all(&d).unwrap();
        let planted = d.join("planted.spice");
        let body = text.replace(&drawn, &drawn.replace(" w=0.84 l=0.35", &format!(" w=0.42 l={l}")));
        assert_ne!(body, text);
        std::fs::write(&planted, body).unwrap();
        let out = d.join("margins");
        let (ok, log) = margins(&planted, &out, &["--corners", "tt", "--temps", "27", "--opt", "vbbs=0"]);
        assert!(ok, "the margins run itself must succeed, both methods agreeing: {log}");
        let m = common::measures(&out);
        let snm = m.iter().find(|(i, c, _)| i == id && c == "tt_27C_vbb0").expect("read SNM measured").2;
        let row = std::fs::read_to_string(out.join("margins.tsv")).unwrap();
        let verdict = row.lines().find(|r| r.starts_with("tt_27C_vbb0\tread SNM\t")).unwrap().split('\t').nth(5).unwrap().to_string();
        // one point of 45: the checker says FAIL for a value past the limit, else INCOMPLETE
        let spec = status(&check(&out), id).to_string();
        if caught {
            assert!(snm < lim && snm > 0.97 * lim, "just past: read SNM {snm} mV should sit just under {lim} mV");
            assert_eq!(verdict, "FAIL", "margins table: {row}");
            assert_eq!(spec, "FAIL", "wbr check on {id}");
            println!("planted fault '{fault}': read SNM {snm:.1} mV < {lim} mV at tt_27C_vbb0: CAUGHT (margins table FAIL, wbr check FAIL)");
        } else {
            assert!(snm >= lim && snm < 1.03 * lim, "just inside: read SNM {snm} mV should sit just over {lim} mV");
            assert_eq!(verdict, "PASS", "margins table: {row}");
            assert_eq!(spec, "INCOMPLETE", "wbr check on {id} (1 of 45 corners, within the limit)");
            println!("'{fault}': read SNM {snm:.1} mV >= {lim} mV: passes, as it must");
        }
    }
}

#[test]
fn drawn_cell_at_all_45_points() {
    let dir = common::run_dir("t32_margins_drawn");
    let netlist = views(&dir);
    let out = dir.join("margins");
    let (ok, log) = margins(&netlist, &out, &[]);
    assert!(ok, "margins: {log}");
    assert!(log.contains("all 135 figures of 45 points agree"), "{log}");
    let m = common::measures(&out);
    for (id, what) in [("bitcell.read_snm_pre", "read SNM"), ("bitcell.hold_snm_pre", "hold SNM"), ("bitcell.write_margin_pre", "write margin")] {
        let v: Vec<_> = m.iter().filter(|(i, _, _)| i == id).collect();
        assert_eq!(v.len(), 45, "{id}: 5 corners x 3 temperatures x 3 VBB");
        let w = v.iter().min_by(|a, b| a.2.total_cmp(&b.2)).unwrap();
        println!("drawn cell: worst {what} {:.1} mV at {} (limit >= {} mV)", w.2, w.1, limit(id));
    }
    assert!(out.join("margins.md").is_file());
    // the rows as the checker sees them (the array's rows are not measured here)
    let spec = check(&out);
    for id in ["bitcell.read_snm_pre", "bitcell.hold_snm_pre", "bitcell.write_margin_pre"] {
        let listed = std::fs::read_to_string(common::root().join("spec/not_yet_met.tsv")).unwrap().lines().any(|l| l.starts_with(&format!("{id}\t")));
        let s = status(&spec, id);
        assert!(s == "PASS" || (s == "FAIL" && listed), "{id}: {s}, and {} on spec/not_yet_met.tsv", if listed { "is" } else { "is not" });
    }
}
