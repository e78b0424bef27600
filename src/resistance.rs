use crate::extracted::{self, Cell};
use crate::geometry::*;
use crate::leaves::Leaf;
use crate::netlist::{Subcircuit, CAPACITOR_MODELS, MOS_MODELS, RESISTOR_MODELS};
use crate::parasitics::{Branch, NetResistance, Resistances};
use crate::route::Routed;
use std::collections::{BTreeMap, BTreeSet};

// THE NETWORK

/// A resistor network on numbered nodes, held as the conductance between each joined pair.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Network {
    links: Vec<BTreeMap<usize, f64>>,
}

impl Network {
    pub fn new(nodes: usize) -> Network {
        Network { links: vec![BTreeMap::new(); nodes] }
    }

    pub fn nodes(&self) -> usize {
        self.links.len()
    }

    /// A resistor of `ohms` between two nodes; one from a node to itself is left out.
    pub fn add(&mut self, a: usize, b: usize, ohms: f64) {
        if a == b {
            return;
        }
        *self.links[a].entry(b).or_default() += 1.0 / ohms;
        *self.links[b].entry(a).or_default() += 1.0 / ohms;
    }

    /// Kron reduction onto groups of nodes, each group shorted into one node: the conductance
    /// in siemens between each pair of groups that the network joins, as (i, j, siemens) with
    /// i < j. The other nodes are eliminated one at a time, the node of fewest neighbours first.
    pub fn reduce(&self, groups: &[Vec<usize>]) -> Result<Vec<(usize, usize, f64)>, String> {
        let kept = groups.len();
        let mut index: Vec<Option<usize>> = vec![None; self.links.len()];
        for (group, nodes) in groups.iter().enumerate() {
            for &node in nodes {
                if node >= self.links.len() {
                    return Err(format!("node {node} is not in a network of {} nodes", self.links.len()));
                }
                match index[node] {
                    Some(other) if other != group => return Err(format!("node {node} lies in groups {other} and {group}")),
                    _ => index[node] = Some(group),
                }
            }
        }
        let mut next = kept;
        for slot in index.iter_mut().filter(|slot| slot.is_none()) {
            *slot = Some(next);
            next += 1;
        }
        let index: Vec<usize> = index.into_iter().flatten().collect();
        let mut links: Vec<BTreeMap<usize, f64>> = vec![BTreeMap::new(); next];
        for (node, list) in self.links.iter().enumerate() {
            for (&other, &siemens) in list {
                let (a, b) = (index[node], index[other]);
                if a != b {
                    *links[a].entry(b).or_default() += siemens;
                }
            }
        }

        // ELIMINATION, fewest neighbours first and the lower number of equal ones
        let mut queue: BTreeSet<(usize, usize)> = (kept..next).map(|node| (links[node].len(), node)).collect();
        while let Some((_, node)) = queue.pop_first() {
            let around: Vec<(usize, f64)> = std::mem::take(&mut links[node]).into_iter().collect();
            let total: f64 = around.iter().map(|(_, siemens)| siemens).sum();
            for &(other, _) in &around {
                if other >= kept {
                    queue.remove(&(links[other].len(), other));
                }
                links[other].remove(&node);
            }
            for (first, &(a, ga)) in around.iter().enumerate() {
                for &(b, gb) in &around[first + 1..] {
                    let siemens = ga * gb / total;
                    *links[a].entry(b).or_default() += siemens;
                    *links[b].entry(a).or_default() += siemens;
                }
            }
            for &(other, _) in &around {
                if other >= kept {
                    queue.insert((links[other].len(), other));
                }
            }
        }
        let mut pairs = Vec::new();
        for (a, list) in links.iter().enumerate().take(kept) {
            for (&b, &siemens) in list.range(a + 1..kept) {
                if siemens > 0.0 {
                    pairs.push((a, b, siemens));
                }
            }
        }
        Ok(pairs)
    }

    /// The resistance between two groups of nodes, each group shorted and the rest floating.
    pub fn between(&self, a: &[usize], b: &[usize]) -> Result<f64, String> {
        if a.is_empty() || b.is_empty() {
            return Err("a resistance to an empty group of nodes".into());
        }
        let pairs = self.reduce(&[a.to_vec(), b.to_vec()])?;
        match pairs.first() {
            Some((0, 1, siemens)) => Ok(1.0 / siemens),
            _ => Err("the two groups are not joined".into()),
        }
    }
}

// THE GRAPH OF A NET'S SHAPES

