use morgm::limits::{self, Corner};
use morgm::node_cap::*;
use std::collections::BTreeMap;
use std::path::PathBuf;
mod common;

use common::{cases, root, scratch};

fn case(name: &str) -> PathBuf {
    cases().join("node_cap").join(name)
}

fn read(name: &str) -> String {
    std::fs::read_to_string(case(name)).unwrap()
}

fn corner(name: &str) -> Corner {
    let corners = limits::read_corners(&root().join("signoff/tia.limits.toml")).unwrap();
    corners.into_iter().find(|corner| corner.name == name).unwrap()
}

fn levels(list: &[(&str, f64)]) -> BTreeMap<String, f64> {
    list.iter().map(|(net, volts)| (net.to_string(), *volts)).collect()
}

fn assert_fails<T: std::fmt::Debug>(result: Result<T, String>, words: &[&str]) {
    let error = result.expect_err("should fail");
    for word in words {
        assert!(error.contains(word), "'{error}' should name {word}");
    }
}

/// Measures one port of a case's cell in a folder of the calling test's own.
fn measure_port(netlist: &str, cell: &str, bias: &[(&str, f64)], node: &str, test: &str) -> f64 {
    let text = read(netlist);
    let ports = ports(&text, cell, netlist).unwrap();
    let deck = deck(&text, cell, &ports, &levels(bias), node, &corner("slow"), 1e6).unwrap();
    let value = measure(&deck, &scratch(&format!("node_cap/{test}"))).unwrap();
    println!("{node} of {cell}: {value} fF");
    value
}

// PORTS

#[test]
fn ports_of_a_continued_subckt_line() {
    assert_eq!(ports(&read("two_caps.spice"), "two_caps", "two_caps.spice").unwrap(), ["a", "b", "vss"]);
    let text = ".SUBCKT cell in\n* pins\n+ out vdd w=1u\nR1 in out 1k\n.ENDS\n";
    assert_eq!(ports(text, "cell", "cell.spice").unwrap(), ["in", "out", "vdd"]);
    assert_fails(ports(text, "other", "cell.spice"), &["cell.spice", "other"]);
}

// HAND CALCULATIONS ON IDEAL CAPACITORS

#[test]
fn node_with_two_capacitors_reads_their_sum() {
    // 10 fF to b, held by its source, and 5 fF to ground
    let value = measure_port("two_caps.spice", "two_caps", &[("a", 0.6), ("b", 0.31), ("vss", 0.0)], "a", "sum");
    assert!((value - 15.0).abs() <= 0.15, "{value} fF against 15 fF");
}

#[test]
fn other_port_reads_the_shared_capacitor() {
    let value = measure_port("two_caps.spice", "two_caps", &[("a", 0.6), ("b", 0.31), ("vss", 0.0)], "b", "shared");
    assert!((value - 10.0).abs() <= 0.10, "{value} fF against 10 fF");
}

// KIT MODELS

#[test]
fn gate_of_a_kit_nmos_at_the_slow_corner() {
    let value = measure_port("nmos.spice", "nmos_unit", &[("d", 0.31), ("g", 0.6), ("s", 0.0), ("b", 0.0)], "g", "nmos_gate");
    assert!((1.0..=5.0).contains(&value), "{value} fF outside 1 to 5 fF");
}

// FAILURES

#[test]
fn garbled_or_missing_figure_fails_naming_the_log() {
    assert_fails(capacitance_ff(&read("garbled_log.txt"), "garbled_log.txt"), &["garbled_log.txt", PRINTED, "1.5e+0x1"]);
    assert_fails(capacitance_ff(&read("missing_log.txt"), "missing_log.txt"), &["missing_log.txt", PRINTED]);
    assert_fails(capacitance_ff("cap_ff = nan\n", "nan.log"), &["nan.log", "nan"]);
    assert_fails(capacitance_ff("cap_ff = -1.0e+00\n", "negative.log"), &["negative.log", "negative"]);
    assert_eq!(capacitance_ff("cap_ff = 1.500000e+01\n", "good.log").unwrap(), 15.0);
}

#[test]
fn missing_bias_or_foreign_node_fails_naming_it() {
    let text = read("two_caps.spice");
    let ports = ports(&text, "two_caps", "two_caps.spice").unwrap();
    let slow = corner("slow");
    assert_fails(deck(&text, "two_caps", &ports, &levels(&[("a", 0.6), ("b", 0.31)]), "a", &slow, 1e6), &["vss"]);
    assert_fails(deck(&text, "two_caps", &ports, &levels(&[("a", 0.6), ("b", 0.31), ("vss", 0.0)]), "x", &slow, 1e6), &["x", "not a port"]);
    assert_fails(deck(&text, "two_caps", &ports, &levels(&[("a", 0.6), ("b", 0.31), ("vss", 0.0), ("c", 1.0)]), "a", &slow, 1e6), &["c", "not a port"]);
}
