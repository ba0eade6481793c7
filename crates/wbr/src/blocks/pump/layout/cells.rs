//! Rows of gate cells, drawn as a standard-cell row is: a p-tap rail at the bottom, the n
//! strips, a channel, the p strips in the n-well, an n-tap rail at the top.
//!
//! ```text
//!   h      ---------------------------------------------- row top
//!   ntap   ====== n-tap, li, met1 rail (VDD) ==========      \
//!          [p strips, bottoms on y_p, W up to pmax]           |  n-well
//!   y_p    ----------------------------------------------    /
//!   y_c      poly contacts, output li crossings, the pins (met1 pads under a via1)
//!   nw_y0  - - - - - - - - n-well edge - - - - - - - - - -
//!   y_n    ----------------------------------------------
//!          [n strips, tops on y_n, W up to nmax]
//!   ptap   ====== p-tap, li, met1 rail (VSS or VBB) =====
//!   0      ---------------------------------------------- row bottom
//! ```
//!
//! Every transistor is a strip of its own (one gate, a contact column at each end), as the
//! schematic's source/drain areas assume. A cell is one or two columns: an n strip and a p
//! strip on one vertical gate. Sources drop to their rail in li; an output crosses the channel
//! in li where its n and p drains line up (the cells are ordered so that they do); other joins
//! are li bars at strip level or met1 bars over the strips. Each input has a poly contact in
//! the channel, beside its gate where no li crosses. A cell's pins (its inputs' contacts and
//! its output's crossing) are met1 pads in the channel, at least `PIN_PITCH` apart, so that the
//! bus (`bus.rs`) can drop a via and a met2 branch on each and run the branch straight across
//! the row: a row carries met2 nowhere else.

use crate::geom::{Cell, Rect, Transform};
use crate::kit::Kit;
use crate::prim::{li_over_column, mcon, place_strip_5c, tap_contact_pitch, Strip};

/// Tap stripe to the row's edge: the n-well's enclosure of the n-tap (diff/tap.10, 180) with
/// room, and the taps' implants (nsd.5a) inside the row, nm.
pub const TAP_EDGE: i64 = 200;
/// Height of a rail: tap, li and met1 alike, a contact with licon.7 and more, nm.
pub const RAIL_H: i64 = 480;
/// Tap stripe to the strips beside it: diff/tap.3 (270) and the gates' end caps (poly.8) with
/// poly.5 to the tap, the two implants meeting between, nm.
pub const STRIP_GAP: i64 = 400;
/// The channel between the n strips' tops and the p strips' bottoms, nm: a poly contact with
/// licon.14 (190) to the n diffusion below it, its li pad (li.5 along y) clear of the
/// columns' li by li.3, and Magic's licon.9 + psd.5a (235) to the p diffusion above it.
pub const CHANNEL: i64 = 800;
/// The contacts' and pins' centre above the n strips' tops, nm (licon.14 is met by 315).
pub const CONTACT_Y: i64 = 400;
/// The n-well's bottom edge above the n strips' tops: diff/tap.9 (340) over the n strips and
/// diff/tap.8 (180) under the p strips, between, nm.
pub const NW_EDGE: i64 = 480;
/// Diffusion to diffusion between cells: diff/tap.3 (270) and room for the poly pads of two
/// contacts facing each other (poly.2), nm.
pub const CELL_GAP: i64 = 300;
/// An input contact left of its gate: its centre from the strip's left end, nm. The pin then
/// sits 455 nm from the output's crossing at L = 0.15 um.
pub const IN_X: i64 = 100;
/// Least distance of two pins (or a pin and a feedthrough) of a row along x: a via's met2 pad
/// (260 nm wide, via1 across m2.4) and m2.2 (140), with 20 nm to spare, nm.
pub const PIN_PITCH: i64 = 420;
/// The strips' implants beyond the widest strip: nsd.5a (125) and a grid fault's width more,
/// nm (a strip drawn one grid wider stays inside its implant).
pub const IMPLANT: i64 = 175;
/// The switch row's VSS lane (the ground pfets' sources, met1 over the p strips): its centre
/// above the p strips' top, and the n-tap's bottom above it, nm: li up from the columns to an
/// mcon, its met1 pad, and li.3 / m1.2 to the n-tap's li and rail.
pub const VSS_LANE: i64 = 350;
pub const VSS_LANE_TAP: i64 = 700;
/// A poly contact's pad, half its height: licon (170) with licon.8a (80) above and below, nm.
const PAD_H: i64 = 165;
/// Half a poly contact pad's width: licon with licon.8 (50) either side, nm.
const PAD_W: i64 = 135;

