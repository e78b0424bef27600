use gds21::*;
use morgm::arrays::ArrayFile;
use morgm::geometry::*;
use morgm::leaves::{self, Leaf};
use morgm::netlist::{self, Subcircuit};
use morgm::pattern::Pattern;
use morgm::{gds, lef, ring, tile};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
mod common;

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn case(name: &str) -> (morgm::arrays::ArrayCell, Subcircuit, BTreeMap<String, Leaf>) {
    let file: ArrayFile = toml::from_str(&std::fs::read_to_string(cases().join("arrays.toml")).unwrap()).unwrap();
    let spec = file.cell.into_iter().find(|c| c.name == name).unwrap();
    let core = netlist::parse(&cases().join("tiler/core.spice")).unwrap().remove(0);
    let cell = spec.netlist(&core).unwrap();
    let pins = leaves::read_pins(&cases().join("leaves.pins.json")).unwrap();
    (spec, cell, pins)
}

fn spec(text: &str) -> morgm::arrays::ArrayCell {
    let file: ArrayFile = toml::from_str(text).unwrap();
    file.cell.into_iter().next().unwrap()
}

// PATTERNS OF THE ARRAYS
#[test]
fn array_patterns_follow_the_counts_of_the_netlist() {
    let centre = spec("[[cell]]\nname = \"c\"\ndevices = [\"M4\", \"MREF\"]\npattern = \"centre\"\nring = { kind = \"ntap\", net = \"vdd\" }\n");
    assert_eq!(centre.pattern(&[8, 1]).unwrap(), Pattern::parse("AAAABAAAA").unwrap());
    assert_eq!(centre.pattern(&[8, 2]).unwrap(), Pattern::parse("AAAABBAAAA").unwrap());
    // nine and two cannot share one centroid in one row
    assert!(centre.pattern(&[9, 2]).unwrap_err().contains("no common centroid"));
    assert!(centre.pattern(&[8]).is_err());

    let centroid = spec("[[cell]]\nname = \"p\"\ndevices = [\"M2\", \"M3\"]\npattern = \"centroid\"\nring = { kind = \"ntap\", net = \"t\" }\n");
    assert_eq!(centroid.pattern(&[4, 4]).unwrap(), Pattern::parse("ABBA/BAAB").unwrap());
    assert!(centroid.pattern(&[4, 4]).unwrap().common_centroid());
    assert!(centroid.pattern(&[6, 6]).unwrap().common_centroid());
    for counts in [[4, 2], [2, 4], [3, 3]] {
        assert!(centroid.pattern(&counts).unwrap_err().starts_with("p: a common centroid"), "{counts:?}");
    }

    let rows = spec("[[cell]]\nname = \"r\"\ndevices = [\"CVB\"]\npattern = \"row\"\nrows = 6\nring = { kind = \"ptap\", net = \"vss\" }\n");
    let lengths: Vec<usize> = rows.pattern(&[41]).unwrap().rows.iter().map(Vec::len).collect();
    assert_eq!(lengths, [7, 7, 7, 7, 7, 6]);
    assert_eq!(rows.pattern(&[6]).unwrap().rows.len(), 6);
    assert!(rows.pattern(&[5]).unwrap_err().contains("6 rows"));
    assert!(rows.pattern(&[0]).is_err());
}

#[test]
fn an_array_file_that_places_a_device_twice_or_rows_in_a_centroid_is_refused() {
    let error = morgm::arrays::read(&cases().join("tiler/shared_device.toml")).unwrap_err();
    assert!(error.contains("shared_device.toml") && error.contains("case_one and case_two"), "{error}");
    let path = scratch("arrays_rows").join("rows.toml");
    std::fs::write(&path, "[[cell]]\nname = \"p\"\ndevices = [\"A\", \"B\"]\npattern = \"centroid\"\nrows = 2\nring = { kind = \"ptap\", net = \"vss\" }\n").unwrap();
    assert!(morgm::arrays::read(&path).unwrap_err().contains("rows"));
    assert!(morgm::arrays::read(&cases().join("no_such_arrays.toml")).unwrap_err().contains("no_such_arrays.toml"));
}

