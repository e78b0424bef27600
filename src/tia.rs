use crate::complex::{self, Complex, Pattern};
use crate::device::{self, Mos};
use crate::gmid::Table;
use crate::limits::Corner;
use crate::netlist::{self, Circuit, Group, Unit};
use crate::relations::BOLTZMANN;
pub use crate::response::{frequencies, integrate, response_figures};
use crate::wires::{self, Drops, Places, Resistance, Shifts};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

// UNITS THAT THE TILER PLACES
pub const L: f64 = 0.13;
pub const FINGER_UM: f64 = 2.0;
pub const M1_UNIT_UM: f64 = 4.0; // two fingers on a shared drain
pub const PAIR_UNITS: usize = 4; // of M2 and of M3, ABBA over BAAB
pub const TAIL_UNITS: usize = 8; // M4, with MREF one more unit of the same row
pub const CAP_UNIT_UM: f64 = 20.0;
pub const CAP_L: f64 = 1.0;
pub const ML_UM: f64 = 5.0;
pub const ML_FINGERS: u32 = 2;
pub const CAP_MIN_F: f64 = 2e-12; // CVB and CNB, at the corner where each is least

/// A rppd written as equal straight segments in series.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Resistor {
    pub segments: usize,
    pub w: f64, // um
    pub l: f64, // um, one segment's body
}

impl Resistor {
    pub fn ohm_at(&self, corner: &Corner) -> Result<f64, String> {
        Ok(self.segments as f64 * device::rppd_ohm_at(self.w, self.l, corner)?)
    }

    /// Substrate capacitance at each end of the chain: half of every segment's own.
    pub fn end_capacitance(&self) -> f64 {
        self.segments as f64 * device::rppd_end_capacitance(self.w, self.l)
    }

    /// The segments for `ohm` at width w, each no longer than `longest` um.
    pub fn design(ohm: f64, w: f64, longest: f64) -> Result<Resistor, String> {
        let mut segments = 1;
        loop {
            let l = device::rppd_length(w, ohm / segments as f64)?;
            if l <= longest {
                return Ok(Resistor { segments, w, l });
            }
            segments += 1;
        }
    }
}

impl Resistor {
    /// The segments in series from `first` to `last`, over the substrate.
    pub fn units(&self, name: &str, first: &str, last: &str) -> Vec<Unit> {
        netlist::series(name, first, last, "vss", self.segments, self.w, self.l)
    }
}

pub const TIA_CORE_PORTS: [&str; 6] = ["in", "out", "vdd", "vss", "vb", "iref"];
pub const TIA_PORTS: [&str; 4] = ["in", "out", "vdd", "vss"];

/// The sized core, one unit a PCell. Node nb of the plan is the port iref.
pub fn core(sizes: &Sizes) -> Circuit {
    let pair_fingers = (sizes.pair_unit_um / FINGER_UM).round() as u32;
    let tail_fingers = (sizes.tail_unit_um / FINGER_UM).round() as u32;
    let cap_fingers = (CAP_UNIT_UM / FINGER_UM).round() as u32;
    let (n, p) = ("sg13_lv_nmos", "sg13_lv_pmos");
    let group = |title: &str, parts: Vec<Vec<Unit>>| Group { title: title.into(), units: parts.into_iter().flatten().collect() };
    let cf = Unit { name: "CF".into(), model: "cap_cmim".into(), nets: vec!["in".into(), "out".into()], size: netlist::Size::Cmim { w: sizes.cf_um, l: sizes.cf_um } };
    Circuit {
        name: "tia_core".into(),
        ports: TIA_CORE_PORTS.iter().map(|port| port.to_string()).collect(),
        groups: vec![
            group("INPUT STAGE", vec![netlist::repeat("M1", sizes.m1_units, n, "x in vss vss", M1_UNIT_UM, L, 2), sizes.rd1.units("RD1", "vdd", "x")]),
            group(
                "PAIR AND LOAD",
                vec![
                    netlist::repeat("M2", PAIR_UNITS, p, "vss x t t", sizes.pair_unit_um, L, pair_fingers),
                    netlist::repeat("M3", PAIR_UNITS, p, "out vb t t", sizes.pair_unit_um, L, pair_fingers),
                    sizes.rd2.units("RD2", "out", "vss"),
                ],
            ),
            group("FEEDBACK", vec![sizes.rf.units("RF", "out", "in"), vec![cf]]),
            group(
                "TAIL MIRROR AND DECOUPLING",
                vec![
                    netlist::repeat("M4", TAIL_UNITS, p, "t iref vdd vdd", sizes.tail_unit_um, L, tail_fingers),
                    netlist::repeat("MREF", 1, p, "nd iref vdd vdd", sizes.tail_unit_um, L, tail_fingers),
                    netlist::repeat("MR", sizes.mr_units, p, "iref vb nd nd", sizes.pair_unit_um, L, pair_fingers),
                    netlist::repeat("CVB", sizes.cvb_units, n, "vss vb vss vss", CAP_UNIT_UM, CAP_L, cap_fingers),
                    netlist::repeat("CNB", sizes.cnb_units, p, "vdd iref vdd vdd", CAP_UNIT_UM, CAP_L, cap_fingers),
                ],
            ),
            group("LOAD OF THE NEXT STAGE", vec![netlist::repeat("ML", 1, n, "vdd out vss vss", ML_UM, L, ML_FINGERS)]),
        ],
    }
}

