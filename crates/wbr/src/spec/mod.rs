//! The specification checker: table, measurements, not-yet-met list.

pub fn cmd(_args: &[String]) -> Result<(), String> {
    Err("check: not yet written".into())
}
