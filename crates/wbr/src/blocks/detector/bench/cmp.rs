//! The comparator deck: one corner, one temperature, TC_NOM at its trimmed LVL code (from the
//! trim-and-trip deck). Thresholds: VBB swept down (OSC_ON falls: the trip) and up (OSC_ON
//! rises) in 1 mV steps; hysteresis = up - down; offset = VO - VR at the last point before the
//! downward edge (VR as the comparator sees it while OSC_ON is high). Delays: VBB stepped from
//! trip + 10 mV to trip - 10 mV (10 ns edges) and back, to OSC_ON at VDD/2, both edges; a
//! second crossing within the step's window is chatter, reported beside the delay. Schematic
//! view only: the comparator alone (`det_cmp`) on its own ideal supply, VO and VR forced at the
//! pair's idle operating point, its supply current at leakage-level gmin.
//!
//! Results lines: `dn <V>`, `up <V>`, `offset <V>`, `vr0 <V>` (VR before the step: a transient
//! started on a spurious operating point shows here), `fall <s> <second s>`, `rise <s> <second s>`,
//! `icmp <uA>`.

use std::fmt::Write;

use super::deck::{self, Setup, echo};
use super::dut::{self, Dut};

/// VBB overdrive of the delay step, V, either side of the trip.
pub const STEP_V: f64 = 0.010;
/// Window of the threshold sweeps around the trip (from the 1 mV sweeps of the trim-and-trip
/// deck, within 0.5 mV), V, and their step, mV: the hysteresis is 1-2 mV.
const WINDOW: f64 = 0.006;
const STEP_MV: f64 = 0.1;
/// Delay step times, us: down at T1, back up at T2, end at T3; 10 ns edges.
pub const T1_US: f64 = 2.0;
pub const T2_US: f64 = 42.0;
pub const T3_US: f64 = 82.0;
const EDGE_NS: f64 = 10.0;
/// Attempts at a transient that starts on a sound operating point.
const TRAN_TRIES: usize = 4;
/// Largest transient step, ns.
const TSTEP_NS: f64 = 50.0;

/// The comparator alone: its part of the schematic and the forced inputs.
pub struct Alone<'a> {
    pub cmp: &'a Dut,
    pub vo: f64,
    pub vr: f64,
}

/// VBB waveform of the delay step around trip `t` (V).
pub fn vbb_pwl(t: f64) -> String {
    let (hi, lo) = (t + STEP_V, t - STEP_V);
    let e = EDGE_NS / 1e3;
    format!("pwl(0 {hi:.4} {T1_US}u {hi:.4} {}u {lo:.4} {T2_US}u {lo:.4} {}u {hi:.4})", T1_US + e, T2_US + e)
}

pub fn deck(s: &Setup, d: &Dut, trip: f64, alone: Option<Alone>) -> String {
    let mut o = deck::header(s);
    o += &deck::circuit(s, d);
    if let Some(a) = &alone {
        let _ = writeln!(o, "*** the comparator alone on its own supply, VO and VR forced at the pair's idle point");
        let _ = writeln!(o, "Vddc vddc 0 {}\nVvo vo_f 0 {:.6}\nVvr vr_f 0 {:.6}", s.vdd, a.vo, a.vr);
        o += &a.cmp.instance("Xcmp");
        o.push('\n');
    }
    let half = s.vdd / 2.0;
    let osc = dut::OSC;
    o += &deck::control_start();
    let names: Vec<String> = deck::SWEEP_VARS.iter().chain(["dn", "at", "off", "up", "d1", "d2", "e1", "e2", "icmp", "vr0"].iter()).map(|v| v.to_string()).collect();
    deck::declare(&mut o, &names);
    let (a, b) = (trip + WINDOW, trip - WINDOW);
    let st = STEP_MV / 1e3;
    let _ = writeln!(o, "* ---- thresholds: VBB down, then up, {STEP_MV} mV steps");
    deck::sweep_edge(&mut o, "dn", &format!("{a:.5}"), &format!("{b:.5}"), st, deck::Dir::Down, s.vdd, false);
    echo(&mut o, "dn $&dn");
    let _ = writeln!(o, "* offset: VO - VR at the last point before the edge (the edge lies mid-step)");
    let _ = writeln!(o, "let at = dn + {}\nlet off = 1\nmeas dc vox find v(vo) at=$&at\nmeas dc vrx find v(vr) at=$&at\nlet off = vox - vrx", st / 2.0);
    echo(&mut o, "offset $&off");
    deck::sweep_edge(&mut o, "up", &format!("{b:.5}"), &format!("{a:.5}"), st, deck::Dir::Up, s.vdd, false);
    echo(&mut o, "up $&up");
    let _ = writeln!(o, "* ---- delays: VBB {} mV either side of the trip", STEP_V * 1e3);
    // the tap just before the step: a start from a spurious operating point shows here, and the
    // transient is run again at the next gmin
    let _ = writeln!(o, "let ka = 0\nwhile ka < {}", TRAN_TRIES);
    let _ = writeln!(o, "  let gm = {:e}", deck::GMINS[0]);
    for (k, g) in deck::GMINS.iter().enumerate().take(TRAN_TRIES).skip(1) {
        let _ = writeln!(o, "  if ka eq {k}\n    let gm = {g:e}\n  end");
    }
    let _ = writeln!(o, "  option gmin=$&gm\n  tran {TSTEP_NS}n {T3_US}u");
    let _ = writeln!(o, "  let vr0 = 0\n  meas tran vr0 find v(vr) at={}u", T1_US * 0.95);
    let _ = writeln!(o, "  if vr0 >= {}\n    break\n  end\n  let ka = ka + 1\nend", deck::VR_SANE);
    let _ = writeln!(o, "option gmin={:e}", deck::GMINS[0]);
    echo(&mut o, "vr0 $&vr0");
    for (edge, t0, t1) in [("fall", T1_US, T2_US), ("rise", T2_US, T3_US)] {
        let _ = writeln!(o, "let d1 = 1\nlet d2 = 1");
        let _ = writeln!(o, "meas tran d1 when v({osc}) = {half} {edge}=1 td={t0}u");
        let _ = writeln!(o, "meas tran d2 when v({osc}) = {half} {edge}=2 td={t0}u");
        let _ = writeln!(o, "let e1 = d1 - {t0}e-6\nlet e2 = d2 - {t0}e-6");
        // a second edge only counts inside its own window
        let _ = writeln!(o, "if d2 > {t1}e-6\n  let e2 = 1\nend");
        echo(&mut o, &format!("{edge} $&e1 $&e2"));
    }
    if alone.is_some() {
        let _ = writeln!(o, "* ---- the comparator alone at leakage-level gmin");
        let _ = writeln!(o, "option gmin=1e-18\nop\nlet icmp = -1e6*vddc#branch");
        echo(&mut o, "icmp $&icmp");
    }
    o += &deck::control_end();
    o
}

