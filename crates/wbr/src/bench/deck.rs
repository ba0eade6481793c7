//! Deck sections shared by the array benches: models, supplies, the array under test, its
//! bit-line drivers and word lines, and the results file the `.control` block writes.

use std::fmt::Write;
use std::path::Path;

use super::cli::BenchArgs;
use super::pattern::{Line, Stimulus};
use super::ports::{self, Dut};
use super::Run;

pub const DECK_FILE: &str = "bench.spice";
/// Written by the deck's `.control` block: one result per line, `done` last.
pub const RESULTS_FILE: &str = "results.txt";

/// Load on each bit line: a 16-row column is about 16 pass-gate drains plus a 16-cell run of
/// metal, roughly 20 fF. The bench uses it whatever the array size, so a small array reads
/// like a column of the full 16x16 memory.
pub const BITLINE_CAP_FF: u32 = 20;

/// Title, models, the netlist under test, temperature and options.
pub fn header(title: &str, a: &BenchArgs, run: &Run, options: &str) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "* {title}");
    let _ = writeln!(s, "* array {}x{}, {} view, corner {}, {} C, VBB = {} V", a.rows, a.cols, a.view, run.pvt.section, run.pvt.temp, run.vbb_label);
    let _ = writeln!(s, "* written by `wbr bench array`; run by hand with: ngspice -b {DECK_FILE}\n");
    let c = &run.pvt;
    let _ = writeln!(s, "* corner {} (spec/corners.tsv): model section {}, {} C, VDD {} V, extraction style {}", c.name, c.section, c.temp, c.vdd, if a.view == "post" { c.rc.as_str() } else { "none (schematic)" });
    let _ = writeln!(s, "*** models (section {} of the {} library; sizes in microns, the library sets scale)", c.section, a.kit.name);
    let _ = writeln!(s, ".lib {} {}\n", a.lib.display(), c.section);
    let _ = writeln!(s, "*** array under test");
    let _ = writeln!(s, ".include {}\n", run.netlist.display());
    let _ = writeln!(s, "*** conditions");
    let _ = writeln!(s, ".temp {}", c.temp);
    let _ = writeln!(s, ".option {options}\n");
    s
}

/// VDD, VSS, VBB, and a 0 V ammeter `Vdref` through which every bit-line driver returns, so
/// i(vdref) is the total current of the bit-line sources.
pub fn supplies(vdd: f64, vbb: f64) -> String {
    format!(
        "*** supplies\n\
         Vdd vdd 0 {vdd}\n\
         Vss vss 0 0\n\
         Vbb vbb 0 {vbb}\n\
         Vdref dref 0 0\n\n"
    )
}

/// The array instance, nodes in the order of the netlist's own `.subckt array` line.
pub fn dut(d: &Dut) -> String {
    format!("*** the array, connected by port name\nXdut {} array\n\n", d.nodes.join(" "))
}

fn line_driver(s: &mut String, node: &str, line: &Line, load_ff: u32) {
    let _ = writeln!(s, "Vdrv_{node} drv_{node} dref {}", line.drive.pwl());
    let _ = writeln!(s, "Vsw_{node} sw_{node} 0 {}", line.closed.pwl());
    let _ = writeln!(s, "S{node} {node} drv_{node} sw_{node} 0 swbench");
    let _ = writeln!(s, "C{node} {node} 0 {load_ff}f");
}

/// Per bit line: ideal drive source behind an ideal switch, and the load capacitor.
pub fn bitlines(st: &Stimulus, col0_load_ff: u32) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "*** bit lines: drive source (VDD = precharge, or write data) behind an ideal switch;");
    let _ = writeln!(s, "*** switch open = bit line floats for a read. Load {BITLINE_CAP_FF} fF per bit line (16 rows of cells).");
    let _ = writeln!(s, ".model swbench sw vt=0.5 vh=0 ron=100 roff=1e12");
    if col0_load_ff != BITLINE_CAP_FF {
        let _ = writeln!(s, "* PLANTED: column 0 loaded with {col0_load_ff} fF per bit line (a test of the read check)");
    }
    for (c, (bl, blb)) in st.bl.iter().zip(&st.blb).enumerate() {
        let load = if c == 0 { col0_load_ff } else { BITLINE_CAP_FF };
        let _ = writeln!(s, "* column {c}");
        line_driver(&mut s, &ports::bl(c), bl, load);
        line_driver(&mut s, &ports::blb(c), blb, load);
    }
    s.push('\n');
    s
}

/// Ideal word-line drivers.
pub fn word_lines(st: &Stimulus) -> String {
    let mut s = String::from("*** word lines (ideal drivers, 0 to VDD)\n");
    for (r, w) in st.wl.iter().enumerate() {
        let _ = writeln!(s, "Vwl{r} {} 0 {}", ports::wl(r), w.pwl());
    }
    s.push('\n');
    s
}

/// Transient step, ps; ngspice also takes it as the largest time step. Against a 10 ps step the
/// read differentials of a 4x4 array at ss, -30 C moved by less than 6 mV, at half the run time.
const STEP_PS: u64 = 50;

/// Start of the `.control` block: one ngspice thread, transient to `end_ps`.
pub fn control_start(end_ps: u64) -> String {
    format!(
        "*** simulation and measurements; results to {RESULTS_FILE}\n\
         .control\n\
         set num_threads=1\n\
         echo \"# results of {DECK_FILE}\" > {RESULTS_FILE}\n\
         tran {STEP_PS}p {end_ps}p\n"
    )
}

/// End of the `.control` block: `done` marks a complete results file.
pub fn control_end() -> String {
    format!("echo \"done\" >> {RESULTS_FILE}\nquit\n.endc\n.end\n")
}

/// A line appended to the results file by the deck.
pub fn echo(s: &mut String, text: &str) {
    let _ = writeln!(s, "echo \"{text}\" >> {RESULTS_FILE}");
}

/// Result lines of a finished deck, split into words; error unless the deck reached `done`.
pub fn read_results(dir: &Path) -> Result<Vec<Vec<String>>, String> {
    let path = dir.join(RESULTS_FILE);
    let text = std::fs::read_to_string(&path).map_err(|_| format!("no {RESULTS_FILE}: the deck did not run (see ngspice.log)"))?;
    results_lines(&text)
}

/// The text of a results file, split into words a line; error unless it ends with `done`.
pub fn results_lines(text: &str) -> Result<Vec<Vec<String>>, String> {
    let lines: Vec<Vec<String>> = text
        .lines()
        .filter(|l| !l.trim().is_empty() && !l.starts_with('#'))
        .map(|l| l.split_whitespace().map(String::from).collect())
        .collect();
    if lines.last().map(|l| l[0].as_str()) != Some("done") {
        return Err(format!("{RESULTS_FILE} is incomplete: the simulation stopped early (see ngspice.log)"));
    }
    Ok(lines)
}

/// A measured number, or None when ngspice could not measure it.
pub fn value(word: Option<&String>) -> Option<f64> {
    word.and_then(|w| w.parse::<f64>().ok()).filter(|v| v.is_finite())
}

/// Write `text` as the deck of run folder `dir`, made anew (an old folder's results go with it).
pub fn write_deck(dir: &Path, text: &str) -> Result<(), String> {
    let _ = std::fs::remove_dir_all(dir);
    std::fs::create_dir_all(dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    std::fs::write(dir.join(DECK_FILE), text).map_err(|e| format!("cannot write {}: {e}", dir.join(DECK_FILE).display()))
}
