//! The pumped well's load for transient benches: the 16x16 array's isolated p-well as Magic
//! extracts it, reduced to a hold-state subcircuit `.subckt well_load16 VBB VDD VSS`.
//!
//! Why: the charge pump (issue 9) must pump "the well load of the 16x16 array as extracted
//! (its p-well junction and cell junctions, not an ideal capacitor alone)". A 256-cell array
//! is too slow to carry through a pump-down transient, and in hold every cell's VBB devices
//! see fixed terminal voltages, so identical devices merge into one `m=` instance each.
//!
//! `write(kit, work)`:
//! 1. writes the 16x16 array's GDS and schematic into `work/views/` (what `wbr gen array
//!    --set rows=16 --set cols=16` writes) and extracts the GDS with the flow's own
//!    `flow/magic_ext.tcl` into `work/ext/array.ext.spice` (hierarchical: the bit cell is a
//!    subcircuit; it is flattened here, internal nets named `<instance>/<net>`);
//! 2. takes every extracted device whose bulk is VBB and gives each terminal its hold-state
//!    role, read from connectivity (below), then merges devices identical in model, sizes,
//!    junctions and the role of each of d/g/s into one instance with `m=`;
//! 3. adds the p-well to deep n-well junction (the kit's pw2dn with the p-well's area and
//!    perimeter, the deep n-well on VDD; see "The pw2dn junction" below);
//! 4. writes `work/well_load16.spice`, each number with where it came from.
//!
//! Roles in hold (WL = 0, BL = BLB = VDD, the checkerboard: cell (r, c) holds 1 when r + c is
//! even, so half the cells hold each value). The supplies are the array's ports VDD, VSS and
//! VBB. Everything else is read from connectivity: a word line is a port net that reaches
//! only gates of VBB nfets; a pass gate is a VBB nfet gated by a word line; its S/D net that
//! is a port is a bit line, the other one is a storage node; the two storage nodes of a cell
//! are the ones that gate each other's pull-down (a VBB nfet with S/D on the one node and its
//! gate on the other). Names give only indices: the row of a word line `WL[r]`, the column of
//! a bit line and its side (`BL[c]` is Q's side, `BLB[c]` QB's, as the bit cell's schematic
//! draws MPG0 to BL and Q). A storage node at VDD becomes the net QH, one at VSS QL; QH, QL,
//! WL and BL are tied to the supplies inside the subcircuit, so the model has no internal
//! state (no cell can flip, no `.ic` is needed) and holds the same charge in every deck.
//!
//! `m=`: the kit's `sky130_fd_pr__nfet_01v8_lvt` is a subcircuit with a parameter `mult=1`
//! that its inner device does not use (only the mismatch term reads it): `mult=256` leaves
//! one device. ngspice 45 passes an X instance's `m=256` to every device inside (the inner
//! BSIM4 instance gets m = 256): the merged instances use `m=` (checked by the tests).
//!
//! The pw2dn junction. Magic's LVS extraction draws no p-well/deep-n-well diode, so its area
//! and perimeter come from the generated layout by the hand analysis' own function
//! (`analysis::supply_pump::well::pwell`: the deep n-well's inside less every n-well shape;
//! the perimeter counts the edges against the row n-wells, the lateral junction). The
//! combined library's `sky130_fd_pr__model__parasitic__diode_pw2dn` cannot carry a transient:
//! its diode has `rs = 900e-12` (ohm um^2, divided by the area: 2.8e-13 ohm for the array's
//! 3158 um^2), so ngspice adds an internal node joined to VBB by a conductance area/rs =
//! 3.5e12 S. In double precision that node pair's equations swamp every conductance below
//! eps x G = 2.2e-16 x 3.5e12 S = 8e-4 S, and the current through it is resolved only to
//! about eps x G x 1 V = 0.8 mA; every other conductance at VBB (a 100 kohm drive is 1e-5 S,
//! a 4 pF decap at a 1 ns step 4e-3 S) is at or below that. Measured (ngspice 45, the well
//! driven from a source ramping to -0.4 V through 100 kohm, a 4 pF decap, tran 1 ns to 5 us;
//! the outcome depends on the solver and gmin, never right): at the default gmin, with KLU
//! the transient's operating point fails ("timestep too small ... trouble with node
//! vdd#branch"), with Sparse 1.3 it runs but the well settles at -0.527 V under the -0.4 V
//! source, held there by 1.27 uA the junction cannot carry (it leaks 0.06 pA); at gmin 1e-15
//! (the hand analysis' pump decks) KLU ends at -0.150 V and Sparse's operating point fails;
//! driven through a coupling capacitor (a pump's flying capacitor) the operating point is a
//! singular matrix with either solver. That is the "stall" of the hand analysis; breakdown
//! (bv 16.38 V) plays no part. The resistance has no physical role (0.3 pohm), and no
//! instance form removes it: area, pj and m all scale the conductance with the capacitance,
//! so the ratio that breaks the solve stays, and a split into parts keeps it in each part.
//! The kit ships the same junction without it: `libs.tech/ngspice/parasitics/
//! sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor.model.spice`, a plain `.model`
//! with rs = 0 and otherwise the combined model's parameters except two corner scalings (its
//! cj and cjsw are multiplied by corner parameters of the older ngspice library) and a fixed
//! breakdown voltage (16.38 V, the combined model's tt value: irrelevant at |V| < 2 V). The
//! subcircuit includes that file and binds its two capacitance multipliers to the combined
//! library's own corner parameters, read from the combined model's cj and cjsw, so it is
//! the combined model, less rs and with the tt breakdown voltage, at every corner; `write`
//! checks that every other parameter agrees, and a test holds its capacitance and leakage
//! against the combined model's at tt and ss.
//!
//! The subcircuit needs the kit's combined library loaded (`.lib .../sky130.lib.spice
//! <corner>`): its nfets are the library's and the diode's multipliers read its parameters.

use std::collections::{BTreeMap, HashMap, HashSet};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::analysis::supply_pump::well;
use crate::blocks::array::{ArrayParams, MAX_DIM, layout, schematic};
use crate::geom;
use crate::kit::Kit;

/// The array the well load is extracted from: the full 16 x 16.
pub const ROWS: usize = MAX_DIM;
pub const COLS: usize = MAX_DIM;

/// The subcircuit's name and the file `write` makes.
pub const SUBCKT: &str = "well_load16";
pub const FILE: &str = "well_load16.spice";

// Kit files this module reads besides the model library: `kit.models.diode_pw2dn_file` and
// `kit.models.diode_pw2dn_noresistor_file`.
/// Its two corner multipliers (parameters of the ngspice library's corner files).
fn pw2dn_multipliers(k: &Kit) -> [String; 2] {
    ["ajunction_mult", "pjunction_mult"].map(|m| format!("{}__{m}", k.models.diode_pw2dn))
}

