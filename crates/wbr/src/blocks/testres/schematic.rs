//! Resistor test cell schematic: R0 A-M, R1 M-B, both bodies on VSS.

use super::TestresParams;
use crate::kit::Kit;
use crate::netlist::{Device, Subckt};

pub fn schematic(k: &Kit, p: &TestresParams) -> Vec<Subckt> {
    let mut s = Subckt::new("testres", &super::PORTS);
    //                  name  model                                      r0   r1   b      L
    s.dev(Device::res("R0", &k.models.res_high_po.fixed(p.w_r0), "A", "M", "VSS", p.l_r0));
    s.dev(Device::res("R1", &k.models.res_xhigh_po.fixed(p.w_r1), "B", "M", "VSS", p.l_r1));
    vec![s]
}
