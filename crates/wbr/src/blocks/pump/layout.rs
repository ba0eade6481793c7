//! Layout of the pump, one flat cell `pump`. Floor plan (not to scale; y up):
//!
//! ```text
//!   +-- decap CD: capm 45 x 45 um (VBB, met4 plate) over its met3 plate (VSS), over all the --+  caps column
//!   |   logic below; the met3 plate's flange left over the VSS strap (via2)                  |  CKA  (capm KA, met3 KCLK)
//!   |                                                                                        |   stack KA
//!   | +-- enable: MCE (pfet gate cap), MPE string (lvt), n-taps (VDD) --+                     |  CKB
//!   | |                                                                  |                     |   stack KB
//!   | +------------------------------------------------------------------+  +- switches ---+ |  CBA
//!   | row B (mirrored): keeper | MGI MGN | boost | MEI MNE MEA MEB          | dnwell, ring | |   stack BA
//!   |   EOB, ED feedthroughs down across it                                | K and B pairs| |  CBB
//!   | bus: met1 tracks; met2 branches up from row A, down from row B, the  +--------------+ |   stack BB
//!   |      switches (VBB VSS VDD) and the flying caps' clocks (to the right)                 |  clock columns (met2)
//!   | row A: ring NAND + 4 inverters (lvt, L 3.6 um)                                         |
//!   +----------------------------------------------------------------------------------------+
//!   left edge: VBB (met2, stack up to the decap's met4), OSC_ON (met2), VSS and VDD (row A's
//!   met1 rails); VSS and VDD straps (met2) join every row's rails
//! ```
//!
//! Rows are standard-cell rows (`cells.rs`): p-tap rail, n strips, a channel of contacts and
//! pins, p strips, n-tap rail. Row B is row A's kind mirrored, so both face the bus with
//! their n-tap rails. Every inter-cell net runs in the bus (`bus.rs`): a met1 track, with a
//! met2 branch down or up to each pin. The switches' nodes run in met2 up and right to a stack
//! (met2 to met4) under their flying capacitor, whose met4 plate reaches down to it. Each
//! flying capacitor's met3 plate reaches right to its clock's via2, on a met2 column up from
//! the bus. The deep n-well holds only the four transfer nfets; the ground pfets sit in its
//! ring's n-well (VDD), widened inward over them.

mod bus;
mod cells;
mod enable;
mod switches;

use super::design::Design;
use super::schematic::ring_node;
use bus::{BusPin, Side};
use cells::{blit, inv, nand2, nfet, nor2, CellPin, Row, RowGeom};
use crate::geom::{Cell, Orient, Pin, Rect, Transform};
use crate::kit::Kit;
use crate::prim::{finish, mim_cap, via1, MimCap, EDGE_PIN_LEN};
use crate::route::{stack, via, Metal};

