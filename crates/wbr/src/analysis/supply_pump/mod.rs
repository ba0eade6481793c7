//! Part `supply_pump`: the load the back-bias generator pumps, and the pump and loop that
//! pump it. Runs (ngspice, every kit corner, -30/27/100 °C):
//!
//! - `well_<corner>`: the kit's pw2dn junction with the drawn p-well of the array and of the
//!   tile, and one bit cell in hold, at VBB = 0 and -0.4 V: capacitance and leakage;
//! - `kick`: the charge a bit-line swing and a word-line edge put into the well (tt, 27 °C),
//!   and the MiM capacitance of the flying capacitor;
//! - `stage_<corner>`: the unit pump stages (keeper and boost, cross-coupled; the boost with a
//!   flying capacitor open; a diode pump of the boost's size) at fixed well levels: charge per
//!   cycle out of the well and from VDD, the transfer switches' junction bias, the stopped
//!   stages' leakage;
//! - `ring_<corner>`: the gated ring oscillator's frequency and currents, running and off;
//! - then, with the pump sized from those: `pumpdown_<corner>_<T>`: the sized keeper and boost
//!   with the ring, transistor level, pumping the tile's well down from 0 V (tt 27 °C and the
//!   slowest case).
//!
//! Every number of the section comes from those runs through the formulas of `model`.

pub mod model;
pub mod pump;
pub mod well;

#[cfg(test)]
mod tests;

use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use super::run::{self, lib_line};
use super::{Ctx, Part, PartOut, Prediction};
use crate::plot::{self, Series};
use model::{Pump, Well};
use pump::{PumpdownRun, RingRun, StageRun, FWD, QDD_BOOST, QDD_KEEP, Q_BOOST, Q_DIODE, Q_KEEP, Q_OPEN};
use well::{Geometry, WellRun};

/// The brief's supply, V.
pub const VDD: f64 = 1.2;
/// Array size of the well (the brief's 16 x 16).
pub const ROWS: usize = 16;
pub const COLS: usize = 16;
/// Depth the pump-down is timed to (the spec row: 0 -> -0.4 V), V.
pub const X_PD: f64 = 0.4;
/// The spec's pump-down limit, s.
pub const PD_SPEC: f64 = 20e-6;
/// Design target: the slowest case pumps down in this time (0.6 of the spec, room for the
/// extracted view and the loop); the boost's scale is solved for it.
pub const PD_DESIGN: f64 = 12e-6;
/// Design target: the keeper's ripple at the fastest case, with the assumed loop, V p-p
/// (0.7 of the row); the keeper's scale is solved for it (never below its unit).
pub const RIPPLE_DESIGN: f64 = 14e-3;
/// Design target: a full-row write moves VBB by at most this, V (half the ripple row); the
/// decap is sized for it.
pub const KICK_MAX: f64 = 10e-3;
/// Assumed loop: the comparator's and the oscillator's delay from VBB crossing the level to
/// the pump starting or stopping, s; and the comparator's hysteresis, V. The detector part
/// owns both; the section gives the largest delay the ripple row allows.
pub const TD: f64 = 0.5e-6;
pub const HYST: f64 = 2e-3;
/// The ripple row's limit, V p-p.
pub const RIPPLE_SPEC: f64 = 20e-3;
/// VBB must stay above this (the brief: between 0 and about -0.5 V), as a depth, V.
pub const X_FLOOR: f64 = 0.5;
/// The transistor-level pump-down must come within this fraction of the charge model's time:
/// the model sizes the boost, and the design target (0.6 of the row) leaves 0.4 for the
/// extracted view and the loop; a model off by more than a quarter of that no longer sizes it.
pub const MODEL_TOL: f64 = 0.1;

pub struct SupplyPump;
pub static SUPPLY_PUMP: SupplyPump = SupplyPump;

impl Part for SupplyPump {
    fn name(&self) -> &'static str {
        "supply_pump"
    }
    fn about(&self) -> &'static str {
        "well load (pw2dn + nfet junctions), pump sizing, pump-down, ripple, idle share"
    }
    fn run(&self, c: &Ctx) -> Result<PartOut, String> {
        run_part(c)
    }
}

/// Everything measured at one corner and temperature.
struct Case {
    corner: String,
    temp: i32,
    well: WellRun,
    stage: StageRun,
    ring: RingRun,
}

impl Case {
    fn label(&self) -> String {
        format!("{} {} °C", self.corner, self.temp)
    }
}

/// What the sizing decided.
struct Design {
    /// Keeper's and boost's flying capacitor lengths, nm (their scales are these over the units').
    cf_keep_l: i64,
    cf_boost_l: i64,
    /// Decap, F, and its MiM plate side, nm.
    c_d: f64,
    decap_side: i64,
    /// MiM model: F per um^2 and the edge bias (um) fitted to the two plates of `kick`.
    ca: f64,
    dw: f64,
    /// The keeper's ripple at scale 1 beyond h, per case: (kQ/C)(f td + 1/2) / k, V.
    r_unit_max: f64,
}

impl Design {
    /// Keeper and boost scales: their Cf lengths over the units'.
    fn kk(&self) -> f64 {
        self.cf_keep_l as f64 / pump::CF_L_KEEP as f64
    }
    fn kb(&self) -> f64 {
        self.cf_boost_l as f64 / pump::CF_L_BOOST as f64
    }
    fn cf(&self, l: i64) -> f64 {
        self.ca * (pump::CF_W as f64 / 1e3 + self.dw) * (l as f64 / 1e3 + self.dw)
    }
    /// Leakage the stopped pump adds to the well at -0.4 V, A.
    fn stop_leak(&self, cs: &Case) -> f64 {
        self.kk() * cs.stage.stopped[0].0 + self.kb() * cs.stage.stopped[1].0
    }
}

fn well_model(cs: &Case, g: &Geometry, c_d: f64, extra_leak: f64) -> Well {
    let w = &cs.well;
    let c = well::DEPTHS.iter().enumerate().map(|(d, &x)| (x, w.c_tile(g, d) + c_d)).collect();
    let i = well::DEPTHS.iter().enumerate().map(|(d, &x)| (x, w.i_tile(g, d) + extra_leak)).collect();
    Well { c, i }
}

fn scaled_curve(cs: &Case, col: usize, k: f64) -> Vec<(f64, f64)> {
    cs.stage.curve(col).into_iter().map(|(x, q)| (x, k * q)).collect()
}

/// Keeper and boost (column `boost_col`: the good boost or the one with a capacitor open).
fn pump_model(cs: &Case, kk: f64, kb: f64, boost_col: usize) -> Pump {
    Pump { q: scaled_curve(cs, Q_KEEP, kk), boost: scaled_curve(cs, boost_col, kb), boost_after: pump::BOOST_AFTER, f: cs.ring.f }
}

fn t_pd_of(p: &Pump, w: &Well) -> Option<f64> {
    model::crossing(&model::pumpdown(p, w, X_PD, 10.0 * PD_SPEC), X_PD)
}

