//! Plain layout geometry: rectangles on layers, labels, cell instances, and GDS export.
//! Coordinates are integer nanometres (the GDS database unit is 1 nm).

use crate::kit::Layer;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    /// A rectangle of size (w, h) centred on (cx, cy).
    pub fn centred(cx: i64, cy: i64, w: i64, h: i64) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn w(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn h(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn cx(&self) -> i64 {
        (self.x0 + self.x1) / 2
    }
    pub fn cy(&self) -> i64 {
        (self.y0 + self.y1) / 2
    }
    /// Grow by dx on the left and right and dy at the bottom and top.
    pub fn grow(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    /// The four sides of the ring between `self` (inside) and `outer`: bottom and top the
    /// full width of `outer`, left and right between them.
    pub fn ring_sides(&self, outer: &Rect) -> [Rect; 4] {
        let (i, o) = (self, outer);
        [
            Rect::new(o.x0, o.y0, o.x1, i.y0),
            Rect::new(o.x0, i.y1, o.x1, o.y1),
            Rect::new(o.x0, i.y0, i.x0, i.y1),
            Rect::new(i.x1, i.y0, o.x1, i.y1),
        ]
    }
    /// Its first `len` from the left edge (a pin at the left end of a wire).
    pub fn left(&self, len: i64) -> Rect {
        Rect::new(self.x0, self.y0, self.x0 + len, self.y1)
    }
    /// Its last `len` to the right edge.
    pub fn right(&self, len: i64) -> Rect {
        Rect::new(self.x1 - len, self.y0, self.x1, self.y1)
    }
    /// Its first `len` from the bottom edge.
    pub fn bottom(&self, len: i64) -> Rect {
        Rect::new(self.x0, self.y0, self.x1, self.y0 + len)
    }
}

#[derive(Clone, Debug)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// A pin of a block: its name, the routing layer it is drawn on (its label and pin purposes
/// come from the kit) and its shape.
#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// Orientation of an instance, as GDS writes it: first a reflection about the x axis (when
/// the name has an M), then a counter-clockwise rotation, then the placement's translation.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Default)]
pub enum Orient {
    #[default]
    R0,
    R90,
    R180,
    R270,
    /// Mirrored about the x axis (y -> -y).
    MX,
    /// Mirrored about the y axis (x -> -x): MX then R180.
    MY,
    /// MX then R90.
    MXR90,
    /// MY then R90 (MX then R270).
    MYR90,
}

impl Orient {
    /// (reflected about x, rotation in degrees counter-clockwise): the GDS STRANS and ANGLE.
    pub fn gds(self) -> (bool, i32) {
        match self {
            Orient::R0 => (false, 0),
            Orient::R90 => (false, 90),
            Orient::R180 => (false, 180),
            Orient::R270 => (false, 270),
            Orient::MX => (true, 0),
            Orient::MY => (true, 180),
            Orient::MXR90 => (true, 90),
            Orient::MYR90 => (true, 270),
        }
    }
    /// The orientation GDS writes as (reflected, angle); angles other than multiples of 90
    /// degrees have none.
    pub fn from_gds(reflected: bool, angle: f64) -> Option<Orient> {
        let a = angle.rem_euclid(360.0);
        let q = (a / 90.0).round();
        if (a - q * 90.0).abs() > 1e-9 {
            return None;
        }
        let q = (q as i32) % 4;
        [Orient::R0, Orient::R90, Orient::R180, Orient::R270, Orient::MX, Orient::MXR90, Orient::MY, Orient::MYR90]
            .into_iter()
            .find(|o| o.gds() == (reflected, q * 90))
    }
}

/// An affine map of the plane that keeps the grid: x' = a x + b y + dx, y' = c x + d y + dy,
/// (a b; c d) one of the eight rotations and reflections by multiples of 90 degrees.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Transform {
    pub m: [[i64; 2]; 2],
    pub dx: i64,
    pub dy: i64,
}

impl Transform {
    pub const IDENTITY: Transform = Transform { m: [[1, 0], [0, 1]], dx: 0, dy: 0 };

    /// The placement of an instance: orientation about its origin, then translation.
    pub fn place(o: Orient, dx: i64, dy: i64) -> Transform {
        let (refl, angle) = o.gds();
        let f = if refl { -1 } else { 1 };
        // rotation (cos -sin; sin cos) times reflection diag(1, f)
        let (c, s) = match angle {
            0 => (1, 0),
            90 => (0, 1),
            180 => (-1, 0),
            _ => (0, -1),
        };
        Transform { m: [[c, -s * f], [s, c * f]], dx, dy }
    }
    pub fn point(&self, x: i64, y: i64) -> (i64, i64) {
        (self.m[0][0] * x + self.m[0][1] * y + self.dx, self.m[1][0] * x + self.m[1][1] * y + self.dy)
    }
    pub fn rect(&self, r: &Rect) -> Rect {
        let (x0, y0) = self.point(r.x0, r.y0);
        let (x1, y1) = self.point(r.x1, r.y1);
        Rect::new(x0, y0, x1, y1)
    }
    /// `self` applied after `inner`: a shape of a sub-instance placed by `inner` inside a
    /// cell placed by `self`.
    pub fn then(&self, inner: &Transform) -> Transform {
        let (a, b) = (self.m, inner.m);
        let mut m = [[0; 2]; 2];
        for i in 0..2 {
            for j in 0..2 {
                m[i][j] = a[i][0] * b[0][j] + a[i][1] * b[1][j];
            }
        }
        let (dx, dy) = self.point(inner.dx, inner.dy);
        Transform { m, dx, dy }
    }
}

#[derive(Clone, Debug)]
pub struct Instance {
    pub cell: String,
    pub x: i64,
    pub y: i64,
    pub orient: Orient,
}

/// One layout cell: shapes, labels and instances of other cells.
#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
    pub insts: Vec<Instance>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }
    pub fn rect(&mut self, layer: Layer, r: Rect) -> Rect {
        self.shapes.push((layer, r));
        r
    }
    pub fn label(&mut self, layer: Layer, text: &str, x: i64, y: i64) {
        self.labels.push(Label { layer, text: text.to_string(), x, y });
    }
    pub fn place(&mut self, cell: &str, x: i64, y: i64) {
        self.place_oriented(cell, x, y, Orient::R0);
    }
    /// Place `cell` turned or mirrored by `orient` about its origin, the origin at (x, y).
    pub fn place_oriented(&mut self, cell: &str, x: i64, y: i64, orient: Orient) {
        self.insts.push(Instance { cell: cell.to_string(), x, y, orient });
    }
    /// The routing layers (of `routing`) this cell draws on itself.
    pub fn layers_drawn(&self, routing: &[Layer]) -> Vec<Layer> {
        routing.iter().copied().filter(|l| self.shapes.iter().any(|(s, _)| s == l)).collect()
    }
}