/// One shape of a net. An ideal piece is one node however large it is: a device's pin, poly and
/// diffusion (which the kit's rules give no sheet resistance), or a strap taken as ideal.
#[derive(Clone, Debug, PartialEq)]
pub struct Piece {
    pub layer: Layer,
    pub rect: Rect,
    pub ideal: bool,
}

/// The conducting planes, bottom up.
fn plane(layer: Layer) -> Option<usize> {
    Some(match layer {
        ACTIV => 0,
        GATPOLY => 1,
        METAL1 => 2,
        METAL2 => 3,
        METAL3 => 4,
        METAL4 => 5,
        METAL5 => 6,
        TOPMETAL1 => 7,
        _ => return None,
    })
}

/// A cut layer's planes below and above, and the gap up to which Magic reads its cuts as one
/// contact (its CIF input merges cuts grown by half that gap).
fn cut(layer: Layer) -> Option<(&'static [usize], usize, i64)> {
    Some(match layer {
        CONT => (&[0, 1], 2, 170),
        VIA1 => (&[2], 3, 220),
        VIA2 => (&[3], 4, 220),
        VIA3 => (&[4], 5, 220),
        VIA4 => (&[5], 6, 220),
        TOPVIA1 => (&[6], 7, 420),
        _ => return None,
    })
}

/// The cuts that Magic counts in one drawn cut: as many squares of the layer's cut size and
/// space as fit each way, so a bar contact (a resistor's head) counts as several.
fn squares(layer: Layer, rect: &Rect) -> usize {
    let (size, space) = match layer {
        CONT => (160, 180),
        TOPVIA1 => (420, 420),
        _ => (190, 220),
    };
    let fit = |length: i64| if length < size { 1 } else { ((length - size) / (size + space) + 1) as usize };
    fit(rect.width()) * fit(rect.height())
}

/// True for the layers that the graph reads.
pub fn conducts(layer: Layer) -> bool {
    plane(layer).is_some() || cut(layer).is_some()
}

/// A net's resistor network, with the node of each ideal piece and of each probe.
#[derive(Clone, Debug)]
pub struct Graph {
    pub network: Network,
    pub pieces: Vec<Option<usize>>,
    pub probes: Vec<usize>,
}

struct Builder {
    parent: Vec<usize>,
    resistors: Vec<(usize, usize, f64)>,
    marks: Vec<Vec<(i64, usize)>>,
    own: Vec<Option<usize>>,
}

impl Builder {
    fn fresh(&mut self) -> usize {
        self.parent.push(self.parent.len());
        self.parent.len() - 1
    }

    fn find(&mut self, node: usize) -> usize {
        let mut root = node;
        while self.parent[root] != root {
            root = self.parent[root];
        }
        let mut at = node;
        while self.parent[at] != root {
            let up = self.parent[at];
            self.parent[at] = root;
            at = up;
        }
        root
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.parent[a.max(b)] = a.min(b);
        }
    }

    /// A node on a piece at (x, y): the piece's own node if it is ideal, else a new node at the
    /// point's place along the piece's length.
    fn mark(&mut self, piece: usize, rect: &Rect, x: i64, y: i64) -> usize {
        if let Some(node) = self.own[piece] {
            return node;
        }
        let node = self.fresh();
        let along = if rect.width() >= rect.height() { x.clamp(rect.x0, rect.x1) } else { y.clamp(rect.y0, rect.y1) };
        self.marks[piece].push((along, node));
        node
    }
}

/// Pairs of indices into `rects` that touch, found by a sweep along x.
fn touching(rects: &[(usize, Rect)]) -> Vec<(usize, usize)> {
    let mut order: Vec<&(usize, Rect)> = rects.iter().collect();
    order.sort_by_key(|(index, rect)| (rect.x0, *index));
    let mut pairs = Vec::new();
    for (at, (a, first)) in order.iter().enumerate() {
        for (b, second) in order[at + 1..].iter().take_while(|(_, second)| second.x0 <= first.x1) {
            if first.touches(second) {
                pairs.push((*a.min(b), *a.max(b)));
            }
        }
    }
    pairs.sort();
    pairs
}

