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
