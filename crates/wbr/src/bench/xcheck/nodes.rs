//! The storage nodes (Q, QB) of every bit cell, found in the netlist under test itself, so the
//! cross-check can set the cells' state with `.ic` / `.nodeset` on the schematic and on the
//! extracted netlist alike.
//!
//! The netlist is flattened (instances of its own subcircuits expanded, kit devices kept), then
//! cell (r, c)'s Q is the far terminal of the nfet gated by WL[r] whose other terminal is
//! BL[c], and QB the same for BLB[c]. Extracted nets carry resistor sub-node suffixes
//! (`BL[0].t1`): a net is compared by its base name.

use std::collections::HashMap;

/// Q and QB of one cell, as ngspice names them under the bench instance `xdut`.
#[derive(Clone, Debug, PartialEq)]
pub struct Storage {
    pub row: usize,
    pub col: usize,
    pub q: String,
    pub qb: String,
}

struct Sub {
    ports: Vec<String>,
    /// Device lines as words, continuation lines joined, parameters dropped.
    lines: Vec<Vec<String>>,
}

/// Subcircuits of a netlist, by lower-case name.
fn subckts(text: &str) -> HashMap<String, Sub> {
    let joined = super::super::ports::logical_lines(text);
    let mut out = HashMap::new();
    let mut cur: Option<(String, Sub)> = None;
    for l in joined {
        let w: Vec<String> = l.split_whitespace().filter(|w| !w.contains('=')).map(|w| w.to_ascii_lowercase()).collect();
        match w.first().map(String::as_str) {
            Some(".subckt") if w.len() >= 2 => cur = Some((w[1].clone(), Sub { ports: w[2..].to_vec(), lines: vec![] })),
            Some(".ends") => {
                if let Some((n, s)) = cur.take() {
                    out.insert(n, s);
                }
            }
            Some(x) if x.starts_with('x') => {
                if let Some((_, s)) = cur.as_mut() {
                    s.lines.push(w);
                }
            }
            _ => {}
        }
    }
    out
}

/// A flat MOS device: model, drain, gate, source (body dropped).
struct Mos {
    model: String,
    d: String,
    g: String,
    s: String,
}

/// Expand `cell` with its ports bound to `nets`, internal nets prefixed by `path`.
fn flatten(subs: &HashMap<String, Sub>, cell: &str, nets: &[String], path: &str, out: &mut Vec<Mos>) {
    let Some(sub) = subs.get(cell) else { return };
    let map = |n: &str| -> String {
        match sub.ports.iter().position(|p| p == n) {
            Some(i) => nets[i].clone(),
            None => format!("{path}{n}"),
        }
    };
    for w in &sub.lines {
        let (name, model) = (&w[0], w.last().unwrap());
        let conns: Vec<String> = w[1..w.len() - 1].iter().map(|n| map(n)).collect();
        if let Some(child) = subs.get(model.as_str()) {
            if child.ports.len() == conns.len() {
                flatten(subs, model, &conns, &format!("{path}{name}."), out);
            }
        } else if conns.len() == 4 {
            out.push(Mos { model: model.clone(), d: conns[0].clone(), g: conns[1].clone(), s: conns[2].clone() });
        }
    }
}

/// A net's name without an extraction sub-node suffix (`bl[0].t1` -> `bl[0]`).
fn base(n: &str) -> &str {
    match n.rsplit_once(".t") {
        Some((b, num)) if !num.is_empty() && num.chars().all(|c| c.is_ascii_digit()) => b,
        _ => n,
    }
}

/// Storage nodes of every cell of a rows x cols `.subckt array`, in row-major order.
pub fn storage(text: &str, rows: usize, cols: usize) -> Result<Vec<Storage>, String> {
    let subs = subckts(text);
    let top = subs.get("array").ok_or("netlist has no .subckt array")?;
    let ports = top.ports.clone();
    let mut devs = vec![];
    flatten(&subs, "array", &ports, "", &mut devs);
    let far = |r: usize, line: &str| -> Result<String, String> {
        let wl = format!("wl[{r}]");
        let found: Vec<&String> = devs
            .iter()
            .filter(|m| m.model.contains("nfet") && base(&m.g) == wl)
            .filter_map(|m| match (base(&m.d) == line, base(&m.s) == line) {
                (true, false) => Some(&m.s),
                (false, true) => Some(&m.d),
                _ => None,
            })
            .collect();
        match found.as_slice() {
            [n] => Ok(format!("xdut.{n}")),
            _ => Err(format!("expected one pass gate from {line} gated by {wl}, found {}", found.len())),
        }
    };
    let mut out = vec![];
    for row in 0..rows {
        for col in 0..cols {
            out.push(Storage { row, col, q: far(row, &format!("bl[{col}]"))?, qb: far(row, &format!("blb[{col}]"))? });
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn schematic_hierarchy() {
        let t = ".subckt bitcell BL BLB WL VDD VSS VBB\nXMPG0 BL WL Q VBB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35\n\
                 XMPG1 BLB WL QB VBB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35\n.ends bitcell\n\
                 .subckt array WL[0] BL[0] BLB[0] VDD VSS VBB\nXBIT_R0_C0 BL[0] BLB[0] WL[0] VDD VSS VBB bitcell\n.ends array\n";
        let s = storage(t, 1, 1).unwrap();
        assert_eq!(s, vec![Storage { row: 0, col: 0, q: "xdut.xbit_r0_c0.q".into(), qb: "xdut.xbit_r0_c0.qb".into() }]);
    }

    #[test]
    fn extracted_flat_with_subnodes() {
        let t = ".subckt array VDD VSS VBB WL[0] BL[0]\n+ BLB[0]\n\
                 X13 a_630_411.t1 WL[0].t3 BL[0].t0 VBB.t7 sky130_fd_pr__nfet_01v8_lvt ad=0.1 w=0.42 l=0.35\n\
                 X12 BLB[0].t1 WL[0].t2 a_790_385.t0 VBB.t8 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35\n.ends\n";
        let s = storage(t, 1, 1).unwrap();
        assert_eq!((s[0].q.as_str(), s[0].qb.as_str()), ("xdut.a_630_411.t1", "xdut.a_790_385.t0"));
        assert!(storage(t, 2, 1).is_err(), "row 1 has no pass gates");
    }
}
