use crate::arrays::{ArrayCell, ArrayDevice};
use crate::bandgap;
use crate::tia::{self, Resistor, Sizes};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

pub const MOS_MODELS: [&str; 2] = ["sg13_lv_nmos", "sg13_lv_pmos"];
pub const RESISTOR_MODELS: [&str; 1] = ["rppd"];
pub const CAPACITOR_MODELS: [&str; 1] = ["cap_cmim"];
pub const BIPOLAR_MODELS: [&str; 1] = ["npn13G2"];

// RPPD FROM THE KIT'S MODEL CARD
pub const RPPD_SHEET_OHM: f64 = 260.0; // typical sheet resistance
pub const RPPD_HEAD_OHM_UM: f64 = 35.0; // one contact head, times width
// The subcircuit widens the drawn width by 6 nm and the r3_cmc card by another 6 nm.
pub const RPPD_WIDTH_BIAS_UM: f64 = 0.012;
pub const RPPD_MIN_UM: f64 = 0.5;

/// Resistance of one straight rppd segment (w and l in um) at the typical corner.
pub fn rppd_ohm(w: f64, l: f64) -> f64 {
    RPPD_SHEET_OHM * l / (w + RPPD_WIDTH_BIAS_UM) + 2.0 * RPPD_HEAD_OHM_UM / w
}

/// Body length that gives `ohm` at width w, on the 10 nm grid. The PCell centres its contacts
/// on the body, so an odd number of 5 nm steps puts them off the 5 nm drawing grid.
pub fn rppd_length(w: f64, ohm: f64) -> Result<f64, String> {
    let body = ohm - 2.0 * RPPD_HEAD_OHM_UM / w;
    let l = body * (w + RPPD_WIDTH_BIAS_UM) / RPPD_SHEET_OHM;
    let l = (l / 0.01).round() / 100.0;
    if l < RPPD_MIN_UM {
        return Err(format!("an rppd segment of {ohm} ohm at w {w} um needs l {l:.3} um, under the kit's {RPPD_MIN_UM} um"));
    }
    Ok(l)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub model: String,
    pub params: BTreeMap<String, String>,
    pub line: usize,
}

impl Instance {
    pub fn microns(&self, key: &str) -> Option<f64> {
        let text = self.params.get(key)?;
        let number = text.trim_end_matches('u');
        let value: f64 = number.parse().ok()?;
        Some(if text.ends_with('u') { value } else { value * 1e6 })
    }

    /// The device that this unit belongs to: XM1_3 is a unit of M1.
    pub fn device(&self) -> &str {
        let name = self.name.strip_prefix('X').unwrap_or(&self.name);
        name.rsplit_once('_').map(|(device, _)| device).unwrap_or(name)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}

fn format_um(value: f64) -> String {
    let text = format!("{value:.3}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{text}u")
}

fn mos_line(out: &mut String, name: &str, nets: &[String], device: &ArrayDevice) {
    let l = device.l.unwrap_or(0.13);
    let ng = device.ng.unwrap_or(1);
    let _ = writeln!(out, "X{name} {} {} w={} l={} ng={ng}", nets.join(" "), device.model, format_um(device.w), format_um(l));
}

/// The array cell as a subcircuit, one instance a unit.
pub fn write_cell(cell: &ArrayCell, source: &str) -> Result<String, String> {
    let mut out = String::new();
    let _ = writeln!(out, "* {} written by morgm netlist from {source}", cell.name);
    let _ = writeln!(out, ".subckt {} {}", cell.name, cell.ports.join(" "));
    for device in &cell.device {
        if MOS_MODELS.contains(&device.model.as_str()) {
            if device.nets.len() != 4 {
                return Err(format!("{}: {} needs four nets (d g s b)", cell.name, device.name));
            }
            for unit in 1..=device.units {
                mos_line(&mut out, &format!("{}_{unit}", device.name), &device.nets, device);
            }
        } else if RESISTOR_MODELS.contains(&device.model.as_str()) {
            write_series(&mut out, cell, device)?;
        } else {
            return Err(format!("{}: {} has the unknown model {}", cell.name, device.name, device.model));
        }
    }
    let _ = writeln!(out, ".ends {}", cell.name);
    Ok(out)
}

/// An array device's equal rppd segments from nets[0] to nets[1].
fn write_series(out: &mut String, cell: &ArrayCell, device: &ArrayDevice) -> Result<(), String> {
    let total = device.resistance.ok_or_else(|| format!("{}: {} has no resistance", cell.name, device.name))?;
    if device.nets.len() != 3 {
        return Err(format!("{}: {} needs three nets (first end, last end, body)", cell.name, device.name));
    }
    let part = Resistor { segments: device.units, w: device.w, l: rppd_length(device.w, total / device.units as f64)? };
    chain(out, &device.name, &device.nets[0], &device.nets[1], &device.nets[2], &part);
    Ok(())
}

/// Reads the subcircuits of a netlist that morgm wrote. Unknown models and
/// lines it can't read are errors that name the file and line.
pub fn parse(path: &Path) -> Result<Vec<Subcircuit>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    parse_text(&text, &path.display().to_string())
}

