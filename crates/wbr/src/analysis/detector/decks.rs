//! The detector part's ngspice decks, plain text a designer can run by hand (`ngspice -b
//! deck.spice` in the run folder). Every sweep writes its vectors with `wrdata` (x y pairs, one
//! file per supply and temperature) or a line to `results.txt`, which ends with `done`.

use std::fmt::Write as _;
use std::path::Path;

use super::{Comparator, Design, VDD};
use crate::analysis::run::{RESULTS, lib_line};

/// Supply and temperature as the deck's file names spell them (`vo_1.2_-30.txt`).
pub fn vname(v: f64) -> String {
    format!("{v:.1}")
}

/// What the pair decks sweep: VBB from `vbb_hi` down to `vbb_lo` in `step`, at every
/// temperature of `temps` for each supply of `supplies`, and at `line_temps` for `line_hi`.
pub struct Sweep {
    pub vbb_hi: f64,
    pub vbb_lo: f64,
    pub step: f64,
    pub temps: Vec<i32>,
    pub supplies: Vec<f64>,
    pub line_hi: f64,
    pub line_temps: Vec<i32>,
}

/// The `.control` block's opening: one thread a deck (the pool runs decks side by side).
const CONTROL: &str = ".control\nset num_threads=1\n";

/// The control block's end: `done` closes the results file (`run::results` wants it).
fn done() -> String {
    format!("echo done >> {RESULTS}\n.endc\n.end\n")
}

/// The pair decks' sources: VDD (altered by the control block) and VBB (swept).
fn sources() -> String {
    format!("vdd vdd 0 {VDD}\nvbb vbb 0 0\n")
}

fn temps_text(t: &[i32]) -> String {
    t.iter().map(|t| t.to_string()).collect::<Vec<_>>().join(" ")
}

/// The subcircuits: a slice of MP0 (switch + string) and a bare string (MP1, the Vt probe).
fn subckts(d: &Design) -> String {
    let mut s = String::new();
    let string = |s: &mut String, model: &str, top: &str| {
        for i in 0..d.series {
            let a = if i == 0 { top.to_string() } else { format!("n{i}") };
            let b = if i + 1 == d.series { "bot".to_string() } else { format!("n{}", i + 1) };
            let _ = writeln!(s, "xu{} {b} g {a} well {model} w={} l={} m={{mm}} mult={{mm}}", i + 1, d.unit_w, d.unit_l);
        }
    };
    let _ = writeln!(s, "* one slice of MP0 (base or MP0'): a switch from the n-well's supply, then {} lvt devices in series,", d.series);
    s.push_str("* (m = mm slices in parallel; the kit's mult = mm scales their mismatch under the _mm corners)\n");
    s.push_str("* gate g at the drain end (Vo): on with sw = 0, off with sw = the supply. mm slices in parallel.\n");
    for (name, sw) in [("slice", d.pfet_svt), ("slice_lvtsw", d.pfet)] {
        let _ = writeln!(s, ".subckt {name} top bot g sw well mm=1");
        let _ = writeln!(s, "xs s1 sw top well {sw} w={} l={} m={{mm}} mult={{mm}}", d.sw_w, d.sw_l);
        string(&mut s, d.pfet, "s1");
        s.push_str(".ends\n");
    }
    s.push_str("* one unit string (MP1, or the threshold probe): the same devices without the switch\n");
    for (name, model) in [("ustr", d.pfet), ("ustr_svt", d.pfet_svt)] {
        let _ = writeln!(s, ".subckt {name} top bot g well mm=1");
        string(&mut s, model, "top");
        s.push_str(".ends\n");
    }
    s
}

/// The pairs of the trim codes `which`, sharing VDD and VBB; MP1's n-well on its source (Vo,
/// its own well) or on VDD (`body_vdd`, MP0's well).
fn pairs(d: &Design, body_vdd: bool, which: &[usize]) -> String {
    let mut s = String::new();
    let _ = writeln!(
        s,
        "* code c: MP0 = {} base slices + c MP0' slices on, {} - c MP0' slices off; MP1 = {} strings, n-well on {}",
        d.n0_base,
        d.codes() - 1,
        d.n1,
        if body_vdd { "VDD" } else { "Vo" }
    );
    for &c in which {
        let on = d.n0_base + c;
        let off = d.codes() - 1 - c;
        let _ = writeln!(s, "vi{c} vdd t{c} 0");
        let _ = writeln!(s, "xon{c} t{c} vo{c} vo{c} 0 t{c} slice mm={on}");
        if off > 0 {
            let _ = writeln!(s, "xoff{c} t{c} vo{c} vo{c} t{c} t{c} slice mm={off}");
        }
        let _ = writeln!(s, "xmp1_{c} vo{c} 0 vbb {} ustr mm={}", if body_vdd { format!("t{c}") } else { format!("vo{c}") }, d.n1);
    }
    s
}

