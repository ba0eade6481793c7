//! Drawing verbs shared by every block: diffusion strips with their gates' contacts,
//! contact and via stacks. Every dimension comes from the kit's rules.

use crate::geom::{Cell, Rect};
use crate::kit::Kit;

/// A diffusion strip crossed by vertical gates, with a contact column at each source/drain.
#[derive(Debug, Clone)]
pub struct Strip {
    pub diff: Rect,
    /// Gate regions (poly over diffusion), left to right.
    pub gates: Vec<Rect>,
    /// Contact columns (the licon cuts of each source/drain), left to right.
    pub columns: Vec<Vec<Rect>>,
}

impl Strip {
    /// Bounding box of a contact column.
    pub fn column(&self, i: usize) -> Rect {
        self.columns[i].iter().copied().reduce(|a, b| a.union(&b)).unwrap()
    }
}

/// Length of diffusion from its end to the first gate: enclosure, contact, contact-to-gate.
pub fn sd_end(k: &Kit) -> i64 {
    let r = &k.rules;
    (r.licon_5a + r.licon_1 + r.licon_11).max(r.poly_7)
}

/// Length of diffusion between two gates sharing a contact.
pub fn sd_mid(k: &Kit) -> i64 {
    let r = &k.rules;
    r.licon_11 + r.licon_1 + r.licon_11
}

/// Draw a diffusion strip at lower-left (x0, y0), width `w` (the device W), with `ngates`
/// gates of length `l`, and contact columns at both ends and between gates.
/// Draws diffusion and licon only: poly, implants and wells belong to the row.
pub fn place_strip(cell: &mut Cell, k: &Kit, x0: i64, y0: i64, w: i64, ngates: usize, l: i64) -> Strip {
    let r = &k.rules;
    let c = r.licon_1;
    let end = sd_end(k);
    let mid = sd_mid(k);
    let len = 2 * end + ngates as i64 * l + (ngates as i64 - 1) * mid;
    let diff = cell.rect(k.layers.diff, Rect::new(x0, y0, x0 + len, y0 + w));
    // contacts stacked along W, centred, as many as fit
    let n = ((w - 2 * r.licon_5a + r.licon_2) / (c + r.licon_2)).max(1);
    let stack = n * c + (n - 1) * r.licon_2;
    let cy0 = y0 + snap_down((w - stack) / 2, k.grid);
    let mut gates = Vec::new();
    let mut columns = Vec::new();
    let mut cx = x0 + end - r.licon_11 - c; // left edge of the first contact column
    for g in 0..=ngates {
        let col: Vec<Rect> = (0..n)
            .map(|i| cell.rect(k.layers.licon, Rect::new(cx, cy0 + i * (c + r.licon_2), cx + c, cy0 + i * (c + r.licon_2) + c)))
            .collect();
        columns.push(col);
        if g < ngates {
            let gx = cx + c + r.licon_11;
            gates.push(Rect::new(gx, y0, gx + l, y0 + w));
            cx = gx + l + r.licon_11;
        }
    }
    Strip { diff, gates, columns }
}

/// Pitch of contacts along a tap stripe or ring: taps carry no current, so one contact
/// about every micron (five contact widths plus a spacing) holds the well.
pub fn tap_contact_pitch(k: &Kit) -> i64 {
    let r = &k.rules;
    5 * r.licon_1 + r.licon_2.max(r.ct_2)
}

/// Width of a tap stripe or of a side of a tap ring: one contact with licon.7 of tap on
/// either side of it.
pub fn tap_width(k: &Kit) -> i64 {
    k.rules.licon_1 + 2 * k.rules.licon_7
}

pub fn snap_down(v: i64, grid: i64) -> i64 {
    v.div_euclid(grid) * grid
}

pub fn snap_up(v: i64, grid: i64) -> i64 {
    -((-v).div_euclid(grid) * grid)
}

/// li1 over a contact column, extended by li.5 along the column.
pub fn li_over_column(cell: &mut Cell, k: &Kit, col: Rect) -> Rect {
    cell.rect(k.layers.li, col.grow(0, k.rules.li_5))
}

