//! Layout of det_pair, one flat cell. Every string is a diffusion strip along x with its five
//! lvt gates (16 um poly stripes) and contacts at its two ends only; MP0 strings carry their
//! standard-Vt switch in the same strip, left of the lvt gates (the switch's drain is the
//! string's top node, so it needs no contact). Strings lie side by side in rows, bottom to top:
//!
//! ```text
//!   top    VSS rail (met1 over a p-tap stripe)                            pin VSS
//!          n-tap stripe (VDD, met1)                                  \
//!          MD0_1                                                      | MP0's n-well (VDD):
//!          MP0 / MP0' strings, d = 10 .. 1 (upper half)               | two halves joined by
//!          VO gate contacts (met1 to the VO bar)                     /  a column at the left
//!          n-tap (VO)                                                \
//!          MD1_1, MP1 x5 (VBB gate contacts in the middle gaps), MD1_0| MP1's n-well (VO)
//!          n-tap (VO)                                                /
//!          VO gate contacts                                          \
//!          MP0 / MP0' strings, d = 1 .. 10 (lower half)               | MP0's n-well
//!          MD0_0                                                      |
//!          n-tap stripe (VDD)                                        /
//!   bottom VDD rail (met1)                                                pin VDD
//! ```
//!
//! Across, left to right: the TC pins (met1, left edge), the TC inverters (nfets on the
//! substrate beside a p-tap, pfets in MP0's well's left column beside an n-tap), the met2 buses
//! (VSS, TCB0..TCB3) the switch gates reach by met1 stubs, the VDD bar (met2) over the
//! strings' left contacts, the strings, the VO bar (met1) over their right contacts, and the
//! VO (met1) and VBB (met2) pins at the right edge.
//!
//! MP0 and MP0' are split evenly between the halves and mirrored about MP1 (common centroid):
//! each half holds half of every group, interleaved by `half_order`; the odd string of the
//! base slices sits in the lower half, group 0's single string in the same place above. A
//! dummy string ends each well's row: MD0 outside the MP0 strings, MD1 at both ends of MP1.

use crate::blocks::detector::design::Design;
use crate::geom::{Cell, Pin, Rect};
use crate::kit::Kit;
use crate::prim::{finish, npc_around, sd_end, snap_down, snap_up, tap_contact_pitch, tap_width, EDGE_PIN_LEN};

/// Width of the VDD and VSS rails, nm.
const RAIL_W: i64 = 1000;
/// Width and pitch of the met2 buses (VSS, TCB<g>) and width of the VDD bar, nm.
const BUS_W: i64 = 300;
const BUS_PITCH: i64 = 500;
const VDD_BAR_W: i64 = 400;
/// Height of a met1 stub (room for a via1 with its enclosure), nm.
const STUB_H: i64 = 290;
/// Poly contacts along a 16 um gate stripe: first one this far in from the stripe's side, then
/// one a pitch, nm (gates carry no current: a few contacts do).
const STRIPE_MARGIN: i64 = 500;
const STRIPE_PITCH: i64 = 1000;
/// The VO bar's reach right of the strings' ends (the VBB run crosses it on met2), nm.
const VO_BAR_RIGHT: i64 = 300;
/// Width of the VO and VBB runs to their pins, nm.
const PIN_W: i64 = 400;
/// The inverter block's bottom above the lower half's VO gate band, nm.
const INV_ABOVE: i64 = 1000;

/// The switch a string of MP0 hangs from: a base slice (gate VSS) or group g of MP0' (TCB<g>).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Role {
    Base,
    Trim(usize),
}

/// The MP0 strings of one half, from MP1 outwards. Each group puts half its strings in each
/// half; those halves are interleaved by their fractional positions ((i + 1/2) / n), which
/// spreads every group over the half; the odd strings (of groups with an odd count) take the
/// odd slots, the first of them in the lower half, the next in the upper, and so on.
fn half_order(d: &Design, upper: bool) -> Vec<Role> {
    let groups: Vec<(Role, usize)> =
        std::iter::once((Role::Base, d.n0_base)).chain(d.trim_groups.iter().enumerate().map(|(g, &n)| (Role::Trim(g), n))).collect();
    let odd: Vec<Role> = groups.iter().filter(|(_, n)| n % 2 == 1).map(|(r, _)| *r).collect();
    assert!(odd.len() % 2 == 0, "the odd strings pair up across the halves");
    let mine: Vec<Role> = odd.iter().enumerate().filter(|(i, _)| (i % 2 == 1) == upper).map(|(_, r)| *r).collect();
    // (key, order, slot): key = (2i + 1) / (2n) compared as fractions
    let mut items: Vec<((i64, i64), usize, Option<Role>)> = vec![];
    for (gi, (role, n)) in groups.iter().enumerate() {
        let h = (n / 2) as i64;
        for i in 0..h {
            items.push(((2 * i + 1, 2 * h), gi, Some(*role)));
        }
    }
    let m = mine.len() as i64;
    for i in 0..m {
        items.push(((2 * i + 1, 2 * m), groups.len(), None));
    }
    items.sort_by(|a, b| (a.0 .0 * b.0 .1).cmp(&(b.0 .0 * a.0 .1)).then(a.1.cmp(&b.1)));
    let mut odd_it = mine.into_iter();
    items.into_iter().map(|(_, _, r)| r.unwrap_or_else(|| odd_it.next().unwrap())).collect()
}

