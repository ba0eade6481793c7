//! The generator tile's schematic: the detector (its three parts) and the pump as they are
//! signed off alone, joined on OSC_ON and VBB, and CFF, the MiM capacitor from VBB to the
//! pair's output VO that makes the detector fast (see `mod.rs`).

use super::Design;
use crate::blocks::detector;
use crate::blocks::pump;
use crate::kit::Kit;
use crate::netlist::{Device, Subckt};

/// The pump's instance in the tile (the benches probe its ring through it on the schematic).
pub const PUMP_INST: &str = "PUMP";

/// Ports, in netlist order: the detector's (VO and VR stay observation pins, OSC_ON the
/// loop's own signal, observed).
pub fn ports() -> Vec<String> {
    detector::schematic::top_ports(&detector::design::Design::default())
}

pub fn schematic(k: &Kit, d: &Design) -> Vec<Subckt> {
    let dd = detector::design::Design::default();
    let mut subckts = detector::schematic::schematic(k, &dd);
    subckts.extend(pump::schematic::schematic(k, &pump::design::Design::default()));
    let ports = ports();
    let refs: Vec<&str> = ports.iter().map(|s| s.as_str()).collect();
    let mut s = Subckt::new("vbbgen", &refs);
    s.note(&format!("detector + pump, CFF {} x {} um from VBB (met3 plate) to VO (capm plate)", d.cff_w as f64 / 1e3, d.cff_l as f64 / 1e3));
    s.dev(Device::Inst { name: "DET".into(), cell: "detector".into(), conns: ports.clone() });
    s.dev(Device::Inst {
        name: PUMP_INST.into(),
        cell: "pump".into(),
        conns: pump::schematic::PORTS.iter().map(|p| p.to_string()).collect(),
    });
    s.dev(Device::cap("CFF", k.models.cap_mim.name, "VO", "VBB", d.cff_w, d.cff_l));
    subckts.push(s);
    subckts
}
