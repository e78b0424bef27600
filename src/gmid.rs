use crate::limits::{self, Corner};
use crate::relations::BOLTZMANN;
use crate::{ngspice, raw};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

// SWEEP GRID
pub const VGS_STEP: f64 = 0.01;
pub const VGS_POINTS: usize = 121; // 0 to 1.2 V
pub const VDS: [f64; 6] = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6];
pub const LENGTHS: [f64; 7] = [0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0];

// REFERENCE DEVICE
pub const FINGER_UM: f64 = 2.0;
pub const FINGERS: u32 = 2; // drain shared between the fingers, as in every even-finger unit
pub const WIDTH_UM: f64 = FINGER_UM * FINGERS as f64;
pub const FREQUENCY: f64 = 1e8; // AC admittance frequency

/// The drain and source of one finger as Magic extracts a leaf: each diffusion's area and
/// perimeter (gate edges included) shared equally among the gates that it touches.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Diffusion {
    pub ad_um2: f64,
    pub pd_um: f64,
    pub as_um2: f64,
    pub ps_um: f64,
}

/// The device that a table sweeps: the kit's schematic form (two fingers on a shared drain,
/// pre_layout=1), or one finger in the extracted form with the diffusions of a drawn leaf.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Form {
    Schematic,
    Extracted(Diffusion),
}

impl Form {
    pub fn width_um(self) -> f64 {
        match self {
            Form::Schematic => WIDTH_UM,
            Form::Extracted(_) => FINGER_UM,
        }
    }

    /// The instance parameters of the reference device at channel length `l`.
    pub fn size(self, l: f64) -> String {
        match self {
            Form::Schematic => format!("w={WIDTH_UM}u l={l}u ng={FINGERS}"),
            Form::Extracted(d) => format!("w={FINGER_UM}u l={l}u ng=1 ad={}p pd={}u as={}p ps={}u pre_layout=0", d.ad_um2, d.pd_um, d.as_um2, d.ps_um),
        }
    }
}

/// The leaf whose first finger is the extracted form's reference: the unit of two 2 um fingers
/// on a shared drain, at the shortest length, which the leaves' list always holds.
pub fn reference_leaf(kind: Kind) -> String {
    format!("morgm_{}_w4_l0p13_ng2", kind.name())
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Nmos,
    Pmos,
}

impl Kind {
    pub const ALL: [Kind; 2] = [Kind::Nmos, Kind::Pmos];

    pub fn name(self) -> &'static str {
        match self {
            Kind::Nmos => "nmos",
            Kind::Pmos => "pmos",
        }
    }

    pub fn model(self) -> &'static str {
        match self {
            Kind::Nmos => "sg13_lv_nmos",
            Kind::Pmos => "sg13_lv_pmos",
        }
    }

    fn sign(self) -> f64 {
        match self {
            Kind::Nmos => 1.0,
            Kind::Pmos => -1.0,
        }
    }
}

// COLUMNS
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Column {
    L,
    Vds,
    Vgs,
    Id,
    GmId,
    GdsId,
    Cgg,
    Cgs,
    Cgd,
    Cdg,
    Cdd,
    Csb,
    Vth,
    Vdss,
    Sid,
}

pub const COLUMNS: usize = 15;

impl Column {
    pub const ALL: [Column; COLUMNS] = [
        Column::L,
        Column::Vds,
        Column::Vgs,
        Column::Id,
        Column::GmId,
        Column::GdsId,
        Column::Cgg,
        Column::Cgs,
        Column::Cgd,
        Column::Cdg,
        Column::Cdd,
        Column::Csb,
        Column::Vth,
        Column::Vdss,
        Column::Sid,
    ];