/// Left edge to the rows' first cells, nm: the pins' and VBB's stack, the VSS and VDD straps.
const X_ROW: i64 = 3200;
/// Bottom edge to row A, nm.
const Y_ROW_A: i64 = 500;
/// The left-edge pins' columns: OSC_ON's via and VBB's stack (met1 up to met4), nm.
const X_OSC: i64 = 250;
const X_VBB: i64 = 500;
/// The straps (met2, a via's pad wide and more): VSS, then VDD, nm.
const STRAP_W: i64 = 500;
const X_VSS_STRAP: i64 = 1300;
const X_VDD_STRAP: i64 = 2100;
/// The decap's capm: its lower-left corner, nm. Left: capm.11 (Magic's 1340) from VBB's met3
/// pad, with room.
const X_DECAP: i64 = 2200;
const Y_DECAP: i64 = 500;
/// The decap's met3 flange (VSS) over the VSS strap: its left end, m3.2 (300) and more clear
/// of VBB's met3 pad, nm.
const X_FLANGE: i64 = 1100;
/// Pitch of the flange's via2 along the VSS strap, nm.
const FLANGE_VIA_PITCH: i64 = 2000;
/// Taps past a row's diffusion, nm.
const TAP_M: i64 = 300;
/// Row B's top to the enable region, nm: the region's n-well keeps diff/tap.11 and diff/tap.9
/// from row B's p-tap and n strips.
const GAP_ENABLE: i64 = 600;
/// Deep n-well to any other n-well beyond nwell.7, nm.
const DNWELL_ROOM: i64 = 300;
/// The switches' row bottom above row B's, nm: its ring's bottom side then ends about where
/// the bus does.
const SWITCH_RAISE: i64 = 1500;
/// Flying capacitors: capm to the decap's capm (capm.2b between the plates, 1200, and both
/// plates' capm.3), nm.
pub const CAP_FROM_DECAP: i64 = 1500;
/// A node's stack under its capacitor: capm to the stack's met3 pad, Magic's capm.11 (1340)
/// and more (the plate, 140 in, then keeps KLayout's capm.2b_a 1200), nm.
const CAP_TO_STACK: i64 = 1440;
/// The stack's met3 pad, half its height (via3 with via3.5 grown to m3.6 along x), nm.
const STACK_HALF: i64 = 190;
/// The lowest stack above the switches' pins, nm.
const STACKS_ABOVE_PINS: i64 = 800;
/// The clock columns right of the flying capacitors: the first's offset, then their pitch
/// (a via2's met2 pad, 370, and m2.2 with room), nm.
const CLOCK_COL0: i64 = 700;
const CLOCK_PITCH: i64 = 600;
/// A flying capacitor's met3 plate reaching its clock's via2: half its height, nm.
const PLATE_EXT_H: i64 = 250;
/// The met4 link from a capacitor's plate down to its stack: half its width, nm.
const LINK_HALF: i64 = 400;
/// The met2 run from a switch's node to its stack: half its width, nm.
const RUN_HALF: i64 = 150;
/// Margin of the outline past everything drawn, nm.
const EDGE_MARGIN: i64 = 500;
/// Row B's rails start this far left of the VSS strap, so that the strap's via1 lands on them
/// whole (a via1's met1 pad is under 200 nm either side of its centre), nm.
const RAIL_PAST_STRAP: i64 = 200;
/// A wire joins a capacitor's plate (met3 or met4) by running this far into it, nm.
const INTO_PLATE: i64 = 200;
/// A flying capacitor's met3 plate extension past its clock's via2 centre: the via2's met3 pad
/// (m3.4 around a 200 nm cut) grown to met3's min area along the wire, nm.
const EXT_PAST_VIA: i64 = 400;
/// The flange's via2s keep this far inside the VSS strap's and the plate's ends (a via2's
/// met2 and met3 pads with their enclosures), nm.
const FLANGE_VIA_IN: i64 = 400;
/// The met4 link from the decap's plate to VBB's stack: half its height (the stack's met4
/// pad, via3's 200 nm and m4 enclosures), nm.
const VBB_LINK_HALF: i64 = 300;

/// A flying capacitor as drawn: its name, nodes and shapes.
#[derive(Clone, Debug)]
pub struct CapFrame {
    pub name: String,
    pub cap: MimCap,
    /// The met4 link from its plate down to its node's stack.
    pub link: Rect,
    /// The node's stack (its via3's centre).
    pub stack: (i64, i64),
    /// Its met3 plate's reach right to the clock's via2.
    pub plate_ext: Rect,
}

/// Where the layout drew what the planted faults edit (top-cell coordinates).
#[derive(Clone, Debug)]
pub struct Frame {
    pub dnwell: Rect,
    /// The guard ring's n-well: bottom, top, left, right.
    pub ring: [Rect; 4],
    /// Each transistor's diffusion by device name.
    pub devices: Vec<(String, Rect)>,
    pub caps: Vec<CapFrame>,
}

impl Frame {
    pub fn cap(&self, name: &str) -> &CapFrame {
        self.caps.iter().find(|c| c.name == name).unwrap_or_else(|| panic!("no flying capacitor {name}"))
    }
    pub fn device(&self, name: &str) -> Rect {
        self.devices.iter().find(|(n, _)| n == name).map(|(_, r)| *r).unwrap_or_else(|| panic!("no device {name}"))
    }
}

pub fn layout(k: &Kit, d: &Design) -> (Vec<Cell>, Vec<Pin>, Rect) {
    let (cells, pins, outline, _) = layout_framed(k, d);
    (cells, pins, outline)
}

