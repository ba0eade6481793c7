//! The pump, the oscillator and their decks.
//!
//! ```text
//!   OSC_ON -NAND-INV-INV-INV-INV-+- x (ring out)      a stage, on x:
//!           '-------------------'                       INB = !x;  P1 = NOR(INB, P2);  P2 = NOR(x, P1)
//!   gated ring: lvt, L = 4 um                            CLKB = buf(P1), CLK = buf(P2)   (never both high)
//!
//!   CLK  --||-- A      A --[MPa: gate B, n-well VDD]-- GND     ground switches, pfet lvt
//!   CLKB --||-- B      B --[MPb: gate A]------------- GND
//!   (Cf: met3 plate    A --[MNa: gate B, p-well VBB]-- VBB     transfer switches, nfet lvt
//!    on the clock)     B --[MNb: gate A]------------- VBB
//! ```
//!
//! A cross-coupled negative charge pump: while CLK is high A is held at ground by MPa (its gate
//! B is low) and Cf charges to VDD; when CLK falls A drops to about -VDD and MNa (its gate B
//! now near ground) passes charge from the well into A. B does the same half a cycle later.
//! Both switches see a full VDD of gate drive, so no threshold is lost once |VBB| exceeds the
//! transfer nfet's Vt; a diode pump loses two (measured beside it).
//!
//! The clocks come from a NOR latch, so CLK and CLKB are never high together: with both high,
//! the node just pre-charged to ground turns its neighbour's transfer switch on and hands its
//! charge back to the well (a simple inverter chain does that on every rising edge; the runs
//! of this part's design showed it costing a third of the charge at sf -30 °C). Clock logic
//! is standard-Vt: lvt buffers leaked 0.4..0.7 uA at ff/fs 100 °C with the pump stopped. The
//! stopped ring leaves x high: P1 high, P2 low, CLK low, CLKB high.
//!
//! Two stages share the ring: a keeper (unit Cf 3 x 1 um) that runs whenever OSC_ON is high,
//! and a boost (unit Cf 3 x 3 um) whose clock input is held high (its stopped state) until
//! OSC_ON has stayed high for BOOST_AFTER ring cycles: the boost pumps the well down from 0 V,
//! the keeper alone regulates, so the ripple is set by the keeper and the pump-down by both.
//! Each is its unit scaled by k (Cf's length and its last drivers' and switches' widths).

use std::fmt::Write as _;

use crate::analysis::run::{DECK, RESULTS as R};
use crate::kit::Kit;
use crate::netlist::{Device, Junction, SdGeom, Subckt};
use crate::prim;

/// Flying capacitor width, and each unit's length, nm.
pub const CF_W: i64 = 3000;
pub const CF_L_BOOST: i64 = 3000;
pub const CF_L_KEEP: i64 = 1000;
/// Transfer nfet (lvt) and ground pfet (lvt; long, against its leakage into the well with
/// the pump stopped) W and L at k = 1, nm.
pub const NSW: (i64, i64) = (420, 150);
pub const PSW: (i64, i64) = (840, 700);
/// Clock logic (std-Vt) n and p width, length; the last drivers' widths scale with k.
pub const LOGIC: (i64, i64, i64) = (420, 840, 150);
/// The last drivers' length: slow enough an edge (about 1 ns) that the transfer nfet keeps
/// its node near the well as the clock falls (a 0.15 um driver let it dip 0.8 V below, a
/// forward-biased junction for a moment).
pub const DRV_L: i64 = 500;
/// The ring: nfet and pfet width, length of both (long, for a slow ring from few stages),
/// nfet width in the NAND (two in series).
pub const RING: (i64, i64, i64, i64) = (420, 420, 3600, 840);
/// Ring stages (a NAND gate and inverters): odd.
pub const RING_STAGES: usize = 5;
/// The boost joins after OSC_ON has stayed high this many ring cycles (a 5-bit counter on
/// the ring's clock, reset by OSC_ON low).
pub const BOOST_AFTER: usize = 32;

