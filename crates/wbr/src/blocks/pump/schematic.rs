//! The pump's schematic, one flat subcircuit `pump VDD VSS OSC_ON VBB` reading like the
//! netlist a designer draws:
//!
//! ```text
//!   ring      OSC_ON -NAND- X1 -INV- X2 -INV- X3 -INV- X4 -INV- ROUT      (lvt, long L: slow)
//!                      '-------------------------------------------'
//!   keeper    IN = ROUT                       clocks K: INB = !IN, P1 = NOR(INB, P2),
//!   boost     IN = NAND(!ROUT, BEN)                     P2 = NOR(IN, P1), CLKB = buf(P1), CLK = buf(P2)
//!   enable    MPE (lvt pfets in series) charges CE (a pfet's gate) while OSC_ON is high, MNE empties it while it is
//!             low; ED -INV- EDB -INV- BEN
//!   a stage   CLK --||-- A (CFA)    A --MPA(gate B, n-well VDD)-- VSS    A --MNA(gate B)-- VBB
//!             CLKB --||-- B (CFB)   B --MPB(gate A)------------- VSS    B --MNB(gate A)-- VBB
//!   decap     VBB --||-- VSS (CD: capm plate on VBB)
//! ```
//!
//! The cross-coupled stage (hand analysis, "Pump and loop"): while CLK is high, A is held at
//! ground by MPA and CFA charges to VDD; when CLK falls, A drops to about -VDD and MNA (its
//! gate B now near ground) passes charge from the well into A. B does the same half a cycle
//! later. CLK and CLKB come from a NOR latch and are never high together. The stopped ring
//! leaves ROUT high: P1 high, P2 low, CLK low, CLKB high, A at ground, B's capacitor charged.
//! Transfer nfets sit in the pumped p-well (body VBB, over deep n-well); ground pfets in an
//! n-well on VDD, which no pump node ever rises above.
//!
//! Device names: MR* the ring, MK*/MB* the keeper's and the boost's clock logic (I0 N1 N2 D1
//! D2 D3 D4) and switches (MNA MNB MPA MPB), CK*/CB* their flying capacitors, ME*/CE the
//! enable, MG* the boost's input gate, CD the decap.

use super::design::{Design, Stage};
use crate::kit::Kit;
use crate::netlist::{Device, Junction, SdGeom, Subckt};
use crate::prim;

/// Ports, in netlist order.
pub const PORTS: [&str; 4] = ["VDD", "VSS", "OSC_ON", "VBB"];

/// A transistor with the source/drain ends the layout draws (one contact column each side).
#[allow(clippy::too_many_arguments)]
fn mos(k: &Kit, name: &str, model: &str, d: &str, g: &str, s: &str, b: &str, w: i64, l: i64) -> Device {
    let e = Junction::End(prim::sd_end(k));
    Device::mos(name, model, d, g, s, b, w, l).with_sd(SdGeom::of(w, e, e))
}

/// Std-Vt inverter `name`: a -> y, devices `<name>N`, `<name>P`.
#[allow(clippy::too_many_arguments)]
fn inv(k: &Kit, s: &mut Subckt, name: &str, a: &str, y: &str, wn: i64, wp: i64, l: i64) {
    s.dev(mos(k, &format!("{name}N"), k.models.nfet_svt, y, a, "VSS", "VSS", wn, l));
    s.dev(mos(k, &format!("{name}P"), k.models.pfet_svt, y, a, "VDD", "VDD", wp, l));
}

/// Std-Vt NOR2 `name`: y = !(a | b); series pfets PA (from VDD, gate a) then PB (gate b).
fn nor(k: &Kit, s: &mut Subckt, name: &str, a: &str, b: &str, y: &str, d: &Design) {
    let m = format!("{name}M");
    s.dev(mos(k, &format!("{name}NA"), k.models.nfet_svt, y, a, "VSS", "VSS", d.logic_wn, d.logic_l));
    s.dev(mos(k, &format!("{name}NB"), k.models.nfet_svt, y, b, "VSS", "VSS", d.logic_wn, d.logic_l));
    s.dev(mos(k, &format!("{name}PA"), k.models.pfet_svt, &m, a, "VDD", "VDD", d.logic_wp, d.logic_l));
    s.dev(mos(k, &format!("{name}PB"), k.models.pfet_svt, y, b, &m, "VDD", d.logic_wp, d.logic_l));
}

/// Std-Vt NAND2 `name`: y = !(a & b); series nfets NA (gate a, at y) then NB (gate b, at VSS).
#[allow(clippy::too_many_arguments)]
fn nand(k: &Kit, s: &mut Subckt, name: &str, a: &str, b: &str, y: &str, wn: i64, wp: i64, l: i64, nmodel: &str, pmodel: &str) {
    let m = format!("{name}M");
    s.dev(mos(k, &format!("{name}NA"), nmodel, y, a, &m, "VSS", wn, l));
    s.dev(mos(k, &format!("{name}NB"), nmodel, &m, b, "VSS", "VSS", wn, l));
    s.dev(mos(k, &format!("{name}PA"), pmodel, y, a, "VDD", "VDD", wp, l));
    s.dev(mos(k, &format!("{name}PB"), pmodel, y, b, "VDD", "VDD", wp, l));
}

