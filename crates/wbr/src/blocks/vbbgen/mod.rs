//! The back-bias generator tile (the paper's Fig. 5): the NTD level detector and the gated
//! pump in one layout, the loop closed on OSC_ON (routed between grounded shields) and VBB,
//! with CFF, the detector's speed-up capacitor.
//!
//! Why CFF. The pair's output VO answers VBB through a time constant of several microseconds
//! (MP0's 80 um strings: their gate capacitance on VO against their small transconductance,
//! 1.3-14 us of comparator delay at 10 mV overdrive, reports/detector.md). A pump that takes
//! the well down at tens of mV/us then runs past the trip by a hundred millivolts and more
//! before OSC_ON falls, and at cold, where the well does not leak back, VBB stays there. CFF
//! from VBB to VO makes the step response of VO a capacitive divider with the same ratio as
//! the pair's DC gain dVO/dVBB (about 1/2.7): VO follows VBB at once, the comparator alone sets
//! the loop delay. It changes no DC figure of the detector (trip, TC, line, idle).
//!
//! Its closed-loop benches live in `bench.rs`, their second decks in `xcheck.rs`, its report in
//! `report.rs`.

pub mod bench;
pub mod faults;
pub mod layout;
pub mod report;
pub mod schematic;
pub mod xcheck;

use super::{Block, Checks, FaultSpec, ParamSpec, Params, Port, Views};
use crate::blocks::detector;
use crate::kit::Kit;

/// Sizes of the tile's own devices, nm.
#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    /// CFF (cap_mim_m3_1) W x L: about 3.2 pF against VO's 3-4 pF of gates and, extracted, 0.9 pF
    /// more of wiring to VSS and VDD (the pair's long VO poly and met1). At 30 x 30 um (1.8 pF,
    /// the divider ratio of the pair's DC gain on the schematic) the pump-down still ran past the
    /// trip at cold (42 mV at ss -30 C, where the well does not leak back); a larger CFF leads a
    /// little: VO runs ahead of its DC value while VBB falls fast, OSC_ON stops the boost a
    /// little early and the keeper finishes the last millivolts. 36 x 36 um did that on the
    /// schematic but lagged again after extraction (34 mV of ripple at ss -30 C); 1600 um² (40 x
    /// 40 um in the trial) holds it in both views, drawn 48 x 33.4 um to fit between the tile's
    /// supply straps over the pair.
    pub cff_w: i64,
    pub cff_l: i64,
}

impl Default for Design {
    fn default() -> Self {
        Design { cff_w: 48_000, cff_l: 33_400 }
    }
}

pub struct Vbbgen;
pub static VBBGEN: Vbbgen = Vbbgen;

impl Block for Vbbgen {
    fn name(&self) -> &'static str {
        "vbbgen"
    }
    fn about(&self) -> &'static str {
        "back-bias generator tile: detector, pump and CFF, the loop closed on OSC_ON (shielded) and VBB"
    }
    fn params(&self) -> &'static [ParamSpec] {
        &[]
    }
    fn ports(&self, _p: &Params) -> Vec<Port> {
        schematic::ports().iter().map(|n| detector::port(n)).collect()
    }
    fn views(&self, k: &'static Kit, _p: &Params) -> Result<Views, String> {
        let d = Design::default();
        let (cells, pins, outline) = layout::layout(k, &d);
        Ok(Views { subckts: schematic::schematic(k, &d), cells, pins, outline })
    }
    fn checks(&self) -> Checks {
        Checks { guard: true, osc_shield: true }
    }
    fn faults(&self) -> &'static [FaultSpec] {
        &faults::FAULTS
    }
    fn plant(&self, k: &'static Kit, _p: &Params, name: &str, v: &mut Views) -> Result<(), String> {
        faults::plant(k, name, v).map_err(|e| e.unwrap_or_else(|| self.unknown_fault(name)))
    }
    fn bench_corners(&self) -> &'static str {
        "tt,ss,ff,sf,fs"
    }
    fn has_benches(&self) -> bool {
        true
    }
    /// Closed loop at the form's points (`--opt form=short|full|given`): see `bench`.
    fn bench(&self, ctx: &super::BenchCtx) -> Result<(), String> {
        bench::bench(ctx)
    }
    fn report(&self, build: &std::path::Path, rows: &[crate::spec::table::Row], title: &str) -> Result<String, String> {
        report::markdown(build, rows, title)
    }
    /// Second decks written another way: see `xcheck`.
    fn xcheck(&self, ctx: &super::BenchCtx, build: &std::path::Path) -> Result<(), String> {
        xcheck::run(ctx, build)
    }
}
