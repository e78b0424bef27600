// Pass 2's reading of the estimate: tied to its netlist, every net present, each array's part
// scaled by its drawn length, and the final layout held to what was read.
use morgm::parasitics::{self, File, NetEntry};
use morgm::sizing::{self, Drawn};
use std::collections::BTreeMap;
use std::path::PathBuf;
mod common;

use common::{root, scratch};

const NETLIST: &str = ".subckt tia_core in out vdd vss vb iref\nXM1_1 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2\nXRF_1 out in vss rppd w=1u l=2.55u\n.ends\n";

fn entry(to: &[(&str, f64)]) -> NetEntry {
    NetEntry { total_ff: to.iter().map(|(_, ff)| ff).sum(), to: to.iter().map(|(net, ff)| (net.to_string(), *ff)).collect() }
}

/// A small estimate of NETLIST: in and x couple inside tia_input and along the routing.
fn estimate(digest: &str) -> File {
    let mut nets = BTreeMap::new();
    for (net, to) in [
        ("in", vec![("vss", 6.0), ("x", 1.0), ("out", 0.5)]),
        ("x", vec![("vss", 4.0), ("in", 1.0)]),
        ("out", vec![("vss", 3.0), ("in", 0.5)]),
        ("vss", vec![("in", 6.0), ("x", 4.0), ("out", 3.0)]),
        ("vdd", vec![]),
        ("vb", vec![]),
        ("iref", vec![]),
    ] {
        nets.insert(net.to_string(), entry(&to));
    }
    let mut input = BTreeMap::new();
    input.insert("in".to_string(), entry(&[("vss", 4.0), ("x", 1.0)]));
    input.insert("x".to_string(), entry(&[("vss", 2.0), ("in", 1.0)]));
    input.insert("vss".to_string(), entry(&[("in", 4.0), ("x", 2.0)]));
    let mut arrays = BTreeMap::new();
    arrays.insert("tia_input".to_string(), input);
    File {
        generator: "the test".into(),
        cell: "tia_core".into(),
        netlist: "pass2.spice".into(),
        digest: digest.into(),
        values: "none".into(),
        substrate: "vss".into(),
        sum_ff: 14.5,
        nets,
        arrays,
    }
}

const ARRAYS: &str = "[[cell]]\nname = \"tia_input\"\ndevices = [\"M1\"]\npattern = \"row\"\nring = { kind = \"ptap\", net = \"vss\" }\n";

/// Writes the netlist, the arrays file and an estimate into a folder of the test's own.
fn inputs(test: &str, file: &File) -> (PathBuf, PathBuf, PathBuf) {
    let folder = scratch(test);
    let (netlist, arrays, json) = (folder.join("pass2.spice"), folder.join("arrays.toml"), folder.join("estimate.json"));
    std::fs::write(&netlist, NETLIST).unwrap();
    std::fs::write(&arrays, ARRAYS).unwrap();
    std::fs::write(&json, serde_json::to_string_pretty(file).unwrap()).unwrap();
    (json, netlist, arrays)
}

#[test]
fn an_estimate_of_its_netlist_is_read_in_parts() {
    let digest = parasitics::digest(NETLIST.as_bytes());
    let (json, netlist, arrays) = inputs("pass2_read", &estimate(&digest));
    let drawn = Drawn::read(&json, &netlist, &arrays).unwrap();
    assert_eq!(drawn.parts.len(), 2);
    let input = drawn.parts.iter().find(|part| part.array.as_deref() == Some("tia_input")).unwrap();
    assert_eq!(input.length, 4.0, "one M1 unit of 4 um");
    let rest = drawn.parts.iter().find(|part| part.array.is_none()).unwrap();
    // the routing keeps what the array alone does not hold
    assert_eq!(rest.couplings[&("in".to_string(), "vss".to_string())], 2.0);
    assert_eq!(rest.couplings[&("in".to_string(), "x".to_string())], 0.0);
    assert_eq!(rest.couplings[&("out".to_string(), "vss".to_string())], 3.0);
}

