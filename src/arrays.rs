use crate::netlist::{self, Subcircuit};
use crate::pattern::Pattern;
use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArrayFile {
    pub cell: Vec<ArrayCell>,
}

/// One array: which devices of the core it places, how, and its guard ring. The units and
/// their sizes come from the core's netlist.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArrayCell {
    pub name: String,
    pub devices: Vec<String>,
    pub pattern: Kind,
    pub rows: Option<usize>,
    pub ring: Ring,
}

#[derive(Debug, Clone, Copy, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Row,      // every unit in device order, over `rows` rows
    Centre,   // the second device's units in the middle of the first's
    Centroid, // two devices of equal even counts, ABBA over BAAB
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

pub fn read(path: &Path) -> Result<ArrayFile, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let file: ArrayFile = toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))?;
    for cell in &file.cell {
        if cell.devices.is_empty() || cell.devices.len() > 26 {
            return Err(format!("{}: cell {} places {} devices", path.display(), cell.name, cell.devices.len()));
        }
        if cell.rows == Some(0) || (cell.rows.is_some() && cell.pattern != Kind::Row) {
            return Err(format!("{}: cell {} gives rows, which only a row pattern takes, at least 1", path.display(), cell.name));
        }
        if let Some(other) = file.cell.iter().find(|other| other.name != cell.name && other.devices.iter().any(|device| cell.devices.contains(device))) {
            return Err(format!("{}: cells {} and {} place the same device", path.display(), cell.name, other.name));
        }
    }
    Ok(file)
}

impl ArrayCell {
    /// The array's own netlist: the core's units of its devices.
    pub fn netlist(&self, core: &Subcircuit) -> Result<Subcircuit, String> {
        netlist::part(core, &self.name, &self.devices, &self.ring.net)
    }

    /// The letters of the array, A for the first device, for these counts of units.
    pub fn pattern(&self, counts: &[usize]) -> Result<Pattern, String> {
        let letter = |index: usize| (b'A' + index as u8) as char;
        let fail = |why: &str| Err(format!("{}: {why}, for {counts:?} units of {:?}", self.name, self.devices));
        if counts.len() != self.devices.len() || counts.iter().any(|&count| count == 0) {
            return fail("a device without units");
        }
        let rows = match self.pattern {
            Kind::Row => {
                let letters: Vec<char> = counts.iter().enumerate().flat_map(|(index, &count)| std::iter::repeat(letter(index)).take(count)).collect();
                let rows = self.rows.unwrap_or(1);
                if rows > letters.len() {
                    return fail(&format!("{rows} rows"));
                }
                let (short, extra) = (letters.len() / rows, letters.len() % rows);
                let mut start = 0;
                (0..rows)
                    .map(|row| {
                        let length = short + usize::from(row < extra);
                        start += length;
                        letters[start - length..start].to_vec()
                    })
                    .collect()
            }
            Kind::Centre => {
                if counts.len() != 2 {
                    return fail("a centre pattern takes two devices");
                }
                let left = counts[0] / 2;
                let mut row = vec!['A'; left];
                row.extend(std::iter::repeat('B').take(counts[1]));
                row.extend(std::iter::repeat('A').take(counts[0] - left));
                vec![row]
            }
            Kind::Centroid => {
                if counts.len() != 2 || counts[0] != counts[1] || counts[0] % 2 != 0 {
                    return fail("a common centroid takes two devices of equal, even counts");
                }
                let bottom: Vec<char> = (0..counts[0] / 2).flat_map(|k| if k % 2 == 0 { ['A', 'B'] } else { ['B', 'A'] }).collect();
                let top = bottom.iter().map(|&c| if c == 'A' { 'B' } else { 'A' }).collect();
                vec![bottom, top]
            }
        };
        Ok(Pattern { rows })
    }
}
