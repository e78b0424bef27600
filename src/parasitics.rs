//! PARASITIC ESTIMATE of a drawn cell: each net's capacitance to the substrate and to every
//! other net, from every wire that the tiler and router draw and every leaf that they place.
//!
//! The values are the nominal ones (`variants ()`) of the kit's Magic extraction rules, applied
//! as Magic applies them:
//! - area: over the nearest conductor below, or over the substrate where there is none;
//! - fringe: from each edge that faces space, spread over the side halo with the density of
//!   0.6366 atan(m d), where d is the distance from the edge and m is 0.02 times the area value
//!   of the pair. The first conductor below (or above) at each place takes its share; the
//!   substrate keeps the rest. A shape on the same plane ends the fringe where it starts;
//! - sidewall: to that facing shape, cap × length / (gap + offset), half from each side, with
//!   the offset cut to 0.01 um as Magic reads it.
//!
//! Nothing here runs Magic: tests/fixtures/parasitics holds what Magic found on small layouts.

use crate::geometry::*;
use crate::leaves::Leaf;
use crate::netlist::{CAPACITOR_MODELS, MOS_MODELS, RESISTOR_MODELS};
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::Path;

/// The kinds of conductor that the estimate tells apart.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Kind {
    Nwell,
    Diff, // source, drain and tap diffusion
    Fet,  // gate poly over Activ
    Poly,
    Res, // an rppd body, its own floating node as in Magic
    M1,
    M2,
    M3,
    M4,
    M5,
    Mim,
    Tm1,
}

const PLANES: usize = 9;

impl Kind {
    pub fn plane(self) -> usize {
        match self {
            Kind::Nwell => 0,
            Kind::Diff | Kind::Fet | Kind::Poly | Kind::Res => 1,
            Kind::M1 => 2,
            Kind::M2 => 3,
            Kind::M3 => 4,
            Kind::M4 => 5,
            Kind::M5 => 6,
            Kind::Mim => 7,
            Kind::Tm1 => 8,
        }
    }

    /// The kit's name for the values of this kind: its allpoly holds gates and resistor bodies,
    /// its metal6 is TopMetal1, and a MIM is taken as Metal5, as its rules list them together.
    pub fn class(self) -> &'static str {
        match self {
            Kind::Nwell => "nwell",
            Kind::Diff => "diff",
            Kind::Fet | Kind::Poly | Kind::Res => "poly",
            Kind::M1 => "m1",
            Kind::M2 => "m2",
            Kind::M3 => "m3",
            Kind::M4 => "m4",
            Kind::M5 | Kind::Mim => "m5",
            Kind::Tm1 => "m6",
        }
    }

    /// Kinds with capacitance of their own; the rest are the targets of others. A gate counts
    /// with poly's area value, as Magic found on a drawn transistor, and its sides face
    /// diffusion, not space, so they take no fringe.
    fn own(self) -> bool {
        matches!(self, Kind::Fet | Kind::Poly | Kind::Res | Kind::M1 | Kind::M2 | Kind::M3 | Kind::M4 | Kind::M5 | Kind::Tm1)
    }

    /// Same-plane material with a sidewall value against this kind, which ends its fringe.
    fn faces(self, other: Kind) -> bool {
        self.plane() == other.plane() && self.class() == other.class()
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Conductor {
    pub kind: Kind,
    pub rect: Rect,
    pub net: String,
}

// VALUES OF THE KIT

/// The nominal capacitance values of the kit's Magic extraction rules, in aF/um2 and aF/um.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Values {
    pub halo_um: f64,
    area: BTreeMap<String, f64>,
    perimeter: BTreeMap<String, f64>,
    sidewall: BTreeMap<String, (f64, f64)>,
    overlap: BTreeMap<(String, String), f64>,
    side_overlap: BTreeMap<(String, String), f64>,
}

/// The kit's type group as a class, or None for a group that no drawn kind uses.
fn class_of(types: &str, origin: &str, line: usize) -> Result<Option<String>, String> {
    let first = types.split(',').next().unwrap_or("");
    let class = match first {
        "allpoly" => "poly",
        "alldifflvnonfet" => "diff",
        "nwell" => "nwell",
        "allm1" => "m1",
        "allm2" => "m2",
        "allm3" => "m3",
        "allm4" => "m4",
        "allm5" => "m5",
        "allm6" => "m6",
        "alldiffhvnonfet" | "allm7" | "pwell" => return Ok(None),
        other => return Err(format!("{origin}:{line}: unknown type group {other}")),
    };
    Ok(Some(class.to_string()))
}

