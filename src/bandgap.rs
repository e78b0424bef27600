use crate::bench;
use crate::device::{self, Mos};
use crate::gmid::Table;
use crate::limits::Corner;
use crate::ngspice;
use crate::raw;
use crate::netlist::{self, Circuit, Group, Size, Unit};
use crate::tia::{self, Models, Resistor};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

// UNITS THAT THE TILER PLACES
pub const MIRROR_W: f64 = 12.0; // sg13_lv_pmos, one finger
pub const MIRROR_L: f64 = 2.0;
pub const LEG_UNITS: usize = 2; // MP1, MP2 and MP3 each
pub const IREF_LEG_UNITS: usize = 8; // MP4, four times a branch
pub const SINK_W: f64 = 4.0; // sg13_lv_nmos, one finger
pub const SINK_L: f64 = 2.0;
pub const SINK_REF_UNITS: usize = 4; // MN1, the diode of the Iref sink
pub const OTA_TAIL_UNITS: usize = 1; // MT, of the sink unit
pub const OTA_PAIR_W: f64 = 16.0; // MA and MB, four fingers
pub const OTA_PAIR_L: f64 = 2.0;
pub const OTA_PAIR_FINGERS: u32 = 4;
// Q1 and Q2 are groups of units because the kit gives each npn13G2 instance 10% of area
// mismatch; with one unit of Q1 and eight of Q2, Iref spread by 2.6% (one sigma over ten
// samples at slow), and with two and sixteen by 1.6%.
pub const Q1_UNITS: usize = 2;
pub const Q2_UNITS: usize = 16;
pub const EMITTER_LE: f64 = 0.9;
pub const EMITTER_WE: f64 = 0.07;
pub const RESISTOR_W: f64 = 0.5;
pub const LONGEST_SEGMENT_UM: f64 = 20.0;
pub const CC_UM: f64 = 20.0; // side of the cap_cmim on the mirror gate

/// A MOS unit of the start-up: name, nets (d g s b), kind, w, l, fingers.
pub struct StartUnit {
    pub name: &'static str,
    pub nets: &'static str,
    pub nmos: bool,
    pub w: f64,
    pub l: f64,
    pub fingers: u32,
}

pub const BANDGAP_PORTS: [&str; 4] = ["vdd", "vss", "vb", "iref"];

fn npn_units(name: &str, count: usize, node: &str) -> Vec<Unit> {
    let nets = vec![node.to_string(), node.to_string(), "vss".into(), "vss".into()];
    (1..=count).map(|unit| Unit { name: format!("{name}_{unit}"), model: "npn13G2".into(), nets: nets.clone(), size: Size::Npn { le: EMITTER_LE, we: EMITTER_WE } }).collect()
}

/// The sized bandgap, one unit a PCell.
pub fn circuit(sizes: &Sizes) -> Result<Circuit, String> {
    if sizes.sink_units == 0 {
        return Err("MN2: no units".into());
    }
    let (n, p) = ("sg13_lv_nmos", "sg13_lv_pmos");
    let group = |title: &str, parts: Vec<Vec<Unit>>| Group { title: title.into(), units: parts.into_iter().flatten().collect() };
    let series = |name: &str, first: &str, last: &str, part: &Resistor| netlist::series(name, first, last, "vss", part.segments, part.w, part.l);
    let cc = Unit { name: "CC".into(), model: "cap_cmim".into(), nets: vec!["g".into(), "vdd".into()], size: Size::Cmim { w: CC_UM, l: CC_UM } };
    let mut start_up: Vec<Vec<Unit>> = START_UP.iter().map(|unit| netlist::repeat(unit.name, 1, if unit.nmos { n } else { p }, unit.nets, unit.w, unit.l, unit.fingers)).collect();
    start_up.push(npn_units("QS", 1, "s"));
    Ok(Circuit {
        name: "bandgap".into(),
        ports: BANDGAP_PORTS.iter().map(|port| port.to_string()).collect(),
        groups: vec![
            group(
                "MIRROR",
                vec![
                    netlist::repeat("MP1", LEG_UNITS, p, "a g vdd vdd", MIRROR_W, MIRROR_L, 1),
                    netlist::repeat("MP2", LEG_UNITS, p, "b g vdd vdd", MIRROR_W, MIRROR_L, 1),
                    netlist::repeat("MP3", LEG_UNITS, p, "vb g vdd vdd", MIRROR_W, MIRROR_L, 1),
                    netlist::repeat("MP4", IREF_LEG_UNITS, p, "ng g vdd vdd", MIRROR_W, MIRROR_L, 1),
                ],
            ),
            group(
                "CORE",
                vec![
                    npn_units("Q1", Q1_UNITS, "a"),
                    npn_units("Q2", Q2_UNITS, "c"),
                    series("R1", "b", "c", &sizes.r1),
                    series("R2A", "a", "vss", &sizes.r2),
                    series("R2B", "b", "vss", &sizes.r2),
                    series("R3", "vb", "vss", &sizes.r3),
                ],
            ),
            group(
                "AMPLIFIER",
                vec![
                    netlist::repeat("MA", 1, n, "g a cs vss", OTA_PAIR_W, OTA_PAIR_L, OTA_PAIR_FINGERS),
                    netlist::repeat("MB", 1, n, "d b cs vss", OTA_PAIR_W, OTA_PAIR_L, OTA_PAIR_FINGERS),
                    netlist::repeat("ML1", 1, p, "d d vdd vdd", MIRROR_W, MIRROR_L, 1),
                    netlist::repeat("ML2", 1, p, "g d vdd vdd", MIRROR_W, MIRROR_L, 1),
                    netlist::repeat("MT", OTA_TAIL_UNITS, n, "cs ng vss vss", SINK_W, SINK_L, 1),
                    vec![cc],
                ],
            ),
            group("IREF SINK", vec![netlist::repeat("MN1", SINK_REF_UNITS, n, "ng ng vss vss", SINK_W, SINK_L, 1), netlist::repeat("MN2", sizes.sink_units, n, "iref ng vss vss", SINK_W, SINK_L, 1)]),
            group("START-UP", start_up),
        ],
    })
}

