//! Part `devices`: |Vtp|(T) of a long-channel sky130_fd_pr__pfet_01v8_lvt and pfet_01v8 from
//! ngspice sweeps over -30..100 °C at every process corner; αP = -d|Vtp|/dT by two definitions of
//! the threshold (constant current in saturation, maximum-gm extrapolation at small |Vds|), the
//! mobility exponent m (µ ∝ T^-m), and whether the detector's PMOS pair can be standard-Vt at
//! 1.2 V.
//!
//! One deck a corner (`devices/<corner>/deck.spice`): the gate swept 0 to -1.8 V inside a
//! `.control` loop over temperature (`option temp`), each device in three connections:
//!
//! - `sat`:  diode-connected (|Vds| = |Vgs|), n-well at the source: the pair's MP0, and MP1 in
//!   its own n-well;
//! - `well`: diode-connected with the n-well 0.6 V (VDD/2) above the source: MP1 sharing MP0's
//!   n-well at VDD with Vo near VDD/2;
//! - `lin`:  |Vds| = 50 mV, for the maximum-gm extrapolation and the mobility.
//!
//! Writes `vtp.tsv`, `alpha.tsv`, `pair.tsv` and two plots. The fitting functions are public to
//! the crate and unit-tested on synthetic curves.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use super::detector::fit::{self, span};
use super::run;
use super::{Ctx, Part, PartOut};
use crate::kit::Models;
use crate::plot;

pub struct Devices;

/// The part, for `PARTS`.
pub static PART: Devices = Devices;

/// A device under test: its kit model (the kit's subcircuit holds an M card of the same name,
/// which `showmod` reads) and a tag for node names.
struct Device {
    model: &'static str,
    tag: &'static str,
}

impl Device {
    /// The model without its library prefix (`pfet_01v8_lvt`), as the tables name it.
    fn name(&self) -> &'static str {
        self.model.rsplit("__").next().unwrap_or(self.model)
    }
}

/// The devices under test, indexed by `LVT` and `SVT`: the kit's low- and standard-Vt PMOS.
fn devices(m: &Models) -> [Device; 2] {
    [Device { model: m.pfet_lvt, tag: "lvt" }, Device { model: m.pfet_svt, tag: "svt" }]
}
const LVT: usize = 0;
const SVT: usize = 1;

/// Drawn size, µm: L in the middle of the 4..8 µm bin, W in the middle of the 1..3 µm bin.
const W_UM: f64 = 2.0;
const L_UM: f64 = 6.0;
const WL: f64 = W_UM / L_UM;
const VDD: f64 = 1.2;
/// The gate sweep reaches the devices' 1.8 V rating, past the gm peak of both.
const VG_MAX: f64 = 1.8;
/// Drain voltage of the maximum-gm extrapolation.
const VDS_LIN: f64 = 0.05;
/// n-well above the source for the `well` connection (VDD/2).
const VNW: f64 = 0.6;
/// The design's current density, |Id|·L/W, A: the constant-current threshold the pair sees
/// (the pair check below shows the lvt pair sits near it).
const J_DESIGN: f64 = 1e-6;
/// Densities of the constant-current definition, A per square: how αP moves with density.
const J_SET: [f64; 4] = [1e-8, 1e-7, 1e-6, 1e-5];
/// Temperature of the pair check's operating point, °C (in both grids).
const T_REF: f64 = 30.0;
/// The pair check's trip level at T_REF, V: the middle of VBB's 0..-0.5 V range.
const VBB_REF: f64 = -0.25;
/// β0/β1 of the pair check (MP0' switched in doubles β0).
const RATIOS: [f64; 2] = [2.0, 4.0];
/// VBB's range in the brief, V.
const VBB_TOP: f64 = 0.0;
const VBB_BOTTOM: f64 = -0.5;
/// Comparisons, never pass marks: the paper's αP (Samsung 100 nm, L = 10 µm) and mobility exponent.
const PAPER_ALPHA: f64 = 1.61;
const PAPER_M: f64 = 1.5;
/// The brief's tc_range row, mV/°C (quoted, for the standard-Vt verdict).
const TC_RANGE: (f64, f64) = (-1.2, -0.4);

const CONNS: [&str; 3] = ["sat", "well", "lin"];
const GM: &str = "gm_lin_50mV";

/// Method name of the constant-current threshold at density `j` (A per square).
fn cc_name(conn: &str, j: f64) -> String {
    format!("cc_{conn}_{}", amps(j))
}

/// 1e-8 -> "10nA", 1e-6 -> "1uA".
fn amps(j: f64) -> String {
    if j >= 1e-6 { format!("{}uA", fmt_g(j * 1e6)) } else { format!("{}nA", fmt_g(j * 1e9)) }
}

/// 1e-8 -> "10 nA", 1e-6 -> "1 µA", for prose.
fn amps_text(j: f64) -> String {
    if j >= 1e-6 { format!("{} µA", fmt_g(j * 1e6)) } else { format!("{} nA", fmt_g(j * 1e9)) }
}

fn fmt_g(x: f64) -> String {
    let s = format!("{x:.3}");
    s.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn design() -> String {
    cc_name("sat", J_DESIGN)
}

fn temps(full: bool) -> Vec<f64> {
    let step = if full { 5 } else { 10 };
    (-30..=100).step_by(step).map(f64::from).collect()
}

/// The deck of one corner.
fn deck(devs: &[Device], lib: &Path, corner: &str, temps: &[f64], step: f64) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "* devices: long-channel PMOS |Vtp|(T), corner {corner}");
    let _ = writeln!(s, "* written by `wbr analyse --part devices`; run by hand with: ngspice -b {}", run::DECK);
    let _ = writeln!(s, "* sizes in microns (the library sets scale); source at 0 V, gate swept 0 to -{VG_MAX} V");
    let _ = writeln!(s, "{}\n", run::lib_line(lib, corner));
    let _ = writeln!(s, "* gate; drain of the linear-region devices; n-well of the `well` devices");
    let _ = writeln!(s, "vg g 0 0\nvdl dl 0 -{VDS_LIN}\nvnw nw 0 {VNW}\n");
    for (k, d) in devs.iter().enumerate() {
        let t = d.tag;
        let m = d.model;
        let _ = writeln!(s, "* {m} W = {W_UM} L = {L_UM}: sat = diode, n-well at source; well = diode, n-well {VNW} V above source; lin = |Vds| {VDS_LIN} V");
        let _ = writeln!(s, "* each drain through a 0 V ammeter v{t}_<connection>");
        let _ = writeln!(s, "v{t}_sat g {t}_sat 0\nx{t}_sat {t}_sat g 0 0 {m} w={W_UM} l={L_UM}");
        let _ = writeln!(s, "v{t}_well g {t}_well 0\nx{t}_well {t}_well g 0 nw {m} w={W_UM} l={L_UM}");
        let _ = writeln!(s, "v{t}_lin dl {t}_lin 0\nx{t}_lin {t}_lin g 0 0 {m} w={W_UM} l={L_UM}");
        let _ = writeln!(s, "* idle copy with a short name, so `showmod` prints the model bin in full");
        let _ = writeln!(s, "xp{} 0 0 0 0 {m} w={W_UM} l={L_UM}\n", k + 1);
    }
    let list: Vec<String> = temps.iter().map(|t| format!("{t}")).collect();
    let cols: Vec<String> = devs.iter().flat_map(|d| CONNS.iter().map(move |c| format!("i(v{}_{c})", d.tag))).collect();
    let _ = writeln!(s, ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames");
    let _ = writeln!(s, "echo \"# results of {}: the temperatures of sweep_<T>.txt\" > {}", run::DECK, run::RESULTS);
    let _ = writeln!(s, "foreach t {}", list.join(" "));
    let _ = writeln!(s, "  option temp=$t");
    let _ = writeln!(s, "  dc vg 0 -{VG_MAX} -{step}");
    let _ = writeln!(s, "  wrdata sweep_{{$t}}.txt {}", cols.join(" "));
    let _ = writeln!(s, "end");
    for (k, d) in devs.iter().enumerate() {
        let _ = writeln!(s, "showmod m.xp{}.m{} : lmin lmax wmin wmax", k + 1, d.model);
    }
    let _ = writeln!(s, "echo \"temps {}\" >> {}", list.join(" "), run::RESULTS);
    let _ = writeln!(s, "echo \"done\" >> {}\nquit\n.endc\n.end", run::RESULTS);
    s
}