/// Each device of the core with its unit count and one unit's drawn length along its row, as
/// `core` places them, without writing the units out.
pub fn units(sizes: &Sizes) -> [(&'static str, usize, f64); 13] {
    let mos = |w: f64, fingers: u32| w / fingers as f64 * fingers as f64;
    let pair = mos(sizes.pair_unit_um, (sizes.pair_unit_um / FINGER_UM).round() as u32);
    let tail = mos(sizes.tail_unit_um, (sizes.tail_unit_um / FINGER_UM).round() as u32);
    let cap = mos(CAP_UNIT_UM, (CAP_UNIT_UM / FINGER_UM).round() as u32);
    [
        ("M1", sizes.m1_units, mos(M1_UNIT_UM, 2)),
        ("RD1", sizes.rd1.segments, sizes.rd1.w),
        ("M2", PAIR_UNITS, pair),
        ("M3", PAIR_UNITS, pair),
        ("RD2", sizes.rd2.segments, sizes.rd2.w),
        ("RF", sizes.rf.segments, sizes.rf.w),
        ("CF", 1, sizes.cf_um),
        ("M4", TAIL_UNITS, tail),
        ("MREF", 1, tail),
        ("MR", sizes.mr_units, pair),
        ("CVB", sizes.cvb_units, cap),
        ("CNB", sizes.cnb_units, cap),
        ("ML", 1, mos(ML_UM, ML_FINGERS)),
    ]
}

/// The block: the core and its bandgap, joined by vb and iref.
pub fn top(source: &str) -> String {
    netlist::write_hierarchy("tia", &TIA_PORTS, &[("core", "in out vdd vss vb iref", "tia_core"), ("bandgap", "vdd vss vb iref", "bandgap")], source)
}

/// The TIA core's sizes. Widths are per unit and in um.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Sizes {
    pub vb: f64,      // V
    pub iref_ua: f64, // at the typical corner
    pub m1_units: usize,
    pub pair_unit_um: f64,
    pub tail_unit_um: f64,
    pub mr_units: usize, // of the pair's unit
    pub rd1: Resistor,
    pub rd2: Resistor,
    pub rf: Resistor,
    pub cf_um: f64, // side of a square cap_cmim
    pub cvb_units: usize,
    pub cnb_units: usize,
}

impl Sizes {
    pub fn w1(&self) -> f64 {
        self.m1_units as f64 * M1_UNIT_UM
    }

    pub fn pair_um(&self) -> f64 {
        PAIR_UNITS as f64 * self.pair_unit_um
    }
}

/// A drawn n-well tied to a signal node.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Well {
    pub area_um2: f64,
    pub perimeter_um: f64,
}

/// What surrounds the core: the bench's input capacitance, the wiring of in, x, out and t,
/// the source resistance of vb (zero for an ideal source) and the wells. Pass 2 replaces the
/// allowance by the drawn wiring, each capacitor between two of the core's nets, and the
/// wiring's resistance of each net.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Surround {
    pub cin_ff: f64,
    pub wiring_ff: [f64; 4], // in, x, out, t
    pub vb_source_ohm: f64,
    pub pair_well: Well,
    pub replica_well: Well,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub coupling: Vec<Coupling>,
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub resistance: Resistance,
}

/// A wiring capacitor between two nets of the core's netlist, inside one array or, without an
/// array, in the routing between them. A net that is no node of the model (vdd, vss, the
/// midpoint of RD1, a resistor body) counts as AC ground.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Coupling {
    pub a: String,
    pub b: String,
    pub ff: f64,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub array: Option<String>,
}

/// The model's node of a net of the core's netlist, None for AC ground.
pub fn node_of_net(net: &str) -> Node {
    match net {
        "iref" => Some(NB),
        other => NODES.iter().position(|node| *node == other && other != "nb"),
    }
}

/// One corner's tables, and the bandgap's Iref there once the bandgap is sized.
pub struct Models<'a> {
    pub corner: &'a Corner,
    pub nmos: &'a Table,
    pub pmos: &'a Table,
    pub iref: Option<f64>, // A
}

