//! Test cell of the MiM capacitor: C0 (cap_mim_m3_1) between TOP (met4, over the capm) and
//! BOT (its met3 bottom plate). It proves that the generator draws the device so that both
//! DRC decks pass and Magic extracts it by the kit's name with the drawn W and L, and that
//! LVS sees a capacitor one grid too wide.
//!
//! Sizing: W = 6 um, L = 4 um, about 52 fF (2 fF/um^2 and 0.19 fF/um at tt), the order of a
//! charge-pump flying capacitor's unit. W and L differ so that a swap of the two in the
//! drawing or the extraction shows as a property error.

pub mod layout;
pub mod schematic;

use super::{Block, Dir, FaultSpec, ParamSpec, Params, Port, Use, Views};
use crate::kit::Kit;

/// Size of the test capacitor's capm, nm: W along x, L along y.
#[derive(Clone, Copy, Debug)]
pub struct TestcapParams {
    pub w: i64,
    pub l: i64,
}

impl Default for TestcapParams {
    fn default() -> Self {
        TestcapParams { w: 6000, l: 4000 }
    }
}

/// Ports of the capacitor test cell, in netlist order.
pub const PORTS: [&str; 2] = ["TOP", "BOT"];

/// Capacitance of a MiM capacitor from the kit's area and fringe coefficients, F (W, L nm).
pub fn farads(ca: f64, cp: f64, w: i64, l: i64) -> f64 {
    let (w, l) = (w as f64 / 1e3, l as f64 / 1e3);
    ca * w * l + cp * 2.0 * (w + l)
}

static PARAMS: [ParamSpec; 2] = [
    ParamSpec { name: "w", default: 6000, min: 1000, max: 30_000, help: "capm width along x, nm" },
    ParamSpec { name: "l", default: 4000, min: 1000, max: 30_000, help: "capm length along y, nm" },
];

static FAULTS: [FaultSpec; 1] = [FaultSpec { name: "c0_wide", caught_by: "LVS (property error)", what: "C0's capm drawn one grid wider than the schematic's W" }];

/// The MiM capacitor test cell as a block.
pub struct Testcap;
pub static TESTCAP: Testcap = Testcap;

impl Block for Testcap {
    fn name(&self) -> &'static str {
        "testcap"
    }
    fn about(&self) -> &'static str {
        "test cell of the MiM capacitor cap_mim_m3_1 (C0)"
    }
    fn params(&self) -> &'static [ParamSpec] {
        &PARAMS
    }
    fn ports(&self, _p: &Params) -> Vec<Port> {
        PORTS.iter().map(|n| Port::new(*n, Dir::InOut, Use::Signal)).collect()
    }
    fn views(&self, k: &'static Kit, p: &Params) -> Result<Views, String> {
        let tp = TestcapParams { w: p.get("w"), l: p.get("l") };
        let (cells, pins, outline) = layout::layout(k, &tp);
        Ok(Views { subckts: schematic::schematic(k, &tp), cells, pins, outline })
    }
    fn faults(&self) -> &'static [FaultSpec] {
        &FAULTS
    }
    fn plant(&self, k: &'static Kit, p: &Params, name: &str, v: &mut Views) -> Result<(), String> {
        match name {
            // the layout drawn one grid of the kit wider; the schematic keeps its W
            "c0_wide" => {
                let drawn = TestcapParams { w: p.get("w") + k.grid, l: p.get("l") };
                (v.cells, v.pins, v.outline) = layout::layout(k, &drawn);
                Ok(())
            }
            _ => Err(self.unknown_fault(name)),
        }
    }
}
