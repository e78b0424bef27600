use crate::gmid::{self, Kind, Table};
use crate::limits::{self, Corner};
use crate::tia::{self, rounded, Break, Models, OperatingPoint, Prediction, Resistor, Sizes, Surround};
use crate::wires::{self, Drops, Resistance, Shifts};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

// GRID, at its fine steps
pub const VB: [f64; 17] = [0.18, 0.19, 0.20, 0.21, 0.22, 0.23, 0.24, 0.25, 0.26, 0.27, 0.28, 0.29, 0.30, 0.31, 0.32, 0.33, 0.34];
pub const M1_UNITS: [usize; 14] = [7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20];
pub const RD1_OHM: [f64; 21] = [800.0, 900.0, 1000.0, 1100.0, 1200.0, 1300.0, 1400.0, 1500.0, 1600.0, 1700.0, 1800.0, 1900.0, 2000.0, 2100.0, 2200.0, 2300.0, 2400.0, 2500.0, 2600.0, 2700.0, 2800.0];
pub const PAIR_UNIT_UM: [f64; 8] = [8.0, 10.0, 12.0, 16.0, 20.0, 24.0, 28.0, 32.0];
pub const TAIL_UNIT_UM: [f64; 9] = [8.0, 12.0, 16.0, 24.0, 32.0, 40.0, 48.0, 56.0, 64.0];
pub const MR_UNITS: usize = 1; // one pair unit, at the density of M3
pub const IREF_UA: [f64; 23] = [80.0, 90.0, 100.0, 110.0, 120.0, 130.0, 140.0, 150.0, 160.0, 170.0, 180.0, 190.0, 200.0, 210.0, 220.0, 230.0, 240.0, 250.0, 260.0, 270.0, 280.0, 290.0, 300.0];
pub const RF_OHM: [f64; 15] = [650.0, 675.0, 700.0, 725.0, 750.0, 775.0, 800.0, 825.0, 850.0, 875.0, 900.0, 925.0, 950.0, 975.0, 1000.0];
pub const CF_UM: [f64; 17] = [3.0, 4.0, 5.0, 5.5, 6.0, 6.5, 7.0, 7.5, 8.0, 8.5, 9.0, 9.5, 10.0, 10.5, 11.0, 12.0, 13.0];

// DESIGN MARGINS UNDER THE SPECIFICATION'S LIMITS
pub const ZT_MARGIN_DB: f64 = 1.0; // pass 1, with the wiring allowance
pub const ZT_GUARD_DB: f64 = 0.5; // pass 2, on the drawn wiring
pub const DIP_DB: f64 = -2.0; // the lowest point before the peak, the project row core_dip
pub const PEAKING_MARGIN_DB: f64 = 0.5;
pub const NOISE_MARGIN_PA: f64 = 2.0;
pub const BANDGAP_ALLOWANCE_MA: f64 = 0.5; // the bandgap's own current, and margin

// RESISTOR DRAWING
pub const RPPD_STEP_UM: f64 = 0.1; // widths are rounded up to this
pub const LONGEST_SEGMENT_UM: f64 = 8.0;
pub const RF_WIDTH_UM: f64 = 1.0;

// PASS 1 SURROUNDINGS
pub const CIN_FF: f64 = 50.0;
pub const WIRING_FF: [f64; 4] = [10.0, 10.0, 10.0, 15.0]; // in, x, out, t
pub const VB_SOURCE_OHM: f64 = 64e3;

/// The limits that sizing aims at, from the specification's binding rows less the margins.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Targets {
    pub zt_dbohm: f64,
    pub bw_ghz: f64,
    pub peaking_db: f64,
    pub in_pa_rthz: f64,
    pub idd_ma: f64,
    pub dip_db: f64,
}

impl Targets {
    /// Pass 1's targets, with the transimpedance margin that covers its wiring allowance.
    pub fn from_limits(path: &Path) -> Result<Targets, String> {
        Targets::with_zt_margin(path, ZT_MARGIN_DB)
    }

    /// Pass 2's targets, which keep the transimpedance's guard band of 0.5 dB and spend the rest.
    pub fn drawn(path: &Path) -> Result<Targets, String> {
        Targets::with_zt_margin(path, ZT_GUARD_DB)
    }

    fn with_zt_margin(path: &Path, margin: f64) -> Result<Targets, String> {
        let spec = limits::Spec::read(path)?;
        Ok(Targets {
            zt_dbohm: spec.binding("transimpedance", "min")? + margin,
            bw_ghz: spec.binding("bandwidth", "min")?,
            peaking_db: spec.binding("peaking", "max")? - PEAKING_MARGIN_DB,
            in_pa_rthz: spec.binding("noise", "max")? - NOISE_MARGIN_PA,
            idd_ma: spec.binding("supply_current", "max")? - BANDGAP_ALLOWANCE_MA,
            dip_db: DIP_DB,
        })
    }
}

/// Both tables of every corner that sizing visits, and the wiring around the core.
#[derive(Debug)]
pub struct Library {
    pub corners: Vec<Corner>,
    pub wells: crate::wells::Table,
    tables: Vec<(Table, Table)>,
    iref: Vec<Option<f64>>,
    pub wiring: Wiring,
    /// pass 2 only: the wiring budgets that the drawn couplings are scaled to (morgm size --budget)
    pub budget: Option<Budget>,
    /// the schematic form's tables, for the prediction of the schematic benches, where the
    /// sizing tables are of the extracted form
    schematic: Option<Vec<(Table, Table)>>,
}

fn read_tables(corners: &[Corner], tables: &Path) -> Result<Vec<(Table, Table)>, String> {
    let mut pairs = Vec::new();
    for corner in corners {
        let read = |kind: Kind| gmid::read_table(&tables.join(format!("{}.csv", gmid::table_name(kind, corner))));
        pairs.push((read(Kind::Nmos)?, read(Kind::Pmos)?));
    }
    Ok(pairs)
}

impl Library {
    /// Pass 1: the schematic form's tables and the wiring allowance.
    pub fn read(limits_file: &Path, tables: &Path, wells: &Path) -> Result<Library, String> {
        let corners = gmid::corners(limits_file)?;
        let pairs = read_tables(&corners, tables)?;
        let iref = vec![None; corners.len()];
        Ok(Library { corners, wells: crate::wells::Table::read(wells)?, tables: pairs, iref, wiring: Wiring::Allowance, budget: None, schematic: None })
    }

    /// Pass 2: the extracted form's tables and the drawn wiring; the schematic form's tables
    /// give only the prediction of the schematic benches.
    pub fn read_drawn(limits_file: &Path, extracted: &Path, schematic: &Path, wells: &Path, drawn: Drawn) -> Result<Library, String> {
        let mut library = Library::read(limits_file, extracted, wells)?;
        library.schematic = Some(read_tables(&library.corners, schematic)?);
        library.wiring = Wiring::Drawn(drawn);
        Ok(library)
    }

