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
    assert!(odd.len().is_multiple_of(2), "the odd strings pair up across the halves");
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

/// A drawn string: the contact columns at its two ends.
struct Str {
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
    Str { left, right }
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
/// between them; the sources run in li into the taps beside them (the nfet's left into the
/// p-tap, the pfet's right into the n-tap). What the caller routes: the input contact and the
/// output column.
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

/// Every position of the cell, worked out before anything is drawn (x = 0 at the MP0 strings'
/// left end, y = 0 at the top of the lower n-tap; the cell is moved to the origin at the end).
struct Plan {
    /// String width and the gap between strings.
    w: i64,
    gap: i64,
    /// A poly contact next to a string: its distance from the diffusion, and how far the
    /// poly holding it reaches beyond the diffusion.
    c_off: i64,
    reach: i64,
    /// The switch gate (x range) and its centre; the lvt gates (x ranges).
    sw: (i64, i64),
    sw_cx: i64,
    gates: Vec<(i64, i64)>,
    /// Right end of every string; left end of MP1's and MD1's.
    xr: i64,
    x_mp1: i64,
    mp1_nw_x0: i64,
    /// MP0's well's left column (x range).
    col: (i64, i64),
    /// The inverters: nfet and pfet left edges, their n-tap and p-tap (x ranges).
    nx: i64,
    px: i64,
    ntap_inv: (i64, i64),
    ptap_inv: (i64, i64),
    /// Cell edges (left, right).
    le: i64,
    re: i64,
    /// Contact column centres of the strings' left and right ends.
    lc_cx: i64,
    rc_cx: i64,
    /// met1 VO bar and met2 VDD bar (x ranges), met2 bus centres.
    vo_bar: (i64, i64),
    vdd_bar: (i64, i64),
    tcb_bus: Vec<i64>,
    vss_bus: i64,
    /// MP0's halves, from MP1 outwards: switch roles and bottom edges.
    lower: Vec<Role>,
    upper: Vec<Role>,
    y_lower: Vec<i64>,
    y_upper: Vec<i64>,
    /// Dummies' bottom edges (MD0 below, above; MD1 below, above) and MP1's strings'.
    y_md0: (i64, i64),
    y_md1: (i64, i64),
    y_mp1: Vec<i64>,
    /// n-wells: the lower half's (y range), MP1's, the upper half's.
    nw_lower: (i64, i64),
    nw_mp1: (i64, i64),
    nw_upper: (i64, i64),
    /// Tap stripes: MP0's (VDD) below and above, MP1's (VO) below and above, the p-tap under
    /// the VSS rail.
    ntap_b: Rect,
    ntap_t: Rect,
    ntap_lo: Rect,
    ntap_hi: Rect,
    ptap_t: Rect,
    rail_b: Rect,
    rail_t: Rect,
}

fn plan(k: &Kit, d: &Design) -> Plan {
    let r = &k.rules;
    let g = k.grid;
    let con = r.licon_1;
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

    // ---- x plan
    let sw = (end, end + d.sw_l);
    // switch gate to the first lvt gate: lvtn.3b + lvtn.4b with the lvtn edge between
    let gx = sw.1 + (r.lvtn_3b + r.lvtn_4b).max(r.poly_2);
    let gates: Vec<(i64, i64)> = (0..d.series as i64).map(|i| (gx + i * (d.unit_l + r.poly_2), gx + i * (d.unit_l + r.poly_2) + d.unit_l)).collect();
    let xr = gates[gates.len() - 1].1 + end;
    let x_mp1 = gx - end;
    let mp1_nw_x0 = x_mp1 - r.difftap_8;
    // MP0's well's left column ends nwell.2a short of MP1's well; in it, right to left, the
    // inverters' n-tap and pfets; then the well's edge, the nfets, input contacts and p-tap
    let col_x1 = mp1_nw_x0 - r.nwell_2a;
    let ntap_x1 = col_x1 - r.difftap_10;
    let ntap_x0 = ntap_x1 - tapw;
    let px = ntap_x0 - r.difftap_3 - d.inv_wp;
    let col_x0 = px - r.difftap_8;
    let nx = col_x0 - r.difftap_9 - d.inv_wn;
    let ptap_x1 = nx - r.licon_14 - con - r.li_5 - r.li_3;
    let ptap_x0 = ptap_x1 - tapw;
    let le = ptap_x0 - r.nsd_5a;
    let vo_bar = (xr - r.licon_5a - con - r.m1_5, xr + VO_BAR_RIGHT);
    let re = vo_bar.1 + EDGE_PIN_LEN;
    // met2: the VDD bar over the left contacts, the buses left of it (TCB<n-1> .. TCB0, VSS)
    let lc_cx = r.licon_5a + con / 2;
    let vdd_bar = (lc_cx - VDD_BAR_W / 2, lc_cx + VDD_BAR_W / 2);
    let tcb_bus: Vec<i64> =
        (0..ngroups).map(|i| vdd_bar.0 - r.m2_2.max(BUS_PITCH - BUS_W) - BUS_W / 2 - (ngroups - 1 - i) as i64 * BUS_PITCH).collect();
    let vss_bus = tcb_bus[0] - BUS_PITCH;

    // ---- y plan, bottom up
    let ntap_b = Rect::new(col_x0 + r.difftap_10, -tapw, xr, 0);
    let md0_lo = ntap_b.y1 + r.difftap_3;
    let (lower, upper) = (half_order(d, false), half_order(d, true));
    let nh = lower.len() as i64;
    let y_lower: Vec<i64> = (0..nh).map(|j| md0_lo + (nh - j) * pitch).collect();
    let nw_lower = (ntap_b.y0 - r.difftap_10, y_lower[0] + w + r.difftap_8);
    let mp1_nw_y0 = nw_lower.1 + r.nwell_2a;
    let ntap_lo = Rect::new(x_mp1, mp1_nw_y0 + r.difftap_10, xr, mp1_nw_y0 + r.difftap_10 + tapw);
    let md1_lo = ntap_lo.y1 + r.difftap_3;
    let y_mp1: Vec<i64> = (0..d.n1 as i64).map(|i| md1_lo + (i + 1) * pitch).collect();
    let md1_hi = md1_lo + (d.n1 as i64 + 1) * pitch;
    let ntap_hi = Rect::new(x_mp1, md1_hi + w + r.difftap_3, xr, md1_hi + w + r.difftap_3 + tapw);
    let nw_mp1 = (mp1_nw_y0, ntap_hi.y1 + r.difftap_10);
    let nw_t_y0 = nw_mp1.1 + r.nwell_2a;
    let dt = nw_t_y0 + r.difftap_8;
    let y_upper: Vec<i64> = (0..upper.len() as i64).map(|j| dt + j * pitch).collect();
    let md0_hi = dt + upper.len() as i64 * pitch;
    let ntap_t = Rect::new(col_x0 + r.difftap_10, md0_hi + w + r.difftap_3, xr, md0_hi + w + r.difftap_3 + tapw);
    let nw_upper = (nw_t_y0, ntap_t.y1 + r.difftap_10);
    let ptap_t = Rect::new(le + r.nsd_5a, nw_upper.1 + r.difftap_11, re - r.nsd_5a, nw_upper.1 + r.difftap_11 + tapw);
    let rail_b = Rect::new(le, ntap_b.y1 - RAIL_W, re, ntap_b.y1);
    let rail_t = Rect::new(le, ptap_t.y0, re, ptap_t.y0 + RAIL_W);
    Plan {
        w,
        gap,
        c_off,
        reach,
        sw,
        sw_cx: (sw.0 + sw.1) / 2,
        gates,
        xr,
        x_mp1,
        mp1_nw_x0,
        col: (col_x0, col_x1),
        nx,
        px,
        ntap_inv: (ntap_x0, ntap_x1),
        ptap_inv: (ptap_x0, ptap_x1),
        le,
        re,
        lc_cx,
        rc_cx: xr - r.licon_5a - con / 2,
        vo_bar,
        vdd_bar,
        tcb_bus,
        vss_bus,
        lower,
        upper,
        y_lower,
        y_upper,
        y_md0: (md0_lo, md0_hi),
        y_md1: (md1_lo, md1_hi),
        y_mp1,
        nw_lower,
        nw_mp1,
        nw_upper,
        ntap_b,
        ntap_t,
        ntap_lo,
        ntap_hi,
        ptap_t,
        rail_b,
        rail_t,
    }
}

/// Where the nets' met1 runs meet their bars and buses, gathered while the rows are drawn.
struct Taps {
    /// Centres of the right contacts on the VO bar.
    vo: Vec<i64>,
    /// Via heights on each bus: TCB0 .. TCB<n-1>, then VSS.
    bus: Vec<Vec<i64>>,
    /// Via heights on the VDD bar.
    vdd: Vec<i64>,
}

/// The n-wells (MP0's: two halves and the column joining them at the left; MP1's) and lvtn
/// over each row of lvt gates (lvtn.4b around them).
fn draw_wells(c: &mut Cell, k: &Kit, p: &Plan) {
    let r = &k.rules;
    let ly = &k.layers;
    let x1 = p.xr + r.difftap_8;
    c.rect(ly.nwell, Rect::new(p.col.0, p.nw_lower.0, x1, p.nw_lower.1));
    c.rect(ly.nwell, Rect::new(p.col.0, p.nw_upper.0, x1, p.nw_upper.1));
    c.rect(ly.nwell, Rect::new(p.col.0, p.nw_lower.0, p.col.1, p.nw_upper.1));
    c.rect(ly.nwell, Rect::new(p.mp1_nw_x0, p.nw_mp1.0, x1, p.nw_mp1.1));
    let lv = (p.gates[0].0 - r.lvtn_4b, p.gates[p.gates.len() - 1].1 + r.lvtn_4b);
    let rows = [(p.y_md0.0, p.y_lower[0] + p.w), (p.y_md1.0, p.y_md1.1 + p.w), (p.y_upper[0], p.y_md0.1 + p.w)];
    for (y0, y1) in rows {
        c.rect(ly.lvtn, Rect::new(lv.0, y0 - r.lvtn_4b, lv.1, y1 + r.lvtn_4b));
    }
}

/// The tap stripes and the supply rails: VDD on the lower n-tap, VDD met1 on the upper one,
/// VSS on the p-tap above it; MP1's n-taps (VO) reach the VO bar through one mcon each.
fn draw_taps_and_rails(c: &mut Cell, k: &Kit, p: &Plan) {
    let ly = &k.layers;
    for t in [p.ntap_b, p.ntap_t] {
        let cuts = tap_stripe(c, k, t, true);
        mcons(c, k, &cuts);
    }
    c.rect(ly.met1, p.rail_b);
    c.rect(ly.met1, p.ntap_t);
    let cuts = tap_stripe(c, k, p.ptap_t, false);
    mcons(c, k, &cuts);
    c.rect(ly.met1, p.rail_t);
    for t in [p.ntap_lo, p.ntap_hi] {
        tap_stripe(c, k, t, true);
        c.rect(ly.mcon, Rect::centred(p.rc_cx, t.cy(), k.rules.ct_1, k.rules.ct_1));
    }
}

/// The lvt gates of a row: one poly stripe per gate from y0 to y1.
fn route_gates(c: &mut Cell, k: &Kit, gates: &[(i64, i64)], y0: i64, y1: i64) {
    for &(a, b) in gates {
        c.rect(k.layers.poly, Rect::new(a, y0, b, y1));
    }
}

/// One half of MP0 / MP0': each string with its switch (gate contact in the gap on the
/// half's outer side, met1 to its bus), its left end on the VDD bar and its right end on the
/// VO bar; the half's gate stripes, contacted beyond its inner string and joined to the VO bar.
fn place_half(c: &mut Cell, k: &Kit, d: &Design, p: &Plan, upper: bool, t: &mut Taps) {
    let r = &k.rules;
    let ly = &k.layers;
    let con = r.licon_1;
    let w = p.w;
    let ngroups = d.trim_groups.len();
    let (roles, ys) = if upper { (&p.upper, &p.y_upper) } else { (&p.lower, &p.y_lower) };
    for (role, &y) in roles.iter().zip(ys) {
        let s = place_string(c, k, 0, p.xr, y, w);
        let (py0, py1, cy0) = if upper { (y - r.poly_8, y + w + p.reach, y + w + p.c_off) } else { (y - p.reach, y + w + r.poly_8, y - p.c_off - con) };
        c.rect(ly.poly, Rect::new(p.sw.0, py0, p.sw.1, py1));
        let cut = c.rect(ly.licon, Rect::new(p.sw_cx - con / 2, cy0, p.sw_cx - con / 2 + con, cy0 + con));
        c.rect(ly.li, cut.grow(0, r.li_5));
        npc_around(c, k, &[cut]);
        let bus = match role {
            Role::Base => ngroups,
            Role::Trim(gi) => *gi,
        };
        let bx = if bus == ngroups { p.vss_bus } else { p.tcb_bus[bus] };
        stub(c, k, bx - r.via_1a / 2 - r.via_5a, p.sw_cx + con / 2 + r.m1_5, cut.cy(), Some(p.sw_cx));
        via_to_bus(c, k, bx, cut.cy());
        t.bus[bus].push(cut.cy());
        // VDD: the left contact up to the VDD bar
        c.rect(ly.mcon, Rect::centred(s.left.cx(), s.left.cy(), r.ct_1, r.ct_1));
        let vc = c.rect(ly.via, Rect::centred(s.left.cx(), s.left.cy(), r.via_1a, r.via_1a));
        c.rect(ly.met1, vc.grow(r.via_4a, r.via_5a));
        // VO: the right contact on the VO bar
        c.rect(ly.mcon, Rect::centred(s.right.cx(), s.right.cy(), r.ct_1, r.ct_1));
        t.vo.push(s.right.cy());
    }
    // gate stripes from the outermost string's end cap to the VO contacts beyond the innermost
    let (inner, outer) = (ys[0], ys[ys.len() - 1]);
    let (py0, py1, cy0) = if upper { (inner - p.reach, outer + w + r.poly_8, inner - p.c_off - con) } else { (outer - r.poly_8, inner + w + p.reach, inner + w + p.c_off) };
    route_gates(c, k, &p.gates, py0, py1);
    let (cuts, li) = stripe_contacts(c, k, &p.gates, cy0);
    mcons(c, k, &cuts);
    c.rect(ly.met1, Rect::new(li.x0, li.y0 - r.m1_4, p.vo_bar.0 + r.m1_1, li.y1 + r.m1_4));
}

/// The dummy strings: gates contacted on their inner side, the gate row, both ends and the
/// well's tap on the outer side joined in li (MD0 to VDD, MD1 to VO).
fn place_dummies(c: &mut Cell, k: &Kit, p: &Plan) {
    let r = &k.rules;
    let ly = &k.layers;
    let con = r.licon_1;
    let w = p.w;
    // (bottom edge, outer side up, tap, left end)
    let dummies = [(p.y_md0.0, false, p.ntap_b, 0), (p.y_md0.1, true, p.ntap_t, 0), (p.y_md1.0, false, p.ntap_lo, p.x_mp1), (p.y_md1.1, true, p.ntap_hi, p.x_mp1)];
    for (y, up, tap, x0) in dummies {
        let s = place_string(c, k, x0, p.xr, y, w);
        let (py0, py1, cy0) = if up { (y - p.reach, y + w + r.poly_8, y - p.c_off - con) } else { (y - r.poly_8, y + w + p.reach, y + w + p.c_off) };
        route_gates(c, k, &p.gates, py0, py1);
        let (_, li) = stripe_contacts(c, k, &p.gates, cy0);
        c.rect(ly.li, Rect::new(li.x0, li.y0, s.right.x1, li.y1));
        c.rect(ly.li, Rect::new(s.right.x0, tap.y0.min(li.y0), s.right.x1, tap.y1.max(li.y1)));
        c.rect(ly.li, Rect::new(s.left.x0, tap.y0.min(s.left.y0), s.left.x1, tap.y1.max(s.left.y1)));
        if x0 == p.x_mp1 {
            c.rect(ly.mcon, Rect::centred(s.right.cx(), s.right.cy(), r.ct_1, r.ct_1));
        }
    }
}

/// MP1: strings from VSS (left) to VO (right), gates on VBB. The left contacts are joined in
/// li and reach VSS by a met1 run at the middle string (from the inverters' p-tap through the
/// VSS bus); the gates are contacted in the two gaps about the middle string, joined right of
/// the strings and taken out on met2 over the VO bar. Returns the VBB run.
fn place_mp1(c: &mut Cell, k: &Kit, d: &Design, p: &Plan, t: &mut Taps) -> Rect {
    let r = &k.rules;
    let ly = &k.layers;
    let con = r.licon_1;
    let w = p.w;
    let ngroups = d.trim_groups.len();
    let mut left = vec![];
    for &y in &p.y_mp1 {
        let s = place_string(c, k, p.x_mp1, p.xr, y, w);
        c.rect(ly.mcon, Rect::centred(s.right.cx(), s.right.cy(), r.ct_1, r.ct_1));
        t.vo.push(s.right.cy());
        left.push(s.left);
    }
    route_gates(c, k, &p.gates, p.y_mp1[0] - r.poly_8, p.y_mp1[d.n1 - 1] + w + r.poly_8);
    let mid = d.n1 / 2;
    let y_vss = left[mid].cy();
    let l0 = left[0];
    c.rect(ly.li, Rect::new(l0.x0, l0.y0 - r.li_5, l0.x1, left[d.n1 - 1].y1 + r.li_5));
    let ptap_cx = (p.ptap_inv.0 + p.ptap_inv.1) / 2;
    stub(c, k, p.ptap_inv.0, l0.x1 + r.m1_5, y_vss, Some(l0.cx()));
    c.rect(ly.mcon, Rect::centred(ptap_cx, y_vss, r.ct_1, r.ct_1));
    via_to_bus(c, k, p.vss_bus, y_vss);
    t.bus[ngroups].push(y_vss);
    let rows: Vec<i64> = [mid - 1, mid].iter().map(|&i| p.y_mp1[i] + w + snap_down((p.gap - con) / 2, k.grid)).collect();
    let joiner_x1 = p.vo_bar.0 - r.m1_2;
    let joiner_x0 = joiner_x1 - BUS_W;
    let mut m1 = vec![];
    for &cy0 in &rows {
        let (cuts, li) = stripe_contacts(c, k, &p.gates, cy0);
        mcons(c, k, &cuts);
        m1.push(c.rect(ly.met1, Rect::new(li.x0, li.y0 - r.m1_4, joiner_x1, li.y1 + r.m1_4)));
    }
    c.rect(ly.met1, Rect::new(joiner_x0, m1[0].y0, joiner_x1, m1[1].y1));
    let vbb_y = (m1[0].y1 + m1[1].y0) / 2;
    let vcut = c.rect(ly.via, Rect::centred((joiner_x0 + joiner_x1) / 2, vbb_y, r.via_1a, r.via_1a));
    c.rect(ly.met1, vcut.grow(r.via_4a, r.via_5a));
    c.rect(ly.met2, Rect::new(vcut.x0 - r.m2_5, vbb_y - PIN_W / 2, p.re, vbb_y - PIN_W / 2 + PIN_W))
}

/// The VO bar over every VO right contact, and its run to the right edge in the gap between
/// MP1's first two strings. Returns the run.
fn route_vo(c: &mut Cell, k: &Kit, p: &Plan, t: &Taps) -> Rect {
    let r = &k.rules;
    let lo = t.vo.iter().min().unwrap() - r.licon_1 / 2 - r.m1_5;
    let hi = t.vo.iter().max().unwrap() + r.licon_1 / 2 + r.m1_5;
    c.rect(k.layers.met1, Rect::new(p.vo_bar.0, lo, p.vo_bar.1, hi));
    let y = p.y_mp1[0] + p.w + p.gap / 2;
    c.rect(k.layers.met1, Rect::new(p.vo_bar.0, y - PIN_W / 2, p.re, y - PIN_W / 2 + PIN_W))
}

/// The TC inverters, one band each from the lower half's VO gate row up, between their taps
/// (p-tap left, n-tap right, both li stripes up to the VSS and VDD runs); TC[g] on met1 to
/// the left edge, TCB<g> on met1 to its bus. Returns the TC runs.
fn place_inverters(c: &mut Cell, k: &Kit, d: &Design, p: &Plan, t: &mut Taps) -> Vec<Rect> {
    let r = &k.rules;
    let ly = &k.layers;
    let con = r.licon_1;
    let ngroups = d.trim_groups.len();
    let band = 2 * sd_end(k) + d.inv_l + r.difftap_3;
    let inv_y0 = p.y_lower[0] + p.w + INV_ABOVE;
    let mid = d.n1 / 2;
    let y_vss = p.y_mp1[mid] + p.w / 2;
    let y_vdd = p.y_mp1[mid + 1] + p.w / 2;
    tap_stripe(c, k, Rect::new(p.ntap_inv.0, inv_y0, p.ntap_inv.1, y_vdd + STUB_H / 2), true);
    tap_stripe(c, k, Rect::new(p.ptap_inv.0, inv_y0, p.ptap_inv.1, y_vss + STUB_H / 2), false);
    let mut runs = vec![];
    for gi in 0..ngroups {
        let y0 = inv_y0 + gi as i64 * band;
        let inv = place_inverter(c, k, d, p.nx, p.px, y0, p.ptap_inv.1, p.ntap_inv.0);
        let cy = inv.input.cy();
        assert!(cy + STUB_H / 2 + r.m1_2 <= y_vss - STUB_H / 2, "the inverters stay below the VSS run");
        runs.push(stub(c, k, p.le, inv.input.x1 + r.m1_5, cy, Some(inv.input.cx())));
        stub(c, k, inv.out.x0 - r.m1_5, p.tcb_bus[gi] + r.via_1a / 2 + r.via_5a, cy, Some(inv.out.cx()));
        via_to_bus(c, k, p.tcb_bus[gi], cy);
        t.bus[gi].push(cy);
    }
    let inv_top = inv_y0 + ngroups as i64 * band - r.difftap_3;
    c.rect(ly.nsdm, Rect::new(p.nx, inv_y0, p.nx + d.inv_wn, inv_top).grow(r.nsd_5a, r.nsd_5a));
    c.rect(ly.psdm, Rect::new(p.px, inv_y0, p.px + d.inv_wp, inv_top).grow(r.nsd_5a, r.nsd_5a));
    // VDD from the inverters' n-tap to the VDD bar
    let ncx = (p.ntap_inv.0 + p.ntap_inv.1) / 2;
    stub(c, k, ncx - con / 2 - r.m1_5, p.vdd_bar.1, y_vdd, Some(ncx));
    t.vdd.push(y_vdd);
    runs
}

/// met2: the VDD bar from the lower rail to the upper n-tap, the VSS bus up to the VSS rail,
/// each TCB bus over its vias.
fn route_buses(c: &mut Cell, k: &Kit, d: &Design, p: &Plan, t: &mut Taps) {
    let r = &k.rules;
    let ly = &k.layers;
    let ngroups = d.trim_groups.len();
    for &y in &t.vdd {
        via_to_bus(c, k, p.lc_cx, y);
    }
    let span = |v: &[i64]| (v.iter().min().unwrap() - r.via_1a / 2 - r.m2_5, v.iter().max().unwrap() + r.via_1a / 2 + r.m2_5);
    let (a, b) = span(&t.vdd);
    c.rect(ly.met2, Rect::new(p.vdd_bar.0, a, p.vdd_bar.1, b));
    via_to_bus(c, k, p.vss_bus, p.rail_t.cy());
    t.bus[ngroups].push(p.rail_t.cy());
    for (i, ys) in t.bus.iter().enumerate() {
        let x = if i == ngroups { p.vss_bus } else { p.tcb_bus[i] };
        let (a, b) = span(ys);
        c.rect(ly.met2, Rect::new(x - BUS_W / 2, a, x + BUS_W / 2, b));
    }
}

pub fn layout(k: &Kit, d: &Design) -> (Vec<Cell>, Vec<Pin>, Rect) {
    let ly = &k.layers;
    let p = plan(k, d);
    let mut c = Cell::new("det_pair");
    let mut t = Taps { vo: vec![], bus: vec![vec![]; d.trim_groups.len() + 1], vdd: vec![p.rail_b.cy(), p.ntap_t.cy()] };
    draw_wells(&mut c, k, &p);
    draw_taps_and_rails(&mut c, k, &p);
    place_half(&mut c, k, d, &p, false, &mut t);
    place_half(&mut c, k, d, &p, true, &mut t);
    place_dummies(&mut c, k, &p);
    let vbb_run = place_mp1(&mut c, k, d, &p, &mut t);
    let vo_run = route_vo(&mut c, k, &p, &t);
    let tc_runs = place_inverters(&mut c, k, d, &p, &mut t);
    route_buses(&mut c, k, d, &p, &mut t);

    // pins in the schematic's port order; the outline's lower-left corner moved to the origin
    let outline = Rect::new(p.le, p.rail_b.y0, p.re, p.rail_t.y1);
    let mut pins = vec![
        Pin { name: "VDD".into(), layer: ly.met1, rect: p.rail_b },
        Pin { name: "VSS".into(), layer: ly.met1, rect: p.rail_t },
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
    for pin in pins.iter_mut() {
        pin.rect = pin.rect.shift(dx, dy);
    }
    let outline = outline.shift(dx, dy);
    finish(&mut c, k, &pins, outline);
    (vec![c], pins, outline)
}

/// Where the switches of MP0' group `group` can be welded on (the planted fault "MP0' welded
/// on"): for each of its strings, a contact in the switch's drain (between the switch gate and
/// the first lvt gate, licon.11 from both) and the li joining it to the string's source contact
/// (VDD) over the switch gate, in det_pair's coordinates (as `layout` returns them).
pub fn weld_sites(k: &Kit, d: &Design, group: usize) -> Vec<(Rect, Rect)> {
    let r = &k.rules;
    let p = plan(k, d);
    let con = r.licon_1;
    let outline = Rect::new(p.le, p.rail_b.y0, p.re, p.rail_t.y1);
    let (dx, dy) = (-outline.x0, -outline.y0);
    let cx = (p.sw.1 + p.gates[0].0) / 2;
    let mut out = vec![];
    for (roles, ys) in [(&p.lower, &p.y_lower), (&p.upper, &p.y_upper)] {
        for (role, &y) in roles.iter().zip(ys) {
            if *role != Role::Trim(group) {
                continue;
            }
            // the same contact stack place_string puts in the string's end columns
            let n = ((p.w - 2 * r.licon_5a + r.licon_2) / (con + r.licon_2)).max(1);
            let stack = n * con + (n - 1) * r.licon_2;
            let cy0 = y + snap_down((p.w - stack) / 2, k.grid);
            let cut = Rect::new(snap_down(cx - con / 2, k.grid), cy0, snap_down(cx - con / 2, k.grid) + con, cy0 + stack);
            let li = Rect::new(r.licon_5a, cy0 - r.li_5, cut.x1, cy0 + stack + r.li_5);
            out.push((cut.shift(dx, dy), li.shift(dx, dy)));
        }
    }
    out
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