impl Values {
    pub fn read(path: &Path) -> Result<Values, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        Values::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, origin: &str) -> Result<Values, String> {
        let mut values = Values::default();
        let lines: Vec<&str> = text.lines().collect();
        let halo = lines.iter().map(|line| line.split_whitespace().collect::<Vec<_>>()).find(|words| words.first() == Some(&"sidehalo"));
        values.halo_um = halo.and_then(|words| words.get(1).and_then(|word| word.parse().ok())).ok_or_else(|| format!("{origin}: no sidehalo"))?;
        let start = lines.iter().position(|line| line.trim() == "variants ()").ok_or_else(|| format!("{origin}: no nominal section (variants ())"))?;
        for (index, line) in lines.iter().enumerate().skip(start + 1) {
            let number = index + 1;
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.is_empty() || words[0].starts_with('#') {
                continue;
            }
            if words[0] == "variants" || words[0] == "end" {
                break;
            }
            let value = |at: usize| -> Result<f64, String> {
                words.get(at).and_then(|word| word.parse::<f64>().ok()).filter(|value| value.is_finite()).ok_or_else(|| format!("{origin}:{number}: no number in '{}'", line.trim()))
            };
            match words[0] {
                "defaultsidewall" => {
                    let Some(class) = class_of(words.get(1).copied().unwrap_or(""), origin, number)? else { continue };
                    // Magic keeps the offset in hundredths of a micron, cut towards zero.
                    let offset = if words.len() > 4 { (value(4)? * 100.0).trunc() / 100.0 } else { 0.0 };
                    values.sidewall.insert(class, (value(3)?, offset));
                }
                "defaultareacap" | "defaultperimeter" => {
                    let Some(class) = class_of(words.get(1).copied().unwrap_or(""), origin, number)? else { continue };
                    let map = if words[0] == "defaultareacap" { &mut values.area } else { &mut values.perimeter };
                    map.insert(class, value(3)?);
                }
                "defaultoverlap" | "defaultsideoverlap" => {
                    let first = class_of(words.get(1).copied().unwrap_or(""), origin, number)?;
                    let second = class_of(words.get(3).copied().unwrap_or(""), origin, number)?;
                    let (Some(first), Some(second)) = (first, second) else { continue };
                    let map = if words[0] == "defaultoverlap" { &mut values.overlap } else { &mut values.side_overlap };
                    map.insert((first, second), value(5)?);
                }
                other => return Err(format!("{origin}:{number}: unknown statement {other}")),
            }
        }
        if values.area.is_empty() || values.sidewall.is_empty() || values.overlap.is_empty() {
            return Err(format!("{origin}: the nominal section gives no area, sidewall or overlap values"));
        }
        Ok(values)
    }

    fn area(&self, class: &str) -> Result<f64, String> {
        self.area.get(class).copied().ok_or_else(|| format!("the kit's rules give no area value for {class}"))
    }

    fn perimeter(&self, class: &str) -> Result<f64, String> {
        self.perimeter.get(class).copied().ok_or_else(|| format!("the kit's rules give no fringe value for {class}"))
    }

    fn sidewall(&self, class: &str) -> Result<(f64, f64), String> {
        self.sidewall.get(class).copied().ok_or_else(|| format!("the kit's rules give no sidewall value for {class}"))
    }

    fn overlap(&self, upper: &str, lower: &str) -> Result<f64, String> {
        self.overlap.get(&(upper.to_string(), lower.to_string())).copied().ok_or_else(|| format!("the kit's rules give no overlap value for {upper} over {lower}"))
    }

    fn side_overlap(&self, edge: &str, other: &str) -> Result<f64, String> {
        self.side_overlap.get(&(edge.to_string(), other.to_string())).copied().ok_or_else(|| format!("the kit's rules give no fringe value from {edge} onto {other}"))
    }
}

/// The nominal sheet and contact resistances of the kit's Magic extraction rules, in ohms per
/// square and ohms per cut. Poly and diffusion have no sheet value there, so Magic takes them,
/// and the estimate with it, as ideal conductors.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Resistances {
    sheet: BTreeMap<String, f64>,
    cut: BTreeMap<String, f64>,
}

/// The metals and cuts that the estimate needs, by the kit's type group and the layer's name.
pub const SHEETS: [(&str, &str); 6] = [("allm1", "Metal1"), ("allm2", "Metal2"), ("allm3", "Metal3"), ("allm4", "Metal4"), ("allm5", "Metal5"), ("allm6", "TopMetal1")];
pub const CUTS: [(&str, &str); 7] = [("via1", "Via1"), ("via2", "Via2"), ("via3", "Via3"), ("via4", "Via4"), ("via5", "TopVia1"), ("pc", "Cont on poly"), ("alldiffcont", "Cont on diffusion")];

