//! Layout of the generator tile: the detector and the pump side by side, bottoms on one line,
//! joined across a channel C between them; CFF over the detector's pair, right beside gap A,
//! where the detector's VO and VBB columns come down to its bottom edge.
//!
//! ```text
//!         0               ~58        ~88                   172  C                        pump
//!   top   +---------------------------------------------------+                    +------------+
//!         |=VSS strap (met4)================================================R2     |            |
//!         | TC[*]         +---------+ : A                     | : :         |      |            |
//!         |               |   CFF   |=: VO tap                | : :         |      |            |
//!         |   det_pair    | capm VO |=: VBB tap, strap (met4)================= R3  |            |
//!         |               | met3 VBB| :   det_cmp  det_ladder | : :         |  |   | (its decap |
//!         |               +---------+ :                       | : :         |  |   |  over its  |
//!         |                           :     OSC_ON (met3) H =========#      |  |   |  logic)    |
//!         |                           :                       | : :  #======|==|===|OSC_ON      |
//!         |                           :   LVL[*], VR          --> :  #      |  |===|VBB         |
//!         |                           :                       | : :  #V  |==|======|VDD         |
//!         |                           :                       | : :  #   |  |======|VSS         |
//!         |=VDD strap (met4)=============================================R1        |            |
//!         +-----------------------VBB VO----------------------+-:-:--#-------------+------------+
//!          VDD VSS (met4)       VBB VO (met2)             LVL[*] VR (met2) OSC_ON (met3)
//! ```
//!
//! Over the detector (which draws met3 and met4 only around OSC_ON's run to its edge): the VDD
//! and VSS straps on met4 along its bottom and top rails, from the tile's pins at the left
//! edge (stacked down to the detector's own VDD and VSS pins there) to the pump; CFF, the
//! MiM capacitor, over the right end of the pair (where the strings' VO ends and the VO bar
//! are), centred on the pair's height: the pair's halves are mirrored about its middle row, so
//! both see the plate alike, and every string is covered over the same stretch. Its top plate
//! (capm, met4) joins VO by a met4 link of 2 um from a stack on gap A's VO column; its bottom
//! plate (met3) joins VBB by a met3 link to a stack on gap A's VBB column, from which VBB's met4
//! strap runs over the comparator and the ladder to the pump. VO's wire stays this short and
//! some 90 um from the pump's clocks.
//!
//! The channel C, left to right: the columns (met2, `:` above) of VR and LVL[*], from the
//! detector's pins at its right edge down to the tile's bottom edge; OSC_ON's route on met3
//! (`#`), H straight on from the detector's wire and V down (or up, where the pump's OSC_ON
//! pin is higher than the detector's) to the tile's edge, the tile's OSC_ON pin, with a VSS
//! shield on each side all along: the detector's two shields carried on, the outer one turned
//! round the corner, and a met4 bridge joining them near V's end, so each is tied at both
//! ends. A via2 on V drops to a met2 stub into the pump's OSC_ON pin. Then the risers R1 R2
//! R3 (met3) of VDD, VSS and VBB, each from its strap (met4, via3 field) down or up to the
//! height of its pin on the pump's left edge, landed by a via field down to the pin's layer
//! and a stub on it. Every crossing in the channel is between two layers: straps on met4 over
//! everything, columns and stubs on met1/met2 under the met3 route and risers.
//!
//! The pump is read from `pump::layout::layout` at run time: its outline and pins place
//! everything of the channel that faces it (V's direction, the via2, the landings).

use super::Design;
use crate::blocks::{detector, pump};
use crate::geom::{Cell, Pin, Rect};
use crate::kit::{Kit, Layer};
use crate::prim::{EDGE_PIN_LEN, finish, mim_cap, snap_down, snap_up};
use crate::route::{Metal, hwire, on_grid, stack, via, via_fill, vwire};

// ---- over the detector

/// Width of the VDD and VSS straps (met4) along the detector's bottom and top edges, nm: they
/// carry the pump's supply (tens of uA, mA peaks) from the tile's pins to the pump; 2 um of
/// met4 is about 5 ohm along the tile.
const SUPPLY_STRAP_W: i64 = 2000;
/// x of the stacks (met1 to met4) joining the detector's VDD and VSS pins (the left ends of
/// its met1 rails) to the straps, nm: left of the pair's first met2 bus (1.6 um).
const RAIL_STACK_X: [i64; 2] = [350, 1050];
/// Heights of the taps (stacks met2 to met4) on gap A's VBB and VO columns, nm: VBB's above
/// the detector's VR climb (met4, 8.6-8.9 um), which its strap passes over, and both below
/// the tops of the columns (19.4 um); 3 um apart, each tap's pads clear of the other's wire.
const VBB_TAP_Y: i64 = 12_000;
const VO_TAP_Y: i64 = 15_000;
/// Width of VBB's strap (met4) to the pump, nm.
const VBB_STRAP_W: i64 = 1000;
/// Width of CFF's links, VO's (met4) to the top plate and VBB's (met3) to the bottom plate,
/// and how far each reaches into its plate, nm.
const LINK_W: i64 = 400;
const LINK_INTO_PLATE: i64 = 500;

