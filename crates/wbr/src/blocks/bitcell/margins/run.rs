//! Running the decks: `jobs` worker threads take the folders in order, each one
//! `ngspice -b <deck>` in its folder, output to `ngspice.log`. (The same scheme as the array
//! benches' pool, `bench::pool::run_dirs`, which is private to `bench`.)

use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

pub const LOG_FILE: &str = "ngspice.log";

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

/// Run `deck` in every folder on `jobs` threads; the outcome of each, in order.
pub fn run_dirs(dirs: &[PathBuf], deck: &str, jobs: usize) -> Vec<Result<(), String>> {
    let next = AtomicUsize::new(0);
    let done = AtomicUsize::new(0);
    let out: Mutex<Vec<Option<Result<(), String>>>> = Mutex::new(vec![None; dirs.len()]);
    std::thread::scope(|scope| {
        for _ in 0..jobs.max(1).min(dirs.len()) {
            scope.spawn(|| {
                loop {
                    let i = next.fetch_add(1, Ordering::SeqCst);
                    let Some(dir) = dirs.get(i) else { break };
                    let r = simulate(dir, deck);
                    let k = done.fetch_add(1, Ordering::SeqCst) + 1;
                    if k % 10 == 0 || k == dirs.len() {
                        println!("  simulated {k} of {}", dirs.len());
                    }
                    out.lock().expect("no worker panics holding the lock")[i] = Some(r);
                }
            });
        }
    });
    out.into_inner().expect("workers are done").into_iter().map(|o| o.unwrap_or_else(|| Err("not run".into()))).collect()
}