/// Where a row puts things, row-local (its bottom at y = 0).
#[derive(Clone, Copy, Debug)]
pub struct RowGeom {
    pub nmax: i64,
    pub pmax: i64,
    /// The bottom (p-tap) and top (n-tap) stripes, y ranges.
    pub ptap: (i64, i64),
    pub ntap: (i64, i64),
    pub y_n: i64,
    pub y_c: i64,
    pub y_p: i64,
    pub nw_y0: i64,
    /// The switch row's VSS lane centre.
    pub y_vss: Option<i64>,
    pub h: i64,
}

impl RowGeom {
    pub fn new(nmax: i64, pmax: i64, vss_lane: bool) -> RowGeom {
        let ptap = (TAP_EDGE, TAP_EDGE + RAIL_H);
        let y_n = ptap.1 + STRIP_GAP + nmax;
        let y_p = y_n + CHANNEL;
        let p_top = y_p + pmax;
        let (y_vss, n0) = if vss_lane { (Some(p_top + VSS_LANE), p_top + VSS_LANE_TAP) } else { (None, p_top + STRIP_GAP) };
        let ntap = (n0, n0 + RAIL_H);
        RowGeom { nmax, pmax, ptap, ntap, y_n, y_c: y_n + CONTACT_Y, y_p, nw_y0: y_n + NW_EDGE, y_vss, h: ntap.1 + TAP_EDGE }
    }
}

/// A pin of a cell: the net, and where the bus lands its via (on a met1 pad the cell drew).
#[derive(Clone, Debug)]
pub struct CellPin {
    pub net: String,
    pub x: i64,
    pub y: i64,
}

/// What a cell drew (at x = 0), for the row to place.
#[derive(Debug, Default)]
pub struct CellOut {
    pub pins: Vec<CellPin>,
    /// Right end of its diffusion.
    pub x1: i64,
    /// Its poly contacts (the row draws one npc over them all).
    pub contacts: Vec<Rect>,
    /// Each transistor's diffusion by device name (where faults find them).
    pub devices: Vec<(String, Rect)>,
}

/// Copy `src`'s shapes and labels into `dst`, moved by `t`.
pub fn blit(dst: &mut Cell, src: &Cell, t: &Transform) {
    for (l, r) in &src.shapes {
        dst.rect(*l, t.rect(r));
    }
    for lb in &src.labels {
        let (x, y) = t.point(lb.x, lb.y);
        dst.label(lb.layer, &lb.text, x, y);
    }
}

/// One column: an n strip (top on y_n) and/or a p strip (bottom on y_p), each W x L, on one
/// vertical gate through the channel, li over every contact column.
pub struct Col {
    pub n: Option<Strip>,
    pub p: Option<Strip>,
    pub x0: i64,
    /// The gate's x range in the channel (the n gate's where there is one).
    pub gate: (i64, i64),
    pub x1: i64,
}

impl Col {
    fn n(&self, i: usize) -> Rect {
        self.n.as_ref().expect("column has an n strip").column(i)
    }
    fn p(&self, i: usize) -> Rect {
        self.p.as_ref().expect("column has a p strip").column(i)
    }
    /// The x of a contact right of the gate: over the (n, else p) strip's right column.
    fn right_x(&self) -> i64 {
        self.n.as_ref().or(self.p.as_ref()).unwrap().column(1).cx()
    }
}