/// The kit's root: `$PDK_ROOT/<kit>`, PDK_ROOT defaulting to /opt/pdk as in flow/Makefile.
fn kit_root(k: &Kit) -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let dir = Path::new(&root).join(k.name);
    if dir.is_dir() { Ok(dir) } else { Err(format!("well_load: PDK_ROOT={root} has no {} directory", k.name)) }
}

/// The repository root (flow/ lives there).
fn repo_root() -> PathBuf {
    let r = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    r.canonicalize().unwrap_or(r)
}

/// Steps 1-4 inside `work`: the path of `work/well_load16.spice`.
#[allow(dead_code)] // the pump's transient benches (issue 9) call it; they are not written yet
pub fn write(kit: &Kit, work: &Path) -> Result<PathBuf, String> {
    let root = kit_root(kit)?;
    let views = work.join("views");
    let gds = gen_views(kit, ROWS, COLS, &views)?;
    let ext_dir = work.join("ext");
    let ext = extract(kit, &root, &gds, &ext_dir)?;
    let text = fs::read_to_string(&ext).map_err(|e| format!("well_load: cannot read {}: {e}", ext.display()))?;
    let devs = flatten(&text, "array").map_err(|e| format!("well_load: {}: {e}", ext.display()))?;
    let load = reduce(kit, &devs, ROWS, COLS).map_err(|e| format!("well_load: {}: {e}", ext.display()))?;
    let junction = pw2dn(kit, &devs, ROWS, COLS)?;
    let diode = Noresistor::read(kit, &root)?;
    let out = work.join(FILE);
    let spice = subckt(kit, &load, &junction, &diode, &ext);
    fs::write(&out, spice).map_err(|e| format!("well_load: cannot write {}: {e}", out.display()))?;
    Ok(out)
}

// ---- step 1: views and extraction ----

/// The array's GDS and schematic netlist in `dir`, as `wbr gen array` writes them (its
/// `Array::views`: the same layout and schematic calls); the GDS's path.
fn gen_views(k: &Kit, rows: usize, cols: usize, dir: &Path) -> Result<PathBuf, String> {
    let a = ArrayParams::new(rows, cols).map_err(|e| format!("well_load: {e}"))?;
    let lay = layout::layout(k, &a, &a.cell);
    geom::check_grid(&lay.cells, k.grid).map_err(|e| format!("well_load: array layout: {e}"))?;
    fs::create_dir_all(dir).map_err(|e| format!("well_load: cannot create {}: {e}", dir.display()))?;
    let gds = dir.join("array.gds");
    geom::to_gds("wellbiasram", &lay.cells).save(&gds).map_err(|e| format!("well_load: GDS writer: {e:?}"))?;
    let mut spice = format!("* array (rows={rows} cols={cols}) on {}: schematic netlist written by wbr (bench::well_load)\n", k.name);
    for s in schematic::schematic(k, &a) {
        spice.push('\n');
        spice.push_str(&s.to_spice());
    }
    fs::write(dir.join("array.spice"), spice).map_err(|e| format!("well_load: cannot write array.spice: {e}"))?;
    Ok(gds)
}

/// Magic's LVS extraction of `gds` (top cell `array`) in `dir`, by flow/magic_ext.tcl; the
/// path of `array.ext.spice`. The log is `dir/magic.log`.
fn extract(k: &Kit, root: &Path, gds: &Path, dir: &Path) -> Result<PathBuf, String> {
    fs::create_dir_all(dir).map_err(|e| format!("well_load: cannot create {}: {e}", dir.display()))?;
    let out = dir.join("array.ext.spice");
    let _ = fs::remove_file(&out);
    let log = fs::File::create(dir.join("magic.log")).map_err(|e| format!("well_load: cannot create magic.log: {e}"))?;
    let err = log.try_clone().map_err(|e| format!("well_load: magic.log: {e}"))?;
    let rc = root.join(format!("libs.tech/magic/{}.magicrc", k.name));
    let script = repo_root().join("flow/magic_ext.tcl");
    for f in [&rc, &script] {
        if !f.is_file() {
            return Err(format!("well_load: no {}", f.display()));
        }
    }
    let gds = gds.canonicalize().map_err(|e| format!("well_load: {}: {e}", gds.display()))?;
    let status = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(&rc)
        .arg(&script)
        .env("GDS", &gds)
        .env("TOP", "array")
        .current_dir(dir)
        .stdin(Stdio::null())
        .stdout(log)
        .stderr(err)
        .status()
        .map_err(|e| format!("well_load: cannot start magic: {e}"))?;
    if !status.success() || !out.is_file() {
        return Err(format!("well_load: Magic extraction failed ({status}, no {}; see {}/magic.log)", out.display(), dir.display()));
    }
    Ok(out)
}

// ---- reading the extracted netlist ----

/// One extracted element, flattened: its full instance path, element letter, nodes (a kit
/// transistor's are d g s b), model, and parameters as written (`key`, `value`).
#[derive(Clone, Debug)]
pub struct Dev {
    pub name: String,
    pub kind: char,
    pub nodes: Vec<String>,
    pub model: String,
    pub params: Vec<(String, String)>,
}

impl Dev {
    fn param(&self, key: &str) -> Option<&str> {
        self.params.iter().find(|(k, _)| k.eq_ignore_ascii_case(key)).map(|(_, v)| v.as_str())
    }
}

struct Sub {
    ports: Vec<String>,
    lines: Vec<Vec<String>>,
}

/// The elements of subcircuit `top` of a SPICE text, every instance of a subcircuit the text
/// defines expanded (its internal nets named `<instance path>/<net>`).
pub fn flatten(text: &str, top: &str) -> Result<Vec<Dev>, String> {
    // join continuation lines, drop comments
    let mut lines: Vec<String> = vec![];
    for l in text.lines() {
        let t = l.trim();
        if t.is_empty() || t.starts_with('*') {
            continue;
        }
        match (t.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => lines.push(t.to_string()),
        }
    }
    let mut subs: HashMap<String, Sub> = HashMap::new();
    let mut open: Option<(String, Sub)> = None;
    for l in lines {
        let w: Vec<String> = l.split_whitespace().map(String::from).collect();
        let head = w[0].to_ascii_lowercase();
        if head == ".subckt" {
            let name = w.get(1).ok_or("a .subckt line without a name")?.clone();
            let ports = w[2..].iter().take_while(|p| !p.contains('=')).cloned().collect();
            open = Some((name, Sub { ports, lines: vec![] }));
        } else if head == ".ends" {
            let (name, s) = open.take().ok_or("an .ends without its .subckt")?;
            subs.insert(name, s);
        } else if head.starts_with('.') {
            continue;
        } else if let Some((_, s)) = open.as_mut() {
            s.lines.push(w);
        }
    }
    let t = subs.get(top).ok_or_else(|| format!("no subcircuit '{top}'"))?;
    let map: HashMap<String, String> = t.ports.iter().map(|p| (p.clone(), p.clone())).collect();
    let mut out = vec![];
    expand(&subs, t, "", &map, &mut out, 0)?;
    Ok(out)
}

