//! The detector's schematic, reading like the paper's Fig. 7: the pair (MP0, MP0', MP1) in
//! `det_pair`, the level ladder and its LVL switches in `det_ladder`, the comparator in
//! `det_cmp`, and the top `detector` joining them on VO (the pair's output) and VR (the
//! ladder's tap). Device names: MP0_<slice>_<k> (k = 1 at VDD .. `series` at VO), MP0P_<g>_<s>_<k>
//! (MP0', group g), MSW0_/MSW1_ their switches, MP1_<s>_<k> (k = 1 at VO), MD0_/MD1_ dummy
//! strings, RT/RM/RH/RL ladder resistors, MLVL<i> and MH its switches.

use super::design::Design;
use crate::kit::Kit;
use crate::netlist::{Device, Subckt};
use crate::prim::PrecResKind;

pub fn tc(g: usize) -> String {
    format!("TC[{g}]")
}
pub fn lvl(i: usize) -> String {
    format!("LVL[{i}]")
}

/// Ports of each part, in netlist order.
pub fn pair_ports(d: &Design) -> Vec<String> {
    let mut v: Vec<String> = ["VDD", "VSS", "VBB", "VO"].iter().map(|s| s.to_string()).collect();
    v.extend((0..d.trim_groups.len()).map(tc));
    v
}
pub fn ladder_ports(d: &Design) -> Vec<String> {
    let mut v: Vec<String> = ["VDD", "VSS", "VR", "OSC_ON"].iter().map(|s| s.to_string()).collect();
    v.extend((0..d.lvl_bits).map(lvl));
    v
}
pub fn cmp_ports() -> Vec<String> {
    ["VDD", "VSS", "VO", "VR", "OSC_ON"].iter().map(|s| s.to_string()).collect()
}
pub fn top_ports(d: &Design) -> Vec<String> {
    let mut v: Vec<String> = ["VDD", "VSS", "VBB"].iter().map(|s| s.to_string()).collect();
    v.extend((0..d.trim_groups.len()).map(tc));
    v.extend((0..d.lvl_bits).map(lvl));
    v.extend(["OSC_ON", "VO", "VR"].iter().map(|s| s.to_string()));
    v
}

fn sub(name: &str, ports: &[String]) -> Subckt {
    Subckt::new(name, &ports.iter().map(|s| s.as_str()).collect::<Vec<_>>())
}

/// A string of `d.series` unit devices from `top` (source of device 1) to `bot` (drain of the
/// last), gates on `g`, body `b`; internal nodes `<name>_n<k>`.
fn string(s: &mut Subckt, k: &Kit, d: &Design, name: &str, top: &str, bot: &str, g: &str, b: &str) {
    for i in 1..=d.series {
        let src = if i == 1 { top.to_string() } else { format!("{name}_n{}", i - 1) };
        let drn = if i == d.series { bot.to_string() } else { format!("{name}_n{i}") };
        s.dev(Device::mos(&format!("{name}_{i}"), k.models.pfet_lvt, &drn, g, &src, b, d.unit_w, d.unit_l));
    }
}

/// The pair: MP0 (base slices, switches on), MP0' (binary groups behind switches driven by
/// TCB[g] = not TC[g]), MP1 (gate VBB, own n-well on VO), dummy strings, the TC inverters.
pub fn pair(k: &Kit, d: &Design) -> Subckt {
    let mut s = sub("det_pair", &pair_ports(d));
    s.note(&format!(
        "MP0: {} slices always on; MP0': groups {:?} on TC[g]; MP1: {} strings; unit pfet_01v8_lvt {}/{} nm x {} in series",
        d.n0_base, d.trim_groups, d.n1, d.unit_w, d.unit_l, d.series
    ));
    for i in 0..d.n0_base {
        let top = format!("S0_{i}");
        s.dev(Device::mos(&format!("MSW0_{i}"), k.models.pfet_svt, &top, "VSS", "VDD", "VDD", d.sw_w, d.sw_l));
        string(&mut s, k, d, &format!("MP0_{i}"), &top, "VO", "VO", "VDD");
    }
    for (g, &n) in d.trim_groups.iter().enumerate() {
        for j in 0..n {
            let top = format!("S1_{g}_{j}");
            s.dev(Device::mos(&format!("MSW1_{g}_{j}"), k.models.pfet_svt, &top, &format!("TCB{g}"), "VDD", "VDD", d.sw_w, d.sw_l));
            string(&mut s, k, d, &format!("MP0P_{g}_{j}"), &top, "VO", "VO", "VDD");
        }
    }
    for i in 0..d.n1 {
        string(&mut s, k, d, &format!("MP1_{i}"), "VO", "VSS", "VBB", "VO");
    }
    for e in 0..2 * d.dummies_mp0 {
        string(&mut s, k, d, &format!("MD0_{e}"), "VDD", "VDD", "VDD", "VDD");
    }
    for e in 0..2 * d.dummies_mp1 {
        string(&mut s, k, d, &format!("MD1_{e}"), "VO", "VO", "VO", "VO");
    }
    for g in 0..d.trim_groups.len() {
        let (a, y) = (tc(g), format!("TCB{g}"));
        s.dev(Device::mos(&format!("MNTC{g}"), k.models.nfet_svt, &y, &a, "VSS", "VSS", d.inv_wn, d.inv_l));
        s.dev(Device::mos(&format!("MPTC{g}"), k.models.pfet_svt, &y, &a, "VDD", "VDD", d.inv_wp, d.inv_l));
    }
    s
}

