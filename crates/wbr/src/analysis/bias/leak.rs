//! Hold leakage at 100 °C split by device: one DC operating point per corner holding every
//! variant at every VBB, each cell with its own rails and a 0 V ammeter on every transistor
//! terminal that meets a rail, so each current the cell draws is seen where it enters.
//!
//! The cell holds Q = 1 (`.nodeset`), word line low, both bit lines at VDD. Then MPU1 is the off
//! pull-up (VDD to QB), MPD0 the off pull-down, fed from VDD through the on pull-up MPU0, and the
//! pass gates leak from the bit lines (MPG1 from BLB into QB at 0 V). The total is what the
//! positive supplies deliver (VDD, the pull-ups' n-well rail, BL, BLB), as the array bench counts
//! it; the p-well current is reported apart (the pump's load).

use std::collections::BTreeMap;
use std::fmt::Write;

use super::cells::{self, Variant};
use super::VDD;
use crate::analysis::run;
use crate::kit::Kit;

pub const TEMP: i32 = 100;
/// VBB of every cell of the deck, volts (each value a cell of its own).
pub use super::VBBS;

/// Rails of a cell, in the order of their sources. `nw` is the pull-ups' body (VDD, or VDD +
/// the variant's n-well bias).
pub const RAILS: [&str; 7] = ["vdd", "nw", "bl", "blb", "wl", "vss", "vbb"];
const TERMS: [&str; 4] = ["d", "g", "s", "b"];

/// One cell of a leakage deck.
#[derive(Clone, Debug)]
pub struct LeakCell {
    pub variant: Variant,
    pub vbb: f64,
}

pub fn cells() -> Vec<LeakCell> {
    cells::VARIANTS.iter().flat_map(|v| VBBS.iter().map(move |&vbb| LeakCell { variant: *v, vbb })).collect()
}

fn rail_volts(rail: &str, c: &LeakCell) -> f64 {
    match rail {
        "vdd" | "bl" | "blb" => VDD,
        "nw" => VDD + c.variant.nw,
        "vbb" => c.vbb,
        _ => 0.0,
    }
}

/// The rail a cell port meets at terminal `t` of a transistor (the pfets' body on `nw`).
fn rail_of(port: &str, t: usize, pfet: bool) -> Option<&'static str> {
    Some(match port.to_ascii_uppercase().as_str() {
        "VDD" if t == 3 && pfet => "nw",
        "VDD" => "vdd",
        "BL" => "bl",
        "BLB" => "blb",
        "WL" => "wl",
        "VSS" => "vss",
        "VBB" => "vbb",
        _ => return None,
    })
}

/// The deck of one corner.
pub fn deck(k: &Kit, lib: &std::path::Path, corner: &str, cells: &[LeakCell]) -> Result<String, String> {
    let mut s = format!("* hold leakage of the bit cell by device, corner {corner}, {TEMP} C (wbr analyse --part bias)\n");
    s += "* Each cell: its own rails, a 0 V ammeter Va_<cell>_<device>_<terminal> on every transistor terminal that meets a rail\n";
    s += "* (positive: current from the rail into the transistor). Q held at 1, WL = 0, BL = BLB = VDD.\n";
    s += "* Run by hand: ngspice -b deck.spice\n\n";
    let _ = writeln!(s, "{}\n.temp {TEMP}\n.option gmin=1e-18 abstol=1e-16 reltol=1e-5\n", run::lib_line(lib, corner));
    let mut ctl = String::from(".control\nset num_threads=1\necho \"# rail, ammeter and state lines of every cell\" > results.txt\nop\n");
    for (i, c) in cells.iter().enumerate() {
        // the n-well bias is a rail here (kit pfet, body on `nw`), not the margins' wrapper
        let plain = Variant { nw: 0.0, ..c.variant };
        let sub = cells::subckt(k, &plain, "bitcell")?;
        let _ = writeln!(s, "*** cell {i}: {}, VBB = {} V", c.variant.about, c.vbb);
        for r in RAILS {
            let _ = writeln!(s, "Vr{i}_{r} {r}{i} 0 {}", rail_volts(r, c));
            let _ = writeln!(ctl, "let r = -i(vr{i}_{r})\necho \"rail {i} {r} $&r\" >> results.txt");
        }
        for t in cells::transistors(&sub) {
            let [name, model, ..] = &t;
            let pfet = model.contains("pfet");
            let mut nodes = vec![];
            for (ti, n) in t[2..6].iter().enumerate() {
                match rail_of(n, ti, pfet) {
                    Some(r) => {
                        let node = format!("a{i}_{}_{}", name.to_ascii_lowercase(), TERMS[ti]);
                        let am = format!("Va{i}_{}_{}", name.to_ascii_lowercase(), TERMS[ti]);
                        let _ = writeln!(s, "{am} {r}{i} {node} 0");
                        let _ = writeln!(ctl, "let a = i({})\necho \"am {i} {name} {} $&a\" >> results.txt", am.to_ascii_lowercase(), TERMS[ti]);
                        nodes.push(node);
                    }
                    None => nodes.push(format!("{}{i}", n.to_ascii_lowercase())),
                }
            }
            let _ = writeln!(s, "X{name}_{i} {} {model} {}", nodes.join(" "), t[6]);
        }
        let _ = writeln!(s, ".nodeset v(q{i})={VDD} v(qb{i})=0\n");
        let _ = writeln!(ctl, "let q = v(q{i})\nlet qb = v(qb{i})\necho \"state {i} $&q $&qb\" >> results.txt");
    }
    s += &ctl;
    s += "echo \"done\" >> results.txt\nquit\n.endc\n.end\n";
    Ok(s)
}

