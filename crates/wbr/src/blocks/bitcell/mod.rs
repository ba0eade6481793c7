//! The 6T bit cell: cross-coupled inverters (MPU0/MPD0, MPU1/MPD1) and two pass gates
//! (MPG0 to BL, MPG1 to BLB). All devices lvt at L = 0.35 um, drawn under logic rules.
//!
//! Sizing (the designer's reasoning, all at L = 0.35 um):
//! - read stability: the cell ratio beta(MPD)/beta(MPG) = 2 (W 0.84 / 0.42) holds the '0'
//!   node's read bump well below the trip point of the opposite inverter, also with the
//!   p-well pumped to -0.4 V, which raises both nfet thresholds alike.
//! - writability: the pull-up ratio beta(MPU)/beta(MPG) with equal W = 0.42 is about 0.3 to
//!   0.5 (hole vs electron mobility), so a pass gate pulls a '1' node below the trip point.

pub mod layout;
pub mod schematic;
pub mod margins;

/// Device sizes of the bit cell, nm.
#[derive(Clone, Copy, Debug)]
pub struct BitcellParams {
    /// Pull-down nfet width (MPD0, MPD1).
    pub w_pd: i64,
    /// Pass-gate nfet width (MPG0, MPG1).
    pub w_pg: i64,
    /// Pull-up pfet width (MPU0, MPU1).
    pub w_pu: i64,
    /// Channel length of every device.
    pub l: i64,
}

impl Default for BitcellParams {
    fn default() -> Self {
        BitcellParams { w_pd: 840, w_pg: 420, w_pu: 420, l: 350 }
    }
}

/// Ports of the bit cell, in netlist order.
pub const PORTS: [&str; 6] = ["BL", "BLB", "WL", "VDD", "VSS", "VBB"];