// ---- the channel between the detector and the pump

/// From the detector's edge to the first column, and the columns' pitch, nm: a via1's widest
/// pad (320 nm) beside a 140 nm met2 column, m2.2 (140 nm) and room between them.
const CHANNEL_MARGIN: i64 = 600;
const COLUMN_PITCH: i64 = 600;
/// From the last column to V's centre, nm: V's via2 pad (met2, 280 nm) clear of the last
/// column's via1 pad by m2.2 and more.
const OSC_FROM_COLUMNS: i64 = 1000;
/// Risers (met3): width, and the space before each (from V's outer shield, then between
/// risers), nm: m3.2 (300 nm) with room for the bridge's pad on the shield.
const RISER_W: i64 = 1000;
const RISER_SPACE: i64 = 500;
/// Least height of a landing (a riser's via field down to the pin's layer), nm: one via3
/// (200 nm) with its enclosures on both sides, and room.
const LAND_H: i64 = 600;
/// From the last riser to the pump's left edge, nm.
const PUMP_GAP: i64 = 1000;
/// How far V's via2 to the pump stays from V's ends, nm: half its met3 pad (730 nm, grown
/// along V to m3.6) and room.
const VIA_IN_V: i64 = 400;

/// A part placed in the tile: its pins moved to where it sits, and its outline.
struct Placed {
    pins: Vec<Pin>,
    outline: Rect,
}

impl Placed {
    fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|p| p.name == name)
    }
}

/// Place a part's top cell (the last of `cells`) with its outline's lower-left corner at
/// (x, y), keeping every cell.
fn place(top: &mut Cell, all: &mut Vec<Cell>, part: (Vec<Cell>, Vec<Pin>, Rect), x: i64, y: i64) -> Placed {
    let (cells, pins, outline) = part;
    let (dx, dy) = (x - outline.x0, y - outline.y0);
    top.place(&cells.last().expect("a part has a top cell").name, dx, dy);
    all.extend(cells);
    let pins = pins.into_iter().map(|p| Pin { rect: p.rect.shift(dx, dy), ..p }).collect();
    Placed { pins, outline: outline.shift(dx, dy) }
}

/// The routing metal a pin's layer is.
fn metal_of(k: &Kit, l: Layer) -> Metal {
    [Metal::M1, Metal::M2, Metal::M3, Metal::M4].into_iter().find(|m| m.layer(k) == l).unwrap_or_else(|| panic!("a pump pin on {}, not met1..met4", l.name))
}

/// OSC_ON's route in the channel and its shields (met3): H on from the detector's wire to V's
/// centre, V from H to the tile's edge at `y_end` (below or above), each shield `gap` from the
/// wire and `sw` wide. The inner shields (on V's side of H) end where they meet; the outer
/// ones turn the corner together.
struct OscRoute {
    v: Rect,
    /// H's shield away from V's side (it turns the corner into V's outer shield).
    h_outer: Rect,
    /// V's shields: left and right.
    v_left: Rect,
    v_right: Rect,
}

#[allow(clippy::too_many_arguments)]
fn osc_route(c: &mut Cell, k: &Kit, wire: Rect, x0: i64, xv: i64, y_end: i64, gap: i64, sw: i64) -> OscRoute {
    let m3 = k.layers.met3;
    let half = wire.h() / 2;
    let down = y_end < wire.y0;
    c.rect(m3, Rect::new(x0, wire.y0, xv + half, wire.y1));
    let v = c.rect(m3, Rect::new(xv - half, y_end, xv + half, if down { wire.y1 } else { wire.y0 }));
    let above = Rect::new(0, wire.y1 + gap, 0, wire.y1 + gap + sw);
    let below = Rect::new(0, wire.y0 - gap - sw, 0, wire.y0 - gap);
    // the inner corner: H's inner shield stops where V's inner shield passes
    let inner_x1 = xv - half - gap;
    let outer_x1 = xv + half + gap + sw;
    let (h_inner, h_outer) = if down { (below, above) } else { (above, below) };
    let h_inner = c.rect(m3, Rect::new(x0, h_inner.y0, inner_x1, h_inner.y1));
    let h_outer = c.rect(m3, Rect::new(x0, h_outer.y0, outer_x1, h_outer.y1));
    // V's shields: the inner one (left) from H's inner shield, the outer one (right) from H's
    // outer shield, both to the tile's edge
    let v_left = c.rect(m3, Rect::new(inner_x1 - sw, y_end, inner_x1, if down { h_inner.y1 } else { h_inner.y0 }));
    let v_right = c.rect(m3, Rect::new(outer_x1 - sw, y_end, outer_x1, if down { h_outer.y1 } else { h_outer.y0 }));
    OscRoute { v, h_outer, v_left, v_right }
}