/// Reference clock of the stage decks: an ideal 1 ns edge clock at 10 MHz, the order of
/// the ring's frequency. The charge per cycle does not depend on it while each half-cycle
/// settles (switch RC about 0.1 ns against 50 ns).
pub const F0: f64 = 10e6;
/// Settling time and measurement window of a stage run, s (2 cycles, then 3; against 4 cycles
/// and a 0.5 ns step the cross stages' charges moved by about 1 %).
pub const T_SETTLE: f64 = 0.2e-6;
pub const T_END: f64 = 0.5e-6;

/// Well levels (VBB, V) at which the stage is measured: the pump-down range and beyond, to
/// find the open-loop reach.
pub fn levels(full: bool) -> Vec<f64> {
    if full { (0..=12).map(|i| -0.1 * i as f64).collect() } else { vec![0.0, -0.2, -0.4, -0.5, -0.7, -1.0] }
}

/// Width `w` nm scaled by `k`, on a 10 nm grid, never below the kit's 0.42 um (nor `w` when
/// `w` is smaller).
pub fn scaled(w: i64, k: f64) -> i64 {
    (((w as f64 * k) / 10.0).round() as i64 * 10).max(w.min(420))
}

fn sd(k: &Kit, w: i64) -> SdGeom {
    let e = Junction::End(prim::sd_end(k));
    SdGeom::of(w, e, e)
}

#[allow(clippy::too_many_arguments)]
fn mos(kit: &Kit, name: &str, model: &str, d: &str, g: &str, s: &str, b: &str, w: i64, l: i64) -> Device {
    Device::mos(name, model, d, g, s, b, w, l).with_sd(sd(kit, w))
}

#[allow(clippy::too_many_arguments)]
fn inv(kit: &Kit, s: &mut Subckt, name: &str, a: &str, y: &str, wn: i64, wp: i64, l: i64) {
    let (n, p) = (kit.models.nfet_svt, kit.models.pfet_svt);
    s.dev(mos(kit, &format!("{name}P"), p, y, a, "VDD", "VDD", wp, l));
    s.dev(mos(kit, &format!("{name}N"), n, y, a, "0", "0", wn, l));
}

fn nor(kit: &Kit, s: &mut Subckt, name: &str, a: &str, b: &str, y: &str) {
    let (wn, wp, l) = LOGIC;
    let (n, p) = (kit.models.nfet_svt, kit.models.pfet_svt);
    let m = format!("{name}M");
    s.dev(mos(kit, &format!("{name}PA"), p, &m, a, "VDD", "VDD", wp, l));
    s.dev(mos(kit, &format!("{name}PB"), p, y, b, &m, "VDD", wp, l));
    s.dev(mos(kit, &format!("{name}NA"), n, y, a, "0", "0", wn, l));
    s.dev(mos(kit, &format!("{name}NB"), n, y, b, "0", "0", wn, l));
}

/// Which stage.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Kind {
    /// The cross-coupled pump.
    Cross,
    /// The cross-coupled pump with CLKB's flying capacitor open (the brief's planted fault).
    CapOpen,
    /// A diode pump with the same clocks and capacitors: pfet lvt diodes, the ground diode's
    /// n-well on VDD, the transfer diode's on ground (neither ever forward-biased).
    Diode,
}

/// Flying capacitor length of a unit `unit_l` nm at scale k, nm (on a 50 nm step, rounded up).
pub fn cf_len(unit_l: i64, k: f64) -> i64 {
    ((unit_l as f64 * k / 50.0 - 1e-9).ceil() as i64 * 50).max(1000)
}

