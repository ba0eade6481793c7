//! Layout of the detector's top: the three parts side by side, bottoms on one line, joined
//! in the gaps between them; OSC_ON leaves on met3 between two grounded met3 shields.
//!
//! ```text
//!   VSS (pair's top rail) ----------------------+
//!   +-----------------+  A  +-----+  B  +------------+  M
//!   |                 |  .  |     |  .  |            |  .
//!   | TC[*]  det_pair |VO.  | det |  .  | det_ladder |  . VR (met2, met4 back to A)
//!   |                 |VBB  | cmp |==== OSC_ON (met3, shields above and below) ======> OSC_ON
//!   |                 |  .  |     |  .  |      LVL[*]|  . LVL[*] (met1)
//!   +-----------------+  .  +-----+  .  +------------+  .
//!   VDD (pair's bottom rail)  VO, VBB pins (met2, bottom edge)
//! ```
//!
//! Gap A (between the pair and the comparator) holds five met2/met4 columns, left to right:
//! VBB and VO (down to their pins on the bottom edge; VO also jogs to the comparator's VO),
//! VSS (the pair's top rail to the comparator's bottom rail), VDD (the pair's bottom rail to
//! the comparator's top rail) and VR (met4, from the margin M, down a stack to the comparator's
//! VR). Gap B: VSS (the comparator's rail to the ladder's, and up a stack into the OSC_ON
//! shields' wrap), the OSC_ON stack (met1 to met3), VDD (the comparator's top rail to the
//! ladder's). Margin M (right of the ladder): every ladder pin runs out to the edge; OSC_ON
//! goes up to met3 there and VR (met2) climbs above the shields to met4.
//!
//! The comparator sits so that its OSC_ON pin lines up with the ladder's: OSC_ON is one
//! straight met3 wire from gap B to the edge.

use super::design::Design;
use crate::geom::{Cell, Pin, Rect};
use crate::kit::Kit;
use crate::prim::{EDGE_PIN_LEN, finish, snap_down};
use crate::route::{Metal, hwire, stack, vwire};

/// Pitch of the columns in the gaps and the margin: a via's widest pad (about 0.4 um) and
/// the wider spacing of met2 and met4 (0.3 um) with room to spare, nm.
const COLUMN_PITCH: i64 = 1000;
/// Pitch of gap B's columns: wider than the others, since the shields' wrap (WRAP_W) and the
/// OSC_ON stack's met3 pad, grown along the wire to met3's min area, sit side by side there, nm.
const GAP_B_PITCH: i64 = 1200;
/// OSC_ON's met3 wire: as tall as a via2 pad grown to met3's min area along the wire, nm.
const OSC_W: i64 = 400;
/// Gap between OSC_ON's wire and each shield: met3 spacing (m3.2) plus 50 nm, inside the
/// shield check's reach (m3.2 + its margin), nm.
const SHIELD_GAP_OVER_M3_2: i64 = 50;
/// Width of the shields' wrap at the left end of OSC_ON: wider than the VSS stack's met3 pad
/// on it (via2 200 nm + 2 m3.4), nm.
const WRAP_W: i64 = 400;
/// Height of VR's climb in the margin above OSC_ON, clear of the upper shield, nm.
const VR_CLIMB: i64 = 2000;

/// A part placed in the top: its pins moved to where it sits, and its outline.
struct Placed {
    pins: Vec<Pin>,
    outline: Rect,
}

impl Placed {
    fn pin(&self, name: &str) -> Rect {
        self.pins.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("part has no pin {name}")).rect
    }
}

/// Place a part's top cell (the last of `cells`) at (x, y) in `top`, keeping every cell.
fn place(top: &mut Cell, all: &mut Vec<Cell>, part: (Vec<Cell>, Vec<Pin>, Rect), x: i64, y: i64) -> Placed {
    let (cells, pins, outline) = part;
    top.place(&cells.last().expect("a part has a top cell").name, x, y);
    all.extend(cells);
    let pins = pins.into_iter().map(|p| Pin { rect: p.rect.shift(x, y), ..p }).collect();
    Placed { pins, outline: outline.shift(x, y) }
}

