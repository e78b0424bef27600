use crate::geometry::*;
use chrono_free::fixed_dates;
use gds21::*;
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

mod chrono_free {
    use gds21::GdsDateTimes;

    /// A fixed stamp keeps the file the same from run to run.
    pub fn fixed_dates() -> GdsDateTimes {
        let text = r#"{"modified":"2000-01-01T00:00:00","accessed":"2000-01-01T00:00:00"}"#;
        serde_json::from_str(text).expect("a fixed GDS date")
    }
}

fn boundary(layer: Layer, rect: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (rect.x0 as i32, rect.y0 as i32, rect.x1 as i32, rect.y1 as i32);
    GdsBoundary { layer: layer.0, datatype: layer.1, xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]), ..Default::default() }.into()
}

/// Writes the drawing as its own top cell, with each placed leaf copied from leaves.gds.
pub fn write(drawing: &Drawing, leaves_gds: &Path, out: &Path) -> Result<(), String> {
    let source = GdsLibrary::load(leaves_gds).map_err(|error| format!("{}: {error:?}", leaves_gds.display()))?;
    let used: BTreeSet<&str> = drawing.placements.iter().map(|p| p.leaf.as_str()).collect();
    let mut library = GdsLibrary::new(drawing.name.clone());
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.dates = fixed_dates();
    let mut wanted: Vec<String> = used.iter().map(|s| s.to_string()).collect();
    let mut copied = BTreeSet::new();
    while let Some(name) = wanted.pop() {
        if !copied.insert(name.clone()) {
            continue;
        }
        let found = source.structs.iter().find(|s| s.name == name).ok_or_else(|| format!("{}: no cell {name}", leaves_gds.display()))?;
        for elem in &found.elems {
            if let GdsElement::GdsStructRef(reference) = elem {
                wanted.push(reference.name.clone());
            }
        }
        let mut copy = found.clone();
        copy.dates = fixed_dates();
        library.structs.push(copy);
    }
    library.structs.sort_by(|a, b| a.name.cmp(&b.name));
    if source.units.db_unit() != 1e-9 {
        return Err(format!("{}: database unit is not 1 nm", leaves_gds.display()));
    }

    let mut top = GdsStruct::new(drawing.name.clone());
    top.dates = fixed_dates();
    for shape in &drawing.shapes {
        top.elems.push(boundary(shape.layer, &shape.rect));
    }
    for placement in &drawing.placements {
        top.elems.push(GdsStructRef { name: placement.leaf.clone(), xy: GdsPoint::new(placement.x as i32, placement.y as i32), ..Default::default() }.into());
    }
    for label in &drawing.labels {
        top.elems.push(GdsTextElem { string: label.text.clone(), layer: label.layer.0, texttype: label.layer.1, xy: GdsPoint::new(label.x as i32, label.y as i32), ..Default::default() }.into());
    }
    library.structs.push(top);
    library.save(out).map_err(|error| format!("{}: {error:?}", out.display()))
}

/// The contact cuts (Cont) of each cell of the leaves' GDS, in the cell's own coordinates. A cut
/// that is not a rectangle fails.
pub fn cuts(leaves_gds: &Path) -> Result<BTreeMap<String, Vec<Rect>>, String> {
    let source = GdsLibrary::load(leaves_gds).map_err(|error| format!("{}: {error:?}", leaves_gds.display()))?;
    if source.units.db_unit() != 1e-9 {
        return Err(format!("{}: database unit is not 1 nm", leaves_gds.display()));
    }
    let mut found = BTreeMap::new();
    for cell in &source.structs {
        let mut list = Vec::new();
        for element in &cell.elems {
            let GdsElement::GdsBoundary(boundary) = element else { continue };
            if (boundary.layer, boundary.datatype) != (CONT.0, CONT.1) {
                continue;
            }
            let xs: Vec<i64> = boundary.xy.iter().map(|point| point.x as i64).collect();
            let ys: Vec<i64> = boundary.xy.iter().map(|point| point.y as i64).collect();
            let rect = Rect::new(*xs.iter().min().unwrap_or(&0), *ys.iter().min().unwrap_or(&0), *xs.iter().max().unwrap_or(&0), *ys.iter().max().unwrap_or(&0));
            let corner = |x: i64, y: i64| (x == rect.x0 || x == rect.x1) && (y == rect.y0 || y == rect.y1);
            if boundary.xy.len() < 4 || !xs.iter().zip(&ys).all(|(x, y)| corner(*x, *y)) {
                return Err(format!("{}: a contact of {} is no rectangle", leaves_gds.display(), cell.name));
            }
            list.push(rect);
        }
        list.sort_by_key(|rect| (rect.x0, rect.y0, rect.x1, rect.y1));
        found.insert(cell.name.clone(), list);
    }
    Ok(found)
}