/// A pump stage, unit Cf length `unit_l` nm, at scale `k`: ports IN (the ring's output), VBB,
/// PW (the transfer nfets' body: the well, a port of its own so that a deck can read the
/// current through their junctions), VDD; ground is node 0.
pub fn stage(kit: &Kit, name: &str, kind: Kind, unit_l: i64, k: f64) -> Subckt {
    let (n, p) = (kit.models.nfet_lvt, kit.models.pfet_lvt);
    let mut s = Subckt::new(name, &["IN", "VBB", "PW", "VDD"]);
    let (cw, cl) = (CF_W, cf_len(unit_l, k));
    s.note(&format!("pump stage {kind:?}, Cf {} x {} um (unit length {} um at k = {k:.4})", cw as f64 / 1e3, cl as f64 / 1e3, unit_l as f64 / 1e3));
    let (wn, wp, l) = LOGIC;
    inv(kit, &mut s, "I0", "IN", "INB", wn, wp, l);
    nor(kit, &mut s, "N1", "INB", "P2", "P1");
    nor(kit, &mut s, "N2", "IN", "P1", "P2");
    inv(kit, &mut s, "D1", "P1", "Q1", wn, wp, l);
    inv(kit, &mut s, "D2", "Q1", "CLKB", scaled(wn, k), scaled(wp, k), DRV_L);
    inv(kit, &mut s, "D3", "P2", "Q2", wn, wp, l);
    inv(kit, &mut s, "D4", "Q2", "CLK", scaled(wn, k), scaled(wp, k), DRV_L);
    s.dev(Device::cap("CA", kit.models.cap_mim.name, "A", "CLK", cw, cl));
    if kind != Kind::CapOpen {
        s.dev(Device::cap("CB", kit.models.cap_mim.name, "B", "CLKB", cw, cl));
    }
    let (nw, nl) = (scaled(NSW.0, k), NSW.1);
    let (pw, pl) = (scaled(PSW.0, k), PSW.1);
    match kind {
        Kind::Cross | Kind::CapOpen => {
            s.dev(mos(kit, "MNA", n, "A", "B", "VBB", "PW", nw, nl));
            s.dev(mos(kit, "MNB", n, "B", "A", "VBB", "PW", nw, nl));
            s.dev(mos(kit, "MPA", p, "A", "B", "0", "VDD", pw, pl));
            s.dev(mos(kit, "MPB", p, "B", "A", "0", "VDD", pw, pl));
        }
        Kind::Diode => {
            // ground diodes: source on the pump node, gate and drain on ground
            s.dev(mos(kit, "DGA", p, "0", "0", "A", "VDD", pw, pl));
            s.dev(mos(kit, "DGB", p, "0", "0", "B", "VDD", pw, pl));
            // transfer diodes: source on the well, gate and drain on the pump node
            s.dev(mos(kit, "DTA", p, "A", "A", "VBB", "0", pw, pl));
            s.dev(mos(kit, "DTB", p, "B", "B", "VBB", "0", pw, pl));
        }
    }
    s
}

/// The gated ring: ports EN OUT VDD. A NAND gate then inverters; EN low stops it with OUT high.
pub fn ring(kit: &Kit) -> Subckt {
    let (n, p) = (kit.models.nfet_lvt, kit.models.pfet_lvt);
    let (wn, wp, l, wnn) = RING;
    let mut s = Subckt::new("ring", &["EN", "OUT", "VDD"]);
    s.note(&format!("gated ring of {RING_STAGES} stages: NAND(EN, OUT) then inverters, lvt, L = {} um", l as f64 / 1e3));
    let node = |i: usize| if i + 1 == RING_STAGES { "OUT".to_string() } else { format!("X{i}") };
    s.dev(mos(kit, "G0PA", p, &node(0), "EN", "VDD", "VDD", wp, l));
    s.dev(mos(kit, "G0PB", p, &node(0), "OUT", "VDD", "VDD", wp, l));
    s.dev(mos(kit, "G0NA", n, &node(0), "EN", "M0", "0", wnn, l));
    s.dev(mos(kit, "G0NB", n, "M0", "OUT", "0", "0", wnn, l));
    for i in 1..RING_STAGES {
        s.dev(mos(kit, &format!("I{i}P"), p, &node(i), &node(i - 1), "VDD", "VDD", wp, l));
        s.dev(mos(kit, &format!("I{i}N"), n, &node(i), &node(i - 1), "0", "0", wn, l));
    }
    s
}

