//! The well load: the array's isolated p-well as the generator draws it (the deep n-well's
//! inside less every n-well shape: the ring over its edge and each row's n-well, which run to
//! the ring and cut the p-well into one strip a row), and the nfet junctions in it, with the
//! drawn AD/AS/PD/PS the array's schematic writes. Decks: the kit's pw2dn diode with that area
//! and perimeter, and the bit cell in hold, at VBB = 0 and -0.4 V: capacitance (AC) and
//! leakage (operating point), at every corner and -30/27/100 °C.

use std::fmt::Write as _;

use super::pump::{control_end, control_start, header};
use crate::analysis::run::RESULTS as R;
use crate::blocks::array::{ArrayParams, layout, schematic};
use crate::blocks::bitcell;
use crate::geom::{Cell, Rect, Transform};
use crate::kit::{Kit, Layer};
use crate::netlist::Device;

/// Temperatures of the well and pump runs, °C.
pub const TEMPS: [i32; 3] = [-30, 27, 100];

/// Depths (-VBB, V) at which the well is measured.
pub const DEPTHS: [f64; 2] = [0.0, 0.4];

/// Columns the tile's well holds beyond the array's: the replica column (the brief puts the
/// replica cells in the same well) and one dummy column at the array's edge. An assumption
/// until the periphery is drawn; every other periphery block sits outside the biased well.
pub const TILE_EXTRA_COLS: usize = 2;

/// Area (um^2), perimeter (um) and number of separate pieces of a drawn region.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Region {
    pub area: f64,
    pub perim: f64,
    pub pieces: usize,
}

/// Rectangles of `layer` in cell `top`, every instance resolved by name in `cells`.
fn flat(cells: &[Cell], top: &str, layer: Layer, t: &Transform, out: &mut Vec<Rect>) {
    let Some(c) = cells.iter().find(|c| c.name == top) else { return };
    out.extend(c.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, r)| t.rect(r)));
    for i in &c.insts {
        flat(cells, &i.cell, layer, &t.then(&Transform::place(i.orient, i.x, i.y)), out);
    }
}

/// The part of `within` that no rectangle of `cover` covers: area, perimeter (every edge
/// against a covered part or the outside of `within`) and connected pieces. nm in, um out.
pub fn uncovered(within: Rect, cover: &[Rect]) -> Region {
    let clip: Vec<Rect> = cover
        .iter()
        .filter(|r| r.x0 < within.x1 && r.x1 > within.x0 && r.y0 < within.y1 && r.y1 > within.y0)
        .map(|r| Rect::new(r.x0.max(within.x0), r.y0.max(within.y0), r.x1.min(within.x1), r.y1.min(within.y1)))
        .collect();
    let edges = |f: &dyn Fn(&Rect) -> [i64; 2], w: [i64; 2]| {
        let mut v: Vec<i64> = clip.iter().flat_map(f).chain(w).collect();
        v.sort_unstable();
        v.dedup();
        v
    };
    let xs = edges(&|r| [r.x0, r.x1], [within.x0, within.x1]);
    let ys = edges(&|r| [r.y0, r.y1], [within.y0, within.y1]);
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);
    // a grid cell is free when its centre lies in no cover rectangle (doubled coordinates)
    let free: Vec<Vec<bool>> = (0..nx)
        .map(|i| {
            (0..ny)
                .map(|j| {
                    let (cx, cy) = (xs[i] + xs[i + 1], ys[j] + ys[j + 1]);
                    !clip.iter().any(|r| 2 * r.x0 < cx && cx < 2 * r.x1 && 2 * r.y0 < cy && cy < 2 * r.y1)
                })
                .collect()
        })
        .collect();
    let is_free = |i: isize, j: isize| i >= 0 && j >= 0 && (i as usize) < nx && (j as usize) < ny && free[i as usize][j as usize];
    let (mut area, mut perim) = (0i128, 0i128);
    for i in 0..nx {
        for j in 0..ny {
            if !free[i][j] {
                continue;
            }
            let (w, h) = ((xs[i + 1] - xs[i]) as i128, (ys[j + 1] - ys[j]) as i128);
            area += w * h;
            let (ii, jj) = (i as isize, j as isize);
            perim += h * (!is_free(ii - 1, jj) as i128 + !is_free(ii + 1, jj) as i128);
            perim += w * (!is_free(ii, jj - 1) as i128 + !is_free(ii, jj + 1) as i128);
        }
    }
    // pieces: flood fill over free grid cells
    let mut seen = vec![vec![false; ny]; nx];
    let mut pieces = 0;
    for i in 0..nx {
        for j in 0..ny {
            if !free[i][j] || seen[i][j] {
                continue;
            }
            pieces += 1;
            let mut stack = vec![(i, j)];
            seen[i][j] = true;
            while let Some((a, b)) = stack.pop() {
                for (da, db) in [(-1isize, 0isize), (1, 0), (0, -1), (0, 1)] {
                    let (na, nb) = (a as isize + da, b as isize + db);
                    if is_free(na, nb) && !seen[na as usize][nb as usize] {
                        seen[na as usize][nb as usize] = true;
                        stack.push((na as usize, nb as usize));
                    }
                }
            }
        }
    }
    Region { area: area as f64 / 1e6, perim: perim as f64 / 1e3, pieces }
}

