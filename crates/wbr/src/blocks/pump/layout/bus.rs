//! The bus: a channel of horizontal met1 tracks between the row below it and the row above
//! it, one net a track (nets whose spans do not overlap share one), each pin joined to its
//! net's track by a straight met2 branch with a via1 at both ends.
//!
//! ```text
//!   row above   pin        pin              (branches come down)
//!                |          |
//!   track 2  ====+=====  ===+========
//!   track 1      |   =====+=====+====
//!   track 0  ========+====|=====|===        (VBB: its own track, lowest)
//!                    |    |     |
//!   row below       pin  pin   pin          (branches go up)
//! ```
//!
//! Tracks are given left edge first (the classic channel router): a net goes on the lowest
//! track where its span fits beside the nets already there, once every net that must run
//! below it has a track. A net must run below another where a pin of the first from below
//! and a pin of the second from above stand closer than a pin pitch along x: their branches
//! then share the column, the lower one ending at its track before the upper one begins.
//! Pins of one side keep a pin pitch apart (the rows see to it), so no two branches of a side
//! ever meet. Exits (a strap, an edge pin) stretch a net's track to an x with no branch.

use std::collections::BTreeMap;

use super::cells::PIN_PITCH;
use crate::geom::{Cell, Rect};
use crate::kit::Kit;
use crate::prim::via1;

/// Track pitch: a via1's met1 pad (320 nm along y) and m1.2 (140), nm. A branch's via pad
/// (met2, 320 nm tall) ends a pitch from the next track's pad with m2.2 between.
pub const TRACK_PITCH: i64 = 460;
/// Track height: a via1 pad's, so that pads sit flush in it, nm.
pub const TRACK_H: i64 = 320;
/// Bus edge to the first and last track's centre, nm: the rows' rails (met1) beside it keep
/// m1.2 and more, and the left-edge pin of the lowest track (VBB) stands about a micron from
/// row A's VDD pin (the tile lands each pin on 0.6 um of met3, m3.2 apart).
pub const EDGE: i64 = 600;
/// The tracks given first (VBB) stand this much further from the others, nm: their exits'
/// pins and stacks at the left edge keep clear of the next net's.
pub const FIRST_GAP: i64 = 700;
/// Two nets on one track: the last via of the first to the first via of the next, nm (two
/// half pads of 130 and m1.2, with room).
pub const SHARE_GAP: i64 = 700;
/// A branch: a via1's met2 pad wide (via1 with m2.4 either side), nm.
pub const BRANCH_W: i64 = 260;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    /// The pin is below the bus: its branch goes up.
    Below,
    /// The pin is above the bus: its branch comes down.
    Above,
}

#[derive(Clone, Debug)]
pub struct BusPin {
    pub net: String,
    pub x: i64,
    /// Where the branch ends (top coordinates); set once the rows are placed.
    pub y: i64,
    pub side: Side,
    /// A via1 at the branch's end (false: the caller lands it, e.g. by via2 on a met3 plate).
    pub via: bool,
}

/// The tracks given to the nets.
#[derive(Debug)]
pub struct Plan {
    pub track: BTreeMap<String, usize>,
    pub ntracks: usize,
    nfirst: usize,
    span: BTreeMap<String, (i64, i64)>,
}

impl Plan {
    /// Height of the bus, nm.
    pub fn height(&self) -> i64 {
        2 * EDGE + (self.ntracks as i64 - 1) * TRACK_PITCH + if self.nfirst > 0 { FIRST_GAP } else { 0 }
    }
    /// Centre of a net's track for a bus whose bottom is at y0.
    pub fn y(&self, net: &str, y0: i64) -> i64 {
        let t = *self.track.get(net).unwrap_or_else(|| panic!("no track for net {net}"));
        y0 + EDGE + t as i64 * TRACK_PITCH + if t >= self.nfirst && self.nfirst > 0 { FIRST_GAP } else { 0 }
    }
}

