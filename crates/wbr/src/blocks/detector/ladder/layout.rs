//! Layout of det_ladder: the level ladder, its LVL trim switches and the hysteresis switch.
//!
//! ```text
//!   VDD rail (met1) ===============================================================
//!   +------------------------------ p-tap ring (VSS) -----------------------------+
//!   | RD1 (dummy)                                                                 |
//!   | RT_0 .. RT_28   one 32 um piece a row, in series by met1 links at the   VDD  |
//!   | RM_0 .. RM_12   left and right heads in turn (a serpentine)                 |
//!   |  VR <- link at the left, met2 along the gap between two rows ------------+  |
//!   | RL6_*, RL5_*, RL4_*, RL3                  L7 ==[ RH ]== H                |  |
//!   | RD0 (dummy)                     tracks |  |  |  |       |                '--+-> VR (met2)
//!   | RL2 (16 um)                     L1..L7 |  |  |  | [tap|8 nfets]-> OSC_ON  |
//!   |      RL1 (8 um)   a staircase          |  |  |  '-[   |strip  ]-> LVL[6]  |
//!   |            RL0 (4 um)                  '--'--'----[   |       ]-> ...     |  (met1)
//!   +-----------------------------------------------------------------------------+
//!   VSS rail (met1) ===============================================================
//! ```
//!
//! Every 32 um piece (RT, RM and the long LVL segments, 57) is one row of a regular array
//! of identical parallel res_xhigh_po 0.35 um resistors, a dummy piece (RD0, RD1) at either
//! end, joined in series at their heads. The shorter LVL segments hang below the lower dummy
//! as a staircase (each piece's left head under the right head of the one above); RH sits
//! beside the array between the L7 and H heads. The eight switches (MLVL0..6, MH) are one
//! upright strip of nfets in series, as their segments are: its source/drain rows are,
//! bottom to top, VSS, L1 .. L7, H, each joined along its own track (met1 from a head at the
//! right, met2 from one inside the staircase) to its node; a p-tap stripe runs beside it
//! into the ring. Gates go out on met1 to the right edge (LVL[0] lowest, OSC_ON above
//! LVL[6]), VR comes down on met2 right of RH to just above OSC_ON. Every resistor's L is
//! its poly.res marker's length (`prim::prec_res`), so Magic extracts the drawn L.

use crate::blocks::detector::design::Design;
use crate::blocks::detector::schematic;
use crate::geom::{Cell, Orient, Pin, Rect, Transform};
use crate::kit::{Kit, Layer};
use crate::netlist::Device;
use crate::prim::{
    finish, li_over_column, mcon, npc_around, place_strip, poly_contact, prec_res, prec_res_margin, snap_down, snap_up, tap_contact_pitch,
    tap_ring, tap_width, via1, PrecRes, PrecResKind, EDGE_PIN_LEN,
};

/// One resistor of the schematic: its name, its upper node (towards VDD), its lower node
/// and its body length.
#[derive(Clone, Debug)]
struct Seg {
    name: String,
    hi: String,
    lo: String,
    l: i64,
}

/// The ladder's resistors as the schematic chains them, sorted for drawing.
struct Pieces {
    /// The pieces of `piece_l`, bottom (nearest VSS) to top (VDD).
    long: Vec<Seg>,
    /// The shorter LVL segments, top (the highest bit among them) to bottom (VSS).
    short: Vec<Seg>,
    /// The hysteresis segment RH.
    hyst: Seg,
}

/// The node name below LVL bit i's segment (L0 is VSS), as the schematic names it.
fn lname(i: usize) -> String {
    if i == 0 {
        "VSS".to_string()
    } else {
        format!("L{i}")
    }
}