fn expand(subs: &HashMap<String, Sub>, s: &Sub, path: &str, map: &HashMap<String, String>, out: &mut Vec<Dev>, depth: usize) -> Result<(), String> {
    if depth > 16 {
        return Err("subcircuits nested deeper than 16 (a loop?)".into());
    }
    let net = |n: &str| map.get(n).cloned().unwrap_or_else(|| format!("{path}{n}"));
    for w in &s.lines {
        let name = format!("{path}{}", w[0]);
        let kind = w[0].chars().next().unwrap_or(' ').to_ascii_uppercase();
        let first_param = w.iter().position(|t| t.contains('=')).unwrap_or(w.len());
        let params: Vec<(String, String)> = w[first_param..]
            .iter()
            .map(|t| t.split_once('=').map(|(k, v)| (k.to_string(), v.to_string())).ok_or_else(|| format!("{name}: bad parameter '{t}'")))
            .collect::<Result<_, _>>()?;
        match kind {
            'X' | 'D' => {
                if first_param < 3 {
                    return Err(format!("{name}: no nodes"));
                }
                let model = w[first_param - 1].clone();
                let nodes: Vec<String> = w[1..first_param - 1].iter().map(|n| net(n)).collect();
                if let Some(sub) = subs.get(&model).filter(|_| kind == 'X') {
                    if nodes.len() != sub.ports.len() {
                        return Err(format!("{name}: {} nodes for {model}'s {} ports", nodes.len(), sub.ports.len()));
                    }
                    let inner: HashMap<String, String> = sub.ports.iter().cloned().zip(nodes).collect();
                    expand(subs, sub, &format!("{name}/"), &inner, out, depth + 1)?;
                } else {
                    out.push(Dev { name, kind, nodes, model, params });
                }
            }
            // a parasitic C or R (the LVS extraction writes none): kept with its value as model
            'C' | 'R' if first_param >= 4 => {
                out.push(Dev { name, kind, nodes: w[1..3].iter().map(|n| net(n)).collect(), model: w[3].clone(), params });
            }
            other => return Err(format!("{name}: element '{other}' not understood")),
        }
    }
    Ok(())
}

// ---- step 2: roles and merging ----

/// A terminal's hold-state role: the net it sits on in hold, and the supply that net is on.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Role {
    Vdd,
    Vss,
    /// a word line, at VSS
    Wl,
    /// a bit line (BL or BLB), at VDD
    Bl,
    /// the storage node at VDD
    Qh,
    /// the storage node at VSS
    Ql,
}

impl Role {
    /// The subcircuit's net.
    pub fn net(self) -> &'static str {
        match self {
            Role::Vdd => "VDD",
            Role::Vss => "VSS",
            Role::Wl => "WL",
            Role::Bl => "BL",
            Role::Qh => "QH",
            Role::Ql => "QL",
        }
    }
}

/// One merged device: `m` extracted devices of this model, parameters and terminal roles.
#[derive(Clone, Debug, PartialEq)]
pub struct Merged {
    pub model: String,
    /// Parameters as Magic wrote them, without m, d/s oriented canonically.
    pub params: Vec<(String, String)>,
    pub d: Role,
    pub g: Role,
    pub s: Role,
    pub m: usize,
}

/// What step 2 finds: the merged devices and the counts the subcircuit's comments cite.
#[derive(Clone, Debug)]
pub struct Load {
    pub merged: Vec<Merged>,
    /// Extracted devices with their bulk on VBB.
    pub devices: usize,
    /// Cells found (storage-node pairs) and how many hold 1.
    pub cells: usize,
    pub ones: usize,
    /// Total S/D junction area (um^2) and perimeter (um) of the VBB devices.
    pub sd_area: f64,
    pub sd_perim: f64,
}

/// What merges devices: model, parameters (without m), roles of d, g, s.
type Key = (String, Vec<(String, String)>, Role, Role, Role);

/// Row or column index of a port net `NAME[i]`.
fn index(net: &str, prefix: &str) -> Option<usize> {
    net.strip_prefix(prefix)?.strip_prefix('[')?.strip_suffix(']')?.parse().ok()
}

fn num(d: &Dev, key: &str) -> Result<f64, String> {
    let v = d.param(key).ok_or_else(|| format!("{}: no {key}", d.name))?;
    v.parse::<f64>().map_err(|_| format!("{}: {key}={v} is not a number", d.name))
}