/// The pair at one corner: Vo of every code against VBB, at every supply and temperature.
pub fn pair(lib: &Path, corner: &str, d: &Design, sw: &Sweep) -> String {
    let mut s = format!("* NTD detector pair: {} trim codes, VBB swept at each supply and temperature, corner {corner}\n", d.codes());
    let _ = writeln!(s, "{}", lib_line(lib, corner));
    s += &subckts(d);
    s += &sources();
    s += &pairs(d, false, &(0..d.codes()).collect::<Vec<_>>());
    let vo: String = (0..d.codes()).map(|c| format!("v(vo{c})")).collect::<Vec<_>>().join(" ");
    let ii: String = (0..d.codes()).map(|c| format!("i(vi{c})")).collect::<Vec<_>>().join(" ");
    s += CONTROL;
    let sweep = format!("dc vbb {} {} -{}\n", sw.vbb_hi, sw.vbb_lo, sw.step);
    let _ = writeln!(s, "foreach vd {}", sw.supplies.iter().map(|v| vname(*v)).collect::<Vec<_>>().join(" "));
    s += "alter vdd dc=$vd\n";
    let _ = writeln!(s, "foreach t {}", temps_text(&sw.temps));
    s += "option temp=$t\n";
    s += &sweep;
    let _ = writeln!(s, "wrdata vo_{{$vd}}_{{$t}}.txt {vo}");
    let _ = writeln!(s, "wrdata i_{{$vd}}_{{$t}}.txt {ii}");
    s += "end\nend\n";
    let _ = writeln!(s, "alter vdd dc={}", vname(sw.line_hi));
    let _ = writeln!(s, "foreach t {}", temps_text(&sw.line_temps));
    s += "option temp=$t\n";
    s += &sweep;
    let _ = writeln!(s, "wrdata vo_{}_{{$t}}.txt {vo}", vname(sw.line_hi));
    let _ = writeln!(s, "wrdata i_{}_{{$t}}.txt {ii}", vname(sw.line_hi));
    s += "end\n";
    s += &done();
    s
}

/// Mismatch of the pair: `n` copies of code `code` under the kit's mismatch models (`<corner>_mm`,
/// fixed seed), each with its own Vo, VBB swept at every temperature at VDD.
pub fn pair_mc(lib: &Path, corner_mm: &str, d: &Design, sw: &Sweep, code: usize, n: usize, seed: u32) -> String {
    let mut s = format!("* NTD detector pair: {n} copies of code {code} under mismatch ({corner_mm}, seed {seed})\n");
    let _ = writeln!(s, "{}", lib_line(lib, corner_mm));
    let _ = writeln!(s, ".option seed={seed}");
    s += &subckts(d);
    s += &sources();
    let (on, off) = (d.n0(code), d.codes() - 1 - code);
    for k in 0..n {
        let _ = writeln!(s, "xon{k} vdd vo{k} vo{k} 0 vdd slice mm={on}");
        if off > 0 {
            let _ = writeln!(s, "xoff{k} vdd vo{k} vo{k} vdd vdd slice mm={off}");
        }
        let _ = writeln!(s, "xmp1_{k} vo{k} 0 vbb vo{k} ustr mm={}", d.n1);
    }
    let vo: String = (0..n).map(|k| format!("v(vo{k})")).collect::<Vec<_>>().join(" ");
    s += CONTROL;
    let _ = writeln!(s, "foreach t {}", temps_text(&sw.temps));
    s += "option temp=$t\n";
    let _ = writeln!(s, "dc vbb {} {} -{}", sw.vbb_hi, sw.vbb_lo, sw.step);
    let _ = writeln!(s, "wrdata mvo_{{$t}}.txt {vo}");
    s += "end\n";
    s += &done();
    s
}

