mod common;

use morgm::extracted;
use morgm::geometry::*;
use morgm::leaves::Leaf;
use morgm::netlist;
use morgm::ngspice;
use morgm::parasitics::{Branch, NetResistance, Resistances};
use morgm::resistance::{self, Network, Path, Piece, Placed, BAND, PATHS};
use morgm::route::Routed;
use std::collections::BTreeMap;

fn kit() -> Resistances {
    Resistances::read(&ngspice::kit().unwrap().join("libs.tech/magic/ihp-sg13g2-extract.tech")).unwrap()
}

/// A figure agrees with its hand calculation within 0.5%, which a doubled or halved figure
/// never does.
fn agrees(figure: f64, hand: f64) -> bool {
    (figure / hand - 1.0).abs() < 0.005
}

// VALUES

#[test]
fn the_kits_nominal_resistances_are_read() {
    let values = kit();
    for (layer, ohms) in [(METAL1, 0.110), (METAL2, 0.088), (METAL3, 0.088), (METAL4, 0.088), (METAL5, 0.088), (TOPMETAL1, 0.018)] {
        assert_eq!(values.sheet(layer).unwrap(), ohms, "{layer:?}");
    }
    for (layer, ohms) in [(VIA1, 9.0), (VIA2, 9.0), (VIA3, 9.0), (VIA4, 9.0), (TOPVIA1, 2.2)] {
        assert_eq!(values.cut(layer, false).unwrap(), ohms, "{layer:?}");
    }
    assert_eq!(values.cut(CONT, true).unwrap(), 15.0);
    assert_eq!(values.cut(CONT, false).unwrap(), 17.0);
    assert!(values.sheet(VIA1).is_err());
    assert!(values.cut(METAL1, false).is_err());
}

const RULES: &str = "extract
 style ngspice variants (),(lvs),(hrhc)
variants (),(lvs)
 resist (pwell,digisub)/well  3000000
 resist (allm1)/metal1           110
 resist (allm2)/metal2            88
 resist (allm3)/metal3            88
 resist (allm4)/metal4            88
 resist (allm5)/metal5            88
 resist (allm6)/metal6            18
 contact alldiffcont   17000
 contact pc            15000
 contact via1           9000
 contact via2           9000
 contact via3           9000
 contact via4           9000
 contact via5           2200
variants (hrhc)
 resist (allm2)/metal2           103
 contact via3          20000
variants ()
 defaultareacap     allm1 metal1 35.015
end
";

#[test]
fn a_missing_or_garbled_value_fails_with_its_layer() {
    let values = Resistances::parse(RULES, "rules").unwrap();
    assert_eq!(values.sheet(METAL2).unwrap(), 0.088);
    assert_eq!(values.cut(VIA3, false).unwrap(), 9.0);
    let cases = [
        ("Metal2", RULES.replace(" resist (allm2)/metal2            88\n", "")),
        ("TopMetal1", RULES.replace(" resist (allm6)/metal6            18\n", "")),
        ("Via3", RULES.replace(" contact via3           9000\n", "")),
        ("Cont on poly", RULES.replace(" contact pc            15000\n", "")),
        ("Metal1", RULES.replace("variants (),(lvs)", "variants (lvs)")),
        ("one-ten", RULES.replace("metal1           110", "metal1           one-ten")),
        ("no extract section", RULES.replace("extract\n", "")),
        ("twice", RULES.replace(" contact via4", " contact via3           9000\n contact via4")),
    ];
    for (word, text) in cases {
        let error = Resistances::parse(&text, "rules").unwrap_err();
        assert!(error.contains(word), "{word}: {error}");
    }
    assert!(Resistances::read(&common::cases().join("resistance/no_such.tech")).is_err());
}

// THE NETWORK

#[test]
fn three_nodes_reduce_as_the_star_mesh_transform_gives() {
    // A star of 1, 2 and 3 Ohm: each pair is joined by (1*2 + 2*3 + 3*1) / (the third arm).
    let mut network = Network::new(4);
    for (node, ohms) in [(0, 1.0), (1, 2.0), (2, 3.0)] {
        network.add(node, 3, ohms);
    }
    let pairs = network.reduce(&[vec![0], vec![1], vec![2]]).unwrap();
    let hand = [(0, 1, 11.0 / 3.0), (0, 2, 11.0 / 2.0), (1, 2, 11.0)];
    assert_eq!(pairs.len(), 3);
    for ((a, b, siemens), (ha, hb, ohms)) in pairs.iter().zip(hand) {
        assert_eq!((*a, *b), (ha, hb));
        assert!(agrees(1.0 / siemens, ohms), "{a}-{b}: {} against {ohms}", 1.0 / siemens);
    }
    assert!(agrees(network.between(&[0], &[1, 2]).unwrap(), 1.0 + 1.0 / (0.5 + 1.0 / 3.0)));
}

