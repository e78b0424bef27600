use crate::arrays::{ArrayCell, Exit, Side as ExitSide};
use crate::geometry::*;
use crate::leaves::{leaf_for, Leaf};
use crate::netlist::{self, Instance, Subcircuit, CAPACITOR_MODELS, MOS_MODELS, RESISTOR_MODELS};
use crate::ring;
use std::collections::BTreeMap;

// SPACINGS IN NM
const MOS_GAP: i64 = 400; // between leaf outlines in a row
const RES_GAP: i64 = 500;
const BAND_GAP: i64 = 250; // terminal end to the first strap
const STRAP: i64 = 290; // Metal2 strap height, 0.05 around Via1
const STRAP_PITCH: i64 = 500;
const WIDE_STRAP: i64 = 800; // two rows of vias from a drop
const WIDE_SPACE: i64 = 240;
const ENDCAP: i64 = 100; // Metal3 past the last via of a riser
const SIGNAL_PITCH: i64 = 1000; // beside a signal strap, a third of the sidewall coupling at 500
const VIA: i64 = 190;
const PAD: i64 = 290; // Metal1 or Metal3 around a via
const STUB: i64 = 260; // gate and head stubs
const TWO_STUBS: i64 = 1000; // half the least bar or head that takes two
const ROW_GAP: i64 = 800;
const RISER_PITCH: i64 = 600;
const CLEARANCE: i64 = 500; // array outline to the ring's Activ
const TIE_PAD: i64 = 500; // Metal2 over the ring, 0.144 um2 at least
const EXIT_GAP: i64 = 600; // ring or well edge to an exit
const EXIT_PITCH: i64 = 1800; // exits of Metal3 nets, room for a doubled drop 1 um from the next
const EXIT_PAD: i64 = 900; // two by two Via3
const EXIT_RISER: i64 = 700; // two Via3 across each strap
const GRID: i64 = 10;
const RAIL_RISER: i64 = 1200; // a Metal2 net's riser outside the ring, three vias across
const RAIL_PITCH: i64 = 2200; // room for the next riser 1 um away
const LEAST: i64 = 500; // a Metal2 pad this long, for the 0.144 um2 of M2.d

// GATE CONTACT BELOW THE ACTIV
const POLY_BAR_TOP: i64 = -110;
const POLY_BAR_BOTTOM: i64 = -410;
const GATE_CONT_TOP: i64 = -180;
const GATE_BAR_BOTTOM: i64 = -440;
const CONT_SIZE: i64 = 160;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Side {
    Up,
    Down,
    Link,
}

/// One terminal to be wired: where it leaves its leaf, and towards which band.
struct Terminal {
    net: String,
    side: Side,
    start: Rect, // metal the stub starts from
    narrow: bool, // keep the leaf's own strip width
}

struct Slot {
    leaf: String,
    nets: Vec<String>,
    model: String,
    x: i64,
    device: Option<String>, // none for a dummy
}

#[derive(Debug)]
pub struct Tiled {
    pub drawing: Drawing,
    pub ports: BTreeMap<String, Rect>, // labelled Metal2 of each port, Metal3 for a net of `metal3`
    pub metal3: Vec<String>,
    pub ring_inner: Rect,
    /// where the router may reach each port: its labelled shape, and every strap of a wide net
    pub accesses: Vec<(String, Rect, Layer)>,
}

impl Tiled {
    /// The metal of a port's labelled shape.
    pub fn port_layer(&self, net: &str) -> Layer {
        if self.metal3.iter().any(|other| other == net) {
            METAL3
        } else {
            METAL2
        }
    }
}

fn units_by_device(cell: &Subcircuit) -> BTreeMap<String, Vec<&Instance>> {
    let mut units: BTreeMap<String, Vec<&Instance>> = BTreeMap::new();
    for instance in &cell.instances {
        units.entry(instance.device().to_string()).or_default().push(instance);
    }
    units
}

