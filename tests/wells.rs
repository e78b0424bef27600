use morgm::arrays;
use morgm::leaves::{self, LeafList};
use morgm::netlist;
use morgm::wells::{self, Table};
use morgm::{gds, tile};
use std::process::Command;
mod common;

use common::{draw_leaves, root, scratch};

/// The merged NWell pieces of a cell, (area, perimeter) in um, as tests/well_measure.py prints them.
fn measured(gds: &std::path::Path, cell: &str) -> Result<Vec<(f64, f64)>, String> {
    let output = Command::new("python3").current_dir(root()).arg("tests/well_measure.py").arg(gds).arg(cell).output().expect("python3 must be on PATH");
    let said = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    if !output.status.success() {
        return Err(said);
    }
    let number = |line: &str, key: &str| -> f64 { line.split(&format!("{key} = ")).nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap() };
    Ok(said.lines().filter(|line| line.starts_with("well ")).map(|line| (number(line, "area_um2"), number(line, "perimeter_um"))).collect())
}

fn core() -> netlist::Subcircuit {
    netlist::parse(&root().join("netlist/tia_core.spice")).unwrap().remove(0)
}

// The tiler's own well figures against KLayout's measurement of the GDS it wrote, for the
// arrays of the committed core with an ntap ring: the pair's well on t, MR's on nd and the
// tail's on vdd. The pair and the tail also keep their devices on one centroid as drawn.
#[test]
fn well_report_matches_klayout_on_the_same_gds() {
    let folder = scratch("wells");
    let file = arrays::read(&root().join("layout/arrays.toml")).unwrap();
    let names = ["tia_pair", "tia_replica", "tia_tail"];
    let specs: Vec<_> = file.cell.iter().filter(|cell| names.contains(&cell.name.as_str())).collect();
    assert_eq!(specs.len(), 3);
    let core = core();
    let cells: Vec<_> = specs.iter().map(|spec| spec.netlist(&core).unwrap()).collect();

    let list = LeafList { leaves: leaves::requests(&cells) };
    draw_leaves(&folder, &serde_json::to_string(&list).unwrap());
    let pins = leaves::read_pins(&folder.join("leaves.pins.json")).unwrap();

    for (spec, cell) in specs.iter().zip(&cells) {
        let tiled = tile::tile(spec, cell, &pins).unwrap();
        if spec.pattern.centred() {
            // the centroid of each device of the pair, and of M4 against MREF, as drawn
            let centroids = common::drawn_centroids(&tiled.drawing, &pins);
            let points: Vec<(f64, f64)> = centroids.values().copied().collect();
            println!("{}: centroids {centroids:?}", spec.name);
            assert_eq!(points.len(), 2, "{}", spec.name);
            assert!((points[0].0 - points[1].0).abs() <= 10.0 && (points[0].1 - points[1].1).abs() <= 10.0, "{}: {points:?}", spec.name);
        }
        assert!(tile::well_straps(&tiled.drawing, &spec.metal3).is_ok(), "{}", spec.name);
        let path = folder.join(format!("{}.gds", spec.name));
        gds::write(&tiled.drawing, &folder.join("leaves.gds"), &path).unwrap();
        let report = tile::wells(&tiled.drawing);
        assert_eq!(report.len(), 1, "{}: {report:?}", spec.name);
        assert_eq!(report[0].net, spec.ring.net);
        let pieces = measured(&path, &spec.name).unwrap();
        println!("{}: tiler {:.4} um2 {:.4} um, KLayout {pieces:?}", spec.name, report[0].area_um2, report[0].perimeter_um);
        assert_eq!(pieces.len(), 1, "{}: the leaves' wells must merge into the ring's", spec.name);
        let (area, perimeter) = pieces[0];
        assert!((report[0].area_um2 - area).abs() <= 1e-6 * area, "{}: area {} against {area}", spec.name, report[0].area_um2);
        assert!((report[0].perimeter_um - perimeter).abs() <= 1e-6 * perimeter, "{}: perimeter {} against {perimeter}", spec.name, report[0].perimeter_um);
    }
}

