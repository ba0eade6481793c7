//! Level 2: the 2x2 array signed off end to end: both DRC decks, LVS, guard ring, RC
//! extraction, write-and-read and hold-leakage benches on the schematic and the extracted
//! netlist at tt/ss/ff x -30/27/100 C, then the specification check (which fails on any
//! binding row that misses and is not on spec/not_yet_met.tsv).

mod common;

#[test]
fn array_2x2_signoff() {
    let run = common::root().join("build/array_2x2");
    let _ = std::fs::remove_dir_all(&run);
    let (ok, out) = common::make(&["signoff", &format!("RUN={}", run.display())]);
    assert!(ok, "sign-off failed:\n{out}");
    assert!(out.contains("spec: PASS"));
    for (id, want) in [("array.drc_magic", 0.0), ("array.drc_klayout", 0.0), ("array.lvs", 1.0), ("array.guard", 1.0), ("array.pex", 1.0)] {
        assert_eq!(common::value(&run, id), want, "{id}");
    }
    let m = common::measures(&run);
    for view in ["pre", "post"] {
        let id = format!("array.wr_{view}");
        let corners: Vec<_> = m.iter().filter(|(i, _, _)| *i == id).collect();
        assert_eq!(corners.len(), 18, "{id}: 9 corners x 2 VBB expected, got {}", corners.len());
        assert!(corners.iter().all(|(_, _, v)| *v == 0.0), "{id} fails: {corners:?}");
        // every figure held against the second decks (wbr xcheck), which must all agree
        let x = std::fs::read_to_string(run.join(format!("xcheck/{view}/xcheck.tsv"))).expect("xcheck ran");
        let n = x.lines().skip(1).count();
        assert!(n > 40, "{view}: only {n} cross-checks");
        assert!(x.lines().skip(1).all(|l| l.contains("\tagree\t")), "{view}: a cross-check disagrees:\n{x}");
        println!("cross-checks {view}: {n} comparisons, all agree");
    }
}

/// spec/corners.tsv as (name, section, temp, vdd, rc style).
fn corner_file() -> Vec<(String, String, i32, f64, String)> {
    let t = std::fs::read_to_string(common::root().join("spec/corners.tsv")).unwrap();
    t.lines()
        .filter(|l| !l.starts_with('#') && !l.trim().is_empty() && !l.starts_with("name\t"))
        .map(|l| {
            let f: Vec<&str> = l.split('\t').collect();
            (f[0].into(), f[1].into(), f[2].parse().unwrap(), f[3].parse().unwrap(), f[4].into())
        })
        .collect()
}

/// `ngspice()` -> `nom`, `ngspice(hrhc)` -> `hrhc`: the folder pex/<dir>/ of a style.
fn rc_dir(style: &str) -> String {
    let v = style.trim_start_matches("ngspice(").trim_end_matches(')');
    if v.is_empty() { "nom".into() } else { v.into() }
}

/// The first word after `key` on a deck line starting with it (case kept).
fn deck_value<'a>(deck: &'a str, key: &str) -> Option<&'a str> {
    deck.lines().find(|l| l.starts_with(key)).and_then(|l| l.split_whitespace().nth(key.split_whitespace().count()))
}