/// The resistor graph of one net's pieces. On each piece that is not ideal, a node sits at each
/// place where something joins it: another piece of its plane that it touches, a cut, a probe.
/// Neighbouring nodes along the piece's longer side are joined by sheet × distance / width. The
/// cuts of one layer that Magic reads as one contact are one resistor, a cut's value over their
/// count. A probe (layer, x, y) is a node on every piece of that layer under the point.
pub fn graph(pieces: &[Piece], probes: &[(Layer, i64, i64)], values: &Resistances) -> Result<Graph, String> {
    let mut builder = Builder { parent: Vec::new(), resistors: Vec::new(), marks: vec![Vec::new(); pieces.len()], own: vec![None; pieces.len()] };
    let mut planes: Vec<Vec<(usize, Rect)>> = vec![Vec::new(); 8];
    let mut cuts: BTreeMap<Layer, Vec<(usize, Rect)>> = BTreeMap::new();
    for (index, piece) in pieces.iter().enumerate() {
        if piece.rect.width() <= 0 || piece.rect.height() <= 0 {
            continue;
        }
        if let Some(level) = plane(piece.layer) {
            if piece.ideal || level < 2 {
                builder.own[index] = Some(builder.fresh());
            }
            planes[level].push((index, piece.rect));
        } else if cut(piece.layer).is_some() {
            cuts.entry(piece.layer).or_default().push((index, piece.rect));
        } else {
            return Err(format!("the layer {}/{} neither conducts nor joins two conductors", piece.layer.0, piece.layer.1));
        }
    }

    // TOUCHING PIECES of a plane, joined at the middle of what they share
    for list in &planes {
        let rects: BTreeMap<usize, Rect> = list.iter().copied().collect();
        for (a, b) in touching(list) {
            let (ra, rb) = (rects[&a], rects[&b]);
            let (x, y) = ((ra.x0.max(rb.x0) + ra.x1.min(rb.x1)) / 2, (ra.y0.max(rb.y0) + ra.y1.min(rb.y1)) / 2);
            let first = builder.mark(a, &ra, x, y);
            let second = builder.mark(b, &rb, x, y);
            builder.join(first, second);
        }
    }

    // CUTS, one resistor for each contact that Magic reads
    for (layer, list) in &cuts {
        let (below, above, gap) = cut(*layer).unwrap();
        let grown: Vec<(usize, Rect)> = list.iter().map(|(index, rect)| (*index, rect.grown(gap / 2))).collect();
        let mut groups: BTreeMap<usize, usize> = list.iter().map(|(index, _)| (*index, *index)).collect();
        fn root(groups: &BTreeMap<usize, usize>, mut at: usize) -> usize {
            while groups[&at] != at {
                at = groups[&at];
            }
            at
        }
        for (a, b) in touching(&grown) {
            let (ra, rb) = (root(&groups, a), root(&groups, b));
            if ra != rb {
                groups.insert(ra.max(rb), ra.min(rb));
            }
        }
        let mut contacts: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
        for (index, rect) in list {
            contacts.entry(root(&groups, *index)).or_default().push(*rect);
        }
        for rects in contacts.values() {
            let outline = rects.iter().skip(1).fold(rects[0], |acc, rect| acc.union(rect));
            let (x, y) = (outline.center_x(), outline.center_y());
            let on = |level: usize| -> Vec<(usize, Rect)> { planes[level].iter().filter(|(_, piece)| rects.iter().any(|cut| cut.overlaps(piece))).copied().collect() };
            let lower: Vec<(usize, Rect, usize)> = below.iter().flat_map(|&level| on(level).into_iter().map(move |(index, rect)| (index, rect, level))).collect();
            let upper = on(above);
            if lower.is_empty() || upper.is_empty() {
                continue;
            }
            let count: usize = rects.iter().map(|rect| squares(*layer, rect)).sum();
            let ohms = values.cut(*layer, lower.iter().any(|(_, _, level)| *level == 1))? / count as f64;
            let mut ends = [None, None];
            for (end, side) in [(0, lower.iter().map(|(index, rect, _)| (*index, *rect)).collect::<Vec<_>>()), (1, upper)] {
                for (index, rect) in side {
                    let node = builder.mark(index, &rect, x, y);
                    match ends[end] {
                        Some(first) => builder.join(first, node),
                        None => ends[end] = Some(node),
                    }
                }
            }
            builder.resistors.push((ends[0].unwrap(), ends[1].unwrap(), ohms));
        }
    }

    // PROBES
    let mut probe_nodes = Vec::new();
    for (layer, x, y) in probes {
        let level = plane(*layer).ok_or_else(|| format!("a probe on the layer {}/{}, which does not conduct", layer.0, layer.1))?;
        let point = Rect::new(*x, *y, *x, *y);
        let mut found = None;
        for (index, rect) in planes[level].clone() {
            if rect.contains(&point) {
                let node = builder.mark(index, &rect, *x, *y);
                match found {
                    Some(first) => builder.join(first, node),
                    None => found = Some(node),
                }
            }
        }
        probe_nodes.push(found.ok_or_else(|| format!("the point ({:.3}, {:.3}) um on layer {}/{} lies on no shape of the net", microns(*x), microns(*y), layer.0, layer.1))?);
    }

    // ALONG EACH PIECE
    for (index, piece) in pieces.iter().enumerate() {
        let mut marks = std::mem::take(&mut builder.marks[index]);
        if marks.len() < 2 {
            continue;
        }
        marks.sort();
        let sheet = values.sheet(piece.layer)?;
        let width = piece.rect.width().min(piece.rect.height()) as f64;
        for pair in marks.windows(2) {
            let ((from, a), (to, b)) = (pair[0], pair[1]);
            if from == to {
                builder.join(a, b);
            } else {
                builder.resistors.push((a, b, sheet * (to - from) as f64 / width));
            }
        }
    }

    // NODES NUMBERED from 0, in the order of their roots
    let mut number: BTreeMap<usize, usize> = BTreeMap::new();
    for node in 0..builder.parent.len() {
        let root = builder.find(node);
        let next = number.len();
        number.entry(root).or_insert(next);
    }
    let mut network = Network::new(number.len());
    let resistors = std::mem::take(&mut builder.resistors);
    for (a, b, ohms) in resistors {
        let (a, b) = (number[&builder.find(a)], number[&builder.find(b)]);
        network.add(a, b, ohms);
    }
    let own = builder.own.clone();
    let pieces = own.into_iter().map(|node| node.map(|node| number[&builder.find(node)])).collect();
    let probes = probe_nodes.into_iter().map(|node| number[&builder.find(node)]).collect();
    Ok(Graph { network, pieces, probes })
}