impl Resistances {
    pub fn read(path: &Path) -> Result<Resistances, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        Resistances::parse(&text, &path.display().to_string())
    }

    /// The `resist` and `contact` lines of the extract section's variants that hold the nominal
    /// one, (). Magic gives both in milliohms.
    pub fn parse(text: &str, origin: &str) -> Result<Resistances, String> {
        let mut values = Resistances::default();
        let mut inside = false;
        let mut nominal = false;
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            let words: Vec<&str> = line.split_whitespace().collect();
            let Some(first) = words.first() else { continue };
            if first.starts_with('#') {
                continue;
            }
            match *first {
                "extract" if words.len() == 1 => inside = true,
                "end" if inside => break,
                "variants" if inside => nominal = words[1..].concat().split(',').any(|variant| variant == "()"),
                "resist" | "contact" if inside && nominal => {
                    let key = words.get(1).map(|word| word.trim_start_matches('(').split(')').next().unwrap_or("")).unwrap_or("");
                    let wanted = if *first == "resist" { SHEETS.iter().any(|(group, _)| *group == key) } else { CUTS.iter().any(|(group, _)| *group == key) };
                    if !wanted {
                        continue;
                    }
                    let value = words.get(2).and_then(|word| word.parse::<f64>().ok()).filter(|value| value.is_finite() && *value > 0.0);
                    let value = value.ok_or_else(|| format!("{origin}:{number}: no resistance in '{}'", line.trim()))?;
                    let map = if *first == "resist" { &mut values.sheet } else { &mut values.cut };
                    if map.insert(key.to_string(), value / 1000.0).is_some() {
                        return Err(format!("{origin}:{number}: {key} is given twice in the nominal rules"));
                    }
                }
                _ => {}
            }
        }
        if !inside {
            return Err(format!("{origin}: no extract section"));
        }
        for (group, layer) in SHEETS {
            if !values.sheet.contains_key(group) {
                return Err(format!("{origin}: the nominal rules give no sheet resistance for {layer} ({group})"));
            }
        }
        for (group, layer) in CUTS {
            if !values.cut.contains_key(group) {
                return Err(format!("{origin}: the nominal rules give no contact resistance for {layer} ({group})"));
            }
        }
        Ok(values)
    }

    /// Ohms per square of a metal.
    pub fn sheet(&self, layer: Layer) -> Result<f64, String> {
        let group = match layer {
            METAL1 => "allm1",
            METAL2 => "allm2",
            METAL3 => "allm3",
            METAL4 => "allm4",
            METAL5 => "allm5",
            TOPMETAL1 => "allm6",
            other => return Err(format!("the layer {}/{} is no metal", other.0, other.1)),
        };
        self.sheet.get(group).copied().ok_or_else(|| format!("no sheet resistance for {group}"))
    }

    /// Ohms of one cut: a via, or a contact onto poly or onto diffusion.
    pub fn cut(&self, layer: Layer, on_poly: bool) -> Result<f64, String> {
        let group = match layer {
            VIA1 => "via1",
            VIA2 => "via2",
            VIA3 => "via3",
            VIA4 => "via4",
            TOPVIA1 => "via5",
            CONT if on_poly => "pc",
            CONT => "alldiffcont",
            other => return Err(format!("the layer {}/{} is no cut", other.0, other.1)),
        };
        self.cut.get(group).copied().ok_or_else(|| format!("no contact resistance for {group}"))
    }
}

/// The share of an edge's fringe that lies within `d` um of it, for the multiplier `m`.
pub fn fringe_share(m: f64, d: f64) -> f64 {
    0.6366 * (m * d).atan()
}

// CONDUCTORS OF A DRAWING

fn kind_of(layer: Layer) -> Option<Kind> {
    Some(match layer {
        NWELL => Kind::Nwell,
        ACTIV => Kind::Diff,
        GATPOLY => Kind::Poly,
        METAL1 => Kind::M1,
        METAL2 => Kind::M2,
        METAL3 => Kind::M3,
        METAL4 => Kind::M4,
        METAL5 => Kind::M5,
        MIM => Kind::Mim,
        TOPMETAL1 => Kind::Tm1,
        _ => return None,
    })
}

/// Every conductor of the drawing: its own shapes, and the Metal1, poly, diffusion, plates and
/// resistor bodies of each leaf that it places, from the leaf's terminals. A PMOS leaf's own
/// n-well lies inside its array's well and adds nothing.
pub fn conductors(drawing: &Drawing, leaves: &BTreeMap<String, Leaf>) -> Result<Vec<Conductor>, String> {
    let mut list = Vec::new();
    for shape in &drawing.shapes {
        let Some(kind) = kind_of(shape.layer) else { continue };
        let net = shape.net.clone().ok_or_else(|| format!("{}: a shape on layer {}/{} has no net", drawing.name, shape.layer.0, shape.layer.1))?;
        list.push(Conductor { kind, rect: shape.rect, net });
    }
    for placement in &drawing.placements {
        let leaf = leaves.get(&placement.leaf).ok_or_else(|| format!("{}: leaf {} is not in the leaves' pins", drawing.name, placement.leaf))?;
        let at = |rect: &Rect| rect.shifted(placement.x, placement.y);
        let net = |index: usize| placement.nets.get(index).cloned().ok_or_else(|| format!("{}: leaf {} has no net on terminal {index}", drawing.name, leaf.name));
        let terminal = |key: &str| leaf.terminals.get(key).ok_or_else(|| format!("leaf {} has no terminal {key}", leaf.name));
        let model = placement.model.as_str();
        if MOS_MODELS.contains(&model) {
            let body = at(&leaf.body);
            let mut strips = Vec::new();
            for (key, index) in [("d", 0), ("s", 2)] {
                for rect in terminal(key)? {
                    strips.push((at(rect), net(index)?));
                }
            }
            let mut fingers: Vec<Rect> = terminal("g")?.iter().map(at).collect();
            fingers.sort_by_key(|rect| rect.x0);
            let gate = net(1)?;
            let mut cuts = vec![body.x0];
            for finger in &fingers {
                list.push(Conductor { kind: Kind::Fet, rect: Rect::new(finger.x0, body.y0, finger.x1, body.y1), net: gate.clone() });
                for (y0, y1) in [(body.y1, finger.y1), (finger.y0, body.y0)] {
                    if y1 > y0 {
                        list.push(Conductor { kind: Kind::Poly, rect: Rect::new(finger.x0, y0, finger.x1, y1), net: gate.clone() });
                    }
                }
                cuts.extend([finger.x0, finger.x1]);
            }
            cuts.push(body.x1);
            for pair in cuts.chunks(2) {
                let (x0, x1) = (pair[0], pair[1]);
                let owner = strips.iter().find(|(strip, _)| x0 <= strip.center_x() && strip.center_x() <= x1);
                let (_, owner) = owner.ok_or_else(|| format!("leaf {}: the diffusion from {x0} to {x1} nm has no Metal1 strip", leaf.name))?;
                list.push(Conductor { kind: Kind::Diff, rect: Rect::new(x0, body.y0, x1, body.y1), net: owner.clone() });
            }
            for (rect, net) in strips {
                list.push(Conductor { kind: Kind::M1, rect, net });
            }
        } else if RESISTOR_MODELS.contains(&model) {
            for (key, index) in [("1", 0), ("2", 1)] {
                for rect in terminal(key)? {
                    list.push(Conductor { kind: Kind::M1, rect: at(rect), net: net(index)? });
                }
            }
            let body = at(&leaf.body);
            list.push(Conductor { kind: Kind::Res, rect: body, net: format!("rppd body at {:.3} {:.3}", microns(body.x0), microns(body.y0)) });
        } else if CAPACITOR_MODELS.contains(&model) {
            list.push(Conductor { kind: Kind::Mim, rect: at(&leaf.body), net: net(0)? });
            for rect in terminal("1")? {
                list.push(Conductor { kind: Kind::Tm1, rect: at(rect), net: net(0)? });
            }
            for rect in terminal("2")? {
                list.push(Conductor { kind: Kind::M5, rect: at(rect), net: net(1)? });
            }
        } else {
            return Err(format!("{}: leaf {} is a {model}, which the estimate does not know", drawing.name, leaf.name));
        }
    }
    Ok(list)
}

