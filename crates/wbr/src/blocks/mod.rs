//! Blocks of the generator. Each block lives in its own folder: `mod.rs` (parameters and
//! ports), `schematic.rs` (the netlist, devices named as on the schematic), `layout.rs`.

pub mod array;
pub mod bitcell;
pub mod testcap;
pub mod testres;
