//! NTD detector part: the PMOS pair MP0, MP0' (TC trim) and MP1, dummies, TC inverters.

pub mod layout;

use super::design::Design;
use super::schematic;
use crate::blocks::{Block, ParamSpec, Params, Port, Views};
use crate::kit::Kit;

pub struct Pair;
pub static PAIR: Pair = Pair;

impl Block for Pair {
    fn name(&self) -> &'static str {
        "det_pair"
    }
    fn about(&self) -> &'static str {
        "NTD detector part: the PMOS pair MP0, MP0' (TC trim) and MP1, dummies, TC inverters"
    }
    fn params(&self) -> &'static [ParamSpec] {
        &[]
    }
    fn ports(&self, _p: &Params) -> Vec<Port> {
        super::ports_of(&schematic::pair_ports(&Design::default()), &["VBB"])
    }
    fn views(&self, k: &'static Kit, _p: &Params) -> Result<Views, String> {
        let d = Design::default();
        let (cells, pins, outline) = layout::layout(k, &d);
        Ok(Views { subckts: vec![schematic::pair(k, &d)], cells, pins, outline })
    }
}
