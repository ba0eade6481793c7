//! NTD detector part: the PMOS pair MP0, MP0' (TC trim) and MP1, dummies, TC inverters.

pub mod layout;

use super::Part;
use super::schematic;

pub static PAIR: Part = Part {
    name: "det_pair",
    about: "NTD detector part: the PMOS pair MP0, MP0' (TC trim) and MP1, dummies, TC inverters",
    ports: schematic::pair_ports,
    inputs: &["VBB"],
    schematic: schematic::pair,
    layout: layout::layout,
};