/// The isolated p-well of a `rows` x `cols` array as drawn: inside the deep n-well, outside
/// every n-well shape.
pub fn pwell(k: &Kit, rows: usize, cols: usize) -> Result<Region, String> {
    let p = ArrayParams::new(rows, cols)?;
    let lay = layout::layout(k, &p, &p.cell);
    let mut nw = vec![];
    flat(&lay.cells, "array", k.layers.nwell, &Transform::IDENTITY, &mut nw);
    Ok(uncovered(lay.frame.dnwell, &nw))
}

/// The nfet source/drain junctions on VBB of a `rows` x `cols` array, from its schematic:
/// (devices, total area um^2, total perimeter um).
pub fn nfet_junctions(k: &Kit, rows: usize, cols: usize) -> Result<(usize, f64, f64), String> {
    let p = ArrayParams::new(rows, cols)?;
    let subs = schematic::schematic(k, &p);
    let find = |n: &str| subs.iter().find(|s| s.name == n).ok_or_else(|| format!("array schematic has no subcircuit {n}"));
    let (cell, top) = (find("bitcell")?, find("array")?);
    let inst = top.devices.iter().filter(|d| matches!(d, Device::Inst { cell, .. } if cell == "bitcell")).count();
    let (mut n, mut a, mut pr) = (0, 0i64, 0i64);
    for d in &cell.devices {
        if let Device::Mos { b, sd, .. } = d
            && b == "VBB"
        {
            let sd = sd.ok_or("an nfet on VBB without drawn source/drain geometry")?;
            n += 1;
            a += sd.ad + sd.as_;
            pr += sd.pd + sd.ps;
        }
    }
    Ok((n * inst, (a * inst as i64) as f64 / 1e6, (pr * inst as i64) as f64 / 1e3))
}

/// What the well decks need: the array's and the tile's p-well, and their cell counts.
#[derive(Clone, Debug)]
pub struct Geometry {
    pub array: Region,
    pub tile: Region,
    /// p-well added by one more column (16 x 16 less 16 x 15).
    pub per_col: Region,
    pub array_cells: usize,
    pub tile_cells: usize,
    /// nfets on VBB, their junction area (um^2) and perimeter (um), in the array.
    pub nfets: (usize, f64, f64),
    pub rows: usize,
    pub cols: usize,
}

pub fn geometry(k: &Kit, rows: usize, cols: usize) -> Result<Geometry, String> {
    let array = pwell(k, rows, cols)?;
    let less = pwell(k, rows, cols - 1)?;
    let per_col = Region { area: array.area - less.area, perim: array.perim - less.perim, pieces: 0 };
    let n = TILE_EXTRA_COLS as f64;
    let tile = Region { area: array.area + n * per_col.area, perim: array.perim + n * per_col.perim, pieces: array.pieces };
    Ok(Geometry { array, tile, per_col, array_cells: rows * cols, tile_cells: rows * (cols + TILE_EXTRA_COLS), nfets: nfet_junctions(k, rows, cols)?, rows, cols })
}

/// The bit cell as the generator writes it.
pub fn bitcell_spice(k: &Kit) -> String {
    bitcell::schematic::schematic(k, &bitcell::BitcellParams::default()).to_spice()
}

fn num(v: f64) -> String {
    format!("{v:.6}")
}

