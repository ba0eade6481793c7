//! Planted faults: deliberate layout errors that CI draws and that the sign-off checks must
//! catch. Never used by a real run: only `wbr gen ... --fault NAME`. Each sits just past the
//! limit of the check that must catch it: one grid (5 nm) where a rule has a number.

/// How far the poly_space fault draws inside poly.2, nm: one grid.
pub const POLY_SPACE_CUT: i64 = 5;

/// How much wider than the schematic the missize fault draws the pass gates, nm: one grid
/// (420 -> 425 nm, 1.2 % against netgen's 1 % width tolerance in sky130A_setup.tcl).
pub const MISSIZE_DW: i64 = 5;

/// How far short of nwell.6 / nwell.5a the guard_in / guard_out faults draw the ring, nm.
pub const GUARD_SHORT: i64 = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Fault {
    /// Pull-down gate poly drawn one grid inside poly.2 of the WL stripe (both DRC decks).
    PolySpace,
    /// met1 bridge from WL[0] to the VSS rail in the strap column (LVS).
    Short,
    /// Pass-gate nfets drawn one grid wider than the schematic (LVS property error).
    Missize,
    /// The top row's VSS rail cut between its strap and the cells (LVS: an opened net).
    Open,
    /// The label of pin BLB[0] dropped, its pin shape kept (LVS: pin mismatch).
    NoLabel,
    /// Left side of the n-well guard ring over the deep n-well edge removed (guard check).
    NoGuard,
    /// Left side of the ring reaching one grid short of nwell.6 inside the deep n-well edge.
    GuardIn,
    /// Right side of the ring reaching one grid short of nwell.5a outside the deep n-well edge.
    GuardOut,
}

pub const ALL: [(&str, Fault); 8] = [
    ("poly_space", Fault::PolySpace),
    ("short", Fault::Short),
    ("missize", Fault::Missize),
    ("open", Fault::Open),
    ("no_label", Fault::NoLabel),
    ("no_guard", Fault::NoGuard),
    ("guard_in", Fault::GuardIn),
    ("guard_out", Fault::GuardOut),
];

impl Fault {
    pub fn parse(s: &str) -> Result<Fault, String> {
        ALL.iter().find(|(n, _)| *n == s).map(|(_, f)| *f).ok_or_else(|| {
            format!("unknown fault '{s}' (known: {})", ALL.iter().map(|(n, _)| *n).collect::<Vec<_>>().join(", "))
        })
    }
}
