// The wiring's resistance in the model: the AC network against ngspice on the same linear
// circuit, the DC drops against hand calculations, and pass 1 unchanged.
use morgm::sizing::{self, Design, Library};
use morgm::tia::{self, OperatingPoint, Surround};
use morgm::wires::{self, Drops, Link, NetWires, Resistance, Shifts, Stub};
use morgm::{ngspice, response, tia_bench};
mod common;

use common::{cases, root, scratch};

fn design() -> Design {
    sizing::read_design(&root().join("design/pass1/design.toml")).unwrap()
}

/// The schematic form's tables, with Iref at each corner from the design's bandgap.
fn library(design: &Design) -> Library {
    let mut library = Library::read(&root().join("signoff/tia.limits.toml"), &root().join("tables/gmid"), &root().join("tables/wells.csv")).unwrap();
    library.use_bandgap(design.bandgap.as_ref().unwrap()).unwrap();
    library
}

fn link(a: &str, b: &str, ohm: f64) -> Link {
    Link { a: a.into(), b: b.into(), ohm }
}

fn stub(device: &str, terminal: &str, array: &str, ohm: f64) -> Stub {
    Stub { device: device.into(), terminal: terminal.into(), array: array.into(), ohm }
}

/// x as two nodes, M1's drain and RD1 at one and M2's gate at the other, joined by `ohm`.
fn x_series(ohm: f64) -> Resistance {
    let x = NetWires {
        nodes: vec!["tia_input".into(), "tia_pair".into()],
        route: vec![link("tia_input", "tia_pair", ohm)],
        branches: vec![stub("M1", "d", "tia_input", 0.0), stub("RD1", "1", "tia_input", 0.0), stub("M2", "g", "tia_pair", 0.0)],
    };
    [("x".to_string(), x)].into_iter().collect()
}

/// vss with `ohm` from the port to M1's source and every other terminal at the port.
fn source_series(ohm: f64) -> Resistance {
    let mut branches = vec![stub("M1", "s", "tia_input", 0.0)];
    for (device, terminal) in [("M2", "d"), ("RD2", "2"), ("ML", "s"), ("CVB", "d"), ("CVB", "s")] {
        branches.push(stub(device, terminal, "rest", 0.0));
    }
    let vss = NetWires { nodes: vec!["port".into(), "tia_input".into(), "rest".into()], route: vec![link("port", "tia_input", ohm), link("port", "rest", 1e-6)], branches };
    [("vss".to_string(), vss)].into_iter().collect()
}

/// The hand-written wiring of every net, each branch its stubs and strap in series.
fn hand_written() -> Resistance {
    let text = std::fs::read_to_string(cases().join("wires/resistance.json")).unwrap();
    let trees: std::collections::BTreeMap<String, morgm::parasitics::NetResistance> = serde_json::from_str(&text).unwrap();
    trees
        .into_iter()
        .map(|(net, tree)| {
            let wires = NetWires {
                nodes: tree.nodes,
                route: tree.route.into_iter().map(|(a, b, ohm)| link(&a, &b, ohm)).collect(),
                branches: tree.branches.into_iter().map(|branch| stub(&branch.device, &branch.terminal, &branch.array, branch.stub_ohm + branch.strap_ohm)).collect(),
            };
            (net, wires)
        })
        .collect()
}

// THE AC NETWORK AGAINST NGSPICE

