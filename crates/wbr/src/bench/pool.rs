//! Running decks: a fixed pool of worker threads takes decks in plan order, each one ngspice
//! process (`ngspice -b bench.spice`) in its run folder, stdout and stderr to `ngspice.log`.

use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

use super::Run;
use super::deck::DECK_FILE;

pub const LOG_FILE: &str = "ngspice.log";

/// Simulate one deck. Err if ngspice could not start or ended with an error status.
fn simulate(dir: &Path, deck: &str) -> Result<(), String> {
    let log = File::create(dir.join(LOG_FILE)).map_err(|e| format!("cannot create {LOG_FILE}: {e}"))?;
    let err = log.try_clone().map_err(|e| format!("cannot share {LOG_FILE}: {e}"))?;
    let status = Command::new("ngspice")
        .arg("-b")
        .arg(deck)
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log)
        .stderr(err)
        .status()
        .map_err(|e| format!("cannot start ngspice: {e}"))?;
    if status.success() { Ok(()) } else { Err(format!("ngspice ended with {status} (see {LOG_FILE})")) }
}

/// Run every deck on `jobs` threads; the outcome of each, in plan order.
pub fn run_all(runs: &[Run], jobs: usize) -> Vec<Result<(), String>> {
    let dirs: Vec<PathBuf> = runs.iter().map(|r| r.dir.clone()).collect();
    run_dirs(&dirs, DECK_FILE, jobs)
}

/// Run the deck named `deck` in each folder on `jobs` threads, printing progress (k of n).
pub fn run_dirs(runs: &[PathBuf], deck: &str, jobs: usize) -> Vec<Result<(), String>> {
    let done = AtomicUsize::new(0);
    let next = AtomicUsize::new(0);
    let outcomes: Mutex<Vec<Option<Result<(), String>>>> = Mutex::new(vec![None; runs.len()]);
    std::thread::scope(|scope| {
        for _ in 0..jobs.min(runs.len()) {
            scope.spawn(|| {
                loop {
                    let i = next.fetch_add(1, Ordering::SeqCst);
                    let Some(dir) = runs.get(i) else { break };
                    let r = simulate(dir, deck);
                    let k = done.fetch_add(1, Ordering::SeqCst) + 1;
                    if k % 10 == 0 || k == runs.len() {
                        println!("  simulated {k} of {}", runs.len());
                    }
                    outcomes.lock().expect("no worker panics holding the lock")[i] = Some(r);
                }
            });
        }
    });
    outcomes.into_inner().expect("workers are done").into_iter().map(|o| o.unwrap_or_else(|| Err("not run".into()))).collect()
}