#[test]
fn a_missing_garbled_partial_or_foreign_estimate_fails_with_its_name() {
    let digest = parasitics::digest(NETLIST.as_bytes());
    let (json, netlist, arrays) = inputs("pass2_faults", &estimate(&digest));
    let error = Drawn::read(&json.with_file_name("no_such.json"), &netlist, &arrays).unwrap_err();
    assert!(error.contains("no_such.json"), "{error}");

    let garbled = json.with_file_name("garbled.json");
    std::fs::write(&garbled, "{\"generator\": ").unwrap();
    let error = Drawn::read(&garbled, &netlist, &arrays).unwrap_err();
    assert!(error.contains("garbled.json"), "{error}");

    let mut partial = estimate(&digest);
    partial.nets.remove("x");
    let (json, netlist, arrays) = inputs("pass2_partial", &partial);
    let error = Drawn::read(&json, &netlist, &arrays).unwrap_err();
    assert!(error.contains("lacks the net x"), "{error}");

    let (json, netlist, arrays) = inputs("pass2_foreign", &estimate("fnv1a64:0123456789abcdef"));
    let error = Drawn::read(&json, &netlist, &arrays).unwrap_err();
    assert!(error.contains("fnv1a64:0123456789abcdef") && error.contains("pass2.spice"), "{error}");

    let mut no_array = estimate(&digest);
    no_array.arrays.clear();
    let (json, netlist, arrays) = inputs("pass2_no_array", &no_array);
    let error = Drawn::read(&json, &netlist, &arrays).unwrap_err();
    assert!(error.contains("no part for the array tia_input"), "{error}");
}

#[test]
fn pass_2_without_its_estimate_stops_and_writes_no_design() {
    let folder = scratch("pass2_command");
    let out = folder.join("tia.toml");
    let _ = std::fs::remove_file(&out);
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_morgm"))
        .current_dir(root())
        .args(["size", "--estimate", &folder.join("no_such.json").display().to_string(), "--tables", "tables/gmid/extracted", "--out", &out.display().to_string()])
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("no_such.json"), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(!out.exists(), "pass 2 fell back and wrote a design");
}

#[test]
fn the_final_estimate_just_inside_and_just_past_ten_percent() {
    let digest = parasitics::digest(NETLIST.as_bytes());
    let mut read = BTreeMap::new();
    read.insert("in".to_string(), 10.0);
    read.insert("x".to_string(), 20.0);
    for (in_ff, x_ff, passes) in [(10.99, 18.01, true), (11.01, 20.0, false), (10.0, 17.99, false), (9.01, 21.99, true)] {
        let mut fresh = estimate(&digest);
        fresh.nets.get_mut("in").unwrap().total_ff = in_ff;
        fresh.nets.get_mut("x").unwrap().total_ff = x_ff;
        let result = sizing::check_drawn(&read, &fresh, &["in", "x"]);
        assert_eq!(result.is_ok(), passes, "in {in_ff} fF, x {x_ff} fF: {result:?}");
    }
    let error = sizing::check_drawn(&read, &estimate(&digest), &["t"]).unwrap_err();
    assert!(error.contains("no wiring on t"), "{error}");
}

#[test]
fn array_lengths_count_the_units_of_each_arrays_devices() {
    let mut devices = BTreeMap::new();
    devices.insert("tia_input".to_string(), vec!["M1".to_string()]);
    devices.insert("tia_pair".to_string(), vec!["M2".to_string(), "M3".to_string()]);
    let lengths = sizing::array_lengths([("M1", 4.0), ("M1", 4.0), ("M2", 16.0), ("M3", 16.0), ("RF", 1.0)].into_iter(), &devices);
    assert_eq!(lengths["tia_input"], 8.0);
    assert_eq!(lengths["tia_pair"], 32.0);
    assert_eq!(lengths.len(), 2, "a unit of no array counts nowhere");
    let _ = root();
}