    pub fn models(&self, index: usize) -> Models<'_> {
        Models { corner: &self.corners[index], nmos: &self.tables[index].0, pmos: &self.tables[index].1, iref: self.iref[index] }
    }

    /// The models of the schematic benches: the schematic form's tables.
    pub fn schematic_models(&self, index: usize) -> Models<'_> {
        let tables = self.schematic.as_ref().unwrap_or(&self.tables);
        Models { corner: &self.corners[index], nmos: &tables[index].0, pmos: &tables[index].1, iref: self.iref[index] }
    }

    /// What surrounds the core at these sizes: the bench, the wells, and the wiring.
    pub fn surround(&self, sizes: &Sizes) -> Result<Surround, String> {
        let mut around = surround(sizes, &self.wells)?;
        if let Wiring::Drawn(drawn) = &self.wiring {
            around.wiring_ff = [0.0; 4];
            around.coupling = drawn.scaled(sizes);
            if let Some(budget) = &self.budget {
                around.coupling = budget.apply(&around.coupling).into_iter().map(|coupling| tia::Coupling { ff: rounded(coupling.ff), ..coupling }).collect();
            }
            around.resistance = drawn.resistance_at(sizes)?;
        }
        Ok(around)
    }

    /// The wiring's DC networks at these sizes; none with pass 1's allowance.
    pub fn drops(&self, sizes: &Sizes) -> Result<Drops, String> {
        match &self.wiring {
            Wiring::Drawn(drawn) => drawn.drops_at(sizes),
            Wiring::Allowance => Ok(Drops::default()),
        }
    }

    /// Takes Iref at each corner from the sized bandgap, in place of 1/R of a typical rppd.
    pub fn use_bandgap(&mut self, design: &crate::bandgap::Design) -> Result<(), String> {
        for (index, corner) in self.corners.iter().enumerate() {
            let figures = design.corner.iter().find(|figures| figures.prediction.corner == corner.name).ok_or_else(|| format!("the bandgap has no corner {}", corner.name))?;
            self.iref[index] = Some(figures.prediction.iref_ua * 1e-6);
        }
        Ok(())
    }

    pub fn index(&self, name: &str) -> Result<usize, String> {
        self.corners.iter().position(|corner| corner.name == name).ok_or_else(|| format!("no corner {name}"))
    }
}

// DRAWN WIRING, PASS 2

/// The wiring of sizing: pass 1's allowance, or pass 2's estimate of the pass-1 layout.
#[derive(Debug, Clone, PartialEq)]
pub enum Wiring {
    Allowance,
    Drawn(Drawn),
}

/// The tiler's estimate of the pass-1 layout, in parts: each array's own wiring with the drawn
/// length of its units, and the rest (the routing between arrays, and what arrays add to each
/// other), which no unit count moves.
#[derive(Debug, Clone, PartialEq)]
pub struct Drawn {
    pub estimate: String,
    pub digest: String,
    pub parts: Vec<Part>,
    /// the devices of each array, from the arrays file
    pub devices: BTreeMap<String, Vec<String>>,
    /// every net of the netlist that the estimate was drawn from
    pub nets: Vec<String>,
    /// each net's wiring resistance as the estimate gives it
    pub resistance: BTreeMap<String, crate::parasitics::NetResistance>,
    /// the same as DC networks, whose branches resistance_at and drops_at scale
    drops: Drops,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Part {
    pub array: Option<String>,
    pub length: f64,
    pub couplings: BTreeMap<(String, String), f64>,
}

/// A resistor body is a floating node named by its place, which moves with the array; all
/// bodies count as one AC-ground net.
fn net_name(net: &str) -> String {
    if net.starts_with("rppd body") {
        "rppd body".to_string()
    } else {
        net.to_string()
    }
}

fn pairs_of(nets: &BTreeMap<String, crate::parasitics::NetEntry>) -> BTreeMap<(String, String), f64> {
    let mut pairs = BTreeMap::new();
    for (net, entry) in nets {
        for (other, ff) in &entry.to {
            let (a, b) = (net_name(net), net_name(other));
            if net < other && a != b {
                let key = if a < b { (a, b) } else { (b, a) };
                *pairs.entry(key).or_default() += ff;
            }
        }
    }
    pairs
}

/// The drawn length of a unit along its row: a MOS unit's width over all fingers (its leaf
/// grows by a finger pitch for each 2 um finger), a resistor's or a cmim's width.
pub fn unit_length(size: &crate::netlist::Size) -> f64 {
    match *size {
        crate::netlist::Size::Mos { finger, fingers, .. } => finger * fingers as f64,
        crate::netlist::Size::Rppd { w, .. } | crate::netlist::Size::Cmim { w, .. } => w,
        crate::netlist::Size::Npn { we, .. } => we,
    }
}

/// Each array's drawn length: the sum over the units of its devices, each unit given by its
/// device and its length.
pub fn array_lengths<'a>(units: impl Iterator<Item = (&'a str, f64)>, devices: &BTreeMap<String, Vec<String>>) -> BTreeMap<String, f64> {
    let mut lengths: BTreeMap<String, f64> = BTreeMap::new();
    for (device, length) in units {
        if let Some((array, _)) = devices.iter().find(|(_, list)| list.iter().any(|d| d == device)) {
            *lengths.entry(array.clone()).or_default() += length;
        }
    }
    lengths
}

/// Each array's drawn length in the core at these sizes.
pub fn lengths_of(sizes: &Sizes, devices: &BTreeMap<String, Vec<String>>) -> BTreeMap<String, f64> {
    let circuit = tia::core(sizes);
    // a unit is named DEVICE_N, as Instance::device reads it back from the netlist
    let units = circuit.groups.iter().flat_map(|group| group.units.iter()).map(|unit| (unit.name.rsplit_once('_').map_or(unit.name.as_str(), |(device, _)| device), unit_length(&unit.size)));
    array_lengths(units, devices)
}

impl Drawn {
    /// Reads the estimate for pass 2 and ties it to its netlist. A missing or garbled file, an
    /// estimate of another netlist (its digest), one that lacks a net of the netlist and one
    /// without a part for each array of the arrays file fail.
    pub fn read(estimate: &Path, netlist: &Path, arrays: &Path) -> Result<Drawn, String> {
        let (file, bytes) = crate::parasitics::File::read_of(estimate, netlist)?;
        let text = String::from_utf8_lossy(&bytes);
        let cells = crate::netlist::parse_text(&text, &netlist.display().to_string())?;
        let cell = cells.iter().find(|cell| cell.name == file.cell).ok_or_else(|| format!("{}: no subcircuit {}", netlist.display(), file.cell))?;
        let mut nets: Vec<&String> = cell.ports.iter().chain(cell.instances.iter().flat_map(|instance| instance.nets.iter())).collect();
        nets.sort();
        nets.dedup();
        if let Some(missing) = nets.iter().find(|net| !file.nets.contains_key(net.as_str())) {
            return Err(format!("{}: the estimate lacks the net {missing} of {}", estimate.display(), netlist.display()));
        }
        let devices: BTreeMap<String, Vec<String>> = crate::arrays::read(arrays)?.cell.into_iter().map(|cell| (cell.name, cell.devices)).collect();
        if let Some(missing) = devices.keys().find(|name| !file.arrays.contains_key(*name)) {
            return Err(format!("{}: the estimate has no part for the array {missing}", estimate.display()));
        }

        // PARTS: each array alone, at its drawn length in this netlist, and the rest
        let lengths = array_lengths(cell.instances.iter().map(|instance| (instance.device(), instance.microns("w").unwrap_or(0.0))), &devices);
        let mut rest = pairs_of(&file.nets);
        let mut parts = Vec::new();
        for (array, nets) in &file.arrays {
            let couplings = pairs_of(nets);
            for (key, ff) in &couplings {
                *rest.entry(key.clone()).or_default() -= ff;
            }
            let length = *lengths.get(array).ok_or_else(|| format!("{}: no unit of the array {array}", netlist.display()))?;
            parts.push(Part { array: Some(array.clone()), length, couplings });
        }
        parts.push(Part { array: None, length: 1.0, couplings: rest });

        // RESISTANCE of every net that a device of the model touches, with a branch of each of
        // the model's terminals that the netlist holds
        let present: Vec<&str> = cell.instances.iter().map(|instance| instance.device()).collect();
        for net in touched_nets(cell) {
            if !file.resistance.contains_key(&net) {
                return Err(format!("{}: the estimate has no wiring resistance of the net {net} of {}", estimate.display(), netlist.display()));
            }
        }
        for (net, tree) in &file.resistance {
            for branch in &tree.branches {
                if branch.units == 0 || !(branch.length_um > 0.0) || !(branch.stub_ohm >= 0.0) || !(branch.strap_ohm >= 0.0) {
                    return Err(format!("{}: the branch of {}.{} on {net} has {} units, a length of {} um, {} Ohm of stubs and {} Ohm of strap", estimate.display(), branch.device, branch.terminal, branch.units, branch.length_um, branch.stub_ohm, branch.strap_ohm));
                }
            }
            as_drawn(tree).check(net, |device| present.contains(&device)).map_err(|error| format!("{}: {error}", estimate.display()))?;
        }
        let drawn: Resistance = file.resistance.iter().map(|(net, tree)| (net.clone(), as_drawn(tree))).collect();
        let drops = Drops::new(&drawn, |device| present.contains(&device)).map_err(|error| format!("{}: {error}", estimate.display()))?;
        let nets = nets.into_iter().cloned().collect();
        Ok(Drawn { estimate: estimate.display().to_string(), digest: file.digest.clone(), parts, devices, nets, resistance: file.resistance.clone(), drops })
    }

