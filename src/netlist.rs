use crate::device::RPPD_MIN_UM;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

pub const MOS_MODELS: [&str; 2] = ["sg13_lv_nmos", "sg13_lv_pmos"];
pub const RESISTOR_MODELS: [&str; 1] = ["rppd"];
pub const CAPACITOR_MODELS: [&str; 1] = ["cap_cmim"];
pub const BIPOLAR_MODELS: [&str; 1] = ["npn13G2"];

// THE INSTANCE LIST
/// The drawn size of one unit, in um.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Size {
    Mos { finger: f64, fingers: u32, l: f64 },
    Rppd { w: f64, l: f64 },
    Cmim { w: f64, l: f64 },
    Npn { le: f64, we: f64 },
}

/// One unit as the tiler draws it: one PCell.
#[derive(Debug, Clone, PartialEq)]
pub struct Unit {
    pub name: String, // written with an X in front
    pub model: String,
    pub nets: Vec<String>,
    pub size: Size,
}

/// Units under one heading of the netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub title: String,
    pub units: Vec<Unit>,
}

/// A sized cell: its ports and every unit, one instance a unit.
#[derive(Debug, Clone, PartialEq)]
pub struct Circuit {
    pub name: String,
    pub ports: Vec<String>,
    pub groups: Vec<Group>,
}

/// `count` equal MOS units NAME_1 to NAME_count on nets "d g s b", each of `fingers` fingers.
pub fn repeat(name: &str, count: usize, model: &str, nets: &str, w: f64, l: f64, fingers: u32) -> Vec<Unit> {
    let size = Size::Mos { finger: w / fingers as f64, fingers, l };
    let nets: Vec<String> = nets.split_whitespace().map(String::from).collect();
    (1..=count).map(|unit| Unit { name: format!("{name}_{unit}"), model: model.into(), nets: nets.clone(), size }).collect()
}

/// Equal rppd segments in series from `first` to `last`, each turned so that a series node
/// lies on the same side of both segments it joins.
pub fn series(name: &str, first: &str, last: &str, body: &str, segments: usize, w: f64, l: f64) -> Vec<Unit> {
    let node = |index: usize| -> String {
        if index == 0 {
            first.to_string()
        } else if index == segments {
            last.to_string()
        } else {
            format!("{}_{index}", name.to_lowercase())
        }
    };
    (1..=segments)
        .map(|unit| {
            let (left, right) = (node(unit - 1), node(unit));
            let (bottom, top) = if unit % 2 == 1 { (left, right) } else { (right, left) };
            Unit { name: format!("{name}_{unit}"), model: "rppd".into(), nets: vec![bottom, top, body.to_string()], size: Size::Rppd { w, l } }
        })
        .collect()
}

fn format_um(value: f64) -> String {
    let text = format!("{value:.3}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{text}u")
}

/// Refuses a MOS unit that the tiler can't draw: a finger under 0.3 um or off the 10 nm grid.
pub fn drawable(name: &str, w: f64, fingers: u32) -> Result<(), String> {
    let finger = w / fingers as f64;
    let on_grid = ((finger * 100.0).round() - finger * 100.0).abs() < 1e-6;
    if fingers == 0 || finger < 0.3 - 1e-9 || !on_grid {
        return Err(format!("{name}: a finger of {finger} um, which must be at least 0.3 um and on the 10 nm grid"));
    }
    Ok(())
}

// KIT LIMITS OF THE PASSIVES
pub const CMIM_MIN_UM: f64 = 1.14;
pub const CMIM_MAX_UM2: f64 = 5625.0;

fn unit_line(unit: &Unit) -> Result<String, String> {
    let name = &unit.name;
    let nets = unit.nets.join(" ");
    let model = &unit.model;
    let expected = match unit.size {
        Size::Mos { .. } => (MOS_MODELS.contains(&model.as_str()), 4),
        Size::Rppd { .. } => (RESISTOR_MODELS.contains(&model.as_str()), 3),
        Size::Cmim { .. } => (CAPACITOR_MODELS.contains(&model.as_str()), 2),
        Size::Npn { .. } => (BIPOLAR_MODELS.contains(&model.as_str()), 4),
    };
    if !expected.0 {
        return Err(format!("{name}: the model {model} does not take {:?}", unit.size));
    }
    if unit.nets.len() != expected.1 {
        return Err(format!("{name}: {model} takes {} nets, not {}", expected.1, unit.nets.len()));
    }
    Ok(match unit.size {
        Size::Mos { finger, fingers, l } => {
            drawable(name, finger * fingers as f64, fingers)?;
            format!("X{name} {nets} {model} w={} l={} ng={fingers}", format_um(finger * fingers as f64), format_um(l))
        }
        Size::Rppd { w, l } => {
            if w < RPPD_MIN_UM - 1e-9 || l < RPPD_MIN_UM - 1e-9 {
                return Err(format!("{name}: a segment of w {w} um and l {l} um, under the kit's {RPPD_MIN_UM} um"));
            }
            format!("X{name} {nets} {model} w={} l={}", format_um(w), format_um(l))
        }
        Size::Cmim { w, l } => {
            if w < CMIM_MIN_UM - 1e-9 || l < CMIM_MIN_UM - 1e-9 || w * l > CMIM_MAX_UM2 {
                return Err(format!("{name}: a cap_cmim of {w} by {l} um, outside the kit's {CMIM_MIN_UM} um sides and {CMIM_MAX_UM2} um2"));
            }
            format!("X{name} {nets} {model} w={} l={}", format_um(w), format_um(l))
        }
        Size::Npn { le, we } => format!("X{name} {nets} {model} Nx=1 le={} we={}", format_um(le), format_um(we)),
    })
}

