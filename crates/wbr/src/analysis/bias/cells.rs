//! The cells this part simulates: the brief's cell and the pull-up options against its leakage,
//! each the bit-cell schematic (`blocks::bitcell::schematic`) with only its two pull-ups changed.

use std::fmt::Write;

use crate::blocks::bitcell::BitcellParams;
use crate::blocks::bitcell::schematic::schematic;
use crate::kit::Kit;
use crate::netlist::{Device, Subckt};

/// The pull-up pfets of the schematic (MPU0 drives Q, MPU1 drives QB).
pub const PULL_UPS: [&str; 2] = ["MPU0", "MPU1"];

/// One cell: the brief's, or one option for its pull-ups.
#[derive(Clone, Copy, Debug)]
pub struct Variant {
    /// Short name, in folder names and tables.
    pub key: &'static str,
    /// What it is, for the tables.
    pub about: &'static str,
    /// The kit's standard-Vt pfet for the pull-ups instead of the low-Vt one.
    pub svt: bool,
    /// Pull-up channel length, nm.
    pub l_pu: i64,
    /// N-well bias: the pull-ups' body this far above VDD, volts.
    pub nw: f64,
}

/// The brief's cell first, then the options.
pub const VARIANTS: [Variant; 5] = [
    Variant { key: "brief", about: "brief's cell: pfet_01v8_lvt pull-ups, L 0.35 um", svt: false, l_pu: 350, nw: 0.0 },
    Variant { key: "svt", about: "standard-Vt pull-ups (pfet_01v8), L 0.35 um", svt: true, l_pu: 350, nw: 0.0 },
    Variant { key: "l500", about: "longer lvt pull-ups, L 0.5 um", svt: false, l_pu: 500, nw: 0.0 },
    Variant { key: "l800", about: "longer lvt pull-ups, L 0.8 um", svt: false, l_pu: 800, nw: 0.0 },
    Variant { key: "nw03", about: "n-well bias: lvt pull-ups' body at VDD + 0.3 V", svt: false, l_pu: 350, nw: 0.3 },
];

/// The wrapper subcircuit of an n-well-biased pull-up: the kit's lvt pfet with a source of `nw`
/// volts between its body terminal and the pfet's own body, so a cell line that ties the body
/// to VDD puts the n-well at VDD + nw.
pub fn nw_model(v: &Variant) -> String {
    format!("wbr_pfet_lvt_{}", v.key)
}

/// Text of the wrapper subcircuits of every n-well-biased variant.
pub fn wrappers(k: &Kit) -> String {
    let mut s = String::new();
    for v in VARIANTS.iter().filter(|v| v.nw != 0.0) {
        let _ = writeln!(s, "* {}: the kit's lvt pfet, its n-well {} V above the body terminal", v.about, v.nw);
        let _ = writeln!(s, ".subckt {} d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0", nw_model(v));
        let _ = writeln!(s, "Vnw nb b {}", v.nw);
        let _ = writeln!(s, "X0 d g s nb {} w={{w}} l={{l}} ad={{ad}} as={{as}} pd={{pd}} ps={{ps}}", k.models.pfet_lvt);
        let _ = writeln!(s, ".ends");
    }
    s
}

/// A model library for the margins bench (whose deck names only `.lib <file> <corner>`): each
/// corner section loads the kit's section and adds the wrappers.
pub fn wrapper_lib(k: &Kit, kit_lib: &std::path::Path, corners: &[String]) -> String {
    let mut s = String::from("* the kit's library, section by section, with the n-well-bias wrappers of `wbr analyse --part bias`\n");
    for c in corners {
        let _ = writeln!(s, "\n.lib {c}\n.lib {} {c}\n{}.endl {c}", kit_lib.display(), wrappers(k));
    }
    s
}

/// The cell of variant `v`, as subcircuit `name`: the schematic with the pull-ups' model and length changed.
pub fn subckt(k: &Kit, v: &Variant, name: &str) -> Result<Subckt, String> {
    let mut s = schematic(k, &BitcellParams::default());
    s.name = name.to_string();
    let model = if v.svt {
        k.models.pfet_svt.to_string()
    } else if v.nw != 0.0 {
        nw_model(v)
    } else {
        k.models.pfet_lvt.to_string()
    };
    let mut changed = 0;
    for d in &mut s.devices {
        if let Device::Mos { name, model: m, l, .. } = d {
            if PULL_UPS.contains(&name.as_str()) {
                *m = model.clone();
                *l = v.l_pu;
                changed += 1;
            }
        }
    }
    if changed != PULL_UPS.len() {
        return Err(format!("the bit-cell schematic has {changed} of the pull-ups {PULL_UPS:?}"));
    }
    s.note(&format!("wbr analyse --part bias: {}", v.about));
    Ok(s)
}

/// The transistors of a subcircuit: (name, model, d, g, s, b, the parameter text after the model).
pub fn transistors(s: &Subckt) -> Vec<[String; 7]> {
    let text = s.to_spice();
    text.lines()
        .filter(|l| l.starts_with('X'))
        .filter_map(|l| {
            let w: Vec<&str> = l.split_whitespace().collect();
            (w.len() >= 6).then(|| {
                let params = w[6..].join(" ");
                [w[0][1..].to_string(), w[5].to_string(), w[1].to_string(), w[2].to_string(), w[3].to_string(), w[4].to_string(), params]
            })
        })
        .collect()
}