    /// The wiring's resistance at other sizes: each branch scaled with its device's units and
    /// its array's length (Drawing::branch_ohm), and the route as drawn.
    pub fn resistance_at(&self, sizes: &Sizes) -> Result<Resistance, String> {
        let now = Drawing::new(sizes, &self.devices);
        let mut resistance = Resistance::new();
        for (net, tree) in &self.resistance {
            let mut wires = as_drawn(tree);
            for (stub, branch) in wires.branches.iter_mut().zip(&tree.branches) {
                stub.ohm = now.branch_ohm(branch, &self.estimate)?;
            }
            resistance.insert(net.clone(), wires);
        }
        Ok(resistance)
    }

    /// The wiring's DC networks at other sizes, scaled as resistance_at scales them.
    pub fn drops_at(&self, sizes: &Sizes) -> Result<Drops, String> {
        let now = Drawing::new(sizes, &self.devices);
        let mut drops = self.drops.clone();
        for (net, tree) in &self.resistance {
            for branch in &tree.branches {
                if let Some(terminal) = wires::terminal_of(net, &branch.device, &branch.terminal) {
                    drops.set_branch(terminal, now.branch_ohm(branch, &self.estimate)?);
                }
            }
        }
        Ok(drops)
    }

    /// The couplings at other sizes, each with its array: each array's own part scaled by its
    /// drawn length against the estimate's, the rest as drawn. Couplings between two AC grounds
    /// are left out.
    pub fn scaled(&self, sizes: &Sizes) -> Vec<tia::Coupling> {
        let lengths = lengths_of(sizes, &self.devices);
        let mut list = Vec::new();
        for part in &self.parts {
            let ratio = match &part.array {
                Some(array) => lengths.get(array).map_or(1.0, |length| length / part.length),
                None => 1.0,
            };
            for ((a, b), ff) in &part.couplings {
                let ff = ff * ratio;
                if ff > 0.0 && (tia::node_of_net(a).is_some() || tia::node_of_net(b).is_some()) {
                    list.push(tia::Coupling { a: a.clone(), b: b.clone(), ff: rounded(ff), array: part.array.clone() });
                }
            }
        }
        list
    }
}

/// A net's tree as the estimate draws it, each branch its stubs and strap in series.
fn as_drawn(tree: &crate::parasitics::NetResistance) -> wires::NetWires {
    wires::NetWires {
        nodes: tree.nodes.clone(),
        route: tree.route.iter().map(|(a, b, ohm)| wires::Link { a: a.clone(), b: b.clone(), ohm: *ohm }).collect(),
        branches: tree.branches.iter().map(|branch| wires::Stub { device: branch.device.clone(), terminal: branch.terminal.clone(), array: branch.array.clone(), ohm: branch.stub_ohm + branch.strap_ohm }).collect(),
    }
}

/// The nets that the model's devices touch in a netlist: every net of a MOS unit and a
/// capacitor, and a resistor chain's two ends, which are the nets that one of its units touches.
fn touched_nets(cell: &crate::netlist::Subcircuit) -> Vec<String> {
    let model: Vec<&str> = wires::TERMINALS.iter().map(|&(device, _, _)| device).collect();
    let mut nets = std::collections::BTreeSet::new();
    let mut ends: BTreeMap<(&str, &str), usize> = BTreeMap::new();
    for instance in cell.instances.iter().filter(|instance| model.contains(&instance.device())) {
        if crate::netlist::RESISTOR_MODELS.contains(&instance.model.as_str()) {
            for net in instance.nets.iter().take(2) {
                *ends.entry((instance.device(), net.as_str())).or_default() += 1;
            }
        } else {
            let pins = if crate::netlist::MOS_MODELS.contains(&instance.model.as_str()) { 4 } else { 2 };
            nets.extend(instance.nets.iter().take(pins).cloned());
        }
    }
    nets.extend(ends.into_iter().filter(|(_, count)| *count == 1).map(|((_, net), _)| net.to_string()));
    nets.into_iter().collect()
}

