//! Layout checks beyond the DRC decks.

pub mod flat;
pub mod guard;
pub mod osc_shield;
pub mod lvs;

use crate::kit::Kit;
use std::path::Path;

/// A layout check that reads the GDS itself: (pass, what it found), or why it cannot read it.
pub type GdsCheck = fn(&Kit, &Path, &str) -> Result<(bool, String), String>;

/// `wbr <check> <block> --gds FILE --out DIR [--kit KIT]`: run `check` on the block's top cell
/// and write `<block>.<id>` (1 = pass) to DIR/measure.tsv, printing one PASS/FAIL line headed
/// `what`. A GDS the check cannot read is a failure with its reason, not a missing result.
pub fn gds_check_cmd(args: &[String], id: &str, what: &str, check: GdsCheck) -> Result<(), String> {
    let block = args.first().ok_or_else(|| format!("{id}: missing block name"))?;
    let f = crate::cli::Flags::parse(&args[1..], &["--gds", "--out", "--kit"])?;
    let k = crate::kit::lookup(f.get("--kit").unwrap_or("sky130A")).map_err(|e| e.to_string())?;
    let gds = std::path::PathBuf::from(f.need("--gds")?);
    let out = std::path::PathBuf::from(f.need("--out")?);
    std::fs::create_dir_all(&out).map_err(|e| format!("cannot create {}: {e}", out.display()))?;
    let (ok, msg) = check(k, &gds, block).unwrap_or_else(|e| (false, e));
    std::fs::write(out.join("measure.tsv"), format!("{block}.{id}\tlayout\t{}\n", ok as i32)).map_err(|e| e.to_string())?;
    println!("{}  {what}: {msg}", if ok { "PASS" } else { "FAIL" });
    Ok(())
}