/// The model's element values at one operating point, as the parameters of x_series.sp.
fn values(design: &Design, surround: &Surround, point: &OperatingPoint, corner: &morgm::limits::Corner) -> String {
    let sizes = &design.sizes;
    let mut text = String::from("* the model's small-signal values, written by the test\n");
    let mut param = |name: &str, value: f64| text += &format!(".param {name} = {value:e}\n");
    param("cin", surround.cin_ff * 1e-15);
    for (name, ff) in ["wire_in", "wire_x", "wire_out", "wire_t"].into_iter().zip(surround.wiring_ff) {
        param(name, ff * 1e-15);
    }
    param("vb_source", surround.vb_source_ohm);
    for (device, prefix) in [("M1", "m1"), ("M2", "m2"), ("M3", "m3"), ("M4", "m4"), ("MREF", "mref"), ("MR", "mr"), ("ML", "ml")] {
        let mos = point.device(device);
        for (column, value) in [("gm", mos.gm), ("gds", mos.gds), ("cgg", mos.cgg), ("cgd", mos.cgd), ("cdg", mos.cdg), ("cdd", mos.cdd)] {
            param(&format!("{prefix}_{column}"), value);
        }
    }
    param("rd1", point.rd1_ohm);
    param("rd1_end", sizes.rd1.end_capacitance());
    param("rd2", point.rd2_ohm);
    param("rd2_end", sizes.rd2.end_capacitance());
    param("rf", sizes.rf.ohm_at(corner).unwrap());
    param("rf_end", sizes.rf.end_capacitance());
    param("cf", morgm::device::cmim(sizes.cf_um, sizes.cf_um, corner).unwrap());
    param("cvb", point.cvb);
    param("cnb", point.cnb);
    param("well_t", morgm::device::nwell_junction(surround.pair_well.area_um2, surround.pair_well.perimeter_um, point.vt));
    param("well_nd", morgm::device::nwell_junction(surround.replica_well.area_um2, surround.replica_well.perimeter_um, point.vnd));
    text
}

/// The first -3 dB crossing of a response.
fn response_of(frequency: &[f64], magnitude: &[f64]) -> f64 {
    response::response_figures(frequency, magnitude).unwrap().1.unwrap()
}

#[test]
fn a_series_resistance_on_x_and_on_m1s_source_against_ngspice() {
    let design = design();
    let library = library(&design);
    let index = library.index("slow").unwrap();
    let models = library.models(index);
    let corner = &library.corners[index];
    let bare = design.surround.clone();
    let on_x = Surround { resistance: x_series(100.0), ..bare.clone() };
    let on_source = Surround { resistance: source_series(5.0), ..bare.clone() };
    let point = tia::operating_point_with(&design.sizes, &Drops::new(&on_x.resistance, |_| true).unwrap(), &models, &Shifts::default()).unwrap();
    assert_eq!(point.vout, tia::operating_point(&design.sizes, &models).unwrap().vout, "x carries its DC current between two nodes of one array");

    // NGSPICE on the same linear circuit, every run at this one operating point
    let folder = scratch("wires_x_series");
    std::fs::copy(cases().join("wires/x_series.sp"), folder.join("x_series.sp")).unwrap();
    std::fs::write(folder.join("values.inc"), values(&design, &bare, &point, corner)).unwrap();
    let run = folder.join("run");
    ngspice::run(&folder.join("x_series.sp"), &run, &ngspice::kit().unwrap()).unwrap_or_else(|error| panic!("{error}"));
    let read = |name: &str| tia_bench::magnitude(&run.join(name), "v(out)").unwrap();
    let (frequency, without_r) = read("without_r.raw");
    let model = |surround: &Surround| tia::transimpedance(&tia::network(&design.sizes, surround, &models, &point).unwrap(), &frequency).unwrap();
    let model_without = model(&bare);
    let edge = response_of(&frequency, &without_r);
    let at = frequency.iter().position(|f| *f >= edge).unwrap();
    for point in [at - 10, at, at + 10] {
        assert!((model_without[point] / without_r[point] - 1.0).abs() < 1e-4, "without R at {} Hz: {} against {}", frequency[point], model_without[point], without_r[point]);
    }

    // the change that each resistor makes near the band edge, and to the band edge
    for (name, raw, surround) in [("100 Ohm on x", "with_rx.raw", &on_x), ("5 Ohm at M1's source", "with_rs.raw", &on_source)] {
        let (_, with_r) = read(raw);
        let model_with = model(surround);
        let mut table = format!("{name}\nf (GHz)  ngspice with/without  model with/without\n");
        for point in [at - 10, at, at + 10] {
            table += &format!("{:.3}  {:.6}  {:.6}\n", frequency[point] / 1e9, with_r[point] / without_r[point], model_with[point] / model_without[point]);
        }
        let (spice_edge, model_edge) = (response_of(&frequency, &with_r), response_of(&frequency, &model_with));
        let (spice_shift, model_shift) = (spice_edge / edge - 1.0, model_edge / response_of(&frequency, &model_without) - 1.0);
        table += &format!("-3 dB: ngspice {:.4} to {:.4} GHz ({:+.3}%), model {:+.3}%\n", edge / 1e9, spice_edge / 1e9, spice_shift * 100.0, model_shift * 100.0);
        println!("{table}");
        for point in [at - 10, at, at + 10] {
            let (spice_change, model_change) = (with_r[point] / without_r[point] - 1.0, model_with[point] / model_without[point] - 1.0);
            assert!(spice_change.abs() > 1e-3, "{name} should move |Zt| at {} Hz\n{table}", frequency[point]);
            assert!((model_change - spice_change).abs() < 0.02 * spice_change.abs(), "{name}, the change at {} Hz: model {model_change}, ngspice {spice_change}\n{table}", frequency[point]);
        }
        assert!(spice_shift.abs() > 1e-3 && (model_shift - spice_shift).abs() < 0.05 * spice_shift.abs(), "{name}: the band edge moves {model_shift} in the model and {spice_shift} in ngspice\n{table}");
    }
}