/// Each device's units and each array's drawn length at one set of sizes, which scale the
/// branches of the estimate.
struct Drawing<'a> {
    units: [(&'static str, usize, f64); 13],
    devices: &'a BTreeMap<String, Vec<String>>,
}

impl<'a> Drawing<'a> {
    fn new(sizes: &Sizes, devices: &'a BTreeMap<String, Vec<String>>) -> Drawing<'a> {
        Drawing { units: tia::units(sizes), devices }
    }

    fn length(&self, array: &str) -> Option<f64> {
        let devices = self.devices.get(array)?;
        Some(self.units.iter().filter(|(device, _, _)| devices.iter().any(|d| d == device)).map(|(_, count, length)| *count as f64 * length).sum())
    }

    /// A branch's stubs, in parallel over a MOS device's units, by the units in the estimate
    /// over the units now, and its strap by its array's drawn length now over the estimate's.
    /// A resistor's or capacitor's end is one unit's pin whatever the count, so its stub is kept.
    fn branch_ohm(&self, branch: &crate::parasitics::Branch, estimate: &str) -> Result<f64, String> {
        let length = self.length(&branch.array).filter(|length| *length > 0.0).ok_or_else(|| format!("{estimate}: no unit of the array {} at these sizes", branch.array))?;
        let parallel = if matches!(branch.terminal.as_str(), "d" | "g" | "s") {
            let now = self.units.iter().find(|(device, _, _)| *device == branch.device).map_or(0, |(_, count, _)| *count);
            if now == 0 {
                return Err(format!("{estimate}: {} has no unit at these sizes", branch.device));
            }
            branch.units as f64 / now as f64
        } else {
            1.0
        };
        Ok(rounded(branch.stub_ohm * parallel + branch.strap_ohm * length / branch.length_um))
    }
}

/// Each net's total wiring in a list of couplings, in fF.
pub fn coupling_totals(couplings: &[tia::Coupling]) -> BTreeMap<String, f64> {
    let mut totals: BTreeMap<String, f64> = BTreeMap::new();
    for coupling in couplings {
        *totals.entry(coupling.a.clone()).or_default() += coupling.ff;
        *totals.entry(coupling.b.clone()).or_default() += coupling.ff;
    }
    totals
}

// WIRING BUDGETS, a trial of pass 2

/// Budgets on the total wiring of named nets, in fF, as `morgm size --budget in=5,x=10` gives
/// them. Pass 2 with a budget scales the couplings that it reads so that each named net's total
/// is at most its budget: each named net has the factor min(1, budget/total), every other net 1,
/// and a coupling takes the smaller factor of its two nets.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(transparent)]
pub struct Budget(pub BTreeMap<String, f64>);

impl Budget {
    /// Reads a list of net=fF items. An empty list, an item without '=', a net named twice and
    /// a value that is not a number of fF greater than 0 fail.
    pub fn parse(items: &[String]) -> Result<Budget, String> {
        let mut nets = BTreeMap::new();
        for item in items {
            let (net, value) = item.split_once('=').ok_or_else(|| format!("--budget {item}: net=fF expected"))?;
            let net = net.trim();
            if net.is_empty() {
                return Err(format!("--budget {item}: no net named"));
            }
            let ff = value.trim().parse::<f64>().ok().filter(|ff| ff.is_finite() && *ff > 0.0).ok_or_else(|| format!("--budget {item}: '{}' is not a number of fF greater than 0", value.trim()))?;
            if nets.insert(net.to_string(), ff).is_some() {
                return Err(format!("--budget names {net} twice"));
            }
        }
        if nets.is_empty() {
            return Err("--budget names no net".into());
        }
        Ok(Budget(nets))
    }

    /// Fails on a net that is not among `known`, the nets of the estimate's netlist.
    pub fn check_nets(&self, known: &[String]) -> Result<(), String> {
        match self.0.keys().find(|net| !known.contains(net)) {
            Some(net) => Err(format!("--budget names {net}, which is no net of the netlist ({})", known.join(", "))),
            None => Ok(()),
        }
    }

    /// Each named net's factor on these couplings: min(1, budget/total).
    pub fn factors(&self, couplings: &[tia::Coupling]) -> BTreeMap<String, f64> {
        let totals = coupling_totals(couplings);
        self.0
            .iter()
            .map(|(net, budget)| {
                let total = totals.get(net).copied().unwrap_or(0.0);
                (net.clone(), if total > *budget { budget / total } else { 1.0 })
            })
            .collect()
    }

    /// The couplings scaled to the budgets: each by the smaller factor of its two nets, a net
    /// outside the budget counting as 1, so every named net ends at or under its budget.
    pub fn apply(&self, couplings: &[tia::Coupling]) -> Vec<tia::Coupling> {
        let factors = self.factors(couplings);
        let factor = |net: &str| factors.get(net).copied().unwrap_or(1.0);
        couplings.iter().map(|coupling| tia::Coupling { ff: coupling.ff * factor(&coupling.a).min(factor(&coupling.b)), ..coupling.clone() }).collect()
    }

    /// As the option writes it: in=5,x=10.
    pub fn text(&self) -> String {
        self.0.iter().map(|(net, ff)| format!("{net}={ff}")).collect::<Vec<_>>().join(",")
    }
}

/// The report of a budget run: each named net's wiring as read at the chosen sizes and as
/// scaled, the predicted figures at every corner and the chosen sizes.
pub fn budget_report(design: &Design, budget: &Budget, read: &[tia::Coupling]) -> String {
    let (before, after) = (coupling_totals(read), coupling_totals(&design.surround.coupling));
    let mut text = format!("Pass 2 with the wiring budgets {}\n\n| net | read (fF) | budget (fF) | scaled (fF) |\n|---|---|---|---|\n", budget.text());
    for (net, ff) in &budget.0 {
        let value = |totals: &BTreeMap<String, f64>| totals.get(net).copied().unwrap_or(0.0);
        text += &format!("| {net} | {:.2} | {ff} | {:.2} |\n", value(&before), value(&after));
    }
    text += "\n| corner | Zt (dBΩ) | bandwidth (GHz) | peaking (dB) | dip (dB) | noise (pA/√Hz) | supply (mA) |\n|---|---|---|---|---|---|---|\n";
    for figures in &design.corner {
        let p = &figures.prediction;
        text += &format!("| {} | {:.2} | {:.3} | {:.2} | {:.2} | {:.2} | {:.3} |\n", p.corner, p.zt_dbohm, p.bw_ghz, p.peaking_db, p.dip_db, p.in_pa_rthz, p.idd_ma);
    }
    let sizes = &design.sizes;
    let typical = design.corner.iter().find(|figures| figures.prediction.corner == "tt").map(|figures| &figures.operating_point);
    let ohm = |value: Option<f64>| value.map_or("?".to_string(), |ohm| format!("{ohm:.0} Ω"));
    text += &format!(
        "\nSizes: Vb {} V, M1 {} units, RD1 {} at tt, pair unit {} µm, tail unit {} µm, Iref {} µA, RF {} at tt, CF {} × {} µm\n",
        sizes.vb,
        sizes.m1_units,
        ohm(typical.map(|point| point.rd1_ohm)),
        sizes.pair_unit_um,
        sizes.tail_unit_um,
        sizes.iref_ua,
        ohm(typical.map(|point| point.rf_ohm)),
        sizes.cf_um,
        sizes.cf_um
    );
    if let Some(slow) = design.corner.iter().find(|figures| figures.prediction.corner == "slow") {
        text += &format!("\nAt slow: {} GHz, {:.2} dB of peaking, Zt {:.2} dBΩ\n", slow.prediction.bw_ghz, slow.prediction.peaking_db, slow.prediction.zt_dbohm);
    }
    text
}

/// How far the final layout's estimate may lie from what pass 2 read, on in, x, out and t.
pub const DRAWN_AGREEMENT: f64 = 0.10;

/// Holds the final estimate's totals to the ones that pass 2 read: each of `nets` within 10%.
pub fn check_drawn(read: &BTreeMap<String, f64>, fresh: &crate::parasitics::File, nets: &[&str]) -> Result<Vec<(String, f64, f64)>, String> {
    let mut rows = Vec::new();
    for net in nets {
        let before = *read.get(*net).ok_or_else(|| format!("pass 2 read no wiring on {net}"))?;
        let after = fresh.nets.get(*net).map(|entry| entry.total_ff).ok_or_else(|| format!("the final estimate has no net {net}"))?;
        if !(before > 0.0) || ((after / before) - 1.0).abs() > DRAWN_AGREEMENT {
            return Err(format!("the final layout puts {after:.2} fF on {net} where pass 2 read {before:.2} fF, more than {:.0}% apart", DRAWN_AGREEMENT * 100.0));
        }
        rows.push((net.to_string(), before, after));
    }
    Ok(rows)
}

pub fn greatest(values: impl Iterator<Item = f64>) -> f64 {
    values.fold(f64::NEG_INFINITY, f64::max)
}

pub fn least(values: impl Iterator<Item = f64>) -> f64 {
    values.fold(f64::INFINITY, f64::min)
}

/// The bench's input, the wiring allowance, and the wells on t and nd as the tiler draws them
/// for these sizes.
pub fn surround(sizes: &Sizes, wells: &crate::wells::Table) -> Result<Surround, String> {
    let well = |net: &str| -> Result<tia::Well, String> {
        let row = wells.find(sizes.pair_unit_um, sizes.mr_units, net)?;
        Ok(tia::Well { area_um2: rounded(row.area_um2), perimeter_um: rounded(row.perimeter_um) })
    };
    Ok(Surround { cin_ff: CIN_FF, wiring_ff: WIRING_FF, vb_source_ohm: VB_SOURCE_OHM, pair_well: well("t")?, replica_well: well("nd")?, coupling: Vec::new(), resistance: Resistance::new() })
}

/// A design at each pair unit of the grid, whose pair and replica arrays give the well table.
/// Only the pair's unit and MR's count set those arrays.
pub fn well_references() -> Result<Vec<Sizes>, String> {
    let resistor = |ohm: f64| Resistor::design(ohm, RF_WIDTH_UM, LONGEST_SEGMENT_UM);
    PAIR_UNIT_UM
        .iter()
        .map(|&pair_unit_um| {
            Ok(Sizes {
                vb: VB[0],
                iref_ua: IREF_UA[0],
                m1_units: M1_UNITS[0],
                pair_unit_um,
                tail_unit_um: TAIL_UNIT_UM[0],
                mr_units: MR_UNITS,
                rd1: resistor(RD1_OHM[0])?,
                rd2: resistor(RD1_OHM[0])?,
                rf: resistor(RF_OHM[0])?,
                cf_um: CF_UM[0],
                cvb_units: 1,
                cnb_units: 1,
            })
        })
        .collect()
}

fn round_up(value: f64, step: f64) -> f64 {
    let steps = ((value / step) * (1.0 - 1e-9)).ceil();
    steps / (1.0 / step).round()
}

fn width_for(current: f64) -> f64 {
    round_up((current * 1e3 / tia::RPPD_MA_PER_UM).max(0.5), RPPD_STEP_UM)
}

/// One point of the DC grid.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Choice {
    pub vb: f64,
    pub m1_units: usize,
    pub rd1_ohm: f64,
    pub pair_unit_um: f64,
    pub tail_unit_um: f64,
    pub mr_units: usize,
    pub iref_ua: f64,
}

// SEARCH OVER THE DC GRID
pub const AXES: usize = 6;
pub const AXIS_NAMES: [&str; AXES] = ["vb", "m1_units", "rd1_ohm", "pair_unit_um", "tail_unit_um", "iref_ua"];

/// The steps of each axis, Vb first and Iref last; a point's grid index counts Iref fastest.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Grid {
    pub steps: [usize; AXES],
}