// START-UP
// MS0 and MS5 are always on, with their gates at vss. MS0 feeds the replica QS, MS5 the
// comparator's tail. The comparator (MS1 to MS7) drives p high once node a is above the
// replica's VBE, and the inverter then holds the pull-down MSP off.
pub const START_UP: [StartUnit; 11] = [
    StartUnit { name: "MS0", nets: "s vss vdd vdd", nmos: false, w: 0.3, l: 20.0, fingers: 1 },
    StartUnit { name: "MS5", nets: "ns vss vdd vdd", nmos: false, w: 0.3, l: 20.0, fingers: 1 },
    StartUnit { name: "MS4", nets: "ns ns vss vss", nmos: true, w: 1.0, l: 1.0, fingers: 1 },
    StartUnit { name: "MS3", nets: "su ns vss vss", nmos: true, w: 1.0, l: 1.0, fingers: 1 },
    StartUnit { name: "MS1", nets: "dd a su vss", nmos: true, w: 4.0, l: 1.0, fingers: 2 },
    StartUnit { name: "MS2", nets: "p s su vss", nmos: true, w: 4.0, l: 1.0, fingers: 2 },
    StartUnit { name: "MS6", nets: "dd dd vdd vdd", nmos: false, w: 2.0, l: 1.0, fingers: 1 },
    StartUnit { name: "MS7", nets: "p dd vdd vdd", nmos: false, w: 2.0, l: 1.0, fingers: 1 },
    StartUnit { name: "MSIP", nets: "q p vdd vdd", nmos: false, w: 0.3, l: 1.0, fingers: 1 },
    StartUnit { name: "MSIN", nets: "q p vss vss", nmos: true, w: 0.3, l: 1.0, fingers: 1 },
    StartUnit { name: "MSP", nets: "g q vss vss", nmos: true, w: 0.3, l: 2.0, fingers: 1 },
];
pub const COMPARATOR_PAIR: usize = 4; // MS1 in START_UP
pub const COMPARATOR_LOAD: usize = 6; // MS6
pub const REPLICA_BIAS: usize = 0; // MS0

// DESIGN AIMS
pub const BRANCH_UA: f64 = 15.0; // each core branch, which sets the sink ratio
pub const RUN_UA: f64 = 5.0; // the VBE run's PTAT current at 27 C
pub const HEADROOM_V: f64 = 0.05;
pub const RPPD_MA_PER_UM: f64 = 0.3;
pub const SIGMAS: f64 = 3.0; // offsets taken at three sigma
const Q_RATIO: f64 = (Q2_UNITS / Q1_UNITS) as f64;
const KELVIN: f64 = 273.15;
const NOMINAL_C: f64 = 27.0;
const BOLTZMANN_OVER_Q: f64 = 8.617333262e-5; // V/K

pub fn thermal_voltage(celsius: f64) -> f64 {
    BOLTZMANN_OVER_Q * (celsius + KELVIN)
}

