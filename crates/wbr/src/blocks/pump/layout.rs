//! Layout of the pump (to be drawn).

use super::design::Design;
use crate::geom::{Cell, Pin, Rect};
use crate::kit::Kit;

pub fn layout(_k: &Kit, _d: &Design) -> (Vec<Cell>, Vec<Pin>, Rect) {
    let c = Cell::new("pump");
    (vec![c], vec![], Rect::new(0, 0, 1000, 1000))
}