/// One temperature's sweep: |Vgs| ascending, and |Id| of each column by name.
struct Sweep {
    v: Vec<f64>,
    cols: BTreeMap<String, Vec<f64>>,
}

impl Sweep {
    fn i(&self, tag: &str, conn: &str) -> Result<&[f64], String> {
        self.cols.get(&format!("i(v{tag}_{conn})")).map(Vec::as_slice).ok_or_else(|| format!("no column i(v{tag}_{conn})"))
    }
}

/// A `wrdata` file with `set wr_vecnames`: a header of names, then numbers. The sweep variable
/// (gate voltage, negative) becomes |Vgs|; currents become magnitudes.
fn read_sweep(path: &Path) -> Result<Sweep, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut lines = text.lines();
    let names: Vec<String> = lines.next().ok_or_else(|| format!("{}: empty", path.display()))?.split_whitespace().map(str::to_lowercase).collect();
    let mut data: Vec<Vec<f64>> = vec![vec![]; names.len()];
    for l in lines.filter(|l| !l.trim().is_empty()) {
        let row: Vec<f64> = l.split_whitespace().map(|w| w.parse::<f64>()).collect::<Result<_, _>>().map_err(|e| format!("{}: {e} in '{l}'", path.display()))?;
        if row.len() != names.len() {
            return Err(format!("{}: {} numbers under {} names", path.display(), row.len(), names.len()));
        }
        for (c, x) in data.iter_mut().zip(row) {
            c.push(x);
        }
    }
    let v = data[0].iter().map(|x| -x).collect();
    let cols = names.into_iter().zip(data).skip(1).map(|(n, c)| (n, c.into_iter().map(f64::abs).collect())).collect();
    Ok(Sweep { v, cols })
}

/// The model bins ngspice chose, from `showmod` in the log: (probe name, model, lmin, lmax, wmin, wmax in m).
fn read_bins(log: &Path) -> Vec<(String, String, [f64; 4])> {
    let text = fs::read_to_string(log).unwrap_or_default();
    let mut out: Vec<(String, String, [f64; 4])> = vec![];
    for l in text.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        match w.as_slice() {
            ["model", m] if m.starts_with("xp") && m.contains(':') => {
                let (p, name) = m.split_once(':').unwrap_or_default();
                out.push((p.to_string(), name.to_string(), [f64::NAN; 4]));
            }
            [k @ ("lmin" | "lmax" | "wmin" | "wmax"), x] => {
                if let (Some(last), Ok(x)) = (out.last_mut(), x.parse::<f64>()) {
                    let i = ["lmin", "lmax", "wmin", "wmax"].iter().position(|n| n == k).unwrap_or(0);
                    last.2[i] = x;
                }
            }
            _ => {}
        }
    }
    out
}

// ---------------------------------------------------------------------------------------------
// Fitting: what a designer does by hand to a swept curve.

/// The slope of a least-squares line through the points, and how far the points stray from it.
#[derive(Clone, Copy, Debug)]
pub struct Line {
    pub slope: f64,
    /// Root-mean-square and largest absolute residual, in y's unit.
    pub rms: f64,
    pub max: f64,
}

/// Least-squares straight line through (x, y) (the detector's `fit::line`) with its residuals;
/// None for fewer than two distinct x.
pub fn linfit(x: &[f64], y: &[f64]) -> Option<Line> {
    let n = x.len().min(y.len());
    let (slope, intercept) = fit::line(&x[..n], &y[..n])?;
    let r: Vec<f64> = x[..n].iter().zip(&y[..n]).map(|(a, b)| b - (slope * a + intercept)).collect();
    let rms = (r.iter().map(|e| e * e).sum::<f64>() / n as f64).sqrt();
    let max = r.iter().fold(0.0f64, |m, e| m.max(e.abs()));
    Some(Line { slope, rms, max })
}

/// αP = -d|Vtp|/dT of |Vtp|(T) (V against °C), in mV/°C, positive when |Vtp| falls with
/// temperature as in the paper's eq (3); with the residual of the line in mV.
pub fn alpha_p(temps_c: &[f64], vtp: &[f64]) -> Option<(f64, f64, f64)> {
    let f = linfit(temps_c, vtp)?;
    Some((-f.slope * 1e3, f.rms * 1e3, f.max * 1e3))
}

/// The constant-current threshold: the |Vgs| at which |Id| first reaches `target`, interpolating
/// log|Id| linearly between the two sweep points around it (the current is exponential below
/// threshold). `v` ascending, `i` magnitudes.
pub fn cc_vt(v: &[f64], i: &[f64], target: f64) -> Option<f64> {
    if !(target > 0.0) {
        return None;
    }
    for k in 1..v.len().min(i.len()) {
        if i[k] >= target && i[k - 1] < target {
            if i[k - 1] <= 0.0 {
                return Some(v[k - 1] + (target - i[k - 1]) / (i[k] - i[k - 1]) * (v[k] - v[k - 1]));
            }
            let (a, b) = (i[k - 1].ln(), i[k].ln());
            return Some(v[k - 1] + (target.ln() - a) / (b - a) * (v[k] - v[k - 1]));
        }
    }
    None
}

/// |Id| at |Vgs| = `x`, interpolating log|Id| linearly; None outside the sweep.
pub fn current_at(v: &[f64], i: &[f64], x: f64) -> Option<f64> {
    let n = v.len().min(i.len());
    let k = (1..n).find(|&k| v[k] >= x && v[k - 1] <= x)?;
    let t = if v[k] > v[k - 1] { (x - v[k - 1]) / (v[k] - v[k - 1]) } else { 0.0 };
    if i[k] > 0.0 && i[k - 1] > 0.0 { Some((i[k - 1].ln() + t * (i[k].ln() - i[k - 1].ln())).exp()) } else { Some(i[k - 1] + t * (i[k] - i[k - 1])) }
}

/// S = d|Vgs|/d ln|Id| at current `target`, V per neper: the constant-current threshold at
/// 5 % above and below it. For an exponential curve it is n·Ut exactly.
pub fn log_slope(v: &[f64], i: &[f64], target: f64) -> Option<f64> {
    let k = 1.05f64;
    Some((cc_vt(v, i, target * k)? - cc_vt(v, i, target / k)?) / (2.0 * k.ln()))
}

/// The pair's trip TC to first order, with no square law: VBB = Vo - Vsg(r·J0) and Vsg(J0) =
/// VDD - Vo held, so dVBB/dT = αP(r·J0) - αP(J0)·S(r·J0)/S(J0). αP in mV/°C (positive when
/// |Vgs| at fixed density falls with T), S in any one unit; the TC in mV/°C.
pub fn pair_tc(alpha_j0: f64, alpha_rj0: f64, s_j0: f64, s_rj0: f64) -> f64 {
    alpha_rj0 - alpha_j0 * s_rj0 / s_j0
}