// VBE RUNS
/// VBE of Q1 at the run's PTAT current and of the replica QS at its own bias, over temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct VbeRun {
    pub corner: String,
    pub temperature: Vec<f64>, // C
    pub q1: Vec<f64>,
    pub q2: Vec<f64>, // the units of Q2 at Q1's current
    pub replica: Vec<f64>,
    pub bias: Vec<f64>, // A, the replica's current from vdd
}

/// The run's current through Q1 at a temperature.
pub fn run_current(celsius: f64) -> f64 {
    RUN_UA * 1e-6 * (celsius + KELVIN) / (NOMINAL_C + KELVIN)
}

impl VbeRun {
    fn at(&self, list: &[f64], celsius: f64) -> Result<f64, String> {
        let temperature = &self.temperature;
        let above = temperature.partition_point(|&t| t < celsius);
        if above == 0 || above == temperature.len() {
            if let Some(index) = temperature.iter().position(|&t| (t - celsius).abs() < 1e-9) {
                return Ok(list[index]);
            }
            return Err(format!("VBE run {}: {celsius} C lies outside its {} to {} C", self.corner, temperature[0], temperature[temperature.len() - 1]));
        }
        let (a, b) = (above - 1, above);
        let fraction = (celsius - temperature[a]) / (temperature[b] - temperature[a]);
        Ok(list[a] + fraction * (list[b] - list[a]))
    }

    /// VBE of one npn13G2 at a current, from the run's curve by the diode law.
    pub fn vbe(&self, celsius: f64, current: f64) -> Result<f64, String> {
        if current <= 0.0 {
            return Err(format!("VBE run {}: no VBE at a current of {current} A", self.corner));
        }
        Ok(self.at(&self.q1, celsius)? + thermal_voltage(celsius) * (current / run_current(celsius)).ln())
    }

    /// VBE of Q1 less that of Q2 at equal currents, the PTAT voltage across R1.
    pub fn delta(&self, celsius: f64) -> Result<f64, String> {
        Ok(self.at(&self.q1, celsius)? - self.at(&self.q2, celsius)?)
    }

    pub fn replica(&self, celsius: f64) -> Result<f64, String> {
        self.at(&self.replica, celsius)
    }

    pub fn bias(&self, celsius: f64) -> Result<f64, String> {
        self.at(&self.bias, celsius)
    }
}

pub fn hbt_section(corner: &Corner) -> Result<String, String> {
    Ok(format!("hbt_{}", corner.hbt_corner()?))
}

fn npn(name: &str, node: &str, emitter: &str) -> String {
    format!("{name} {node} {node} {emitter} {emitter} npn13G2 Nx=1 le={EMITTER_LE}u we={EMITTER_WE}u")
}

fn mos_line(name: &str, nets: &str, nmos: bool, w: f64, l: f64, fingers: u32) -> String {
    let model = if nmos { "sg13_lv_nmos" } else { "sg13_lv_pmos" };
    format!("{name} {nets} {model} w={}u l={}u ng={fingers}", w, l)
}

/// The deck of one corner's VBE run.
pub fn vbe_deck(corner: &Corner) -> Result<String, String> {
    let bias = &START_UP[REPLICA_BIAS];
    let mut text = String::new();
    let _ = writeln!(text, "npn13G2 VBE over temperature at corner {} ({}, {} C, {} V)", corner.name, corner.process, corner.temp, corner.vdd);
    let _ = writeln!(text, "* Written by morgm size. Q1 as {Q1_UNITS} units and Q2 as {Q2_UNITS} each carry a PTAT current of {RUN_UA} uA");
    let _ = writeln!(text, "* at 27 C. The start-up replica QS carries the current of its own bias device at this");
    let _ = writeln!(text, "* corner's supply.");
    let _ = writeln!(text, ".lib cornerHBT.lib {}", hbt_section(corner)?);
    let _ = writeln!(text, ".lib cornerMOSlv.lib {}", corner.mos_section()?);
    let _ = writeln!(text, "BQ 0 a I = {:e}*(temper+{KELVIN})/{}", RUN_UA * 1e-6, NOMINAL_C + KELVIN);
    for unit in 1..=Q1_UNITS {
        let _ = writeln!(text, "{}", npn(&format!("XQ1_{unit}"), "a", "0"));
    }
    let _ = writeln!(text, "BQ2 0 c I = {:e}*(temper+{KELVIN})/{}", RUN_UA * 1e-6, NOMINAL_C + KELVIN);
    for unit in 1..=Q2_UNITS {
        let _ = writeln!(text, "{}", npn(&format!("XQ2_{unit}"), "c", "0"));
    }
    let _ = writeln!(text, "Vdd vdd 0 {}", corner.vdd);
    let _ = writeln!(text, "{}", mos_line("XMS0", "s 0 vdd vdd", false, bias.w, bias.l, bias.fingers));
    let _ = writeln!(text, "{}", npn("XQS", "s", "0"));
    let _ = writeln!(text, ".control");
    let _ = writeln!(text, "set filetype=ascii");
    let _ = writeln!(text, "dc temp -40 75 1");
    let _ = writeln!(text, "write vbe.raw v(a) v(c) v(s) i(vdd)");
    let _ = writeln!(text, ".endc");
    let _ = writeln!(text, ".end");
    Ok(text)
}