/// What the ring drives: the two stages' first gates (an inverter and a NOR input each, as
/// two std-Vt inverters a stage): ports IN VDD.
pub fn ring_load(kit: &Kit) -> Subckt {
    let mut s = Subckt::new("ringload", &["IN", "VDD"]);
    let (wn, wp, l) = LOGIC;
    for i in 0..4 {
        inv(kit, &mut s, &format!("L{i}"), "IN", &format!("Y{i}"), wn, wp, l);
    }
    s
}

/// The head of every deck of this part: what it is, how to run it by hand, the library line.
pub(super) fn header(s: &mut String, what: &str, lib: &str) {
    let _ = writeln!(s, "* supply_pump: {what}");
    let _ = writeln!(s, "* written by `wbr analyse --part supply_pump`; run by hand with: ngspice -b {DECK}\n");
    let _ = writeln!(s, "{lib}");
}

/// The start of a deck's `.control` block: one ngspice thread, the results file begun.
pub(super) fn control_start(s: &mut String) {
    let _ = writeln!(s, ".control\nset num_threads=1\necho \"# results of {DECK}\" > {R}");
}

/// The end of a deck's `.control` block: `done` marks a complete results file (`run::results`).
pub(super) fn control_end(s: &mut String) {
    let _ = writeln!(s, "echo \"done\" >> {R}\nquit\n.endc\n.end");
}

/// The stage deck's stages: name, kind, unit Cf length.
pub const STAGES: [(&str, Kind, i64); 4] = [
    ("keeper", Kind::Cross, CF_L_KEEP),
    ("boost", Kind::Cross, CF_L_BOOST),
    ("boost_open", Kind::CapOpen, CF_L_BOOST),
    ("boost_diode", Kind::Diode, CF_L_BOOST),
];

/// Columns of a stage run's level: per stage (STAGES order) the charge per cycle out of the
/// well and from VDD, then per cross stage (keeper, boost) the largest VBB - A, VBB - B, A's
/// highest level and the charge per cycle through the transfer nfets' body (their junctions;
/// positive out of the well). The well's charge is the VBB and PW sources' together.
pub const Q_KEEP: usize = 0;
pub const QDD_KEEP: usize = 1;
pub const Q_BOOST: usize = 2;
pub const QDD_BOOST: usize = 3;
pub const Q_OPEN: usize = 4;
pub const Q_DIODE: usize = 6;
pub const FWD: [[usize; 4]; 2] = [[8, 9, 10, 11], [12, 13, 14, 15]];
const COLS: usize = 16;

