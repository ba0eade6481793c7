//! Second hold-leakage deck: a DC operating point with the checkerboard held by `.nodeset` on
//! every storage node, all word lines on one 0 V source and all bit lines on one source at VDD,
//! against the primary bench's transient average after a written checkerboard.

use std::fmt::Write;
use std::path::Path;

use super::super::deck::control_end;
use super::super::leak::current;
use super::super::pattern::checker;
use super::nodes::Storage;
use super::XRun;

pub fn deck(x: &XRun, cells: &[Storage]) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "* cross-check hold leakage: DC operating point, {} view, {} {} C, VBB {} V", x.view, x.pvt.section, x.pvt.temp, x.vbb);
    let _ = writeln!(s, "* written by `wbr xcheck`; run by hand with: ngspice -b {}\n", super::DECK);
    let _ = writeln!(s, ".lib {} {}", x.lib.display(), x.pvt.section);
    let _ = writeln!(s, ".include {}", x.netlist.display());
    let _ = writeln!(s, ".temp {}\n.option gmin=1e-18 abstol=1e-16 reltol=1e-6\n", x.pvt.temp);
    let _ = writeln!(s, "vsupply vdd 0 {v}\nvground vss 0 0\nvwell vbb 0 {}\nvlines lines 0 {v}\nvwords words 0 0", x.vbb, v = x.pvt.vdd);
    let ports: Vec<&str> = x
        .ports
        .iter()
        .map(|p| if p.starts_with("wl") { "words" } else if p.starts_with("bl") { "lines" } else { p.as_str() })
        .collect();
    let _ = writeln!(s, "xdut {} array", ports.join(" "));
    let mut ns = String::from(".nodeset");
    for cell in cells {
        let (q, qb) = if checker(cell.row, cell.col) { (x.pvt.vdd, 0.0) } else { (0.0, x.pvt.vdd) };
        let _ = write!(ns, " v({})={q} v({})={qb}", cell.q, cell.qb);
    }
    let _ = writeln!(s, "{ns}\n.control\nset num_threads=1\nop");
    let _ = writeln!(s, "echo \"# results\" > {}", super::RESULTS);
    for (name, src) in [("vdd", "vsupply"), ("lines", "vlines"), ("vbb", "vwell")] {
        let _ = writeln!(s, "let i_{name} = i({src})\necho \"current {name} $&i_{name}\" >> {}", super::RESULTS);
    }
    // the state actually held, so a cell that settled the wrong way is seen
    for cell in cells {
        let _ = writeln!(s, "let q_{r}_{c} = v({}) - v({})\necho \"state {r} {c} $&q_{r}_{c}\" >> {}", cell.q, cell.qb, super::RESULTS, r = cell.row, c = cell.col);
    }
    s + &control_end()
}

/// Per-cell figures of the operating point, pA (currents drawn from the supply and the bit
/// lines; the well current as ngspice reports it, into the VBB source's + terminal).
#[derive(Clone, Debug)]
pub struct Leak {
    pub cell_pa: f64,
    pub bl_pa: f64,
    pub vbb_pa: f64,
    /// Cells whose state is not the checkerboard.
    pub wrong_state: usize,
}

/// The figures of a finished deck over `cells` cells; a cell holds its bit when Q - QB is past
/// half the supply `vdd` the right way.
pub fn result(dir: &Path, cells: usize, vdd: f64) -> Result<Leak, String> {
    let lines = super::results(dir)?;
    let cur = |name: &str| current(&lines, name).map_err(|e| format!("{}: {e}", dir.display()));
    let n = cells as f64;
    let (i_vdd, bl, vbb) = (cur("vdd")?, cur("lines")?, cur("vbb")?);
    let half = vdd / 2.0;
    let states: Vec<&Vec<String>> = lines.iter().filter(|l| l.len() >= 4 && l[0] == "state").collect();
    if states.len() != cells {
        return Err(format!("{}: the state of {} cells reported, expected {cells}", dir.display(), states.len()));
    }
    let wrong_state = states
        .iter()
        .filter(|l| {
            let (r, c) = (l[1].parse::<usize>().unwrap_or(0), l[2].parse::<usize>().unwrap_or(0));
            let v = l[3].parse::<f64>().unwrap_or(0.0);
            (v > half) != checker(r, c) || v.abs() < half
        })
        .count();
    Ok(Leak { cell_pa: -(i_vdd + bl) / n * 1e12, bl_pa: -bl / n * 1e12, vbb_pa: vbb / n * 1e12, wrong_state })
}

#[cfg(test)]
mod tests {
    /// Every cell's state is read, and a cell past half the supply the wrong way is counted.
    #[test]
    fn every_cells_state_is_read() {
        let dir = std::env::temp_dir().join(format!("wbr_xcheck_leak_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let file = dir.join(super::super::RESULTS);
        let head = "# results\ncurrent vdd -1e-12\ncurrent lines -1e-13\ncurrent vbb 1e-14\n";
        std::fs::write(&file, format!("{head}state 0 0 1.2\nstate 0 1 -1.2\ndone\n")).unwrap();
        let l = super::result(&dir, 2, 1.2).unwrap();
        assert_eq!(l.wrong_state, 0);
        assert!((l.cell_pa - 0.55).abs() < 1e-9 && (l.bl_pa - 0.05).abs() < 1e-9, "{l:?}");
        std::fs::write(&file, format!("{head}state 0 0 1.2\nstate 0 1 0.7\ndone\n")).unwrap();
        assert_eq!(super::result(&dir, 2, 1.2).unwrap().wrong_state, 1, "cell (0, 1) holds 1, the checkerboard 0");
        std::fs::write(&file, format!("{head}state 0 0 1.2\ndone\n")).unwrap();
        let e = super::result(&dir, 2, 1.2).unwrap_err();
        assert!(e.contains("the state of 1 cells reported, expected 2"), "{e}");
        let _ = std::fs::remove_dir_all(&dir);
    }
}
