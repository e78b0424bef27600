use morgm::extracted::short_wiring;
use morgm::{ngspice, shorted};
use std::path::PathBuf;
mod common;

use common::{cases, scratch};

fn case(name: &str) -> String {
    std::fs::read_to_string(cases().join("tia_bench/shorted").join(name)).unwrap()
}

// REWRITING THE EXTRACTED NETLIST

#[test]
fn every_wiring_resistor_of_the_cell_is_set_and_nothing_else() {
    let text = case("extracted.spice");
    let done = short_wiring(&text, "tia_core", 1e-3, "extracted.spice").unwrap();
    print!("{}", done.text);
    assert_eq!(done.shorted, 6);
    assert_eq!(done.kept, ["Rtie0", "Rlabel0", "Rfloat0"]);
    let lines: Vec<&str> = done.text.lines().collect();
    for (name, a, b) in [
        ("Rw0", "in", "in__label0xt0"),
        ("Rw1", "in__label0xt0", "in__label0xt2"),
        ("Rw2", "vss__label3xt542", "vss__label3xt541"),
        ("Rw3", "vdd", "vdd__label2xt219"),
        ("Rw4", "vdd__label2xt14", "vdd__label2xt219"),
        ("Rw5", "net_27_93_41_65", "net_27_93_41_65__a_5586_8330t0"),
    ] {
        assert!(lines.contains(&format!("{name} {a} {b} 1e-3").as_str()), "{name}");
    }
    // Rw2's continuation line went with it; the devices, capacitors, other resistors and the
    // other subcircuit are as they were.
    assert!(!done.text.contains("2.92339e+11"));
    let before: Vec<&str> = text.lines().filter(|line| !line.starts_with("Rw") && !line.starts_with('+')).collect();
    let after: Vec<&str> = lines.iter().copied().filter(|line| !line.starts_with("Rw")).collect();
    assert_eq!(before, after);
    assert!(lines.contains(&"Rw0 a a__x 10"));
    assert_eq!(lines.len(), text.lines().count() - 1);
    assert!(done.text.ends_with(".ends other\n"));
    // and it is still an extraction that reads
    assert_eq!(morgm::extracted::read(&done.text, "tia_core", "shorted").unwrap().elements.len(), 15);
}

#[test]
fn a_netlist_with_no_wiring_resistor_fails() {
    let text = case("extracted.spice");
    let none: Vec<&str> = text.lines().filter(|line| !line.starts_with("Rw") && !line.starts_with('+')).collect();
    let error = short_wiring(&none.join("\n"), "tia_core", 1e-3, "none").unwrap_err();
    assert!(error.contains("no wiring resistor"), "{error}");
    // nor does the schematic form, which is no extraction
    let error = short_wiring(&std::fs::read_to_string(cases().join("tia_bench/rails/schematic.spice")).unwrap(), "tia_core", 1e-3, "schematic").unwrap_err();
    assert!(error.contains("not an extraction"), "{error}");
}

#[test]
fn a_garbled_netlist_fails() {
    let text = case("extracted.spice");
    let error = short_wiring(&text.replace("Rw3 vdd vdd__label2xt219 3.44856", "Rw3 vdd vdd__label2xt219"), "tia_core", 1e-3, "garbled").unwrap_err();
    assert!(error.contains("garbled:12:") && error.contains("Rw3"), "{error}");
    let error = short_wiring(&text.replace("3.44856", "abc"), "tia_core", 1e-3, "garbled").unwrap_err();
    assert!(error.contains("readable value"), "{error}");
    let error = short_wiring(&text.replace("3.44856", "-3"), "tia_core", 1e-3, "garbled").unwrap_err();
    assert!(error.contains("readable value"), "{error}");
    let error = short_wiring(&text.replace(".ends tia_core\n", ""), "tia_core", 1e-3, "garbled").unwrap_err();
    assert!(error.contains("a .subckt inside"), "{error}");
    let cut = &text[..text.find(".ends tia_core").unwrap()];
    assert!(short_wiring(cut, "tia_core", 1e-3, "garbled").unwrap_err().contains("no .ends"));
    assert!(short_wiring(&text, "tia", 1e-3, "garbled").unwrap_err().contains("no .subckt tia"));
    let error = short_wiring(&text.replace(".subckt tia_core", "+ 1\n.subckt tia_core").replace("X0 ", "+ X0 "), "tia_core", 1e-3, "garbled").unwrap_err();
    assert!(error.contains("continuation"), "{error}");
}