/// The stage deck of one corner: the four unit stages (k = 1), each with its own well and
/// VDD sources, clocked at F0 from an ideal source. Per temperature and well level: charges
/// per cycle; the cross stages' largest forward bias of their transfer nfets' drain junctions
/// (VBB - A, VBB - B) and node A's highest level. Then the stopped state (clock input held
/// high, as the stopped ring leaves it) at VBB = -0.4 V: each cross stage's leakage into the
/// well and from VDD.
pub fn stage_deck(kit: &Kit, lib: &str, corner: &str, vdd: f64, full: bool) -> String {
    let mut s = String::new();
    header(&mut s, &format!("pump stages at scale 1, corner {corner}, VDD = {vdd} V, ideal {} MHz clock", F0 / 1e6), lib);
    let _ = writeln!(s, "* leakage with the pump stopped is nA at 100 C: ngspice's default gmin (1e-12 S a junction) would swamp it;");
    let _ = writeln!(s, "* at 1e-18 the stopped state (nodes held by femtoamperes) is ill-posed and an operating point at -30 C landed");
    let _ = writeln!(s, "* on a state drawing current into VDD; 1e-15 moves the 27 and 100 C leakages by under 0.1 %");
    let _ = writeln!(s, ".option gmin=1e-15\n.temp 27\n");
    for (name, kind, l) in STAGES {
        s += &stage(kit, name, kind, l, 1.0).to_spice();
        s.push('\n');
    }
    let per = 1.0 / F0;
    let _ = writeln!(s, "*** clock: the ring's output; its DC level ({vdd} V) is the stopped ring's");
    let _ = writeln!(s, "Vck ck 0 pulse({vdd} 0 0 1n 1n {:e} {:e})", per / 2.0 - 1e-9, per);
    for (i, (name, _, _)) in STAGES.iter().enumerate() {
        let u = i + 1;
        let _ = writeln!(s, "Vdd{u} vdd{u} 0 {vdd}\nVw{u} w{u} 0 0\nVp{u} p{u} 0 0\nX{u} ck w{u} p{u} vdd{u} {name}");
    }
    let lv: Vec<String> = levels(full).iter().map(|v| format!("{v}")).collect();
    let _ = writeln!(s, "\n*** results: `stage T VBB`, then per stage (keeper, boost, boost_open, boost_diode) the charge out of the");
    let _ = writeln!(s, "*** well and from VDD per cycle (C), then per cross stage (keeper, boost) the largest VBB - A and VBB - B and");
    let _ = writeln!(s, "*** the highest A (V); `stopped T`: keeper then boost, current into the well and from VDD (A)");
    control_start(&mut s);
    let _ = writeln!(s, "foreach t {}\n  option temp=$t", super::well::TEMPS.map(|t| t.to_string()).join(" "));
    let n = STAGES.len();
    // the stopped state first, from a fresh operating point (after a transient ngspice starts
    // from its last solution, and the stopped nodes, held by femtoamperes, land elsewhere)
    for u in 1..=n {
        let _ = writeln!(s, "  alter vw{u} dc=-0.4\n  alter vp{u} dc=-0.4");
    }
    let _ = writeln!(s, "  op\n  let sw1 = i(vw1) + i(vp1)\n  let sd1 = -i(vdd1)\n  let sw2 = i(vw2) + i(vp2)\n  let sd2 = -i(vdd2)");
    let _ = writeln!(s, "  echo \"stopped $t $&sw1 $&sd1 $&sw2 $&sd2\" >> {R}");
    let _ = writeln!(s, "  foreach v {}", lv.join(" "));
    for u in 1..=n {
        let _ = writeln!(s, "    alter vw{u} dc=$v\n    alter vp{u} dc=$v");
    }
    let _ = writeln!(s, "    tran 1n {T_END:e}");
    let win = format!("from={T_SETTLE:e} to={T_END:e}");
    let mut out = vec![];
    for u in 1..=n {
        let _ = writeln!(s, "    meas tran iw{u} avg i(vw{u}) {win}\n    meas tran iq{u} avg i(vp{u}) {win}\n    meas tran id{u} avg i(vdd{u}) {win}");
        let _ = writeln!(s, "    let q{u} = -(iw{u} + iq{u})/{F0:e}\n    let qd{u} = -id{u}/{F0:e}");
        out.push(format!("$&q{u} $&qd{u}"));
    }
    for u in 1..=2 {
        let _ = writeln!(s, "    let fa{u} = v(w{u}) - v(x{u}.a)\n    let fb{u} = v(w{u}) - v(x{u}.b)");
        let _ = writeln!(s, "    meas tran fwa{u} max fa{u} {win}\n    meas tran fwb{u} max fb{u} {win}\n    meas tran am{u} max v(x{u}.a) {win}");
        let _ = writeln!(s, "    meas tran ip{u} avg i(vp{u}) {win}\n    let qp{u} = -ip{u}/{F0:e}");
        out.push(format!("$&fwa{u} $&fwb{u} $&am{u} $&qp{u}"));
    }
    let _ = writeln!(s, "    echo \"stage $t $v {}\" >> {R}", out.join(" "));
    let _ = writeln!(s, "  end");
    let _ = writeln!(s, "end");
    control_end(&mut s);
    s
}

/// One stage run: per well level (VBB) the columns above.
#[derive(Clone, Debug, Default)]
pub struct StageRun {
    pub levels: Vec<(f64, [f64; COLS])>,
    /// Stopped at VBB = -0.4 V, keeper then boost: (current into the well, current from VDD), A.
    pub stopped: [(f64, f64); 2],
}