/// Places the units of `cell`, the array's own netlist, in the array's pattern.
pub fn tile(spec: &ArrayCell, cell: &Subcircuit, leaves: &BTreeMap<String, Leaf>) -> Result<Tiled, String> {
    for instance in &cell.instances {
        let model = instance.model.as_str();
        if MOS_MODELS.contains(&model) {
            netlist::drawable(&instance.name, instance.microns("w").unwrap_or(0.0), instance.fingers()).map_err(|error| format!("{}: {error}", cell.name))?;
        } else if !RESISTOR_MODELS.contains(&model) && !CAPACITOR_MODELS.contains(&model) {
            return Err(format!("{}: {} is a {model}, which the tiler does not draw", cell.name, instance.name));
        }
    }
    let mut units = units_by_device(cell);
    if let Some(extra) = units.keys().find(|name| !spec.devices.contains(name)) {
        return Err(format!("{}: the netlist has {extra}, which the array does not place", cell.name));
    }
    let counts: Vec<usize> = spec.devices.iter().map(|device| units.get(device).map(Vec::len).unwrap_or(0)).collect();
    let pattern = spec.pattern(&counts)?;
    let letters: BTreeMap<char, String> = spec.devices.iter().enumerate().map(|(index, device)| ((b'A' + index as u8) as char, device.clone())).collect();
    let mut drawing = Drawing { name: cell.name.clone(), ..Default::default() };
    let rail = spec.ring.net.clone();

    // ROWS, each drawn at zero height first
    let mut straps: Vec<(String, Rect)> = Vec::new();
    let mut units_x = (i64::MAX, i64::MIN);
    let mut drawn_rows = Vec::new();
    for letters_in_row in &pattern.rows {
        let mut slots = Vec::new();
        for letter in letters_in_row {
            let device = letters.get(letter).ok_or_else(|| format!("{}: the pattern letter {letter} names no device", cell.name))?;
            let instance = units.get_mut(device).and_then(|list| if list.is_empty() { None } else { Some(list.remove(0)) }).unwrap();
            slots.push(Slot { leaf: leaf_for(instance, None).name, nets: instance.nets.clone(), model: instance.model.clone(), x: 0, device: Some(device.clone()) });
        }
        let first = cell.instances.iter().find(|i| Some(i.device()) == letters.get(&letters_in_row[0]).map(String::as_str)).unwrap();
        let dummy_fingers = MOS_MODELS.contains(&first.model.as_str()).then_some(1);
        let dummy = |instance: &Instance| Slot {
            leaf: leaf_for(instance, dummy_fingers).name,
            nets: vec![rail.clone(); instance.nets.len()],
            model: instance.model.clone(),
            x: 0,
            device: None,
        };
        if !CAPACITOR_MODELS.contains(&first.model.as_str()) {
            slots.insert(0, dummy(first));
            slots.push(dummy(first));
        }

        let gap = if MOS_MODELS.contains(&first.model.as_str()) { MOS_GAP } else { RES_GAP };
        let mut cursor = 0;
        for slot in &mut slots {
            let leaf = leaves.get(&slot.leaf).ok_or_else(|| format!("{}: leaf {} is not in leaves.pins.json", cell.name, slot.leaf))?;
            slot.x = cursor - leaf.bbox.x0;
            cursor += leaf.bbox.width() + gap;
        }
        let mut row = Drawing::default();
        let (bands, _) = draw_row(&mut row, &slots, leaves, 0, &cell.ports, &rail, &spec.metal3, &spec.wide)?;
        let low = bands.iter().map(|(_, y)| *y).chain([bounds(&row, leaves).y0]).min().unwrap();
        let high = bands.iter().map(|(net, y)| *y + strap_height(net, &spec.wide)).chain([bounds(&row, leaves).y1]).max().unwrap();
        for slot in &slots {
            let leaf = &leaves[&slot.leaf];
            units_x.0 = units_x.0.min(slot.x + leaf.bbox.x0);
            units_x.1 = units_x.1.max(slot.x + leaf.bbox.x1);
        }
        drawn_rows.push((row, bands, slots, low, high));
    }

    // ROWS STACKED, on one pitch where the devices share a centroid, so that rows of unequal
    // bands do not pull one device's centroid off the other's
    let pitch = drawn_rows.iter().map(|(_, _, _, low, high)| high - low).max().unwrap_or(0);
    let mut row_y = 0;
    let mut row_bands = Vec::new();
    let mut centres: BTreeMap<String, (i64, i64, i64)> = BTreeMap::new();
    for (mut row, bands, slots, low, high) in drawn_rows {
        let shift = row_y - low;
        row.translate(0, shift);
        drawing.shapes.extend(row.shapes);
        drawing.placements.extend(row.placements);
        for slot in &slots {
            if let Some(device) = &slot.device {
                let body = leaves[&slot.leaf].body.shifted(slot.x, shift);
                let entry = centres.entry(device.clone()).or_default();
                *entry = (entry.0 + body.center_x(), entry.1 + body.center_y(), entry.2 + 1);
            }
        }
        row_bands.push(bands.into_iter().map(|(net, y)| (net, y + shift)).collect::<Vec<_>>());
        row_y += if spec.pattern.centred() { pitch } else { high - low } + ROW_GAP;
    }
    if spec.pattern.centred() {
        check_centroids(&cell.name, &centres)?;
    }

    // RISERS for nets strapped in more than one band, on Metal3 at the left. An array with
    // Metal3 nets brings every net out of its ring instead and has no riser inside.
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    for bands in &row_bands {
        for (net, _) in bands {
            *count.entry(net.clone()).or_default() += 1;
        }
    }
    let upper = |net: &str| spec.metal3.iter().any(|other| other == net);
    let outside = !spec.metal3.is_empty();
    let risers: Vec<String> = count.iter().filter(|(net, n)| **n > 1 && **net != rail && !outside).map(|(net, _)| net.clone()).collect();
    let left = units_x.0 - RISER_PITCH * risers.len() as i64;
    for bands in &row_bands {
        for (net, y) in bands {
            let x0 = if outside { units_x.0 } else { left - PAD };
            straps.push((net.clone(), Rect::new(x0, *y, units_x.1, *y + strap_height(net, &spec.wide))));
        }
    }
    for (index, net) in risers.iter().enumerate() {
        let x = units_x.0 - RISER_PITCH * (index as i64 + 1) + PAD / 2;
        let ys: Vec<i64> = straps.iter().filter(|(n, _)| n == net).map(|(_, r)| r.center_y()).collect();
        let (low, high) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
        drawing.add(METAL3, Rect::new(x - PAD / 2, low - PAD / 2, x + PAD / 2, high + PAD / 2), Some(net));
        for y in ys {
            drawing.add(VIA2, Rect::centered(x, y, VIA, VIA), Some(net));
        }
    }

    // RING around everything drawn so far
    let mut outline = drawing.shapes.iter().map(|s| s.rect).chain(straps.iter().map(|(_, r)| *r)).fold(None, |acc: Option<Rect>, r| Some(acc.map_or(r, |a| a.union(&r)))).unwrap();
    for placement in &drawing.placements {
        outline = outline.union(&leaves[&placement.leaf].bbox.shifted(placement.x, placement.y));
    }
    let inner = outline.grown(CLEARANCE);
    let drawn_ring = ring::draw(&mut drawing, inner, spec.ring.kind, &rail);
    ring::check_closed(&drawing, &drawn_ring)?;
    let outer = inner.grown(ring::OUTER);
    for (net, rect) in straps.iter_mut() {
        if *net == rail {
            *rect = rect.union(&Rect::new(drawn_ring.center.x0 - PAD / 2, rect.y0, drawn_ring.center.x1 + PAD / 2, rect.y1));
            for x in [drawn_ring.center.x0, drawn_ring.center.x1] {
                drawing.add(VIA1, Rect::centered(x, rect.center_y(), VIA, VIA), Some(net));
            }
        }
    }

    // EXITS of the Metal3 nets: each strap runs across the ring on its side to the net's own
    // Metal4 riser outside the well, which ends on a Metal3 pad below or above the array
    let uppers: Vec<String> = spec.metal3.iter().filter(|net| count.contains_key(*net)).cloned().collect();
    let east = spec.side == ExitSide::East;
    let column = |edge: i64, index: usize, pitch: i64, width: i64| if edge == outer.x1 { edge + EXIT_GAP + pitch * index as i64 + width / 2 } else { edge - EXIT_GAP - pitch * index as i64 - width / 2 };
    let mut exits = BTreeMap::new();
    for (index, net) in uppers.iter().enumerate() {
        let x = column(if east { outer.x1 } else { outer.x0 }, index, EXIT_PITCH, EXIT_PAD);
        let ys: Vec<i64> = straps.iter().filter(|(n, _)| n == net).map(|(_, r)| r.center_y()).collect();
        let pad_y = match spec.exit_of(net) {
            Exit::Down => outer.y0 - EXIT_GAP - EXIT_PAD / 2,
            Exit::Up => outer.y1 + EXIT_GAP + EXIT_PAD / 2,
        };
        let (low, high) = (ys.iter().copied().chain([pad_y]).min().unwrap(), ys.iter().copied().chain([pad_y]).max().unwrap());
        drawing.add(METAL4, Rect::new(x - EXIT_RISER / 2, low - EXIT_RISER / 2, x + EXIT_RISER / 2, high + EXIT_RISER / 2), Some(net));
        for rect in straps.iter_mut().filter(|(n, _)| n == net).map(|(_, r)| r) {
            *rect = rect.union(&Rect::new(x - EXIT_RISER / 2, rect.y0, x + EXIT_RISER / 2, rect.y1));
            for dx in [-VIA_PITCH / 2, VIA_PITCH / 2] {
                drawing.add(VIA3, Rect::centered(x + dx, rect.center_y(), VIA, VIA), Some(net));
            }
        }
        let pad = Rect::centered(x, pad_y, EXIT_PAD, EXIT_PAD);
        drawing.add(METAL3, pad, Some(net));
        for dx in [-VIA_PITCH / 2, VIA_PITCH / 2] {
            for dy in [-VIA_PITCH / 2, VIA_PITCH / 2] {
                drawing.add(VIA3, Rect::centered(x + dx, pad_y + dy, VIA, VIA), Some(net));
            }
        }
        exits.insert(net.clone(), pad);
    }

    // RISERS OUTSIDE the ring for the Metal2 nets of such an array, wide for the rails, on the
    // side away from the exits, each the net's port
    if outside {
        let lowers: Vec<String> = count.keys().filter(|net| !upper(net)).cloned().collect();
        for (index, net) in lowers.iter().enumerate() {
            let x = column(if east { outer.x0 } else { outer.x1 }, index, RAIL_PITCH, RAIL_RISER);
            let low = straps.iter().filter(|(n, _)| n == net).map(|(_, r)| r.y0).min().unwrap();
            let high = straps.iter().filter(|(n, _)| n == net).map(|(_, r)| r.y1).max().unwrap();
            let riser = Rect::new(x - RAIL_RISER / 2, low - ENDCAP, x + RAIL_RISER / 2, high + ENDCAP);
            drawing.add(METAL3, riser, Some(net));
            for rect in straps.iter_mut().filter(|(n, _)| n == net).map(|(_, r)| r) {
                *rect = rect.union(&Rect::new(riser.x0, rect.y0, riser.x1, rect.y1));
                let rows: &[i64] = if rect.height() >= WIDE_STRAP { &[-VIA_PITCH / 2, VIA_PITCH / 2] } else { &[0] };
                for dx in [-VIA_PITCH, 0, VIA_PITCH] {
                    for dy in rows {
                        drawing.add(VIA2, Rect::centered(x + dx, rect.center_y() + dy, VIA, VIA), Some(net));
                    }
                }
            }
            exits.insert(net.clone(), riser);
        }
    }

    // STRAPS
    for (net, rect) in &straps {
        drawing.add_strap(if upper(net) { METAL3 } else { METAL2 }, *rect, net);
    }

    // RING NET, for a cell whose units give it no strap
    if !drawing.on(METAL2).any(|shape| shape.net.as_deref() == Some(rail.as_str())) {
        let x = drawn_ring.center.x0;
        let y = drawn_ring.center.center_y();
        drawing.add(VIA1, Rect::centered(x, y, VIA, VIA), Some(&rail));
        drawing.add(METAL2, Rect::centered(x, y, PAD, TIE_PAD), Some(&rail));
    }
    well_straps(&drawing, &spec.metal3)?;

    // PORT LABELS on the first strap of each port, or on a net's exit or riser
    let mut ports = BTreeMap::new();
    for port in &cell.ports {
        let (rect, pin, text) = match exits.get(port) {
            Some(exit) => (Some(*exit), METAL3_PIN, METAL3_TEXT),
            None => (drawing.on(METAL2).find(|s| s.net.as_deref() == Some(port)).map(|s| s.rect), METAL2_PIN, METAL2_TEXT),
        };
        let rect = rect.ok_or_else(|| format!("{}: the port {port} has no strap to label", cell.name))?;
        drawing.add(pin, rect, Some(port));
        drawing.labels.push(Label { layer: text, text: port.clone(), x: rect.center_x(), y: rect.center_y() });
        ports.insert(port.clone(), rect);
    }

    // ACCESSES for the router
    let metal3: Vec<String> = if outside { exits.keys().cloned().collect() } else { Vec::new() };
    let mut accesses = Vec::new();
    for (port, rect) in &ports {
        let layer = if metal3.contains(port) { METAL3 } else { METAL2 };
        if spec.wide.contains(port) && !outside {
            accesses.extend(straps.iter().filter(|(net, _)| net == port).map(|(net, strap)| (net.clone(), *strap, METAL2)));
        } else {
            accesses.push((port.clone(), *rect, layer));
        }
    }

    // ORIGIN at the lower left of the outline
    let outline = bounds(&drawing, leaves);
    drawing.translate(-outline.x0, -outline.y0);
    let ring_inner = inner.shifted(-outline.x0, -outline.y0);
    for rect in ports.values_mut() {
        *rect = rect.shifted(-outline.x0, -outline.y0);
    }
    for (_, rect, _) in accesses.iter_mut() {
        *rect = rect.shifted(-outline.x0, -outline.y0);
    }
    Ok(Tiled { drawing, ports, metal3, ring_inner, accesses })
}