impl Grid {
    pub fn len(&self) -> usize {
        self.steps.iter().product()
    }

    pub fn is_empty(&self) -> bool {
        self.len() == 0
    }

    pub fn index(&self, at: &[usize; AXES]) -> usize {
        at.iter().zip(&self.steps).fold(0, |index, (&step, &steps)| index * steps + step)
    }

    pub fn position(&self, mut index: usize) -> [usize; AXES] {
        let mut at = [0; AXES];
        for axis in (0..AXES).rev() {
            at[axis] = index % self.steps[axis];
            index /= self.steps[axis];
        }
        at
    }

    /// Every stride-th step of each axis and its last step, in grid order.
    pub fn coarse(&self, stride: &[usize; AXES]) -> Vec<usize> {
        let axes = std::array::from_fn(|axis| {
            let mut steps: Vec<usize> = (0..self.steps[axis]).step_by(stride[axis].max(1)).collect();
            if steps.last() != Some(&(self.steps[axis] - 1)) {
                steps.push(self.steps[axis] - 1);
            }
            steps
        });
        self.combinations(&axes)
    }

    /// A point and its neighbours `step` steps away on each axis, held to the axis's ends, in
    /// grid order.
    pub fn around(&self, index: usize, step: usize) -> Vec<usize> {
        let centre = self.position(index);
        let axes = std::array::from_fn(|axis| {
            let mut steps = vec![centre[axis].saturating_sub(step), centre[axis], (centre[axis] + step).min(self.steps[axis] - 1)];
            steps.dedup();
            steps
        });
        self.combinations(&axes)
    }

    /// Every combination of one step of each axis, in grid order.
    fn combinations(&self, axes: &[Vec<usize>; AXES]) -> Vec<usize> {
        let mut list = vec![0];
        for (steps, &size) in axes.iter().zip(&self.steps) {
            list = list.iter().flat_map(|&index| steps.iter().map(move |&step| index * size + step)).collect();
        }
        list
    }
}

/// The sizing grid.
pub fn grid() -> Grid {
    Grid { steps: [VB.len(), M1_UNITS.len(), RD1_OHM.len(), PAIR_UNIT_UM.len(), TAIL_UNIT_UM.len(), IREF_UA.len()] }
}

/// The DC choice at a point of the sizing grid.
pub fn choice(index: usize) -> Choice {
    let at = grid().position(index);
    Choice {
        vb: VB[at[0]],
        m1_units: M1_UNITS[at[1]],
        rd1_ohm: RD1_OHM[at[2]],
        pair_unit_um: PAIR_UNIT_UM[at[3]],
        tail_unit_um: TAIL_UNIT_UM[at[4]],
        mr_units: MR_UNITS,
        iref_ua: IREF_UA[at[5]],
    }
}

/// How the search walks the grid: the coarse part first, then at each level rounds that sweep
/// the neighbours that far away of the `keep` best points found so far, until a round finds
/// nothing new to sweep.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Plan {
    pub stride: [usize; AXES],
    pub keep: usize,
    pub levels: &'static [usize],
}

/// Every sixth step of Vb, M1, RD1 and Iref and every fourth of the pair and tail units, then
/// the neighbours of the best 20 at four steps, at two and at one.
pub const COARSE: Plan = Plan { stride: [6, 6, 6, 4, 4, 6], keep: 20, levels: &[4, 2, 1] };

/// Every point of the grid, to check the coarse search against.
pub const WHOLE: Plan = Plan { stride: [1; AXES], keep: 0, levels: &[] };

/// The points swept, each with its result, and how many of them each stage swept.
#[derive(Debug)]
pub struct Searched<T> {
    pub results: BTreeMap<usize, T>,
    pub coarse: usize,
    pub refined: usize,
    pub rounds: usize,
}

/// The best `keep` points by score, grid order breaking ties.
pub fn best<T>(results: &BTreeMap<usize, T>, score: impl Fn(&T) -> Option<f64>, keep: usize) -> Vec<usize> {
    let mut scored: Vec<(usize, f64)> = results.iter().filter_map(|(&index, result)| score(result).map(|value| (index, value))).collect();
    scored.sort_by(|a, b| b.1.total_cmp(&a.1).then(a.0.cmp(&b.0)));
    scored.into_iter().take(keep).map(|(index, _)| index).collect()
}

/// Evaluates a list of grid points on `workers` threads; the results come back by grid index,
/// so the order in which the threads finish never shows.
pub fn sweep<T: Send>(points: &[usize], workers: usize, evaluate: &(impl Fn(usize) -> T + Sync)) -> Vec<(usize, T)> {
    let next = std::sync::atomic::AtomicUsize::new(0);
    let results = std::sync::Mutex::new(Vec::with_capacity(points.len()));
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1) {
            scope.spawn(|| loop {
                let position = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                let Some(&index) = points.get(position) else { break };
                let result = evaluate(index);
                results.lock().expect("no worker panics while holding the lock").push((index, result));
            });
        }
    });
    let mut results = results.into_inner().expect("no worker panics while holding the lock");
    results.sort_by_key(|(index, _)| *index);
    results
}