/// The schematic's resistors (`schematic::ladder`, which lists them from VDD down), the
/// dummies left out: what the layout draws and names its nodes by.
fn pieces(k: &Kit, d: &Design) -> Pieces {
    let top_down: Vec<Seg> = schematic::ladder(k, d)
        .devices
        .iter()
        .filter_map(|dev| match dev {
            Device::Res { name, r0, r1, l, .. } if !(r0 == "VSS" && r1 == "VSS") => {
                Some(Seg { name: name.clone(), hi: r0.clone(), lo: r1.clone(), l: *l })
            }
            _ => None,
        })
        .collect();
    for p in top_down.windows(2) {
        assert_eq!(p[0].lo, p[1].hi, "the ladder is one chain from VDD to VSS");
    }
    let hyst = top_down.iter().find(|s| s.name == "RH").cloned().expect("RH in the chain");
    let long: Vec<Seg> = top_down.iter().rev().filter(|s| s.l == d.piece_l && s.name != "RH").cloned().collect();
    let short: Vec<Seg> = top_down.iter().filter(|s| s.l < d.piece_l && s.name != "RH").cloned().collect();
    assert_eq!(long.len() + short.len() + 1, top_down.len(), "every piece at most piece_l long");
    Pieces { long, short, hyst }
}

/// Where the drawn resistors are.
struct Array {
    /// Row pitch of the array, nm.
    pitch: i64,
    /// The array's rows by index: row 0 the lower dummy, rows 1..=n the long pieces
    /// bottom up, row n + 1 the upper dummy.
    rows: Vec<PrecRes>,
    /// The staircase of short pieces, top down: row -1, -2, ...
    stairs: Vec<PrecRes>,
    /// All resistors of the array and the staircase (for the implants and the ring).
    bbox_poly: Rect,
}

impl Array {
    /// y of the middle of the gap between row j and row j + 1 (j may be negative).
    fn gap_y(&self, j: i64, w: i64) -> i64 {
        j * self.pitch + w + (self.pitch - w) / 2
    }
}

/// Row pitch: the resistors poly.2 apart, and their head li (licon.1b + 2 li.5) li.3 apart.
fn row_pitch(k: &Kit, w: i64) -> i64 {
    let r = &k.rules;
    snap_up((w + r.poly_2).max(r.licon_1b + 2 * r.li_5 + r.li_3), k.grid)
}

/// Draw the array (dummies at both ends) and the staircase of short pieces below it.
fn place_pieces(c: &mut Cell, k: &Kit, d: &Design, pc: &Pieces) -> Array {
    let r = &k.rules;
    let w = d.res_w;
    let pitch = row_pitch(k, w);
    let kind = PrecResKind::XHigh;
    let n = pc.long.len() as i64;
    let rows: Vec<PrecRes> = (0..=n + 1).map(|j| prec_res(c, k, kind, 0, j * pitch, w, d.piece_l)).collect();
    // the staircase: each piece's left head under the right head of the one above
    let head = crate::prim::prec_res_head(k);
    let mut x = 0;
    let mut stairs = vec![];
    for (i, s) in pc.short.iter().enumerate() {
        stairs.push(prec_res(c, k, kind, x, -(i as i64 + 1) * pitch, w, s.l));
        x += s.l + head;
    }
    let bbox_poly = rows.iter().chain(stairs.iter()).map(|p| p.poly).reduce(|a, b| a.union(&b)).unwrap();
    // one implant of each kind over the array and the staircase: neighbouring resistors' own
    // npc (rpm.5) and psdm (rpm.4) would sit closer than npc.2 / nsd.2 otherwise
    let ly = &k.layers;
    c.rect(ly.npc, bbox_poly.grow(r.rpm_5, r.rpm_5));
    c.rect(ly.psdm, bbox_poly.grow(r.rpm_4, r.rpm_4));
    let (mx, my) = (prec_res_margin(k, bbox_poly.w()), prec_res_margin(k, w));
    c.rect(ly.urpm, bbox_poly.grow(mx, my));
    Array { pitch, rows, stairs, bbox_poly }
}

/// RH beside the array in row `row`, its left head's pad (the slot grown evenly) centred on
/// `x_left` (the L<bits> track; see `hyst_min_x`).
fn place_hyst(c: &mut Cell, k: &Kit, d: &Design, pc: &Pieces, row: i64, pitch: i64, x_left: i64) -> PrecRes {
    let x0 = x_left + k.rules.licon_1c / 2;
    prec_res(c, k, PrecResKind::XHigh, x0, row * pitch, d.res_w, pc.hyst.l)
}