/// A drawn string: its diffusion and the contact columns at its two ends.
struct Str {
    diff: Rect,
    left: Rect,
    right: Rect,
}

/// A diffusion strip from x0 to x1 at y0, `w` wide, with a contact column at each end (licon.5a
/// from the end, as `place_strip` puts them): the gates are the row's poly stripes.
fn place_string(c: &mut Cell, k: &Kit, x0: i64, x1: i64, y0: i64, w: i64) -> Str {
    let r = &k.rules;
    let con = r.licon_1;
    let diff = c.rect(k.layers.diff, Rect::new(x0, y0, x1, y0 + w));
    c.rect(k.layers.psdm, diff.grow(r.nsd_5a, r.nsd_5a));
    let n = ((w - 2 * r.licon_5a + r.licon_2) / (con + r.licon_2)).max(1);
    let stack = n * con + (n - 1) * r.licon_2;
    let cy0 = y0 + snap_down((w - stack) / 2, k.grid);
    let mut col = |cx: i64| {
        let cuts: Vec<Rect> = (0..n).map(|i| c.rect(k.layers.licon, Rect::new(cx, cy0 + i * (con + r.licon_2), cx + con, cy0 + i * (con + r.licon_2) + con))).collect();
        let bb = cuts.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
        c.rect(k.layers.li, bb.grow(0, r.li_5));
        bb
    };
    let left = col(x0 + r.licon_5a);
    let right = col(x1 - r.licon_5a - con);
    Str { diff, left, right }
}

/// Poly contacts in one row (licon from y0 up) along the gate stripes `gates` (x ranges),
/// li over the row, npc around it. Returns the cuts and the li.
fn stripe_contacts(c: &mut Cell, k: &Kit, gates: &[(i64, i64)], y0: i64) -> (Vec<Rect>, Rect) {
    let r = &k.rules;
    let con = r.licon_1;
    let mut cuts = vec![];
    for &(a, b) in gates {
        let mut x = a + STRIPE_MARGIN;
        while x + con <= b - STRIPE_MARGIN {
            cuts.push(c.rect(k.layers.licon, Rect::new(x, y0, x + con, y0 + con)));
            x += STRIPE_PITCH;
        }
    }
    npc_around(c, k, &cuts);
    let bb = cuts.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
    let li = c.rect(k.layers.li, bb.grow(r.li_5, 0));
    (cuts, li)
}

/// An mcon on each cut.
fn mcons(c: &mut Cell, k: &Kit, cuts: &[Rect]) {
    for cut in cuts {
        c.rect(k.layers.mcon, Rect::centred(cut.cx(), cut.cy(), k.rules.ct_1, k.rules.ct_1));
    }
}

/// A tap stripe: tap, li over it, licon along its long side at the tap contact pitch (licon.7
/// from its ends), its implant (nsdm for an n-tap, psdm for a p-tap) grown by nsd.5a. Returns
/// the cuts.
fn tap_stripe(c: &mut Cell, k: &Kit, t: Rect, ntap: bool) -> Vec<Rect> {
    let r = &k.rules;
    let ly = &k.layers;
    let con = r.licon_1;
    c.rect(ly.tap, t);
    c.rect(ly.li, t);
    c.rect(if ntap { ly.nsdm } else { ly.psdm }, t.grow(r.nsd_5a, r.nsd_5a));
    let horizontal = t.w() >= t.h();
    let len = if horizontal { t.w() } else { t.h() };
    let pitch = tap_contact_pitch(k);
    let n = (len - 2 * r.licon_7 - con) / pitch + 1;
    let start = snap_down((len - ((n - 1) * pitch + con)) / 2, k.grid);
    (0..n)
        .map(|j| {
            let a = start + j * pitch;
            let cut = if horizontal {
                Rect::new(t.x0 + a, t.cy() - con / 2, t.x0 + a + con, t.cy() - con / 2 + con)
            } else {
                Rect::new(t.cx() - con / 2, t.y0 + a, t.cx() - con / 2 + con, t.y0 + a + con)
            };
            c.rect(ly.licon, Rect::new(snap_down(cut.x0, k.grid), snap_down(cut.y0, k.grid), snap_down(cut.x0, k.grid) + con, snap_down(cut.y0, k.grid) + con))
        })
        .collect()
}

