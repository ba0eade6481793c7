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

type Frozen = (String, String, String, String, String, String);

/// The milestone's decisions: (id, decision, op, limit, unit, reason) of spec/frozen.tsv's text.
fn frozen_rows(t: &str) -> Vec<Frozen> {
    t.lines()
        .filter(|l| !l.starts_with('#') && !l.trim().is_empty() && !l.starts_with("id\t"))
        .map(|l| {
            let f: Vec<&str> = l.split('\t').collect();
            let g = |i: usize| f.get(i).copied().unwrap_or("").to_string();
            (g(0), g(1), g(2), g(3), g(4), g(5))
        })
        .collect()
}

/// FNV-1a of the frozen rows' decisions and limits: the milestone froze these bytes.
fn digest(rows: &[Frozen]) -> u64 {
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
const FROZEN_DIGEST: u64 = 0x0a80_31e4_acb8_4608;

/// The nine rows of the brief's specification table against spec/table.tsv and the
/// milestone: a confirmed row is the brief's limit; a revised one moves it once, by 2x at most,
/// same operator and unit, with its reason; the table carries the frozen limit and prints the
/// brief's figure beside it; the frozen decisions have not changed since the milestone. The
/// lines it would print, or the first thing wrong.
fn milestone(brief: &str, table: &str, frozen: &[Frozen]) -> Result<Vec<String>, String> {
    let mut out = vec![];
    for l in brief.lines().filter(|l| l.starts_with("| ") && !l.starts_with("| id ")) {
        let f: Vec<&str> = l.trim_matches('|').split('|').map(str::trim).collect();
        if f.len() != 4 || !(f[3] == "binding" || f[3] == "stretch") {
            continue;
        }
        let (id, limit, kind) = (f[0], f[2], f[3]);
        let row = table.lines().find(|r| r.starts_with(&format!("{id}\t"))).ok_or(format!("brief row {id} not in spec/table.tsv"))?;
        let c: Vec<&str> = row.split('\t').collect();
        let (op, lim, unit) = brief_limit(limit);
        let fz = frozen.iter().find(|r| r.0 == id).ok_or(format!("brief row {id} has no milestone decision in spec/frozen.tsv"))?;
        if fz.5.split_whitespace().count() < 8 {
            return Err(format!("{id}: the milestone's reason is a sentence, not '{}'", fz.5));
        }
        if (c[2], c[3], c[4]) != (fz.2.as_str(), fz.3.as_str(), fz.4.as_str()) {
            return Err(format!("{id}: spec/table.tsv's limit {} {} {} is not the frozen {} {} {}", c[2], c[3], c[4], fz.2, fz.3, fz.4));
        }
        match fz.1.as_str() {
            "confirmed" if (fz.2.as_str(), fz.3.as_str(), fz.4.as_str()) != (op.as_str(), lim.as_str(), unit.as_str()) => {
                return Err(format!("{id}: confirmed, yet not the brief's '{limit}'"));
            }
            "confirmed" => {}
            "revised" => {
                if (fz.2.as_str(), fz.4.as_str()) != (op.as_str(), unit.as_str()) {
                    return Err(format!("{id}: a revision keeps the brief's operator and unit"));
                }
                if fz.3 == lim {
                    return Err(format!("{id}: marked revised but equal to the brief"));
                }
                let ends = |s: &str| -> Vec<f64> { s.split("..").map(|x| x.parse::<f64>().unwrap_or(f64::NAN)).collect() };
                for (a, b) in ends(&fz.3).iter().zip(ends(&lim)) {
                    let r = (a / b).abs();
                    if !((0.5..=2.0).contains(&r) && a.signum() == b.signum()) {
                        return Err(format!("{id}: revised {} from the brief's {lim}: more than 2x", fz.3));
                    }
                }
            }
            d => return Err(format!("{id}: decision '{d}' is neither confirmed nor revised")),
        }
        if c[5] != limit {
            return Err(format!("{id}: the table prints '{}' beside the row, not the brief's '{limit}'", c[5]));
        }
        if c[6] != kind {
            return Err(format!("{id}: kind {} against the brief's {kind}", c[6]));
        }
        out.push(format!("  brief row {id:<10} {limit:<20} -> table {} {} {} ({kind}, {}): {}", c[2], c[3], c[4], fz.1, fz.5));
    }
    if out.len() != 9 || frozen.len() != 9 {
        return Err(format!("the brief has nine rows, found {}; spec/frozen.tsv holds {}", out.len(), frozen.len()));
    }
    let d = digest(frozen);
    if d != FROZEN_DIGEST {
        return Err(format!("a frozen limit or decision changed after the milestone (digest {d:#018x})"));
    }
    Ok(out)
}

fn brief_and_table() -> (String, String, String) {
    let brief_path = common::root().join("../shared/BRIEF.md");
    let brief = std::fs::read_to_string(&brief_path).unwrap_or_else(|e| panic!("{}: {e} (the brief sits beside the repository)", brief_path.display()));
    let table = std::fs::read_to_string(common::root().join("spec/table.tsv")).unwrap();
    let frozen = std::fs::read_to_string(common::root().join("spec/frozen.tsv")).expect("spec/frozen.tsv");
    (brief, table, frozen)
}

fn brief_rows_agree() {
    let (brief, table, frozen) = brief_and_table();
    match milestone(&brief, &table, &frozen_rows(&frozen)) {
        Ok(lines) => lines.iter().for_each(|l| println!("{l}")),
        Err(e) => panic!("{e}"),
    }
}

/// The milestone's gates, each just past: a frozen limit moved in the table, a revision of
/// 2.1x, a reason too short, a decision changed in both files.
#[test]
fn milestone_gates_catch_changes_past_their_limits() {
    let (brief, table, frozen) = brief_and_table();
    let rows = frozen_rows(&frozen);
    milestone(&brief, &table, &rows).expect("the committed milestone holds");
    let line_row = |t: &str| t.lines().find(|l| l.starts_with("line\t")).unwrap().to_string();
    let moved = table.replace(&line_row(&table), &line_row(&table).replacen("\t<\t30\t", "\t<\t30.001\t", 1));
    let mut revised_far = rows.clone();
    let i = revised_far.iter().position(|r| r.0 == "line").unwrap();
    revised_far[i].1 = "revised".into();
    revised_far[i].3 = "63".into();
    let table_far = table.replace(&line_row(&table), &line_row(&table).replacen("\t<\t30\t", "\t<\t63\t", 1));
    let mut short = rows.clone();
    short[i].5 = "because".into();
    let mut within = rows.clone();
    within[i].1 = "revised".into();
    within[i].3 = "60".into();
    let table_within = table.replace(&line_row(&table), &line_row(&table).replacen("\t<\t30\t", "\t<\t60\t", 1));
    for (what, t, f, word) in [
        ("line's limit moved 30 -> 30.001 in the table only", &moved, &rows, "not the frozen"),
        ("line revised 30 -> 63 (2.1x)", &table_far, &revised_far, "more than 2x"),
        ("line's reason cut to one word", &table, &short, "sentence"),
        ("line revised 30 -> 60 (2x) in both files after the milestone", &table_within, &within, "changed after the milestone"),
    ] {
        let e = milestone(&brief, t, f).expect_err(what);
        assert!(e.contains(word), "{what}: {e}");
        println!("milestone just past: {what} -> CAUGHT ({e})");
    }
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
