//! The gated ring oscillator and negative charge pump (the paper's Fig. 5, right half): OSC_ON
//! from the detector starts and stops a ring, whose NOR-latch clocks drive two cross-coupled
//! negative pump stages into the pumped p-well VBB: a keeper that runs whenever OSC_ON is
//! high, and a boost that joins once OSC_ON has stayed high for several microseconds (the
//! pump-down from 0 V), held out of the regulated ripple. A 4 pF MiM decap sits on the well.
//!
//! The transfer nfets sit in the pumped p-well itself (an isolated p-well over deep n-well,
//! ringed by the n-well guard ring on VDD); every other device sits in the substrate or an
//! n-well on VDD. Sizes and their reasons: `design.rs`; the drawing: `layout.rs`.

pub mod design;
pub mod faults;
pub mod layout;
pub mod schematic;

use super::{Block, Checks, Dir, FaultSpec, ParamSpec, Params, Port, Use, Views};
use crate::kit::Kit;
use design::Design;

pub fn port(name: &str) -> Port {
    match name {
        "VDD" => Port::new(name, Dir::InOut, Use::Power),
        "VSS" => Port::new(name, Dir::InOut, Use::Ground),
        "OSC_ON" => Port::new(name, Dir::Input, Use::Signal),
        // the pumped well: the pump takes charge out of it
        _ => Port::new(name, Dir::InOut, Use::Signal),
    }
}

pub struct Pump;
pub static PUMP: Pump = Pump;

impl Block for Pump {
    fn name(&self) -> &'static str {
        "pump"
    }
    fn about(&self) -> &'static str {
        "gated ring oscillator and cross-coupled negative charge pump (keeper and boost) with the well decap, in a deep-n-well guard ring"
    }
    fn params(&self) -> &'static [ParamSpec] {
        &[]
    }
    fn ports(&self, _p: &Params) -> Vec<Port> {
        schematic::PORTS.iter().map(|n| port(n)).collect()
    }
    fn views(&self, k: &'static Kit, _p: &Params) -> Result<Views, String> {
        let d = Design::default();
        let (cells, pins, outline) = layout::layout(k, &d);
        Ok(Views { subckts: schematic::schematic(k, &d), cells, pins, outline })
    }
    fn checks(&self) -> Checks {
        Checks { guard: true, osc_shield: false }
    }
    fn faults(&self) -> &'static [FaultSpec] {
        &faults::FAULTS
    }
    fn plant(&self, k: &'static Kit, _p: &Params, name: &str, v: &mut Views) -> Result<(), String> {
        faults::plant(k, name, v).map_err(|e| e.unwrap_or_else(|| self.unknown_fault(name)))
    }
}