// THE ESTIMATE

/// Capacitance between pairs of nets in aF, each pair once with the lesser name first. The
/// substrate is a net of its own name.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Estimate {
    pub pairs: BTreeMap<(String, String), f64>,
}

impl Estimate {
    fn add(&mut self, a: &str, b: &str, af: f64) {
        if a == b || af == 0.0 {
            return;
        }
        let key = if a < b { (a.to_string(), b.to_string()) } else { (b.to_string(), a.to_string()) };
        *self.pairs.entry(key).or_default() += af;
    }

    /// Everything on one net, in fF.
    pub fn total_ff(&self, net: &str) -> f64 {
        self.pairs.iter().filter(|((a, b), _)| a == net || b == net).map(|(_, af)| af).sum::<f64>() / 1000.0
    }

    /// Each other net of `net` and the capacitance to it in fF, largest first.
    pub fn of(&self, net: &str) -> Vec<(String, f64)> {
        let mut list: Vec<(String, f64)> = self
            .pairs
            .iter()
            .filter_map(|((a, b), af)| if a == net { Some((b.clone(), af / 1000.0)) } else if b == net { Some((a.clone(), af / 1000.0)) } else { None })
            .collect();
        list.sort_by(|x, y| y.1.total_cmp(&x.1).then(x.0.cmp(&y.0)));
        list
    }

    pub fn nets(&self) -> BTreeSet<String> {
        self.pairs.keys().flat_map(|(a, b)| [a.clone(), b.clone()]).collect()
    }

    /// Every capacitor once, in fF.
    pub fn sum_ff(&self) -> f64 {
        self.pairs.values().sum::<f64>() / 1000.0
    }
}

const BUCKET: i64 = 2000;

struct Index {
    planes: Vec<Vec<Conductor>>,
    buckets: Vec<HashMap<(i64, i64), Vec<usize>>>,
}

impl Index {
    fn new(conductors: Vec<Conductor>) -> Index {
        let mut planes: Vec<Vec<Conductor>> = vec![Vec::new(); PLANES];
        for conductor in conductors {
            planes[conductor.kind.plane()].push(conductor);
        }
        let mut buckets = vec![HashMap::new(); PLANES];
        for (plane, list) in planes.iter().enumerate() {
            for (index, conductor) in list.iter().enumerate() {
                let r = conductor.rect;
                for bx in r.x0.div_euclid(BUCKET)..=(r.x1 - 1).div_euclid(BUCKET) {
                    for by in r.y0.div_euclid(BUCKET)..=(r.y1 - 1).div_euclid(BUCKET) {
                        buckets[plane].entry((bx, by)).or_insert_with(Vec::new).push(index);
                    }
                }
            }
        }
        Index { planes, buckets }
    }

    /// The conductors of a plane that share area with `region`, in the order they were given.
    fn query(&self, plane: usize, region: &Rect) -> Vec<usize> {
        let mut found = BTreeSet::new();
        for bx in region.x0.div_euclid(BUCKET)..=(region.x1 - 1).div_euclid(BUCKET) {
            for by in region.y0.div_euclid(BUCKET)..=(region.y1 - 1).div_euclid(BUCKET) {
                if let Some(list) = self.buckets[plane].get(&(bx, by)) {
                    found.extend(list.iter().copied().filter(|&index| self.planes[plane][index].rect.overlaps(region)));
                }
            }
        }
        found.into_iter().collect()
    }
}

