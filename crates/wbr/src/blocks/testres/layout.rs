//! Resistor test cell layout:
//!
//! ```text
//!   +------------------ p-tap ring (VSS, li) ------------------+
//!   |  B ==[head]=====R1 (urpm)=====[head]==+                  |
//!   |                                       |M (met1)          |
//!   |  A ==[head]=========R0 (rpm)==========[head]==== M       |
//!   +----------------------------------------------------------+
//! ```
//!
//! Both bodies end at the same x on the right, where a met1 strip joins their heads (net M).
//! A, B and M run out to the cell edge on met1; VSS is the ring's li.

use super::TestresParams;
use crate::geom::{Cell, Pin, Rect};
use crate::kit::Kit;
use crate::prim::{finish, prec_res, prec_res_head, prec_res_margin, snap_down, tap_ring, tap_width, PrecResKind, EDGE_PIN_LEN};

pub fn layout(k: &Kit, p: &TestresParams) -> (Vec<Cell>, Vec<Pin>, Rect) {
    let r = &k.rules;
    let ly = &k.layers;
    let mut c = Cell::new("testres");

    // the ring keeps poly.9 from the resistors' poly (which sits rpm.3 inside the rpm), and
    // psdm spacing (nsd.2 = nsd.1) between its psdm (nsd.5a around the tap) and theirs (rpm.4
    // around the poly)
    let gap = (r.poly_9 - r.rpm_3).max(r.nsd_1 + r.nsd_5a - (r.rpm_3 - r.rpm_4));
    let tap_w = tap_width(k);
    let edge = r.nsd_5a + tap_w + gap; // from the cell edge to the nearest rpm
    let head = prec_res_head(k);

    // R0 at the bottom; right ends of both bodies at x_r
    let l0 = p.l_r0;
    let longest = l0.max(p.l_r1);
    let x_r = edge + r.rpm_3 + head + longest;
    let y0 = edge + prec_res_margin(k, p.w_r0);
    let r0 = prec_res(&mut c, k, PrecResKind::High, x_r - l0, y0, p.w_r0, l0);
    // R1 above, its urpm rpm.2 from R0's rpm
    let y1 = r0.implant.y1 + r.rpm_2 + prec_res_margin(k, p.w_r1);
    let r1 = prec_res(&mut c, k, PrecResKind::XHigh, x_r - p.l_r1, y1, p.w_r1, p.l_r1);

    let inner = r0.implant.union(&r1.implant).grow(gap, gap);
    let outer = inner.grow(tap_w, tap_w);
    let ring = tap_ring(&mut c, k, inner, outer);
    let outline = outer.grow(r.nsd_5a, r.nsd_5a);
    // the cell's origin at its lower-left corner
    assert_eq!((outline.x0, outline.y0), (0, 0), "the plan above puts the outline at the origin");

    // M: the right heads joined, out to the right edge
    let (m0, m1) = (r0.met1[1], r1.met1[1]);
    c.rect(ly.met1, Rect::new(m0.x0.max(m1.x0), m0.y0, m0.x1.min(m1.x1), m1.y1));
    let m_run = c.rect(ly.met1, Rect::new(m0.x0, m0.y0, outline.x1, m0.y1));
    // A and B: the left heads out to the left edge
    let a_run = c.rect(ly.met1, Rect::new(outline.x0, r0.met1[0].y0, r0.met1[0].x1, r0.met1[0].y1));
    let b_run = c.rect(ly.met1, Rect::new(outline.x0, r1.met1[0].y0, r1.met1[0].x1, r1.met1[0].y1));

    let vss_x = snap_down(ring[0].cx() - EDGE_PIN_LEN / 2, k.grid);
    let pins = vec![
        Pin { name: "A".into(), layer: ly.met1, rect: a_run.left(EDGE_PIN_LEN) },
        Pin { name: "M".into(), layer: ly.met1, rect: m_run.right(EDGE_PIN_LEN) },
        Pin { name: "B".into(), layer: ly.met1, rect: b_run.left(EDGE_PIN_LEN) },
        // VSS on the ring's li, its bottom side at the middle
        Pin { name: "VSS".into(), layer: ly.li, rect: Rect::new(vss_x, ring[0].y0, vss_x + EDGE_PIN_LEN, ring[0].y1) },
    ];
    finish(&mut c, k, &pins, outline);
    (vec![c], pins, outline)
}