/// The height of a net's strap: wide for the nets that carry the array's DC current.
pub fn strap_height(net: &str, wide: &[String]) -> i64 {
    if wide.iter().any(|other| other == net) {
        WIDE_STRAP
    } else {
        STRAP
    }
}

/// The devices of a centred pattern must share one centroid, within a grid step, as drawn.
fn check_centroids(cell: &str, centres: &BTreeMap<String, (i64, i64, i64)>) -> Result<(), String> {
    let points: Vec<(&String, f64, f64)> = centres.iter().map(|(device, (x, y, n))| (device, *x as f64 / *n as f64, *y as f64 / *n as f64)).collect();
    centroids_agree(cell, &points)
}

/// Fails unless every point lies within one grid step of the first, in both axes.
pub fn centroids_agree(cell: &str, points: &[(&String, f64, f64)]) -> Result<(), String> {
    let Some((first, x0, y0)) = points.first() else { return Ok(()) };
    for (device, x, y) in &points[1..] {
        if (x - x0).abs() > GRID as f64 || (y - y0).abs() > GRID as f64 {
            return Err(format!("{cell}: the centroid of {device} lies at ({:.3}, {:.3}) um and that of {first} at ({:.3}, {:.3}) um", x / 1000.0, y / 1000.0, x0 / 1000.0, y0 / 1000.0));
        }
    }
    Ok(())
}

