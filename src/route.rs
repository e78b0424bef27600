use crate::geometry::*;

// WIRES IN NM
const WIRE: i64 = 290; // Metal3 drops and Metal4 trunks, 0.05 around a via
const VIA: i64 = 190;
const SPACE: i64 = 250; // Metal3 and Metal4, 0.24 um beside a wide wire and a grid step
const WIDE: i64 = 1200; // a net that carries DC current, three vias across
const RAIL: i64 = 2400; // vdd and vss, six vias across
const DOUBLED: i64 = 700; // a signal net with two vias across each junction, 0.22 um apart
const ARRAY_PITCH: i64 = 480; // 0.29 um between the vias of an array over three by three
const DROP_EVERY: i64 = 20_000; // along a strap of a net that carries DC current
const LEAST: i64 = 500; // a wire at least this long, for the 0.144 um2 of Mn.d
const STEP: i64 = 100; // drop positions along a strap
const EDGE: i64 = 300; // a drop this far inside its strap's ends
const TRACK: i64 = 500; // trunk positions
const SIGNAL_SPACE: i64 = 1000; // another net's wire beside a signal wire, a quarter of the sidewall at 0.25

/// A port strap of an array that its net must reach.
#[derive(Debug, Clone, PartialEq)]
pub struct Access {
    pub net: String,
    pub cell: String,
    pub rect: Rect,
    pub layer: Layer, // Metal2, or Metal3 where the drop lands on the access itself
}

/// One routed net: a Metal3 drop from each of its straps to its Metal4 trunk.
#[derive(Debug, Clone, PartialEq)]
pub struct Routed {
    pub net: String,
    pub drops: Vec<Rect>,
    pub cells: Vec<String>, // the array of each drop
    pub trunk: Rect,
    pub vias: Vec<(Layer, Rect)>, // Via2 onto the straps and Via3 onto the trunk
}

/// True when the two rectangles keep `space` between them.
pub fn clear(a: &Rect, b: &Rect, space: i64) -> bool {
    a.x1 + space <= b.x0 || b.x1 + space <= a.x0 || a.y1 + space <= b.y0 || b.y1 + space <= a.y0
}

fn stretched(rect: Rect, vertical: bool) -> Rect {
    if vertical && rect.height() < LEAST {
        let grow = (LEAST - rect.height() + 1) / 2;
        Rect::new(rect.x0, rect.y0 - grow, rect.x1, rect.y1 + grow)
    } else if !vertical && rect.width() < LEAST {
        let grow = (LEAST - rect.width() + 1) / 2;
        Rect::new(rect.x0 - grow, rect.y0, rect.x1 + grow, rect.y1)
    } else {
        rect
    }
}

/// Trunk heights to try, nearest the preferred one first, the lower of two equal ones first.
pub fn track_order(preferred: i64, low: i64, high: i64) -> Vec<i64> {
    let mut list = Vec::new();
    let mut k = 0;
    loop {
        let (below, above) = (preferred - k * TRACK, preferred + k * TRACK);
        if below < low && above > high {
            break;
        }
        if below >= low {
            list.push(below);
        }
        if k > 0 && above <= high {
            list.push(above);
        }
        k += 1;
    }
    list
}

/// The space that a wire of `net` keeps from one of `other`: wider beside a signal net.
fn space(net: &str, other: &str, signals: &[&str]) -> i64 {
    if net != other && (signals.contains(&other) || signals.contains(&net)) {
        SIGNAL_SPACE
    } else {
        SPACE
    }
}

/// The free drop nearest `target` along [west, east], from a strap at height `from` to a trunk at `y`.
#[allow(clippy::too_many_arguments)]
fn free_drop(target: i64, west: i64, east: i64, from: i64, y: i64, width: i64, net: &str, metal3: &[(Rect, String)], own: &[Rect], taken: &[Rect], signals: &[&str]) -> Option<Rect> {
    let mut step = 0;
    loop {
        if target - (step / 2) * STEP < west && target + (step / 2 + 1) * STEP > east {
            return None;
        }
        let offset = if step % 2 == 0 { -(step / 2) * STEP } else { (step / 2 + 1) * STEP };
        let x = target + offset;
        step += 1;
        if x < west || x > east {
            continue;
        }
        let candidate = stretched(Rect::new(x - width / 2, from.min(y) - width / 2, x + width / 2, from.max(y) + width / 2), true);
        let free = metal3.iter().all(|(rect, other)| clear(rect, &candidate, space(net, other, signals)) || (other == net && rect.touches(&candidate)));
        // a drop of another strap of the net may overlap this one and merge with it, but not pass
        // it closer than the space, which would leave a notch
        if free && own.iter().all(|other| clear(other, &candidate, SPACE)) && taken.iter().all(|other| clear(other, &candidate, SPACE) || other.overlaps(&candidate)) {
            return Some(candidate);
        }
    }
}