/// The union of rectangles as disjoint rectangles, in bands of equal height.
pub fn union(rects: &[Rect]) -> Vec<Rect> {
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    ys.sort();
    ys.dedup();
    let mut sorted: Vec<&Rect> = rects.iter().filter(|r| r.width() > 0 && r.height() > 0).collect();
    sorted.sort_by_key(|r| r.y0);
    let mut next = 0;
    let mut active: Vec<&Rect> = Vec::new();
    let mut out = Vec::new();
    for pair in ys.windows(2) {
        let (y0, y1) = (pair[0], pair[1]);
        while next < sorted.len() && sorted[next].y0 <= y0 {
            active.push(sorted[next]);
            next += 1;
        }
        active.retain(|r| r.y1 > y0);
        let mut spans: Vec<(i64, i64)> = active.iter().filter(|r| r.y0 <= y0 && r.y1 >= y1).map(|r| (r.x0, r.x1)).collect();
        spans.sort();
        let mut merged: Vec<(i64, i64)> = Vec::new();
        for (a, b) in spans {
            match merged.last_mut() {
                Some(last) if a <= last.1 => last.1 = last.1.max(b),
                _ => merged.push((a, b)),
            }
        }
        out.extend(merged.into_iter().map(|(a, b)| Rect::new(a, y0, b, y1)));
    }
    out
}

/// Subtracts the spans from [a0, a1].
fn uncovered(a0: i64, a1: i64, mut spans: Vec<(i64, i64)>) -> Vec<(i64, i64)> {
    spans.sort();
    let mut out = Vec::new();
    let mut at = a0;
    for (s0, s1) in spans {
        if s1 <= at {
            continue;
        }
        if s0 >= a1 {
            break;
        }
        if s0 > at {
            out.push((at, s0));
        }
        at = at.max(s1);
    }
    if at < a1 {
        out.push((at, a1));
    }
    out
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Side {
    Top,
    Bottom,
    Left,
    Right,
}

/// An edge that faces space: along [a0, a1] at `at`, looking out to `side`.
struct Edge {
    a0: i64,
    a1: i64,
    at: i64,
    side: Side,
}

impl Edge {
    /// The rectangle from the edge out to `depth` nm.
    fn strip(&self, depth: i64) -> Rect {
        match self.side {
            Side::Top => Rect::new(self.a0, self.at, self.a1, self.at + depth),
            Side::Bottom => Rect::new(self.a0, self.at - depth, self.a1, self.at),
            Side::Right => Rect::new(self.at, self.a0, self.at + depth, self.a1),
            Side::Left => Rect::new(self.at - depth, self.a0, self.at, self.a1),
        }
    }

    /// A rectangle's span along the edge and its near and far distance from it.
    fn frame(&self, r: &Rect) -> (i64, i64, i64, i64) {
        match self.side {
            Side::Top => (r.x0, r.x1, r.y0 - self.at, r.y1 - self.at),
            Side::Bottom => (r.x0, r.x1, self.at - r.y1, self.at - r.y0),
            Side::Right => (r.y0, r.y1, r.x0 - self.at, r.x1 - self.at),
            Side::Left => (r.y0, r.y1, self.at - r.x1, self.at - r.x0),
        }
    }
}

struct Estimator<'a> {
    index: Index,
    values: &'a Values,
    substrate: String,
    halo: i64,
    estimate: Estimate,
}

fn um(nanometres: i64) -> f64 {
    nanometres as f64 / 1000.0
}

impl<'a> Estimator<'a> {
    /// Area of one piece over what lies below it.
    fn area(&mut self, piece: &Rect, plane: usize, class: &str, net: &str) -> Result<(), String> {
        let mut below: Vec<(Rect, Kind, String)> = Vec::new();
        for lower in (0..plane).rev() {
            for index in self.index.query(lower, piece) {
                let c = &self.index.planes[lower][index];
                let r = &c.rect;
                below.push((Rect::new(r.x0.max(piece.x0), r.y0.max(piece.y0), r.x1.min(piece.x1), r.y1.min(piece.y1)), c.kind, c.net.clone()));
            }
        }
        let mut xs: Vec<i64> = below.iter().flat_map(|(r, _, _)| [r.x0, r.x1]).chain([piece.x0, piece.x1]).collect();
        let mut ys: Vec<i64> = below.iter().flat_map(|(r, _, _)| [r.y0, r.y1]).chain([piece.y0, piece.y1]).collect();
        xs.sort();
        xs.dedup();
        ys.sort();
        ys.dedup();
        let (nx, ny) = (xs.len() - 1, ys.len() - 1);
        let mut owner: Vec<Option<usize>> = vec![None; nx * ny];
        for (which, (r, _, _)) in below.iter().enumerate() {
            let (i0, i1) = (xs.binary_search(&r.x0).unwrap(), xs.binary_search(&r.x1).unwrap());
            let (j0, j1) = (ys.binary_search(&r.y0).unwrap(), ys.binary_search(&r.y1).unwrap());
            for i in i0..i1 {
                for j in j0..j1 {
                    owner[i * ny + j].get_or_insert(which);
                }
            }
        }
        let mut by_target: BTreeMap<Option<usize>, f64> = BTreeMap::new();
        for i in 0..nx {
            for j in 0..ny {
                let area = um(xs[i + 1] - xs[i]) * um(ys[j + 1] - ys[j]);
                *by_target.entry(owner[i * ny + j]).or_default() += area;
            }
        }
        for (target, area) in by_target {
            match target {
                None => {
                    let value = self.values.area(class)?;
                    let name = self.substrate.clone();
                    self.estimate.add(net, &name, value * area);
                }
                Some(which) => {
                    let (_, kind, other) = &below[which];
                    if other != net {
                        let value = self.values.overlap(class, kind.class())?;
                        self.estimate.add(net, other, value * area);
                    }
                }
            }
        }
        Ok(())
    }