/// Reads the raw file of a VBE run. A run with a missing vector or a temperature that does not
/// rise fails with the file's name.
pub fn read_vbe_run(path: &Path, corner: &str) -> Result<VbeRun, String> {
    let plots = raw::read(path)?;
    let plot = plots.last().ok_or_else(|| format!("{}: no plot", path.display()))?;
    let mut run = VbeRun { corner: corner.to_string(), temperature: Vec::new(), q1: Vec::new(), q2: Vec::new(), replica: Vec::new(), bias: Vec::new() };
    for point in 0..plot.points.len() {
        run.temperature.push(plot.value("temp-sweep", point).map_err(|error| format!("{}: {error}", path.display()))?.0);
        run.q1.push(plot.value("v(a)", point).map_err(|error| format!("{}: {error}", path.display()))?.0);
        run.q2.push(plot.value("v(c)", point).map_err(|error| format!("{}: {error}", path.display()))?.0);
        run.replica.push(plot.value("v(s)", point).map_err(|error| format!("{}: {error}", path.display()))?.0);
        run.bias.push(-plot.value("i(vdd)", point).map_err(|error| format!("{}: {error}", path.display()))?.0);
    }
    if run.temperature.len() < 2 || run.temperature.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err(format!("{}: the temperature sweep does not rise over two or more points", path.display()));
    }
    if run.q1.iter().chain(&run.q2).chain(&run.replica).any(|v| !v.is_finite() || *v <= 0.0 || *v > 1.2) {
        return Err(format!("{}: a VBE outside 0 to 1.2 V", path.display()));
    }
    if run.bias.iter().any(|i| !i.is_finite() || *i <= 0.0) {
        return Err(format!("{}: the replica's bias current is not positive", path.display()));
    }
    Ok(run)
}

/// Writes and runs the VBE deck of every corner, each in its own folder with one thread.
pub fn vbe_runs(corners: &[Corner], decks: &Path, runs: &Path) -> Result<Vec<VbeRun>, String> {
    let kit = ngspice::kit()?;
    std::fs::create_dir_all(decks).map_err(|error| format!("{}: {error}", decks.display()))?;
    let mut list = Vec::new();
    for corner in corners {
        let deck = decks.join(format!("vbe_{}.sp", corner.name));
        std::fs::write(&deck, vbe_deck(corner)?).map_err(|error| format!("{}: {error}", deck.display()))?;
        let folder = runs.join(format!("vbe_{}", corner.name));
        ngspice::run(&deck, &folder, &kit)?;
        list.push(read_vbe_run(&folder.join("vbe.raw"), &corner.name)?);
    }
    Ok(list)
}

// SIZES
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Sizes {
    pub branch_ua: f64, // each core branch at tt
    pub sink_units: usize, // MN2, against SINK_REF_UNITS of MN1
    pub r1: Resistor,
    pub r2: Resistor, // R2a and R2b each
    pub r3: Resistor,
}

/// The numbers that the resistors follow from, at the typical corner and 27 C.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Fit {
    pub q_current_ua: f64, // through Q1 and through Q2, each group
    pub vbe_v: f64,
    pub slope_mv_per_k: f64, // chord of VBE from -40 C to 75 C at the PTAT current
    pub delta_mv: f64, // VBE of Q1 less Q2 at equal currents
    pub delta_slope_uv_per_k: f64,
    pub r2_over_r1: f64,
    pub r1_ohm: f64,
    pub r2_ohm: f64,
    pub r3_ohm: f64,
    pub mirror_ratio: f64, // MP3's current over MP1's, from channel-length modulation
    pub sink_ratio: f64,   // Iref over sink_units times the branch current
}