pub fn column(c: &mut Cell, k: &Kit, g: &RowGeom, x0: i64, n: Option<(i64, i64)>, p: Option<(i64, i64)>) -> Col {
    let r = &k.rules;
    let ly = &k.layers;
    if let (Some((_, ln)), Some((_, lp))) = (n, p) {
        assert!(lp >= ln, "a column's p gate is at least as long as its n gate (one poly, no notch)");
    }
    let ns = n.map(|(w, l)| {
        assert!(w <= g.nmax, "n strip wider than the row's nmax");
        place_strip_5c(c, k, x0, g.y_n - w, w, 1, l)
    });
    let ps = p.map(|(w, l)| {
        assert!(w <= g.pmax, "p strip wider than the row's pmax");
        place_strip_5c(c, k, x0, g.y_p, w, 1, l)
    });
    let (pad0, pad1) = (g.y_c - PAD_H, g.y_c + PAD_H);
    if let Some(s) = &ns {
        let gt = s.gates[0];
        c.rect(ly.poly, Rect::new(gt.x0, gt.y0 - r.poly_8, gt.x1, if ps.is_some() { pad0 } else { pad1 }));
    }
    if let Some(s) = &ps {
        let gt = s.gates[0];
        c.rect(ly.poly, Rect::new(gt.x0, pad0, gt.x1, gt.y1 + r.poly_8));
    }
    for s in ns.iter().chain(ps.iter()) {
        for i in 0..2 {
            li_over_column(c, k, s.column(i));
        }
    }
    let first = ns.as_ref().or(ps.as_ref()).expect("a column has a strip");
    let gate = (first.gates[0].x0, first.gates[0].x1);
    let x1 = ns.iter().chain(ps.iter()).map(|s| s.diff.x1).max().unwrap();
    Col { n: ns, p: ps, x0, gate, x1 }
}

/// A poly contact on `col`'s gate in the channel, left of the gate (`IN_X` in) or right of it
/// (over the right column): licon, its poly pad joined to the gate, its li pad (li.5 along y).
/// Returns the cut. No mcon: the caller adds one where the contact carries a pin or a bar.
fn gate_contact(c: &mut Cell, k: &Kit, g: &RowGeom, col: &Col, right: bool) -> Rect {
    let ly = &k.layers;
    let xc = if right { col.right_x() } else { col.x0 + IN_X };
    let cut = c.rect(ly.licon, Rect::centred(xc, g.y_c, k.rules.licon_1, k.rules.licon_1));
    c.rect(ly.poly, Rect::new((xc - PAD_W).min(col.gate.0), g.y_c - PAD_H, (xc + PAD_W).max(col.gate.1), g.y_c + PAD_H));
    c.rect(ly.li, cut.grow(0, k.rules.li_5));
    cut
}

/// li from a contact column down into the bottom tap's li.
fn to_ptap(c: &mut Cell, k: &Kit, g: &RowGeom, col: Rect) {
    c.rect(k.layers.li, Rect::new(col.x0, g.ptap.0, col.x1, col.y1 + k.rules.li_5));
}

/// li from a contact column up into the top tap's li.
fn to_ntap(c: &mut Cell, k: &Kit, g: &RowGeom, col: Rect) {
    c.rect(k.layers.li, Rect::new(col.x0, col.y0 - k.rules.li_5, col.x1, g.ntap.1));
}

/// li across the channel from an n column to the p column over it (same x).
fn cross(c: &mut Cell, k: &Kit, n: Rect, p: Rect) {
    assert_eq!((n.x0, n.x1), (p.x0, p.x1), "a crossing joins columns that line up");
    c.rect(k.layers.li, Rect::new(n.x0, n.y0 - k.rules.li_5, n.x1, p.y1 + k.rules.li_5));
}

