//! The wiring budgets of morgm wiring: each net against its budget with and without its pending
//! row, the split into arrays and route on a hand-made core (tests/cases/wiring), and the files
//! that must be refused.

mod common;

use common::{cases, scratch};
use morgm::parasitics::{self, Estimate};
use morgm::wiring::{self, Budget, Paths, Pending};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

fn case() -> PathBuf {
    cases().join("wiring")
}

fn budget(net: &str, ff: f64) -> Budget {
    Budget { net: net.into(), budget_ff: ff }
}

fn row(ff: f64) -> Option<Pending> {
    Some(Pending { figure_ff: ff, reason: format!("{ff} fF") })
}

fn totals(list: &[(&str, f64)]) -> BTreeMap<String, f64> {
    list.iter().map(|(net, ff)| (net.to_string(), *ff)).collect()
}

// EACH NET AGAINST ITS BUDGET

#[test]
fn a_net_just_inside_its_budget_passes_only_without_a_pending_row() {
    let core = totals(&[("in", 4.99)]);
    let inside = wiring::split(&budget("in", 5.0), &core, "core", &[], None).unwrap();
    assert!(inside.within());
    assert_eq!(inside.fault(), None);
    let at = wiring::split(&budget("in", 5.0), &totals(&[("in", 5.0)]), "core", &[], None).unwrap();
    assert!(at.within(), "the budget itself is within");
    // a listed net that meets its budget: the row must be removed
    let listed = wiring::split(&budget("in", 5.0), &core, "core", &[], row(4.99)).unwrap();
    let fault = listed.fault().expect("a pending row under a met budget must fail");
    assert!(fault.contains("must be removed"), "{fault}");
}

#[test]
fn a_net_just_past_its_budget_fails_unless_pending_lists_it() {
    let core = totals(&[("in", 5.01)]);
    let past = wiring::split(&budget("in", 5.0), &core, "core", &[], None).unwrap();
    assert!(!past.within());
    let fault = past.fault().expect("a net past its budget with no row must fail");
    assert!(fault.contains("morgm:wiring:in"), "{fault}");
    let listed = wiring::split(&budget("in", 5.0), &core, "core", &[], row(5.01)).unwrap();
    assert_eq!(listed.fault(), None);
}

#[test]
fn a_net_missing_from_the_core_or_from_an_array_that_carries_it_fails() {
    let core = totals(&[("in", 4.0), ("x", 9.0)]);
    assert!(wiring::split(&budget("t", 45.0), &core, "core", &[], None).is_err());
    assert!(wiring::split(&budget("in", 5.0), &totals(&[("in", 0.0)]), "core", &[], None).is_err());
    let array = totals(&[("x", 3.0)]);
    let error = wiring::split(&budget("in", 5.0), &core, "core", &[("arr_a", &array)], None).unwrap_err();
    assert!(error.contains("arr_a"), "{error}");
}

#[test]
fn the_arrays_and_the_route_add_up_to_the_core() {
    let (a, b) = (totals(&[("x", 3.0)]), totals(&[("x", 1.5), ("vss", 1.5)]));
    let split = wiring::split(&budget("x", 10.0), &totals(&[("x", 9.0)]), "core", &[("arr_a", &a), ("arr_b", &b)], None).unwrap();
    assert_eq!(split.arrays, vec![("arr_a".to_string(), 3.0), ("arr_b".to_string(), 1.5)]);
    assert!((split.arrays_ff() - 4.5).abs() < 1e-12);
    assert!((split.route_ff - 4.5).abs() < 1e-12);
    assert!((split.arrays_ff() + split.route_ff - split.core_ff).abs() < 1e-12);
}

#[test]
fn an_array_carries_the_nets_of_its_ports() {
    let ports = vec![("arr_a".to_string(), vec!["in".to_string(), "x".to_string()]), ("arr_b".to_string(), vec!["x".to_string(), "vss".to_string()])];
    assert_eq!(wiring::carriers(&ports, "x"), vec!["arr_a", "arr_b"]);
    assert_eq!(wiring::carriers(&ports, "in"), vec!["arr_a"]);
    assert!(wiring::carriers(&ports, "t").is_empty());
}

// FILES

#[test]
fn the_budgets_are_read_in_their_order() {
    let path = case().join("wiring.toml");
    assert_eq!(wiring::read_budgets(&path).unwrap(), vec![budget("in", 5.0), budget("x", 8.0)]);
    let layout = wiring::read_budgets(&common::root().join("layout/wiring.toml")).unwrap();
    assert_eq!(layout.iter().map(|budget| budget.net.as_str()).collect::<Vec<_>>(), ["in", "x", "out", "t"]);
}

#[test]
fn garbled_or_missing_budget_files_fail() {
    let folder = case().join("garbled");
    let mut seen = 0;
    for entry in std::fs::read_dir(&folder).unwrap() {
        let path = entry.unwrap().path();
        if path.extension().is_some_and(|ext| ext == "toml") {
            assert!(wiring::read_budgets(&path).is_err(), "{} was read", path.display());
            seen += 1;
        }
    }
    assert_eq!(seen, 8);
    assert!(wiring::read_budgets(&folder.join("absent.toml")).is_err());
}