/// Step 2 on flattened devices of a `rows` x `cols` array: the VBB devices in hold, merged.
pub fn reduce(k: &Kit, devs: &[Dev], rows: usize, cols: usize) -> Result<Load, String> {
    let ports: HashSet<String> = ArrayParams::new(rows, cols)?.ports().into_iter().collect();
    for d in devs.iter().filter(|d| matches!(d.kind, 'C' | 'R')) {
        if d.nodes.iter().any(|n| n == "VBB") {
            return Err(format!("{}: a parasitic {} on VBB, which the hold model does not carry", d.name, d.kind));
        }
    }
    let fets: Vec<&Dev> = devs.iter().filter(|d| d.kind == 'X' && d.nodes.len() == 4).collect();
    let well: Vec<&Dev> = fets.iter().copied().filter(|d| d.nodes[3] == "VBB").collect();
    if well.is_empty() {
        return Err("no device has its bulk on VBB".into());
    }
    for d in &well {
        if d.model != k.models.nfet_lvt {
            return Err(format!("{}: a {} on VBB; the hold model knows the cell's {} only", d.name, d.model, k.models.nfet_lvt));
        }
    }
    // word lines: port nets, not supplies, reached only by gates of VBB nfets
    let supplies = ["VDD", "VSS", "VBB"];
    let mut on_net: HashMap<&str, Vec<(&Dev, usize)>> = HashMap::new();
    for d in &fets {
        for (i, n) in d.nodes.iter().enumerate().take(3) {
            on_net.entry(n.as_str()).or_default().push((d, i));
        }
    }
    let is_wl = |n: &str| -> bool {
        ports.contains(n) && !supplies.contains(&n) && on_net.get(n).is_some_and(|v| v.iter().all(|(d, i)| *i == 1 && d.nodes[3] == "VBB"))
    };
    // pass gates, bit lines and storage nodes; each storage node with its cell's row, column
    // and side (true: Q's side, the bit line BL[c])
    let mut store: HashMap<String, (usize, usize, bool)> = HashMap::new();
    let mut bls: HashSet<String> = HashSet::new();
    for d in &well {
        let g = d.nodes[1].as_str();
        if !is_wl(g) {
            continue;
        }
        let r = index(g, "WL").ok_or_else(|| format!("{}: word line '{g}' has no row index", d.name))?;
        let (a, b) = (d.nodes[0].as_str(), d.nodes[2].as_str());
        let (bl, q) = match (ports.contains(a), ports.contains(b)) {
            (true, false) => (a, b),
            (false, true) => (b, a),
            _ => return Err(format!("{}: a pass gate (gate on {g}) without one bit line and one storage node: {a}, {b}", d.name)),
        };
        let (c, q_side) = match (index(bl, "BL"), index(bl, "BLB")) {
            (Some(c), _) => (c, true),
            (_, Some(c)) => (c, false),
            _ => return Err(format!("{}: pass gate on '{bl}', not a bit line of the array", d.name)),
        };
        if store.insert(q.to_string(), (r, c, q_side)).is_some() {
            return Err(format!("storage node {q} has two pass gates"));
        }
        bls.insert(bl.to_string());
    }
    // pair the storage nodes: the two that gate each other's pull-down
    let mut partner: HashMap<&str, &str> = HashMap::new();
    for d in &well {
        let g = d.nodes[1].as_str();
        if !store.contains_key(g) {
            continue;
        }
        for sd in [&d.nodes[0], &d.nodes[2]] {
            if store.contains_key(sd.as_str()) && sd != g && partner.insert(sd.as_str(), g).is_some_and(|p| p != g) {
                return Err(format!("storage node {sd} is gated against two nodes"));
            }
        }
    }
    let mut role: HashMap<&str, Role> = HashMap::new();
    let (mut cells, mut ones) = (0, 0);
    for (q, &(r, c, q_side)) in &store {
        let p = partner.get(q.as_str()).ok_or_else(|| format!("storage node {q} has no cross-coupled partner"))?;
        if partner.get(p) != Some(&q.as_str()) || store[*p].0 != r || store[*p].1 != c || store[*p].2 == q_side {
            return Err(format!("storage nodes {q} and {p} are not one cell's pair"));
        }
        // checkerboard: cell (r, c) holds 1 (Q high) when r + c is even
        let one = (r + c) % 2 == 0;
        role.insert(q.as_str(), if one == q_side { Role::Qh } else { Role::Ql });
        if q_side {
            cells += 1;
            ones += one as usize;
        }
    }
    let role_of = |d: &Dev, i: usize| -> Result<Role, String> {
        let n = d.nodes[i].as_str();
        Ok(match n {
            "VDD" => Role::Vdd,
            "VSS" => Role::Vss,
            _ if is_wl(n) => Role::Wl,
            _ if bls.contains(n) => Role::Bl,
            _ => *role.get(n).ok_or_else(|| format!("{}: terminal {} on '{n}', which has no hold-state role", d.name, ["d", "g", "s"][i]))?,
        })
    };
    let mut groups: BTreeMap<Key, usize> = BTreeMap::new();
    let (mut sd_area, mut sd_perim) = (0.0, 0.0);
    for d in &well {
        let (mut rd, rg, mut rs) = (role_of(d, 0)?, role_of(d, 1)?, role_of(d, 2)?);
        let m = d.param("m").map(|v| v.parse::<f64>().map_err(|_| format!("{}: m={v}", d.name))).transpose()?.unwrap_or(1.0);
        if m.fract() != 0.0 || m < 1.0 {
            return Err(format!("{}: m={m} is not a whole count", d.name));
        }
        sd_area += m * (num(d, "ad")? + num(d, "as")?);
        sd_perim += m * (num(d, "pd")? + num(d, "ps")?);
        let mut p: BTreeMap<String, String> = d.params.iter().filter(|(k, _)| !k.eq_ignore_ascii_case("m")).map(|(k, v)| (k.to_ascii_lowercase(), v.clone())).collect();
        // a MOSFET is symmetric: swap d and s (with their junctions) into one order, so a
        // device Magic wrote the other way round merges with its twin
        let side = |p: &BTreeMap<String, String>, r: Role, a: &str, pr: &str| (r, p.get(a).cloned(), p.get(pr).cloned());
        if side(&p, rs, "as", "ps") < side(&p, rd, "ad", "pd") {
            std::mem::swap(&mut rd, &mut rs);
            for (x, y) in [("ad", "as"), ("pd", "ps")] {
                let (vx, vy) = (p.remove(x), p.remove(y));
                if let Some(v) = vy {
                    p.insert(x.into(), v);
                }
                if let Some(v) = vx {
                    p.insert(y.into(), v);
                }
            }
        }
        *groups.entry((d.model.clone(), p.into_iter().collect(), rd, rg, rs)).or_default() += m as usize;
    }
    let devices = groups.values().sum();
    let merged = groups.into_iter().map(|((model, params, d, g, s), m)| Merged { model, params, d, g, s, m }).collect();
    Ok(Load { merged, devices, cells, ones, sd_area, sd_perim })
}

// ---- step 3: the p-well junction ----

/// The p-well to deep n-well junction: area (um^2), perimeter (um) and where they came from.
#[derive(Clone, Debug)]
pub struct Junction {
    pub area: f64,
    pub perim: f64,
    pub pieces: usize,
    pub source: String,
}

/// The pw2dn junction of the array's well: Magic's, if its extraction drew it (anode on VBB),
/// else the generated layout's p-well (`well::pwell`).
pub fn pw2dn(k: &Kit, devs: &[Dev], rows: usize, cols: usize) -> Result<Junction, String> {
    let ext: Vec<&Dev> = devs.iter().filter(|d| d.model == k.models.diode_pw2dn && d.nodes.first().is_some_and(|n| n == "VBB")).collect();
    if !ext.is_empty() {
        let mut j = Junction { area: 0.0, perim: 0.0, pieces: ext.len(), source: format!("extracted by Magic ({} devices)", ext.len()) };
        for d in ext {
            j.area += num(d, "area")?;
            j.perim += d.param("pj").or(d.param("perim")).ok_or_else(|| format!("{}: no perimeter", d.name))?.parse::<f64>().map_err(|_| format!("{}: bad perimeter", d.name))?;
        }
        return Ok(j);
    }
    let r = well::pwell(k, rows, cols).map_err(|e| format!("well_load: p-well of the layout: {e}"))?;
    Ok(Junction {
        area: r.area,
        perim: r.perim,
        pieces: r.pieces,
        source: "not extracted by Magic: from the generated layout, analysis::supply_pump::well::pwell (deep n-well inside less every n-well shape)".into(),
    })
}

