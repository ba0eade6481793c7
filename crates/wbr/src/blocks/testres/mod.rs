//! Test cell of the precision poly resistors: R0 (res_high_po) from A to M and R1
//! (res_xhigh_po) from M to B, both on the substrate inside a p-tap ring tied to VSS (their
//! body terminal). It proves that the generator draws both devices so that both DRC decks
//! pass and Magic extracts them by the kit's names with the drawn L, and that LVS sees a
//! resistor one grid too long.
//!
//! Sizing (what the level detector's ladder will use):
//! - R0, res_high_po, W = 1.41 um: the kit's widths are fixed (rpm.1b..f); 1.41 is the
//!   narrowest with a two-slot terminal (rpm.1i), a ladder unit whose mismatch
//!   (~ 1 / sqrt(W L)) is a quarter of the 0.35 um one's at equal squares. L = 14.1 um: ten
//!   squares, 3.25 kohm of body at 325 ohm/sq.
//! - R1, res_xhigh_po, W = 0.35 um: the narrowest, the most ohms per area for the
//!   micro-amp branches of the detector. L = 3.5 um: ten squares, 20 kohm at 2 kohm/sq.

pub mod layout;
pub mod schematic;

use super::{Block, Dir, FaultSpec, ParamSpec, Params, Port, Use, Views};
use crate::kit::Kit;

/// Device sizes of the resistor test cell, nm.
#[derive(Clone, Copy, Debug)]
pub struct TestresParams {
    /// R0 (res_high_po) width, one of the kit's widths, and body length.
    pub w_r0: i64,
    pub l_r0: i64,
    /// R1 (res_xhigh_po) width, one of the kit's widths, and body length.
    pub w_r1: i64,
    pub l_r1: i64,
}

impl Default for TestresParams {
    fn default() -> Self {
        TestresParams { w_r0: 1410, l_r0: 14_100, w_r1: 350, l_r1: 3500 }
    }
}

/// Ports of the resistor test cell, in netlist order.
pub const PORTS: [&str; 4] = ["A", "M", "B", "VSS"];

/// Body resistance of a resistor from the kit's sheet resistance, ohm: rsheet L / W (the
/// terminals' head resistance comes on top of it in the kit's model).
pub fn body_ohms(rsheet: f64, w: i64, l: i64) -> f64 {
    rsheet * l as f64 / w as f64
}

static PARAMS: [ParamSpec; 4] = [
    ParamSpec { name: "w_r0", default: 1410, min: 350, max: 5730, help: "R0 width, nm: one of the kit's widths" },
    ParamSpec { name: "l_r0", default: 14_100, min: 510, max: 100_000, help: "R0 body length, nm" },
    ParamSpec { name: "w_r1", default: 350, min: 350, max: 5730, help: "R1 width, nm: one of the kit's widths" },
    ParamSpec { name: "l_r1", default: 3500, min: 510, max: 100_000, help: "R1 body length, nm" },
];

static FAULTS: [FaultSpec; 1] = [FaultSpec { name: "r0_long", caught_by: "LVS (property error)", what: "R0's body drawn one grid longer than the schematic's L" }];

fn params_of(p: &Params) -> TestresParams {
    TestresParams { w_r0: p.get("w_r0"), l_r0: p.get("l_r0"), w_r1: p.get("w_r1"), l_r1: p.get("l_r1") }
}

/// The precision-resistor test cell as a block.
pub struct Testres;
pub static TESTRES: Testres = Testres;

impl Block for Testres {
    fn name(&self) -> &'static str {
        "testres"
    }
    fn about(&self) -> &'static str {
        "test cell of the precision poly resistors res_high_po (R0) and res_xhigh_po (R1)"
    }
    fn params(&self) -> &'static [ParamSpec] {
        &PARAMS
    }
    fn ports(&self, _p: &Params) -> Vec<Port> {
        PORTS.iter().map(|n| Port::new(*n, Dir::InOut, if *n == "VSS" { Use::Ground } else { Use::Signal })).collect()
    }
    fn views(&self, k: &'static Kit, p: &Params) -> Result<Views, String> {
        let tp = params_of(p);
        for w in [tp.w_r0, tp.w_r1] {
            if crate::prim::prec_res_slots(k, w).is_none() {
                let known: Vec<String> = k.rules.rpm_1b_1k.iter().map(|(kw, _)| kw.to_string()).collect();
                return Err(format!("bad value: resistor width {w} nm is not one of the kit's ({} nm)", known.join(", ")));
            }
        }
        let (cells, pins, outline) = layout::layout(k, &tp);
        Ok(Views { subckts: schematic::schematic(k, &tp), cells, pins, outline })
    }
    fn faults(&self) -> &'static [FaultSpec] {
        &FAULTS
    }
    fn plant(&self, k: &'static Kit, p: &Params, name: &str, v: &mut Views) -> Result<(), String> {
        match name {
            // the layout drawn one grid of the kit longer; the schematic keeps its L
            "r0_long" => {
                let mut drawn = params_of(p);
                drawn.l_r0 += k.grid;
                (v.cells, v.pins, v.outline) = layout::layout(k, &drawn);
                Ok(())
            }
            _ => Err(self.unknown_fault(name)),
        }
    }
}