// DC DROPS

/// vdd: the port joins the tail's strap by 2 Ohm and the tail RD1's by 3 Ohm more.
fn vdd_tree(m4: f64, mref: f64) -> NetWires {
    NetWires {
        nodes: vec!["port".into(), "tia_tail".into(), "tia_rd1".into()],
        route: vec![link("port", "tia_tail", 2.0), link("tia_rd1", "tia_tail", 3.0)],
        branches: vec![
            stub("M4", "s", "tia_tail", m4),
            stub("MREF", "s", "tia_tail", mref),
            stub("CNB", "s", "tia_tail", 1.0),
            stub("CNB", "d", "tia_tail", 1.0),
            stub("RD1", "1", "tia_rd1", 0.5),
            stub("ML", "d", "tia_rd1", 2.0),
        ],
    }
}

/// The same with MREF's source a milliohm from the port, off the drop of M4's strap.
fn vdd_tree_apart(m4: f64) -> NetWires {
    let mut tree = vdd_tree(m4, 0.0);
    tree.nodes.push("apart".into());
    tree.route.push(link("apart", "port", 1e-3));
    tree.branches[1].array = "apart".into();
    tree
}

/// t: M4's drain on the tail's strap, the pair's sources 2 Ohm away on the pair's.
fn t_tree() -> NetWires {
    NetWires {
        nodes: vec!["tia_pair".into(), "tia_tail".into()],
        route: vec![link("tia_pair", "tia_tail", 2.0)],
        branches: vec![stub("M4", "d", "tia_tail", 0.5), stub("M2", "s", "tia_pair", 1.0), stub("M3", "s", "tia_pair", 1.5)],
    }
}

fn shift(shifts: &Shifts, device: &str, terminal: &str) -> f64 {
    shifts.0[wires::index(device, terminal)]
}

#[test]
fn the_drops_of_a_rail_and_of_t_by_ohms_law() {
    let resistance: Resistance = [("vdd".to_string(), vdd_tree(1.0, 4.0)), ("t".to_string(), t_tree())].into_iter().collect();
    let drops = Drops::new(&resistance, |_| true).unwrap();
    let mut currents = [0.0; wires::TERMINALS.len()];
    for (device, terminal, amps) in [("M4", "s", -1e-3), ("MREF", "s", -0.1e-3), ("RD1", "1", -0.6e-3), ("ML", "d", -0.3e-3), ("M4", "d", 1e-3), ("M2", "s", -0.4e-3), ("M3", "s", -0.6e-3)] {
        currents[wires::index(device, terminal)] = amps;
    }
    let shifts = drops.shifts(&currents).unwrap();
    // vdd: 2 mA through the port's 2 Ohm puts the tail's strap 4 mV down, and 0.9 mA through
    // 3 Ohm RD1's 2.7 mV further; each branch adds its own current times its own resistance
    for (device, terminal, volts) in [("M4", "s", -5.0e-3), ("MREF", "s", -4.4e-3), ("CNB", "s", -4.0e-3), ("RD1", "1", -7.0e-3), ("ML", "d", -7.3e-3)] {
        assert!((shift(&shifts, device, terminal) - volts).abs() < 1e-12, "{device}.{terminal}: {} V, by Ohm's law {volts} V", shift(&shifts, device, terminal));
    }
    // t, from M4's drain: 1 mA through 0.5 and 2 Ohm, then each source's current through its branch
    for (device, terminal, volts) in [("M4", "d", 0.0), ("M2", "s", -2.9e-3), ("M3", "s", -3.4e-3)] {
        assert!((shift(&shifts, device, terminal) - volts).abs() < 1e-12, "{device}.{terminal}: {} V, by Ohm's law {volts} V", shift(&shifts, device, terminal));
    }
}

