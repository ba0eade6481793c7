//! Running an analysis part's decks: one folder a deck, `ngspice -b deck.spice` on the bench
//! pool, and a results file the deck's `.control` block writes (`echo "key value..." >>
//! results.txt`, ended by `done`).

use std::fs;
use std::path::{Path, PathBuf};

pub const DECK: &str = "deck.spice";
pub const RESULTS: &str = "results.txt";

/// The model-library line of a deck at `section`: `.lib <lib> <section>`.
pub fn lib_line(lib: &Path, section: &str) -> String {
    format!(".lib {} {section}", lib.display())
}

/// Write each (folder name, deck text) under `out` and run them on `jobs` threads; the folders,
/// in order, or the first failure naming its folder.
pub fn run_decks(out: &Path, decks: &[(String, String)], jobs: usize) -> Result<Vec<PathBuf>, String> {
    let mut dirs = vec![];
    for (name, text) in decks {
        let d = out.join(name);
        let _ = fs::remove_dir_all(&d);
        fs::create_dir_all(&d).map_err(|e| format!("cannot create {}: {e}", d.display()))?;
        fs::write(d.join(DECK), text).map_err(|e| format!("cannot write {}: {e}", d.join(DECK).display()))?;
        dirs.push(d);
    }
    let ran = crate::bench::pool::run_dirs(&dirs, DECK, jobs);
    for (d, r) in dirs.iter().zip(ran) {
        r.map_err(|e| format!("{}: {e}", d.display()))?;
        results(d)?;
    }
    Ok(dirs)
}

/// The run folder called `name` among those `run_decks` returned.
pub fn dir(dirs: &[PathBuf], name: &str) -> Result<PathBuf, String> {
    dirs.iter().find(|d| d.file_name().is_some_and(|f| f == name)).cloned().ok_or_else(|| format!("no run folder {name}"))
}

/// The result lines of a finished deck, as words; an error unless it reached `done`.
pub fn results(dir: &Path) -> Result<Vec<Vec<String>>, String> {
    let text = fs::read_to_string(dir.join(RESULTS)).map_err(|_| format!("{}: no {RESULTS} (see ngspice.log)", dir.display()))?;
    let lines: Vec<Vec<String>> = text.lines().filter(|l| !l.trim().is_empty() && !l.starts_with('#')).map(|l| l.split_whitespace().map(String::from).collect()).collect();
    if lines.last().and_then(|l| l.first()).map(String::as_str) != Some("done") {
        return Err(format!("{}: {RESULTS} is incomplete (see ngspice.log)", dir.display()));
    }
    Ok(lines)
}

/// The numbers after `key` on its result line.
pub fn values(lines: &[Vec<String>], key: &str) -> Option<Vec<f64>> {
    rows(lines, key).next()?.iter().map(|w| w.parse::<f64>().ok()).collect()
}

/// The words after `key` on every result line it starts, in order (a deck that echoes one
/// line a temperature or a case).
pub fn rows<'a>(lines: &'a [Vec<String>], key: &'a str) -> impl Iterator<Item = &'a [String]> {
    lines.iter().filter(move |l| l.first().map(String::as_str) == Some(key)).map(|l| &l[1..])
}

/// A vector a deck printed with `wrdata`-style lines `x y` into `file` (ngspice's `wrdata`
/// writes x y pairs, one a line, a header-less table).
pub fn table(dir: &Path, file: &str) -> Result<Vec<Vec<f64>>, String> {
    let text = fs::read_to_string(dir.join(file)).map_err(|e| format!("{}: {e}", dir.join(file).display()))?;
    Ok(text.lines().filter_map(|l| l.split_whitespace().map(|w| w.parse::<f64>().ok()).collect::<Option<Vec<f64>>>()).filter(|v| !v.is_empty()).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rows_and_values_read_the_lines_of_a_key() {
        let lines: Vec<Vec<String>> = ["leak -30 1e-9 2e-9", "res 27 1 2", "leak 100 3e-9 x", "done"].iter().map(|l| l.split_whitespace().map(String::from).collect()).collect();
        let leak: Vec<&[String]> = rows(&lines, "leak").collect();
        assert_eq!(leak.len(), 2);
        assert_eq!(leak[1], ["100", "3e-9", "x"]);
        assert_eq!(values(&lines, "leak"), Some(vec![-30.0, 1e-9, 2e-9]));
        assert_eq!(values(&lines, "res"), Some(vec![27.0, 1.0, 2.0]));
        assert_eq!(values(&lines, "cmp"), None);
        assert_eq!(rows(&lines, "cmp").count(), 0);
    }
}
