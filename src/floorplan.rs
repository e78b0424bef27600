use crate::geometry::*;
use crate::leaves::Leaf;
use crate::tile::{self, Tiled};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

/// Rows of array cells, bottom row first, each row filled from the left.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Floorplan {
    pub name: String,
    pub gap_um: f64, // between cells in a row and between rows
    pub row: Vec<Row>,
    /// the array whose drop carries a port's label, where the first drop would not do
    #[serde(default)]
    pub ports: BTreeMap<String, String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Row {
    pub cells: Vec<String>,
    #[serde(default)]
    pub x_um: f64, // the left edge of the row's first cell
}

impl Floorplan {
    pub fn read(path: &Path) -> Result<Floorplan, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        let plan: Floorplan = toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))?;
        let mut seen = std::collections::BTreeSet::new();
        for cell in plan.row.iter().flat_map(|row| row.cells.iter()) {
            if !seen.insert(cell) {
                return Err(format!("{}: {cell} is placed twice", path.display()));
            }
        }
        if plan.row.iter().any(|row| row.cells.is_empty() || row.x_um < 0.0) || plan.gap_um < 0.0 {
            return Err(format!("{}: an empty row, or a negative gap or offset", path.display()));
        }
        if let Some((port, cell)) = plan.ports.iter().find(|(_, cell)| !seen.contains(cell)) {
            return Err(format!("{}: the port {port} is to be labelled in {cell}, which is not placed", path.display()));
        }
        Ok(plan)
    }

    pub fn cells(&self) -> Vec<String> {
        self.row.iter().flat_map(|row| row.cells.iter().cloned()).collect()
    }
}

/// An array cell at its place in the core: its origin and its outline there.
#[derive(Debug, Clone)]
pub struct Placed {
    pub name: String,
    pub x: i64,
    pub y: i64,
    pub outline: Rect,
}

/// Places each row on top of the last, the gap apart, and each cell of a row to the right of
/// the last. A row is as tall as its tallest cell.
pub fn place(plan: &Floorplan, sizes: &BTreeMap<String, Rect>) -> Result<Vec<Placed>, String> {
    let gap = nm(plan.gap_um);
    let mut placed = Vec::new();
    let mut y = 0;
    for row in &plan.row {
        let mut x = nm(row.x_um);
        let mut height = 0;
        for name in &row.cells {
            let outline = sizes.get(name).ok_or_else(|| format!("the floorplan places {name}, which is not drawn"))?;
            placed.push(Placed { name: name.clone(), x: x - outline.x0, y: y - outline.y0, outline: Rect::new(x, y, x + outline.width(), y + outline.height()) });
            x += outline.width() + gap;
            height = height.max(outline.height());
        }
        y += height + gap;
    }
    Ok(placed)
}

/// The arrays merged into one drawing at their places. Their own port labels and pin shapes
/// are left out, because only the core's ports are labelled.
pub fn merge(name: &str, placed: &[Placed], arrays: &BTreeMap<String, Tiled>) -> Drawing {
    let mut drawing = Drawing { name: name.to_string(), ..Default::default() };
    for place in placed {
        let array = &arrays[&place.name].drawing;
        for shape in array.shapes.iter().filter(|shape| shape.layer != METAL2_PIN && shape.layer != METAL3_PIN) {
            drawing.shapes.push(Shape { rect: shape.rect.shifted(place.x, place.y), ..shape.clone() });
        }
        for leaf in &array.placements {
            drawing.placements.push(Placement { x: leaf.x + place.x, y: leaf.y + place.y, ..leaf.clone() });
        }
    }
    drawing
}

/// The outline of each array as `tile` leaves it, with its origin at the lower left.
pub fn outlines(arrays: &BTreeMap<String, Tiled>, leaves: &BTreeMap<String, Leaf>) -> BTreeMap<String, Rect> {
    arrays.iter().map(|(name, tiled)| (name.clone(), tile::bounds(&tiled.drawing, leaves))).collect()
}