/// The maximum-gm point of a linear-region sweep and its threshold.
#[derive(Clone, Copy, Debug)]
pub struct GmMax {
    /// |Vgs| - |Id|/gm - |Vds|/2 at the peak: the tangent's zero, less half the drain voltage.
    pub vt: f64,
    pub gm: f64,
    /// |Vgs| at the peak.
    pub v: f64,
}

/// Maximum-gm linear extrapolation at drain voltage `vds`: gm by central differences, the
/// tangent at its largest value extrapolated to zero current. None when the peak sits at an
/// end of the sweep (the sweep does not reach past it).
pub fn max_gm(v: &[f64], i: &[f64], vds: f64) -> Option<GmMax> {
    let n = v.len().min(i.len());
    if n < 5 {
        return None;
    }
    let gm: Vec<f64> = (1..n - 1).map(|k| (i[k + 1] - i[k - 1]) / (v[k + 1] - v[k - 1])).collect();
    let (j, g) = gm.iter().enumerate().fold((0, f64::NEG_INFINITY), |(bj, bg), (j, &g)| if g > bg { (j, g) } else { (bj, bg) });
    if j == 0 || j == gm.len() - 1 || !(g > 0.0) {
        return None;
    }
    let k = j + 1;
    Some(GmMax { vt: v[k] - i[k] / g - vds / 2.0, gm: g, v: v[k] })
}

/// The mobility exponent m of µ ∝ T^-m from a quantity proportional to µ (gm max at small
/// |Vds|) at temperatures in °C: minus the slope of ln(q) against ln(T/K); with the rms
/// residual of that line.
pub fn mobility_m(temps_c: &[f64], q: &[f64]) -> Option<(f64, f64)> {
    let x: Vec<f64> = temps_c.iter().map(|t| (t + 273.15).ln()).collect();
    let y: Vec<f64> = q.iter().map(|g| g.ln()).collect();
    if y.iter().any(|y| !y.is_finite()) {
        return None;
    }
    let f = linfit(&x, &y)?;
    Some((-f.slope, f.rms))
}

/// Trip level of a PMOS pair from one device's diode curve (`v`, `i` at one temperature):
/// MP0 (β0) diode from VDD to Vo sets the current, MP1 (β1 = β0/r) from Vo carries it, so
/// VBB = Vo - Vsg(r·J0) with Vsg(J0) = VDD - Vo. Both share the curve (same device and length;
/// wells at their sources; MP1 taken at |Vds| = |Vgs|).
pub fn pair_vbb(v: &[f64], i: &[f64], vo: f64, r: f64) -> Option<f64> {
    let target = r * current_at(v, i, VDD - vo)?;
    // No current at all: MP1 needs no Vsg (VBB = Vo); more than the sweep reaches: None.
    let vsg1 = if target <= i[0] { v[0] } else { cc_vt(v, i, target)? };
    Some(vo - vsg1)
}

/// The Vo at which the pair trips at `vbb`: bisection (VBB rises with Vo).
pub fn pair_vo(v: &[f64], i: &[f64], vbb: f64, r: f64) -> Option<f64> {
    let (mut lo, mut hi) = (0.0, VDD);
    for _ in 0..60 {
        let mid = 0.5 * (lo + hi);
        match pair_vbb(v, i, mid, r) {
            Some(b) if b > vbb => hi = mid,
            _ => lo = mid,
        }
    }
    let vo = 0.5 * (lo + hi);
    pair_vbb(v, i, vo, r).filter(|b| (b - vbb).abs() < 1e-6).map(|_| vo)
}

// ---------------------------------------------------------------------------------------------
// The part.

/// Everything extracted for one device at one corner.
struct Extract {
    corner: String,
    dev: usize,
    /// The device's model, as the tables name it.
    model: &'static str,
    temps: Vec<f64>,
    /// Method name -> |Vtp| a temperature.
    vt: BTreeMap<String, Vec<f64>>,
    gm: Vec<f64>,
    /// |Vgs| of the gm peak a temperature.
    gm_at: Vec<f64>,
    /// The diode (`sat`) sweeps, kept for the pair check.
    sat: Vec<(Vec<f64>, Vec<f64>)>,
}

impl Extract {
    fn at(&self, method: &str, t: f64) -> f64 {
        let k = self.temps.iter().position(|x| (x - t).abs() < 1e-9).unwrap_or(0);
        self.vt.get(method).map(|v| v[k]).unwrap_or(f64::NAN)
    }
    fn alpha(&self, method: &str) -> (f64, f64, f64) {
        self.vt.get(method).and_then(|v| alpha_p(&self.temps, v)).unwrap_or((f64::NAN, f64::NAN, f64::NAN))
    }
    fn m(&self) -> f64 {
        mobility_m(&self.temps, &self.gm).map(|x| x.0).unwrap_or(f64::NAN)
    }
    fn sat_at(&self, t: f64) -> (&[f64], &[f64]) {
        let k = self.temps.iter().position(|x| (x - t).abs() < 1e-9).unwrap_or(0);
        (&self.sat[k].0, &self.sat[k].1)
    }
    /// αP of the constant-current threshold at density `j` (not one of the tabled ones).
    fn alpha_at_density(&self, j: f64) -> Option<f64> {
        let vt: Option<Vec<f64>> = self.sat.iter().map(|(v, i)| cc_vt(v, i, j * WL)).collect();
        alpha_p(&self.temps, &vt?).map(|a| a.0)
    }
}

fn extract(dir: &Path, corner: &str, dev: usize, d: &Device) -> Result<Extract, String> {
    let lines = run::results(dir)?;
    let temps = run::values(&lines, "temps").ok_or_else(|| format!("{}: no temps line", dir.display()))?;
    let (tag, model) = (d.tag, d.name());
    let mut vt: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    let mut gm = vec![];
    let mut gm_at = vec![];
    let mut sat = vec![];
    for &t in &temps {
        let s = read_sweep(&dir.join(format!("sweep_{t}.txt")))?;
        let what = |m: &str| format!("{corner} {model} {t} °C: {m}");
        for j in J_SET {
            let x = cc_vt(&s.v, s.i(tag, "sat")?, j * WL).ok_or_else(|| what(&format!("|Id| never reaches {j:e}·W/L")))?;
            vt.entry(cc_name("sat", j)).or_default().push(x);
        }
        let x = cc_vt(&s.v, s.i(tag, "well")?, J_DESIGN * WL).ok_or_else(|| what("well device never reaches the design current"))?;
        vt.entry(cc_name("well", J_DESIGN)).or_default().push(x);
        let g = max_gm(&s.v, s.i(tag, "lin")?, VDS_LIN).ok_or_else(|| what("gm peaks at an end of the sweep"))?;
        vt.entry(GM.to_string()).or_default().push(g.vt);
        gm.push(g.gm);
        gm_at.push(g.v);
        sat.push((s.v.clone(), s.i(tag, "sat")?.to_vec()));
    }
    Ok(Extract { corner: corner.to_string(), dev, model, temps, vt, gm, gm_at, sat })
}

/// One row of the pair check.
struct PairRow {
    dev: usize,
    model: &'static str,
    corner: String,
    r: f64,
    vo: f64,
    /// MP0's current density at T_REF, A per square.
    j0: f64,
    /// The pair's own dVBB/dT, mV/°C, and the rms residual of its line, mV.
    slope: f64,
    rms: f64,
    /// αP of the cc threshold at J0 and at r·J0, mV/°C.
    alpha_j0: f64,
    alpha_rj0: f64,
    /// S(r·J0)/S(J0) at T_REF (√r in the square law).
    s_ratio: f64,
    /// The first-order TC from those, mV/°C.
    first: f64,
}