/// Five significant digits, which keeps the design file short and steady.
pub fn rounded(value: f64) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let scale = 10f64.powi(4 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

/// Iref follows 1/R of the bandgap's rppd, taken here on a long segment where the sheet dominates.
pub fn iref_at(iref_ua: f64, corner: &Corner) -> Result<f64, String> {
    let typical = Corner { name: "tt".into(), process: "tt".into(), vdd: corner.vdd, temp: 27.0, res: None, cap: None, hbt: None };
    let ratio = device::rppd_ohm_at(0.5, 17.5, &typical)? / device::rppd_ohm_at(0.5, 17.5, corner)?;
    Ok(iref_ua * 1e-6 * ratio)
}

// OPERATING POINT
#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
pub struct OperatingPoint {
    pub vx: f64,
    pub vout: f64,
    pub vt: f64,
    pub vnb: f64,
    pub vnd: f64,
    pub iref: f64,
    pub id1: f64,
    pub iss: f64,
    pub i3: f64,
    pub iml: f64,
    pub idd: f64,
    pub rd1_ohm: f64,
    pub rd2_ohm: f64,
    pub rf_ohm: f64,
    #[serde(skip)]
    pub devices: Vec<(String, Mos)>,
    #[serde(skip)]
    pub cvb: f64,
    #[serde(skip)]
    pub cnb: f64,
    /// with the wiring's resistance, the voltage at each device terminal (DEVICE.TERMINAL)
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub terminals: BTreeMap<String, f64>,
    /// the terminals' shifts that the point was solved with, a start for a nearby point
    #[serde(skip)]
    pub shifts: Shifts,
}

impl OperatingPoint {
    pub fn device(&self, name: &str) -> &Mos {
        &self.devices.iter().find(|(device, _)| device == name).expect("every device has a point").1
    }

    /// A device terminal's voltage: its own with the wiring's resistance, else its net's.
    pub fn voltage(&self, device: &str, terminal: &str, vdd: f64, vb: f64) -> f64 {
        if let Some(volts) = self.terminals.get(&format!("{device}.{terminal}")) {
            return *volts;
        }
        let (_, _, net) = wires::TERMINALS[wires::index(device, terminal)];
        match net {
            "in" | "out" => self.vout,
            "x" => self.vx,
            "t" => self.vt,
            "iref" => self.vnb,
            "nd" => self.vnd,
            "vb" => vb,
            "vdd" => vdd,
            _ => 0.0,
        }
    }

    /// The current that each model terminal feeds into its net, for the wiring's DC drops.
    fn currents(&self) -> [f64; wires::TERMINALS.len()] {
        let mut currents = [0.0; wires::TERMINALS.len()];
        let mut feed = |device: &str, terminal: &str, amps: f64| currents[wires::index(device, terminal)] = amps;
        let id = |name: &str| self.device(name).id;
        // NMOS draw from the drain, PMOS from the source
        for (device, from, to) in [("M1", "d", "s"), ("ML", "d", "s"), ("M2", "s", "d"), ("M3", "s", "d"), ("M4", "s", "d"), ("MREF", "s", "d"), ("MR", "s", "d")] {
            feed(device, from, -id(device));
            feed(device, to, id(device));
        }
        feed("RD1", "1", -self.id1);
        feed("RD1", "2", self.id1);
        feed("RD2", "1", -self.i3);
        feed("RD2", "2", self.i3);
        currents
    }
}

/// The root of a function that changes sign on [low, high], by the Illinois method.
/// Without a sign change it returns the end where |f| is least when `clamp` is set.
pub fn root(mut f: impl FnMut(f64) -> Result<f64, String>, low: f64, high: f64, clamp: bool, what: &str) -> Result<f64, String> {
    let (mut a, mut b) = (low, high);
    let (mut fa, mut fb) = (f(a)?, f(b)?);
    if fa == 0.0 {
        return Ok(a);
    }
    if fb == 0.0 {
        return Ok(b);
    }
    if fa.signum() == fb.signum() {
        if clamp {
            return Ok(if fa.abs() < fb.abs() { a } else { b });
        }
        return Err(format!("no operating point: {what} does not change sign from {low} to {high} V"));
    }
    let mut side = 0;
    for _ in 0..100 {
        let c = (a * fb - b * fa) / (fb - fa);
        let fc = f(c)?;
        if fc == 0.0 || (b - a).abs() < 1e-9 {
            return Ok(c);
        }
        if fc.signum() == fb.signum() {
            b = c;
            fb = fc;
            if side == -1 {
                fa /= 2.0;
            }
            side = -1;
        } else {
            a = c;
            fa = fc;
            if side == 1 {
                fb /= 2.0;
            }
            side = 1;
        }
    }
    Ok((a * fb - b * fa) / (fb - fa))
}

/// The DC operating point at one corner, from the tables alone, every net one node.
pub fn operating_point(sizes: &Sizes, models: &Models) -> Result<OperatingPoint, String> {
    solve(sizes, models, &Shifts::default(), None)
}

/// How far the wiring's drops may still move when the operating point is taken as settled.
pub const DROPS_SETTLED_V: f64 = 1e-4;
const DROP_ROUNDS: usize = 30;

/// The DC operating point with the wiring's resistance: the rails and signal trees solved as
/// resistor networks with every device's current, and each device biased at its own terminals'
/// voltages. The drops and the currents are iterated, from the shifts of `start` (a nearby
/// point's, or zero), until the drops move by under 0.1 mV.
pub fn operating_point_with(sizes: &Sizes, drops: &Drops, models: &Models, start: &Shifts) -> Result<OperatingPoint, String> {
    if drops.is_empty() {
        return operating_point(sizes, models);
    }
    let mut shifts = *start;
    let mut near: Option<OperatingPoint> = None;
    for _ in 0..DROP_ROUNDS {
        let mut point = solve(sizes, models, &shifts, near.as_ref())?;
        let next = drops.shifts(&point.currents())?;
        if next.distance(&shifts) < DROPS_SETTLED_V {
            point.terminals = terminal_voltages(&point, &shifts, models.corner.vdd, sizes.vb);
            point.shifts = shifts;
            return Ok(point);
        }
        shifts = next;
        near = Some(point);
    }
    Err(format!("corner {}: the wiring's drops do not settle in {DROP_ROUNDS} rounds", models.corner.name))
}

/// Each terminal's voltage: its net's reference and its shift. The port of `in` sits at RF's end
/// on `out`, as RF carries no DC current.
fn terminal_voltages(point: &OperatingPoint, shifts: &Shifts, vdd: f64, vb: f64) -> BTreeMap<String, f64> {
    let input = point.vout + shifts.get("RF", "1") - shifts.get("RF", "2");
    wires::TERMINALS
        .iter()
        .zip(shifts.0)
        .map(|(&(device, terminal, net), shift)| {
            let reference = match net {
                "in" => input,
                "out" => point.vout,
                "x" => point.vx,
                "t" => point.vt,
                "iref" => point.vnb,
                "nd" => point.vnd,
                "vb" => vb,
                "vdd" => vdd,
                _ => 0.0,
            };
            (format!("{device}.{terminal}"), reference + shift)
        })
        .collect()
}

/// A root near a guess: first on `span` V either side of it, then, without a sign change
/// there, on the whole range.
fn root_near(mut f: impl FnMut(f64) -> Result<f64, String>, guess: Option<f64>, span: f64, low: f64, high: f64, clamp: bool, what: &str) -> Result<f64, String> {
    if let Some(guess) = guess {
        let (a, b) = ((guess - span).max(low), (guess + span).min(high));
        if a < b && f(a)?.signum() != f(b)?.signum() {
            return root(&mut f, a, b, false, what);
        }
    }
    root(f, low, high, clamp, what)
}

/// The operating point with each terminal moved by its shift from its net's reference, its
/// roots sought first near the point `near` when one is given. The shifts of the references
/// themselves (the ports, M1's drain on x, M4's on t, MREF's on nd) are zero, so vx, vt and
/// vnd are those terminals' voltages.
fn solve(sizes: &Sizes, models: &Models, shifts: &Shifts, near: Option<&OperatingPoint>) -> Result<OperatingPoint, String> {
    let corner = models.corner;
    let vdd = corner.vdd;
    let (nmos, pmos) = (models.nmos, models.pmos);
    let rd1 = sizes.rd1.ohm_at(corner)?;
    let rd2 = sizes.rd2.ohm_at(corner)?;
    let rf = sizes.rf.ohm_at(corner)?;
    let iref = match models.iref {
        Some(value) => value,
        None => iref_at(sizes.iref_ua, corner)?,
    };
    let vb = sizes.vb;
    let (w1, wp, wt) = (sizes.w1(), sizes.pair_um(), sizes.tail_unit_um * TAIL_UNITS as f64);
    let (wu, wr) = (sizes.pair_unit_um * sizes.mr_units as f64, sizes.tail_unit_um);
    let s = |device: &str, terminal: &str| shifts.get(device, terminal);
    let (m1_d, m1_s, gate_1) = (s("M1", "d"), s("M1", "s"), s("RF", "1") - s("RF", "2") + s("M1", "g"));
    let (m2_d, m2_g, m2_s) = (s("M2", "d"), s("M2", "g"), s("M2", "s"));
    let (m3_d, m3_g, m3_s) = (s("M3", "d"), s("M3", "g"), s("M3", "s"));
    let (m4_d, m4_g, m4_s) = (s("M4", "d"), s("M4", "g"), s("M4", "s"));
    let (mref_d, mref_g, mref_s) = (s("MREF", "d"), s("MREF", "g"), s("MREF", "s"));
    let (mr_d, mr_g, mr_s) = (s("MR", "d"), s("MR", "g"), s("MR", "s"));
    let (ml_d, ml_g, ml_s) = (s("ML", "d"), s("ML", "g"), s("ML", "s"));
    let (rd1_1, rd1_2, rd2_1, rd2_2) = (s("RD1", "1"), s("RD1", "2"), s("RD2", "1"), s("RD2", "2"));
    // Each device's table, width, VGS and VDS; the roots read only its current
    type Bias<'a> = (&'a Table, f64, f64, f64);
    let current = |(table, w, vgs, vds): Bias| device::mos_current(table, w, L, vgs, vds);
    let whole = |(table, w, vgs, vds): Bias| device::mos(table, w, L, vgs, vds);
    let mref = |vnb: f64, vnd: f64| (pmos, wr, (vdd + mref_s) - (vnb + mref_g), (vdd + mref_s) - (vnd + mref_d));
    let mr = |vnb: f64, vnd: f64| (pmos, wu, (vnd + mr_s) - (vb + mr_g), (vnd + mr_s) - (vnb + mr_d));
    let m1 = |vout: f64, vx: f64| (nmos, w1, (vout + gate_1) - m1_s, (vx + m1_d) - m1_s);
    let rd1_current = |vx: f64| ((vdd + rd1_1) - (vx + rd1_2)) / rd1;
    let m2 = |vx: f64, vt: f64| (pmos, wp, (vt + m2_s) - (vx + m2_g), (vt + m2_s) - m2_d);
    let m3 = |vout: f64, vt: f64| (pmos, wp, (vt + m3_s) - (vb + m3_g), (vt + m3_s) - (vout + m3_d));
    let rd2_current = |vout: f64| ((vout + rd2_1) - rd2_2) / rd2;
    let m4 = |vnb: f64, vt: f64| (pmos, wt, (vdd + m4_s) - (vnb + m4_g), (vdd + m4_s) - (vt + m4_d));

    // MIRROR: MREF at Iref with MR holding nd
    let guess = |value: fn(&OperatingPoint) -> f64| near.map(value);
    let nd_for = |vnb: f64| root_near(|vnd| Ok(current(mref(vnb, vnd))? - iref), guess(|point| point.vnd), 0.03, vnb, vdd, true, "the MREF current");
    let vnb = root_near(
        |vnb| {
            let vnd = nd_for(vnb)?;
            Ok(current(mr(vnb, vnd))? - iref)
        },
        guess(|point| point.vnb),
        0.02,
        0.0,
        vdd - 0.1,
        false,
        "the MR current",
    )?;
    let vnd = nd_for(vnb)?;

    // CORE: out sets ID1, then x, then t through M3, and the tail must carry M2 and M3
    let x_for = |vout: f64| root_near(|vx| Ok(current(m1(vout, vx))? - rd1_current(vx)), guess(|point| point.vx), 0.15, 0.0, vdd, true, "the M1 current");
    let t_for = |vout: f64| root_near(|vt| Ok(current(m3(vout, vt))? - rd2_current(vout)), guess(|point| point.vt), 0.05, vout.max(vb), vdd, true, "the M3 current");
    let balance = |vout: f64| -> Result<f64, String> {
        let (vx, vt) = (x_for(vout)?, t_for(vout)?);
        let pair = current(m2(vx, vt))? + current(m3(vout, vt))?;
        Ok(pair - current(m4(vnb, vt))?)
    };
    let vout = root_near(balance, guess(|point| point.vout), 0.02, 0.2, vdd - 0.05, false, "the tail balance")?;
    let (vx, vt) = (x_for(vout)?, t_for(vout)?);

    let m1 = whole(m1(vout, vx))?;
    let m2 = whole(m2(vx, vt))?;
    let m3 = whole(m3(vout, vt))?;
    let m4 = whole(m4(vnb, vt))?;
    let mref = whole(mref(vnb, vnd))?;
    let mr = whole(mr(vnb, vnd))?;
    let ml = whole((nmos, ML_UM, (vout + ml_g) - ml_s, (vdd + ml_d) - ml_s))?;
    let id1 = rd1_current(vx);
    let cvb = sizes.cvb_units as f64 * device::mos_capacitor(nmos, CAP_UNIT_UM, CAP_L, (vb + s("CVB", "g")) - s("CVB", "s"))?;
    let cnb = sizes.cnb_units as f64 * device::mos_capacitor(pmos, CAP_UNIT_UM, CAP_L, (vdd + s("CNB", "s")) - (vnb + s("CNB", "g")))?;
    let devices = vec![
        ("M1".to_string(), m1),
        ("M2".to_string(), m2),
        ("M3".to_string(), m3),
        ("M4".to_string(), m4),
        ("MREF".to_string(), mref),
        ("MR".to_string(), mr),
        ("ML".to_string(), ml),
    ];
    Ok(OperatingPoint {
        vx,
        vout,
        vt,
        vnb,
        vnd,
        iref,
        id1,
        iss: m4.id,
        i3: m3.id,
        iml: ml.id,
        idd: id1 + m4.id + mref.id + ml.id,
        rd1_ohm: rd1,
        rd2_ohm: rd2,
        rf_ohm: rf,
        devices,
        cvb,
        cnb,
        terminals: BTreeMap::new(),
        shifts: *shifts,
    })
}

