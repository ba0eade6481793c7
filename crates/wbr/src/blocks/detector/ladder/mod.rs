//! NTD detector part: the level ladder (res_xhigh_po), LVL trim and hysteresis switches.

pub mod layout;

use super::Part;
use super::schematic;

pub static LADDER: Part = Part {
    name: "det_ladder",
    about: "NTD detector part: the level ladder (res_xhigh_po), LVL trim and hysteresis switches",
    ports: schematic::ladder_ports,
    inputs: &["OSC_ON"],
    schematic: schematic::ladder,
    layout: layout::layout,
};
