//! The pump's sizes, one struct shared by its schematic, its layout and its benches. The hand
//! analysis (`wbr analyse`, reports/hand_analysis.md, "Pump and loop") chose the topology and
//! sized the stages; its constants are read from `analysis::supply_pump::pump`, so the two
//! cannot drift apart. What this block adds beside them (the boost's enable, the decap's
//! plate) has its reason here.

use crate::analysis::supply_pump::pump as an;

/// One cross-coupled stage: flying capacitors, switches, the clock logic's last drivers, nm.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Stage {
    /// Flying capacitor (cap_mim_m3_1) W x L, one a branch.
    pub cf_w: i64,
    pub cf_l: i64,
    /// Transfer nfet (lvt, in the pumped p-well) W, L.
    pub nsw_w: i64,
    pub nsw_l: i64,
    /// Ground pfet (lvt, n-well on VDD) W, L.
    pub psw_w: i64,
    pub psw_l: i64,
    /// The last clock drivers (std-Vt) n and p width at length `drv_l`.
    pub drv_wn: i64,
    pub drv_wp: i64,
    pub drv_l: i64,
}

impl Stage {
    /// The analysis' unit stage of flying-capacitor length `unit_l` scaled by `k`.
    pub fn scaled(unit_l: i64, k: f64) -> Stage {
        Stage {
            cf_w: an::CF_W,
            cf_l: an::cf_len(unit_l, k),
            nsw_w: an::scaled(an::NSW.0, k),
            nsw_l: an::NSW.1,
            psw_w: an::scaled(an::PSW.0, k),
            psw_l: an::PSW.1,
            drv_wn: an::scaled(an::LOGIC.0, k),
            drv_wp: an::scaled(an::LOGIC.1, k),
            drv_l: an::DRV_L,
        }
    }
}

/// Device sizes of the pump, nm.
#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    /// Ring: nfet and pfet W, L of both (lvt), the NAND's series nfets' W.
    pub ring_wn: i64,
    pub ring_wp: i64,
    pub ring_l: i64,
    pub ring_wnn: i64,
    /// Stages in the ring (a NAND with OSC_ON, then inverters): odd.
    pub ring_stages: usize,
    /// Clock logic (std-Vt, against leakage with the pump stopped): n, p width, length.
    pub logic_wn: i64,
    pub logic_wp: i64,
    pub logic_l: i64,
    /// The keeper runs whenever OSC_ON is high; the boost joins once OSC_ON has stayed high
    /// for the enable delay. Sizes: the analysis' k_k = 1.20 and k_b = 1.78 of its unit stages
    /// (the ripple sets the keeper, the pump-down the boost).
    pub keeper: Stage,
    pub boost: Stage,
    /// Boost enable, a delay that OSC_ON low resets at once (about 2.5 us at tt 27 C, 1.5 at ff
    /// 100 C, 4.5 at ss -30 C): MPE (lvt pfet strings of
    /// `en_series` devices W/L `en_w`/`en_l` from VDD) charges CE (a pfet gate of
    /// `ce_w` x `ce_l`) while OSC_ON is high; MNE (std nfet) empties it while OSC_ON is low;
    /// two inverters square it into BEN. The analysis counted 32 ring cycles with a 5-bit
    /// counter; the same job is done here by some 15 devices in place of some 150: what the
    /// delay must do is stay longer than OSC_ON's pulses while the loop regulates (so the
    /// boost stays out of the ripple) and short against the pump-down (so the boost does the
    /// pump-down), a window of several microseconds that both a counter and an RC delay meet.
    /// CE 10 x 15 um. Twice that kept the boost out of the regulated pulses at ff 100 C a little
    /// better (2 mV of level there) but cost the pump-down 3 us at ss -30 C, which after
    /// extraction is the row's tightest figure.
    pub en_w: i64,
    pub en_l: i64,
    pub en_series: usize,
    pub ce_w: i64,
    pub ce_l: i64,
    /// The first inverter after CE: long, so that CE's slow ramp draws little through it.
    pub en_inv_l: i64,
    /// Well decap (cap_mim_m3_1, capm plate on VBB, met3 plate on VSS), W x L: the
    /// analysis' 45 x 45 um (4.08 pF), which holds a full-row write's kick to 10 mV.
    pub decap_w: i64,
    pub decap_l: i64,
}

impl Default for Design {
    fn default() -> Self {
        let (ring_wn, ring_wp, _, ring_wnn) = an::RING;
        let (logic_wn, logic_wp, logic_l) = an::LOGIC;
        Design {
            ring_wn,
            ring_wp,
            ring_l: RING_L,
            ring_wnn,
            ring_stages: an::RING_STAGES,
            logic_wn,
            logic_wp,
            logic_l,
            keeper: Stage::scaled(an::CF_L_KEEP, K_KEEP),
            boost: Stage::scaled(an::CF_L_BOOST, K_BOOST),
            en_w: 500,
            en_l: 16_000,
            en_series: 4,
            ce_w: 10_000,
            ce_l: 15_000,
            en_inv_l: 1000,
            decap_w: 45_000,
            decap_l: 45_000,
        }
    }
}

/// The ring's gate length, nm: 2.5 um where the analysis chose 3.6. Extracted, the ring ran 30 %
/// slower than its schematic (its wiring on the long gates' small currents: 153 against 118 ns
/// at ss -30 C) and the stages' charge per cycle fell another quarter, and the pump-down at ss
/// -30 C took 29 us against the row's 20; at 2.5 um (delay about as L squared) it takes 18 us
/// extracted. The keeper's faster clock steepens the regulated bursts, which CFF's lead takes up.
pub const RING_L: i64 = 2500;

/// The analysis' keeper and boost scales (reports/hand_analysis.md, "Pump and loop", sizing
/// steps 2 and 3).
pub const K_KEEP: f64 = 1.20;
pub const K_BOOST: f64 = 1.78;
