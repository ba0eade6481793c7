//! The NTD level detector's sizes, one struct shared by its schematic, its parts' layouts and
//! its benches. Every number here has its reason beside it; the hand analysis
//! (`wbr analyse`, reports/hand_analysis.md, "NTD level detector") chose the pair and the
//! comparator, this block chose the level ladder (arrangement A, see `mod.rs`).

/// Device sizes and counts of the detector, nm.
#[derive(Clone, Debug)]
pub struct Design {
    // ---- the pair (Fig. 7 of the paper: MP0 diode-connected from VDD to VO, MP1 from VO to
    // ground with its gate on VBB, MP0' the switched dummies)
    /// Unit device of every string: pfet_01v8_lvt W/L 0.5/16 um (model bin W 0.42-0.55, L
    /// 8-20.2: long-channel, square law; the analysis' "unit string").
    pub unit_w: i64,
    pub unit_l: i64,
    /// Devices in series in a string (L_eff 80 um: 0.33 uA/sq at the design density).
    pub series: usize,
    /// MP1: strings in parallel, in its own n-well tied to VO (no body effect).
    pub n1: usize,
    /// MP0: strings always on (their switches' gates on VSS).
    pub n0_base: usize,
    /// MP0': binary groups of strings, group g switched in by TC[g] (1, 2, 4, 8 strings):
    /// code c gives N0 = n0_base + c, gamma = sqrt(N0 / n1) from 1 to 2.
    pub trim_groups: [usize; 4],
    /// Each MP0 slice's switch, pfet_01v8 (standard Vt: off leakage 0.008 nA against an lvt
    /// switch's 17.6 nA at fs 100 C, which would bend the TC): W/L 0.5/0.6 um.
    pub sw_w: i64,
    pub sw_l: i64,
    /// Dummy strings at each end of the MP0 rows and of the MP1 row (all terminals on their
    /// n-well's net): the outermost real strings see the same neighbours as the inner ones.
    pub dummies_mp0: usize,
    pub dummies_mp1: usize,
    /// TC inverters (TCB[g] = not TC[g] drives group g's switch gates), standard Vt against
    /// leakage; static, so small: n 0.42/0.5, p 0.84/0.5 um.
    pub inv_wn: i64,
    pub inv_wp: i64,
    pub inv_l: i64,

    // ---- the level ladder (res_xhigh_po 0.35 um, 7375 ohm/um: the densest kit resistor
    // for a 100 nA string; ratios are what matter, so one type throughout)
    pub res_w: i64,
    /// A piece of the long segments: one resistor 32 um long (236 kohm).
    pub piece_l: i64,
    /// Pieces from VDD down to the tap VR.
    pub n_top: usize,
    /// Pieces from VR down to the hysteresis segment.
    pub n_mid: usize,
    /// The hysteresis segment, shorted by MH while OSC_ON is high (the pump runs until VBB is
    /// about 2 mV deeper than where it starts): 2 um, 14.5 kohm, 0.6-1.2 mV of VR.
    pub hyst_l: i64,
    /// The level-trim unit: LVL[i] shorts a segment of 2^i units (LVL code up, VR down, VBB
    /// deeper). 4 um (29.3 kohm): 1.3-2.4 mV of VR a step, 2.6-7 mV of VBB; 7 bits span VR
    /// 0.371-0.599 V, the pair's trip VO at -0.4 V over every code and corner (0.400-0.559 V)
    /// with the comparator's offset (3 sigma 18 mV) on either side.
    pub unit_l_res: i64,
    pub lvl_bits: usize,
    /// Segments longer than this are drawn as pieces of `piece_l` in series.
    /// LVL and hysteresis switches: nfet_01v8_lvt W/L 1/0.5 um (their sources sit at most
    /// 0.4 V above VSS: 1-3 kohm on, negligible against the 30 kohm unit; off leakage at most
    /// ~1 nA against the 100 nA string).
    pub lsw_w: i64,
    pub lsw_l: i64,