    pub fn key(self) -> &'static str {
        match self {
            Column::L => "l",
            Column::Vds => "vds",
            Column::Vgs => "vgs",
            Column::Id => "id",
            Column::GmId => "gm_id",
            Column::GdsId => "gds_id",
            Column::Cgg => "cgg",
            Column::Cgs => "cgs",
            Column::Cgd => "cgd",
            Column::Cdg => "cdg",
            Column::Cdd => "cdd",
            Column::Csb => "csb",
            Column::Vth => "vth",
            Column::Vdss => "vdss",
            Column::Sid => "sid",
        }
    }

    /// The column's name in the table's header, with its unit.
    pub fn header(self) -> &'static str {
        match self {
            Column::L => "l_um",
            Column::Vds => "vds_v",
            Column::Vgs => "vgs_v",
            Column::Id => "id_ua_per_um",
            Column::GmId => "gm_id_per_v",
            Column::GdsId => "gds_id_per_v",
            Column::Cgg => "cgg_ff_per_um",
            Column::Cgs => "cgs_ff_per_um",
            Column::Cgd => "cgd_ff_per_um",
            Column::Cdg => "cdg_ff_per_um",
            Column::Cdd => "cdd_ff_per_um",
            Column::Csb => "csb_ff_per_um",
            Column::Vth => "vth_v",
            Column::Vdss => "vdss_v",
            Column::Sid => "sid_pa2_per_hz_um",
        }
    }

    pub fn parse(text: &str) -> Result<Column, String> {
        Column::ALL
            .into_iter()
            .find(|column| column.key() == text || column.header() == text)
            .ok_or_else(|| format!("unknown column '{text}'"))
    }

    fn index(self) -> usize {
        self as usize
    }
}

/// One bias point of the reference device, every value a magnitude and per um of width.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Row {
    pub values: [f64; COLUMNS],
}

impl Row {
    pub fn get(&self, column: Column) -> f64 {
        self.values[column.index()]
    }
}

// DECKS
/// The specification's corners and the slow-cold crossing, which sizing and prediction treat
/// as a corner. The fast-hot crossing is not among them (signoff/pending, morgm:sizing:fast_hot).
pub fn corners(limits_file: &Path) -> Result<Vec<Corner>, String> {
    let mut corners = limits::read_corners(limits_file)?;
    if !corners.iter().any(|corner| corner.name == "slow_cold") {
        corners.push(limits::slow_cold());
    }
    Ok(corners)
}

pub fn table_name(kind: Kind, corner: &Corner) -> String {
    format!("{}_{}", kind.name(), corner.name)
}

pub fn deck_name(kind: Kind, corner: &Corner, l: f64) -> String {
    format!("{}_l{l}.sp", table_name(kind, corner))
}

fn device_path(kind: Kind, copy: char, index: usize) -> String {
    format!("n.x{copy}{index}.n{}", kind.model()).to_lowercase()
}

