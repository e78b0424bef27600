use crate::arrays::RingKind;
use crate::geometry::*;

// RING SIZES IN NM
const ACTIV_WIDTH: i64 = 360;
const METAL_WIDTH: i64 = 290;
const CONT_SIZE: i64 = 160;
const CONT_PITCH: i64 = 400;
const PSD_OVER: i64 = 30;
const NWELL_OVER: i64 = 240;
/// The ring's outer edge, its n-well included, from the inner edge of its Activ
pub const OUTER: i64 = ACTIV_WIDTH + NWELL_OVER;

pub struct DrawnRing {
    pub center: Rect, // centre line of the ring
    pub activ: Vec<Rect>,
    pub metal: Vec<Rect>,
}

fn sides(center: Rect, width: i64) -> Vec<Rect> {
    let half = width / 2;
    vec![
        Rect::new(center.x0 - half, center.y0 - half, center.x1 + half, center.y0 - half + width),
        Rect::new(center.x0 - half, center.y1 - half, center.x1 + half, center.y1 - half + width),
        Rect::new(center.x0 - half, center.y0 - half, center.x0 - half + width, center.y1 + half),
        Rect::new(center.x1 - half, center.y0 - half, center.x1 - half + width, center.y1 + half),
    ]
}

/// A closed tap ring whose Activ starts at `inner`: ptap in pSD on the
/// substrate, or ntap inside an n-well that covers the whole ring.
pub fn draw(drawing: &mut Drawing, inner: Rect, kind: RingKind, net: &str) -> DrawnRing {
    let center = inner.grown(ACTIV_WIDTH / 2);
    let activ = sides(center, ACTIV_WIDTH);
    let metal = sides(center, METAL_WIDTH);
    for rect in &activ {
        drawing.add(ACTIV, *rect, Some(net));
        if kind == RingKind::Ptap {
            drawing.add(PSD, rect.grown(PSD_OVER), Some(net));
        }
    }
    if kind == RingKind::Ntap {
        drawing.add(NWELL, inner.grown(ACTIV_WIDTH + NWELL_OVER), Some(net));
    }
    for rect in &metal {
        drawing.add(METAL1, *rect, Some(net));
    }

    // CONTACTS, the corners only once
    let along = |from: i64, to: i64| {
        let count = ((to - from - CONT_SIZE) / CONT_PITCH).max(0) + 1;
        let spare = to - from - CONT_SIZE - (count - 1) * CONT_PITCH;
        (0..count).map(move |k| from + spare / 2 + k * CONT_PITCH + CONT_SIZE / 2)
    };
    let half = ACTIV_WIDTH / 2;
    for x in along(center.x0 - half + 100, center.x1 + half - 100) {
        for y in [center.y0, center.y1] {
            drawing.add(CONT, Rect::centered(x, y, CONT_SIZE, CONT_SIZE), Some(net));
        }
    }
    for y in along(center.y0 + half + 100, center.y1 - half - 100) {
        for x in [center.x0, center.x1] {
            drawing.add(CONT, Rect::centered(x, y, CONT_SIZE, CONT_SIZE), Some(net));
        }
    }
    DrawnRing { center, activ, metal }
}

/// Refuses a ring whose Activ or Metal1 leaves a gap anywhere along its centre line.
pub fn check_closed(drawing: &Drawing, ring: &DrawnRing) -> Result<(), String> {
    for (layer, name) in [(ACTIV, "Activ"), (METAL1, "Metal1")] {
        let shapes: Vec<Rect> = drawing.on(layer).map(|s| s.rect).collect();
        if let Some((x, y)) = first_gap(&shapes, ring.center) {
            return Err(format!("{}: the guard ring's {name} is open at ({:.3}, {:.3}) um", drawing.name, microns(x), microns(y)));
        }
    }
    Ok(())
}

/// The first point of the centre line, walked in 10 nm steps, that no rectangle covers.
pub fn first_gap(shapes: &[Rect], center: Rect) -> Option<(i64, i64)> {
    let step = 10;
    let corners = [(center.x0, center.y0), (center.x1, center.y0), (center.x1, center.y1), (center.x0, center.y1), (center.x0, center.y0)];
    for pair in corners.windows(2) {
        let ((xa, ya), (xb, yb)) = (pair[0], pair[1]);
        let length = (xb - xa).abs().max((yb - ya).abs());
        for k in 0..=length / step {
            let x = xa + (xb - xa).signum() * k * step;
            let y = ya + (yb - ya).signum() * k * step;
            let point = Rect::new(x, y, x, y);
            if !shapes.iter().any(|s| s.contains(&point)) {
                return Some((x, y));
            }
        }
    }
    None
}
