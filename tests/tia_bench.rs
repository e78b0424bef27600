use morgm::ngspice;
use morgm::tia_bench::*;
use std::path::PathBuf;
mod common;

use common::{cases, scratch};

/// Runs a test deck in a folder of the calling test's own.
fn run(deck: &str, test: &str) -> PathBuf {
    let folder = scratch(&format!("tia_bench/{test}"));
    ngspice::run(&cases().join("tia_bench").join(format!("{deck}.sp")), &folder, &ngspice::kit().unwrap()).unwrap();
    folder
}

fn figure(list: &[(String, f64)], name: &str) -> f64 {
    list.iter().find(|(key, _)| key == name).unwrap_or_else(|| panic!("no {name} in {list:?}")).1
}

fn within(actual: f64, expected: f64, fraction: f64) -> bool {
    (actual - expected).abs() <= fraction * expected.abs()
}

// SECOND CALCULATIONS ON TEST DECKS

#[test]
fn ac_figures_of_a_single_pole_without_peak() {
    let figures = ac_figures(&run("rc", "ac_figures_of_a_single_pole_without_peak")).unwrap();
    println!("{figures:?}");
    assert!((figure(&figures, "zt_dbohm") - 60.0).abs() < 0.01);
    assert!(within(figure(&figures, "bw_ghz"), 5.0, 0.01));
    assert_eq!(figure(&figures, "peaking_db"), 0.0);
    assert_eq!(figure(&figures, "dip_db"), 0.0);
}

#[test]
fn ac_figures_of_a_second_order_response_with_peak() {
    // Q = 1 at fn = 5 GHz: -3 dB at 6.360 GHz and 1.249 dB of peaking
    let figures = ac_figures(&run("rlc", "ac_figures_of_a_second_order_response_with_peak")).unwrap();
    println!("{figures:?}");
    assert!((figure(&figures, "zt_dbohm") - 60.0).abs() < 0.01);
    assert!(within(figure(&figures, "bw_ghz"), 6.360, 0.01));
    assert!((figure(&figures, "peaking_db") - 1.249).abs() < 0.02);
    assert_eq!(figure(&figures, "dip_db"), 0.0, "the response rises to its peak without a dip");
}

// The dip is the band edge: the first -3 dB crossing lies in the dip, ahead of the peak.
#[test]
fn ac_figures_of_a_response_that_dips_before_its_peak() {
    let figures = ac_figures(&run("dip", "ac_figures_of_a_response_that_dips_before_its_peak")).unwrap();
    println!("{figures:?}");
    assert!((figure(&figures, "dip_db") + 3.2).abs() < 0.02);
    assert!((figure(&figures, "peaking_db") - 1.670).abs() < 0.02);
    let bandwidth = figure(&figures, "bw_ghz");
    assert!(bandwidth > 1.0 && bandwidth < 2.51, "{bandwidth}");
}

// The model's own figures: a response that dips to -3.2 dB at mid band and peaks later has its
// bandwidth at the dip's crossing, not after the peak.
#[test]
fn the_models_bandwidth_is_the_first_crossing_of_a_dip() {
    let frequency: Vec<f64> = (0..=40).map(|k| 1e8 * 10f64.powf(k as f64 / 20.0)).collect();
    // -3.2 dB from 0.5 to 1 GHz, then a peak of 1 dB at 5 GHz, then the roll-off
    let shape = |f: f64| if f < 3e8 { 0.0 } else if f < 1.5e9 { -3.2 } else if f < 4e9 { -1.0 } else if f < 7e9 { 1.0 } else { -20.0 };
    let magnitude: Vec<f64> = frequency.iter().map(|&f| 10f64.powf(shape(f) / 20.0)).collect();
    let (_, bandwidth, peaking) = morgm::tia::response_figures(&frequency, &magnitude).unwrap();
    let bandwidth = bandwidth.unwrap();
    assert!(bandwidth > 2e8 && bandwidth < 3.2e8, "the first crossing lies below 0.32 GHz, not past the peak: {bandwidth}");
    assert!((peaking - 1.0).abs() < 1e-9);
    assert!((morgm::response::dip_db(&frequency, &magnitude).unwrap() + 3.2).abs() < 1e-9);
}

