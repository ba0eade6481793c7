//! The detector under test: its `.subckt detector` line read from the netlist, so that the
//! benches connect its ports by name (the extracted netlist may list them in another order,
//! with `\[` escapes, across `+` lines), and the netlist each corner simulates.

use std::path::{Path, PathBuf};

use crate::bench::ports::logical_lines;
use crate::blocks::BenchCtx;

/// Bench node names (plain words) of the detector's ports.
pub fn tc(g: usize) -> String {
    format!("tc{g}")
}
pub fn lvl(i: usize) -> String {
    format!("lvl{i}")
}
pub const OSC: &str = "osc";

/// A subcircuit as the bench instantiates it: its name and, in its own port order, the bench
/// node of each port.
#[derive(Clone, Debug)]
pub struct Dut {
    pub name: String,
    pub nodes: Vec<String>,
}

impl Dut {
    /// The instance line.
    pub fn instance(&self, inst: &str) -> String {
        format!("{inst} {} {}\n", self.nodes.join(" "), self.name)
    }
}

/// The words of the `.subckt <name>` line (ports only: `name=value` parameters dropped).
pub fn subckt_ports(text: &str, name: &str) -> Option<Vec<String>> {
    logical_lines(text).into_iter().find_map(|line| {
        let mut w = line.split_whitespace();
        let hit = matches!((w.next(), w.next()), (Some(a), Some(b)) if a.eq_ignore_ascii_case(".subckt") && b.eq_ignore_ascii_case(name));
        hit.then(|| w.filter(|w| !w.contains('=')).map(String::from).collect())
    })
}

/// Bench node of a detector (or part) port by its name; None for a name the detector lacks.
/// Magic names an unlabelled substrate node VSUBS: it is the detector's ground.
pub fn node_for(port: &str) -> Option<String> {
    let p = port.replace('\\', "").to_ascii_uppercase();
    let index = |prefix: &str| -> Option<usize> { p.strip_prefix(prefix)?.strip_prefix('[')?.strip_suffix(']')?.parse().ok() };
    Some(match p.as_str() {
        "VDD" => "vdd".into(),
        "VSS" | "VSUBS" => "vss".into(),
        "VBB" => "vbb".into(),
        "OSC_ON" => OSC.into(),
        "VO" => "vo".into(),
        "VR" => "vr".into(),
        _ => {
            let d = crate::blocks::detector::design::Design::default();
            if let Some(g) = index("TC").filter(|g| *g < d.trim_groups.len()) {
                tc(g)
            } else if let Some(i) = index("LVL").filter(|i| *i < d.lvl_bits) {
                lvl(i)
            } else {
                return None;
            }
        }
    })
}

/// Every port the benches need of `.subckt detector`, as bench nodes.
/// The bench nodes of every detector port (the generator tile has the same ports).
pub fn expected() -> Vec<String> {
    let mut v: Vec<String> = ["vdd", "vss", "vbb", OSC, "vo", "vr"].iter().map(|s| s.to_string()).collect();
    let d = crate::blocks::detector::design::Design::default();
    v.extend((0..d.trim_groups.len()).map(tc));
    v.extend((0..d.lvl_bits).map(lvl));
    v
}

/// Read subcircuit `name` of `text` (from `path`, for messages): every port must be a detector
/// port, and every one of `need` must be there.
pub fn read_text(text: &str, name: &str, need: &[String], path: &Path) -> Result<Dut, String> {
    let words = subckt_ports(text, name).ok_or_else(|| format!("netlist {} has no '.subckt {name}' line", path.display()))?;
    let mut nodes: Vec<String> = vec![];
    for w in &words {
        let n = node_for(w).ok_or_else(|| format!("netlist {}: port '{w}' of .subckt {name} is not a detector port", path.display()))?;
        // VSUBS beside VSS: both on the bench's ground, the one node twice is fine
        if nodes.contains(&n) && n != "vss" {
            return Err(format!("netlist {}: .subckt {name} lists port {w} twice", path.display()));
        }
        nodes.push(n);
    }
    let missing: Vec<&String> = need.iter().filter(|n| !nodes.contains(n)).collect();
    if !missing.is_empty() {
        return Err(format!("netlist {}: .subckt {name} lacks ports for {}", path.display(), missing.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(" ")));
    }
    Ok(Dut { name: name.into(), nodes })
}