// AN ARRAY'S PART OF THE CORE
#[test]
fn an_array_netlist_takes_its_units_and_the_nets_that_leave_them() {
    let (_, pair, _) = case("case_pair");
    assert_eq!(pair.ports, ["a", "g", "t", "b"]);
    assert_eq!(pair.instances.len(), 8);
    let (_, chain, _) = case("case_chain");
    assert_eq!(chain.ports, ["p", "vss", "n"], "the series nodes rs_1 to rs_3 stay inside");
    let core = netlist::parse(&cases().join("tiler/core.spice")).unwrap().remove(0);
    let error = netlist::part(&core, "case_none", &["MZ".to_string()], "vss").unwrap_err();
    assert!(error.contains("no unit of MZ"), "{error}");
}

#[test]
fn a_unit_the_tiler_cannot_draw_fails_with_its_name() {
    let (spec, mut cell, pins) = case("case_pair");
    cell.instances[0].params.insert("w".into(), "0.25u".into());
    let error = tile::tile(&spec, &cell, &pins).unwrap_err();
    assert!(error.contains("XMA_1: a finger of 0.25"), "{error}");

    let (spec, mut cell, pins) = case("case_chain");
    cell.instances[1].model = "npn13G2".into();
    let error = tile::tile(&spec, &cell, &pins).unwrap_err();
    assert!(error.contains("XRS_2 is a npn13G2"), "{error}");

    let (spec, cell, mut pins) = case("case_pair");
    pins.remove("morgm_pmos_w2_l0p13_ng1");
    let error = tile::tile(&spec, &cell, &pins).unwrap_err();
    assert!(error.contains("leaf morgm_pmos_w2_l0p13_ng1 is not in leaves.pins.json"), "{error}");
}

// The ring and the straps take the longest row, whichever row that is.
#[test]
fn rows_of_unequal_length_in_both_orders_lie_inside_the_ring_and_their_straps() {
    let mut longest = Vec::new();
    for name in ["case_rows", "case_rows_swapped"] {
        let (spec, cell, pins) = case(name);
        let tiled = tile::tile(&spec, &cell, &pins).unwrap();
        let boxes: Vec<(i64, Rect)> = tiled.drawing.placements.iter().map(|p| (p.y, pins[&p.leaf].bbox.shifted(p.x, p.y))).collect();
        let rows: std::collections::BTreeSet<i64> = boxes.iter().map(|(y, _)| *y).collect();
        assert_eq!(rows.len(), 2, "{name}");
        let extent = |y: i64| boxes.iter().filter(|(row, _)| *row == y).map(|(_, r)| r.x1).max().unwrap();
        let (bottom, top) = (*rows.first().unwrap(), *rows.last().unwrap());
        longest.push(extent(bottom) > extent(top));
        let right = extent(bottom).max(extent(top));
        for (_, rect) in &boxes {
            assert!(tiled.ring_inner.contains(rect), "{name}: a unit outside the ring");
        }
        let well = tile::wells(&tiled.drawing);
        assert_eq!(well.len(), 1, "{name}");
        let nwell = tiled.drawing.on(NWELL).next().unwrap().rect;
        assert!(boxes.iter().all(|(_, r)| nwell.contains(r)), "{name}: a unit outside the well");
        for strap in tiled.drawing.on(METAL2).filter(|s| s.net.as_deref() == Some("g")) {
            assert!(strap.rect.x1 >= right - 1000, "{name}: a gate strap stops at {} short of {right}", strap.rect.x1);
        }
    }
    assert_eq!(longest, [false, true], "case_rows has its longer row on top, case_rows_swapped at the bottom");
}