/// The sweep deck of one device kind, corner and channel length.
pub fn deck(kind: Kind, corner: &Corner, l: f64, form: Form) -> Result<String, String> {
    let section = corner.mos_section()?;
    let sign = kind.sign();
    let model = kind.model();
    let size = form.size(l);
    let mut text = String::new();
    let _ = writeln!(text, "gm/ID sweep of {model} at corner {} ({}, {} C), L {l} um", corner.name, corner.process, corner.temp);
    if let Form::Extracted(_) = form {
        let _ = writeln!(text, "* The extracted form: one finger of {} with its diffusions as Magic extracts them.", reference_leaf(kind));
    }
    let _ = writeln!(text, "* Written by morgm gmid. Each VDS has three copies of the reference device, with the");
    let _ = writeln!(text, "* AC drive on the gate (A), the drain (B) or the source (C), and a source of its own");
    let _ = writeln!(text, "* in every terminal whose current is read.");
    let _ = writeln!(text, ".lib cornerMOSlv.lib {section}");
    let _ = writeln!(text, ".temp {}", corner.temp);
    let _ = writeln!(text, "Vgs g 0 dc 0");
    for (index, vds) in VDS.iter().enumerate() {
        let n = index + 1;
        let drain = sign * vds;
        let _ = writeln!(text, "\n* VDS {vds} V");
        let _ = writeln!(text, "Vd{n} d{n} 0 dc {drain}");
        let _ = writeln!(text, "VgA{n} gA{n} g dc 0 ac 1");
        let _ = writeln!(text, "VdA{n} dA{n} 0 dc {drain}");
        let _ = writeln!(text, "XA{n} dA{n} gA{n} 0 0 {model} {size}");
        let _ = writeln!(text, "VgB{n} gB{n} g dc 0");
        let _ = writeln!(text, "VdB{n} dB{n} 0 dc {drain} ac 1");
        let _ = writeln!(text, "XB{n} dB{n} gB{n} 0 0 {model} {size}");
        let _ = writeln!(text, "VgC{n} gC{n} g dc 0");
        let _ = writeln!(text, "VsC{n} sC{n} 0 dc 0 ac 1");
        let _ = writeln!(text, "VbC{n} bC{n} 0 dc 0");
        let _ = writeln!(text, "XC{n} d{n} gC{n} sC{n} bC{n} {model} {size}");
    }

    let _ = writeln!(text, "\n.control");
    let _ = writeln!(text, "set filetype=ascii");
    let _ = writeln!(text, "set appendwrite");
    for n in 1..=VDS.len() {
        let device = device_path(kind, 'a', n);
        let params: Vec<String> = ["vgs", "vds", "ids", "gm", "gds", "vth", "vdss", "sid", "rg"].iter().map(|param| format!("@{device}[{param}]")).collect();
        let _ = writeln!(text, "save {}", params.join(" "));
        let _ = writeln!(text, "save i(vga{n}) i(vda{n}) i(vgb{n}) i(vdb{n}) i(vgc{n}) i(vbc{n})");
    }
    let _ = writeln!(text, "let k = 0");
    let _ = writeln!(text, "while k < {VGS_POINTS}");
    let _ = writeln!(text, "  let vgate = {sign}*k*{VGS_STEP}");
    let _ = writeln!(text, "  alter vgs dc = $&vgate");
    let _ = writeln!(text, "  ac lin 1 {FREQUENCY:e} {FREQUENCY:e}");
    let _ = writeln!(text, "  write gmid.raw");
    let _ = writeln!(text, "  destroy");
    let _ = writeln!(text, "  let k = k + 1");
    let _ = writeln!(text, "end");
    let _ = writeln!(text, ".endc");
    let _ = writeln!(text, ".end");
    Ok(text)
}

// RAW FILE TO ROWS
fn op_value(plot: &raw::Plot, device: &str, param: &str) -> Result<f64, String> {
    let bare = format!("@{device}[{param}]");
    for name in [bare.clone(), format!("v({bare})"), format!("i({bare})")] {
        if let Ok(index) = plot.index(&name) {
            return Ok(plot.points[0][index].0);
        }
    }
    Err(format!("plot '{}' has no vector {bare}", plot.name))
}

fn imaginary(plot: &raw::Plot, source: &str) -> Result<f64, String> {
    Ok(plot.value(&format!("i({source})"), 0)?.1)
}

