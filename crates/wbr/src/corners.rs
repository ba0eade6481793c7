//! Corners: the one committed file (spec/corners.tsv, compiled in) that says, for each named
//! corner, the model section, temperature, supply and the Magic extraction style that its
//! post-layout benches simulate.

use crate::spec::tsv;

const FILE: &str = include_str!("../../../spec/corners.tsv");

/// One corner of spec/corners.tsv.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    /// `<process>_<temp>C`, e.g. `ss_-30C`.
    pub name: String,
    /// Model section of the kit's library.
    pub section: String,
    pub temp: i32,
    pub vdd: f64,
    /// Magic extraction style, e.g. `ngspice(hrhc)`.
    pub rc: String,
}

impl Corner {
    /// The extraction style as a folder name: `nom`, `hrhc`, `lrlc`.
    pub fn rc_dir(&self) -> String {
        rc_dir(&self.rc)
    }
}

/// `ngspice()` -> `nom`, `ngspice(hrhc)` -> `hrhc`.
pub fn rc_dir(style: &str) -> String {
    match style.strip_prefix("ngspice(").and_then(|s| s.strip_suffix(')')) {
        Some("") => "nom".into(),
        Some(v) => v.into(),
        None => style.replace(['(', ')'], "_"),
    }
}

/// Parse a corner file's text.
pub fn parse(text: &str, what: &str) -> Result<Vec<Corner>, String> {
    let mut out: Vec<Corner> = vec![];
    for line in tsv::with_header(text, &["name", "section", "temp", "vdd", "rc"], what)? {
        let at = format!("{what}:{}", line.no);
        let f = &line.fields;
        if f.len() != 5 {
            return Err(format!("{at}: expected 5 tab-separated columns, found {}", f.len()));
        }
        let temp: i32 = f[2].parse().map_err(|_| format!("{at}: temperature '{}' is not a whole number", f[2]))?;
        let vdd: f64 = f[3].parse().ok().filter(|v: &f64| *v > 0.0 && *v < 2.0).ok_or_else(|| format!("{at}: vdd '{}' is not a supply in volts", f[3]))?;
        let c = Corner { name: f[0].into(), section: f[1].into(), temp, vdd, rc: f[4].into() };
        if c.name != format!("{}_{}C", c.section, c.temp) {
            return Err(format!("{at}: corner '{}' should be named {}_{}C", c.name, c.section, c.temp));
        }
        if out.iter().any(|o| o.name == c.name) {
            return Err(format!("{at}: corner '{}' appears twice", c.name));
        }
        out.push(c);
    }
    Ok(out)
}

/// Every corner of the committed file.
pub fn all() -> Vec<Corner> {
    parse(FILE, "spec/corners.tsv").expect("spec/corners.tsv parses (a unit test holds it)")
}

/// The corner of process `section` at `temp`; an error names what the file lacks.
pub fn find(section: &str, temp: i32) -> Result<Corner, String> {
    all().into_iter().find(|c| c.section == section && c.temp == temp).ok_or_else(|| {
        format!("no corner {section}_{temp}C in spec/corners.tsv (known: {})", all().iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(", "))
    })
}

/// Every extraction style some corner pairs with, as (folder, style), in file order.
pub fn rc_styles() -> Vec<(String, String)> {
    let mut v: Vec<(String, String)> = vec![];
    for c in all() {
        if !v.iter().any(|(_, s)| *s == c.rc) {
            v.push((c.rc_dir(), c.rc.clone()));
        }
    }
    v
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn one_supply_at_every_corner() {
        // the brief's generator rows are at VDD = 1.2 V; the benches read it from here once
        let c = all();
        assert!(!c.is_empty() && c.iter().all(|x| x.vdd == c[0].vdd), "spec/corners.tsv: one VDD at every corner");
        assert_eq!(c[0].vdd, 1.2, "the brief's VDD");
    }

    #[test]
    fn committed_file_pairs_ss_hrhc_ff_lrlc_tt_nominal() {
        let all = all();
        assert_eq!(all.len(), 15);
        for c in &all {
            let want = match c.section.as_str() {
                "ss" => "ngspice(hrhc)",
                "ff" => "ngspice(lrlc)",
                _ => "ngspice()",
            };
            assert_eq!(c.rc, want, "{}", c.name);
            assert_eq!(c.vdd, 1.2, "{}", c.name);
        }
        assert_eq!(rc_styles().iter().map(|(d, _)| d.as_str()).collect::<Vec<_>>(), ["nom", "hrhc", "lrlc"]);
        assert_eq!(find("ss", -30).unwrap().rc_dir(), "hrhc");
        assert!(find("ss", 85).unwrap_err().contains("ss_85C"));
    }

    #[test]
    fn bad_lines_are_named() {
        let h = "name\tsection\ttemp\tvdd\trc\n";
        assert!(parse(&format!("{h}tt_27C\ttt\t27\t1.2\tngspice()\ntt_27C\ttt\t27\t1.2\tngspice()\n"), "c").unwrap_err().contains("c:3"));
        assert!(parse(&format!("{h}tt_28C\ttt\t27\t1.2\tngspice()\n"), "c").unwrap_err().contains("tt_27C"));
        assert!(parse(&format!("{h}tt_27C\ttt\t27\t12\tngspice()\n"), "c").unwrap_err().contains("vdd"));
    }
}