// PATTERNS
#[test]
fn common_centroid_puts_both_centroids_on_one_point() {
    let pattern = Pattern::parse("ABBA/BAAB").unwrap();
    assert_eq!(pattern.centroid('A'), pattern.centroid('B'));
    assert!(pattern.common_centroid());
    assert!(!Pattern::parse("AABB/AABB").unwrap().common_centroid());
}

#[test]
fn unequal_counts_in_both_orders() {
    for text in ["AAAABAAAA", "BBBBABBBB"] {
        let pattern = Pattern::parse(text).unwrap();
        assert_eq!(pattern.centroid('A').unwrap().0, 4.0, "{text}");
        assert_eq!(pattern.centroid('B').unwrap().0, 4.0, "{text}");
        assert!(pattern.common_centroid(), "{text}");
    }
    for text in ["AAAAB", "BAAAA"] {
        assert!(!Pattern::parse(text).unwrap().common_centroid(), "{text}");
    }
}

#[test]
fn interdigitated_row_alternates_as_written() {
    for text in ["ABABA", "BABAB"] {
        let pattern = Pattern::parse(text).unwrap();
        let row = pattern.sequence(0);
        assert_eq!(row, text);
        assert!(row.as_bytes().windows(2).all(|pair| pair[0] != pair[1]), "{text}");
    }
    assert!(Pattern::parse("AB/").is_err());
    assert!(Pattern::parse("AbA").is_err());
}

#[test]
fn tiler_follows_the_pattern_with_a_dummy_at_each_end() {
    let (spec, cell, pins) = case("case_pair");
    let tiled = tile::tile(&spec, &cell, &pins).unwrap();
    // rows of six, sorted bottom to top and left to right
    let mut placed: Vec<(i64, i64, String)> = tiled.drawing.placements.iter().map(|p| (p.y, p.x, p.leaf.clone())).collect();
    placed.sort();
    assert_eq!(placed.len(), 12);
    let rows: Vec<i64> = placed.iter().map(|p| p.0).collect::<std::collections::BTreeSet<_>>().into_iter().collect();
    assert_eq!(rows.len(), 2);

    // the drain strip of each unit lands on its own device's strap
    let drains: Vec<Vec<String>> = rows
        .iter()
        .map(|&y| {
            placed
                .iter()
                .filter(|p| p.0 == y)
                .map(|p| {
                    let strip = pins[&p.2].terminals["d"][0].shifted(p.1, p.0);
                    let stub = tiled.drawing.on(METAL1).find(|s| s.rect.x0 == strip.x0 && s.rect.y0 == strip.y1 - 10).unwrap();
                    stub.net.clone().unwrap()
                })
                .collect()
        })
        .collect();
    assert_eq!(drains[0], ["t", "a", "b", "b", "a", "t"]);
    assert_eq!(drains[1], ["t", "b", "a", "a", "b", "t"]);
}

// RING
#[test]
fn ring_is_closed_around_every_case() {
    for name in ["case_pair", "case_chain"] {
        let (spec, cell, pins) = case(name);
        let tiled = tile::tile(&spec, &cell, &pins).unwrap();
        let center = tiled.ring_inner.grown(180);
        for layer in [ACTIV, METAL1] {
            let shapes: Vec<Rect> = tiled.drawing.on(layer).map(|s| s.rect).collect();
            assert_eq!(ring::first_gap(&shapes, center), None, "{name}");
        }
        let outline = tile::bounds(&tiled.drawing, &pins);
        for placement in &tiled.drawing.placements {
            assert!(tiled.ring_inner.contains(&pins[&placement.leaf].bbox.shifted(placement.x, placement.y)), "{name}");
        }
        assert!(outline.contains(&tiled.ring_inner));
    }
}