#[test]
fn pending_rows_give_their_figure_and_leave_other_keys_alone() {
    let text = std::fs::read_to_string(case().join("pending")).unwrap();
    let rows = wiring::pending_rows(&text, "pending", &["in", "x"]).unwrap();
    assert_eq!(rows.keys().collect::<Vec<_>>(), ["x"]);
    assert_eq!(rows["x"].figure_ff, 9.0);
    let glued = wiring::pending_rows("morgm:wiring:in   (16.14fF) in the core\n", "pending", &["in"]).unwrap();
    assert_eq!(glued["in"].figure_ff, 16.14);
    assert!(wiring::pending_rows("", "pending", &["in"]).unwrap().is_empty());
}

#[test]
fn garbled_pending_files_fail() {
    let folder = case().join("garbled");
    let mut seen = 0;
    for entry in std::fs::read_dir(&folder).unwrap() {
        let path = entry.unwrap().path();
        if path.file_name().unwrap().to_string_lossy().starts_with("pending") {
            let text = std::fs::read_to_string(&path).unwrap();
            assert!(wiring::pending_rows(&text, "pending", &["in", "x"]).is_err(), "{} was read", path.display());
            seen += 1;
        }
    }
    assert_eq!(seen, 6);
}

// THE WHOLE CHECK on the hand-made core

/// A copy of the case in its own folder, with an estimate of `in` and `x` drawn from its
/// netlist, to which each test makes its own changes.
fn copy(name: &str) -> Paths {
    let folder = scratch(&format!("wiring/{name}"));
    for sub in ["netlist", "extracted"] {
        std::fs::create_dir_all(folder.join(sub)).unwrap();
        for entry in std::fs::read_dir(case().join(sub)).unwrap() {
            let path = entry.unwrap().path();
            std::fs::copy(&path, folder.join(sub).join(path.file_name().unwrap())).unwrap();
        }
    }
    for file in ["arrays.toml", "wiring.toml", "pending"] {
        std::fs::copy(case().join(file), folder.join(file)).unwrap();
    }
    let netlist = std::fs::read(folder.join("netlist/core.spice")).unwrap();
    let mut estimate = Estimate::default();
    estimate.pairs.insert(("in".into(), "vss".into()), 4000.0);
    estimate.pairs.insert(("vss".into(), "x".into()), 9000.0);
    let file = parasitics::File::new(&estimate, "core", "netlist/core.spice", &parasitics::digest(&netlist), "values", "vss");
    std::fs::write(folder.join("estimate.json"), serde_json::to_string(&file).unwrap()).unwrap();
    Paths {
        estimate: folder.join("estimate.json"),
        extracted: folder.join("extracted"),
        netlists: folder.join("netlist"),
        arrays: folder.join("arrays.toml"),
        budgets: folder.join("wiring.toml"),
        pending: folder.join("pending"),
    }
}

fn edit(path: &Path, from: &str, to: &str) {
    let text = std::fs::read_to_string(path).unwrap();
    assert!(text.contains(from), "{} holds no '{from}'", path.display());
    std::fs::write(path, text.replace(from, to)).unwrap();
}

#[test]
fn the_hand_made_core_splits_into_its_arrays_and_route() {
    let report = wiring::check(&copy("split")).unwrap();
    assert!(report.faults.is_empty(), "{:?}", report.faults);
    let [input, x] = &report.splits[..] else { panic!("{:?}", report.splits) };
    assert_eq!((input.net.as_str(), x.net.as_str()), ("in", "x"));
    for (split, core, arrays, route) in [(input, 4.0, vec![("arr_a", 2.5)], 1.5), (x, 9.0, vec![("arr_a", 3.0), ("arr_b", 1.5)], 4.5)] {
        assert!((split.core_ff - core).abs() < 1e-9, "{split:?}");
        assert_eq!(split.arrays.len(), arrays.len(), "{split:?}");
        for ((name, ff), (want, value)) in split.arrays.iter().zip(&arrays) {
            assert_eq!(name, want);
            assert!((ff - value).abs() < 1e-9, "{split:?}");
        }
        assert!((split.route_ff - route).abs() < 1e-9, "{split:?}");
        assert!((split.arrays_ff() + split.route_ff - split.core_ff).abs() < 1e-9);
    }
    assert!(input.within() && input.pending.is_none());
    assert!(!x.within() && x.pending.as_ref().is_some_and(|row| row.figure_ff == 9.0));
    assert!(report.text.contains("| x | 8 | 9.00 | 4.50 | arr_a 3.00, arr_b 1.50 | 4.50 | over, pending (9.00 fF) |"), "{}", report.text);
    assert!(report.text.contains("| in | 4.00 | 4.00 | 1.000 | inside |"), "{}", report.text);
}