// THE TREE OF EACH NET

/// An array as placed in the core: its drawing moved to its place, and its drawn length.
#[derive(Clone, Debug)]
pub struct Placed {
    pub name: String,
    pub drawing: Drawing,
    pub length_um: f64,
}

/// The leaf terminals of a placed unit, in the netlist's order of its nets, with the layer of
/// their pins.
fn terminals(model: &str) -> Result<&'static [(&'static str, usize, Layer)], String> {
    if MOS_MODELS.contains(&model) {
        Ok(&[("d", 0, METAL1), ("g", 1, GATPOLY), ("s", 2, METAL1)])
    } else if RESISTOR_MODELS.contains(&model) {
        Ok(&[("1", 0, METAL1), ("2", 1, METAL1)])
    } else if CAPACITOR_MODELS.contains(&model) {
        Ok(&[("1", 0, TOPMETAL1), ("2", 1, METAL5)])
    } else {
        Err(format!("a {model} unit, whose terminals the resistance estimate does not know"))
    }
}

/// A pin of a unit: the device (none for a dummy), the terminal, and its pieces, the first of
/// which is the terminal itself.
struct Pin {
    device: Option<String>,
    terminal: &'static str,
    pieces: Vec<Piece>,
}

/// The pins of every unit of a drawing on `net`. The Metal1 of a MOS drain or source, or of a
/// resistor's head, reaches the terminal through the leaf's own contacts (`cuts`, each leaf's Cont
/// in its own coordinates): the diffusion below it, or the head's poly, each as one node. A gate's
/// poly and a capacitor's plates are the terminal itself.
fn pins(drawing: &Drawing, leaves: &BTreeMap<String, Leaf>, cuts: &BTreeMap<String, Vec<Rect>>, net: &str) -> Result<Vec<Pin>, String> {
    let mut list = Vec::new();
    for placement in &drawing.placements {
        let leaf = leaves.get(&placement.leaf).ok_or_else(|| format!("{}: leaf {} is not in the leaves' pins", drawing.name, placement.leaf))?;
        for (terminal, index, layer) in terminals(&placement.model)? {
            if placement.nets.get(*index).map(String::as_str) != Some(net) {
                continue;
            }
            let rects = leaf.terminals.get(*terminal).ok_or_else(|| format!("leaf {} has no terminal {terminal}", leaf.name))?;
            for rect in rects {
                let at = rect.shifted(placement.x, placement.y);
                if *layer != METAL1 {
                    list.push(Pin { device: placement.device.clone(), terminal, pieces: vec![Piece { layer: *layer, rect: at, ideal: true }] });
                    continue;
                }
                let below = if MOS_MODELS.contains(&placement.model.as_str()) { ACTIV } else { GATPOLY };
                let mut pieces = vec![Piece { layer: below, rect: at, ideal: true }, Piece { layer: METAL1, rect: at, ideal: false }];
                let leaf_cuts = cuts.get(&leaf.name).ok_or_else(|| format!("leaf {} has no contacts in the leaves' GDS", leaf.name))?;
                pieces.extend(leaf_cuts.iter().filter(|cut| cut.overlaps(rect)).map(|cut| Piece { layer: CONT, rect: cut.shifted(placement.x, placement.y), ideal: false }));
                if pieces.len() == 2 {
                    return Err(format!("leaf {}: no contact under the pin {terminal} at ({:.3}, {:.3}) um", leaf.name, microns(rect.x0), microns(rect.y0)));
                }
                list.push(Pin { device: placement.device.clone(), terminal, pieces });
            }
        }
    }
    Ok(list)
}