    // ---- the comparator (OSC_ON high while VO > VR): PMOS input pair, NMOS mirror load,
    // NMOS common-source second stage, inverter. Biased from the pair: MT and MP2 are
    // long lvt pfets with their gates on VO, copies of MP0's density, so the comparator needs
    // no reference (12-180 nA tail over corners and -30..100 C). Known: a well coupled above
    // ground while VDD comes up (the deep n-well on VDD, +0.5 V at ss -30 C) lifts VO to within
    // |Vtp| of VDD and turns MT and MP2 off with VO far above VR: OSC_ON stays low and the pump
    // never starts (the generator's start-up bench, row vbbgen.starts). Biasing them from VR
    // fixed that, but the comparator then fed its own output back through the hysteresis
    // switch's step on VR and chattered at the trip at hot corners (the cross-check's slow
    // ramps); not adopted, see spec/not_yet_met.tsv.
    /// Input pair MPA (VO) and MPN (VR): lvt 4/4 um each, drawn as two 2/4 fingers (ABBA).
    pub in_w: i64,
    pub in_l: i64,
    pub in_fingers: usize,
    /// Tail MT: lvt pfet W/L 1/20 um (gate VO): about 8 of MP0's slices.
    pub tail_w: i64,
    pub tail_l: i64,
    /// Load mirror MNA/MNB and second stage MN2: nfet_01v8_lvt 1/4 um (MN2 at the mirror's
    /// density: no systematic offset).
    pub ld_w: i64,
    pub ld_l: i64,
    /// Second-stage load MP2: lvt pfet 0.5/20 um (gate VO): half the tail, MN2's current.
    pub p2_w: i64,
    pub p2_l: i64,
    /// Output inverter (standard Vt): n 0.42/0.5, p 0.84/0.5 um.
    pub out_wn: i64,
    pub out_wp: i64,
    pub out_l: i64,
}

impl Default for Design {
    fn default() -> Self {
        Design {
            unit_w: 500,
            unit_l: 16_000,
            series: 5,
            n1: 5,
            n0_base: 5,
            trim_groups: [1, 2, 4, 8],
            sw_w: 500,
            sw_l: 600,
            dummies_mp0: 1,
            dummies_mp1: 1,
            inv_wn: 420,
            inv_wp: 840,
            inv_l: 500,
            res_w: 350,
            piece_l: 32_000,
            n_top: 29,
            n_mid: 13,
            hyst_l: 2000,
            unit_l_res: 4000,
            lvl_bits: 7,
            lsw_w: 1000,
            lsw_l: 500,
            in_w: 4000,
            in_l: 4000,
            in_fingers: 2,
            tail_w: 1000,
            tail_l: 20_000,
            ld_w: 1000,
            ld_l: 4000,
            p2_w: 500,
            p2_l: 20_000,
            out_wn: 420,
            out_wp: 840,
            out_l: 500,
        }
    }
}

impl Design {
    /// TC codes: 0 ..= sum of the groups (15).
    pub fn codes(&self) -> usize {
        self.trim_groups.iter().sum::<usize>() + 1
    }
    /// LVL codes: 0 ..= 2^bits - 1.
    pub fn lvl_codes(&self) -> usize {
        1 << self.lvl_bits
    }
    /// The body lengths of LVL bit i's segment, as drawn: one resistor up to a piece long,
    /// else pieces of `piece_l` (2^i units).
    pub fn lvl_segment(&self, i: usize) -> Vec<i64> {
        let total = self.unit_l_res << i;
        if total <= self.piece_l {
            vec![total]
        } else {
            assert_eq!(total % self.piece_l, 0, "an LVL segment is whole pieces");
            vec![self.piece_l; (total / self.piece_l) as usize]
        }
    }
}

/// The design's nominal codes: the TC code whose slope at tt is nearest the middle of the
/// tc_range row (-0.8 mV/C, halfway between -0.4 and -1.2: the most trim left either way; the
/// paper's -0.85 lies between codes 6 and 7), and the LVL code that puts the tt 27 C trip
/// nearest -0.4 V at that TC code.
/// LVL_NOM is the trim-and-trip bench's (`wbr bench detector`, trip_tt_tc6): on the schematic at
/// tt 27 C, TC code 6, LVL 82 trips at -0.3955 V, 83 at -0.3995 V, 84 at -0.4045 V, so 83
/// (LVL 64, the earlier guess, trips at -0.3205 V). `detector.level_tt` holds the untrimmed
/// level at LVL_NOM there, which a shorted ladder tap moves; the same bench measures TC code 6 at
/// -0.80 mV/C and code 7 at -0.89 mV/C.
pub const TC_NOM: usize = 6;
pub const LVL_NOM: usize = 83;
/// The design level, V.
pub const VBB_TARGET: f64 = -0.4;