/// The coarse part of the grid, then at each level the neighbourhoods of the best points until
/// they hold nothing unswept. A point that `score` gives None is refused and never among the best.
/// While no point has a score, the leaders are the refused points that `near` ranks highest.
pub fn search<T: Send>(grid: &Grid, plan: &Plan, workers: usize, evaluate: impl Fn(usize) -> T + Sync, score: impl Fn(&T) -> Option<f64>, near: impl Fn(&T) -> Option<f64>) -> Searched<T> {
    let mut results: BTreeMap<usize, T> = sweep(&grid.coarse(&plan.stride), workers, &evaluate).into_iter().collect();
    let coarse = results.len();
    let mut rounds = 0;
    for &step in plan.levels {
        loop {
            let mut leaders = best(&results, &score, plan.keep);
            if leaders.is_empty() {
                leaders = best(&results, &near, plan.keep);
            }
            let mut fresh: Vec<usize> = leaders.iter().flat_map(|&index| grid.around(index, step)).filter(|index| !results.contains_key(index)).collect();
            fresh.sort_unstable();
            fresh.dedup();
            if fresh.is_empty() {
                break;
            }
            results.extend(sweep(&fresh, workers, &evaluate));
            rounds += 1;
        }
    }
    let refined = results.len() - coarse;
    Searched { results, coarse, refined, rounds }
}

// BOUNDS OF THE GRID
/// Where a chosen value lies on its axis.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Bound {
    Lower,
    Upper,
    Inside,
}

impl Bound {
    pub fn of(step: usize, steps: usize) -> Bound {
        if step == 0 {
            Bound::Lower
        } else if step + 1 >= steps {
            Bound::Upper
        } else {
            Bound::Inside
        }
    }
}

/// One swept quantity of the design: its range on the grid, the chosen value and where that lies.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Axis {
    pub low: f64,
    pub high: f64,
    pub chosen: f64,
    pub bound: Bound,
}

/// Each swept quantity at a point of the sizing grid.
pub fn axes(index: usize) -> BTreeMap<String, Axis> {
    let at = grid().position(index);
    let values: [Vec<f64>; AXES] = [VB.to_vec(), M1_UNITS.iter().map(|&units| units as f64).collect(), RD1_OHM.to_vec(), PAIR_UNIT_UM.to_vec(), TAIL_UNIT_UM.to_vec(), IREF_UA.to_vec()];
    AXIS_NAMES
        .iter()
        .zip(values.iter())
        .zip(at)
        .map(|((name, values), step)| (name.to_string(), Axis { low: values[0], high: values[values.len() - 1], chosen: values[step], bound: Bound::of(step, values.len()) }))
        .collect()
}

/// What became of one grid point in the whole search.
enum Found {
    Candidate(Sizes, f64),
    Refused(String, Option<f64>), // the reason, and how far the first broken rule lies from passing
}

/// How near a refused point came to its first broken rule, as a negative margin in the rule's
/// unit (volts, or mA per um of rppd), zero where only RF and CF could not be found. The search
/// refines around the nearest refused points while it has found no candidate, which it needs
/// when the rules leave only a narrow region of the grid (the rails' drops in pass 2).
pub fn shortfall(rule: &Break) -> Option<f64> {
    match rule.rule {
        "headroom" => Some(rule.value - tia::HEADROOM_V),
        "table_range" => Some(rule.value - tia::TABLE_VDS_V),
        "rppd_current" => Some(tia::RPPD_MA_PER_UM - rule.value),
        _ => None,
    }
}

/// Why a grid point was refused, or its DC sizes and operating points at every corner.
pub enum Outcome {
    Refused(Break),
    NoPoint(String),
    Sized(Box<Sizes>, Vec<OperatingPoint>),
}

/// One DC choice sized and checked against the rules at every corner.
pub fn size_dc(choice: &Choice, library: &Library) -> Outcome {
    let (sizes, points) = match dc_sizes(choice, library) {
        Ok(sized) => sized,
        Err(error) => return Outcome::NoPoint(error),
    };
    match check(&sizes, &points, library) {
        Some(rule) => Outcome::Refused(rule),
        None => Outcome::Sized(Box::new(sizes), points),
    }
}

/// Rule items that no grid point meets, each with its row in signoff/pending. They are
/// still computed and written into the design file.
pub const UNMET: [(&str, &str); 1] = [("headroom", "MR")];

pub fn unmet(rule: &Break) -> bool {
    UNMET.iter().any(|&(name, part)| rule.rule == name && rule.part == part)
}

/// The first rule that a sized point breaks: headroom, table range and rppd current at every
/// corner, then the RD2 balance at the typical corner.
pub fn check(sizes: &Sizes, points: &[OperatingPoint], library: &Library) -> Option<Break> {
    for (point, corner) in points.iter().zip(&library.corners) {
        if let Some(first) = tia::corner_rules(sizes, point, corner).into_iter().find(|rule| !unmet(rule)) {
            return Some(first);
        }
    }
    let typical = library.index("tt").ok()?;
    tia::balance_rule(&points[typical], &library.corners[typical])
}

fn points(sizes: &Sizes, library: &Library) -> Result<Vec<OperatingPoint>, String> {
    points_from(sizes, library, &vec![Shifts::default(); library.corners.len()])
}

/// The operating point at every corner, each corner's wiring drops iterated from its start.
fn points_from(sizes: &Sizes, library: &Library, starts: &[Shifts]) -> Result<Vec<OperatingPoint>, String> {
    let drops = library.drops(sizes)?;
    (0..library.corners.len()).map(|index| tia::operating_point_with(sizes, &drops, &library.models(index), &starts[index])).collect()
}

/// Widens RD1 and RD2 where the bandgap's Iref, which the search did not know, pushes their
/// largest corner current past the rppd limit. Returns whether anything changed.
pub fn widen_for_bandgap(sizes: &mut Sizes, library: &Library) -> Result<bool, String> {
    let typical = &library.corners[library.index("tt")?];
    let list = points(sizes, library)?;
    let mut changed = false;
    for (part, current) in [(&mut sizes.rd1, greatest(list.iter().map(|point| point.id1))), (&mut sizes.rd2, greatest(list.iter().map(|point| point.i3)))] {
        let width = width_for(current);
        if width > part.w + 1e-9 {
            let ohm = part.ohm_at(typical)?.round();
            *part = Resistor::design(ohm, width, LONGEST_SEGMENT_UM)?;
            changed = true;
        }
    }
    Ok(changed)
}

