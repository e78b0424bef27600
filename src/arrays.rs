use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArrayFile {
    pub cell: Vec<ArrayCell>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArrayCell {
    pub name: String,
    pub ports: Vec<String>,
    pub pattern: String,
    pub ring: Ring,
    pub device: Vec<ArrayDevice>,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Ring {
    pub kind: RingKind,
    pub net: String,
}

#[derive(Debug, Clone, Copy, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum RingKind {
    Ptap,
    Ntap,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArrayDevice {
    pub name: String,
    pub model: String,
    pub nets: Vec<String>,
    pub units: usize,
    pub w: f64, // um, one unit
    pub l: Option<f64>,
    pub ng: Option<u32>,
    pub resistance: Option<f64>, // ohm, all segments in series
}

pub fn read(path: &Path) -> Result<ArrayFile, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let file: ArrayFile = toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))?;
    for cell in &file.cell {
        let letters: usize = cell.pattern.chars().filter(|c| c.is_ascii_alphabetic()).count();
        let units: usize = cell.device.iter().map(|device| device.units).sum();
        if letters != units {
            return Err(format!("{}: cell {} has {units} units but its pattern places {letters}", path.display(), cell.name));
        }
    }
    Ok(file)
}