fn pair_check(e: &Extract, r: f64) -> Result<PairRow, String> {
    let (v, i) = e.sat_at(T_REF);
    let err = || format!("pair check {} {} r {r}: no trip at {VBB_REF} V", e.corner, e.model);
    let vo = pair_vo(v, i, VBB_REF, r).ok_or_else(err)?;
    let j0 = current_at(v, i, VDD - vo).ok_or_else(err)? / WL;
    let vbb: Option<Vec<f64>> = e.sat.iter().map(|(v, i)| pair_vbb(v, i, vo, r)).collect();
    let f = linfit(&e.temps, &vbb.ok_or_else(err)?).ok_or_else(err)?;
    let alpha_j0 = e.alpha_at_density(j0).ok_or_else(err)?;
    let alpha_rj0 = e.alpha_at_density(r * j0).ok_or_else(err)?;
    let s_ratio = log_slope(v, i, r * j0 * WL).ok_or_else(err)? / log_slope(v, i, j0 * WL).ok_or_else(err)?;
    let first = pair_tc(alpha_j0, alpha_rj0, 1.0, s_ratio);
    Ok(PairRow { dev: e.dev, model: e.model, corner: e.corner.clone(), r, vo, j0, slope: f.slope * 1e3, rms: f.rms * 1e3, alpha_j0, alpha_rj0, s_ratio, first })
}

impl Part for Devices {
    fn name(&self) -> &'static str {
        "devices"
    }
    fn about(&self) -> &'static str {
        "|Vtp|(T), alphaP and mobility exponent of long-channel pfet_01v8(_lvt); standard-Vt verdict"
    }
    fn run(&self, c: &Ctx) -> Result<PartOut, String> {
        let temps = temps(c.full);
        if !temps.contains(&T_REF) {
            return Err(format!("the temperature grid lacks the pair check's {T_REF} °C"));
        }
        let step = if c.full { 0.001 } else { 0.002 };
        let devs = devices(&c.kit.models);
        let decks: Vec<(String, String)> = c.corners.iter().map(|k| (k.clone(), deck(&devs, &c.lib, k, &temps, step))).collect();
        let dirs = run::run_decks(&c.out, &decks, c.jobs)?;
        let mut ex: Vec<Extract> = vec![];
        for (dev, dv) in devs.iter().enumerate() {
            for (k, d) in c.corners.iter().zip(&dirs) {
                ex.push(extract(d, k, dev, dv)?);
            }
        }
        let bins = read_bins(&dirs[0].join(crate::bench::pool::LOG_FILE));
        let mut pairs = vec![];
        for e in &ex {
            for r in RATIOS {
                pairs.push(pair_check(e, r)?);
            }
        }
        write_tsvs(c, &ex, &pairs)?;
        write_plots(c, &ex)?;
        Ok(PartOut { markdown: markdown(c, &temps, step, &ex, &pairs, &bins)?, predictions: vec![] })
    }
}

fn methods() -> Vec<String> {
    let mut m: Vec<String> = J_SET.iter().map(|&j| cc_name("sat", j)).collect();
    m.push(cc_name("well", J_DESIGN));
    m.push(GM.to_string());
    m
}

fn write_tsvs(c: &Ctx, ex: &[Extract], pairs: &[PairRow]) -> Result<(), String> {
    let mut vtp = String::from("device\tcorner\ttemp\tmethod\tvtp_V\n");
    let mut alpha = String::from("device\tcorner\tmethod\talphaP_mV_per_C\tresidual_rms_mV\tresidual_max_mV\tmobility_m\n");
    for e in ex {
        let d = e.model;
        for m in methods() {
            for (k, t) in e.temps.iter().enumerate() {
                let _ = writeln!(vtp, "{d}\t{}\t{t}\t{m}\t{:.5}", e.corner, e.vt[&m][k]);
            }
            let (a, rms, max) = e.alpha(&m);
            let _ = writeln!(alpha, "{d}\t{}\t{m}\t{a:.4}\t{rms:.4}\t{max:.4}\t{:.4}", e.corner, e.m());
        }
    }
    let mut pair = format!(
        "# PMOS pair from the diode sweeps: trips at VBB {VBB_REF} V at {T_REF} C with beta0/beta1 = r; Vo then held\ndevice\tcorner\tr\tvo_V\tj0_A_per_sq\tdVBB_dT_mV_per_C\tresidual_rms_mV\talphaP_at_j0_mV_per_C\talphaP_at_rj0_mV_per_C\tS_ratio\tfirst_order_mV_per_C\n"
    );
    for p in pairs {
        let _ = writeln!(
            pair,
            "{}\t{}\t{}\t{:.5}\t{:.4e}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}",
            p.model, p.corner, p.r, p.vo, p.j0, p.slope, p.rms, p.alpha_j0, p.alpha_rj0, p.s_ratio, p.first
        );
    }
    for (f, t) in [("vtp.tsv", vtp), ("alpha.tsv", alpha), ("pair.tsv", pair)] {
        fs::write(c.out.join(f), t).map_err(|e| format!("cannot write {f}: {e}"))?;
    }
    Ok(())
}

fn plot_file(m: &str) -> String {
    format!("vtp_lvt_{m}.svg")
}

fn write_plots(c: &Ctx, ex: &[Extract]) -> Result<(), String> {
    for (m, what) in [(design(), format!("|Id| = {}·W/L, diode", amps_text(J_DESIGN))), (GM.to_string(), format!("max gm, |Vds| = {} mV", VDS_LIN * 1e3))] {
        let series: Vec<plot::Series> =
            ex.iter().filter(|e| e.dev == LVT).map(|e| plot::Series { name: e.corner.clone(), points: e.temps.iter().zip(&e.vt[&m]).map(|(t, v)| (*t, *v)).collect() }).collect();
        let svg = plot::lines(&format!("pfet_01v8_lvt W{W_UM}/L{L_UM}: |Vtp| ({what})"), "T (°C)", "|Vtp| (V)", &series);
        fs::write(c.out.join(plot_file(&m)), svg).map_err(|e| format!("cannot write plot: {e}"))?;
    }
    Ok(())
}

fn find<'a>(ex: &'a [Extract], dev: usize, corner: &str) -> &'a Extract {
    ex.iter().find(|e| e.dev == dev && e.corner == corner).expect("every device at every corner")
}

