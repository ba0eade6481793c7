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

/// Size of the test capacitor's capm, nm: W along x, L along y.
#[derive(Clone, Copy, Debug)]
pub struct TestcapParams {
    pub w: i64,
    pub l: i64,
    /// A planted fault (CI only).
    pub fault: Option<TestcapFault>,
}

impl Default for TestcapParams {
    fn default() -> Self {
        TestcapParams { w: 6000, l: 4000, fault: None }
    }
}

/// Planted faults of the capacitor test cell: layout only, the schematic keeps its sizes.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TestcapFault {
    /// C0's capm drawn one grid (5 nm) wider than the schematic's W: an LVS property error.
    C0Wide,
}

pub const FAULTS: [(&str, TestcapFault); 1] = [("c0_wide", TestcapFault::C0Wide)];

/// Ports of the capacitor test cell, in netlist order.
pub const PORTS: [&str; 2] = ["TOP", "BOT"];

/// Capacitance of a MiM capacitor from the kit's area and fringe coefficients, F (W, L nm).
pub fn farads(ca: f64, cp: f64, w: i64, l: i64) -> f64 {
    let (w, l) = (w as f64 / 1e3, l as f64 / 1e3);
    ca * w * l + cp * 2.0 * (w + l)
}

/// `wbr gen testcap [--kit KIT] [--fault c0_wide] --out DIR` (a temporary, hidden path until
/// the block interface registers the block).
pub fn cmd_gen(args: &[String]) -> Result<(), String> {
    let f = crate::cli::Flags::parse(args, &["--kit", "--out", "--fault"])?;
    let k = crate::kit::lookup(f.get("--kit").unwrap_or("sky130A")).map_err(|e| e.to_string())?;
    k.root()?;
    let mut p = TestcapParams::default();
    if let Some(name) = f.get("--fault") {
        let known = FAULTS.iter().map(|(n, _)| *n).collect::<Vec<_>>().join(", ");
        p.fault = Some(FAULTS.iter().find(|(n, _)| *n == name).map(|(_, x)| *x).ok_or_else(|| format!("unknown fault '{name}' (known: {known})"))?);
    }
    let subckts = schematic::schematic(k, &p);
    let (cells, pins, outline) = layout::layout(k, &p);
    let out = std::path::PathBuf::from(f.need("--out")?);
    crate::views::write_block(k, "testcap", &subckts, &cells, &pins, &outline, &[], &out)
}
