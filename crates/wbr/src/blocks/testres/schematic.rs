//! Resistor test cell schematic: R0 A-M, R1 M-B, both bodies on VSS.

use super::TestresParams;
use crate::kit::Kit;
use crate::netlist::{Device, Subckt};
use crate::prim::PrecResKind;

pub fn schematic(k: &Kit, p: &TestresParams) -> Vec<Subckt> {
    let mut s = Subckt::new("testres", &super::PORTS);
    // design values, read back by the tests against the extracted sizes
    for (name, m, w, l) in [("R0", PrecResKind::High.model(k), p.w_r0, p.l_r0), ("R1", PrecResKind::XHigh.model(k), p.w_r1, p.l_r1)] {
        let r = super::body_ohms(m.rsheet, w, l);
        s.note(&format!("{name} body_ohms={r:.3} ({} ohm/sq x {:.4} sq)", m.rsheet, l as f64 / w as f64));
    }
    //                  name  model                                      r0   r1   b      L
    s.dev(Device::res("R0", &PrecResKind::High.model(k).fixed(p.w_r0), "A", "M", "VSS", p.l_r0));
    s.dev(Device::res("R1", &PrecResKind::XHigh.model(k).fixed(p.w_r1), "B", "M", "VSS", p.l_r1));
    vec![s]
}