    /// The fringe and sidewall of one edge that faces space.
    fn edge(&mut self, edge: &Edge, kind: Kind, net: &str) -> Result<(), String> {
        let plane = kind.plane();
        let class = kind.class();
        let strip = edge.strip(self.halo);
        let perimeter = self.values.perimeter(class)?;
        let m_substrate = 0.02 * self.values.area(class)?;

        // Facing shapes on the same plane, and the conductors of the other planes in the strip.
        let mut facing: Vec<(i64, i64, i64, String)> = Vec::new(); // along a0, a1, near, net
        for index in self.index.query(plane, &strip) {
            let c = &self.index.planes[plane][index];
            if kind.faces(c.kind) {
                let (u0, u1, near, _) = edge.frame(&c.rect);
                facing.push((u0.max(edge.a0), u1.min(edge.a1), near.max(0), c.net.clone()));
            }
        }
        let mut others: Vec<(usize, i64, i64, i64, i64, Kind, String)> = Vec::new(); // plane, a0, a1, near, far
        for other in (0..PLANES).filter(|&p| p != plane) {
            for index in self.index.query(other, &strip) {
                let c = &self.index.planes[other][index];
                let (u0, u1, near, far) = edge.frame(&c.rect);
                others.push((other, u0.max(edge.a0), u1.min(edge.a1), near.max(0), far.min(self.halo), c.kind, c.net.clone()));
            }
        }
        let mut cuts: Vec<i64> = facing.iter().flat_map(|f| [f.0, f.1]).chain(others.iter().flat_map(|o| [o.1, o.2])).chain([edge.a0, edge.a1]).collect();
        cuts.sort();
        cuts.dedup();
        let intervals = cuts.len() - 1;

        // The nearest facing shape over each interval.
        let mut nearest: Vec<Option<(i64, usize)>> = vec![None; intervals];
        for (which, (u0, u1, near, _)) in facing.iter().enumerate() {
            let (i0, i1) = (cuts.binary_search(u0).unwrap(), cuts.binary_search(u1).unwrap());
            for slot in &mut nearest[i0..i1] {
                if slot.is_none_or(|(distance, _)| *near < distance) {
                    *slot = Some((*near, which));
                }
            }
        }
        let depth: Vec<i64> = nearest.iter().map(|slot| slot.map_or(self.halo, |(near, _)| near.min(self.halo))).collect();

        // Over each interval, the nearest conductor below and above at each depth: each one in
        // order of its plane's distance takes what the nearer ones left free.
        let mut covering: Vec<Vec<usize>> = vec![Vec::new(); intervals];
        let mut order: Vec<usize> = (0..others.len()).collect();
        order.sort_by_key(|&which| plane.abs_diff(others[which].0));
        for which in order {
            let (_, u0, u1, near, far, _, _) = &others[which];
            if near >= far {
                continue;
            }
            let (i0, i1) = (cuts.binary_search(u0).unwrap(), cuts.binary_search(u1).unwrap());
            for list in &mut covering[i0..i1] {
                list.push(which);
            }
        }

        let (sidewall, offset) = self.values.sidewall(class)?;
        for i in 0..intervals {
            let length = um(cuts[i + 1] - cuts[i]);
            let mut substrate = perimeter * length;
            if let Some((near, which)) = nearest[i] {
                let gap = um(near);
                substrate = perimeter * length * fringe_share(m_substrate, gap);
                let other = &facing[which].3;
                if other != net {
                    if gap + offset <= 0.0 {
                        return Err(format!("{net} faces {other} {gap} um away on {class}, nearer than the sidewall value allows"));
                    }
                    self.estimate.add(net, other, 0.5 * sidewall * length / (gap + offset));
                }
            }
            for downward in [true, false] {
                let mut free: Vec<(i64, i64)> = vec![(0, depth[i])];
                for &which in &covering[i] {
                    let (other_plane, _, _, near, far, other_kind, other) = &others[which];
                    if (*other_plane < plane) != downward {
                        continue;
                    }
                    let mut left = Vec::new();
                    for (f0, f1) in free {
                        let (d0, d1) = (f0.max(*near), f1.min(*far));
                        if d0 >= d1 {
                            left.push((f0, f1));
                            continue;
                        }
                        if f0 < d0 {
                            left.push((f0, d0));
                        }
                        if d1 < f1 {
                            left.push((d1, f1));
                        }
                        let (d0, d1) = (um(d0), um(d1));
                        if downward {
                            substrate -= perimeter * length * (fringe_share(m_substrate, d1) - fringe_share(m_substrate, d0));
                        }
                        if other != net {
                            let (upper, lower) = if downward { (class, other_kind.class()) } else { (other_kind.class(), class) };
                            let m = 0.02 * self.values.overlap(upper, lower)?;
                            let value = self.values.side_overlap(class, other_kind.class())?;
                            self.estimate.add(net, other, value * length * (fringe_share(m, d1) - fringe_share(m, d0)));
                        }
                    }
                    free = left;
                    if free.is_empty() {
                        break;
                    }
                }
            }
            let name = self.substrate.clone();
            self.estimate.add(net, &name, substrate.max(0.0));
        }
        Ok(())
    }