/// A poly contact (licon on poly) at lower-left (x, y): licon, npc is left to the caller
/// (neighbouring contacts share one npc), li pad extended by li.5 in the direction given.
pub fn poly_contact(cell: &mut Cell, k: &Kit, x: i64, y: i64, li_vertical: bool) -> (Rect, Rect) {
    let c = k.rules.licon_1;
    let cut = cell.rect(k.layers.licon, Rect::new(x, y, x + c, y + c));
    let li = if li_vertical { cut.grow(0, k.rules.li_5) } else { cut.grow(k.rules.li_5, 0) };
    let li = cell.rect(k.layers.li, li);
    (cut, li)
}

/// npc around a set of poly contacts (licon.15), one rectangle.
pub fn npc_around(cell: &mut Cell, k: &Kit, cuts: &[Rect]) -> Rect {
    let bb = cuts.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
    let mut n = bb.grow(k.rules.licon_15, k.rules.licon_15);
    if n.w() < k.rules.npc_1 {
        n = n.grow((k.rules.npc_1 - n.w() + 1) / 2, 0);
    }
    cell.rect(k.layers.npc, n)
}

/// mcon centred on (cx, cy) with a met1 pad: m1.4 on all sides, m1.5 along the given direction.
pub fn mcon(cell: &mut Cell, k: &Kit, cx: i64, cy: i64, m1_horizontal: bool) -> Rect {
    let r = &k.rules;
    let cut = cell.rect(k.layers.mcon, Rect::centred(cx, cy, r.ct_1, r.ct_1));
    let pad = if m1_horizontal { cut.grow(r.m1_5, r.m1_4) } else { cut.grow(r.m1_4, r.m1_5) };
    cell.rect(k.layers.met1, pad)
}

/// Via (met1 to met2) centred on (cx, cy) with met1 and met2 pads: via.4a / m2.4 on all
/// sides, via.5a / m2.5 along the given direction. Returns (met1 pad, met2 pad).
pub fn via1(cell: &mut Cell, k: &Kit, cx: i64, cy: i64, horizontal: bool) -> (Rect, Rect) {
    let r = &k.rules;
    let cut = cell.rect(k.layers.via, Rect::centred(cx, cy, r.via_1a, r.via_1a));
    let m1 = if horizontal { cut.grow(r.via_5a, r.via_4a) } else { cut.grow(r.via_4a, r.via_5a) };
    let m2 = if horizontal { cut.grow(r.m2_5, r.m2_4) } else { cut.grow(r.m2_4, r.m2_5) };
    (cell.rect(k.layers.met1, m1), cell.rect(k.layers.met2, m2))
}

/// The two precision poly resistors of the kit.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PrecResKind {
    /// sky130_fd_pr__res_high_po: poly in rpm.
    High,
    /// sky130_fd_pr__res_xhigh_po: poly in urpm.
    XHigh,
}

impl PrecResKind {
    pub fn model(self, k: &Kit) -> &crate::kit::PrecRes {
        match self {
            PrecResKind::High => &k.models.res_high_po,
            PrecResKind::XHigh => &k.models.res_xhigh_po,
        }
    }
}

/// A drawn precision resistor: where its terminals and regions are (for the block that
/// places it to route to and keep clear of).
#[derive(Debug, Clone)]
#[allow(dead_code)]
pub struct PrecRes {
    /// The body: poly under the poly.res marker, from slot edge to slot edge (L x W).
    pub body: Rect,
    /// The whole poly, body and both heads.
    pub poly: Rect,
    /// li over each head (left, right): the licon slots grown by li.5.
    pub li: [Rect; 2],
    /// met1 over each head's mcon row(s) (left, right).
    pub met1: [Rect; 2],
    /// The rpm (or urpm) implant: what other shapes keep their distance from.
    pub implant: Rect,
}

/// Number of licon slots in a terminal of a precision resistor of width `w` (rpm.1g..k), or
/// None when `w` is not one of the kit's widths (rpm.1b..f).
pub fn prec_res_slots(k: &Kit, w: i64) -> Option<usize> {
    k.rules.rpm_1b_1k.iter().find(|(ww, _)| *ww == w).map(|(_, n)| *n)
}

/// How far the rpm (or urpm) of a precision resistor reaches beyond poly `size` wide: rpm.3,
/// or more where the rpm would be narrower than rpm.1a.
pub fn prec_res_margin(k: &Kit, size: i64) -> i64 {
    let r = &k.rules;
    r.rpm_3.max(snap_up((r.rpm_1a - size + 1) / 2, k.grid))
}