/// MP1 with its n-well on VDD (the body-effect variant), the threshold probes (an lvt and a
/// standard-Vt unit string, diode-connected), and the MP0' switch's leakage (standard-Vt against
/// lvt) at the supply.
pub fn body(lib: &Path, corner: &str, d: &Design, sw: &Sweep, which: &[usize], vo_leak: f64) -> String {
    let mut s = format!("* NTD detector: MP1 in MP0's n-well (VDD), threshold probes and switch leakage, corner {corner}\n");
    let _ = writeln!(s, "{}", lib_line(lib, corner));
    s += &subckts(d);
    s += &sources();
    s += &pairs(d, true, which);
    let _ = writeln!(s, "* threshold probes: a unit string diode-connected from vus down to ug (Vsg = {VDD} - v(ug))");
    let _ = write!(s, "vus us 0 {VDD}\nvgu ug 0 0.6\nvsl dl ug 0\nxsl us dl dl us ustr\nvss ds ug 0\nxss us ds ds us ustr_svt\n");
    let _ = writeln!(s, "* leakage: one slice on, one off with the standard-Vt switch, one off with an lvt switch; Vo held at {vo_leak} V");
    let _ = writeln!(s, "vl vl 0 {vo_leak}");
    s += "xlon vdd b1 vl 0 vdd slice\nvlon b1 vl 0\nxlsv vdd b2 vl vdd vdd slice\nvlsv b2 vl 0\nxllv vdd b3 vl vdd vdd slice_lvtsw\nvllv b3 vl 0\n";
    let bvo: String = which.iter().map(|c| format!("v(vo{c})")).collect::<Vec<_>>().join(" ");
    s += CONTROL;
    let _ = writeln!(s, "foreach t {}", temps_text(&sw.temps));
    s += "option temp=$t\n";
    let _ = writeln!(s, "dc vbb {} {} -{}", sw.vbb_hi, sw.vbb_lo, sw.step);
    let _ = writeln!(s, "wrdata bvo_{{$t}}.txt {bvo}");
    let _ = writeln!(s, "dc vgu {VDD} 0 -0.005\nwrdata vt_{{$t}}.txt i(vsl) i(vss)\nend");
    let _ = writeln!(s, "foreach t {}", temps_text(&sw.line_temps));
    let _ = writeln!(s, "option temp=$t\nop\necho \"leak $t $&i(vlon) $&i(vlsv) $&i(vllv)\" >> {RESULTS}\nend");
    s += &done();
    s
}

/// One segment of each precision poly resistor (0.35 um wide, `l` um long) with `v` volts
/// across it, at each temperature: the kit's ohms per square as its models give them.
pub fn resistors(lib: &Path, l: f64, v: f64, temps: &[i32], xhigh: &str, high: &str) -> String {
    let mut s = "* precision poly resistors: one segment each, current at a small voltage, every temperature (tt)\n".to_string();
    let _ = writeln!(s, "{}", lib_line(lib, "tt"));
    let _ = writeln!(s, "vx ax 0 {v}\nxrx ax 0 0 {xhigh} l={l}\nvh ah 0 {v}\nxrh ah 0 0 {high} l={l}");
    s += CONTROL;
    let _ = writeln!(s, "foreach t {}", temps_text(temps));
    let _ = writeln!(s, "option temp=$t\nop\necho \"res $t $&i(vx) $&i(vh)\" >> {RESULTS}\nend");
    s += &done();
    s
}

/// The proposed low-current comparator: a PMOS-input pair on a mirrored tail, an NMOS mirror
/// load, an NMOS common-source second stage on a mirrored PMOS load and an inverter. OSC_ON
/// (out) is high when inp (Vo) is above inn (Vrout). `cmp.ib` is the bias current the
/// generator's reference supplies (an ideal source here), mirrored 1:`cmp.tail` into the tail and
/// 1:1 into the second stage.
pub fn comparator_subckt(d: &Design, cmp: &Comparator) -> String {
    let (ib, tail) = (cmp.ib, cmp.tail);
    let mut s = String::from("* comparator: OSC_ON (out) high when inp > inn\n.subckt cmp inp inn out vdd\n");
    let _ = writeln!(s, "ib pb 0 {ib:e}");
    let _ = writeln!(s, "xpb pb pb vdd vdd {} w=1 l=4", d.pfet);
    let _ = writeln!(s, "xpt tl pb vdd vdd {} w=1 l=4 m={tail}", d.pfet);
    let _ = writeln!(s, "xpa xa inp tl vdd {} w=4 l=4", d.pfet);
    let _ = writeln!(s, "xpn xb inn tl vdd {} w=4 l=4", d.pfet);
    let _ = writeln!(s, "xna xa xa 0 0 {} w=1 l=4", d.nfet);
    let _ = writeln!(s, "xnb xb xa 0 0 {} w=1 l=4", d.nfet);
    // the second stage carries ib where each load device carries tail*ib/2: same density
    let _ = writeln!(s, "xn2 o2 xb 0 0 {} w={} l=4", d.nfet, 2.0 / tail as f64);
    let _ = writeln!(s, "xp2 o2 pb vdd vdd {} w=1 l=4", d.pfet);
    let _ = writeln!(s, "xni out o2 0 0 {} w=0.42 l=0.5", d.nfet);
    let _ = writeln!(s, "xpi out o2 vdd vdd {} w=0.84 l=0.5", d.pfet);
    s += ".ends\n";
    s
}

