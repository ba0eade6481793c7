//! Hand analysis as code: `wbr analyse`. Each part is a module that writes plain ngspice decks
//! (one run folder each), runs them, fits what a designer fits by hand, and returns a markdown
//! section and its predictions of the specification's rows. Every number it prints comes from a
//! run; nothing is typed.
//!
//! ```text
//! wbr analyse --out DIR [--part NAME]... [--jobs N] [--full]
//! ```
//!
//! Writes `DIR/<part>/` (decks, TSVs, plots, `section.md`), `DIR/predictions.tsv` (`id value
//! unit part how`: a part's prediction of a table row, never a pass mark) and
//! `DIR/hand_analysis.md` (every section in order). `--full` asks parts for their long form
//! (finer sweeps); CI runs the short one.
//!
//! To add a part: a module here implementing `Part`, and one line in `PARTS`.

pub mod bias;
pub mod budget;
pub mod detector;
pub mod devices;
pub mod run;
pub mod supply_pump;

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::cli::Flags;
use crate::kit::{self, Kit};

/// Every part, in the order they run (a later part may read an earlier one's TSVs).
pub static PARTS: &[&dyn Part] = &[&devices::PART, &detector::PART, &supply_pump::SUPPLY_PUMP, &bias::BIAS, &budget::BUDGET];

/// What a part is given.
pub struct Ctx {
    pub kit: &'static Kit,
    /// The kit's model library, absolute.
    pub lib: PathBuf,
    /// This part's folder (emptied before it runs).
    pub out: PathBuf,
    /// The analysis folder: `out`'s parent, where earlier parts' folders are.
    pub root: PathBuf,
    /// Every process corner of the kit (tt ss ff sf fs).
    pub corners: Vec<String>,
    pub jobs: usize,
    /// The long form (finer sweeps) rather than CI's short one.
    pub full: bool,
}


/// A part's prediction of a specification row (a row id of spec/table.tsv).
#[derive(Clone, Debug)]
pub struct Prediction {
    pub id: String,
    pub value: f64,
    pub unit: String,
    /// How it was found, one line.
    pub how: String,
}

/// What a part returns: its report section (markdown, `##` headings) and its predictions.
pub struct PartOut {
    pub markdown: String,
    pub predictions: Vec<Prediction>,
}

/// One part of the hand analysis.
pub trait Part: Sync {
    fn name(&self) -> &'static str;
    /// One line: what it settles.
    fn about(&self) -> &'static str;
    fn run(&self, c: &Ctx) -> Result<PartOut, String>;
}

const USAGE: &str = "usage: wbr analyse --out DIR [--part NAME]... [--jobs N] [--full] [--kit sky130A]";

pub fn cmd(args: &[String]) -> Result<(), String> {
    let f = Flags::parse(args, &["--out", "--part", "--jobs", "--full", "--kit"]).map_err(|e| format!("{e}\n{USAGE}"))?;
    let k = kit::lookup(f.get("--kit").unwrap_or("sky130A")).map_err(|e| e.to_string())?;
    let lib = k.root()?.join(k.models.lib);
    let root = std::path::absolute(f.need("--out").map_err(|e| format!("{e}\n{USAGE}"))?).map_err(|e| e.to_string())?;
    let jobs = match f.get("--jobs") {
        Some(j) => j.parse().ok().filter(|&n: &usize| n > 0).ok_or_else(|| format!("bad value: --jobs '{j}'"))?,
        None => std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
    };
    let full = match f.get("--full") {
        None | Some("0") | Some("no") => false,
        Some("1") | Some("yes") => true,
        Some(v) => return Err(format!("bad value: --full '{v}' (yes or no)")),
    };
    let chosen = f.all("--part");
    for c in &chosen {
        if !PARTS.iter().any(|p| p.name() == c) {
            return Err(format!("unknown part '{c}' (known: {})", PARTS.iter().map(|p| p.name()).collect::<Vec<_>>().join(", ")));
        }
    }
    fs::create_dir_all(&root).map_err(|e| format!("cannot create {}: {e}", root.display()))?;
    let mut report = String::from("# Hand analysis\n\nWritten by `wbr analyse` from its own ngspice runs; regenerate with `make -C flow analyse`.\n");
    let mut preds: Vec<(String, Prediction)> = vec![];
    let parts: Vec<&&dyn Part> = PARTS.iter().filter(|p| chosen.is_empty() || chosen.iter().any(|c| c == p.name())).collect();
    for (i, p) in parts.iter().enumerate() {
        println!("== analysis part {} of {}: {} ({})", i + 1, parts.len(), p.name(), p.about());
        let out = root.join(p.name());
        let _ = fs::remove_dir_all(&out);
        fs::create_dir_all(&out).map_err(|e| format!("cannot create {}: {e}", out.display()))?;
        let ctx = Ctx { kit: k, lib: lib.clone(), out: out.clone(), root: root.clone(), corners: k.models.corners.iter().map(|s| s.to_string()).collect(), jobs, full };
        let r = p.run(&ctx).map_err(|e| format!("analysis part {}: {e}", p.name()))?;
        fs::write(out.join("section.md"), &r.markdown).map_err(|e| e.to_string())?;
        print!("{}", r.markdown);
        report += "\n";
        report += &r.markdown;
        preds.extend(r.predictions.into_iter().map(|x| (p.name().to_string(), x)));
    }
    let mut tsv = String::from("id\tvalue\tunit\tpart\thow\n");
    for (part, x) in &preds {
        let _ = writeln!(tsv, "{}\t{}\t{}\t{part}\t{}", x.id, x.value, x.unit, x.how);
    }
    if !chosen.is_empty() {
        // a partial run must not leave a report or predictions of some parts only
        println!("(parts run alone: {} and predictions.tsv are left as they were)", root.join("hand_analysis.md").display());
        return Ok(());
    }
    write(&root.join("predictions.tsv"), &tsv)?;
    write(&root.join("hand_analysis.md"), &report)?;
    println!("wrote {} and {}", root.join("hand_analysis.md").display(), root.join("predictions.tsv").display());
    Ok(())
}

fn write(p: &Path, text: &str) -> Result<(), String> {
    fs::write(p, text).map_err(|e| format!("cannot write {}: {e}", p.display()))
}
