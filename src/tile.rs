use crate::arrays::ArrayCell;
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
const SIGNAL_PITCH: i64 = 1000; // beside a signal strap, a third of the sidewall coupling at 500
const VIA: i64 = 190;
const PAD: i64 = 290; // Metal1 or Metal3 around a via
const STUB: i64 = 260; // gate and head stubs
const ROW_GAP: i64 = 800;
const RISER_PITCH: i64 = 600;
const CLEARANCE: i64 = 500; // array outline to the ring's Activ
const TIE_PAD: i64 = 500; // Metal2 over the ring, 0.144 um2 at least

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
}

#[derive(Debug)]
pub struct Tiled {
    pub drawing: Drawing,
    pub ports: BTreeMap<String, Rect>, // labelled Metal2 of each port
    pub ring_inner: Rect,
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

    // ROWS
    let mut row_y = 0;
    let mut straps: Vec<(String, Rect)> = Vec::new();
    let mut units_x = (i64::MAX, i64::MIN);
    let mut row_bands = Vec::new();
    for letters_in_row in &pattern.rows {
        let mut slots = Vec::new();
        for letter in letters_in_row {
            let device = letters.get(letter).ok_or_else(|| format!("{}: the pattern letter {letter} names no device", cell.name))?;
            let instance = units.get_mut(device).and_then(|list| if list.is_empty() { None } else { Some(list.remove(0)) }).unwrap();
            slots.push(Slot { leaf: leaf_for(instance, None).name, nets: instance.nets.clone(), model: instance.model.clone(), x: 0 });
        }
        let first = cell.instances.iter().find(|i| Some(i.device()) == letters.get(&letters_in_row[0]).map(String::as_str)).unwrap();
        let dummy_fingers = MOS_MODELS.contains(&first.model.as_str()).then_some(1);
        let dummy = |instance: &Instance| Slot {
            leaf: leaf_for(instance, dummy_fingers).name,
            nets: vec![rail.clone(); instance.nets.len()],
            model: instance.model.clone(),
            x: 0,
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
        let (bands, _) = draw_row(&mut row, &slots, leaves, 0, &cell.ports, &rail)?;
        let low = bands.iter().map(|(_, y)| *y).chain([bounds(&row, leaves).y0]).min().unwrap();
        let high = bands.iter().map(|(_, y)| *y + STRAP).chain([bounds(&row, leaves).y1]).max().unwrap();
        let shift = row_y - low;
        row.translate(0, shift);
        drawing.shapes.extend(row.shapes);
        drawing.placements.extend(row.placements);
        for slot in &slots {
            let leaf = &leaves[&slot.leaf];
            units_x.0 = units_x.0.min(slot.x + leaf.bbox.x0);
            units_x.1 = units_x.1.max(slot.x + leaf.bbox.x1);
        }
        row_bands.push(bands.into_iter().map(|(net, y)| (net, y + shift)).collect::<Vec<_>>());
        row_y = high + shift + ROW_GAP;
    }

    // RISERS for nets strapped in more than one band
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    for bands in &row_bands {
        for (net, _) in bands {
            *count.entry(net.clone()).or_default() += 1;
        }
    }
    let risers: Vec<String> = count.iter().filter(|(net, n)| **n > 1 && **net != rail).map(|(net, _)| net.clone()).collect();
    let left = units_x.0 - RISER_PITCH * risers.len() as i64;
    for bands in &row_bands {
        for (net, y) in bands {
            straps.push((net.clone(), Rect::new(left - PAD, *y, units_x.1, *y + STRAP)));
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

    // STRAPS, the ring's own net reaching across to the ring
    for (net, rect) in &straps {
        let mut rect = *rect;
        if *net == rail {
            rect = Rect::new(drawn_ring.center.x0 - PAD / 2, rect.y0, drawn_ring.center.x1 + PAD / 2, rect.y1);
            for x in [drawn_ring.center.x0, drawn_ring.center.x1] {
                drawing.add(VIA1, Rect::centered(x, rect.center_y(), VIA, VIA), Some(net));
            }
        }
        drawing.add(METAL2, rect, Some(net));
    }

    // RING NET, for a cell whose units give it no strap
    if !drawing.on(METAL2).any(|shape| shape.net.as_deref() == Some(rail.as_str())) {
        let x = drawn_ring.center.x0;
        let y = drawn_ring.center.center_y();
        drawing.add(VIA1, Rect::centered(x, y, VIA, VIA), Some(&rail));
        drawing.add(METAL2, Rect::centered(x, y, PAD, TIE_PAD), Some(&rail));
    }

    // PORT LABELS on the first strap of each port
    let mut ports = BTreeMap::new();
    for port in &cell.ports {
        let rect = drawing.on(METAL2).find(|s| s.net.as_deref() == Some(port)).map(|s| s.rect);
        let rect = rect.ok_or_else(|| format!("{}: the port {port} has no strap to label", cell.name))?;
        drawing.add(METAL2_PIN, rect, Some(port));
        drawing.labels.push(Label { layer: METAL2_TEXT, text: port.clone(), x: rect.center_x(), y: rect.center_y() });
        ports.insert(port.clone(), rect);
    }

    // ORIGIN at the lower left of the outline
    let outline = bounds(&drawing, leaves);
    drawing.translate(-outline.x0, -outline.y0);
    let ring_inner = inner.shifted(-outline.x0, -outline.y0);
    for rect in ports.values_mut() {
        *rect = rect.shifted(-outline.x0, -outline.y0);
    }
    Ok(Tiled { drawing, ports, ring_inner })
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
fn draw_row(drawing: &mut Drawing, slots: &[Slot], leaves: &BTreeMap<String, Leaf>, y: i64, ports: &[String], rail: &str) -> Result<(Vec<(String, i64)>, i64), String> {
    let mut terminals: Vec<Terminal> = Vec::new();
    let mut top = i64::MIN;
    let mut bottom = i64::MAX;
    for slot in slots {
        let leaf = &leaves[&slot.leaf];
        drawing.placements.push(Placement { leaf: slot.leaf.clone(), x: slot.x, y, model: slot.model.clone(), nets: slot.nets.clone() });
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
            terminals.push(Terminal { net: gate.clone(), side: Side::Down, start: bar, narrow: false });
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
    let offsets = |nets: &[String]| -> Vec<i64> {
        let mut offset = 0;
        nets.iter()
            .enumerate()
            .map(|(index, net)| {
                if index > 0 {
                    offset += if quiet(&nets[index - 1]) == 0 || quiet(net) == 0 { SIGNAL_PITCH } else { STRAP_PITCH };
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
        bands.push((net.clone(), Side::Down, bottom - BAND_GAP - STRAP - offset));
    }
    let row_top = top + BAND_GAP + up_offsets.last().copied().unwrap_or(0) + STRAP;

    // STUBS AND VIAS
    for terminal in &terminals {
        if terminal.side == Side::Link {
            continue;
        }
        let strap = bands.iter().find(|(net, side, _)| *net == terminal.net && *side == terminal.side).map(|(_, _, y)| *y).unwrap();
        let center = strap + STRAP / 2;
        let x = terminal.start.center_x();
        let width = if terminal.narrow { terminal.start.width() } else { STUB };
        let stub = match terminal.side {
            Side::Up => Rect::new(x - width / 2, terminal.start.y1 - 10, x - width / 2 + width, center),
            _ => Rect::new(x - width / 2, center, x - width / 2 + width, terminal.start.y0 + 10),
        };
        drawing.add(METAL1, stub, Some(&terminal.net));
        drawing.add(METAL1, Rect::centered(x, center, PAD, PAD), Some(&terminal.net));
        drawing.add(VIA1, Rect::centered(x, center, VIA, VIA), Some(&terminal.net));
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
