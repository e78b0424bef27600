/// Rows of device letters, bottom row first.
#[derive(Debug, Clone, PartialEq)]
pub struct Pattern {
    pub rows: Vec<Vec<char>>,
}

impl Pattern {
    pub fn parse(text: &str) -> Result<Pattern, String> {
        let rows: Vec<Vec<char>> = text.split('/').map(|row| row.trim().chars().collect()).collect();
        if rows.iter().any(|row| row.is_empty()) {
            return Err(format!("pattern {text:?} has an empty row"));
        }
        if let Some(bad) = rows.iter().flatten().find(|c| !c.is_ascii_uppercase()) {
            return Err(format!("pattern {text:?} holds {bad:?}; use capital letters"));
        }
        Ok(Pattern { rows })
    }

    pub fn count(&self, letter: char) -> usize {
        self.rows.iter().flatten().filter(|&&c| c == letter).count()
    }

    /// Mean slot position of a letter, in unit pitches (column, row).
    pub fn centroid(&self, letter: char) -> Option<(f64, f64)> {
        let mut sum = (0.0, 0.0);
        let mut count = 0.0;
        for (row, letters) in self.rows.iter().enumerate() {
            for (column, &c) in letters.iter().enumerate() {
                if c == letter {
                    sum.0 += column as f64;
                    sum.1 += row as f64;
                    count += 1.0;
                }
            }
        }
        (count > 0.0).then(|| (sum.0 / count, sum.1 / count))
    }

    pub fn letters(&self) -> Vec<char> {
        let mut letters: Vec<char> = self.rows.iter().flatten().copied().collect();
        letters.sort();
        letters.dedup();
        letters
    }

    /// True when every letter's centroid lies on one point.
    pub fn common_centroid(&self) -> bool {
        let centroids: Vec<(f64, f64)> = self.letters().iter().filter_map(|&c| self.centroid(c)).collect();
        centroids.windows(2).all(|pair| (pair[0].0 - pair[1].0).abs() < 1e-9 && (pair[0].1 - pair[1].1).abs() < 1e-9)
    }

    /// The rows as one text, bottom row first, as `parse` reads it.
    pub fn text(&self) -> String {
        self.rows.iter().map(|row| row.iter().collect::<String>()).collect::<Vec<_>>().join("/")
    }

    /// The letters of one row as written, read back for interdigitation.
    pub fn sequence(&self, row: usize) -> String {
        self.rows[row].iter().collect()
    }
}