#[test]
fn the_operating_point_biases_each_device_at_its_own_terminals() {
    let design = design();
    let library = library(&design);
    let models = library.models(library.index("slow").unwrap());
    let vdd = models.corner.vdd;
    let plain = tia::operating_point(&design.sizes, &models).unwrap();
    let solve = |vdd: NetWires| {
        let resistance: Resistance = [("vdd".to_string(), vdd), ("t".to_string(), t_tree())].into_iter().collect();
        tia::operating_point_with(&design.sizes, &Drops::new(&resistance, |_| true).unwrap(), &models, &Shifts::default()).unwrap()
    };
    let point = solve(vdd_tree(1.0, 4.0));
    let volts = |name: &str| point.terminals[name];

    // the drops by Ohm's law from the point's own currents, within the 0.1 mV the iteration leaves
    let mref = point.device("MREF").id;
    let strap = vdd - 2.0 * (point.iss + mref + point.id1 + point.iml);
    for (name, expected) in [("M4.s", strap - 1.0 * point.iss), ("MREF.s", strap - 4.0 * mref), ("RD1.1", strap - 3.0 * (point.id1 + point.iml) - 0.5 * point.id1)] {
        assert!((volts(name) - expected).abs() < tia::DROPS_SETTLED_V, "{name}: {} V, by Ohm's law {expected} V", volts(name));
    }
    let (i2, i3) = (point.device("M2").id, point.device("M3").id);
    let pair = volts("M4.d") - (0.5 + 2.0) * point.iss;
    for (name, expected) in [("M2.s", pair - 1.0 * i2), ("M3.s", pair - 1.5 * i3)] {
        assert!((volts(name) - expected).abs() < tia::DROPS_SETTLED_V, "{name}: {} V, by Ohm's law {expected} V", volts(name));
    }
    assert_eq!(volts("M4.d"), point.vt, "vt is M4's drain");

    // each device sees its own terminals
    let m4 = point.device("M4");
    assert!((m4.vds - (volts("M4.s") - volts("M4.d"))).abs() < 1e-12);
    assert!((m4.vgs - (volts("M4.s") - volts("M4.g"))).abs() < 1e-12);
    let m3 = point.device("M3");
    assert!((m3.vds - (volts("M3.s") - volts("M3.d"))).abs() < 1e-12);
    assert!(volts("M4.s") < vdd - 1e-3 && volts("M3.s") < volts("M4.d") - 1e-3);
    assert!(m4.headroom() < plain.device("M4").headroom(), "the drop takes headroom from the tail");

    // MREF on the same strap as M4 keeps the mirror's current near its value; MREF at the
    // port, with M4 alone on the drop, loses much more of it
    let shared = point.iss / plain.iss - 1.0;
    let alone = solve(vdd_tree_apart(1.0)).iss / plain.iss - 1.0;
    println!("ISS {:.4} mA without wiring, {:+.2}% with MREF on M4's strap, {:+.2}% with MREF at the port", plain.iss * 1e3, shared * 100.0, alone * 100.0);
    assert!(shared.abs() < alone.abs() / 2.0, "{shared} against {alone}");
}