/// The smallest x of RH's left pad centre that keeps RH's urpm rpm.2 from `array_urpm`.
fn hyst_min_x(k: &Kit, array_urpm: &Rect) -> i64 {
    let r = &k.rules;
    // urpm (rpm.3) | poly head (licon.8a + licon.1c) : pad centre at half the slot
    snap_up(array_urpm.x1 + r.rpm_2 + r.rpm_3 + r.licon_8a + r.licon_1c / 2, k.grid)
}

/// met1 joining two head pads one above the other (same x extent).
fn link(c: &mut Cell, k: &Kit, a: Rect, b: Rect) -> Rect {
    c.rect(k.layers.met1, Rect::new(a.x0.max(b.x0), a.y0.min(b.y0), a.x1.min(b.x1), a.y1.max(b.y1)))
}

/// Join the array's rows in series (row j's upper end to row j + 1's lower end, at the left
/// for even j, at the right for odd j: row 1 runs left to right) wherever the schematic
/// chains them, and the staircase's pieces likewise. Returns the links, by the node they carry.
fn link_series(c: &mut Cell, k: &Kit, pc: &Pieces, a: &Array) -> Vec<(String, Rect)> {
    let mut links = vec![];
    for j in 1..pc.long.len() {
        let (lo, hi) = (&pc.long[j - 1], &pc.long[j]);
        if lo.hi != hi.lo {
            continue; // RH's two ends: H and L<bits>, joined beside the array
        }
        let side = j % 2; // row j ends at the right when j is odd
        links.push((lo.hi.clone(), link(c, k, a.rows[j].met1[side], a.rows[j + 1].met1[side])));
    }
    for i in 1..pc.short.len() {
        assert_eq!(pc.short[i - 1].lo, pc.short[i].hi, "the short segments are in series");
        links.push((pc.short[i].hi.clone(), link(c, k, a.stairs[i - 1].met1[1], a.stairs[i].met1[0])));
    }
    links
}

/// Where a switch node leaves the ladder.
enum Tap {
    /// A head pad or a link at the right heads: met1 straight out to the right.
    Pad(Rect),
    /// A link inside the staircase: a via on it, met2 along the gap between the rows.
    Gap(Rect),
    /// The staircase's top: the lower end of row 1 and the top stair's left head (met2
    /// between them, past the dummy's head), met2 out along the gap above the dummy at `y`.
    Stair { up: Rect, down: Rect, y: i64 },
}

impl Tap {
    fn y(&self) -> i64 {
        match self {
            Tap::Pad(r) | Tap::Gap(r) => r.cy(),
            Tap::Stair { y, .. } => *y,
        }
    }
}

/// The switch strip as drawn.
struct Switches {
    /// Over each source/drain contact row, bottom to top: its met1 pad (the lowest, VSS, has
    /// only li, joined to the tap stripe).
    sd: Vec<Rect>,
    /// met1 pads over the gate contacts, bottom to top.
    gates: Vec<Rect>,
    /// Everything of the strip (diffusion, poly, implants, npc).
    bbox: Rect,
    /// The diffusion.
    diff: Rect,
    /// x extent of the p-tap stripe beside it (drawn with the ring, down into its bottom side).
    tap_x: (i64, i64),
}

/// The strip in place_strip's frame: lying along x from the origin, gates up the page,
/// their contacts below, the tap stripe's place above at `t0`.
struct LocalStrip {
    cell: Cell,
    sd: Vec<Rect>,
    gates: Vec<Rect>,
    t0: i64,
}