#[test]
fn dip_takes_the_highest_peak_in_either_order() {
    let frequency: Vec<f64> = (0..9).map(|k| 1e6 * 10f64.powi(k)).collect();
    let db = |values: &[f64]| values.iter().map(|v| 10f64.powf(v / 20.0)).collect::<Vec<f64>>();
    // a small bump, a dip to -2, then a higher peak; and the same with the higher peak first
    let later = db(&[0.0, 0.5, -1.0, -2.0, 1.0, -1.0, -5.0, -9.0, -20.0]);
    assert!((morgm::response::dip_db(&frequency, &later).unwrap() + 2.0).abs() < 1e-9);
    let earlier = db(&[0.0, 1.0, -1.0, -2.0, 0.5, -1.0, -5.0, -9.0, -20.0]);
    assert_eq!(morgm::response::dip_db(&frequency, &earlier).unwrap(), 0.0);
    let falling = db(&[0.0, -0.1, -1.0, -2.0, -3.0, -4.0, -5.0, -9.0, -20.0]);
    assert_eq!(morgm::response::dip_db(&frequency, &falling).unwrap(), 0.0);
    assert!(morgm::response::dip_db(&frequency[..2], &later[..2]).is_err());
    let mut garbled = later.clone();
    garbled[3] = f64::NAN;
    assert!(morgm::response::dip_db(&frequency, &garbled).is_err());
}

#[test]
fn integrate_and_divide_returns_the_white_density_of_a_single_pole() {
    // 4kT/R of 1 kOhm at 27 C is 4.071 pA/rtHz. Integrating from 100 MHz rather than 0 and to
    // 100 GHz rather than infinity loses 4.5% of the power, so the figure reads 2.3% low.
    let figures = noise_figures(&run("rc", "integrate_and_divide_returns_the_white_density_of_a_single_pole")).unwrap();
    println!("{figures:?}");
    let white = (4.0 * morgm::relations::BOLTZMANN * 300.15 / 1e3).sqrt() * 1e12;
    assert!(within(figure(&figures, "in_pa_rthz"), white, 0.05), "{figures:?} against {white}");
}

// MISSING AND GARBLED RUN FOLDERS

#[test]
fn missing_raw_files_fail_naming_them() {
    let folder = scratch("tia_bench/empty");
    let _ = std::fs::remove_file(folder.join("ac.raw"));
    assert!(ac_figures(&folder).unwrap_err().contains("ac.raw"));
    let folder = run("rlc", "missing_raw_files_fail_naming_them");
    assert!(noise_figures(&folder).unwrap_err().contains("noise.raw"));
}

#[test]
fn garbled_raw_file_fails() {
    let folder = scratch("tia_bench/garbled");
    let text = std::fs::read_to_string(run("rc", "garbled_raw_file_fails").join("ac.raw")).unwrap();
    let cut = &text[..text.len() * 2 / 3];
    std::fs::write(folder.join("ac.raw"), cut).unwrap();
    assert!(ac_figures(&folder).unwrap_err().contains("ac.raw"));
}

#[test]
fn response_without_a_crossing_fails() {
    let folder = scratch("tia_bench/flat");
    let raw = "Title: flat\nDate: now\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tv(out)\tvoltage\nValues:\n0\t1e6,0\n\t1000,0\n1\t1e11,0\n\t999,0\n";
    std::fs::write(folder.join("ac.raw"), raw).unwrap();
    assert!(ac_figures(&folder).unwrap_err().contains("within 3 dB"));
}

// HEADROOM AND OUTPUT LEVEL

#[test]
fn least_headroom_in_both_orders() {
    let log = "headroom_m1_mv = 80\nheadroom_mr_mv = -23.5\nheadroom_m4_mv = 70\n";
    assert_eq!(least_headroom(log).unwrap(), ("mr".to_string(), -23.5));
    let log = "headroom_mr_mv = 70\nheadroom_m1_mv = 49.9\n";
    assert_eq!(least_headroom(log).unwrap(), ("m1".to_string(), 49.9));
    let log = "headroom_m1_mv = 49.9\nheadroom_mr_mv = 70\n";
    assert_eq!(least_headroom(log).unwrap(), ("m1".to_string(), 49.9));
}

#[test]
fn missing_or_garbled_headroom_fails() {
    assert!(least_headroom("idd_ma = 2.2\n").unwrap_err().contains("no headroom"));
    assert!(least_headroom("headroom_m1_mv = 80\nheadroom_m2_mv = nan\n").unwrap_err().contains("headroom_m2_mv"));
    assert!(least_headroom("headroom_m1_mv = 80\nheadroom_m2_mv = \n").unwrap_err().contains("headroom_m2_mv"));
    assert!(least_headroom("headroom_mv = 80\n").unwrap_err().contains("headroom_mv"));
}

