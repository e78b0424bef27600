use crate::geometry::Rect;
use crate::gmid::{Diffusion, Form, Forms, Kind};
use crate::netlist::{Instance, Subcircuit, MOS_MODELS};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct LeafRequest {
    pub name: String,
    pub pcell: String,
    pub params: BTreeMap<String, String>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LeafList {
    pub leaves: Vec<LeafRequest>,
}

/// Terminal shapes of one leaf, in um, as leaves.py reads them off the PCell.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LeafPins {
    pub bbox: [f64; 4],
    pub body: [f64; 4],
    pub terminals: BTreeMap<String, Vec<[f64; 4]>>,
}

#[derive(Debug, Clone)]
pub struct Leaf {
    pub name: String,
    pub bbox: Rect,
    pub body: Rect, // Activ of a transistor, the resistor body of an rppd
    pub terminals: BTreeMap<String, Vec<Rect>>,
}

fn token(value: f64) -> String {
    format!("{value:.3}").trim_end_matches('0').trim_end_matches('.').replace('.', "p")
}

pub fn pcell_of(model: &str) -> &'static str {
    match model {
        "sg13_lv_nmos" => "nmos",
        "sg13_lv_pmos" => "pmos",
        "cap_cmim" => "cmim",
        _ => "rppd",
    }
}

/// The leaf that draws one unit; `fingers` overrides ng, as a dummy is one finger.
pub fn leaf_for(instance: &Instance, fingers: Option<u32>) -> LeafRequest {
    let pcell = pcell_of(&instance.model);
    let w = instance.microns("w").unwrap_or(0.0);
    let l = instance.microns("l").unwrap_or(0.0);
    let mut params = BTreeMap::new();
    if MOS_MODELS.contains(&instance.model.as_str()) {
        let ng: u32 = instance.params.get("ng").and_then(|text| text.parse().ok()).unwrap_or(1);
        let fingers = fingers.unwrap_or(ng);
        let total = w / ng as f64 * fingers as f64;
        params.insert("w".into(), format!("{}u", token(total).replace('p', ".")));
        params.insert("l".into(), format!("{}u", token(l).replace('p', ".")));
        params.insert("ng".into(), fingers.to_string());
        LeafRequest { name: format!("morgm_{pcell}_w{}_l{}_ng{fingers}", token(total), token(l)), pcell: pcell.into(), params }
    } else {
        params.insert("w".into(), format!("{}u", token(w).replace('p', ".")));
        params.insert("l".into(), format!("{}u", token(l).replace('p', ".")));
        LeafRequest { name: format!("morgm_{pcell}_w{}_l{}", token(w), token(l)), pcell: pcell.into(), params }
    }
}

/// The reference leaf of a MOS PCell, whose first finger the extracted-form gm/ID tables
/// sweep: two 2 um fingers on a shared drain at L 0.13 um.
pub fn reference(kind: Kind) -> LeafRequest {
    let params = [("w", "4u"), ("l", "0.13u"), ("ng", "2")].iter().map(|(key, value)| (key.to_string(), value.to_string())).collect();
    LeafRequest { name: crate::gmid::reference_leaf(kind), pcell: kind.name().to_string(), params }
}

/// The reference leaves of both MOS kinds.
pub fn references() -> Vec<LeafRequest> {
    Kind::ALL.into_iter().map(reference).collect()
}

/// Every leaf that the tiler will place for these cells, each unit's and each row's dummy, and
/// the reference leaves of the gm/ID tables.
pub fn requests(cells: &[Subcircuit]) -> Vec<LeafRequest> {
    let mut found: BTreeMap<String, LeafRequest> = BTreeMap::new();
    for leaf in references() {
        found.insert(leaf.name.clone(), leaf);
    }
    for cell in cells {
        for instance in &cell.instances {
            for fingers in [None, Some(1)] {
                let leaf = leaf_for(instance, fingers);
                found.entry(leaf.name.clone()).or_insert(leaf);
            }
        }
    }
    found.into_values().collect()
}