/// What the flow used, read back from its own files: each deck's model section, temperature,
/// supply and (post-layout) the extraction it includes, and each extraction's style as Magic
/// reported it, all against spec/corners.tsv.
fn readback(run: &std::path::Path) {
    let corners = corner_file();
    println!("what the flow used, read back from its decks and logs (each held against spec/corners.tsv):");
    println!("  {:<9} {:<8} {:>5} {:>5}  {:<15} {:>5} {:>5}", "corner", "section", "temp", "VDD", "RC style", "decks", "post");
    let mut decks_seen = 0;
    for (name, section, temp, vdd, rc) in &corners {
        let mut n = 0;
        let mut post = 0;
        for dir in ["bench/pre", "bench/post", "xcheck/pre", "xcheck/post"] {
            let Ok(rd) = std::fs::read_dir(run.join(dir)) else { continue };
            for e in rd.flatten() {
                let folder = e.file_name().to_string_lossy().to_string();
                // folders are <kind>_<section>_<temp>C_vbb<v>
                if !folder.contains(&format!("_{name}_vbb")) {
                    continue;
                }
                let deck_file = if dir.starts_with("bench") { "bench.spice" } else { "xcheck.spice" };
                let deck = std::fs::read_to_string(e.path().join(deck_file)).unwrap();
                let lib = deck.lines().find(|l| l.starts_with(".lib ")).expect(".lib line");
                assert_eq!(lib.split_whitespace().nth(2), Some(section.as_str()), "{folder}: model section");
                assert_eq!(deck_value(&deck, ".temp").and_then(|t| t.parse::<i32>().ok()), Some(*temp), "{folder}: temperature");
                let v = deck.lines().find(|l| l.to_lowercase().starts_with("vdd vdd 0") || l.starts_with("vsupply vdd 0")).expect("supply line");
                assert_eq!(v.split_whitespace().nth(3).and_then(|x| x.parse::<f64>().ok()), Some(*vdd), "{folder}: VDD");
                let inc = deck.lines().find(|l| l.starts_with(".include ")).expect(".include line");
                if dir.ends_with("post") {
                    assert!(inc.contains(&format!("/pex/{}/", rc_dir(rc))), "{folder}: post-layout deck includes {inc}, not the {rc} extraction");
                    post += 1;
                } else {
                    assert!(inc.ends_with("views/array.spice"), "{folder}: pre-layout deck includes {inc}");
                }
                n += 1;
            }
        }
        decks_seen += n;
        if n > 0 {
            println!("  {name:<9} {section:<8} {temp:>5} {vdd:>5}  {rc:<15} {n:>5} {post:>5}");
        }
    }
    assert!(decks_seen >= 4 * 18 + 12, "only {decks_seen} decks read back");
    // each extraction's style, as Magic reported it in its log
    let styles: Vec<String> = corners.iter().map(|c| c.4.clone()).fold(vec![], |mut v, s| {
        if !v.contains(&s) {
            v.push(s);
        }
        v
    });
    for s in &styles {
        let log = std::fs::read_to_string(run.join(format!("pex/{}/magic.log", rc_dir(s)))).unwrap();
        assert!(log.contains(&format!("The current style is \"{s}\".")), "pex/{}: Magic did not report style {s}", rc_dir(s));
        println!("  extraction pex/{}/: Magic reports style {s}", rc_dir(s));
    }
}

/// A brief limit as (op, limit, unit): `±30 mV` -> (abs<=, 30, mV), `-0.4 to -1.2 mV/°C` ->
/// (range, -1.2..-0.4, mV/°C), `≤ 0.5x` -> (<=, 0.5, ratio), `< 2 µA` -> (<, 2, uA).
fn brief_limit(text: &str) -> (String, String, String) {
    let t = text.replace('µ', "u");
    if t == "measured" {
        return ("measured".into(), "-".into(), "um2".into());
    }
    if let Some(r) = t.strip_prefix('±') {
        let (v, u) = r.split_once(' ').unwrap();
        return ("abs<=".into(), v.into(), u.into());
    }
    if let Some((a, rest)) = t.split_once(" to ") {
        let (b, u) = rest.split_once(' ').unwrap();
        let (a, b): (f64, f64) = (a.parse().unwrap(), b.parse().unwrap());
        return ("range".into(), format!("{}..{}", a.min(b), a.max(b)), u.into());
    }
    for (sym, op) in [("≤ ", "<="), ("< ", "<"), ("≥ ", ">="), ("> ", ">")] {
        if let Some(r) = t.strip_prefix(sym) {
            if let Some(v) = r.strip_suffix('x') {
                return (op.into(), v.into(), "ratio".into());
            }
            let (v, u) = r.split_once(' ').unwrap();
            return (op.into(), v.into(), u.into());
        }
    }
    panic!("brief limit '{text}' not understood")
}

/// The milestone's decisions (spec/frozen.tsv): id -> (decision, op, limit, unit, reason).
fn frozen() -> Vec<(String, String, String, String, String, String)> {
    let t = std::fs::read_to_string(common::root().join("spec/frozen.tsv")).expect("spec/frozen.tsv");
    t.lines()
        .filter(|l| !l.starts_with('#') && !l.trim().is_empty() && !l.starts_with("id\t"))
        .map(|l| {
            let f: Vec<&str> = l.split('\t').collect();
            assert_eq!(f.len(), 6, "spec/frozen.tsv: id decision op limit unit reason: {l}");
            (f[0].into(), f[1].into(), f[2].into(), f[3].into(), f[4].into(), f[5].into())
        })
        .collect()
}

/// FNV-1a of the frozen rows' decisions and limits: the milestone froze these bytes.
fn digest(rows: &[(String, String, String, String, String, String)]) -> u64 {
    let mut h: u64 = 0xcbf29ce484222325;
    for r in rows {
        for b in format!("{}|{}|{}|{}|{}\n", r.0, r.1, r.2, r.3, r.4).bytes() {
            h ^= b as u64;
            h = h.wrapping_mul(0x100000001b3);
        }
    }
    h
}

