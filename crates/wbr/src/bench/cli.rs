//! Command line of `wbr bench array`.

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
}

const USAGE: &str = "usage: wbr bench array --rows R --cols C --netlist PATH --view pre|post --out DIR \
[--kit sky130A] [--corners tt,ss,ff] [--temps -30,27,100] [--jobs N]";

/// Flags as given, before checking.
#[derive(Default)]
struct Raw {
    rows: Option<String>,
    cols: Option<String>,
    netlist: Option<String>,
    view: Option<String>,
    out: Option<String>,
    kit: Option<String>,
    corners: Option<String>,
    temps: Option<String>,
    jobs: Option<String>,
}

fn collect(args: &[String]) -> Result<Raw, String> {
    let mut r = Raw::default();
    let mut i = 0;
    while i < args.len() {
        // `--flag value` or `--flag=value`. A value may start with '-' (a temperature list such
        // as -30,27): the word after the flag is taken as is.
        let (flag, val) = match args[i].split_once('=') {
            Some((f, v)) => (f, v.to_string()),
            None => {
                i += 1;
                (args[i - 1].as_str(), args.get(i).cloned().ok_or_else(|| format!("{} needs a value\n{USAGE}", args[i - 1]))?)
            }
        };
        let slot = match flag {
            "--rows" => &mut r.rows,
            "--cols" => &mut r.cols,
            "--netlist" => &mut r.netlist,
            "--view" => &mut r.view,
            "--out" => &mut r.out,
            "--kit" => &mut r.kit,
            "--corners" => &mut r.corners,
            "--temps" => &mut r.temps,
            "--jobs" => &mut r.jobs,
            _ => return Err(format!("unknown parameter '{flag}'\n{USAGE}")),
        };
        *slot = Some(val);
        i += 1;
    }
    Ok(r)
}

fn number<T: std::str::FromStr>(flag: &str, s: &str) -> Result<T, String> {
    s.trim().parse().map_err(|_| format!("bad value: {flag} '{s}' is not a number"))
}

fn required(flag: &str, v: Option<String>) -> Result<String, String> {
    v.ok_or_else(|| format!("missing {flag}\n{USAGE}"))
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
    let r = collect(args)?;
    let kit = kit::lookup(r.kit.as_deref().unwrap_or("sky130A")).map_err(|e| e.to_string())?;
    let lib = kit.root()?.join(kit.models.lib);
    if !lib.is_file() {
        return Err(format!("model library {} not found", lib.display()));
    }
    let rows = number("--rows", &required("--rows", r.rows)?)?;
    let cols = number("--cols", &required("--cols", r.cols)?)?;
    ArrayParams::new(rows, cols)?;
    let view = required("--view", r.view)?;
    if view != "pre" && view != "post" {
        return Err(format!("bad value: --view '{view}' (pre = schematic netlist, post = extracted netlist)"));
    }
    let netlist = absolute(&required("--netlist", r.netlist)?)?;
    if !netlist.is_file() {
        return Err(format!("netlist {} not found", netlist.display()));
    }
    let default_jobs = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let jobs = match r.jobs {
        Some(j) => number("--jobs", &j)?,
        None => default_jobs,
    };
    if jobs == 0 {
        return Err("bad value: --jobs must be at least 1".into());
    }
    Ok(BenchArgs {
        rows,
        cols,
        netlist,
        view,
        out: absolute(&required("--out", r.out)?)?,
        kit,
        lib,
        corners: corners(kit, r.corners.as_deref().unwrap_or("tt,ss,ff"))?,
        temps: temps(r.temps.as_deref().unwrap_or("-30,27,100"))?,
        jobs,
    })
}
