//! Bit-cell layout, as rows from bottom to top:
//!
//! ```text
//!   top    ntap stripe (VDD, met1 rail)               \
//!          p row:  [Q] MPU0 [VDD] MPU1 [QB]            | n-well
//!          cross-couple: QB->poly0 (met1), Q->poly1 (li) /
//!          n row:  [BL] MPG0 [Q]  [Q] MPD0 [VSS] MPD1 [QB]  [QB] MPG1 [BLB]
//!          VSS met1 rail
//!          WL: poly stripe joining MPG0/MPG1 gates, met1 line over it
//!   bottom ptap stripe (VBB, met1 rail)
//! ```
//!
//! Cells tile by plain translation: the n-well top edge of one row abuts the p-well bottom
//! of the row above; every stripe (taps, implants, rails, WL) runs to both side edges and
//! joins its neighbour's. BL and BLB are met2 columns over the pass-gate outer contacts.

use super::BitcellParams;
use crate::geom::{Cell, Pin, Rect};
use crate::kit::Kit;
use crate::prim::{self, li_over_column, mcon, npc_around, place_strip, poly_contact, snap_up, via1};

/// Where abutting rows meet, stripes sit this much beyond their governing rule, so that no
/// rule is met exactly on a cell edge (a layout choice, nm).
const EDGE_MARGIN: i64 = 20;

/// Where the array finds the cell's rails and pins (cell coordinates, nm).
#[derive(Debug, Clone)]
pub struct BitcellFrame {
    pub w: i64,
    pub h: i64,
    pub vbb_rail: Rect,
    pub wl_rail: Rect,
    pub vss_rail: Rect,
    pub vdd_rail: Rect,
    pub bl: Rect,
    pub blb: Rect,
    /// n-well of the cell (bottom to top edge).
    pub nwell: Rect,
    /// Gate of MPD0/MPU0 (the left inverter's poly, over the n row).
    pub pd_gate0: Rect,
}

impl BitcellFrame {
    /// The cell's ports on the bit lines (met2) and rails (met1) the array abuts, in netlist
    /// order: what the cell labels for extraction and, alone, draws as its pins.
    pub fn pins(&self, k: &Kit) -> Vec<Pin> {
        let ly = &k.layers;
        [("BL", ly.met2, self.bl), ("BLB", ly.met2, self.blb), ("WL", ly.met1, self.wl_rail), ("VDD", ly.met1, self.vdd_rail), ("VSS", ly.met1, self.vss_rail), ("VBB", ly.met1, self.vbb_rail)]
            .into_iter()
            .map(|(n, layer, rect)| Pin { name: n.into(), layer, rect })
            .collect()
    }
}