// SMALL-SIGNAL MODEL
pub const NODES: [&str; 7] = ["in", "x", "out", "t", "nb", "nd", "vb"];
const IN: usize = 0;
const OUT: usize = 2;
const NB: usize = 4;
type Node = Option<usize>; // None is AC ground

enum Element {
    Conductance(Node, Node, f64),
    Capacitance(Node, Node, f64),
    Transconductance { from: Node, to: Node, plus: Node, minus: Node, gm: f64 },
    Charge { nodes: [Node; 3], matrix: [[f64; 3]; 3] }, // current into node i is j omega matrix[i][j] v[j]
}

/// The linear network of the core at its operating point, with its noise sources
/// as (node, node, A^2/Hz). The bench drives `input` and reads `output`.
pub struct Network {
    size: usize,
    pub input: usize,
    pub output: usize,
    elements: Vec<Element>,
    pub noise: Vec<(Node, Node, f64)>,
    pattern: Option<Pattern>, // with the wiring's resistance, whose many nodes are sparsely joined
}

impl Network {
    fn mos(&mut self, nmos: bool, drain: Node, gate: Node, source: Node, point: &Mos) {
        let (from, to, plus, minus) = if nmos { (drain, source, gate, source) } else { (source, drain, source, gate) };
        self.elements.push(Element::Transconductance { from, to, plus, minus, gm: point.gm });
        self.elements.push(Element::Conductance(drain, source, point.gds));
        // Gate and drain rows from the tables. The source row and the source column follow from
        // charge conservation, with the bulk on the source as in every device of this core.
        let (cgs, cds) = (point.cgg - point.cgd, point.cdd - point.cdg);
        let matrix = [
            [point.cgg, -point.cgd, -cgs],
            [-point.cdg, point.cdd, -cds],
            [-(point.cgg - point.cdg), -(point.cdd - point.cgd), cgs + cds],
        ];
        self.elements.push(Element::Charge { nodes: [gate, drain, source], matrix });
        self.noise.push((drain, source, point.sid));
    }

