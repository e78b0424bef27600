use std::path::Path;

/// Reported when a transient ends out of band, far above any settling limit.
pub const NEVER_SETTLED_US: f64 = 1000.0;

const SUPPLY_FINAL_V: f64 = 1e-3; // start of the settling count
const VB_BAND_V: f64 = 0.020;
const IREF_BAND: f64 = 0.05; // of the design Iref

const NPN_VCE: [&str; 3] = ["vce_q1", "vce_q2", "vce_qs"];
const STARTUP_RUNS: [&str; 3] = ["low", "ramp_100us", "ramp_1us"];

fn read_text(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))
}

// DATA FILES

/// A data file of ngspice's wrdata, written with wr_vecnames and wr_singlescale: a header of
/// vector names, then one row a point, the scale first.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    origin: String,
    names: Vec<String>,
    rows: Vec<Vec<f64>>,
}

impl Table {
    pub fn read(path: &Path) -> Result<Table, String> {
        Table::parse(&read_text(path)?, &path.display().to_string())
    }

    pub fn parse(text: &str, origin: &str) -> Result<Table, String> {
        let mut lines = text.lines().enumerate();
        let header = lines.next().map_or("", |(_, line)| line);
        let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
        if names.is_empty() {
            return Err(format!("{origin}:1: no header of vector names"));
        }
        if names.iter().any(|name| name.parse::<f64>().is_ok()) {
            return Err(format!("{origin}:1: the header holds a number, so the file was written without wr_vecnames"));
        }
        for (index, name) in names.iter().enumerate() {
            if names[..index].iter().any(|other| other.eq_ignore_ascii_case(name)) {
                return Err(format!("{origin}:1: vector {name} appears twice"));
            }
        }

        let mut rows = Vec::new();
        let mut count = 1;
        for (index, line) in lines {
            let number = index + 1;
            count = number;
            if line.trim().is_empty() {
                continue;
            }
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() != names.len() {
                return Err(format!("{origin}:{number}: {} fields where the header names {}", fields.len(), names.len()));
            }
            let mut row = Vec::with_capacity(names.len());
            for (field, name) in fields.iter().zip(&names) {
                let value = field.parse::<f64>().ok().filter(|value| value.is_finite());
                row.push(value.ok_or_else(|| format!("{origin}:{number}: {name} is '{field}', not a finite number"))?);
            }
            rows.push(row);
        }
        if rows.is_empty() {
            return Err(format!("{origin}:{}: no data rows after the header", count + 1));
        }
        Ok(Table { origin: origin.to_string(), names, rows })
    }

    pub fn origin(&self) -> &str {
        &self.origin
    }

    pub fn names(&self) -> &[String] {
        &self.names
    }

    pub fn column(&self, name: &str) -> Result<Vec<f64>, String> {
        let index = self
            .names
            .iter()
            .position(|other| other.eq_ignore_ascii_case(name))
            .ok_or_else(|| format!("{}:1: no column {name}", self.origin))?;
        Ok(self.rows.iter().map(|row| row[index]).collect())
    }

    /// The first column, which must be the named scale (temp-sweep, v-sweep or time).
    pub fn scale(&self, name: &str) -> Result<Vec<f64>, String> {
        if !self.names[0].eq_ignore_ascii_case(name) {
            return Err(format!("{}:1: the scale is {}, where {name} is expected", self.origin, self.names[0]));
        }
        self.column(name)
    }
}

// DESIGN INCLUDE

fn numeric_length(text: &[u8]) -> usize {
    let digits = |from: usize| text[from..].iter().take_while(|byte| byte.is_ascii_digit()).count();
    let mut at = usize::from(matches!(text.first(), Some(b'+' | b'-')));
    let whole = digits(at);
    at += whole;
    let mut fraction = 0;
    if text.get(at) == Some(&b'.') {
        fraction = digits(at + 1);
        at += 1 + fraction;
    }
    if whole + fraction == 0 {
        return 0;
    }
    if matches!(text.get(at), Some(b'e' | b'E')) {
        let sign = usize::from(matches!(text.get(at + 1), Some(b'+' | b'-')));
        let exponent = digits(at + 1 + sign);
        if exponent > 0 {
            at += 1 + sign + exponent;
        }
    }
    at
}