impl StageRun {
    /// (depth, column `i`) for every level, sorted by depth.
    pub fn curve(&self, i: usize) -> Vec<(f64, f64)> {
        let mut v: Vec<(f64, f64)> = self.levels.iter().map(|(vbb, r)| (-vbb, r[i])).collect();
        v.sort_by(|a, b| a.0.total_cmp(&b.0));
        v
    }
}

fn nums(l: &[String], at: usize) -> Result<Vec<f64>, String> {
    l[at..].iter().map(|w| w.parse::<f64>().map_err(|_| format!("'{}': '{w}' is not a number (a measurement failed)", l.join(" ")))).collect()
}

/// The stage runs of one corner, one per `well::TEMPS`, in that order.
pub fn parse_stage(lines: &[Vec<String>]) -> Result<Vec<StageRun>, String> {
    super::well::TEMPS
        .iter()
        .map(|&t| {
            let ts = t.to_string();
            let mut r = StageRun::default();
            for l in lines.iter().filter(|l| l.len() == 3 + COLS && l[0] == "stage" && l[1] == ts) {
                let v = nums(l, 2)?;
                r.levels.push((v[0], v[1..].try_into().map_err(|_| "short stage line")?));
            }
            let st = lines.iter().find(|l| l.len() == 6 && l[0] == "stopped" && l[1] == ts).ok_or_else(|| format!("no 'stopped {t}' line"))?;
            let v = nums(st, 2)?;
            r.stopped = [(v[0], v[1]), (v[2], v[3])];
            if r.levels.is_empty() {
                return Err(format!("no 'stage {t}' lines"));
            }
            Ok(r)
        })
        .collect()
}

/// The ring deck of one corner: the gated ring driving its load (the stages' first gates).
/// Per temperature: gated off (EN low, operating point) the ring's VDD current; running, its
/// frequency and average VDD current over whole periods.
pub fn ring_deck(kit: &Kit, lib: &str, corner: &str, vdd: f64) -> String {
    let mut s = String::new();
    header(&mut s, &format!("gated ring oscillator, corner {corner}, VDD = {vdd} V"), lib);
    let _ = writeln!(s, ".option gmin=1e-18\n.temp 27\n");
    s += &ring(kit).to_spice();
    s.push('\n');
    s += &ring_load(kit).to_spice();
    let _ = writeln!(s, "\nVdd vdd 0 {vdd}\nVddl vddl 0 {vdd}");
    let _ = writeln!(s, "* OSC_ON: low at t = 0 (the operating point is the gated-off state), high from 6 ns");
    let _ = writeln!(s, "Ven en 0 pwl(0 0 5n 0 6n {vdd})\nXr en x vdd ring\nXl x vddl ringload");
    let half = vdd / 2.0;
    let _ = writeln!(s, "\n*** results: `off T` the ring's VDD current gated off (A); `run T` frequency (Hz) and average VDD current");
    let _ = writeln!(s, "*** running (A), over the 3rd to 7th rising edge of the ring's output");
    control_start(&mut s);
    let _ = writeln!(s, "foreach t {}\n  option temp=$t", super::well::TEMPS.map(|t| t.to_string()).join(" "));
    let _ = writeln!(s, "  op\n  let ro = -i(vdd)\n  echo \"off $t $&ro\" >> {R}");
    let _ = writeln!(s, "  tran 1n 1.6u");
    let _ = writeln!(s, "  meas tran t1 when v(x)={half} rise=3\n  meas tran t2 when v(x)={half} rise=7\n  let f = 4/(t2-t1)");
    let _ = writeln!(s, "  meas tran ir avg i(vdd) from=$&t1 to=$&t2\n  let ir = -ir");
    let _ = writeln!(s, "  echo \"run $t $&f $&ir\" >> {R}");
    let _ = writeln!(s, "end");
    control_end(&mut s);
    s
}