/// The comparator at one corner: one copy per (supply, common mode), the input stepped
/// `cmp.od` volts either side of the common mode; quiescent current in both states and the
/// delay of each edge, at each temperature.
pub fn comparator(lib: &Path, corner: &str, d: &Design, cmp: &Comparator, cases: &[(f64, f64)], temps: &[i32]) -> String {
    let od = cmp.od;
    let mut s = format!("* comparator: quiescent current and delay at {} mV overdrive, corner {corner}\n", od * 1e3);
    let _ = writeln!(s, "{}", lib_line(lib, corner));
    s += &comparator_subckt(d, cmp);
    for (k, (vdd, cm)) in cases.iter().enumerate() {
        let _ = writeln!(s, "vdd{k} vdd{k} 0 {vdd}\nvn{k} inn{k} 0 {cm:.4}");
        let _ = writeln!(s, "vp{k} inp{k} 0 pulse({:.4} {:.4} 20u 10n 10n 40u 200u)", cm - od, cm + od);
        let _ = writeln!(s, "xc{k} inp{k} inn{k} out{k} vdd{k} cmp");
    }
    s += CONTROL;
    let _ = writeln!(s, "foreach t {}", temps_text(temps));
    s += "option temp=$t\ntran 20n 100u\n";
    for (k, (vdd, _)) in cases.iter().enumerate() {
        let half = vdd / 2.0;
        let _ = writeln!(s, "let ilo=-1\nlet ihi=-1\nlet tr=-1\nlet tf=-1");
        let _ = writeln!(s, "meas tran ilo avg i(vdd{k}) from=15u to=19u\nmeas tran ihi avg i(vdd{k}) from=55u to=59u");
        let _ = writeln!(s, "meas tran tr when v(out{k})={half} rise=1\nmeas tran tf when v(out{k})={half} fall=1");
        let _ = writeln!(s, "echo \"cmp $t {k} $&ilo $&ihi $&tr $&tf\" >> {RESULTS}");
    }
    s += "end\n";
    s += &done();
    s
}

/// Mismatch: `cmp.mc_n` copies of the comparator under the kit's mismatch models
/// (`<corner>_mm`, fixed seed), the input swept `cmp.mc_span` either side of the common mode;
/// each copy's trip is its offset.
pub fn comparator_mc(lib: &Path, corner_mm: &str, d: &Design, cmp: &Comparator, vdd: f64, cm: f64) -> String {
    let (n, span, seed) = (cmp.mc_n, cmp.mc_span, cmp.mc_seed);
    let mut s = format!("* comparator offset: {n} copies under mismatch ({corner_mm}, seed {seed}), input swept through {cm:.4} V\n");
    let _ = writeln!(s, "{}", lib_line(lib, corner_mm));
    let _ = writeln!(s, ".option seed={seed}");
    s += &comparator_subckt(d, cmp);
    let _ = writeln!(s, "vdd vdd 0 {vdd}\nvn inn 0 {cm:.4}\nvp inp 0 {cm:.4}");
    for k in 0..n {
        let _ = writeln!(s, "xc{k} inp inn out{k} vdd cmp");
    }
    let outs: String = (0..n).map(|k| format!("v(out{k})")).collect::<Vec<_>>().join(" ");
    s += CONTROL;
    s += "option temp=27\n";
    let _ = writeln!(s, "dc vp {:.4} {:.4} 0.0002", cm - span, cm + span);
    let _ = writeln!(s, "wrdata mc.txt {outs}");
    s += &done();
    s
}