/// The kit's pw2dn without series resistance: the model file, its model name, and the two
/// `.param` bindings that give it the combined library's capacitances.
#[derive(Clone, Debug)]
pub struct Noresistor {
    pub file: PathBuf,
    pub model: String,
    pub params: Vec<(String, String)>,
}

/// `key = value` lines of the `.model` that starts at the line containing `start` (the
/// model's continuation lines; comments after `;` dropped), keys lower case.
fn model_params(text: &str, start: &str) -> Option<BTreeMap<String, String>> {
    let mut it = text.lines().skip_while(|l| !l.trim_start().to_ascii_lowercase().starts_with(".model") || !l.contains(start)).skip(1);
    let mut out = BTreeMap::new();
    for l in it.by_ref() {
        let l = l.trim();
        if l.starts_with('*') || l.is_empty() {
            continue;
        }
        let Some(rest) = l.strip_prefix('+') else { break };
        let rest = rest.split(';').next().unwrap_or("");
        if let Some((k, v)) = rest.split_once('=') {
            out.insert(k.trim().to_ascii_lowercase(), v.trim().trim_matches(['\'', '{', '}']).replace(' ', ""));
        }
    }
    (!out.is_empty()).then_some(out)
}

impl Noresistor {
    /// Read both models, bind the noresistor one's multipliers to the combined one's cj and
    /// cjsw, and check that they agree in every other parameter but rs and bv.
    pub fn read(k: &Kit, root: &Path) -> Result<Noresistor, String> {
        let nr_rel = k.models.diode_pw2dn_noresistor_file.to_string();
        let file = root.join(&nr_rel);
        let model = format!("{}_noresistor", k.models.diode_pw2dn);
        let nr_text = fs::read_to_string(&file).map_err(|e| format!("well_load: cannot read the kit's {nr_rel}: {e}"))?;
        let comb = k.models.diode_pw2dn_file;
        let comb_text = fs::read_to_string(root.join(comb)).map_err(|e| format!("well_load: cannot read the kit's {comb}: {e}"))?;
        let nr = model_params(&nr_text, &model).ok_or_else(|| format!("well_load: no .model {model} in {nr_rel}"))?;
        // the combined model is the `diodeint` inside the subcircuit named after the kit's pw2dn
        let sub = comb_text
            .split(".ends")
            .find(|s| s.lines().any(|l| l.split_whitespace().take(2).eq([".subckt", k.models.diode_pw2dn])))
            .ok_or_else(|| format!("well_load: no .subckt {} in {comb}", k.models.diode_pw2dn))?;
        let comb = model_params(sub, "diodeint").ok_or_else(|| format!("well_load: no diode model in {}'s subcircuit", k.models.diode_pw2dn))?;
        let same = |a: &str, b: &str| a == b || matches!((a.parse::<f64>(), b.parse::<f64>()), (Ok(x), Ok(y)) if x == y);
        for key in comb.keys().chain(nr.keys()).collect::<std::collections::BTreeSet<_>>() {
            if ["cj", "cjsw", "rs", "bv"].contains(&key.as_str()) {
                continue;
            }
            match (comb.get(key), nr.get(key)) {
                (Some(a), Some(b)) if same(a, b) => {}
                (a, b) => return Err(format!("well_load: the kit's {model} differs from the combined pw2dn in {key} ({b:?} vs {a:?})")),
            }
        }
        let mults = pw2dn_multipliers(k);
        let mut params = vec![];
        for (key, mult) in ["cj", "cjsw"].iter().zip(&mults) {
            let (c, n) = (&comb[*key], &nr[*key]);
            let base = n.strip_suffix(&format!("*{mult}")).ok_or_else(|| format!("well_load: {model}'s {key} '{n}' is not a product with {mult}"))?;
            params.push((mult.clone(), format!("{{({c})/({base})}}")));
        }
        Ok(Noresistor { file, model, params })
    }
}

// ---- step 4: the subcircuit ----

fn subckt(k: &Kit, l: &Load, j: &Junction, n: &Noresistor, ext: &Path) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "* {SUBCKT}: the well load of the {ROWS}x{COLS} array as extracted, in hold; written by wbr (bench::well_load)");
    let _ = writeln!(s, "* Needs the kit's combined library: .lib <PDK_ROOT>/{}/{} <corner>", k.name, k.models.lib);
    let _ = writeln!(s, "* Ports: VBB the isolated p-well, VDD (the deep n-well, bit lines, the storage node at 1), VSS.");
    let _ = writeln!(s, "* Its leakage is pA at 27 C: ngspice's default gmin (1e-12 S across each junction, times m) adds");
    let _ = writeln!(s, "* about 1.4 nA at VBB = 0; decks that weigh the leakage set .option gmin=1e-15 or lower.\n");
    let _ = writeln!(s, ".subckt {SUBCKT} VBB VDD VSS");
    let _ = writeln!(s, "* Devices: every device whose bulk is VBB in {}", ext.display());
    let _ = writeln!(s, "* (Magic's LVS extraction of the generated {ROWS}x{COLS} array, flow/magic_ext.tcl, flattened): {} nfets,", l.devices);
    let _ = writeln!(s, "* S/D junctions {:.2} um2 and {:.2} um in all (sum of ad+as and pd+ps).", l.sd_area, l.sd_perim);
    let _ = writeln!(s, "* Hold: word lines on VSS, BL = BLB = VDD, a checkerboard of {} cells ({} hold 1, {} hold 0);", l.cells, l.ones, l.cells - l.ones);
    let _ = writeln!(s, "* each cell's storage node at VDD is the net QH, the one at VSS the net QL. Both are tied to the");
    let _ = writeln!(s, "* supplies, as WL and BL are: the model has no internal state.");
    for (net, to) in [(Role::Wl, "VSS"), (Role::Bl, "VDD"), (Role::Qh, "VDD"), (Role::Ql, "VSS")] {
        let _ = writeln!(s, "V{} {} {to} 0", net.net().to_ascii_lowercase(), net.net());
    }
    let _ = writeln!(s, "* Identical devices (model, sizes, junctions, and the role of d/g/s; d and s oriented one way) merged:");
    let _ = writeln!(s, "* m= is ngspice's instance multiplier, passed to the device inside the kit's subcircuit (its mult= is");
    let _ = writeln!(s, "* not: the kit's nfet uses mult only for mismatch).");
    for (i, m) in l.merged.iter().enumerate() {
        let p: Vec<String> = m.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
        let _ = writeln!(s, "* {} of the {} devices: d on {}, g on {}, s on {}", m.m, l.devices, m.d.net(), m.g.net(), m.s.net());
        let _ = writeln!(s, "Xm{i} {} {} {} VBB {} {} m={}", m.d.net(), m.g.net(), m.s.net(), m.model, p.join(" "), m.m);
    }
    let _ = writeln!(s, "* The p-well to deep n-well junction, anode VBB, cathode the deep n-well on VDD: area {:.4} um2,", j.area);
    let _ = writeln!(s, "* perimeter {:.4} um, in {} pieces; {}.", j.perim, j.pieces, j.source);
    let _ = writeln!(s, "* The kit's pw2dn without its series resistance (the combined library's {} has", k.models.diode_pw2dn);
    let _ = writeln!(s, "* rs = 900e-12 ohm um2: an internal node at area/rs = 3.5e12 S that double precision cannot resolve");
    let _ = writeln!(s, "* against the well's other conductances, so a transient's operating point fails or the well carries");
    let _ = writeln!(s, "* a phantom uA current). Its cj and cjsw multipliers are bound to the combined library's corner");
    let _ = writeln!(s, "* parameters (the combined model's own cj, cjsw); bv is 16.38 V at every corner (no effect below 2 V).");
    let _ = writeln!(s, ".include {}", n.file.display());
    for (k, v) in &n.params {
        let _ = writeln!(s, ".param {k} = {v}");
    }
    let _ = writeln!(s, "Dpw VBB VDD {} area={:.4} pj={:.4}", n.model, j.area, j.perim);
    let _ = writeln!(s, ".ends {SUBCKT}");
    s
}

