//! Capacitor test cell schematic: C0 from TOP (c0, the capm plate) to BOT (c1, met3).

use super::TestcapParams;
use crate::kit::Kit;
use crate::netlist::{Device, Subckt};

pub fn schematic(k: &Kit, p: &TestcapParams) -> Vec<Subckt> {
    let mut s = Subckt::new("testcap", &super::PORTS);
    // design value, read back by the tests against the extracted size
    let m = &k.models.cap_mim;
    let c = super::farads(m.ca, m.cp, p.w, p.l);
    s.note(&format!("C0 farads={c:.6e} ({:e} F/um2 x area + {:e} F/um x perimeter)", m.ca, m.cp));
    //                  name  model                  c0     c1     W    L
    s.dev(Device::cap("C0", k.models.cap_mim.name, "TOP", "BOT", p.w, p.l));
    vec![s]
}
