//! Level 2: the kit devices the next blocks need, each proven on a test cell the generator
//! draws itself: testres (R0 res_high_po, R1 res_xhigh_po) and testcap (C0 cap_mim_m3_1).
//! Each goes through both DRC decks, Magic's extraction and netgen LVS (the flow's scripts,
//! in the test's own folder), must be clean with the devices extracted by the kit's names and
//! sizes, and its values (R from the kit's sheet resistance, C from area and perimeter) must
//! be those the schematic states. Drawn one grid (5 nm) off, the resistor's length and the
//! capacitor's width must fail LVS as a property error naming the parameter.
//!
//! Also: the bit cell's source/drain geometry (ad, as, pd, ps) as the schematic writes it
//! against what Magic extracts from the 2x2 array.

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into())).join("sky130A")
}

fn read(p: &Path) -> String {
    std::fs::read_to_string(p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

/// The generic flow on `block` (make variables `vars`: a planted fault, the block's
/// parameters) in build/<name>: views, both DRC decks, Magic extraction with netgen LVS; with
/// `signoff`, the whole sign-off (extraction at every RC style, report, specification check),
/// as CI's check reads it. Returns the run folder.
fn flow(block: &str, vars: &[&str], name: &str, signoff: bool) -> PathBuf {
    let dir = common::run_dir(name);
    let (b, r) = (format!("BLOCK={block}"), format!("RUN={}", dir.display()));
    let mut args: Vec<&str> = if signoff { vec!["signoff"] } else { vec!["-k", "views", "drc_magic", "drc_klayout", "lvs"] };
    args.extend([b.as_str(), r.as_str()]);
    args.extend(vars);
    let (ok, out) = common::make(&args);
    assert!(ok || !signoff, "sign-off of {block} failed:\n{out}");
    dir
}

/// Both DRC decks clean.
fn assert_drc_clean(run: &Path, block: &str) {
    assert_eq!(common::value(run, &format!("{block}.drc_magic")), 0.0, "{block}: Magic DRC");
    assert_eq!(common::value(run, &format!("{block}.drc_klayout")), 0.0, "{block}: KLayout DRC");
}

/// A device line: (model, nodes, parameters).
type Dev = (String, Vec<String>, Vec<(String, f64)>);

/// Kit devices of a netlist's subcircuit `cell`, continuation lines joined.
fn devices(text: &str, cell: &str) -> Vec<Dev> {
    let mut out = vec![];
    let mut inside = false;
    let mut lines: Vec<String> = vec![];
    for l in text.lines() {
        match l.trim().strip_prefix('+') {
            Some(rest) => lines.last_mut().unwrap().push_str(rest),
            None => lines.push(l.trim().to_string()),
        }
    }
    for l in lines {
        let w: Vec<&str> = l.split_whitespace().collect();
        match w.first().map(|s| s.to_ascii_lowercase()) {
            Some(s) if s == ".subckt" => inside = w.get(1) == Some(&cell),
            Some(s) if s == ".ends" => inside = false,
            Some(s) if inside && s.starts_with('x') => {
                let params: Vec<(String, f64)> = w
                    .iter()
                    .filter_map(|t| t.split_once('='))
                    .map(|(k, v)| (k.to_string(), v.parse().unwrap_or_else(|_| panic!("parameter {k}={v}"))))
                    .collect();
                let pos: Vec<&str> = w[1..].iter().filter(|t| !t.contains('=')).copied().collect();
                let (model, nodes) = pos.split_last().unwrap();
                out.push((model.to_string(), nodes.iter().map(|s| s.to_string()).collect(), params));
            }
            _ => {}
        }
    }
    out
}

fn param(p: &[(String, f64)], name: &str) -> f64 {
    p.iter().find(|(k, _)| k == name).unwrap_or_else(|| panic!("no parameter {name} in {p:?}")).1
}

/// A `name=value` from the schematic's comment line of device `dev` (`* R0 body_ohms=...`).
fn noted(spice: &str, dev: &str, name: &str) -> f64 {
    let line = spice.lines().find(|l| l.starts_with(&format!("* {dev} "))).unwrap_or_else(|| panic!("no note on {dev}"));
    let v = line.split_whitespace().find_map(|t| t.strip_prefix(&format!("{name}="))).unwrap_or_else(|| panic!("{line}"));
    v.parse().unwrap()
}

/// A number the kit's model files set: the first `name = {value...` or `name = value`.
fn kit_param(file: &str, name: &str) -> f64 {
    let text = read(&pdk().join("libs.tech/combined").join(file));
    let line = text.lines().find(|l| l.contains(name) && l.contains('=')).unwrap_or_else(|| panic!("{name} not in {file}"));
    let v = line.split_once('=').unwrap().1.trim().trim_start_matches('{');
    let end = v.find(|c: char| !(c.is_ascii_digit() || ".eE-".contains(c))).unwrap_or(v.len());
    v[..end].parse().unwrap_or_else(|_| panic!("{line}"))
}

/// The property error netgen reported (its line with `delta=`), and the parameter it names.
fn property_error(run: &Path) -> (String, String) {
    let rpt = read(&run.join("lvs/lvs.rpt"));
    assert!(rpt.contains("The following cells had property errors:"), "not reported as a property error");
    let line = rpt.lines().find(|l| l.contains("delta=")).expect("a property line with its delta").trim().to_string();
    let param = line.split_whitespace().next().unwrap().to_string();
    (line.split_whitespace().collect::<Vec<_>>().join(" "), param)
}

#[test]
fn resistors_sign_off_and_extract_at_their_drawn_size() {
    let run = flow("testres", &[], "testres", true);
    assert_drc_clean(&run, "testres");
    assert_eq!(common::value(&run, "testres.lvs"), 1.0, "testres: LVS (unique match, no property errors)");
    assert_eq!(common::value(&run, "testres.pins"), 1.0);
    let schem = read(&run.join("views/testres.spice"));
    let ext = devices(&read(&run.join("lvs/testres.ext.spice")), "testres");
    let sch = devices(&schem, "testres");
    assert_eq!(ext.len(), 2, "{ext:?}");
    for (dev, kind, rs_param) in [("R0", "high", "sw_sky130_fd_pr__res_high_po_rs"), ("R1", "xhigh", "sw_sky130_fd_pr__res_xhigh_po_rs")] {
        // the schematic's device, and the extracted one on the same nets
        let s = sch.iter().find(|d| d.0.contains(&format!("res_{kind}_po"))).unwrap();
        let e = ext.iter().find(|d| d.0 == s.0).unwrap_or_else(|| panic!("{dev}: Magic extracted no {} ({ext:?})", s.0));
        assert_eq!(e.1, s.1, "{dev}: nets");
        let (l_ext, l_sch) = (param(&e.2, "l"), param(&s.2, "l"));
        assert!((l_ext - l_sch).abs() < 1e-9, "{dev}: extracted l={l_ext} vs schematic l={l_sch}");
        // W from the fixed-width name (res_high_po_1p41 -> 1.41 um)
        let w: f64 = e.0.rsplit('_').next().unwrap().replace('p', ".").parse().unwrap();
        let rsheet = kit_param("continuous/parameters_res_nom.spice", rs_param);
        let r_ext = rsheet * l_ext / w;
        let r_sch = noted(&schem, dev, "body_ohms");
        println!("{dev}: extracted {} l={l_ext} um -> {r_ext:.1} ohm ({rsheet} ohm/sq x {:.3} sq); schematic states {r_sch:.1} ohm", e.0, l_ext / w);
        assert!((r_ext - r_sch).abs() <= 1e-6 * r_sch, "{dev}: {r_ext} vs {r_sch}");
    }
}

#[test]
fn capacitor_signs_off_and_extracts_at_its_drawn_size() {
    let run = flow("testcap", &[], "testcap", true);
    assert_drc_clean(&run, "testcap");
    assert_eq!(common::value(&run, "testcap.lvs"), 1.0, "testcap: LVS (unique match, no property errors)");
    assert_eq!(common::value(&run, "testcap.pins"), 1.0);
    let schem = read(&run.join("views/testcap.spice"));
    let ext = devices(&read(&run.join("lvs/testcap.ext.spice")), "testcap");
    let sch = devices(&schem, "testcap");
    assert_eq!(ext.len(), 1, "{ext:?}");
    let (e, s) = (&ext[0], &sch[0]);
    assert_eq!(e.0, "sky130_fd_pr__cap_mim_m3_1");
    assert_eq!(e.1, s.1, "C0: nets (top plate, bottom plate)");
    for p in ["w", "l"] {
        assert!((param(&e.2, p) - param(&s.2, p)).abs() < 1e-9, "C0: extracted {p}={} vs schematic {p}={}", param(&e.2, p), param(&s.2, p));
    }
    let ca = kit_param("rescap/res_typical__cap_typical__lin.spice", "camimc");
    let cp = kit_param("rescap/res_typical__cap_typical__lin.spice", "cpmimc");
    let (w, l) = (param(&e.2, "w"), param(&e.2, "l"));
    let c_ext = ca * w * l + cp * 2.0 * (w + l);
    let c_sch = noted(&schem, "C0", "farads");
    println!(
        "C0: extracted {} w={w} l={l} um -> {:.2} fF ({:.2} fF/um2 x {:.2} um2 + {:.2} fF/um x {:.2} um); schematic states {:.2} fF",
        e.0,
        c_ext * 1e15,
        ca * 1e15,
        w * l,
        cp * 1e15,
        2.0 * (w + l),
        c_sch * 1e15
    );
    assert!((c_ext - c_sch).abs() <= 1e-6 * c_sch, "C0: {c_ext} vs {c_sch}");
}

/// A planted size fault, on the block drawn with parameters `sets` (make variables), must
/// pass both DRC decks (so that only LVS can catch it) and fail LVS as a property error on
/// `param`, pins matched.
fn planted(block: &str, fault: &str, sets: &[&str], param: &str, drawn: &str, schematic: &str) {
    let f = format!("FAULT={fault}");
    let mut vars = vec![f.as_str()];
    vars.extend(sets);
    let name: String = sets.iter().map(|s| format!("_{}", s.to_lowercase().replace('=', "-"))).collect();
    let run = flow(block, &vars, &format!("t22_{block}{name}_fault-{fault}"), false);
    assert_drc_clean(&run, block);
    assert_eq!(common::value(&run, &format!("{block}.lvs")), 0.0, "LVS missed planted fault '{fault}'");
    assert_eq!(common::value(&run, &format!("{block}.pins")), 1.0, "pins are not what is wrong");
    let (line, named) = property_error(&run);
    assert_eq!(named, param, "{line}");
    assert!(line.contains(drawn) && line.contains(schematic), "{line}");
    println!("planted fault '{fault}': CAUGHT by LVS as a property error ({line})");
}

#[test]
fn resistor_one_grid_long_is_a_property_error() {
    // R0 is 14.1 um long: 5 nm is 0.035 %, inside the kit's own 1 % (flow/netgen_setup.tcl)
    planted("testres", "r0_long", &[], "l", "14.105", "14.1");
}

#[test]
fn capacitor_one_grid_wide_is_a_property_error() {
    // C0 is 6 um wide: 5 nm is 0.083 %
    planted("testcap", "c0_wide", &[], "w", "6.005", "6");
}

#[test]
fn longest_resistor_one_grid_long_is_a_property_error() {
    // R0 at the longest l_r0 the block takes, 100 um: 5 nm is 5e-5, past the setup's 1e-5
    // (its former 1e-4 passed this one)
    planted("testres", "r0_long", &["L_R0=100000"], "l", "100.005", "100");
}

/// (model, w, l, the two junctions as (area, perimeter), smaller first) of each transistor.
type Mos = (String, f64, f64, [(f64, f64); 2]);

fn mos(devs: &[Dev]) -> Vec<Mos> {
    let mut v: Vec<Mos> = devs
        .iter()
        .filter(|d| d.0.contains("fet"))
        .map(|(m, _, p)| {
            let mut j = [(param(p, "ad"), param(p, "pd")), (param(p, "as"), param(p, "ps"))];
            j.sort_by(|a, b| a.partial_cmp(b).unwrap());
            (m.clone(), param(p, "w"), param(p, "l"), j)
        })
        .collect();
    v.sort_by(|a, b| a.partial_cmp(b).unwrap());
    v
}

#[test]
fn bitcell_source_drain_geometry_is_what_magic_extracts() {
    let run = flow("array", &["ROWS=2", "COLS=2"], "t22_array_2x2", false);
    assert_drc_clean(&run, "array");
    // netgen's sky130A setup deletes ad/as/pd/ps of transistors before comparing: LVS stays
    // clean whatever they are, so the comparison below is the only check of them
    assert_eq!(common::value(&run, "array.lvs"), 1.0, "array: LVS");
    let ext = mos(&devices(&read(&run.join("lvs/array.ext.spice")), "bitcell"));
    let sch = mos(&devices(&read(&run.join("views/array.spice")), "bitcell"));
    assert_eq!(ext.len(), 6, "Magic's bitcell: {ext:?}");
    assert_eq!(sch.len(), 6);
    let close = |a: f64, b: f64| (a - b).abs() <= 0.01 * b.abs();
    for (e, s) in ext.iter().zip(&sch) {
        println!("{} w={} l={}: schematic (a, p) {:?}, extracted {:?}", s.0, s.1, s.2, s.3, e.3);
        assert_eq!((&e.0, e.1, e.2), (&s.0, s.1, s.2));
        for (je, js) in e.3.iter().zip(&s.3) {
            assert!(close(je.0, js.0) && close(je.1, js.1), "{}: extracted {:?} vs schematic {:?}", s.0, e.3, s.3);
        }
    }
}

/// OpenROAD reads each test cell's LEF over the kit's technology LEF, every pin on the layer
/// the generator drew it on (met3 and met4 for the capacitor, li1 and met1 for the resistors).
#[test]
fn test_cell_lefs_carry_each_pin_on_its_layer() {
    let tech = pdk().join("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef");
    let script = "read_lef $::env(TECH_LEF)\nread_lef $::env(BLOCK_LEF)\n\
        set m [[ord::get_db] findMaster $::env(NAME)]\n\
        foreach t [$m getMTerms] { foreach p [$t getMPins] { foreach b [$p getGeometry] { puts \"WBR_PIN [$t getName] [[$b getTechLayer] getName]\" } } }\n";
    for (block, want) in [("testres", vec!["A met1", "B met1", "M met1", "VSS li1"]), ("testcap", vec!["BOT met3", "TOP met4"])] {
        let d = common::run_dir(&format!("t22_lef_{block}"));
        let o = Command::new(common::wbr()).args(["gen", block, "--out"]).arg(&d).output().unwrap();
        assert!(o.status.success(), "{}", String::from_utf8_lossy(&o.stderr));
        std::fs::write(d.join("read_lef.tcl"), script).unwrap();
        let o = Command::new("timeout")
            .args(["300", "openroad", "-no_splash", "-no_init", "-exit", "read_lef.tcl"])
            .current_dir(&d)
            .env("TECH_LEF", &tech)
            .env("BLOCK_LEF", d.join(format!("{block}.lef")))
            .env("NAME", block)
            .output()
            .expect("openroad runs");
        let text = format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr));
        let complaints: Vec<&str> = text.lines().filter(|l| l.to_lowercase().contains("error") || l.to_lowercase().contains("warning")).collect();
        assert!(o.status.success() && complaints.is_empty(), "{block}: OpenROAD refused or warned:\n{text}");
        let mut got: Vec<&str> = text.lines().filter_map(|l| l.strip_prefix("WBR_PIN ")).collect();
        got.sort();
        println!("{block}.lef: pins {got:?}");
        assert_eq!(got, want, "{block}: pins and their layers");
    }
}