fn g3(v: f64) -> String {
    if v == 0.0 || !v.is_finite() {
        return format!("{v}");
    }
    let d = (2 - v.abs().log10().floor() as i32).max(0) as usize;
    format!("{v:.d$}")
}

fn opt_us(t: Option<f64>) -> String {
    t.map(|t| g3(t * 1e6)).unwrap_or_else(|| "never".into())
}

fn write(p: &Path, text: &str) -> Result<(), String> {
    fs::write(p, text).map_err(|e| format!("cannot write {}: {e}", p.display()))
}

/// The ngspice check of the sized pump against the charge model that sized it: the
/// transistor-level time to -0.4 V (from OSC_ON rising) within MODEL_TOL of the model's.
pub fn model_agrees(case: &str, model: Option<f64>, ngspice: Option<f64>) -> Result<(), String> {
    let (Some(m), Some(n)) = (model, ngspice) else {
        return Err(format!("{case}: pump-down to -{X_PD} V: charge model {} us, ngspice {} us: one of them never gets there", opt_us(model), opt_us(ngspice)));
    };
    if (n - m).abs() > MODEL_TOL * m {
        return Err(format!(
            "{case}: pump-down to -{X_PD} V: ngspice {} us against the charge model's {} us, beyond {} % (the model sized the pump)",
            g3(n * 1e6),
            g3(m * 1e6),
            g3(100.0 * MODEL_TOL)
        ));
    }
    Ok(())
}

/// The ripple figure is the keeper's alone: in regulation OSC_ON's pulse must end before the
/// counter lets the boost join (`t_on` against the counter's `window`, s).
pub fn boost_stays_out(case: &str, t_on: f64, window: f64) -> Result<(), String> {
    if t_on < window {
        return Ok(());
    }
    Err(format!(
        "{case}: in regulation OSC_ON stays high {} us, not less than the {} ring cycles ({} us) after which the boost joins: the ripple would be the boost's too",
        g3(t_on * 1e6),
        pump::BOOST_AFTER,
        g3(window * 1e6)
    ))
}

/// Solve increasing `f(k) <= target` for the smallest k in [lo, hi] (f falls with k).
fn solve_falling(f: impl Fn(f64) -> f64, target: f64, lo: f64, hi: f64) -> Option<f64> {
    if f(hi) > target {
        return None;
    }
    if f(lo) <= target {
        return Some(lo);
    }
    let (mut lo, mut hi) = (lo, hi);
    for _ in 0..60 {
        let m = (lo * hi).sqrt();
        if f(m) > target { lo = m } else { hi = m }
    }
    Some(hi)
}

fn run_part(c: &Ctx) -> Result<PartOut, String> {
    let k = c.kit;
    let g = well::geometry(k, ROWS, COLS)?;
    let lib = |corner: &str| lib_line(&c.lib, corner);

    // ---- phase 1: well, kick, stage and ring decks
    let mut decks: Vec<(String, String)> = vec![];
    for corner in &c.corners {
        decks.push((format!("stage_{corner}"), pump::stage_deck(k, &lib(corner), corner, VDD, c.full)));
        decks.push((format!("ring_{corner}"), pump::ring_deck(k, &lib(corner), corner, VDD)));
        decks.push((format!("well_{corner}"), well::deck(k, &lib(corner), corner, &g, VDD)));
    }
    decks.push(("kick".into(), well::kick_deck(k, &lib("tt"), VDD, pump::CF_W, pump::CF_L_BOOST)));
    let dirs = run::run_decks(&c.out, &decks, c.jobs)?;
    let res = |name: &str| -> Result<Vec<Vec<String>>, String> {
        let i = decks.iter().position(|d| d.0 == name).ok_or_else(|| format!("no deck {name}"))?;
        run::results(&dirs[i])
    };
    let mut cases: Vec<Case> = vec![];
    for corner in &c.corners {
        let wr = well::parse(&res(&format!("well_{corner}"))?).map_err(|e| format!("well_{corner}: {e}"))?;
        let sr = pump::parse_stage(&res(&format!("stage_{corner}"))?).map_err(|e| format!("stage_{corner}: {e}"))?;
        let rr = pump::parse_ring(&res(&format!("ring_{corner}"))?).map_err(|e| format!("ring_{corner}: {e}"))?;
        // each parser returns one run per well::TEMPS, in that order (a missing one is its error)
        for (((w, s), r), temp) in wr.into_iter().zip(sr).zip(rr).zip(well::TEMPS) {
            cases.push(Case { corner: corner.clone(), temp, well: w, stage: s, ring: r });
        }
    }
    let kick = res("kick")?;
    let kv = run::values(&kick, "kick").ok_or("kick: no 'kick' line")?;
    let mv = run::values(&kick, "mim").ok_or("kick: no 'mim' line")?;
    let (q_bl, q_wl) = (kv[0].abs(), kv[1].abs());
    // the MiM model is ca (w + dw)(l + dw): two square plates (the boost's Cf side s and 10 um) give dw and ca
    let s0 = pump::CF_W as f64 / 1e3;
    let ratio = (mv[1] / mv[0]).sqrt();
    let dw = (10.0 - ratio * s0) / (ratio - 1.0);
    let ca = mv[1] / (10.0 + dw).powi(2);

    // ---- sizing 1: decap from the row-write kick
    let q_write = COLS as f64 * (ROWS as f64 * q_bl + q_wl);
    let c_tile_min = cases.iter().map(|cs| cs.well.c_tile(&g, 1)).fold(f64::INFINITY, f64::min);
    let c_need = (q_write / KICK_MAX - c_tile_min).max(0.0);
    // a square plate on a 0.5 um step
    let decap_side = if c_need > 0.0 { ((((c_need / ca).sqrt() - dw) * 2.0).ceil() as i64).max(2) * 500 } else { 0 };
    let c_d = if decap_side > 0 { ca * (decap_side as f64 / 1e3 + dw).powi(2) } else { 0.0 };
    // ---- sizing 2: the keeper from the ripple at the fastest case
    let r_unit = |cs: &Case| {
        let cw = cs.well.c_tile(&g, 1) + c_d;
        model::interp(&cs.stage.curve(Q_KEEP), X_PD) / cw * (cs.ring.f * TD + 0.5)
    };
    let r_unit_max = cases.iter().map(r_unit).fold(0.0, f64::max);
    let kk0 = ((RIPPLE_DESIGN - HYST) / r_unit_max).max(1.0);
    let cf_keep_l = pump::cf_len(pump::CF_L_KEEP, kk0);
    let kk = cf_keep_l as f64 / pump::CF_L_KEEP as f64;
    // ---- sizing 3: the boost from the slowest pump-down
    // while pumping down the stopped pump's leakage is not there: the well's own only
    let worst = |kb: f64| cases.iter().map(|cs| t_pd_of(&pump_model(cs, kk, kb, Q_BOOST), &well_model(cs, &g, c_d, 0.0)).unwrap_or(f64::INFINITY)).fold(0.0, f64::max);
    let kb0 = solve_falling(worst, PD_DESIGN, 0.05, 50.0).ok_or_else(|| format!("no boost up to 50x its unit pumps the well down in {} us", PD_DESIGN * 1e6))?;
    let d = Design { cf_keep_l, cf_boost_l: pump::cf_len(pump::CF_L_BOOST, kb0), c_d, decap_side, ca, dw, r_unit_max };

    // ---- phase 2: transistor-level pump-down, tt 27 °C and the slowest case
    let t_of = |cs: &Case| t_pd_of(&pump_model(cs, d.kk(), d.kb(), Q_BOOST), &well_model(cs, &g, d.c_d, 0.0));
    let slowest = cases.iter().max_by(|a, b| t_of(a).unwrap_or(f64::INFINITY).total_cmp(&t_of(b).unwrap_or(f64::INFINITY))).ok_or("no cases")?;
    let tt27 = cases.iter().find(|cs| cs.corner == "tt" && cs.temp == 27).ok_or("no tt 27 °C case")?;
    let mut checks: Vec<&Case> = vec![tt27];
    if slowest.corner != tt27.corner || slowest.temp != tt27.temp {
        checks.push(slowest);
    }
    let mut pd_decks = vec![];
    for cs in &checks {
        let w = &cs.well;
        let n = g.tile_cells as f64;
        let load = pump::Load {
            c_dnw: (w.c_tile_diode[0] + w.c_tile_diode[1]) / 2.0,
            c_cells: n * (w.c_cell[0] + w.c_cell[1]) / 2.0,
            i_leak: w.i_tile(&g, 1),
            decap: (d.decap_side, d.decap_side),
        };
        let t_end = (1.5 * t_of(cs).unwrap_or(PD_SPEC)).clamp(4e-6, 1.5 * PD_SPEC);
        let t_end = (t_end / pump::PD_SAMPLE).ceil() * pump::PD_SAMPLE;
        let t_boost = pump::PD_START + pump::BOOST_AFTER as f64 / cs.ring.f;
        pd_decks.push((format!("pumpdown_{}_{}", cs.corner, cs.temp), pump::pumpdown_deck(k, &lib(&cs.corner), &cs.corner, cs.temp, VDD, d.kk(), d.kb(), t_boost, &load, t_end)));
    }
    let pd_dirs = run::run_decks(&c.out, &pd_decks, c.jobs)?;
    let mut pd_runs: Vec<PumpdownRun> = vec![];
    for (dir, (name, _)) in pd_dirs.iter().zip(&pd_decks) {
        pd_runs.push(pump::parse_pumpdown(&run::results(dir)?).map_err(|e| format!("{name}: {e}"))?);
    }
    let out = report(c, &g, &cases, &d, (q_bl, q_wl, q_write, mv[0]), &checks, &pd_runs)?;
    // after the report's files are written, so that a disagreement can be read in them
    for (cs, r) in checks.iter().zip(&pd_runs) {
        model_agrees(&cs.label(), t_of(cs), r.t_pd.map(|t| t - pump::PD_START))?;
    }
    Ok(out)
}

