//! Bit-cell schematic.

use super::BitcellParams;
use crate::kit::Kit;
use crate::netlist::{Device, Subckt};

pub fn schematic(k: &Kit, p: &BitcellParams) -> Subckt {
    let n = k.models.nfet_lvt;
    let pf = k.models.pfet_lvt;
    let mut s = Subckt::new("bitcell", &super::PORTS);
    //                         name     d     g     s      b
    s.dev(Device::mos("MPU0", pf, "Q", "QB", "VDD", "VDD", p.w_pu, p.l));
    s.dev(Device::mos("MPD0", n, "Q", "QB", "VSS", "VBB", p.w_pd, p.l));
    s.dev(Device::mos("MPU1", pf, "QB", "Q", "VDD", "VDD", p.w_pu, p.l));
    s.dev(Device::mos("MPD1", n, "QB", "Q", "VSS", "VBB", p.w_pd, p.l));
    s.dev(Device::mos("MPG0", n, "BL", "WL", "Q", "VBB", p.w_pg, p.l));
    s.dev(Device::mos("MPG1", n, "BLB", "WL", "QB", "VBB", p.w_pg, p.l));
    s
}