/// The rows of one deck's run, from the AC plots that its loop appended.
pub fn rows_from_plots(plots: &[raw::Plot], kind: Kind, l: f64, temperature: f64, width_um: f64, origin: &str) -> Result<Vec<Row>, String> {
    if plots.len() != VGS_POINTS {
        return Err(format!("{origin}: {} AC runs, {VGS_POINTS} expected", plots.len()));
    }
    let omega = 2.0 * std::f64::consts::PI * FREQUENCY;
    let mut rows = Vec::with_capacity(VDS.len() * VGS_POINTS);
    for (index, vds) in VDS.iter().enumerate() {
        let n = index + 1;
        let device = device_path(kind, 'a', n);
        for (step, plot) in plots.iter().enumerate() {
            let fail = |why: String| format!("{origin}: run {step}, VDS {vds} V: {why}");
            if !plot.complex || plot.points.len() != 1 {
                return Err(fail("not a one-point AC plot".into()));
            }
            let frequency = plot.value("frequency", 0).map_err(fail)?.0;
            if (frequency / FREQUENCY - 1.0).abs() > 1e-9 {
                return Err(fail(format!("frequency {frequency} Hz, {FREQUENCY} Hz expected")));
            }

            // BIAS AS SIMULATED
            let vgs = step as f64 * VGS_STEP;
            let read = |param: &str| op_value(plot, &device, param).map_err(fail);
            let (vgs_seen, vds_seen) = (read("vgs")?.abs(), read("vds")?.abs());
            if (vgs_seen - vgs).abs() > 1e-6 || (vds_seen - vds).abs() > 1e-6 {
                return Err(fail(format!("biased at VGS {vgs_seen} V and VDS {vds_seen} V, VGS {vgs:.2} V expected")));
            }
            let id = read("ids")?.abs();
            if id <= 0.0 {
                return Err(fail("no drain current".into()));
            }

            // CAPACITANCES FROM THE ADMITTANCE
            // A source's current is positive into its + node, so a terminal driven by its own
            // source draws -Im/omega and a terminal held at AC ground draws +Im/omega.
            let cap = |source: String, sense: f64| imaginary(plot, &source).map(|value| sense * value / omega).map_err(fail);
            let cgg = cap(format!("vga{n}"), -1.0)?;
            let cgd = cap(format!("vgb{n}"), 1.0)?;
            let cdg = cap(format!("vda{n}"), 1.0)?;
            let cdd = cap(format!("vdb{n}"), -1.0)?;
            let cgs = cap(format!("vgc{n}"), 1.0)?;
            let csb = cap(format!("vbc{n}"), 1.0)?;

            // The gate resistance's thermal noise reaches the drain through gm, and ngspice's
            // noise analysis counts it, so it is added to the channel's own white noise.
            let gm = read("gm")?;
            let four_kt = 4.0 * BOLTZMANN * (temperature + 273.15);
            let sid = read("sid")? + four_kt * read("rg")? * gm * gm;

            let per_um = |value: f64| value / width_um;
            let mut values = [0.0; COLUMNS];
            values[Column::L.index()] = l;
            values[Column::Vds.index()] = *vds;
            values[Column::Vgs.index()] = vgs;
            values[Column::Id.index()] = per_um(id * 1e6);
            values[Column::GmId.index()] = gm / id;
            values[Column::GdsId.index()] = read("gds")? / id;
            values[Column::Cgg.index()] = per_um(cgg * 1e15);
            values[Column::Cgs.index()] = per_um(cgs * 1e15);
            values[Column::Cgd.index()] = per_um(cgd * 1e15);
            values[Column::Cdg.index()] = per_um(cdg * 1e15);
            values[Column::Cdd.index()] = per_um(cdd * 1e15);
            values[Column::Csb.index()] = per_um(csb * 1e15);
            values[Column::Vth.index()] = read("vth")?.abs();
            values[Column::Vdss.index()] = read("vdss")?.abs();
            values[Column::Sid.index()] = per_um(sid * 1e24);
            if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
                return Err(fail(format!("a value of {bad}")));
            }
            rows.push(Row { values });
        }
    }
    Ok(rows)
}

// TABLE TEXT
/// Four significant digits, fixed where that stays short.
pub fn significant(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let exponent = value.abs().log10().floor() as i32;
    if (-3..5).contains(&exponent) {
        let decimals = (3 - exponent).max(0) as usize;
        format!("{value:.decimals$}")
    } else {
        format!("{value:.3e}")
    }
}

pub fn header() -> String {
    Column::ALL.iter().map(|column| column.header()).collect::<Vec<_>>().join(",")
}