    /// The edges of a piece that face space on its plane.
    fn edges(&self, piece: &Rect, plane: usize) -> Vec<Edge> {
        let mut list = Vec::new();
        for side in [Side::Top, Side::Bottom, Side::Left, Side::Right] {
            let (a0, a1, at, outside) = match side {
                Side::Top => (piece.x0, piece.x1, piece.y1, Rect::new(piece.x0, piece.y1, piece.x1, piece.y1 + 1)),
                Side::Bottom => (piece.x0, piece.x1, piece.y0, Rect::new(piece.x0, piece.y0 - 1, piece.x1, piece.y0)),
                Side::Right => (piece.y0, piece.y1, piece.x1, Rect::new(piece.x1, piece.y0, piece.x1 + 1, piece.y1)),
                Side::Left => (piece.y0, piece.y1, piece.x0, Rect::new(piece.x0 - 1, piece.y0, piece.x0, piece.y1)),
            };
            let spans: Vec<(i64, i64)> = self
                .index
                .query(plane, &outside)
                .into_iter()
                .map(|index| {
                    let r = &self.index.planes[plane][index].rect;
                    if matches!(side, Side::Top | Side::Bottom) { (r.x0, r.x1) } else { (r.y0, r.y1) }
                })
                .collect();
            for (s0, s1) in uncovered(a0, a1, spans) {
                list.push(Edge { a0: s0, a1: s1, at, side });
            }
        }
        list
    }
}

/// The estimate of every net of the conductors, with `substrate` naming the substrate's net.
pub fn estimate(conductors: Vec<Conductor>, values: &Values, substrate: &str) -> Result<Estimate, String> {
    let halo = nm(values.halo_um);
    if halo <= 0 {
        return Err(format!("a side halo of {} um", values.halo_um));
    }
    let mut groups: BTreeMap<(usize, String, String), (Kind, Vec<Rect>)> = BTreeMap::new();
    for conductor in conductors.iter().filter(|c| c.kind.own()) {
        let entry = groups.entry((conductor.kind.plane(), conductor.kind.class().to_string(), conductor.net.clone())).or_insert((conductor.kind, Vec::new()));
        entry.1.push(conductor.rect);
    }
    let mut estimator = Estimator { index: Index::new(conductors), values, substrate: substrate.to_string(), halo, estimate: Estimate::default() };
    for ((plane, class, net), (kind, rects)) in groups {
        for piece in union(&rects) {
            estimator.area(&piece, plane, &class, &net)?;
            for edge in estimator.edges(&piece, plane) {
                estimator.edge(&edge, kind, &net)?;
            }
        }
    }
    Ok(estimator.estimate)
}

// THE FILE

/// A 64-bit FNV-1a digest, which ties an estimate to the netlist that it was drawn from.
pub fn digest(bytes: &[u8]) -> String {
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in bytes {
        hash ^= *byte as u64;
        hash = hash.wrapping_mul(0x0000_0100_0000_01b3);
    }
    format!("fnv1a64:{hash:016x}")
}

#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct NetEntry {
    pub total_ff: f64,
    pub to: BTreeMap<String, f64>,
}

#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct File {
    pub generator: String,
    pub cell: String,
    pub netlist: String,
    pub digest: String,
    pub values: String,
    pub substrate: String,
    pub sum_ff: f64,
    pub nets: BTreeMap<String, NetEntry>,
    /// each array's own estimate, drawn alone, which pass 2 scales with the array's units
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub arrays: BTreeMap<String, BTreeMap<String, NetEntry>>,
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub resistance: BTreeMap<String, NetResistance>,
}

/// One device terminal's path to its array's node on a net: every unit's stub in parallel up to the
/// strap, and the strap itself from the stubs to the array's access points.
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Branch {
    pub device: String,   // the netlist's device name without the unit suffix
    pub terminal: String, // d, g, s of a MOS device, 1 and 2 of rppd and cap_cmim, as the leaf's pins name them
    pub array: String,
    pub units: usize,     // the device's units drawn in that array
    pub length_um: f64,   // the array's drawn length as sizing::array_lengths gives it
    pub stub_ohm: f64,    // stubs only, the strap taken as ideal: scales with 1/units in pass 2
    pub strap_ohm: f64,   // the rest of the path from pins to access points: scales with length in pass 2
}

/// A net's wiring resistance as a tree: one node per array that carries the net (the array's
/// name), and "port" where the core has a port of that name; the route between them, reduced
/// exactly to those nodes with each array's access points shorted; and each device terminal's
/// branch to its array's node.
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct NetResistance {
    pub nodes: Vec<String>,
    pub route: Vec<(String, String, f64)>, // each pair once, lesser name first, ohm > 0
    pub branches: Vec<Branch>,
}

fn rounded(value: f64) -> f64 {
    (value * 10_000.0).round() / 10_000.0
}

impl File {
    /// Each net's entry of an estimate.
    pub fn entries(estimate: &Estimate) -> BTreeMap<String, NetEntry> {
        estimate
            .nets()
            .into_iter()
            .map(|net| {
                let to = estimate.of(&net).into_iter().map(|(other, ff)| (other, rounded(ff))).collect();
                (net.clone(), NetEntry { total_ff: rounded(estimate.total_ff(&net)), to })
            })
            .collect()
    }