fn markdown(c: &Ctx, temps: &[f64], step: f64, ex: &[Extract], pairs: &[PairRow], bins: &[(String, String, [f64; 4])]) -> Result<String, String> {
    let cc = design();
    let t0 = temps[0];
    let t1 = *temps.last().unwrap_or(&t0);
    let mut s = String::from("## Devices\n\n");
    let _ = writeln!(
        s,
        "Long-channel PMOS for the NTD detector's pair: sky130_fd_pr__pfet_01v8_lvt and the standard-Vt sky130_fd_pr__pfet_01v8, \
         W = {W_UM} µm, L = {L_UM} µm (W/L = {WL:.3}), swept in ngspice at {} from {t0} to {t1} °C in {} °C steps \
         (`option temp` in a `.control` loop; one deck a corner, `devices/<corner>/deck.spice`), gate 0 to -{VG_MAX} V in {} mV steps, source at 0 V.\n",
        c.corners.join(" "),
        temps.get(1).map(|x| x - t0).unwrap_or(0.0),
        step * 1e3
    );
    let mut bl = vec![];
    for (k, d) in devices(&c.kit.models).iter().enumerate() {
        if let Some((_, name, b)) = bins.iter().find(|(p, ..)| *p == format!("xp{}", k + 1)) {
            bl.push(format!("{} → `{name}` (L {}–{} µm, W {}–{} µm)", d.name(), b[0] * 1e6, b[1] * 1e6, b[2] * 1e6, b[3] * 1e6));
        }
    }
    let _ = writeln!(
        s,
        "Model bins ngspice chose (its `showmod`): {}. L sits in the middle of the 4–8 µm bin, W in the middle of the 1–3 µm bin, \
         so no bin edge is near either. L is long (the paper used 10 µm; the 4–8 µm bin is the detector's range) so that the pair obeys the \
         long-channel square law of the paper's eq (2); W/L = {WL:.3} puts the pair at {:.2} µA at the design density of {} per square (below).\n",
        if bl.is_empty() { "not found in the log".to_string() } else { bl.join("; ") },
        J_DESIGN * WL * 1e6,
        amps_text(J_DESIGN)
    );
    let _ = writeln!(
        s,
        "Connections: `sat` diode-connected (|Vds| = |Vgs|), n-well at the source; `well` the same with the n-well {VNW} V above the source (MP1 sharing a well at VDD with Vo ≈ VDD/2); `lin` at |Vds| = {} mV.\n",
        VDS_LIN * 1e3
    );
    let _ = writeln!(
        s,
        "Methods. **cc**: |Vtp| is the |Vgs| at which the diode-connected device carries |Id| = J·W/L, J = {} per square \
         (the design's, `{cc}`), and also 10 nA, 100 nA and 10 µA (`cc_sat_<J>`) to show how αP moves with density; log|Id| \
         interpolated linearly between sweep points. **gm**: maximum-gm linear extrapolation at |Vds| = {} mV \
         (`{GM}`): |Vtp| = |Vgs| - |Id|/gm - |Vds|/2 at the gm peak. αP = -d|Vtp|/dT from a least-squares line over \
         {t0}..{t1} °C; its residual (rms, max) is the curvature. Mobility exponent m (µ ∝ T^-m): minus the slope of ln(gm max) against \
         ln(T/K) at |Vds| = {} mV, where gm max ∝ µ·Cox·(W/L)·|Vds|.\n",
        amps_text(J_DESIGN),
        VDS_LIN * 1e3,
        VDS_LIN * 1e3
    );

    // Table 1: αP by the two methods.
    let _ = writeln!(s, "| device | corner | cc \\|Vtp\\| {t0}/{t1} °C (V) | cc αP (mV/°C) | rms / max (mV) | gm \\|Vtp\\| {t0}/{t1} °C (V) | gm αP (mV/°C) | rms / max (mV) | m |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|---|---|");
    for e in ex {
        let (a, r, x) = e.alpha(&cc);
        let (ag, rg, xg) = e.alpha(GM);
        let _ = writeln!(
            s,
            "| {} | {} | {:.3} / {:.3} | {a:.2} | {r:.2} / {x:.2} | {:.3} / {:.3} | {ag:.2} | {rg:.2} / {xg:.2} | {:.2} |",
            e.model,
            e.corner,
            e.at(&cc, t0),
            e.at(&cc, t1),
            e.at(GM, t0),
            e.at(GM, t1),
            e.m()
        );
    }
    let _ = writeln!(s, "\n![|Vtp| of pfet_01v8_lvt, cc](devices/{})\n![|Vtp| of pfet_01v8_lvt, gm](devices/{})\n", plot_file(&cc), plot_file(GM));

    let lv = |f: &dyn Fn(&Extract) -> f64| span(ex.iter().filter(|e| e.dev == LVT).map(f));
    let sv = |f: &dyn Fn(&Extract) -> f64| span(ex.iter().filter(|e| e.dev == SVT).map(f));
    let (la0, la1) = lv(&|e| e.alpha(&cc).0);
    let (lg0, lg1) = lv(&|e| e.alpha(GM).0);
    let (sa0, sa1) = sv(&|e| e.alpha(&cc).0);
    let (sg0, sg1) = sv(&|e| e.alpha(GM).0);
    let (lm0, lm1) = lv(&|e| e.m());
    let (pk0, pk1) = span(ex.iter().flat_map(|e| e.gm_at.iter().copied()));
    let (sm0, sm1) = sv(&|e| e.m());
    let _ = writeln!(
        s,
        "Beside the paper's αP = {PAPER_ALPHA} mV/°C (Samsung 100 nm, L = 10 µm; a comparison, not a mark): pfet_01v8_lvt {la0:.2}..{la1:.2} (cc) and \
         {lg0:.2}..{lg1:.2} (gm), pfet_01v8 {sa0:.2}..{sa1:.2} (cc) and {sg0:.2}..{sg1:.2} (gm) mV/°C over the five corners. \
         Like the paper's, αP hardly moves with corner though |Vtp| does. Mobility exponent m: lvt {lm0:.2}..{lm1:.2}, \
         standard {sm0:.2}..{sm1:.2} (the paper's {PAPER_M}); the gm peak lies at |Vgs| = {pk0:.2}..{pk1:.2} V, inside the sweep.\n"
    );

    // Table 2: αP against density.
    let _ = writeln!(s, "How αP depends on the definition: αP (mV/°C), with |Vtp| at {T_REF} °C (V) in brackets.\n");
    let mut hdr = String::from("| device | corner |");
    let mut bar = String::from("|---|---|");
    for j in J_SET {
        let _ = write!(hdr, " cc {} |", amps_text(j));
        bar += "---|";
    }
    let _ = writeln!(s, "{hdr} gm |\n{bar}---|");
    for e in ex {
        let mut row = format!("| {} | {} |", e.model, e.corner);
        for j in J_SET {
            let m = cc_name("sat", j);
            let _ = write!(row, " {:.2} ({:.3}) |", e.alpha(&m).0, e.at(&m, T_REF));
        }
        let _ = writeln!(s, "{row} {:.2} ({:.3}) |", e.alpha(GM).0, e.at(GM, T_REF));
    }
    let tt = c.corners.iter().find(|k| *k == "tt").or(c.corners.first()).map(String::as_str).unwrap_or("tt");
    let swing = |e: &Extract| {
        let (v, i) = e.sat_at(T_REF);
        (cc_vt(v, i, 1e-8 * WL).unwrap_or(f64::NAN) - cc_vt(v, i, 1e-9 * WL).unwrap_or(f64::NAN)) * 1e3
    };
    let (l, sd) = (find(ex, LVT, tt), find(ex, SVT, tt));
    let gap = |e: &Extract, j: f64| (e.at(GM, T_REF) - e.at(&cc_name("sat", j), T_REF)) * 1e3;
    let _ = writeln!(
        s,
        "\nAt {tt}, {T_REF} °C: the subthreshold swing (1 → 10 nA per square) is {:.0} mV/dec (lvt) and {:.0} mV/dec (standard). \
         The gm-extrapolated |Vtp| lies {:.0} mV above the lvt's 100 nA point and {:.0} mV from its 1 µA point, but only {:.0} mV above the \
         standard device's 100 nA point: the low-threshold device turns on gradually, so at 100 nA per square it is still in weak-to-moderate \
         inversion, where |Vgs| at fixed current falls faster with T than the threshold itself (the n·kT/q·ln(J/J_spec) term, J below J_spec): \
         lvt αP {:.2} at 10 nA, {:.2} at 100 nA. At high density the falling mobility raises the overdrive needed for the same current and \
         pulls αP down: {:.2} at 1 µA, {:.2} at 10 µA. The gm method, a strong-inversion extrapolation at |Vds| = {} mV, gives {:.2}. \
         So αP of a low-Vt device is not a property of the device alone: it is a property of the device at a current density.\n",
        swing(l),
        swing(sd),
        gap(l, 1e-7),
        gap(l, 1e-6).abs(),
        gap(sd, 1e-7),
        l.alpha(&cc_name("sat", 1e-8)).0,
        l.alpha(&cc_name("sat", 1e-7)).0,
        l.alpha(&cc_name("sat", 1e-6)).0,
        l.alpha(&cc_name("sat", 1e-5)).0,
        VDS_LIN * 1e3,
        l.alpha(GM).0
    );

    // The pair check.
    let _ = writeln!(
        s,
        "**Which definition eq (4) sees.** The pair, built from the diode sweeps of one device (MP0 = β0 diode from VDD to Vo, MP1 = β0/r \
         from Vo, wells at their sources, MP1 taken at |Vds| = |Vgs|): Vo is set so that it trips at VBB = {VBB_REF} V at {T_REF} °C, then held \
         (the ladder holds it), and the trip VBB = Vo - Vsg1(r·J0(T)) is found at every temperature, J0(T) being the density at Vsg0 = VDD - Vo. \
         To first order, with no square law, dVBB/dT = αP(r·J0) - αP(J0)·S(r·J0)/S(J0), where αP(J) is the constant-current slope in saturation at \
         density J and S = d|Vsg|/d ln J (at {T_REF} °C): only constant-current thresholds in saturation enter, at the pair's two densities. \
         Eq (5) is its square-law form, S(r·J0)/S(J0) = √r and one αP (equal currents in eq (2) give Vsg1 - |Vtp| = √(β0/β1)·(Vsg0 - |Vtp|), \
         so γ in eqs (4)-(5) must be read as √(β0/β1)); the last five columns read eq (5) with αP by each definition, and the paper's literal \
         αP·(1 - γ), γ = r. Standard-Vt rows are in `pair.tsv` (verdict below).\n"
    );
    let _ = writeln!(s, "| corner | r | Vo (V) | J0 (µA/sq) | pair dVBB/dT (mV/°C) | S ratio (√r) | first order | cc at J0 | cc {} | cc 100 nA | gm | αP(1-r) |", amps_text(J_DESIGN));
    let _ = writeln!(s, "|---|---|---|---|---|---|---|---|---|---|---|---|");
    // Relative error against the pair over the lvt rows, by reading: (sum |err|, max |err|, n).
    let names = ["first order", "cc at J0", "cc design", "cc 100 nA", "gm", "literal"];
    let mut err = [(0.0f64, 0.0f64, 0usize); 6];
    for p in pairs.iter().filter(|p| p.dev == LVT) {
        let e = find(ex, p.dev, &p.corner);
        let k = 1.0 - p.r.sqrt();
        let preds = [p.first, p.alpha_j0 * k, e.alpha(&cc).0 * k, e.alpha(&cc_name("sat", 1e-7)).0 * k, e.alpha(GM).0 * k, p.alpha_j0 * (1.0 - p.r)];
        let _ = writeln!(
            s,
            "| {} | {} | {:.3} | {:.3} | {:.3} (rms {:.2} mV) | {:.2} ({:.2}) | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} |",
            p.corner,
            p.r,
            p.vo,
            p.j0 * 1e6,
            p.slope,
            p.rms,
            p.s_ratio,
            p.r.sqrt(),
            preds[0],
            preds[1],
            preds[2],
            preds[3],
            preds[4],
            preds[5]
        );
        for (a, x) in err.iter_mut().zip(preds) {
            let r = ((x - p.slope) / p.slope).abs() * 100.0;
            *a = (a.0 + r, a.1.max(r), a.2 + 1);
        }
    }
    let mean = |k: usize| err[k].0 / err[k].2.max(1) as f64;
    let lvt_pairs = || pairs.iter().filter(|p| p.dev == LVT);
    let (j0a, j0b) = span(lvt_pairs().map(|p| p.j0 * 1e6));
    let (ls0, ls1) = span(lvt_pairs().map(|p| p.slope));
    let (rm0, rm1) = span(lvt_pairs().map(|p| p.rms));
    let worst_rms = lvt_pairs().max_by(|a, b| a.rms.total_cmp(&b.rms)).map(|p| p.corner.clone()).unwrap_or_default();
    let best = (1..5).min_by(|&a, &b| mean(a).total_cmp(&mean(b))).unwrap_or(1);
    let _ = writeln!(
        s,
        "\nThe lvt pair runs at J0 = {j0a:.2}..{j0b:.2} µA per square with a TC of {ls0:.2}..{ls1:.2} mV/°C (residual of its line {rm0:.2}..{rm1:.2} mV \
         rms, largest at {worst_rms}, where J0 is lowest). The first-order form meets the pair within {:.1} % (mean {:.1} %): the constant-current \
         threshold in saturation is what the pair sees. The single-αP readings of eq (5) err by (mean / max): cc at J0 {:.0} / {:.0} %, cc {} \
         {:.0} / {:.0} %, cc 100 nA {:.0} / {:.0} %, gm {:.0} / {:.0} %; the literal αP·(1 - r) {:.0} %. The square law overstates the S ratio \
         (moderate inversion, S ratio below √r) and takes one αP where the pair has two, αP(J0) > αP(r·J0); one αP from a density a little above J0 \
         absorbs both (closest: {}, {:.0} %).\n",
        err[0].1,
        mean(0),
        mean(1),
        err[1].1,
        amps_text(J_DESIGN),
        mean(2),
        err[2].1,
        mean(3),
        err[3].1,
        mean(4),
        err[4].1,
        mean(5),
        names[best],
        mean(best)
    );
    let _ = writeln!(
        s,
        "**The definition the design uses: `{cc}`**, the constant-current |Vtp| of the diode-connected device at {} per square. The pair \
         subtracts Vsg at a fixed current density in saturation, and the first-order check above contains no other threshold; {} per square \
         lies inside the lvt pair's J0 range, and with eq (5)'s √r it predicts the pair's TC within {:.0} % on average. The gm threshold gives a \
         like number for the lvt only because its extrapolated threshold sits at the lvt's {} point ({:.0} mV apart at {tt}, {T_REF} °C); it is \
         a linear-region extrapolation that cannot follow density, which moves the lvt's αP from {:.2} to {:.2} mV/°C between {} and {} per square, \
         and its line over temperature is more curved ({:.2}..{:.2} mV rms against {:.2}..{:.2} for `{cc}`, lvt). For the trim (γ a step), take the first-order form with the `vtp.tsv`/sweep curves, or eq (5) with √(β0/β1) and `{cc}` for hand numbers.\n",
        amps_text(J_DESIGN),
        amps_text(J_DESIGN),
        mean(2),
        amps_text(J_DESIGN),
        gap(l, J_DESIGN).abs(),
        l.alpha(&cc_name("sat", J_SET[0])).0,
        l.alpha(&cc_name("sat", J_SET[3])).0,
        amps_text(J_SET[0]),
        amps_text(J_SET[3]),
        lv(&|e| e.alpha(GM).1).0,
        lv(&|e| e.alpha(GM).1).1,
        lv(&|e| e.alpha(&cc).1).0,
        lv(&|e| e.alpha(&cc).1).1
    );

    // The standard-Vt verdict: the standard pair's densities and TC from the pair check.
    let svt_pairs = || pairs.iter().filter(|p| p.dev == SVT);
    let (ss0, ss1) = span(svt_pairs().map(|p| p.slope));
    let (sj0, sj1) = span(svt_pairs().map(|p| p.j0));
    let (sg0, sg1) = span(svt_pairs().map(|p| e_alpha_pred(ex, p)));
    // Weak inversion: the pair's TC goes as ln r; the r that would reach the steeper end of tc_range.
    let per_ln: Vec<f64> = svt_pairs().map(|p| p.slope / p.r.ln()).collect();
    let per = per_ln.iter().sum::<f64>() / per_ln.len().max(1) as f64;
    let r_need = (TC_RANGE.0 / per).exp();
    // No: it runs over a hundred times below the design density (weak inversion) and needs a
    // β ratio far past the trim's to reach the steep end of tc_range.
    let svt_no = sj1 < 0.01 * J_DESIGN && r_need > 4.0 * RATIOS[RATIOS.len() - 1];
    let worst = |dev: usize| ex.iter().filter(|e| e.dev == dev).max_by(|a, b| a.at(&cc, t0).total_cmp(&b.at(&cc, t0))).expect("corners");
    let (wl, ws) = (worst(LVT), worst(SVT));
    let (va, vb) = ((VDD - VBB_TOP) / 2.0, (VDD - VBB_BOTTOM) / 2.0);
    let _ = writeln!(
        s,
        "**Standard-Vt pair at {VDD} V: {}.** Between them the pair's two Vsg must span VDD - VBB = {:.1}..{:.1} V (VBB {VBB_TOP}..{VBB_BOTTOM} V), \
         {va:.2}..{vb:.3} V each for a matched pair. |Vtp| is highest at {t0} °C at corner {} (standard) and {} (lvt), the slow-pfet corner:\n",
        if svt_no { "no" } else { "not ruled out by these numbers" },
        VDD - VBB_TOP,
        VDD - VBB_BOTTOM,
        ws.corner,
        wl.corner
    );
    let _ = writeln!(
        s,
        "| device | corner, T | cc \\|Vtp\\| (V) | gm \\|Vtp\\| (V) | cc, n-well {VNW} V up (V) | matched pair at {}/sq: highest VBB, own wells / shared well (V) | J at Vsg {va:.2} V / {vb:.3} V (A/sq) |",
        amps_text(J_DESIGN)
    );
    let _ = writeln!(s, "|---|---|---|---|---|---|---|");
    let wellm = cc_name("well", J_DESIGN);
    let j_at = |e: &Extract, t: f64, x: f64| {
        let (v, i) = e.sat_at(t);
        current_at(v, i, x).unwrap_or(f64::NAN) / WL
    };
    for e in [ws, wl] {
        for t in [t0, t1] {
            let _ = writeln!(
                s,
                "| {} | {}, {t} °C | {:.3} | {:.3} | {:.3} | {:.3} / {:.3} | {:.2e} / {:.2e} |",
                e.model,
                e.corner,
                e.at(&cc, t),
                e.at(GM, t),
                e.at(&wellm, t),
                VDD - 2.0 * e.at(&cc, t),
                VDD - e.at(&cc, t) - e.at(&wellm, t),
                j_at(e, t, va),
                j_at(e, t, vb)
            );
        }
    }
    let hot = ex.iter().filter(|e| e.dev == LVT).min_by(|a, b| a.at(GM, t1).total_cmp(&b.at(GM, t1))).expect("corners");
    let min_vt_hot = hot.at(GM, t1);
    let _ = writeln!(
        s,
        "\nA matched standard-Vt pair carries {} per square only for VBB ≤ {:.2} V at {}, {t0} °C, below the whole range, so at every target it runs \
         in weak inversion ({sj0:.1e}..{sj1:.1e} A per square in the pair check, {:.1e} A per square at Vsg {va:.2} V at {}, {t0} °C). There eq (2) does \
         not hold: VBB ≈ 2Vo - VDD - n·kT/q·ln r, and the TC comes from kT/q, not from |Vtp|. The pair check gives it {ss0:.2}..{ss1:.2} mV/°C for \
         r = 2..4 (eq (5) with cc {} would say {sg0:.2}..{sg1:.2}), short of the brief's tc_range ({}..{} mV/°C); reaching {} mV/°C would take \
         β0/β1 ≈ {r_need:.0}.\n",
        amps_text(J_DESIGN),
        VDD - 2.0 * ws.at(&cc, t0),
        ws.corner,
        j_at(ws, t0, va),
        ws.corner,
        amps_text(J_DESIGN),
        TC_RANGE.0,
        TC_RANGE.1,
        TC_RANGE.0
    );
    let _ = writeln!(
        s,
        "The lvt pair, and the limits the detector must keep. At {}, {t0} °C a matched lvt pair reaches {} per square only for \
         VBB ≤ {:.2} V (wells at the sources); at VBB = 0 each device carries {:.1e} A per square, weak inversion again, so the cold-end targets \
         should sit well below 0 V (the {} rows above, J0 lowest, already show the largest curvature). Sharing MP0's n-well at VDD costs MP1 \
         {:.0} mV there (n-well {VNW} V up): put MP1 in its own n-well tied to Vo. MP1 is saturated while Vsd1 = Vo ≥ Vsg1 - |Vtp|, i.e. \
         VBB ≥ -|Vtp|: the lowest lvt gm |Vtp| at {t1} °C is {min_vt_hot:.3} V ({}), so MP1 stays saturated down to VBB = -{min_vt_hot:.2} V; \
         MP0 is diode-connected and always saturated.{}\n",
        wl.corner,
        amps_text(J_DESIGN),
        VDD - 2.0 * wl.at(&cc, t0),
        j_at(wl, t0, va),
        wl.corner,
        (wl.at(&wellm, t0) - wl.at(&cc, t0)) * 1e3,
        hot.corner,
        if svt_no { " So the pair is pfet_01v8_lvt." } else { "" }
    );
    let _ = writeln!(s, "Files: `devices/vtp.tsv` (device corner temp method vtp_V), `devices/alpha.tsv`, `devices/pair.tsv`.");
    Ok(s)
}

