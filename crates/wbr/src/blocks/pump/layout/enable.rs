//! The boost enable's long devices, one n-well on VDD (region-local, its strips' left ends at
//! x = 0, its bottom at y = 0):
//!
//! ```text
//!   ======== n-tap, li, met1 (VDD) ==========================
//!   [VDD |            MCE gate (ED), W ce_w x L ce_l     | VDD]   pfet, S/D and body VDD
//!     ED zone: MCE's gate contact, li to MPE's last drain, the ED pin
//!   [ED  |==== MPE4 (L en_l) ====| EN3]                          \
//!   [EN2 |==== MPE3 =============| EN3]    lvt, one poly          |  serpentine: the
//!   [EN2 |==== MPE2 =============| EN1]    (EOB) over them all    |  joins alternate
//!   [VDD |==== MPE1 =============| EN1]                          /  right, left, right
//!     EOB zone: the poly's contact and the EOB pin
//!   ======== n-tap, li, met1 (VDD) ==========================
//! ```
//!
//! The pins (EOB, ED) are met1 pads under a via: the bus's branches come down from them
//! across the row below to the bus (`Row::reserve` keeps that row's pins clear).

use super::cells::{RAIL_H, TAP_EDGE};
use crate::blocks::pump::design::Design;
use crate::geom::{Cell, Rect};
use crate::kit::Kit;
use crate::prim::{li_over_column, mcon, place_strip_5c, tap_contact_pitch};

/// Between the MPE strips: diff/tap.3 (270) with room; their columns' li keep li.3, nm.
const STRING_GAP: i64 = 400;
/// The EOB zone under the lowest MPE strip: the poly contact with licon.14 (190) to the tap
/// and the strip, its li pad clear of the tap's li, nm.
const EOB_ZONE: i64 = 800;
/// The EOB contact's centre above the bottom tap, nm.
const EOB_Y: i64 = 385;
/// The ED zone between MPE's top strip and MCE: MCE's gate contact with Magic's licon.9 +
/// psd.5a (235) to both diffusions and its poly pad poly.2 from MPE's end caps, nm.
const ED_ZONE: i64 = 1000;
/// The ED contact's centre above MPE's top strip, nm.
const ED_Y: i64 = 540;
/// Tap stripe to the strips: as in the rows, nm.
const TAP_GAP: i64 = 400;
/// The EOB contact's centre right of MPE's gates' left end, nm.
const EOB_X: i64 = 1000;
/// lvtn around MPE: lvtn.4b (180) past its gates with room, short of MCE's gate by more than
/// Magic's 360 (lvtn.3a between FETs), nm.
const LVTN_M: i64 = 400;
/// p implant beyond the strips, nm (nsd.5a and more, as in the rows).
const IMPLANT: i64 = 175;
/// A poly contact pad: half height (licon.8a) and half width (licon.8), nm.
const PAD_H: i64 = 165;
const PAD_W: i64 = 135;

pub struct Enable {
    pub cell: Cell,
    /// Width (the longer strip) and height of the region, nm.
    pub w: i64,
    pub h: i64,
    /// The met1 rails of the bottom and top taps (VDD).
    pub rails: [Rect; 2],
    /// Pins (met1 pads for a via): EOB and ED.
    pub eob: (i64, i64),
    pub ed: (i64, i64),
    pub nwell: Rect,
    /// Devices' diffusion by name.
    pub devices: Vec<(String, Rect)>,
}

fn tap(c: &mut Cell, k: &Kit, t: Rect) -> Rect {
    let r = &k.rules;
    let ly = &k.layers;
    c.rect(ly.tap, t);
    c.rect(ly.nsdm, t.grow(r.nsd_5a, r.nsd_5a));
    c.rect(ly.li, t);
    let pitch = tap_contact_pitch(k);
    let mut x = t.x0 + r.licon_7;
    while x + r.licon_1 + r.licon_7 <= t.x1 {
        c.rect(ly.licon, Rect::centred(x + r.licon_1 / 2, t.cy(), r.licon_1, r.licon_1));
        c.rect(ly.mcon, Rect::centred(x + r.ct_1 / 2, t.cy(), r.ct_1, r.ct_1));
        x += pitch;
    }
    c.rect(ly.met1, t)
}