#[test]
fn a_shorted_group_or_an_open_pair_is_read_as_such() {
    let mut network = Network::new(4);
    network.add(0, 1, 4.0);
    network.add(1, 2, 4.0);
    assert!(agrees(network.between(&[0], &[2]).unwrap(), 8.0));
    assert!(agrees(network.between(&[0, 1], &[2]).unwrap(), 4.0));
    assert!(network.between(&[0], &[3]).is_err());
    assert!(network.between(&[0], &[]).is_err());
    assert!(network.reduce(&[vec![0], vec![0, 2]]).is_err());
    assert!(network.reduce(&[vec![9]]).is_err());
}

// SHAPES

fn piece(layer: Layer, rect: Rect) -> Piece {
    Piece { layer, rect, ideal: false }
}

#[test]
fn a_strap_is_its_sheet_times_length_over_width() {
    let strap = [piece(METAL2, Rect::new(0, 0, 20_000, 290))];
    let graph = resistance::graph(&strap, &[(METAL2, 0, 145), (METAL2, 20_000, 145)], &kit()).unwrap();
    let hand = 0.088 * 20_000.0 / 290.0;
    assert!(agrees(graph.network.between(&[graph.probes[0]], &[graph.probes[1]]).unwrap(), hand));
}

#[test]
fn a_via_array_is_one_cut_over_its_count() {
    let pads = [piece(METAL3, Rect::centered(0, 0, 1000, 1000)), piece(METAL4, Rect::centered(0, 0, 1000, 1000))];
    let probes = [(METAL3, 0, 0), (METAL4, 0, 0)];
    // two by two on the 0.41 um pitch, which Magic reads as one contact of four cuts
    let mut four = pads.to_vec();
    for (x, y) in [(-205, -205), (205, -205), (-205, 205), (205, 205)] {
        four.push(piece(VIA3, Rect::centered(x, y, 190, 190)));
    }
    let graph = resistance::graph(&four, &probes, &kit()).unwrap();
    assert!(agrees(graph.network.between(&[graph.probes[0]], &[graph.probes[1]]).unwrap(), 9.0 / 4.0));
    let mut one = pads.to_vec();
    one.push(piece(VIA3, Rect::centered(0, 0, 190, 190)));
    let graph = resistance::graph(&one, &probes, &kit()).unwrap();
    assert!(agrees(graph.network.between(&[graph.probes[0]], &[graph.probes[1]]).unwrap(), 9.0));
}

#[test]
fn a_probe_off_the_shapes_or_an_unknown_layer_fails() {
    let strap = [piece(METAL2, Rect::new(0, 0, 20_000, 290))];
    assert!(resistance::graph(&strap, &[(METAL2, 0, 1000)], &kit()).unwrap_err().contains("lies on no shape"));
    assert!(resistance::graph(&[piece(NWELL, Rect::new(0, 0, 10, 10))], &[], &kit()).is_err());
}

// THE TREE OF A ROUTED NET

/// A resistor leaf: its heads are Metal1 pins over one bar contact each.
fn leaves() -> (BTreeMap<String, Leaf>, BTreeMap<String, Vec<Rect>>) {
    let mut terminals = BTreeMap::new();
    terminals.insert("1".to_string(), vec![Rect::new(20, -430, 980, -130)]);
    terminals.insert("2".to_string(), vec![Rect::new(20, 2480, 980, 2780)]);
    let leaf = Leaf { name: "head".into(), bbox: Rect::new(-200, -610, 1200, 2960), body: Rect::new(0, 0, 1000, 2350), terminals };
    let cuts = vec![Rect::new(70, -360, 930, -200), Rect::new(70, 2550, 930, 2710)];
    (BTreeMap::from([("head".to_string(), leaf)]), BTreeMap::from([("head".to_string(), cuts)]))
}