/// Give tracks: `first` nets one each, lowest, in order; then the rest left edge first.
pub fn plan(pins: &[BusPin], exits: &[(String, i64)], first: &[&str]) -> Result<Plan, String> {
    let mut span: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    for (net, x) in pins.iter().map(|p| (&p.net, p.x)).chain(exits.iter().map(|(n, x)| (n, *x))) {
        let e = span.entry(net.clone()).or_insert((x, x));
        *e = (e.0.min(x), e.1.max(x));
    }
    // pins of one side: a pitch apart (or one column of one net)
    for (i, a) in pins.iter().enumerate() {
        for b in &pins[i + 1..] {
            let dx = (a.x - b.x).abs();
            if a.side == b.side && dx < PIN_PITCH && !(a.net == b.net && dx == 0) {
                return Err(format!("bus: pins {}@{} and {}@{} ({:?}) are {dx} nm apart", a.net, a.x, b.net, b.x, a.side));
            }
        }
    }
    // who must run below whom
    let mut below: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for a in pins.iter().filter(|p| p.side == Side::Below) {
        for b in pins.iter().filter(|p| p.side == Side::Above) {
            if a.net != b.net && (a.x - b.x).abs() < PIN_PITCH {
                below.entry(b.net.clone()).or_default().push(a.net.clone());
            }
        }
    }
    let mut track: BTreeMap<String, usize> = BTreeMap::new();
    for (t, n) in first.iter().enumerate() {
        if !span.contains_key(*n) {
            return Err(format!("bus: first net {n} has no pin"));
        }
        track.insert(n.to_string(), t);
    }
    for n in first {
        if let Some(lower) = below.get(*n) {
            return Err(format!("bus: {lower:?} must run below {n}, given the lowest track"));
        }
    }
    let mut t = first.len();
    while track.len() < span.len() {
        let mut cands: Vec<&String> = span
            .keys()
            .filter(|n| !track.contains_key(*n))
            .filter(|n| below.get(*n).is_none_or(|l| l.iter().all(|m| track.get(m).is_some_and(|tm| *tm < t))))
            .collect();
        cands.sort_by_key(|n| span[*n].0);
        let mut end: Option<i64> = None;
        let mut any = false;
        for n in cands {
            let (x0, x1) = span[n];
            if end.is_none_or(|e| x0 - e >= SHARE_GAP) {
                track.insert(n.clone(), t);
                end = Some(x1);
                any = true;
            }
        }
        if !any {
            let left: Vec<&String> = span.keys().filter(|n| !track.contains_key(*n)).collect();
            return Err(format!("bus: the nets {left:?} must each run below another (a cycle): move a cell"));
        }
        t += 1;
    }
    Ok(Plan { track, ntracks: t, nfirst: first.len(), span })
}

/// Draw the bus whose bottom is at y0: tracks, and each pin's branch with its vias. Returns
/// each net's track (the met1 rectangle).
pub fn draw(c: &mut Cell, k: &Kit, plan: &Plan, y0: i64, pins: &[BusPin]) -> BTreeMap<String, Rect> {
    let ly = &k.layers;
    let mut tracks = BTreeMap::new();
    for (net, (x0, x1)) in &plan.span {
        let y = plan.y(net, y0);
        let r = c.rect(ly.met1, Rect::new(x0 - BRANCH_W / 2, y - TRACK_H / 2, x1 + BRANCH_W / 2, y + TRACK_H / 2));
        tracks.insert(net.clone(), r);
    }
    // one via per column of a net on its track: a pin from below and one from above closer
    // than a pitch share the first one's via, joined to it by a met2 bridge
    let mut vias: Vec<(String, i64)> = vec![];
    for p in pins {
        let y = plan.y(&p.net, y0);
        match p.side {
            Side::Below => assert!(p.y < y0, "pin {}@{} from below ends above the bus", p.net, p.x),
            Side::Above => assert!(p.y > y0 + plan.height(), "pin {}@{} from above ends below the bus top", p.net, p.x),
        }
        match vias.iter().find(|(n, x)| *n == p.net && (x - p.x).abs() < PIN_PITCH) {
            Some((_, x)) => {
                c.rect(ly.met2, Rect::new(p.x.min(*x) - BRANCH_W / 2, y - TRACK_H / 2, p.x.max(*x) + BRANCH_W / 2, y + TRACK_H / 2));
            }
            None => {
                via1(c, k, p.x, y, false);
                vias.push((p.net.clone(), p.x));
            }
        }
        c.rect(ly.met2, Rect::new(p.x - BRANCH_W / 2, y.min(p.y), p.x + BRANCH_W / 2, y.max(p.y)));
        if p.via {
            via1(c, k, p.x, p.y, false);
        }
    }
    tracks
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pin(net: &str, x: i64, side: Side) -> BusPin {
        BusPin { net: net.into(), x, y: 0, side, via: true }
    }

    #[test]
    fn tracks_are_shared_ordered_and_cycles_refused() {
        // a and b overlap; c fits beside a; b's pin from below stands under a's pin from above
        let pins = vec![
            pin("a", 0, Side::Above),
            pin("a", 3000, Side::Below),
            pin("b", 100, Side::Below),
            pin("b", 5000, Side::Above),
            pin("c", 4000, Side::Below),
            pin("c", 6000, Side::Below),
            pin("V", 8000, Side::Above),
        ];
        let p = plan(&pins, &[("V".into(), 0)], &["V"]).unwrap();
        assert_eq!(p.track["V"], 0);
        assert!(p.track["b"] < p.track["a"], "{:?}", p.track);
        assert_eq!(p.track["c"], p.track["a"], "c shares a's track: {:?}", p.track);
        assert_eq!(p.y("b", 0) - p.y("V", 0), TRACK_PITCH + FIRST_GAP);
        // each must run below the other
        let cyc = vec![pin("a", 0, Side::Above), pin("b", 100, Side::Below), pin("b", 2000, Side::Above), pin("a", 2100, Side::Below)];
        assert!(plan(&cyc, &[], &[]).unwrap_err().contains("cycle"));
        // two pins of one side closer than a pitch
        let close = vec![pin("a", 0, Side::Below), pin("b", PIN_PITCH - 5, Side::Below)];
        assert!(plan(&close, &[], &[]).is_err());
    }
}