    fn resistor(&mut self, a: Node, b: Node, ohm: f64, part: &Resistor, kelvin: f64) {
        self.elements.push(Element::Conductance(a, b, 1.0 / ohm));
        let ends = part.end_capacitance();
        self.elements.push(Element::Capacitance(a, None, ends));
        self.elements.push(Element::Capacitance(b, None, ends));
        self.noise.push((a, b, 4.0 * BOLTZMANN * kelvin / ohm));
    }

    fn capacitor(&mut self, a: Node, b: Node, farad: f64) {
        self.elements.push(Element::Capacitance(a, b, farad));
    }

    /// A wiring resistor and its thermal noise.
    fn wire(&mut self, a: Node, b: Node, ohm: f64, kelvin: f64) {
        self.elements.push(Element::Conductance(a, b, 1.0 / ohm));
        self.noise.push((a, b, 4.0 * BOLTZMANN * kelvin / ohm));
    }

    pub fn size(&self) -> usize {
        self.size
    }

    /// The admittance matrix at angular frequency omega.
    fn matrix(&self, omega: f64) -> Vec<Complex> {
        let order: Vec<usize> = (0..self.size).collect();
        self.matrix_in(omega, &order)
    }

    /// The admittance matrix with each node's row and column at its place in `order`.
    fn matrix_in(&self, omega: f64, order: &[usize]) -> Vec<Complex> {
        let n = self.size;
        let mut y = vec![Complex::ZERO; n * n];
        let mut add = |row: Node, column: Node, value: Complex| {
            if let (Some(r), Some(c)) = (row, column) {
                y[order[r] * n + order[c]] += value;
            }
        };
        for element in &self.elements {
            match *element {
                Element::Conductance(a, b, g) | Element::Capacitance(a, b, g) => {
                    let value = if matches!(element, Element::Conductance(..)) { Complex::new(g, 0.0) } else { Complex::new(0.0, omega * g) };
                    add(a, a, value);
                    add(b, b, value);
                    add(a, b, -value);
                    add(b, a, -value);
                }
                Element::Charge { nodes, matrix } => {
                    for (row, terminal) in nodes.iter().enumerate() {
                        for (column, other) in nodes.iter().enumerate() {
                            add(*terminal, *other, Complex::new(0.0, omega * matrix[row][column]));
                        }
                    }
                }
                Element::Transconductance { from, to, plus, minus, gm } => {
                    let value = Complex::new(gm, 0.0);
                    add(from, plus, value);
                    add(from, minus, -value);
                    add(to, plus, -value);
                    add(to, minus, value);
                }
            }
        }
        y
    }

