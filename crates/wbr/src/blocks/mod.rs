//! Blocks of the generator. A block is a folder (`mod.rs` with its parameters, ports and sizing
//! reasons, `schematic.rs`, `layout.rs`, and where it has them `faults.rs`, benches and a
//! report) and one line in `REGISTRY` below. Everything else (the command line, the flow, the
//! bench runner, the report, the measurement ids `<block>.<figure>_<view>`) is generic.
//!
//! To add a block: make its folder, implement `Block` for a unit struct, add it to `REGISTRY`.

pub mod array;
pub mod bitcell;
pub mod detector;
pub mod pump;
pub mod report;
pub mod testcap;
pub mod testres;
pub mod vbbgen;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::geom::{Cell, Rect};
use crate::kit::Kit;
use crate::netlist::Subckt;

/// Every block the generator knows: one line each.
pub static REGISTRY: &[&dyn Block] = &[
    &array::ARRAY,
    &bitcell::BITCELL,
    &testres::TESTRES,
    &testcap::TESTCAP,
    &detector::DETECTOR,
    &detector::pair::PAIR,
    &detector::ladder::LADDER,
    &detector::cmp::CMP,
    &pump::PUMP,
    &vbbgen::VBBGEN,
];

/// A block by name; an unknown name is an error naming it and the known ones.
pub fn lookup(name: &str) -> Result<&'static dyn Block, String> {
    REGISTRY.iter().copied().find(|b| b.name() == name).ok_or_else(|| {
        format!("unknown block '{name}' (known blocks: {})", REGISTRY.iter().map(|b| b.name()).collect::<Vec<_>>().join(", "))
    })
}

/// One integer parameter of a block (sizes are integers: counts, nm).
#[derive(Debug)]
pub struct ParamSpec {
    pub name: &'static str,
    pub default: i64,
    pub min: i64,
    pub max: i64,
    pub help: &'static str,
}

/// A block's parameter values: its defaults with `--set key=value` overrides applied.
#[derive(Clone, Debug, PartialEq)]
pub struct Params(BTreeMap<&'static str, i64>);

impl Params {
    /// Defaults of `specs`, then each `key=value` of `sets` (keys compare without case, so a
    /// make variable ROWS=4 sets `rows`). Unknown keys and values out of range are errors.
    pub fn new(block: &str, specs: &'static [ParamSpec], sets: &[String]) -> Result<Params, String> {
        let mut m: BTreeMap<&'static str, i64> = specs.iter().map(|s| (s.name, s.default)).collect();
        for set in sets {
            let (k, v) = set.split_once('=').ok_or_else(|| format!("bad --set '{set}': expected key=value"))?;
            let key = k.trim().to_ascii_lowercase();
            let spec = specs.iter().find(|s| s.name == key).ok_or_else(|| {
                let known: Vec<&str> = specs.iter().map(|s| s.name).collect();
                format!("unknown parameter '{k}' of block {block} (known: {})", if known.is_empty() { "none".into() } else { known.join(", ") })
            })?;
            let val: i64 = v.trim().parse().map_err(|_| format!("bad value: {key}='{v}' is not a number"))?;
            if val < spec.min || val > spec.max {
                return Err(format!("bad value: {key}={val} is outside {}..={} ({})", spec.min, spec.max, spec.help));
            }
            m.insert(spec.name, val);
        }
        Ok(Params(m))
    }
    pub fn get(&self, name: &str) -> i64 {
        *self.0.get(name).unwrap_or_else(|| panic!("block has no parameter '{name}'"))
    }
    /// `name=value` lines, for stamps and reports.
    pub fn describe(&self) -> String {
        self.0.iter().map(|(k, v)| format!("{k}={v}")).collect::<Vec<_>>().join(" ")
    }
}

/// Which way a port carries its signal.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
#[allow(dead_code)] // Output: OSC_ON and the sense outputs of the blocks to come
pub enum Dir {
    Input,
    Output,
    InOut,
}

/// What a port is: a signal, a supply, or ground.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Use {
    Signal,
    Power,
    Ground,
}

/// A port of a block, in subcircuit order.
#[derive(Clone, Debug, PartialEq)]
pub struct Port {
    pub name: String,
    pub dir: Dir,
    pub use_: Use,
}

impl Port {
    pub fn new(name: impl Into<String>, dir: Dir, use_: Use) -> Port {
        Port { name: name.into(), dir, use_ }
    }
}

pub use crate::geom::Pin;

/// What a block's generator draws: the netlist (the top subcircuit last), the layout cells (the
/// top cell last), its pins and outline.
#[derive(Clone, Debug)]
pub struct Views {
    pub subckts: Vec<Subckt>,
    pub cells: Vec<Cell>,
    pub pins: Vec<Pin>,
    pub outline: Rect,
}

impl Views {
    pub fn top_cell(&mut self) -> &mut Cell {
        self.cells.last_mut().expect("a layout has a top cell")
    }
    /// The cell named `name`.
    pub fn cell(&mut self, name: &str) -> Option<&mut Cell> {
        self.cells.iter_mut().find(|c| c.name == name)
    }
}

/// Layout checks beyond DRC, LVS and extraction (which every block has).
#[derive(Clone, Copy, Debug, Default)]
pub struct Checks {
    /// The block owns a deep n-well: the guard-ring check runs.
    pub guard: bool,
    /// The block routes OSC_ON: the shield check runs.
    pub osc_shield: bool,
}

/// A planted fault of a block: its name, and the check that must catch it.
#[derive(Debug)]
pub struct FaultSpec {
    pub name: &'static str,
    pub caught_by: &'static str,
    pub what: &'static str,
}