#[test]
fn the_check_holds_each_net_to_its_budget_and_its_pending_row() {
    // x just past 8.99 fF and listed: passes
    let paths = copy("past_listed");
    edit(&paths.budgets, "budget_ff = 8.0", "budget_ff = 8.99");
    assert!(wiring::check(&paths).unwrap().faults.is_empty());
    // x just past and not listed: fails
    let paths = copy("past_unlisted");
    edit(&paths.budgets, "budget_ff = 8.0", "budget_ff = 8.99");
    edit(&paths.pending, "morgm:wiring:x ", "hand:other:x   ");
    let faults = wiring::check(&paths).unwrap().faults;
    assert!(faults.len() == 1 && faults[0].contains("morgm:wiring:x"), "{faults:?}");
    // x just inside 9.01 fF and not listed: passes
    let paths = copy("inside_unlisted");
    edit(&paths.budgets, "budget_ff = 8.0", "budget_ff = 9.01");
    edit(&paths.pending, "morgm:wiring:x ", "hand:other:x   ");
    assert!(wiring::check(&paths).unwrap().faults.is_empty());
    // x just inside and still listed: the row must go
    let paths = copy("inside_listed");
    edit(&paths.budgets, "budget_ff = 8.0", "budget_ff = 9.01");
    let faults = wiring::check(&paths).unwrap().faults;
    assert!(faults.len() == 1 && faults[0].contains("must be removed"), "{faults:?}");
}

#[test]
fn the_check_fails_on_a_net_or_an_array_missing_from_an_extraction() {
    // x gone from the core's extraction
    let paths = copy("no_x_in_core");
    edit(&paths.extracted.join("core.spice"), "C2 x__1 vss 4.5f\nC3 x__2 out 2e-15\n", "");
    edit(&paths.extracted.join("core.spice"), "C1 in__2 x__1 1f\n", "");
    edit(&paths.extracted.join("core.spice"), "C5 x__2 t 1.5f\n", "");
    let error = wiring::check(&paths).unwrap_err();
    assert!(error.contains("no capacitance on x"), "{error}");
    // x gone from arr_b's extraction, whose netlist has it as a port
    let paths = copy("no_x_in_array");
    edit(&paths.extracted.join("arr_b.spice"), "C0 x__a vss 1.5f", "C0 vss__a vss__b 1.5f");
    let error = wiring::check(&paths).unwrap_err();
    assert!(error.contains("arr_b"), "{error}");
    // arr_b not extracted at all, or its file of another cell
    let paths = copy("no_array");
    std::fs::remove_file(paths.extracted.join("arr_b.spice")).unwrap();
    assert!(wiring::check(&paths).unwrap_err().contains("arr_b.spice"));
    let paths = copy("other_array");
    edit(&paths.extracted.join("arr_b.spice"), ".subckt arr_b", ".subckt arr_z");
    assert!(wiring::check(&paths).unwrap_err().contains("no .subckt arr_b"));
    // an array without a netlist
    let paths = copy("no_netlist");
    std::fs::remove_file(paths.netlists.join("arr_c.spice")).unwrap();
    assert!(wiring::check(&paths).is_err());
}

#[test]
fn the_check_fails_on_a_missing_or_garbled_file() {
    for (name, file) in [("missing_budgets", "wiring.toml"), ("missing_pending", "pending"), ("missing_estimate", "estimate.json"), ("missing_arrays", "arrays.toml")] {
        let paths = copy(name);
        std::fs::remove_file(paths.budgets.parent().unwrap().join(file)).unwrap();
        assert!(wiring::check(&paths).is_err(), "{name}");
    }
    let paths = copy("garbled_budgets");
    std::fs::copy(case().join("garbled/negative.toml"), &paths.budgets).unwrap();
    assert!(wiring::check(&paths).is_err());
    let paths = copy("garbled_pending");
    std::fs::copy(case().join("garbled/pending_no_figure"), &paths.pending).unwrap();
    assert!(wiring::check(&paths).is_err());
    let paths = copy("garbled_extraction");
    edit(&paths.extracted.join("core.spice"), "C2 x__1 vss 4.5f", "C2 x__1 vss lots");
    assert!(wiring::check(&paths).is_err());
    // an estimate of another netlist
    let paths = copy("other_netlist");
    edit(&paths.netlists.join("core.spice"), "* hand-made core", "* another core");
    assert!(wiring::check(&paths).unwrap_err().contains("digest"));
}

#[test]
fn the_check_still_holds_the_estimate_to_the_band() {
    let paths = copy("band");
    let mut file = parasitics::File::read(&paths.estimate).unwrap();
    file.nets.get_mut("x").unwrap().total_ff = 13.6; // 1.51 of 9.0
    std::fs::write(&paths.estimate, serde_json::to_string(&file).unwrap()).unwrap();
    let faults = wiring::check(&paths).unwrap().faults;
    assert!(faults.len() == 1 && faults[0].contains("outside 0.67 to 1.5") && faults[0].contains(" x"), "{faults:?}");
}