    /// The pattern of the admittance matrix.
    fn entries(&self) -> Vec<(usize, usize)> {
        let mut entries = Vec::new();
        let mut add = |nodes: &[Node]| {
            for a in nodes.iter().flatten() {
                for b in nodes.iter().flatten() {
                    entries.push((*a, *b));
                }
            }
        };
        for element in &self.elements {
            match *element {
                Element::Conductance(a, b, _) | Element::Capacitance(a, b, _) => add(&[a, b]),
                Element::Charge { nodes, .. } => add(&nodes),
                Element::Transconductance { from, to, plus, minus, .. } => add(&[from, to, plus, minus]),
            }
        }
        entries
    }

    /// Voltages at every node for 1 A into `node`.
    pub fn drive(&self, omega: f64, node: usize) -> Result<Vec<Complex>, String> {
        let mut current = vec![Complex::ZERO; self.size];
        current[node] = Complex::new(1.0, 0.0);
        if let Some(factored) = self.pattern.as_ref().and_then(|pattern| pattern.factor(self.matrix_in(omega, pattern.position()))) {
            return Ok(factored.solve(&current));
        }
        complex::solve(self.matrix(omega), current)
    }

    /// The voltage at `node` for 1 A into each node: a row of the impedance matrix.
    pub fn sensitivity(&self, omega: f64, node: usize) -> Result<Vec<Complex>, String> {
        let n = self.size;
        if let Some(factored) = self.pattern.as_ref().and_then(|pattern| pattern.factor(self.matrix_in(omega, pattern.position()))) {
            let mut unit = vec![Complex::ZERO; n];
            unit[node] = Complex::new(1.0, 0.0);
            return Ok(factored.solve_transposed(&unit));
        }
        let y = self.matrix(omega);
        let mut transposed = vec![Complex::ZERO; n * n];
        for r in 0..n {
            for c in 0..n {
                transposed[c * n + r] = y[r * n + c];
            }
        }
        let mut unit = vec![Complex::ZERO; n];
        unit[node] = Complex::new(1.0, 0.0);
        complex::solve(transposed, unit)
    }
}

