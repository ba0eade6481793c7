//! Capacitor test cell layout:
//!
//! ```text
//!   +--------------------------------------+
//!   |   +--------- met3 (BOT) ---------+   |
//!   BOT=|   capm, via3 array, met4 (TOP)|===TOP
//!   |   +------------------------------+   |
//!   +--------------------------------------+
//! ```
//!
//! BOT leaves on met3 to the left edge, TOP on met4 to the right edge.

use super::TestcapParams;
use crate::geom::{Cell, Pin, Rect};
use crate::kit::Kit;
use crate::prim::{finish, mim_cap, EDGE_PIN_LEN};

/// Width of the pin strips at the cell edge, nm (a layout choice: wide enough for m3.6 /
/// m4.4a with room).
const PIN_W: i64 = 800;

pub fn layout(k: &Kit, p: &TestcapParams) -> (Vec<Cell>, Vec<Pin>, Rect) {
    let r = &k.rules;
    let ly = &k.layers;
    let mut c = Cell::new("testcap");
    // half of capm.2b from the bottom plate to the cell edge: two cells side by side keep
    // their bottom plates capm.2b apart
    let margin = r.capm_2b / 2;
    let w = p.w;
    let x0 = margin + r.capm_3;
    let cap = mim_cap(&mut c, k, x0, x0, w, p.l);
    let outline = cap.bottom.grow(margin, margin);
    let cy = cap.capm.cy();
    let bot = c.rect(ly.met3, Rect::new(outline.x0, cy - PIN_W / 2, cap.bottom.x0 + PIN_W, cy - PIN_W / 2 + PIN_W));
    let top = c.rect(ly.met4, Rect::new(cap.top.x1 - PIN_W, cy - PIN_W / 2, outline.x1, cy - PIN_W / 2 + PIN_W));
    let pins = vec![
        Pin { name: "TOP".into(), layer: ly.met4, rect: top.right(EDGE_PIN_LEN) },
        Pin { name: "BOT".into(), layer: ly.met3, rect: bot.left(EDGE_PIN_LEN) },
    ];
    finish(&mut c, k, &pins, outline);
    (vec![c], pins, outline)
}
