//! The options' cost in cell margins: the bit cell's own margins bench
//! (`blocks::bitcell::margins::bench`, read SNM, hold SNM and write margin, each by two methods)
//! run on each variant's cell netlist, with a model library that adds the n-well-bias wrapper.
//!
//! Short form: the corners where the cells are weakest (the long form over all 45 points: read
//! SNM at sf, VBB 0; write margin at fs, VBB -0.5 V; at -30 or 100 °C as the option goes), at
//! both temperature extremes. Long form: all 45 points.

use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

use super::cells::{self, Variant};
use crate::analysis::Ctx;
use crate::blocks::bitcell::BITCELL;
use crate::blocks::bitcell::margins::report::TSV_FILE;
use crate::blocks::{BenchCtx, Block, Params};

/// A set of points of one bench call: name, corners, temperatures, VBBs.
type Set = (String, Vec<String>, Vec<i32>, &'static str);

fn sets(full: bool, corners: &[String]) -> Vec<Set> {
    if full {
        // a call per corner, so the calls share the jobs evenly
        corners.iter().map(|k| (k.clone(), vec![k.clone()], vec![-30, 27, 100], "0,-0.4,-0.5")).collect()
    } else {
        vec![("read".into(), vec!["sf".into()], vec![-30, 100], "0"), ("write".into(), vec!["fs".into()], vec![-30, 100], "-0.5")]
    }
}

/// The least of each figure over a variant's points: (value mV, point label).
#[derive(Clone, Debug, Default)]
pub struct Worst {
    pub read: Option<(f64, String)>,
    pub hold: Option<(f64, String)>,
    pub write: Option<(f64, String)>,
    pub points: usize,
    /// Figures whose two methods the bench found apart beyond its tolerance: point, figure,
    /// primary and second, mV (the primary is used).
    pub disagree: Vec<(String, String, f64, f64)>,
}

/// Fold the rows of a margins.tsv (`point figure primary_mV ...`) into `w`.
pub fn fold(w: &mut Worst, tsv: &str) -> Result<(), String> {
    let mut labels = std::collections::BTreeSet::new();
    for l in tsv.lines().skip(1).filter(|l| !l.trim().is_empty()) {
        let f: Vec<&str> = l.split('\t').collect();
        if f.len() < 3 {
            return Err(format!("{TSV_FILE}: short line '{l}'"));
        }
        let v: f64 = f[2].parse().map_err(|_| format!("{TSV_FILE}: '{}' is not a number", f[2]))?;
        if f.get(6) == Some(&"DISAGREE") {
            w.disagree.push((f[0].to_string(), f[1].to_string(), v, f.get(3).and_then(|x| x.parse().ok()).unwrap_or(f64::NAN)));
        }
        let slot = match f[1] {
            "read SNM" => &mut w.read,
            "hold SNM" => &mut w.hold,
            "write margin" => &mut w.write,
            other => return Err(format!("{TSV_FILE}: unknown figure '{other}'")),
        };
        if slot.as_ref().is_none_or(|(x, _)| v < *x) {
            *slot = Some((v, f[0].to_string()));
        }
        labels.insert(f[0].to_string());
    }
    w.points += labels.len();
    Ok(())
}

/// Run the margins of every variant; the worst figures of each, in `VARIANTS` order.
pub fn run(c: &Ctx) -> Result<Vec<Worst>, String> {
    let dir = c.out.join("margins");
    std::fs::create_dir_all(&dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    let lib = dir.join("models.lib");
    std::fs::write(&lib, cells::wrapper_lib(c.kit, &c.lib, &c.corners)).map_err(|e| format!("cannot write {}: {e}", lib.display()))?;
    let mut tasks: Vec<(usize, PathBuf, PathBuf, Set)> = vec![];
    for (i, v) in cells::VARIANTS.iter().enumerate() {
        let vd = dir.join(v.key);
        std::fs::create_dir_all(&vd).map_err(|e| format!("cannot create {}: {e}", vd.display()))?;
        let net = vd.join("bitcell.spice");
        std::fs::write(&net, netlist(c, v)?).map_err(|e| format!("cannot write {}: {e}", net.display()))?;
        for s in sets(c.full, &c.corners) {
            tasks.push((i, net.clone(), vd.join(&s.0), s));
        }
    }
    let params = Params::new("bitcell", BITCELL.params(), &[])?;
    let next = AtomicUsize::new(0);
    let worst: Mutex<Vec<Worst>> = Mutex::new(vec![Worst::default(); cells::VARIANTS.len()]);
    let errors: Mutex<Vec<String>> = Mutex::new(vec![]);
    std::thread::scope(|scope| {
        for _ in 0..c.jobs.min(tasks.len()) {
            scope.spawn(|| {
                loop {
                    let k = next.fetch_add(1, Ordering::SeqCst);
                    let Some((i, net, out, (_, corners, temps, vbbs))) = tasks.get(k) else { break };
                    let ctx = BenchCtx {
                        kit: c.kit,
                        params: params.clone(),
                        netlist: net.clone(),
                        pex: None,
                        view: "pre".into(),
                        out: out.clone(),
                        lib: lib.clone(),
                        corners: corners.clone(),
                        temps: temps.clone(),
                        jobs: 1,
                        opts: vec![("vbbs".into(), vbbs.to_string())],
                    };
                    // the bench fails when its two methods disagree, after writing its tables:
                    // the part reports the disagreement (`Worst::disagree`) and goes on
                    let ran = match crate::blocks::bitcell::margins::bench(&ctx) {
                        Err(e) if e.contains("disagree") => Ok(()),
                        r => r,
                    };
                    let r = ran.and_then(|()| read(out)).and_then(|t| fold(&mut worst.lock().expect("no panic holding the lock")[*i], &t));
                    if let Err(e) = r {
                        errors.lock().expect("no panic holding the lock").push(format!("margins of {}: {e}", out.display()));
                    }
                }
            });
        }
    });
    let errors = errors.into_inner().expect("workers are done");
    if let Some(e) = errors.first() {
        return Err(e.clone());
    }
    Ok(worst.into_inner().expect("workers are done"))
}

fn read(out: &Path) -> Result<String, String> {
    std::fs::read_to_string(out.join(TSV_FILE)).map_err(|e| format!("{}: {e}", out.join(TSV_FILE).display()))
}

fn netlist(c: &Ctx, v: &Variant) -> Result<String, String> {
    Ok(format!("* bit cell, {} (wbr analyse --part bias)\n\n{}", v.about, cells::subckt(c.kit, v, "bitcell")?.to_spice()))
}