/// Array A holds one resistor unit, whose head 1 reaches a Metal2 strap through a Metal1 stub
/// and one Via1; arrays B and C hold a strap each. Each strap of `at` has a drop to one
/// Metal4 trunk at y 10 um, the drop at the x given.
fn layout(at: &[(&str, i64)]) -> (Vec<Placed>, Routed) {
    let mut a = Drawing { name: "A".into(), ..Default::default() };
    a.placements.push(Placement { leaf: "head".into(), x: 0, y: 0, model: "rppd".into(), nets: vec!["a".into(), "b".into()], device: Some("R".into()) });
    a.add(METAL1, Rect::new(370, -3145, 630, -420), Some("a"));
    a.add(VIA1, Rect::centered(500, -3000, 190, 190), Some("a"));
    a.add_strap(METAL2, Rect::new(0, -3145, 20_000, -2855), "a");
    let mut b = Drawing { name: "B".into(), ..Default::default() };
    b.add_strap(METAL2, Rect::new(30_000, 22_855, 50_000, 23_145), "a");
    let mut c = Drawing { name: "C".into(), ..Default::default() };
    c.add_strap(METAL2, Rect::new(50_000, -3145, 70_000, -2855), "a");
    let strap_y = BTreeMap::from([("A", -3000), ("B", 23_000), ("C", -3000)]);
    let mut route = Routed { net: "a".into(), drops: Vec::new(), cells: Vec::new(), trunk: Rect::new(0, 0, 0, 0), vias: Vec::new() };
    for (cell, x) in at {
        let y = strap_y[cell];
        route.drops.push(Rect::new(x - 145, y.min(10_000) - 145, x + 145, y.max(10_000) + 145));
        route.cells.push(cell.to_string());
        route.vias.push((VIA2, Rect::centered(*x, y, 190, 190)));
        route.vias.push((VIA3, Rect::centered(*x, 10_000, 190, 190)));
    }
    let xs: Vec<i64> = at.iter().map(|(_, x)| *x).collect();
    route.trunk = Rect::new(xs.iter().min().unwrap() - 145, 9855, xs.iter().max().unwrap() + 145, 10_145);
    let arrays = [("A", a, 20.0), ("B", b, 20.0), ("C", c, 20.0)].into_iter().map(|(name, drawing, length_um)| Placed { name: name.into(), drawing, length_um }).collect();
    (arrays, route)
}

fn metal(length: f64, width: f64, sheet: f64) -> f64 {
    sheet * length / width
}

/// Head 1 to the strap: the bar contact (three cuts of 15 Ohm), the stub from the head to the
/// via (2.575 um of 0.26 um Metal1) and the via; then the strap from the via to the drop.
fn hand_branch() -> (f64, f64) {
    (15.0 / 3.0 + metal(2575.0, 260.0, 0.110) + 9.0, metal(18_500.0, 290.0, 0.088))
}

/// A drop from its strap to the trunk, 13 um of 0.29 um Metal3, with a via at each end.
fn hand_drop() -> f64 {
    9.0 + metal(13_000.0, 290.0, 0.088) + 9.0
}

#[test]
fn a_branch_is_its_stubs_and_its_strap_by_hand() {
    let (arrays, route) = layout(&[("A", 19_000), ("B", 39_000)]);
    let (pins, cuts) = leaves();
    let tree = resistance::tree(&arrays, &route, None, &pins, &cuts, &kit()).unwrap();
    assert_eq!(tree.nodes, ["A", "B"]);
    let [branch] = tree.branches.as_slice() else { panic!("{:?}", tree.branches) };
    assert_eq!((branch.device.as_str(), branch.terminal.as_str(), branch.array.as_str(), branch.units, branch.length_um), ("R", "1", "A", 1, 20.0));
    let (stub, strap) = hand_branch();
    assert!(agrees(branch.stub_ohm, stub), "stub {} against {stub}", branch.stub_ohm);
    assert!(agrees(branch.strap_ohm, strap), "strap {} against {strap}", branch.strap_ohm);
    let [(a, b, ohms)] = tree.route.as_slice() else { panic!("{:?}", tree.route) };
    let hand = 2.0 * hand_drop() + metal(20_000.0, 290.0, 0.088);
    assert_eq!((a.as_str(), b.as_str()), ("A", "B"));
    assert!(agrees(*ohms, hand), "route {ohms} against {hand}");
}

/// From R's head across its strap and the route to B's node.
fn across(tree: &NetResistance) -> f64 {
    let branch = &tree.branches[0];
    branch.stub_ohm + branch.strap_ohm + resistance::route_between(tree, "A", "B").unwrap()
}