/// Draw the strip of `ngates` nfets (lsw_w / lsw_l, lvt) in series in its own frame.
fn switch_strip(k: &Kit, d: &Design, ngates: usize) -> LocalStrip {
    let r = &k.rules;
    let ly = &k.layers;
    let mut t = Cell::new("det_ladder_sw");
    let s = place_strip(&mut t, k, 0, 0, d.lsw_w, ngates, d.lsw_l);
    // gate contacts licon.14 below the diffusion, the poly licon.8a around them
    let cy0 = -(r.licon_14 + r.licon_1);
    let mut cuts = vec![];
    let mut gates = vec![];
    for g in &s.gates {
        t.rect(ly.poly, Rect::new(g.x0, cy0 - r.licon_8a, g.x1, g.y1 + r.poly_8));
        let (cut, _) = poly_contact(&mut t, k, g.cx() - r.licon_1 / 2, cy0, true);
        cuts.push(cut);
        gates.push(mcon(&mut t, k, cut.cx(), cut.cy(), false));
    }
    npc_around(&mut t, k, &cuts);
    // the tap stripe's place: diff/tap.3 beyond the diffusion; nsdm up to the stripe's psdm
    let t0 = d.lsw_w + r.difftap_3;
    let mut sd = vec![];
    for i in 0..s.columns.len() {
        let col = s.column(i);
        let li = li_over_column(&mut t, k, col);
        sd.push(if i == 0 {
            // the lowest (VSS) joins the stripe on li
            t.rect(ly.li, Rect::new(li.x0, li.y0, li.x1, t0 + tap_width(k) / 2))
        } else {
            mcon(&mut t, k, col.cx(), col.cy(), false)
        });
    }
    t.rect(ly.nsdm, Rect::new(s.diff.x0 - r.nsd_5a, s.diff.y0 - r.nsd_5a, s.diff.x1 + r.nsd_5a, t0 - r.nsd_5a));
    t.rect(ly.lvtn, s.diff.grow(r.lvtn_4b, r.lvtn_4b));
    LocalStrip { cell: t, sd, gates, t0 }
}

/// Place the strip upright (turned a quarter: its gate contacts to the right, its stripe to
/// the left) with the stripe's left edge at `x_tap` and its frame's origin at height `dy`.
fn place_switches(c: &mut Cell, k: &Kit, d: &Design, ngates: usize, x_tap: i64, dy: i64) -> Switches {
    let s = switch_strip(k, d, ngates);
    let tw = tap_width(k);
    let tr = Transform::place(Orient::R90, x_tap + tw + s.t0, dy);
    let mut bbox: Option<Rect> = None;
    let mut diff = None;
    for (l, r) in &s.cell.shapes {
        let g = c.rect(*l, tr.rect(r));
        bbox = Some(bbox.map_or(g, |b| b.union(&g)));
        if *l == k.layers.diff {
            diff = Some(g);
        }
    }
    Switches {
        sd: s.sd.iter().map(|r| tr.rect(r)).collect(),
        gates: s.gates.iter().map(|r| tr.rect(r)).collect(),
        bbox: bbox.unwrap(),
        diff: diff.unwrap(),
        tap_x: (x_tap, x_tap + tw),
    }
}

/// The S/D rows' heights in the strip's frame (turned upright: its x along the strip).
fn strip_rows(k: &Kit, d: &Design, ngates: usize) -> Vec<i64> {
    switch_strip(k, d, ngates).sd.iter().map(|r| r.cx()).collect()
}

/// A horizontal wire `w` wide from x0 to x1 at y, squared off half its width past both ends
/// (so that wires meeting at a corner leave no notch).
fn hline(c: &mut Cell, l: Layer, x0: i64, x1: i64, y: i64, w: i64) -> Rect {
    c.rect(l, Rect::new(x0.min(x1) - w / 2, y - w / 2, x0.max(x1) - w / 2 + w, y - w / 2 + w))
}

/// A vertical wire, as `hline`.
fn vline(c: &mut Cell, l: Layer, x: i64, y0: i64, y1: i64, w: i64) -> Rect {
    c.rect(l, Rect::new(x - w / 2, y0.min(y1) - w / 2, x - w / 2 + w, y0.max(y1) - w / 2 + w))
}

/// A met2 track from y down to the strip's row at ys, as wide as the via's met2 pad there
/// (a short track leaves no notch beside the via), and the via onto the strip's met1.
fn down_track(c: &mut Cell, k: &Kit, x: i64, y: i64, ys: i64) {
    let r = &k.rules;
    vline(c, k.layers.met2, x, y, ys, r.via_1a + 2 * r.m2_4);
    via1(c, k, x, ys, false);
}