/// What a bench run of a block is given: the block's parameters, the netlist under test and
/// its view, where to write, and the operating points.
#[derive(Debug)]
pub struct BenchCtx {
    pub kit: &'static Kit,
    pub params: Params,
    /// Netlist under test (pre view), absolute.
    pub netlist: PathBuf,
    /// Post view: the folder of extracted netlists, one subfolder per extraction style
    /// (`nom`, `hrhc`, `lrlc`), each corner simulating the style spec/corners.tsv pairs it with.
    pub pex: Option<PathBuf>,
    /// `pre` (schematic) or `post` (extracted).
    pub view: String,
    /// Output folder, absolute.
    pub out: PathBuf,
    /// Model library, absolute.
    pub lib: PathBuf,
    pub corners: Vec<String>,
    pub temps: Vec<i32>,
    pub jobs: usize,
    /// Bench options of the block (`--opt key=value`), e.g. a planted load.
    pub opts: Vec<(String, String)>,
}

/// The interface every block implements.
pub trait Block: Sync {
    fn name(&self) -> &'static str;
    /// One line: what the block is.
    fn about(&self) -> &'static str;
    fn params(&self) -> &'static [ParamSpec];
    /// The ports in subcircuit order.
    fn ports(&self, p: &Params) -> Vec<Port>;
    /// Schematic and layout.
    fn views(&self, k: &'static Kit, p: &Params) -> Result<Views, String>;
    /// The checks beyond DRC, LVS and extraction.
    fn checks(&self) -> Checks {
        Checks::default()
    }
    /// Its planted faults.
    fn faults(&self) -> &'static [FaultSpec] {
        &[]
    }
    /// Draw fault `name` into views drawn for `p`.
    fn plant(&self, _k: &'static Kit, _p: &Params, name: &str, _v: &mut Views) -> Result<(), String> {
        Err(self.unknown_fault(name))
    }
    /// The process corners its benches run at unless told others: the corners its rows name.
    fn bench_corners(&self) -> &'static str {
        "tt,ss,ff"
    }
    /// Whether it has benches (and cross-checks) for the flow to run.
    fn has_benches(&self) -> bool {
        false
    }
    /// Run its benches (ngspice decks) and write their measure.tsv files.
    fn bench(&self, _ctx: &BenchCtx) -> Result<(), String> {
        Err(format!("block {} has no benches", self.name()))
    }
    /// Hold every bench figure against second decks written another way.
    fn xcheck(&self, _ctx: &BenchCtx, _build: &Path) -> Result<(), String> {
        Err(format!("block {} has no cross-checks", self.name()))
    }
    /// Its short report, from a sign-off run folder: by default the layout checks.
    fn report(&self, build: &Path, rows: &[crate::spec::table::Row], title: &str) -> Result<String, String> {
        Ok(format!("# {title}\n\n{}", layout_report(build, rows, self.name())?))
    }
    /// The message for a fault the block does not know.
    fn unknown_fault(&self, name: &str) -> String {
        let known: Vec<&str> = self.faults().iter().map(|f| f.name).collect();
        format!("unknown fault '{name}' of block {} (known: {})", self.name(), if known.is_empty() { "none".into() } else { known.join(", ") })
    }
}

/// The layout section of a block's report: each check every block has (the table's template
/// rows, as instantiated for the block) with its measured value beside its limit.
pub fn layout_report(build: &Path, rows: &[crate::spec::table::Row], block: &str) -> Result<String, String> {
    let m = crate::spec::measure::load(build)?;
    let mut o = String::from("Written by `wbr report` from the sign-off run; regenerate with `make -C flow signoff`.\n\n## Layout\n\n| check | corner | result | limit | pass |\n|---|---|---|---|---|\n");
    let prefix = format!("{block}.");
    for r in rows.iter().filter(|r| r.id.starts_with(&prefix) && r.corners_text() == "layout" || r.id == format!("{block}.pex")) {
        let mut mine: Vec<&crate::spec::measure::Measurement> = m.iter().filter(|x| x.id == r.id).collect();
        mine.sort_by(|a, b| a.corner.cmp(&b.corner));
        if mine.is_empty() {
            o += &format!("| {} | - | not run | {} | FAIL |\n", r.text, r.op.describe(&r.unit));
        }
        for x in mine {
            let ok = r.op.passes(x.value).unwrap_or(true);
            o += &format!("| {} | {} | {} | {} | {} |\n", r.text, x.corner, x.value, r.op.describe(&r.unit), if ok { "PASS" } else { "FAIL" });
        }
    }
    Ok(o)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn params_defaults_sets_and_errors() {
        static SPECS: [ParamSpec; 2] = [
            ParamSpec { name: "rows", default: 2, min: 1, max: 16, help: "word lines" },
            ParamSpec { name: "cols", default: 2, min: 1, max: 16, help: "bit-line pairs" },
        ];
        let p = Params::new("array", &SPECS, &["ROWS=16".into()]).unwrap();
        assert_eq!((p.get("rows"), p.get("cols")), (16, 2));
        assert_eq!(p.describe(), "cols=2 rows=16");
        for (set, word) in [("rows=17", "rows=17"), ("cols=0", "cols=0"), ("depth=3", "'depth'"), ("rows=two", "'two'"), ("rows", "key=value")] {
            let e = Params::new("array", &SPECS, &[set.into()]).unwrap_err();
            assert!(e.contains(word), "{set}: {e}");
        }
        assert!(lookup("ram").err().unwrap().contains("'ram'"));
        let names: Vec<&str> = REGISTRY.iter().map(|b| b.name()).collect();
        let mut sorted = names.clone();
        sorted.dedup();
        assert_eq!(names.len(), sorted.len(), "block names are unique");
    }
}
