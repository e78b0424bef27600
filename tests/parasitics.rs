//! The tiler's parasitic estimate: the kit's values, the estimate against Magic on small layouts,
//! the leaves' conductors, and the comparison with an extracted netlist.

mod common;

use morgm::geometry::*;
use morgm::leaves;
use morgm::ngspice;
use morgm::parasitics::{self, Conductor, Estimate, Kind, Row, Values};
use std::collections::BTreeMap;

fn kit_values() -> Values {
    Values::read(&ngspice::kit().unwrap().join("libs.tech/magic/ihp-sg13g2-extract.tech")).unwrap()
}

fn kind(name: &str) -> Kind {
    match name {
        "nwell" => Kind::Nwell,
        "diff" => Kind::Diff,
        "fet" => Kind::Fet,
        "poly" => Kind::Poly,
        "m1" => Kind::M1,
        "m2" => Kind::M2,
        "m3" => Kind::M3,
        "m4" => Kind::M4,
        other => panic!("no kind {other}"),
    }
}

#[derive(serde::Deserialize)]
struct Cases {
    case: Vec<Case>,
}

#[derive(serde::Deserialize)]
struct Case {
    name: String,
    shapes: Vec<(String, f64, f64, f64, f64, String)>,
}

// VALUES

#[test]
fn the_kits_nominal_values_are_read() {
    let values = kit_values();
    assert_eq!(values.halo_um, 8.0);
    // One Metal2 wire alone, 10 x 0.29 um: 2.9 um2 at 18.180 and 20.58 um at 34.798 aF.
    let wire = vec![Conductor { kind: Kind::M2, rect: Rect::new(0, 0, 10_000, 290), net: "a".into() }];
    let estimate = parasitics::estimate(wire, &values, "sub").unwrap();
    let hand = 2.9 * 18.180 + 20.58 * 34.798;
    assert!((estimate.pairs[&("a".to_string(), "sub".to_string())] - hand).abs() < 0.01, "{estimate:?} against {hand} aF");
}

#[test]
fn garbled_or_missing_values_fail() {
    let good = "extract\n sidehalo 8\nvariants ()\n defaultsidewall allm1 metal1 28.735 -0.057\n defaultareacap allm1 metal1 35.015\n defaultoverlap allm2 metal2 allm1 metal1 67.225\nvariants (hrhc)\n";
    assert!(Values::parse(good, "good").is_ok());
    let cases = [
        ("no halo", good.replace(" sidehalo 8\n", "")),
        ("no nominal section", good.replace("variants ()", "variants (lvs)")),
        ("a word for a number", good.replace("35.015", "thirty")),
        ("an unknown statement", good.replace(" defaultareacap", " areacapacitance")),
        ("an unknown type group", good.replace("allm2 metal2 allm1", "allm9 metal2 allm1")),
        ("a missing value", good.replace(" 67.225", "")),
    ];
    for (what, text) in cases {
        assert!(Values::parse(&text, what).is_err(), "{what} was read");
    }
    assert!(Values::read(&common::cases().join("parasitics/no_such.tech")).is_err());
}

// AGAINST MAGIC