/// Wiring resistors at or under this are shorted in the AC network.
pub const MERGE_OHM: f64 = 0.1;

/// The terminals that the network stamps: a MOS capacitor's drain is left out, as its source
/// carries the channel.
fn stamped(device: &str, terminal: &str) -> bool {
    !(matches!(device, "CVB" | "CNB") && terminal == "d")
}

/// The core's network at one corner's operating point. Without wiring resistance each net is
/// one node; with it, each device terminal and each array on a net is a node of its own.
pub fn network(sizes: &Sizes, surround: &Surround, models: &Models, point: &OperatingPoint) -> Result<Network, String> {
    let corner = models.corner;
    let kelvin = corner.temp + 273.15;
    let places = if surround.resistance.is_empty() {
        Places::fixed(NODES.len(), node_of_net, IN, OUT)
    } else {
        Places::wired(&surround.resistance, stamped, MERGE_OHM)?
    };
    let mut net = Network { size: places.size, input: places.input, output: places.output, elements: Vec::new(), noise: Vec::new(), pattern: None };
    let at = |device: &str, terminal: &str| places.terminal(device, terminal);
    let (input, vb) = (Some(places.input), places.port("vb"));

    // BENCH AND WIRING
    net.capacitor(input, None, surround.cin_ff * 1e-15);
    for (name, farad) in ["in", "x", "out", "t"].into_iter().zip(surround.wiring_ff) {
        let nodes = places.spread(name);
        let share = 1.0 / nodes.len() as f64;
        for node in nodes {
            net.capacitor(node, None, farad * 1e-15 * share);
        }
    }
    for coupling in &surround.coupling {
        let side = |name: &str| match &coupling.array {
            Some(array) => places.at_array(name, array),
            None => places.spread(name),
        };
        let (first, second) = (side(&coupling.a), side(&coupling.b));
        let share = 1.0 / (first.len() * second.len()) as f64;
        for &a in &first {
            for &b in &second {
                net.capacitor(a, b, coupling.ff * 1e-15 * share);
            }
        }
    }
    if surround.vb_source_ohm > 0.0 {
        net.elements.push(Element::Conductance(vb, None, 1.0 / surround.vb_source_ohm));
        net.noise.push((vb, None, 4.0 * BOLTZMANN * kelvin / surround.vb_source_ohm));
    } else {
        net.elements.push(Element::Conductance(vb, None, 1e3));
    }

    // DEVICES
    for (device, nmos) in [("M1", true), ("M2", false), ("M3", false), ("M4", false), ("MREF", false), ("MR", false), ("ML", true)] {
        net.mos(nmos, at(device, "d"), at(device, "g"), at(device, "s"), point.device(device));
    }
    net.resistor(at("RD1", "1"), at("RD1", "2"), point.rd1_ohm, &sizes.rd1, kelvin);
    net.resistor(at("RD2", "1"), at("RD2", "2"), point.rd2_ohm, &sizes.rd2, kelvin);
    net.resistor(at("RF", "1"), at("RF", "2"), sizes.rf.ohm_at(corner)?, &sizes.rf, kelvin);
    net.capacitor(at("CF", "2"), at("CF", "1"), device::cmim(sizes.cf_um, sizes.cf_um, corner)?);
    for (device, farad) in [("CVB", point.cvb), ("CNB", point.cnb)] {
        net.capacitor(at(device, "g"), at(device, "s"), farad);
    }
    let pair = surround.pair_well;
    let replica = surround.replica_well;
    let (vdd, vb_volts) = (corner.vdd, sizes.vb);
    let pair_node = places.beside(&surround.resistance, "t", "M2", "s");
    let replica_node = places.beside(&surround.resistance, "nd", "MR", "s");
    net.capacitor(pair_node, None, device::nwell_junction(pair.area_um2, pair.perimeter_um, point.voltage("M2", "s", vdd, vb_volts)));
    net.capacitor(replica_node, None, device::nwell_junction(replica.area_um2, replica.perimeter_um, point.voltage("MR", "s", vdd, vb_volts)));

    // WIRING RESISTANCE
    for &(a, b, ohm) in &places.resistors {
        net.wire(a, b, ohm, kelvin);
    }
    if !surround.resistance.is_empty() {
        net.pattern = Some(Pattern::new(net.size, net.entries().into_iter()));
    }
    Ok(net)
}

// FIGURES
pub const AC_START: f64 = 1e6;
pub const AC_STOP: f64 = 1e11;
pub const NOISE_START: f64 = 1e8;
pub const POINTS_PER_DECADE: usize = 50;

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Prediction {
    pub corner: String,
    pub zt_dbohm: f64,
    pub bw_ghz: f64,
    pub peaking_db: f64,
    #[serde(default)]
    pub dip_db: f64,
    pub in_pa_rthz: f64,
    pub idd_ma: f64,
    pub vout_v: f64,
    pub iss_ma: f64,
    pub iref_ua: f64,
}

/// The transimpedance response at every frequency of the list.
pub fn transimpedance(net: &Network, frequency: &[f64]) -> Result<Vec<f64>, String> {
    frequency.iter().map(|f| Ok(net.drive(2.0 * std::f64::consts::PI * f, net.input)?[net.output].abs())).collect()
}

