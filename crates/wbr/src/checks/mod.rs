//! Layout checks beyond the DRC decks.

pub mod guard;
pub mod lvs;