/// A SPICE number with an optional scale suffix (t, g, meg, k, m, mil, u, n, p, f, a).
/// Letters after the scale are a unit and are ignored, as in SPICE.
pub fn spice_number(text: &str) -> Option<f64> {
    let text = text.trim().to_ascii_lowercase();
    let length = numeric_length(text.as_bytes());
    if length == 0 {
        return None;
    }
    let (number, suffix) = text.split_at(length);
    let value: f64 = number.parse().ok()?;
    if !suffix.bytes().all(|byte| byte.is_ascii_alphabetic()) {
        return None;
    }
    let scale = if suffix.starts_with("meg") {
        1e6
    } else if suffix.starts_with("mil") {
        25.4e-6
    } else {
        match suffix.bytes().next() {
            Some(b't') => 1e12,
            Some(b'g') => 1e9,
            Some(b'k') => 1e3,
            Some(b'm') => 1e-3,
            Some(b'u') => 1e-6,
            Some(b'n') => 1e-9,
            Some(b'p') => 1e-12,
            Some(b'f') => 1e-15,
            Some(b'a') => 1e-18,
            _ => 1.0,
        }
    };
    Some(value * scale).filter(|value| value.is_finite())
}

/// The assignments of one .param line as (name, value text).
fn assignments(body: &str) -> Option<Vec<(String, String)>> {
    let pieces: Vec<&str> = body.split('=').collect();
    if pieces.len() < 2 {
        return None;
    }
    let mut list = Vec::new();
    let mut name = match pieces[0].split_whitespace().collect::<Vec<_>>()[..] {
        [name] => name.to_string(),
        _ => return None,
    };
    for (index, piece) in pieces.iter().enumerate().skip(1) {
        let words: Vec<&str> = piece.split_whitespace().collect();
        let value_words = if index + 1 == pieces.len() { words.len() } else { words.len().checked_sub(1)? };
        if value_words == 0 {
            return None;
        }
        list.push((name, words[..value_words].join(" ")));
        name = words.last()?.to_string();
    }
    Some(list)
}

/// The value of one `.param` of a SPICE file. A missing, repeated or unreadable one fails.
pub fn param_value(text: &str, name: &str, origin: &str) -> Result<f64, String> {
    let mut found: Option<(usize, String)> = None;
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.starts_with('*') {
            continue;
        }
        let Some((keyword, body)) = line.split_once(char::is_whitespace) else {
            continue;
        };
        if !keyword.eq_ignore_ascii_case(".param") {
            continue;
        }
        let list = assignments(body).ok_or_else(|| format!("{origin}:{}: not a .param assignment: {line}", index + 1))?;
        for (key, value) in list {
            if !key.eq_ignore_ascii_case(name) {
                continue;
            }
            if let Some((first, _)) = found {
                return Err(format!("{origin}: .param {name} is set twice (lines {} and {})", first + 1, index + 1));
            }
            found = Some((index, value));
        }
    }
    let (index, value) = found.ok_or_else(|| format!("{origin}: no .param {name}"))?;
    spice_number(&value).ok_or_else(|| format!("{origin}:{}: .param {name} = '{value}' is not a number", index + 1))
}

pub fn read_param_value(path: &Path, name: &str) -> Result<f64, String> {
    param_value(&read_text(path)?, name, &path.display().to_string())
}

// LOG

// FIGURES

fn paired(what: &str, scale: &[f64], values: &[f64]) -> Result<(), String> {
    if scale.len() != values.len() {
        return Err(format!("{what} has {} scale points and {} values", scale.len(), values.len()));
    }
    if scale.len() < 2 {
        return Err(format!("{what} has {} points, at least 2 are needed", scale.len()));
    }
    if scale.iter().chain(values).any(|value| !value.is_finite()) {
        return Err(format!("{what} holds a value that is not finite"));
    }
    Ok(())
}

fn range(values: &[f64]) -> (f64, f64) {
    values.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), &value| (low.min(value), high.max(value)))
}

/// The box temperature coefficient of vb in ppm/K over the whole sweep.
pub fn box_tc_ppm(temperature: &[f64], vb: &[f64]) -> Result<f64, String> {
    paired("the temperature sweep", temperature, vb)?;
    let (cold, hot) = range(temperature);
    if hot <= cold {
        return Err(format!("the temperature sweep spans no range (all points at {cold} C)"));
    }
    let (low, high) = range(vb);
    let mean = vb.iter().sum::<f64>() / vb.len() as f64;
    if mean <= 0.0 {
        return Err(format!("the mean of vb is {mean} V, which is not positive"));
    }
    Ok((high - low) / (mean * (hot - cold)) * 1e6)
}

/// The line regulation of vb in mV/V between the lowest and the highest supply, as a magnitude.
pub fn line_mv_per_v(supply: &[f64], vb: &[f64]) -> Result<f64, String> {
    paired("the supply sweep", supply, vb)?;
    let lowest = (0..supply.len()).fold(0, |best, index| if supply[index] < supply[best] { index } else { best });
    let highest = (0..supply.len()).fold(0, |best, index| if supply[index] > supply[best] { index } else { best });
    let span = supply[highest] - supply[lowest];
    if span <= 0.0 {
        return Err(format!("the supply sweep spans no range (all points at {} V)", supply[lowest]));
    }
    Ok((vb[highest] - vb[lowest]).abs() / span * 1000.0)
}

