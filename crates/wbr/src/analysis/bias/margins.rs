//! The options' cost in cell margins: the bit cell's own margins bench
//! (`blocks::bitcell::margins::bench`, read SNM, hold SNM and write margin, each by two methods)
//! run on each variant's cell netlist, with a model library that adds the n-well-bias wrapper.
//!
//! Short form: the points where the brief's cell is weakest (bitcell report): read SNM at sf and
//! ff, 100 °C, VBB 0; write margin at fs, -30 °C, VBB -0.5 V. Long form: all 45 points.

use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

use super::cells::{self, Variant};
use crate::analysis::Ctx;
use crate::blocks::bitcell::BITCELL;
use crate::blocks::bitcell::margins::report::TSV_FILE;
use crate::blocks::{BenchCtx, Block, Params};

/// A set of points of one bench call: name, corners, temperatures, VBBs.
type Set = (&'static str, Vec<String>, Vec<i32>, &'static str);

fn sets(full: bool, corners: &[String]) -> Vec<Set> {
    if full {
        vec![("all", corners.to_vec(), vec![-30, 27, 100], "0,-0.4,-0.5")]
    } else {
        vec![("read", vec!["sf".into(), "ff".into()], vec![100], "0"), ("write", vec!["fs".into()], vec![-30], "-0.5")]
    }
}

/// The least of each figure over a variant's points: (value mV, point label).
#[derive(Clone, Debug, Default)]
pub struct Worst {
    pub read: Option<(f64, String)>,
    pub hold: Option<(f64, String)>,
    pub write: Option<(f64, String)>,
    pub points: usize,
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
            tasks.push((i, net.clone(), vd.join(s.0), s));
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
                    let r = crate::blocks::bitcell::margins::bench(&ctx).and_then(|()| read(out)).and_then(|t| fold(&mut worst.lock().expect("no panic holding the lock")[*i], &t));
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
