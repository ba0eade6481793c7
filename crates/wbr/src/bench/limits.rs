//! The limits a bench judges by, read from the specification table itself (compiled in from
//! spec/table.tsv), so that a limit has one source: the table row that gates it.

use crate::spec::table::{self, Op};

/// Every row of the table.
pub fn rows() -> Result<Vec<table::Row>, String> {
    table::committed()
}

/// The limit of table row `id`.
pub fn op(id: &str) -> Result<Op, String> {
    table::committed_row(id).map(|r| r.op)
}

/// The `>=` limit of table row `id`, in the row's unit.
fn at_least(id: &str) -> Result<f64, String> {
    match op(id)? {
        Op::Ge(l) => Ok(l),
        other => Err(format!("spec/table.tsv row '{id}' is {other:?}, the bench expects a '>=' limit")),
    }
}

/// Smallest read differential that counts as a read, mV: row `array.read_dv_<view>`.
pub fn read_dv_min_mv(view: &str) -> Result<f64, String> {
    at_least(&format!("array.read_dv_{view}"))
}

#[cfg(test)]
mod tests {
    #[test]
    fn read_threshold_is_the_tables() {
        for view in ["pre", "post"] {
            assert_eq!(super::read_dv_min_mv(view).unwrap(), 20.0, "{view}");
        }
        assert!(super::read_dv_min_mv("nosuchview").unwrap_err().contains("array.read_dv_nosuchview"));
    }
}