/// mcons along the middle of a tap side at the tap contact pitch (joining its li to met1).
fn mcon_row(c: &mut Cell, k: &Kit, side: Rect) {
    let r = &k.rules;
    let pitch = tap_contact_pitch(k);
    let n = (side.w() - 2 * r.licon_7 - r.ct_1) / pitch + 1;
    let x0 = side.x0 + snap_down((side.w() - ((n - 1) * pitch + r.ct_1)) / 2, k.grid);
    let y = side.cy() - r.ct_1 / 2;
    for i in 0..n {
        let x = x0 + i * pitch;
        c.rect(k.layers.mcon, Rect::new(x, y, x + r.ct_1, y + r.ct_1));
    }
}

fn shift(c: &mut Cell, dx: i64, dy: i64) {
    for (_, r) in c.shapes.iter_mut() {
        *r = r.shift(dx, dy);
    }
    for l in c.labels.iter_mut() {
        l.x += dx;
        l.y += dy;
    }
}

/// Wire widths: met1 as an mcon's pad across (ct.1 + 2 m1.4), met2 at m2.1.
fn wires(k: &Kit) -> (i64, i64) {
    (k.rules.ct_1 + 2 * k.rules.m1_4, k.rules.m2_1)
}

/// Where each switch node above VSS (L1 .. L<bits>, H, bottom to top) leaves the ladder.
fn switch_taps(pc: &Pieces, a: &Array, links: &[(String, Rect)], bits: usize, rows: (usize, usize), w: i64) -> Vec<Tap> {
    let (row_lt, row_h) = rows;
    let link_of = |node: &str| links.iter().find(|(nm, _)| nm == node).map(|(_, r)| *r);
    let nodes: Vec<String> = (1..=bits).map(lname).chain(std::iter::once("H".to_string())).collect();
    nodes
        .iter()
        .map(|node| {
            if node == "H" {
                Tap::Pad(a.rows[row_h].met1[1])
            } else if *node == lname(bits) {
                Tap::Pad(a.rows[row_lt].met1[1])
            } else if pc.short.first().map(|s| &s.hi == node).unwrap_or(false) {
                // the top of the staircase is also the lower end of row 1, at the left
                assert_eq!(pc.long[0].lo, *node, "the staircase hangs from row 1");
                Tap::Stair { up: a.rows[1].met1[0], down: a.stairs[0].met1[0], y: a.gap_y(0, w) }
            } else {
                let l = link_of(node).unwrap_or_else(|| panic!("node {node} has no link"));
                if pc.short.iter().any(|s| &s.hi == node) {
                    Tap::Gap(l)
                } else {
                    Tap::Pad(l)
                }
            }
        })
        .collect()
}

/// Join each tap to its S/D row of the strip down its track at `xt[i]`. The taps rise
/// from node to node and so do the strip's rows (each at or below its tap) and the tracks
/// (left to right): a met2 wire out of a tap ends left of every track that reaches its
/// height, and a met1 wire out of a tap or into the strip meets none of another node.
fn route_nodes(c: &mut Cell, k: &Kit, xt: &[i64], taps: &[Tap], sw: &Switches) {
    let r = &k.rules;
    let (m1, m2) = (k.layers.met1, k.layers.met2);
    let (wire1, wire2) = wires(k);
    for (i, (&x, tap)) in xt.iter().zip(taps.iter()).enumerate() {
        let sd = sw.sd[i + 1];
        let (y, ys) = (tap.y(), sd.cy());
        assert!(ys <= y, "the strip's row {} under its tap", i + 1);
        match *tap {
            Tap::Pad(from) => {
                // met1 all the way: out of the pad, down the track, into the strip
                hline(c, m1, from.cx(), x, y, wire1);
                vline(c, m1, x, y, ys, wire1);
            }
            Tap::Gap(from) => {
                via1(c, k, from.cx(), y, true);
                hline(c, m2, from.cx(), x, y, wire2);
                down_track(c, k, x, y, ys);
            }
            Tap::Stair { up, down, y } => {
                via1(c, k, up.cx(), up.cy(), true);
                via1(c, k, down.cx(), down.cy(), true);
                // as wide as the vias' met2 pads: no notch where the gap line leaves it
                vline(c, m2, up.cx(), down.cy(), up.cy(), r.via_1a + 2 * r.m2_5);
                hline(c, m2, up.cx(), x, y, wire2);
                down_track(c, k, x, y, ys);
            }
        }
        hline(c, m1, x, sd.cx(), ys, wire1);
    }
}

