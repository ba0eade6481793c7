//! Guard-ring check: every deep n-well is ringed by n-well across its whole edge, 
//! nwell.5a outside and nwell.6 inside (the ring that isolates the pumped p-well and ties
//! the deep n-well to VDD). Reads the GDS itself, so a ring lost anywhere between the
//! generator and the file is caught.

use crate::geom::Rect;
use crate::kit::{Kit, Layer};
use gds21::{GdsElement, GdsLibrary};
use std::collections::HashMap;

/// Flatten a cell's rectangles on one layer (instances are plain translations).
fn flat_rects(lib: &GdsLibrary, cell: &str, layer: Layer, dx: i64, dy: i64, out: &mut Vec<Rect>) {
    let by_name: HashMap<&str, _> = lib.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    let Some(s) = by_name.get(cell) else { return };
    for e in &s.elems {
        match e {
            GdsElement::GdsBoundary(b) if b.layer == layer.gds && b.datatype == layer.datatype => {
                let xs = b.xy.iter().map(|p| p.x as i64);
                let ys = b.xy.iter().map(|p| p.y as i64);
                let (x0, x1) = (xs.clone().min().unwrap(), xs.max().unwrap());
                let (y0, y1) = (ys.clone().min().unwrap(), ys.max().unwrap());
                out.push(Rect::new(x0 + dx, y0 + dy, x1 + dx, y1 + dy));
            }
            GdsElement::GdsStructRef(r) => flat_rects(lib, &r.name, layer, dx + r.xy.x as i64, dy + r.xy.y as i64, out),
            _ => {}
        }
    }
}

fn inside(rs: &[Rect], x: i64, y: i64) -> bool {
    rs.iter().any(|r| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1)
}

/// Points of the band around `d` (from `out` outside its edge to `inn` inside), every `step`.
fn band_points(d: &Rect, out: i64, inn: i64, step: i64) -> Vec<(i64, i64)> {
    let mut pts = vec![];
    let depths = [-out, -out / 2, 0, inn / 2, inn];
    for &t in &depths {
        let r = d.grow(-t, -t);
        let mut x = r.x0;
        while x <= r.x1 {
            pts.push((x, r.y0));
            pts.push((x, r.y1));
            x += step;
        }
        let mut y = r.y0;
        while y <= r.y1 {
            pts.push((r.x0, y));
            pts.push((r.x1, y));
            y += step;
        }
    }
    pts
}

/// Returns (ok, message).
pub fn check(k: &Kit, gds: &std::path::Path, top: &str) -> Result<(bool, String), String> {
    let lib = GdsLibrary::load(gds).map_err(|e| format!("cannot read {}: {e:?}", gds.display()))?;
    if !lib.structs.iter().any(|s| s.name == top) {
        return Err(format!("{} has no cell '{top}'", gds.display()));
    }
    let mut dn = vec![];
    flat_rects(&lib, top, k.layers.dnwell, 0, 0, &mut dn);
    let mut nw = vec![];
    flat_rects(&lib, top, k.layers.nwell, 0, 0, &mut nw);
    if dn.is_empty() {
        return Ok((false, "no deep n-well in the layout".into()));
    }
    let r = &k.rules;
    let mut missing = 0;
    let mut first = None;
    for d in &dn {
        for (x, y) in band_points(d, r.nwell_5a - k.grid, r.nwell_6 - k.grid, 100) {
            if !inside(&nw, x, y) {
                missing += 1;
                first.get_or_insert((x, y));
            }
        }
    }
    Ok(match first {
        None => (true, format!("{} deep n-well region(s), n-well ring present all round ({} nm out, {} nm in)", dn.len(), r.nwell_5a, r.nwell_6)),
        Some((x, y)) => (false, format!("n-well ring missing at {missing} sample points, first at ({:.3}, {:.3}) um", x as f64 / 1e3, y as f64 / 1e3)),
    })
}

/// `wbr guard <block> --gds FILE --out DIR [--kit KIT]`
pub fn cmd(args: &[String]) -> Result<(), String> {
    let block = args.first().ok_or("guard: missing block name")?;
    let f = crate::cli::Flags::parse(&args[1..], &["--gds", "--out", "--kit"])?;
    let k = crate::kit::lookup(f.get("--kit").unwrap_or("sky130A")).map_err(|e| e.to_string())?;
    let gds = std::path::PathBuf::from(f.need("--gds")?);
    let out = std::path::PathBuf::from(f.need("--out")?);
    let (ok, msg) = check(k, &gds, block)?;
    std::fs::create_dir_all(&out).map_err(|e| format!("cannot create {}: {e}", out.display()))?;
    std::fs::write(out.join("measure.tsv"), format!("{block}.guard\tlayout\t{}\n", ok as i32)).map_err(|e| e.to_string())?;
    println!("{}  guard ring: {msg}", if ok { "PASS" } else { "FAIL" });
    Ok(())
}