/// Length of a precision resistor's poly head beyond its body: a licon slot (licon.1c) and
/// the poly around its end (licon.8a). The poly.res marker ends at the slot's inner edge, so
/// Magic's L (the marker's length) is the drawn body length.
pub fn prec_res_head(k: &Kit) -> i64 {
    k.rules.licon_1c + k.rules.licon_8a
}

/// Draw a precision resistor lying along x: body `l` long from `x0` (left end of the body,
/// not of the head), width `w` (one of the kit's widths) from `y0`. Draws poly, the poly.res
/// marker over the body, licon slots in both heads (licon.1b x licon.1c, licon.2c apart,
/// licon.8a inside the poly), li over the slots (li.5), an mcon row on each slot and met1 over
/// the rows (m1.4, m1.5), npc (rpm.5) and psdm (rpm.4) around the poly, and rpm or urpm
/// around it (rpm.3, at least rpm.1a wide).
pub fn prec_res(cell: &mut Cell, k: &Kit, kind: PrecResKind, x0: i64, y0: i64, w: i64, l: i64) -> PrecRes {
    let r = &k.rules;
    let ly = &k.layers;
    let n = prec_res_slots(k, w).unwrap_or_else(|| panic!("{w} nm is not a precision resistor width of the kit (rpm.1b..f)"));
    // Magic reads the body as the poly.res marker less the slot border (licon.8a) of each
    // terminal, and holds it to the narrowest width both ways (rpm.1b)
    assert!(l - 2 * r.licon_8a >= r.rpm_1b_1k[0].0, "a {l} nm precision resistor is shorter than Magic's body rule allows");
    let head = prec_res_head(k);
    let body = Rect::new(x0, y0, x0 + l, y0 + w);
    let poly = cell.rect(ly.poly, Rect::new(x0 - head, y0, x0 + l + head, y0 + w));
    cell.rect(ly.poly_res, body);
    // slots across the width, centred
    let stack = n as i64 * r.licon_1b + (n as i64 - 1) * r.licon_2c;
    let sy0 = y0 + snap_down((w - stack) / 2, k.grid);
    assert!(sy0 - y0 >= r.licon_8a, "slots of a {w} nm resistor leave less than licon.8a of poly");
    let mut li = [Rect::new(0, 0, 0, 0); 2];
    let mut met1 = [Rect::new(0, 0, 0, 0); 2];
    for (side, (sx0, sx1)) in [(x0 - r.licon_1c, x0), (x0 + l, x0 + l + r.licon_1c)].into_iter().enumerate() {
        let mut rows = vec![];
        for i in 0..n as i64 {
            let y = sy0 + i * (r.licon_1b + r.licon_2c);
            rows.push(cell.rect(ly.licon, Rect::new(sx0, y, sx1, y + r.licon_1b)));
        }
        let bb = rows.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
        li[side] = cell.rect(ly.li, bb.grow(r.li_5, r.li_5));
        // an mcon row along each slot: as many as fit with ct.2, centred
        let m = (r.licon_1c + r.ct_2) / (r.ct_1 + r.ct_2);
        let row_len = m * r.ct_1 + (m - 1) * r.ct_2;
        let mx0 = sx0 + snap_down((r.licon_1c - row_len) / 2, k.grid);
        let mut cuts = vec![];
        for s in &rows {
            let cy = s.cy() - r.ct_1 / 2;
            for j in 0..m {
                let x = mx0 + j * (r.ct_1 + r.ct_2);
                cuts.push(cell.rect(ly.mcon, Rect::new(x, cy, x + r.ct_1, cy + r.ct_1)));
            }
        }
        let cb = cuts.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
        met1[side] = cell.rect(ly.met1, cb.grow(r.m1_5, r.m1_4));
    }
    cell.rect(ly.npc, poly.grow(r.rpm_5, r.rpm_5));
    cell.rect(ly.psdm, poly.grow(r.rpm_4, r.rpm_4));
    let (mx, my) = (prec_res_margin(k, poly.w()), prec_res_margin(k, w));
    let implant = cell.rect(if kind == PrecResKind::High { ly.rpm } else { ly.urpm }, poly.grow(mx, my));
    PrecRes { body, poly, li, met1, implant }
}