#[test]
fn a_route_counted_twice_across_a_strap_fails_the_hand_calculation() {
    let (arrays, route) = layout(&[("A", 19_000), ("B", 39_000)]);
    let (pins, cuts) = leaves();
    let tree = resistance::tree(&arrays, &route, None, &pins, &cuts, &kit()).unwrap();
    let (stub, strap) = hand_branch();
    let hand = stub + strap + 2.0 * hand_drop() + metal(20_000.0, 290.0, 0.088);
    assert!(agrees(across(&tree), hand));

    // The route also in the branch, as a terminal's own figure in series would hold it.
    let mut doubled = tree.clone();
    doubled.branches[0].strap_ohm += tree.route[0].2;
    assert!(!agrees(across(&doubled), hand), "{} passed for {hand}", across(&doubled));
    let mut twice = tree.clone();
    twice.route[0].2 *= 2.0;
    assert!(!agrees(across(&twice), hand));
}

#[test]
fn the_route_of_three_arrays_reduces_to_the_star_mesh_of_its_trunk() {
    // The trunk joins A at 1 um, B at 41 um and C at 61 um: a star at B's junction whose arms
    // are A's drop with 40 um of trunk, B's drop, and C's drop with 20 um of trunk.
    let (arrays, route) = layout(&[("A", 1_000), ("B", 41_000), ("C", 61_000)]);
    let (pins, cuts) = leaves();
    let tree = resistance::tree(&arrays, &route, None, &pins, &cuts, &kit()).unwrap();
    assert_eq!(tree.nodes, ["A", "B", "C"]);
    let (arm_a, arm_b, arm_c) = (hand_drop() + metal(40_000.0, 290.0, 0.088), hand_drop(), hand_drop() + metal(20_000.0, 290.0, 0.088));
    let sum = arm_a * arm_b + arm_b * arm_c + arm_c * arm_a;
    let hand = [("A", "B", sum / arm_c), ("A", "C", sum / arm_b), ("B", "C", sum / arm_a)];
    assert_eq!(tree.route.len(), 3);
    for ((a, b, ohms), (ha, hb, expected)) in tree.route.iter().zip(hand) {
        assert_eq!((a.as_str(), b.as_str()), (ha, hb));
        assert!(agrees(*ohms, expected), "{a}-{b}: {ohms} against {expected}");
    }
}

#[test]
fn a_branch_that_the_route_does_not_reach_fails() {
    let (arrays, route) = layout(&[("B", 39_000), ("C", 61_000)]);
    let (pins, cuts) = leaves();
    let error = resistance::tree(&arrays, &route, None, &pins, &cuts, &kit()).unwrap_err();
    assert!(error.contains("does not reach"), "{error}");
    let (arrays, route) = layout(&[("A", 19_000), ("B", 39_000)]);
    assert!(resistance::tree(&arrays, &route, None, &pins, &BTreeMap::new(), &kit()).unwrap_err().contains("no contacts"));
}

#[test]
fn the_port_is_a_node_where_its_label_lies() {
    let (arrays, route) = layout(&[("A", 19_000), ("B", 39_000)]);
    let (pins, cuts) = leaves();
    // the label in the middle of B's drop, 6.5 um from the trunk's via
    let tree = resistance::tree(&arrays, &route, Some((39_000, 16_500)), &pins, &cuts, &kit()).unwrap();
    assert_eq!(tree.nodes, ["A", "B", "port"]);
    let port_to_b = resistance::route_between(&tree, "port", "B").unwrap();
    assert!(agrees(port_to_b, 9.0 + metal(6_500.0, 290.0, 0.088)), "{port_to_b}");
    let port_to_a = resistance::route_between(&tree, "port", "A").unwrap();
    assert!(agrees(port_to_a, hand_drop() + metal(20_000.0, 290.0, 0.088) + 9.0 + metal(6_500.0, 290.0, 0.088)), "{port_to_a}");
    assert!(resistance::tree(&arrays, &route, Some((0, 0)), &pins, &cuts, &kit()).is_err());
}

// THE PATHS AGAINST THE EXTRACTION

fn read_case(name: &str) -> (extracted::Cell, netlist::Subcircuit) {
    let text = std::fs::read_to_string(common::cases().join("resistance").join(name)).unwrap();
    let cell = extracted::read(&text, "tia_core", name).unwrap();
    let schematic = netlist::parse(&common::cases().join("resistance/tia_core.spice")).unwrap().remove(0);
    (cell, schematic)
}