/// Row A: the ring, a NAND of OSC_ON and ROUT, then the inverters.
fn place_ring(k: &Kit, d: &Design) -> Row {
    let g = RowGeom::new(d.ring_wnn.max(d.ring_wn), d.ring_wp, false);
    let mut row = Row::new(g, "ring");
    row.place(k, |c, g| nand2(c, k, g, "MRG", "OSC_ON", "ROUT", &ring_node(d, 0), d.ring_wnn, d.ring_wp, d.ring_l));
    for i in 1..d.ring_stages {
        let (a, y) = (ring_node(d, i - 1), ring_node(d, i));
        row.place(k, |c, g| inv(c, k, g, &format!("MRI{i}"), &a, &y, d.ring_wn, d.ring_wp, d.ring_l));
    }
    row
}

/// One stage's clock logic `p` from `input`: I0, the NOR latch, the drivers.
fn place_stage_logic(row: &mut Row, k: &Kit, d: &Design, p: &str, input: &str) {
    let st = if p == "K" { &d.keeper } else { &d.boost };
    let n = |x: &str| format!("{p}{x}");
    let (wn, wp, l) = (d.logic_wn, d.logic_wp, d.logic_l);
    row.place(k, |c, g| inv(c, k, g, &format!("M{p}I0"), input, &n("INB"), wn, wp, l));
    row.place(k, |c, g| nor2(c, k, g, &format!("M{p}N1"), &n("INB"), &n("P2"), &n("P1"), wn, wp, l));
    row.place(k, |c, g| nor2(c, k, g, &format!("M{p}N2"), input, &n("P1"), &n("P2"), wn, wp, l));
    row.place(k, |c, g| inv(c, k, g, &format!("M{p}D1"), &n("P1"), &n("Q1"), wn, wp, l));
    row.place(k, |c, g| inv(c, k, g, &format!("M{p}D2"), &n("Q1"), &n("CLKB"), st.drv_wn, st.drv_wp, st.drv_l));
    row.place(k, |c, g| inv(c, k, g, &format!("M{p}D3"), &n("P2"), &n("Q2"), wn, wp, l));
    row.place(k, |c, g| inv(c, k, g, &format!("M{p}D4"), &n("Q2"), &n("CLK"), st.drv_wn, st.drv_wp, st.drv_l));
}

/// Row B: the keeper's clock logic, the boost's input gate, the boost's, the enable's gates.
fn place_logic(k: &Kit, d: &Design, feedthroughs: &[i64]) -> Row {
    let (ks, bs) = (&d.keeper, &d.boost);
    let nmax = d.logic_wn.max(ks.drv_wn).max(bs.drv_wn);
    let pmax = d.logic_wp.max(ks.drv_wp).max(bs.drv_wp);
    let mut row = Row::new(RowGeom::new(nmax, pmax, false), "logic");
    for x in feedthroughs {
        row.reserve(*x);
    }
    let (wn, wp, l) = (d.logic_wn, d.logic_wp, d.logic_l);
    place_stage_logic(&mut row, k, d, "K", "ROUT");
    row.place(k, |c, g| inv(c, k, g, "MGI", "ROUT", "ROUTB", wn, wp, l));
    row.place(k, |c, g| nand2(c, k, g, "MGN", "ROUTB", "BEN", "BIN", wn, wp, l));
    place_stage_logic(&mut row, k, d, "B", "BIN");
    row.place(k, |c, g| inv(c, k, g, "MEI", "OSC_ON", "EOB", wn, wp, l));
    row.place(k, |c, g| nfet(c, k, g, "MNE", "EOB", "ED", wn, l));
    row.place(k, |c, g| inv(c, k, g, "MEA", "ED", "EDB", wn, wn, d.en_inv_l));
    row.place(k, |c, g| inv(c, k, g, "MEB", "EDB", "BEN", wn, wp, l));
    row
}

/// Draw a placed row's cell into the top, and return where its pins landed.
fn put(top: &mut Cell, cell: &Cell, pins: &[CellPin], t: &Transform) -> Vec<CellPin> {
    blit(top, cell, t);
    pins.iter()
        .map(|p| {
            let (x, y) = t.point(p.x, p.y);
            CellPin { net: p.net.clone(), x, y }
        })
        .collect()
}