pub fn layout(k: &Kit, p: &BitcellParams) -> (Cell, BitcellFrame) {
    let r = &k.rules;
    let ly = &k.layers;
    let g = k.grid;
    let mut c = Cell::new("bitcell");
    let con = r.licon_1;

    // ---- x plan: three strips in the n row, PG0 | PD0 PD1 | PG1, spaced by diff/tap.3
    let margin = r.difftap_3 / 2;
    let end = prim::sd_end(k);
    let mid = prim::sd_mid(k);
    let pg_len = 2 * end + p.l;
    let pd_len = 2 * end + 2 * p.l + mid;
    let x_pg0 = margin;
    let x_pd = x_pg0 + pg_len + r.difftap_3;
    let x_pg1 = x_pd + pd_len + r.difftap_3;
    let w = x_pg1 + pg_len + margin;

    // ---- y plan, bottom up
    // tap stripes sit this far from the cell edge: clear of the n-well below (diff/tap.11),
    // inside their implant (nsd.5a) and, for the n-tap, inside the n-well (diff/tap.10).
    let tap_edge = snap_up(r.difftap_10.max(r.difftap_11).max(r.nsd_5a) + EDGE_MARGIN, g);
    // a tap or rail is one contact plus an enclosure that satisfies m1.4 around the mcon
    let rail_h = con + 2 * (r.licon_5a.max(r.m1_4) + g);
    let ptap = Rect::new(0, tap_edge, w, tap_edge + rail_h);
    // WL: a poly stripe of one poly contact's height (licon.8), its met1 line on top
    // its contact keeps licon.9 (+ the tap's psdm) from the p-tap
    let wl_y0 = ptap.y1 + r.m1_2.max(r.licon_9 + r.nsd_5a - r.licon_8);
    let wl = Rect::new(0, wl_y0, w, wl_y0 + con + 2 * r.licon_8);
    let vss = Rect::new(0, wl.y1 + r.m1_2, w, wl.y1 + r.m1_2 + rail_h);
    // n row: pull-down gates clear the WL stripe (poly.2), BL pads clear the VSS rail (m1.2)
    let bl_pad_half = r.via_1a / 2 + r.via_4a;
    let y_n = (wl.y1 + r.poly_2 + r.poly_8).max(vss.y1 + r.m1_2 + bl_pad_half - p.w_pg / 2);
    let y_n = snap_up(y_n, g);
    let pg0 = place_strip(&mut c, k, x_pg0, y_n, p.w_pg, 1, p.l);
    let pd = place_strip(&mut c, k, x_pd, y_n, p.w_pd, 2, p.l);
    let pg1 = place_strip(&mut c, k, x_pg1, y_n, p.w_pg, 1, p.l);
    let n_top = pd.diff.y1;

    // cross-couple contacts: poly0 (gate of MPD0/MPU0, net QB) low, poly1 (net Q) high
    let g0 = pd.gates[0];
    let g1 = pd.gates[1];
    let pc0_y = n_top + r.licon_14;
    let pc0_x = g0.x1 - r.licon_8 - con; // pushed right, away from the Q column
    let (pc0, pc0_li) = poly_contact(&mut c, k, pc0_x, pc0_y, true);
    let pc1_y = pc0_li.y1 + r.li_3 + r.li_5;
    let pc1_x = g1.x0 + r.licon_8; // pushed left, away from the QB column
    let (pc1, _pc1_li) = poly_contact(&mut c, k, pc1_x, pc1_y, true);
    npc_around(&mut c, k, &[pc0, pc1]);

    // p row: poly contacts clear of diffusion (licon.14) and of its psdm (licon.9)
    let y_p = snap_up((pc1.y1 + r.licon_14).max(pc1.y1 + r.licon_9 + r.nsd_5a), g);
    let pu = place_strip(&mut c, k, x_pd, y_p, p.w_pu, 2, p.l);
    let p_top = pu.diff.y1;
    let ntap = Rect::new(0, p_top + r.difftap_3, w, p_top + r.difftap_3 + rail_h);
    let h = ntap.y1 + tap_edge;

    // n-well from between the rows to the top edge (diff/tap.9 below, diff/tap.8 above)
    let nw_lo = n_top + r.difftap_9;
    let nw_hi = y_p - r.difftap_8;
    let nwell = c.rect(ly.nwell, Rect::new(0, snap_up((nw_lo + nw_hi) / 2, g).min(nw_hi), w, h));

    // ---- implants and threshold layer, as full-width stripes
    let n_imp_lo = y_n - r.psd_5b;
    c.rect(ly.psdm, Rect::new(0, 0, w, n_imp_lo));
    c.rect(ly.nsdm, Rect::new(0, n_imp_lo, w, n_top + r.nsd_5a));
    let p_imp = Rect::new(0, y_p - r.nsd_5a, w, p_top + r.nsd_5a);
    c.rect(ly.psdm, p_imp);
    c.rect(ly.nsdm, Rect::new(0, p_imp.y1, w, h));
    c.rect(ly.lvtn, Rect::new(0, 0, w, h));

    // ---- taps
    c.rect(ly.tap, ptap);
    c.rect(ly.tap, ntap);
    for t in [ptap, ntap] {
        c.rect(ly.li, t);
        c.rect(ly.met1, t);
        let pitch = prim::tap_contact_pitch(k);
        let mut x = r.licon_7 + con;
        while x + con + r.licon_7 + con <= w {
            c.rect(ly.licon, Rect::new(x, t.cy() - con / 2, x + con, t.cy() - con / 2 + con));
            c.rect(ly.mcon, Rect::new(x, t.cy() - r.ct_1 / 2, x + r.ct_1, t.cy() - r.ct_1 / 2 + r.ct_1));
            x += pitch;
        }
    }

    // ---- poly: pass gates drop into the WL stripe, inverter gates span both rows
    c.rect(ly.poly, wl);
    for gt in [pg0.gates[0], pg1.gates[0]] {
        c.rect(ly.poly, Rect::new(gt.x0, wl.y0, gt.x1, gt.y1 + r.poly_8));
    }
    for gt in [g0, g1] {
        c.rect(ly.poly, Rect::new(gt.x0, gt.y0 - r.poly_8, gt.x1, p_top + r.poly_8));
    }
    // WL contact at the cell centre, li pad along the stripe, met1 line over it
    let wl_cx = pd.column(1).cx();
    let (wlc, _) = poly_contact(&mut c, k, wl_cx - con / 2, wl.cy() - con / 2, false);
    npc_around(&mut c, k, &[wlc]);
    c.rect(ly.mcon, wlc);
    c.rect(ly.met1, wl);

    // ---- local interconnect
    // VSS: MPD0/MPD1 shared source down to the VSS rail
    let vss_col = pd.column(1);
    c.rect(ly.li, Rect::new(vss_col.x0, vss.y0, vss_col.x1, vss_col.y1 + r.li_5));
    c.rect(ly.mcon, Rect::new(vss_col.x0, vss.cy() - r.ct_1 / 2, vss_col.x1, vss.cy() - r.ct_1 / 2 + r.ct_1));
    c.rect(ly.met1, vss);
    // VDD: MPU0/MPU1 shared source up into the n-tap stripe
    let vdd_col = pu.column(1);
    c.rect(ly.li, Rect::new(vdd_col.x0, vdd_col.y0 - r.li_5, vdd_col.x1, ntap.y1));
    // Q: MPG0 drain, MPD0 drain, MPU0 drain in one li net; over to poly1 at pc1's height
    let q_n = pd.column(0);
    let q_p = pu.column(0);
    c.rect(ly.li, Rect::new(q_n.x0, q_n.y0 - r.li_5, q_n.x1, q_p.y1 + r.li_5));
    let pg0_d = pg0.column(1);
    li_over_column(&mut c, k, pg0_d);
    c.rect(ly.li, Rect::new(pg0_d.x0, pg0_d.y0, q_n.x1, pg0_d.y1));
    c.rect(ly.li, Rect::new(q_n.x0, pc1.y0, pc1.x1, pc1.y1));
    // QB: MPG1 drain, MPD1 drain, MPU1 drain; up to poly0 through met1
    let qb_n = pd.column(2);
    let qb_p = pu.column(2);
    c.rect(ly.li, Rect::new(qb_n.x0, qb_n.y0 - r.li_5, qb_n.x1, qb_p.y1 + r.li_5));
    let pg1_d = pg1.column(0);
    li_over_column(&mut c, k, pg1_d);
    c.rect(ly.li, Rect::new(qb_n.x0, pg1_d.y0, pg1_d.x1, pg1_d.y1));
    let m_a = mcon(&mut c, k, pc0.cx(), pc0.cy(), true);
    let m_b = mcon(&mut c, k, qb_n.cx(), pc0.cy(), true);
    c.rect(ly.met1, m_a.union(&m_b));
    // other li over contact columns of the rows
    li_over_column(&mut c, k, pu.column(1));

    // ---- bit lines: pass-gate outer contacts up to met2 columns
    let bitline = |c: &mut Cell, col: Rect| -> Rect {
        li_over_column(c, k, col);
        c.rect(ly.mcon, Rect::centred(col.cx(), col.cy(), r.ct_1, r.ct_1));
        let (m1, m2) = via1(c, k, col.cx(), col.cy(), true);
        // m1 pad must also hold the mcon (m1.4 / m1.5)
        let m1c = Rect::centred(col.cx(), col.cy(), r.ct_1, r.ct_1).grow(r.m1_5, r.m1_4);
        c.rect(ly.met1, m1.union(&m1c));
        c.rect(ly.met2, Rect::new(m2.x0, 0, m2.x1, h))
    };
    let bl = bitline(&mut c, pg0.column(0));
    let blb = bitline(&mut c, pg1.column(1));

    let frame = BitcellFrame {
        w,
        h,
        vbb_rail: ptap,
        wl_rail: wl,
        vss_rail: vss,
        vdd_rail: ntap,
        bl,
        blb,
        nwell,
        pd_gate0: g0,
    };
    // net names for hierarchical extraction (labels only: the array carries the pins)
    prim::draw_pin_labels(&mut c, k, &frame.pins(k));
    c.rect(ly.boundary, Rect::new(0, 0, w, h));
    (c, frame)
}