/// Refuses a Metal2 strap of one of `nets` over an n-well of the drawing. A via pad is no strap.
pub fn well_straps(drawing: &Drawing, nets: &[String]) -> Result<(), String> {
    for well in drawing.on(NWELL) {
        for shape in drawing.on(METAL2).filter(|shape| shape.net.as_ref().is_some_and(|net| nets.contains(net))) {
            let r = &shape.rect;
            if r.overlaps(&well.rect) && r.width().max(r.height()) > LEAST {
                return Err(format!(
                    "{}: a Metal2 strap of {} at ({:.3}, {:.3}) um runs over the n-well of {}",
                    drawing.name,
                    shape.net.as_deref().unwrap_or(""),
                    microns(r.x0),
                    microns(r.y0),
                    well.net.as_deref().unwrap_or("")
                ));
            }
        }
    }
    Ok(())
}

/// A drawn n-well and the net that ties it, for the benches' ddnwpsub junction.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Well {
    pub net: String,
    pub area_um2: f64,
    pub perimeter_um: f64,
}

/// The n-wells that the tiler draws itself, one for each ntap ring. Each ring's well covers
/// its whole array, and the wells inside the leaves lie within it.
pub fn wells(drawing: &Drawing) -> Vec<Well> {
    drawing
        .on(NWELL)
        .map(|shape| Well {
            net: shape.net.clone().unwrap_or_default(),
            area_um2: microns(shape.rect.width()) * microns(shape.rect.height()),
            perimeter_um: 2.0 * microns(shape.rect.width() + shape.rect.height()),
        })
        .collect()
}

