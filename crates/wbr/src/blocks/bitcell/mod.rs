//! The 6T bit cell: cross-coupled inverters (MPU0/MPD0, MPU1/MPD1) and two pass gates
//! (MPG0 to BL, MPG1 to BLB). All devices lvt at L = 0.35 um, drawn under logic rules.
//!
//! Sizing (the designer's reasoning, all at L = 0.35 um):
//! - read stability: the cell ratio beta(MPD)/beta(MPG) = 2 (W 0.84 / 0.42) holds the '0'
//!   node's read bump well below the trip point of the opposite inverter, also with the
//!   p-well pumped to -0.4 V, which raises both nfet thresholds alike.
//! - writability: the pull-up ratio beta(MPU)/beta(MPG) with equal W = 0.42 is about 0.3 to
//!   0.5 (hole vs electron mobility), so a pass gate pulls a '1' node below the trip point.

pub mod layout;
pub mod schematic;
pub mod margins;

use super::{BenchCtx, Block, Dir, ParamSpec, Params, Port, Use, Views};
use crate::kit::Kit;

/// Device sizes of the bit cell, nm.
#[derive(Clone, Copy, Debug)]
pub struct BitcellParams {
    /// Pull-down nfet width (MPD0, MPD1).
    pub w_pd: i64,
    /// Pass-gate nfet width (MPG0, MPG1).
    pub w_pg: i64,
    /// Pull-up pfet width (MPU0, MPU1).
    pub w_pu: i64,
    /// Channel length of every device.
    pub l: i64,
}

impl Default for BitcellParams {
    fn default() -> Self {
        BitcellParams { w_pd: 840, w_pg: 420, w_pu: 420, l: 350 }
    }
}

/// Ports of the bit cell, in netlist order.
pub const PORTS: [&str; 6] = ["BL", "BLB", "WL", "VDD", "VSS", "VBB"];

static PARAMS: [ParamSpec; 4] = [
    ParamSpec { name: "w_pd", default: 840, min: 420, max: 5000, help: "pull-down width, nm" },
    ParamSpec { name: "w_pg", default: 420, min: 420, max: 5000, help: "pass-gate width, nm" },
    ParamSpec { name: "w_pu", default: 420, min: 420, max: 5000, help: "pull-up width, nm" },
    ParamSpec { name: "l", default: 350, min: 350, max: 2000, help: "channel length of every device, nm (lvt pfet minimum 350)" },
];

impl BitcellParams {
    pub fn from(p: &Params) -> BitcellParams {
        BitcellParams { w_pd: p.get("w_pd"), w_pg: p.get("w_pg"), w_pu: p.get("w_pu"), l: p.get("l") }
    }
}

/// The bit cell alone, signed off as its own block (its margins are its benches).
pub struct Bitcell;
pub static BITCELL: Bitcell = Bitcell;

impl Block for Bitcell {
    fn name(&self) -> &'static str {
        "bitcell"
    }
    fn about(&self) -> &'static str {
        "the 6T bit cell (lvt, L 0.35 um, logic rules) that the array tiles"
    }
    fn params(&self) -> &'static [ParamSpec] {
        &PARAMS
    }
    fn ports(&self, _p: &Params) -> Vec<Port> {
        let d = |n: &str, dir, u| Port::new(n, dir, u);
        vec![
            d("BL", Dir::InOut, Use::Signal),
            d("BLB", Dir::InOut, Use::Signal),
            d("WL", Dir::Input, Use::Signal),
            d("VDD", Dir::InOut, Use::Power),
            d("VSS", Dir::InOut, Use::Ground),
            d("VBB", Dir::InOut, Use::Power),
        ]
    }
    /// Its margins are taken at every process corner: the skewed sf and fs set the worst read
    /// and write margins.
    fn bench_corners(&self) -> &'static str {
        "tt,ss,ff,sf,fs"
    }
    fn has_benches(&self) -> bool {
        true
    }
    fn bench(&self, ctx: &BenchCtx) -> Result<(), String> {
        if ctx.view == "post" {
            println!("bitcell: margins are taken on the schematic cell (rows *_pre); no post-layout margins bench");
            return Ok(());
        }
        margins::bench(ctx)
    }
    /// The layout checks, then the margins table the bench wrote.
    fn report(&self, build: &std::path::Path, rows: &[crate::spec::table::Row], title: &str) -> Result<String, String> {
        let mut o = format!("# {title}\n\n{}", super::layout_report(build, rows, self.name())?);
        let md = std::fs::read_to_string(build.join("bench").join(margins::report::MD_FILE)).unwrap_or_else(|_| "# Bit-cell margins\n\nNot run.\n".into());
        // one level down: the margins are a section of this report
        o += "\n";
        let md = md.replacen("# Bit-cell margins", "## Cell margins", 1);
        // paths as seen from the repository, not this machine
        let root = std::path::absolute(build).ok().and_then(|b| b.parent().and_then(|p| p.parent()).map(|r| format!("{}/", r.display())));
        o += &match root {
            Some(r) => md.replace(&r, ""),
            None => md,
        };
        Ok(o)
    }
    fn xcheck(&self, _ctx: &BenchCtx, _build: &std::path::Path) -> Result<(), String> {
        println!("bitcell: every margin is found by two methods inside its bench, which fails when they disagree");
        Ok(())
    }
    fn views(&self, k: &'static Kit, p: &Params) -> Result<Views, String> {
        let bp = BitcellParams::from(p);
        let (mut cell, f) = layout::layout(k, &bp);
        let ly = &k.layers;
        // pins over the rails and bit lines the array abuts (the array carries its own); the
        // layout has labelled them already
        let pins = f.pins(k);
        crate::prim::draw_pin_shapes(&mut cell, k, &pins);
        // alone, the cell's n-tap stripe reaches its side edges, where the array's neighbours
        // continue the n-well: here the n-well goes on past each side by diff/tap.10
        let e = k.rules.difftap_10;
        cell.rect(ly.nwell, crate::geom::Rect::new(-e, f.nwell.y0, f.w + e, f.nwell.y1));
        let outline = crate::geom::Rect::new(-e, 0, f.w + e, f.h);
        Ok(Views { subckts: vec![schematic::schematic(k, &bp)], cells: vec![cell], pins, outline })
    }
}
