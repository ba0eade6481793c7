//! wbr: the wellbiasram generator.
//!
//! ```text
//! wbr gen array --rows 2 --cols 2 --kit sky130A --out DIR
//! ```

mod bench;
mod blocks;
mod checks;
mod cli;
mod faults;
mod geom;
mod kit;
mod lef;
mod netlist;
mod prim;
mod spec;
mod views;

use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: wbr gen <block> [--rows N] [--cols N] [--kit KIT] --out DIR
       wbr bench <block> ...   (write and run ngspice benches; see src/bench)
       wbr xcheck <block> --build DIR ...  (second decks, written another way, against every bench figure)
       wbr check ...           (hold measurements against the specification table)
       wbr report <block> --build DIR --out FILE  (the block's short report)
       wbr guard <block> --gds FILE --out DIR   (deep n-well guard-ring check)
       wbr lvs-result <block> --dir DIR         (judge netgen's lvs.rpt and lvs.json in DIR)
blocks: array";

struct GenArgs {
    block: String,
    rows: usize,
    cols: usize,
    kit: String,
    out: PathBuf,
    fault: Option<faults::Fault>,
}

fn parse_gen(args: &[String]) -> Result<GenArgs, String> {
    let block = args.first().ok_or("missing block name")?.clone();
    let f = cli::Flags::parse(&args[1..], &["--rows", "--cols", "--kit", "--out", "--fault"])?;
    let size = |flag: &str| -> Result<usize, String> {
        let v = f.get(flag).unwrap_or("2");
        v.parse().map_err(|_| format!("bad size: {flag} '{v}' is not a number"))
    };
    Ok(GenArgs {
        block,
        rows: size("--rows")?,
        cols: size("--cols")?,
        kit: f.get("--kit").unwrap_or("sky130A").to_string(),
        out: PathBuf::from(f.need("--out").map_err(|e| format!("{e} DIR"))?),
        fault: f.get("--fault").map(faults::Fault::parse).transpose()?,
    })
}

fn cmd_gen(args: &[String]) -> Result<(), String> {
    let a = parse_gen(args)?;
    let k = kit::lookup(&a.kit).map_err(|e| e.to_string())?;
    k.root()?;
    match a.block.as_str() {
        "array" => gen_array(k, &a),
        other => Err(format!("unknown block '{other}' (known blocks: array)")),
    }
}

fn gen_array(k: &'static kit::Kit, a: &GenArgs) -> Result<(), String> {
    use blocks::array;
    let mut p = array::ArrayParams::new(a.rows, a.cols)?;
    p.fault = a.fault;
    let subckts = array::schematic::schematic(k, &p);
    let mut spice = format!("* array {}x{} on {}: schematic netlist written by wbr\n", p.rows, p.cols, k.name);
    for s in &subckts {
        spice.push('\n');
        spice.push_str(&s.to_spice());
    }
    let lay = array::layout::layout(k, &p);
    geom::check_grid(&lay.cells, k.grid)?;
    let gds = geom::to_gds("wellbiasram", &lay.cells);
    let lef = lef::lef("array", &lay.outline, &lay.pins, &["VDD", "VSS", "VBB"])?;

    let mut st = views::Staging::new(&a.out)?;
    st.write("array.spice", spice.as_bytes())?;
    gds.save(st.path("array.gds")).map_err(|e| format!("GDS writer: {e:?}"))?;
    st.add_written("array.gds");
    st.write("array.lef", lef.as_bytes())?;
    for f in st.commit()? {
        println!("wrote {}", f.display());
    }
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let r = match args.first().map(|s| s.as_str()) {
        Some("gen") => cmd_gen(&args[1..]),
        Some("bench") => bench::cmd(&args[1..]),
        Some("xcheck") => bench::xcheck::cmd(&args[1..]),
        Some("check") => spec::cmd(&args[1..]),
        Some("guard") => checks::guard::cmd(&args[1..]),
        Some("lvs-result") => checks::lvs::cmd(&args[1..]),
        Some("report") => blocks::array::report::cmd(&args[1..]),
        Some("margins") => blocks::bitcell::margins::cmd(&args[1..]), // temporary: to fold into the block interface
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