pub fn parse_text(text: &str, origin: &str) -> Result<Vec<Subcircuit>, String> {
    let mut cells = Vec::new();
    let mut open: Option<Subcircuit> = None;
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim();
        let fail = |why: &str| Err(format!("{origin}:{number}: {why}: {line}"));
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let keyword = words[0].to_lowercase();
        if keyword == ".subckt" {
            if open.is_some() || words.len() < 2 {
                return fail("a .subckt inside another or without a name");
            }
            open = Some(Subcircuit { name: words[1].to_string(), ports: words[2..].iter().map(|w| w.to_string()).collect(), instances: Vec::new() });
        } else if keyword == ".ends" {
            match open.take() {
                Some(cell) => cells.push(cell),
                None => return fail(".ends without .subckt"),
            }
        } else if keyword.starts_with('x') {
            let Some(cell) = open.as_mut() else { return fail("an instance outside a subcircuit") };
            let split = words.iter().position(|word| word.contains('=')).unwrap_or(words.len());
            if split < 3 {
                return fail("an instance needs nets and a model");
            }
            let model = words[split - 1].to_string();
            let expected = if MOS_MODELS.contains(&model.as_str()) {
                4
            } else if RESISTOR_MODELS.contains(&model.as_str()) {
                3
            } else if CAPACITOR_MODELS.contains(&model.as_str()) {
                2
            } else if BIPOLAR_MODELS.contains(&model.as_str()) {
                4
            } else {
                return fail(&format!("unknown device {model}"));
            };
            let nets: Vec<String> = words[1..split - 1].iter().map(|w| w.to_string()).collect();
            if nets.len() != expected {
                return fail(&format!("{model} takes {expected} nets"));
            }
            let mut params = BTreeMap::new();
            for word in &words[split..] {
                let Some((key, value)) = word.split_once('=') else { return fail("a parameter without a value") };
                params.insert(key.to_lowercase(), value.to_string());
            }
            if params.contains_key("m") {
                return fail("m= on an instance; repeat the instance instead");
            }
            let instance = Instance { name: words[0].to_string(), nets, model, params, line: number };
            let keys = if BIPOLAR_MODELS.contains(&instance.model.as_str()) { ["le", "we"] } else { ["w", "l"] };
            for key in keys {
                if instance.microns(key).is_none() {
                    return fail(&format!("no readable {key}"));
                }
            }
            cell.instances.push(instance);
        } else {
            return fail("a line that morgm does not read");
        }
    }
    if open.is_some() {
        return Err(format!("{origin}: a .subckt without .ends"));
    }
    Ok(cells)
}

// TIA CORE
/// Segment lines of a rppd chain from `first` to `last`, each turned so that a series node lies
/// on the same side of both segments it joins.
fn chain(out: &mut String, name: &str, first: &str, last: &str, body: &str, part: &Resistor) {
    let node = |index: usize| -> String {
        if index == 0 {
            first.to_string()
        } else if index == part.segments {
            last.to_string()
        } else {
            format!("{}_{index}", name.to_lowercase())
        }
    };
    for unit in 1..=part.segments {
        let (left, right) = (node(unit - 1), node(unit));
        let (bottom, top) = if unit % 2 == 1 { (left, right) } else { (right, left) };
        let _ = writeln!(out, "X{name}_{unit} {bottom} {top} {body} rppd w={} l={}", format_um(part.w), format_um(part.l));
    }
}

fn units(out: &mut String, name: &str, count: usize, nets: &str, model: &str, w: f64, l: f64, fingers: u32) {
    for unit in 1..=count {
        let _ = writeln!(out, "X{name}_{unit} {nets} {model} w={} l={} ng={fingers}", format_um(w), format_um(l));
    }
}

/// Refuses a unit that the tiler can't draw: a finger under 0.3 um or off the 10 nm grid, or a
/// rppd segment under the kit's width or length.
pub fn drawable(name: &str, w: f64, fingers: u32) -> Result<(), String> {
    let finger = w / fingers as f64;
    let on_grid = ((finger * 100.0).round() - finger * 100.0).abs() < 1e-6;
    if finger < 0.3 - 1e-9 || !on_grid {
        return Err(format!("{name}: a finger of {finger} um, which must be at least 0.3 um and on the 10 nm grid"));
    }
    Ok(())
}

