//! Benches: ngspice decks written per run folder, run in parallel, results to measure.tsv.

pub fn cmd(_args: &[String]) -> Result<(), String> {
    Err("bench: not yet written".into())
}