#[test]
fn the_extracted_paths_are_the_wiring_from_the_port_to_the_shorted_terminals() {
    let (cell, schematic) = read_case("extracted.spice");
    // in: 10 Ohm to a node, then each gate 4 Ohm away; vss: 3 and 6 Ohm to the two sources.
    assert!(agrees(resistance::extracted_path(&cell, &schematic, &PATHS[0], "case").unwrap(), 12.0));
    assert!(agrees(resistance::extracted_path(&cell, &schematic, &PATHS[1], "case").unwrap(), 2.0));
}

#[test]
fn a_garbled_resistor_or_a_device_missing_from_the_extraction_fails() {
    let (cell, schematic) = read_case("garbled.spice");
    let error = resistance::extracted_path(&cell, &schematic, &PATHS[0], "garbled.spice").unwrap_err();
    assert!(error.contains("garbled.spice:8"), "{error}");

    let (cell, mut schematic) = read_case("extracted.spice");
    let mut third = schematic.instances[0].clone();
    third.name = "XM1_3".into();
    schematic.instances.push(third);
    assert!(resistance::extracted_path(&cell, &schematic, &PATHS[0], "case").unwrap_err().contains("4.000 um of M1"));
    let other = Path { name: "vdd", net: "vdd", device: "M1", terminal: "s" };
    assert!(resistance::extracted_path(&cell, &schematic, &other, "case").is_err());
    let absent = Path { name: "none", net: "in", device: "M9", terminal: "g" };
    assert!(resistance::extracted_path(&cell, &schematic, &absent, "case").is_err());
}

#[test]
fn the_band_holds_at_its_ends_and_fails_just_past_them() {
    for (ratio, inside) in [(0.669, false), (0.67, true), (0.671, true), (1.0, true), (1.499, true), (1.5, true), (1.501, false)] {
        assert_eq!(resistance::judge("path", ratio, 1.0).inside, inside, "{ratio}");
    }
    assert_eq!(BAND, (0.67, 1.5));
    let rows = [resistance::judge("in port to M1's gates", 12.0, 13.0), resistance::judge("M1's sources to vss port", 2.0, 1.0)];
    let table = resistance::table(&rows);
    assert!(table.contains("| in port to M1's gates | 12.000 | 13.000 | 0.923 | inside |"), "{table}");
    assert!(table.contains("| M1's sources to vss port | 2.000 | 1.000 | 2.000 | OUTSIDE |"), "{table}");
}

fn branch(device: &str, terminal: &str, array: &str, stub_ohm: f64, strap_ohm: f64) -> Branch {
    Branch { device: device.into(), terminal: terminal.into(), array: array.into(), units: 2, length_um: 4.0, stub_ohm, strap_ohm }
}

#[test]
fn the_estimate_of_a_path_is_the_route_from_the_port_and_the_branch() {
    let tree = NetResistance {
        nodes: vec!["tia_cf".into(), "tia_input".into(), "port".into()],
        route: vec![("port".into(), "tia_cf".into(), 4.0), ("port".into(), "tia_input".into(), 6.0), ("tia_cf".into(), "tia_input".into(), 2.0)],
        branches: vec![branch("M1", "g", "tia_input", 1.5, 0.5), branch("CF", "1", "tia_cf", 3.0, 0.0)],
    };
    let trees = BTreeMap::from([("in".to_string(), tree.clone())]);
    // port to tia_input: 6 Ohm beside 4 + 2 Ohm, 3 Ohm
    assert!(agrees(resistance::estimated(&trees, &PATHS[0]).unwrap(), 3.0 + 2.0));
    assert!(resistance::estimated(&trees, &PATHS[1]).is_err());
    let mut twice = tree.clone();
    twice.branches.push(branch("M1", "g", "tia_cf", 1.0, 1.0));
    assert!(resistance::estimated(&BTreeMap::from([("in".to_string(), twice)]), &PATHS[0]).is_err());
    let mut open = tree;
    open.route.retain(|(a, b, _)| a != "port" || b != "tia_input");
    open.route.retain(|(a, _, _)| a != "port");
    assert!(resistance::estimated(&BTreeMap::from([("in".to_string(), open)]), &PATHS[0]).is_err());
}
