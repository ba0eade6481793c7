//! Planted faults of the pump (to be drawn).

use crate::blocks::{FaultSpec, Views};
use crate::kit::Kit;

pub static FAULTS: [FaultSpec; 0] = [];

pub fn plant(_k: &Kit, _name: &str, _v: &mut Views) -> Result<(), Option<String>> {
    Err(None)
}
