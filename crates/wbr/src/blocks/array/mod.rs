//! The bit-cell array in one isolated p-well (pin VBB) over deep n-well, ringed by n-well
//! tied to VDD. Rows and columns are parameters, 1..=16 each.

pub mod layout;
pub mod report;
pub mod schematic;

use super::bitcell::BitcellParams;

#[derive(Clone, Copy, Debug)]
pub struct ArrayParams {
    pub rows: usize,
    pub cols: usize,
    pub cell: BitcellParams,
    /// A planted fault (CI only).
    pub fault: Option<crate::faults::Fault>,
}

pub const MAX_DIM: usize = 16;

impl ArrayParams {
    pub fn new(rows: usize, cols: usize) -> Result<Self, String> {
        for (what, v) in [("rows", rows), ("cols", cols)] {
            if v < 1 || v > MAX_DIM {
                return Err(format!("bad size: --{what} {v} is outside 1..={MAX_DIM}"));
            }
        }
        Ok(ArrayParams { rows, cols, cell: BitcellParams::default(), fault: None })
    }

    /// Pin names in netlist order: WL[r], BL[c], BLB[c], VDD, VSS, VBB.
    pub fn ports(&self) -> Vec<String> {
        let mut v: Vec<String> = (0..self.rows).map(|r| format!("WL[{r}]")).collect();
        v.extend((0..self.cols).map(|c| format!("BL[{c}]")));
        v.extend((0..self.cols).map(|c| format!("BLB[{c}]")));
        v.extend(["VDD", "VSS", "VBB"].iter().map(|s| s.to_string()));
        v
    }
}