pub fn write_table(rows: &[Row], note: &str) -> String {
    let mut text = format!("# {note}\n{}\n", header());
    for row in rows {
        let mut fields = vec![format!("{}", row.get(Column::L)), format!("{:.1}", row.get(Column::Vds)), format!("{:.2}", row.get(Column::Vgs))];
        fields.extend(Column::ALL[3..].iter().map(|column| significant(row.get(*column))));
        text += &fields.join(",");
        text.push('\n');
    }
    text
}

// TABLE
#[derive(Debug, Clone)]
struct Curve {
    l: f64,
    vds: f64,
    rows: Vec<Row>, // by rising VGS
}

#[derive(Debug, Clone)]
pub struct Table {
    pub origin: String,
    pub rows: Vec<Row>,
    lengths: Vec<f64>,
    drains: Vec<f64>,
    curves: Vec<Curve>,
}

pub fn read_table(path: &Path) -> Result<Table, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    parse_table(&text, &path.display().to_string())
}

pub fn parse_table(text: &str, origin: &str) -> Result<Table, String> {
    let mut rows = Vec::new();
    let mut seen_header = false;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        if line.starts_with('#') {
            continue;
        }
        if !seen_header {
            if line.trim() != header() {
                let given: Vec<&str> = line.trim().split(',').collect();
                let missing: Vec<&str> = Column::ALL.iter().map(|column| column.header()).filter(|name| !given.contains(name)).collect();
                let lacking = if missing.is_empty() { String::new() } else { format!(" (no {})", missing.join(", ")) };
                return Err(format!("{origin}:{number}: the header must read {}{lacking}", header()));
            }
            seen_header = true;
            continue;
        }
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != Column::ALL.len() {
            return Err(format!("{origin}:{number}: {} fields, {} expected", fields.len(), Column::ALL.len()));
        }
        let mut values = [0.0; COLUMNS];
        for (slot, field) in values.iter_mut().zip(&fields) {
            *slot = match field.trim().parse::<f64>() {
                Ok(value) if value.is_finite() => value,
                _ => return Err(format!("{origin}:{number}: '{field}' is not a number")),
            };
        }
        rows.push(Row { values });
    }
    if !seen_header {
        return Err(format!("{origin}: no header"));
    }
    Table::new(rows, origin)
}

fn distinct(values: impl Iterator<Item = f64>) -> Vec<f64> {
    let mut list: Vec<f64> = values.collect();
    list.sort_by(f64::total_cmp);
    list.dedup();
    list
}

impl Table {
    pub fn new(rows: Vec<Row>, origin: &str) -> Result<Table, String> {
        if rows.is_empty() {
            return Err(format!("{origin}: no rows"));
        }
        let lengths = distinct(rows.iter().map(|row| row.get(Column::L)));
        let drains = distinct(rows.iter().map(|row| row.get(Column::Vds)));
        let mut curves = Vec::new();
        for &l in &lengths {
            for &vds in &drains {
                let mut curve: Vec<Row> = rows.iter().filter(|row| row.get(Column::L) == l && row.get(Column::Vds) == vds).copied().collect();
                curve.sort_by(|a, b| a.get(Column::Vgs).total_cmp(&b.get(Column::Vgs)));
                if curve.len() < 2 {
                    return Err(format!("{origin}: fewer than two rows at L {l} um and VDS {vds} V"));
                }
                if curve.windows(2).any(|pair| pair[0].get(Column::Vgs) == pair[1].get(Column::Vgs)) {
                    return Err(format!("{origin}: a VGS given twice at L {l} um and VDS {vds} V"));
                }
                curves.push(Curve { l, vds, rows: curve });
            }
        }
        Ok(Table { origin: origin.to_string(), rows, lengths, drains, curves })
    }

