//! NTD detector part: the low-current comparator, OSC_ON high while VO > VR.

pub mod layout;

use super::design::Design;
use super::schematic;
use crate::blocks::{Block, Checks, ParamSpec, Params, Port, Views};
use crate::kit::Kit;

pub struct Cmp;
pub static CMP: Cmp = Cmp;

impl Block for Cmp {
    fn name(&self) -> &'static str {
        "det_cmp"
    }
    fn about(&self) -> &'static str {
        "NTD detector part: the low-current comparator, OSC_ON high while VO > VR"
    }
    fn params(&self) -> &'static [ParamSpec] {
        &[]
    }
    fn ports(&self, _p: &Params) -> Vec<Port> {
        super::ports_of(&schematic::cmp_ports(), &["VO", "VR"])
    }
    fn views(&self, k: &'static Kit, _p: &Params) -> Result<Views, String> {
        let d = Design::default();
        let (cells, pins, outline) = layout::layout(k, &d);
        Ok(Views { subckts: vec![schematic::cmp(k, &d)], cells, pins, outline })
    }
    /// Its OSC_ON pin leaves between two VSS shield wires, which the detector's top carries on.
    fn checks(&self) -> Checks {
        Checks { guard: false, osc_shield: true }
    }
}
