// Pass 2's reading of the estimate: tied to its netlist, every net present, each array's part
// scaled by its drawn length, and the final layout held to what was read.
use morgm::parasitics::{self, Branch, File, NetEntry, NetResistance};
use morgm::sizing::{self, Drawn};
use std::collections::BTreeMap;
use std::path::PathBuf;
mod common;

use common::{root, scratch};

const NETLIST: &str = ".subckt tia_core in out vdd vss vb iref\nXM1_1 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2\nXRF_1 out in vss rppd w=1u l=2.55u\n.ends\n";

fn entry(to: &[(&str, f64)]) -> NetEntry {
    NetEntry { total_ff: to.iter().map(|(_, ff)| ff).sum(), to: to.iter().map(|(net, ff)| (net.to_string(), *ff)).collect() }
}

fn branch(device: &str, terminal: &str, stub_ohm: f64, strap_ohm: f64) -> Branch {
    Branch { device: device.into(), terminal: terminal.into(), array: "tia_input".into(), units: 1, length_um: 4.0, stub_ohm, strap_ohm }
}

/// The wiring resistance of every net that M1 and RF touch, all inside tia_input.
fn resistance() -> BTreeMap<String, NetResistance> {
    let tree = |port: bool, branches: Vec<Branch>| {
        let mut nodes = vec!["tia_input".to_string()];
        let mut route = Vec::new();
        if port {
            nodes.insert(0, "port".into());
            route.push(("port".to_string(), "tia_input".to_string(), 3.0));
        }
        NetResistance { nodes, route, branches }
    };
    let mut nets = BTreeMap::new();
    nets.insert("in".to_string(), tree(true, vec![branch("M1", "g", 8.0, 2.0), branch("RF", "2", 3.0, 1.0)]));
    nets.insert("x".to_string(), tree(false, vec![branch("M1", "d", 10.0, 2.0)]));
    nets.insert("out".to_string(), tree(true, vec![branch("RF", "1", 3.0, 1.0)]));
    nets.insert("vss".to_string(), tree(true, vec![branch("M1", "s", 1.0, 0.5)]));
    nets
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
        resistance: resistance(),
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

    for net in ["vss", "x"] {
        let mut partial = estimate(&digest);
        partial.resistance.remove(net);
        let (json, netlist, arrays) = inputs(&format!("pass2_no_resistance_{net}"), &partial);
        let error = Drawn::read(&json, &netlist, &arrays).unwrap_err();
        assert!(error.contains(&format!("no wiring resistance of the net {net} ")), "{error}");
    }

    let mut no_branch = estimate(&digest);
    no_branch.resistance.get_mut("vss").unwrap().branches.clear();
    let (json, netlist, arrays) = inputs("pass2_no_branch", &no_branch);
    let error = Drawn::read(&json, &netlist, &arrays).unwrap_err();
    assert!(error.contains("the wiring of vss has no branch of M1.s"), "{error}");

    let mut garbled = estimate(&digest);
    garbled.resistance.get_mut("x").unwrap().branches[0].stub_ohm = -1.0;
    let (json, netlist, arrays) = inputs("pass2_garbled_branch", &garbled);
    let error = Drawn::read(&json, &netlist, &arrays).unwrap_err();
    assert!(error.contains("M1.d on x"), "{error}");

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
fn branches_scale_with_units_and_length_and_the_route_stays() {
    let digest = parasitics::digest(NETLIST.as_bytes());
    let (json, netlist, arrays) = inputs("pass2_scaled_resistance", &estimate(&digest));
    let drawn = Drawn::read(&json, &netlist, &arrays).unwrap();
    let design = sizing::read_design(&root().join("design/pass1/design.toml")).unwrap();
    let sizes = morgm::tia::Sizes { m1_units: 4, ..design.sizes };
    let resistance = drawn.resistance_at(&sizes).unwrap();
    let ohm = |net: &str, device: &str| resistance[net].branches.iter().find(|stub| stub.device == device).unwrap().ohm;
    // four units of 4 um: M1's stubs in parallel at a quarter, its strap four times as long
    assert_eq!(ohm("x", "M1"), 10.0 / 4.0 + 2.0 * 4.0);
    assert_eq!(ohm("in", "M1"), 8.0 / 4.0 + 2.0 * 4.0);
    // RF's end is one segment's pin whatever the count; its strap grows with the array
    assert_eq!(ohm("in", "RF"), 3.0 + 1.0 * 4.0);
    assert_eq!(resistance["in"].route[0].ohm, 3.0);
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

// WIRING BUDGETS (morgm size --budget)

fn coupling(a: &str, b: &str, ff: f64) -> morgm::tia::Coupling {
    morgm::tia::Coupling { a: a.into(), b: b.into(), ff, array: None }
}

fn budget(items: &[&str]) -> Result<sizing::Budget, String> {
    sizing::Budget::parse(&items.iter().map(|item| item.to_string()).collect::<Vec<_>>())
}

/// in 10 fF (budget 5, factor 1/2), x 18 fF (budget 6, factor 1/3), t 26 fF and out 2 fF, both
/// under their budgets (factor 1); vss and vdd are outside the list.
fn hand_made(in_x_order: bool) -> Vec<morgm::tia::Coupling> {
    let in_x = if in_x_order { coupling("in", "x", 2.0) } else { coupling("x", "in", 2.0) };
    let x_t = if in_x_order { coupling("x", "t", 4.0) } else { coupling("t", "x", 4.0) };
    vec![coupling("in", "vss", 8.0), in_x, coupling("vss", "x", 12.0), x_t, coupling("t", "vdd", 20.0), coupling("out", "t", 2.0)]
}

#[test]
fn budgets_scale_each_coupling_by_the_smaller_factor_of_its_nets() {
    let limits = budget(&["in=5", "x=6", "t=30", "out=10"]).unwrap();
    for order in [true, false] {
        let list = hand_made(order);
        let factors = limits.factors(&list);
        assert_eq!(factors["in"], 0.5);
        assert!((factors["x"] - 1.0 / 3.0).abs() < 1e-12);
        assert_eq!(factors["t"], 1.0, "a budget above the total leaves the net's factor at 1");
        assert_eq!(factors["out"], 1.0);

        let scaled = limits.apply(&list);
        let ff = |a: &str, b: &str| scaled.iter().find(|c| (c.a == a && c.b == b) || (c.a == b && c.b == a)).unwrap().ff;
        assert!((ff("in", "x") - 2.0 / 3.0).abs() < 1e-12, "in and x take x's smaller factor, whichever net comes first");
        assert!((ff("x", "t") - 4.0 / 3.0).abs() < 1e-12, "x and t take x's factor, whichever net comes first");
        assert_eq!(ff("in", "vss"), 4.0, "a net outside the list counts as 1");
        assert_eq!(ff("t", "vdd"), 20.0, "two nets of factor 1 keep their coupling");
        assert_eq!(ff("out", "t"), 2.0, "a net under its budget keeps its coupling to another such net");

        let totals = sizing::coupling_totals(&scaled);
        for (net, limit) in &limits.0 {
            assert!(totals[net] <= limit * (1.0 + 1e-12), "{net}: {} fF over its budget of {limit} fF", totals[net]);
        }
        assert!((totals["x"] - 6.0).abs() < 1e-12, "the net with the smallest factor ends at its budget");
        assert!((totals["in"] - (4.0 + 2.0 / 3.0)).abs() < 1e-12, "in ends under its budget, its coupling to x cut to x's factor");
        assert_eq!(totals["out"], 2.0, "a budget above the total leaves the net as it is");
    }
}

#[test]
fn a_budget_naming_a_net_twice_unknown_negative_or_garbled_fails() {
    let parsed = budget(&["in=5", " x = 10 ", "out=10.5", "t=4.5e1"]).unwrap();
    assert_eq!(parsed.0.len(), 4);
    assert_eq!(parsed.0["x"], 10.0);
    assert_eq!(parsed.0["t"], 45.0);

    let error = budget(&["in=5", "x=10", "in=6"]).unwrap_err();
    assert!(error.contains("in twice"), "{error}");
    for item in ["in=-5", "in=0", "in=abc", "in=5fF", "in=", "in", "=5", "in=NaN", "in=inf", "in=5=6"] {
        let error = budget(&[item]).unwrap_err();
        assert!(error.contains("--budget"), "{item}: {error}");
    }
    assert!(budget(&[]).is_err(), "an empty budget names no net");

    // a net that the estimate's netlist does not hold
    let digest = parasitics::digest(NETLIST.as_bytes());
    let (json, netlist, arrays) = inputs("pass2_budget_nets", &estimate(&digest));
    let drawn = Drawn::read(&json, &netlist, &arrays).unwrap();
    budget(&["in=5", "x=10", "out=10"]).unwrap().check_nets(&drawn.nets).unwrap();
    let error = budget(&["in=5", "tt=45"]).unwrap().check_nets(&drawn.nets).unwrap_err();
    assert!(error.contains("tt") && error.contains("no net"), "{error}");
}

/// Runs `morgm size` from the project's root and returns whether it passed and its stderr.
fn size(args: &[&str]) -> (bool, String) {
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_morgm")).current_dir(root()).arg("size").args(args).output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).to_string())
}

#[test]
fn a_budget_run_refuses_its_faults_before_writing_anything() {
    let digest = parasitics::digest(NETLIST.as_bytes());
    let (json, netlist, arrays) = inputs("pass2_budget_command", &estimate(&digest));
    let out = json.with_file_name("budget.toml");
    let _ = std::fs::remove_file(&out);
    let (json, netlist, arrays, out) = (json.display().to_string(), netlist.display().to_string(), arrays.display().to_string(), out.display().to_string());
    let pass2 = |budget: &str, out: &str| size(&["--estimate", &json, "--netlist", &netlist, "--arrays", &arrays, "--tables", "tables/gmid/extracted", "--budget", budget, "--out", out]);

    for (budget, message) in [("in=5,x=10,in=6", "in twice"), ("in=5,q=10", "q, which is no net"), ("in=-5", "greater than 0"), ("in=five", "'five'")] {
        let (passed, stderr) = pass2(budget, &out);
        assert!(!passed && stderr.contains(message), "{budget}: {stderr}");
    }
    assert!(!std::path::Path::new(&out).exists(), "a refused budget run wrote a design");

    // never over either pass's design file, however the path is spelt
    for design in ["build/design/tia.toml", "./build/design/../design/tia.toml", "build/pass1/design.toml"] {
        let (passed, stderr) = pass2("in=5", design);
        assert!(!passed && stderr.contains("--budget writes a trial"), "{design}: {stderr}");
    }

    // a budget belongs to pass 2
    let (passed, stderr) = size(&["--budget", "in=5", "--out", &out]);
    assert!(!passed && stderr.contains("--estimate"), "{stderr}");
}
