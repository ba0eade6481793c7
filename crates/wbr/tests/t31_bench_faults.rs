//! Level 3: planted bench faults, each just past its limit. The write-and-read gate must catch a
//! read differential just under the table's limit (and pass one just over it), and the
//! independent cross-check (`wbr xcheck`) must disagree with a read figure off by a factor of
//! 2 either way or of the wrong sign. Simulated at tt, 27 C on the 2x2 schematic.

mod common;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Run wbr with `args`; (success, stdout + stderr), echoed.
fn wbr(args: &[&str]) -> (bool, String) {
    let o = Command::new(common::wbr()).args(args).output().expect("wbr runs");
    let text = format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr));
    for l in text.lines().filter(|l| !l.contains("simulated")) {
        println!("    | {l}");
    }
    (o.status.success(), text)
}

/// Views of the 2x2 array in `dir/views`; the schematic netlist's path.
fn views(dir: &Path) -> PathBuf {
    let (ok, out) = wbr(&["gen", "array", "--set", "rows=2", "--set", "cols=2", "--out", dir.join("views").to_str().unwrap()]);
    assert!(ok, "{out}");
    dir.join("views/array.spice")
}

/// The write-and-read bench at tt, 27 C (both VBB values) into `dir/bench`.
fn bench(dir: &Path, netlist: &Path, extra: &[&str]) -> (bool, String) {
    let out = dir.join("bench");
    let j = common::jobs();
    let mut args = vec!["bench", "array", "--set", "rows=2", "--set", "cols=2", "--view", "pre", "--corners", "tt", "--temps", "27", "--jobs", &j];
    args.extend(["--netlist", netlist.to_str().unwrap(), "--out", out.to_str().unwrap()]);
    args.extend(extra);
    wbr(&args)
}

/// The table's read-differential limit, from the committed table (the bench reads the same row).
fn read_limit_mv() -> f64 {
    common::at_least("array.read_dv_pre")
}

#[test]
fn heavy_bit_line_just_past_the_read_limit() {
    let limit = read_limit_mv();
    let dir = common::run_dir("t31_heavy_bl");
    let netlist = views(&dir);
    // dv falls as 1/C_BL: 20 fF gives 433 mV at tt 27 C, so 480 fF about 18 mV, 350 fF about 25 mV
    for (load, caught) in [("480", true), ("350", false)] {
        let d = dir.join(format!("load{load}"));
        let (ok, out) = bench(&d, &netlist, &["--opt", &format!("col0_load_ff={load}")]);
        assert!(ok, "the bench itself must run: {out}");
        let m = common::measures(&d);
        let dv = m.iter().find(|(i, c, _)| i == "array.read_dv_pre" && c == "tt_27C_vbb0").unwrap().2;
        let fails = m.iter().find(|(i, c, _)| i == "array.wr_pre" && c == "tt_27C_vbb0").unwrap().2;
        println!("column 0 loaded {load} fF: min read dv {dv:.1} mV against >= {limit} mV, {fails} failed reads");
        if caught {
            assert!(dv < limit && dv > 0.8 * limit, "just past: dv {dv} should sit just under {limit} mV");
            assert!(fails > 0.0, "the write-and-read gate missed reads under the limit");
            println!("planted bench fault 'column 0 bit lines at {load} fF' (dv {dv:.1} mV < {limit} mV): CAUGHT by the write-and-read gate");
        } else {
            assert!(dv >= limit && dv < 1.5 * limit, "just inside: dv {dv} should sit just over {limit} mV");
            assert_eq!(fails, 0.0, "a read just over the limit must pass");
            println!("column 0 bit lines at {load} fF (dv {dv:.1} mV >= {limit} mV): passes, as it must");
        }
    }
}

/// Copy every measure.tsv under `from` to the same place under `to`, editing one value.
fn plant(from: &Path, to: &Path, id: &str, corner: &str, edit: fn(f64) -> f64) {
    let _ = std::fs::remove_dir_all(to);
    let mut stack = vec![from.to_path_buf()];
    while let Some(d) = stack.pop() {
        for e in std::fs::read_dir(&d).unwrap().flatten() {
            let p = e.path();
            if p.is_dir() {
                if !p.ends_with("xcheck") {
                    stack.push(p);
                }
            } else if p.file_name().is_some_and(|n| n == "measure.tsv") {
                let text: String = std::fs::read_to_string(&p)
                    .unwrap()
                    .lines()
                    .map(|l| {
                        let f: Vec<&str> = l.split('\t').collect();
                        if f.len() == 3 && f[0] == id && f[1] == corner {
                            format!("{id}\t{corner}\t{}\n", edit(f[2].parse().unwrap()))
                        } else {
                            format!("{l}\n")
                        }
                    })
                    .collect();
                let dest = to.join(p.strip_prefix(from).unwrap());
                std::fs::create_dir_all(dest.parent().unwrap()).unwrap();
                std::fs::write(dest, text).unwrap();
            }
        }
    }
}

fn xcheck(build: &Path, netlist: &Path) -> (bool, String) {
    let j = common::jobs();
    wbr(&["xcheck", "array", "--build", build.to_str().unwrap(), "--set", "rows=2", "--set", "cols=2", "--view", "pre", "--corners", "tt", "--temps", "27", "--jobs", &j, "--netlist", netlist.to_str().unwrap()])
}

#[test]
fn cross_check_catches_a_read_figure_off_by_2_or_of_the_wrong_sign() {
    let dir = common::run_dir("t31_xcheck");
    let netlist = views(&dir);
    let (ok, out) = bench(&dir, &netlist, &[]);
    assert!(ok, "{out}");
    let (ok, out) = xcheck(&dir, &netlist);
    assert!(ok, "the cross-check must agree with the true figures:\n{out}");
    let plants: [(&str, fn(f64) -> f64); 3] = [("reported 2x", |v| 2.0 * v), ("reported 0.5x", |v| 0.5 * v), ("reported with BL and BLB swapped", |v| -v)];
    for (what, edit) in plants {
        let p = dir.join(format!("plant_{}", what.replace(' ', "_")));
        plant(&dir, &p, "array.read_dv_pre", "tt_27C_vbb0", edit);
        let (ok, out) = xcheck(&p, &netlist);
        let line = out.lines().find(|l| l.contains("DISAGREE") && l.contains("array.read_dv_pre ") && l.contains("tt_27C_vbb0 "));
        assert!(!ok && line.is_some(), "read differential {what} slipped through the cross-check:\n{out}");
        println!("planted figure error 'read dv at tt_27C_vbb0 {what}': CAUGHT by the cross-check: {}", line.unwrap().trim());
    }
}
