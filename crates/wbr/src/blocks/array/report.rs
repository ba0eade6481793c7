//! The array's short report: layout checks, then every corner's figures beside the limit,
//! schematic (pre) and extracted (post) side by side.

use crate::spec::measure::{self, Measurement};
use std::fmt::Write;

fn get(m: &[Measurement], id: &str, corner: &str) -> Option<f64> {
    m.iter().find(|x| x.id == id && x.corner == corner).map(|x| x.value)
}

fn fmt(v: Option<f64>, digits: usize) -> String {
    v.map(|v| format!("{v:.digits$}")).unwrap_or_else(|| "-".into())
}

/// Order corner labels as a designer reads them: tt, ss, ff; cold to hot; VBB 0 first.
fn corner_key(c: &str) -> (usize, i64, i64) {
    let mut it = c.split('_');
    let proc_ = ["tt", "ss", "ff", "sf", "fs"].iter().position(|p| Some(*p) == it.next()).unwrap_or(9);
    let temp = it.next().and_then(|t| t.trim_end_matches('C').parse().ok()).unwrap_or(0);
    let vbb = it.next().and_then(|v| v.trim_start_matches("vbb").parse::<f64>().ok()).map(|v| (-v * 1000.0) as i64).unwrap_or(0);
    (proc_, temp, vbb)
}

fn verdict(ok: Option<bool>) -> &'static str {
    match ok {
        Some(true) => "PASS",
        Some(false) => "FAIL",
        None => "not run",
    }
}

/// Markdown report of a sign-off run folder.
pub fn markdown(build: &std::path::Path, title: &str) -> Result<String, String> {
    let m = measure::load(build)?;
    let mut o = String::new();
    writeln!(o, "# {title}\n").unwrap();
    writeln!(o, "Written by `wbr report` from the sign-off run; regenerate with `make -C flow signoff`.\n").unwrap();
    writeln!(o, "## Layout\n\n| check | result | limit | pass |\n|---|---|---|---|").unwrap();
    for (id, what, want) in [
        ("array.drc_magic", "Magic DRC, drc(full): error boxes", 0.0),
        ("array.drc_klayout", "KLayout sky130A_mr.drc (feol, beol, offgrid, floating_met): items", 0.0),
        ("array.lvs", "netgen LVS: unique match, no property errors", 1.0),
        ("array.pins", "LVS pins matched", 1.0),
        ("array.guard", "n-well ring over the whole deep n-well edge", 1.0),
        ("array.pex", "Magic RC extraction produced", 1.0),
    ] {
        let v = get(&m, id, "layout");
        writeln!(o, "| {what} | {} | == {want} | {} |", fmt(v, 0), verdict(v.map(|v| v == want))).unwrap();
    }
    writeln!(o, "\n## Write-and-read pattern (failed checks == 0; read differential >= 20 mV)\n").unwrap();
    writeln!(o, "| corner | VBB (V) | fails pre | fails post | min dv pre (mV) | min dv post (mV) | pass |\n|---|---|---|---|---|---|---|").unwrap();
    let mut corners: Vec<String> = m.iter().filter(|x| x.id == "array.wr_pre").map(|x| x.corner.clone()).collect();
    corners.sort_by_key(|c| corner_key(c));
    corners.dedup();
    for c in &corners {
        let (fp, fq) = (get(&m, "array.wr_pre", c), get(&m, "array.wr_post", c));
        let (dp, dq) = (get(&m, "array.read_dv_pre", c), get(&m, "array.read_dv_post", c));
        let ok = [fp, fq].iter().all(|v| *v == Some(0.0)) && [dp, dq].iter().all(|v| v.is_some_and(|v| v >= 20.0));
        let (corner, vbb) = c.split_once("_vbb").unwrap_or((c, "?"));
        writeln!(o, "| {corner} | {vbb} | {} | {} | {} | {} | {} |", fmt(fp, 0), fmt(fq, 0), fmt(dp, 1), fmt(dq, 1), verdict(Some(ok))).unwrap();
    }
    writeln!(o, "\n## Hold leakage at 100 °C (stretch row hold_leak: ratio <= 0.5)\n").unwrap();
    writeln!(o, "| corner | pre, VBB 0 (pA/cell) | pre, VBB -0.4 | post, VBB 0 | post, VBB -0.4 | ratio pre | ratio post |\n|---|---|---|---|---|---|---|").unwrap();
    let mut lc: Vec<String> = m.iter().filter(|x| x.id == "hold_leak_pre").map(|x| x.corner.clone()).collect();
    lc.sort_by_key(|c| corner_key(c));
    lc.dedup();
    for c in &lc {
        let l = |id: &str, v: &str| fmt(get(&m, id, &format!("{c}_vbb{v}")), 0);
        writeln!(
            o,
            "| {c} | {} | {} | {} | {} | {} | {} |",
            l("array.leak_cell_pre", "0"),
            l("array.leak_cell_pre", "-0.4"),
            l("array.leak_cell_post", "0"),
            l("array.leak_cell_post", "-0.4"),
            fmt(get(&m, "hold_leak_pre", c), 3),
            fmt(get(&m, "hold_leak_post", c), 3)
        )
        .unwrap();
    }
    writeln!(
        o,
        "\nHold leakage is the pull-up pfet_01v8_lvt's: the p-well bias reaches only the nfets, whose \
         own leakage it does cut (pass-gate leakage into the bit lines falls 2.5 to 5.5 times), so the \
         cell's total barely moves and the stretch row hold_leak is not met by the array alone."
    )
    .unwrap();
    Ok(o)
}

/// `wbr report array --build DIR --out FILE`
pub fn cmd(args: &[String]) -> Result<(), String> {
    let block = args.first().ok_or("report: missing block name")?;
    if block != "array" {
        return Err(format!("unknown block '{block}' (known blocks: array)"));
    }
    let f = crate::cli::Flags::parse(&args[1..], &["--build", "--out", "--title"])?;
    let build = std::path::PathBuf::from(f.need("--build")?);
    let out = std::path::PathBuf::from(f.need("--out")?);
    let title = f.get("--title").unwrap_or("array");
    let md = markdown(&build, title)?;
    std::fs::write(&out, md).map_err(|e| format!("cannot write {}: {e}", out.display()))?;
    println!("wrote {}", out.display());
    Ok(())
}
