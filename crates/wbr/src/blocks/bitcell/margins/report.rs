//! The results of a run: `measure.tsv` (primary figures, mV, for `wbr check`), `margins.tsv` and
//! `margins.md` (both methods beside the limits), the printed table, and the read butterfly of the
//! worst read-SNM point as an SVG.

use std::fmt::Write;
use std::fs;
use std::path::Path;

use super::curve::{Butterfly, Lobes};
use super::deck::Point;
use super::results::{Curves, Figures};
use super::{FIGURES, agree};
use crate::spec::table::Op;

pub const MEASURE_FILE: &str = "measure.tsv";
pub const MD_FILE: &str = "margins.md";
pub const TSV_FILE: &str = "margins.tsv";

/// Method names of each figure: (primary, second).
const METHODS: [(&str, &str); 3] = [("Seevinck", "square"), ("Seevinck", "square"), ("DC sweep", "lobes")];

fn verdict(op: &Op, v: f64) -> &'static str {
    if op.passes(v) == Some(true) { "PASS" } else { "FAIL" }
}

/// One point and its figures and curves, or why it has none.
pub type Outcome = (Point, Result<(Figures, Curves), String>);

pub fn write(dir: &Path, netlist: &Path, limits: &[Op; 3], out: &[Outcome]) -> Result<(), String> {
    let mut measure = String::from("id\tcorner\tvalue\n");
    let mut tsv = String::from("corner\tfigure\tprimary_mV\tsecond_mV\tlimit\tverdict\tmethods\n");
    let mut errors = vec![];
    let mut disagree = 0;
    let lim: Vec<String> = (0..3).map(|k| limits[k].describe("mV")).collect();

    let mut text = format!("cell margins of .subckt bitcell in {}, mV: primary and second method side by side\n", netlist.display());
    let _ = writeln!(text, "{:<20}{:<31}{:<31}{:<31}", "point", format!("read SNM ({})", lim[0]), format!("hold SNM ({})", lim[1]), format!("write margin ({})", lim[2]));
    let _ = writeln!(text, "{:<20}{}", "", METHODS.iter().map(|(p, s)| format!("{p:>9} {s:>9}{:13}", "")).collect::<String>());
    let mut md = format!("# Bit-cell margins\n\n`.subckt bitcell` of `{}`, measured by `wbr bench bitcell`. mV; each figure by its \
primary method and by the second, independent one; the limit is the table's row.\n\n", netlist.display());
    let _ = writeln!(md, "| corner | T (°C) | VBB (V) | read SNM: Seevinck | square | {} | hold SNM: Seevinck | square | {} | write margin: DC sweep | lobes | {} |", lim[0], lim[1], lim[2]);
    let _ = writeln!(md, "|---|--:|--:|--:|--:|---|--:|--:|---|--:|--:|---|");

    // worst (least) primary of each figure: (label, primary, second)
    let mut worst: [Option<(String, f64, f64)>; 3] = [None, None, None];
    for (p, r) in out {
        let label = p.label();
        match r {
            Err(e) => {
                errors.push(e.clone());
                for (id, _) in FIGURES {
                    let _ = writeln!(measure, "{id}\t{label}\tNaN");
                }
                let _ = writeln!(text, "{label:<20}not measured: {e}");
                let _ = writeln!(md, "| {} | {} | {} | not measured: {e} |||||||||", p.pvt.section, p.pvt.temp, p.vbb_label);
            }
            Ok((f, _)) => {
                let _ = write!(text, "{label:<20}");
                let _ = write!(md, "| {} | {} | {} |", p.pvt.section, p.pvt.temp, p.vbb_label);
                for k in 0..3 {
                    let (a, b) = f.mv(k);
                    let v = verdict(&limits[k], a);
                    let ok = agree(k, a, b);
                    if !ok {
                        disagree += 1;
                    }
                    let flag = if ok { "" } else { " DISAGREE" };
                    let _ = writeln!(measure, "{}\t{label}\t{a:.3}", FIGURES[k].0);
                    let _ = writeln!(tsv, "{label}\t{}\t{a:.3}\t{b:.3}\t{}\t{v}\t{}", FIGURES[k].1, lim[k], if ok { "agree" } else { "DISAGREE" });
                    let _ = write!(text, "{a:>9.1} {b:>9.1}  {v:<4}{flag:<7}");
                    let _ = write!(md, " {a:.1} | {b:.1} | {v}{flag} |");
                    if worst[k].as_ref().is_none_or(|w| a < w.1) {
                        worst[k] = Some((label.clone(), a, b));
                    }
                }
                text.push('\n');
                md.push('\n');
            }
        }
    }
    let mut summary = String::new();
    for k in 0..3 {
        if let Some((l, a, b)) = &worst[k] {
            let _ = writeln!(
                summary,
                "worst {}: {a:.1} mV ({}) at {l}, limit {}: {}; {} there: {b:.1} mV",
                FIGURES[k].1,
                METHODS[k].0,
                lim[k],
                verdict(&limits[k], *a),
                METHODS[k].1,
            );
        }
    }
    let _ = write!(text, "{summary}");
    let _ = writeln!(md, "\n{}", summary.lines().map(|l| format!("- {l}\n")).collect::<String>());

    // the read butterfly of the worst read-SNM point
    let worst_read = worst[0].as_ref().and_then(|(label, _, _)| out.iter().find(|(p, _)| p.label() == *label));
    if let Some((p, Ok((f, c)))) = worst_read {
        let label = p.label();
        let name = format!("butterfly_{label}.svg");
        fs::write(dir.join(&name), svg(&c.read, &c.hold, &f.read[0], &p.label(), p.pvt.vdd)).map_err(|e| format!("cannot write {name}: {e}"))?;
        let _ = writeln!(md, "Read butterfly at the worst read-SNM point, {label} (hold curves grey, each lobe's largest square):\n\n![butterfly]({name})");
        let _ = writeln!(text, "butterfly of the worst read SNM: {}", dir.join(&name).display());
    }
    for (file, body) in [(MEASURE_FILE, &measure), (TSV_FILE, &tsv), (MD_FILE, &md)] {
        fs::write(dir.join(file), body).map_err(|e| format!("cannot write {file}: {e}"))?;
    }
    print!("{text}");
    println!("wrote {}", dir.join(MD_FILE).display());
    if !errors.is_empty() {
        return Err(format!("margins: {} of {} points not measured", errors.len(), out.len()));
    }
    if disagree > 0 {
        return Err(format!("margins: the two methods disagree on {disagree} figures (tolerances: SNM {} mV, write {} mV)", super::SNM_TOL_MV, super::WRITE_TOL_MV));
    }
    println!("margins: all {} figures of {} points agree between the two methods", 3 * out.len(), out.len());
    Ok(())
}