/// Where the top drew what its planted faults edit (top cell coordinates).
#[derive(Debug, Clone)]
pub struct Frame {
    /// VO's met1 link from the pair's pin to gap A's VO column.
    pub vo_link: Rect,
    /// OSC_ON's met3 wire and the shield above it.
    pub osc: Rect,
    pub shield_hi: Rect,
}

pub fn layout(k: &Kit, d: &Design) -> (Vec<Cell>, Vec<Pin>, Rect) {
    let (cells, pins, outline, _) = layout_framed(k, d, d, d);
    (cells, pins, outline)
}

/// The top with each part drawn from its own design values (a planted fault draws one part
/// off the schematic's sizes), and where things are.
pub fn layout_framed(k: &Kit, d: &Design, d_pair: &Design, d_cmp: &Design) -> (Vec<Cell>, Vec<Pin>, Rect, Frame) {
    let ly = &k.layers;
    let g = k.grid;
    let mut cells = vec![];
    let mut c = Cell::new("detector");

    let (pair, cmp, ladder) = (super::pair::layout::layout(k, d_pair), super::cmp::layout::layout(k, d_cmp), super::ladder::layout::layout(k, d));
    let pin_y = |part: &(Vec<Cell>, Vec<Pin>, Rect), name: &str| part.1.iter().find(|p| p.name == name).map(|p| p.rect.cy()).expect("pin");
    // the comparator's OSC_ON on the ladder's: one straight met3 wire between them
    let y_osc = pin_y(&ladder, "OSC_ON");
    let cmp_y = snap_down(y_osc - pin_y(&cmp, "OSC_ON"), g);
    let y_osc = cmp_y + pin_y(&cmp, "OSC_ON");
    let pair_w = pair.2.w();
    let cmp_x = pair_w + 6 * COLUMN_PITCH;
    let ladder_x = cmp_x + cmp.2.w() + 5 * COLUMN_PITCH;
    let ladder_w = ladder.2.w();
    let pair = place(&mut c, &mut cells, pair, 0, 0);
    let cmp = place(&mut c, &mut cells, cmp, cmp_x, cmp_y);
    let ladder = place(&mut c, &mut cells, ladder, ladder_x, 0);
    let top = pair.outline.y1.max(ladder.outline.y1).max(cmp.outline.y1);
    let edge = ladder_x + ladder_w + 4 * COLUMN_PITCH;
    let outline = Rect::new(0, 0, edge, top);

    let (m1, m2) = (Metal::M1, Metal::M2);
    let w1 = m1.width(k);
    let w2 = m2.width(k);

    // ---- gap A: columns s[0..5]
    let s: Vec<i64> = (1..=5).map(|i| pair_w + i * COLUMN_PITCH).collect();
    let rail_w = |r: Rect| r.h().min(r.w());
    // VBB: the pair's met2 pin out to s0, down to the bottom edge
    let vbb = pair.pin("VBB");
    hwire(&mut c, k, m2, vbb.x0, s[0] + w2, vbb.cy(), vbb.h());
    let vbb_col = vwire(&mut c, k, m2, s[0], 0, vbb.y1, w2);
    // VO: the pair's met1 pin out to s1, down to the bottom edge; up or down to the
    // comparator's VO and in on met1
    let vo = pair.pin("VO");
    let cvo = cmp.pin("VO");
    let vo_link = hwire(&mut c, k, m1, vo.x0, s[1] + w1, vo.cy(), vo.h());
    stack(&mut c, k, s[1], vo.cy(), m1, m2, true);
    let vo_col = vwire(&mut c, k, m2, s[1], 0, vo.cy().max(cvo.cy()), w2);
    stack(&mut c, k, s[1], cvo.cy(), m1, m2, true);
    hwire(&mut c, k, m1, s[1], cvo.x1, cvo.cy(), cvo.h());
    // VSS: the pair's top rail out to s2, down to the comparator's bottom rail
    let (pvss, cvss) = (pair.pin("VSS"), cmp.pin("VSS"));
    hwire(&mut c, k, m1, pvss.x1 - g, s[2] + w1, pvss.cy(), rail_w(pvss));
    stack(&mut c, k, s[2], pvss.cy(), m1, m2, false);
    vwire(&mut c, k, m2, s[2], cvss.cy(), pvss.cy(), w2);
    stack(&mut c, k, s[2], cvss.cy(), m1, m2, true);
    hwire(&mut c, k, m1, s[2], cvss.x1, cvss.cy(), cvss.h());
    // VDD: the pair's bottom rail out to s3, up to the comparator's top rail
    let (pvdd, cvdd) = (pair.pin("VDD"), cmp.pin("VDD"));
    hwire(&mut c, k, m1, pvdd.x1 - g, s[3] + w1, pvdd.cy(), rail_w(pvdd));
    stack(&mut c, k, s[3], pvdd.cy(), m1, m2, false);
    vwire(&mut c, k, m2, s[3], pvdd.cy(), cvdd.cy(), w2);
    stack(&mut c, k, s[3], cvdd.cy(), m1, m2, true);
    hwire(&mut c, k, m1, s[3], cvdd.x1, cvdd.cy(), cvdd.h());

    // ---- margin M: the ladder's pins out to the edge
    let mx: Vec<i64> = (1..=3).map(|i| ladder_x + ladder_w + i * COLUMN_PITCH).collect();
    let mut pins = vec![];
    for i in 0..d.lvl_bits {
        let name = super::schematic::lvl(i);
        let p = ladder.pin(&name);
        let run = hwire(&mut c, k, m1, p.x0, edge, p.cy(), p.h());
        pins.push(Pin { name, layer: ly.met1, rect: run.right(EDGE_PIN_LEN) });
    }
    // OSC_ON: the ladder's pin out to mx0, up to met3
    let losc = ladder.pin("OSC_ON");
    hwire(&mut c, k, m1, losc.x0, mx[0] + w1, losc.cy(), losc.h());
    stack(&mut c, k, mx[0], y_osc, m1, Metal::M3, true);
    // VR: the ladder's met2 pin out to the edge (the block's VR pin); from mx1 up above the
    // shields and over to gap A on met4, down to the comparator's VR
    let lvr = ladder.pin("VR");
    let vr_run = hwire(&mut c, k, m2, lvr.x0, edge, lvr.cy(), lvr.h());
    let y_vr4 = y_osc + VR_CLIMB;
    vwire(&mut c, k, m2, mx[1], lvr.cy(), y_vr4, w2);
    stack(&mut c, k, mx[1], y_vr4, m2, Metal::M4, true);
    let w4 = Metal::M4.width(k);
    hwire(&mut c, k, Metal::M4, s[4] - w4 / 2, mx[1], y_vr4, w4);
    let cvr = cmp.pin("VR");
    vwire(&mut c, k, Metal::M4, s[4], cvr.cy(), y_vr4 + w4 / 2, w4);
    stack(&mut c, k, s[4], cvr.cy(), m1, Metal::M4, true);
    hwire(&mut c, k, m1, s[4], cvr.x1, cvr.cy(), cvr.h());

    // ---- gap B: VSS column b0 (also the shields' wrap), OSC_ON stack at b1, VDD column b3
    let cmp_x1 = cmp.outline.x1;
    let b: Vec<i64> = (1..=3).map(|i| cmp_x1 + i * GAP_B_PITCH).collect();
    let (lvss, lvdd) = (ladder.pin("VSS"), ladder.pin("VDD"));
    // VSS: comparator's rail out to b0, down to the ladder's rail, in
    hwire(&mut c, k, m1, cmp.outline.x1 - g, b[0] + w1, cvss.cy(), cvss.h());
    stack(&mut c, k, b[0], cvss.cy(), m1, m2, true);
    stack(&mut c, k, b[0], lvss.cy(), m1, m2, true);
    hwire(&mut c, k, m1, b[0], lvss.x0 + g, lvss.cy(), rail_w(lvss));
    // VDD: comparator's top rail out to b2, up to the ladder's rail, in
    hwire(&mut c, k, m1, cmp.outline.x1 - g, b[2] + w1, cvdd.cy(), cvdd.h());
    stack(&mut c, k, b[2], cvdd.cy(), m1, m2, true);
    vwire(&mut c, k, m2, b[2], cvdd.cy(), lvdd.cy(), w2);
    stack(&mut c, k, b[2], lvdd.cy(), m1, m2, false);
    hwire(&mut c, k, m1, b[2], lvdd.x0 + g, lvdd.cy(), rail_w(lvdd));
    // OSC_ON: the comparator's pin out to b1, up to met3, one wire to the edge
    let cosc = cmp.pin("OSC_ON");
    hwire(&mut c, k, m1, cosc.x0, b[1] + w1, y_osc, cosc.h());
    stack(&mut c, k, b[1], y_osc, m1, Metal::M3, true);
    let osc_x0 = b[1] - OSC_W;
    let osc = hwire(&mut c, k, Metal::M3, osc_x0, edge, y_osc, OSC_W);
    pins.push(Pin { name: "OSC_ON".into(), layer: ly.met3, rect: osc.right(EDGE_PIN_LEN) });
    // the shields: met3 on VSS above and below, wrapped round the wire's left end at b0
    let gap = k.rules.m3_2 + SHIELD_GAP_OVER_M3_2;
    let sw = Metal::M3.width(k);
    // the wrap as wide as the VSS stack's met3 pad on it (no notch beside the pad)
    let ww = WRAP_W;
    let lo = hwire(&mut c, k, Metal::M3, b[0] - ww / 2, edge, osc.y0 - gap - sw / 2, sw);
    let hi = hwire(&mut c, k, Metal::M3, b[0] - ww / 2, edge, osc.y1 + gap + sw / 2, sw);
    let wrap = c.rect(ly.met3, Rect::new(b[0] - ww / 2, lo.y0, b[0] + ww / 2, hi.y1));
    assert!(wrap.x1 + gap <= osc.x0, "the wrap keeps m3.2 from OSC_ON's end");
    // the wrap down to the VSS column (met2) at b0, which runs from the comparator's rail to the
    // ladder's past it
    stack(&mut c, k, b[0], y_osc, m2, Metal::M3, false);
    vwire(&mut c, k, m2, b[0], lvss.cy(), cvss.cy().max(y_osc), w2);
    c.label(ly.met3_label, "VSS", wrap.cx(), y_osc);

    // ---- the block's pins, in port order
    let mut all = vec![
        Pin { name: "VDD".into(), layer: ly.met1, rect: pvdd.left(EDGE_PIN_LEN) },
        Pin { name: "VSS".into(), layer: ly.met1, rect: pvss.left(EDGE_PIN_LEN) },
        Pin { name: "VBB".into(), layer: ly.met2, rect: vbb_col.bottom(EDGE_PIN_LEN) },
    ];
    for gi in 0..d.trim_groups.len() {
        let name = super::schematic::tc(gi);
        all.push(Pin { name: name.clone(), layer: ly.met1, rect: pair.pin(&name) });
    }
    all.extend(pins);
    all.push(Pin { name: "VO".into(), layer: ly.met2, rect: vo_col.bottom(EDGE_PIN_LEN) });
    all.push(Pin { name: "VR".into(), layer: ly.met2, rect: vr_run.right(EDGE_PIN_LEN) });
    let order = super::schematic::top_ports(d);
    all.sort_by_key(|p| order.iter().position(|n| *n == p.name).expect("a port"));
    finish(&mut c, k, &all, outline);
    cells.push(c);
    let frame = Frame { vo_link, osc, shield_hi: hi };
    (cells, all, outline, frame)
}
