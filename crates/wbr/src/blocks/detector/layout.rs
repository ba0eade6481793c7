//! Layout of the detector's top (to be drawn): the three parts placed, joined on VO and VR,
//! OSC_ON routed with a grounded shield on both sides.

use super::design::Design;
use crate::geom::{Cell, Pin, Rect};
use crate::kit::Kit;

pub fn layout(k: &Kit, d: &Design) -> (Vec<Cell>, Vec<Pin>, Rect) {
    let mut cells = vec![];
    for (cs, _, _) in [super::pair::layout::layout(k, d), super::ladder::layout::layout(k, d), super::cmp::layout::layout(k, d)] {
        cells.extend(cs);
    }
    let mut c = Cell::new("detector");
    let outline = Rect::new(0, 0, 10_000, 10_000);
    c.rect(k.layers.boundary, outline);
    cells.push(c);
    (cells, vec![], outline)
}