#[test]
fn a_tree_without_a_terminal_or_with_a_garbled_value_fails() {
    let mut tree = vdd_tree(1.0, 4.0);
    tree.branches.retain(|stub| stub.device != "MREF");
    let error = Drops::new(&[("vdd".to_string(), tree)].into_iter().collect(), |_| true).unwrap_err();
    assert!(error.contains("vdd") && error.contains("MREF.s"), "{error}");
    assert!(Drops::new(&[("vdd".to_string(), vdd_tree(1.0, 4.0))].into_iter().collect(), |device| device != "MREF").is_ok(), "a device that is not drawn needs no branch");

    let mut tree = vdd_tree(1.0, 4.0);
    tree.route[0].ohm = 0.0;
    assert!(Drops::new(&[("vdd".to_string(), tree)].into_iter().collect(), |_| true).unwrap_err().contains("0 Ohm"));
    let mut tree = vdd_tree(1.0, f64::NAN);
    tree.route[0].ohm = 2.0;
    assert!(Drops::new(&[("vdd".to_string(), tree)].into_iter().collect(), |_| true).unwrap_err().contains("MREF.s"));
    let mut tree = vdd_tree(1.0, 4.0);
    tree.branches[0].array = "tia_pair".into();
    assert!(Drops::new(&[("vdd".to_string(), tree)].into_iter().collect(), |_| true).unwrap_err().contains("tia_pair"));
    let mut tree = t_tree();
    tree.branches.retain(|stub| stub.device != "M4");
    let error = Drops::new(&[("t".to_string(), tree)].into_iter().collect(), |device| device != "M4").unwrap_err();
    assert!(error.contains("neither a port nor M4.d"), "{error}");
}

// THE AC NETWORK'S NODES

#[test]
fn nodes_that_hold_nothing_are_reduced_and_small_branches_merged() {
    let design = design();
    let library = library(&design);
    let models = library.models(library.index("slow").unwrap());
    let wired = Surround { resistance: hand_written(), ..design.surround.clone() };
    let point = tia::operating_point_with(&design.sizes, &Drops::new(&wired.resistance, |_| true).unwrap(), &models, &Shifts::default()).unwrap();
    let net = tia::network(&design.sizes, &wired, &models, &point).unwrap();
    // a node for each stamped terminal (33, as CVB's and CNB's drains are left out), for the
    // arrays of the seven signal nets (21) and for the ports of in, out and vb (3); the rails'
    // ports are ground, and their array nodes and iref's port hold nothing
    assert_eq!(net.size(), 33 + 21 + 3, "nodes of the hand-written wiring");
    let plain = tia::network(&design.sizes, &design.surround, &models, &tia::operating_point(&design.sizes, &models).unwrap()).unwrap();
    assert_eq!(plain.size(), 7, "without resistance each net is one node");

    // a branch at or under the threshold joins its terminal to its array
    let mut merged = wired.clone();
    for stub in &mut merged.resistance.get_mut("x").unwrap().branches {
        stub.ohm = tia::MERGE_OHM;
    }
    assert_eq!(tia::network(&design.sizes, &merged, &models, &point).unwrap().size(), net.size() - 3);
}

// PASS 1

#[test]
fn pass_1_predicts_what_its_design_file_holds() {
    let design = design();
    let library = library(&design);
    let figures = sizing::figures(&design.sizes, &design.surround, &library).unwrap();
    let written = |list: &[sizing::CornerFigures]| serde_json::to_string(list).unwrap();
    assert_eq!(written(&figures), written(&design.corner), "pass 1 without an estimate predicts what design/pass1/design.toml holds");
    assert!(figures.iter().all(|corner| corner.operating_point.terminals.is_empty()));
}

#[test]
fn the_units_as_counted_are_the_units_of_the_netlist() {
    let design = design();
    for m1_units in [design.sizes.m1_units, 3] {
        let sizes = tia::Sizes { m1_units, cvb_units: 7, ..design.sizes.clone() };
        let circuit = tia::core(&sizes);
        for (device, count, length) in tia::units(&sizes) {
            let units: Vec<&morgm::netlist::Unit> = circuit.groups.iter().flat_map(|group| group.units.iter()).filter(|unit| unit.name.rsplit_once('_').map_or(unit.name.as_str(), |(name, _)| name) == device).collect();
            assert_eq!(units.len(), count, "{device}");
            let expected: f64 = units.iter().map(|unit| sizing::unit_length(&unit.size)).sum();
            assert_eq!(count as f64 * length, expected, "{device}");
        }
    }
}