/// VR: a via on its link, met2 along the gap between the rows out to `x`, down to `y_pin`.
fn route_vr(c: &mut Cell, k: &Kit, vr_link: Rect, x: i64, y_pin: i64) {
    let (_, wire2) = wires(k);
    via1(c, k, vr_link.cx(), vr_link.cy(), true);
    hline(c, k.layers.met2, vr_link.cx(), x, vr_link.cy(), wire2);
    vline(c, k.layers.met2, x, vr_link.cy(), y_pin, wire2);
}

/// The p-tap ring around `inner` and the strip's tap stripe from the ring's bottom side up
/// along the strip. Returns the ring's sides (bottom, top, left, right) and its outer edge.
fn place_taps(c: &mut Cell, k: &Kit, inner: Rect, sw: &Switches) -> ([Rect; 4], Rect) {
    let r = &k.rules;
    let ly = &k.layers;
    let tw = tap_width(k);
    let outer = inner.grow(tw, tw);
    let ring = tap_ring(c, k, inner, outer);
    let stripe = Rect::new(sw.tap_x.0, outer.y0, sw.tap_x.1, sw.diff.y1);
    c.rect(ly.tap, stripe);
    c.rect(ly.li, stripe);
    c.rect(ly.psdm, stripe.grow(r.nsd_5a, r.nsd_5a));
    let pitch = tap_contact_pitch(k);
    let cx = stripe.cx() - r.licon_1 / 2;
    let mut y = inner.y0 + r.licon_7;
    while y + r.licon_1 + r.licon_7 <= stripe.y1 {
        c.rect(ly.licon, Rect::new(cx, y, cx + r.licon_1, y + r.licon_1));
        y += pitch;
    }
    (ring, outer)
}

/// The dummies' heads on VSS: the lower one's left head to the ring's left side, its right
/// head down (through the staircase's VSS head) to the ring's bottom side under the VSS
/// rail; the upper one's heads up to the ring's top side.
fn tie_dummies(c: &mut Cell, k: &Kit, a: &Array, ring: &[Rect; 4]) {
    let m1 = k.layers.met1;
    let (wire1, _) = wires(k);
    let (d0, d1) = (&a.rows[0], a.rows.last().unwrap());
    let lp = d0.met1[0];
    hline(c, m1, ring[2].cx(), lp.cx(), lp.cy(), wire1);
    mcon(c, k, ring[2].cx(), lp.cy(), true);
    let rp = d0.met1[1];
    vline(c, m1, rp.cx(), rp.cy(), ring[0].y1, wire1);
    let last = a.stairs.last().unwrap().met1[1];
    assert!(last.x0 < rp.cx() && rp.cx() < last.x1, "the staircase's VSS head under the dummy's");
    for p in d1.met1 {
        vline(c, m1, p.cx(), p.cy(), ring[1].cy(), wire1);
        mcon(c, k, p.cx(), ring[1].cy(), false);
    }
}

pub fn layout(k: &Kit, d: &Design) -> (Vec<Cell>, Vec<Pin>, Rect) {
    let (cells, pins, outline, _) = layout_with_links(k, d);
    (cells, pins, outline)
}

