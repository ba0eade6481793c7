//! NTD detector part: the level ladder (res_xhigh_po), LVL trim and hysteresis switches.

pub mod layout;

use super::design::Design;
use super::schematic;
use crate::blocks::{Block, ParamSpec, Params, Port, Views};
use crate::kit::Kit;

pub struct Ladder;
pub static LADDER: Ladder = Ladder;

impl Block for Ladder {
    fn name(&self) -> &'static str {
        "det_ladder"
    }
    fn about(&self) -> &'static str {
        "NTD detector part: the level ladder (res_xhigh_po), LVL trim and hysteresis switches"
    }
    fn params(&self) -> &'static [ParamSpec] {
        &[]
    }
    fn ports(&self, _p: &Params) -> Vec<Port> {
        super::ports_of(&schematic::ladder_ports(&Design::default()), &["OSC_ON"])
    }
    fn views(&self, k: &'static Kit, _p: &Params) -> Result<Views, String> {
        let d = Design::default();
        let (cells, pins, outline) = layout::layout(k, &d);
        Ok(Views { subckts: vec![schematic::ladder(k, &d)], cells, pins, outline })
    }
}
