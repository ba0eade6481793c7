//! The `corners` column of the table: the corner labels a row must be measured at, written as a
//! brace expression and expanded to a product.
//!
//! `{tt,ss,ff}_{-30,27,100}C_vbb{0,-0.4}` is 18 labels (`tt_-30C_vbb0`, `tt_-30C_vbb-0.4`, ...,
//! leftmost group slowest), `{tt,ss,ff}_100C` is 3, `layout` is 1. Braces nest
//! (`{tt,{ss,ff}_cold}`), and `{x}` is `x`. `-` means the corners are not fixed yet: any label, at
//! least one measurement.

/// The corners one row (each view of it) must be measured at.
#[derive(Clone, Debug, PartialEq)]
pub enum Corners {
    /// `-`: not fixed yet; any label, at least one measurement.
    Any,
    /// Every one of `labels` must be measured, and no other label; `expr` is the column's text.
    Set { expr: String, labels: Vec<String> },
}

/// Parse a `corners` cell: `-`, or a brace expression whose labels are all distinct.
pub fn parse(text: &str) -> Result<Corners, String> {
    if text == "-" {
        return Ok(Corners::Any);
    }
    let labels = expand(text).map_err(|e| format!("corners '{text}': {e}"))?;
    if let Some(dup) = labels.iter().enumerate().find(|(i, l)| labels[..*i].contains(l)).map(|(_, l)| l) {
        return Err(format!("corners '{text}': corner '{dup}' appears twice"));
    }
    Ok(Corners::Set { expr: text.to_string(), labels })
}

/// Expand a brace expression into its labels, in order. Errors name the column of the fault.
pub fn expand(expr: &str) -> Result<Vec<String>, String> {
    if expr.is_empty() {
        return Err("empty (write '-' when the corners are not fixed yet)".into());
    }
    let c: Vec<char> = expr.chars().collect();
    let mut pos = 0;
    let labels = sequence(&c, &mut pos, false)?;
    debug_assert_eq!(pos, c.len());
    Ok(labels)
}

/// Literal text and brace groups up to the end, or (inside braces) up to the next `,` or `}`;
/// the labels are the product of the parts.
fn sequence(c: &[char], pos: &mut usize, nested: bool) -> Result<Vec<String>, String> {
    let mut acc = vec![String::new()];
    while let Some(&ch) = c.get(*pos) {
        match ch {
            ',' | '}' if nested => break,
            ',' => return Err(format!("',' outside braces at column {}", *pos + 1)),
            '}' => return Err(format!("'}}' without its '{{' at column {}", *pos + 1)),
            '{' => {
                let alts = group(c, pos)?;
                acc = acc.iter().flat_map(|a| alts.iter().map(move |b| format!("{a}{b}"))).collect();
            }
            _ if ch.is_whitespace() => return Err(format!("blank at column {}", *pos + 1)),
            _ => {
                acc.iter_mut().for_each(|a| a.push(ch));
                *pos += 1;
            }
        }
    }
    Ok(acc)
}

/// One brace group, `pos` at its `{`: the labels of its comma-separated alternatives, in order.
fn group(c: &[char], pos: &mut usize) -> Result<Vec<String>, String> {
    let open = *pos;
    *pos += 1;
    let mut alts = Vec::new();
    loop {
        let start = *pos;
        let alt = sequence(c, pos, true)?;
        if *pos == start {
            return Err(format!("empty choice in the '{{' at column {} (at column {})", open + 1, start + 1));
        }
        alts.extend(alt);
        match c.get(*pos) {
            Some(',') => *pos += 1,
            Some('}') => {
                *pos += 1;
                return Ok(alts);
            }
            _ => return Err(format!("'{{' at column {} is never closed", open + 1)),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ex(s: &str) -> Vec<String> {
        expand(s).unwrap()
    }

    #[test]
    fn plain_label_is_one_corner() {
        assert_eq!(ex("layout"), ["layout"]);
    }

    #[test]
    fn product_of_groups_leftmost_slowest() {
        assert_eq!(ex("{tt,ss,ff}_100C"), ["tt_100C", "ss_100C", "ff_100C"]);
        let all = ex("{tt,ss,ff}_{-30,27,100}C_vbb{0,-0.4}");
        assert_eq!(all.len(), 18);
        assert_eq!(all[..3], ["tt_-30C_vbb0", "tt_-30C_vbb-0.4", "tt_27C_vbb0"]);
        assert_eq!(all[17], "ff_100C_vbb-0.4");
        assert_eq!(ex("{tt,ss,ff}_100C_vbb{0,-0.4}").len(), 6);
    }

    #[test]
    fn negative_numbers_one_element_braces_and_nesting() {
        assert_eq!(ex("vbb{-0.4}"), ["vbb-0.4"]);
        assert_eq!(ex("{tt}_{27}C"), ["tt_27C"]);
        assert_eq!(ex("{-30,-0.5e-3}"), ["-30", "-0.5e-3"]);
        assert_eq!(ex("{tt,{ss,ff}_cold}"), ["tt", "ss_cold", "ff_cold"]);
        assert_eq!(ex("{a{1,2},b}x"), ["a1x", "a2x", "bx"]);
        assert_eq!(ex("{{{x}}}"), ["x"]);
    }

    #[test]
    fn bad_syntax_is_an_error_naming_the_column() {
        for (bad, says) in [
            ("", "empty"),
            ("{tt,ss", "'{' at column 1 is never closed"),
            ("tt}", "'}' without its '{' at column 3"),
            ("tt,ss", "',' outside braces at column 3"),
            ("{tt,}", "empty choice in the '{' at column 1 (at column 5)"),
            ("{}", "empty choice"),
            ("x{a,{b}", "'{' at column 2 is never closed"),
            ("tt 27C", "blank at column 3"),
        ] {
            let e = expand(bad).unwrap_err();
            println!("corners '{bad}' -> error: {e}");
            assert!(e.contains(says), "'{bad}': {e}");
        }
    }

    #[test]
    fn dash_is_any_and_duplicates_are_refused() {
        assert_eq!(parse("-").unwrap(), Corners::Any);
        assert!(matches!(parse("layout").unwrap(), Corners::Set { labels, .. } if labels == ["layout"]));
        let e = parse("{tt,ss,tt}").unwrap_err();
        assert!(e.contains("'tt' appears twice") && e.contains("'{tt,ss,tt}'"), "{e}");
        assert!(parse("{a,b").unwrap_err().starts_with("corners '{a,b': "));
    }
}
