# wellbiasram

```sh
make -C flow signoff        # generate the 2x2 array and sign it off
make -C flow test           # run the tests on every core (what .ci/run runs)
```

A temperature-adaptive p-well back-bias generator and the self-timed 16x16 6T SRAM it serves, on
SKY130 low-threshold devices at 1.2 V, written by a Rust generator (`wbr`) that draws its own devices
and writes SPICE, GDS and LEF. The brief is `../shared/BRIEF.md`.

Now built, each a block signed off by the same flow (`wbr blocks` lists them):
- `array`: a rows x cols (1..16 each) array of a drawn 6T cell in one isolated p-well (pin VBB)
  over deep n-well, with its n-well guard ring tied to VDD and a substrate tap ring tied to VSS;
  write-and-read and hold-leakage benches, pre- and post-layout, each figure cross-checked.
- `bitcell`: the cell alone; its benches are its margins (read SNM, hold SNM, write margin at
  5 corners x 3 temperatures x VBB 0/-0.4/-0.5 V, each by two methods).
- `testres`, `testcap`: test cells of the kit's precision poly resistors and MiM capacitor,
  drawn by the generator, that the detector and the pump will use.
- `detector`: the NTD level detector (the paper's Fig. 7): the lvt PMOS pair with its MP0' slope
  trim (TC[3:0]), the level ladder (LVL[6:0]) and the low-current comparator driving OSC_ON, whose
  route leaves between grounded shields (the `osc_shield` check). Its parts `det_pair`,
  `det_ladder` and `det_cmp` are blocks signed off alone too. Benches before and after extraction:
  each die trimmed at 27 °C, the trip VBB against temperature for all 16 TC codes at 5 corners
  (CI's short form after extraction: codes 0, 6 and 15, the codes the rows read),
  line, idle, the comparator, 40 mismatch runs; each figure cross-checked by a second deck;
  `reports/detector.md`.

- `pump`: the gated ring oscillator (5 lvt stages, started and stopped by OSC_ON, stopped with
  its output high) and the cross-coupled negative charge pump of the hand analysis: a keeper stage
  (flying capacitors 3 x 1.2 um) that runs whenever OSC_ON is high, and a boost stage (3 x 5.35 um)
  that joins once OSC_ON has stayed high for a few microseconds (an RC delay that OSC_ON low resets
  at once), NOR-latch clocks that are never high together, the transfer nfets in an isolated
  p-well on VBB over deep n-well ringed by n-well on VDD (the `guard` check), and a 45 x 45 um MiM
  decap on the well drawn over the logic. `blocks/pump/design.rs` reads its sizes from the hand
  analysis' constants.
- `vbbgen`: the generator tile, the detector and the pump placed side by side and the loop
  closed: OSC_ON on met3 between grounded shields from the comparator to the pump, VBB, and CFF
  (48 x 33.4 um MiM from VBB to VO, over the pair), the detector's speed-up capacitor: the pair's
  output answers VBB through its long strings' time constant (several microseconds), and without
  CFF the pump ran 100-170 mV past the trip before OSC_ON fell; sized a little above the pair's
  DC gain, it leads, and the boost stops just short of the trip. Its benches run the loop with the
  16x16 array's p-well as extracted (`bench::well_load`: the array extracted by Magic, its 1024
  cell nfets merged into four hold-state devices with `m=`, and the pw2dn junction from the
  drawn p-well, in the kit's no-series-resistor form: the combined library's form stalls a
  transient): pump-down, regulation and ripple, a line step, idle with the oscillator gated off,
  start-up from VDD = 0 (on the schematic only: after extraction its first microsecond, every
  device below threshold, costs ngspice over ten minutes a point), the open-loop pump (the loop
  broken at OSC_ON: its load line from 0 to -1.2 V, the lowest VBB, the efficiency, the ring's
  frequency on the schematic) and the closed-loop TC at tt, before and after extraction, at tt
  27 °C, ss -30 °C and ff 100 °C, each from the stopped state (VBB held at 0 V and OSC_ON low
  until t0), each figure against a second deck (`wbr xcheck vbbgen`: a charge model for the
  pump-down, Gear-integrated waveforms read in Rust for the loop). With `BENCHOPTS=xcheck=run`
  each view's bench runs those second decks in its own pool beside its decks, and the
  cross-check then only compares (CI's form: the longest decks of both run at once). Report:
  `reports/pump.md`.

At power-up the deep n-well couples the well up to +0.5 V, and VO with it; the comparator's tail
and second stage are biased from VO and nearly go off there: at ss -30 °C the loop takes 93 us to
start (row `vbbgen.starts`, a 5 us supply ramp locked it off in a trial). Biasing them from VR
started it at once but made the comparator chatter at its trip at hot corners, which the
detector's cross-check caught, so the detector stays as signed off. Rows not met stand in
`spec/not_yet_met.tsv` with their measured values and reasons.

## What the commands do

`make -C flow signoff` (options `BLOCK= RUN= JOBS= CORNERS= TEMPS= FAULT= KIT=`, and the block's
own parameters as upper-case variables, e.g. `BLOCK=array ROWS=16 COLS=16`; `wbr blocks` lists
them) builds `wbr`, writes the views into `RUN/views/`, then prints one PASS/FAIL line per step:
the checks every block has, the guard ring for blocks that own a deep n-well, and the benches and
cross-checks of blocks that have them. The run folder's default name carries every input of the
views (`build/array_rows-3_fault-short` for `ROWS=3 FAULT=short`, `build/array` for the defaults);
`RUN/params` holds them too, and the views are made again whenever it changes, also under a `RUN`
given by hand. Each step deletes its old result before it runs. At 16x16 the layout steps take
seconds, but the benches are long: arrays over 16 cells march only their corner cells, and still
a pre-layout deck of the 16x16 array runs about 4 minutes and a post-layout one about 5 hours;
CI's bench figures come from the 2x2 array, its 16x16 sign-off is the layout (`t20`).

| step | tool | run folder |
|---|---|---|
| Magic DRC, `drc(full)` | `flow/magic_drc.tcl` | `drc_magic/` |
| KLayout `sky130A_mr.drc`, feol beol offgrid floating_met | | `drc_klayout/` |
| extraction + netgen LVS (final result exactly `Circuits match uniquely.`, no property errors, pins matched; read from `lvs.rpt` and `lvs.json` by `wbr lvs-result`) | `flow/magic_ext.tcl`, `flow/netgen_lvs.tcl` | `lvs/` |
| guard ring: n-well over the whole band from nwell.5a outside to nwell.6 inside the deep n-well edge (exact coverage, not sampled) | `wbr guard` | `guard/` |
| OSC_ON shield, blocks that route OSC_ON: on each layer the top cell labels OSC_ON, the wire connected to the label has a shape of the VSS-labelled net on both sides along its whole length, at most the layer's spacing + 100 nm away (`checks/osc_shield.rs`; exact coverage, not sampled) | `wbr osc_shield` | `osc_shield/` |
| Magic RC extraction (flat, C and R), one per extraction style that `spec/corners.tsv` pairs with a corner (`ngspice()`, `ngspice(hrhc)`, `ngspice(lrlc)`) | `flow/magic_pex.tcl` | `pex/<nom,hrhc,lrlc>/` |
| write-and-read pattern and hold leakage, schematic (`pre`) and extracted (`post`), tt/ss/ff x -30/27/100 C x VBB 0/-0.4 V | `wbr bench` (plain ngspice decks; `make bench_pre`, `bench_post` one view each) | `bench/<view>/<bench>_<corner>_<temp>_vbb<v>/` |
| cross-check: every bench figure against a second deck written another way (state by `.ic` and whole-row reads timed by `meas ... when`; leakage from a DC operating point held by `.nodeset`), at every corner, and the checker's worst corner against the second deck's own | `wbr xcheck` | `xcheck/<view>/` (`xcheck.tsv`) |
| short report and specification check | `wbr report`, `wbr check` | `report.md`, `spec.md` |

Corners live in one file, `spec/corners.tsv` (`wbr corners` prints it): each named corner's model
section, temperature, VDD, and the extraction style its post-layout benches simulate (ss with high
R high C, ff with low R low C, tt and the skewed sf/fs with nominal RC). A test reads back what
the flow used from its own decks and Magic logs and holds it, and the brief's nine rows of
`spec/table.tsv`, against the specification.

The benches judge a read by the table's own limit (row `array.read_dv_<view>`, compiled in from
`spec/table.tsv`: one source). Each step writes `measure.tsv` (`id corner value`); `wbr check` holds them against
`spec/table.tsv` and prints the table and the one not-yet-met list, `spec/not_yet_met.tsv`.
Each table row names the corners it must be measured at (column `corners`, a brace expression such
as `{tt,ss,ff}_{-30,27,100}C_vbb{0,-0.4}`; format in the file's header): a missing corner leaves the
row not met, and a label outside the set is an error.

The generator alone: `cargo run --release --bin wbr -- gen array --set rows=2 --set cols=2 --kit sky130A --out DIR`
writes `DIR/array.gds`, `DIR/array.spice` (`.subckt array WL[r].. BL[c].. BLB[c].. VDD VSS VBB`) and
`DIR/array.lef`, all or nothing. An unknown block, parameter, value or fault fails with one line
naming it; an unknown kit fails with `nokit`. `wbr blocks` lists every block with its parameters,
checks, benches and planted faults.

## Hand analysis

`make -C flow analyse` (or `wbr analyse --out build/analysis`) runs the first milestone as code:
each part (`crates/wbr/src/analysis/`: devices, detector, supply_pump, bias, budget) writes plain
ngspice decks into `build/analysis/<part>/`, runs them, fits what a designer fits by hand, and
writes its section, TSVs, SVG plots and its predictions of the specification's rows
(`predictions.tsv`; `wbr check --predictions` prints each beside its limit, never as a pass).
`make -C flow publish_analysis` copies the report into `reports/hand_analysis.md`. The
milestone's decision on each of the brief's nine rows (confirmed, or revised once by 2x at most,
with its reason) is `spec/frozen.tsv`; a test fails if a frozen limit changes.

## Adding a block

A block is a folder under `crates/wbr/src/blocks/` and one line in `REGISTRY`
(`crates/wbr/src/blocks/mod.rs`). The folder holds `mod.rs` (a unit struct implementing `Block`:
name, parameters with defaults and ranges, typed ports, `views` = schematic + layout, the checks
beyond DRC/LVS/extraction it needs, its benches, cross-checks and report if it has them),
`schematic.rs`, `layout.rs`, and `faults.rs` (planted faults that edit the drawn views, never
branches in the drawing code). The command line, the flow, the bench runner and the report find
it by name. The checks every block has are template rows of `spec/table.tsv` (`*.drc_magic`, ...),
judged once per block; a block's own figures are rows `<block>.<figure>_<view>` of the table.

## Where things are

- `crates/wbr/src/kit/sky130a.rs`: every number of the kit (layers, rules named as in the rule manual, models).
- `crates/wbr/src/blocks/<block>/`: `mod.rs` (parameters, ports, sizing reasons), `schematic.rs`, `layout.rs`.
- `crates/wbr/src/prim.rs`: drawing verbs (diffusion strips, contacts, vias); `route.rs`: a
  block top's routing verbs (via stacks, wires).
- `crates/wbr/src/blocks/report.rs`: the pieces every block's report shares; `make -C flow
  publish BLOCK=x RUN=...` copies a sign-off run's report to `reports/` with its plots and layout
  picture (`flow/layout_png.py`).
- `crates/wbr/src/bench/`: bench decks and runner; `bench/xcheck/`: the second decks;
  `crates/wbr/src/spec/`: the checker (its just-past cases in `spec/just_past.rs`).
- `crates/wbr/tests/`: numbered by level: `t00` command line, `t01` views, `t10` the hand analysis, `t20` the array's layout at 4x4 and
  16x16, `t21` the 2x2 array's sign-off with benches,
  `t22` kit devices on test cells (`blocks/testres`, `blocks/testcap`: DRC, extraction, LVS, a
  one-grid size error caught as a property error) and the bit cell's ad/as/pd/ps against Magic,
  `t23` the bit cell's sign-off, `t24` the detector's (its parts, benches before and after
  extraction, cross-checks), `t25` the pump's and the generator tile's (layout, guard ring,
  OSC_ON shield, closed-loop benches before and after extraction, cross-checks), `t33` the
  detector's planted faults (the two figure faults caught by the post-layout bench), `t34` the
  pump's and the tile's (their layout faults, and a boost capacitor opened caught by the
  pump-down row after extraction), `t30` planted layout faults
  (`crates/wbr/src/faults.rs`: each one grid past the limit of the check that must catch it), `t31`
  planted bench faults (a bit line loaded just past the read limit, and read figures off by 2x,
  0.5x or of the wrong sign, which the cross-check must catch).
  `tests/fixtures/netgen/`: netgen's reports of each LVS outcome, for the unit tests of `wbr lvs-result`.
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
  openroad, git), then runs `make -C flow test` and prints the specification table. `make test`
  runs the unit tests, then the numbered test binaries four at a time (`TESTLANES`), the
  longest first, each binary's tests one at a time and its flows on `JOBS` cores (`nproc` unless
  set): the sign-offs' longest decks leave most cores idle, which the other binaries fill. Each
  binary's output goes to `build/test/<name>.log` and is printed whole when it ends. One binary
  alone: `cargo test --release --test t25_pump_signoff -- --nocapture --test-threads=1`.