/// RD1, RD2 and the decoupling for one DC choice.
pub fn dc_sizes(choice: &Choice, library: &Library) -> Result<(Sizes, Vec<OperatingPoint>), String> {
    let typical = library.index("tt")?;
    let placeholder = Resistor { segments: 1, w: 1.0, l: 1.0 };
    let mut sizes = Sizes {
        vb: choice.vb,
        iref_ua: choice.iref_ua,
        m1_units: choice.m1_units,
        pair_unit_um: choice.pair_unit_um,
        tail_unit_um: choice.tail_unit_um,
        mr_units: choice.mr_units,
        rd1: Resistor::design(choice.rd1_ohm, 3.0, LONGEST_SEGMENT_UM)?,
        rd2: placeholder,
        rf: placeholder,
        cf_um: CF_UM[0],
        cvb_units: 1,
        cnb_units: 1,
    };

    // RD2 = VGS1/(ISS/2) at the typical corner, which moves VGS1 a little, so it is iterated
    // Each solve starts from the drops of the one before it, which are close.
    let mut rd2_ohm = 1200.0;
    let mut width = 2.0;
    let mut start = Shifts::default();
    for _ in 0..4 {
        sizes.rd2 = Resistor::design(rd2_ohm, width, LONGEST_SEGMENT_UM)?;
        let point = tia::operating_point_with(&sizes, &library.drops(&sizes)?, &library.models(typical), &start)?;
        rd2_ohm = crate::relations::pair_load(point.vout, point.iss)?;
        width = width_for(point.i3 * 1.25);
        start = point.shifts;
    }

    // WIDTHS FOR THE LARGEST CORNER CURRENT
    let first = points_from(&sizes, library, &vec![start; library.corners.len()])?;
    let most = |current: fn(&OperatingPoint) -> f64| greatest(first.iter().map(current));
    sizes.rd1 = Resistor::design(choice.rd1_ohm, width_for(most(|point| point.id1)), LONGEST_SEGMENT_UM)?;
    sizes.rd2 = Resistor::design(rd2_ohm, width_for(most(|point| point.i3)), LONGEST_SEGMENT_UM)?;

    // DECOUPLING OF AT LEAST 2 PF AT EVERY CORNER
    let least = |capacitance: fn(&OperatingPoint) -> f64| least(first.iter().map(capacitance));
    sizes.cvb_units = (tia::CAP_MIN_F / least(|point| point.cvb)).ceil() as usize;
    sizes.cnb_units = (tia::CAP_MIN_F / least(|point| point.cnb)).ceil() as usize;
    let starts: Vec<Shifts> = first.iter().map(|point| point.shifts).collect();
    let points = points_from(&sizes, library, &starts)?;
    Ok((sizes, points))
}

// AC CHOICES ON A COARSE GRID
const COARSE_PER_DECADE: usize = 25;

fn coarse_frequencies() -> Vec<f64> {
    let mut list = vec![tia::AC_START];
    list.extend(tia::frequencies(3e8, 3e10, COARSE_PER_DECADE));
    list
}

/// Low-frequency Zt at every corner.
fn lowest_zt(sizes: &Sizes, points: &[OperatingPoint], library: &Library) -> Result<f64, String> {
    let mut values = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let net = tia::network(sizes, &library.surround(sizes)?, &library.models(index), point)?;
        values.push(20.0 * tia::transimpedance(&net, &[tia::AC_START])?[0].log10());
    }
    Ok(least(values.into_iter()))
}

/// The least bandwidth, the greatest peaking and the lowest dip before the peak over the
/// corners, on the coarse grid.
pub fn coarse(sizes: &Sizes, points: &[OperatingPoint], library: &Library) -> Result<(f64, f64, f64), String> {
    let frequency = coarse_frequencies();
    let around = library.surround(sizes)?;
    let (mut bandwidth, mut peaking, mut dip) = (f64::INFINITY, 0.0_f64, 0.0_f64);
    for (index, point) in points.iter().enumerate() {
        let models = library.models(index);
        let net = tia::network(sizes, &around, &models, point)?;
        let response = tia::transimpedance(&net, &frequency)?;
        let (_, crossing, peak) = tia::response_figures(&frequency, &response)?;
        bandwidth = least([bandwidth, crossing.unwrap_or(frequency[frequency.len() - 1])].into_iter());
        peaking = greatest([peaking, peak].into_iter());
        dip = least([dip, crate::response::dip_db(&frequency, &response)?].into_iter());
    }
    Ok((bandwidth, peaking, dip))
}

/// The least RF that meets the transimpedance target, then the least CF that meets the
/// peaking target. Returns the sizes and the coarse least bandwidth, or None.
pub fn size_feedback(mut sizes: Sizes, points: &[OperatingPoint], library: &Library, targets: &Targets) -> Result<Option<(Sizes, f64)>, String> {
    let mut found = false;
    for rf_ohm in RF_OHM {
        sizes.rf = Resistor::design(rf_ohm, RF_WIDTH_UM, LONGEST_SEGMENT_UM)?;
        if lowest_zt(&sizes, points, library)? >= targets.zt_dbohm {
            found = true;
            break;
        }
    }
    if !found {
        return Ok(None);
    }

    // peaking falls as CF grows, so the least CF that holds it is found by bisection; a larger
    // CF only deepens the dip before the peak, so that CF must also hold the dip
    let mut swept: BTreeMap<usize, (f64, f64, f64)> = BTreeMap::new();
    let mut peaking_at = |sizes: &mut Sizes, step: usize| -> Result<(f64, f64, f64), String> {
        if let Some(&figures) = swept.get(&step) {
            return Ok(figures);
        }
        sizes.cf_um = CF_UM[step];
        let figures = coarse(sizes, points, library)?;
        swept.insert(step, figures);
        Ok(figures)
    };
    let (mut low, mut high) = (0, CF_UM.len() - 1);
    let (_, worst, _) = peaking_at(&mut sizes, high)?;
    if worst > targets.peaking_db {
        return Ok(None);
    }
    let (_, least, _) = peaking_at(&mut sizes, low)?;
    if least <= targets.peaking_db {
        high = low;
    }
    while high - low > 1 {
        let middle = (low + high) / 2;
        if peaking_at(&mut sizes, middle)?.1 <= targets.peaking_db {
            high = middle;
        } else {
            low = middle;
        }
    }
    let (bandwidth, _, dip) = peaking_at(&mut sizes, high)?;
    sizes.cf_um = CF_UM[high];
    if dip < targets.dip_db {
        return Ok(None);
    }
    Ok(Some((sizes, bandwidth)))
}

// THE DESIGN FILE
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CornerFigures {
    pub prediction: Prediction,
    pub schematic: Prediction, // the same with no wiring, as the schematic benches have it
    pub operating_point: OperatingPoint,
    pub headroom_mv: BTreeMap<String, f64>,
    pub cvb_pf: f64,
    pub cnb_pf: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Design {
    pub note: String,
    pub sizes: Sizes,
    pub surround: Surround,
    pub targets: Targets,
    pub search: BTreeMap<String, usize>,
    /// where each swept quantity's chosen value lies on the grid
    pub grid: BTreeMap<String, Axis>,
    pub corner: Vec<CornerFigures>,
    pub bandgap: Option<crate::bandgap::Design>,
    /// a budget run's wiring budgets (morgm size --budget), which no design of the build has
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub budget: Option<Budget>,
}

impl Design {
    /// The output DC level at the typical corner, which the benches hold the block to.
    pub fn vout_design(&self) -> Result<f64, String> {
        self.corner.iter().find(|figures| figures.prediction.corner == "tt").map(|figures| figures.prediction.vout_v).ok_or_else(|| "the design has no tt corner".to_string())
    }
}

pub fn read_design(path: &Path) -> Result<Design, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))
}

pub fn write_design(design: &Design) -> Result<String, String> {
    let text = toml::to_string(design).map_err(|error| error.to_string())?;
    Ok(format!("# Written by morgm size.\n{text}"))
}

