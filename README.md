# wellbiasram

```sh
make -C flow signoff                                        # generate the 2x2 array and sign it off
cargo test --release -- --nocapture --test-threads=1        # run the tests (what .ci/run runs)
```

A temperature-adaptive p-well back-bias generator and the self-timed 16x16 6T SRAM it serves, on
SKY130 low-threshold devices at 1.2 V, written by a Rust generator (`wbr`) that draws its own devices
and writes SPICE, GDS and LEF. The brief is `../shared/BRIEF.md`.

Now built: the spine, a rows x cols (1..16 each) array of a drawn 6T cell in one isolated p-well
(pin VBB) over deep n-well, with its n-well guard ring tied to VDD and a substrate tap ring tied to
VSS, signed off end to end. The back-bias generator is not built yet: its rows stand in
`spec/not_yet_met.tsv`.

## What the commands do

`make -C flow signoff` (options `ROWS= COLS= RUN= JOBS= CORNERS= TEMPS=`) builds `wbr`, writes the
views into `build/array_2x2/views/`, then prints one PASS/FAIL line per step:

| step | tool | run folder |
|---|---|---|
| Magic DRC, `drc(full)` | `flow/magic_drc.tcl` | `drc_magic/` |
| KLayout `sky130A_mr.drc`, feol beol offgrid floating_met | | `drc_klayout/` |
| extraction + netgen LVS (unique match, no property errors, pins) | `flow/magic_ext.tcl`, `flow/netgen_lvs.tcl` | `lvs/` |
| guard ring: n-well over the whole deep n-well edge | `wbr guard` | `guard/` |
| Magic RC extraction (flat, C and R) | `flow/magic_pex.tcl` | `pex/` |
| write-and-read pattern and hold leakage, schematic (`pre`) and extracted (`post`), tt/ss/ff x -30/27/100 C x VBB 0/-0.4 V | `wbr bench` (plain ngspice decks) | `bench/<view>/<bench>_<corner>_<temp>_vbb<v>/` |
| specification check | `wbr check` | `spec.md` |

Each step writes `measure.tsv` (`id corner value`); `wbr check` holds them against
`spec/table.tsv` and prints the table and the one not-yet-met list, `spec/not_yet_met.tsv`.

The generator alone: `cargo run --release --bin wbr -- gen array --rows 2 --cols 2 --kit sky130A --out DIR`
writes `DIR/array.gds`, `DIR/array.spice` (`.subckt array WL[r].. BL[c].. BLB[c].. VDD VSS VBB`) and
`DIR/array.lef`, all or nothing. An unknown kit fails with `nokit`.

## Where things are

- `crates/wbr/src/kit/sky130a.rs`: every number of the kit (layers, rules named as in the rule manual, models).
- `crates/wbr/src/blocks/<block>/`: `mod.rs` (parameters, ports, sizing reasons), `schematic.rs`, `layout.rs`.
- `crates/wbr/src/prim.rs`: drawing verbs (diffusion strips, contacts, vias).
- `crates/wbr/src/bench/`: bench decks and runner; `crates/wbr/src/spec/`: the checker.
- `crates/wbr/tests/`: numbered by level: `t00` command line, `t20`/`t21` array sign-off, `t30` planted faults.
- `flow/`: Makefile, Magic Tcl, netgen Tcl.
- `reports/`: short block reports (figures per corner beside the limit, DRC/LVS, pre vs post layout).

## Versions

Rust 1.95 stable; crates gds21 0.2.0 and lef21 0.2.0 (the newest releases that are not
pre-releases), rust_decimal (for LEF numbers), chrono (the fixed GDS dates). ngspice 45,
Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8 with the kit's `sky130A_mr.drc`, OpenROAD 26Q2
(reads every LEF in `t01_views`), sky130A under `$PDK_ROOT` (default `/opt/pdk`).

`.ci/run` stands alone on a fresh machine, with an empty HOME:

- Rust: `cargo` as it is on PATH when it works (rustc 1.85 or newer, for edition 2024); else the
  `1.95*` (or `stable`) toolchain of the rustup install that owns the `rustup` on PATH
  (`<home>/.cargo/bin/rustup` -> `RUSTUP_HOME=<home>/.rustup`); else Debian's `cargo` and `rustc`
  with apt-get. Debian 13 serves 1.85.1, which builds this crate: where 1.95 is not reachable,
  CI runs on Debian's 1.85 and says so.
- Crates come from crates.io into `build/cargo-home` (`CARGO_HOME`, owned by the run).
- Tools Debian serves are installed with apt-get when missing (one `apt-get update` first, only
  then): `make`, `git`, `gcc libc6-dev` (the linker), `ngspice` (Debian: 44.2), `klayout`,
  `netgen-lvs` (Debian: 1.5.133, program `netgen-lvs`, linked as `netgen`), `ca-certificates`.
- Magic and OpenROAD are not served by Debian 13: they must be on PATH, or CI fails naming them.
- It prints one version line per tool (cargo, rustc, make, ngspice, magic, netgen, klayout,
  openroad, git), then runs `cargo test --release -- --nocapture --test-threads=1` (each test
  binary runs its flows on `JOBS` cores, `nproc` unless set) and prints the specification table.
