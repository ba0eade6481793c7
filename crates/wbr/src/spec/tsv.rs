//! Plain TSV reading: `#` comment lines and blank lines skipped, first data line is the header.

/// One data line of a TSV file: its 1-based line number and its fields.
pub struct Line<'a> {
    pub no: usize,
    pub fields: Vec<&'a str>,
}

/// Split `text` into data lines (comments and blank lines dropped, fields trimmed).
pub fn lines(text: &str) -> Vec<Line<'_>> {
    text.lines()
        .enumerate()
        .filter(|(_, l)| !l.trim().is_empty() && !l.trim_start().starts_with('#'))
        .map(|(i, l)| Line { no: i + 1, fields: l.split('\t').map(str::trim).collect() })
        .collect()
}

/// Split off the header line and check that it starts with the `expected` column names.
pub fn with_header<'a>(
    text: &'a str,
    expected: &[&str],
    what: &str,
) -> Result<Vec<Line<'a>>, String> {
    let mut all = lines(text);
    if all.is_empty() {
        return Err(format!("{what}: no header line (expected: {})", expected.join(" ")));
    }
    let head = all.remove(0);
    let got = &head.fields[..head.fields.len().min(expected.len())];
    if got != expected {
        return Err(format!(
            "{what}:{}: header is '{}', expected it to start with '{}'",
            head.no,
            head.fields.join(" "),
            expected.join(" ")
        ));
    }
    Ok(all)
}