/// The centres of a row of vias across a wire of this width, on the via pitch.
pub fn vias_across(width: i64) -> Vec<i64> {
    let count = ((width - VIA - 100).max(0) / VIA_PITCH + 1).max(1);
    (0..count).map(|index| (2 * index - (count - 1)) * VIA_PITCH / 2).collect()
}

/// The rows of a square junction's vias along the trunk: on the via pitch up to three by three,
/// and on the wider pitch of an array of more than three both ways (V3.b1) beyond.
pub fn vias_along(width: i64) -> Vec<i64> {
    if vias_across(width).len() <= 3 {
        return vias_across(width);
    }
    let count = (width - VIA - 100).max(0) / ARRAY_PITCH + 1;
    (0..count).map(|index| (2 * index - (count - 1)) * ARRAY_PITCH / 2).collect()
}

/// The middle of the other straps of a net, the lower median of an even count, along x.
pub fn toward(access: &Access, straps: &[&Access]) -> i64 {
    let mut others: Vec<i64> = straps.iter().filter(|other| !std::ptr::eq(**other, access)).map(|other| other.rect.center_x()).collect();
    others.sort();
    others.get(others.len().saturating_sub(1) / 2).copied().unwrap_or(access.rect.x1)
}

/// Routes each net of `order` that reaches two straps or more, in that order, and then any
/// other such net by name. Each strap gets a Metal3 drop at the rightmost free place along it,
/// and the drops of a net meet on one Metal4 trunk at the free height nearest their median.
///
/// Another net's drop or trunk keeps 1 um from a wire of a net in `signals`, where the router's
/// wires run between arrays; a net that finds no track so keeps the metals' own 0.25 um instead.
/// Inside an array the tiler's straps keep their own pitch.
///
/// Nets in `doubled` are signal nets whose series resistance matters more than the little
/// capacitance that a wider wire adds: 0.7 um drops and trunk, with two vias across each
/// junction (two by two Via3, and two Via2 where the strap holds them).
///
/// Nets in `wide` carry DC current between arrays, or join gates to their decoupling array.
/// Their drops and trunk are wide, with three vias across each junction, and a long strap of
/// theirs takes a drop every 20 um, because a single via and the thin straps would drop tens of
/// mV, or leave tens of ohms in series with the decoupling.
pub fn route(drawing: &mut Drawing, accesses: &[Access], order: &[&str], rails: &[&str], wide: &[&str], doubled: &[&str], signals: &[&str]) -> Result<Vec<Routed>, String> {
    let mut nets: Vec<String> = order.iter().map(|net| net.to_string()).collect();
    let mut rest: Vec<String> = accesses.iter().map(|access| access.net.clone()).filter(|net| !nets.contains(net)).collect();
    rest.sort();
    rest.dedup();
    nets.extend(rest);

    let outline = drawing.shapes.iter().map(|shape| shape.rect).reduce(|a, b| a.union(&b)).ok_or("nothing to route in")?;
    // Metal of the same net may touch, so each obstacle keeps its net.
    let mut metal3: Vec<(Rect, String)> = drawing.on(METAL3).map(|shape| (shape.rect, shape.net.clone().unwrap_or_default())).collect();
    let mut metal4: Vec<(Rect, String)> = drawing.on(METAL4).map(|shape| (shape.rect, shape.net.clone().unwrap_or_default())).collect();
    let mut routed = Vec::new();
    for net in nets {
        let straps: Vec<&Access> = accesses.iter().filter(|access| access.net == net).collect();
        if straps.len() < 2 {
            continue;
        }
        let mut heights: Vec<i64> = straps.iter().map(|access| access.rect.center_y()).collect();
        heights.sort();
        let preferred = heights[heights.len() / 2];
        let width = if rails.contains(&net.as_str()) {
            RAIL
        } else if wide.contains(&net.as_str()) {
            WIDE
        } else if doubled.contains(&net.as_str()) {
            DOUBLED
        } else {
            WIRE
        };
        let mut found = None;
        let mut blocked = String::from("the trunk");
        // The drops and trunk keep 1 um beside a signal net on the first try over every track,
        // and the metals' own space on the second.
        let no_signals: &[&str] = &[];
        for spacing in [signals, no_signals] {
            if found.is_some() {
                break;
            }
            'tracks: for y in track_order(preferred, outline.y0 + width, outline.y1 - width) {
                let mut drops: Vec<(Rect, i64, String)> = Vec::new();
                for access in &straps {
                    let strap = access.rect;
                    let from = strap.center_y();
                    // A wide net falls back to one narrow drop on a strap with no room for wide ones.
                    let mut placed = None;
                    let widths: Vec<i64> = [RAIL, WIDE, DOUBLED, WIRE].into_iter().filter(|w| *w <= width && (*w == width || *w == WIRE || (width == RAIL && *w == WIDE))).collect();
                    for width in widths {
                        let edge = EDGE + width / 2;
                        // A strap too short for two places takes its drop in the middle.
                        let (west, east) = if strap.width() < 2 * edge { (strap.center_x(), strap.center_x()) } else { (strap.x0 + edge, strap.x1 - edge) };
                        let count = if width >= WIDE { ((east - west) / DROP_EVERY + 1) as usize } else { 1 };
                        let mut list = Vec::new();
                        for index in 0..count {
                            // the free place nearest each target: a lone drop faces the net's other
                            // straps, and the drops of a wide net spread from the east end
                            let target = if count == 1 { toward(access, &straps) } else { east - (east - west) * index as i64 / (count as i64 - 1) };
                            // on the drawing grid with the via's half width, and inside the strap
                            let target = (target.div_euclid(10) * 10).clamp(west, east);
                            let taken: Vec<Rect> = drops.iter().map(|(drop, _, _)| *drop).collect();
                            match free_drop(target, west, east, from, y, width, &net, &metal3, &list, &taken, spacing) {
                                Some(drop) => list.push(drop),
                                None => break,
                            }
                        }
                        if list.len() == count {
                            placed = Some(list);
                            break;
                        }
                    }
                    let Some(list) = placed else {
                        blocked = format!("the strap of {} in {}", net, access.cell);
                        continue 'tracks;
                    };
                    drops.extend(list.into_iter().map(|drop| (drop, from, access.cell.clone())));
                }
                let west = drops.iter().map(|(drop, _, _)| drop.x0).min().unwrap();
                let east = drops.iter().map(|(drop, _, _)| drop.x1).max().unwrap();
                let trunk = stretched(Rect::new(west, y - width / 2, east, y + width / 2), false);
                // Metal of the same net may join a wire but must not pass it closer than the space.
                if metal4.iter().all(|(rect, other)| clear(rect, &trunk, space(&net, other, spacing)) || (*other == net && rect.touches(&trunk))) {
                    found = Some((drops, trunk, y));
                    break;
                }
            }
        }
        let (drops, trunk, y) = found.ok_or_else(|| format!("{}: no free Metal4 track and Metal3 drops for {net}, last held up by {blocked}", drawing.name))?;
        // A via closer than 0.22 um to one of the same layer and net (the stack of a cmim) is left
        // out, because that via already joins the same two metals.
        // A via closer than 0.22 um to one of the same layer and net (the stack of a cmim, or the
        // vias of a drop that overlaps another of its net) is left out, because that via already
        // joins the same two metals.
        let mut existing: Vec<(Layer, Rect)> = drawing.shapes.iter().filter(|shape| (shape.layer == VIA2 || shape.layer == VIA3) && shape.net.as_deref() == Some(net.as_str())).map(|shape| (shape.layer, shape.rect)).collect();
        let mut vias = Vec::new();
        let mut via = |drawing: &mut Drawing, layer: Layer, rect: Rect| {
            if !existing.iter().any(|(other, at)| *other == layer && !clear(at, &rect, 220)) {
                drawing.add(layer, rect, Some(&net));
                existing.push((layer, rect));
                vias.push((layer, rect));
            }
        };
        for (drop, from, _) in &drops {
            let across = vias_across(drop.width());
            let x = drop.center_x();
            drawing.add(METAL3, *drop, Some(&net));
            // Via2 where the strap holds it, and one in the middle where it holds none; none on
            // a Metal3 access, which the drop overlaps
            let access = straps.iter().find(|access| access.rect.center_y() == *from && access.rect.x0 <= x && x <= access.rect.x1);
            if !access.is_some_and(|access| access.layer == METAL3) {
                let strap = access.map(|access| access.rect);
                let mut on_strap: Vec<i64> = across.iter().copied().filter(|dx| *dx == 0 || strap.is_some_and(|strap| x + dx - VIA / 2 - 50 >= strap.x0 && x + dx + VIA / 2 + 50 <= strap.x1)).collect();
                if on_strap.is_empty() {
                    on_strap.push(0);
                }
                // two rows of vias on a strap tall enough for them
                let rows: Vec<i64> = match strap {
                    Some(strap) if strap.height() >= VIA_PITCH + VIA + 2 * 50 => vec![-VIA_PITCH / 2, VIA_PITCH / 2],
                    _ => vec![0],
                };
                for dx in &on_strap {
                    for dy in &rows {
                        via(drawing, VIA2, Rect::centered(x + dx, *from + dy, VIA, VIA));
                    }
                }
            }
            for dx in &across {
                for dy in &vias_along(drop.width()) {
                    via(drawing, VIA3, Rect::centered(x + dx, y + dy, VIA, VIA));
                }
            }
        }
        drawing.add(METAL4, trunk, Some(&net));
        let cells: Vec<String> = drops.iter().map(|(_, _, cell)| cell.clone()).collect();
        let drops: Vec<Rect> = drops.into_iter().map(|(drop, _, _)| drop).collect();
        metal3.extend(drops.iter().map(|drop| (*drop, net.clone())));
        metal4.push((trunk, net.clone()));
        routed.push(Routed { net, drops, cells, trunk, vias });
    }
    Ok(routed)
}
