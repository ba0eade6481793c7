//! Measurements: every `measure.tsv` under a build folder, lines `id<TAB>corner<TAB>value`.

use std::path::{Path, PathBuf};

use super::tsv;

/// One measured value of one id at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Measurement {
    pub id: String,
    pub corner: String,
    pub value: f64,
    /// Where it came from (`file:line`), for error messages.
    pub origin: String,
}

/// Find every file named `measure.tsv` under `dir` (recursively), sorted for stable output.
pub fn find_files(dir: &Path) -> Result<Vec<PathBuf>, String> {
    let mut found = Vec::new();
    walk(dir, &mut found)?;
    found.sort();
    Ok(found)
}

fn walk(dir: &Path, found: &mut Vec<PathBuf>) -> Result<(), String> {
    let entries = std::fs::read_dir(dir).map_err(|e| format!("cannot read folder {}: {e}", dir.display()))?;
    for entry in entries {
        let path = entry.map_err(|e| format!("cannot read folder {}: {e}", dir.display()))?.path();
        if path.is_dir() {
            walk(&path, found)?;
        } else if path.file_name().is_some_and(|n| n == "measure.tsv") {
            found.push(path);
        }
    }
    Ok(())
}

/// Parse one measure file's text. A header line starting `id` is allowed and skipped.
pub fn parse(text: &str, what: &str) -> Result<Vec<Measurement>, String> {
    let mut out = Vec::new();
    for line in tsv::lines(text) {
        let f = &line.fields;
        let at = format!("{what}:{}", line.no);
        if f.first() == Some(&"id") {
            continue;
        }
        if f.len() != 3 {
            return Err(format!("{at}: expected 'id<TAB>corner<TAB>value', found {} fields", f.len()));
        }
        let value = f[2].parse::<f64>().map_err(|_| format!("{at}: value '{}' is not a number", f[2]))?;
        out.push(Measurement { id: f[0].into(), corner: f[1].into(), value, origin: at });
    }
    Ok(out)
}

/// Read every measure file under `dir`.
pub fn load(dir: &Path) -> Result<Vec<Measurement>, String> {
    if !dir.is_dir() {
        return Err(format!("build folder {} does not exist", dir.display()));
    }
    let mut all = Vec::new();
    for file in find_files(dir)? {
        let text = std::fs::read_to_string(&file).map_err(|e| format!("cannot read {}: {e}", file.display()))?;
        all.extend(parse(&text, &file.display().to_string())?);
    }
    Ok(all)
}