fn drawable_segment(name: &str, part: &Resistor) -> Result<(), String> {
    if part.w < RPPD_MIN_UM - 1e-9 || part.l < RPPD_MIN_UM - 1e-9 || part.segments == 0 {
        return Err(format!("{name}: {} segments of w {} um and l {} um, under the kit's {RPPD_MIN_UM} um", part.segments, part.w, part.l));
    }
    Ok(())
}

pub const TIA_CORE_PORTS: [&str; 6] = ["in", "out", "vdd", "vss", "vb", "iref"];

/// The TIA core as one subcircuit, one instance a unit. Node nb of the plan is the port iref.
pub fn write_tia_core(sizes: &Sizes, source: &str) -> Result<String, String> {
    let pair_fingers = (sizes.pair_unit_um / tia::FINGER_UM).round() as u32;
    let tail_fingers = (sizes.tail_unit_um / tia::FINGER_UM).round() as u32;
    let cap_fingers = (tia::CAP_UNIT_UM / tia::FINGER_UM).round() as u32;
    drawable("M1", tia::M1_UNIT_UM, 2)?;
    drawable("M2, M3, MR", sizes.pair_unit_um, pair_fingers)?;
    drawable("M4, MREF", sizes.tail_unit_um, tail_fingers)?;
    drawable("CVB, CNB", tia::CAP_UNIT_UM, cap_fingers)?;
    drawable("ML", tia::ML_UM, tia::ML_FINGERS)?;
    for (name, part) in [("RD1", &sizes.rd1), ("RD2", &sizes.rd2), ("RF", &sizes.rf)] {
        drawable_segment(name, part)?;
    }

    let (n, p) = ("sg13_lv_nmos", "sg13_lv_pmos");
    let mut out = String::new();
    let _ = writeln!(out, "* tia_core written by morgm netlist from {source}");
    let _ = writeln!(out, ".subckt tia_core {}", TIA_CORE_PORTS.join(" "));
    let _ = writeln!(out, "* INPUT STAGE");
    units(&mut out, "M1", sizes.m1_units, "x in vss vss", n, tia::M1_UNIT_UM, tia::L, 2);
    chain(&mut out, "RD1", "vdd", "x", "vss", &sizes.rd1);
    let _ = writeln!(out, "* PAIR AND LOAD");
    units(&mut out, "M2", tia::PAIR_UNITS, "vss x t t", p, sizes.pair_unit_um, tia::L, pair_fingers);
    units(&mut out, "M3", tia::PAIR_UNITS, "out vb t t", p, sizes.pair_unit_um, tia::L, pair_fingers);
    chain(&mut out, "RD2", "out", "vss", "vss", &sizes.rd2);
    let _ = writeln!(out, "* FEEDBACK");
    chain(&mut out, "RF", "out", "in", "vss", &sizes.rf);
    let _ = writeln!(out, "XCF in out cap_cmim w={} l={}", format_um(sizes.cf_um), format_um(sizes.cf_um));
    let _ = writeln!(out, "* TAIL MIRROR AND DECOUPLING");
    units(&mut out, "M4", tia::TAIL_UNITS, "t iref vdd vdd", p, sizes.tail_unit_um, tia::L, tail_fingers);
    units(&mut out, "MREF", 1, "nd iref vdd vdd", p, sizes.tail_unit_um, tia::L, tail_fingers);
    units(&mut out, "MR", sizes.mr_units, "iref vb nd nd", p, sizes.pair_unit_um, tia::L, pair_fingers);
    units(&mut out, "CVB", sizes.cvb_units, "vss vb vss vss", n, tia::CAP_UNIT_UM, tia::CAP_L, cap_fingers);
    units(&mut out, "CNB", sizes.cnb_units, "vdd iref vdd vdd", p, tia::CAP_UNIT_UM, tia::CAP_L, cap_fingers);
    let _ = writeln!(out, "* LOAD OF THE NEXT STAGE");
    units(&mut out, "ML", 1, "vdd out vss vss", n, tia::ML_UM, tia::L, tia::ML_FINGERS);
    let _ = writeln!(out, ".ends tia_core");
    Ok(out)
}

pub const BANDGAP_PORTS: [&str; 4] = ["vdd", "vss", "vb", "iref"];

fn npn_units(out: &mut String, name: &str, count: usize, node: &str) {
    for unit in 1..=count {
        let _ = writeln!(out, "X{name}_{unit} {node} {node} vss vss npn13G2 Nx=1 le={} we={}", format_um(bandgap::EMITTER_LE), format_um(bandgap::EMITTER_WE));
    }
}

