//! The netlist under test: its `.subckt array` line, read so the bench connects ports by name.
//!
//! A schematic netlist lists `WL[..] BL[..] BLB[..] VDD VSS VBB`; a Magic-extracted one lists the
//! same names in another order (and perhaps across `+` continuation lines). Names compare
//! without case and without backslash escapes (`WL\[0\]`).

use std::path::Path;

/// The array subcircuit as the bench instantiates it.
pub struct Dut {
    /// Bench node for each port, in the subcircuit's own port order.
    pub nodes: Vec<String>,
}

/// Bench node names: plain words, no brackets, so ngspice expressions stay simple.
pub fn wl(r: usize) -> String {
    format!("wl{r}")
}
pub fn bl(c: usize) -> String {
    format!("bl{c}")
}
pub fn blb(c: usize) -> String {
    format!("blb{c}")
}

/// The logical lines of a SPICE text: `+` continuations joined to their line, comment lines
/// (`*`) and blank lines dropped, and an end-of-line comment (a word starting with `$` or `;`)
/// cut off. Every netlist reader of the benches reads through this (the array's ports here, the
/// cells' storage nodes in `xcheck::nodes`, the bit cell in `blocks::bitcell::margins::cell`).
pub fn logical_lines(text: &str) -> Vec<String> {
    let mut out: Vec<String> = vec![];
    for l in text.lines() {
        let t = uncommented(l).trim();
        if let Some(rest) = t.strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.push(' ');
                last.push_str(rest.trim());
            }
        } else if !t.is_empty() && !t.starts_with('*') {
            out.push(t.to_string());
        }
    }
    out
}

/// A line without its end-of-line comment: from the first word that starts with `$` or `;`.
fn uncommented(line: &str) -> &str {
    let mut prev_space = true;
    for (i, ch) in line.char_indices() {
        if prev_space && (ch == '$' || ch == ';') {
            return &line[..i];
        }
        prev_space = ch.is_whitespace();
    }
    line
}

/// The `.subckt array` line with its continuation lines, as words.
fn subckt_words(text: &str) -> Option<Vec<String>> {
    logical_lines(text).into_iter().find_map(|line| {
        let mut w = line.split_whitespace();
        let is_array = matches!((w.next(), w.next()), (Some(a), Some(b))
            if a.eq_ignore_ascii_case(".subckt") && b.eq_ignore_ascii_case("array"));
        // Parameters (name=value) are not ports.
        is_array.then(|| w.filter(|w| !w.contains('=')).map(String::from).collect())
    })
}

/// Bench node for an array port name, or None if the name is not an array port.
fn node_for(port: &str, rows: usize, cols: usize) -> Option<String> {
    let p = port.replace('\\', "").to_ascii_uppercase();
    let index = |prefix: &str| -> Option<usize> { p.strip_prefix(prefix)?.strip_prefix('[')?.strip_suffix(']')?.parse().ok() };
    match p.as_str() {
        "VDD" => return Some("vdd".into()),
        "VSS" => return Some("vss".into()),
        "VBB" => return Some("vbb".into()),
        _ => {}
    }
    if let Some(r) = index("WL") {
        return (r < rows).then(|| wl(r));
    }
    if let Some(c) = index("BLB") {
        return (c < cols).then(|| blb(c));
    }
    if let Some(c) = index("BL") {
        return (c < cols).then(|| bl(c));
    }
    None
}

/// Every port the bench expects the array to expose, with its bench node.
fn expected(rows: usize, cols: usize) -> Vec<(String, String)> {
    let mut v: Vec<(String, String)> = (0..rows).map(|r| (format!("WL[{r}]"), wl(r))).collect();
    v.extend((0..cols).map(|c| (format!("BL[{c}]"), bl(c))));
    v.extend((0..cols).map(|c| (format!("BLB[{c}]"), blb(c))));
    v.extend(["VDD", "VSS", "VBB"].map(|p| (p.to_string(), p.to_ascii_lowercase())));
    v
}

fn check_complete(nodes: &[String], rows: usize, cols: usize, path: &Path) -> Result<(), String> {
    let missing: Vec<String> = expected(rows, cols).into_iter().filter(|(_, n)| !nodes.contains(n)).map(|(p, _)| p).collect();
    if !missing.is_empty() {
        return Err(format!("netlist {}: .subckt array lacks ports {} (is it {rows}x{cols}?)", path.display(), missing.join(" ")));
    }
    let mut sorted = nodes.to_vec();
    sorted.sort();
    sorted.dedup();
    if sorted.len() != nodes.len() {
        return Err(format!("netlist {}: .subckt array lists a port twice", path.display()));
    }
    Ok(())
}

pub fn read_array(path: &Path, rows: usize, cols: usize) -> Result<Dut, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read netlist {}: {e}", path.display()))?;
    let words = subckt_words(&text).ok_or_else(|| format!("netlist {} has no '.subckt array' line", path.display()))?;
    let mut nodes = vec![];
    for w in &words {
        let n = node_for(w, rows, cols)
            .ok_or_else(|| format!("netlist {}: port '{w}' of .subckt array is not a port of a {rows}x{cols} array", path.display()))?;
        nodes.push(n);
    }
    check_complete(&nodes, rows, cols, path)?;
    Ok(Dut { nodes })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ports_by_name_in_any_order() {
        let text = "* x\n.subckt array VDD VSS VBB WL[0] WL[1] BL[0]\n+ BLB[0] BL[1] BLB[1]\nC1 a b 1f\n.ends\n";
        let w = subckt_words(text).unwrap();
        let nodes: Vec<String> = w.iter().map(|p| node_for(p, 2, 2).unwrap()).collect();
        assert_eq!(nodes, ["vdd", "vss", "vbb", "wl0", "wl1", "bl0", "blb0", "bl1", "blb1"]);
        check_complete(&nodes, 2, 2, Path::new("x")).unwrap();
    }

    #[test]
    fn logical_lines_join_continuations_and_drop_comments() {
        let text = "* title\n.subckt array VDD VSS $ supplies\n* a comment between\n+ VBB ; the well\n\nX1 a$b c m\n";
        assert_eq!(logical_lines(text), [".subckt array VDD VSS VBB", "X1 a$b c m"]);
        assert_eq!(subckt_words(text).unwrap(), ["VDD", "VSS", "VBB"]);
    }

    #[test]
    fn wrong_size_is_an_error() {
        assert_eq!(node_for("WL[2]", 2, 2), None);
        assert!(check_complete(&["vdd".into()], 2, 2, Path::new("x")).is_err());
    }
}