/// An li bar between two columns of one strip height (left `a`, right `b`), at their centre.
fn li_bar(c: &mut Cell, k: &Kit, a: Rect, b: Rect) {
    let h = k.rules.licon_1 / 2;
    c.rect(k.layers.li, Rect::new(a.x0, a.cy() - h, b.x1, a.cy() + h));
}

/// A met1 bar between two points on li (an mcon at each end).
fn m1_bar(c: &mut Cell, k: &Kit, xa: i64, xb: i64, y: i64) {
    let r = &k.rules;
    mcon(c, k, xa, y, false);
    mcon(c, k, xb, y, false);
    let (hx, hy) = (r.ct_1 / 2 + r.m1_4, r.ct_1 / 2 + r.m1_5);
    c.rect(k.layers.met1, Rect::new(xa.min(xb) - hx, y - hy, xa.max(xb) + hx, y + hy));
}

fn pin(net: &str, x: i64, y: i64) -> CellPin {
    CellPin { net: net.to_string(), x, y }
}

/// A pin on li at (x, y): an mcon with its met1 pad.
fn li_pin(c: &mut Cell, k: &Kit, net: &str, x: i64, y: i64) -> CellPin {
    mcon(c, k, x, y, false);
    pin(net, x, y)
}

/// Inverter `name` a -> y: n [VSS | a | y], p [VDD | a | y].
#[allow(clippy::too_many_arguments)]
pub fn inv(c: &mut Cell, k: &Kit, g: &RowGeom, name: &str, a: &str, y: &str, wn: i64, wp: i64, l: i64) -> CellOut {
    let col = column(c, k, g, 0, Some((wn, l)), Some((wp, l)));
    to_ptap(c, k, g, col.n(0));
    to_ntap(c, k, g, col.p(0));
    cross(c, k, col.n(1), col.p(1));
    let cut = gate_contact(c, k, g, &col, false);
    let pins = vec![li_pin(c, k, a, cut.cx(), g.y_c), li_pin(c, k, y, col.n(1).cx(), g.y_c)];
    let devices = vec![(format!("{name}N"), col.n.as_ref().unwrap().diff), (format!("{name}P"), col.p.as_ref().unwrap().diff)];
    CellOut { pins, x1: col.x1, contacts: vec![cut], devices }
}

/// A lone nfet `name` (source on the rail): n [VSS | gate | drain], the drain's li up into the channel.
#[allow(clippy::too_many_arguments)]
pub fn nfet(c: &mut Cell, k: &Kit, g: &RowGeom, name: &str, gate: &str, drain: &str, w: i64, l: i64) -> CellOut {
    let col = column(c, k, g, 0, Some((w, l)), None);
    to_ptap(c, k, g, col.n(0));
    let d = col.n(1);
    c.rect(k.layers.li, Rect::new(d.x0, d.y0 - k.rules.li_5, d.x1, g.y_c + k.rules.licon_1 / 2 + k.rules.li_5));
    let cut = gate_contact(c, k, g, &col, false);
    let pins = vec![li_pin(c, k, gate, cut.cx(), g.y_c), li_pin(c, k, drain, d.cx(), g.y_c)];
    CellOut { pins, x1: col.x1, contacts: vec![cut], devices: vec![(name.to_string(), col.n.as_ref().unwrap().diff)] }
}