/// Per case: the derived figures.
struct Figures {
    t_pd: Option<f64>,
    t_open: Option<f64>,
    t_diode: Option<f64>,
    reach: f64,
    /// The diode pump's charge per cycle at -0.4 V over the cross boost's (same size).
    diode_ratio: f64,
    q_keep: f64,
    q_boost: f64,
    c4: f64,
    step: f64,
    slope: f64,
    ripple: f64,
    ripple_single: f64,
    td_max: f64,
    fwd: f64,
    fwd_at0: f64,
    a_max: f64,
    /// The largest share of a stage's charge per cycle that leaves the well through its
    /// transfer nfets' junctions rather than their channels: at VBB = 0, and at -0.2..-0.5 V.
    junction_share: f64,
    junction_share_deep: f64,
    /// The smaller of the keeper's and the boost's charge per cycle at VBB = 0, C.
    q0_min: f64,
    eff_keep: f64,
    eff_boost: f64,
    i_load: f64,
    duty: f64,
    t_on: f64,
    window: f64,
    lowest: f64,
    /// Boost unit, Q = 2 C_eff (V_r - x) fitted over 0.2..0.7 V: (C_eff F, V_r V).
    fit: (f64, f64),
}

fn figures(cs: &Case, g: &Geometry, d: &Design) -> Figures {
    let stop = d.stop_leak(cs);
    let w = well_model(cs, g, d.c_d, 0.0);
    let w_reg = well_model(cs, g, d.c_d, stop);
    let p = pump_model(cs, d.kk(), d.kb(), Q_BOOST);
    let f = p.f;
    let q_keep = p.q(X_PD);
    let q_boost = p.q_boost(X_PD);
    let c4 = model::interp(&w.c, X_PD);
    let i_load = model::interp(&w_reg.i, X_PD);
    let step = q_keep / 2.0 / c4;
    let slope = f * q_keep / c4;
    let lvl = |col: usize| cs.stage.levels.iter().map(move |(v, r)| (*v, r[col]));
    let fwd = FWD.iter().flat_map(|c| lvl(c[0]).chain(lvl(c[1]))).map(|(_, v)| v).fold(f64::NEG_INFINITY, f64::max);
    let fwd_at0 = FWD.iter().flat_map(|c| lvl(c[0]).chain(lvl(c[1]))).filter(|(v, _)| v.abs() < 1e-9).map(|(_, v)| v).fold(f64::NEG_INFINITY, f64::max);
    let a_max = FWD.iter().flat_map(|c| lvl(c[2])).map(|(_, v)| v).fold(f64::NEG_INFINITY, f64::max);
    let share = |lo: f64, hi: f64| {
        [(Q_KEEP, FWD[0][3]), (Q_BOOST, FWD[1][3])]
            .iter()
            .flat_map(|&(q, j)| cs.stage.levels.iter().filter(move |(v, r)| -v >= lo - 1e-9 && -v <= hi + 1e-9 && r[q] > 0.0).map(move |(_, r)| r[j] / r[q]))
            .fold(0.0, f64::max)
    };
    let (junction_share, junction_share_deep) = (share(0.0, 0.0), share(0.2, X_FLOOR));
    let q0_min = model::interp(&cs.stage.curve(Q_KEEP), 0.0).min(model::interp(&cs.stage.curve(Q_BOOST), 0.0));
    let qdd = |col: usize, k: f64| k * model::interp(&cs.stage.curve(col), X_PD);
    let s_l = i_load / c4;
    Figures {
        t_pd: t_pd_of(&p, &w),
        t_open: t_pd_of(&pump_model(cs, d.kk(), d.kb(), Q_OPEN), &w),
        t_diode: t_pd_of(&Pump::single(scaled_curve(cs, Q_DIODE, d.kb()), f), &w),
        reach: model::reach(&p, &w_reg, 1.2),
        diode_ratio: model::interp(&cs.stage.curve(Q_DIODE), X_PD) / model::interp(&cs.stage.curve(Q_BOOST), X_PD),
        q_keep,
        q_boost,
        c4,
        step,
        slope,
        ripple: model::ripple(q_keep, c4, f, TD, HYST),
        ripple_single: model::ripple(q_keep + q_boost, c4, f, TD, HYST),
        td_max: ((RIPPLE_SPEC - HYST) / (q_keep / c4) - 0.5) / f,
        fwd,
        fwd_at0,
        a_max,
        junction_share,
        junction_share_deep,
        q0_min,
        eff_keep: q_keep / qdd(QDD_KEEP, d.kk()),
        eff_boost: q_boost / qdd(QDD_BOOST, d.kb()),
        i_load,
        duty: i_load / p.current(X_PD),
        // OSC_ON's pulse in regulation: the delay, the keeper's pull through h and the
        // leakage's rise during the delay, and up to half a cycle for the clock to start
        t_on: TD + (HYST + TD * s_l) / (slope - s_l) + 0.5 / f,
        window: pump::BOOST_AFTER as f64 / f,
        lowest: HYST / 2.0 + TD * (slope - s_l) + step,
        fit: {
            let pts: Vec<(f64, f64)> = cs.stage.curve(Q_BOOST).into_iter().filter(|p| p.0 > 0.15 && p.0 < 0.75).collect();
            let (a, b) = model::fit_line(&pts);
            (-b / 2.0, -a / b)
        },
    }
}