/// A drawn MiM capacitor.
#[derive(Debug, Clone)]
pub struct MimCap {
    /// The capm (top plate) rectangle: W along x, L along y.
    pub capm: Rect,
    /// The met3 bottom plate under it (capm.3 around the capm).
    pub bottom: Rect,
    /// The met4 over the via3 array that contacts the top plate.
    pub top: Rect,
}

/// Draw a MiM capacitor (capm over met3) with its lower-left corner at (x0, y0), `w` along x
/// and `l` along y: the met3 bottom plate around it (capm.3), a via3 array inside it (via3.1,
/// via3.2, capm.4) and met4 over the array (m4.3).
pub fn mim_cap(cell: &mut Cell, k: &Kit, x0: i64, y0: i64, w: i64, l: i64) -> MimCap {
    let r = &k.rules;
    let ly = &k.layers;
    assert!(w >= r.capm_1 && l >= r.capm_1, "capm narrower than capm.1");
    assert!(w.max(l) <= r.capm_6 * w.min(l), "capm longer than capm.6 times its width");
    let capm = cell.rect(ly.capm, Rect::new(x0, y0, x0 + w, y0 + l));
    let bottom = cell.rect(ly.met3, capm.grow(r.capm_3, r.capm_3));
    let pitch = r.via3_1 + r.via3_2;
    let count = |len: i64| (len - 2 * r.capm_4 + r.via3_2) / pitch;
    let (nx, ny) = (count(w), count(l));
    let span = |n: i64| n * r.via3_1 + (n - 1) * r.via3_2;
    let vx0 = x0 + snap_down((w - span(nx)) / 2, k.grid);
    let vy0 = y0 + snap_down((l - span(ny)) / 2, k.grid);
    for i in 0..nx {
        for j in 0..ny {
            let (x, y) = (vx0 + i * pitch, vy0 + j * pitch);
            cell.rect(ly.via3, Rect::new(x, y, x + r.via3_1, y + r.via3_1));
        }
    }
    let arr = Rect::new(vx0, vy0, vx0 + span(nx), vy0 + span(ny));
    let top = cell.rect(ly.met4, arr.grow(r.m4_3, r.m4_3));
    MimCap { capm, bottom, top }
}

/// Length of a block's pin shape along the wire it ends at the cell edge, nm (a layout choice
/// shared by every block: room for a router's via on it).
pub const EDGE_PIN_LEN: i64 = 400;

/// Close a block's top cell: its pins (`draw_pins`) and its outline on the boundary layer.
pub fn finish(cell: &mut Cell, k: &Kit, pins: &[crate::geom::Pin], outline: Rect) {
    draw_pins(cell, k, pins);
    cell.rect(k.layers.boundary, outline);
}

/// Each pin's shape on its layer's pin purpose and its name on the label purpose, at its centre.
pub fn draw_pins(cell: &mut Cell, k: &Kit, pins: &[crate::geom::Pin]) {
    draw_pin_shapes(cell, k, pins);
    draw_pin_labels(cell, k, pins);
}

/// Each pin's shape on its layer's pin purpose.
pub fn draw_pin_shapes(cell: &mut Cell, k: &Kit, pins: &[crate::geom::Pin]) {
    for pin in pins {
        let (_, shape) = k.layers.purposes(pin.layer).expect("pins are drawn on routing layers");
        cell.rect(shape, pin.rect);
    }
}

/// Each pin's name on its layer's label purpose, at its centre (alone: a net name for
/// extraction where the cell carries no pin).
pub fn draw_pin_labels(cell: &mut Cell, k: &Kit, pins: &[crate::geom::Pin]) {
    for pin in pins {
        let (label, _) = k.layers.purposes(pin.layer).expect("pins are drawn on routing layers");
        cell.label(label, &pin.name, pin.rect.cx(), pin.rect.cy());
    }
}

