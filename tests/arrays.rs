use gds21::*;
use std::path::Path;
use std::process::Command;
mod common;

use common::{cases, klayout, root, scratch};

fn morgm(args: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_morgm")).current_dir(root()).args(args).output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr))
}

fn leaf_references(path: &Path, cell: &str) -> Vec<String> {
    let library = GdsLibrary::load(path).unwrap();
    let top = library.structs.iter().find(|s| s.name == cell).unwrap();
    top.elems.iter().filter_map(|e| if let GdsElement::GdsStructRef(r) = e { Some(r.name.clone()) } else { None }).collect()
}

fn lef_size(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap().lines().find(|line| line.trim_start().starts_with("SIZE")).unwrap().trim().to_string()
}

/// Netlists, leaves and tiles of tia_input and tia_pair from a design file, into `folder`.
fn build(design: &Path, folder: &Path) {
    let text = |path: &Path| path.display().to_string();
    let layout = folder.join("layout");
    let (ok, said) = morgm(&["netlist", "--design", &text(design), "--pass", &text(folder)]);
    assert!(ok, "{said}");
    let (ok, said) = morgm(&["leaves", "--pass", &text(folder)]);
    assert!(ok, "{said}");
    let (ok, said) = klayout("layout/leaves.py", &[("leaves", text(&layout.join("leaves.json"))), ("gds", text(&layout.join("leaves.gds"))), ("pins", text(&layout.join("leaves.pins.json")))]);
    assert!(ok, "{said}");
    for cell in ["tia_input", "tia_pair"] {
        let (ok, said) = morgm(&["tile", cell, "--pass", &text(folder)]);
        assert!(ok, "{said}");
    }
}

// M1's count of units and the pair's unit width, changed in the design file alone, reach the GDS
// and the LEF.
#[test]
fn a_size_changed_in_the_design_reaches_the_gds_and_lef() {
    let committed = root().join("design/pass1/design.toml");
    let text = std::fs::read_to_string(&committed).unwrap();
    let value = |key: &str| -> f64 { text.lines().find_map(|line| line.strip_prefix(&format!("{key} = "))).unwrap().parse().unwrap() };
    let (m1_units, pair_unit) = (value("m1_units") as usize, value("pair_unit_um"));
    let other_pair = if pair_unit == 12.0 { 16.0 } else { 12.0 };
    let changed = scratch("arrays_changed");
    let edited = text.replace(&format!("\nm1_units = {m1_units}\n"), &format!("\nm1_units = {}\n", m1_units + 2)).replace(&format!("\npair_unit_um = {pair_unit:.1}\n"), &format!("\npair_unit_um = {other_pair:.1}\n"));
    assert_ne!(edited, text);
    std::fs::write(changed.join("design.toml"), edited).unwrap();
    let original = scratch("arrays_original");
    build(&committed, &original);
    build(&changed.join("design.toml"), &changed);

    let units = |folder: &Path| leaf_references(&folder.join("gds/tia_input.gds"), "tia_input");
    assert_eq!(units(&original).len(), m1_units + 2);
    assert_eq!(units(&changed).len(), m1_units + 4);
    let pair = leaf_references(&changed.join("gds/tia_pair.gds"), "tia_pair");
    let leaf = format!("morgm_pmos_w{other_pair}_l0p13_ng{}", other_pair as u32 / 2);
    assert_eq!(pair.iter().filter(|name| **name == leaf).count(), 8, "{pair:?}");
    for cell in ["tia_input", "tia_pair"] {
        let lef = |folder: &Path| lef_size(&folder.join(format!("lef/{cell}.lef")));
        assert_ne!(lef(&original), lef(&changed), "{cell}");
    }
}

#[test]
fn a_missing_or_garbled_netlist_given_to_the_tiler_fails_with_its_name() {
    let (ok, said) = morgm(&["tile", "tia_input", "--pass", "tests/cases/no_such_folder"]);
    assert!(!ok && said.contains("no_such_folder/netlist/tia_core.spice"), "{said}");
    let (ok, said) = morgm(&["tile", "tia_input", "--pass", &cases().join("tiler/garbled").display().to_string()]);
    assert!(!ok && said.contains("garbled/netlist/tia_core.spice:4:"), "{said}");
    let (ok, said) = morgm(&["tile", "tia_nothing", "--pass", &scratch("tile_nothing").display().to_string()]);
    assert!(!ok && said.contains("no cell tia_nothing"), "{said}");
}

#[test]
fn the_capacitance_table_fails_on_a_missing_extraction_with_its_name() {
    let (ok, said) = morgm(&["caps", "--design", "design/design.toml", "--netlists", "netlist", "--extracted", "tests/cases/no_such_extraction", "--runs", &scratch("caps_missing").display().to_string()]);
    assert!(!ok && said.contains("no_such_extraction/tia_input.spice"), "{said}");
    let (ok, said) = morgm(&["caps", "--design", "design/design.toml", "--netlists", "netlist", "--corner", "nocorner"]);
    assert!(!ok && said.contains("no corner nocorner"), "{said}");
}