/// Every figure at every corner, for one set of sizes.
pub fn figures(sizes: &Sizes, surround: &Surround, library: &Library) -> Result<Vec<CornerFigures>, String> {
    let mut list = Vec::new();
    for index in 0..library.corners.len() {
        let (point, prediction) = tia::predict(sizes, surround, &library.models(index))?;
        let headroom_mv = point.devices.iter().map(|(name, device)| (name.clone(), (device.headroom() * 1e4).round() / 10.0)).collect();
        let mut shown = point.clone();
        for value in [&mut shown.vx, &mut shown.vout, &mut shown.vt, &mut shown.vnb, &mut shown.vnd, &mut shown.iref, &mut shown.id1, &mut shown.iss, &mut shown.i3, &mut shown.iml, &mut shown.idd, &mut shown.rd1_ohm, &mut shown.rd2_ohm, &mut shown.rf_ohm] {
            *value = rounded(*value);
        }
        for value in shown.terminals.values_mut() {
            *value = rounded(*value);
        }
        let bare = Surround { wiring_ff: [0.0; 4], coupling: Vec::new(), resistance: Resistance::new(), ..surround.clone() };
        let (_, schematic) = tia::predict(sizes, &bare, &library.schematic_models(index))?;
        list.push(CornerFigures {
            prediction: rounded_prediction(prediction),
            schematic: rounded_prediction(schematic),
            operating_point: shown,
            headroom_mv,
            cvb_pf: rounded(point.cvb * 1e12),
            cnb_pf: rounded(point.cnb * 1e12),
        });
    }
    Ok(list)
}

fn rounded_prediction(mut prediction: Prediction) -> Prediction {
    for value in [&mut prediction.zt_dbohm, &mut prediction.bw_ghz, &mut prediction.peaking_db, &mut prediction.dip_db, &mut prediction.in_pa_rthz, &mut prediction.idd_ma, &mut prediction.vout_v, &mut prediction.iss_ma, &mut prediction.iref_ua] {
        *value = rounded(*value);
    }
    prediction
}

/// Whether every corner meets the targets, and the least bandwidth over the corners.
pub fn judge(figures: &[CornerFigures], targets: &Targets) -> (bool, f64) {
    let meets = figures.iter().all(|corner| {
        let p = &corner.prediction;
        p.zt_dbohm >= targets.zt_dbohm && p.peaking_db <= targets.peaking_db && p.in_pa_rthz <= targets.in_pa_rthz && p.idd_ma <= targets.idd_ma && p.dip_db >= targets.dip_db
    });
    // the block's rows are measured on its schematic until the top is laid out, so its bandwidth
    // row holds there at the specification's corners
    let crossing = limits::slow_cold().name;
    let schematic = figures.iter().filter(|corner| corner.schematic.corner != crossing).all(|corner| corner.schematic.bw_ghz >= targets.bw_ghz);
    let meets = meets && schematic;
    (meets, least(figures.iter().map(|corner| corner.prediction.bw_ghz)))
}

const FINALISTS: usize = 24;

/// One grid point sized whole: its DC sizes and rules, then RF and CF.
fn found(index: usize, library: &Library, targets: &Targets) -> Result<Found, String> {
    match size_dc(&choice(index), library) {
        Outcome::Sized(sizes, points) => match size_feedback(*sizes, &points, library, targets)? {
            Some((sizes, bandwidth)) => Ok(Found::Candidate(sizes, bandwidth)),
            None => Ok(Found::Refused("feedback".into(), Some(0.0))),
        },
        Outcome::Refused(rule) => Ok(Found::Refused(format!("{}_{}_{}", rule.rule, rule.part, rule.corner), shortfall(&rule))),
        Outcome::NoPoint(_) => Ok(Found::Refused("no_operating_point".into(), None)),
    }
}

/// The whole search: the DC grid and the feedback of each point swept, coarse first, then the
/// finalists at full resolution.
pub fn size(library: &Library, targets: &Targets, workers: usize, plan: &Plan) -> Result<Design, String> {
    let grid = grid();
    let searched = search(&grid, plan, workers, |index| found(index, library, targets), |result| match result {
        Ok(Found::Candidate(_, bandwidth)) => Some(*bandwidth),
        _ => None,
    }, |result| match result {
        Ok(Found::Refused(_, shortfall)) => *shortfall,
        _ => None,
    });

    let mut search = BTreeMap::new();
    search.insert("grid_points".to_string(), grid.len());
    search.insert("coarse_points".to_string(), searched.coarse);
    search.insert("refined_points".to_string(), searched.refined);
    search.insert("rounds".to_string(), searched.rounds);
    let mut candidates = Vec::new();
    for (index, outcome) in searched.results {
        match outcome? {
            Found::Candidate(sizes, bandwidth) => candidates.push((index, sizes, bandwidth)),
            Found::Refused(reason, _) => *search.entry(format!("refused_{reason}")).or_insert(0) += 1,
        }
    }
    search.insert("sized".to_string(), candidates.len());
    if candidates.is_empty() {
        return Err(format!("no grid point meets the rules and targets: {search:?}"));
    }

    // FINALISTS: best coarse bandwidth first, grid order breaks ties
    candidates.sort_by(|a, b| b.2.total_cmp(&a.2).then(a.0.cmp(&b.0)));
    let mut best: Option<(f64, usize, Sizes, Vec<CornerFigures>)> = None;
    for (index, sizes, _) in candidates.into_iter().take(FINALISTS) {
        let around = library.surround(&sizes)?;
        let list = figures(&sizes, &around, library)?;
        let (meets, bandwidth) = judge(&list, targets);
        if meets && best.as_ref().is_none_or(|(top, _, _, _)| bandwidth > *top) {
            best = Some((bandwidth, index, sizes, list));
        }
    }
    let (_, index, sizes, corner) = best.ok_or_else(|| format!("none of the {FINALISTS} finalists meets every target at full resolution"))?;
    Ok(Design {
        note: "Pass 1: no layout estimate read; wiring allowance, and the wells as the tiler draws them.".into(),
        surround: library.surround(&sizes)?,
        sizes,
        targets: targets.clone(),
        search,
        grid: axes(index),
        corner,
        bandgap: None,
        budget: library.budget.clone(),
    })
}

/// The design values that the benches hold the blocks to, as SPICE parameters. Iref at each
/// corner is the bandgap's predicted value, which the TIA's figures also use.
pub fn design_include(design: &Design, source: &str) -> Result<String, String> {
    let bandgap = design.bandgap.as_ref().ok_or_else(|| format!("{source}: no bandgap section"))?;
    let mut text = format!(
        "* Design values of the TIA core and the bandgap, written by morgm netlist from {source}\n.param vout_design = {:.4}\n.param vb_design = {}\n.param iref_design = {}u\n",
        design.vout_design()?,
        design.sizes.vb,
        design.sizes.iref_ua
    );
    for figures in &bandgap.corner {
        text += &format!(".param iref_design_{} = {}u\n", figures.prediction.corner, figures.prediction.iref_ua);
    }

    // WELLS TIED TO SIGNAL NODES, as ddnwpsub's w and l
    for (name, well) in [("pair_well", &design.surround.pair_well), ("replica_well", &design.surround.replica_well)] {
        let (w, l) = crate::schematic::rectangle(well)?;
        text += &format!(".param {name}_w = {w:.3}u {name}_l = {l:.3}u\n");
    }
    Ok(text)
}