/// The layout and its series links by the node each carries (det_ladder's coordinates): where
/// the planted fault "a ladder tap shorted" bridges two of them.
pub fn layout_with_links(k: &Kit, d: &Design) -> (Vec<Cell>, Vec<Pin>, Rect, Vec<(String, Rect)>) {
    let r = &k.rules;
    let ly = &k.layers;
    let g = k.grid;
    let (m1, m2) = (ly.met1, ly.met2);
    let (wire1, wire2) = wires(k);
    let mut c = Cell::new("det_ladder");
    let pc = pieces(k, d);
    let w = d.res_w;
    let bits = d.lvl_bits;
    let pitch = row_pitch(k, w);

    // ---- the resistors: row j (1..=n) holds long[j - 1], its lower end at the left for odd j
    let row_of = |node: &str, upper: bool| -> Option<usize> {
        pc.long.iter().position(|s| if upper { s.hi == node } else { s.lo == node }).map(|i| i + 1)
    };
    let row_lt = row_of(&lname(bits), true).expect("L<bits> ends a long piece");
    let row_h = row_of("H", false).expect("H starts a long piece");
    assert_eq!(row_h, row_lt + 1, "RH's nodes in neighbouring rows");
    assert!(row_lt % 2 == 1 && row_h % 2 == 0, "L<bits> and H at the right heads");
    let a = place_pieces(&mut c, k, d, &pc);
    let links = link_series(&mut c, k, &pc, &a);
    let array_urpm = a.bbox_poly.grow(prec_res_margin(k, a.bbox_poly.w()), prec_res_margin(k, w));

    // ---- tracks: one a switch node (L1 .. L<bits>, H), right of the resistors, a via's
    // met2 pad (or a met1 wire) and a spacing apart; RH between the last two, its heads'
    // pads on them
    let tp = snap_up((r.via_1a + 2 * r.m2_4).max(wire1) + r.m2_2.max(r.m1_2), g);
    let x_first = snap_up(a.bbox_poly.x1 + tp, g);
    let mut xt: Vec<i64> = (0..bits - 1).map(|i| x_first + i as i64 * tp).collect();
    let x_lt = (x_first + (bits as i64 - 1) * tp).max(hyst_min_x(k, &array_urpm));
    xt.push(x_lt);
    let rh = place_hyst(&mut c, k, d, &pc, row_lt as i64, pitch, x_lt);
    let x_h = rh.met1[1].cx();
    xt.push(x_h);

    // ---- the switches: each S/D row at or below its node's tap (tracks run up from the
    // strip); the strip under RH between the L<bits> and H tracks (its H row reaches right
    // to the H track above the gates' wires), its tap stripe half a track right of L<bits>
    let taps = switch_taps(&pc, &a, &links, bits, (row_lt, row_h), w);
    for i in 1..taps.len() {
        assert!(taps[i].y() - taps[i - 1].y() >= pitch, "switch nodes' taps rise with the strip");
    }
    let ngates = bits + 1;
    let rows_local = strip_rows(k, d, ngates);
    let dy = snap_down((0..taps.len()).map(|i| taps[i].y() - rows_local[i + 1]).min().unwrap(), g);
    let sw = place_switches(&mut c, k, d, ngates, snap_up(x_lt + tp / 2, g), dy);
    assert!(sw.bbox.x1 + tp / 2 <= x_h, "the strip fits between the L<bits> and H tracks");
    route_nodes(&mut c, k, &xt, &taps, &sw);

    // ---- VR: out along the gap under RT's first piece, down right of RH to a row's pitch
    // above the strip's H row, beside OSC_ON
    let x_vr = snap_up(rh.implant.x1.max(x_h + tp), g);
    let (h_row, l_row) = (sw.sd[bits + 1].cy(), sw.sd[bits].cy());
    let vr_pin_y = (2 * h_row - l_row).max(sw.bbox.y1 + r.m2_2 + 2 * wire2);
    let vr_link = links.iter().find(|(nm, _)| nm == "VR").map(|(_, r)| *r).expect("VR at a link");
    route_vr(&mut c, k, vr_link, x_vr, vr_pin_y);

    // ---- the p-tap ring around it all: poly.9 and psdm spacing from the resistors' urpm
    // (as testres), diff/tap.3 and the implants' enclosures from the strip
    let gap = (r.poly_9 - r.rpm_3).max(r.nsd_1 + r.nsd_5a - (r.rpm_3 - r.rpm_4));
    let sw_gap = r.difftap_3.max(2 * r.nsd_5a);
    let inner = Rect::new(
        snap_down(array_urpm.x0 - gap, g),
        snap_down((array_urpm.y0 - gap).min(sw.diff.y0 - sw_gap), g),
        snap_up((sw.bbox.x1 + r.npc_2).max(rh.implant.x1 + gap).max(x_vr + tp), g),
        snap_up(array_urpm.y1 + gap, g),
    );
    let (ring, outer) = place_taps(&mut c, k, inner, &sw);
    tie_dummies(&mut c, k, &a, &ring);

    // ---- rails: VSS on the ring's bottom side, VDD above its top side, both full width
    let edge = r.nsd_5a;
    let rail_h = snap_up(tap_width(k) + edge, 2 * g);
    let vdd_y0 = outer.y1 + r.m1_2 + edge;
    let outline = Rect::new(outer.x0 - edge, outer.y0 - edge, outer.x1 + edge, vdd_y0 + rail_h);
    let vss_rail = c.rect(m1, Rect::new(outline.x0, outline.y0, outline.x1, ring[0].y1));
    mcon_row(&mut c, k, ring[0]);
    let vdd_rail = c.rect(m1, Rect::new(outline.x0, vdd_y0, outline.x1, outline.y1));
    // VDD: the top of RT up to the rail on met2, past the upper dummy
    let n = pc.long.len();
    let vdd_pad = a.rows[n].met1[n % 2];
    via1(&mut c, k, vdd_pad.cx(), vdd_pad.cy(), true);
    vline(&mut c, m2, vdd_pad.cx(), vdd_pad.cy(), vdd_rail.cy(), wire2);
    via1(&mut c, k, vdd_pad.cx(), vdd_rail.cy(), true);

    // ---- pins: gates out to the right edge on met1 (LVL[0] lowest, OSC_ON on MH), VR on
    // met2 above them
    let mut pins = vec![];
    for (i, gp) in sw.gates.iter().enumerate() {
        let wire = c.rect(m1, Rect::new(gp.x0, gp.cy() - wire1 / 2, outline.x1, gp.cy() - wire1 / 2 + wire1));
        let name = if i == bits { "OSC_ON".to_string() } else { schematic::lvl(i) };
        pins.push(Pin { name, layer: m1, rect: wire.right(EDGE_PIN_LEN) });
    }
    let vr_w = 2 * wire2;
    let vr_out = c.rect(m2, Rect::new(x_vr - wire2 / 2, vr_pin_y - vr_w / 2, outline.x1, vr_pin_y - vr_w / 2 + vr_w));
    pins.push(Pin { name: "VR".into(), layer: m2, rect: vr_out.right(EDGE_PIN_LEN) });
    pins.push(Pin { name: "VDD".into(), layer: m1, rect: vdd_rail });
    pins.push(Pin { name: "VSS".into(), layer: m1, rect: vss_rail });

    // ---- the origin at the lower-left corner
    let (sx, sy) = (-outline.x0, -outline.y0);
    shift(&mut c, sx, sy);
    for p in pins.iter_mut() {
        p.rect = p.rect.shift(sx, sy);
    }
    let outline = outline.shift(sx, sy);
    finish(&mut c, k, &pins, outline);
    let links = links.into_iter().map(|(n, r)| (n, r.shift(sx, sy))).collect();
    (vec![c], pins, outline, links)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn shapes_inside_pins_on_the_edge_named_as_the_ports() {
        let k = &crate::kit::sky130a::KIT;
        let d = Design::default();
        let (cells, pins, outline) = layout(k, &d);
        assert_eq!((outline.x0, outline.y0), (0, 0));
        let top = cells.last().unwrap();
        assert_eq!(top.name, "det_ladder");
        crate::geom::check_grid(&cells, k.grid).unwrap();
        for (l, r) in &top.shapes {
            assert!(r.x0 >= 0 && r.y0 >= 0 && r.x1 <= outline.x1 && r.y1 <= outline.y1, "{} {:?} outside {:?}", l.name, r, outline);
        }
        for p in &pins {
            let on_edge = p.rect.x0 == 0 || p.rect.y0 == 0 || p.rect.x1 == outline.x1 || p.rect.y1 == outline.y1;
            assert!(on_edge, "pin {} {:?} not at the edge", p.name, p.rect);
        }
        let mut got: Vec<String> = pins.iter().map(|p| p.name.clone()).collect();
        let mut want = schematic::ladder_ports(&d);
        got.sort();
        want.sort();
        assert_eq!(got, want);
    }
}
