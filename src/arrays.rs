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
    /// nets strapped on Metal3 and brought out of the ring on a Metal4 riser, to keep them off
    /// a signal net's well
    #[serde(default)]
    pub metal3: Vec<String>,
    #[serde(default)]
    pub exit: Exit,
    /// Metal3 nets that leave upward where `exit` is down, or downward where it is up
    #[serde(default)]
    pub turned: Vec<String>,
    #[serde(default)]
    pub side: Side,
    /// nets that carry the array's DC current, on wide straps and reached at every strap
    #[serde(default)]
    pub wide: Vec<String>,
}

/// The side of the array where the Metal3 nets leave it; the other nets leave on the other.
#[derive(Debug, Clone, Copy, Default, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Side {
    #[default]
    East,
    West,
}

/// The side of the ring where the Metal3 nets leave the array.
#[derive(Debug, Clone, Copy, Default, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Exit {
    #[default]
    Down,
    Up,
}

#[derive(Debug, Clone, Copy, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Row,      // every unit in device order, over `rows` rows
    Centre,   // the second device's units in the middle of the first's, over `rows` rows
    Centroid, // two devices of equal even counts, ABBA over BAAB
    Quad,     // two devices of equal even counts, one device a row, A B B A from the bottom
}

impl Kind {
    /// True for the patterns whose devices must share one centroid.
    pub fn centred(self) -> bool {
        self != Kind::Row
    }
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
        if cell.rows == Some(0) || (cell.rows.is_some() && !matches!(cell.pattern, Kind::Row | Kind::Centre)) {
            return Err(format!("{}: cell {} gives rows, which only a row or centre pattern takes, at least 1", path.display(), cell.name));
        }
        if let Some(other) = file.cell.iter().find(|other| other.name != cell.name && other.devices.iter().any(|device| cell.devices.contains(device))) {
            return Err(format!("{}: cells {} and {} place the same device", path.display(), cell.name, other.name));
        }
    }
    Ok(file)
}

impl ArrayCell {
    /// The side of the ring where a Metal3 net leaves the array.
    pub fn exit_of(&self, net: &str) -> Exit {
        match (self.exit, self.turned.iter().any(|other| other == net)) {
            (Exit::Down, false) | (Exit::Up, true) => Exit::Down,
            _ => Exit::Up,
        }
    }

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
                let rows = self.rows.unwrap_or(1);
                if rows == 1 {
                    let left = counts[0] / 2;
                    let mut row = vec!['A'; left];
                    row.extend(std::iter::repeat('B').take(counts[1]));
                    row.extend(std::iter::repeat('A').take(counts[0] - left));
                    vec![row]
                } else {
                    // B takes the slots nearest the middle of a grid of equal rows
                    let total = counts[0] + counts[1];
                    if total % rows != 0 || rows % 2 == 0 {
                        return fail(&format!("a centre pattern over {rows} rows takes an odd count of rows that divides the units"));
                    }
                    let length = total / rows;
                    let mut slots: Vec<(usize, usize)> = (0..rows).flat_map(|row| (0..length).map(move |column| (row, column))).collect();
                    let distance = |&(row, column): &(usize, usize)| {
                        let dy = 2 * row as i64 - (rows as i64 - 1);
                        let dx = 2 * column as i64 - (length as i64 - 1);
                        (dx * dx + dy * dy, dy.abs(), column)
                    };
                    slots.sort_by_key(distance);
                    let mut grid = vec![vec!['A'; length]; rows];
                    for (row, column) in slots.into_iter().take(counts[1]) {
                        grid[row][column] = 'B';
                    }
                    grid
                }
            }
            Kind::Quad => {
                if counts.len() != 2 || counts[0] != counts[1] || counts[0] % 2 != 0 {
                    return fail("a four-row pattern takes two devices of equal, even counts");
                }
                let half = counts[0] / 2;
                vec![vec!['A'; half], vec!['B'; half], vec!['B'; half], vec!['A'; half]]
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
        let pattern = Pattern { rows };
        if self.pattern.centred() && !pattern.common_centroid() {
            return fail(&format!("the pattern {} has no common centroid", pattern.text()));
        }
        Ok(pattern)
    }
}