/// A small SVG of a butterfly: the read curves, the hold curves in grey, and each lobe's square;
/// both axes 0 to the supply `vdd`.
pub fn svg(read: &Butterfly, hold: &Butterfly, lobes: &Lobes, label: &str, vdd: f64) -> String {
    let (size, pad) = (320.0, 40.0);
    let px = |x: f64| pad + x / vdd * size;
    let py = |y: f64| pad + size - y / vdd * size;
    let path = |pts: &[(f64, f64)], style: &str| {
        let d: String = pts.iter().enumerate().map(|(i, &(x, y))| format!("{}{:.1},{:.1} ", if i == 0 { "M" } else { "L" }, px(x), py(y))).collect();
        format!("<path d=\"{}\" fill=\"none\" {style}/>\n", d.trim_end())
    };
    let mut s = format!(
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{w}\" height=\"{w}\" viewBox=\"0 0 {w} {w}\" font-family=\"sans-serif\" font-size=\"11\">\n\
<rect x=\"{pad}\" y=\"{pad}\" width=\"{size}\" height=\"{size}\" fill=\"white\" stroke=\"black\"/>\n",
        w = size + 2.0 * pad
    );
    s += &path(&hold.points_a(), "stroke=\"#bbb\" stroke-width=\"1\"");
    s += &path(&hold.points_b(), "stroke=\"#bbb\" stroke-width=\"1\"");
    s += &path(&read.points_a(), "stroke=\"#1f5fbf\" stroke-width=\"1.5\"");
    s += &path(&read.points_b(), "stroke=\"#c03020\" stroke-width=\"1.5\"");
    for (side, (x, y)) in [(lobes.q1, lobes.at_q1), (lobes.q0, lobes.at_q0)] {
        if side > 0.0 {
            let _ = writeln!(
                s,
                "<rect x=\"{:.1}\" y=\"{:.1}\" width=\"{:.1}\" height=\"{:.1}\" fill=\"#2a2\" fill-opacity=\"0.2\" stroke=\"#2a2\"/>",
                px(x),
                py(y + side),
                side / vdd * size,
                side / vdd * size
            );
            let _ = writeln!(s, "<text x=\"{:.1}\" y=\"{:.1}\">{:.0} mV</text>", px(x) + 2.0, py(y + side) - 3.0, side * 1e3);
        }
    }
    // axis labels every 0.2 V
    for i in 0..=(vdd / 0.2).round() as usize {
        let v = i as f64 * 0.2;
        let _ = writeln!(s, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{v:.1}</text>", px(v), pad + size + 14.0);
        let _ = writeln!(s, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\">{v:.1}</text>", pad - 4.0, py(v) + 4.0);
    }
    let _ = writeln!(s, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">Q (V)</text>", pad + size / 2.0, pad + size + 30.0);
    let _ = writeln!(s, "<text x=\"12\" y=\"{:.1}\" transform=\"rotate(-90 12 {:.1})\" text-anchor=\"middle\">QB (V)</text>", pad + size / 2.0, pad + size / 2.0);
    let _ = writeln!(s, "<text x=\"{pad}\" y=\"20\">read butterfly, {label}: half-cell 0 blue, half-cell 1 red</text>\n</svg>");
    s
}