/// The ladder from VDD: RT (n_top pieces) to the tap VR, RM (n_mid pieces) to H, RH (the
/// hysteresis segment, shorted by MH while OSC_ON is high) to L<bits>, then LVL bit i's segment
/// from L<i+1> to L<i> (2^i units, shorted by MLVL<i> while LVL[i] is high), L0 = VSS. Two
/// dummy pieces (RD0, RD1) at the ends of the resistor array, both terminals on VSS. Every
/// body on VSS.
pub fn ladder(k: &Kit, d: &Design) -> Subckt {
    let mut s = sub("det_ladder", &ladder_ports(d));
    let model = PrecResKind::XHigh.model(k).fixed(d.res_w);
    let chain = |s: &mut Subckt, name: &str, from: &str, to: &str, lens: &[i64]| {
        for (p, l) in lens.iter().enumerate() {
            let a = if p == 0 { from.to_string() } else { format!("{name}_n{p}") };
            let b = if p + 1 == lens.len() { to.to_string() } else { format!("{name}_n{}", p + 1) };
            let dev = if lens.len() == 1 { name.to_string() } else { format!("{name}_{p}") };
            s.dev(Device::res(&dev, &model, &a, &b, "VSS", *l));
        }
    };
    let bits = d.lvl_bits;
    chain(&mut s, "RT", "VDD", "VR", &vec![d.piece_l; d.n_top]);
    chain(&mut s, "RM", "VR", "H", &vec![d.piece_l; d.n_mid]);
    let lname = |i: usize| if i == 0 { "VSS".to_string() } else { format!("L{i}") };
    chain(&mut s, "RH", "H", &lname(bits), &[d.hyst_l]);
    for i in (0..bits).rev() {
        chain(&mut s, &format!("RL{i}"), &lname(i + 1), &lname(i), &d.lvl_segment(i));
        s.dev(Device::mos(&format!("MLVL{i}"), k.models.nfet_lvt, &lname(i + 1), &lvl(i), &lname(i), "VSS", d.lsw_w, d.lsw_l));
    }
    s.dev(Device::mos("MH", k.models.nfet_lvt, "H", "OSC_ON", &lname(bits), "VSS", d.lsw_w, d.lsw_l));
    for e in 0..2 {
        s.dev(Device::res(&format!("RD{e}"), &model, "VSS", "VSS", "VSS", d.piece_l));
    }
    s
}

/// The comparator: OSC_ON high while VO > VR.
pub fn cmp(k: &Kit, d: &Design) -> Subckt {
    let mut s = sub("det_cmp", &cmp_ports());
    let (p, n) = (k.models.pfet_lvt, k.models.nfet_lvt);
    s.dev(Device::mos("MT", p, "TL", "VO", "VDD", "VDD", d.tail_w, d.tail_l));
    let fw = d.in_w / d.in_fingers as i64;
    for f in 0..d.in_fingers {
        s.dev(Device::mos(&format!("MPA{f}"), p, "XA", "VO", "TL", "VDD", fw, d.in_l));
        s.dev(Device::mos(&format!("MPN{f}"), p, "XB", "VR", "TL", "VDD", fw, d.in_l));
    }
    s.dev(Device::mos("MNA", n, "XA", "XA", "VSS", "VSS", d.ld_w, d.ld_l));
    s.dev(Device::mos("MNB", n, "XB", "XA", "VSS", "VSS", d.ld_w, d.ld_l));
    s.dev(Device::mos("MN2", n, "O2", "XB", "VSS", "VSS", d.ld_w, d.ld_l));
    s.dev(Device::mos("MP2", p, "O2", "VO", "VDD", "VDD", d.p2_w, d.p2_l));
    s.dev(Device::mos("MNI", k.models.nfet_svt, "OSC_ON", "O2", "VSS", "VSS", d.out_wn, d.out_l));
    s.dev(Device::mos("MPI", k.models.pfet_svt, "OSC_ON", "O2", "VDD", "VDD", d.out_wp, d.out_l));
    s
}

/// The whole detector: the three parts, then the top joining them.
pub fn schematic(k: &Kit, d: &Design) -> Vec<Subckt> {
    let mut top = sub("detector", &top_ports(d));
    let mut conns = pair_ports(d);
    top.dev(Device::Inst { name: "PAIR".into(), cell: "det_pair".into(), conns: std::mem::take(&mut conns) });
    top.dev(Device::Inst { name: "LADDER".into(), cell: "det_ladder".into(), conns: ladder_ports(d) });
    top.dev(Device::Inst { name: "CMP".into(), cell: "det_cmp".into(), conns: cmp_ports() });
    vec![pair(k, d), ladder(k, d), cmp(k, d), top]
}