/// Check every coordinate of every cell is on the grid; return the first offender.
pub fn check_grid(cells: &[Cell], grid: i64) -> Result<(), String> {
    for c in cells {
        for (l, r) in &c.shapes {
            for v in [r.x0, r.y0, r.x1, r.y1] {
                if v % grid != 0 {
                    return Err(format!("off-grid shape on {} in cell {}: {:?}", l.name, c.name, r));
                }
            }
        }
        for i in &c.insts {
            if i.x % grid != 0 || i.y % grid != 0 {
                return Err(format!("off-grid instance of {} in {}", i.cell, c.name));
            }
        }
    }
    Ok(())
}

/// gds21 stamps libraries and structs with the time of the run; a fixed date makes two runs
/// write the same bytes.
fn fixed_dates() -> GdsDateTimes {
    let t = chrono::NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|d| d.and_hms_opt(0, 0, 0)).expect("a valid date");
    GdsDateTimes { modified: t, accessed: t }
}

/// Build a GDS library from cells (leaf cells first is not required).
pub fn to_gds(libname: &str, cells: &[Cell]) -> GdsLibrary {
    let mut lib = GdsLibrary::new(libname);
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.dates = fixed_dates();
    for c in cells {
        let mut s = GdsStruct::new(c.name.clone());
        s.dates = fixed_dates();
        for (l, r) in &c.shapes {
            let xy = GdsPoint::vec(&[
                (r.x0 as i32, r.y0 as i32),
                (r.x1 as i32, r.y0 as i32),
                (r.x1 as i32, r.y1 as i32),
                (r.x0 as i32, r.y1 as i32),
                (r.x0 as i32, r.y0 as i32),
            ]);
            s.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer: l.gds, datatype: l.datatype, xy, ..Default::default() }));
        }
        for lb in &c.labels {
            s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: lb.text.clone(),
                layer: lb.layer.gds,
                texttype: lb.layer.datatype,
                xy: GdsPoint::new(lb.x as i32, lb.y as i32),
                ..Default::default()
            }));
        }
        for i in &c.insts {
            let strans = match i.orient.gds() {
                (false, 0) => None,
                (reflected, angle) => Some(GdsStrans { reflected, angle: (angle != 0).then_some(angle as f64), ..Default::default() }),
            };
            s.elems.push(GdsElement::GdsStructRef(GdsStructRef { name: i.cell.clone(), xy: GdsPoint::new(i.x as i32, i.y as i32), strans, ..Default::default() }));
        }
        lib.structs.push(s);
    }
    lib
}