    fn curve(&self, l: f64, vds: f64) -> &Curve {
        self.curves.iter().find(|curve| curve.l == l && curve.vds == vds).expect("every grid curve exists")
    }

    /// Any column at a gm/ID, L and VDS, interpolated in gm/ID on the strong-inversion side
    /// of the gm/ID peak and linearly between the table's lengths and drain voltages.
    pub fn lookup(&self, gm_id: f64, l: f64, vds: f64, column: Column) -> Result<f64, String> {
        let outside = |what: &str, value: f64, unit: &str, list: &[f64]| {
            format!("{}: {what} {value} {unit} lies outside the table's {} to {} {unit}", self.origin, list[0], list[list.len() - 1])
        };
        let (l_index, l_fraction) = bracket(&self.lengths, l).ok_or_else(|| outside("L", l, "um", &self.lengths))?;
        let (v_index, v_fraction) = bracket(&self.drains, vds).ok_or_else(|| outside("VDS", vds, "V", &self.drains))?;
        let mut value = 0.0;
        for (l_step, l_weight) in [(0, 1.0 - l_fraction), (1, l_fraction)] {
            for (v_step, v_weight) in [(0, 1.0 - v_fraction), (1, v_fraction)] {
                let weight = l_weight * v_weight;
                if weight == 0.0 {
                    continue;
                }
                let curve = self.curve(self.lengths[l_index + l_step], self.drains[v_index + v_step]);
                value += weight * self.along(curve, gm_id, column)?;
            }
        }
        Ok(value)
    }

    /// Every column at a VGS, L and VDS inside the table, linear in each of the three.
    pub fn at_vgs(&self, l: f64, vds: f64, vgs: f64) -> Result<Row, String> {
        self.columns_at_vgs(l, vds, vgs, &Column::ALL)
    }

    /// Only the listed columns at a VGS, L and VDS inside the table, the others left at zero.
    /// Each column is interpolated exactly as `at_vgs` does it.
    pub fn columns_at_vgs(&self, l: f64, vds: f64, vgs: f64, columns: &[Column]) -> Result<Row, String> {
        let outside = |what: &str, value: f64, list: &[f64]| format!("{}: {what} {value} V or um lies outside the table's {} to {}", self.origin, list[0], list[list.len() - 1]);
        let (l_index, l_fraction) = bracket(&self.lengths, l).ok_or_else(|| outside("L", l, &self.lengths))?;
        let (v_index, v_fraction) = bracket(&self.drains, vds).ok_or_else(|| outside("VDS", vds, &self.drains))?;
        let mut values = [0.0; COLUMNS];
        for (l_step, l_weight) in [(0, 1.0 - l_fraction), (1, l_fraction)] {
            for (v_step, v_weight) in [(0, 1.0 - v_fraction), (1, v_fraction)] {
                let weight = l_weight * v_weight;
                if weight == 0.0 {
                    continue;
                }
                let rows = &self.curves[(l_index + l_step) * self.drains.len() + v_index + v_step].rows;
                let (first, last) = (rows[0].get(Column::Vgs), rows[rows.len() - 1].get(Column::Vgs));
                if !(first..=last).contains(&vgs) {
                    return Err(format!("{}: VGS {vgs} V lies outside the table's {first} to {last} V", self.origin));
                }
                let above = first_at_or_above(rows, vgs).clamp(1, rows.len() - 1);
                let (a, b) = (&rows[above - 1], &rows[above]);
                let fraction = (vgs - a.get(Column::Vgs)) / (b.get(Column::Vgs) - a.get(Column::Vgs));
                for column in columns {
                    let index = column.index();
                    let (low, high) = (a.values[index], b.values[index]);
                    values[index] += weight * (low + fraction * (high - low));
                }
            }
        }
        Ok(Row { values })
    }

    pub fn lengths(&self) -> &[f64] {
        &self.lengths
    }

    pub fn drains(&self) -> &[f64] {
        &self.drains
    }