#[cfg(test)]
mod tests {
    //! They run Magic and ngspice (a few seconds each), one tool at a time whatever the test
    //! threads: one core.

    use super::*;
    use crate::analysis::run;
    use std::sync::{Mutex, OnceLock};
    use std::time::Instant;

    /// The hand analysis' "C array" of the 16x16 well at tt 27 C, F, at VBB = 0 and -0.4 V,
    /// and its leakage at -0.4 V, tt 100 C, A (reports/hand_analysis.md, "Well load").
    const HAND_C: [f64; 2] = [2.38e-12, 2.14e-12];
    const HAND_I_100: f64 = 2.47e-9;

    /// One Magic or ngspice run at a time.
    static TOOL: Mutex<()> = Mutex::new(());

    fn kit() -> &'static Kit {
        crate::kit::lookup("sky130A").expect("the kit")
    }

    fn lib() -> PathBuf {
        kit_root(kit()).expect("the kit's root").join(kit().models.lib)
    }

    struct Built {
        work: PathBuf,
        spice: PathBuf,
        text: String,
        devs: Vec<Dev>,
        load: Load,
    }

    /// `write` once for every test, in `build/well_load_test` (made anew each run, kept for
    /// inspection; build/ is the repository's ignored output folder).
    fn built() -> &'static Built {
        static B: OnceLock<Result<Built, String>> = OnceLock::new();
        let b = B.get_or_init(|| {
            let work = repo_root().join("build/well_load_test");
            let _ = fs::remove_dir_all(&work);
            let t = Instant::now();
            let spice = {
                let _one = TOOL.lock().unwrap_or_else(|e| e.into_inner());
                write(kit(), &work)?
            };
            println!("well_load: views, extraction and reduction in {:.1} s", t.elapsed().as_secs_f64());
            let text = fs::read_to_string(&spice).map_err(|e| e.to_string())?;
            let devs = flatten(&fs::read_to_string(work.join("ext/array.ext.spice")).map_err(|e| e.to_string())?, "array")?;
            let load = reduce(kit(), &devs, ROWS, COLS)?;
            Ok(Built { work, spice, text, devs, load })
        });
        b.as_ref().unwrap_or_else(|e| panic!("{e}"))
    }

    /// Run one deck in `work/<name>/`; its result lines (or the failure) and the wall time.
    fn sim(name: &str, deck: &str) -> (Result<Vec<Vec<String>>, String>, f64) {
        let _one = TOOL.lock().unwrap_or_else(|e| e.into_inner());
        let t = Instant::now();
        let r = run::run_decks(&built().work, &[(name.to_string(), deck.to_string())], 1).and_then(|d| run::results(&d[0]));
        (r, t.elapsed().as_secs_f64())
    }

    fn close(a: f64, b: f64, rel: f64) -> bool {
        (a - b).abs() <= rel * b.abs()
    }

    #[test]
    fn flatten_expands_subcircuits_and_keeps_continuations() {
        let text = "* c\n.subckt cell A B VBB\nX0 A n1 B VBB nfet ad=1 as=2\n+ w=3 l=4\n.ends\n.subckt top P Q VBB\nXc1 P Q VBB cell\nXc2 Q P VBB cell\n.ends\n";
        let d = flatten(text, "top").unwrap();
        assert_eq!(d.len(), 2);
        assert_eq!(d[0].nodes, ["P", "Xc1/n1", "Q", "VBB"]);
        assert_eq!(d[1].nodes, ["Q", "Xc2/n1", "P", "VBB"]);
        assert_eq!(d[0].name, "Xc1/X0");
        assert_eq!((d[0].model.as_str(), d[0].param("l")), ("nfet", Some("4")));
        assert!(flatten(text, "none").unwrap_err().contains("no subcircuit 'none'"));
    }

    /// (a) Every nfet of the extracted array sits on VBB (4 a cell), and they merge into the
    /// cell's four hold-state devices, each m = 256; their junctions are the schematic's.
    #[test]
    fn extracted_nfets_on_vbb_merge_into_four_hold_devices() {
        let (b, k) = (built(), kit());
        let l = &b.load;
        println!("{}: {} devices on VBB, {} cells ({} hold 1), merged into {}:", b.spice.display(), l.devices, l.cells, l.ones, l.merged.len());
        for m in &l.merged {
            println!("  m={} d={:?} g={:?} s={:?} {:?}", m.m, m.d, m.g, m.s, m.params);
        }
        let n = ROWS * COLS;
        assert_eq!(l.devices, 4 * n, "nfets on VBB");
        assert_eq!((l.cells, l.ones), (n, n / 2), "cells and the checkerboard's ones");
        assert_eq!(l.merged.len(), 4, "the cell's two pass gates and two pull-downs");
        assert!(l.merged.iter().all(|m| m.m == n));
        // one pass gate between QH and a bit line, one between a bit line and QL; the
        // pull-down that is on (gate QH) and the one that is off (source on QH)
        let has = |d: Role, g: Role, s: Role| l.merged.iter().any(|m| [(m.d, m.s), (m.s, m.d)].contains(&(d, s)) && m.g == g);
        assert!(has(Role::Qh, Role::Wl, Role::Bl) && has(Role::Ql, Role::Wl, Role::Bl), "pass gates");
        assert!(has(Role::Ql, Role::Qh, Role::Vss) && has(Role::Qh, Role::Ql, Role::Vss), "pull-downs");
        let (sn, sa, sp) = well::nfet_junctions(k, ROWS, COLS).unwrap();
        println!("  S/D junctions: extracted {:.2} um2 {:.2} um, schematic {sa:.2} um2 {sp:.2} um ({sn} nfets)", l.sd_area, l.sd_perim);
        assert_eq!(sn, l.devices);
        assert!(close(l.sd_area, sa, 0.01) && close(l.sd_perim, sp, 0.01));
        // the pw2dn junction: Magic draws none, the layout's p-well stands in
        assert!(b.devs.iter().all(|d| d.model != k.models.diode_pw2dn));
        let pw = well::pwell(k, ROWS, COLS).unwrap();
        println!("  p-well: {:.2} um2, {:.2} um, {} strips", pw.area, pw.perim, pw.pieces);
        assert!(b.text.contains(&format!("area={:.4} pj={:.4}", pw.area, pw.perim)), "{}", b.text);
        assert!(b.text.contains(&format!(".subckt {SUBCKT} VBB VDD VSS")) && b.text.contains(&format!("m={n}")));
    }

    /// The diode lines of the written subcircuit, alone in a subcircuit `pw_only VBB VDD`.
    fn pw_only(text: &str) -> String {
        let lines: Vec<&str> = text.lines().filter(|l| l.starts_with(".include") || l.starts_with(".param") || l.starts_with("Dpw")).collect();
        assert_eq!(lines.len(), 4, "the diode's lines:\n{text}");
        format!(".subckt pw_only VBB VDD\n{}\n.ends\n", lines.join("\n"))
    }

    /// The AC and operating-point deck at `section`: the well load at VBB = 0 and -0.4 V, the
    /// combined library's own pw2dn with the same area and perimeter (read at its cathode:
    /// its VBB-side branch current is unresolved) beside the subcircuit's diode alone, and an
    /// nfet with m=1, m=256 and mult=256; at 27 and 100 C. Currents are into the well, A;
    /// capacitances from the 1 MHz AC current, F.
    fn ac_deck(section: &str) -> String {
        let (b, k) = (built(), kit());
        let pw = well::pwell(k, ROWS, COLS).unwrap();
        let mut s = format!("* well_load16: capacitance and leakage, {section}\n{}\n.include {}\n", run::lib_line(&lib(), section), b.spice.display());
        s += &pw_only(&b.text);
        s += ".option gmin=1e-18\nVdd vdd 0 1.2\n";
        for (i, v) in ["0", "-0.4"].iter().enumerate() {
            let _ = writeln!(s, "Vw{i} w{i} 0 dc {v} ac 1\nXw{i} w{i} vdd 0 {SUBCKT}");
            let _ = writeln!(s, "Vka{i} ka{i} 0 {v}\nVkc{i} kc{i} 0 dc 1.2 ac 1\nXk{i} ka{i} kc{i} {} area={} perim={}", k.models.diode_pw2dn, pw.area, pw.perim);
            let _ = writeln!(s, "Vn{i} n{i} 0 dc {v} ac 1\nXn{i} n{i} vdd pw_only");
        }
        for (i, m) in ["m=1", "m=256", "mult=256"].iter().enumerate() {
            let _ = writeln!(s, "Vf{i} f{i} 0 dc -0.4 ac 1\nXf{i} vdd 0 vdd f{i} {} w=0.42 l=0.35 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 {m}", k.models.nfet_lvt);
        }
        s += ".control\nset num_threads=1\necho \"# results\" > results.txt\nforeach t 27 100\n  option temp=$t\n  op\n";
        let ids = ["vw0", "vw1", "vkc0", "vkc1", "vn0", "vn1", "vf0", "vf1", "vf2"];
        for (j, id) in ids.iter().enumerate() {
            // into the well: out of the well's source's + node; the kit diode's from its cathode
            let sign = if id.starts_with("vkc") { "-" } else { "" };
            let _ = writeln!(s, "  let i{j} = {sign}i({id})");
        }
        let _ = writeln!(s, "  echo \"i $t {}\" >> results.txt", (0..ids.len()).map(|j| format!("$&i{j}")).collect::<Vec<_>>().join(" "));
        s += "  ac lin 1 1e6 1e6\n";
        for (j, id) in ids.iter().enumerate() {
            let _ = writeln!(s, "  let c{j} = -imag(i({id}))/(2*pi*1e6)");
        }
        let _ = writeln!(s, "  echo \"c $t {}\" >> results.txt", (0..ids.len()).map(|j| format!("$&c{j}")).collect::<Vec<_>>().join(" "));
        s += "end\necho \"done\" >> results.txt\nquit\n.endc\n.end\n";
        s
    }

    /// (what, 27 C, 100 C) of an ac_deck run: each [well 0, well -0.4, kit diode 0, -0.4,
    /// subcircuit's diode 0, -0.4, nfet m=1, m=256, mult=256].
    fn ac_run(section: &str) -> [[[f64; 9]; 2]; 2] {
        let (r, secs) = sim(&format!("ac_{section}"), &ac_deck(section));
        let lines = r.unwrap_or_else(|e| panic!("{e}"));
        println!("ac deck at {section}: {secs:.1} s");
        let mut out = [[[0.0; 9]; 2]; 2];
        for (w, key) in ["i", "c"].iter().enumerate() {
            for (ti, t) in ["27", "100"].iter().enumerate() {
                let row = run::rows(&lines, key).find(|r| r[0] == *t).unwrap_or_else(|| panic!("no '{key} {t}' line"));
                for (j, v) in row[1..].iter().enumerate() {
                    out[w][ti][j] = v.parse().unwrap_or_else(|_| panic!("'{key} {t}': {v}"));
                }
            }
        }
        out
    }

    /// (b) The well's capacitance at tt 27 C is the hand analysis' within 15 %, its leakage at
    /// -0.4 V and 100 C too; the subcircuit's diode is the kit's combined pw2dn (capacitance
    /// and leakage), and m= multiplies the kit's nfet where mult= does not.
    #[test]
    fn capacitance_and_leakage_match_the_hand_analysis_at_tt() {
        let [i, c] = ac_run("tt");
        println!("tt 27 C: C(VBB=0) {:.4} pF (hand {:.2}), C(-0.4) {:.4} pF (hand {:.2})", c[0][0] * 1e12, HAND_C[0] * 1e12, c[0][1] * 1e12, HAND_C[1] * 1e12);
        println!("tt 27 C: I(-0.4) {:.4e} A; tt 100 C: I(0) {:.4e} A, I(-0.4) {:.4e} A (hand {HAND_I_100:e})", i[0][1], i[1][0], i[1][1]);
        println!("pw2dn alone, kit vs subcircuit: C27 {:.4e}/{:.4e} {:.4e}/{:.4e}, I100(-0.4) {:.4e}/{:.4e}", c[0][2], c[0][4], c[0][3], c[0][5], i[1][3], i[1][5]);
        for d in 0..2 {
            assert!(close(c[0][d], HAND_C[d], 0.15), "C at depth {d}: {} vs {}", c[0][d], HAND_C[d]);
        }
        assert!(close(i[1][1], HAND_I_100, 0.15), "leakage at -0.4 V, 100 C: {}", i[1][1]);
        diode_agrees(&i, &c);
        for t in 0..2 {
            println!("nfet m=1/m=256/mult=256 ({}): C {:.4e} {:.4e} {:.4e}, I {:.4e} {:.4e} {:.4e}", ["27", "100"][t], c[t][6], c[t][7], c[t][8], i[t][6], i[t][7], i[t][8]);
            // (gmin, 1e-18 S a junction, is per instance: 0.1 % of one nfet's current at 27 C)
            assert!(close(c[t][7], 256.0 * c[t][6], 1e-4) && close(i[t][7], 256.0 * i[t][6], 0.01), "m=256 multiplies");
            assert!(close(c[t][8], c[t][6], 1e-3), "mult=256 leaves one device");
        }
    }

    /// The subcircuit's diode against the combined library's, both depths: C at 27 and 100 C,
    /// and the leakage at 100 C (at 27 C both are below 0.1 pA).
    fn diode_agrees(i: &[[f64; 9]; 2], c: &[[f64; 9]; 2]) {
        for d in 0..2 {
            for (t, c) in c.iter().enumerate() {
                assert!(close(c[4 + d], c[2 + d], 1e-4), "pw2dn C, depth {d}, temp {t}: {} vs the kit's {}", c[4 + d], c[2 + d]);
            }
            assert!(close(i[1][4 + d], i[1][2 + d], 1e-3), "pw2dn leakage at 100 C, depth {d}: {} vs the kit's {}", i[1][4 + d], i[1][2 + d]);
        }
    }

    /// The multipliers' binding holds off tt, where they are not 1: at ss.
    #[test]
    fn diode_is_the_combined_pw2dn_at_ss() {
        let [i, c] = ac_run("ss");
        println!("ss: C(0) {:.4} pF, C(-0.4) {:.4} pF; pw2dn C kit {:.4e} subcircuit {:.4e}", c[0][0] * 1e12, c[0][1] * 1e12, c[0][2], c[0][4]);
        diode_agrees(&i, &c);
    }

    /// The transient bench: VBB from a source ramping 0 -> -0.4 V (0.1..1 us) through
    /// 100 kohm, a 4 pF decap, tran 1 ns to 5 us, KLU or not, gmin 1e-15 S as the hand
    /// analysis' pump decks; `load` is the well's element line.
    fn tran_deck(load: &str, klu: bool) -> String {
        let b = built();
        format!(
            "* well load charged through a resistor\n{}\n.include {}\n.option gmin=1e-15\n{}Vdd vdd 0 1.2\nVs src 0 pwl(0 0 0.1u 0 1u -0.4 5u -0.4)\nRs src vbb 100k\nCd vbb 0 4p\n{load}\n\
             .control\nset num_threads=1\necho \"# results\" > results.txt\ntran 1n 5u\nrusage time\nwrdata tran.txt v(vbb)\n\
             let n = length(time)\necho \"tran $&n\" >> results.txt\necho \"done\" >> results.txt\nquit\n.endc\n.end\n",
            run::lib_line(&lib(), "tt"),
            b.spice.display(),
            if klu { ".option klu\n" } else { "" }
        )
    }

    /// (c) 5 us of the well charged through a resistor: the run ends, the step never
    /// collapses, and VBB settles on the source (no current the junctions cannot carry).
    #[test]
    fn transient_through_a_resistor_does_not_stall() {
        let (r, secs) = sim("tran", &tran_deck(&format!("Xw vbb vdd 0 {SUBCKT}"), true));
        r.unwrap_or_else(|e| panic!("{e}"));
        let v = run::table(&built().work.join("tran"), "tran.txt").unwrap();
        let dt_min = v.windows(2).map(|w| w[1][0] - w[0][0]).fold(f64::INFINITY, f64::min);
        let (end, vmin) = (v.last().unwrap(), v.iter().map(|r| r[1]).fold(f64::INFINITY, f64::min));
        let log = fs::read_to_string(built().work.join("tran").join(crate::bench::pool::LOG_FILE)).unwrap_or_default();
        let analysis = log.lines().find(|l| l.contains("Total analysis time")).unwrap_or("(no analysis time in the log)");
        println!("tran: {secs:.1} s wall with the library's loading; ngspice: {}", analysis.trim());
        println!("tran: {} points, smallest step {dt_min:.3e} s, end {:.3e} s at {:.5} V, lowest {vmin:.5} V", v.len(), end[0], end[1]);
        assert!(close(end[0], 5e-6, 1e-6), "ended at {}", end[0]);
        assert!(v.len() < 20_000 && dt_min > 1e-12, "the step collapsed: {} points, smallest {dt_min:e} s", v.len());
        assert!((end[1] + 0.4).abs() < 2e-3 && vmin > -0.402, "VBB ends at {} V (lowest {vmin} V) under a -0.4 V source", end[1]);
    }

    /// The finding the subcircuit rests on: the combined library's pw2dn (rs = 900e-12 ohm
    /// um^2) alone in the same bench either fails or drives the well past its source. Should
    /// this fail, the kit's model carries a transient now and the substitution can go.
    #[test]
    fn combined_pw2dn_breaks_the_same_transient() {
        let (k, pw) = (kit(), well::pwell(kit(), ROWS, COLS).unwrap());
        let load = format!("Xd vbb vdd {} area={} perim={}", k.models.diode_pw2dn, pw.area, pw.perim);
        for klu in [true, false] {
            let name = format!("tran_kit_{}", if klu { "klu" } else { "sparse" });
            let (r, _) = sim(&name, &tran_deck(&load, klu));
            let end = r.ok().and_then(|_| run::table(&built().work.join(&name), "tran.txt").ok()).and_then(|v| v.last().map(|r| r[1]));
            println!("combined pw2dn, {name}: {}", end.map_or("no transient (the operating point fails)".into(), |v| format!("VBB ends at {v:.4} V under -0.4 V")));
            assert!(end.is_none_or(|v| (v + 0.4).abs() > 0.02), "{name}: the kit's pw2dn carried the transient (VBB {end:?})");
        }
    }
}
