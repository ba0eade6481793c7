//! The bit cell under test, read from the netlist file itself: the `.subckt bitcell` device lines,
//! the storage nodes found by connectivity, the devices split into two half-cells, and each
//! half-cell (or the whole cell) re-instantiated with its nodes renamed, every device keeping its
//! model, its parameters (sizes, and whatever else the line carries) and its body connection.
//!
//! Q and QB: the pass gates are the transistors gated by port WL; the channel end of the one on
//! port BL that is not BL is Q, of the one on BLB, QB. Half-cell 0 is every device with a channel
//! end (drain or source) on Q (MPU0, MPD0 and MPG0 on the schematic), half-cell 1 every device with
//! a channel end on QB. A device with a channel end on both, or on neither, cannot be placed in a
//! half-cell: the loop is not broken and the measurement stops with an error.

use std::fmt::Write;

/// One transistor line of the subcircuit: `<name> d g s b <model> <params...>`.
#[derive(Clone, Debug, PartialEq)]
pub struct Mos {
    pub name: String,
    /// d, g, s, b as written (the original case).
    pub nodes: [String; 4],
    pub model: String,
    /// Everything after the model, verbatim (`w=0.42 l=0.35`, and `ad=`, `as=`, ... if present).
    pub params: String,
}

/// The cell: its ports, devices and storage nodes, and the devices of each half-cell.
#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub devices: Vec<Mos>,
    pub q: String,
    pub qb: String,
    /// Indices into `devices`: half-cell 0 (drives Q, input QB), half-cell 1 (drives QB, input Q).
    pub half: [Vec<usize>; 2],
    /// The subcircuit's text as found, for the deck's record.
    pub source: String,
}

/// Where each node of a re-instantiated piece goes: the bench node of every port, of Q and of QB;
/// any other (internal) node is prefixed by `prefix`.
#[derive(Clone, Debug)]
pub struct Binding<'a> {
    /// Bench nodes of BL, BLB, WL, VDD, VSS, VBB.
    pub ports: [&'a str; 6],
    pub q: &'a str,
    pub qb: &'a str,
    pub prefix: &'a str,
}

/// Port names of the cell, in the order of `Binding::ports`.
pub const PORTS: [&str; 6] = ["BL", "BLB", "WL", "VDD", "VSS", "VBB"];

fn eq(a: &str, b: &str) -> bool {
    a.eq_ignore_ascii_case(b)
}

/// Read subcircuit `name` from a netlist's text.
pub fn read(text: &str, name: &str) -> Result<Cell, String> {
    let lines = crate::bench::ports::logical_lines(text);
    let start = lines
        .iter()
        .position(|l| {
            let w: Vec<&str> = l.split_whitespace().collect();
            w.len() >= 2 && eq(w[0], ".subckt") && eq(w[1], name)
        })
        .ok_or_else(|| format!("the netlist has no '.subckt {name}'"))?;
    let ports: Vec<String> = lines[start].split_whitespace().skip(2).filter(|w| !w.contains('=')).map(String::from).collect();
    for p in PORTS {
        if !ports.iter().any(|q| eq(q, p)) {
            return Err(format!(".subckt {name} has no port {p} (ports: {})", ports.join(" ")));
        }
    }
    let mut devices = vec![];
    let mut source = format!("{}\n", lines[start]);
    let mut ended = false;
    for l in &lines[start + 1..] {
        source.push_str(l);
        source.push('\n');
        let w: Vec<&str> = l.split_whitespace().collect();
        if eq(w[0], ".ends") {
            ended = true;
            break;
        }
        if w[0].starts_with('.') {
            if eq(w[0], ".subckt") {
                return Err(format!(".subckt {name} holds a nested .subckt"));
            }
            continue;
        }
        let first = w[0].chars().next().unwrap_or(' ').to_ascii_lowercase();
        if first != 'x' && first != 'm' {
            return Err(format!(".subckt {name}: cannot re-instantiate '{}' (only 4-terminal transistors, X or M lines)", w[0]));
        }
        let pos: Vec<&str> = w[1..].iter().take_while(|t| !t.contains('=')).copied().collect();
        if pos.len() != 5 {
            return Err(format!(".subckt {name}: '{}' is not a transistor 'name d g s b model params' ({} names before the parameters)", w[0], pos.len()));
        }
        let params = w[1 + pos.len()..].join(" ");
        devices.push(Mos {
            name: w[0].to_string(),
            nodes: [pos[0].into(), pos[1].into(), pos[2].into(), pos[3].into()],
            model: pos[4].to_string(),
            params,
        });
    }
    if !ended {
        return Err(format!(".subckt {name} has no .ends"));
    }
    let port = |p: &str| ports.iter().find(|q| eq(q, p)).cloned().unwrap_or_default();
    let (wl, bl, blb) = (port("WL"), port("BL"), port("BLB"));
    // the far end of the pass gate between `line` and the cell
    let storage = |line: &str| -> Result<String, String> {
        let ends: Vec<String> = devices
            .iter()
            .filter(|d| eq(&d.nodes[1], &wl))
            .filter_map(|d| {
                if eq(&d.nodes[0], line) {
                    Some(d.nodes[2].clone())
                } else if eq(&d.nodes[2], line) {
                    Some(d.nodes[0].clone())
                } else {
                    None
                }
            })
            .collect();
        match ends.as_slice() {
            [one] if !ports.iter().any(|p| eq(p, one)) => Ok(one.clone()),
            [one] => Err(format!(".subckt {name}: the pass gate on {line} ends on port {one}, not on a storage node")),
            _ => Err(format!(".subckt {name}: {} pass gates (gate on {wl}) on {line}, expected one", ends.len())),
        }
    };
    let q = storage(&bl)?;
    let qb = storage(&blb)?;
    if eq(&q, &qb) {
        return Err(format!(".subckt {name}: both pass gates end on {q}"));
    }
    let mut half = [vec![], vec![]];
    for (i, d) in devices.iter().enumerate() {
        let on = |n: &str| eq(&d.nodes[0], n) || eq(&d.nodes[2], n);
        match (on(&q), on(&qb)) {
            (true, false) => half[0].push(i),
            (false, true) => half[1].push(i),
            (true, true) => return Err(format!(".subckt {name}: {} connects {q} and {qb}: the loop cannot be broken", d.name)),
            (false, false) => return Err(format!(".subckt {name}: {} has no channel end on {q} or {qb}: it belongs to neither half-cell", d.name)),
        }
    }
    Ok(Cell { name: name.into(), devices, q, qb, half, source })
}