/// The well deck of one corner: pw2dn with the array's and the tile's p-well, and the bit
/// cell in hold, each at VBB = 0 and -0.4 V; at -30, 27 and 100 °C an operating point
/// (leakage) and a 1 MHz AC point (capacitance).
pub fn deck(k: &Kit, lib: &str, corner: &str, g: &Geometry, vdd: f64) -> String {
    let mut s = String::new();
    let what = format!(
        "well load, corner {corner}: the p-well to deep-n-well junction of the {}x{} array\n* and of the tile's well, and one bit cell's nfet junctions, at VBB = 0 and -0.4 V, VDD = {vdd} V.",
        g.rows, g.cols
    );
    header(&mut s, &what, lib);
    let _ = writeln!(s, "* leakage is pA: ngspice's default gmin (1e-12 S across every junction) would swamp it");
    let _ = writeln!(s, ".option gmin=1e-18\n.temp 27\n");
    let _ = writeln!(s, "*** the bit cell, as the array's schematic writes it (drawn ad/as/pd/ps)");
    s += &bitcell_spice(k);
    let _ = writeln!(s, "\n*** supplies: VDD on the deep n-well, the pull-ups and both bit lines; word line low (hold)");
    let _ = writeln!(s, "Vdd vdd 0 {vdd}\nVwl wl 0 0\n");
    // the kit's p-well to deep-n-well junction: anode the p-well, cathode the deep n-well;
    // `area` in um^2, `perim` in um
    let pw2dn = k.models.diode_pw2dn;
    let _ = writeln!(s, "*** p-well (anode) to deep n-well (cathode). The diode's current and its AC current are read at its");
    let _ = writeln!(s, "*** own DNW source: the model's tiny series resistance leaves the VBB source's branch current unresolved.");
    for (name, r) in [("a", g.array), ("t", g.tile)] {
        let what = if name == "a" { "array" } else { "tile" };
        let _ = writeln!(s, "* {what}: area {} um2, perimeter {} um", num(r.area), num(r.perim));
        for (i, x) in DEPTHS.iter().enumerate() {
            let _ = writeln!(s, "Vn{name}{i} n{name}{i} 0 dc {vdd} ac 1\nVp{name}{i} p{name}{i} 0 {}", -x);
            let _ = writeln!(s, "Xd{name}{i} p{name}{i} n{name}{i} {pw2dn} area={} perim={}", num(r.area), num(r.perim));
        }
    }
    let _ = writeln!(s, "\n*** one bit cell in hold (Q = 1, WL low, BL = BLB = VDD), body on its own VBB source (AC 1 V for C)");
    for (i, x) in DEPTHS.iter().enumerate() {
        let _ = writeln!(s, "Vc{i} c{i} 0 dc {} ac 1\nXc{i} vdd vdd wl vdd 0 c{i} bitcell", -x);
    }
    let _ = writeln!(s, ".nodeset {}", (0..DEPTHS.len()).map(|i| format!("v(xc{i}.q)={vdd} v(xc{i}.qb)=0")).collect::<Vec<_>>().join(" "));
    let _ = writeln!(s, "\n*** results: per temperature, `leak T` then `cap T`, each: array diode, tile diode, cell, at VBB 0 then -0.4");
    let _ = writeln!(s, "*** (leakage: current into the well, A; capacitance: F, from the 1 MHz AC current)");
    control_start(&mut s);
    let _ = writeln!(s, "foreach t {}", TEMPS.map(|t| t.to_string()).join(" "));
    let _ = writeln!(s, "  option temp=$t\n  op");
    let ids = ["na0", "na1", "nt0", "nt1", "c0", "c1"];
    for (j, id) in ids.iter().enumerate() {
        // diode: current out of its DNW source (into the well); cell: current into its VBB source
        let e = if id.starts_with('n') { format!("-i(v{id})") } else { format!("i(v{id})") };
        let _ = writeln!(s, "  let l{j} = {e}");
    }
    let _ = writeln!(s, "  echo \"leak $t {}\" >> {R}", (0..ids.len()).map(|j| format!("$&l{j}")).collect::<Vec<_>>().join(" "));
    let _ = writeln!(s, "  ac lin 1 1e6 1e6");
    for (j, id) in ids.iter().enumerate() {
        let _ = writeln!(s, "  let k{j} = -imag(i(v{id}))/(2*pi*1e6)");
    }
    let _ = writeln!(s, "  echo \"cap $t {}\" >> {R}", (0..ids.len()).map(|j| format!("$&k{j}")).collect::<Vec<_>>().join(" "));
    let _ = writeln!(s, "end");
    control_end(&mut s);
    s
}

/// One corner's well numbers at one temperature, each per depth (DEPTHS): F and A.
#[derive(Clone, Debug, Default)]
pub struct WellRun {
    pub c_array_diode: [f64; 2],
    pub c_tile_diode: [f64; 2],
    pub c_cell: [f64; 2],
    pub i_array_diode: [f64; 2],
    pub i_tile_diode: [f64; 2],
    pub i_cell: [f64; 2],
}

