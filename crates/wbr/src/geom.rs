//! Plain layout geometry: rectangles on layers, labels, cell instances, and GDS export.
//! Coordinates are integer nanometres (the GDS database unit is 1 nm).

use crate::kit::Layer;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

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
}

#[derive(Clone, Debug)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Debug)]
pub struct Instance {
    pub cell: String,
    pub x: i64,
    pub y: i64,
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
        self.insts.push(Instance { cell: cell.to_string(), x, y });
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
            s.elems.push(GdsElement::GdsStructRef(GdsStructRef { name: i.cell.clone(), xy: GdsPoint::new(i.x as i32, i.y as i32), ..Default::default() }));
        }
        lib.structs.push(s);
    }
    lib
}