/// What the milestone froze (issue 7): a limit changed later, in spec/frozen.tsv or in
/// spec/table.tsv, fails here.
const FROZEN_DIGEST: u64 = 0;

/// The nine rows of the brief's specification table against spec/table.tsv and the
/// milestone: a confirmed row is the brief's limit; a revised one moves it once, by 2x at most,
/// same operator and unit, with its reason; the table carries the frozen limit and prints the
/// brief's figure beside it; the frozen decisions have not changed since the milestone.
fn brief_rows_agree() {
    let brief_path = common::root().join("../shared/BRIEF.md");
    let brief = std::fs::read_to_string(&brief_path).unwrap_or_else(|e| panic!("{}: {e} (the brief sits beside the repository)", brief_path.display()));
    let table = std::fs::read_to_string(common::root().join("spec/table.tsv")).unwrap();
    let frozen = frozen();
    let mut n = 0;
    for l in brief.lines().filter(|l| l.starts_with("| ") && !l.starts_with("| id ")) {
        let f: Vec<&str> = l.trim_matches('|').split('|').map(str::trim).collect();
        if f.len() != 4 || !(f[3] == "binding" || f[3] == "stretch") {
            continue;
        }
        let (id, limit, kind) = (f[0], f[2], f[3]);
        let row = table.lines().find(|r| r.starts_with(&format!("{id}\t"))).unwrap_or_else(|| panic!("brief row {id} not in spec/table.tsv"));
        let c: Vec<&str> = row.split('\t').collect();
        let (op, lim, unit) = brief_limit(limit);
        let fz = frozen.iter().find(|r| r.0 == id).unwrap_or_else(|| panic!("brief row {id} has no milestone decision in spec/frozen.tsv"));
        assert!(fz.5.split_whitespace().count() >= 8, "{id}: the milestone's reason is a sentence, not '{}'", fz.5);
        assert_eq!((c[2], c[3], c[4]), (fz.2.as_str(), fz.3.as_str(), fz.4.as_str()), "{id}: spec/table.tsv's limit is not the frozen one");
        match fz.1.as_str() {
            "confirmed" => assert_eq!((fz.2.as_str(), fz.3.as_str(), fz.4.as_str()), (op.as_str(), lim.as_str(), unit.as_str()), "{id}: confirmed, yet not the brief's '{limit}'"),
            "revised" => {
                assert_eq!((fz.2.as_str(), fz.4.as_str()), (op.as_str(), unit.as_str()), "{id}: a revision keeps the brief's operator and unit");
                let ends = |s: &str| -> Vec<f64> { s.split("..").map(|x| x.parse::<f64>().unwrap()).collect() };
                for (a, b) in ends(&fz.3).iter().zip(ends(&lim)) {
                    let r = (a / b).abs();
                    assert!((0.5..=2.0).contains(&r) && a.signum() == b.signum(), "{id}: revised {} from the brief's {lim}: more than 2x", fz.3);
                }
                assert_ne!(fz.3, lim, "{id}: marked revised but equal to the brief");
            }
            d => panic!("{id}: decision '{d}' is neither confirmed nor revised"),
        }
        assert_eq!(c[5], limit, "{id}: the brief's figure printed beside the row");
        assert_eq!(c[6], kind, "{id}: kind");
        println!("  brief row {id:<10} {limit:<20} -> table {} {} {} ({kind}, {}): {}", c[2], c[3], c[4], fz.1, fz.5);
        n += 1;
    }
    assert_eq!(n, 9, "the brief's table has nine rows");
    assert_eq!(frozen.len(), 9, "spec/frozen.tsv holds the nine brief rows and nothing else");
    let d = digest(&frozen);
    println!("  milestone digest {d:#018x}");
    assert_eq!(d, FROZEN_DIGEST, "a frozen limit or decision changed after the milestone (digest {d:#018x})");
}

#[test]
fn flow_uses_the_corners_and_limits_of_the_specification() {
    // read back from the sign-off run of array_2x2_signoff (made here if that test has not run)
    let run = common::root().join("build/array_2x2");
    if !run.join("bench/post").is_dir() || !run.join("xcheck/post").is_dir() {
        let (ok, out) = common::make(&["signoff", &format!("RUN={}", run.display())]);
        assert!(ok, "sign-off failed:\n{out}");
    }
    readback(&run);
    println!("the brief's specification table against spec/table.tsv:");
    brief_rows_agree();
}