#[cfg(test)]
mod tests {
    use super::*;

    const ALL: [Orient; 8] = [Orient::R0, Orient::R90, Orient::R180, Orient::R270, Orient::MX, Orient::MY, Orient::MXR90, Orient::MYR90];

    #[test]
    fn orientations_map_points_as_gds_defines_them() {
        // GDS: reflect about x first, then rotate counter-clockwise, then translate
        let p = |o, x, y| Transform::place(o, 0, 0).point(x, y);
        assert_eq!(p(Orient::R0, 3, 1), (3, 1));
        assert_eq!(p(Orient::R90, 3, 1), (-1, 3));
        assert_eq!(p(Orient::R180, 3, 1), (-3, -1));
        assert_eq!(p(Orient::R270, 3, 1), (1, -3));
        assert_eq!(p(Orient::MX, 3, 1), (3, -1));
        assert_eq!(p(Orient::MY, 3, 1), (-3, 1));
        assert_eq!(p(Orient::MXR90, 3, 1), (1, 3));
        assert_eq!(p(Orient::MYR90, 3, 1), (-1, -3));
        assert_eq!(Transform::place(Orient::MX, 10, 20).rect(&Rect::new(0, 0, 4, 2)), Rect::new(10, 18, 14, 20));
        assert_eq!(Transform::place(Orient::R180, 10, 20).rect(&Rect::new(0, 0, 4, 2)), Rect::new(6, 18, 10, 20));
    }

    #[test]
    fn gds_round_trip_and_composition() {
        for o in ALL {
            let (r, a) = o.gds();
            assert_eq!(Orient::from_gds(r, a as f64), Some(o));
            assert_eq!(Orient::from_gds(r, a as f64 + 360.0), Some(o));
        }
        assert_eq!(Orient::from_gds(false, 45.0), None);
        // composing two placements equals applying them one after the other
        for o1 in ALL {
            for o2 in ALL {
                let (t1, t2) = (Transform::place(o1, 7, -3), Transform::place(o2, -2, 11));
                assert_eq!(t1.then(&t2).point(5, 8), { let (x, y) = t2.point(5, 8); t1.point(x, y) });
            }
        }
        // mirrored twice is the identity
        let mm = Transform::place(Orient::MX, 0, 0).then(&Transform::place(Orient::MX, 0, 0));
        assert_eq!(mm, Transform::IDENTITY);
    }
}
