//! wbr: the wellbiasram generator.
//!
//! ```text
//! wbr gen array --set rows=2 --set cols=2 --kit sky130A --out DIR
//! ```

mod analysis;
mod bench;
mod blocks;
mod checks;
mod cli;
mod corners;
mod geom;
mod kit;
mod lef;
mod netlist;
mod plot;
mod prim;
mod route;
mod spec;
mod views;

use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: wbr gen <block> [--set key=value]... [--kit KIT] [--fault NAME] --out DIR
       wbr analyse --out DIR [--part NAME]... [--full yes]   (hand analysis as code, see src/analysis)
       wbr blocks                  (every block: parameters, checks, faults)
       wbr info <block> checks|faults|params|benches   (one word a line, for the flow)
       wbr corners [--styles]      (spec/corners.tsv; --styles: folder and Magic style a line)
       wbr bench <block> ...       (write and run the block's ngspice benches)
       wbr xcheck <block> --build DIR ...   (second decks against every bench figure)
       wbr check --build DIR ...   (hold measurements against the specification table)
       wbr report <block> --build DIR --out FILE   (the block's short report)
       wbr guard <block> --gds FILE --out DIR      (deep n-well guard-ring check)
       wbr osc_shield <block> --gds FILE --out DIR (OSC_ON between grounded shields check)
       wbr lvs-result <block> --dir DIR            (netgen's verdict to measure.tsv)";

/// `wbr gen`: the block's views, all or nothing.
fn cmd_gen(args: &[String]) -> Result<(), String> {
    let block = blocks::lookup(args.first().ok_or("missing block name")?)?;
    let f = cli::Flags::parse(&args[1..], &["--set", "--kit", "--out", "--fault"])?;
    let params = blocks::Params::new(block.name(), block.params(), &f.all("--set"))?;
    let out = PathBuf::from(f.need("--out").map_err(|e| format!("{e} DIR"))?);
    let k = kit::lookup(f.get("--kit").unwrap_or("sky130A")).map_err(|e| e.to_string())?;
    k.root()?;
    let mut v = block.views(k, &params)?;
    if let Some(fault) = f.get("--fault") {
        block.plant(k, &params, fault, &mut v)?;
    }
    let name = block.name();
    let ports = block.ports(&params);
    let mut spice = format!("* {name} ({}) on {}: schematic netlist written by wbr\n", params.describe(), k.name);
    for s in &v.subckts {
        spice.push('\n');
        spice.push_str(&s.to_spice());
    }
    geom::check_grid(&v.cells, k.grid)?;
    let gds = geom::to_gds("wellbiasram", &v.cells);
    let lef = lef::lef(k, name, &v.cells, &v.outline, &v.pins, &ports)?;

    let mut st = views::Staging::new(&out)?;
    st.write(&format!("{name}.spice"), spice.as_bytes())?;
    gds.save(st.path(&format!("{name}.gds"))).map_err(|e| format!("GDS writer: {e:?}"))?;
    st.add_written(&format!("{name}.gds"));
    st.write(&format!("{name}.lef"), lef.as_bytes())?;
    for f in st.commit()? {
        println!("wrote {}", f.display());
    }
    Ok(())
}

/// `wbr blocks`: what each block is, its parameters, checks and faults.
fn cmd_blocks() -> Result<(), String> {
    for b in blocks::REGISTRY {
        println!("{}: {}", b.name(), b.about());
        for p in b.params() {
            println!("    --set {}=N   default {}, {}..={}: {}", p.name, p.default, p.min, p.max, p.help);
        }
        let c = b.checks();
        println!("    checks: DRC (Magic, KLayout), LVS, extraction{}{}", if c.guard { ", guard ring" } else { "" }, if c.osc_shield { ", OSC_ON shield" } else { "" });
        println!("    benches: {}", if b.has_benches() { "yes" } else { "none" });
        for f in b.faults() {
            println!("    --fault {:<10} {} (caught by {})", f.name, f.what, f.caught_by);
        }
    }
    Ok(())
}

/// `wbr info <block> what`: one word a line, for the flow's Makefile.
fn cmd_info(args: &[String]) -> Result<(), String> {
    let block = blocks::lookup(args.first().ok_or("info: missing block name")?)?;
    let what = args.get(1).map(String::as_str).ok_or("info: missing what (checks, faults, params, benches)")?;
    let words: Vec<String> = match what {
        "checks" => {
            let c = block.checks();
            [("guard", c.guard), ("osc_shield", c.osc_shield)].iter().filter(|x| x.1).map(|x| x.0.to_string()).collect()
        }
        "faults" => block.faults().iter().map(|f| f.name.to_string()).collect(),
        "params" => block.params().iter().map(|p| p.name.to_string()).collect(),
        "benches" => if block.has_benches() { vec!["bench".into(), "xcheck".into()] } else { vec![] },
        other => return Err(format!("info: unknown item '{other}' (known: checks, faults, params, benches)")),
    };
    for w in words {
        println!("{w}");
    }
    Ok(())
}

/// `wbr corners [--styles]`
fn cmd_corners(args: &[String]) -> Result<(), String> {
    match args.first().map(String::as_str) {
        Some("--styles") => {
            for (dir, style) in corners::rc_styles() {
                println!("{dir} {style}");
            }
        }
        None => {
            println!("{:<9} {:<8} {:>5} {:>5}  {}", "corner", "section", "temp", "VDD", "RC style (post-layout)");
            for c in corners::all() {
                println!("{:<9} {:<8} {:>5} {:>5}  {}", c.name, c.section, c.temp, c.vdd, c.rc);
            }
        }
        Some(other) => return Err(format!("corners: unknown flag '{other}' (known: --styles)")),
    }
    Ok(())
}

/// `wbr report <block> --build DIR --out FILE [--title T] [--table spec/table.tsv]`
fn cmd_report(args: &[String]) -> Result<(), String> {
    let block = blocks::lookup(args.first().ok_or("report: missing block name")?)?;
    let f = cli::Flags::parse(&args[1..], &["--build", "--out", "--title", "--table"])?;
    let table = f.get("--table").unwrap_or("spec/table.tsv");
    let text = std::fs::read_to_string(table).map_err(|e| format!("report: cannot read table {table}: {e}"))?;
    let rows = spec::table::parse(&text, table)?;
    let rows = spec::table::instantiate(&rows, &[block.name().to_string()], &spec::block_checks).0;
    let build = PathBuf::from(f.need("--build")?);
    let out = PathBuf::from(f.need("--out")?);
    let md = block.report(&build, &rows, f.get("--title").unwrap_or(block.name()))?;
    std::fs::write(&out, md).map_err(|e| format!("cannot write {}: {e}", out.display()))?;
    println!("wrote {}", out.display());
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let r = match args.first().map(|s| s.as_str()) {
        Some("gen") => cmd_gen(&args[1..]),
        Some("analyse") => analysis::cmd(&args[1..]),
        Some("blocks") => cmd_blocks(),
        Some("info") => cmd_info(&args[1..]),
        Some("corners") => cmd_corners(&args[1..]),
        Some("bench") => bench::cmd(&args[1..]),
        Some("xcheck") => bench::xcheck::cmd(&args[1..]),
        Some("check") => spec::cmd(&args[1..]),
        Some("guard") => checks::guard::cmd(&args[1..]),
        Some("osc_shield") => checks::osc_shield::cmd(&args[1..]),
        Some("lvs-result") => checks::lvs::cmd(&args[1..]),
        Some("report") => cmd_report(&args[1..]),
        Some("-h") | Some("--help") => {
            println!("{USAGE}");
            Ok(())
        }
        Some(other) => Err(format!("unknown command '{other}'\n{USAGE}")),
        None => Err(USAGE.to_string()),
    };
    match r {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("wbr: error: {e}");
            ExitCode::FAILURE
        }
    }
}