fn same_point(a: f64, b: f64) -> bool {
    let gap = (a - b).abs();
    gap <= 1e-12 || gap <= 1e-9 * a.abs().max(b.abs())
}

/// The largest difference in mV between an up sweep and a down sweep, each given as
/// (scale, vb). Points are matched by their scale value, as the down sweep runs in reverse.
pub fn split_mv(up: (&[f64], &[f64]), down: (&[f64], &[f64])) -> Result<f64, String> {
    paired("the up sweep", up.0, up.1)?;
    paired("the down sweep", down.0, down.1)?;
    if up.0.len() != down.0.len() {
        return Err(format!("the up sweep has {} points and the down sweep {}", up.0.len(), down.0.len()));
    }
    let mut taken = vec![false; down.0.len()];
    let mut worst: f64 = 0.0;
    for (&point, &value) in up.0.iter().zip(up.1) {
        let index = (0..down.0.len())
            .find(|&index| !taken[index] && same_point(point, down.0[index]))
            .ok_or_else(|| format!("the down sweep has no point at {point}, where the up sweep has one"))?;
        taken[index] = true;
        worst = worst.max((value - down.1[index]).abs());
    }
    Ok(worst * 1000.0)
}

/// The greatest value over every column.
pub fn vce_max(columns: &[&[f64]]) -> Result<f64, String> {
    let values: Vec<f64> = columns.iter().flat_map(|column| column.iter().copied()).collect();
    if values.is_empty() {
        return Err("no collector-emitter voltage is given".into());
    }
    if values.iter().any(|value| !value.is_finite()) {
        return Err("a collector-emitter voltage is not finite".into());
    }
    Ok(values.iter().copied().fold(f64::NEG_INFINITY, f64::max))
}

/// The settling time in us of vb and Iref after the supply reaches its final value.
/// A transient whose last sample is out of band gives NEVER_SETTLED_US.
pub fn settle_us(time: &[f64], supply: &[f64], vb: &[f64], iref: &[f64], vb_design: f64, iref_design: f64) -> Result<f64, String> {
    let count = time.len();
    if [supply, vb, iref].iter().any(|column| column.len() != count) {
        return Err(format!("the transient's columns differ in length (time {count}, supply {}, vb {}, iref {})", supply.len(), vb.len(), iref.len()));
    }
    if count < 2 {
        return Err(format!("the transient has {count} samples, at least 2 are needed"));
    }
    if [time, supply, vb, iref].iter().any(|column| column.iter().any(|value| !value.is_finite())) {
        return Err("the transient holds a value that is not finite".into());
    }
    if !vb_design.is_finite() || !iref_design.is_finite() || iref_design == 0.0 {
        return Err(format!("the design values vb = {vb_design} V and Iref = {iref_design} A give no band"));
    }
    if let Some(index) = (1..count).find(|&index| time[index] <= time[index - 1]) {
        return Err(format!("time does not rise at sample {index} ({} s after {} s)", time[index], time[index - 1]));
    }

    let last = count - 1;
    let start = (0..count).find(|&index| (supply[index] - supply[last]).abs() <= SUPPLY_FINAL_V).unwrap_or(last);
    let inside = |index: usize| (vb[index] - vb_design).abs() <= VB_BAND_V && (iref[index] - iref_design).abs() <= IREF_BAND * iref_design.abs();
    if !inside(last) {
        return Ok(NEVER_SETTLED_US);
    }
    let settled = match (start..count).rev().find(|&index| !inside(index)) {
        Some(index) => index + 1,
        None => start,
    };
    Ok((time[settled] - time[start]) * 1e6)
}

// RUN FOLDERS

struct Sweep {
    origin: String,
    scale: Vec<f64>,
    vb: Vec<f64>,
    vce: Vec<Vec<f64>>,
}

impl Sweep {
    fn read(path: &Path, scale: &str) -> Result<Sweep, String> {
        let table = Table::read(path)?;
        let mut vce = Vec::new();
        for name in NPN_VCE {
            vce.push(table.column(name)?);
        }
        for name in table.names().iter().filter(|name| name.starts_with("vce_") && !NPN_VCE.iter().any(|npn| npn.eq_ignore_ascii_case(name))) {
            vce.push(table.column(name)?);
        }
        Ok(Sweep { origin: table.origin().to_string(), scale: table.scale(scale)?, vb: table.column("vb")?, vce })
    }

