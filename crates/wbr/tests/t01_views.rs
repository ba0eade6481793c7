//! Level 1: the views the generator writes. Two runs write the same bytes, and every LEF is
//! read by OpenROAD (over the kit's technology LEF) with the macro's name, class, size and
//! pins equal to what the generator drew.

mod common;
use std::path::{Path, PathBuf};
use std::process::Command;

const VIEWS: [&str; 3] = ["array.gds", "array.lef", "array.spice"];

/// A folder of this test's own, emptied.
fn tmp(name: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("wbr-t01-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn generate(rows: usize, cols: usize, out: &Path) {
    let o = Command::new(common::wbr())
        .args(["gen", "array", "--set", &format!("rows={rows}"), "--set", &format!("cols={cols}"), "--kit", "sky130A", "--out"])
        .arg(out)
        .output()
        .unwrap();
    assert!(o.status.success(), "wbr gen {rows}x{cols}: {}", String::from_utf8_lossy(&o.stderr));
}

#[test]
fn two_runs_write_the_same_bytes() {
    for (rows, cols) in [(2, 2), (3, 5)] {
        let d = tmp(&format!("same_{rows}x{cols}"));
        let (a, b) = (d.join("a"), d.join("b"));
        generate(rows, cols, &a);
        // GDS dates have a resolution of one second: let the clock move on between the runs
        std::thread::sleep(std::time::Duration::from_millis(1100));
        generate(rows, cols, &b);
        for v in VIEWS {
            let (x, y) = (std::fs::read(a.join(v)).unwrap(), std::fs::read(b.join(v)).unwrap());
            let first = x.iter().zip(&y).position(|(p, q)| p != q);
            println!("{rows}x{cols} {v}: {} and {} bytes, first difference at {first:?}", x.len(), y.len());
            assert!(x == y, "{rows}x{cols}: two runs wrote different {v} (first difference at byte {first:?})");
        }
        let _ = std::fs::remove_dir_all(&d);
    }
}

/// Width and height in nm of the outline (prBoundary, 235/4) drawn in the GDS top cell.
fn gds_outline(gds: &Path) -> (i64, i64) {
    let lib = gds21::GdsLibrary::load(gds).unwrap();
    let top = lib.structs.iter().find(|s| s.name == "array").expect("GDS has a top cell 'array'");
    let nm_per_unit = lib.units.db_unit() / 1e-9;
    let mut found = vec![];
    for e in &top.elems {
        let gds21::GdsElement::GdsBoundary(b) = e else { continue };
        if (b.layer, b.datatype) == (235, 4) {
            let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
            let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
            let w = xs.iter().max().unwrap() - xs.iter().min().unwrap();
            let h = ys.iter().max().unwrap() - ys.iter().min().unwrap();
            found.push(((w as f64 * nm_per_unit).round() as i64, (h as f64 * nm_per_unit).round() as i64));
        }
    }
    assert_eq!(found.len(), 1, "one prBoundary rectangle in the top cell, found {found:?}");
    found[0]
}

fn tech_lef() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let f = Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef");
    assert!(f.is_file(), "no technology LEF at {}", f.display());
    f
}

const READ_LEF_TCL: &str = r#"
read_lef $::env(TECH_LEF)
read_lef $::env(BLOCK_LEF)
set dbu [[[ord::get_db] getTech] getDbUnitsPerMicron]
foreach lib [[ord::get_db] getLibs] {
  foreach m [$lib getMasters] {
    set pins {}
    foreach t [$m getMTerms] { lappend pins [$t getName] }
    puts "WBR_MACRO [$m getName] [$m getType] [$m getWidth] [$m getHeight] $dbu [llength $pins]"
    puts "WBR_PINS [join $pins { }]"
  }
}
"#;

#[test]
fn openroad_reads_every_lef() {
    let tech = tech_lef();
    for (rows, cols) in [(2, 2), (3, 5), (16, 16)] {
        let d = tmp(&format!("openroad_{rows}x{cols}"));
        generate(rows, cols, &d);
        let (w_nm, h_nm) = gds_outline(&d.join("array.gds"));
        let script = d.join("read_lef.tcl");
        std::fs::write(&script, READ_LEF_TCL).unwrap();
        let o = Command::new("timeout")
            .args(["300", "openroad", "-no_splash", "-no_init", "-exit"])
            .arg(&script)
            .current_dir(&d)
            .env("TECH_LEF", &tech)
            .env("BLOCK_LEF", d.join("array.lef"))
            .output()
            .expect("openroad runs (is it on PATH?)");
        let text = format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr));
        let complaints: Vec<&str> = text.lines().filter(|l| { let l = l.to_lowercase(); l.contains("error") || l.contains("warning") }).collect();
        assert!(o.status.success() && complaints.is_empty(), "{rows}x{cols}: OpenROAD refused or warned about array.lef (exit {:?}):\n{text}", o.status.code());

        let macros: Vec<Vec<&str>> = text.lines().filter_map(|l| l.strip_prefix("WBR_MACRO ")).map(|l| l.split_whitespace().collect()).collect();
        assert_eq!(macros.len(), 1, "{rows}x{cols}: one macro expected from array.lef:\n{text}");
        let m = &macros[0];
        let num = |i: usize| -> i64 { m[i].parse().unwrap_or_else(|_| panic!("not a number: {}", m[i])) };
        let (name, class, w, h, dbu, npins) = (m[0], m[1], num(2), num(3), num(4), num(5));
        assert_eq!(1000 % dbu, 0, "DBU per micron {dbu} does not divide 1000");
        let (w_lef, h_lef) = (w * (1000 / dbu), h * (1000 / dbu));
        println!(
            "LEF {rows}x{cols}: OpenROAD reads macro {name} class {class}, {w_lef} x {h_lef} nm (GDS outline {w_nm} x {h_nm} nm), {npins} pins (expected {})",
            rows + 2 * cols + 3
        );
        assert_eq!(name, "array");
        assert_eq!(class, "BLOCK");
        assert_eq!((w_lef, h_lef), (w_nm, h_nm), "{rows}x{cols}: LEF size differs from the layout outline");
        assert_eq!(npins as usize, rows + 2 * cols + 3, "{rows}x{cols}: pin count");

        let got: Vec<&str> = text.lines().find_map(|l| l.strip_prefix("WBR_PINS ")).unwrap().split_whitespace().collect();
        let mut want: Vec<String> = (0..rows).map(|r| format!("WL[{r}]")).collect();
        for c in 0..cols {
            want.push(format!("BL[{c}]"));
            want.push(format!("BLB[{c}]"));
        }
        want.extend(["VDD", "VSS", "VBB"].map(String::from));
        let mut got: Vec<String> = got.iter().map(|s| s.to_string()).collect();
        got.sort();
        want.sort();
        assert_eq!(got, want, "{rows}x{cols}: pin names");
        let _ = std::fs::remove_dir_all(&d);
    }
}
