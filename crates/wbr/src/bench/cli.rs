//! Command line of `wbr bench array`.

use crate::cli::Flags;
use std::path::PathBuf;

use crate::blocks::array::ArrayParams;
use crate::kit::{self, Kit};

pub struct BenchArgs {
    pub rows: usize,
    pub cols: usize,
    /// Netlist under test, absolute path.
    pub netlist: PathBuf,
    /// `pre` (schematic netlist) or `post` (extracted netlist).
    pub view: String,
    /// Output folder, absolute path.
    pub out: PathBuf,
    pub kit: &'static Kit,
    /// Model library, absolute path ($PDK_ROOT expanded).
    pub lib: PathBuf,
    pub corners: Vec<String>,
    pub temps: Vec<i32>,
    pub jobs: usize,
    /// Read-differential limit, mV, from the table row `array.read_dv_<view>`.
    pub dv_min_mv: f64,
    /// Load on column 0's bit lines, fF: the bench's load unless a test plants a heavier one.
    pub col0_load_ff: u32,
}

const USAGE: &str = "usage: wbr bench array --rows R --cols C --netlist PATH --view pre|post --out DIR \
[--kit sky130A] [--corners tt,ss,ff] [--temps -30,27,100] [--jobs N] [--col0-load-ff F]";

fn number<T: std::str::FromStr>(flag: &str, s: &str) -> Result<T, String> {
    s.trim().parse().map_err(|_| format!("bad value: {flag} '{s}' is not a number"))
}

fn required(f: &Flags, flag: &str) -> Result<String, String> {
    f.need(flag).map(str::to_string).map_err(|e| format!("{e}\n{USAGE}"))
}

fn corners(k: &Kit, list: &str) -> Result<Vec<String>, String> {
    let mut v = vec![];
    for c in list.split(',').map(str::trim).filter(|c| !c.is_empty()) {
        if !k.models.corners.contains(&c) {
            return Err(format!("unknown corner '{c}' for kit {} (known corners: {})", k.name, k.models.corners.join(", ")));
        }
        v.push(c.to_string());
    }
    if v.is_empty() {
        return Err("--corners lists no corner".into());
    }
    Ok(v)
}

fn temps(list: &str) -> Result<Vec<i32>, String> {
    let v: Vec<i32> = list.split(',').filter(|t| !t.trim().is_empty()).map(|t| number("--temps", t)).collect::<Result<_, _>>()?;
    if v.is_empty() {
        return Err("--temps lists no temperature".into());
    }
    Ok(v)
}

fn absolute(p: &str) -> Result<PathBuf, String> {
    std::path::absolute(p).map_err(|e| format!("bad path '{p}': {e}"))
}

pub fn parse(args: &[String]) -> Result<BenchArgs, String> {
    // `--flag value` or `--flag=value`; a value may start with '-' (a temperature list such as -30,27)
    let known = ["--rows", "--cols", "--netlist", "--view", "--out", "--kit", "--corners", "--temps", "--jobs", "--col0-load-ff"];
    let r = Flags::parse(args, &known).map_err(|e| format!("{e}\n{USAGE}"))?;
    let kit = kit::lookup(r.get("--kit").unwrap_or("sky130A")).map_err(|e| e.to_string())?;
    let lib = kit.root()?.join(kit.models.lib);
    if !lib.is_file() {
        return Err(format!("model library {} not found", lib.display()));
    }
    let rows = number("--rows", &required(&r, "--rows")?)?;
    let cols = number("--cols", &required(&r, "--cols")?)?;
    ArrayParams::new(rows, cols)?;
    let view = required(&r, "--view")?;
    if view != "pre" && view != "post" {
        return Err(format!("bad value: --view '{view}' (pre = schematic netlist, post = extracted netlist)"));
    }
    let netlist = absolute(&required(&r, "--netlist")?)?;
    if !netlist.is_file() {
        return Err(format!("netlist {} not found", netlist.display()));
    }
    let default_jobs = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let jobs = match r.get("--jobs") {
        Some(j) => number("--jobs", j)?,
        None => default_jobs,
    };
    if jobs == 0 {
        return Err("bad value: --jobs must be at least 1".into());
    }
    let col0_load_ff = match r.get("--col0-load-ff") {
        Some(f) => number("--col0-load-ff", f)?,
        None => super::deck::BITLINE_CAP_FF,
    };
    if col0_load_ff == 0 {
        return Err("bad value: --col0-load-ff must be at least 1".into());
    }
    Ok(BenchArgs {
        rows,
        cols,
        netlist,
        out: absolute(&required(&r, "--out")?)?,
        kit,
        lib,
        corners: corners(kit, r.get("--corners").unwrap_or("tt,ss,ff"))?,
        temps: temps(r.get("--temps").unwrap_or("-30,27,100"))?,
        jobs,
        dv_min_mv: super::limits::read_dv_min_mv(&view)?,
        col0_load_ff,
        view,
    })
}
