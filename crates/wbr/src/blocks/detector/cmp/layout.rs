//! Layout of det_cmp, the detector's comparator, one flat cell in rows from bottom to top:
//!
//! ```text
//!   top    n-tap stripe (VDD, met1 rail)                                     \
//!          MT   [VDD] ====== VO (L 20 um) ====== [TL]                          |
//!          MP2  [VDD] ====== VO (L 20 um) ====== [O2]                          | n-well
//!          VO poly: the A gates' bridge joined to MT and MP2's gates, one contact, met1 to the left edge
//!          pair [XA] MPA0 [TL] MPN0 [XB] MPN1 [TL] MPA1 [XA]  (A B B A)   MPI [VDD] O2 [OSC_ON] -> right edge
//!          VR poly: the B gates' bridge, one contact, met1 to the left edge;  /
//!          O2 met1 track from MN2's drain to the inverter's gate
//!          N row [XA] MNA [VSS] MNB [XB]   [VSS] MN2 [O2]                 MNI [VSS] O2 [OSC_ON]
//!   bottom p-tap stripe (VSS, met1 rail)
//! ```
//!
//! The input pair is one strip, interdigitated A B B A about its middle column (common
//! centroid); the mirror MNA/MNB is one strip below it with the same gate length, so XA and
//! XB drop straight down in li (the pair's outer columns to MNA's drain, its middle column to
//! MNB's). Every lvt device sits under one lvtn rectangle; the standard-Vt inverter stands
//! right of it, its two devices on one vertical gate. Pins: VO and VR on met1 at the left
//! edge, OSC_ON on met1 at the right edge between two VSS shield wires (strapped down the
//! right edge to the VSS rail), VDD and VSS on the met1 rails at the left edge.

use crate::blocks::detector::design::Design;
use crate::geom::{Cell, Pin, Rect};
use crate::kit::Kit;
use crate::prim::{finish, li_over_column, mcon, npc_around, place_strip, poly_contact, snap_down, snap_up, via1, Strip, EDGE_PIN_LEN};

/// Room left of the devices: the n-well's edge and the VO and VR runs to their pins, nm.
const LEFT: i64 = 1000;
/// Room right of the inverter: the n-well's enclosure and the OSC_ON run to its pin, nm.
const RIGHT: i64 = 600;
/// Tap stripe to strip and MP2 to MT, nm: clear of diff/tap.3 and of the gates' end caps
/// (poly.8 + poly.5), with the implants of both sides (nsd.5a twice) meeting between.
const STRIP_GAP: i64 = 400;
/// The pair's top to MP2's bottom: the VO poly contact between them, licon.9 + psd.5a from
/// both diffusions' psdm, nm.
const VO_GAP: i64 = 1000;
/// The N row's top to the pair's bottom: the B bridge and its contact under the pair, the
/// N gates' contacts over the N row (npc.2 between their npc), the n-well edge, nm.
const CHANNEL: i64 = 1800;
/// The lvt strips' right end to the inverter's strips: lvtn.4b and lvtn.3b on either side of
/// the lvtn edge, with room for Magic's FET-to-FET form of the same rules (360/415 nm), nm.
const INV_GAP: i64 = 470;
/// Where rows meet the cell edge, stripes sit this much beyond their governing rule, nm.
const EDGE_MARGIN: i64 = 20;