/// The cell as one subcircuit, one instance a unit, with a comment line over each group.
pub fn write(circuit: &Circuit, source: &str) -> Result<String, String> {
    let mut out = String::new();
    let _ = writeln!(out, "* {} written by morgm netlist from {source}", circuit.name);
    let _ = writeln!(out, ".subckt {} {}", circuit.name, circuit.ports.join(" "));
    let mut names = std::collections::BTreeSet::new();
    for group in &circuit.groups {
        if !group.title.is_empty() {
            let _ = writeln!(out, "* {}", group.title);
        }
        for unit in &group.units {
            if !names.insert(unit.name.as_str()) {
                return Err(format!("{}: the unit {} is listed twice", circuit.name, unit.name));
            }
            out += &unit_line(unit).map_err(|error| format!("{}: {error}", circuit.name))?;
            out.push('\n');
        }
    }
    let _ = writeln!(out, ".ends {}", circuit.name);
    Ok(out)
}

/// A cell of cell instances: (instance, nets, cell) each.
pub fn write_hierarchy(name: &str, ports: &[&str], children: &[(&str, &str, &str)], source: &str) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "* {name} written by morgm netlist from {source}");
    let _ = writeln!(out, ".subckt {name} {}", ports.join(" "));
    for (instance, nets, cell) in children {
        let _ = writeln!(out, "X{instance} {nets} {cell}");
    }
    let _ = writeln!(out, ".ends {name}");
    out
}

/// The part of a parsed cell that holds the named devices, as a cell of its own. Its ports are
/// the nets that reach outside those units (ports of the whole cell, or nets of other units),
/// in order of first use, and `tie` (the net of its guard ring) last if not already one.
pub fn part(whole: &Subcircuit, name: &str, devices: &[String], tie: &str) -> Result<Subcircuit, String> {
    let (inside, outside): (Vec<&Instance>, Vec<&Instance>) = whole.instances.iter().partition(|instance| devices.iter().any(|device| device == instance.device()));
    if let Some(missing) = devices.iter().find(|device| !inside.iter().any(|instance| instance.device() == device.as_str())) {
        return Err(format!("{}: no unit of {missing}, which the cell {name} places", whole.name));
    }
    let mut ports: Vec<String> = Vec::new();
    for net in inside.iter().flat_map(|instance| instance.nets.iter()) {
        let reaches = whole.ports.contains(net) || outside.iter().any(|instance| instance.nets.contains(net));
        if reaches && !ports.contains(net) {
            ports.push(net.clone());
        }
    }
    if !ports.iter().any(|port| port == tie) {
        ports.push(tie.to_string());
    }
    Ok(Subcircuit { name: name.to_string(), ports, instances: inside.into_iter().cloned().collect() })
}

/// A parsed cell written back, each instance as it was read.
pub fn write_parsed(cell: &Subcircuit, source: &str) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "* {} written by morgm netlist from {source}", cell.name);
    let _ = writeln!(out, ".subckt {} {}", cell.name, cell.ports.join(" "));
    for instance in &cell.instances {
        let _ = writeln!(out, "{}", instance.text);
    }
    let _ = writeln!(out, ".ends {}", cell.name);
    out
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub model: String,
    pub params: BTreeMap<String, String>,
    pub line: usize,
    pub text: String,
}

impl Instance {
    pub fn microns(&self, key: &str) -> Option<f64> {
        let text = self.params.get(key)?;
        let number = text.trim_end_matches('u');
        let value: f64 = number.parse().ok()?;
        Some(if text.ends_with('u') { value } else { value * 1e6 })
    }

    /// The device that this unit belongs to: XM1_3 is a unit of M1, XCF is CF.
    pub fn device(&self) -> &str {
        let name = self.name.strip_prefix('X').unwrap_or(&self.name);
        name.rsplit_once('_').map(|(device, _)| device).unwrap_or(name)
    }

    pub fn fingers(&self) -> u32 {
        self.params.get("ng").and_then(|text| text.parse().ok()).unwrap_or(1)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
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
            let instance = Instance { name: words[0].to_string(), nets, model, params, line: number, text: line.to_string() };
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