/// Eq (5) with √r and the design's cc αP, for a pair row, mV/°C.
fn e_alpha_pred(ex: &[Extract], p: &PairRow) -> f64 {
    find(ex, p.dev, &p.corner).alpha(&design()).0 * (1.0 - p.r.sqrt())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid(a: f64, b: f64, h: f64) -> Vec<f64> {
        let n = ((b - a) / h).round() as usize;
        (0..=n).map(|k| a + k as f64 * h).collect()
    }

    #[test]
    fn linfit_recovers_a_falling_line_and_its_sign() {
        let t = grid(-30.0, 100.0, 10.0);
        let vt: Vec<f64> = t.iter().map(|t| 0.5 - 1.61e-3 * (t - 27.0)).collect();
        let (a, rms, max) = alpha_p(&t, &vt).unwrap();
        assert!((a - 1.61).abs() < 1e-9, "{a}");
        assert!(rms < 1e-9 && max < 1e-9);
        // |Vtp| rising with T: αP comes out negative, not 1.61.
        let up: Vec<f64> = t.iter().map(|t| 0.5 + 1.61e-3 * (t - 27.0)).collect();
        assert!((alpha_p(&t, &up).unwrap().0 + 1.61).abs() < 1e-9);
        // Twice the slope is twice αP (a factor of 2 shows).
        let steep: Vec<f64> = t.iter().map(|t| 0.5 - 3.22e-3 * (t - 27.0)).collect();
        assert!((alpha_p(&t, &steep).unwrap().0 - 3.22).abs() < 1e-9);
        assert!(linfit(&[1.0], &[1.0]).is_none() && linfit(&[1.0, 1.0], &[1.0, 2.0]).is_none());
    }

    #[test]
    fn linfit_residual_of_a_known_wiggle() {
        // (1, -1, -1, 1) is orthogonal to 1 and to x = 0..3, so the line is untouched and
        // every residual is exactly d.
        let x = [0.0, 1.0, 2.0, 3.0];
        let d = 2e-3;
        let y: Vec<f64> = x.iter().zip([1.0, -1.0, -1.0, 1.0]).map(|(x, s)| 0.7 - 0.002 * x + s * d).collect();
        let f = linfit(&x, &y).unwrap();
        assert!((f.slope + 0.002).abs() < 1e-12);
        assert!((f.rms - d).abs() < 1e-12 && (f.max - d).abs() < 1e-12);
    }

    #[test]
    fn constant_current_interpolates_an_exponential_exactly() {
        // I = I0·exp((V - V1)/(n·Ut)): log-linear interpolation is exact on any grid.
        let v = grid(0.0, 1.0, 0.01);
        let (i0, v1, nut) = (1e-7, 0.4567, 0.04);
        let i: Vec<f64> = v.iter().map(|v| i0 * ((v - v1) / nut).exp()).collect();
        let x = cc_vt(&v, &i, i0).unwrap();
        assert!((x - v1).abs() < 1e-9, "{x}");
        // Ten times the current sits n·Ut·ln10 higher.
        let y = cc_vt(&v, &i, 10.0 * i0).unwrap();
        assert!((y - v1 - nut * 10f64.ln()).abs() < 1e-9);
        // Half the current is not half the voltage.
        let h = cc_vt(&v, &i, 0.5 * i0).unwrap();
        assert!((h - (v1 - nut * 2f64.ln())).abs() < 1e-9);
        assert!(cc_vt(&v, &i, 1e9).is_none());
        let back = current_at(&v, &i, x).unwrap();
        assert!((back / i0 - 1.0).abs() < 1e-9);
    }

    /// A linear-region curve whose gm is flat (= k·Vds) between a soft exponential onset and a
    /// mobility-degraded top: any point of the flat part extrapolates to Vt + Vds/2 exactly.
    fn linear_region(v: &[f64], vt: f64, vds: f64, k: f64) -> Vec<f64> {
        let (a, b, theta) = (0.05, 0.3, 1.5);
        v.iter()
            .map(|&v| {
                let x = v - vt - vds / 2.0;
                let f = if x < a {
                    a * ((x - a) / a).exp()
                } else if x <= b {
                    x
                } else {
                    b + (x - b) / (1.0 + theta * (x - b))
                };
                k * vds * f
            })
            .collect()
    }

    #[test]
    fn max_gm_extrapolates_to_the_threshold() {
        let v = grid(0.0, 1.8, 0.002);
        let (vt, vds, k) = (0.512, 0.05, 2e-4);
        let i = linear_region(&v, vt, vds, k);
        let g = max_gm(&v, &i, vds).unwrap();
        assert!((g.vt - vt).abs() < 1e-6, "{}", g.vt);
        assert!((g.gm - k * vds).abs() < 1e-9 * k);
        // Leaving out the Vds/2 term would be 25 mV off: the test sees it.
        assert!((g.v - i[v.iter().position(|x| *x == g.v).unwrap()] / g.gm - vt - vds / 2.0).abs() < 1e-6);
        // A lower threshold at the same k extrapolates lower (the sign is right).
        let lo = max_gm(&v, &linear_region(&v, vt - 0.1, vds, k), vds).unwrap();
        assert!((g.vt - lo.vt - 0.1).abs() < 1e-6);
        // A curve still rising at the end of the sweep has no peak.
        let rising: Vec<f64> = v.iter().map(|x| x * x).collect();
        assert!(max_gm(&v, &rising, vds).is_none());
    }

    #[test]
    fn mobility_exponent_of_a_power_law() {
        let t = grid(-30.0, 100.0, 10.0);
        let gm: Vec<f64> = t.iter().map(|t| 3e-5 * ((t + 273.15) / 300.0).powf(-1.5)).collect();
        let (m, rms) = mobility_m(&t, &gm).unwrap();
        assert!((m - 1.5).abs() < 1e-9 && rms < 1e-12, "{m}");
        let gm2: Vec<f64> = t.iter().map(|t| 3e-5 * ((t + 273.15) / 300.0).powf(-3.0)).collect();
        assert!((mobility_m(&t, &gm2).unwrap().0 - 3.0).abs() < 1e-9);
    }

    /// Square law |Id| = (k/2)(V - vt)² above vt, nothing below: the pair follows eq (4) with
    /// γ = √(β0/β1) exactly.
    #[test]
    fn pair_follows_the_square_law() {
        let v = grid(0.0, 1.8, 0.0005);
        let vt = 0.45;
        let i: Vec<f64> = v.iter().map(|x| if *x > vt { 1e-4 / 2.0 * (x - vt).powi(2) } else { 0.0 }).collect();
        let (vo, r) = (0.55, 4.0);
        let vbb = pair_vbb(&v, &i, vo, r).unwrap();
        let want = vo - vt - r.sqrt() * (VDD - vo - vt);
        assert!((vbb - want).abs() < 1e-4, "{vbb} {want}");
        let back = pair_vo(&v, &i, vbb, r).unwrap();
        assert!((back - vo).abs() < 1e-4);
    }

    #[test]
    fn log_slope_of_an_exponential_is_n_ut() {
        let v = grid(0.0, 1.0, 0.002);
        let nut = 0.045;
        let i: Vec<f64> = v.iter().map(|v| 1e-9 * (v / nut).exp()).collect();
        assert!((log_slope(&v, &i, 1e-6).unwrap() - nut).abs() < 1e-9);
    }

    /// Square-law devices whose threshold falls by α a degree and whose k is fixed: the trip
    /// of a pair held at one Vo moves by α·(1 - √r) a degree (eq (5) with γ = √(β0/β1)), not
    /// α·(1 - r), and the first-order form gives the same.
    #[test]
    fn pair_tc_is_eq5_with_the_square_root() {
        let v = grid(0.0, 1.8, 0.0005);
        let t = grid(-30.0, 100.0, 10.0);
        let (alpha, r) = (1.5e-3, 4.0);
        let curve = |vt: f64| -> Vec<f64> { v.iter().map(|x| if *x > vt { 1e-4 / 2.0 * (x - vt).powi(2) } else { 1e-30 }).collect() };
        let curves: Vec<Vec<f64>> = t.iter().map(|t| curve(0.5 - alpha * (t - 30.0))).collect();
        let vo = pair_vo(&v, &curves[6], -0.25, r).unwrap();
        let vbb: Vec<f64> = curves.iter().map(|i| pair_vbb(&v, i, vo, r).unwrap()).collect();
        let tc = linfit(&t, &vbb).unwrap().slope;
        assert!((tc - alpha * (1.0 - r.sqrt())).abs() < 2e-6, "{tc}");
        assert!((tc - alpha * (1.0 - r)).abs() > 1e-3);
        // First order: αP the same at both densities, S ratio √r.
        assert!((pair_tc(1.5, 1.5, 1.0, r.sqrt()) - 1e3 * alpha * (1.0 - r.sqrt())).abs() < 1e-12);
        // The sign: a falling |Vtp| with r > 1 gives a falling VBB.
        assert!(tc < 0.0);
    }

    #[test]
    fn deck_sweeps_every_temperature_and_device() {
        let d = deck(&devices(&crate::kit::lookup("sky130A").unwrap().models), Path::new("/pdk/sky130.lib.spice"), "ss", &temps(false), 0.002);
        assert!(d.contains(".lib /pdk/sky130.lib.spice ss") && d.contains("set num_threads=1"));
        assert!(d.contains("foreach t -30 -20 -10 0 10 20 30 40 50 60 70 80 90 100"));
        assert!(d.contains("sky130_fd_pr__pfet_01v8_lvt w=2 l=6") && d.contains("sky130_fd_pr__pfet_01v8 w=2 l=6"));
        assert!(d.contains("i(vlvt_lin)") && d.contains("i(vsvt_well)"));
        assert_eq!(temps(true).len(), 27);
        assert_eq!(design(), "cc_sat_1uA");
        assert_eq!(cc_name("sat", 1e-8), "cc_sat_10nA");
    }
}
