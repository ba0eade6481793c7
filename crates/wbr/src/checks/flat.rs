//! The flat view the layout checks read from a GDS (the guard ring, the OSC_ON shield): the
//! rectangles of one layer in a cell and everything under it, placed where the instances put
//! them, and the labels a cell carries itself.

use crate::geom::{Orient, Rect, Transform};
use crate::kit::Layer;
use gds21::{GdsElement, GdsStruct};
use std::collections::HashMap;

/// Flatten a cell's shapes on one layer into `out`, each placed by `t`. Only what the check
/// can read exactly is accepted: axis-parallel rectangles, single instances turned by
/// multiples of 90 degrees or mirrored (their rectangles map onto rectangles). Anything else
/// on the way (a polygon, a path, an array, a scaled or skew-rotated instance) is refused,
/// since reading it wrongly could hide a missing ring or shield.
pub fn flat_rects(by_name: &HashMap<&str, &GdsStruct>, cell: &str, layer: Layer, t: &Transform, out: &mut Vec<Rect>) -> Result<(), String> {
    let s = by_name.get(cell).ok_or_else(|| format!("cell '{cell}' is referenced but not in the GDS"))?;
    for e in &s.elems {
        match e {
            GdsElement::GdsBoundary(b) if b.layer == layer.gds && b.datatype == layer.datatype => {
                let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                let (x0, x1) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
                let (y0, y1) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
                let rect = b.xy.len() <= 5 && xs.iter().zip(&ys).all(|(&x, &y)| (x == x0 || x == x1) && (y == y0 || y == y1));
                if !rect {
                    return Err(format!("{} in '{cell}': a polygon that is not a rectangle (the layout checks read rectangles)", layer.name));
                }
                out.push(t.rect(&Rect::new(x0, y0, x1, y1)));
            }
            GdsElement::GdsPath(p) if p.layer == layer.gds && p.datatype == layer.datatype => {
                return Err(format!("{} in '{cell}': a path (the layout checks read rectangles)", layer.name));
            }
            GdsElement::GdsStructRef(r) => {
                let orient = match &r.strans {
                    None => Orient::R0,
                    Some(st) => {
                        if st.mag.is_some_and(|m| m != 1.0) || st.abs_mag || st.abs_angle {
                            return Err(format!("instance of '{}' in '{cell}' is scaled or placed by absolute magnification or angle", r.name));
                        }
                        let a = st.angle.unwrap_or(0.0);
                        Orient::from_gds(st.reflected, a).ok_or_else(|| format!("instance of '{}' in '{cell}' is rotated by {a} degrees, not a multiple of 90", r.name))?
                    }
                };
                let inner = Transform::place(orient, r.xy.x as i64, r.xy.y as i64);
                flat_rects(by_name, &r.name, layer, &t.then(&inner), out)?;
            }
            GdsElement::GdsArrayRef(a) => return Err(format!("array of '{}' in '{cell}' (the layout checks read single instances)", a.name)),
            _ => {}
        }
    }
    Ok(())
}

/// The labels (text, x, y) that `cell` itself carries on `layer`: a block's pin labels, not the
/// net names of the cells placed in it.
pub fn own_labels(by_name: &HashMap<&str, &GdsStruct>, cell: &str, layer: Layer) -> Result<Vec<(String, i64, i64)>, String> {
    let s = by_name.get(cell).ok_or_else(|| format!("no cell '{cell}' in the GDS"))?;
    Ok(s.elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsTextElem(t) if t.layer == layer.gds && t.texttype == layer.datatype => Some((t.string.clone(), t.xy.x as i64, t.xy.y as i64)),
            _ => None,
        })
        .collect())
}
