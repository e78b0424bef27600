use morgm::arrays;
use morgm::leaves::{self, LeafList};
use morgm::netlist;
use morgm::{gds, tile};
use std::process::Command;
mod common;

use common::{klayout, root, scratch};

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

// The tiler's own well figures against KLayout's measurement of the GDS it wrote, for the two
// arrays with an ntap ring: the pair's well on t and the tail's on vdd.
#[test]
fn well_report_matches_klayout_on_the_same_gds() {
    let folder = scratch("wells");
    let file = arrays::read(&root().join("layout/arrays.toml")).unwrap();
    let names = ["tia_pair", "tia_tail"];
    let specs: Vec<_> = file.cell.iter().filter(|cell| names.contains(&cell.name.as_str())).collect();
    let cells: Vec<_> = specs.iter().map(|spec| netlist::parse_text(&netlist::write_cell(spec, "layout/arrays.toml").unwrap(), &spec.name).unwrap().remove(0)).collect();

    let list = LeafList { leaves: leaves::requests(&cells) };
    std::fs::write(folder.join("leaves.json"), serde_json::to_string(&list).unwrap()).unwrap();
    let (ok, log) = klayout(
        "layout/leaves.py",
        &[
            ("leaves", folder.join("leaves.json").display().to_string()),
            ("gds", folder.join("leaves.gds").display().to_string()),
            ("pins", folder.join("leaves.pins.json").display().to_string()),
        ],
    );
    assert!(ok, "{log}");
    let pins = leaves::read_pins(&folder.join("leaves.pins.json")).unwrap();

    for (spec, cell) in specs.iter().zip(&cells) {
        let tiled = tile::tile(spec, cell, &pins).unwrap();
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
fn well_measurement_of_a_missing_or_wellless_gds_fails() {
    assert!(measured(&root().join("tests/cases/nothing.gds"), "tia_pair").unwrap_err().contains("nothing.gds"));
    let folder = scratch("wells_none");
    let file = arrays::read(&root().join("layout/arrays.toml")).unwrap();
    let spec = file.cell.iter().find(|cell| cell.name == "tia_feedback").unwrap();
    let cell = netlist::parse_text(&netlist::write_cell(spec, "layout/arrays.toml").unwrap(), "tia_feedback").unwrap().remove(0);
    let list = LeafList { leaves: leaves::requests(std::slice::from_ref(&cell)) };
    std::fs::write(folder.join("leaves.json"), serde_json::to_string(&list).unwrap()).unwrap();
    let vars = [("leaves", folder.join("leaves.json")), ("gds", folder.join("leaves.gds")), ("pins", folder.join("leaves.pins.json"))];
    let (ok, log) = klayout("layout/leaves.py", &vars.map(|(key, path)| (key, path.display().to_string())));
    assert!(ok, "{log}");
    let tiled = tile::tile(spec, &cell, &leaves::read_pins(&folder.join("leaves.pins.json")).unwrap()).unwrap();
    assert!(tile::wells(&tiled.drawing).is_empty());
    let path = folder.join("tia_feedback.gds");
    gds::write(&tiled.drawing, &folder.join("leaves.gds"), &path).unwrap();
    assert!(measured(&path, "tia_feedback").unwrap_err().contains("no NWell"));
}