pub fn bounds(drawing: &Drawing, leaves: &BTreeMap<String, Leaf>) -> Rect {
    let mut outline: Option<Rect> = None;
    for shape in &drawing.shapes {
        outline = Some(outline.map_or(shape.rect, |o| o.union(&shape.rect)));
    }
    for placement in &drawing.placements {
        let rect = leaves[&placement.leaf].bbox.shifted(placement.x, placement.y);
        outline = Some(outline.map_or(rect, |o| o.union(&rect)));
    }
    outline.unwrap_or(Rect::new(0, 0, 0, 0))
}

/// Places one row and wires its terminals. Returns the y of each strap by net
/// and band, and the top of the row.
fn draw_row(drawing: &mut Drawing, slots: &[Slot], leaves: &BTreeMap<String, Leaf>, y: i64, ports: &[String], rail: &str, metal3: &[String], wide: &[String]) -> Result<(Vec<(String, i64)>, i64), String> {
    let mut terminals: Vec<Terminal> = Vec::new();
    let mut top = i64::MIN;
    let mut bottom = i64::MAX;
    for slot in slots {
        let leaf = &leaves[&slot.leaf];
        drawing.placements.push(Placement { leaf: slot.leaf.clone(), x: slot.x, y, model: slot.model.clone(), nets: slot.nets.clone(), device: slot.device.clone() });
        let at = |r: &Rect| r.shifted(slot.x, y);
        if CAPACITOR_MODELS.contains(&slot.model.as_str()) {
            cmim_plates(drawing, at(&leaf.body), &slot.nets[0], &slot.nets[1]);
        } else if MOS_MODELS.contains(&slot.model.as_str()) {
            let (drain, gate, source) = (&slot.nets[0], &slot.nets[1], &slot.nets[2]);
            for (key, net) in [("d", drain), ("s", source)] {
                for rect in leaf.terminals.get(key).ok_or_else(|| format!("leaf {} has no terminal {key}", leaf.name))? {
                    terminals.push(Terminal { net: net.clone(), side: Side::Up, start: at(rect), narrow: true });
                }
            }
            let fingers: Vec<Rect> = leaf.terminals.get("g").ok_or_else(|| format!("leaf {} has no gate", leaf.name))?.iter().map(at).collect();
            let bar = gate_contact(drawing, &fingers, y, gate);
            if slot.device.is_none() && gate == source {
                // a dummy's gate joins its own source strip below the Activ, so the row needs no
                // gate strap of the ring's net
                let strip = at(&leaf.terminals["s"][0]);
                drawing.add(METAL1, Rect::new(strip.x0, bar.y0, strip.x1, strip.y0 + 10), Some(gate));
                drawing.add(METAL1, Rect::new(strip.x0, bar.y0, bar.x1, bar.y1), Some(gate));
            } else {
                terminals.push(Terminal { net: gate.clone(), side: Side::Down, start: bar, narrow: false });
            }
        } else {
            for (key, net, side) in [("1", &slot.nets[0], Side::Down), ("2", &slot.nets[1], Side::Up)] {
                let head = at(&leaf.terminals.get(key).ok_or_else(|| format!("leaf {} has no terminal {key}", leaf.name))?[0]);
                let side = if ports.contains(net) || net == rail { side } else { Side::Link };
                terminals.push(Terminal { net: net.clone(), side, start: head, narrow: false });
            }
        }
    }
    if terminals.is_empty() {
        return Ok((Vec::new(), y));
    }
    for terminal in &terminals {
        match terminal.side {
            Side::Up => top = top.max(terminal.start.y1),
            Side::Down => bottom = bottom.min(terminal.start.y0),
            Side::Link => {}
        }
    }

    // BANDS, nets in order of first use
    // Signal nets take the bands nearest the row, then the supplies, then the ring's own net, so
    // the stubs of a signal net stay short and no stub of a quiet net runs beside them.
    let mut bands: Vec<(String, Side, i64)> = Vec::new();
    let mut up_nets: Vec<String> = Vec::new();
    let mut down_nets: Vec<String> = Vec::new();
    for terminal in &terminals {
        let list = match terminal.side {
            Side::Up => &mut up_nets,
            Side::Down => &mut down_nets,
            Side::Link => continue,
        };
        if !list.contains(&terminal.net) {
            list.push(terminal.net.clone());
        }
    }
    let quiet = |net: &String| if net == rail { 2 } else { usize::from(net == "vdd" || net == "vss") };
    up_nets.sort_by_key(quiet);
    down_nets.sort_by_key(quiet);
    let height = |net: &String| strap_height(net, wide);
    let offsets = |nets: &[String]| -> Vec<i64> {
        let mut offset = 0;
        nets.iter()
            .enumerate()
            .map(|(index, net)| {
                if index > 0 {
                    let pitch = if quiet(&nets[index - 1]) == 0 || quiet(net) == 0 { SIGNAL_PITCH } else { STRAP_PITCH };
                    // a wide strap keeps the wide lines' 0.24 um (M2.e)
                    let wider = height(&nets[index - 1]) > STRAP || height(net) > STRAP;
                    offset += height(&nets[index - 1]) + (pitch - STRAP).max(if wider { WIDE_SPACE } else { 0 });
                }
                offset
            })
            .collect()
    };
    let (up_offsets, down_offsets) = (offsets(&up_nets), offsets(&down_nets));
    for (net, offset) in up_nets.iter().zip(&up_offsets) {
        bands.push((net.clone(), Side::Up, top + BAND_GAP + offset));
    }
    for (net, offset) in down_nets.iter().zip(&down_offsets) {
        bands.push((net.clone(), Side::Down, bottom - BAND_GAP - height(net) - offset));
    }
    let row_top = top + BAND_GAP + up_offsets.last().copied().unwrap_or(0) + up_nets.last().map_or(STRAP, height);

    // STUBS AND VIAS
    for terminal in &terminals {
        if terminal.side == Side::Link {
            continue;
        }
        let strap = bands.iter().find(|(net, side, _)| *net == terminal.net && *side == terminal.side).map(|(_, _, y)| *y).unwrap();
        let center = strap + strap_height(&terminal.net, wide) / 2;
        // a wide bar or head takes two stubs, to halve the vias' resistance
        let start = terminal.start;
        if !terminal.narrow && wide.contains(&terminal.net) && start.width() >= VIA_PITCH + PAD {
            // the head of a resistor on a rail reaches its strap over its whole width, with a
            // row of vias, because a single via would drop millivolts at the rail's current
            let stub = match terminal.side {
                Side::Up => Rect::new(start.x0, start.y1 - 10, start.x1, center + PAD / 2),
                _ => Rect::new(start.x0, center - PAD / 2, start.x1, start.y0 + 10),
            };
            drawing.add(METAL1, stub, Some(&terminal.net));
            let count = (start.width() - PAD) / VIA_PITCH + 1;
            let first = start.center_x() - (count - 1) * VIA_PITCH / 2;
            for index in 0..count {
                drawing.add(VIA1, Rect::centered((first + index * VIA_PITCH).div_euclid(10) * 10 + 5, center, VIA, VIA), Some(&terminal.net));
            }
            continue;
        }
        let places = if !terminal.narrow && start.width() >= 2 * TWO_STUBS { vec![start.x0 + start.width() / 4, start.x1 - start.width() / 4] } else { vec![start.center_x()] };
        for x in places {
            let x = x.div_euclid(10) * 10;
            let width = if terminal.narrow { start.width() } else { STUB };
            let stub = match terminal.side {
                Side::Up => Rect::new(x - width / 2, start.y1 - 10, x - width / 2 + width, center),
                _ => Rect::new(x - width / 2, center, x - width / 2 + width, start.y0 + 10),
            };
            let x = if terminal.narrow { start.center_x() } else { x };
            drawing.add(METAL1, stub, Some(&terminal.net));
            // two vias on a wide strap, one above the other
            let rows: &[i64] = if wide.contains(&terminal.net) { &[-VIA_PITCH / 2, VIA_PITCH / 2] } else { &[0] };
            let reach = if rows.len() > 1 { VIA_PITCH } else { 0 };
            drawing.add(METAL1, Rect::centered(x, center, PAD, PAD + reach), Some(&terminal.net));
            for dy in rows {
                drawing.add(VIA1, Rect::centered(x, center + dy, VIA, VIA), Some(&terminal.net));
            }
            if metal3.contains(&terminal.net) {
                drawing.add(METAL2, Rect::centered(x, center, LEAST, PAD), Some(&terminal.net));
                drawing.add(VIA2, Rect::centered(x, center, VIA, VIA), Some(&terminal.net));
            }
        }
    }

    // SERIES LINKS between heads of one net
    let mut links: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
    for terminal in terminals.iter().filter(|t| t.side == Side::Link) {
        links.entry(&terminal.net).or_default().push(terminal.start);
    }
    for (net, heads) in links {
        if heads.len() != 2 || heads[0].y0 != heads[1].y0 {
            return Err(format!("the series node {net} does not join two heads on one side"));
        }
        drawing.add(METAL1, heads[0].union(&heads[1]), Some(net));
    }
    Ok((bands.into_iter().map(|(net, _, y)| (net, y)).collect(), row_top))
}