/// Where the tile drew what its planted faults edit (tile coordinates).
#[derive(Debug, Clone)]
pub struct Frame {
    /// OSC_ON's outer shield along H, in the channel.
    pub shield_outer: Rect,
    /// VO's met4 link from its tap on gap A to CFF's top plate.
    pub vo_link: Rect,
}

pub fn layout(k: &Kit, d: &Design) -> (Vec<Cell>, Vec<Pin>, Rect) {
    let (cells, pins, outline, _) = layout_framed(k, d);
    (cells, pins, outline)
}

/// The tile, and where things are.
pub fn layout_framed(k: &Kit, d: &Design) -> (Vec<Cell>, Vec<Pin>, Rect, Frame) {
    let ly = &k.layers;
    let r = &k.rules;
    let g = k.grid;
    let (m1, m2, m3, m4) = (Metal::M1, Metal::M2, Metal::M3, Metal::M4);
    let w2 = m2.width(k);
    let mut cells = vec![];
    let mut c = Cell::new("vbbgen");

    // ---- the detector at the origin
    let dd = detector::design::Design::default();
    let (dcells, dpins, dout, dframe) = detector::layout::layout_framed(k, &dd, &dd, &dd);
    let (dx, dy) = (-dout.x0, -dout.y0);
    let det = place(&mut c, &mut cells, (dcells, dpins, dout), 0, 0);
    let dpin = |name: &str| det.pin(name).unwrap_or_else(|| panic!("the detector has no pin {name}")).clone();
    let (xd, top_det) = (det.outline.x1, det.outline.y1);
    // OSC_ON's wire at the detector's edge, and its shields' spacing and width
    let (osc, shield_hi) = (dframe.osc.shift(dx, dy), dframe.shield_hi.shift(dx, dy));
    let (gap, sw) = (shield_hi.y0 - osc.y1, shield_hi.h());

    // ---- the channel's x positions, left to right
    let columns: Vec<i64> = (0..=dd.lvl_bits as i64).map(|j| xd + CHANNEL_MARGIN + j * COLUMN_PITCH).collect();
    let xv = columns.last().unwrap() + OSC_FROM_COLUMNS;
    let shield_x1 = xv + osc.h() / 2 + gap + sw;
    // risers: VDD, VSS, VBB (VBB last: its pin may be on met3, whose stub then crosses none)
    let nets = ["VDD", "VSS", "VBB"];
    let risers: Vec<(i64, i64)> = (0..3).map(|i| {
        let x0 = shield_x1 + RISER_SPACE + i * (RISER_W + RISER_SPACE);
        (x0, x0 + RISER_W)
    }).collect();
    let xp = risers[2].1 + PUMP_GAP;

    // ---- the pump, bottoms on one line; its pins at its left edge (the agreed interface)
    let pump = place(&mut c, &mut cells, pump::layout::layout(k, &pump::design::Design::default()), xp, 0);
    let ppin = |name: &str| -> Pin {
        let p = pump.pin(name).unwrap_or_else(|| panic!("the pump has no pin {name}")).clone();
        assert_eq!(p.rect.x0, pump.outline.x0, "the pump's {name} pin is not at its left edge");
        p
    };
    let top = top_det.max(pump.outline.y1);
    let outline = Rect::new(0, 0, pump.outline.x1, top);

    // ---- VDD and VSS straps (met4) over the detector's rails, stacked down to its pins
    let (vdd_pin, vss_pin) = (dpin("VDD"), dpin("VSS"));
    let vdd_strap = c.rect(ly.met4, Rect::new(0, 0, risers[0].1, SUPPLY_STRAP_W));
    let vss_strap = c.rect(ly.met4, Rect::new(0, top_det - SUPPLY_STRAP_W, risers[1].1, top_det));
    for x in RAIL_STACK_X {
        stack(&mut c, k, x, vdd_pin.rect.cy(), m1, m4, false);
        stack(&mut c, k, x, vss_pin.rect.cy(), m1, m4, false);
    }

    // ---- CFF over the pair, its links to the taps on gap A's VO and VBB columns
    let (vbb_pin, vo_pin) = (dpin("VBB"), dpin("VO"));
    let vbb_tap = stack(&mut c, k, vbb_pin.rect.cx(), VBB_TAP_Y, m2, m4, false);
    let vo_tap = stack(&mut c, k, vo_pin.rect.cx(), VO_TAP_Y, m2, m4, false);
    // the capm capm.11 (Magic: 1.34 um) from VO's tap pad (met3 of another net), which is also
    // capm.3 + capm.2b (KLayout: 1.2 um from the bottom plate)
    let capm_x1 = vo_tap[1].x0 - r.capm_11.max(r.capm_3 + r.capm_2b);
    // centred on the pair's height (the pair sits at the detector's origin)
    let pair = detector::pair::layout::layout(k, &dd).2.shift(dx, dy);
    let cff_y0 = snap_down(pair.cy() - d.cff_l / 2, g);
    let cff = mim_cap(&mut c, k, capm_x1 - d.cff_w, cff_y0, d.cff_w, d.cff_l);
    for (y, plate) in [(VBB_TAP_Y, cff.bottom), (VO_TAP_Y, cff.top)] {
        assert!(plate.y0 + LINK_W <= y && y + LINK_W <= plate.y1, "a tap at {y} nm misses CFF's plate {plate:?}");
    }
    assert!(cff.bottom.y0 > vdd_strap.y1 && cff.bottom.y1 < vss_strap.y0, "CFF between the supply straps");
    // VBB's link as tall as the tap's met3 pad: no notch between the pad and the plate, whose
    // met3 would count as unrelated metal3 beside the capm (capm.11)
    hwire(&mut c, k, m3, cff.bottom.x1 - LINK_INTO_PLATE, vbb_pin.rect.cx(), VBB_TAP_Y, LINK_W.max(vbb_tap[1].h()));
    let vo_link = hwire(&mut c, k, m4, cff.top.x1 - LINK_INTO_PLATE, vo_pin.rect.cx(), VO_TAP_Y, LINK_W);
    let vbb_strap = hwire(&mut c, k, m4, vbb_tap[2].x0, risers[2].1, VBB_TAP_Y, VBB_STRAP_W);

    // ---- the channel: VR and LVL[*] down to the bottom edge
    let mut pins = vec![];
    let vr = dpin("VR");
    hwire(&mut c, k, m2, vr.rect.x0, columns[0] + w2, vr.rect.cy(), vr.rect.h());
    let col = vwire(&mut c, k, m2, columns[0], 0, vr.rect.cy(), w2);
    pins.push(Pin { name: "VR".into(), layer: ly.met2, rect: col.bottom(EDGE_PIN_LEN) });
    for i in 0..dd.lvl_bits {
        let name = detector::schematic::lvl(i);
        let p = dpin(&name);
        let x = columns[1 + i];
        hwire(&mut c, k, m1, p.rect.x0, x, p.rect.cy(), p.rect.h());
        via(&mut c, k, x, p.rect.cy(), m1, true);
        let col = vwire(&mut c, k, m2, x, 0, p.rect.cy(), w2);
        pins.push(Pin { name, layer: ly.met2, rect: col.bottom(EDGE_PIN_LEN) });
    }

    // ---- OSC_ON: H and V between shields, V to the edge past the pump's OSC_ON pin
    let posc = ppin("OSC_ON");
    let down = posc.rect.cy() <= osc.cy();
    let route = osc_route(&mut c, k, osc, xd, xv, if down { 0 } else { top }, gap, sw);
    let v = route.v;
    pins.push(Pin {
        name: "OSC_ON".into(),
        layer: ly.met3,
        rect: if down { v.bottom(EDGE_PIN_LEN) } else { Rect::new(v.x0, v.y1 - EDGE_PIN_LEN, v.x1, v.y1) },
    });
    // the shields' net told on met3 at both ends of the outer shield: at the detector's edge,
    // and at the tile's edge, which met3 alone reaches only through the bridge
    c.label(ly.met3_label, "VSS", route.h_outer.x0 + sw / 2, route.h_outer.cy());
    let (o, yo) = (route.v_right, if down { route.v_right.y0 + sw / 2 } else { route.v_right.y1 - sw / 2 });
    c.label(ly.met3_label, "VSS", o.cx(), yo);
    // the via2 down to the pump's pin: on V, its pads inside the wire; a met2 stub to the pin
    assert_eq!(posc.layer, ly.met2, "the pump's OSC_ON pin is on met2 (the agreed interface)");
    let yv = on_grid(k, posc.rect.cy().clamp(v.y0 + VIA_IN_V, v.y1 - VIA_IN_V));
    via(&mut c, k, xv, yv, m2, false);
    if yv != posc.rect.cy() {
        vwire(&mut c, k, m2, xv, yv, posc.rect.cy(), w2);
    }
    let stub = c.rect(ly.met2, Rect::new(xv - w2 / 2, posc.rect.y0, posc.rect.x1, posc.rect.y1));
    let mut stub_bands = vec![("OSC_ON", stub.y0, stub.y1)];
    // the bridge (met4) joining V's two shields near V's end, where no strap crosses V
    let straps = [vdd_strap, vss_strap, vbb_strap];
    let corner = if down { route.v_left.y1.min(route.v_right.y1) - sw } else { route.v_left.y0.max(route.v_right.y0) + sw };
    let beyond = straps
        .iter()
        .filter(|s| s.x0 <= route.v_left.x0 && s.x1 >= route.v_right.x1)
        .map(|s| if down { s.y1 } else { s.y0 })
        .filter(|&y| if down { y < corner } else { y > corner })
        .fold(if down { v.y0 } else { v.y1 }, |a, y| if down { a.max(y) } else { a.min(y) });
    let y_br = on_grid(k, (corner + beyond) / 2);
    let (_, left_pad) = via(&mut c, k, route.v_left.cx(), y_br, m3, false);
    let (_, right_pad) = via(&mut c, k, route.v_right.cx(), y_br, m3, false);
    assert!((corner - beyond).abs() >= left_pad.h() + 2 * r.m4_2, "no room for the shields' bridge on V between {beyond} and {corner} nm");
    hwire(&mut c, k, m4, left_pad.cx(), right_pad.cx(), y_br, left_pad.w());

    // ---- risers: each strap (met4) to its pin on the pump's left edge
    for (i, net) in nets.iter().enumerate() {
        let p = ppin(net);
        let strap = straps[i];
        let (x0, x1) = risers[i];
        let pm = metal_of(k, p.layer);
        assert!(pm <= m3, "the pump's {net} pin is on {}: the tile lands met1..met3", p.layer.name);
        assert!(pm < m3 || i == 2, "the pump's {net} pin is on met3: only the last riser's stub crosses no riser");
        let hh = snap_up(p.rect.h().max(LAND_H), g);
        let y0 = snap_down(p.rect.cy() - hh / 2, g);
        let land = Rect::new(x0, y0, x1, y0 + hh);
        c.rect(ly.met3, Rect::new(x0, strap.y0.min(land.y0), x1, strap.y1.max(land.y1)));
        via_fill(&mut c, k, Rect::new(x0, strap.y0, x1, strap.y1), m3);
        for m in [m2, m1].into_iter().filter(|m| *m >= pm) {
            via_fill(&mut c, k, land, m);
        }
        c.rect(p.layer, Rect::new(x0, p.rect.y0, p.rect.x1, p.rect.y1));
        stub_bands.push((net, land.y0.min(p.rect.y0), land.y1.max(p.rect.y1)));
    }
    // stubs and landings cross the channel at heights of their own
    for (i, a) in stub_bands.iter().enumerate() {
        for b in &stub_bands[i + 1..] {
            assert!(a.2 + r.m3_2 <= b.1 || b.2 + r.m3_2 <= a.1, "the pump's {} and {} pins are too close for the tile's landings", a.0, b.0);
        }
    }

    // ---- the tile's pins, in port order
    let mut all = vec![
        Pin { name: "VDD".into(), layer: ly.met4, rect: vdd_strap.left(EDGE_PIN_LEN) },
        Pin { name: "VSS".into(), layer: ly.met4, rect: vss_strap.left(EDGE_PIN_LEN) },
        vbb_pin,
        vo_pin,
    ];
    for gi in 0..dd.trim_groups.len() {
        all.push(dpin(&detector::schematic::tc(gi)));
    }
    all.extend(pins);
    let order = super::schematic::ports();
    all.sort_by_key(|p| order.iter().position(|n| *n == p.name).unwrap_or_else(|| panic!("pin {} is no port of the tile", p.name)));
    assert_eq!(all.len(), order.len(), "one pin a port");
    finish(&mut c, k, &all, outline);
    let mut names: Vec<&str> = cells.iter().map(|c| c.name.as_str()).collect();
    names.sort_unstable();
    let n = names.len();
    names.dedup();
    assert_eq!(n, names.len(), "the detector's and the pump's cells have distinct names");
    cells.push(c);
    (cells, all, outline, Frame { shield_outer: route.h_outer, vo_link })
}