fn by<'a>(cases: &'a [Case], figs: &'a [Figures], key: impl Fn(&Figures) -> f64) -> (&'a Case, &'a Figures) {
    let i = (0..cases.len()).max_by(|&a, &b| key(&figs[a]).total_cmp(&key(&figs[b]))).unwrap_or(0);
    (&cases[i], &figs[i])
}

fn report(c: &Ctx, g: &Geometry, cases: &[Case], d: &Design, kick: (f64, f64, f64, f64), checks: &[&Case], pd_runs: &[PumpdownRun]) -> Result<PartOut, String> {
    let (q_bl, q_wl, q_write, cf_boost_unit) = kick;
    let figs: Vec<Figures> = cases.iter().map(|cs| figures(cs, g, d)).collect();
    let mut md = String::new();
    let tt = cases.iter().position(|cs| cs.corner == "tt" && cs.temp == 27).ok_or("no tt 27 °C case")?;

    // ================= well load
    let _ = writeln!(md, "## Well load\n");
    let _ = writeln!(
        md,
        "The pumped node is the isolated p-well of the {ROWS}x{COLS} array: the deep n-well's inside less every n-well shape the \
         array draws (the n-well ring over the deep n-well's edge, and each row's n-well, which runs out to the ring and so cuts \
         the p-well into one strip a row). It is measured on the generated layout (`array::layout::layout`, flattened); its \
         junction to the deep n-well (on VDD) is the kit's `{}` with that area and perimeter. The nfets' source/drain junctions \
         in it are the bit cell's, with the AD/AS/PD/PS its schematic writes, simulated in hold (WL low, BL = BLB = VDD, Q = 1) \
         with the body on its own source. The tile's well adds {} columns (the replica column and one dummy column; an \
         assumption until the periphery is drawn: the brief puts the replica cells in this well, decoders, sense amplifiers \
         and write drivers sit outside it); the pump's transfer nfets sit in it too, their junctions counted with the pump.\n",
        c.kit.models.diode_pw2dn,
        well::TILE_EXTRA_COLS
    );
    let _ = writeln!(md, "| well | p-well area (um²) | perimeter (um) | strips | cells | nfets on VBB | their S/D area (um²) | S/D perimeter (um) |");
    let _ = writeln!(md, "|---|---|---|---|---|---|---|---|");
    let (nn, na, np) = g.nfets;
    let _ = writeln!(md, "| array {ROWS}x{COLS} | {} | {} | {} | {} | {nn} | {} | {} |", g3(g.array.area), g3(g.array.perim), g.array.pieces, g.array_cells, g3(na), g3(np));
    let tn = g.tile_cells as f64 / g.array_cells as f64;
    let _ = writeln!(
        md,
        "| tile (+{} columns of {} um² and {} um each) | {} | {} | {} | {} | {} | {} | {} |\n",
        well::TILE_EXTRA_COLS,
        g3(g.per_col.area),
        g3(g.per_col.perim),
        g3(g.tile.area),
        g3(g.tile.perim),
        g.tile.pieces,
        g.tile_cells,
        (nn as f64 * tn).round(),
        g3(na * tn),
        g3(np * tn)
    );
    let _ = writeln!(
        md,
        "C(V) = C_pw2dn(area, perimeter, V) + N_cells · C_cell(V) and I(V) = I_pw2dn + N_cells · I_cell(V), each term from the \
         `well_<corner>` runs (C from the 1 MHz AC current, I from the operating point with gmin = 1e-18 S; I is the current \
         into the well, which the pump must take out). `well.tsv` has every term at every corner and temperature.\n"
    );
    let _ = writeln!(md, "| corner | T (°C) | C array 0 V (pF) | C array -0.4 V (pF) | C tile -0.4 V (pF) | pw2dn share | I array -0.4 V (nA) | I tile -0.4 V (nA) | pw2dn share |");
    let _ = writeln!(md, "|---|---|---|---|---|---|---|---|---|");
    let mut tsv = String::from("corner\ttemp_C\tvbb_V\tc_pw2dn_array_pF\tc_pw2dn_tile_pF\tc_cell_fF\tc_array_pF\tc_tile_pF\ti_pw2dn_array_pA\ti_pw2dn_tile_pA\ti_cell_pA\ti_array_nA\ti_tile_nA\n");
    for cs in cases {
        let w = &cs.well;
        for (di, x) in well::DEPTHS.iter().enumerate() {
            let _ = writeln!(
                tsv,
                "{}\t{}\t{}\t{:.5}\t{:.5}\t{:.5}\t{:.5}\t{:.5}\t{:.5e}\t{:.5e}\t{:.5e}\t{:.5e}\t{:.5e}",
                cs.corner,
                cs.temp,
                -x,
                w.c_array_diode[di] * 1e12,
                w.c_tile_diode[di] * 1e12,
                w.c_cell[di] * 1e15,
                w.c_array(g, di) * 1e12,
                w.c_tile(g, di) * 1e12,
                w.i_array_diode[di] * 1e12,
                w.i_tile_diode[di] * 1e12,
                w.i_cell[di] * 1e12,
                w.i_array(g, di) * 1e9,
                w.i_tile(g, di) * 1e9
            );
        }
        let _ = writeln!(
            md,
            "| {} | {} | {} | {} | {} | {:.0} % | {} | {} | {:.0} % |",
            cs.corner,
            cs.temp,
            g3(w.c_array(g, 0) * 1e12),
            g3(w.c_array(g, 1) * 1e12),
            g3(w.c_tile(g, 1) * 1e12),
            100.0 * w.c_tile_diode[1] / w.c_tile(g, 1),
            g3(w.i_array(g, 1) * 1e9),
            g3(w.i_tile(g, 1) * 1e9),
            100.0 * w.i_tile_diode[1] / w.i_tile(g, 1)
        );
    }
    write(&c.out.join("well.tsv"), &tsv)?;
    let hot: Vec<&Case> = cases.iter().filter(|cs| cs.temp == 100).collect();
    let imax = hot.iter().map(|cs| cs.well.i_tile(g, 1)).fold(0.0, f64::max);
    let c_tile_min = cases.iter().map(|cs| cs.well.c_tile(g, 1)).fold(f64::INFINITY, f64::min);
    let c_tile_max = cases.iter().map(|cs| cs.well.c_tile(g, 0)).fold(0.0, f64::max);
    let _ = writeln!(
        md,
        "\nThe tile's well is {}..{} pF over 0..-0.4 V and leaks at most {} nA at -0.4 V and 100 °C. Its own capacitance is small against what \
         the array's activity couples into it, which sizes a decap:\n",
        g3(c_tile_min * 1e12),
        g3(c_tile_max * 1e12),
        g3(imax * 1e9)
    );
    let _ = writeln!(
        md,
        "- a bit line falling 1.2 V to 0 puts {} fC into the well through each cell's pass-gate drain junction; a word line \
         rising, {} fC per cell (`kick`, tt 27 °C, VBB -0.4 V);\n\
         - a full-row write: Q = cols · (rows · Q_bl + Q_wl) = {} fC, which moves the bare tile well by Q / C_tile,min = {} mV;\n\
         - the decap keeps that to {} mV: C_d ≥ Q / {} mV - C_tile,min, drawn as one cap_mim_m3_1 plate of {} x {} um, {} pF by the \
         kit's model (C = ca (w + dw)(l + dw), ca = {} fF/um² and dw = {} um fitted to the two plates of `kick`). It fits over the \
         array if the tile leaves met3/met4 free there (the array draws up to met2); else a MOS capacitor, about 4x denser.\n",
        g3(q_bl * 1e15),
        g3(q_wl * 1e15),
        g3(q_write * 1e15),
        g3(q_write / c_tile_min * 1e3),
        g3(KICK_MAX * 1e3),
        g3(KICK_MAX * 1e3),
        g3(d.decap_side as f64 / 1e3),
        g3(d.decap_side as f64 / 1e3),
        g3(d.c_d * 1e12),
        g3(d.ca * 1e15),
        g3(d.dw)
    );

    // ================= pump and loop
    let _ = writeln!(md, "## Pump and loop\n");
    let _ = writeln!(
        md,
        "Topology: a cross-coupled negative charge pump, two branches on complementary clocks. Each branch: a cap_mim_m3_1 \
         flying capacitor (met3 plate on the clock, capm plate on the pump node), a pfet_01v8_lvt ground switch (n-well on VDD, \
         so the pump node's rise above ground never forward-biases it; {} x {} um at k = 1, long against its leakage into the \
         well when stopped) and an nfet_01v8_lvt transfer switch ({} x {} um) in the VBB p-well; each switch's gate is the other \
         branch's node, so it sees a full VDD of drive. Clocks: a NOR latch makes CLK and CLKB that are never high together \
         (both high, the node just pre-charged turns its neighbour's transfer switch on and hands its charge back to the well); \
         its logic is standard-Vt, against leakage when stopped. Oscillator: a gated ring of {} lvt stages (NAND with OSC_ON, \
         then inverters, L = {} um for a slow ring from few stages). Two stages share it: a keeper (unit Cf {} x {} um) that runs \
         whenever OSC_ON is high, and a boost (unit Cf {} x {} um = {} fF) whose clock is held until OSC_ON has stayed high for \
         {} ring cycles (a 5-bit counter): the boost pumps down from 0 V, the keeper alone regulates.\n",
        g3(pump::PSW.0 as f64 / 1e3),
        g3(pump::PSW.1 as f64 / 1e3),
        g3(pump::NSW.0 as f64 / 1e3),
        g3(pump::NSW.1 as f64 / 1e3),
        pump::RING_STAGES,
        g3(pump::RING.2 as f64 / 1e3),
        g3(pump::CF_W as f64 / 1e3),
        g3(pump::CF_L_KEEP as f64 / 1e3),
        g3(pump::CF_W as f64 / 1e3),
        g3(pump::CF_L_BOOST as f64 / 1e3),
        g3(cf_boost_unit * 1e15),
        pump::BOOST_AFTER
    );
    let _ = writeln!(
        md,
        "Each unit stage is simulated at every corner and temperature with the well held at fixed levels, clocked at {} MHz \
         from an ideal source through its own clock logic: Q(VBB), the charge it takes out of the well per cycle, and Q_dd, \
         the charge it draws from VDD (`stage_<corner>`, `pump.tsv`). A stage scaled by k has k times the unit's Q (Cf's length \
         and the last drivers' and switches' widths times k).\n",
        pump::F0 / 1e6
    );
    // diode pump: why not
    let (dbest_c, dbest) = by(cases, &figs, |f| f.diode_ratio);
    let (dworst_c, dworst) = by(cases, &figs, |f| -f.diode_ratio);
    let dnever: Vec<String> = cases.iter().zip(&figs).filter(|(_, f)| f.t_diode.is_none()).map(|(cs, _)| cs.label()).collect();
    let _ = writeln!(
        md,
        "Why not a diode pump: with the boost's capacitors and clocks, pfet lvt diodes lose a threshold at each end (the ideal \
         reach is 2|Vtp| - VDD). Simulated beside the cross stage, at VBB = -0.4 V it moves only {} % ({}) to {} % ({}) of the \
         cross stage's charge per cycle; at the boost's size alone it pumps the well to -0.4 V in {} us at best and never in {} \
         of {} cases ({}; slowest otherwise {} us).\n",
        g3(100.0 * dworst.diode_ratio),
        dworst_c.label(),
        g3(100.0 * dbest.diode_ratio),
        dbest_c.label(),
        opt_us(figs.iter().filter_map(|f| f.t_diode).reduce(f64::min)),
        dnever.len(),
        cases.len(),
        dnever.join(", "),
        opt_us(figs.iter().filter_map(|f| f.t_diode).reduce(f64::max))
    );
    // sizing
    let (slow_c, slow) = by(cases, &figs, |f| f.t_pd.unwrap_or(f64::INFINITY));
    let (fast_c, fast) = by(cases, &figs, |f| f.ripple);
    let _ = writeln!(
        md,
        "Sizing, in order:\n\n\
         1. Decap, above: C = C_tile(V) + {} pF.\n\
         2. Keeper, from the ripple (below): ripple = h + k_k·(Q_k/C)·(f·td + 1/2), linear in its scale k_k; solved for {} mV \
         p-p at the worst case with the assumed loop (td {} us, h {} mV; the unit's (Q/C)(f·td + 1/2) is at most {} mV), never below \
         its unit: k_k = {}, Cf {} x {} um = {} fF per branch.\n\
         3. Boost, from the pump-down. The charge model, one half-cycle a step: x' = x + (Q(x)/2 - I(x)/2f) / C(x) from x = \
         -VBB = 0, Q = k_k·Q_k + (after {} cycles) k_b·Q_b, Q and I interpolated between the measured levels, f the ring's \
         frequency at that corner and temperature (`ring_<corner>`). k_b is solved so that the slowest case takes {} us (0.6 of \
         the {} us row), Cf's length rounded up on a 50 nm step: k_b = {}, Cf {} x {} um = {} fF per branch.\n\n\
         MiM area: {} um² of flying capacitors (four plates) and {} um² of decap.\n",
        g3(d.c_d * 1e12),
        g3(RIPPLE_DESIGN * 1e3),
        g3(TD * 1e6),
        g3(HYST * 1e3),
        g3(d.r_unit_max * 1e3),
        g3(d.kk()),
        g3(pump::CF_W as f64 / 1e3),
        g3(d.cf_keep_l as f64 / 1e3),
        g3(d.cf(d.cf_keep_l) * 1e15),
        pump::BOOST_AFTER,
        g3(PD_DESIGN * 1e6),
        g3(PD_SPEC * 1e6),
        g3(d.kb()),
        g3(pump::CF_W as f64 / 1e3),
        g3(d.cf_boost_l as f64 / 1e3),
        g3(d.cf(d.cf_boost_l) * 1e15),
        g3(2.0 * pump::CF_W as f64 * (d.cf_keep_l + d.cf_boost_l) as f64 / 1e6),
        g3((d.decap_side as f64 / 1e3).powi(2))
    );
    let _ = writeln!(md, "| corner | T (°C) | f ring (MHz) | keeper Q(-0.4 V) (fC) | boost Q(0) (fC) | boost Q(-0.4 V) (fC) | Q/Q_dd keeper, boost | pump-down (us) | ripple (mV p-p) | td for 20 mV (us) | open-loop reach (V) | boost cap open: pump-down (us) |");
    let _ = writeln!(md, "|---|---|---|---|---|---|---|---|---|---|---|---|");
    let mut ptsv = String::from(
        "corner\ttemp_C\tf_ring_MHz\ti_ring_run_uA\tq04_keep_unit_fC\tq0_boost_unit_fC\tq04_boost_unit_fC\tqdd04_keep_unit_fC\tqdd04_boost_unit_fC\teff_keep\teff_boost\tfwd_bias_max_V\tfwd_bias_vbb0_V\tnode_max_V\tjunction_share_vbb0\tjunction_share_deep\tkk\tkb\tc_total_pF\tpumpdown_us\tstep_mV\tslope_mV_per_us\tripple_mV\tripple_one_pump_mV\ttd_max_us\treach_V\tdiode_over_cross_04\tdiode_pumpdown_us\tcap_open_pumpdown_us\ti_load_nA\tduty\tosc_on_us\tboost_window_us\tlowest_below_set_mV\tfit_ceff_boost_unit_fF\tfit_vr_V\n",
    );
    for (cs, f) in cases.iter().zip(&figs) {
        let qb = cs.stage.curve(Q_BOOST);
        let _ = writeln!(
            md,
            "| {} | {} | {} | {} | {} | {} | {}, {} | {} | {} | {} | {} | {} |",
            cs.corner,
            cs.temp,
            g3(cs.ring.f / 1e6),
            g3(f.q_keep * 1e15),
            g3(d.kb() * model::interp(&qb, 0.0) * 1e15),
            g3(f.q_boost * 1e15),
            g3(f.eff_keep),
            g3(f.eff_boost),
            opt_us(f.t_pd),
            g3(f.ripple * 1e3),
            g3(f.td_max * 1e6),
            g3(-f.reach),
            opt_us(f.t_open)
        );
        let us = |t: Option<f64>| t.map(|t| format!("{:.4}", t * 1e6)).unwrap_or("never".into());
        let _ = writeln!(
            ptsv,
            "{}\t{}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.5}\t{:.5}\t{:.4}\t{:.4}\t{:.4}\t{}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{}\t{}\t{:.4}\t{:.5}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}",
            cs.corner,
            cs.temp,
            cs.ring.f / 1e6,
            cs.ring.i_run * 1e6,
            model::interp(&cs.stage.curve(Q_KEEP), X_PD) * 1e15,
            model::interp(&qb, 0.0) * 1e15,
            model::interp(&qb, X_PD) * 1e15,
            model::interp(&cs.stage.curve(QDD_KEEP), X_PD) * 1e15,
            model::interp(&cs.stage.curve(QDD_BOOST), X_PD) * 1e15,
            f.eff_keep,
            f.eff_boost,
            f.fwd,
            f.fwd_at0,
            f.a_max,
            f.junction_share,
            f.junction_share_deep,
            d.kk(),
            d.kb(),
            f.c4 * 1e12,
            us(f.t_pd),
            f.step * 1e3,
            f.slope * 1e-3,
            f.ripple * 1e3,
            f.ripple_single * 1e3,
            f.td_max * 1e6,
            -f.reach,
            f.diode_ratio,
            us(f.t_diode),
            us(f.t_open),
            f.i_load * 1e9,
            f.duty,
            f.t_on * 1e6,
            f.window * 1e6,
            f.lowest * 1e3,
            f.fit.0 * 1e15,
            f.fit.1
        );
    }
    write(&c.out.join("pump.tsv"), &ptsv)?;
    let tf = &figs[tt];
    let _ = writeln!(
        md,
        "\nQ are the scaled stages' (k times the unit's); Q/Q_dd the charge efficiency at -0.4 V (the clock logic's own charge \
         included). Beyond the start the boost unit's charge falls linearly with depth, as a switched capacitor's should: \
         Q = 2·C_eff·(V_r - x) fitted over 0.2..0.7 V gives C_eff = {} fF (its Cf {} fF) and V_r = {} V at tt 27 °C (`pump.tsv`: \
         fit_*).\n",
        g3(tf.fit.0 * 1e15),
        g3(cf_boost_unit * 1e15),
        g3(tf.fit.1)
    );
    // pump-down plot: the model at tt 27 °C, at tt/ss/ff's slowest temperature and at every
    // checked case; the transistor-level runs beside it
    let mut shown: Vec<usize> = vec![tt];
    for cn in ["tt", "ss", "ff"] {
        if let Some(i) = (0..cases.len()).filter(|&i| cases[i].corner == cn).max_by(|&a, &b| figs[a].t_pd.unwrap_or(f64::INFINITY).total_cmp(&figs[b].t_pd.unwrap_or(f64::INFINITY))) {
            shown.push(i);
        }
    }
    shown.extend(checks.iter().filter_map(|cs| cases.iter().position(|x| std::ptr::eq(x, *cs))));
    let mut seen = vec![];
    shown.retain(|i| if seen.contains(i) { false } else { seen.push(*i); true });
    let mut series = vec![];
    for &i in &shown {
        let cs = &cases[i];
        let tr = model::pumpdown(&pump_model(cs, d.kk(), d.kb(), Q_BOOST), &well_model(cs, g, d.c_d, 0.0), X_PD, PD_SPEC);
        let every = (tr.len() / 200).max(1);
        series.push(Series { name: format!("{} model", cs.label()), points: tr.iter().step_by(every).map(|&(t, x)| (t * 1e6, -x)).collect() });
    }
    for (cs, r) in checks.iter().zip(pd_runs) {
        series.push(Series { name: format!("{} ngspice", cs.label()), points: r.trace.iter().map(|&(t, v)| ((t - pump::PD_START) * 1e6, v)).collect() });
    }
    write(&c.out.join("pumpdown.svg"), &plot::lines("Pump-down of the tile's well from 0 V", "t (us)", "VBB (V)", &series))?;
    let _ = writeln!(md, "![pump-down](supply_pump/pumpdown.svg)\n");
    let _ = writeln!(
        md,
        "Check at transistor level (`pumpdown_<corner>_<T>`): the ring clocking the keeper and, from {} ring cycles on (a step \
         standing for the counter), the boost, into the tile's well made linear (the pw2dn junction's and the cells' mean \
         capacitance over 0..-0.4 V, the first to the deep n-well on VDD, and the leakage at -0.4 V; the kit's pw2dn model \
         stalls a transient) and the decap plate; from the stopped state at VBB = 0, OSC_ON rising at t = {} ns.\n",
        pump::BOOST_AFTER,
        g3(pump::PD_START * 1e9)
    );
    let _ = writeln!(md, "| case | charge model (us) | ngspice (us) | highest VBB (mV) | VDD charge to -0.4 V (pC) |");
    let _ = writeln!(md, "|---|---|---|---|---|");
    for (cs, r) in checks.iter().zip(pd_runs) {
        let fi = &figs[cases.iter().position(|x| std::ptr::eq(x, *cs)).unwrap_or(tt)];
        let _ = writeln!(md, "| {} | {} | {} | {} | {} |", cs.label(), opt_us(fi.t_pd), opt_us(r.t_pd.map(|t| t - pump::PD_START)), g3(r.vmax * 1e3), r.q_dd.map(|q| g3(q * 1e12)).unwrap_or("-".into()));
    }
    let (q0c, q0f) = by(cases, &figs, |f| -f.q0_min);
    let (jc, jf) = by(cases, &figs, |f| f.junction_share);
    let _ = writeln!(
        md,
        "\nStart-up from 0 V: {} (the smallest unit charge per cycle at VBB = 0 is {} fC, {}), and the transistor runs start \
         from the stopped state. While |VBB| is below the transfer nfet's threshold the node it serves stops that much short \
         of the well, and for the clocks' non-overlap gap (about a nanosecond, both transfer switches off) a node that has \
         just dropped sits below the well: the transfer nfets' drain junctions see at most {} V of forward bias ({}..{} V at \
         VBB = 0). Through those junctions rather than the channels leaves up to {} % of a stage's charge per cycle at VBB = 0 \
         ({}), at most {} % from -0.2 to -{X_FLOOR} V (`pump.tsv`: fwd_bias, junction_share). SPICE has no vertical npn into the \
         deep n-well: on silicon most of that start-up share would come from VDD rather than from the well, a slower start \
         at fast-nfet hot corners than the model's. The pump nodes rise at most {} V, below the ground switches' n-well at \
         VDD. Powering up, the VDD ramp couples the deep n-well into the well: VBB rises by about VDD · C_pw2dn(0) / C(0) = \
         {} mV at most before the pump starts, a forward bias of the cells' grounded sources until the pump pulls the well \
         back: a case for the start-up bench (a VDD ramp).\n",
        if q0f.q0_min > 0.0 { "the pump starts at every corner and temperature" } else { "the pump does NOT start everywhere" },
        g3(q0f.q0_min * 1e15),
        q0c.label(),
        g3(figs.iter().map(|f| f.fwd).fold(0.0, f64::max)),
        g3(figs.iter().map(|f| f.fwd_at0).fold(f64::INFINITY, f64::min)),
        g3(figs.iter().map(|f| f.fwd_at0).fold(0.0, f64::max)),
        g3(100.0 * jf.junction_share),
        jc.label(),
        g3(100.0 * figs.iter().map(|f| f.junction_share_deep).fold(0.0, f64::max)),
        g3(figs.iter().map(|f| f.a_max).fold(0.0, f64::max)),
        g3(VDD * 1e3 * cases.iter().map(|cs| cs.well.c_tile_diode[0] / (cs.well.c_tile(g, 0) + d.c_d)).fold(0.0, f64::max))
    );
    let _ = writeln!(
        md,
        "Pump-down prediction: **{} us**, worst at {} (f = {} MHz); {} us at tt 27 °C.\n",
        opt_us(slow.t_pd),
        slow_c.label(),
        g3(slow_c.ring.f / 1e6),
        opt_us(tf.t_pd)
    );
    // ripple
    let (one_c, one) = by(cases, &figs, |f| f.ripple_single);
    let _ = writeln!(
        md,
        "Ripple, the regulated loop: the comparator stops the pump td after VBB passes its low level and starts it td after VBB \
         leaks back past its high level (hysteresis h). Bottom = V_lo - td·(fQ - I)/C - Q/2C, top = V_hi + td·I/C, so **ripple \
         p-p = h + (Q/C)·(f·td + 1/2)**, Q the keeper's at the set level (taken at -0.4 V, where Q is largest; the leakage \
         cancels); checked against a brute-force loop simulation in the unit tests. With td = {} us and h = {} mV assumed (the \
         detector part owns both): worst **{} mV p-p** at {} (step Q/2C {} mV, slope fQ/C {} mV/us while pumping). The largest \
         td for {} mV there is {} us. One pump of keeper and boost together would ripple {} mV p-p ({}): the reason for the \
         split.\n",
        g3(TD * 1e6),
        g3(HYST * 1e3),
        g3(fast.ripple * 1e3),
        fast_c.label(),
        g3(fast.step * 1e3),
        g3(fast.slope * 1e-3),
        g3(RIPPLE_SPEC * 1e3),
        g3(fast.td_max * 1e6),
        g3(one.ripple_single * 1e3),
        one_c.label()
    );
    let (tight_c, tight) = by(cases, &figs, |f| f.t_on / f.window);
    let (dut_c, dut) = by(cases, &figs, |f| f.duty);
    let _ = writeln!(
        md,
        "The boost must stay out of regulation: OSC_ON's pulse there lasts td + (h + td·I/C)/(fQ/C - I/C) + 1/2f, at most {} us \
         ({}) against the counter's {} cycles = {} us; the keeper carries the worst load ({} nA, the tile's junctions and the \
         stopped pump's leakage, at {}) at a duty of {}.\n",
        g3(tight.t_on * 1e6),
        tight_c.label(),
        pump::BOOST_AFTER,
        g3(tight.window * 1e6),
        g3(dut.i_load * 1e9),
        dut_c.label(),
        g3(dut.duty)
    );
    let mut rs = vec![];
    let tds: Vec<f64> = (0..=if c.full { 60 } else { 20 }).map(|i| i as f64 * if c.full { 0.025e-6 } else { 0.075e-6 }).collect();
    for (cs, f) in [(fast_c, fast), (&cases[tt], tf), (slow_c, slow)] {
        for h in [0.0, HYST] {
            rs.push(Series { name: format!("{}, h={:.0}", cs.label(), h * 1e3), points: tds.iter().map(|&td| (td * 1e6, model::ripple(f.q_keep, f.c4, cs.ring.f, td, h) * 1e3)).collect() });
        }
    }
    write(&c.out.join("ripple.svg"), &plot::lines("Regulated ripple against loop delay (h in mV)", "loop delay td (us)", "ripple (mV p-p)", &rs))?;
    let _ = writeln!(md, "![ripple](supply_pump/ripple.svg)\n");
    // lowest VBB
    let (rmin_c, rmin) = by(cases, &figs, |f| f.reach);
    let (rmax_c, rmax) = by(cases, &figs, |f| -f.reach);
    let low_worst = figs.iter().map(|f| f.lowest).fold(0.0, f64::max);
    let _ = writeln!(
        md,
        "Lowest VBB. Open loop (OSC_ON stuck high, the boost running) the pump settles where f·Q(x) = I(x): -{} V ({}) .. -{} V \
         ({}), Q interpolated between the measured levels, which reach -1 V. Nothing in the pump limits VBB near -0.5 V: the \
         loop does, holding VBB within h/2 + td·(fQ - I)/C + Q/2C below its set level: at most {} mV (worst case, assumed td \
         and h). So the deepest set level that keeps VBB above -{} V is -{} V; a stuck OSC_ON would take the well to the \
         open-loop level, and a clamp that caps VBB without the loop is not in this design.\n",
        g3(rmax.reach),
        rmax_c.label(),
        g3(rmin.reach),
        rmin_c.label(),
        g3(low_worst * 1e3),
        g3(X_FLOOR),
        g3(X_FLOOR - low_worst)
    );
    // planted fault
    let open_min = figs.iter().map(|f| f.t_open.unwrap_or(f64::INFINITY)).fold(f64::INFINITY, f64::min);
    let caught = figs.iter().filter(|f| f.t_open.unwrap_or(f64::INFINITY) > PD_SPEC).count();
    let _ = writeln!(
        md,
        "Planted fault \"a pump capacitor opened\" (one of the boost's two Cf removed, simulated beside the good stage): \
         pump-down {} us at tt 27 °C, {} us at its fastest; beyond the {} us row in {} of {} cases.\n",
        opt_us(tf.t_open),
        opt_us(if open_min.is_finite() { Some(open_min) } else { None }),
        g3(PD_SPEC * 1e6),
        caught,
        cases.len()
    );

    // ---- idle budget
    let mut btsv = String::from("item\tcorner\ttemp\tcurrent_uA\tnote\n");
    let _ = writeln!(md, "Idle share, regulating at -0.4 V (the keeper runs a fraction duty = I_load / (f·Q_k) of the time):\n");
    let _ = writeln!(md, "| corner | T (°C) | well junctions (uA) | pump refill (uA) | pump stopped (uA) | ring gated off (uA) | ring at duty (uA) | duty | sum (uA) |");
    let _ = writeln!(md, "|---|---|---|---|---|---|---|---|---|");
    let mut rows: Vec<usize> = (0..cases.len()).filter(|&i| cases[i].temp == 100).collect();
    rows.push(tt);
    let mut worst_sum: (f64, String) = (0.0, String::new());
    for i in rows {
        let (cs, f) = (&cases[i], &figs[i]);
        let well_leak = cs.well.i_tile(g, 1);
        let refill = f.i_load / f.eff_keep;
        let stopped = d.kk() * cs.stage.stopped[0].1 + d.kb() * cs.stage.stopped[1].1;
        let osc_off = cs.ring.i_off;
        let osc_duty = f.duty * cs.ring.i_run;
        let items = [
            ("well_junction_leak", well_leak, format!("tile well at VBB -0.4 V: pw2dn {} pA + {} cells x {} pA, from VDD into the well (the array's current; the load the pump carries)", g3(cs.well.i_tile_diode[1] * 1e12), g.tile_cells, g3(cs.well.i_cell[1] * 1e12))),
            ("pump_refill", refill, format!("VDD charge to pump the load out: I_load {} nA (incl. the stopped pump's {} nA) / keeper Q/Q_dd {}", g3(f.i_load * 1e9), g3(d.stop_leak(cs) * 1e9), g3(f.eff_keep))),
            ("pump_stopped", stopped, format!("keeper (k {}) and boost (k {}) stopped, clock logic included, from VDD at VBB -0.4 V", g3(d.kk()), g3(d.kb()))),
            ("osc_gated_off", osc_off, format!("gated ring ({} lvt stages, L {} um), OSC_ON low", pump::RING_STAGES, g3(pump::RING.2 as f64 / 1e3))),
            ("osc_refill_duty", osc_duty, format!("ring running ({} uA) x duty {}", g3(cs.ring.i_run * 1e6), g3(f.duty))),
        ];
        let sum: f64 = items.iter().map(|i| i.1).sum();
        if sum > worst_sum.0 {
            worst_sum = (sum, cs.label());
        }
        for (name, v, note) in &items {
            let _ = writeln!(btsv, "{name}\t{}\t{}\t{:.6}\t{note}", cs.corner, cs.temp, v * 1e6);
        }
        let _ = writeln!(md, "| {} | {} | {} | {} | {} | {} | {} | {} | {} |", cs.corner, cs.temp, g3(well_leak * 1e6), g3(refill * 1e6), g3(stopped * 1e6), g3(osc_off * 1e6), g3(osc_duty * 1e6), g3(f.duty), g3(sum * 1e6));
    }
    write(&c.out.join("budget.tsv"), &btsv)?;
    let _ = writeln!(
        md,
        "\nThe pump's and the well's share of the 2 uA idle row is at most {} uA ({}); `budget.tsv` has every line. Not counted: \
         the boost's counter (not drawn yet; standard-Vt flops, stopped with OSC_ON low).\n",
        g3(worst_sum.0 * 1e6),
        worst_sum.1
    );

    let predictions = vec![
        Prediction {
            id: "pumpdown".into(),
            value: (slow.t_pd.unwrap_or(f64::INFINITY) * 1e9).round() / 1e3,
            unit: "us".into(),
            how: format!(
                "charge model: unit stages' Q(VBB) (ngspice) x keeper k {} + boost k {} (after {} cycles) at the ring's f (ngspice), into the tile well C(V) (ngspice) + {} pF decap and its leakage; worst {}; ngspice check of the sized pump at tt 27 and there",
                g3(d.kk()),
                g3(d.kb()),
                pump::BOOST_AFTER,
                g3(d.c_d * 1e12),
                slow_c.label()
            ),
        },
        Prediction {
            id: "ripple".into(),
            value: (fast.ripple * 1e6).round() / 1e3,
            unit: "mV p-p".into(),
            how: format!(
                "h + (Q/C)(f td + 1/2), keeper's Q at -0.4 V, assumed loop delay td = {} us and comparator hysteresis h = {} mV; worst {}; td <= {} us keeps it under 20 mV",
                g3(TD * 1e6),
                g3(HYST * 1e3),
                fast_c.label(),
                g3(fast.td_max * 1e6)
            ),
        },
    ];
    // the ripple prediction holds only while the boost stays out of regulation (every file is written)
    boost_stays_out(&tight_c.label(), tight.t_on, tight.window)?;
    Ok(PartOut { markdown: md, predictions })
}