pub fn read_pins(path: &Path) -> Result<BTreeMap<String, Leaf>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    parse_pins(&text, &path.display().to_string())
}

pub fn parse_pins(text: &str, origin: &str) -> Result<BTreeMap<String, Leaf>, String> {
    let raw: BTreeMap<String, LeafPins> =
        serde_json::from_str(text).map_err(|error| format!("{origin}:{}: {error}", error.line()))?;
    let mut leaves = BTreeMap::new();
    for (name, pins) in raw {
        if pins.terminals.is_empty() || pins.terminals.values().any(Vec::is_empty) {
            return Err(format!("{origin}: leaf {name} has a terminal without shapes"));
        }
        let terminals = pins.terminals.iter().map(|(key, rects)| (key.clone(), rects.iter().map(|r| Rect::from_microns(r)).collect())).collect();
        leaves.insert(name.clone(), Leaf { name, bbox: Rect::from_microns(&pins.bbox), body: Rect::from_microns(&pins.body), terminals });
    }
    Ok(leaves)
}

// REFERENCE LEAVES OF THE EXTRACTED FORM

/// The first finger's drain and source in a transistor leaf, from its Activ, its gate fingers
/// and the drain strips: the diffusions are the Activ's gaps between the gates, and the one
/// that holds a drain strip is the drain.
pub fn diffusion(leaf: &Leaf) -> Result<Diffusion, String> {
    let mut gates: Vec<Rect> = leaf.terminals.get("g").ok_or_else(|| format!("leaf {} has no gate", leaf.name))?.clone();
    gates.sort_by_key(|gate| gate.x0);
    let drains = leaf.terminals.get("d").ok_or_else(|| format!("leaf {} has no drain", leaf.name))?;
    let body = leaf.body;
    if gates.len() < 2 || gates.iter().any(|gate| gate.x0 <= body.x0 || gate.x1 >= body.x1) || gates.windows(2).any(|pair| pair[1].x0 <= pair[0].x1) {
        return Err(format!("leaf {} needs two gates or more across its Activ, apart from each other", leaf.name));
    }
    let um = |nm: i64| nm as f64 / 1000.0;
    // (x0, x1, gates touched) of the finger's left and right diffusion
    let left = (body.x0, gates[0].x0, 1.0);
    let right = (gates[0].x1, gates[1].x0, 2.0);
    let measure = |(x0, x1, share): (i64, i64, f64)| {
        let (w, h) = (um(x1 - x0), um(body.height()));
        let round = |value: f64| (value * 1e4).round() / 1e4;
        (round(w * h / share), round(2.0 * (w + h) / share))
    };
    let holds_drain = |(x0, x1, _): (i64, i64, f64)| drains.iter().any(|strip| strip.center_x() > x0 && strip.center_x() < x1);
    let (drain, source) = match (holds_drain(left), holds_drain(right)) {
        (false, true) => (measure(right), measure(left)),
        (true, false) => (measure(left), measure(right)),
        _ => return Err(format!("leaf {}: no single drain beside its first gate", leaf.name)),
    };
    Ok(Diffusion { ad_um2: drain.0, pd_um: drain.1, as_um2: source.0, ps_um: source.1 })
}

/// The extracted forms, from the reference leaves in a leaves.pins.json.
pub fn extracted_forms(pins: &Path) -> Result<Forms, String> {
    let leaves = read_pins(pins)?;
    let form = |kind: Kind| -> Result<(Kind, Form), String> {
        let name = crate::gmid::reference_leaf(kind);
        let leaf = leaves.get(&name).ok_or_else(|| format!("{}: no reference leaf {name}", pins.display()))?;
        Ok((kind, Form::Extracted(diffusion(leaf)?)))
    };
    Ok([form(Kind::Nmos)?, form(Kind::Pmos)?])
}