#[test]
fn well_measurement_of_a_missing_garbled_or_wellless_gds_fails() {
    assert!(measured(&root().join("tests/cases/nothing.gds"), "tia_pair").unwrap_err().contains("nothing.gds"));
    assert!(measured(&root().join("tests/cases/wells/garbled_stream.txt"), "tia_pair").unwrap_err().contains("garbled_stream.txt"));
    let folder = scratch("wells_none");
    let file = arrays::read(&root().join("layout/arrays.toml")).unwrap();
    let spec = file.cell.iter().find(|cell| cell.name == "tia_feedback").unwrap();
    let cell = spec.netlist(&core()).unwrap();
    let list = LeafList { leaves: leaves::requests(std::slice::from_ref(&cell)) };
    draw_leaves(&folder, &serde_json::to_string(&list).unwrap());
    let tiled = tile::tile(spec, &cell, &leaves::read_pins(&folder.join("leaves.pins.json")).unwrap()).unwrap();
    assert!(tile::wells(&tiled.drawing).is_empty());
    let path = folder.join("tia_feedback.gds");
    gds::write(&tiled.drawing, &folder.join("leaves.gds"), &path).unwrap();
    assert!(measured(&path, "tia_feedback").unwrap_err().contains("no NWell"));
}

// THE WELL TABLE THAT SIZING READS
#[test]
fn the_well_table_reads_back_and_refuses_garbled_rows() {
    let table = Table::read(&root().join("tables/wells.csv")).unwrap();
    let pair = table.find(16.0, 1, "t").unwrap();
    assert!(pair.area_um2 > 0.0 && pair.perimeter_um > 0.0);
    assert!(table.find(16.0, 2, "t").unwrap_err().contains("2 units of MR"));
    assert!(table.find(14.0, 1, "t").is_err());
    assert_eq!(Table::parse(&table.write("case"), "again").unwrap(), table);

    assert!(Table::read(&root().join("tests/cases/wells/no_such.csv")).unwrap_err().contains("no_such.csv"));
    let header = "pair_unit_um,mr_units,net,area_um2,perimeter_um\n";
    for (text, says) in [
        ("8,1,t,303.1,71.3\n", "the first line"),
        (header, "no wells"),
        (&format!("{header}8,1,t,303.1\n") as &str, "case:2:"),
        (&format!("{header}8,1,t,abc,71.3\n"), "case:2:"),
        (&format!("{header}8,1,,303.1,71.3\n"), "case:2:"),
        (&format!("{header}8,1,t,-303.1,71.3\n"), "case:2:"),
    ] {
        let error = Table::parse(text, "case").unwrap_err();
        assert!(error.contains(says), "{text:?}: {error}");
    }
}

// Just inside and just past the tolerance, with the drawn well larger and smaller.
#[test]
fn drawn_wells_are_held_to_the_ones_sizing_used() {
    let used = vec![("t".to_string(), 400.0, 80.0), ("nd".to_string(), 70.0, 35.0)];
    let drawn = |area: f64, perimeter: f64| vec![("vdd".to_string(), 900.0, 120.0), ("t".to_string(), area, perimeter), ("nd".to_string(), 70.0, 35.0)];
    let step = wells::TOLERANCE * 0.999;
    let past = wells::TOLERANCE * 1.001;
    assert!(wells::compare(&drawn(400.0 * (1.0 + step), 80.0), &used).is_ok());
    assert!(wells::compare(&drawn(400.0 * (1.0 - step), 80.0 * (1.0 + step)), &used).is_ok());
    for (area, perimeter) in [(400.0 * (1.0 + past), 80.0), (400.0 * (1.0 - past), 80.0), (400.0, 80.0 * (1.0 + past)), (400.0, 80.0 * (1.0 - past))] {
        let error = wells::compare(&drawn(area, perimeter), &used).unwrap_err();
        assert!(error.contains("the well on t"), "{error}");
    }
    let error = wells::compare(&[("t".to_string(), 400.0, 80.0)], &used).unwrap_err();
    assert!(error.contains("no drawn well on nd"), "{error}");
}