/// One ring run: frequency (Hz), running and gated-off VDD current (A).
#[derive(Clone, Debug, Default)]
pub struct RingRun {
    pub f: f64,
    pub i_run: f64,
    pub i_off: f64,
}

/// The ring runs of one corner, one per `well::TEMPS`, in that order.
pub fn parse_ring(lines: &[Vec<String>]) -> Result<Vec<RingRun>, String> {
    super::well::TEMPS
        .iter()
        .map(|&t| {
            let ts = t.to_string();
            let find = |key: &str, n: usize| lines.iter().find(|l| l.len() == n && l[0] == key && l[1] == ts).ok_or_else(|| format!("no '{key} {t}' line"));
            let off = nums(find("off", 3)?, 2)?;
            let run = nums(find("run", 4)?, 2)?;
            Ok(RingRun { f: run[0], i_run: run[1], i_off: off[0] })
        })
        .collect()
}

/// The well a pump-down deck loads the pump with: linear, from the well runs. (The kit's pw2dn
/// model itself stalls a transient: its series resistance is 1e-12 ohm.)
pub struct Load {
    /// The p-well junction's capacitance, to the deep n-well on VDD (so the VDD ramp couples
    /// in), and the cells' junctions', to ground: F, their means over 0..-0.4 V.
    pub c_dnw: f64,
    pub c_cells: f64,
    /// The tile well's leakage at -0.4 V, A.
    pub i_leak: f64,
    /// MiM decap, w and l nm (none when l = 0).
    pub decap: (i64, i64),
}

/// Depth samples of a pump-down deck: every `PD_SAMPLE` s.
pub const PD_SAMPLE: f64 = 0.25e-6;

/// When OSC_ON rises in a pump-down deck, s.
pub const PD_START: f64 = 5e-9;

