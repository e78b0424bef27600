use crate::geometry::Rect;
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
pub fn reference(pcell: &str) -> LeafRequest {
    let params = [("w", "4u"), ("l", "0.13u"), ("ng", "2")].iter().map(|(key, value)| (key.to_string(), value.to_string())).collect();
    LeafRequest { name: format!("morgm_{pcell}_w4_l0p13_ng2"), pcell: pcell.to_string(), params }
}

/// The reference leaves of both MOS kinds.
pub fn references() -> Vec<LeafRequest> {
    ["nmos", "pmos"].into_iter().map(reference).collect()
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
