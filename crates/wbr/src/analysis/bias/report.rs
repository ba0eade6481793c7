//! The part's tables (write.tsv, leak.tsv, options.tsv, read.tsv), plots and section, every
//! number from the runs.

use std::fmt::Write as _;

use super::cells::{self, VARIANTS};
use super::leak::{self, LeakCell, Split};
use super::margins::Worst;
use super::read::{self, PartsA, PartsB, TimingB};
use super::write::{self, Write1};
use super::{VDD, predictions};
use crate::analysis::{Ctx, PartOut};
use crate::plot::{self, Series};
use crate::spec::table::Row;

/// The writes of one variant at one corner and temperature, one per `write::VBBS`.
pub struct WriteRow {
    pub corner: String,
    pub temp: i32,
    pub variant: &'static str,
    pub w: Vec<Write1>,
}

pub struct Report {
    /// Per corner: the split of every cell of `lcells`.
    pub leaks: Vec<(String, Vec<Split>)>,
    pub lcells: Vec<LeakCell>,
    pub writes: Vec<WriteRow>,
    pub a: PartsA,
    pub tb: Vec<TimingB>,
    pub b: Vec<PartsB>,
    /// Per variant, in `VARIANTS` order.
    pub worst: Vec<Worst>,
    pub wire_ff: f64,
    pub full: bool,
    pub secs: f64,
}

/// Three significant digits.
pub fn sig(x: f64) -> String {
    if x == 0.0 || !x.is_finite() {
        return format!("{x}");
    }
    let d = (2 - x.abs().log10().floor() as i32).max(0) as usize;
    format!("{x:.d$}")
}

const PA: f64 = 1e12;
/// The table's row hold_leak: its limit and its corners.
fn hold_leak_row() -> Result<Row, String> {
    crate::spec::table::committed_row("hold_leak")
}

/// The process corners at which the table's row hold_leak is measured (its labels `<corner>_100C`).
pub fn row_corners() -> Result<Vec<String>, String> {
    let row = hold_leak_row()?;
    let mut v: Vec<String> = vec![];
    if let crate::spec::corners::Corners::Set { labels, .. } = &row.corners {
        for l in labels {
            let c = l.split('_').next().unwrap_or("").to_string();
            if !v.contains(&c) {
                v.push(c);
            }
        }
    }
    Ok(v)
}

impl Report {
    fn leak(&self, corner: &str, variant: &str, vbb: f64) -> Split {
        let i = self.lcells.iter().position(|c| c.variant.key == variant && c.vbb == vbb).expect("every variant at every VBB");
        self.leaks.iter().find(|(c, _)| c == corner).expect("every corner").1[i]
    }
    /// hold_leak ratio (VBB -0.4 over VBB 0) of a variant at a corner.
    fn ratio(&self, corner: &str, variant: &str) -> f64 {
        self.leak(corner, variant, -0.4).total / self.leak(corner, variant, 0.0).total
    }
    /// The corner of the largest ratio of a variant, and the ratio.
    fn worst_ratio(&self, variant: &str) -> (String, f64) {
        self.worst_ratio_of(variant, &self.corners())
    }
    /// The same over `corners` only.
    fn worst_ratio_of(&self, variant: &str, corners: &[String]) -> (String, f64) {
        corners.iter().map(|c| (c.clone(), self.ratio(c, variant))).fold((String::new(), f64::NEG_INFINITY), |a, b| if b.1 > a.1 { b } else { a })
    }
    fn write(&self, corner: &str, temp: i32, variant: &str) -> Option<&WriteRow> {
        self.writes.iter().find(|w| w.corner == corner && w.temp == temp && w.variant == variant)
    }
    fn corners(&self) -> Vec<String> {
        self.leaks.iter().map(|(c, _)| c.clone()).collect()
    }
}