/// NOR2 `name`, y = !(a | b), as the schematic's: NA y-a-VSS, NB y-b-VSS, PA M-a-VDD, PB y-b-M.
/// Column A (gate a): n [VSS | a | y], p [VDD | a | M]; column B (gate b): n [y | b | VSS],
/// p [y | b | M]. y: an li bar at n level, crossing at B's left; M: a met1 bar over the p
/// strips; a's contact left of A's gate, b's right of B's.
#[allow(clippy::too_many_arguments)]
pub fn nor2(c: &mut Cell, k: &Kit, g: &RowGeom, name: &str, a: &str, b: &str, y: &str, wn: i64, wp: i64, l: i64) -> CellOut {
    let ca = column(c, k, g, 0, Some((wn, l)), Some((wp, l)));
    let cb = column(c, k, g, ca.x1 + CELL_GAP, Some((wn, l)), Some((wp, l)));
    to_ptap(c, k, g, ca.n(0));
    to_ntap(c, k, g, ca.p(0));
    to_ptap(c, k, g, cb.n(1));
    li_bar(c, k, ca.n(1), cb.n(0));
    cross(c, k, cb.n(0), cb.p(0));
    let yp = ca.p(1).cy();
    m1_bar(c, k, ca.p(1).cx(), cb.p(1).cx(), yp);
    let cut_a = gate_contact(c, k, g, &ca, false);
    let cut_b = gate_contact(c, k, g, &cb, true);
    let pins = vec![li_pin(c, k, a, cut_a.cx(), g.y_c), li_pin(c, k, y, cb.n(0).cx(), g.y_c), li_pin(c, k, b, cut_b.cx(), g.y_c)];
    let devices = vec![
        (format!("{name}NA"), ca.n.as_ref().unwrap().diff),
        (format!("{name}PA"), ca.p.as_ref().unwrap().diff),
        (format!("{name}NB"), cb.n.as_ref().unwrap().diff),
        (format!("{name}PB"), cb.p.as_ref().unwrap().diff),
    ];
    CellOut { pins, x1: cb.x1, contacts: vec![cut_a, cut_b], devices }
}

/// NAND2 `name`, y = !(a & b), as the schematic's: NA y-a-M, NB M-b-VSS, PA y-a-VDD, PB y-b-VDD.
/// Column A (gate a): n [y | a | M], p [y | a | VDD]; column B (gate b): n [M | b | VSS],
/// p [y | b | VDD]. y crosses at A's left and joins B's p drain in met1 over the p strips; M
/// is an li bar at n level; a's contact right of A's gate, b's left of B's.
#[allow(clippy::too_many_arguments)]
pub fn nand2(c: &mut Cell, k: &Kit, g: &RowGeom, name: &str, a: &str, b: &str, y: &str, wn: i64, wp: i64, l: i64) -> CellOut {
    let ca = column(c, k, g, 0, Some((wn, l)), Some((wp, l)));
    let cb = column(c, k, g, ca.x1 + CELL_GAP, Some((wn, l)), Some((wp, l)));
    to_ntap(c, k, g, ca.p(1));
    to_ntap(c, k, g, cb.p(1));
    to_ptap(c, k, g, cb.n(1));
    cross(c, k, ca.n(0), ca.p(0));
    li_bar(c, k, ca.n(1), cb.n(0));
    let yp = ca.p(0).cy();
    m1_bar(c, k, ca.p(0).cx(), cb.p(0).cx(), yp);
    let cut_a = gate_contact(c, k, g, &ca, true);
    let cut_b = gate_contact(c, k, g, &cb, false);
    let pins = vec![li_pin(c, k, y, ca.n(0).cx(), g.y_c), li_pin(c, k, a, cut_a.cx(), g.y_c), li_pin(c, k, b, cut_b.cx(), g.y_c)];
    let devices = vec![
        (format!("{name}NA"), ca.n.as_ref().unwrap().diff),
        (format!("{name}PA"), ca.p.as_ref().unwrap().diff),
        (format!("{name}NB"), cb.n.as_ref().unwrap().diff),
        (format!("{name}PB"), cb.p.as_ref().unwrap().diff),
    ];
    CellOut { pins, x1: cb.x1, contacts: vec![cut_a, cut_b], devices }
}

/// The sizes of one cross-coupled switch stage: each transfer nfet (wn_a for MNA, wn_b for
/// MNB) at ln, each ground pfet wp at lp.
#[derive(Clone, Copy, Debug)]
pub struct SwitchSizes {
    pub wn_a: i64,
    pub wn_b: i64,
    pub ln: i64,
    pub wp: i64,
    pub lp: i64,
}