#[test]
fn output_offset_against_the_design_value() {
    // the include holds vout_design = 0.5882
    let include = cases().join("bench/design.inc");
    let folder = scratch("tia_bench/op");
    std::fs::write(folder.join("run.log"), "idd_ma = 2.2\nvout_v = 0.6882\nheadroom_m1_mv = 51\nheadroom_m3_mv = 49\n").unwrap();
    let figures = op_figures(&folder, &include).unwrap();
    assert!((figure(&figures, "vout_offset_mv") - 100.0).abs() < 1e-9);
    assert_eq!(figure(&figures, "headroom_mv"), 49.0);

    std::fs::write(folder.join("run.log"), "idd_ma = 2.2\nheadroom_m1_mv = 51\n").unwrap();
    assert!(op_figures(&folder, &include).unwrap_err().contains("vout_v"));
    std::fs::write(folder.join("run.log"), "vout_v = 0.5\nheadroom_m1_mv = 51\n").unwrap();
    assert!(op_figures(&folder, &cases().join("bench/missing.inc")).unwrap_err().contains("missing.inc"));
}

// RAIL DROP OF THE EXTRACTED CORE

/// A run folder of the rails deck as signoff leaves it: the deck as run.sp, the netlist `cells`
/// of tests/cases/tia_bench/rails as cells.spice, run in place.
fn rails_run(cells: &str, test: &str) -> PathBuf {
    let folder = scratch(&format!("tia_bench/{test}"));
    std::fs::remove_dir_all(&folder).unwrap();
    std::fs::create_dir_all(&folder).unwrap();
    let cases = cases().join("tia_bench/rails");
    std::fs::copy(cases.join("deck.sp"), folder.join("run.sp")).unwrap();
    std::fs::copy(cases.join(format!("{cells}.spice")), folder.join("cells.spice")).unwrap();
    std::fs::write(folder.join(".spiceinit"), ngspice::spiceinit(&ngspice::kit().unwrap())).unwrap();
    ngspice::rerun(&folder, "run.sp", "run.log").unwrap();
    folder
}

fn near(actual: f64, expected: f64) -> bool {
    (actual - expected).abs() < 1e-3
}

// vdd__label2xn1 lies 2 mA x (10 + 5) Ohm = 30 mV under vdd, vss__label3xt0 3 mA x 6 Ohm = 18 mV over 0.
#[test]
fn rail_drop_of_a_worst_piece_on_vdd() {
    let figures = rail_figures(&rails_run("vdd_worst", "rail_drop_of_a_worst_piece_on_vdd")).unwrap();
    println!("{figures:?}");
    assert!(near(figure(&figures, "rail_drop_mv"), 30.0));
    assert!(near(figure(&figures, "rail_drop_vdd_mv"), 30.0));
    assert!(near(figure(&figures, "rail_drop_vss_mv"), 18.0));
}

// vss__label3xt0 lies 2 mA x 20 Ohm + 3 mA x 4 Ohm = 52 mV over 0, vdd__label2xt0 1 mA x 10 Ohm = 10 mV under vdd.
#[test]
fn rail_drop_of_a_worst_piece_on_vss() {
    let figures = rail_figures(&rails_run("vss_worst", "rail_drop_of_a_worst_piece_on_vss")).unwrap();
    println!("{figures:?}");
    assert!(near(figure(&figures, "rail_drop_mv"), 52.0));
    assert!(near(figure(&figures, "rail_drop_vdd_mv"), 10.0));
    assert!(near(figure(&figures, "rail_drop_vss_mv"), 52.0));
}

#[test]
fn the_schematic_form_has_no_drop() {
    let folder = rails_run("schematic", "the_schematic_form_has_no_drop");
    let figures = rail_figures(&folder).unwrap();
    assert!(figures.iter().all(|(_, value)| *value == 0.0), "{figures:?}");
    assert_eq!(figures.len(), 3);
}