/// One cross-coupled stage, prefix `p` (`K` keeper, `B` boost), clocked from `input`.
fn stage(k: &Kit, s: &mut Subckt, p: &str, input: &str, st: &Stage, d: &Design) {
    let n = |x: &str| format!("{p}{x}");
    let (wn, wp, l) = (d.logic_wn, d.logic_wp, d.logic_l);
    inv(k, s, &format!("M{p}I0"), input, &n("INB"), wn, wp, l);
    nor(k, s, &format!("M{p}N1"), &n("INB"), &n("P2"), &n("P1"), d);
    nor(k, s, &format!("M{p}N2"), input, &n("P1"), &n("P2"), d);
    inv(k, s, &format!("M{p}D1"), &n("P1"), &n("Q1"), wn, wp, l);
    inv(k, s, &format!("M{p}D2"), &n("Q1"), &n("CLKB"), st.drv_wn, st.drv_wp, st.drv_l);
    inv(k, s, &format!("M{p}D3"), &n("P2"), &n("Q2"), wn, wp, l);
    inv(k, s, &format!("M{p}D4"), &n("Q2"), &n("CLK"), st.drv_wn, st.drv_wp, st.drv_l);
    let cap = k.models.cap_mim.name;
    s.dev(Device::cap(&format!("C{p}A"), cap, &n("A"), &n("CLK"), st.cf_w, st.cf_l));
    s.dev(Device::cap(&format!("C{p}B"), cap, &n("B"), &n("CLKB"), st.cf_w, st.cf_l));
    let (nl, pl) = (k.models.nfet_lvt, k.models.pfet_lvt);
    s.dev(mos(k, &format!("M{p}NA"), nl, &n("A"), &n("B"), "VBB", "VBB", st.nsw_w, st.nsw_l));
    s.dev(mos(k, &format!("M{p}NB"), nl, &n("B"), &n("A"), "VBB", "VBB", st.nsw_w, st.nsw_l));
    s.dev(mos(k, &format!("M{p}PA"), pl, &n("A"), &n("B"), "VSS", "VDD", st.psw_w, st.psw_l));
    s.dev(mos(k, &format!("M{p}PB"), pl, &n("B"), &n("A"), "VSS", "VDD", st.psw_w, st.psw_l));
}

/// The ring's node after stage `i` (ROUT after the last).
pub fn ring_node(d: &Design, i: usize) -> String {
    if i + 1 == d.ring_stages { "ROUT".into() } else { format!("X{}", i + 1) }
}

pub fn schematic(k: &Kit, d: &Design) -> Vec<Subckt> {
    let mut s = Subckt::new("pump", &PORTS);
    s.note(&format!(
        "gated ring of {} lvt stages (L {} um); keeper Cf {} x {} um, boost Cf {} x {} um; decap {} x {} um",
        d.ring_stages,
        d.ring_l as f64 / 1e3,
        d.keeper.cf_w as f64 / 1e3,
        d.keeper.cf_l as f64 / 1e3,
        d.boost.cf_w as f64 / 1e3,
        d.boost.cf_l as f64 / 1e3,
        d.decap_w as f64 / 1e3,
        d.decap_l as f64 / 1e3
    ));
    let (nl, pl) = (k.models.nfet_lvt, k.models.pfet_lvt);
    // ---- the ring: NAND(OSC_ON, ROUT), then inverters
    nand(k, &mut s, "MRG", "OSC_ON", "ROUT", &ring_node(d, 0), d.ring_wnn, d.ring_wp, d.ring_l, nl, pl);
    for i in 1..d.ring_stages {
        let (a, y) = (ring_node(d, i - 1), ring_node(d, i));
        s.dev(mos(k, &format!("MRI{i}N"), nl, &y, &a, "VSS", "VSS", d.ring_wn, d.ring_l));
        s.dev(mos(k, &format!("MRI{i}P"), pl, &y, &a, "VDD", "VDD", d.ring_wp, d.ring_l));
    }
    // ---- the keeper, on the ring
    stage(k, &mut s, "K", "ROUT", &d.keeper, d);
    // ---- the boost's enable: CE charged by MPE while OSC_ON is high, emptied by MNE
    let (wn, wp, l) = (d.logic_wn, d.logic_wp, d.logic_l);
    inv(k, &mut s, "MEI", "OSC_ON", "EOB", wn, wp, l);
    for i in 0..d.en_series {
        let src = if i == 0 { "VDD".to_string() } else { format!("EN{i}") };
        let drn = if i + 1 == d.en_series { "ED".to_string() } else { format!("EN{}", i + 1) };
        s.dev(mos(k, &format!("MPE{}", i + 1), pl, &drn, "EOB", &src, "VDD", d.en_w, d.en_l));
    }
    s.dev(mos(k, "MNE", k.models.nfet_svt, "ED", "EOB", "VSS", "VSS", wn, l));
    // CE: a pfet's gate, S/D and body on VDD: in inversion (full Cox) while ED is below
    // VDD - |Vtp|, i.e. over the whole ramp up to the inverter's threshold
    s.dev(mos(k, "MCE", k.models.pfet_svt, "VDD", "ED", "VDD", "VDD", d.ce_w, d.ce_l));
    inv(k, &mut s, "MEA", "ED", "EDB", wn, wn, d.en_inv_l);
    inv(k, &mut s, "MEB", "EDB", "BEN", wn, wp, l);
    // ---- the boost's input: ROUT while BEN is high, held high (stopped) while it is low
    inv(k, &mut s, "MGI", "ROUT", "ROUTB", wn, wp, l);
    nand(k, &mut s, "MGN", "ROUTB", "BEN", "BIN", wn, wp, l, k.models.nfet_svt, k.models.pfet_svt);
    stage(k, &mut s, "B", "BIN", &d.boost, d);
    // ---- the well's decap
    s.dev(Device::cap("CD", k.models.cap_mim.name, "VBB", "VSS", d.decap_w, d.decap_l));
    vec![s]
}