/// A via1 at (cx, cy) where a horizontal met1 run meets a vertical met2 bus: met1 enclosure
/// via.5a along x and via.4a across, met2 m2.4 across and m2.5 along y.
fn via_to_bus(c: &mut Cell, k: &Kit, cx: i64, cy: i64) {
    let r = &k.rules;
    let cut = c.rect(k.layers.via, Rect::centred(cx, cy, r.via_1a, r.via_1a));
    c.rect(k.layers.met1, cut.grow(r.via_5a, r.via_4a));
    c.rect(k.layers.met2, cut.grow(r.m2_4, r.m2_5));
}

/// A horizontal met1 run from x0 to x1 centred on cy, STUB_H high, with an mcon at (mx, cy).
fn stub(c: &mut Cell, k: &Kit, x0: i64, x1: i64, cy: i64, mcon_x: Option<i64>) -> Rect {
    if let Some(mx) = mcon_x {
        c.rect(k.layers.mcon, Rect::centred(mx, cy, k.rules.ct_1, k.rules.ct_1));
    }
    c.rect(k.layers.met1, Rect::new(x0, cy - STUB_H / 2, x1, cy - STUB_H / 2 + STUB_H))
}

/// One TC inverter: a horizontal gate (L along y) across an nfet (left, on the substrate) and
/// a pfet (right, in the n-well); the nfet's source at the bottom, the pfet's at the top, so
/// the output joins the nfet's drain (top) and the pfet's (bottom) through an li column
/// between them. Returned: the input contact, the output column, the source li runs (nfet to
/// the left, pfet to the right) for the taps to join.
struct Inv {
    input: Rect,
    out: Rect,
}

/// Draw the inverter with its nfet's lower-left corner at (nx, y0); `px` is the pfet's left
/// edge, `ptap_x1`/`ntap_x0` where the source runs end (inside the taps' li).
#[allow(clippy::too_many_arguments)]
fn place_inverter(c: &mut Cell, k: &Kit, d: &Design, nx: i64, px: i64, y0: i64, ptap_x1: i64, ntap_x0: i64) -> Inv {
    let r = &k.rules;
    let ly = &k.layers;
    let con = r.licon_1;
    let end = sd_end(k);
    let len = 2 * end + d.inv_l;
    let nd = c.rect(ly.diff, Rect::new(nx, y0, nx + d.inv_wn, y0 + len));
    let pd = c.rect(ly.diff, Rect::new(px, y0, px + d.inv_wp, y0 + len));
    let gy0 = y0 + end;
    // contacts: one row at each end of each device, as many across W as fit, centred
    let row = |c: &mut Cell, dr: Rect, cy0: i64| -> Vec<Rect> {
        let w = dr.w();
        let n = ((w - 2 * r.licon_5a + r.licon_2) / (con + r.licon_2)).max(1);
        let stack = n * con + (n - 1) * r.licon_2;
        let x0 = dr.x0 + snap_down((w - stack) / 2, k.grid);
        (0..n).map(|i| c.rect(ly.licon, Rect::new(x0 + i * (con + r.licon_2), cy0, x0 + i * (con + r.licon_2) + con, cy0 + con))).collect()
    };
    let lo = y0 + r.licon_5a;
    let hi = y0 + len - r.licon_5a - con;
    let n_src = row(c, nd, lo);
    let n_drn = row(c, nd, hi);
    let p_drn = row(c, pd, lo);
    let p_src = row(c, pd, hi);
    let bb = |v: &[Rect]| v.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
    // li pads over every contact, li.5 along y
    for cut in n_src.iter().chain(&n_drn).chain(&p_drn).chain(&p_src) {
        c.rect(ly.li, cut.grow(0, r.li_5));
    }
    // output column midway between the nfet's drain pad and the pfet's pads (li.3 both sides)
    let (ns, nd_, pdr, ps) = (bb(&n_src), bb(&n_drn), bb(&p_drn), bb(&p_src));
    let col_x0 = snap_up((ns.x1 + r.li_3).max((nd.x1 + pd.x0 - con) / 2), k.grid).min(pdr.x0 - r.li_3 - con);
    let out = c.rect(ly.li, Rect::new(col_x0, pdr.y0, col_x0 + con, nd_.y1));
    c.rect(ly.li, Rect::new(nd_.x0, nd_.y0, out.x1, nd_.y1));
    c.rect(ly.li, Rect::new(out.x0, pdr.y0, pdr.x1, pdr.y1));
    // sources: the nfet's out to the p-tap on the left, the pfet's to the n-tap on the right
    c.rect(ly.li, Rect::new(ptap_x1 - con, ns.y0, ns.x1, ns.y1));
    c.rect(ly.li, Rect::new(ps.x0, ps.y0, ntap_x0 + con, ps.y1));
    // gate: poly along x from the input contact (left of the nfet) past the pfet
    let ic_x1 = nx - r.licon_14;
    let gcy = gy0 + d.inv_l / 2;
    let input = c.rect(ly.licon, Rect::new(ic_x1 - con, gcy - con / 2, ic_x1, gcy - con / 2 + con));
    c.rect(ly.li, input.grow(r.li_5, 0));
    npc_around(c, k, &[input]);
    c.rect(ly.poly, Rect::new(input.x0 - r.licon_8, gy0, pd.x1 + r.poly_8, gy0 + d.inv_l));
    Inv { input, out }
}

