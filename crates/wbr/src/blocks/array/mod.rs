//! The bit-cell array in one isolated p-well (pin VBB) over deep n-well, ringed by n-well
//! tied to VDD. Rows and columns are parameters, 1..=16 each.

pub mod faults;
pub mod layout;
pub mod report;
pub mod schematic;

use super::bitcell::BitcellParams;
use super::{BenchCtx, Block, Checks, Dir, FaultSpec, ParamSpec, Params, Port, Use, Views};
use crate::kit::Kit;
use std::path::Path;

#[derive(Clone, Copy, Debug)]
pub struct ArrayParams {
    pub rows: usize,
    pub cols: usize,
    pub cell: BitcellParams,
}

pub const MAX_DIM: usize = 16;

static PARAMS: [ParamSpec; 2] = [
    ParamSpec { name: "rows", default: 2, min: 1, max: MAX_DIM as i64, help: "word lines" },
    ParamSpec { name: "cols", default: 2, min: 1, max: MAX_DIM as i64, help: "bit-line pairs" },
];

impl ArrayParams {
    pub fn new(rows: usize, cols: usize) -> Result<Self, String> {
        for (what, v) in [("rows", rows), ("cols", cols)] {
            if v < 1 || v > MAX_DIM {
                return Err(format!("bad size: {what}={v} is outside 1..={MAX_DIM}"));
            }
        }
        Ok(ArrayParams { rows, cols, cell: BitcellParams::default() })
    }

    pub fn from(p: &Params) -> Result<Self, String> {
        ArrayParams::new(p.get("rows") as usize, p.get("cols") as usize)
    }

    /// Pin names in netlist order: WL[r], BL[c], BLB[c], VDD, VSS, VBB.
    pub fn ports(&self) -> Vec<String> {
        array_ports(self).into_iter().map(|p| p.name).collect()
    }
}

fn array_ports(a: &ArrayParams) -> Vec<Port> {
    let mut v: Vec<Port> = (0..a.rows).map(|r| Port::new(format!("WL[{r}]"), Dir::Input, Use::Signal)).collect();
    v.extend((0..a.cols).map(|c| Port::new(format!("BL[{c}]"), Dir::InOut, Use::Signal)));
    v.extend((0..a.cols).map(|c| Port::new(format!("BLB[{c}]"), Dir::InOut, Use::Signal)));
    v.push(Port::new("VDD", Dir::InOut, Use::Power));
    v.push(Port::new("VSS", Dir::InOut, Use::Ground));
    // the p-well bias: a supply the pump drives
    v.push(Port::new("VBB", Dir::InOut, Use::Power));
    v
}

pub struct Array;
pub static ARRAY: Array = Array;

impl Block for Array {
    fn name(&self) -> &'static str {
        "array"
    }
    fn about(&self) -> &'static str {
        "rows x cols 6T array in one isolated p-well (VBB) over deep n-well"
    }
    fn params(&self) -> &'static [ParamSpec] {
        &PARAMS
    }
    fn ports(&self, p: &Params) -> Vec<Port> {
        ArrayParams::from(p).map(|a| array_ports(&a)).unwrap_or_default()
    }
    fn views(&self, k: &'static Kit, p: &Params) -> Result<Views, String> {
        let a = ArrayParams::from(p)?;
        let lay = layout::layout(k, &a, &a.cell);
        Ok(Views { subckts: schematic::schematic(k, &a), cells: lay.cells, pins: lay.pins, outline: lay.outline })
    }
    fn checks(&self) -> Checks {
        Checks { guard: true, osc_shield: false }
    }
    fn faults(&self) -> &'static [FaultSpec] {
        &faults::FAULTS
    }
    fn plant(&self, k: &'static Kit, p: &Params, name: &str, v: &mut Views) -> Result<(), String> {
        faults::plant(k, &ArrayParams::from(p)?, name, v).map_err(|e| e.unwrap_or_else(|| self.unknown_fault(name)))
    }
    fn has_benches(&self) -> bool {
        true
    }
    fn bench(&self, ctx: &BenchCtx) -> Result<(), String> {
        crate::bench::bench_array(&crate::bench::cli::BenchArgs::from_ctx(ctx)?)
    }
    fn xcheck(&self, ctx: &BenchCtx, build: &Path) -> Result<(), String> {
        crate::bench::xcheck::run(&crate::bench::cli::BenchArgs::from_ctx(ctx)?, build)
    }
    fn report(&self, build: &Path, rows: &[crate::spec::table::Row], title: &str) -> Result<String, String> {
        report::markdown(build, rows, title)
    }
}
