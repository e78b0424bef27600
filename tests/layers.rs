use std::path::Path;

/// The first path segment of every item that a `use crate::` line names.
fn imported(line: &str) -> Vec<String> {
    let Some(rest) = line.trim().strip_prefix("use crate::") else { return Vec::new() };
    let rest = rest.trim_end_matches(';');
    let items: Vec<&str> = if let Some(group) = rest.strip_prefix('{') { group.trim_end_matches('}').split(',').collect() } else { vec![rest] };
    items.iter().map(|item| item.trim().split("::").next().unwrap_or("").trim_matches(|c| c == '{' || c == '}').to_string()).collect()
}

// The netlister, the device, bench and table modules and the layout modules sit below the
// circuits, so none of them may name the TIA, the bandgap, sizing or the schematic decks.
#[test]
fn lower_modules_import_no_circuit_module() {
    let lower = ["netlist", "device", "bench", "tia_bench", "response", "gmid", "raw", "ngspice", "limits", "leaves", "tile", "arrays", "ring", "pattern", "wells", "node_cap", "gds", "lef", "geometry"];
    let circuits = ["tia", "bandgap", "sizing", "schematic"];
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    for module in lower {
        let text = std::fs::read_to_string(root.join(format!("{module}.rs"))).unwrap();
        for circuit in circuits {
            assert!(!text.contains(&format!("crate::{circuit}::")), "src/{module}.rs names crate::{circuit}");
            for line in text.lines() {
                assert!(!imported(line).iter().any(|name| name == circuit), "src/{module}.rs imports {circuit}: {line}");
            }
        }
    }
}

#[test]
fn the_import_reader_finds_grouped_and_single_items() {
    assert_eq!(imported("use crate::tia::{self, Sizes};"), ["tia"]);
    assert_eq!(imported("use crate::{bench, tia};"), ["bench", "tia"]);
    assert_eq!(imported("use crate::netlist::{self, Circuit, Group, Unit};"), ["netlist"]);
    assert!(imported("use std::path::Path;").is_empty());
}