    fn along(&self, curve: &Curve, gm_id: f64, column: Column) -> Result<f64, String> {
        let peak = (0..curve.rows.len()).max_by(|&a, &b| curve.rows[a].get(Column::GmId).total_cmp(&curve.rows[b].get(Column::GmId))).unwrap_or(0);
        let branch = &curve.rows[peak..];
        let ratios: Vec<f64> = branch.iter().map(|row| row.get(Column::GmId)).collect();
        let Some((index, fraction)) = bracket(&ratios, gm_id) else {
            let low = ratios.iter().copied().fold(f64::INFINITY, f64::min);
            return Err(format!(
                "{}: gm/ID {gm_id} /V lies outside {low} to {} /V at L {} um and VDS {} V",
                self.origin, ratios[0], curve.l, curve.vds
            ));
        };
        if fraction == 0.0 {
            return Ok(branch[index].get(column));
        }
        let (a, b) = (branch[index].get(column), branch[index + 1].get(column));
        Ok(a + fraction * (b - a))
    }
}

/// The first row whose VGS is at least `vgs`, as a binary search finds it. The walk starts
/// where evenly spaced rows would put it, which saves the search's scattered reads.
fn first_at_or_above(rows: &[Row], vgs: f64) -> usize {
    let vgs_of = |index: usize| rows[index].get(Column::Vgs);
    let last = rows.len() - 1;
    let span = vgs_of(last) - vgs_of(0);
    let guess = if span > 0.0 { ((vgs - vgs_of(0)) / span * last as f64).ceil() } else { 0.0 };
    let mut index = if guess.is_nan() { 0 } else { guess.clamp(0.0, last as f64) as usize };
    while index > 0 && vgs_of(index - 1) >= vgs {
        index -= 1;
    }
    while index <= last && vgs_of(index) < vgs {
        index += 1;
    }
    index
}

/// The segment of a rising or falling list that holds x: its first index and x's fraction along it.
pub fn bracket(list: &[f64], x: f64) -> Option<(usize, f64)> {
    if list.len() == 1 {
        return (list[0] == x).then_some((0, 0.0));
    }
    for index in 0..list.len().saturating_sub(1) {
        let (a, b) = (list[index], list[index + 1]);
        if x == a {
            return Some((index, 0.0));
        }
        if (a < x && x <= b) || (b <= x && x < a) {
            return Some((index, (x - a) / (b - a)));
        }
    }
    None
}

// BUILD
type Outcome = Option<Result<Vec<Row>, String>>;

struct Job {
    kind: Kind,
    corner: Corner,
    l: f64,
    form: Form,
    deck: PathBuf,
    folder: PathBuf,
}

/// Every sweep: each device kind at each corner and channel length, in table order.
fn sweeps(corners: &[Corner]) -> Vec<(Kind, &Corner, f64)> {
    Kind::ALL.into_iter().flat_map(|kind| corners.iter().flat_map(move |corner| LENGTHS.map(|l| (kind, corner, l)))).collect()
}

/// The form of each kind for one set of tables: the schematic form, or the extracted form with
/// the diffusions of each kind's reference leaf.
pub type Forms = [(Kind, Form); 2];

pub const SCHEMATIC: Forms = [(Kind::Nmos, Form::Schematic), (Kind::Pmos, Form::Schematic)];

fn form_of(forms: &Forms, kind: Kind) -> Form {
    forms.iter().find(|(k, _)| *k == kind).map(|(_, form)| *form).expect("every kind has a form")
}

/// Writes every sweep deck into `decks`.
pub fn write_decks(corners: &[Corner], decks: &Path, forms: &Forms) -> Result<Vec<PathBuf>, String> {
    std::fs::create_dir_all(decks).map_err(|error| format!("{}: {error}", decks.display()))?;
    let mut paths = Vec::new();
    for (kind, corner, l) in sweeps(corners) {
        let path = decks.join(deck_name(kind, corner, l));
        std::fs::write(&path, deck(kind, corner, l, form_of(forms, kind))?).map_err(|error| format!("{}: {error}", path.display()))?;
        paths.push(path);
    }
    Ok(paths)
}