/// `a to b`, or `a` when they print alike, with `d` decimals.
fn span_txt(s: (f64, f64), d: usize) -> String {
    let (a, b) = (format!("{:.d$}", s.0), format!("{:.d$}", s.1));
    if a == b { a } else { format!("{a} to {b}") }
}

fn fmt_t(t: Option<f64>) -> String {
    t.map(|x| format!("{x:.0}")).unwrap_or_else(|| format!("> {}", write::STOP_PS as f64 - write::wl50_ps()))
}

fn save(c: &Ctx, file: &str, text: &str) -> Result<(), String> {
    std::fs::write(c.out.join(file), text).map_err(|e| format!("cannot write {file}: {e}"))
}

pub fn write(c: &Ctx, r: &Report) -> Result<PartOut, String> {
    let brief = VARIANTS[0].key;
    let mut md = String::from("## The array under bias\n\n");
    let _ = writeln!(
        md,
        "The brief's cell (and four options for its pull-ups) simulated in plain ngspice decks under `bias/`: hold leakage split by device at 100 °C, \
the write time under reverse bias, the cell margins of each option (the bit cell's own margins bench), and a read cycle at tt built from its parts \
({} form).\n",
        if r.full { "long" } else { "short" }
    );
    println!("bias: simulated in {:.0} s on {} jobs", r.secs, c.jobs);

    // ---------------------------------------------------------------- leakage
    let mut tsv = String::from("corner\tvariant\tvbb_V\ttotal_pA\tpu_off_pA\tpd_off_pA\tpass_gates_pA\tnwell_pA\tother_pA\tpd_channel_pA\tpd_body_pA\tpwell_pA\n");
    for (corner, splits) in &r.leaks {
        for (cell, s) in r.lcells.iter().zip(splits) {
            let _ = writeln!(
                tsv,
                "{corner}\t{}\t{}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}",
                cell.variant.key,
                cell.vbb,
                s.total * PA,
                s.pu_off * PA,
                s.pd_off * PA,
                s.pg * PA,
                s.nw * PA,
                s.other * PA,
                s.pd_channel * PA,
                s.pd_body * PA,
                s.pwell * PA
            );
        }
    }
    save(c, "leak.tsv", &tsv)?;
    let _ = writeln!(md, "### Which device leaks: the brief's cell in hold at {} °C\n", leak::TEMP);
    let _ = writeln!(
        md,
        "One DC operating point per corner (`bias/leak_<corner>/deck.spice`, `gmin` 1e-18): the cell holds Q = 1, WL = 0, BL = BLB = VDD, and a 0 V ammeter on every \
transistor terminal that meets a rail splits what the supplies deliver (VDD, the pull-ups' n-well, BL, BLB) by the device that carries it. pA per cell \
(`bias/leak.tsv`); `other` is the total less the parts; the p-well column is what the cell returns into VBB (the pump's load), not part of the total.\n"
    );
    let names: Vec<&str> = Split::default().parts().iter().map(|p| p.0).collect();
    let _ = writeln!(md, "| corner | VBB (V) | total | {} | pull-up share | p-well |", names.join(" | "));
    let _ = writeln!(md, "|---|--:|--:|{}--:|--:|", "--:|".repeat(names.len()));
    for corner in r.corners() {
        for vbb in leak::VBBS {
            let s = r.leak(&corner, brief, vbb);
            let parts: Vec<String> = s.parts().iter().map(|p| sig(p.1 * PA)).collect();
            let _ = writeln!(md, "| {corner} | {vbb} | {} | {} | {:.1} % | {} |", sig(s.total * PA), parts.join(" | "), 100.0 * s.pu_off / s.total, sig(s.pwell * PA));
        }
    }
    // what the bias does, over the corners
    let corners = r.corners();
    let span = |f: &dyn Fn(&str) -> f64| -> (f64, f64) { corners.iter().map(|k| f(k)).fold((f64::INFINITY, f64::NEG_INFINITY), |a, x| (a.0.min(x), a.1.max(x))) };
    let share0 = span(&|k| r.leak(k, brief, 0.0).pu_off / r.leak(k, brief, 0.0).total);
    let nf = |k: &str, v: f64| {
        let s = r.leak(k, brief, v);
        s.pd_off + s.pg
    };
    let ncut = span(&|k| nf(k, 0.0) / nf(k, -0.4));
    let pgcut = span(&|k| r.leak(k, brief, 0.0).pg / r.leak(k, brief, -0.4).pg);
    let pumove = span(&|k| r.leak(k, brief, -0.4).pu_off / r.leak(k, brief, 0.0).pu_off);
    let floor = span(&|k| {
        let (s0, s4) = (r.leak(k, brief, 0.0), r.leak(k, brief, -0.4));
        (s4.total - s4.pd_off - s4.pg) / s0.total
    });
    let (wc, wr) = r.worst_ratio(brief);
    // the floor against the row's own limit (spec/table.tsv), not a copy of it
    let row = hold_leak_row()?;
    let limit = row.op.describe(&row.unit);
    let meets = |x: f64| row.op.passes(x) == Some(true);
    let verdict = if !meets(floor.0) {
        format!("with this cell the stretch row hold_leak ({limit}) cannot be met by p-well bias at any corner; it needs the pull-up's leakage cut (below)")
    } else if !meets(floor.1) {
        format!("with this cell p-well bias alone cannot meet the stretch row hold_leak ({limit}) at every corner")
    } else {
        format!("p-well bias could meet the stretch row hold_leak ({limit}) only if it cut the nfets' part far enough")
    };
    let _ = writeln!(
        md,
        "\nAt VBB = 0 the off pull-up MPU1 (pfet_01v8_lvt, L 0.35 um, in the n-well at VDD) carries {} % of the cell's hold current over the {} corners. \
The p-well bias reaches only the nfets: from VBB = 0 to -0.4 V their part (off pull-down and pass gates) falls {} times (the pass gates alone {} times), \
while the pull-up's current moves by a factor {}. \
hold_leak (total at VBB -0.4 V over VBB 0): {:.3} at tt, {:.3} at the worst corner ({wc}). Even a bias that removed every nfet's leakage would leave the ratio at \
{}: {verdict}. What the pump sinks from the p-well rises with the bias: {} pA per cell at VBB 0, {} pA at -0.4 V, {} pA at -0.5 V (tt; junctions into the pumped well).\n",
        span_txt((100.0 * share0.0, 100.0 * share0.1), 1),
        corners.len(),
        span_txt(ncut, 2),
        span_txt(pgcut, 2),
        span_txt(pumove, 4),
        r.ratio("tt", brief),
        wr,
        span_txt(floor, 3),
        sig(r.leak("tt", brief, 0.0).pwell * PA),
        sig(r.leak("tt", brief, -0.4).pwell * PA),
        sig(r.leak("tt", brief, -0.5).pwell * PA)
    );
    // plot: log10 pA by device against corner
    let ci = |k: &str| corners.iter().position(|x| x == k).unwrap_or(0) as f64 + 1.0;
    let mut series = vec![];
    type Pick = fn(&Split) -> f64;
    let picks: [(&str, Pick, f64); 5] = [
        ("pull-up off, VBB 0", |s| s.pu_off, 0.0),
        ("pull-down off, VBB 0", |s| s.pd_off, 0.0),
        ("pull-down off, -0.4", |s| s.pd_off, -0.4),
        ("pass gates, VBB 0", |s| s.pg, 0.0),
        ("pass gates, -0.4", |s| s.pg, -0.4),
    ];
    for (name, f, vbb) in picks {
        series.push(Series { name: name.into(), points: corners.iter().map(|k| (ci(k), (f(&r.leak(k, brief, vbb)) * PA).max(1e-3).log10())).collect() });
    }
    let xl = corners.iter().enumerate().map(|(i, k)| format!("{} {k}", i + 1)).collect::<Vec<_>>().join(", ");
    save(c, "leak_by_device.svg", &plot::lines(&format!("hold leakage by device, {} °C", leak::TEMP), &format!("corner ({xl})"), "log10 current (pA)", &series))?;
    let _ = writeln!(md, "![hold leakage by device against corner](bias/leak_by_device.svg)\n");

    // ---------------------------------------------------------------- options
    let fs_cold = |v: &str| r.write("fs", -30, v).and_then(|w| w.w.get(2)).and_then(|w| w.t_ps);
    let mut otsv = String::from(
        "variant\tabout\tleak_tt_vbb0_pA\tleak_tt_vbb-0.4_pA\tratio_tt\tworst_corner\tleak_worst_vbb0_pA\tleak_worst_vbb-0.4_pA\tratio_worst\trow_worst_corner\tratio_row_worst\tread_snm_mV\tread_point\thold_snm_mV\thold_point\twrite_margin_mV\twrite_point\tt_write_fs_-30C_vbb-0.5_ps\tmargin_points\n",
    );
    let _ = writeln!(md, "### Options against the pull-up's leakage\n");
    let _ = writeln!(
        md,
        "Each option changes only the two pull-ups of the schematic cell. Leakage at {} °C as above (pA per cell; ratio = VBB -0.4 V over VBB 0; the worst corner is \
the one of the largest ratio); margins (mV) are the least over the points the bit cell's margins bench ran on each option's netlist (`bias/margins/<option>/`: {}), \
with the point; write time at fs, -30 °C, VBB -0.5 V from the write transients below (`bias/options.tsv`).\n",
        leak::TEMP,
        if r.full { "every corner, -30/27/100 °C, VBB 0/-0.4/-0.5" } else { "sf at -30 and 100 °C, VBB 0, and fs at -30 and 100 °C, VBB -0.5 V: where the long form finds every option's least read SNM and write margin" }
    );
    let row_corners: Vec<String> = row_corners()?.into_iter().filter(|k| r.corners().contains(k)).collect();
    let _ = writeln!(md, "| option | tt: VBB 0 | VBB -0.4 | ratio | worst corner | VBB 0 | VBB -0.4 | ratio | ratio, worst of {} (the row's corners) | read SNM | hold SNM | write margin | write time fs -30 °C, -0.5 V (ps) |", row_corners.join(" "));
    let _ = writeln!(md, "|---|--:|--:|--:|---|--:|--:|--:|--:|--:|--:|--:|--:|");
    let fig = |x: &Option<(f64, String)>| x.as_ref().map(|(v, p)| (format!("{v:.1}"), p.clone())).unwrap_or(("-".into(), "-".into()));
    for (v, w) in VARIANTS.iter().zip(&r.worst) {
        let (t0, t4) = (r.leak("tt", v.key, 0.0).total, r.leak("tt", v.key, -0.4).total);
        let (wc, wr) = r.worst_ratio(v.key);
        let (w0, w4) = (r.leak(&wc, v.key, 0.0).total, r.leak(&wc, v.key, -0.4).total);
        let (rs, rp) = fig(&w.read);
        let (hs, hp) = fig(&w.hold);
        let (ws, wp) = fig(&w.write);
        let tw = fs_cold(v.key);
        let (rc, rr) = r.worst_ratio_of(v.key, &row_corners);
        let _ = writeln!(
            otsv,
            "{}\t{}\t{:.4}\t{:.4}\t{:.4}\t{wc}\t{:.4}\t{:.4}\t{wr:.4}\t{rc}\t{rr:.4}\t{rs}\t{rp}\t{hs}\t{hp}\t{ws}\t{wp}\t{}\t{}",
            v.key,
            v.about,
            t0 * PA,
            t4 * PA,
            t4 / t0,
            w0 * PA,
            w4 * PA,
            tw.map(|x| format!("{x:.1}")).unwrap_or("-".into()),
            w.points
        );
        let _ = writeln!(
            md,
            "| {} | {} | {} | {:.3} | {wc} | {} | {} | {wr:.3} | {rr:.3} ({rc}) | {rs} ({rp}) | {hs} ({hp}) | {ws} ({wp}) | {} |",
            v.about,
            sig(t0 * PA),
            sig(t4 * PA),
            t4 / t0,
            sig(w0 * PA),
            sig(w4 * PA),
            tw.map(|x| format!("{x:.0}")).unwrap_or("-".into())
        );
    }
    save(c, "options.tsv", &otsv)?;
    for (v, w) in VARIANTS.iter().zip(&r.worst) {
        if !w.disagree.is_empty() {
            let list: Vec<String> = w.disagree.iter().map(|(p, f, a, b)| format!("{f} at {p}, {a:.1} against {b:.1} mV")).collect();
            let _ = writeln!(md, "\nThe margins bench's two methods disagreed beyond its tolerance on {}: {} (the primary figure is used above).", v.about, list.join("; "));
        }
    }
    // the option of the least worst-corner ratio: what is left at its worst corner
    let best = VARIANTS.iter().map(|v| (v, r.worst_ratio(v.key))).fold(None::<(&cells::Variant, (String, f64))>, |a, b| if a.as_ref().is_none_or(|a| b.1.1 < a.1.1) { Some(b) } else { a });
    if let Some((v, (wc, wr))) = best {
        let (s0, s4) = (r.leak(&wc, v.key, 0.0), r.leak(&wc, v.key, -0.4));
        let _ = writeln!(
            md,
            "\nThe least worst-corner ratio: {}, {wr:.3} at {wc} ({:.3} at tt). There, of {} pA per cell at VBB -0.4 V, the pull-up still carries {}, the n-well junctions {}, \
the off pull-down {} (its channel {}, its body into the p-well {}), the pass gates {}; at VBB 0 the pull-up carried {:.1} % of {} pA.\n",
            v.about,
            r.ratio("tt", v.key),
            sig(s4.total * PA),
            sig(s4.pu_off * PA),
            sig(s4.nw * PA),
            sig(s4.pd_off * PA),
            sig(s4.pd_channel * PA),
            sig(s4.pd_body * PA),
            sig(s4.pg * PA),
            100.0 * s0.pu_off / s0.total,
            sig(s0.total * PA)
        );
    }
    if let Some(nv) = VARIANTS.iter().find(|v| v.nw != 0.0) {
        let s = r.leak("tt", nv.key, 0.0);
        let (wc, _) = r.worst_ratio(nv.key);
        let sw = r.leak(&wc, nv.key, 0.0);
        let _ = writeln!(
            md,
            "\nN-well bias (option {}): the pull-ups' body at {:.1} V. What it needs: a rail {} V above VDD (a positive charge pump or a separate supply), loaded by the n-well's \
junction current ({} pA per cell at tt, {} pA at {wc} from the pfets' body junctions in this deck; the deep n-well's own junctions come on top); and a pin of its own for \
the array's n-wells, which run out to the n-well ring over the deep n-well that isolates the p-well, all tied to VDD today: ring and deep n-well move with it, the p-well to \
deep n-well junction then at up to {:.1} V reverse (VBB -0.5 V). At +{} V it cuts the pull-up's leakage {:.2} times at tt, and the cell stays pull-up dominated.\n",
            nv.key,
            VDD + nv.nw,
            nv.nw,
            sig(s.nw * PA),
            sig(sw.nw * PA),
            VDD + nv.nw + 0.5,
            nv.nw,
            r.leak("tt", brief, 0.0).pu_off / s.pu_off
        );
    }

    // ---------------------------------------------------------------- write
    let mut wtsv = String::from("corner\ttemp_C\tvariant\tvbb_V\tt_write_ps\twritten_in_1.5ns_pulse\n");
    for w in &r.writes {
        for (vbb, x) in write::VBBS.iter().zip(&w.w) {
            let _ = writeln!(wtsv, "{}\t{}\t{}\t{vbb}\t{}\t{}", w.corner, w.temp, w.variant, x.t_ps.map(|t| format!("{t:.1}")).unwrap_or("NaN".into()), if x.in_pulse { 1 } else { 0 });
        }
    }
    save(c, "write.tsv", &wtsv)?;
    let _ = writeln!(md, "### Cold write under reverse bias\n");
    let _ = writeln!(
        md,
        "One cell holding Q = 1, BL already driven to 0 and BLB to VDD (ideal sources behind the array bench's {} ohm switch, {} fF each), then WL rises in 50 ps \
(`bias/write_<corner>/deck.spice`). Write time: WL at 50 % to Q = QB, ps; beside each cell a twin whose WL is the array bench's {:.1} ns pulse, written or not at the end \
(`bias/write.tsv`). The brief's cell:\n",
        write::R_DRV,
        write::C_BL_FF,
        write::WL_PULSE_PS as f64 / 1e3
    );
    let _ = writeln!(md, "| corner | T (°C) | VBB 0 | VBB -0.4 | VBB -0.5 | slower at -0.4 | slower at -0.5 | written in the 1.5 ns pulse (0 / -0.4 / -0.5) |");
    let _ = writeln!(md, "|---|--:|--:|--:|--:|--:|--:|---|");
    let reference = r.write("tt", 27, brief).and_then(|w| w.w[0].t_ps);
    let mut wseries = vec![];
    for w in r.writes.iter().filter(|w| w.variant == brief) {
        let t: Vec<Option<f64>> = w.w.iter().map(|x| x.t_ps).collect();
        let ratio = |k: usize| match (t[k], t[0]) {
            (Some(a), Some(b)) => format!("{:.2}x", a / b),
            _ => "-".into(),
        };
        let yes: Vec<&str> = w.w.iter().map(|x| if x.in_pulse { "yes" } else { "NO" }).collect();
        let _ = writeln!(md, "| {} | {} | {} | {} | {} | {} | {} | {} |", w.corner, w.temp, fmt_t(t[0]), fmt_t(t[1]), fmt_t(t[2]), ratio(1), ratio(2), yes.join(" / "));
        wseries.push(Series { name: format!("{} {} °C", w.corner, w.temp), points: write::VBBS.iter().zip(&t).filter_map(|(v, x)| x.map(|x| (*v, x))).collect() });
    }
    let mine: Vec<&WriteRow> = r.writes.iter().filter(|w| w.variant == brief).collect();
    let slowest = mine.iter().flat_map(|w| w.w.iter().map(move |x| (w, x))).filter_map(|(w, x)| x.t_ps.map(|t| (*w, t))).fold(None::<(&WriteRow, f64)>, |a, b| if a.is_none_or(|a| b.1 > a.1) { Some(b) } else { a });
    let all_in = r.writes.iter().filter(|w| w.variant == brief).all(|w| w.w.iter().all(|x| x.in_pulse));
    if let (Some(refr), Some((sw, st))) = (reference, slowest) {
        let _ = writeln!(
            md,
            "\nThe slowest write of the brief's cell in the table: {st:.0} ps at {} {} °C ({:.2}x tt 27 °C at VBB 0, {refr:.0} ps), {:.0} % of the 1.5 ns word-line pulse. \
{}\n",
            sw.corner,
            sw.temp,
            st / refr,
            100.0 * st / write::WL_PULSE_PS as f64,
            if all_in { "Every write, at every VBB, completes within the array bench's pulse." } else { "NOT every write completes within the array bench's pulse (see the table)." }
        );
    }
    save(c, "write_vs_vbb.svg", &plot::lines("write time of the brief's cell", "VBB (V)", "WL 50 % to Q = QB (ps)", &wseries))?;
    let _ = writeln!(md, "![write time against VBB](bias/write_vs_vbb.svg)\n");
    if let Some(wd) = r.worst.first().and_then(|w| w.write.clone()) {
        let _ = writeln!(md, "For the DC picture: the least write margin (the margins bench's DC write trip) of the brief's cell over the points run is {:.1} mV at {}.\n", wd.0, wd.1);
    }

    // ---------------------------------------------------------------- read
    let _ = writeln!(md, "### Read cycle at tt, {} °C\n", read::TEMP);
    let _ = writeln!(
        md,
        "Assumed periphery (all L 0.35 um; `bias/read_a`, `bias/read_b`): the word line driven by an inverter (pfet_01v8_lvt W {} um, nfet_01v8_lvt W {} um) from an ideal \
50 ps edge, loaded by the row's {} cells and {:.1} fF of wire ({} fF/um over the drawn cell's width); bit lines {} fF each, precharged by two pfet_01v8_lvt W {} um and an \
equaliser; a latch sense amplifier (nfet W {}, pfet W {}, footer W {} um, pfet isolation W {} um, each output buffered into 5 fF) on the bit lines; ideal self-timing: SAE fires \
and the word line is turned off when the differential reaches the amplifier's offset plus margin ({} mV), precharge starts when the amplifier has resolved and the word line \
is at 10 % of VDD. Deck A measures the parts with fixed timing (the sense time with ideal inputs at the target differential); deck B runs the read at A's timings and \
measures the precharge (from its enable until both bit lines are back, and stay, within {} mV of VDD). Cycle = WL rise + bit line + max(sense, WL fall) + precharge; address decoding before the driver is not \
included. ps:\n",
        read::DRV_WP,
        read::DRV_WN,
        read::ROWS,
        r.wire_ff,
        read::WIRE_FF_PER_UM,
        read::C_BL_FF,
        read::PRE_W,
        read::SA_WN,
        read::SA_WP,
        read::SA_WF,
        read::SA_WI,
        read::TARGETS_MV.map(|x| format!("{x:.0}")).join(" or "),
        read::PRE_TOL_MV
    );
    let mut rtsv = String::from("vbb_V\ttarget_mV\twl_rise_ps\tbitline_ps\tsense_ps\twl_fall_ps\tprecharge_ps\tcycle_ps\tdv_at_sae_mV\tbl_lift_mV\tbl_swing_mV\tread_ok\n");
    let _ = writeln!(md, "| VBB (V) | SAE at (mV) | WL rise | bit line | sense | WL fall | precharge | cycle | differential at SAE (mV) | BL above VDD at WL on (mV) | BL swing (mV) | read right |");
    let _ = writeln!(md, "|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|---|");
    let mut worst_cycle: Option<(f64, usize)> = None;
    for (i, (x, b)) in r.tb.iter().zip(&r.b).enumerate() {
        let a = &r.a;
        let (j, m) = (x.vbb, x.target);
        let cyc = a.wl_rise[j] + a.bitline[j][m] + a.sense[m].max(a.wl_fall[j]) + b.pre;
        let line = [a.wl_rise[j], a.bitline[j][m], a.sense[m], a.wl_fall[j], b.pre, cyc];
        let _ = writeln!(
            rtsv,
            "{}\t{}\t{}\t{:.2}\t{:.2}\t{:.2}\t{}",
            read::VBBS[j],
            read::TARGETS_MV[m],
            line.iter().map(|v| format!("{v:.1}")).collect::<Vec<_>>().join("\t"),
            b.dv_at_sae * 1e3,
            b.lift * 1e3,
            b.swing * 1e3,
            if b.ok { 1 } else { 0 }
        );
        let _ = writeln!(
            md,
            "| {} | {:.0} | {} | {:.1} | {:.1} | {:.1} | {} |",
            read::VBBS[j],
            read::TARGETS_MV[m],
            line.iter().map(|v| format!("{v:.0}")).collect::<Vec<_>>().join(" | "),
            b.dv_at_sae * 1e3,
            b.lift * 1e3,
            b.swing * 1e3,
            if b.ok { "yes" } else { "NO" }
        );
        if read::TARGETS_MV[m] == *read::TARGETS_MV.last().expect("targets") && worst_cycle.is_none_or(|w| cyc > w.0) {
            worst_cycle = Some((cyc, i));
        }
    }
    save(c, "read.tsv", &rtsv)?;
    let (cycle_ps, wi) = worst_cycle.ok_or("read: no cycle")?;
    let wx = r.tb[wi];
    let rs: Vec<Series> = r.a.dv.iter().enumerate().map(|(j, pts)| Series { name: format!("VBB {}", read::VBBS[j]), points: pts.iter().filter(|p| p.0 <= 1500.0).map(|&(t, d)| (t, d * 1e3)).collect() }).collect();
    save(c, "read_dv.svg", &plot::lines("read: bit-line differential, tt 27 °C", "time (ps), WL driver input falls at 425", "BLB - BL (mV)", &rs))?;
    let ok_all = r.b.iter().all(|b| b.ok);
    let lift = r.b.iter().map(|b| b.lift * 1e3).fold((f64::INFINITY, f64::NEG_INFINITY), |a, x| (a.0.min(x), a.1.max(x)));
    let _ = writeln!(
        md,
        "\nAs the precharge gates turn off, the charge of their channels lifts both bit lines {} mV above VDD before the word line rises (common to both lines; \
the read is differential); the latch's isolation gates kick them again as SAE rises, which the differential at SAE includes. Precharge time counts until both lines are \
back within {} mV of VDD, from above or below.",
        span_txt(lift, 0),
        read::PRE_TOL_MV
    );
    let _ = writeln!(
        md,
        "\n![bit-line differential while reading](bias/read_dv.svg)\n\nRead cycle estimate at tt, {} °C, SAE at {} mV: {:.2} ns at worst (VBB {} V), against the stretch row read_cycle <= 5 ns. \
{}\n",
        read::TEMP,
        read::TARGETS_MV[wx.target],
        cycle_ps / 1e3,
        read::VBBS[wx.vbb],
        if ok_all { "In deck B every column read its cell right and no cell flipped." } else { "In deck B a column read WRONG or its cell flipped (see the table)." }
    );

    // ---------------------------------------------------------------- predictions
    let how_leak = format!("the brief's cell, hold current (VDD + n-well + bit lines) at VBB -0.4 V over VBB 0, 100 °C, DC operating point, worst of {} ({wc})", corners.join(" "));
    let how_read = format!(
        "tt 27 °C, WL rise + bit line to {} mV on 20 fF + max(latch sense, WL fall) + precharge, assumed periphery, worst VBB ({} V) of 0/-0.4/-0.5",
        read::TARGETS_MV[wx.target],
        read::VBBS[wx.vbb]
    );
    let p = predictions((wr, &how_leak), (cycle_ps / 1e3, &how_read));
    let _ = writeln!(md, "Predictions: hold_leak {:.3} (ratio; the brief's cell, worst corner {wc}); read_cycle {:.2} ns (tt).\n", wr, cycle_ps / 1e3);
    // the read_cycle prediction is the time of a read that worked (every file is written)
    reads_right(&r.tb, &r.b)?;
    Ok(PartOut { markdown: md, predictions: p })
}

/// Every column of deck B read its cell right and kept it: else the cycle it times is not a read.
pub fn reads_right(tb: &[TimingB], b: &[PartsB]) -> Result<(), String> {
    let wrong: Vec<String> = tb.iter().zip(b).filter(|(_, b)| !b.ok).map(|(x, _)| format!("VBB {} V, SAE at {} mV", read::VBBS[x.vbb], read::TARGETS_MV[x.target])).collect();
    if wrong.is_empty() {
        return Ok(());
    }
    Err(format!("read deck B: the column read wrong or its cell flipped at {}: no read cycle to predict", wrong.join("; ")))
}
