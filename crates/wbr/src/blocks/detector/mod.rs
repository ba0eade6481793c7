//! The NTD level detector (the paper's Fig. 7): a long-channel lvt PMOS pair whose trip VBB
//! falls with temperature, MP0' trim strings that set its slope (TC[3:0]), a resistor ladder
//! whose tap VR sets its level (LVL[6:0]), and a low-current comparator whose output OSC_ON
//! gates the pump: high while VO > VR, i.e. while VBB is above its trip level.
//!
//! Parts, each a block of its own (signed off alone, then placed by the top):
//! - `det_pair` (pair/): MP0, MP0', MP1, dummies, the TC inverters.
//! - `det_ladder` (ladder/): RT, RM, RH, the LVL segments and switches.
//! - `det_cmp` (cmp/): the comparator.
//!
//! Level arrangement: A of the hand analysis (the pair and a ratio tap, both on VDD). The
//! analysis preferred C (VR = k(code) VDD - Voff) for the line row, which needs an offset
//! reference holding Voff within 3.3 mV over VDD 1.1-1.3 V and within about 90 ppm/C over
//! -30..100 C at every corner. No device of this kit offers that without a bandgap (the
//! resistors' ratio is flat, every MOS-only offset is PTAT or CTAT and moves each code's TC
//! by 1-2 mV/C), so the detector is built with the ratio tap and the line row stands in
//! spec/not_yet_met.tsv with its measured value until a reference is designed.

pub mod bench;
pub mod cmp;
pub mod design;
pub mod faults;
pub mod ladder;
pub mod layout;
pub mod pair;
pub mod report;
pub mod schematic;
pub mod xcheck;

use super::{Block, Checks, Dir, FaultSpec, ParamSpec, Params, Port, Use, Views};
use crate::kit::Kit;
use design::Design;

/// Direction and use of a detector port by its name.
pub fn port(name: &str) -> Port {
    let (dir, use_) = match name {
        "VDD" => (Dir::InOut, Use::Power),
        "VSS" => (Dir::InOut, Use::Ground),
        // the p-well bias the detector senses (a gate, draws no current)
        "VBB" => (Dir::Input, Use::Signal),
        "OSC_ON" => (Dir::Output, Use::Signal),
        // observation pins of the pair's output and the ladder's tap (trim after test)
        "VO" | "VR" => (Dir::Output, Use::Signal),
        _ => (Dir::Input, Use::Signal),
    };
    Port::new(name, dir, use_)
}

/// The part's port list as `Port`s, with the directions a part sees (VO is an input of the
/// comparator, VR of the comparator, OSC_ON of the ladder).
pub fn ports_of(names: &[String], inputs: &[&str]) -> Vec<Port> {
    names
        .iter()
        .map(|n| if inputs.contains(&n.as_str()) { Port::new(n.as_str(), Dir::Input, Use::Signal) } else { port(n) })
        .collect()
}

/// A part of the detector as a block of its own: its schematic subcircuit and its layout,
/// signed off alone (DRC, LVS, extraction) before the top places it.
pub struct Part {
    pub name: &'static str,
    pub about: &'static str,
    /// Its ports in netlist order.
    pub ports: fn(&Design) -> Vec<String>,
    /// The ports that are inputs of this part (the rest take the detector's directions).
    pub inputs: &'static [&'static str],
    pub schematic: fn(&Kit, &Design) -> crate::netlist::Subckt,
    pub layout: fn(&Kit, &Design) -> (Vec<crate::geom::Cell>, Vec<crate::geom::Pin>, crate::geom::Rect),
}

impl Block for Part {
    fn name(&self) -> &'static str {
        self.name
    }
    fn about(&self) -> &'static str {
        self.about
    }
    fn params(&self) -> &'static [ParamSpec] {
        &[]
    }
    fn ports(&self, _p: &Params) -> Vec<Port> {
        ports_of(&(self.ports)(&Design::default()), self.inputs)
    }
    fn views(&self, k: &'static Kit, _p: &Params) -> Result<Views, String> {
        let d = Design::default();
        let (cells, pins, outline) = (self.layout)(k, &d);
        Ok(Views { subckts: vec![(self.schematic)(k, &d)], cells, pins, outline })
    }
}

pub struct Detector;
pub static DETECTOR: Detector = Detector;

impl Block for Detector {
    fn name(&self) -> &'static str {
        "detector"
    }
    fn about(&self) -> &'static str {
        "NTD level detector: lvt PMOS pair with MP0' slope trim (TC), ladder level trim (LVL), comparator to OSC_ON"
    }
    fn params(&self) -> &'static [ParamSpec] {
        &[]
    }
    fn ports(&self, _p: &Params) -> Vec<Port> {
        schematic::top_ports(&Design::default()).iter().map(|n| port(n)).collect()
    }
    fn views(&self, k: &'static Kit, _p: &Params) -> Result<Views, String> {
        let d = Design::default();
        let lay = layout::layout(k, &d);
        Ok(Views { subckts: schematic::schematic(k, &d), cells: lay.0, pins: lay.1, outline: lay.2 })
    }
    fn checks(&self) -> Checks {
        Checks { guard: false, osc_shield: true }
    }
    fn faults(&self) -> &'static [FaultSpec] {
        &faults::FAULTS
    }
    fn plant(&self, k: &'static Kit, _p: &Params, name: &str, v: &mut Views) -> Result<(), String> {
        faults::plant(k, name, v).map_err(|e| e.unwrap_or_else(|| self.unknown_fault(name)))
    }
    fn bench_corners(&self) -> &'static str {
        "tt,ss,ff,sf,fs"
    }
    fn has_benches(&self) -> bool {
        true
    }
    /// Trim and trip, line, idle, comparator, and (schematic) Monte Carlo: see `bench`.
    fn bench(&self, ctx: &super::BenchCtx) -> Result<(), String> {
        bench::bench(ctx)
    }
    fn report(&self, build: &std::path::Path, rows: &[crate::spec::table::Row], title: &str) -> Result<String, String> {
        report::markdown(build, rows, title)
    }
    fn xcheck(&self, ctx: &super::BenchCtx, build: &std::path::Path) -> Result<(), String> {
        xcheck::run(ctx, build)
    }
}