pub fn layout_framed(k: &Kit, d: &Design) -> (Vec<Cell>, Vec<Pin>, Rect, Frame) {
    let ly = &k.layers;
    let mut top = Cell::new("pump");

    // ---- the parts, each in its own coordinates
    let mut ring = place_ring(k, d);
    let en = enable::enable(k, d);
    let x_enable = X_ROW;
    let feed = [x_enable + en.eob.0 - X_ROW, x_enable + en.ed.0 - X_ROW];
    let mut logic = place_logic(k, d, &feed);
    let rails_a = ring.finish(k, TAP_M, -X_ROW, ring.x_max + TAP_M, true, true);
    let rails_b = logic.finish(k, TAP_M, X_VSS_STRAP - RAIL_PAST_STRAP - X_ROW, logic.x_max + TAP_M, true, false);
    let sw = switches::switches(k, d);

    // ---- x: the switches right of the rows, their deep n-well nwell.7 clear of the rows' n-wells
    let rows_nw_x1 = X_ROW + rails_a.nwell.unwrap().x1.max(rails_b.nwell.unwrap().x1);
    let x_sw = rows_nw_x1 + k.rules.nwell_7 + DNWELL_ROOM - sw.dnwell.x0;
    let decap_x1 = X_DECAP + d.decap_w;
    let cap_x0 = decap_x1 + CAP_FROM_DECAP;
    let cap_w = d.keeper.cf_w.max(d.boost.cf_w);
    // the caps column, top down, with the clock each one's met3 plate carries
    let caps: [(&str, &str, &str, i64, i64); 4] = [
        ("CKA", "KA", "KCLK", d.keeper.cf_w, d.keeper.cf_l),
        ("CKB", "KB", "KCLKB", d.keeper.cf_w, d.keeper.cf_l),
        ("CBA", "BA", "BCLK", d.boost.cf_w, d.boost.cf_l),
        ("CBB", "BB", "BCLKB", d.boost.cf_w, d.boost.cf_l),
    ];
    let clock_x = |i: usize| cap_x0 + cap_w + CLOCK_COL0 + i as i64 * CLOCK_PITCH;

    // ---- the bus: plan its tracks from x alone; each pin's y once the parts are placed
    let mut pins: Vec<BusPin> = vec![];
    let mut srcs: Vec<Src> = vec![];
    let mut add = |net: &str, x: i64, side: Side, via: bool, src: Src| {
        pins.push(BusPin { net: net.to_string(), x, y: 0, side, via });
        srcs.push(src);
    };
    for (i, p) in ring.pins.iter().enumerate() {
        add(&p.net, X_ROW + p.x, Side::Below, true, Src::RowA(i));
    }
    for (i, p) in logic.pins.iter().enumerate() {
        add(&p.net, X_ROW + p.x, Side::Above, true, Src::RowB(i));
    }
    for (net, (x, y)) in [("EOB", en.eob), ("ED", en.ed)] {
        add(net, x_enable + x, Side::Above, true, Src::Enable(x, y));
    }
    for (net, (x, y)) in [("VBB", sw.vbb), ("VSS", sw.vss), ("VDD", sw.vdd)] {
        add(net, x_sw + x, Side::Above, true, Src::Switch(x, y));
    }
    for (i, (_, _, clk, _, _)) in caps.iter().enumerate() {
        add(clk, clock_x(i), Side::Above, false, Src::Clock(i));
    }
    let strap_cx = |x0: i64| x0 + STRAP_W / 2;
    let exits = vec![
        ("OSC_ON".to_string(), X_OSC),
        ("VBB".to_string(), X_VBB),
        ("VSS".to_string(), strap_cx(X_VSS_STRAP)),
        ("VDD".to_string(), strap_cx(X_VDD_STRAP)),
    ];
    let plan = bus::plan(&pins, &exits, &["VBB"]).unwrap_or_else(|e| panic!("{e}"));

    // ---- y: row A, the bus, row B (mirrored), the enable region; the switches beside row B
    let y_bus = Y_ROW_A + ring.g.h;
    let y_b = y_bus + plan.height();
    let y_enable = y_b + logic.g.h + GAP_ENABLE;
    let y_sw = y_b + SWITCH_RAISE;
    let t_a = Transform::place(Orient::R0, X_ROW, Y_ROW_A);
    let t_b = Transform::place(Orient::MX, X_ROW, y_b + logic.g.h);
    let t_en = Transform::place(Orient::R0, x_enable, y_enable);
    let t_sw = Transform::place(Orient::R0, x_sw, y_sw);
    let pins_a = put(&mut top, &ring.cell, &ring.pins, &t_a);
    let pins_b = put(&mut top, &logic.cell, &logic.pins, &t_b);
    blit(&mut top, &en.cell, &t_en);
    let pins_sw = put(&mut top, &sw.cell, &sw.pins, &t_sw);
    let rail = |t: &Transform, r: Rect| t.rect(&r);
    let (vss_a, vdd_a) = (rail(&t_a, rails_a.bottom), rail(&t_a, rails_a.top));
    let (vss_b, vdd_b) = (rail(&t_b, rails_b.bottom), rail(&t_b, rails_b.top));
    let en_rails = en.rails.map(|r| t_en.rect(&r));

    // nwell.7: every other n-well far enough from the deep n-well
    let dnwell = t_sw.rect(&sw.dnwell);
    let wells = [t_en.rect(&en.nwell), t_a.rect(&rails_a.nwell.unwrap()), t_b.rect(&rails_b.nwell.unwrap())];
    for w in wells {
        let dx = (dnwell.x0 - w.x1).max(w.x0 - dnwell.x1);
        let dy = (dnwell.y0 - w.y1).max(w.y0 - dnwell.y1);
        assert!(dx.max(dy) >= k.rules.nwell_7, "an n-well {w:?} stands {} nm from the deep n-well (nwell.7)", dx.max(dy));
    }

    // ---- the flying capacitors, bottom up (CBB lowest), each with its node's stack under it
    let pins_top = pins_sw.iter().map(|p| p.y).max().unwrap();
    let mut y = pins_top + STACKS_ABOVE_PINS;
    let mut frames: Vec<CapFrame> = vec![];
    let mut clock_y = [0i64; 4];
    for (i, (name, node, _, w, l)) in caps.iter().enumerate().rev() {
        let stack_y = y;
        let cap_y0 = stack_y + STACK_HALF + CAP_TO_STACK;
        let cap = mim_cap(&mut top, k, cap_x0, cap_y0, *w, *l);
        y = cap.capm.y1 + CAP_TO_STACK + STACK_HALF;
        // the node: a stack (met2 to met4) under the capacitor, its met4 plate down to it
        let sx = cap.capm.cx();
        stack(&mut top, k, sx, stack_y, Metal::M2, Metal::M4, true);
        let link = top.rect(ly.met4, Rect::new(sx - LINK_HALF, stack_y - STACK_HALF, sx + LINK_HALF, cap.top.y0 + LINK_HALF));
        // the switch's node: up in met2 from its pin, then right to the stack
        let p = pins_sw.iter().find(|p| p.net == *node).unwrap_or_else(|| panic!("no switch pin {node}"));
        via1(&mut top, k, p.x, p.y, false);
        top.rect(ly.met2, Rect::new(p.x - bus::BRANCH_W / 2, p.y, p.x + bus::BRANCH_W / 2, stack_y + RUN_HALF));
        top.rect(ly.met2, Rect::new(p.x - bus::BRANCH_W / 2, stack_y - RUN_HALF, sx, stack_y + RUN_HALF));
        // the clock: its plate reaches right to a via2 on the clock's column from the bus
        let (cx, cy) = (clock_x(i), cap.capm.cy());
        via(&mut top, k, cx, cy, Metal::M2, true);
        let plate_ext = top.rect(ly.met3, Rect::new(cap.bottom.x1 - INTO_PLATE, cy - PLATE_EXT_H, cx + EXT_PAST_VIA, cy + PLATE_EXT_H));
        clock_y[i] = cy;
        frames.push(CapFrame { name: name.to_string(), cap, link, stack: (sx, stack_y), plate_ext });
    }
    // the nodes' runs must not cross: the leftmost pin goes to the highest stack
    let mut order: Vec<(i64, i64)> = frames.iter().map(|f| (pins_sw.iter().find(|p| p.net == node_of(&f.name)).unwrap().x, f.stack.1)).collect();
    order.sort();
    assert!(order.windows(2).all(|w| w[0].1 > w[1].1), "switch node runs would cross: {order:?}");

    for (p, src) in pins.iter_mut().zip(&srcs) {
        p.y = match *src {
            Src::RowA(i) => pins_a[i].y,
            Src::RowB(i) => pins_b[i].y,
            Src::Enable(x, y) => t_en.point(x, y).1,
            Src::Switch(x, y) => t_sw.point(x, y).1,
            Src::Clock(i) => clock_y[i],
        };
    }
    let tracks = bus::draw(&mut top, k, &plan, y_bus, &pins);
    let track_y = |n: &str| tracks[n].cy();

    // ---- straps: VSS and VDD (met2) across every rail of theirs, and the bus's tracks
    let vss_ys = [vss_a.cy(), vss_b.cy(), track_y("VSS")];
    let vdd_ys = [vdd_a.cy(), vdd_b.cy(), track_y("VDD"), en_rails[0].cy(), en_rails[1].cy()];
    let mut straps = vec![];
    for (x0, ys) in [(X_VSS_STRAP, &vss_ys[..]), (X_VDD_STRAP, &vdd_ys[..])] {
        let (lo, hi) = (ys.iter().min().unwrap(), ys.iter().max().unwrap());
        straps.push(top.rect(ly.met2, Rect::new(x0, lo - cells::RAIL_H / 2, x0 + STRAP_W, hi + cells::RAIL_H / 2)));
        for y in ys {
            via1(&mut top, k, strap_cx(x0), *y, false);
        }
    }
    // the enable region's rails run left over the VDD strap
    for rr in en_rails {
        top.rect(ly.met1, Rect::new(X_VDD_STRAP, rr.y0, rr.x1, rr.y1));
    }

    // ---- the decap: capm VBB (met4 plate), met3 plate VSS with a flange over the VSS strap
    let decap = mim_cap(&mut top, k, X_DECAP, Y_DECAP, d.decap_w, d.decap_l);
    // everything but the flying capacitors under it
    let (x_en1, y_en1) = t_en.point(en.w, en.h);
    assert!(x_en1 <= decap.capm.x1 && y_en1 <= decap.capm.y1, "the enable region reaches past the decap");
    assert!(dnwell.x1 + k.rules.nwell_5a <= decap.capm.x1, "the switches reach past the decap");
    let vss_strap = straps[0];
    top.rect(ly.met3, Rect::new(X_FLANGE, decap.bottom.y0, decap.bottom.x0 + INTO_PLATE, decap.bottom.y1));
    let (lo, hi) = (vss_strap.y0.max(decap.bottom.y0) + FLANGE_VIA_IN, vss_strap.y1.min(decap.bottom.y1) - FLANGE_VIA_IN);
    let mut yv = lo;
    while yv <= hi {
        // not on the strap's via1s (no stacked vias)
        if vss_ys.iter().all(|y| (y - yv).abs() >= FLANGE_VIA_PITCH / 2) {
            via(&mut top, k, vss_strap.cx(), yv, Metal::M2, true);
        }
        yv += FLANGE_VIA_PITCH / 4;
    }
    // VBB: the stack at the left edge from the bus's track up to met4, the decap's plate out to it
    let y_vbb = track_y("VBB");
    let vbb_pads = stack(&mut top, k, X_VBB, y_vbb, Metal::M1, Metal::M4, false);
    top.rect(ly.met4, Rect::new(vbb_pads[3].x0, y_vbb - VBB_LINK_HALF, decap.top.x0 + INTO_PLATE, y_vbb + VBB_LINK_HALF));
    let vbb_pin = top.rect(ly.met2, Rect::new(0, y_vbb - bus::TRACK_H / 2, vbb_pads[1].x1, y_vbb + bus::TRACK_H / 2));
    // OSC_ON: a via from its track to a met2 pin at the edge
    let y_osc = track_y("OSC_ON");
    via1(&mut top, k, X_OSC, y_osc, false);
    let osc_pin = top.rect(ly.met2, Rect::new(0, y_osc - bus::TRACK_H / 2, EDGE_PIN_LEN, y_osc + bus::TRACK_H / 2));

    // ---- outline, pins
    let mut bb = Rect::new(0, 0, 0, 0);
    for (_, s) in &top.shapes {
        bb = bb.union(s);
    }
    let outline = Rect::new(0, 0, bb.x1 + EDGE_MARGIN, bb.y1 + EDGE_MARGIN);
    let g = k.grid;
    assert!(outline.x1 % g == 0 && outline.y1 % g == 0);
    let pins = vec![
        Pin { name: "VDD".into(), layer: ly.met1, rect: vdd_a.left(EDGE_PIN_LEN) },
        Pin { name: "VSS".into(), layer: ly.met1, rect: vss_a.left(EDGE_PIN_LEN) },
        Pin { name: "OSC_ON".into(), layer: ly.met2, rect: osc_pin.left(EDGE_PIN_LEN) },
        Pin { name: "VBB".into(), layer: ly.met2, rect: vbb_pin.left(EDGE_PIN_LEN) },
    ];
    assert!(pins.iter().all(|p| p.rect.x0 == 0), "every pin at the left edge");
    finish(&mut top, k, &pins, outline);
    let mut devices: Vec<(String, Rect)> = vec![];
    devices.extend(ring.devices.iter().map(|(n, r)| (n.clone(), t_a.rect(r))));
    devices.extend(logic.devices.iter().map(|(n, r)| (n.clone(), t_b.rect(r))));
    devices.extend(en.devices.iter().map(|(n, r)| (n.clone(), t_en.rect(r))));
    devices.extend(sw.devices.iter().map(|(n, r)| (n.clone(), t_sw.rect(r))));
    let frame = Frame { dnwell, ring: sw.ring.map(|s| t_sw.rect(&s)), devices, caps: frames };
    (vec![top], pins, outline, frame)
}