/// R1 and R2 for a branch current, with VBE taken at the PTAT current that R1 sets. The PTAT
/// voltage is the run's own VBE difference, which carries the devices' ideality. R2/R1 makes
/// Vb equal at both ends of the range, with `mirror` giving MP3's current over MP1's for a
/// VBE at node a. Without that term the drain of MP1 moving with VBE tilts Vb by about 3 mV.
pub fn core_resistors(run: &VbeRun, typical: &Corner, branch: f64, mirror: &dyn Fn(f64) -> Result<f64, String>) -> Result<(f64, f64, f64, f64, f64), String> {
    let (cold, hot) = (run.temperature[0], run.temperature[run.temperature.len() - 1]);
    let delta = run.delta(NOMINAL_C)?;
    let mut r1 = delta / (branch / 3.0);
    let mut result = None;
    for _ in 0..50 {
        let current = |celsius: f64| -> Result<f64, String> {
            let scale = device::rppd_ohm_at(RESISTOR_W, 100.0, &typical.at_temperature(celsius))? / device::rppd_ohm_at(RESISTOR_W, 100.0, typical)?;
            Ok(run.delta(celsius)? / (r1 * scale))
        };
        let (vbe_cold, vbe_hot) = (run.vbe(cold, current(cold)?)?, run.vbe(hot, current(hot)?)?);
        let slope = (vbe_hot - vbe_cold) / (hot - cold);
        let (m_cold, m_hot) = (mirror(vbe_cold)?, mirror(vbe_hot)?);
        let inverse = (m_cold * run.delta(cold)? - m_hot * run.delta(hot)?) / (m_hot * vbe_hot - m_cold * vbe_cold);
        if !(inverse > 0.0) {
            return Err(format!("no positive R2/R1 makes Vb flat: VBE {vbe_cold:.4} to {vbe_hot:.4} V"));
        }
        let ratio = 1.0 / inverse;
        let vbe = run.vbe(NOMINAL_C, current(NOMINAL_C)?)?;
        let next = (delta + vbe / ratio) / branch;
        let done = ((next - r1) / r1).abs() < 1e-9;
        r1 = next;
        result = Some((delta / r1, vbe, slope, ratio, r1));
        if done {
            break;
        }
    }
    result.ok_or_else(|| "no R1".to_string())
}

// DEVICES AT A BIAS
/// The gate voltage at which a device carries `current`, and the device there.
pub fn biased(table: &Table, w: f64, l: f64, current: f64, vds: f64, what: &str) -> Result<Mos, String> {
    let vgs = tia::root(|vgs| Ok(device::mos(table, w, l, vgs, vds)?.id - current), 0.05, 1.2, false, what)?;
    device::mos(table, w, l, vgs, vds)
}

/// The current of a device at the gate voltage of `reference` and another drain voltage,
/// over the reference's own.
pub fn drain_ratio(table: &Table, reference: &Mos, w: f64, l: f64, vds: f64) -> Result<f64, String> {
    Ok(device::mos(table, w, l, reference.vgs, vds)?.id / reference.id)
}

/// One corner of the bandgap, from its tables, its VBE run and the TIA's node nb.
#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
pub struct Prediction {
    pub corner: String,
    pub vb_v: f64,
    pub iref_ua: f64,
    pub branch_ua: f64,
    pub output_ua: f64, // MP3's current, through R3
    pub idd_ua: f64, // the bandgap's own current, the Iref leg excluded
    pub vbe_v: f64,
    pub replica_v: f64,
    pub headroom_mv: BTreeMap<String, f64>,
}

const LEG_W: f64 = MIRROR_W * LEG_UNITS as f64;
const IREF_LEG_W: f64 = MIRROR_W * IREF_LEG_UNITS as f64;
const SINK_REF_W: f64 = SINK_W * SINK_REF_UNITS as f64;

/// Each core branch's current, VBE and PTAT current of Q1 at a corner and temperature.
pub fn branch(sizes: &Sizes, run: &VbeRun, corner: &Corner) -> Result<(f64, f64, f64), String> {
    let r1 = sizes.r1.ohm_at(corner)?;
    let r2 = sizes.r2.ohm_at(corner)?;
    let q = run.delta(corner.temp)? / r1;
    let vbe = run.vbe(corner.temp, q)?;
    Ok((q + vbe / r2, vbe, q))
}