/// The bandgap's start-up: the replica npn13G2, its comparator and the pull-down on the mirror gate.
fn start_up(out: &mut String) {
    let _ = writeln!(out, "* START-UP");
    for unit in &bandgap::START_UP {
        let model = if unit.nmos { "sg13_lv_nmos" } else { "sg13_lv_pmos" };
        units(out, unit.name, 1, unit.nets, model, unit.w, unit.l, unit.fingers);
    }
    npn_units(out, "QS", 1, "s");
}

/// The bandgap as one subcircuit, one instance a unit.
pub fn write_bandgap(sizes: &bandgap::Sizes, source: &str) -> Result<String, String> {
    drawable("MP1, MP2, MP3, MP4, ML1, ML2", bandgap::MIRROR_W, 1)?;
    drawable("MN1, MN2, MT", bandgap::SINK_W, 1)?;
    drawable("MA, MB", bandgap::OTA_PAIR_W, bandgap::OTA_PAIR_FINGERS)?;
    for unit in &bandgap::START_UP {
        drawable(unit.name, unit.w, unit.fingers)?;
    }
    for (name, part) in [("R1", &sizes.r1), ("R2A, R2B", &sizes.r2), ("R3", &sizes.r3)] {
        drawable_segment(name, part)?;
    }
    if sizes.sink_units == 0 {
        return Err("MN2: no units".into());
    }

    let (n, p) = ("sg13_lv_nmos", "sg13_lv_pmos");
    let (mirror_w, mirror_l, sink_w, sink_l) = (bandgap::MIRROR_W, bandgap::MIRROR_L, bandgap::SINK_W, bandgap::SINK_L);
    let mut out = String::new();
    let _ = writeln!(out, "* bandgap written by morgm netlist from {source}");
    let _ = writeln!(out, ".subckt bandgap {}", BANDGAP_PORTS.join(" "));
    let _ = writeln!(out, "* MIRROR");
    units(&mut out, "MP1", bandgap::LEG_UNITS, "a g vdd vdd", p, mirror_w, mirror_l, 1);
    units(&mut out, "MP2", bandgap::LEG_UNITS, "b g vdd vdd", p, mirror_w, mirror_l, 1);
    units(&mut out, "MP3", bandgap::LEG_UNITS, "vb g vdd vdd", p, mirror_w, mirror_l, 1);
    units(&mut out, "MP4", bandgap::IREF_LEG_UNITS, "ng g vdd vdd", p, mirror_w, mirror_l, 1);
    let _ = writeln!(out, "* CORE");
    npn_units(&mut out, "Q1", 1, "a");
    npn_units(&mut out, "Q2", bandgap::Q2_UNITS, "c");
    chain(&mut out, "R1", "b", "c", "vss", &sizes.r1);
    chain(&mut out, "R2A", "a", "vss", "vss", &sizes.r2);
    chain(&mut out, "R2B", "b", "vss", "vss", &sizes.r2);
    chain(&mut out, "R3", "vb", "vss", "vss", &sizes.r3);
    let _ = writeln!(out, "* AMPLIFIER");
    units(&mut out, "MA", 1, "g a cs vss", n, bandgap::OTA_PAIR_W, bandgap::OTA_PAIR_L, bandgap::OTA_PAIR_FINGERS);
    units(&mut out, "MB", 1, "d b cs vss", n, bandgap::OTA_PAIR_W, bandgap::OTA_PAIR_L, bandgap::OTA_PAIR_FINGERS);
    units(&mut out, "ML1", 1, "d d vdd vdd", p, mirror_w, mirror_l, 1);
    units(&mut out, "ML2", 1, "g d vdd vdd", p, mirror_w, mirror_l, 1);
    units(&mut out, "MT", bandgap::OTA_TAIL_UNITS, "cs ng vss vss", n, sink_w, sink_l, 1);
    let _ = writeln!(out, "XCC g vdd cap_cmim w={} l={}", format_um(bandgap::CC_UM), format_um(bandgap::CC_UM));
    let _ = writeln!(out, "* IREF SINK");
    units(&mut out, "MN1", bandgap::SINK_REF_UNITS, "ng ng vss vss", n, sink_w, sink_l, 1);
    units(&mut out, "MN2", sizes.sink_units, "iref ng vss vss", n, sink_w, sink_l, 1);
    start_up(&mut out);
    let _ = writeln!(out, ".ends bandgap");
    Ok(out)
}

pub const TIA_PORTS: [&str; 4] = ["in", "out", "vdd", "vss"];

/// The block: the core and its bandgap, joined by vb and iref.
pub fn write_tia(source: &str) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "* tia written by morgm netlist from {source}");
    let _ = writeln!(out, ".subckt tia {}", TIA_PORTS.join(" "));
    let _ = writeln!(out, "Xcore in out vdd vss vb iref tia_core");
    let _ = writeln!(out, "Xbandgap vdd vss vb iref bandgap");
    let _ = writeln!(out, ".ends tia");
    out
}