/// Writes the decks, runs them over `workers` threads, one ngspice run a folder, and writes
/// one table a device kind and corner: the schematic form into `out` and the extracted form,
/// with the diffusions of `extracted`, into `out`/extracted. The decks go to `decks` and
/// `decks`/extracted alike.
pub fn build(limits_file: &Path, extracted: Forms, decks: &Path, runs: &Path, out: &Path, workers: usize) -> Result<Vec<PathBuf>, String> {
    let kit = ngspice::kit()?;
    let corners = corners(limits_file)?;
    let sets = [(SCHEMATIC, decks.to_path_buf(), runs.to_path_buf(), out.to_path_buf()), (extracted, decks.join("extracted"), runs.join("extracted"), out.join("extracted"))];
    let mut jobs: Vec<Job> = Vec::new();
    for (forms, decks, runs, _) in &sets {
        let paths = write_decks(&corners, decks, forms)?;
        for ((kind, corner, l), deck) in sweeps(&corners).into_iter().zip(paths) {
            let folder = runs.join(deck.file_stem().expect("a deck path has a file name"));
            jobs.push(Job { kind, corner: corner.clone(), l, form: form_of(forms, kind), deck, folder });
        }
    }

    // RUNS
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Outcome>> = Mutex::new(vec![None; jobs.len()]);
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(index) else { break };
                let result = ngspice::run(&job.deck, &job.folder, &kit).and_then(|_| {
                    let raw_path = job.folder.join("gmid.raw");
                    let plots = raw::read(&raw_path)?;
                    rows_from_plots(&plots, job.kind, job.l, job.corner.temp, job.form.width_um(), &raw_path.display().to_string())
                });
                results.lock().expect("no worker panics while holding the lock")[index] = Some(result);
            });
        }
    });
    let results = results.into_inner().expect("no worker panics while holding the lock");

    // TABLES
    let mut errors = Vec::new();
    let mut rows_of = Vec::new();
    for (job, result) in jobs.iter().zip(results) {
        match result {
            Some(Ok(rows)) => rows_of.push((job, rows)),
            Some(Err(error)) => errors.push(error),
            None => errors.push(format!("{}: not run", job.deck.display())),
        }
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }
    let mut written = Vec::new();
    for (forms, decks, _, out) in &sets {
        std::fs::create_dir_all(out).map_err(|error| format!("{}: {error}", out.display()))?;
        for kind in Kind::ALL {
            let form = form_of(forms, kind);
            for corner in &corners {
                let name = table_name(kind, corner);
                let rows: Vec<Row> = rows_of.iter().filter(|(job, _)| job.kind == kind && job.corner.name == corner.name && job.form == form).flat_map(|(_, rows)| rows.iter().copied()).collect();
                let device = match form {
                    Form::Schematic => format!("Reference device {} w={WIDTH_UM}u ng={FINGERS}", kind.model()),
                    Form::Extracted(_) => format!("Reference device one finger of {}, {} {}", reference_leaf(kind), kind.model(), form.size(0.13).replace("l=0.13u ", "")),
                };
                let note = format!(
                    "{name}: written by morgm gmid from {}/{name}_l*.sp. {device} at {} ({} C). Magnitudes per um of width. Capacitances from the AC admittance at {FREQUENCY:e} Hz. sid is the white drain noise with the gate at AC ground, gate resistance included.",
                    decks.display(),
                    corner.process,
                    corner.temp
                );
                let path = out.join(format!("{name}.csv"));
                std::fs::write(&path, write_table(&rows, &note)).map_err(|error| format!("{}: {error}", path.display()))?;
                written.push(path);
            }
        }
    }
    Ok(written)
}