pub fn predict(sizes: &Sizes, run: &VbeRun, models: &Models, vnb: f64) -> Result<Prediction, String> {
    let corner = models.corner;
    let (current, vbe, _) = branch(sizes, run, corner)?;
    let vdd = corner.vdd;
    let r3 = sizes.r3.ohm_at(corner)?;

    // MIRROR, FROM MP1 AT NODE a
    let mp1 = biased(models.pmos, LEG_W, MIRROR_L, current, vdd - vbe, "MP1 gate")?;
    let mut vb = current * r3;
    for _ in 0..4 {
        vb = current * drain_ratio(models.pmos, &mp1, LEG_W, MIRROR_L, vdd - vb)? * r3;
    }
    let mp3 = device::mos(models.pmos, LEG_W, MIRROR_L, mp1.vgs, vdd - vb)?;

    // IREF SINK
    let mut sink_gate = 0.5;
    let mut mp4 = mp1;
    for _ in 0..6 {
        mp4 = device::mos(models.pmos, IREF_LEG_W, MIRROR_L, mp1.vgs, vdd - sink_gate)?;
        sink_gate = biased(models.nmos, SINK_REF_W, SINK_L, mp4.id, sink_gate, "MN1 gate")?.vgs;
    }
    let mn2 = device::mos(models.nmos, SINK_W * sizes.sink_units as f64, SINK_L, sink_gate, vnb)?;

    // AMPLIFIER
    let gate = vdd - mp1.vgs;
    let mut source = 0.3;
    let (mut tail, mut pair) = (mp1, mp1);
    for _ in 0..6 {
        tail = device::mos(models.nmos, SINK_W * OTA_TAIL_UNITS as f64, SINK_L, sink_gate, source)?;
        pair = biased(models.nmos, OTA_PAIR_W, OTA_PAIR_L, tail.id / 2.0, gate - source, "MA gate")?;
        source = vbe - pair.vgs;
    }

    let mut headroom_mv = BTreeMap::new();
    for (name, mos) in [("MP1", &mp1), ("MP3", &mp3), ("MP4", &mp4), ("MN2", &mn2), ("MA", &pair), ("MT", &tail)] {
        headroom_mv.insert(name.to_string(), (mos.square_law_headroom() * 1e4).round() / 10.0);
    }
    let start_up = 3.0 * run.bias(corner.temp)?;
    Ok(Prediction {
        corner: corner.name.clone(),
        vb_v: vb,
        iref_ua: mn2.id * 1e6,
        branch_ua: current * 1e6,
        output_ua: mp3.id * 1e6,
        idd_ua: (2.0 * current + mp3.id + mp4.id + tail.id + start_up) * 1e6,
        vbe_v: vbe,
        replica_v: run.replica(corner.temp)?,
        headroom_mv,
    })
}

// MISMATCH
/// The kit's Pelgrom coefficients: threshold in V·um, current factor as a fraction in um.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Mismatch {
    pub nmos_vt: f64,
    pub pmos_vt: f64,
    pub pmos_beta: f64,
}

impl Mismatch {
    /// Reads the coefficients from the kit's MOS mismatch library.
    pub fn read(kit: &Path) -> Result<Mismatch, String> {
        let path = kit.join("libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib");
        Ok(Mismatch {
            nmos_vt: bench::read_param_value(&path, "sg13g2_lv_nmos_delvto_mm")?,
            pmos_vt: bench::read_param_value(&path, "sg13g2_lv_pmos_delvto_mm")?,
            pmos_beta: bench::read_param_value(&path, "sg13g2_lv_pmos_factuo_mm")?,
        })
    }

    /// One sigma of the offset between two equal devices of w by l um.
    pub fn pair_offset(vt: f64, w: f64, l: f64) -> f64 {
        std::f64::consts::SQRT_2 * vt / (w * l).sqrt()
    }
}

// START-UP WINDOW
/// The start-up's margins at one corner, over the VBE run's temperatures. The start-up must
/// pull while node a sits where a stuck core can rest, and must be off where the running core
/// sits, with three sigma of comparator offset in both.
#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
pub struct Window {
    pub corner: String,
    pub pull_mv: f64,        // least replica VBE less stuck node a, less the comparator's offset
    pub pull_at_c: f64,
    pub off_mv: f64,         // least running node a less replica VBE, less the comparator's offset
    pub off_at_c: f64,
    pub stuck_v: f64,        // node a where a stuck core can rest, at pull_at_c
    pub running_v: f64,      // node a of the running core, at off_at_c
    pub comparator_mv: f64,  // one sigma
    pub amplifier_mv: f64,   // one sigma of the OTA's offset
    pub mirror_pct: f64,     // one sigma of MP2's current against MP1's
    pub stuck_offset_mv: f64, // three sigma, OTA and mirror together, at node a
}

