//! Bit-cell schematic. Each transistor carries the source and drain geometry the layout
//! draws (prim::sd_end, prim::sd_mid, the same functions the strips are drawn with): MPD0/MPD1
//! and MPU0/MPU1 share their source between their two gates and end at their drains;
//! MPG0/MPG1 are single strips, ended at both sides.

use super::BitcellParams;
use crate::kit::Kit;
use crate::netlist::{Device, Junction, SdGeom, Subckt};
use crate::prim;

pub fn schematic(k: &Kit, p: &BitcellParams) -> Subckt {
    let n = k.models.nfet_lvt;
    let pf = k.models.pfet_lvt;
    let end = Junction::End(prim::sd_end(k));
    let shared = Junction::Shared(prim::sd_mid(k));
    let pair = |w| SdGeom::of(w, end, shared); // drain at the strip's end, source shared
    let single = |w| SdGeom::of(w, end, end);
    let mut s = Subckt::new("bitcell", &super::PORTS);
    //                         name     d     g     s      b
    s.dev(Device::mos("MPU0", pf, "Q", "QB", "VDD", "VDD", p.w_pu, p.l).with_sd(pair(p.w_pu)));
    s.dev(Device::mos("MPD0", n, "Q", "QB", "VSS", "VBB", p.w_pd, p.l).with_sd(pair(p.w_pd)));
    s.dev(Device::mos("MPU1", pf, "QB", "Q", "VDD", "VDD", p.w_pu, p.l).with_sd(pair(p.w_pu)));
    s.dev(Device::mos("MPD1", n, "QB", "Q", "VSS", "VBB", p.w_pd, p.l).with_sd(pair(p.w_pd)));
    s.dev(Device::mos("MPG0", n, "BL", "WL", "Q", "VBB", p.w_pg, p.l).with_sd(single(p.w_pg)));
    s.dev(Device::mos("MPG1", n, "BLB", "WL", "QB", "VBB", p.w_pg, p.l).with_sd(single(p.w_pg)));
    s
}