#[test]
fn ring_with_one_side_missing_is_refused() {
    let inner = Rect::new(0, 0, 5000, 3000);
    for side in 0..4 {
        let mut drawing = Drawing { name: "case_ring".into(), ..Default::default() };
        let drawn = ring::draw(&mut drawing, inner, morgm::arrays::RingKind::Ptap, "vss");
        let missing = drawn.metal[side];
        drawing.shapes.retain(|s| !(s.layer == METAL1 && s.rect == missing));
        let error = ring::check_closed(&drawing, &drawn).unwrap_err();
        assert!(error.contains("Metal1 is open"), "{error}");
    }
    let mut drawing = Drawing { name: "case_ring".into(), ..Default::default() };
    let drawn = ring::draw(&mut drawing, inner, morgm::arrays::RingKind::Ntap, "t");
    assert!(ring::check_closed(&drawing, &drawn).is_ok());
}

// GDS AND LEF
fn leaves_gds(pins: &BTreeMap<String, Leaf>, path: &Path) {
    let mut library = GdsLibrary::new("leaves");
    for (name, leaf) in pins {
        let mut cell = GdsStruct::new(name.clone());
        let r = leaf.body;
        cell.elems.push(
            GdsBoundary { layer: 1, datatype: 0, xy: GdsPoint::vec(&[(r.x0 as i32, r.y0 as i32), (r.x1 as i32, r.y0 as i32), (r.x1 as i32, r.y1 as i32), (r.x0 as i32, r.y1 as i32), (r.x0 as i32, r.y0 as i32)]), ..Default::default() }.into(),
        );
        library.structs.push(cell);
    }
    library.save(path).unwrap();
}

#[test]
fn gds_reads_back_with_its_cells_and_labels() {
    let (spec, cell, pins) = case("case_pair");
    let tiled = tile::tile(&spec, &cell, &pins).unwrap();
    let folder = scratch("gds_readback");
    leaves_gds(&pins, &folder.join("leaves.gds"));
    gds::write(&tiled.drawing, &folder.join("leaves.gds"), &folder.join("case_pair.gds")).unwrap();

    let library = GdsLibrary::load(folder.join("case_pair.gds")).unwrap();
    let mut names: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
    names.sort();
    assert_eq!(names, ["case_pair", "morgm_pmos_w2_l0p13_ng1"]);
    let top = library.structs.iter().find(|s| s.name == "case_pair").unwrap();
    let mut labels: Vec<String> = top.elems.iter().filter_map(|e| if let GdsElement::GdsTextElem(t) = e { Some(t.string.clone()) } else { None }).collect();
    labels.sort();
    assert_eq!(labels, ["a", "b", "g", "t"]);
    let references = top.elems.iter().filter(|e| matches!(e, GdsElement::GdsStructRef(_))).count();
    assert_eq!(references, 12);
    let again = std::fs::read(folder.join("case_pair.gds")).unwrap();
    gds::write(&tiled.drawing, &folder.join("leaves.gds"), &folder.join("case_pair.gds")).unwrap();
    assert_eq!(again, std::fs::read(folder.join("case_pair.gds")).unwrap(), "two writes differ");
}

#[test]
fn each_lef_pin_lies_on_metal_of_its_own_net() {
    for name in ["case_pair", "case_chain"] {
        let (spec, cell, pins) = case(name);
        let tiled = tile::tile(&spec, &cell, &pins).unwrap();
        let outline = tile::bounds(&tiled.drawing, &pins);
        let text = lef::write(&tiled.drawing, outline, &tiled.ports).unwrap();
        let path = scratch("lef_pins").join(format!("{name}.lef"));
        std::fs::write(&path, text).unwrap();
        let read = lef::read_pins(&path).unwrap();
        assert_eq!(read.len(), cell.ports.len(), "{name}");
        for (pin, layer, rect) in read {
            assert_eq!(layer, "Metal2");
            let under = tiled.drawing.on(METAL2).filter(|s| s.rect.contains(&rect)).collect::<Vec<_>>();
            assert!(!under.is_empty(), "{name}: pin {pin} has no Metal2 under it");
            assert!(under.iter().all(|s| s.net.as_deref() == Some(pin.as_str())), "{name}: pin {pin} lies on another net");
        }
    }
}

