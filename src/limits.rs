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
}

// Only the corners are read here; the rows belong to signoff.
#[derive(Debug, Deserialize)]
struct LimitsFile {
    corner: Option<Vec<Corner>>,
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
        if corners.iter().filter(|other| other.name == corner.name).count() > 1 {
            return Err(format!("{origin}: corner {} is given twice", corner.name));
        }
    }
    Ok(corners)
}