pub fn layout(k: &Kit, d: &Design) -> (Vec<Cell>, Vec<Pin>, Rect) {
    let r = &k.rules;
    let ly = &k.layers;
    let g = k.grid;
    let con = r.licon_1;
    let mut c = Cell::new("det_pair");
    let w = d.unit_w;
    let tapw = tap_width(k);
    let end = sd_end(k);
    let ngroups = d.trim_groups.len();

    // a poly contact in the gap next to a string: licon.14 from the diffusion and licon.9 from
    // its psdm (nsd.5a around it); the poly that holds it reaches `reach` beyond the diffusion
    let c_off = r.licon_14.max(r.licon_9 + r.nsd_5a);
    let reach = c_off + con + r.licon_8;
    // gap between strings: one string's contact poly, poly.2, the next one's end cap (poly.8)
    let gap = snap_up(reach + r.poly_2 + r.poly_8, 2 * g);
    let pitch = w + gap;

    // ---- x plan (x = 0 at the MP0 strings' left end)
    let sw = (end, end + d.sw_l);
    let sw_cx = (sw.0 + sw.1) / 2;
    // switch gate to the first lvt gate: lvtn.3b + lvtn.4b with the lvtn edge between
    let gx = sw.1 + (r.lvtn_3b + r.lvtn_4b).max(r.poly_2);
    let gates: Vec<(i64, i64)> = (0..d.series as i64).map(|i| (gx + i * (d.unit_l + r.poly_2), gx + i * (d.unit_l + r.poly_2) + d.unit_l)).collect();
    let glast = gates[gates.len() - 1].1;
    let xr = glast + end; // every string's right end
    let x_mp1 = gx - end; // MP1's (and MD1's) left end
    let mp1_nw_x0 = x_mp1 - r.difftap_8;
    // MP0's well: its left column ends nwell.2a short of MP1's well
    let col_x1 = mp1_nw_x0 - r.nwell_2a;
    // the inverters, right to left: n-tap, pfet, the well's edge, nfet, input contact, p-tap
    let ntap_x1 = col_x1 - r.difftap_10;
    let ntap_x0 = ntap_x1 - tapw;
    let px = ntap_x0 - r.difftap_3 - d.inv_wp;
    let col_x0 = px - r.difftap_8; // MP0's well's left edge
    let nx = col_x0 - r.difftap_9 - d.inv_wn;
    let ptap_x1 = nx - r.licon_14 - con - r.li_5 - r.li_3;
    let ptap_x0 = ptap_x1 - tapw;
    let le = ptap_x0 - r.nsd_5a;
    let vo_bar = (xr - r.licon_5a - con - r.m1_5, xr + VO_BAR_RIGHT);
    let re = vo_bar.1 + EDGE_PIN_LEN;
    // met2: the VDD bar over the left contacts, the buses left of it (TCB<n-1> .. TCB0, VSS)
    let lc_cx = r.licon_5a + con / 2;
    let vdd_bar = (lc_cx - VDD_BAR_W / 2, lc_cx + VDD_BAR_W / 2);
    let bus_c = |i: usize| vdd_bar.0 - r.m2_2.max(BUS_PITCH - BUS_W) - BUS_W / 2 - (ngroups - 1 - i) as i64 * BUS_PITCH;
    let tcb_bus: Vec<i64> = (0..ngroups).map(bus_c).collect();
    let vss_bus = tcb_bus[0] - BUS_PITCH;
    let rc_cx = xr - r.licon_5a - con / 2;

    // ---- y plan, bottom up (y = 0 at the top of the lower n-tap)
    let ntap_b = Rect::new(col_x0 + r.difftap_10, -tapw, xr, 0);
    let y_md0b = ntap_b.y1 + r.difftap_3;
    let lower: Vec<Role> = half_order(d, false);
    let upper: Vec<Role> = half_order(d, true);
    let nh = lower.len() as i64;
    // position j (0 = next to MP1) of the lower half, bottom edge
    let y_low = |j: usize| y_md0b + (nh - j as i64) * pitch;
    let dl = y_low(0) + w; // the lower half's top (inner) edge
    let nw_b_y1 = dl + r.difftap_8;
    let mp1_nw_y0 = nw_b_y1 + r.nwell_2a;
    let ntap_lo = Rect::new(x_mp1, mp1_nw_y0 + r.difftap_10, xr, mp1_nw_y0 + r.difftap_10 + tapw);
    let y_md1b = ntap_lo.y1 + r.difftap_3;
    let y_mp1 = |i: usize| y_md1b + (i as i64 + 1) * pitch;
    let y_md1t = y_md1b + (d.n1 as i64 + 1) * pitch;
    let ntap_hi = Rect::new(x_mp1, y_md1t + w + r.difftap_3, xr, y_md1t + w + r.difftap_3 + tapw);
    let mp1_nw_y1 = ntap_hi.y1 + r.difftap_10;
    let nw_t_y0 = mp1_nw_y1 + r.nwell_2a;
    let dt = nw_t_y0 + r.difftap_8; // the upper half's bottom (inner) edge
    let y_up = |j: usize| dt + j as i64 * pitch;
    let y_md0t = y_up(upper.len());
    let ntap_t = Rect::new(col_x0 + r.difftap_10, y_md0t + w + r.difftap_3, xr, y_md0t + w + r.difftap_3 + tapw);
    let nw_t_y1 = ntap_t.y1 + r.difftap_10;
    let ptap_t = Rect::new(le + r.nsd_5a, nw_t_y1 + r.difftap_11, re - r.nsd_5a, nw_t_y1 + r.difftap_11 + tapw);
    let rail_b = Rect::new(le, ntap_b.y1 - RAIL_W, re, ntap_b.y1);
    let rail_t = Rect::new(le, ptap_t.y0, re, ptap_t.y0 + RAIL_W);

    // ---- wells and threshold implant
    let nw_b_y0 = ntap_b.y0 - r.difftap_10;
    c.rect(ly.nwell, Rect::new(col_x0, nw_b_y0, xr + r.difftap_8, nw_b_y1));
    c.rect(ly.nwell, Rect::new(col_x0, nw_t_y0, xr + r.difftap_8, nw_t_y1));
    c.rect(ly.nwell, Rect::new(col_x0, nw_b_y0, col_x1, nw_t_y1));
    c.rect(ly.nwell, Rect::new(mp1_nw_x0, mp1_nw_y0, xr + r.difftap_8, mp1_nw_y1));
    let lv_x = (gx - r.lvtn_4b, glast + r.lvtn_4b);
    for (y0, y1) in [(y_md0b, dl), (y_md1b, y_md1t + w), (dt, y_md0t + w)] {
        c.rect(ly.lvtn, Rect::new(lv_x.0, y0 - r.lvtn_4b, lv_x.1, y1 + r.lvtn_4b));
    }

    // ---- taps and rails
    for t in [ntap_b, ntap_t] {
        let cuts = tap_stripe(&mut c, k, t, true);
        mcons(&mut c, k, &cuts);
    }
    c.rect(ly.met1, rail_b);
    c.rect(ly.met1, ntap_t);
    let cuts = tap_stripe(&mut c, k, ptap_t, false);
    mcons(&mut c, k, &cuts);
    c.rect(ly.met1, rail_t);
    for t in [ntap_lo, ntap_hi] {
        tap_stripe(&mut c, k, t, true);
        c.rect(ly.mcon, Rect::centred(rc_cx, t.cy(), r.ct_1, r.ct_1));
    }

    // ---- the strings
    let mut vo_ys = vec![]; // right-contact centres on the VO bar
    let mut bus_vias: Vec<Vec<i64>> = vec![vec![]; ngroups + 1]; // TCB0.., VSS last
    let mut vdd_vias = vec![rail_b.cy(), ntap_t.cy()];
    // MP0 halves: (roles, y of position j, +1 when the outer side is up)
    for (roles, upper_half) in [(&lower, false), (&upper, true)] {
        let ys: Vec<i64> = (0..roles.len()).map(|j| if upper_half { y_up(j) } else { y_low(j) }).collect();
        for (j, role) in roles.iter().enumerate() {
            let y = ys[j];
            let s = place_string(&mut c, k, 0, xr, y, w);
            // switch gate, its contact in the gap on the outer side
            let (py0, py1, cy0) = if upper_half { (y - r.poly_8, y + w + reach, y + w + c_off) } else { (y - reach, y + w + r.poly_8, y - c_off - con) };
            c.rect(ly.poly, Rect::new(sw.0, py0, sw.1, py1));
            let cut = c.rect(ly.licon, Rect::new(sw_cx - con / 2, cy0, sw_cx - con / 2 + con, cy0 + con));
            c.rect(ly.li, cut.grow(0, r.li_5));
            npc_around(&mut c, k, &[cut]);
            let bus = match role {
                Role::Base => ngroups,
                Role::Trim(gi) => *gi,
            };
            let bx = if bus == ngroups { vss_bus } else { tcb_bus[bus] };
            stub(&mut c, k, bx - r.via_1a / 2 - r.via_5a, sw_cx + con / 2 + r.m1_5, cut.cy(), Some(sw_cx));
            via_to_bus(&mut c, k, bx, cut.cy());
            bus_vias[bus].push(cut.cy());
            // VDD: the left contact up to the VDD bar
            c.rect(ly.mcon, Rect::centred(s.left.cx(), s.left.cy(), r.ct_1, r.ct_1));
            let vc = c.rect(ly.via, Rect::centred(s.left.cx(), s.left.cy(), r.via_1a, r.via_1a));
            c.rect(ly.met1, vc.grow(r.via_4a, r.via_5a));
            // VO: the right contact on the VO bar
            c.rect(ly.mcon, Rect::centred(s.right.cx(), s.right.cy(), r.ct_1, r.ct_1));
            vo_ys.push(s.right.cy());
        }
        // lvt gates of the half: stripes from the outermost string's end cap to the VO
        // contacts beyond the innermost one
        let (inner, outer) = (ys[0], ys[ys.len() - 1]);
        let (py0, py1, cy0) = if upper_half { (inner - reach, outer + w + r.poly_8, inner - c_off - con) } else { (outer - r.poly_8, inner + w + reach, inner + w + c_off) };
        for &(a, b) in &gates {
            c.rect(ly.poly, Rect::new(a, py0, b, py1));
        }
        let (cuts, li) = stripe_contacts(&mut c, k, &gates, cy0);
        mcons(&mut c, k, &cuts);
        c.rect(ly.met1, Rect::new(li.x0, li.y0 - r.m1_4, vo_bar.0 + r.m1_1, li.y1 + r.m1_4));
    }

    // dummies: gates, both ends and their tap joined in li (MD0 to VDD, MD1 to VO)
    // (y, outer side up, tap, string's left end)
    let dummies = [(y_md0b, false, ntap_b, 0), (y_md0t, true, ntap_t, 0), (y_md1b, false, ntap_lo, x_mp1), (y_md1t, true, ntap_hi, x_mp1)];
    for (y, up, tap, x0) in dummies {
        let s = place_string(&mut c, k, x0, xr, y, w);
        let (py0, py1, cy0) = if up { (y - reach, y + w + r.poly_8, y - c_off - con) } else { (y - r.poly_8, y + w + reach, y + w + c_off) };
        for &(a, b) in &gates {
            c.rect(ly.poly, Rect::new(a, py0, b, py1));
        }
        let (_, li) = stripe_contacts(&mut c, k, &gates, cy0);
        // gate row over to the right column, which runs through the right contact to the tap
        c.rect(ly.li, Rect::new(li.x0, li.y0, s.right.x1, li.y1));
        c.rect(ly.li, Rect::new(s.right.x0, tap.y0.min(li.y0), s.right.x1, tap.y1.max(li.y1)));
        c.rect(ly.li, Rect::new(s.left.x0, tap.y0.min(s.left.y0), s.left.x1, tap.y1.max(s.left.y1)));
        if x0 == x_mp1 {
            c.rect(ly.mcon, Rect::centred(s.right.cx(), s.right.cy(), r.ct_1, r.ct_1));
        }
    }

    // MP1: strings from VSS (left) to VO (right), gates on VBB
    let mut mp1_left = vec![];
    for i in 0..d.n1 {
        let s = place_string(&mut c, k, x_mp1, xr, y_mp1(i), w);
        c.rect(ly.mcon, Rect::centred(s.right.cx(), s.right.cy(), r.ct_1, r.ct_1));
        vo_ys.push(s.right.cy());
        mp1_left.push(s.left);
    }
    for &(a, b) in &gates {
        c.rect(ly.poly, Rect::new(a, y_mp1(0) - r.poly_8, b, y_mp1(d.n1 - 1) + w + r.poly_8));
    }
    // VSS: the left contacts joined in li; met1 from the inverters' p-tap through the VSS bus
    let mid = d.n1 / 2;
    let y_vss = mp1_left[mid].cy();
    let l0 = mp1_left[0];
    c.rect(ly.li, Rect::new(l0.x0, l0.y0 - r.li_5, l0.x1, mp1_left[d.n1 - 1].y1 + r.li_5));
    let ptap_cx = (ptap_x0 + ptap_x1) / 2;
    stub(&mut c, k, ptap_x0, l0.x1 + r.m1_5, y_vss, Some(l0.cx()));
    c.rect(ly.mcon, Rect::centred(ptap_cx, y_vss, r.ct_1, r.ct_1));
    via_to_bus(&mut c, k, vss_bus, y_vss);
    bus_vias[ngroups].push(y_vss);
    // VBB: contacts in the two gaps about the middle string, joined at the right, out on met2
    let vbb_rows: Vec<i64> = [mid - 1, mid].iter().map(|&i| y_mp1(i) + w + snap_down((gap - con) / 2, g)).collect();
    let joiner_x1 = vo_bar.0 - r.m1_2;
    let joiner_x0 = joiner_x1 - BUS_W;
    let mut vbb_m1 = vec![];
    for &cy0 in &vbb_rows {
        let (cuts, li) = stripe_contacts(&mut c, k, &gates, cy0);
        mcons(&mut c, k, &cuts);
        vbb_m1.push(c.rect(ly.met1, Rect::new(li.x0, li.y0 - r.m1_4, joiner_x1, li.y1 + r.m1_4)));
    }
    c.rect(ly.met1, Rect::new(joiner_x0, vbb_m1[0].y0, joiner_x1, vbb_m1[1].y1));
    let vbb_y = (vbb_m1[0].y1 + vbb_m1[1].y0) / 2;
    let jcx = (joiner_x0 + joiner_x1) / 2;
    let vcut = c.rect(ly.via, Rect::centred(jcx, vbb_y, r.via_1a, r.via_1a));
    c.rect(ly.met1, vcut.grow(r.via_4a, r.via_5a));
    let vbb_run = c.rect(ly.met2, Rect::new(vcut.x0 - r.m2_5, vbb_y - PIN_W / 2, re, vbb_y - PIN_W / 2 + PIN_W));

    // VO bar over every VO right contact, out to the right edge in the gap below MP1's VBB rows
    let vo_lo = vo_ys.iter().min().unwrap() - con / 2 - r.m1_5;
    let vo_hi = vo_ys.iter().max().unwrap() + con / 2 + r.m1_5;
    c.rect(ly.met1, Rect::new(vo_bar.0, vo_lo, vo_bar.1, vo_hi));
    let vo_y = y_mp1(0) + w + gap / 2;
    let vo_run = c.rect(ly.met1, Rect::new(vo_bar.0, vo_y - PIN_W / 2, re, vo_y - PIN_W / 2 + PIN_W));

    // ---- TC inverters, left of the buses, above the lower half
    let band = 2 * end + d.inv_l + r.difftap_3;
    let inv_y0 = dl + INV_ABOVE;
    let y_vdd = y_mp1(mid + 1) + w / 2;
    let ntap_inv = Rect::new(ntap_x0, inv_y0, ntap_x1, y_vdd + STUB_H / 2);
    let ptap_inv = Rect::new(ptap_x0, inv_y0, ptap_x1, y_vss + STUB_H / 2);
    tap_stripe(&mut c, k, ntap_inv, true);
    tap_stripe(&mut c, k, ptap_inv, false);
    let mut tc_runs = vec![];
    for gi in 0..ngroups {
        let y0 = inv_y0 + gi as i64 * band;
        let inv = place_inverter(&mut c, k, d, nx, px, y0, ptap_x1, ntap_x0);
        let cy = inv.input.cy();
        assert!(cy + STUB_H / 2 + r.m1_2 <= y_vss - STUB_H / 2, "the inverters stay below the VSS run");
        tc_runs.push(stub(&mut c, k, le, inv.input.x1 + r.m1_5, cy, Some(inv.input.cx())));
        stub(&mut c, k, inv.out.x0 - r.m1_5, tcb_bus[gi] + r.via_1a / 2 + r.via_5a, cy, Some(inv.out.cx()));
        via_to_bus(&mut c, k, tcb_bus[gi], cy);
        bus_vias[gi].push(cy);
    }
    let inv_top = inv_y0 + ngroups as i64 * band - r.difftap_3;
    c.rect(ly.nsdm, Rect::new(nx, inv_y0, nx + d.inv_wn, inv_top).grow(r.nsd_5a, r.nsd_5a));
    c.rect(ly.psdm, Rect::new(px, inv_y0, px + d.inv_wp, inv_top).grow(r.nsd_5a, r.nsd_5a));
    // VDD from the inverters' n-tap to the VDD bar
    stub(&mut c, k, (ntap_x0 + ntap_x1) / 2 - con / 2 - r.m1_5, vdd_bar.1, y_vdd, Some((ntap_x0 + ntap_x1) / 2));
    vdd_vias.push(y_vdd);

    // ---- met2: VDD bar, buses
    for &y in &vdd_vias {
        via_to_bus(&mut c, k, lc_cx, y);
    }
    let span = |v: &[i64]| (v.iter().min().unwrap() - r.via_1a / 2 - r.m2_5, v.iter().max().unwrap() + r.via_1a / 2 + r.m2_5);
    let (a, b) = span(&vdd_vias);
    c.rect(ly.met2, Rect::new(vdd_bar.0, a, vdd_bar.1, b));
    via_to_bus(&mut c, k, vss_bus, rail_t.cy());
    bus_vias[ngroups].push(rail_t.cy());
    for (i, ys) in bus_vias.iter().enumerate() {
        let x = if i == ngroups { vss_bus } else { tcb_bus[i] };
        let (a, b) = span(ys);
        c.rect(ly.met2, Rect::new(x - BUS_W / 2, a, x + BUS_W / 2, b));
    }

    // ---- pins, outline; the origin moved to the outline's lower-left corner
    let outline = Rect::new(le, rail_b.y0, re, rail_t.y1);
    let mut pins = vec![
        Pin { name: "VDD".into(), layer: ly.met1, rect: rail_b },
        Pin { name: "VSS".into(), layer: ly.met1, rect: rail_t },
        Pin { name: "VBB".into(), layer: ly.met2, rect: vbb_run.right(EDGE_PIN_LEN) },
        Pin { name: "VO".into(), layer: ly.met1, rect: vo_run.right(EDGE_PIN_LEN) },
    ];
    for (gi, run) in tc_runs.iter().enumerate() {
        pins.push(Pin { name: crate::blocks::detector::schematic::tc(gi), layer: ly.met1, rect: run.left(EDGE_PIN_LEN) });
    }
    let (dx, dy) = (-outline.x0, -outline.y0);
    for (_, s) in c.shapes.iter_mut() {
        *s = s.shift(dx, dy);
    }
    for p in pins.iter_mut() {
        p.rect = p.rect.shift(dx, dy);
    }
    let outline = outline.shift(dx, dy);
    finish(&mut c, k, &pins, outline);
    (vec![c], pins, outline)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn halves_split_every_group_and_mirror() {
        let d = Design::default();
        let (lo, up) = (half_order(&d, false), half_order(&d, true));
        assert_eq!(lo.len() + up.len(), d.n0_base + d.trim_groups.iter().sum::<usize>());
        let count = |v: &[Role], r: Role| v.iter().filter(|x| **x == r).count();
        assert_eq!(count(&lo, Role::Base) + count(&up, Role::Base), d.n0_base);
        for (gi, &n) in d.trim_groups.iter().enumerate() {
            assert_eq!(count(&lo, Role::Trim(gi)) + count(&up, Role::Trim(gi)), n);
            assert!(count(&lo, Role::Trim(gi)).abs_diff(count(&up, Role::Trim(gi))) <= 1);
        }
        // mirrored position by position but for the odd slot
        assert_eq!(lo.iter().zip(&up).filter(|(a, b)| a != b).count(), 1);
    }
}
