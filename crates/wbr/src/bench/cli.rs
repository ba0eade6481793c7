//! Command line of `wbr bench <block>` and `wbr xcheck <block>`: a generic bench context.

use crate::blocks::{self, BenchCtx, Block, Params};
use crate::cli::Flags;
use crate::kit::{self, Kit};
use std::path::PathBuf;

/// The array bench's arguments, from a generic bench context.
pub struct BenchArgs {
    pub rows: usize,
    pub cols: usize,
    /// Netlist under test (pre view), absolute path.
    pub netlist: PathBuf,
    /// Post view: folder of extracted netlists by style (`<style>/array.pex.spice`).
    pub pex: Option<PathBuf>,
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

impl BenchArgs {
    /// The netlist a deck at corner (`section`, `temp`) simulates, and the corner: the
    /// schematic for the pre view; for the post view the extraction in the style that
    /// spec/corners.tsv pairs with the corner.
    pub fn netlist_at(&self, section: &str, temp: i32) -> Result<(PathBuf, crate::corners::Corner), String> {
        let c = crate::corners::find(section, temp)?;
        let n = match &self.pex {
            None => self.netlist.clone(),
            Some(d) => d.join(c.rc_dir()).join("array.pex.spice"),
        };
        if !n.is_file() {
            return Err(format!("netlist {} for corner {} ({}) not found", n.display(), c.name, c.rc));
        }
        Ok((n, c))
    }

    pub fn from_ctx(c: &BenchCtx) -> Result<BenchArgs, String> {
        let mut col0_load_ff = super::deck::BITLINE_CAP_FF;
        for (k, v) in &c.opts {
            match k.as_str() {
                "col0_load_ff" => col0_load_ff = number("--opt col0_load_ff", v)?,
                _ => return Err(format!("unknown bench option '{k}' of block array (known: col0_load_ff)")),
            }
        }
        if col0_load_ff == 0 {
            return Err("bad value: --opt col0_load_ff must be at least 1".into());
        }
        Ok(BenchArgs {
            rows: c.params.get("rows") as usize,
            cols: c.params.get("cols") as usize,
            netlist: c.netlist.clone(),
            pex: c.pex.clone(),
            view: c.view.clone(),
            out: c.out.clone(),
            kit: c.kit,
            lib: c.lib.clone(),
            corners: c.corners.clone(),
            temps: c.temps.clone(),
            jobs: c.jobs,
            dv_min_mv: super::limits::read_dv_min_mv(&c.view)?,
            col0_load_ff,
        })
    }
}

pub const USAGE: &str = "usage: wbr bench <block> --view pre --netlist PATH | --view post --pex DIR, --out DIR [--set key=value]... \
[--kit sky130A] [--corners tt,ss,ff] [--temps -30,27,100] [--jobs N] [--opt key=value]...";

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

/// Flags every bench command takes; `extra` are the command's own.
pub const KNOWN: [&str; 12] = ["--set", "--netlist", "--pex", "--view", "--out", "--kit", "--corners", "--temps", "--jobs", "--opt", "--build", "--fault"];

/// Parse `<block> flags...` into the block and its bench context (`--out` may be left to the
/// caller through `out_default`).
pub fn parse(args: &[String], out_default: Option<PathBuf>) -> Result<(&'static dyn Block, BenchCtx, Flags), String> {
    let block = blocks::lookup(args.first().ok_or_else(|| format!("missing block name\n{USAGE}"))?)?;
    // a value may start with '-' (a temperature list such as -30,27)
    let r = Flags::parse(&args[1..], &KNOWN).map_err(|e| format!("{e}\n{USAGE}"))?;
    let kit = kit::lookup(r.get("--kit").unwrap_or("sky130A")).map_err(|e| e.to_string())?;
    let lib = kit.root()?.join(kit.models.lib);
    if !lib.is_file() {
        return Err(format!("model library {} not found", lib.display()));
    }
    let params = Params::new(block.name(), block.params(), &r.all("--set"))?;
    let view = required(&r, "--view")?;
    if view != "pre" && view != "post" {
        return Err(format!("bad value: --view '{view}' (pre = schematic netlist, post = extracted netlist)"));
    }
    // pre: one netlist; post: a folder of extractions, one a style
    let (netlist, pex) = if view == "pre" {
        let n = absolute(&required(&r, "--netlist")?)?;
        if !n.is_file() {
            return Err(format!("netlist {} not found", n.display()));
        }
        (n, None)
    } else {
        let d = absolute(&required(&r, "--pex")?)?;
        if !d.is_dir() {
            return Err(format!("extraction folder {} not found", d.display()));
        }
        (PathBuf::new(), Some(d))
    };
    let default_jobs = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let jobs = match r.get("--jobs") {
        Some(j) => number("--jobs", j)?,
        None => default_jobs,
    };
    if jobs == 0 {
        return Err("bad value: --jobs must be at least 1".into());
    }
    let out = match (r.get("--out"), out_default) {
        (Some(o), _) => absolute(o)?,
        (None, Some(o)) => o,
        (None, None) => return Err(format!("missing --out\n{USAGE}")),
    };
    let mut opts = vec![];
    for o in r.all("--opt") {
        let (k, v) = o.split_once('=').ok_or_else(|| format!("bad --opt '{o}': expected key=value"))?;
        opts.push((k.trim().to_string(), v.trim().to_string()));
    }
    let ctx = BenchCtx {
        kit,
        params,
        netlist,
        pex,
        view,
        out,
        lib,
        corners: corners(kit, r.get("--corners").unwrap_or(block.bench_corners()))?,
        temps: temps(r.get("--temps").unwrap_or("-30,27,100"))?,
        jobs,
        opts,
    };
    Ok((block, ctx, r))
}