/// A cross-coupled switch stage `p` (nodes `<p>A`, `<p>B`), for the switch row (bottom rail
/// VBB in the isolated p-well, the VSS lane over the p strips): column MA (gate B): n [A | B |
/// VBB], p [A | B | VSS]; column MB (gate A): n [B | A | VBB], p [B | A | VSS]. Each drain
/// crosses the channel at its column's left; each gate's contact sits right of it. B: an li
/// bar from MA's contact to MB's crossing; A: a met1 bar from MA's crossing to MB's contact
/// over it. Pins (up to the flying capacitors): A on its bar at MA's crossing, B on MB's
/// crossing over the p strip.
pub fn switch_pair(c: &mut Cell, k: &Kit, g: &RowGeom, p: &str, s: &SwitchSizes) -> CellOut {
    let r = &k.rules;
    let y_vss = g.y_vss.expect("the switch row has a VSS lane");
    let ma = column(c, k, g, 0, Some((s.wn_a, s.ln)), Some((s.wp, s.lp)));
    let mb = column(c, k, g, ma.x1 + CELL_GAP, Some((s.wn_b, s.ln)), Some((s.wp, s.lp)));
    for col in [&ma, &mb] {
        to_ptap(c, k, g, col.n(1));
        cross(c, k, col.n(0), col.p(0));
        // the source up to the VSS lane
        let sc = col.p(1);
        c.rect(k.layers.li, Rect::new(sc.x0, sc.y0 - r.li_5, sc.x1, y_vss + r.ct_1 / 2));
        mcon(c, k, sc.cx(), y_vss, true);
    }
    let cut_ma = gate_contact(c, k, g, &ma, true);
    let cut_mb = gate_contact(c, k, g, &mb, true);
    // B: MA's gate to MB's drain, li in the channel (li.5 left of MA's contact)
    let h = r.licon_1 / 2;
    c.rect(k.layers.li, Rect::new(cut_ma.x0 - r.li_5, g.y_c - h, mb.n(0).x1, g.y_c + h));
    // A: MA's drain to MB's gate, met1 over the B bar
    m1_bar(c, k, ma.n(0).cx(), cut_mb.cx(), g.y_c);
    let yb = mb.p(0).cy();
    let pins = vec![pin(&format!("{p}A"), ma.n(0).cx(), g.y_c), li_pin(c, k, &format!("{p}B"), mb.n(0).cx(), yb)];
    let devices = vec![
        (format!("M{p}NA"), ma.n.as_ref().unwrap().diff),
        (format!("M{p}PA"), ma.p.as_ref().unwrap().diff),
        (format!("M{p}NB"), mb.n.as_ref().unwrap().diff),
        (format!("M{p}PB"), mb.p.as_ref().unwrap().diff),
    ];
    CellOut { pins, x1: mb.x1, contacts: vec![cut_ma, cut_mb], devices }
}

/// A row being filled, row-local.
pub struct Row {
    pub g: RowGeom,
    pub cell: Cell,
    next_x: i64,
    pub pins: Vec<CellPin>,
    /// x of feedthroughs (met2 crossing the row): pins keep `PIN_PITCH` from them.
    reserved: Vec<i64>,
    contacts: Vec<Rect>,
    pub devices: Vec<(String, Rect)>,
    /// Extent of the row's diffusion.
    pub x_min: i64,
    pub x_max: i64,
}

/// What a finished row drew (row-local): met1 over the bottom and top taps, its n-well.
#[derive(Clone, Copy, Debug)]
pub struct Rails {
    pub bottom: Rect,
    pub top: Rect,
    pub nwell: Option<Rect>,
}

impl Row {
    pub fn new(g: RowGeom, name: &str) -> Row {
        Row { g, cell: Cell::new(name), next_x: 0, pins: vec![], reserved: vec![], contacts: vec![], devices: vec![], x_min: i64::MAX, x_max: i64::MIN }
    }