// INPUTS THAT MUST FAIL
#[test]
fn missing_pins_file_names_the_file() {
    let error = leaves::read_pins(Path::new("tests/cases/no_such.pins.json")).unwrap_err();
    assert!(error.contains("no_such.pins.json"), "{error}");
}

#[test]
fn garbled_pins_file_names_the_file_and_line() {
    let path = cases().join("garbled.pins.json");
    let error = leaves::read_pins(&path).unwrap_err();
    assert!(error.contains("garbled.pins.json:4:"), "{error}");
}

#[test]
fn unknown_device_names_the_file_and_line() {
    let error = netlist::parse(&cases().join("unknown_device.spice")).unwrap_err();
    assert!(error.contains("unknown_device.spice:3:"), "{error}");
    assert!(error.contains("unknown device nokit_nmos"), "{error}");
}

#[test]
fn m_on_an_instance_is_refused() {
    let text = ".subckt c a b\nXM1 a b b b sg13_lv_nmos w=2u l=0.13u m=2\n.ends c\n";
    let error = netlist::parse_text(text, "case.spice").unwrap_err();
    assert!(error.starts_with("case.spice:2:"), "{error}");
}

// RPPD AGAINST THE KIT'S SHEET AND HEAD RESISTANCE
#[test]
fn rppd_segment_matches_the_hand_calculation() {
    let (_, cell, _) = case("case_chain");
    let segment = &cell.instances[0];
    assert_eq!(segment.params["l"], "0.6u");
    assert_eq!(segment.params["w"], "1u");
    // 260 ohm/sq over 0.6 um / (1 + 0.012) um, and 35 ohm um at each of two heads
    let hand = 260.0 * 0.6 / 1.012 + 2.0 * 35.0 / 1.0;
    assert!((hand - 224.150_f64).abs() < 0.01);
    let written = morgm::device::rppd_ohm(segment.microns("w").unwrap(), segment.microns("l").unwrap());
    assert!((written - hand).abs() < 0.01, "{written}");
    assert!((4.0 * written - 896.6).abs() < 896.6 * 0.01);
    assert_eq!(cell.instances.len(), 4);
}

// MATCHING
#[test]
fn the_four_row_pattern_puts_the_first_device_in_the_outer_rows_in_either_order() {
    for (name, outer, inner) in [("case_quad", "a", "b"), ("case_quad_swapped", "b", "a")] {
        let (spec, cell, pins) = case(name);
        assert_eq!(spec.pattern(&[4, 4]).unwrap(), Pattern::parse("AA/BB/BB/AA").unwrap());
        let tiled = tile::tile(&spec, &cell, &pins).unwrap();
        let mut rows: BTreeMap<i64, Vec<String>> = BTreeMap::new();
        for placement in tiled.drawing.placements.iter().filter(|p| p.nets.iter().any(|net| net != "t")) {
            rows.entry(placement.y).or_default().push(placement.nets[0].clone());
        }
        let order: Vec<String> = rows.values().map(|units| units.join(",")).collect();
        let (o, i) = (format!("{outer},{outer}"), format!("{inner},{inner}"));
        assert_eq!(order, [o.clone(), i.clone(), i, o], "{name}");
    }
    let quad = spec("[[cell]]\nname = \"q\"\ndevices = [\"M2\", \"M3\"]\npattern = \"quad\"\nring = { kind = \"ntap\", net = \"t\" }\n");
    for counts in [[4, 2], [2, 4], [3, 3]] {
        assert!(quad.pattern(&counts).unwrap_err().contains("four-row pattern"), "{counts:?}");
    }
}

