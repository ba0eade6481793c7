//! NTD detector part: the low-current comparator, OSC_ON high while VO > VR.

pub mod layout;

use super::Part;
use super::schematic;

pub static CMP: Part = Part {
    name: "det_cmp",
    about: "NTD detector part: the low-current comparator, OSC_ON high while VO > VR",
    ports: |_| schematic::cmp_ports(),
    inputs: &["VO", "VR"],
    schematic: schematic::cmp,
    layout: layout::layout,
};