/// Every capacitor that Magic found in each small layout, against the estimate of the same pair:
/// within 2% or 3 aF. tests/fixtures/parasitics/magic.py wrote the figures.
#[test]
fn the_estimate_of_small_layouts_agrees_with_magic() {
    let values = kit_values();
    let text = std::fs::read_to_string(common::cases().join("parasitics/shapes.toml")).unwrap();
    let cases: Cases = toml::from_str(&text).unwrap();
    let csv = std::fs::read_to_string(common::root().join("tests/fixtures/parasitics/magic.csv")).unwrap();
    let mut magic: BTreeMap<String, Vec<(String, String, f64)>> = BTreeMap::new();
    for line in csv.lines().filter(|line| !line.starts_with('#') && !line.starts_with("case,")) {
        let fields: Vec<&str> = line.split(',').collect();
        magic.entry(fields[0].to_string()).or_default().push((fields[1].to_string(), fields[2].to_string(), fields[3].parse::<f64>().unwrap() * 1000.0));
    }
    let mut misses = Vec::new();
    for case in &cases.case {
        let conductors = case
            .shapes
            .iter()
            .map(|(layer, x0, y0, x1, y1, net)| Conductor {
                kind: kind(layer),
                rect: Rect::new(nm(*x0), nm(*y0), nm(*x1), nm(*y1)),
                net: if net.is_empty() { "unlabelled".into() } else { net.clone() },
            })
            .collect();
        let estimate = parasitics::estimate(conductors, &values, "sub").unwrap();
        let found = magic.get(&case.name).unwrap_or_else(|| panic!("magic.csv has no {}", case.name));
        for (a, b, magic_af) in found {
            let ours = estimate.pairs.get(&(a.clone(), b.clone())).copied().unwrap_or(0.0);
            if (ours - magic_af).abs() > (0.02 * magic_af).max(3.0) {
                misses.push(format!("{} {a}-{b}: {ours:.1} aF against Magic's {magic_af:.1}", case.name));
            }
        }
        for ((a, b), ours) in &estimate.pairs {
            if *ours > 3.0 && !found.iter().any(|(x, y, _)| x == a && y == b) {
                misses.push(format!("{} {a}-{b}: {ours:.1} aF where Magic found none", case.name));
            }
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn the_fringe_share_grows_to_one() {
    assert_eq!(parasitics::fringe_share(1.0, 0.0), 0.0);
    assert!((parasitics::fringe_share(1.0, 1.0) - 0.6366 * std::f64::consts::FRAC_PI_4).abs() < 1e-12);
    assert!(parasitics::fringe_share(1.0, 1e9) < 1.0 && parasitics::fringe_share(1.0, 1e9) > 0.9999);
}

// GEOMETRY

#[test]
fn the_union_counts_an_overlap_once() {
    let rects = [Rect::new(0, 0, 100, 100), Rect::new(50, 50, 150, 150), Rect::new(0, 0, 100, 100)];
    let area: i64 = parasitics::union(&rects).iter().map(|r| r.width() * r.height()).sum();
    assert_eq!(area, 100 * 100 * 2 - 50 * 50);
    for pair in parasitics::union(&rects).windows(2) {
        assert!(pair[0].x1 <= pair[1].x0 || pair[0].y1 <= pair[1].y0, "{pair:?} overlap");
    }
}

#[test]
fn a_wire_of_one_net_over_another_of_the_same_adds_nothing_between_them() {
    let values = kit_values();
    let conductors = vec![
        Conductor { kind: Kind::M1, rect: Rect::new(0, 0, 10_000, 2_000), net: "a".into() },
        Conductor { kind: Kind::M2, rect: Rect::new(0, 0, 10_000, 290), net: "a".into() },
    ];
    let estimate = parasitics::estimate(conductors, &values, "sub").unwrap();
    assert_eq!(estimate.nets().into_iter().collect::<Vec<_>>(), ["a", "sub"]);
}

// LEAVES

fn pins() -> BTreeMap<String, leaves::Leaf> {
    leaves::read_pins(&common::cases().join("leaves.pins.json")).unwrap()
}

fn placed(leaf: &str, model: &str, nets: &[&str]) -> Drawing {
    Drawing {
        name: "case".into(),
        placements: vec![Placement { leaf: leaf.into(), x: 0, y: 0, model: model.into(), nets: nets.iter().map(|net| net.to_string()).collect(), device: Some("D".into()) }],
        ..Default::default()
    }
}

#[test]
fn a_transistor_leaf_gives_strips_gates_and_diffusion_of_its_nets() {
    let pins = pins();
    let (name, leaf) = pins.iter().find(|(name, _)| name.ends_with("ng4")).expect("a four-finger leaf in the case pins");
    let list = parasitics::conductors(&placed(name, "sg13_lv_pmos", &["d", "g", "s", "vdd"]), &pins).unwrap();
    let count = |kind: Kind, net: &str| list.iter().filter(|c| c.kind == kind && c.net == net).count();
    assert_eq!(count(Kind::Fet, "g"), leaf.terminals["g"].len());
    assert_eq!(count(Kind::M1, "d"), leaf.terminals["d"].len());
    assert_eq!(count(Kind::M1, "s"), leaf.terminals["s"].len());
    // Four gates cut the Activ into five diffusions, sources and drains in turn.
    assert_eq!((count(Kind::Diff, "s"), count(Kind::Diff, "d")), (3, 2));
    let activ: i64 = list.iter().filter(|c| matches!(c.kind, Kind::Diff | Kind::Fet)).map(|c| c.rect.width()).sum();
    assert_eq!(activ, leaf.body.width());
}

#[test]
fn resistor_and_capacitor_leaves_give_their_plates_and_a_floating_body() {
    let pins = pins();
    let rppd = pins.keys().find(|name| name.starts_with("morgm_rppd")).unwrap();
    let list = parasitics::conductors(&placed(rppd, "rppd", &["a", "b", "vss"]), &pins).unwrap();
    assert_eq!(list.iter().filter(|c| c.kind == Kind::M1).map(|c| c.net.as_str()).collect::<Vec<_>>(), ["a", "b"]);
    assert!(list.iter().any(|c| c.kind == Kind::Res && c.net.starts_with("rppd body")));
    if let Some(cmim) = pins.keys().find(|name| name.starts_with("morgm_cmim")) {
        let list = parasitics::conductors(&placed(cmim, "cap_cmim", &["top", "bottom"]), &pins).unwrap();
        assert!(list.iter().any(|c| c.kind == Kind::Tm1 && c.net == "top"));
        assert!(list.iter().any(|c| c.kind == Kind::M5 && c.net == "bottom"));
    }
}

#[test]
fn an_unknown_leaf_or_model_or_a_missing_net_fails() {
    let pins = pins();
    let rppd = pins.keys().find(|name| name.starts_with("morgm_rppd")).unwrap();
    assert!(parasitics::conductors(&placed("morgm_nokit_leaf", "rppd", &["a", "b"]), &pins).is_err());
    assert!(parasitics::conductors(&placed(rppd, "nokit_device", &["a", "b"]), &pins).is_err());
    assert!(parasitics::conductors(&placed(rppd, "rppd", &["a"]), &pins).is_err());
    let mut drawing = placed(rppd, "rppd", &["a", "b"]);
    drawing.add(METAL2, Rect::new(0, 0, 100, 100), None);
    assert!(parasitics::conductors(&drawing, &pins).is_err());
}

// AGAINST THE EXTRACTION

const EXTRACTED: &str = "* case\n.subckt cell in out\nC0 in__a1 out__b2 2e-15\nC1 in__a1 vss 1f\nC2 in__a1 in__a2 5f\nC3 t__w1 vss 0.5f\n.ends\n";

#[test]
fn the_extraction_is_summed_by_net() {
    let totals = parasitics::extracted_totals(EXTRACTED, "cell", "case").unwrap();
    assert!((totals["in"] - 3.0).abs() < 1e-9, "{totals:?}");
    assert!((totals["out"] - 2.0).abs() < 1e-9);
    assert!((totals["vss"] - 1.5).abs() < 1e-9);
    assert!(parasitics::extracted_totals(EXTRACTED, "other", "case").is_err());
    assert!(parasitics::extracted_totals(&EXTRACTED.replace("0.5f", "half"), "cell", "case").is_err());
    assert!(parasitics::extracted_totals(&EXTRACTED.replace(" 0.5f", ""), "cell", "case").is_err());
}

fn file(estimates: &[(&str, f64)]) -> parasitics::File {
    let mut estimate = Estimate::default();
    for (net, ff) in estimates {
        estimate.pairs.insert((net.to_string(), "vss".to_string()), ff * 1000.0);
    }
    parasitics::File::new(&estimate, "cell", "netlist", &parasitics::digest(b"netlist"), "values", "vss")
}

#[test]
fn the_band_holds_at_its_ends_and_fails_just_past_them() {
    let extracted: BTreeMap<String, f64> = [("in".to_string(), 10.0)].into();
    for (estimate, inside) in [(6.7, true), (6.69, false), (15.0, true), (15.01, false)] {
        let rows = parasitics::compare(&file(&[("in", estimate)]), &extracted, &["in"]).unwrap();
        assert_eq!(rows[0].inside, inside, "{estimate} fF against 10 fF");
    }
}

#[test]
fn a_net_missing_on_either_side_fails() {
    let extracted: BTreeMap<String, f64> = [("in".to_string(), 10.0)].into();
    assert!(parasitics::compare(&file(&[("x", 10.0)]), &extracted, &["x"]).is_err());
    assert!(parasitics::compare(&file(&[("in", 10.0)]), &extracted, &["x"]).is_err());
}

fn row(net: &str, ratio: f64) -> Row {
    Row { net: net.into(), estimated_ff: ratio, extracted_ff: 1.0, ratio, inside: true }
}

#[test]
fn the_worst_net_is_the_furthest_from_one_in_either_order() {
    for rows in [vec![row("in", 0.8), row("x", 1.1)], vec![row("x", 1.1), row("in", 0.8)]] {
        assert_eq!(parasitics::worst(&rows).unwrap().net, "in");
    }
    for rows in [vec![row("out", 1.4), row("t", 0.9)], vec![row("t", 0.9), row("out", 1.4)]] {
        assert_eq!(parasitics::worst(&rows).unwrap().net, "out");
    }
    assert!(parasitics::worst(&[]).is_none());
}

#[test]
fn the_digest_follows_every_byte() {
    assert_ne!(parasitics::digest(b"netlist a"), parasitics::digest(b"netlist b"));
    assert_eq!(parasitics::digest(b""), "fnv1a64:cbf29ce484222325");
}