// A run is extracted by its netlist, so a run with the pieces of the extraction renamed, or one
// marked extracted with none, fails rather than read 0 as a schematic would.
#[test]
fn an_extracted_run_without_pieces_fails() {
    let folder = scratch("tia_bench/an_extracted_run_without_pieces_fails");
    std::fs::remove_dir_all(&folder).unwrap();
    std::fs::create_dir_all(&folder).unwrap();
    let cases = cases().join("tia_bench/rails");
    std::fs::copy(cases.join("deck.sp"), folder.join("run.sp")).unwrap();
    let renamed = std::fs::read_to_string(cases.join("vdd_worst.spice")).unwrap().replace("__", "_x_");
    std::fs::write(folder.join("cells.spice"), &renamed).unwrap();
    std::fs::write(folder.join(".spiceinit"), ngspice::spiceinit(&ngspice::kit().unwrap())).unwrap();
    ngspice::rerun(&folder, "run.sp", "run.log").unwrap();
    let error = rail_figures(&folder).unwrap_err();
    assert!(error.contains("no piece vdd__"), "{error}");

    // the same without its R and C elements: the comment above .subckt still marks it extracted
    let bare: Vec<&str> = renamed.lines().filter(|line| !line.starts_with(['R', 'C'])).collect();
    std::fs::write(folder.join("cells.spice"), bare.join("\n")).unwrap();
    assert!(rail_figures(&folder).unwrap_err().contains("no piece vdd__"));

    // and the schematic netlist, marked so
    let marked = std::fs::read_to_string(cases.join("schematic.spice")).unwrap().replace("* tia_core\n", "* tia_core, extracted by Magic\n");
    std::fs::write(folder.join("cells.spice"), marked).unwrap();
    assert!(rail_figures(&folder).unwrap_err().contains("no piece vdd__"));
}

// The netlist and the op must be of the same run: pieces that the op lacks, and an op with
// pieces beside a schematic netlist, fail.
#[test]
fn a_netlist_of_another_run_fails() {
    let cases = cases().join("tia_bench/rails");
    let folder = rails_run("schematic", "a_netlist_of_another_run_fails/schematic");
    std::fs::copy(cases.join("vdd_worst.spice"), folder.join("cells.spice")).unwrap();
    let error = rail_figures(&folder).unwrap_err();
    assert!(error.contains("no vector v(xdut.vdd__"), "{error}");

    let folder = rails_run("vdd_worst", "a_netlist_of_another_run_fails/vdd_worst");
    // vss_worst has two of the op's three pieces of vdd
    let other = std::fs::read_to_string(cases.join("vss_worst.spice")).unwrap();
    std::fs::write(folder.join("cells.spice"), &other).unwrap();
    let error = rail_figures(&folder).unwrap_err();
    assert!(error.contains("3 vectors v(xdut.vdd__*) against 2 pieces"), "{error}");
    // a piece of vss that the op lacks
    let more = std::fs::read_to_string(cases.join("vdd_worst.spice")).unwrap().replace(".ends tia_core", "Rw9 vss__label3xt0 vss__label3xn9 1\n.ends tia_core");
    std::fs::write(folder.join("cells.spice"), more).unwrap();
    let error = rail_figures(&folder).unwrap_err();
    assert!(error.contains("no vector v(xdut.vss__label3xn9)"), "{error}");
    std::fs::copy(cases.join("schematic.spice"), folder.join("cells.spice")).unwrap();
    let error = rail_figures(&folder).unwrap_err();
    assert!(error.contains("another netlist"), "{error}");
}

#[test]
fn a_run_without_an_operating_point_fails() {
    let folder = rails_run("vdd_worst", "a_run_without_an_operating_point_fails");
    let op = std::fs::read_to_string(folder.join("op.raw")).unwrap();

    std::fs::remove_file(folder.join("op.raw")).unwrap();
    assert!(rail_figures(&folder).unwrap_err().contains("op.raw"));

    std::fs::write(folder.join("op.raw"), &op[..op.len() * 2 / 3]).unwrap();
    assert!(rail_figures(&folder).unwrap_err().contains("op.raw"));

    std::fs::write(folder.join("op.raw"), op.replace("v(vdd)", "v(vdd2)")).unwrap();
    let error = rail_figures(&folder).unwrap_err();
    assert!(error.contains("no vector v(vdd)"), "{error}");

    // an ac plot where the operating point should be
    let ac = std::fs::read_to_string(run("rc", "a_run_without_an_operating_point_fails_ac").join("ac.raw")).unwrap();
    std::fs::write(folder.join("op.raw"), ac).unwrap();
    assert!(rail_figures(&folder).unwrap_err().contains("not one real operating point"));

    std::fs::write(folder.join("op.raw"), op).unwrap();
    std::fs::remove_file(folder.join("cells.spice")).unwrap();
    assert!(rail_figures(&folder).unwrap_err().contains("cells.spice"));
    assert!(core_figures(&folder).is_err(), "a run with no ac.raw or noise.raw fails as a core run");
}