    pub fn new(estimate: &Estimate, cell: &str, netlist: &str, digest: &str, values: &str, substrate: &str) -> File {
        let nets = File::entries(estimate);
        File {
            generator: format!("morgm core, the tiler's parasitic estimate of {cell}"),
            cell: cell.to_string(),
            netlist: netlist.to_string(),
            digest: digest.to_string(),
            values: values.to_string(),
            substrate: substrate.to_string(),
            sum_ff: rounded(estimate.sum_ff()),
            nets,
            arrays: BTreeMap::new(),
            resistance: BTreeMap::new(),
        }
    }

    pub fn read(path: &Path) -> Result<File, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        serde_json::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))
    }

    /// Reads an estimate and the netlist that it must be drawn from, and refuses an estimate
    /// of another digest. Returns both, the netlist as its bytes.
    pub fn read_of(path: &Path, netlist: &Path) -> Result<(File, Vec<u8>), String> {
        let file = File::read(path)?;
        let bytes = std::fs::read(netlist).map_err(|error| format!("{}: {error}", netlist.display()))?;
        let digest = digest(&bytes);
        if file.digest != digest {
            return Err(format!("{}: drawn from a netlist of digest {}, not {} ({digest})", path.display(), file.digest, netlist.display()));
        }
        Ok((file, bytes))
    }
}

// AGAINST THE EXTRACTION

/// The band that each net's estimate must keep against Magic's extraction, as the estimate over
/// the extracted figure (architecture, Verification: the wiring capacitance of tia_core, every net).
pub const BAND: (f64, f64) = (0.67, 1.5);

fn farads(word: &str) -> Option<f64> {
    let lower = word.to_ascii_lowercase();
    let (number, scale) = match lower.chars().last()? {
        'f' => (&lower[..lower.len() - 1], 1e-15),
        'p' => (&lower[..lower.len() - 1], 1e-12),
        'a' => (&lower[..lower.len() - 1], 1e-18),
        'n' => (&lower[..lower.len() - 1], 1e-9),
        _ => (lower.as_str(), 1.0),
    };
    number.parse::<f64>().ok().filter(|value| value.is_finite()).map(|value| value * scale)
}


/// Each net's capacitance in fF in an extracted netlist of `cell`: every capacitor between two
/// nets, counted on both.
pub fn extracted_totals(text: &str, cell: &str, origin: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut inside = false;
    let mut found = false;
    let mut totals: BTreeMap<String, f64> = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let lower = first.to_ascii_lowercase();
        if lower == ".subckt" {
            inside = words.get(1).is_some_and(|name| name.eq_ignore_ascii_case(cell));
            found |= inside;
        } else if lower == ".ends" {
            inside = false;
        } else if inside && lower.starts_with('c') {
            let value = words.get(3).and_then(|word| farads(word)).ok_or_else(|| format!("{origin}:{}: a capacitor without a value: {}", index + 1, line.trim()))?;
            let (a, b) = (crate::extracted::net_of(words[1]), crate::extracted::net_of(words[2]));
            if a != b {
                *totals.entry(a.to_string()).or_default() += value * 1e15;
                *totals.entry(b.to_string()).or_default() += value * 1e15;
            }
        }
    }
    if !found {
        return Err(format!("{origin}: no .subckt {cell}"));
    }
    Ok(totals)
}

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub net: String,
    pub estimated_ff: f64,
    pub extracted_ff: f64,
    pub ratio: f64,
    pub inside: bool,
}

/// The estimate of each of `nets` against the extraction.
pub fn compare(file: &File, extracted: &BTreeMap<String, f64>, nets: &[&str]) -> Result<Vec<Row>, String> {
    let mut rows = Vec::new();
    for net in nets {
        let estimated = file.nets.get(*net).map(|entry| entry.total_ff).ok_or_else(|| format!("the estimate of {} has no net {net}", file.cell))?;
        let measured = extracted.get(*net).copied().filter(|value| *value > 0.0).ok_or_else(|| format!("the extraction of {} has no capacitance on {net}", file.cell))?;
        let ratio = estimated / measured;
        rows.push(Row { net: net.to_string(), estimated_ff: estimated, extracted_ff: measured, ratio, inside: (BAND.0..=BAND.1).contains(&ratio) });
    }
    Ok(rows)
}

/// The row whose ratio lies furthest from 1 either way, the first of equal ones.
pub fn worst(rows: &[Row]) -> Option<&Row> {
    rows.iter().fold(None, |best: Option<&Row>, row| match best {
        Some(best) if best.ratio.ln().abs() >= row.ratio.ln().abs() => Some(best),
        _ => Some(row),
    })
}

/// The comparison as a Markdown table.
pub fn table(rows: &[Row]) -> String {
    let mut text = format!("| net | estimated fF | extracted fF | ratio | band {} to {} |\n|---|---|---|---|---|\n", BAND.0, BAND.1);
    for row in rows {
        text += &format!("| {} | {:.2} | {:.2} | {:.3} | {} |\n", row.net, row.estimated_ff, row.extracted_ff, row.ratio, if row.inside { "inside" } else { "OUTSIDE" });
    }
    text
}