pub fn window(sizes: &Sizes, run: &VbeRun, models: &Models, mismatch: &Mismatch) -> Result<Window, String> {
    let corner = models.corner;
    let (current, vbe, _) = branch(sizes, run, corner)?;
    let mp1 = biased(models.pmos, LEG_W, MIRROR_L, current, corner.vdd - vbe, "MP1 gate")?;
    let gm_id = mp1.gm / mp1.id;
    let area = LEG_W * MIRROR_L;
    let mirror = std::f64::consts::SQRT_2 * ((gm_id * mismatch.pmos_vt).powi(2) + mismatch.pmos_beta.powi(2)).sqrt() / area.sqrt();
    let amplifier = Mismatch::pair_offset(mismatch.nmos_vt, OTA_PAIR_W, OTA_PAIR_L);
    let (pair, load) = (&START_UP[COMPARATOR_PAIR], &START_UP[COMPARATOR_LOAD]);
    let comparator = (Mismatch::pair_offset(mismatch.nmos_vt, pair.w, pair.l).powi(2) + Mismatch::pair_offset(mismatch.pmos_vt, load.w, load.l).powi(2)).sqrt();

    let mut found = Window { corner: corner.name.clone(), pull_mv: f64::INFINITY, off_mv: f64::INFINITY, comparator_mv: comparator * 1e3, amplifier_mv: amplifier * 1e3, mirror_pct: mirror * 100.0, ..Window::default() };
    for &celsius in &run.temperature {
        let here = corner.at_temperature(celsius);
        let (_, running, _) = branch(sizes, run, &here)?;
        let replica = run.replica(celsius)?;

        // A stuck core rests where Q2's extra current, Q_RATIO - 1 times Q1's, meets the offset.
        let offset = SIGMAS * (amplifier.powi(2) + (running * mirror).powi(2)).sqrt();
        let stuck = run.vbe(celsius, offset / ((Q_RATIO - 1.0) * sizes.r2.ohm_at(&here)?))?;
        let pull = (replica - stuck - SIGMAS * comparator) * 1e3;
        let off = (running - replica - SIGMAS * comparator) * 1e3;
        if pull < found.pull_mv {
            (found.pull_mv, found.pull_at_c, found.stuck_v, found.stuck_offset_mv) = (pull, celsius, stuck, offset * 1e3);
        }
        if off < found.off_mv {
            (found.off_mv, found.off_at_c, found.running_v) = (off, celsius, running);
        }
    }
    Ok(found)
}

// RULES
/// A sizing rule that a corner breaks.
#[derive(Debug, Clone, PartialEq)]
pub struct Break {
    pub rule: &'static str,
    pub corner: String,
    pub detail: String,
}

pub fn rules(prediction: &Prediction, window: &Window) -> Vec<Break> {
    let mut list = Vec::new();
    let corner = prediction.corner.clone();
    for (device, margin) in &prediction.headroom_mv {
        if *margin < HEADROOM_V * 1e3 {
            list.push(Break { rule: "headroom", corner: corner.clone(), detail: format!("{device} has {margin} mV over 2 ID/gm, under {} mV", HEADROOM_V * 1e3) });
        }
    }
    let density = prediction.branch_ua.max(prediction.output_ua) * 1e-3 / RESISTOR_W;
    if density > RPPD_MA_PER_UM {
        list.push(Break { rule: "rppd_current", corner: corner.clone(), detail: format!("{density:.3} mA/um in a {RESISTOR_W} um rppd") });
    }
    if window.pull_mv < 0.0 {
        list.push(Break { rule: "startup_window", corner: corner.clone(), detail: format!("the start-up lets go {:.1} mV early at {} C", -window.pull_mv, window.pull_at_c) });
    }
    if window.off_mv < 0.0 {
        list.push(Break { rule: "startup_window", corner, detail: format!("the start-up stays on {:.1} mV into the running core at {} C", -window.off_mv, window.off_at_c) });
    }
    list
}

