//! Layout of det_cmp (to be drawn).

use crate::blocks::detector::design::Design;
use crate::geom::{Cell, Pin, Rect};
use crate::kit::Kit;

pub fn layout(k: &Kit, _d: &Design) -> (Vec<Cell>, Vec<Pin>, Rect) {
    let mut c = Cell::new("det_cmp");
    let outline = Rect::new(0, 0, 10_000, 10_000);
    c.rect(k.layers.boundary, outline);
    (vec![c], vec![], outline)
}
