//! Layout checks beyond the DRC decks.

pub mod flat;
pub mod guard;
pub mod osc_shield;
pub mod lvs;