pub fn enable(k: &Kit, d: &Design) -> Enable {
    let r = &k.rules;
    let ly = &k.layers;
    let li5 = r.li_5;
    let mut c = Cell::new("enable");
    let mpe_len = 2 * crate::prim::sd_end(k) + d.en_l;
    let mce_len = 2 * crate::prim::sd_end(k) + d.ce_l;
    let w = mpe_len.max(mce_len);
    let tap0 = Rect::new(0, TAP_EDGE, w, TAP_EDGE + RAIL_H);
    let bottom = tap(&mut c, k, tap0);

    // ---- MPE: the string, lowest strip first, one poly over all their gates
    let s0 = tap0.y1 + EOB_ZONE;
    let strips: Vec<_> = (0..d.en_series).map(|i| place_strip_5c(&mut c, k, 0, s0 + i as i64 * (d.en_w + STRING_GAP), d.en_w, 1, d.en_l)).collect();
    let (gx0, gx1) = (strips[0].gates[0].x0, strips[0].gates[0].x1);
    let top = strips.last().unwrap().diff.y1;
    let y_eob = tap0.y1 + EOB_Y;
    c.rect(ly.poly, Rect::new(gx0, y_eob - PAD_H, gx1, top + r.poly_8));
    for s in &strips {
        for i in 0..2 {
            li_over_column(&mut c, k, s.column(i));
        }
    }
    // MPE1's source (left) down to the tap; the joins alternate right, left, ...
    let c0 = strips[0].column(0);
    c.rect(ly.li, Rect::new(c0.x0, tap0.y0, c0.x1, c0.y1 + li5));
    for i in 0..strips.len() - 1 {
        let side = if i % 2 == 0 { 1 } else { 0 };
        let (a, b) = (strips[i].column(side), strips[i + 1].column(side));
        c.rect(ly.li, Rect::new(a.x0, a.y0, a.x1, b.y1));
    }
    // the last drain: right if the last strip is an even one, else left
    let n = strips.len();
    let ed_col = strips[n - 1].column(if (n - 1) % 2 == 0 { 1 } else { 0 });
    // EOB: the poly's contact under the string
    let x_eob = gx0 + EOB_X;
    let eob_cut = c.rect(ly.licon, Rect::centred(x_eob, y_eob, r.licon_1, r.licon_1));
    c.rect(ly.li, eob_cut.grow(0, li5));
    mcon(&mut c, k, x_eob, y_eob, false);

    // ---- MCE over the string, its S/D up to the top tap, its gate's contact under it
    let y_mce = top + ED_ZONE;
    let mce = place_strip_5c(&mut c, k, 0, y_mce, d.ce_w, 1, d.ce_l);
    let mg = mce.gates[0];
    let y_ed = top + ED_Y;
    c.rect(ly.poly, Rect::new(mg.x0, y_ed - PAD_H, mg.x1, mg.y1 + r.poly_8));
    let tap1 = Rect::new(0, mce.diff.y1 + TAP_GAP, w, mce.diff.y1 + TAP_GAP + RAIL_H);
    for i in 0..2 {
        let col = mce.column(i);
        c.rect(ly.li, Rect::new(col.x0, col.y0 - li5, col.x1, tap1.y1));
    }
    let upper = tap(&mut c, k, tap1);
    let x_edc = ed_col.cx().clamp(mg.x0 + PAD_W, mg.x1 - PAD_W);
    let ed_cut = c.rect(ly.licon, Rect::centred(x_edc, y_ed, r.licon_1, r.licon_1));
    // ED: the last drain's li up into the zone, a bar to MCE's contact (li.5 past it)
    c.rect(ly.li, Rect::new(ed_col.x0, ed_col.y0 - li5, ed_col.x1, y_ed + r.licon_1 / 2));
    c.rect(ly.li, Rect::new(ed_col.x0.min(ed_cut.x0 - li5), ed_cut.y0, ed_col.x1.max(ed_cut.x1 + li5), ed_cut.y1));
    mcon(&mut c, k, ed_col.cx(), y_ed, false);

    // ---- implants, lvtn, n-well
    c.rect(ly.psdm, Rect::new(-IMPLANT, s0 - IMPLANT, mpe_len + IMPLANT, top + IMPLANT));
    c.rect(ly.psdm, mce.diff.grow(IMPLANT, IMPLANT));
    c.rect(ly.lvtn, Rect::new(gx0 - LVTN_M, s0 - LVTN_M, gx1 + LVTN_M, top + LVTN_M));
    let h = tap1.y1 + TAP_EDGE;
    let nwell = c.rect(ly.nwell, Rect::new(-TAP_EDGE, 0, w + TAP_EDGE, h));
    let mut devices: Vec<(String, Rect)> = strips.iter().enumerate().map(|(i, s)| (format!("MPE{}", i + 1), s.diff)).collect();
    devices.push(("MCE".into(), mce.diff));
    Enable { cell: c, w, h, rails: [bottom, upper], eob: (x_eob, y_eob), ed: (ed_col.cx(), y_ed), nwell, devices }
}