/// A tap ring on the substrate between `inner` and `outer` (`tap_width` apart): tap with li
/// over it, its psdm grown by nsd.5a, and licon along every side at the tap contact pitch.
pub fn tap_ring(cell: &mut Cell, k: &Kit, inner: Rect, outer: Rect) -> [Rect; 4] {
    let r = &k.rules;
    let ly = &k.layers;
    let sides = inner.ring_sides(&outer);
    for (i, side) in sides.iter().enumerate() {
        cell.rect(ly.tap, *side);
        cell.rect(ly.li, *side);
        cell.rect(ly.psdm, side.grow(r.nsd_5a, r.nsd_5a));
        let horizontal = i < 2;
        let (len, c) = if horizontal { (side.w(), side.cy()) } else { (side.h(), side.cx()) };
        let pitch = tap_contact_pitch(k);
        let n = (len - 2 * r.licon_7 - r.licon_1) / pitch + 1;
        let start = snap_down((len - ((n - 1) * pitch + r.licon_1)) / 2, k.grid);
        for j in 0..n {
            let a = start + j * pitch;
            let cut = if horizontal {
                Rect::new(side.x0 + a, c - r.licon_1 / 2, side.x0 + a + r.licon_1, c - r.licon_1 / 2 + r.licon_1)
            } else {
                Rect::new(c - r.licon_1 / 2, side.y0 + a, c - r.licon_1 / 2 + r.licon_1, side.y0 + a + r.licon_1)
            };
            cell.rect(ly.licon, cut);
        }
    }
    sides
}

/// An isolated p-well: the deep n-well `dnwell` under the p-well `hole`, and the n-well ring
/// over the deep n-well's edge, drawn as the four sides of `Rect::ring_sides` between the hole
/// and the deep n-well grown by nwell.5a (bottom, top, left, right). The ring so covers the
/// band the guard check holds (nwell.5a outside the edge to nwell.6 inside it) whenever the
/// deep n-well encloses the hole by nwell.6, which this asserts, with dnwell.2's width. What
/// the array draws around its cells; a block that needs more n-well beside the hole (a tap
/// stripe, devices on the ring's potential) draws it inside the sides.
pub fn isolated_pwell(cell: &mut Cell, k: &Kit, hole: Rect, dnwell: Rect) -> [Rect; 4] {
    let r = &k.rules;
    let margin = [hole.x0 - dnwell.x0, hole.y0 - dnwell.y0, dnwell.x1 - hole.x1, dnwell.y1 - hole.y1];
    assert!(margin.iter().all(|m| *m >= r.nwell_6), "deep n-well must enclose the p-well by nwell.6: {margin:?}");
    assert!(dnwell.w() >= r.dnwell_2 && dnwell.h() >= r.dnwell_2, "deep n-well narrower than dnwell.2");
    cell.rect(k.layers.dnwell, dnwell);
    let sides = hole.ring_sides(&dnwell.grow(r.nwell_5a, r.nwell_5a));
    for s in sides {
        cell.rect(k.layers.nwell, s);
    }
    sides
}

/// `place_strip`, its contact columns kept licon.5c inside the diffusion. `place_strip` stacks
/// as many contacts as licon.5a allows, and its columns' outer sides keep licon.5a only, so at
/// some widths ((W + licon.2 - 2 licon.5a) mod (licon.1 + licon.2) under 2 (licon.5c -
/// licon.5a), e.g. 2.99 um) a column keeps less than licon.5c in both directions, which Magic
/// flags (licon.5c). Here such a strip has one contact fewer a column, the stack centred again.
pub fn place_strip_5c(cell: &mut Cell, k: &Kit, x0: i64, y0: i64, w: i64, ngates: usize, l: i64) -> Strip {
    let r = &k.rules;
    let mut scratch = Cell::new("strip");
    let mut s = place_strip(&mut scratch, k, x0, y0, w, ngates, l);
    let n = s.columns[0].len() as i64;
    let stack = |n: i64| n * r.licon_1 + (n - 1) * r.licon_2;
    if n > 1 && (w - stack(n)) / 2 < r.licon_5c {
        let cy0 = y0 + snap_down((w - stack(n - 1)) / 2, k.grid);
        for col in &mut s.columns {
            let cx = col[0].x0;
            *col = (0..n - 1).map(|i| Rect::new(cx, cy0 + i * (r.licon_1 + r.licon_2), cx + r.licon_1, cy0 + i * (r.licon_1 + r.licon_2) + r.licon_1)).collect();
        }
        scratch.shapes.retain(|(layer, _)| *layer != k.layers.licon);
        for c in s.columns.iter().flatten() {
            scratch.rect(k.layers.licon, *c);
        }
    }
    cell.shapes.extend(scratch.shapes);
    s
}
