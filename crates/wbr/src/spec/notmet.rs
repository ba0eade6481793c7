//! The not-yet-met list (`spec/not_yet_met.tsv`): `id<TAB>reason`.

use super::tsv;

/// One entry of the list.
#[derive(Clone, Debug)]
pub struct Entry {
    pub id: String,
    pub reason: String,
}

/// Parse the list's text. `what` names the file in error messages.
pub fn parse(text: &str, what: &str) -> Result<Vec<Entry>, String> {
    let mut out: Vec<Entry> = Vec::new();
    for line in tsv::with_header(text, &["id", "reason"], what)? {
        let at = format!("{what}:{}", line.no);
        let (id, reason) = match line.fields.as_slice() {
            [id, reason] if !reason.is_empty() => (id.to_string(), reason.to_string()),
            _ => return Err(format!("{at}: expected 'id<TAB>reason' with a reason")),
        };
        if out.iter().any(|e| e.id == id) {
            return Err(format!("{at}: '{id}' is listed twice"));
        }
        out.push(Entry { id, reason });
    }
    Ok(out)
}