// SIZING
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CornerFigures {
    pub prediction: Prediction,
    pub window: Window,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Design {
    pub sizes: Sizes,
    pub fit: Fit,
    pub mismatch: Mismatch,
    pub corner: Vec<CornerFigures>,
}

fn sized(branch: f64, sinks: usize, r1: f64, r2: f64, r3: f64) -> Result<Sizes, String> {
    Ok(Sizes {
        branch_ua: tia::rounded(branch * 1e6),
        sink_units: sinks,
        r1: Resistor::design(r1, RESISTOR_W, LONGEST_SEGMENT_UM)?,
        r2: Resistor::design(r2, RESISTOR_W, LONGEST_SEGMENT_UM)?,
        r3: Resistor::design(r3, RESISTOR_W, LONGEST_SEGMENT_UM)?,
    })
}

/// Sizes the bandgap for the TIA's vb and Iref at tt. `vnb` holds the TIA's node nb at each
/// corner, where the sink's output sits.
pub fn size(vb: f64, iref_ua: f64, vnb: &[(String, f64)], runs: &[VbeRun], models: &[Models], mismatch: &Mismatch) -> Result<Design, String> {
    let find_run = |name: &str| runs.iter().find(|run| run.corner == name).ok_or_else(|| format!("no VBE run at corner {name}"));
    let find_vnb = |name: &str| vnb.iter().find(|(corner, _)| corner == name).map(|(_, value)| *value).ok_or_else(|| format!("no TIA node nb at corner {name}"));
    let typical = models.iter().position(|models| models.corner.name == "tt").ok_or("no corner tt")?;
    let run = find_run("tt")?;
    let sinks = ((iref_ua / BRANCH_UA).round() as usize).max(1);
    let iref = iref_ua * 1e-6;

    // BRANCH CURRENT AND R3, corrected for the mirror's and sink's drain voltages
    let mut current = iref / sinks as f64;
    let mut r3 = vb / current;
    let mut result = None;
    for _ in 0..8 {
        let corner = models[typical].corner;
        let pmos = models[typical].pmos;
        let mirror = |vbe: f64| -> Result<f64, String> {
            let mp1 = biased(pmos, LEG_W, MIRROR_L, current, corner.vdd - vbe, "MP1 gate")?;
            drain_ratio(pmos, &mp1, LEG_W, MIRROR_L, corner.vdd - vb)
        };
        let (q, vbe, slope, ratio, r1) = core_resistors(run, corner, current, &mirror)?;
        let (cold, hot) = (run.temperature[0], run.temperature[run.temperature.len() - 1]);
        let sizes = sized(current, sinks, r1, ratio * r1, r3)?;
        let prediction = predict(&sizes, run, &models[typical], find_vnb("tt")?)?;
        let fit = Fit {
            q_current_ua: q * 1e6,
            vbe_v: vbe,
            slope_mv_per_k: slope * 1e3,
            delta_mv: run.delta(NOMINAL_C)? * 1e3,
            delta_slope_uv_per_k: (run.delta(hot)? - run.delta(cold)?) / (hot - cold) * 1e6,
            r2_over_r1: ratio,
            r1_ohm: r1,
            r2_ohm: ratio * r1,
            r3_ohm: r3,
            mirror_ratio: prediction.vb_v / (prediction.branch_ua * 1e-6 * sizes.r3.ohm_at(corner)?),
            sink_ratio: prediction.iref_ua / (sinks as f64 * prediction.branch_ua),
        };
        let (iref_error, vb_error) = (iref / (prediction.iref_ua * 1e-6), vb / prediction.vb_v);
        result = Some((sizes, fit));
        if (iref_error - 1.0).abs() < 1e-5 && (vb_error - 1.0).abs() < 1e-5 {
            break;
        }
        current *= iref_error;
        r3 *= vb_error / iref_error;
    }
    let (sizes, mut fit) = result.ok_or("no bandgap sizes")?;
    for value in [&mut fit.q_current_ua, &mut fit.vbe_v, &mut fit.slope_mv_per_k, &mut fit.delta_mv, &mut fit.delta_slope_uv_per_k, &mut fit.r2_over_r1, &mut fit.r1_ohm, &mut fit.r2_ohm, &mut fit.r3_ohm, &mut fit.mirror_ratio, &mut fit.sink_ratio] {
        *value = tia::rounded(*value);
    }

    let mut corner = Vec::new();
    for models in models {
        let name = &models.corner.name;
        let run = find_run(name)?;
        let mut prediction = predict(&sizes, run, models, find_vnb(name)?)?;
        let mut window = window(&sizes, run, models, mismatch)?;
        for value in [&mut prediction.vb_v, &mut prediction.iref_ua, &mut prediction.branch_ua, &mut prediction.output_ua, &mut prediction.idd_ua, &mut prediction.vbe_v, &mut prediction.replica_v] {
            *value = tia::rounded(*value);
        }
        for value in [&mut window.pull_mv, &mut window.off_mv, &mut window.stuck_v, &mut window.running_v, &mut window.comparator_mv, &mut window.amplifier_mv, &mut window.mirror_pct, &mut window.stuck_offset_mv] {
            *value = tia::rounded(*value);
        }
        corner.push(CornerFigures { prediction, window });
    }
    Ok(Design { sizes, fit, mismatch: *mismatch, corner })
}
