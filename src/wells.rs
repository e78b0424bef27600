use std::fmt::Write;
use std::path::Path;

/// One well that the tiler draws tied to a signal node, for one size of the pair's unit.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub pair_unit_um: f64,
    pub mr_units: usize,
    pub net: String,
    pub area_um2: f64,
    pub perimeter_um: f64,
}

const HEADER: &str = "pair_unit_um,mr_units,net,area_um2,perimeter_um";

/// The tiler's wells over the sizes that sizing may choose.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Table {
    pub rows: Vec<Row>,
}

impl Table {
    pub fn read(path: &Path) -> Result<Table, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        Table::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, origin: &str) -> Result<Table, String> {
        let mut lines = text.lines().enumerate().filter(|(_, line)| !line.starts_with('#'));
        match lines.next() {
            Some((_, line)) if line.trim() == HEADER => {}
            _ => return Err(format!("{origin}: the first line must be {HEADER}")),
        }
        let mut rows = Vec::new();
        for (index, line) in lines {
            let fail = || format!("{origin}:{}: not a row of {HEADER}: {line}", index + 1);
            let fields: Vec<&str> = line.split(',').map(str::trim).collect();
            if fields.len() != 5 {
                return Err(fail());
            }
            let number = |text: &str| text.parse::<f64>().ok().filter(|value| value.is_finite() && *value > 0.0);
            let (Some(pair_unit_um), Ok(mr_units), Some(area_um2), Some(perimeter_um)) = (number(fields[0]), fields[1].parse::<usize>(), number(fields[3]), number(fields[4])) else {
                return Err(fail());
            };
            if fields[2].is_empty() {
                return Err(fail());
            }
            rows.push(Row { pair_unit_um, mr_units, net: fields[2].to_string(), area_um2, perimeter_um });
        }
        if rows.is_empty() {
            return Err(format!("{origin}: no wells"));
        }
        Ok(Table { rows })
    }

    pub fn write(&self, source: &str) -> String {
        let mut text = format!("# Written by morgm wells from {source}\n{HEADER}\n");
        for row in &self.rows {
            let _ = writeln!(text, "{},{},{},{:.4},{:.4}", row.pair_unit_um, row.mr_units, row.net, row.area_um2, row.perimeter_um);
        }
        text
    }

    /// The well on `net` for this pair unit and count of MR units.
    pub fn find(&self, pair_unit_um: f64, mr_units: usize, net: &str) -> Result<&Row, String> {
        self.rows
            .iter()
            .find(|row| (row.pair_unit_um - pair_unit_um).abs() < 1e-9 && row.mr_units == mr_units && row.net == net)
            .ok_or_else(|| format!("the well table has no well on {net} for a pair unit of {pair_unit_um} um and {mr_units} units of MR"))
    }
}

/// Relative difference allowed between a drawn well and the one sizing used, which holds
/// four significant figures.
pub const TOLERANCE: f64 = 1e-3;

/// Holds each drawn well, (net, area, perimeter), to the one that sizing used on the same net.
pub fn compare(drawn: &[(String, f64, f64)], used: &[(String, f64, f64)]) -> Result<(), String> {
    for (net, area, perimeter) in used {
        let (_, drawn_area, drawn_perimeter) = drawn.iter().find(|(name, _, _)| name == net).ok_or_else(|| format!("no drawn well on {net}, which sizing used"))?;
        for (what, drawn, used) in [("area", drawn_area, area), ("perimeter", drawn_perimeter, perimeter)] {
            if (drawn - used).abs() > TOLERANCE * used.abs() {
                return Err(format!("the well on {net} is drawn with a {what} of {drawn:.4}, and sizing used {used:.4}"));
            }
        }
    }
    Ok(())
}
