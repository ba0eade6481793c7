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

/// Device sizes of the resistor test cell, nm.
#[derive(Clone, Copy, Debug)]
pub struct TestresParams {
    /// R0 (res_high_po) width, one of the kit's widths, and body length.
    pub w_r0: i64,
    pub l_r0: i64,
    /// R1 (res_xhigh_po) width, one of the kit's widths, and body length.
    pub w_r1: i64,
    pub l_r1: i64,
    /// A planted fault (CI only).
    pub fault: Option<TestresFault>,
}

impl Default for TestresParams {
    fn default() -> Self {
        TestresParams { w_r0: 1410, l_r0: 14_100, w_r1: 350, l_r1: 3500, fault: None }
    }
}

/// Planted faults of the resistor test cell: layout only, the schematic keeps its sizes.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TestresFault {
    /// R0's body drawn one grid (5 nm) longer than the schematic's L: an LVS property error.
    R0Long,
}

pub const FAULTS: [(&str, TestresFault); 1] = [("r0_long", TestresFault::R0Long)];

/// Ports of the resistor test cell, in netlist order.
pub const PORTS: [&str; 4] = ["A", "M", "B", "VSS"];

/// Body resistance of a resistor from the kit's sheet resistance, ohm: rsheet L / W (the
/// terminals' head resistance comes on top of it in the kit's model).
pub fn body_ohms(rsheet: f64, w: i64, l: i64) -> f64 {
    rsheet * l as f64 / w as f64
}

/// `wbr gen testres [--kit KIT] [--fault r0_long] --out DIR` (a temporary, hidden path until
/// the block interface registers the block).
pub fn cmd_gen(args: &[String]) -> Result<(), String> {
    let f = crate::cli::Flags::parse(args, &["--kit", "--out", "--fault"])?;
    let k = crate::kit::lookup(f.get("--kit").unwrap_or("sky130A")).map_err(|e| e.to_string())?;
    k.root()?;
    let mut p = TestresParams::default();
    if let Some(name) = f.get("--fault") {
        let known = FAULTS.iter().map(|(n, _)| *n).collect::<Vec<_>>().join(", ");
        p.fault = Some(FAULTS.iter().find(|(n, _)| *n == name).map(|(_, x)| *x).ok_or_else(|| format!("unknown fault '{name}' (known: {known})"))?);
    }
    let subckts = schematic::schematic(k, &p);
    let (cells, pins, outline) = layout::layout(k, &p);
    let out = std::path::PathBuf::from(f.need("--out")?);
    crate::views::write_block(k, "testres", &subckts, &cells, &pins, &outline, &["VSS"], &out)
}