impl Cell {
    /// The bench node of cell node `n` under `b`.
    fn node(&self, n: &str, b: &Binding) -> String {
        if let Some(i) = PORTS.iter().position(|p| eq(p, n)) {
            return b.ports[i].to_string();
        }
        if eq(n, &self.q) {
            return b.q.to_string();
        }
        if eq(n, &self.qb) {
            return b.qb.to_string();
        }
        format!("{}_{}", b.prefix, n.to_ascii_lowercase())
    }

    /// Device lines of the devices `which`, renamed `<name>_<prefix>`, nodes bound by `b`.
    pub fn instantiate(&self, which: &[usize], b: &Binding) -> String {
        let mut s = String::new();
        for &i in which {
            let d = &self.devices[i];
            let n: Vec<String> = d.nodes.iter().map(|x| self.node(x, b)).collect();
            let _ = writeln!(s, "{}_{} {} {} {} {} {} {}", d.name, b.prefix, n[0], n[1], n[2], n[3], d.model, d.params);
        }
        s
    }

    /// Every device index, for the whole cell.
    pub fn all(&self) -> Vec<usize> {
        (0..self.devices.len()).collect()
    }

    /// Names of the devices of half-cell `k`.
    pub fn half_names(&self, k: usize) -> Vec<&str> {
        self.half[k].iter().map(|&i| self.devices[i].name.as_str()).collect()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const NET: &str = "* test\n.subckt bitcell BL BLB WL VDD VSS VBB\n\
XMPU0 Q QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35\n\
XMPD0 Q QB VSS VBB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35\n\
+ ad=0.1 as=0.1\n\
XMPU1 QB Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35\n\
XMPD1 QB Q VSS VBB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35\n\
XMPG0 BL WL Q VBB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35\n\
XMPG1 QB WL BLB VBB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35\n\
.ends bitcell\n\
.subckt array BL BLB WL VDD VSS VBB\nXc BL BLB WL VDD VSS VBB bitcell\n.ends\n";

    #[test]
    fn storage_nodes_and_halves_by_connectivity() {
        let c = read(NET, "bitcell").unwrap();
        assert_eq!((c.q.as_str(), c.qb.as_str()), ("Q", "QB"));
        assert_eq!(c.half_names(0), ["XMPU0", "XMPD0", "XMPG0"]);
        assert_eq!(c.half_names(1), ["XMPU1", "XMPD1", "XMPG1"]);
        // continuation lines and every parameter kept
        assert_eq!(c.devices[1].params, "w=0.84 l=0.35 ad=0.1 as=0.1");
    }

    #[test]
    fn half_cell_keeps_model_sizes_and_body() {
        let c = read(NET, "bitcell").unwrap();
        let b = Binding { ports: ["pre", "pre", "wlon", "vdd", "vss", "vbb"], q: "r_q", qb: "in", prefix: "r" };
        let t = c.instantiate(&c.half[0], &b);
        assert_eq!(
            t,
            "XMPU0_r r_q in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35\n\
XMPD0_r r_q in vss vbb sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.1 as=0.1\n\
XMPG0_r pre wlon r_q vbb sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35\n"
        );
    }

    #[test]
    fn a_cell_that_cannot_be_split_is_an_error() {
        let short = NET.replace(".ends bitcell", "XSHORT Q VDD QB VBB sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends bitcell");
        assert!(read(&short, "bitcell").unwrap_err().contains("cannot be broken"));
        let stray = NET.replace(".ends bitcell", "XDUM VSS VSS VSS VBB sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends bitcell");
        assert!(read(&stray, "bitcell").unwrap_err().contains("neither half-cell"));
        let res = NET.replace(".ends bitcell", "R1 Q VDD 1k\n.ends bitcell");
        assert!(read(&res, "bitcell").unwrap_err().contains("cannot re-instantiate"));
        assert!(read(NET, "nosuch").unwrap_err().contains("no '.subckt nosuch'"));
        let no_wl = NET.replace("XMPG0 BL WL Q", "XMPG0 BL VDD Q");
        assert!(read(&no_wl, "bitcell").unwrap_err().contains("0 pass gates"));
    }
}