// CMIM PLATES DOWN TO METAL2, in nm from the MIM's box
const ARM_HALF: i64 = 820; // TopMetal1 is 1.64 um wide at least
const ARM_START: i64 = 1000; // inside the MIM, where the top plate always lies
const ARM_END: i64 = 1750; // past the bottom plate's 0.6 um margin, a Metal5 space and a TopVia1
const ISLAND: (i64, i64, i64) = (310, 810, 1430); // Metal5 under the TopVia1: half width, bottom, top
const TOP_VIA: (i64, i64, i64) = (210, 910, 1330);
const STACK_PAD: i64 = 380; // Metal2 to Metal4, 0.144 um2 at least
const PLUS_STACK: i64 = 1120; // centre of the stack above the MIM
const MINUS_STACK: i64 = -300; // centre of the stack in the bottom plate's margin

/// The top plate (PLUS) leaves the MIM on a TopMetal1 arm to a TopVia1 on a Metal5 island, and
/// both plates then drop to a Metal2 pad through Via4, Via3 and Via2.
fn cmim_plates(drawing: &mut Drawing, mim: Rect, plus: &str, minus: &str) {
    let x = mim.center_x();
    let top = mim.y1;
    drawing.add(TOPMETAL1, Rect::new(x - ARM_HALF, top - ARM_START, x + ARM_HALF, top + ARM_END), Some(plus));
    drawing.add(METAL5, Rect::new(x - ISLAND.0, top + ISLAND.1, x + ISLAND.0, top + ISLAND.2), Some(plus));
    drawing.add(TOPVIA1, Rect::new(x - TOP_VIA.0, top + TOP_VIA.1, x + TOP_VIA.0, top + TOP_VIA.2), Some(plus));
    for (net, y) in [(plus, top + PLUS_STACK), (minus, mim.y0 + MINUS_STACK)] {
        for (via, metal) in [(VIA4, METAL4), (VIA3, METAL3), (VIA2, METAL2)] {
            drawing.add(via, Rect::centered(x, y, VIA, VIA), Some(net));
            drawing.add(metal, Rect::centered(x, y, STACK_PAD, STACK_PAD), Some(net));
        }
    }
}

/// Joins the gate fingers below the Activ with a poly bar, contacts it and
/// covers it in Metal1. Returns the Metal1 bar.
fn gate_contact(drawing: &mut Drawing, fingers: &[Rect], y: i64, net: &str) -> Rect {
    let first = fingers.iter().map(|f| f.center_x()).min().unwrap();
    let last = fingers.iter().map(|f| f.center_x()).max().unwrap();
    let cont_bottom = y + GATE_CONT_TOP - CONT_SIZE;
    for finger in fingers {
        drawing.add(CONT, Rect::centered(finger.center_x(), cont_bottom + CONT_SIZE / 2, CONT_SIZE, CONT_SIZE), Some(net));
    }
    let poly = Rect::new(first - CONT_SIZE / 2 - 70, y + POLY_BAR_BOTTOM, last - CONT_SIZE / 2 + CONT_SIZE + 70, y + POLY_BAR_TOP);
    drawing.add(GATPOLY, poly, Some(net));
    let bar = Rect::new(first - CONT_SIZE / 2 - 50, y + GATE_BAR_BOTTOM, last - CONT_SIZE / 2 + CONT_SIZE + 50, y + GATE_CONT_TOP);
    drawing.add(METAL1, bar, Some(net));
    bar
}
