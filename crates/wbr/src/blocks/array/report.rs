//! The array's short report: layout checks, then every corner's figures beside the limit,
//! schematic (pre) and extracted (post) side by side.

use crate::blocks::report::{corners_of, cross_checks, fmt, get, meets, row, span, verdict};
use crate::spec::measure::{self, Measurement};
use crate::spec::table::Row;
use std::fmt::Write;

/// Markdown report of a sign-off run folder, every figure held against `rows`.
pub fn markdown(build: &std::path::Path, rows: &[Row], title: &str) -> Result<String, String> {
    let m = measure::load(build)?;
    // the layout checks every block has, as every block reports them
    let mut o = format!("# {title}\n\n{}", crate::blocks::layout_report(build, rows, "array")?);
    let (wp, wq) = (row(rows, "array.wr_pre")?, row(rows, "array.wr_post")?);
    let (dvp, dvq) = (row(rows, "array.read_dv_pre")?, row(rows, "array.read_dv_post")?);
    writeln!(o, "\n## Write-and-read pattern (failed checks {}; read differential {})\n", wp.op.describe(&wp.unit), dvp.op.describe(&dvp.unit)).unwrap();
    writeln!(o, "| corner | VBB (V) | fails pre | fails post | min dv pre (mV) | min dv post (mV) | pass |\n|---|---|---|---|---|---|---|").unwrap();
    for c in corners_of(&m, "array.wr_pre") {
        let v = |r: &Row| get(&m, &r.id, &c);
        let ok = meets(wp, v(wp)) && meets(wq, v(wq)) && meets(dvp, v(dvp)) && meets(dvq, v(dvq));
        let (corner, vbb) = c.split_once("_vbb").unwrap_or((&c, "?"));
        writeln!(o, "| {corner} | {vbb} | {} | {} | {} | {} | {} |", fmt(v(wp), 0), fmt(v(wq), 0), fmt(v(dvp), 1), fmt(v(dvq), 1), verdict(Some(ok))).unwrap();
    }
    let hl = row(rows, "hold_leak")?;
    writeln!(o, "\n## Hold leakage at {} °C (stretch row hold_leak: ratio {})\n", crate::bench::LEAK_TEMP, hl.op.describe(&hl.unit)).unwrap();
    writeln!(o, "| corner | pre, VBB 0 (pA/cell) | pre, VBB -0.4 | post, VBB 0 | post, VBB -0.4 | ratio pre | ratio post | pass |\n|---|---|---|---|---|---|---|---|").unwrap();
    for c in corners_of(&m, "hold_leak_pre") {
        let l = |id: &str, v: &str| fmt(get(&m, id, &format!("{c}_vbb{v}")), 0);
        let (rp, rq) = (get(&m, "hold_leak_pre", &c), get(&m, "hold_leak_post", &c));
        writeln!(
            o,
            "| {c} | {} | {} | {} | {} | {} | {} | {} |",
            l("array.leak_cell_pre", "0"),
            l("array.leak_cell_pre", "-0.4"),
            l("array.leak_cell_post", "0"),
            l("array.leak_cell_post", "-0.4"),
            fmt(rp, 3),
            fmt(rq, 3),
            verdict(Some(meets(hl, rp) && meets(hl, rq)))
        )
        .unwrap();
    }
    leak_prose(&mut o, &m);
    well_current(&mut o, &m);
    cross_checks(
        &mut o,
        build,
        "Read figures: the time at which the second deck's differential reaches the primary's \
         weakest one, over the primary's sampling delay. Leakage figures: DC operating point over \
         transient average. A `worst` line holds the corner the checker reports as worst against the \
         second deck's own worst.",
    )?;
    Ok(o)
}

/// What the hold-leakage table says, in words written from the measured figures.
fn leak_prose(o: &mut String, m: &[Measurement]) {
    let mut falls = vec![];
    let mut pu_share = vec![];
    for view in ["pre", "post"] {
        for c in corners_of(m, &format!("hold_leak_{view}")) {
            let at = |id: &str, v: &str| get(m, &format!("array.{id}_{view}"), &format!("{c}_vbb{v}"));
            if let (Some(b0), Some(b4)) = (at("leak_bl_cell", "0"), at("leak_bl_cell", "-0.4")) {
                falls.push(b0 / b4);
            }
            if let (Some(t), Some(b)) = (at("leak_cell", "0"), at("leak_bl_cell", "0")) {
                pu_share.push(1.0 - b / t);
            }
        }
    }
    let (Some((f0, f1)), Some((s0, _))) = (span(falls.into_iter()), span(pu_share.into_iter())) else {
        writeln!(o, "\nHold leakage was not measured at every corner.").unwrap();
        return;
    };
    writeln!(
        o,
        "\nAt VBB = 0, at least {:.1} % of the hold leakage flows from VDD through the cell, not into \
         the bit lines: it is the pull-up pfet_01v8_lvt's, which the p-well bias does not reach. The \
         bias does cut the nfets' own leakage: pass-gate leakage into the bit lines falls {:.1} to {:.1} \
         times from VBB = 0 to -0.4 V, but it is too small a part for the cell's total to move, so the \
         stretch row hold_leak is not met by the array alone.",
        100.0 * s0,
        f0,
        f1
    )
    .unwrap();
}

/// The p-well current in hold: the back-bias pump's load.
fn well_current(o: &mut String, m: &[Measurement]) {
    writeln!(o, "\n## P-well current in hold at {} °C (the pump's load)\n", crate::bench::LEAK_TEMP).unwrap();
    let n = super::MAX_DIM;
    writeln!(o, "| corner | VBB (V) | pre (pA/cell) | post (pA/cell) | post, {n}x{n} (nA) |\n|---|---|---|---|---|").unwrap();
    for c in corners_of(m, "array.ivbb_cell_pre") {
        let (pre, post) = (get(m, "array.ivbb_cell_pre", &c), get(m, "array.ivbb_cell_post", &c));
        let (corner, vbb) = c.split_once("_vbb").unwrap_or((&c, "?"));
        writeln!(o, "| {corner} | {vbb} | {} | {} | {} |", fmt(pre, 3), fmt(post, 3), fmt(post.map(|p| p * (super::MAX_DIM * super::MAX_DIM) as f64 / 1000.0), 3)).unwrap();
    }
    writeln!(
        o,
        "\nPositive: current the pump must sink from the p-well. Junctions only (the p-well to deep \
         n-well diode is not in the extracted netlist)."
    )
    .unwrap();
}