    /// Keep pins clear of a feedthrough at x.
    pub fn reserve(&mut self, x: i64) {
        self.reserved.push(x);
    }

    /// Draw a cell (at x = 0 into a scratch cell) and place it at the next free x whose pins
    /// keep clear of the feedthroughs.
    pub fn place(&mut self, k: &Kit, draw: impl FnOnce(&mut Cell, &RowGeom) -> CellOut) -> i64 {
        let mut scratch = Cell::new("scratch");
        let out = draw(&mut scratch, &self.g);
        let mut x = self.next_x;
        while !out.pins.iter().all(|p| self.reserved.iter().all(|f| (p.x + x - f).abs() >= PIN_PITCH)) {
            x += k.grid;
        }
        let t = Transform::place(crate::geom::Orient::R0, x, 0);
        blit(&mut self.cell, &scratch, &t);
        self.pins.extend(out.pins.into_iter().map(|p| CellPin { x: p.x + x, ..p }));
        self.contacts.extend(out.contacts.iter().map(|r| r.shift(x, 0)));
        self.devices.extend(out.devices.into_iter().map(|(n, r)| (n, r.shift(x, 0))));
        self.x_min = self.x_min.min(x);
        self.x_max = self.x_max.max(x + out.x1);
        self.next_x = x + out.x1 + CELL_GAP;
        x
    }

    /// Taps, rails, implants, npc, the n-well (unless `nwell` is false: the switch row's is the
    /// guard ring's), and with `lvt` lvtn over the whole row. The taps (and the n-well) reach
    /// `tap_margin` past the diffusion; the met1 rails run from `rail_x0` to `rail_x1`.
    pub fn finish(&mut self, k: &Kit, tap_margin: i64, rail_x0: i64, rail_x1: i64, nwell: bool, lvt: bool) -> Rails {
        let r = &k.rules;
        let ly = &k.layers;
        let g = self.g;
        let (x0, x1) = (self.x_min - tap_margin, self.x_max + tap_margin);
        let c = &mut self.cell;
        let mut rails = vec![];
        for ((y0, y1), imp) in [(g.ptap, ly.psdm), (g.ntap, ly.nsdm)] {
            let t = Rect::new(x0, y0, x1, y1);
            c.rect(ly.tap, t);
            c.rect(imp, t.grow(r.nsd_5a, r.nsd_5a));
            c.rect(ly.li, t);
            rails.push(c.rect(ly.met1, Rect::new(rail_x0.min(x0), y0, rail_x1.max(x1), y1)));
            let pitch = tap_contact_pitch(k);
            let mut x = x0 + r.licon_7;
            while x + r.licon_1 + r.licon_7 <= x1 {
                c.rect(ly.licon, Rect::centred(x + r.licon_1 / 2, t.cy(), r.licon_1, r.licon_1));
                c.rect(ly.mcon, Rect::centred(x + r.ct_1 / 2, t.cy(), r.ct_1, r.ct_1));
                x += pitch;
            }
        }
        let (sx0, sx1) = (self.x_min - IMPLANT, self.x_max + IMPLANT);
        c.rect(ly.nsdm, Rect::new(sx0, g.y_n - g.nmax - IMPLANT, sx1, g.y_n + IMPLANT));
        c.rect(ly.psdm, Rect::new(sx0, g.y_p - IMPLANT, sx1, g.y_p + g.pmax + IMPLANT));
        if !self.contacts.is_empty() {
            let bb = self.contacts.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
            c.rect(ly.npc, bb.grow(r.licon_15, r.licon_15));
        }
        let nwell = nwell.then(|| c.rect(ly.nwell, Rect::new(x0 - TAP_EDGE, g.nw_y0, x1 + TAP_EDGE, g.h)));
        if lvt {
            c.rect(ly.lvtn, Rect::new(x0, 0, x1, g.h));
        }
        Rails { bottom: rails[0], top: rails[1], nwell }
    }
}
