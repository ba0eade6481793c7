//! The generator tile's short report (published as `reports/pump.md`): the closed-loop figures
//! at every point beside their limits, schematic and extracted side by side; waveforms of the
//! pump-down, the start-up and the line step (small SVG plots); the open-loop pump; the trims;
//! the layout checks, the area and a picture; the cross-checks.
//!
//! Plots go to `<build>/report/*.svg` and are referenced as `vbbgen/<name>`, where
//! `make -C flow publish BLOCK=vbbgen PUBLISH=pump` puts them.

use std::fmt::Write;
use std::path::Path;

use super::bench as pb;
use crate::blocks::detector::report::{area, figure_table};
use crate::plot::{Series, lines};
use crate::spec::measure;
use crate::spec::table::Row;

/// Every other line of a wrdata file thinned to about `n` points: (t us, column c).
fn trace(path: &Path, c: usize, n: usize, scale: f64) -> Vec<(f64, f64)> {
    let Ok(w) = super::xcheck::wave(path) else { return vec![] };
    let step = (w.len() / n).max(1);
    w.iter().step_by(step).filter(|r| r.len() > c).map(|r| (r[0] * 1e6, r[c] * scale)).collect()
}

/// One plot of VBB against time from `<deck>_<point>/<file>`, every point and view.
fn wave_plot(build: &Path, out: &Path, deck: &str, file: &str, title: &str) -> Option<String> {
    let mut series = vec![];
    for view in ["pre", "post"] {
        let dir = build.join("bench").join(view);
        let Ok(rd) = std::fs::read_dir(&dir) else { continue };
        let mut names: Vec<String> = rd.filter_map(|e| e.ok()).map(|e| e.file_name().to_string_lossy().to_string()).filter(|n| n.starts_with(&format!("{deck}_"))).collect();
        names.sort();
        for n in names {
            let pts = trace(&dir.join(&n).join(file), 1, 400, 1e3);
            if !pts.is_empty() {
                series.push(Series { name: format!("{} {view}", n.trim_start_matches(&format!("{deck}_"))), points: pts });
            }
        }
    }
    if series.is_empty() {
        return None;
    }
    let svg = lines(title, "time (us)", "VBB (mV)", &series);
    let name = format!("{deck}.svg");
    std::fs::write(out.join(&name), svg).ok()?;
    Some(name)
}

fn tsv_rows(path: &Path) -> Vec<Vec<String>> {
    std::fs::read_to_string(path).map(|t| t.lines().map(|l| l.split('\t').map(String::from).collect()).collect()).unwrap_or_default()
}

/// The pump's load line: its output current at each held level, both views side by side.
fn open_loop(o: &mut String, build: &Path) {
    let views: Vec<(&str, Vec<Vec<String>>)> = ["pre", "post"].iter().map(|v| (*v, tsv_rows(&build.join("bench").join(v).join("loop/loop.tsv")))).filter(|(_, t)| t.len() > 1).collect();
    if views.is_empty() {
        return;
    }
    writeln!(
        o,
        "\n## Open loop: the pump's load line\n\nThe loop broken at OSC_ON (a bench source holds it high), the detector at its \
         deepest level, VBB held by a source at each level for {} us after the boost's enable has risen; the current the \
         pump takes out of the well, averaged over the last {} us of each hold, uA. The lowest VBB is where it changes sign.\n",
        pb::OPEN_HOLD_US,
        pb::OPEN_AVG_US
    )
    .unwrap();
    let levels: Vec<String> = pb::OPEN_LEVELS.iter().map(|v| format!("{v} V")).collect();
    writeln!(o, "| view | corner | {} |\n|---|---|{}|", levels.join(" | "), levels.iter().map(|_| "---:").collect::<Vec<_>>().join("|")).unwrap();
    for (view, t) in &views {
        let col = |name: &str| t[0].iter().position(|h| h == name);
        let (Some(c), Some(tp), Some(io)) = (col("corner"), col("temp"), col("iout_uA")) else { continue };
        for r in &t[1..] {
            // the pump's output counted positive (the source's current leaves it negative)
            let i: Vec<String> = r.get(io).map(|s| s.split(',').map(|x| x.parse::<f64>().map(|v| format!("{:.3}", -v)).unwrap_or_else(|_| x.to_string())).collect()).unwrap_or_default();
            writeln!(o, "| {view} | {} {} °C | {} |", r[c], r[tp], i.join(" | ")).unwrap();
        }
    }
}