#[test]
fn every_centred_array_keeps_its_devices_on_one_centroid() {
    for name in ["case_pair", "case_quad", "case_quad_swapped", "case_centre"] {
        let (spec, cell, pins) = case(name);
        let tiled = tile::tile(&spec, &cell, &pins).unwrap();
        let centroids = common::drawn_centroids(&tiled.drawing, &pins);
        assert_eq!(centroids.len(), 2, "{name}: {centroids:?}");
        let points: Vec<&(f64, f64)> = centroids.values().collect();
        let (dx, dy) = ((points[0].0 - points[1].0).abs(), (points[0].1 - points[1].1).abs());
        println!("{name}: {centroids:?}");
        assert!(dx <= 10.0 && dy <= 10.0, "{name}: centroids {dx} nm and {dy} nm apart");
    }
    let (spec, _, _) = case("case_centre");
    assert_eq!(spec.pattern(&[8, 1]).unwrap(), Pattern::parse("AAA/ABA/AAA").unwrap());
}

// The tiler's own refusal, on centroids a grid step apart and just past it, in both orders.
#[test]
fn centroids_just_past_a_grid_step_apart_are_refused() {
    let (a, b) = ("A".to_string(), "B".to_string());
    assert!(tile::centroids_agree("c", &[(&a, 1000.0, 2000.0), (&b, 1010.0, 2000.0)]).is_ok());
    assert!(tile::centroids_agree("c", &[(&b, 1010.0, 2000.0), (&a, 1000.0, 2000.0)]).is_ok());
    for points in [[(&a, 1000.0, 2000.0), (&b, 1011.0, 2000.0)], [(&b, 1000.0, 2011.0), (&a, 1000.0, 2000.0)]] {
        let error = tile::centroids_agree("c", &points).unwrap_err();
        assert!(error.starts_with("c: the centroid of"), "{error}");
    }
}

// A Metal2 strap of a net that must stay off the well is refused 5 nm inside the well's edge and
// passes on the edge; a via pad and another net's strap pass inside.
#[test]
fn a_metal2_strap_over_the_well_is_refused_just_inside_its_edge() {
    let nets = vec!["x".to_string(), "out".to_string()];
    let drawn = |strap: Rect, net: &str| {
        let mut drawing = Drawing { name: "case".into(), ..Default::default() };
        drawing.add(NWELL, Rect::new(0, 0, 10_000, 10_000), Some("t"));
        drawing.add(METAL2, strap, Some(net));
        drawing
    };
    let inside = drawn(Rect::new(2000, 9995, 8000, 10_285), "x");
    let error = tile::well_straps(&inside, &nets).unwrap_err();
    assert!(error.contains("a Metal2 strap of x") && error.contains("n-well of t"), "{error}");
    assert!(tile::well_straps(&drawn(Rect::new(2000, 10_000, 8000, 10_290), "x"), &nets).is_ok());
    assert!(tile::well_straps(&drawn(Rect::new(-8000, 5000, 5, 5290), "out"), &nets).is_err());
    assert!(tile::well_straps(&drawn(Rect::new(-8000, 5000, 0, 5290), "out"), &nets).is_ok());
    assert!(tile::well_straps(&drawn(Rect::new(2000, 5000, 2500, 5290), "x"), &nets).is_ok(), "a via pad");
    assert!(tile::well_straps(&drawn(Rect::new(2000, 5000, 8000, 5290), "t"), &nets).is_ok());
}

// In an array whose signal nets are on Metal3, those nets and the others leave the ring on
// opposite sides, and no Metal2 strap of a Metal3 net lies over the well.
#[test]
fn metal3_nets_leave_the_ring_on_their_side_and_the_others_on_the_other() {
    let (spec, cell, pins) = case("case_quad");
    let tiled = tile::tile(&spec, &cell, &pins).unwrap();
    let well = tiled.drawing.on(NWELL).next().unwrap().rect;
    for net in ["a", "b", "g"] {
        let port = tiled.ports[net];
        assert!(port.x1 < well.x0, "{net} leaves west of the well: {port:?}");
        assert_eq!(tiled.port_layer(net), METAL3);
    }
    let riser = tiled.ports["t"];
    assert!(riser.x0 > well.x1, "t leaves east of the well: {riser:?}");
    assert!(tile::well_straps(&tiled.drawing, &spec.metal3).is_ok());
}
