use serde::{Deserialize, Serialize};

// SG13G2 LAYERS
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub struct Layer(pub i16, pub i16);

pub const ACTIV: Layer = Layer(1, 0);
pub const GATPOLY: Layer = Layer(5, 0);
pub const CONT: Layer = Layer(6, 0);
pub const METAL1: Layer = Layer(8, 0);
pub const METAL2: Layer = Layer(10, 0);
pub const METAL2_PIN: Layer = Layer(10, 2);
pub const METAL2_TEXT: Layer = Layer(10, 25);
pub const PSD: Layer = Layer(14, 0);
pub const VIA1: Layer = Layer(19, 0);
pub const VIA2: Layer = Layer(29, 0);
pub const METAL3: Layer = Layer(30, 0);
pub const METAL3_PIN: Layer = Layer(30, 2);
pub const METAL3_TEXT: Layer = Layer(30, 25);
pub const NWELL: Layer = Layer(31, 0);
pub const MIM: Layer = Layer(36, 0);
pub const VIA3: Layer = Layer(49, 0);
pub const METAL4: Layer = Layer(50, 0);
pub const VIA4: Layer = Layer(66, 0);
pub const METAL5: Layer = Layer(67, 0);
pub const TOPVIA1: Layer = Layer(125, 0);
pub const TOPMETAL1: Layer = Layer(126, 0);

/// Coordinates are integer nanometres, the database unit of the GDS.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize, Deserialize)]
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

    pub fn centered(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn from_microns(values: &[f64]) -> Rect {
        Rect::new(nm(values[0]), nm(values[1]), nm(values[2]), nm(values[3]))
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn center_x(&self) -> i64 {
        (self.x0 + self.x1) / 2
    }

    pub fn center_y(&self) -> i64 {
        (self.y0 + self.y1) / 2
    }

    pub fn shifted(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    pub fn grown(&self, by: i64) -> Rect {
        Rect { x0: self.x0 - by, y0: self.y0 - by, x1: self.x1 + by, y1: self.y1 + by }
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect { x0: self.x0.min(other.x0), y0: self.y0.min(other.y0), x1: self.x1.max(other.x1), y1: self.y1.max(other.y1) }
    }

    /// True when the two rectangles share area or touch along an edge.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    /// True when the two rectangles share area, not only an edge.
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }
}

/// The pitch of vias in a row, 0.22 um apart on every via layer.
pub const VIA_PITCH: i64 = 410;

pub fn nm(microns: f64) -> i64 {
    (microns * 1000.0).round() as i64
}

pub fn microns(nanometres: i64) -> f64 {
    nanometres as f64 / 1000.0
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
    pub strap: bool, // a strap along the rows of an array, apart from the stubs that reach it
}

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// A leaf placed at (x, y), unrotated, with the model of its unit and the nets on its terminals
/// in the netlist's order (d g s b of a MOS device, PLUS and MINUS of a resistor or capacitor).
#[derive(Clone, Debug, PartialEq)]
pub struct Placement {
    pub leaf: String,
    pub x: i64,
    pub y: i64,
    pub model: String,
    pub nets: Vec<String>,
    pub device: Option<String>, // the netlist's device of the unit, none for a dummy
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Drawing {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub placements: Vec<Placement>,
}

impl Drawing {
    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string), strap: false });
    }

    pub fn add_strap(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape { layer, rect, net: Some(net.to_string()), strap: true });
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |shape| shape.layer == layer)
    }

    pub fn translate(&mut self, dx: i64, dy: i64) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.shifted(dx, dy);
        }
        for label in &mut self.labels {
            label.x += dx;
            label.y += dy;
        }
        for placement in &mut self.placements {
            placement.x += dx;
            placement.y += dy;
        }
    }
}