/// The shapes of a drawing on `net` that the graph reads, and whether each is a strap.
fn shapes_on<'a>(drawing: &'a Drawing, net: &'a str) -> impl Iterator<Item = &'a Shape> {
    drawing.shapes.iter().filter(move |shape| shape.net.as_deref() == Some(net) && conducts(shape.layer))
}

fn significant(value: f64) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let scale = 10f64.powi(5 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

/// The tree of every routed net that a unit's terminal touches. `ports` gives the place of each
/// of the core's port labels. An array whose branch the route does not reach fails.
pub fn trees(arrays: &[Placed], routes: &[Routed], ports: &BTreeMap<String, (i64, i64)>, leaves: &BTreeMap<String, Leaf>, cuts: &BTreeMap<String, Vec<Rect>>, values: &Resistances) -> Result<BTreeMap<String, NetResistance>, String> {
    let mut nets = BTreeSet::new();
    for array in arrays {
        for placement in array.drawing.placements.iter().filter(|placement| placement.device.is_some()) {
            for (_, index, _) in terminals(&placement.model)? {
                nets.extend(placement.nets.get(*index).cloned());
            }
        }
    }
    let mut trees = BTreeMap::new();
    for route in routes.iter().filter(|route| nets.contains(&route.net)) {
        trees.insert(route.net.clone(), tree(arrays, route, ports.get(&route.net).copied(), leaves, cuts, values)?);
    }
    Ok(trees)
}

/// The tree of one routed net.
pub fn tree(arrays: &[Placed], route: &Routed, port: Option<(i64, i64)>, leaves: &BTreeMap<String, Leaf>, cuts: &BTreeMap<String, Vec<Rect>>, values: &Resistances) -> Result<NetResistance, String> {
    let net = route.net.as_str();
    let mut wires: Vec<Piece> = route.drops.iter().map(|rect| Piece { layer: METAL3, rect: *rect, ideal: false }).collect();
    wires.push(Piece { layer: METAL4, rect: route.trunk, ideal: false });
    let vias: Vec<Piece> = route.vias.iter().map(|(layer, rect)| Piece { layer: *layer, rect: *rect, ideal: false }).collect();

    // ACCESS POINTS of each array: where a route via lands on its metal, or a route wire meets it
    let mut accesses: Vec<Vec<(Layer, i64, i64)>> = Vec::new();
    let mut touched: Vec<Vec<Piece>> = Vec::new();
    for array in arrays {
        let mut points = Vec::new();
        let mut pieces = Vec::new();
        for shape in shapes_on(&array.drawing, net).filter(|shape| plane(shape.layer).is_some_and(|level| level >= 2)) {
            let level = plane(shape.layer).unwrap();
            let mut meets = false;
            for via in &vias {
                let (below, above, _) = cut(via.layer).unwrap();
                if (below.contains(&level) || above == level) && via.rect.overlaps(&shape.rect) {
                    points.push((shape.layer, via.rect.center_x(), via.rect.center_y()));
                    meets = true;
                }
            }
            for wire in wires.iter().filter(|wire| wire.layer == shape.layer && wire.rect.touches(&shape.rect)) {
                let (a, b) = (wire.rect, shape.rect);
                points.push((shape.layer, (a.x0.max(b.x0) + a.x1.min(b.x1)) / 2, (a.y0.max(b.y0) + a.y1.min(b.y1)) / 2));
                meets = true;
            }
            if meets {
                pieces.push(Piece { layer: shape.layer, rect: shape.rect, ideal: true });
            }
        }
        points.sort();
        points.dedup();
        accesses.push(points);
        touched.push(pieces);
    }

    // THE ROUTE, each array's metal that it meets shorted into the array's node
    let mut pieces: Vec<Piece> = wires.iter().chain(&vias).cloned().collect();
    let mut owner: Vec<Option<usize>> = vec![None; pieces.len()];
    for (index, list) in touched.iter().enumerate() {
        pieces.extend(list.iter().cloned());
        owner.extend(std::iter::repeat_n(Some(index), list.len()));
    }
    let probes: Vec<(Layer, i64, i64)> = port.map(|(x, y)| (METAL3, x, y)).into_iter().collect();
    let routed = graph(&pieces, &probes, values).map_err(|error| format!("the route of {net}: {error}"))?;
    let reached: Vec<usize> = (0..arrays.len()).filter(|index| !touched[*index].is_empty()).collect();
    let mut groups: Vec<Vec<usize>> = reached.iter().map(|index| (0..pieces.len()).filter(|piece| owner[*piece] == Some(*index)).filter_map(|piece| routed.pieces[piece]).collect()).collect();
    let mut names: Vec<String> = reached.iter().map(|index| arrays[*index].name.clone()).collect();
    if let Some(node) = routed.probes.first() {
        groups.push(vec![*node]);
        names.push("port".to_string());
    }
    let mut route_pairs = Vec::new();
    for (a, b, siemens) in routed.network.reduce(&groups)? {
        let (first, second) = if names[a] < names[b] { (&names[a], &names[b]) } else { (&names[b], &names[a]) };
        route_pairs.push((first.clone(), second.clone(), significant(1.0 / siemens)));
    }
    route_pairs.sort_by(|x, y| (&x.0, &x.1).cmp(&(&y.0, &y.1)));
    let mut joined: BTreeSet<&String> = route_pairs.iter().flat_map(|(a, b, _)| [a, b]).collect();
    if names.len() == 1 {
        joined.insert(&names[0]);
    }

    // BRANCHES, each device terminal's pins to its array's access points
    let mut branches = Vec::new();
    for (index, array) in arrays.iter().enumerate() {
        let found = pins(&array.drawing, leaves, cuts, net)?;
        let mut kinds: Vec<(String, &'static str)> = found.iter().filter_map(|pin| pin.device.clone().map(|device| (device, pin.terminal))).collect();
        kinds.sort();
        kinds.dedup();
        if kinds.is_empty() {
            continue;
        }
        if accesses[index].is_empty() || !joined.contains(&array.name) {
            return Err(format!("{}: the route of {net} does not reach the array, where {} {} lies on it", array.name, kinds[0].0, kinds[0].1));
        }
        let shapes: Vec<&Shape> = shapes_on(&array.drawing, net).collect();
        let mut full = Vec::new();
        let mut ideal = Vec::new();
        for shape in &shapes {
            full.push(Piece { layer: shape.layer, rect: shape.rect, ideal: false });
            ideal.push(Piece { layer: shape.layer, rect: shape.rect, ideal: shape.strap });
        }
        let mut terminal_pieces = Vec::new();
        for pin in &found {
            terminal_pieces.push(full.len());
            full.extend(pin.pieces.iter().cloned());
            ideal.extend(pin.pieces.iter().cloned());
        }
        let drawn = graph(&full, &accesses[index], values).map_err(|error| format!("{} on {net}: {error}", array.name))?;
        let stubs = graph(&ideal, &accesses[index], values).map_err(|error| format!("{} on {net}: {error}", array.name))?;
        let straps: Vec<usize> = shapes.iter().enumerate().filter(|(_, shape)| shape.strap).filter_map(|(at, _)| stubs.pieces[at]).collect();
        for (device, terminal) in kinds {
            let own: Vec<usize> = found.iter().zip(&terminal_pieces).filter(|(pin, _)| pin.device.as_deref() == Some(device.as_str()) && pin.terminal == terminal).map(|(_, piece)| *piece).collect();
            let path = |graph: &Graph, extra: &[usize]| -> Result<f64, String> {
                let from: Vec<usize> = own.iter().filter_map(|piece| graph.pieces[*piece]).collect();
                let to: Vec<usize> = graph.probes.iter().chain(extra).copied().collect::<BTreeSet<usize>>().into_iter().collect();
                graph.network.between(&from, &to).map_err(|error| format!("{} on {net}: {device} {terminal} to the access points: {error}", array.name))
            };
            let whole = path(&drawn, &[])?;
            let stub = path(&stubs, &straps)?;
            let units = array.drawing.placements.iter().filter(|placement| placement.device.as_deref() == Some(device.as_str())).count();
            branches.push(Branch {
                device,
                terminal: terminal.to_string(),
                array: array.name.clone(),
                units,
                length_um: array.length_um,
                stub_ohm: significant(stub),
                strap_ohm: significant((whole - stub).max(0.0)),
            });
        }
    }
    let mut nodes: Vec<String> = names.iter().filter(|name| joined.contains(name)).cloned().collect();
    nodes.sort();
    if let Some(at) = nodes.iter().position(|name| name == "port") {
        let port = nodes.remove(at);
        nodes.push(port);
    }
    Ok(NetResistance { nodes, route: route_pairs, branches })
}

// AGAINST THE EXTRACTION

/// The band that each path's estimate must keep against Magic's extraction, as the estimate over
/// the extracted figure (architecture, Parasitic estimate).
pub const BAND: (f64, f64) = (0.67, 1.5);

/// A path from a net's port to one terminal of a device, the terminals of all its units shorted.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Path {
    pub name: &'static str,
    pub net: &'static str,
    pub device: &'static str,
    pub terminal: &'static str,
}

pub const PATHS: [Path; 2] = [
    Path { name: "in port to M1's gates", net: "in", device: "M1", terminal: "g" },
    Path { name: "M1's sources to vss port", net: "vss", device: "M1", terminal: "s" },
];

/// The resistance of a tree's route between two of its nodes, the others floating.
pub fn route_between(tree: &NetResistance, a: &str, b: &str) -> Result<f64, String> {
    let at = |name: &str| tree.nodes.iter().position(|node| node == name).ok_or_else(|| format!("the tree has no node {name}"));
    let (from, to) = (at(a)?, at(b)?);
    if from == to {
        return Ok(0.0);
    }
    let mut network = Network::new(tree.nodes.len());
    for (first, second, ohms) in &tree.route {
        if !(ohms.is_finite() && *ohms > 0.0) {
            return Err(format!("the route between {first} and {second} is {ohms} Ohm"));
        }
        network.add(at(first)?, at(second)?, *ohms);
    }
    network.between(&[from], &[to]).map_err(|error| format!("the route from {a} to {b}: {error}"))
}

/// The estimate of a path: the route from the port to the array of the device's branch, and the
/// branch itself.
pub fn estimated(trees: &BTreeMap<String, NetResistance>, path: &Path) -> Result<f64, String> {
    let tree = trees.get(path.net).ok_or_else(|| format!("the estimate has no resistance of {}", path.net))?;
    let found: Vec<&Branch> = tree.branches.iter().filter(|branch| branch.device == path.device && branch.terminal == path.terminal).collect();
    let [branch] = found.as_slice() else {
        return Err(format!("the estimate of {} has {} branches of {} {}, where the path takes one", path.net, found.len(), path.device, path.terminal));
    };
    Ok(route_between(tree, "port", &branch.array)? + branch.stub_ohm + branch.strap_ohm)
}

/// The resistance of a path in an extracted cell: from the port's node to the device's terminal
/// on every extracted unit, all shorted, through the wiring resistors of the path's net. The
/// device's units are the MOS devices of its model and length whose gate, drain and source lie
/// on its nets in `schematic`, and their widths must add up to the schematic's.
pub fn extracted_path(cell: &Cell, schematic: &Subcircuit, path: &Path, origin: &str) -> Result<f64, String> {
    let units: Vec<&crate::netlist::Instance> = schematic.instances.iter().filter(|instance| instance.device() == path.device).collect();
    let first = units.first().ok_or_else(|| format!("{}: no device {}", schematic.name, path.device))?;
    let alike = |instance: &&crate::netlist::Instance| instance.model == first.model && instance.nets.get(..3) == first.nets.get(..3) && instance.microns("l") == first.microns("l");
    if !MOS_MODELS.contains(&first.model.as_str()) || first.nets.len() < 3 || !units.iter().all(alike) {
        return Err(format!("{}: the units of {} are not MOS devices of one model, length and nets", schematic.name, path.device));
    }
    let length = first.microns("l").ok_or_else(|| format!("{}: {} has no l", schematic.name, first.name))?;
    let width: f64 = units.iter().map(|instance| instance.microns("w").unwrap_or(0.0)).sum();
    let (drain, gate, source) = (&first.nets[0], &first.nets[1], &first.nets[2]);
    let net_of_terminal = match path.terminal {
        "d" => drain,
        "g" => gate,
        "s" => source,
        other => return Err(format!("a MOS device has no terminal {other}")),
    };
    if net_of_terminal != path.net {
        return Err(format!("{}: {} {} lies on {net_of_terminal}, not on {}", schematic.name, path.device, path.terminal, path.net));
    }
    if path.terminal != "g" && drain == source {
        return Err(format!("{}: the drain and source of {} lie on one net, so its {} cannot be told apart", schematic.name, path.device, path.terminal));
    }

    // UNITS in the extraction
    let same = |node: &str, net: &str| extracted::net_of(node).eq_ignore_ascii_case(net);
    let mut ends = Vec::new();
    let mut extracted_width = 0.0;
    for element in cell.elements.iter().filter(|element| element.name().starts_with(['x', 'X'])) {
        let nodes: Vec<&str> = element.node_words().collect();
        if nodes.len() < 5 || !nodes[4].eq_ignore_ascii_case(&first.model) {
            continue;
        }
        let value = |key: &str| {
            let word = element.words.iter().find_map(|word| word.split_once('=').filter(|(name, _)| name.eq_ignore_ascii_case(key)).map(|(_, value)| value));
            word.and_then(crate::bench::spice_number).map(|metres| metres * 1e6)
        };
        let at = element.lines.0 + 1;
        let (l, w) = (value("l").ok_or_else(|| format!("{origin}:{at}: a device without l"))?, value("w").ok_or_else(|| format!("{origin}:{at}: a device without w"))?);
        let sides = (same(nodes[0], drain) && same(nodes[2], source)) || (same(nodes[0], source) && same(nodes[2], drain));
        if (l - length).abs() > 1e-4 || !same(nodes[1], gate) || !sides {
            continue;
        }
        extracted_width += w;
        ends.push(match path.terminal {
            "g" => nodes[1],
            terminal => {
                let net = if terminal == "d" { drain } else { source };
                if same(nodes[0], net) { nodes[0] } else { nodes[2] }
            }
        });
    }
    if (extracted_width - width).abs() > 1e-3 {
        return Err(format!("{origin}: the extraction holds {extracted_width:.3} um of {}, where {} gives {width:.3} um", path.device, schematic.name));
    }

    // WIRING of the net
    if !cell.ports.iter().any(|port| port.eq_ignore_ascii_case(path.net)) {
        return Err(format!("{origin}: {} has no port {}", cell.name, path.net));
    }
    let mut index: BTreeMap<String, usize> = BTreeMap::new();
    let mut resistors = Vec::new();
    for resistor in extracted::resistors(cell, origin)?.into_iter().filter(|resistor| resistor.wiring && same(resistor.a, path.net)) {
        let mut number = |node: &str| {
            let next = index.len();
            *index.entry(node.to_ascii_lowercase()).or_insert(next)
        };
        resistors.push((number(resistor.a), number(resistor.b), resistor.ohms));
    }
    let mut network = Network::new(index.len());
    for (a, b, ohms) in resistors {
        network.add(a, b, ohms);
    }
    let port = *index.get(&path.net.to_ascii_lowercase()).ok_or_else(|| format!("{origin}: the port {} is on no wiring resistor", path.net))?;
    let mut to = Vec::new();
    for end in ends {
        to.push(*index.get(&end.to_ascii_lowercase()).ok_or_else(|| format!("{origin}: {} {} at {end} is on no wiring resistor of {}", path.device, path.terminal, path.net))?);
    }
    to.sort();
    to.dedup();
    if to.contains(&port) {
        return Err(format!("{origin}: {} {} sits on the port {} itself", path.device, path.terminal, path.net));
    }
    network.between(&[port], &to).map_err(|error| format!("{origin}: from {} to {} {}: {error}", path.net, path.device, path.terminal))
}

/// One path, estimated and extracted.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub path: String,
    pub estimated_ohm: f64,
    pub extracted_ohm: f64,
    pub ratio: f64,
    pub inside: bool,
}

pub fn judge(path: &str, estimated_ohm: f64, extracted_ohm: f64) -> Row {
    let ratio = estimated_ohm / extracted_ohm;
    Row { path: path.to_string(), estimated_ohm, extracted_ohm, ratio, inside: (BAND.0..=BAND.1).contains(&ratio) }
}

/// Every path of PATHS in the estimate's trees and in the extraction.
pub fn compare(trees: &BTreeMap<String, NetResistance>, cell: &Cell, schematic: &Subcircuit, origin: &str) -> Result<Vec<Row>, String> {
    PATHS.iter().map(|path| Ok(judge(path.name, estimated(trees, path)?, extracted_path(cell, schematic, path, origin)?))).collect()
}

/// The paths as a Markdown table.
pub fn table(rows: &[Row]) -> String {
    let mut text = format!("| path | estimated Ohm | extracted Ohm | ratio | band {} to {} |\n|---|---|---|---|---|\n", BAND.0, BAND.1);
    for row in rows {
        text += &format!("| {} | {:.3} | {:.3} | {:.3} | {} |\n", row.path, row.estimated_ohm, row.extracted_ohm, row.ratio, if row.inside { "inside" } else { "OUTSIDE" });
    }
    text
}