pub fn layout(k: &Kit, d: &Design) -> (Vec<Cell>, Vec<Pin>, Rect) {
    let r = &k.rules;
    let ly = &k.layers;
    let g = k.grid;
    let con = r.licon_1;
    let mut c = Cell::new("det_cmp");
    assert_eq!(d.in_fingers, 2, "the pair is drawn A B B A: two fingers a side");
    assert_eq!(d.in_l, d.ld_l, "XB drops straight from the pair's middle column to MNB's: equal gate lengths");
    let fw = d.in_w / d.in_fingers as i64;

    // ---- y plan, bottom up
    let tap_edge = snap_up(r.difftap_10.max(r.difftap_11).max(r.nsd_5a) + EDGE_MARGIN, g);
    let rail_h = con + 2 * (r.licon_5a.max(r.m1_4) + g);
    let ptap_y0 = tap_edge;
    let y_nb = ptap_y0 + rail_h + STRIP_GAP; // bottom of the N row's W = ld_w strips
    let y_n = y_nb + d.ld_w; // N row top: every N strip top-aligned
    let y_a = y_n + CHANNEL; // the pair's bottom
    let y_at = y_a + fw;
    let y_p2 = y_at + VO_GAP;
    let y_mt = y_p2 + d.p2_w + STRIP_GAP;
    let ntap_y0 = y_mt + d.tail_w + STRIP_GAP;
    let h = ntap_y0 + rail_h + tap_edge;

    // ---- devices: the strips of one row start at the same x, so their first columns align
    let x0 = LEFT;
    let pair = place_strip(&mut c, k, x0, y_a, fw, 4, d.in_l);
    let mp2 = place_strip(&mut c, k, x0, y_p2, d.p2_w, 1, d.p2_l);
    let mt = place_strip(&mut c, k, x0, y_mt, d.tail_w, 1, d.tail_l);
    let nab = place_strip(&mut c, k, x0, y_nb, d.ld_w, 2, d.ld_l);
    let mn2 = place_strip(&mut c, k, nab.diff.x1 + r.difftap_3, y_nb, d.ld_w, 1, d.ld_l);
    let lvt: [&Strip; 5] = [&pair, &mp2, &mt, &nab, &mn2];
    let lvt_x1 = lvt.iter().map(|s| s.diff.x1).max().unwrap();
    let x_i = lvt_x1 + INV_GAP;
    let mpi = place_strip(&mut c, k, x_i, y_a, d.out_wp, 1, d.out_l);
    let mni = place_strip(&mut c, k, x_i, y_n - d.out_wn, d.out_wn, 1, d.out_l);
    let w = mpi.diff.x1 + RIGHT;
    let outline = Rect::new(0, 0, w, h);
    assert!(pair.gates[3].x1 <= mp2.gates[0].x1, "the VO poly over the pair must not reach past MP2's gate");
    assert_eq!(pair.column(2).x0, nab.column(2).x0, "XB column alignment");

    // ---- poly
    let p8 = r.poly_8;
    let reach = r.poly_8 + r.poly_2; // a gate that joins a bridge reaches this far past its diffusion
    let bridge_h = con + 2 * r.licon_8;
    // pair: A gates (0, 3) up into the VO poly, B gates (1, 2) down into the VR bridge
    for (i, gt) in pair.gates.iter().enumerate() {
        let a = i == 0 || i == 3;
        let (lo, hi) = if a { (y_a - p8, y_at + reach) } else { (y_a - reach, y_at + p8) };
        c.rect(ly.poly, Rect::new(gt.x0, lo, gt.x1, hi));
    }
    let vr_bridge = c.rect(ly.poly, Rect::new(pair.gates[1].x0, y_a - reach - bridge_h, pair.gates[2].x1, y_a - reach));
    // VO: the A gates' bridge, MP2's and MT's gates, one poly
    let vo_poly = c.rect(ly.poly, Rect::new(pair.gates[0].x0, y_at + reach, mp2.gates[0].x1, y_p2));
    assert_eq!((mp2.gates[0].x0, mp2.gates[0].x1), (mt.gates[0].x0, mt.gates[0].x1), "MP2 and MT share their gate's poly");
    c.rect(ly.poly, Rect::new(mp2.gates[0].x0, y_p2, mp2.gates[0].x1, mt.diff.y1 + p8));
    // N row: gates up past the row to a contact clear of the columns' li (li.5 + li.3 + li.5
    // over the diffusion's top) and of the diffusion (licon.14)
    let nc_y0 = y_n + (2 * r.li_5 + r.li_3).max(r.licon_14);
    let n_top = nc_y0 + con + r.licon_8;
    for gt in nab.gates.iter().chain(&mn2.gates) {
        c.rect(ly.poly, Rect::new(gt.x0, y_nb - p8, gt.x1, n_top));
    }
    // MNA and MNB's gates joined (both XA)
    c.rect(ly.poly, Rect::new(nab.gates[0].x0, n_top - bridge_h, nab.gates[1].x1, n_top));
    // the inverter: one vertical gate over MNI and MPI
    let ig = mpi.gates[0];
    c.rect(ly.poly, Rect::new(ig.x0, mni.diff.y0 - p8, ig.x1, mpi.diff.y1 + p8));

    // ---- poly contacts (li pads along y), their npc
    let inset = 200; // a contact this far into a wide gate from its left edge
    let (vr_cut, vr_pad) = poly_contact(&mut c, k, vr_bridge.x0 + inset, vr_bridge.y0 + r.licon_8, true);
    let (vo_cut, _vo_pad) = poly_contact(&mut c, k, vo_poly.x0 + inset, vo_poly.y0 + r.licon_8, true);
    let (xa_cut, xa_pad) = poly_contact(&mut c, k, nab.gates[0].x0 + inset, nc_y0, true);
    let (xb_cut, xb_pad) = poly_contact(&mut c, k, mn2.gates[0].x0 + inset, nc_y0, true);
    let y_trk = vr_cut.cy(); // the channel's met1 track: VR and O2
    let (o2_cut, _o2_pad) = poly_contact(&mut c, k, ig.cx() - con / 2, y_trk - con / 2, true);
    for cut in [vr_cut, vo_cut, xa_cut, xb_cut, o2_cut] {
        npc_around(&mut c, k, &[cut]);
    }

    // ---- li over every contact column
    for s in [&pair, &mp2, &mt, &nab, &mn2, &mpi, &mni] {
        for i in 0..s.columns.len() {
            li_over_column(&mut c, k, s.column(i));
        }
    }
    let li5 = r.li_5;

    // ---- taps: stripes across the cell, li and a met1 rail over each, contacts at the tap pitch
    let ptap = Rect::new(tap_edge, ptap_y0, w - tap_edge, ptap_y0 + rail_h);
    let ntap = Rect::new(tap_edge, ntap_y0, w - tap_edge, ntap_y0 + rail_h);
    let mut rails = vec![];
    for (t, imp) in [(ptap, ly.psdm), (ntap, ly.nsdm)] {
        c.rect(ly.tap, t);
        c.rect(imp, t.grow(r.nsd_5a, r.nsd_5a));
        c.rect(ly.li, Rect::new(0, t.y0, w, t.y1));
        rails.push(c.rect(ly.met1, Rect::new(0, t.y0, w, t.y1)));
        let pitch = crate::prim::tap_contact_pitch(k);
        let mut x = t.x0 + r.licon_7;
        while x + con + r.licon_7 <= t.x1 {
            c.rect(ly.licon, Rect::new(x, t.cy() - con / 2, x + con, t.cy() - con / 2 + con));
            c.rect(ly.mcon, Rect::new(x, t.cy() - r.ct_1 / 2, x + r.ct_1, t.cy() - r.ct_1 / 2 + r.ct_1));
            x += pitch;
        }
    }
    let (vss_rail, vdd_rail) = (rails[0], rails[1]);

    // ---- VDD: MP2's and MT's sources up into the n-tap (one li column), MPI's likewise
    for col in [mp2.column(0), mpi.column(0)] {
        c.rect(ly.li, Rect::new(col.x0, col.y0 - li5, col.x1, ntap.y1));
    }
    // ---- VSS: MNA/MNB's shared source, MN2's and MNI's sources down into the p-tap
    for col in [nab.column(1), mn2.column(0), mni.column(0)] {
        c.rect(ly.li, Rect::new(col.x0, ptap.y0, col.x1, col.y1 + li5));
    }

    // ---- XA: the pair's outer columns (met1 low across the strip), down in li to MNA's
    // drain, over to MNA/MNB's gate contact
    let (p0, p4) = (pair.column(0), pair.column(4));
    c.rect(ly.li, Rect::new(p0.x0, nab.column(0).y0 - li5, p0.x1, p0.y1 + li5));
    c.rect(ly.li, Rect::new(p0.x0, xa_pad.y0, xa_pad.x1, xa_pad.y1));
    let m1h = r.via_1a + 2 * r.via_4a; // met1 track height: a via's pad
    let y_xa = y_a + fw / 4;
    mcon(&mut c, k, p0.cx(), y_xa, true);
    mcon(&mut c, k, p4.cx(), y_xa, true);
    c.rect(ly.met1, Rect::new(p0.cx() - r.ct_1 / 2 - r.m1_5, y_xa - m1h / 2, p4.cx() + r.ct_1 / 2 + r.m1_5, y_xa + m1h / 2));

    // ---- XB: the pair's middle column down in li to MNB's drain, over to MN2's gate contact
    let p2c = pair.column(2);
    c.rect(ly.li, Rect::new(p2c.x0, nab.column(2).y0 - li5, p2c.x1, p2c.y1 + li5));
    c.rect(ly.li, Rect::new(p2c.x0, xb_pad.y0, xb_pad.x1, xb_pad.y1));

    // ---- TL: the pair's columns 1 and 3 (met1 high across the strip) out right past the
    // strip, up on met2 to MT's drain
    let y_tl = y_at - fw / 4;
    let x_tl = snap_down(pair.diff.x1 + 500, g);
    mcon(&mut c, k, pair.column(1).cx(), y_tl, true);
    mcon(&mut c, k, pair.column(3).cx(), y_tl, true);
    c.rect(ly.met1, Rect::new(pair.column(1).cx() - r.ct_1 / 2 - r.m1_5, y_tl - m1h / 2, x_tl + m1h / 2, y_tl + m1h / 2));
    via1(&mut c, k, x_tl, y_tl, false);
    let mt_d = mt.column(1);
    let y_mtc = mt.diff.cy();
    mcon(&mut c, k, mt_d.cx(), y_mtc, true);
    c.rect(ly.met1, Rect::new(x_tl - m1h / 2, y_mtc - m1h / 2, mt_d.cx() + r.ct_1 / 2 + r.m1_5, y_mtc + m1h / 2));
    via1(&mut c, k, x_tl, y_mtc, false);
    let m2w = r.via_1a + 2 * r.m2_4;
    c.rect(ly.met2, Rect::new(x_tl - m2w / 2, y_tl, x_tl + m2w / 2, y_mtc));

    // ---- O2: MP2's drain down on met2 to the channel's track, which joins MN2's drain (li up
    // from its column) and the inverter's gate contact
    let p2d = mp2.column(1);
    mcon(&mut c, k, p2d.cx(), p2d.cy(), true);
    let (pad1, _) = via1(&mut c, k, p2d.cx(), p2d.cy(), false);
    c.rect(ly.met1, pad1.grow(r.m1_5, 0));
    via1(&mut c, k, p2d.cx(), y_trk, false);
    c.rect(ly.met2, Rect::new(p2d.cx() - m2w / 2, y_trk, p2d.cx() + m2w / 2, p2d.cy()));
    let n2d = mn2.column(1);
    c.rect(ly.li, Rect::new(n2d.x0, n2d.y0 - li5, n2d.x1, y_trk + r.ct_1 / 2 + li5));
    mcon(&mut c, k, n2d.cx(), y_trk, true);
    mcon(&mut c, k, o2_cut.cx(), y_trk, true);
    c.rect(ly.met1, Rect::new(n2d.cx() - r.ct_1 / 2 - r.m1_5, y_trk - m1h / 2, o2_cut.cx() + r.ct_1 / 2 + r.m1_5, y_trk + m1h / 2));

    // ---- OSC_ON: MNI's and MPI's drains joined in li, met1 out to the right edge
    let (nd, pd) = (mni.column(1), mpi.column(1));
    c.rect(ly.li, Rect::new(nd.x0, nd.y0 - li5, nd.x1, pd.y1 + li5));
    let y_osc = mpi.diff.cy();
    mcon(&mut c, k, pd.cx(), y_osc, true);
    let osc_run = c.rect(ly.met1, Rect::new(pd.cx() - r.ct_1 / 2 - r.m1_5, y_osc - m1h / 2, w, y_osc + m1h / 2));
    // its shield: met1 on VSS below and above it to the edge (m1.2 away), joined round its
    // inner end and strapped down the right edge to the VSS rail; the detector's top carries
    // all three on (checks/osc_shield.rs)
    let sg = r.m1_2;
    let sh_x0 = osc_run.x0 - sg - m1h;
    let sh_lo = c.rect(ly.met1, Rect::new(sh_x0, osc_run.y0 - sg - m1h, w, osc_run.y0 - sg));
    let sh_hi = c.rect(ly.met1, Rect::new(sh_x0, osc_run.y1 + sg, w, osc_run.y1 + sg + m1h));
    c.rect(ly.met1, Rect::new(sh_x0, sh_lo.y0, osc_run.x0 - sg, sh_hi.y1));
    c.rect(ly.met1, Rect::new(w - m1h, vss_rail.y0, w, sh_lo.y1));

    // ---- VR and VO: their gate contacts out to the left edge on met1
    mcon(&mut c, k, vr_cut.cx(), vr_cut.cy(), true);
    let vr_run = c.rect(ly.met1, Rect::new(0, y_trk - m1h / 2, vr_cut.cx() + r.ct_1 / 2 + r.m1_5, y_trk + m1h / 2));
    let _ = vr_pad;
    mcon(&mut c, k, vo_cut.cx(), vo_cut.cy(), true);
    let vo_run = c.rect(ly.met1, Rect::new(0, vo_cut.cy() - m1h / 2, vo_cut.cx() + r.ct_1 / 2 + r.m1_5, vo_cut.cy() + m1h / 2));

    // ---- implants, wells, threshold
    c.rect(ly.psdm, pair.diff.grow(r.nsd_5a, r.nsd_5a));
    c.rect(ly.psdm, mp2.diff.union(&mt.diff).grow(r.nsd_5a, r.nsd_5a));
    c.rect(ly.psdm, mpi.diff.grow(r.nsd_5a, r.nsd_5a));
    let ndiff = [&nab, &mn2, &mni].iter().map(|s| s.diff).reduce(|a, b| a.union(&b)).unwrap();
    c.rect(ly.nsdm, ndiff.grow(r.nsd_5a, r.nsd_5a));
    // n-well edge between the rows: diff/tap.9 over the N row, diff/tap.8 under the P row
    let (nw_lo, nw_hi) = (y_n + r.difftap_9, y_a - r.difftap_8);
    let nw_y0 = snap_down((nw_lo + nw_hi) / 2, g);
    assert!(nw_lo <= nw_y0 && nw_y0 <= nw_hi);
    c.rect(ly.nwell, Rect::new(0, nw_y0, w, h));
    // lvtn over every lvt device, its right edge lvtn.4b past their gates and lvtn.3b short of
    // the inverter's
    let lvt_gate_x1 = lvt.iter().flat_map(|s| s.gates.iter()).map(|gt| gt.x1).max().unwrap();
    let (lv_lo, lv_hi) = (lvt_gate_x1 + r.lvtn_4b, ig.x0 - r.lvtn_3b.max(r.lvtn_3a));
    let lv_x1 = snap_down((lv_lo + lv_hi) / 2, g);
    assert!(lv_lo <= lv_x1 && lv_x1 <= lv_hi, "no room for the lvtn edge between the lvt devices and the inverter");
    c.rect(ly.lvtn, Rect::new(0, 0, lv_x1, h));

    let pins = vec![
        Pin { name: "VDD".into(), layer: ly.met1, rect: vdd_rail.left(EDGE_PIN_LEN) },
        Pin { name: "VSS".into(), layer: ly.met1, rect: vss_rail.left(EDGE_PIN_LEN) },
        Pin { name: "VO".into(), layer: ly.met1, rect: vo_run.left(EDGE_PIN_LEN) },
        Pin { name: "VR".into(), layer: ly.met1, rect: vr_run.left(EDGE_PIN_LEN) },
        Pin { name: "OSC_ON".into(), layer: ly.met1, rect: osc_run.right(EDGE_PIN_LEN) },
    ];
    finish(&mut c, k, &pins, outline);
    (vec![c], pins, outline)
}