/// Where a bus pin comes from: a row's pin (by index), a point of the enable region or the
/// switches (their own coordinates), a flying capacitor's clock via.
#[derive(Clone, Copy, Debug)]
enum Src {
    RowA(usize),
    RowB(usize),
    Enable(i64, i64),
    Switch(i64, i64),
    Clock(usize),
}

/// The node a flying capacitor's capm plate sits on (CKA -> KA).
fn node_of(cap: &str) -> String {
    cap[1..].to_string()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::blocks::pump::design::Stage;
    use crate::kit::sky130a::KIT;

    /// The design and the numbers design.rs may still move: the enable's string and gate
    /// capacitor, the stages' scale (their switches', drivers' and capacitors' sizes). At the
    /// default the enable and the logic fill the decap's footprint: five MPE devices or larger
    /// stages reach past it (the layout's assertion), a smaller enable or smaller stages fit.
    fn variants() -> Vec<(&'static str, Design)> {
        let d = Design::default();
        let an = crate::analysis::supply_pump::pump::CF_L_BOOST;
        let ak = crate::analysis::supply_pump::pump::CF_L_KEEP;
        vec![
            ("default", d.clone()),
            ("series3", Design { en_series: 3, ..d.clone() }),
            ("ce_narrow", Design { ce_w: 16_000, ce_l: 18_000, ..d.clone() }),
            ("stages_small", Design { keeper: Stage::scaled(ak, 1.0), boost: Stage::scaled(an, 1.0), ..d.clone() }),
        ]
    }

    /// Every variant draws on the grid with its pins at the left edge. With
    /// WBR_PUMP_VARIANTS=DIR each one's GDS and schematic go to DIR/<variant>/ for the flow.
    #[test]
    fn variants_draw() {
        let k = &KIT;
        for (name, d) in variants() {
            let (cells, pins, outline, f) = layout_framed(k, &d);
            crate::geom::check_grid(&cells, k.grid).unwrap();
            assert!(pins.iter().all(|p| p.rect.x0 == outline.x0), "{name}");
            assert!(f.dnwell.w() >= k.rules.dnwell_2);
            println!("{name}: {} x {} um", outline.w() as f64 / 1e3, outline.h() as f64 / 1e3);
            if let Ok(dir) = std::env::var("WBR_PUMP_VARIANTS") {
                let out = std::path::Path::new(&dir).join(name);
                std::fs::create_dir_all(&out).unwrap();
                crate::geom::to_gds("wellbiasram", &cells).save(out.join("pump.gds")).unwrap();
                let s = crate::blocks::pump::schematic::schematic(k, &d);
                let text: String = s.iter().map(|x| x.to_spice()).collect();
                std::fs::write(out.join("pump.spice"), format!("* pump variant {name}\n\n{text}")).unwrap();
            }
        }
    }
}