// THE COMMAND ON A SMALL RUN FOLDER

fn figure(list: &[(String, f64)], name: &str) -> f64 {
    shorted::figure(list, name).unwrap()
}

/// A tree as signoff leaves it: TREE/spice/.spiceinit and the finished run TREE/spec/core/slow.
fn signoff_tree(test: &str) -> PathBuf {
    let tree = scratch(&format!("shorted/{test}"));
    std::fs::remove_dir_all(&tree).unwrap();
    let run = tree.join("spec/core/slow");
    std::fs::create_dir_all(&run).unwrap();
    std::fs::create_dir_all(tree.join("spice")).unwrap();
    let settings = ngspice::spiceinit(&ngspice::kit().unwrap());
    std::fs::write(tree.join("spice/.spiceinit"), &settings).unwrap();
    std::fs::write(run.join("run.sp"), case("run.sp")).unwrap();
    std::fs::write(run.join("cells.spice"), case("cells.spice")).unwrap();
    std::fs::write(run.join(".spiceinit"), &settings).unwrap();
    ngspice::rerun(&run, "run.sp", "run.log").unwrap();
    std::fs::remove_file(run.join(".spiceinit")).unwrap();
    tree
}

// Z = 1k || (105 + 1/jwC) at -3 dB: f = 1/(2 pi C sqrt(1105^2 - 2 x 105^2)), 5 GHz x 1000/1094.98
// = 4.566 GHz; shorted, the pole of 1k and C at 5 GHz. The rails drop 10 and 5 mV, then nothing.
#[test]
fn the_shorted_copy_gives_the_pole_without_wiring() {
    let tree = signoff_tree("the_shorted_copy_gives_the_pole_without_wiring");
    let run = tree.join("spec/core/slow");
    let spiceinit = shorted::find_spiceinit(&run).unwrap();
    assert_eq!(spiceinit, std::fs::canonicalize(tree.join("spice/.spiceinit")).unwrap());
    let out = tree.join("out");
    let outcome = shorted::shorted(&run, &out, &spiceinit).unwrap();
    println!("{outcome:?}");
    assert_eq!(outcome.count, 3);
    assert_eq!(outcome.kept, ["Rdev", "Rin", "Riref"]);
    let expected = 5.0 * 1000.0 / (1105f64.powi(2) - 2.0 * 105f64.powi(2)).sqrt();
    assert!((figure(&outcome.extracted, "bw_ghz") / expected - 1.0).abs() < 0.01, "{expected}");
    assert_eq!(figure(&outcome.rerun, "bw_ghz"), figure(&outcome.extracted, "bw_ghz"));
    assert!((figure(&outcome.shorted, "bw_ghz") / 5.0 - 1.0).abs() < 0.01);
    assert!((figure(&outcome.extracted, "rail_drop_vdd_mv") - 10.0).abs() < 1e-3);
    assert!((figure(&outcome.extracted, "rail_drop_vss_mv") - 5.0).abs() < 1e-3);
    assert!(figure(&outcome.shorted, "rail_drop_mv") < 1e-2);
    let report = shorted::report(&run, &outcome).unwrap();
    print!("{report}");
    let change = (figure(&outcome.shorted, "bw_ghz") / figure(&outcome.extracted, "bw_ghz") - 1.0) * 100.0;
    assert!(report.contains(&format!("bw_change_pct = {change:.2}\n")));
    // the copies hold their own runs, and the shorted one its rewritten netlist
    assert!(std::fs::read_to_string(out.join("shorted/cells.spice")).unwrap().contains("Rw0 out out__label1xt0 1e-3"));
    assert!(std::fs::read_to_string(out.join("extracted/.spiceinit")).unwrap().starts_with("set num_threads=1\n"));

    // a run folder with no netlist, or none of the bench's outputs, fails
    std::fs::remove_file(run.join("cells.spice")).unwrap();
    assert!(shorted::shorted(&run, &out, &spiceinit).is_err());
    std::fs::write(run.join("cells.spice"), case("cells.spice")).unwrap();
    std::fs::remove_file(run.join("op.raw")).unwrap();
    assert!(shorted::shorted(&run, &out, &spiceinit).unwrap_err().contains("op.raw"));
    assert!(shorted::find_spiceinit(&scratch("shorted/no_tree")).unwrap_err().contains("spiceinit"));
}