impl WellRun {
    pub fn c_array(&self, g: &Geometry, d: usize) -> f64 {
        self.c_array_diode[d] + g.array_cells as f64 * self.c_cell[d]
    }
    pub fn c_tile(&self, g: &Geometry, d: usize) -> f64 {
        self.c_tile_diode[d] + g.tile_cells as f64 * self.c_cell[d]
    }
    pub fn i_array(&self, g: &Geometry, d: usize) -> f64 {
        self.i_array_diode[d] + g.array_cells as f64 * self.i_cell[d]
    }
    pub fn i_tile(&self, g: &Geometry, d: usize) -> f64 {
        self.i_tile_diode[d] + g.tile_cells as f64 * self.i_cell[d]
    }
}

/// The well runs of one corner, in TEMPS order.
pub fn parse(lines: &[Vec<String>]) -> Result<Vec<WellRun>, String> {
    TEMPS
        .iter()
        .map(|&t| {
            let row = |key: &str| -> Result<Vec<f64>, String> {
                let l = lines.iter().find(|l| l.len() == 8 && l[0] == key && l[1] == t.to_string()).ok_or_else(|| format!("no '{key} {t}' line"))?;
                l[2..].iter().map(|w| w.parse::<f64>().map_err(|_| format!("'{key} {t}': '{w}' is not a number"))).collect()
            };
            let (l, c) = (row("leak")?, row("cap")?);
            Ok(WellRun {
                i_array_diode: [l[0], l[1]],
                i_tile_diode: [l[2], l[3]],
                i_cell: [l[4], l[5]],
                c_array_diode: [c[0], c[1]],
                c_tile_diode: [c[2], c[3]],
                c_cell: [c[4], c[5]],
            })
        })
        .collect()
}

/// The kick deck (tt, 27 °C): the charge a bit cell puts into the well when its bit line
/// falls from VDD to 0 with the word line low (a write, seen by every cell of the column) and
/// when its word line rises (the accessed row); and the flying capacitor's and a 10 x 10 um
/// MiM's capacitance from the kit's model.
pub fn kick_deck(k: &Kit, lib: &str, vdd: f64, cf_w: i64, cf_l: i64) -> String {
    let mut s = String::new();
    header(&mut s, "charge into the well from a bit line's swing and a word line's edge; MiM capacitance", lib);
    let _ = writeln!(s, ".temp 27\n");
    s += &bitcell_spice(k);
    let _ = writeln!(s, "\nVdd vdd 0 {vdd}\nVw0 w0 0 0");
    let _ = writeln!(s, "* cell A: BL falls to 0 at 2 ns (0.5 ns edge) and returns at 12 ns; WL low; body on its own source at -0.4 V");
    let _ = writeln!(s, "Vbl bl 0 pwl(0 {vdd} 2n {vdd} 2.5n 0 12n 0 12.5n {vdd})\nVba ba 0 -0.4\nXa bl vdd w0 vdd 0 ba bitcell");
    let _ = writeln!(s, "* cell B: WL rises at 2 ns and falls at 12 ns; both bit lines at VDD");
    let _ = writeln!(s, "Vwl wl 0 pwl(0 0 2n 0 2.5n {vdd} 12n {vdd} 12.5n 0)\nVbb bb 0 -0.4\nXb vdd vdd wl vdd 0 bb bitcell");
    let _ = writeln!(s, ".ic v(xa.q)={vdd} v(xa.qb)=0 v(xb.q)={vdd} v(xb.qb)=0");
    let m = k.models.cap_mim.name;
    let _ = writeln!(s, "* MiM capacitors from the kit's model: the flying capacitor and a 10 x 10 um plate");
    let _ = writeln!(s, "Vm1 m1 0 dc 0 ac 1\nXm1 m1 0 {m} w={} l={}", cf_w as f64 / 1e3, cf_l as f64 / 1e3);
    let _ = writeln!(s, "Vm2 m2 0 dc 0 ac 1\nXm2 m2 0 {m} w=10 l=10");
    control_start(&mut s);
    let _ = writeln!(s, "tran 5p 20n");
    let _ = writeln!(s, "* charge into each cell's body source over the falling BL edge and over the rising WL edge, C");
    let _ = writeln!(s, "meas tran qbl integ i(vba) from=1.5n to=11n\nmeas tran qwl integ i(vbb) from=1.5n to=11n");
    let _ = writeln!(s, "echo \"kick $&qbl $&qwl\" >> {R}");
    let _ = writeln!(s, "ac lin 1 1e6 1e6\nlet cf = -imag(i(vm1))/(2*pi*1e6)\nlet c100 = -imag(i(vm2))/(2*pi*1e6)");
    let _ = writeln!(s, "echo \"mim $&cf $&c100\" >> {R}");
    control_end(&mut s);
    s
}