/// The currents of one cell, amperes: what each rail delivers, and each ammeter (device,
/// terminal) into the transistor.
#[derive(Clone, Debug, Default)]
pub struct Currents {
    pub rails: BTreeMap<String, f64>,
    pub am: BTreeMap<(String, String), f64>,
    /// V(Q), V(QB).
    pub state: (f64, f64),
}

/// Every cell's currents from a finished deck's result lines.
pub fn parse(lines: &[Vec<String>], n: usize) -> Result<Vec<Currents>, String> {
    let mut out = vec![Currents::default(); n];
    let num = |w: &str| w.parse::<f64>().map_err(|_| format!("leak results: '{w}' is not a number"));
    for l in lines {
        let idx = |w: &str| w.parse::<usize>().ok().filter(|&i| i < n).ok_or_else(|| format!("leak results: bad cell '{w}'"));
        match (l[0].as_str(), l.len()) {
            ("rail", 4) => {
                out[idx(&l[1])?].rails.insert(l[2].clone(), num(&l[3])?);
            }
            ("am", 5) => {
                out[idx(&l[1])?].am.insert((l[2].clone(), l[3].clone()), num(&l[4])?);
            }
            ("state", 4) => out[idx(&l[1])?].state = (num(&l[2])?, num(&l[3])?),
            _ => {}
        }
    }
    for (i, c) in out.iter().enumerate() {
        if c.rails.len() != RAILS.len() || c.am.is_empty() {
            return Err(format!("leak results: cell {i} incomplete"));
        }
        if c.state.0 < c.state.1 + 0.5 * VDD {
            return Err(format!("leak results: cell {i} does not hold Q = 1 (Q {} V, QB {} V)", c.state.0, c.state.1));
        }
    }
    Ok(out)
}

/// The hold current of a cell holding Q = 1, split by the device that carries it, amperes.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Split {
    /// Delivered by the positive supplies: VDD, the n-well rail, BL and BLB.
    pub total: f64,
    /// Off pull-up MPU1, VDD to QB.
    pub pu_off: f64,
    /// Off pull-down MPD0 (and whatever else leaves Q), fed from VDD through the on pull-up MPU0.
    pub pd_off: f64,
    /// Pass gates, from the bit lines into the cell.
    pub pg: f64,
    /// The pull-ups' n-well (body) junctions.
    pub nw: f64,
    /// The total less the parts (gmin, and anything no ammeter sees): nearly nothing.
    pub other: f64,
    /// MPD0's own channel current, out of its source into VSS (a check on `pd_off`).
    pub pd_channel: f64,
    /// MPD0's body current, out into the p-well (its drain junction at Q = 1, and GIDL).
    pub pd_body: f64,
    /// Current the cell returns into the p-well rail (the pump must sink it).
    pub pwell: f64,
}

impl Split {
    /// The named parts, in table order (they and `other` sum to `total`).
    pub fn parts(&self) -> [(&'static str, f64); 5] {
        [("pull-up off (MPU1)", self.pu_off), ("pull-down off (MPD0, via MPU0)", self.pd_off), ("pass gates (from BL, BLB)", self.pg), ("n-well junctions", self.nw), ("other", self.other)]
    }
}

pub fn split(c: &Currents) -> Split {
    let rail = |r: &str| c.rails.get(r).copied().unwrap_or(0.0);
    let am = |d: &str, t: &str| c.am.get(&(d.to_string(), t.to_string())).copied().unwrap_or(0.0);
    let total = rail("vdd") + rail("nw") + rail("bl") + rail("blb");
    let pu_off = am("MPU1", "s");
    let pd_off = am("MPU0", "s");
    let pg = am("MPG0", "d") + am("MPG1", "d");
    let nw = am("MPU0", "b") + am("MPU1", "b");
    Split { total, pu_off, pd_off, pg, nw, other: total - (pu_off + pd_off + pg + nw), pd_channel: -am("MPD0", "s"), pd_body: -am("MPD0", "b"), pwell: -rail("vbb") }
}
