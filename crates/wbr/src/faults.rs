//! Planted faults: deliberate layout errors that CI draws and that the sign-off checks must
//! catch. Never used by a real run: only `wbr gen ... --fault NAME`.

/// How far the poly_space fault draws inside poly.2, nm.
pub const POLY_SPACE_CUT: i64 = 50;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Fault {
    /// Pull-down gate poly pulled 50 nm inside poly.2 of the WL stripe (both DRC decks).
    PolySpace,
    /// met1 bridge from WL[0] to the VSS rail in the strap column (LVS).
    Short,
    /// Pass-gate nfets drawn at 5/4 of their schematic width (LVS property error).
    Missize,
    /// Left side of the n-well guard ring over the deep n-well edge removed (guard check).
    NoGuard,
}

pub const ALL: [(&str, Fault); 4] =
    [("poly_space", Fault::PolySpace), ("short", Fault::Short), ("missize", Fault::Missize), ("no_guard", Fault::NoGuard)];

impl Fault {
    pub fn parse(s: &str) -> Result<Fault, String> {
        ALL.iter().find(|(n, _)| *n == s).map(|(_, f)| *f).ok_or_else(|| {
            format!("unknown fault '{s}' (known: {})", ALL.iter().map(|(n, _)| *n).collect::<Vec<_>>().join(", "))
        })
    }
}
