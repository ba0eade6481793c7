//! Array schematic: rows x cols bit cells; every nfet body on VBB.

use super::ArrayParams;
use crate::blocks::bitcell;
use crate::kit::Kit;
use crate::netlist::{Device, Subckt};

/// The array netlist and the bit cell it instantiates.
pub fn schematic(k: &Kit, p: &ArrayParams) -> Vec<Subckt> {
    let cell = bitcell::schematic::schematic(k, &p.cell);
    let ports = p.ports();
    let mut s = Subckt::new("array", &ports.iter().map(|s| s.as_str()).collect::<Vec<_>>());
    for r in 0..p.rows {
        for c in 0..p.cols {
            let conns = vec![format!("BL[{c}]"), format!("BLB[{c}]"), format!("WL[{r}]"), "VDD".into(), "VSS".into(), "VBB".into()];
            s.dev(Device::Inst { name: format!("BIT_R{r}_C{c}"), cell: "bitcell".into(), conns });
        }
    }
    vec![cell, s]
}