/// The transistor-level pump-down: the gated ring clocking the keeper (scale `kk`) and the
/// boost (scale `kb`) into the tile's well (linear) from VBB = 0, the pump in its stopped
/// state until OSC_ON rises at PD_START. The boost's clock input is NAND(BOOST_EN, !x): held
/// high (its stopped state) until BOOST_EN rises at `t_boost`, where the counter would release
/// it. Results: VBB's highest level, when VBB first reaches -0.4 V, the charge drawn from VDD
/// to then, and VBB every PD_SAMPLE.
#[allow(clippy::too_many_arguments)]
pub fn pumpdown_deck(kit: &Kit, lib: &str, corner: &str, temp: i32, vdd: f64, kk: f64, kb: f64, t_boost: f64, load: &Load, t_end: f64) -> String {
    let mut s = String::new();
    header(&mut s, &format!("transistor-level pump-down from VBB = 0, corner {corner}, {temp} C, keeper k = {kk:.4}, boost k = {kb:.4}"), lib);
    let _ = writeln!(s, ".temp {temp}\n");
    s += &ring(kit).to_spice();
    s.push('\n');
    s += &stage(kit, "keeper", Kind::Cross, CF_L_KEEP, kk).to_spice();
    s.push('\n');
    s += &stage(kit, "boost", Kind::Cross, CF_L_BOOST, kb).to_spice();
    let (wn, wp, l) = LOGIC;
    let (std_n, std_p) = (kit.models.nfet_svt, kit.models.pfet_svt);
    let _ = writeln!(s, "\n*** VDD on; OSC_ON rises at {PD_START:e} s (the operating point before it is the stopped state, VBB held at 0 by .ic)");
    let _ = writeln!(s, "Vdd vdd 0 {vdd}\nVon on 0 pwl(0 0 {PD_START:e} 0 {:e} {vdd})", PD_START + 1e-9);
    let _ = writeln!(s, "Xr on x vdd ring\nXk x vbb vbb vdd keeper\nXb xg vbb vbb vdd boost");
    let _ = writeln!(s, "*** the boost's clock gate: xg = NAND(BOOST_EN, !x); BOOST_EN steps up after {BOOST_AFTER} ring cycles (the counter)");
    let _ = writeln!(s, "Ven ben 0 pwl(0 0 {t_boost:e} 0 {:e} {vdd})", t_boost + 1e-9);
    let _ = writeln!(s, "XgiP xb x vdd vdd {std_p} w={} l={}\nXgiN xb x 0 0 {std_n} w={} l={}", wp as f64 / 1e3, l as f64 / 1e3, wn as f64 / 1e3, l as f64 / 1e3);
    let _ = writeln!(s, "XgaP xg ben vdd vdd {std_p} w={} l={}\nXgbP xg xb vdd vdd {std_p} w={} l={}", wp as f64 / 1e3, l as f64 / 1e3, wp as f64 / 1e3, l as f64 / 1e3);
    let _ = writeln!(s, "XgaN xg ben gm 0 {std_n} w={} l={}\nXgbN gm xb 0 0 {std_n} w={} l={}", 2.0 * wn as f64 / 1e3, l as f64 / 1e3, 2.0 * wn as f64 / 1e3, l as f64 / 1e3);
    let _ = writeln!(s, "*** the tile's well, linear (from the well runs: mean capacitance over 0..-0.4 V, leakage at -0.4 V): the");
    let _ = writeln!(s, "*** p-well junction to the deep n-well (on VDD), the cells' nfet junctions to ground, the leakage, the decap");
    let _ = writeln!(s, "Cdnw vbb vdd {:e}\nCcells vbb 0 {:e}\nIleak 0 vbb {:e}", load.c_dnw, load.c_cells, load.i_leak);
    if load.decap.1 > 0 {
        let _ = writeln!(s, "Xcd vbb 0 {} w={} l={}", kit.models.cap_mim.name, load.decap.0 as f64 / 1e3, load.decap.1 as f64 / 1e3);
    }
    let _ = writeln!(s, "\n*** results: highest VBB (V), time VBB reaches -0.4 V (s), VDD charge to then (C); `vbb t v` samples");
    let _ = writeln!(s, ".ic v(vbb)=0");
    control_start(&mut s);
    let _ = writeln!(s, "tran 1n {t_end:e}");
    let _ = writeln!(s, "meas tran vmax max v(vbb)\nmeas tran tpd when v(vbb)=-0.4 fall=1\nmeas tran qdd integ i(vdd) from=0 to=$&tpd\nlet qdd = -qdd");
    let _ = writeln!(s, "echo \"vmax $&vmax\" >> {R}\necho \"tpd $&tpd\" >> {R}\necho \"qdd $&qdd\" >> {R}");
    let _ = writeln!(s, "let ts = 0\nwhile ts le {t_end:e}\n  meas tran vs find v(vbb) at=$&ts\n  echo \"vbb $&ts $&vs\" >> {R}\n  let ts = ts + {PD_SAMPLE:e}\nend");
    control_end(&mut s);
    s
}

/// A pump-down run: time to -0.4 V (None: not reached), highest VBB, VDD charge to then, samples.
#[derive(Clone, Debug, Default)]
pub struct PumpdownRun {
    pub t_pd: Option<f64>,
    pub vmax: f64,
    pub q_dd: Option<f64>,
    pub trace: Vec<(f64, f64)>,
}

pub fn parse_pumpdown(lines: &[Vec<String>]) -> Result<PumpdownRun, String> {
    // a measurement that failed (VBB never reached -0.4 V) leaves its line without a number
    let num = |key: &str| {
        lines.iter().find(|l| l.len() == 2 && l[0] == key).and_then(|l| l[1].parse::<f64>().ok()).filter(|v| v.is_finite())
    };
    let trace = lines.iter().filter(|l| l.len() == 3 && l[0] == "vbb").filter_map(|l| Some((l[1].parse::<f64>().ok()?, l[2].parse::<f64>().ok()?))).collect();
    Ok(PumpdownRun { t_pd: num("tpd"), vmax: num("vmax").ok_or("no highest VBB (see ngspice.log)")?, q_dd: num("qdd"), trace })
}