/// What a comparator deck found (NaN: not measured).
#[derive(Clone, Debug)]
pub struct Found {
    pub dn: f64,
    pub up: f64,
    pub offset: f64,
    /// Delays, s, and a second crossing (chatter) if any.
    pub fall: (f64, Option<f64>),
    pub rise: (f64, Option<f64>),
    pub icmp_ua: f64,
}

pub fn read(dir: &std::path::Path) -> Result<Found, String> {
    let lines = crate::bench::deck::read_results(dir)?;
    let get = |key: &str, k: usize| -> f64 {
        lines.iter().find(|l| l[0] == key).and_then(|l| crate::bench::deck::value(l.get(k))).filter(|v| *v < 0.5).unwrap_or(f64::NAN)
    };
    let second = |key: &str| Some(get(key, 2)).filter(|v| v.is_finite());
    // delays from a transient that started on a spurious operating point are no delays
    let vr0 = lines.iter().find(|l| l[0] == "vr0").and_then(|l| crate::bench::deck::value(l.get(1))).unwrap_or(f64::NAN);
    let sound = vr0 >= super::deck::VR_SANE;
    let edge = |key: &str| if sound { (get(key, 1), second(key)) } else { (f64::NAN, None) };
    let icmp = lines.iter().find(|l| l[0] == "icmp").and_then(|l| crate::bench::deck::value(l.get(1))).unwrap_or(f64::NAN);
    Ok(Found {
        dn: get("dn", 1),
        up: get("up", 1),
        offset: get("offset", 1),
        fall: edge("fall"),
        rise: edge("rise"),
        icmp_ua: icmp,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::blocks::detector::bench::trip::tests::{declared_before_use, dut, setup};
    use std::path::Path;

    #[test]
    fn step_waveform() {
        assert_eq!(vbb_pwl(-0.4), "pwl(0 -0.3900 2u -0.3900 2.01u -0.4100 42u -0.4100 42.01u -0.3900)");
    }

    #[test]
    fn deck_declares_its_variables() {
        let (lib, net) = (Path::new("/k/lib"), Path::new("/n/detector.spice"));
        let cmp = Dut { name: "det_cmp".into(), nodes: ["vddc", "vss", "vo_f", "vr_f", "osc_c"].iter().map(|s| s.to_string()).collect() };
        let text = deck(&setup(lib, net), &dut(), -0.4, Some(Alone { cmp: &cmp, vo: 0.46, vr: 0.47 }));
        declared_before_use(&text);
        assert!(text.contains("Xcmp vddc vss vo_f vr_f osc_c det_cmp") && text.contains("Vvo vo_f 0 0.460000"));
        assert!(text.contains("let sa = -0.39400 + ka*0.00007") && text.contains("dc vbb $&sa $&sb -0.0001"), "{text}");
        assert!(text.contains("let sa = -0.40600 + ka*-0.00007") && text.contains("dc vbb $&sa $&sb 0.0001"));
    }
}
