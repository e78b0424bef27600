use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Clone, Deserialize, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub res: Option<String>,
    pub cap: Option<String>,
    pub hbt: Option<String>,
}

impl Corner {
    /// The kit's section of cornerMOSlv.lib for this corner's process.
    pub fn mos_section(&self) -> Result<String, String> {
        match self.process.as_str() {
            "tt" | "ss" | "ff" | "sf" | "fs" => Ok(format!("mos_{}", self.process)),
            other => Err(format!("corner {}: unknown process '{other}'", self.name)),
        }
    }

    /// The resistor corner (typ, bcs or wcs), typ where the corner names none.
    pub fn res_corner(&self) -> Result<&str, String> {
        passive(&self.res, "resistor", &self.name)
    }

    /// The capacitor corner (typ, bcs or wcs), typ where the corner names none.
    pub fn cap_corner(&self) -> Result<&str, String> {
        passive(&self.cap, "capacitor", &self.name)
    }

    /// The HBT corner (typ, bcs or wcs), typ where the corner names none.
    pub fn hbt_corner(&self) -> Result<&str, String> {
        passive(&self.hbt, "HBT", &self.name)
    }

    /// The kit's section names of this corner: MOS, resistors, capacitors, diodes.
    pub fn sections(&self) -> Result<[String; 4], String> {
        Ok([self.mos_section()?, format!("res_{}", self.res_corner()?), format!("cap_{}", self.cap_corner()?), format!("dio_{}", self.process)])
    }

    /// The same corner at another temperature.
    pub fn at_temperature(&self, temp: f64) -> Corner {
        Corner { temp, ..self.clone() }
    }
}

fn passive<'a>(value: &'a Option<String>, kind: &str, corner: &str) -> Result<&'a str, String> {
    match value.as_deref() {
        None => Ok("typ"),
        Some(name @ ("typ" | "bcs" | "wcs")) => Ok(name),
        Some(other) => Err(format!("corner {corner}: unknown {kind} corner '{other}'")),
    }
}

/// A row of the specification table, as sizing reads it.
#[derive(Debug, Clone, Deserialize, PartialEq)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    #[serde(default)]
    pub stretch: bool,
}

#[derive(Debug, Deserialize)]
struct LimitsFile {
    corner: Option<Vec<Corner>>,
    spec: Option<Vec<Row>>,
}

/// The rows of a limits file.
pub struct Spec {
    origin: String,
    rows: Vec<Row>,
}

impl Spec {
    pub fn read(path: &Path) -> Result<Spec, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        let origin = path.display().to_string();
        let file: LimitsFile = toml::from_str(&text).map_err(|error| format!("{origin}: {error}"))?;
        Ok(Spec { origin, rows: file.spec.unwrap_or_default() })
    }

    pub fn rows(&self) -> &[Row] {
        &self.rows
    }

    /// The limit of a named binding row: its min or its max, as `bound` asks.
    pub fn binding(&self, name: &str, bound: &str) -> Result<f64, String> {
        let origin = &self.origin;
        let row = self.rows.iter().find(|row| row.name == name && !row.stretch).ok_or_else(|| format!("{origin}: no binding row {name}"))?;
        let value = match bound {
            "min" => row.min,
            "max" => row.max,
            _ => return Err(format!("{origin}: row {name}: '{bound}' is neither min nor max")),
        };
        value.ok_or_else(|| format!("{origin}: row {name} has no {bound}"))
    }
}

/// The slow-cold crossing, where the slow process meets the cold end of the range.
pub fn slow_cold() -> Corner {
    Corner { name: "slow_cold".into(), process: "ss".into(), vdd: 1.14, temp: -40.0, res: Some("wcs".into()), cap: Some("wcs".into()), hbt: Some("wcs".into()) }
}

pub fn read_corners(path: &Path) -> Result<Vec<Corner>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    parse_corners(&text, &path.display().to_string())
}

pub fn parse_corners(text: &str, origin: &str) -> Result<Vec<Corner>, String> {
    let file: LimitsFile = toml::from_str(text).map_err(|error| format!("{origin}: {error}"))?;
    let corners = file.corner.unwrap_or_default();
    if corners.is_empty() {
        return Err(format!("{origin}: no [[corner]]"));
    }
    for corner in &corners {
        corner.mos_section().map_err(|error| format!("{origin}: {error}"))?;
        corner.res_corner().map_err(|error| format!("{origin}: {error}"))?;
        corner.cap_corner().map_err(|error| format!("{origin}: {error}"))?;
        if corners.iter().filter(|other| other.name == corner.name).count() > 1 {
            return Err(format!("{origin}: corner {} is given twice", corner.name));
        }
    }
    Ok(corners)
}