/// The detector of the netlist file `path`.
pub fn read(path: &Path) -> Result<Dut, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read netlist {}: {e}", path.display()))?;
    read_text(&text, "detector", &expected(), path)
}

/// The comparator part of a schematic netlist, its inputs on the bench nodes `vo_f`, `vr_f`
/// (forced), its supply on `vddc`, its output on `osc_c`.
pub fn read_cmp(path: &Path) -> Result<Dut, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read netlist {}: {e}", path.display()))?;
    let need: Vec<String> = ["vdd", "vss", "vo", "vr", OSC].iter().map(|s| s.to_string()).collect();
    let mut d = read_text(&text, "det_cmp", &need, path)?;
    for n in d.nodes.iter_mut() {
        *n = match n.as_str() {
            "vdd" => "vddc".into(),
            "vo" => "vo_f".into(),
            "vr" => "vr_f".into(),
            "osc" => "osc_c".into(),
            other => other.into(),
        };
    }
    Ok(d)
}

/// The netlist a deck at process corner `section` simulates: the schematic (pre), or the
/// extraction in the style spec/corners.tsv pairs with the corner (post).
pub fn netlist_for(ctx: &BenchCtx, section: &str) -> Result<PathBuf, String> {
    netlist_of(ctx, section, "detector")
}

/// The netlist of block `block` a deck at process corner `section` simulates (see
/// `netlist_for`): `<pex>/<style>/<block>.pex.spice` after extraction.
pub fn netlist_of(ctx: &BenchCtx, section: &str, block: &str) -> Result<PathBuf, String> {
    let n = match &ctx.pex {
        None => ctx.netlist.clone(),
        Some(d) => {
            let c = crate::corners::all()
                .into_iter()
                .find(|c| c.section == section)
                .ok_or_else(|| format!("spec/corners.tsv has no corner of process {section}"))?;
            d.join(c.rc_dir()).join(format!("{block}.pex.spice"))
        }
    };
    if !n.is_file() {
        return Err(format!("netlist {} for corner {section} not found", n.display()));
    }
    Ok(n)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ports_by_name_in_any_order() {
        let text = "* pex\n.subckt detector VBB OSC_ON VO VR TC\\[0\\] TC\\[1\\] TC\\[2\\] TC\\[3\\]\n+ LVL[6] LVL[5] LVL[4] LVL[3] LVL[2] LVL[1] LVL[0] VSS VDD VSUBS\nM1 a b c d e\n.ends\n";
        let d = read_text(text, "detector", &expected(), Path::new("x")).unwrap();
        assert_eq!(d.nodes[..8], ["vbb", "osc", "vo", "vr", "tc0", "tc1", "tc2", "tc3"]);
        assert_eq!(d.nodes[8], "lvl6");
        assert_eq!(d.nodes[15..], ["vss", "vdd", "vss"]);
        assert_eq!(d.instance("Xdut"), format!("Xdut {} detector\n", d.nodes.join(" ")));
    }

    #[test]
    fn missing_or_foreign_ports_are_errors() {
        let short = ".subckt detector VDD VSS VBB OSC_ON VO VR\n.ends\n";
        assert!(read_text(short, "detector", &expected(), Path::new("x")).unwrap_err().contains("tc0"));
        let foreign = ".subckt detector VDD VSS VBB WL[0]\n.ends\n";
        assert!(read_text(foreign, "detector", &expected(), Path::new("x")).unwrap_err().contains("WL[0]"));
        assert!(read_text(short, "det_cmp", &expected(), Path::new("x")).unwrap_err().contains(".subckt det_cmp"));
        assert_eq!(node_for("TC[4]"), None);
        assert_eq!(node_for("LVL[7]"), None);
    }
}