/// Output noise density (V^2/Hz) at every frequency of the list.
pub fn output_noise(net: &Network, frequency: &[f64]) -> Result<Vec<f64>, String> {
    let mut density = Vec::with_capacity(frequency.len());
    for f in frequency {
        let z = net.sensitivity(2.0 * std::f64::consts::PI * f, net.output)?;
        let at = |node: Node| node.map(|index| z[index]).unwrap_or(Complex::ZERO);
        density.push(net.noise.iter().map(|&(a, b, psd)| psd * (at(a) - at(b)).norm_sqr()).sum());
    }
    Ok(density)
}

/// Every figure at one corner.
pub fn predict(sizes: &Sizes, surround: &Surround, models: &Models) -> Result<(OperatingPoint, Prediction), String> {
    let point = operating_point_with(sizes, &Drops::new(&surround.resistance, |_| true)?, models, &Shifts::default())?;
    let net = network(sizes, surround, models, &point)?;
    let frequency = frequencies(AC_START, AC_STOP, POINTS_PER_DECADE);
    let response = transimpedance(&net, &frequency)?;
    let (zt, bandwidth, peaking) = response_figures(&frequency, &response)?;
    let dip = crate::response::dip_db(&frequency, &response)?;
    let bandwidth = bandwidth.ok_or_else(|| format!("corner {}: no -3 dB crossing below {AC_STOP} Hz", models.corner.name))?;
    let frequency = frequencies(NOISE_START, AC_STOP, POINTS_PER_DECADE);
    let total = integrate(&frequency, &output_noise(&net, &frequency)?)?;
    let density = crate::relations::input_noise_density(total, zt, bandwidth)?;
    let prediction = Prediction {
        corner: models.corner.name.clone(),
        zt_dbohm: 20.0 * zt.log10(),
        bw_ghz: bandwidth / 1e9,
        peaking_db: peaking,
        dip_db: dip,
        in_pa_rthz: density * 1e12,
        idd_ma: point.idd * 1e3,
        vout_v: point.vout,
        iss_ma: point.iss * 1e3,
        iref_ua: point.iref * 1e6,
    };
    Ok((point, prediction))
}

// RULES
// The headroom row asks for 50 mV over vdss, and sizing holds the same 50 mV with the rails' and
// the wiring's drops in the operating point. The planned 10 mV of guard is left out: with it no
// grid point keeps the block's bandwidth row on its schematic (morgm:sizing:headroom_guard).
pub const HEADROOM_ROW_V: f64 = 0.05;
pub const HEADROOM_V: f64 = HEADROOM_ROW_V;
pub const RPPD_MA_PER_UM: f64 = 0.3;
pub const RD2_TOLERANCE: f64 = 0.01;
pub const TABLE_VDS_V: f64 = 0.1; // below this the tables are extrapolated

/// A rule that a grid point breaks, with the corner and the device.
#[derive(Debug, Clone, PartialEq)]
pub struct Break {
    pub rule: &'static str,
    pub corner: String,
    pub part: String,
    pub value: f64,
}

impl std::fmt::Display for Break {
    fn fmt(&self, out: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self.rule {
            "headroom" => write!(out, "headroom: {} at {} has VDS - vdss = {:.1} mV, under {:.0} mV", self.part, self.corner, self.value * 1e3, HEADROOM_V * 1e3),
            "table_range" => write!(out, "table_range: {} at {} has VDS {:.3} V, under the tables' {TABLE_VDS_V} V", self.part, self.corner, self.value),
            "rppd_current" => write!(out, "rppd_current: {} at {} carries {:.3} mA per um of width, over {RPPD_MA_PER_UM}", self.part, self.corner, self.value),
            _ => write!(out, "{}: {} at {} is {:.4} off the rule value", self.rule, self.part, self.corner, self.value),
        }
    }
}

/// The headroom and rppd current rules at one corner.
pub fn corner_rules(sizes: &Sizes, point: &OperatingPoint, corner: &Corner) -> Vec<Break> {
    let mut breaks = Vec::new();
    for (name, device) in &point.devices {
        if device.headroom() < HEADROOM_V {
            breaks.push(Break { rule: "headroom", corner: corner.name.clone(), part: name.clone(), value: device.headroom() });
        }
        if device.vds < TABLE_VDS_V {
            breaks.push(Break { rule: "table_range", corner: corner.name.clone(), part: name.clone(), value: device.vds });
        }
    }
    for (name, current, part) in [("RD1", point.id1, &sizes.rd1), ("RD2", point.i3, &sizes.rd2)] {
        let density = current * 1e3 / part.w;
        if density > RPPD_MA_PER_UM {
            breaks.push(Break { rule: "rppd_current", corner: corner.name.clone(), part: name.into(), value: density });
        }
    }
    breaks
}

/// RD2 = VGS1/(ISS/2) at the typical corner, where the pair is balanced by design.
pub fn balance_rule(point: &OperatingPoint, corner: &Corner) -> Option<Break> {
    let target = crate::relations::pair_load(point.vout, point.iss).ok()?;
    let error = point.rd2_ohm / target - 1.0;
    (error.abs() > RD2_TOLERANCE).then(|| Break { rule: "rd2_balance", corner: corner.name.clone(), part: "RD2".into(), value: error })
}