pub fn markdown(build: &Path, rows: &[Row], title: &str) -> Result<String, String> {
    let m = measure::load(build)?;
    let out = build.join("report");
    std::fs::create_dir_all(&out).map_err(|e| format!("cannot create {}: {e}", out.display()))?;
    let d = super::Design::default();
    let pd = crate::blocks::pump::design::Design::default();
    let mut o = format!("# {title}\n\n");
    writeln!(
        o,
        "The back-bias generator in closed loop (the paper's Fig. 5): the NTD level detector drives OSC_ON, \
         which starts and stops a gated ring of {} lvt stages; NOR-latch clocks drive two cross-coupled negative \
         pump stages into the pumped p-well VBB, a keeper (flying capacitors {} x {} um) that runs whenever \
         OSC_ON is high and a boost ({} x {} um) that joins once OSC_ON has stayed high for a few microseconds \
         (an RC delay reset by OSC_ON low), with a {} x {} um MiM decap on the well. CFF ({} x {} um MiM, VBB \
         to VO) makes the detector fast: the pair's output VO answers VBB through its strings' time constant \
         of several microseconds, and without CFF the pump ran 100-170 mV past the trip before OSC_ON fell. \
         The load is the 16x16 array's p-well as extracted (its pw2dn junction and its cells' junctions in \
         hold, `bench::well_load`).\n",
        pd.ring_stages,
        pd.keeper.cf_w as f64 / 1e3,
        pd.keeper.cf_l as f64 / 1e3,
        pd.boost.cf_w as f64 / 1e3,
        pd.boost.cf_l as f64 / 1e3,
        pd.decap_w as f64 / 1e3,
        pd.decap_l as f64 / 1e3,
        d.cff_w as f64 / 1e3,
        d.cff_l as f64 / 1e3
    )
    .unwrap();
    writeln!(o, "![layout](vbbgen/layout.png)\n").unwrap();
    o += &crate::blocks::layout_report(build, rows, "vbbgen")?;
    area(&mut o, build, "vbbgen", "detector, pump and CFF: the generator's area, the stretch row gen_area");

    writeln!(
        o,
        "\n## Closed loop\n\nEach die trimmed once at 27 °C (TC code {}, the LVL code nearest -0.4 V by the detector's DC trim; \
         the same codes in both views). Pump-down: the loop at its deepest level, VBB 0 -> {} V from the stopped \
         pump. Ripple and level: VBB over {}..{} us after the same start, the trimmed codes. Line: from the same \
         start, VDD 1.2 -> 1.3 -> 1.1 V in 1 us steps from {} us after it, the mean over the last {} us of each {} us hold. Idle: VBB held {} mV past the DC trip, OSC_ON \
         low. Start-up: VDD from 0 in {} us.\n",
        crate::blocks::detector::design::TC_NOM,
        pb::PD_TARGET,
        pb::T_SETTLE_US,
        pb::T_SETTLE_US + pb::RIPPLE_WIN_US,
        pb::T_SETTLE_US,
        pb::LINE_HOLD_US / 2.0,
        pb::LINE_HOLD_US,
        pb::IDLE_PAST_V * 1e3,
        pb::STARTUP_RAMP_US
    )
    .unwrap();
    for (base, t, dg) in [
        ("pumpdown", "pump-down, 0 -> -0.4 V, us", 2),
        ("ripple", "regulated ripple, mV p-p", 2),
        ("vbbgen.track", "regulated VBB against its programmed line, mV", 1),
        ("vbbgen.line", "regulated VBB move, VDD 1.3 V against 1.1 V, mV", 1),
        ("vbbgen.idle", "idle current, oscillator gated off, uA", 3),
        ("vbbgen.startup", "start-up from VDD = 0, us", 1),
        ("vbbgen.startup_peak", "highest VBB while VDD comes up, mV", 0),
        ("vbbgen.reach", "lowest VBB open loop, V", 3),
        ("vbbgen.eff", "charge efficiency at -0.4 V, open loop", 3),
        ("vbbgen.ring_f", "ring frequency, OSC_ON high (schematic; the analysis' ring at L 3.6 um: 7.9-13.6 MHz over corners and temperatures), MHz", 2),
    ] {
        figure_table(&mut o, &m, rows, base, t, dg)?;
    }

    open_loop(&mut o, build);

    writeln!(o, "\n## Waveforms\n").unwrap();
    let (w0, w1) = pb::ripple_window();
    let ripple = format!("pump-down and regulation from the stopped state at {} us, the window {w0:.0}..{w1:.0} us", pb::T0_US);
    let s0 = pb::T0_US + pb::T_SETTLE_US;
    let steps = format!("line steps: VDD to 1.3 V at {s0:.0} us, to 1.1 V at {:.0} us", s0 + pb::LINE_RAMP_US + pb::LINE_HOLD_US);
    for (deck, file, t) in [
        ("pumpdown", "pumpdown.txt", "pump-down (deepest level)"),
        ("startup", "startup.txt", "start-up from VDD = 0"),
        ("ripple", "ripple.txt", ripple.as_str()),
        ("line", "line.txt", steps.as_str()),
    ] {
        if let Some(n) = wave_plot(build, &out, deck, file, t) {
            writeln!(o, "![{t}](vbbgen/{n})\n").unwrap();
        }
    }

    for view in ["pre", "post"] {
        let t = tsv_rows(&build.join("bench").join(view).join("loop/loop.tsv"));
        if t.len() < 2 {
            continue;
        }
        writeln!(o, "\n## Every figure, {view}\n").unwrap();
        writeln!(o, "| {} |\n|{}|", t[0].join(" | "), t[0].iter().map(|_| "---").collect::<Vec<_>>().join("|")).unwrap();
        for r in &t[1..] {
            writeln!(o, "| {} |", r.join(" | ")).unwrap();
        }
        if let Ok(tr) = std::fs::read_to_string(build.join("bench").join(view).join(pb::TRIM_FILE)) {
            writeln!(o, "\nTrims (corner, LVL code, DC trip at -30, 27, 100 °C):\n\n```\n{}```", tr).unwrap();
        }
    }

    writeln!(o, "\n## Cross-checks\n").unwrap();
    writeln!(o, "Second decks written another way (`wbr xcheck vbbgen`, see `blocks/vbbgen/xcheck.rs`): the pump-down from a charge model (the pump's output current at held levels, the well's capacitance from fast steps, the enable's delay), the loop's figures from Gear-integrated waveforms read in Rust, the idle current from a transient hold.\n").unwrap();
    for view in ["pre", "post"] {
        let t = tsv_rows(&build.join("xcheck").join(view).join("xcheck.tsv"));
        if t.len() < 2 {
            continue;
        }
        writeln!(o, "| {} |\n|{}|", t[0].join(" | "), t[0].iter().map(|_| "---").collect::<Vec<_>>().join("|")).unwrap();
        for r in &t[1..] {
            writeln!(o, "| {} |", r.join(" | ")).unwrap();
        }
        o.push('\n');
    }
    Ok(o)
}