    fn pair(&self) -> (&[f64], &[f64]) {
        (&self.scale, &self.vb)
    }
}

fn design_pair(include: &Path, corner: &str) -> Result<(f64, f64), String> {
    let text = read_text(include)?;
    let origin = include.display().to_string();
    let vb_design = param_value(&text, "vb_design", &origin)?;
    let name = format!("iref_design_{corner}");
    let iref_design = param_value(&text, &name, &origin)?;
    if iref_design == 0.0 {
        return Err(format!("{origin}: .param {name} is zero"));
    }
    Ok((vb_design, iref_design))
}

/// The figures of a bandgap run folder at one corner.
pub fn bandgap_figures(folder: &Path, corner: &str, include: &Path) -> Result<Vec<(String, f64)>, String> {
    let log_path = folder.join("run.log");
    let log = read_text(&log_path)?;
    let in_log = |name: &str| printed(&log, name).map_err(|error| format!("{}: {error}", log_path.display()));
    let vb_v = in_log("vb_v")?;
    let iref_ua = in_log("iref_ua")?;
    let (vb_design, iref_design) = design_pair(include, corner)?;

    let temp_up = Sweep::read(&folder.join("temp_up.txt"), "temp-sweep")?;
    let temp_down = Sweep::read(&folder.join("temp_down.txt"), "temp-sweep")?;
    let supply_up = Sweep::read(&folder.join("supply_up.txt"), "v-sweep")?;
    let supply_down = Sweep::read(&folder.join("supply_down.txt"), "v-sweep")?;

    let both = |up: &Sweep, down: &Sweep| split_mv(up.pair(), down.pair()).map_err(|error| format!("{} and {}: {error}", up.origin, down.origin));
    let split = both(&temp_up, &temp_down)?.max(both(&supply_up, &supply_down)?);
    let tc = box_tc_ppm(&temp_up.scale, &temp_up.vb).map_err(|error| format!("{}: {error}", temp_up.origin))?;
    let line = line_mv_per_v(&supply_up.scale, &supply_up.vb).map_err(|error| format!("{}: {error}", supply_up.origin))?;
    let columns: Vec<&[f64]> = [&temp_up, &temp_down, &supply_up, &supply_down].iter().flat_map(|sweep| sweep.vce.iter().map(Vec::as_slice)).collect();

    Ok(vec![
        ("vb_error_mv".into(), (vb_v - vb_design) * 1000.0),
        ("iref_error_pct".into(), (iref_ua * 1e-6 - iref_design) / iref_design * 100.0),
        ("vb_tc_ppm".into(), tc),
        ("vb_line_mv_per_v".into(), line),
        ("sweep_split_mv".into(), split),
        ("vce_max_v".into(), vce_max(&columns)?),
    ])
}

/// The settling times of a startup run folder at one corner, each run's and the greatest.
pub fn startup_figures(folder: &Path, corner: &str, include: &Path) -> Result<Vec<(String, f64)>, String> {
    let (vb_design, iref_design) = design_pair(include, corner)?;
    let mut list = Vec::new();
    let mut end = Vec::new();
    for run in STARTUP_RUNS {
        let path = folder.join(format!("{run}.txt"));
        let table = Table::read(&path)?;
        let time = table.scale("time")?;
        let (vb, iref) = (table.column("vb")?, table.column("iref")?);
        let settle = settle_us(&time, &table.column("vdd")?, &vb, &iref, vb_design, iref_design).map_err(|error| format!("{}: {error}", path.display()))?;
        list.push((format!("settle_{run}_us"), settle));
        if end.is_empty() {
            end = vec![("vb_end_v".to_string(), vb[vb.len() - 1]), ("iref_end_ua".to_string(), iref[iref.len() - 1] * 1e6)];
        }
    }
    let slowest = list.iter().map(|(_, settle)| *settle).fold(f64::NEG_INFINITY, f64::max);
    list.push(("settle_us".into(), slowest));

    // Where the first run ends, so that a run that never settles still shows its mismatch.
    list.extend(end);
    Ok(list)
}

pub fn format_figures(list: &[(String, f64)]) -> String {
    list.iter().map(|(name, value)| format!("{name} = {value:.6}\n")).collect()
}

/// A printed `name = number` in an ngspice log. A missing, unreadable or non-finite one fails.
pub fn printed(log: &str, name: &str) -> Result<f64, String> {
    let prefix = format!("{name} = ");
    let line = log.lines().find(|line| line.trim_start().starts_with(&prefix)).ok_or_else(|| format!("the log prints no {name}"))?;
    let text = line.trim_start()[prefix.len()..].split_whitespace().next().unwrap_or("");
    text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| format!("{name} = '{text}' is not a finite number"))
}
